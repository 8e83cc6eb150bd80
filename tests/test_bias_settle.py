# Bias settling bench

import numpy as np
import pytest

from colpitts import spice, testbench
from colpitts.measure import MeasurementError

bias_settle = testbench.load_bench("bias_settle")

READY = 2.25e-6
STOP = 3.25e-6


def waveform(path, time, vraw, vvar):
    rows = np.column_stack([time, vraw, time, vvar])
    np.savetxt(path, rows)
    return path


def test_known_settling(tmp_path):
    time = np.linspace(0, STOP, 3251)
    vraw = np.full_like(time, 1.0)
    # vvar 2 mV below vraw at ready, settling on to 1.001 V with 0.5 us
    vvar = 1.001 - 0.003 * np.exp(-(time - READY) / 0.5e-6)
    path = waveform(tmp_path / "settle.txt", time, vraw, vvar)
    scale, (raw, var) = spice.read_wrdata(path, 2)
    difference, level = bias_settle.settling(scale, raw, var, READY, STOP)
    print(f"vraw less vvar {difference * 1e3:.4f} mV, vvar {level:.6f} V")
    assert difference == pytest.approx(0.002, abs=1e-6)
    assert level == pytest.approx(1.001 - 0.003 * np.exp(-2.0), abs=1e-6)


def test_sign_follows_vraw_less_vvar():
    time = np.linspace(0, STOP, 101)
    difference, _ = bias_settle.settling(time, np.full(101, 1.0), np.full(101, 1.0005), READY, STOP)
    assert difference == pytest.approx(-0.0005)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no waveform"):
        spice.read_wrdata(tmp_path / "settle.txt", 2)
    print("a run that wrote no waveform fails")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text(" 0 1.0 0 nonsense\n 1e-9 1.0 1e-9 0.9\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.read_wrdata(path, 2)
    print("a garbled waveform fails")


def test_run_that_stops_before_the_end_fails():
    time = np.linspace(0, READY, 50)
    with pytest.raises(MeasurementError, match="must reach"):
        bias_settle.settling(time, np.ones(50), np.ones(50), READY, STOP)


def test_nan_in_the_waveform_fails():
    time = np.linspace(0, STOP, 50)
    vvar = np.ones(50)
    vvar[10] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        bias_settle.settling(time, np.ones(50), vvar, READY, STOP)


def test_deck_drives_the_sequencer_timing():
    deck = bias_settle.deck()
    assert "Xbias ibias bias_en fast vtail_ref vtail_gate vcas vbuf vvar vraw vtune vdd 0 bias\n" in deck
    assert "pwl(0 0 2.5e-07 0 2.51e-07 {vdd} 7.5e-07 {vdd} 7.51e-07 0)" in deck
    assert bias_settle.ready_time() == pytest.approx(36 * 62.5e-9)
