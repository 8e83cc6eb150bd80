# Netlist device walk

import pytest

from colpitts import netlist, testbench

CASES = testbench.ROOT / "tests" / "cases"


def test_nested_devices_take_ngspice_names():
    print("walking a two-level netlist from an instance xtop")
    library = netlist.read([CASES / "netlist_nested.sp"])
    devices = {device.name: device for device in netlist.gated_devices(library, "outer", "xtop", ["in", "out", "vdd", "0"])}
    assert sorted(devices) == ["XMp", "xleft.XM1", "xleft.XV1", "xright.XM1", "xright.XV1"]
    assert devices["xleft.XM1"].terminals == {"drain": "in", "gate": "xtop.xleft.g", "source": "xtop.mid", "body": "0"}
    assert devices["xright.XV1"].terminals == {"gate": "xtop.xright.g", "well": "xtop.mid", "body": "0"}
    assert devices["xright.XM1"].terminals["source"] == "out"
    assert devices["XMp"].terminals["source"] == "vdd"


def test_wrong_port_count_fails():
    print("checking that an instance with too few ports is refused")
    library = netlist.read([CASES / "netlist_nested.sp"])
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.gated_devices(library, "outer", "xtop", ["in", "out", "vdd"])


def test_missing_file_and_subcircuit_fail(tmp_path):
    print("checking that a missing file and a missing subcircuit are refused")
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.read([tmp_path / "absent.sp"])
    with pytest.raises(netlist.NetlistError, match="no .subckt"):
        netlist.gated_devices(netlist.read([CASES / "netlist_nested.sp"]), "absent", "x", [])


def test_leading_continuation_fails(tmp_path):
    print("checking that a continuation with no card before it is refused")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("+ w=1\n")
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.read([garbled])


def test_core_stress_probes_cover_the_core():
    print("listing the gate-stress probes of the schematic core")
    probes = testbench.gate_stress_probes()
    text = " ".join(probes)
    assert "v(xvco.xtank.xcore.xpair.gatep)" in text
    assert "v(xvco.xtank.xcore.xbank.bit3p)" in text
    assert "xvco.xbias" not in text
    assert all(probe.endswith("- v(vdd)") for probe in probes)
