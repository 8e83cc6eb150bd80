"""Sequencer supply current measurement"""

import math
from pathlib import Path

import numpy as np
import pytest

from colpitts import measure, testbench

VDD = 1.8

current = testbench.load_bench("sequencer_current")
PERIOD = current.PERIOD
DELAY = current.CLOCK_DELAY
EN_RISE = current.EN_RISE

# ready rises 1 ns after the 39th reference rise that follows en
READY_AT = DELAY + (math.ceil((EN_RISE - DELAY) / PERIOD) + 38) * PERIOD + 1e-9
SETTLE_AMPLITUDE = 8e-6
READY_CURRENT = 0.1e-6


def record(points_per_cycle=400, stop=None, ready_at=READY_AT, ready_fall=None):
    """A synthetic run: sin^2 pulses each reference cycle until ready rises, then a steady current."""
    stop = current.STOP if stop is None else stop
    time = np.linspace(0, stop, int(stop / PERIOD * points_per_cycle) + 1)
    pulses = SETTLE_AMPLITUDE * np.sin(math.pi * (time - DELAY) / PERIOD) ** 2
    supply = np.where(time < ready_at, pulses, READY_CURRENT)
    ready = np.clip((time - ready_at) / 1e-9, 0, 1) * VDD
    if ready_fall is not None:
        ready = np.where(time >= ready_fall, 0.0, ready)
    return time, supply, ready


def on_boundary(moment):
    cycles = (moment - DELAY) / PERIOD + 0.25
    return abs(cycles - round(cycles)) < 1e-6


# Cycle boundaries
def test_boundary_after_a_rise():
    print("placing boundaries around a reference rise")
    assert current.boundary_after(DELAY) == pytest.approx(DELAY + 0.75 * PERIOD)
    assert current.boundary_after(DELAY - 0.25 * PERIOD) == pytest.approx(DELAY - 0.25 * PERIOD)
    assert current.boundary_after(DELAY - 0.25 * PERIOD + 1e-12) == pytest.approx(DELAY + 0.75 * PERIOD)
    assert current.boundary_after(EN_RISE) >= EN_RISE
    assert current.boundary_after(EN_RISE) - EN_RISE < PERIOD
    assert on_boundary(current.boundary_after(EN_RISE))


def test_boundary_before_a_rise():
    print("placing boundaries before a moment")
    assert current.boundary_before(DELAY) == pytest.approx(DELAY - 0.25 * PERIOD)
    assert current.boundary_before(DELAY + 0.75 * PERIOD) == pytest.approx(DELAY + 0.75 * PERIOD)
    assert current.boundary_before(READY_AT) <= READY_AT
    assert READY_AT - current.boundary_before(READY_AT) < PERIOD
    assert on_boundary(current.boundary_before(READY_AT))


# Averages of a synthetic record
def test_averages_over_whole_cycles():
    time, supply, ready = record()
    print(f"averaging a synthetic record with ready at {READY_AT * 1e9:.1f} ns")
    found = current.averages(time, supply, ready, VDD)
    assert found["ready_at"] == pytest.approx(READY_AT + 0.5e-9, abs=0.05e-9)
    assert found["settle_a"] == pytest.approx(SETTLE_AMPLITUDE / 2, rel=1e-3)
    assert found["ready_a"] == pytest.approx(READY_CURRENT, rel=1e-9)

    # Keep both windows whole cycles on either side of the edge that enters READY
    settle_start, settle_stop = found["settle_window"]
    ready_start, ready_stop = found["ready_window"]
    for moment in (settle_start, settle_stop, ready_start, ready_stop):
        assert on_boundary(moment)
    assert settle_stop - settle_start == pytest.approx(current.CYCLES * PERIOD)
    assert ready_stop - ready_start == pytest.approx(current.CYCLES * PERIOD)
    assert EN_RISE <= settle_start
    assert settle_stop < READY_AT - PERIOD
    assert ready_start > READY_AT + PERIOD


def test_averages_with_fewer_cycles():
    time, supply, ready = record()
    print("averaging a synthetic record over 3 cycles")
    found = current.averages(time, supply, ready, VDD, cycles=3)
    assert found["settle_a"] == pytest.approx(SETTLE_AMPLITUDE / 2, rel=1e-3)
    settle_start, settle_stop = found["settle_window"]
    assert settle_stop - settle_start == pytest.approx(3 * PERIOD)


def test_interval_mean_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 2.0, 0.0])
    print("averaging a triangle between sample points")
    assert current.interval_mean(time, signal, 0.5, 1.5) == pytest.approx(1.5)
    assert current.interval_mean(time, signal, 0.0, 2.0) == pytest.approx(1.0)


# Refusals
def test_ready_high_before_en_is_refused():
    time, supply, ready = record()
    ready = np.where(np.abs(time - 200e-9) < 5e-9, VDD, ready)
    print("refusing ready high before en")
    with pytest.raises(current.CurrentError, match="ready is high"):
        current.averages(time, supply, ready, VDD)


def test_ready_that_never_rises_is_refused():
    time, supply, _ = record()
    print("refusing a run without ready")
    with pytest.raises(current.CurrentError, match="never rises"):
        current.averages(time, supply, np.zeros_like(time), VDD)


def test_short_run_is_refused():
    time, supply, ready = record(stop=READY_AT + 5 * PERIOD)
    print("refusing a run that stops inside the READY window")
    with pytest.raises(current.CurrentError, match="before the READY window ends"):
        current.averages(time, supply, ready, VDD)


def test_ready_falling_in_the_window_is_refused():
    time, supply, ready = record(ready_fall=READY_AT + 8 * PERIOD)
    print("refusing ready that falls in the READY window")
    with pytest.raises(current.CurrentError, match="falls inside"):
        current.averages(time, supply, ready, VDD)


def test_early_ready_is_refused():
    early = DELAY + (math.ceil((EN_RISE - DELAY) / PERIOD) + 10) * PERIOD + 1e-9
    time, supply, ready = record(ready_at=early)
    print("refusing a SETTLE window that reaches back before en")
    with pytest.raises(current.CurrentError, match="SETTLE window starts"):
        current.averages(time, supply, ready, VDD)


def test_no_cycles_is_refused():
    time, supply, ready = record()
    print("refusing a window of no cycles")
    with pytest.raises(current.CurrentError, match="at least 1"):
        current.averages(time, supply, ready, VDD, cycles=0)


@pytest.mark.parametrize("start, stop", [(1.0, 1.0), (1.5, 0.5), (-0.1, 1.0), (0.5, 2.1)])
def test_bad_interval_is_refused(start, stop):
    time = np.array([0.0, 1.0, 2.0])
    print(f"refusing the window {start} to {stop}")
    with pytest.raises(current.CurrentError):
        current.interval_mean(time, np.ones(3), start, stop)


def test_broken_record_is_refused():
    time, supply, ready = record()
    supply[100] = np.nan
    print("refusing a record with NaN")
    with pytest.raises(measure.MeasurementError):
        current.averages(time, supply, ready, VDD)


def test_missing_netlist_is_refused(tmp_path):
    print("refusing a missing netlist before any run")
    with pytest.raises(current.CurrentError, match="missing"):
        current.measure_netlist("tt", tmp_path / "absent.spice", tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("argument", ["routed", "=build/flow/wake_sequencer.spice", "two words=x.spice", "routed="])
def test_bad_argument_is_refused(argument, capsys):
    print(f"refusing the argument {argument!r}")
    with pytest.raises(SystemExit) as stopped:
        current.main([argument])
    assert stopped.value.code == 2
    assert "LABEL=NETLIST" in capsys.readouterr().err


# Deck
def test_deck_runs_the_netlist_past_the_window():
    text = current.deck("tt", Path("/tmp/wake_sequencer.spice"))
    print("reading the deck")
    assert ".include /tmp/wake_sequencer.spice" in text
    assert "Xsequencer clk en bias_en fast ready vdd 0 wake_sequencer" in text
    assert "wrdata current.txt supply v(ready)" in text
    stop = float(text.split("tran 0.1n ")[1].split()[0])
    assert stop == pytest.approx(current.STOP)
    assert current.STOP > EN_RISE + (39 + 1 + current.CYCLES) * PERIOD
