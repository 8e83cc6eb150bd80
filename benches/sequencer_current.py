# Sequencer supply current in READY

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from colpitts import measure, spice
from colpitts.testbench import STANDARD_CELLS

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("supply", "ready")

# Reference as the macro harness drives it, with its first rise at 10 ns
PERIOD = 62.5e-9
CLOCK_DELAY = 10e-9

# Raise en well after the supply ramp, then run past a whole window in READY
SUPPLY_RAMP = 100e-9
EN_RISE = 500e-9
READY_CYCLES = 39
CYCLES = 16
STOP = EN_RISE + (READY_CYCLES + CYCLES + 4) * PERIOD

# en comes from a gate beside the macro, and the outputs drive the switch gates and the ready input
STIMULUS = f"""Vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})
Vclock clock_set 0 pulse(0 {{vdd}} {CLOCK_DELAY} 1n 1n 30.25n {PERIOD})
Rclock clock_set clk 50
Ven en_set 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + 1e-9} {{vdd}})
Ren en_set en 50
Cbias_en bias_en 0 20f
Cfast fast 0 20f
Cready ready 0 5f
"""


class CurrentError(ValueError):
    pass


def boundary_after(moment, period=PERIOD, delay=CLOCK_DELAY):
    """The first cycle boundary at or after moment, placed a quarter period before a rise of the reference."""
    index = math.ceil((moment - delay) / period + 0.25 - 1e-9)
    return delay + (index - 0.25) * period


def boundary_before(moment, period=PERIOD, delay=CLOCK_DELAY):
    """The last cycle boundary at or before moment."""
    index = math.floor((moment - delay) / period + 0.25 + 1e-9)
    return delay + (index - 0.25) * period


def interval_mean(time, signal, start, stop):
    """Time-weighted mean from start to stop, with the signal interpolated at both ends."""
    time, signal = measure.check_record(time, signal)
    if stop <= start:
        raise CurrentError(f"window stop {stop:g} s is not after start {start:g} s")
    if start < time[0] or stop > time[-1]:
        raise CurrentError(f"window {start:g} to {stop:g} s leaves the record, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return measure.mean(points, values)


def averages(time, supply, ready, vdd, en_rise=EN_RISE, cycles=CYCLES):
    """Supply current over whole reference cycles in READY and in SETTLE just before it."""
    time, supply = measure.check_record(time, supply, "supply")
    time, ready = measure.check_record(time, ready, "ready")
    if cycles < 1:
        raise CurrentError(f"cycles must be at least 1, not {cycles}")

    # Find the rise of ready after en
    before = time < en_rise
    if np.any(ready[before] > vdd / 2):
        raise CurrentError("ready is high before en rises")
    rises = measure.rising_crossings(time, ready, vdd / 2)
    rises = rises[rises > en_rise]
    if rises.size == 0:
        raise CurrentError("ready never rises after en")
    ready_at = float(rises[0])

    # Skip the cycle that enters READY, and keep ready high over the window
    ready_start = boundary_after(ready_at + PERIOD)
    ready_stop = ready_start + cycles * PERIOD
    if ready_stop > time[-1]:
        raise CurrentError(f"the run stops at {time[-1]:g} s, before the READY window ends at {ready_stop:g} s")
    held = (time >= ready_start) & (time <= ready_stop)
    if np.any(ready[held] < vdd / 2):
        raise CurrentError("ready falls inside the READY window")

    # Stop the SETTLE window a cycle before the edge that enters READY
    settle_stop = boundary_before(ready_at - PERIOD)
    settle_start = settle_stop - cycles * PERIOD
    if settle_start < en_rise:
        raise CurrentError(f"the SETTLE window starts at {settle_start:g} s, before en rises")

    return {
        "ready_at": ready_at,
        "ready_window": (ready_start, ready_stop),
        "settle_window": (settle_start, settle_stop),
        "ready_a": interval_mean(time, supply, ready_start, ready_stop),
        "settle_a": interval_mean(time, supply, settle_start, settle_stop),
    }


def deck(corner, netlist):
    return (
        f"Sequencer supply current\n{spice.header(corner)}"
        f".include {STANDARD_CELLS}\n.include {netlist}\n"
        f"Xsequencer clk en bias_en fast ready vdd 0 wake_sequencer\n{STIMULUS}"
        f"{spice.TRAN_OPTIONS}\n.control\n"
        "save i(vsupply) v(ready)\n"
        f"tran 0.1n {STOP:.6g} 0 0.5n uic\n"
        "let supply = -i(vsupply)\n"
        "wrdata current.txt supply v(ready)\n"
        ".endc\n.end\n"
    )


def measure_netlist(corner, netlist, folder):
    """Run the sequencer netlist from a supply ramp through a wake, and average its supply current."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CurrentError(f"{netlist} is missing")
    spice.run(deck(corner, netlist), folder, timeout=1800)
    time, vectors = measure.read_waveform(Path(folder) / "current.txt", NAMES)
    return averages(time, vectors["supply"], vectors["ready"], spice.CORNERS[corner]["vdd"])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="supply current of the routed sequencer in READY")
    parser.add_argument("netlists", nargs="+", metavar="LABEL=NETLIST")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sequencer_current")
    options = parser.parse_args(arguments)

    # Read the labels first, so that a bad argument fails before any run
    runs = []
    for given in options.netlists:
        label, separator, path = given.partition("=")
        if not separator or not label.isidentifier() or not path:
            parser.error(f"{given!r} is not LABEL=NETLIST")
        runs.append((label, Path(path)))

    for label, path in runs:
        folder = options.out / options.corner / label
        print(f"sequencer_current: {label}, {path} at {options.corner}, en at {EN_RISE * 1e9:.0f} ns, "
              f"run to {STOP * 1e6:.4g} us in {folder}", flush=True)
        found = measure_netlist(options.corner, path, folder)
        ready_start, ready_stop = found["ready_window"]
        settle_start, settle_stop = found["settle_window"]
        print(f"sequencer_current: {label} ready rose {(found['ready_at'] - EN_RISE) / PERIOD:.2f} cycles after en, "
              f"READY window {ready_start * 1e6:.4f} to {ready_stop * 1e6:.4f} us, "
              f"SETTLE window {settle_start * 1e6:.4f} to {settle_stop * 1e6:.4f} us")
        print(f"ready_ua_{label} = {found['ready_a'] * 1e6:.4f}")
        print(f"settle_ua_{label} = {found['settle_a'] * 1e6:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CurrentError, measure.MeasurementError, spice.SimulationError) as error:
        print(f"sequencer_current: failed: {error}", file=sys.stderr)
        sys.exit(1)
