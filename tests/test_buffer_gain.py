# Output buffer gain bench

import math

import pytest

from colpitts import spice, testbench
from colpitts.measure import MeasurementError

buffer_gain = testbench.load_bench("buffer_gain")


def write_point(path, frequency, value):
    path.write_text(f" {frequency:.12e} {value.real:.12e} {frequency:.12e} {value.imag:.12e}\n")
    return path


def test_gain_at_the_carrier(tmp_path):
    value = 0.8 * complex(math.cos(math.radians(-12.0)), math.sin(math.radians(-12.0)))
    magnitude, phase = buffer_gain.gain(write_point(tmp_path / "gain.txt", 1.76e9, value))
    print(f"gain {magnitude:.4f} at {phase:.2f} deg")
    assert magnitude == pytest.approx(0.8, rel=1e-6)
    assert phase == pytest.approx(-12.0, abs=1e-3)


def test_inverted_gain_reads_its_phase(tmp_path):
    magnitude, phase = buffer_gain.gain(write_point(tmp_path / "gain.txt", 1.76e9, complex(-0.8, 0.0)))
    assert magnitude == pytest.approx(0.8)
    assert abs(phase) == pytest.approx(180.0)


def test_missing_gain_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no waveform"):
        buffer_gain.gain(tmp_path / "gain.txt")
    print("a run that wrote no gain fails")


def test_garbled_gain_file_fails(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(" 1.76e9 0.8 1.76e9 nonsense\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        buffer_gain.gain(path)
    print("a garbled gain file fails")


def test_gain_at_another_frequency_fails(tmp_path):
    with pytest.raises(MeasurementError, match="one point at"):
        buffer_gain.gain(write_point(tmp_path / "gain.txt", 1.0e9, complex(0.8, 0.0)))


def test_nan_gain_fails(tmp_path):
    with pytest.raises(MeasurementError, match="unusable"):
        buffer_gain.gain(write_point(tmp_path / "gain.txt", 1.76e9, complex(float("nan"), 0.0)))


def test_missing_operating_point_fails():
    log = "outp_dc = 9.3e-01\noutn_dc = 9.3e-01\n"
    with pytest.raises(MeasurementError, match="vbuf"):
        buffer_gain.levels(log)
    print("a log without the vbuf level fails")


def test_deck_drives_the_tank_in_antiphase_at_vdd():
    deck = buffer_gain.deck()
    assert "Vtankp tankp 0 dc {vdd} ac 0.5\n" in deck
    assert "Vtankn tankn 0 dc {vdd} ac 0.5 180\n" in deck
    assert "Xbuffer tankp tankn outp outn vbuf vdd 0 output_buffer\n" in deck
    assert "Xdivider outp outn divp divn vdd_load 0 divider_input\n" in deck
