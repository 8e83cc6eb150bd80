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
    assert cards == ["Xcvtune vtune 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8"]
