"""Wake bench figures from a known waveform"""

import numpy as np
import pytest

from colpitts import spice, testbench
from colpitts.measure import MeasurementError

CARRIER = 1.76e9
ENABLED = 20e-9
READY = 60e-9
STOP = 1.11e-6
SUPPLY = 1.8

post = testbench.load_bench("post")


def edge(time, at):
    return SUPPLY * np.clip((time - at) / 1e-9, 0, 1)


def write_wake(folder, swing_at_ready, swing_later, stop=STOP, garble=None, short=0.0):
    """A wake record whose tank steps from one amplitude to another halfway between the windows.

    vvar stands short of vraw by `short` volts and carries a little of the tank's swing.
    """
    generator = np.random.default_rng(7)
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(2e-12, 8e-12, int(stop / 2e-12)))])
    time = time[time <= stop]
    envelope = np.where(time < READY + 0.5e-6, swing_at_ready, swing_later)
    tank = envelope * np.sin(2 * np.pi * CARRIER * time)
    vraw = np.full_like(time, 1.0)
    vvar = vraw - short + 0.01 * tank
    columns = [edge(time, ENABLED), edge(time, READY), 0.9 + tank / 2, 0.9 - tank / 2, 0.4 * tank, 0.35 * np.sign(tank), vraw, vvar]
    if garble:
        garble(columns)
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / "wake.txt", data, fmt="%.12e")


def figures(capsys):
    return spice.figures(capsys.readouterr().out)


def test_amplitude_at_ready_against_later(tmp_path, capsys):
    # Step the tank from 0.784 V to 0.8 V between the windows, a 2% error
    write_wake(tmp_path, 0.784, 0.8)
    post.wake(folder=tmp_path)
    found = figures(capsys)
    print(f"read {found['vdiff_ready_v']} V at ready, {found['vdiff_pk_v']} V later, error {found['amplitude_error_pct']}%")
    assert found["vdiff_ready_v"] == pytest.approx(0.784, rel=1e-3)
    assert found["vdiff_pk_v"] == pytest.approx(0.8, rel=1e-3)
    assert found["amplitude_error_pct"] == pytest.approx(2.0, abs=0.02)
    assert found["f_error_pct"] == pytest.approx(0, abs=1e-4)
    assert found["t_ready_us"] == pytest.approx(0.04, abs=1e-4)


def test_amplitude_falling_reads_the_same_error(tmp_path, capsys):
    write_wake(tmp_path, 0.816, 0.8)
    post.wake(folder=tmp_path)
    found = figures(capsys)
    print(f"falling amplitude reads {found['amplitude_error_pct']}%")
    assert found["amplitude_error_pct"] == pytest.approx(2.0, abs=0.02)


def test_vvar_short_of_vraw_at_ready(tmp_path, capsys):
    write_wake(tmp_path, 0.8, 0.8, short=4e-3)
    post.wake(folder=tmp_path)
    found = figures(capsys)
    print(f"vvar 4 mV short reads {found['vvar_short_mv']} mV, offset {found['vvar_offset_mv']} mV")
    assert found["vvar_short_mv"] == pytest.approx(4.0, abs=0.01)
    assert found["vvar_offset_mv"] == pytest.approx(4.0, abs=0.01)


def test_vvar_above_vraw_reads_a_positive_offset(tmp_path, capsys):
    write_wake(tmp_path, 0.8, 0.8, short=-3e-3)
    post.wake(folder=tmp_path)
    found = figures(capsys)
    print(f"vvar 3 mV above reads {found['vvar_short_mv']} mV, offset {found['vvar_offset_mv']} mV")
    assert found["vvar_short_mv"] == pytest.approx(-3.0, abs=0.01)
    assert found["vvar_offset_mv"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("record, column, index", [("vvar", 7, 100), ("tank", 2, 5000)])
def test_wake_fails_on_a_garbled_record(tmp_path, record, column, index):
    def hole(columns):
        columns[column][index] = np.nan

    write_wake(tmp_path, 0.8, 0.8, garble=hole)
    with pytest.raises(MeasurementError, match="NaN"):
        post.wake(folder=tmp_path)
    print(f"a NaN in the {record} record fails")


def test_wake_fails_without_a_record(tmp_path):
    with pytest.raises(MeasurementError, match="no waveform"):
        post.wake(folder=tmp_path)
    print("an absent wake record fails")


def test_wake_fails_on_a_short_record(tmp_path):
    write_wake(tmp_path, 0.8, 0.8, stop=0.9e-6)
    with pytest.raises(MeasurementError, match="short of 1 us"):
        post.wake(folder=tmp_path)
    print("a record that ends before 1 us after ready fails")


def test_wake_fails_without_ready(tmp_path):
    def never_ready(columns):
        columns[1][:] = 0

    write_wake(tmp_path, 0.8, 0.8, garble=never_ready)
    with pytest.raises(MeasurementError, match="ready never rises"):
        post.wake(folder=tmp_path)
    print("a record in which ready never rises fails")
