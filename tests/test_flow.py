# OpenROAD flow figures and routed netlist

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
STAGE = Path("sky130hd") / "wake_sequencer" / "base"

# Small routed case, written here because the project commits no extraction output
ROUTED_SPEF = r"""*SPEF "ieee 1481-1999"
*DESIGN "wake_sequencer"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 en
*2 net1
*3 state\[0\]
*4 clk
*5 bias_en
*6 fast
*7 ready
*20 state\[0\]\$_DFF_PN0_

*PORTS
en I
clk I
bias_en O
fast O
ready O

*D_NET *1 0.0025
*CONN
*P en I
*I *10:A I *D sky130_fd_sc_hd__inv_1
*I *20:RESET_B I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 en 0.0025
*END

*D_NET *2 0.0005
*CONN
*I *10:Y O *D sky130_fd_sc_hd__inv_1
*I *20:D I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 *10:Y 0.0005
*END

*D_NET *3 0.004
*CONN
*I *20:Q O *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 *20:Q 0.004
*END

*D_NET *4 0.001
*CONN
*P clk I
*CAP
1 clk 0.001
*END

*D_NET *5 0.0007
*CONN
*P bias_en O
*CAP
1 bias_en 0.0007
*END

*D_NET *6 0.0008
*CONN
*P fast O
*CAP
1 fast 0.0008
*END

*D_NET *7 0.0009
*CONN
*P ready O
*CAP
1 ready 0.0009
*END
"""

sys.path.insert(0, str(ROOT / "flow"))
import wake_sequencer_spice as spice  # noqa: E402

CORNER_REPORT = """corner {corner}
setup_check_warnings 0
setup_slack_ns {setup}
hold_slack_ns {hold}
max_slew_violations 0
max_capacitance_violations 0
max_fanout_violations 1
antenna_violating_nets 0
end
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>m1.1</name></category>
 </categories>
 <items>
{items} </items>
</report-database>
"""

ITEM = "  <item><category>'m1.1'</category><values><value>box</value></values></item>\n"

ROUTER_DRC = """violation type: Short
	srcs: net1 net2
	bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
"""


def flow_output(folder, router=1, klayout=2):
    """A flow output folder with every report that the figures read."""
    reports = folder / "reports" / STAGE
    logs = folder / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(ROUTER_DRC * router)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": router}))
    (reports / "6_drc.lyrdb").write_text(LYRDB.format(items=ITEM * klayout))
    corners = folder / "figures"
    corners.mkdir()
    (corners / "slow.rpt").write_text(CORNER_REPORT.format(corner="slow", setup="8.9399", hold="0.6485"))
    (corners / "fast.rpt").write_text(CORNER_REPORT.format(corner="fast", setup="9.6086", hold="0.1727"))
    return folder


def run_figures(folder):
    command = [sys.executable, str(ROOT / "flow" / "wake_sequencer_figures.py"), str(folder), str(folder / "figures")]
    return subprocess.run(command, capture_output=True, text=True)


# Figures

def test_figures_add_every_report(tmp_path):
    print("checking that the violations add the router, KLayout and both corners' electrical counts")
    result = run_figures(flow_output(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "violations = 5" in lines
    assert "setup_slack_ns = 8.9399" in lines
    assert "hold_slack_ns = 0.1727" in lines


def test_clean_design_reads_zero(tmp_path):
    print("checking that empty but whole reports read zero violations")
    result = run_figures(flow_output(tmp_path, router=0, klayout=0))
    assert result.returncode == 0, result.stderr
    assert "violations = 2" in result.stdout.splitlines()


@pytest.mark.parametrize("name", ["slow.rpt", "fast.rpt"])
def test_missing_corner_report_fails(tmp_path, name):
    print(f"checking that a missing {name} fails the figures")
    folder = flow_output(tmp_path)
    (folder / "figures" / name).unlink()
    result = run_figures(folder)
    assert result.returncode != 0
    assert "is missing" in result.stderr


@pytest.mark.parametrize(
    "change",
    [
        ("end\n", ""),
        ("setup_slack_ns 8.9399", "setup_slack_ns INF"),
        ("setup_slack_ns 8.9399", "setup_slack_ns 1e30"),
        ("hold_slack_ns 0.6485\n", ""),
        ("max_slew_violations 0", "max_slew_violations none"),
        ("max_slew_violations 0", "max_slew_violations 0 0"),
        ("antenna_violating_nets 0", "antenna_violating_nets 0\nantenna_violating_nets 0"),
        ("setup_check_warnings 0", "setup_check_warnings 3"),
        ("corner slow", "corner fast"),
    ],
)
def test_garbled_corner_report_fails(tmp_path, change):
    print(f"checking that a slow report with {change[0].strip()!r} made {change[1].strip()!r} fails")
    folder = flow_output(tmp_path)
    path = folder / "figures" / "slow.rpt"
    path.write_text(path.read_text().replace(*change))
    result = run_figures(folder)
    assert result.returncode != 0
    assert "wake_sequencer_figures.py:" in result.stderr


def test_router_count_must_match_its_metrics(tmp_path):
    print("checking that a router report shorter than its metrics fails")
    folder = flow_output(tmp_path, router=2)
    (folder / "reports" / STAGE / "5_route_drc.rpt").write_text(ROUTER_DRC)
    result = run_figures(folder)
    assert result.returncode != 0
    assert "counts 2" in result.stderr


def test_router_metrics_without_count_fail(tmp_path):
    print("checking that router metrics without the DRC count fail")
    folder = flow_output(tmp_path)
    (folder / "logs" / STAGE / "5_2_route.json").write_text("{}")
    assert run_figures(folder).returncode != 0


@pytest.mark.parametrize("text", ["", "<report-database>\n <categories/>\n</report-database>\n", "<report-database><items>"])
def test_garbled_klayout_report_fails(tmp_path, text):
    print(f"checking that a KLayout report of {len(text)} characters without whole items fails")
    folder = flow_output(tmp_path)
    (folder / "reports" / STAGE / "6_drc.lyrdb").write_text(text)
    assert run_figures(folder).returncode != 0


def test_missing_klayout_report_fails(tmp_path):
    print("checking that a flow run without its KLayout report fails")
    folder = flow_output(tmp_path)
    (folder / "reports" / STAGE / "6_drc.lyrdb").unlink()
    assert run_figures(folder).returncode != 0


# Routed netlist

def write_routed(tmp_path, netlist=None, spef=None):
    netlist_path = tmp_path / "routed.v"
    spef_path = tmp_path / "routed.spef"
    netlist_path.write_text(netlist if netlist is not None else (CASES / "flow_routed.v").read_text())
    spef_path.write_text(spef if spef is not None else ROUTED_SPEF)
    output = tmp_path / "routed.spice"
    command = [
        sys.executable, str(ROOT / "flow" / "wake_sequencer_spice.py"), str(netlist_path),
        str(KIT / "spice" / "sky130_fd_sc_hd.spice"), str(output),
        "--spef", str(spef_path), "--blackbox", str(KIT / "verilog" / "sky130_fd_sc_hd__blackbox.v"),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, output


def test_routed_netlist_keeps_every_cell_and_supply(tmp_path):
    print("checking the subcircuit of the small routed case")
    result, output = write_routed(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* Generated by flow/wake_sequencer_spice.py")
    assert "6_final" not in lines[0] and "routed.spef" in lines[0]
    assert lines[1] == ".subckt wake_sequencer clk en bias_en fast ready vdd vss"
    cells = {line.split()[0]: line.split() for line in lines if line.startswith("x")}
    assert cells["xfiller_0_0"] == ["xfiller_0_0", "vss", "vss", "vdd", "vdd", "sky130_fd_sc_hd__fill_1"]
    assert cells["xtap_tapcell_row_0_0"][1:] == ["vss", "vdd", "sky130_fd_sc_hd__tapvpwrvgnd_1"]
    assert cells["xdecap_0_4"][-1] == "sky130_fd_sc_hd__decap_3"
    assert cells["xstate_0___dff_pn0"][1:] == [
        "clk", "net1", "en", "vss", "vss", "vdd", "vdd", "state_0", "sky130_fd_sc_hd__dfrtp_1",
    ]
    assert cells["xtie4"][5:] == ["net2", "open_8_lo", "sky130_fd_sc_hd__conb_1"]
    assert lines[-1] == ".ends wake_sequencer"


def test_routed_loads_come_from_the_extraction(tmp_path):
    print("checking that each net's load is its extracted capacitance in fF")
    result, output = write_routed(tmp_path)
    assert result.returncode == 0, result.stderr
    loads = {line.split()[1]: line.split()[3] for line in output.read_text().splitlines() if line.startswith("cwire_")}
    assert loads == {
        "en": "2.5f", "net1": "0.5f", "state_0": "4f", "clk": "1f", "bias_en": "0.7f", "fast": "0.8f", "ready": "0.9f",
    }


def test_net_with_pins_but_no_extraction_fails(tmp_path):
    print("checking that a net on two pins that the extraction lacks fails")
    spef = ROUTED_SPEF.replace("*D_NET *2 0.0005", "*D_NET *99 0.0005")
    result, _ = write_routed(tmp_path, spef=spef)
    assert result.returncode != 0
    assert "net1 has no capacitance" in result.stderr


def test_unconnected_input_fails(tmp_path):
    print("checking that a cell input left out of the routed netlist fails")
    netlist = (CASES / "flow_routed.v").read_text().replace("    .RESET_B(en),\n", "")
    result, _ = write_routed(tmp_path, netlist=netlist)
    assert result.returncode != 0
    assert "leaves input RESET_B unconnected" in result.stderr


def test_supply_pin_on_a_signal_fails(tmp_path):
    print("checking that a supply pin on a signal net fails")
    netlist = (CASES / "flow_routed.v").read_text().replace(".VPWR(VDD));\n sky130_fd_sc_hd__inv_1", ".VPWR(net1));\n sky130_fd_sc_hd__inv_1", 1)
    result, _ = write_routed(tmp_path, netlist=netlist)
    assert result.returncode != 0
    assert "supply pin VPWR" in result.stderr


def test_wrong_ports_fail(tmp_path):
    print("checking that a routed netlist without the ready port fails")
    netlist = (CASES / "flow_routed.v").read_text().replace("    ready,\n", "")
    result, _ = write_routed(tmp_path, netlist=netlist)
    assert result.returncode != 0
    assert "ports of wake_sequencer" in result.stderr


def test_statement_not_understood_fails(tmp_path):
    print("checking that an assign in the routed netlist fails")
    netlist = (CASES / "flow_routed.v").read_text().replace(" wire net2;", " wire net2;\n assign fast = bias_en;")
    result, _ = write_routed(tmp_path, netlist=netlist)
    assert result.returncode != 0
    assert "not understood" in result.stderr


def test_spef_unit_scales_the_loads(tmp_path):
    print("checking that the SPEF capacitance unit scales the loads, and that an unknown unit fails")
    text = ROUTED_SPEF
    path = tmp_path / "pico.spef"
    path.write_text(text)
    assert spice.spef_caps(path)["en"] == pytest.approx(2.5)
    path = tmp_path / "femto.spef"
    path.write_text(text.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert spice.spef_caps(path)["en"] == pytest.approx(0.0025)
    path.write_text(text.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"))
    with pytest.raises(spice.NetlistError):
        spice.spef_caps(path)
