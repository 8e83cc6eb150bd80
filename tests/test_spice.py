# Corner header defaults

from colpitts import spice


def test_default_added_when_the_corner_leaves_it_unset():
    print("checking that a header without ibias_scale gets the default of 1")
    header = "* run at tt\n.param vdd=1.8\n"
    assert spice.bench_defaults(header) == ".param ibias_scale=1\n"


def test_corner_value_is_kept():
    print("checking that a corner's ibias_scale, alone or beside another, is left as it is")
    assert spice.bench_defaults(".param vdd=1.62\n.param ibias_scale=0.8\n") == ""
    assert spice.bench_defaults(".PARAM vdd=1.98 ibias_scale = 1.2\n") == ""


def test_longer_name_is_not_taken_for_it():
    print("checking that a parameter whose name only ends in ibias_scale does not count")
    assert spice.bench_defaults(".param old_ibias_scale=0.8\n") == ".param ibias_scale=1\n"


def test_fallback_header_sets_the_default(monkeypatch):
    print("checking the header written without signoff")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert spice.header("ss").endswith(".param ibias_scale=1\n")
