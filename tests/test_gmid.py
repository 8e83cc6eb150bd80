"""gm/ID tables"""

import numpy as np
import pytest

from colpitts import gmid
from colpitts.spice import figures, header, run

CORNER = "tt"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
ROW = {"l": 0.5, "vds": 0.9, "vgs": 0.9}


@pytest.fixture(scope="module")
def tables():
    # Build missing tables here, so that a missing file fails as a simulation error, never as a skip.
    loaded = {}
    for device in DEVICES:
        if not gmid.table_path(CORNER, device).exists():
            print(f"building the {CORNER} table of {device}")
            gmid.build(CORNER, device)
        loaded[device] = gmid.load(CORNER, device)
    return loaded


def pick(table, l, vds, vgs):
    chosen = np.isclose(table["l"], l) & np.isclose(table["vds"], vds) & np.isclose(table["vgs"], vgs)
    assert chosen.sum() == 1, f"expected one row at l {l}, vds {vds}, vgs {vgs}"
    return {name: float(column[chosen][0]) for name, column in table.items()}


def test_table_shape(tables):
    for device, table in tables.items():
        assert len(table["l"]) == len(gmid.DEVICES[device]["lengths"]) * 3 * gmid.GATE_POINTS
        assert np.all(table["id"] >= 0)
        assert np.all(np.isfinite(table["gm_id"]))


def test_row_matches_operating_point(tables, tmp_path):
    device = "sky130_fd_pr__nfet_01v8"
    row = pick(tables[device], **ROW)

    # Simulate the row's bias point on its own
    deck = header(CORNER) + "\n".join([
        f"vd d 0 {ROW['vds']}",
        f"vg g 0 {ROW['vgs']}",
        f"x1 d g 0 0 {device} w=10 l={ROW['l']} ad=2.9 as=2.9 pd=20.58 ps=20.58",
        ".control",
        "op",
        f"let drain = @m.x1.m{device}[id] / 10",
        f"let transconductance = @m.x1.m{device}[gm] / 10",
        "echo drain = $&drain",
        "echo transconductance = $&transconductance",
        ".endc",
        ".end",
        "",
    ])
    found = figures(run(deck, tmp_path))
    assert found["drain"] == pytest.approx(row["id"], rel=1e-4)
    assert found["transconductance"] == pytest.approx(row["gm"], rel=1e-4)


def test_size_reads_back_row(tables):
    for device in DEVICES:
        row = pick(tables[device], 1, 0.5, 1.4)
        sizing = gmid.size(CORNER, device, 1, row["gm_id"], row["id"] * 25, vds=0.5)
        print(f"{device}: W {sizing.w:.3f}, VGS {sizing.vgs:.4f}, vdsat {sizing.vdsat:.4f}")
        assert sizing.w == pytest.approx(25, rel=1e-3)
        assert sizing.vgs == pytest.approx(1.4, abs=1e-3)
        assert sizing.vdsat == pytest.approx(row["vdsat"], rel=1e-3)


def test_size_interpolates_between_lengths(tables):
    short = gmid.size(CORNER, "sky130_fd_pr__nfet_01v8", 0.5, 12, 50e-6)
    long = gmid.size(CORNER, "sky130_fd_pr__nfet_01v8", 1, 12, 50e-6)
    middle = gmid.size(CORNER, "sky130_fd_pr__nfet_01v8", 0.75, 12, 50e-6)
    assert min(short.w, long.w) < middle.w < max(short.w, long.w)


@pytest.mark.parametrize("arguments", [
    {"l": 6, "gm_id": 10},
    {"l": 1, "gm_id": 60},
    {"l": 1, "gm_id": 0.5},
])
def test_size_outside_table(tables, arguments):
    with pytest.raises(gmid.TableError):
        gmid.size(CORNER, "sky130_fd_pr__nfet_01v8", current=1e-4, **arguments)


def test_missing_device():
    with pytest.raises(gmid.TableError):
        gmid.load(CORNER, "nokit_nfet")
