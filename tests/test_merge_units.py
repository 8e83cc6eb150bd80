# Varactor unit merge

from pathlib import Path

import pytest

from layout.merge_units import merge

CASES = Path(__file__).parent / "cases"


def test_parallel_units_become_one_instance():
    text, groups = merge((CASES / "extracted_units.sp").read_text())
    lines = text.splitlines()
    assert "X0 gate well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=3" in lines
    assert "X4 vss well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=3" in lines
    assert sum(count for (_, model, _), count in groups.items() if "cap_var" in model) == 7


def test_other_sizes_and_devices_stay():
    text, _ = merge((CASES / "extracted_units.sp").read_text())
    lines = text.splitlines()
    assert "X6 gate well vss sky130_fd_pr__cap_var_lvt w=4 l=0.18 m=1" in lines
    assert "X2 tank gate sky130_fd_pr__cap_mim_m3_1 l=22 w=22" in lines
    assert "C0 gate vss 7.9e-15" in lines
    assert lines[1].startswith(".subckt core") and lines[-1] == ".ends core"


def test_mirrored_fingers_merge_with_their_junctions_and_mismatch():
    text, groups = merge((CASES / "extracted_units.sp").read_text())
    lines = text.splitlines()
    print("\n".join(line for line in lines if "nfet" in line))
    assert "X7 src gate tank src sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.375 as=1.65 pd=15.475 ps=10.33 m=2 mult=2" in lines
    assert "X9 src gate tank src sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.65 as=1.65 pd=10.33 ps=10.33 m=1 mult=1" in lines
    assert not any(line.startswith("X8 ") for line in lines)


def test_a_finger_without_junctions_stops_the_merge():
    text = ".subckt core tank gate src\nX0 tank gate src src sky130_fd_pr__nfet_01v8 w=10 l=0.15\n.ends core\n"
    with pytest.raises(ValueError, match="has no ad, as, pd, ps"):
        merge(text)
