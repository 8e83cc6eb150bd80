"""Split-supply push bench deck"""

from pathlib import Path

import pytest

from colpitts import spice, testbench

ROOT = Path(__file__).resolve().parent.parent

push = testbench.load_bench("push")


def test_split_deck_replaces_the_vco_level():
    supplies = {group: 1.8 for group in push.GROUPS}
    supplies["var"] = 1.84
    deck = push.split_deck("op", supplies)
    instances = [line for line in deck.splitlines() if line.startswith("Xvco ")]
    print(instances[0])
    assert len(instances) == 1
    assert instances[0].split()[-1] == "vco_split"
    assert instances[0].split()[1:8] == ["vdd_pair", "vdd_tail", "vdd_bank", "vdd_var", "vdd_buffer", "vdd_load", "0"]
    assert "Vsupply_var vdd_var 0 1.84" in deck
    assert sum(f"Vsupply_{group} vdd_{group} 0 1.8\n" in deck for group in push.GROUPS) == 4


def test_split_deck_needs_the_harness_instance(monkeypatch):
    harness = testbench.part("vco_harness.sp").replace("Xvco vdd 0 ibias", "Xother vdd 0 ibias")
    monkeypatch.setattr(push.testbench, "part", lambda name: harness if name == "vco_harness.sp" else "")
    with pytest.raises(spice.SimulationError, match="0 vco instances"):
        push.split_deck("op", {group: 1.8 for group in push.GROUPS})
    print("a harness without the vco instance fails")


def test_ripple_deck_splits_the_tank_supply():
    supplies = {group: 1.8 for group in push.RIPPLE_GROUPS}
    supplies["wells"] = "dc 1.8 sin(1.8 0.01 16e+06)"
    deck = push.split_deck("op", supplies, push.RIPPLE_GROUPS)
    instance = next(line for line in deck.splitlines() if line.startswith("Xvco "))
    print(instance)
    assert instance.split()[1:10] == [f"vdd_{group}" for group in push.RIPPLE_GROUPS] + ["vdd_load", "0"]
    assert "Vsupply_wells vdd_wells 0 dc 1.8 sin(1.8 0.01 16e+06)" in deck
    assert "vdd_inductor vdd_core vdd_wells vss tank_split" in deck
    tank = deck[deck.index(".subckt tank_split"):deck.index(".ends tank_split")]
    cards = [line.split() for line in tank.splitlines() if line[:1].isalpha()]
    supplies_of = {card[0]: [word for word in card if word.startswith("vdd")] for card in cards}
    print(supplies_of)
    assert supplies_of["Lp"] == supplies_of["Ln"] == ["vdd_inductor"]
    assert supplies_of["Xcore"] == ["vdd_core"]
    assert supplies_of["Cpwellp"] == supplies_of["Cpwelln"] == ["vdd_wells"]


def test_ripple_deck_refuses_a_tank_it_cannot_split(monkeypatch, tmp_path):
    tank = (ROOT / "cells" / "tank.sp").read_text().replace("Cpwelln srcn vdd", "Cpwelln vdd srcn")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "tank.sp").write_text(tank)
    monkeypatch.setattr(push.testbench, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError, match="1 wells supply lines, 2 expected"):
        push.split_tank()
    print("a p-well junction written the other way round fails")
