# Crossing figure table

import pytest

from colpitts import testbench

crossings = testbench.load_bench("crossings")

LOG = """\
swing ss_hot: vdiff_pk_v=0.7706, vcm_pk_v=0.0419
wake ff_low_supply: the post of bench wake exited with 1: post: failed: the divider input pair does not switch
power ff_cold: total_mw=6.4996
row swing, met on the schematic: 0.7706 V (at least 0.4) at ss_hot; 1 values from 0.7706 to 0.7706
"""


def test_figures_are_read_by_bench_and_corner():
    print("reading two runs and skipping a failed run and a row verdict")
    runs = crossings.read_runs(LOG)
    assert runs == {("swing", "ss_hot"): {"vdiff_pk_v": 0.7706, "vcm_pk_v": 0.0419}, ("power", "ff_cold"): {"total_mw": 6.4996}}


def test_failed_run_shows_as_no_run():
    print("checking that a bench that printed nothing at a corner says so in its table")
    text = crossings.table("wake", ["ss_hot", "ff_low_supply"], {("wake", "ss_hot"): {"t_ready_us": 2.4253}})
    assert "| t_ready_us | 2.4253 | no run |" in text


def test_garbled_figure_fails():
    print("checking that a figure without a number is refused")
    with pytest.raises(ValueError, match="unreadable"):
        crossings.read_runs("tank ss_hot: loop_gain_dm_min=2.4, cm_gain_margin=high\n")
