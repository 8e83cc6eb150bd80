"""Device sizing against the netlists"""

import dataclasses

import pytest

from colpitts import gmid, sizing

# Netlist widths that disagree with their sizing, with the figures of the sizing at tt
MISSES = {
    "colpitts_pair:XMp": "27 mS at tt needs W 2379 um, the netlist has 400 um (21.0 mS at tt, gm/ID 16.8)",
    "colpitts_pair:XMn": "27 mS at tt needs W 2379 um, the netlist has 400 um (21.0 mS at tt, gm/ID 16.8)",
    "bias:xpsinkcas": "VGS of the NMOS cascode unit needs W 2.51 um, the netlist has 2 um",
    "bias:xpref": "the PMOS unit at gm/ID 12 needs W 24.58 um, the netlist has 20 um (gm/ID 11.26)",
    "bias:xprefcas": "one PMOS unit needs W 24.58 um, the netlist has 20 um",
    "bias:xptail": "5 PMOS units need W 122.88 um, the netlist has 100 um",
    "bias:xptailcas": "5 PMOS units need W 122.88 um, the netlist has 100 um",
    "bias:xpbuf": "one PMOS unit needs W 24.58 um, the netlist has 20 um",
    "bias:xpbufcas": "one PMOS unit needs W 24.58 um, the netlist has 20 um",
    "bias:xpvar": "20 PMOS units need W 491.52 um, the netlist has 400 um",
    "bias:xpvarcas": "20 PMOS units need W 491.52 um, the netlist has 400 um",
    "varactor_bank:XM0": "Q 60 needs W 9.42 um, the netlist keeps 10 um, drawn before the bank MIMs shrank by a tenth (Q 63.7 at tt)",
    "varactor_bank:XM1": "Q 60 needs W 18.83 um, the netlist keeps 20 um, drawn before the bank MIMs shrank by a tenth (Q 63.7 at tt)",
    "varactor_bank:XM2": "Q 60 needs W 37.67 um, the netlist keeps 40 um, drawn before the bank MIMs shrank by a tenth (Q 63.7 at tt)",
    "varactor_bank:XM3": "Q 60 needs W 75.34 um, the netlist keeps 80 um, drawn before the bank MIMs shrank by a tenth (Q 63.7 at tt)",
    "pair_gm:ff": "the drawn pair gives 18.9 mS at ff against 20 mS",
}


def listed(key, *values):
    marks = [pytest.mark.xfail(strict=True, reason=MISSES[key])] if key in MISSES else []
    return pytest.param(*values, id=key, marks=marks)


ENTRY_CASES = [
    listed(f"{entry.block}:{instance}", entry, instance)
    for entry in sizing.ENTRIES
    for instance in entry.instances
]
SWITCH_CASES = [listed(f"{switch.block}:{switch.instance}", switch) for switch in sizing.SWITCHES]
PAIR = sizing.ENTRIES[0]
FOLLOWER = sizing.ENTRIES[1]


@pytest.fixture(scope="module")
def widths():
    # Size every entry once, and drop the table cache before the error tests run.
    found = {}
    with sizing.cached_tables():
        for entry in sizing.ENTRIES:
            print(f"sizing {entry.block} {' '.join(entry.instances)}")
            found[entry] = sizing.sized_width(entry)
        pair = {corner: sizing.operating(corner, PAIR, sizing.drawn(PAIR.block, "XMp")[1]) for corner in ("ss", "ff")}
    return found, pair


@pytest.fixture(scope="module")
def switches(tmp_path_factory):
    runs = tmp_path_factory.mktemp("sizing")
    points = {corner: sizing.operating_points(corner, runs) for corner in sizing.OPERATING_CORNERS}
    return {row["switch"]: row for row in sizing.size_switches(points)}


@pytest.mark.parametrize("entry, instance", ENTRY_CASES)
def test_netlist_width(widths, entry, instance):
    found = sizing.check(entry, instance, widths[0][entry])
    print(f"{entry.block} {instance}: netlist {found['width']:g}, sized {found['sized']:.2f}, allowed {found['allowed']:.2f}")
    assert found["met"], f"netlist W {found['width']:g}, sized W {found['sized']:.2f}"


@pytest.mark.parametrize("switch", SWITCH_CASES)
def test_switch_width(switches, switch):
    row = switches[switch]
    print(f"{switch.instance}: Ron {row['tt']['resistance']:.1f} ohm, Q {row['tt']['quality']:.1f}, sized {row['sized']:.2f}")
    assert row["met"], f"netlist W {row['width']:g}, sized W {row['sized']:.2f}"


def test_switch_branches_share_one_q(switches):
    # A binary bank keeps one Q when each switch scales with its MIM
    qualities = [row["tt"]["quality"] for row in switches.values()]
    assert max(qualities) == pytest.approx(min(qualities), rel=0.02)


def test_switch_on_resistance_rises_at_ss(switches):
    for row in switches.values():
        assert row["ss"]["resistance"] > row["tt"]["resistance"]


@pytest.mark.parametrize("corner", [listed("pair_gm:ss", "ss"), listed("pair_gm:ff", "ff")])
def test_pair_transconductance(widths, corner):
    gm = widths[1][corner]["gm"]
    print(f"pair at {corner}: gm {gm * 1e3:.2f} mS")
    assert gm >= 20e-3


def test_target_reads_back(widths):
    figures = sizing.operating("tt", FOLLOWER, widths[0][FOLLOWER])
    assert figures["gm_id"] == pytest.approx(12, rel=1e-3)
    assert figures["gm"] == pytest.approx(3.6e-3, rel=1e-3)


def test_copies_scale_with_units(widths):
    unit = sizing.sized_width(sizing.UNITS["NMOS unit"])
    sinks = next(entry for entry in sizing.ENTRIES if "xsinkp" in entry.instances)
    assert widths[0][sinks] == pytest.approx(125 * unit, rel=1e-9)


def test_tail_headroom_at_ss():
    sink = next(entry for entry in sizing.ENTRIES if "xsinkp" in entry.instances)
    cascode = next(entry for entry in sizing.ENTRIES if "xcasp" in entry.instances)
    with sizing.cached_tables():
        total = sum(
            sizing.operating("ss", entry, sizing.drawn(entry.block, entry.instances[0])[1])["vdsat"]
            for entry in (sink, cascode)
        )
    print(f"sink plus cascode vdsat at ss: {total:.3f} V")
    assert 0 < total <= sizing.HEADROOM


def test_missing_instance():
    entry = dataclasses.replace(FOLLOWER, instances=("XMq",))
    with pytest.raises(sizing.SizingError, match="output_buffer.sp has no instance XMq"):
        sizing.check(entry, "XMq", 20)


def test_missing_table(monkeypatch, tmp_path):
    monkeypatch.setattr(gmid, "TABLES", tmp_path)
    with pytest.raises(gmid.TableError, match="is missing, run `make gmid`"):
        sizing.sized_width(FOLLOWER)


def test_unreadable_width(monkeypatch, tmp_path):
    (tmp_path / "output_buffer.sp").write_text(
        "* Output buffer\n.subckt output_buffer a b\n"
        "XMfp vdd tankp outp vss sky130_fd_pr__nfet_01v8\n+ W=wide L=0.15 nf=4\n.ends\n"
    )
    monkeypatch.setattr(sizing, "CELLS", tmp_path)
    with pytest.raises(sizing.SizingError, match="XMfp has no readable w, l or nf"):
        sizing.check(FOLLOWER, "XMfp", 20)


def test_wrong_device(monkeypatch, tmp_path):
    (tmp_path / "output_buffer.sp").write_text(
        "* Output buffer\nXMfp vdd tankp outp vss nokit_nfet W=24\n+ L=0.15 nf=4 $ continued\n"
    )
    monkeypatch.setattr(sizing, "CELLS", tmp_path)
    with pytest.raises(sizing.SizingError, match="XMfp is nokit_nfet"):
        sizing.check(FOLLOWER, "XMfp", 24)
