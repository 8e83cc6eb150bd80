# Wiring capacitance by node pair

from pathlib import Path

import pytest

from layout.wiring import farads, pairs

CASES = Path(__file__).parent / "cases"


def test_pairs_add_in_either_order():
    found = pairs((CASES / "extracted_wiring.sp").read_text())
    assert found[("source", "tank")] == pytest.approx(17.5e-15)
    assert found[("gate", "tank")] == pytest.approx(0.3e-15)
    assert found[("tank", "vss")] == pytest.approx(4e-15)
    assert len(found) == 3


def test_scale_letters():
    assert farads("2.5f") == pytest.approx(2.5e-15)
    assert farads("1.2e-15") == pytest.approx(1.2e-15)
    assert farads("3fF") == pytest.approx(3e-15)


def test_unreadable_value_fails():
    with pytest.raises(ValueError):
        pairs("C0 a b\n")
    with pytest.raises(ValueError):
        farads("big")
