# Parallel unit merge

from pathlib import Path

import pytest

from layout.merge_units import fold_series, main, merge, number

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


def test_parallel_fingers_of_a_transistor_block_merge(tmp_path):
    merged = tmp_path / "tail.spice"
    assert main(["--require", "transistor", str(CASES / "extracted_tail.sp"), str(merged)]) == 0
    lines = merged.read_text().splitlines()
    print("\n".join(lines))
    assert "X0 sinkp vtail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.773333 as=0.58 pd=5.72 ps=4.29 m=3 mult=3" in lines
    assert "X5 sinkp vcas srcp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=2 mult=2" in lines
    assert "X7 dref vtail_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=1 mult=1" in lines
    assert "X8 sinkp vdd sky130_fd_pr__cap_mim_m3_1 l=27 w=27" in lines
    assert "C0 vtail_gate vss 2.1f" in lines


def test_dummies_stay_on_vss_alone(tmp_path):
    merged = tmp_path / "tail.spice"
    main(["--require", "transistor", str(CASES / "extracted_tail.sp"), str(merged)])
    dummies = [line for line in merged.read_text().splitlines() if " vss vss vss vss " in line]
    assert dummies == ["X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=83.23 pd=4.29 ps=615.615 m=2 mult=2"]


def test_a_netlist_without_the_required_kind_is_refused(tmp_path):
    merged = tmp_path / "tail.spice"
    assert main([str(CASES / "extracted_tail.sp"), str(merged)]) == 1
    assert not merged.exists()


def test_a_netlist_with_nothing_to_merge_is_refused(tmp_path):
    extracted = tmp_path / "passive.spice"
    extracted.write_text(".subckt passive a b vss\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30\nC0 a vss 1f\n.ends passive\n")
    merged = tmp_path / "merged.spice"
    assert main(["--require", "transistor", str(extracted), str(merged)]) == 1
    lone = tmp_path / "lone.spice"
    lone.write_text(".subckt lone a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1\n.ends lone\n")
    assert main(["--require", "transistor", str(lone), str(merged)]) == 1
    assert not merged.exists()


def test_scale_letters_of_magic_values():
    assert number("1.22694k") == pytest.approx(1226.94)
    assert number("0.58") == pytest.approx(0.58)
    with pytest.raises(ValueError, match="unreadable number"):
        number("1.2x")


# Series strips

CHAIN = """.subckt filter vraw vvar vss
X1 vraw j1 vss sky130_fd_pr__res_high_po_0p35 l=60
X2 j1 j2 vss sky130_fd_pr__res_high_po_0p35 l=60
X3 j2 vvar vss sky130_fd_pr__res_high_po_0p35 l=60
C1 j1 vss 2e-15
C2 j2 bias_en 1e-16
C3 j1 vraw 5e-17
X4 vss vss vss sky130_fd_pr__res_high_po_0p35 l=60
.ends filter
"""


def test_series_strips_fold_into_one_resistor():
    lines, removed = fold_series(CHAIN.splitlines())
    print("\n".join(lines))
    assert removed == 2
    assert "X1 vraw vvar vss sky130_fd_pr__res_high_po_0p35 l=180" in lines
    assert not any(line.startswith(("X2 ", "X3 ")) for line in lines)
    assert "C1 vraw vss 2e-15" in lines and "C2 vraw bias_en 1e-16" in lines
    assert not any(line.startswith("C3 ") for line in lines)
    assert "X4 vss vss vss sky130_fd_pr__res_high_po_0p35 l=60" in lines


def test_joints_that_reach_a_device_a_port_or_another_model_stay():
    text = CHAIN.replace("X3 j2 vvar vss sky130_fd_pr__res_high_po_0p35 l=60",
                         "X3 j2 vvar vss sky130_fd_pr__res_high_po_5p73 l=60\nX5 j1 fast vraw vss sky130_fd_pr__nfet_01v8 w=1 l=0.35")
    lines, removed = fold_series(text.splitlines())
    print("\n".join(lines))
    assert removed == 0
    assert "X1 vraw j1 vss sky130_fd_pr__res_high_po_0p35 l=60" in lines
    lines, removed = fold_series(CHAIN.replace(".subckt filter vraw vvar vss", ".subckt filter vraw j1 vvar vss").splitlines())
    assert removed == 1 and "X2 j1 vvar vss sky130_fd_pr__res_high_po_0p35 l=120" in lines
    print("a joint on a transistor, between two models or at a port is kept")
