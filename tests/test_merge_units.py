# Varactor unit merge

from pathlib import Path

from layout.merge_units import merge

CASES = Path(__file__).parent / "cases"


def test_parallel_units_become_one_instance():
    text, groups = merge((CASES / "extracted_units.sp").read_text())
    lines = text.splitlines()
    assert "X0 gate well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=3" in lines
    assert "X4 vss well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=3" in lines
    assert sum(groups.values()) == 7


def test_other_sizes_and_devices_stay():
    text, _ = merge((CASES / "extracted_units.sp").read_text())
    lines = text.splitlines()
    assert "X6 gate well vss sky130_fd_pr__cap_var_lvt w=4 l=0.18 m=1" in lines
    assert "X2 tank gate sky130_fd_pr__cap_mim_m3_1 l=22 w=22" in lines
    assert "C0 gate vss 7.9e-15" in lines
    assert lines[1].startswith(".subckt core") and lines[-1] == ".ends core"
