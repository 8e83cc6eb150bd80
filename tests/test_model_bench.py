# Model bench netlist tests

import pytest

from benches import model
from colpitts import netlist, spice

CORE = """
.subckt vco_core tankp tankn srcp srcn vtune vvar vraw bank0 bank1 bank2 bank3 wellp welln vdd vss
X0 vvar wellp vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=170
X4 xbank_gatep vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=170
X222 xbank_gatep vvar vss sky130_fd_pr__res_high_po_0p35 l=20
X356 tankp xbank_gatep sky130_fd_pr__cap_mim_m3_1 l=19 w=19
X830 tankp wellp sky130_fd_pr__cap_mim_m3_1 l=19 w=19
X817 wellp vtune vss sky130_fd_pr__res_high_po_0p35 l=20
Cw93 tankp xbank_gatep 3.81496e-14
Cw132 vtune xbank_gatep 8.27905e-14
Cw125 vss xbank_gatep 1.49666e-14
Cw170 xbank_gatep xpair_gaten 4.164e-17
Cw134 vvar wellp 8.2142e-14
Cw111 vss wellp 9.59936e-14
X21 srcp xpair_gatep tankp srcp sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.65 as=1.65 pd=10.33 ps=10.33 m=40 mult=40
X258 srcp srcp srcp srcp sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4
X798 tankp srcp sky130_fd_pr__cap_mim_m3_1 l=20.7 w=20.7
X67 srcp vss sky130_fd_pr__cap_mim_m3_1 l=12.9 w=12.9
X161 vss srcp sky130_fd_pr__cap_mim_m3_1 l=12.9 w=12.9
X562 xpair_gatep tankn sky130_fd_pr__cap_mim_m3_1 l=18.3 w=18.3
X188 xpair_gaten tankp sky130_fd_pr__cap_mim_m3_1 l=18.3 w=18.3
X630 vdd xpair_gatep vss sky130_fd_pr__res_high_po_0p35 l=20
.ends vco_core
"""


def body():
    return netlist.subcircuits(CORE)["vco_core"][1]


def test_half_a_is_found_with_its_mim_and_resistor():
    print("finding half A on tankp")
    mim, varactor, resistor, inner = model.half(body(), "vtune")
    assert (mim[0], varactor[0], resistor[0], inner) == ("X356", "X4", "X222", "xbank_gatep")


def test_half_b_is_found_by_its_gate_on_vvar():
    print("finding half B on tankp")
    mim, varactor, resistor, inner = model.half(body(), "vvar")
    assert (mim[0], varactor[0], resistor[0], inner) == ("X830", "X0", "X817", "wellp")


def test_wiring_sorts_each_capacitor_once():
    print("sorting the wiring of half A")
    found = model.wiring(body(), "xbank_gatep", "vtune")
    assert found["edge"] == pytest.approx(38.1496e-15)
    assert found["across"] == pytest.approx(82.7905e-15)
    assert found["ground"] == pytest.approx(14.9666e-15)


def test_a_half_without_its_mim_is_refused():
    print("refusing a half with no MIM to the tank")
    cards = [words for words in body() if words[0] != "X356"]
    with pytest.raises(netlist.NetlistError, match="vtune"):
        model.half(cards, "vtune")


def test_device_card_keeps_model_and_sizes():
    print("moving a varactor onto bench nodes")
    card = model.device_card(body()[1], {"xbank_gatep": "gate", "vtune": "well", "vss": "0"}, "Xhalf")
    assert card == "Xhalf gate well 0 sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=170"


@pytest.mark.parametrize("text, value", [("3.2n", 3.2e-9), ("3.54", 3.54), ("21k", 21e3), ("1meg", 1e6), ("38f", 38e-15)])
def test_spice_numbers(text, value):
    print(f"reading {text}")
    assert model.spice_number(text) == pytest.approx(value)


def test_printed_values_must_all_be_there():
    print("reading printed vectors, one missing")
    log = "i(vres) = -4.79e-05\ni(vtrack) = garbled\n"
    assert model.printed(log, ("i(vres)",))["i(vres)"] == pytest.approx(-4.79e-05)
    with pytest.raises(spice.SimulationError, match="i\\(vtrack\\)"):
        model.printed(log, ("i(vres)", "i(vtrack)"))


def test_pair_transistor_is_found_with_its_gate():
    print("finding the pair's tankp transistor, not its dummy")
    _, transistor, gate = model.pair_body(netlist.subcircuits(CORE))
    assert (transistor[0], gate) == ("X21", "xpair_gatep")


def test_pair_parts_are_the_tankp_side_ones():
    print("sorting the pair's MIMs and gate resistor")
    parts = model.pair_parts(body(), "xpair_gatep")
    assert {name: [words[0] for words in cards] for name, cards in parts.items()} == {
        "c1": ["X798"],
        "c2": ["X67", "X161"],
        "cc": ["X562"],
        "rg": ["X630"],
    }


def test_a_pair_without_its_gate_resistor_is_refused():
    print("refusing a pair side with no gate resistor")
    cards = [words for words in body() if words[0] != "X630"]
    with pytest.raises(netlist.NetlistError, match="rg"):
        model.pair_parts(cards, "xpair_gatep")


def test_a_core_without_a_pair_is_refused():
    print("refusing a core with no pair transistor")
    library = netlist.subcircuits(CORE.replace("X21 srcp xpair_gatep tankp", "X21 srcp xpair_gatep vss"))
    with pytest.raises(netlist.NetlistError, match="pair transistor"):
        model.pair_body(library)


# Free-running curve

def test_free_running_adds_the_fm_term_to_leeson():
    offsets = model.np.array([1e4, 1e5, 1e6])
    gain = 150e6
    # Pick a flat control noise whose FM term at 100 kHz is -100 dBc/Hz
    density = model.np.full(3, 2 * (1e5 * 10 ** (-5)) ** 2 / gain**2)
    leeson, fm, free = model.free_running(offsets, density, gain, 1.76e9, 8.0, 1e-3, 300.0)
    print(f"FM term {fm[1]:.2f} dBc/Hz (-100), Leeson {leeson[1]:.2f}, sum {free[1]:.2f} dBc/Hz")
    assert fm[1] == pytest.approx(-100.0, abs=1e-9)
    assert fm[0] - fm[1] == pytest.approx(20.0, abs=1e-9)
    assert free == pytest.approx(10 * model.np.log10(10 ** (leeson / 10) + 10 ** (fm / 10)))
    assert all(free > leeson) and all(free > fm)
