# Oscillation check

import pytest

from colpitts import testbench
from colpitts.measure import MeasurementError


def test_seed_ringing_is_not_oscillation():
    print("checking that a 9 mV seed-driven ringing is refused")
    with pytest.raises(MeasurementError, match="does not oscillate"):
        testbench.require_oscillation(0.009, "ringing")


def test_running_swing_passes():
    print("checking that a 0.9 V swing is accepted, and the limit itself")
    testbench.require_oscillation(0.9, "running")
    testbench.require_oscillation(testbench.OSCILLATING_V, "limit")


def test_corner_supply_and_temperature(monkeypatch):
    print("reading the supply and temperature from signoff, and from the corner table without it")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_low_supply")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert testbench.supply() == 1.62
    assert abs(testbench.kelvin() - 358.15) < 1e-9
    monkeypatch.delenv("SIGNOFF_VDD")
    monkeypatch.delenv("SIGNOFF_TEMP")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert testbench.supply() == 1.62
    assert abs(testbench.kelvin() - 253.15) < 1e-9


def test_tank_deck_holds_the_tuning_capacitor(monkeypatch):
    print("checking that the tank deck copies the bias block's capacitor on vtune")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    deck = testbench.tank_deck("op", 0.8, 8, {"vvar": 1.0, "vraw": 1.0, "vbuf": 0.5}, "common")
    cards = [line for line in deck.splitlines() if line.startswith("Xcvtune ")]
    print(cards)
    assert cards == ["Xcvtune vtune 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=56"]


def test_tank_deck_holds_the_line_loads(monkeypatch):
    print("checking that the tank deck copies the vco level's loads on the source and output lines")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    deck = testbench.tank_deck("op", 0.8, 8, {"vvar": 1.0, "vraw": 1.0, "vbuf": 0.5}, "common")
    cards = [line for line in deck.splitlines() if line.startswith("Cline_")]
    print(cards)
    assert cards == ["Cline_srcp srcp 0 10f", "Cline_srcn srcn 0 10f", "Cline_outp outp 0 30f", "Cline_outn outn 0 30f"]


def test_line_loads_refuse_a_missing_line(monkeypatch, tmp_path):
    (tmp_path / "cells").mkdir()
    text = (testbench.ROOT / "cells" / "vco.sp").read_text().replace("Cline_outn outn vss 30f", "")
    (tmp_path / "cells" / "vco.sp").write_text(text)
    monkeypatch.setattr(testbench, "ROOT", tmp_path)
    with pytest.raises(testbench.spice.SimulationError, match="the tank deck needs"):
        testbench.line_loads()
    print("a vco level without the outn line's load fails")


# Noise density between swept points

def test_density_at_follows_a_power_law():
    frequency = [1e3, 1e4, 1e5, 1e6]
    density = [1e-12, 1e-14, 1e-16, 1e-18]
    found = testbench.density_at(frequency, density, 3e4)
    print(f"a 1/f² spectrum reads {found:.4e} V²/Hz at 30 kHz (1.1111e-15)")
    assert found == pytest.approx(1e-14 / 9, rel=1e-9)
    assert testbench.density_at(frequency, density, 1e6) == pytest.approx(1e-18)


def test_density_at_refuses_garbled_spectra():
    print("checking that a short, unsorted, negative or NaN spectrum, or an offset outside it, is refused")
    with pytest.raises(MeasurementError, match="two points"):
        testbench.density_at([1e3], [1e-12], 1e3)
    with pytest.raises(MeasurementError, match="positive and rising"):
        testbench.density_at([1e4, 1e3], [1e-12, 1e-14], 5e3)
    with pytest.raises(MeasurementError, match="positive"):
        testbench.density_at([1e3, 1e4], [1e-12, 0.0], 5e3)
    with pytest.raises(MeasurementError, match="not a number"):
        testbench.density_at([1e3, 1e4], [1e-12, float("nan")], 5e3)
    with pytest.raises(MeasurementError, match="outside"):
        testbench.density_at([1e3, 1e4], [1e-12, 1e-14], 2e4)


def test_use_core_swaps_the_core_subcircuit(monkeypatch, tmp_path):
    given = tmp_path / "cells.spice"
    given.write_text(".subckt vco_core a b\nX0 a b old\n.ends vco_core\n.subckt bias a\nR1 a 0 1k\n.ends bias\n")
    copy = tmp_path / "scaled.spice"
    copy.write_text("* scaled\n.subckt vco_core a b\nX0 a b new\nC1 a 0 1f\n.ends vco_core\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    testbench.use_core(copy)
    swapped = open(testbench.os.environ["SIGNOFF_NETLIST"]).read()
    print(swapped)
    assert "X0 a b new\nC1 a 0 1f" in swapped and "old" not in swapped
    assert ".subckt bias a\nR1 a 0 1k" in swapped
    assert given.read_text().count("old") == 1


def test_use_core_refuses_a_netlist_without_the_core(monkeypatch, tmp_path):
    given = tmp_path / "cells.spice"
    given.write_text(".subckt vco_core a b\nX0 a b old\n.ends vco_core\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt bias a\n.ends bias\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    with pytest.raises(testbench.spice.SimulationError, match="no vco_core"):
        testbench.use_core(other)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(testbench.spice.SimulationError, match="SIGNOFF_NETLIST is unset"):
        testbench.use_core(given)
    print("a copy without the core and a run without signoff's netlist fail")
