# Tail current measurement

import pytest

from colpitts import testbench
from colpitts.measure import MeasurementError

tail_current = testbench.load_bench("tail_current")

LOG = """Circuit: Tail current bench
iref = 5.000000e-05
ip = 1.262500e-03
in = 1.237500e-03
"""


def test_currents_and_errors_give_a_known_answer():
    reference, plus, minus = tail_current.currents(LOG)
    assert (reference, plus, minus) == pytest.approx((50e-6, 1.2625e-3, 1.2375e-3))
    ratio, mismatch = tail_current.errors(reference, plus, minus)
    assert ratio == pytest.approx(1.0)
    assert mismatch == pytest.approx(2.0)


def test_a_current_out_of_the_wrong_terminal_is_refused():
    with pytest.raises(MeasurementError, match="not all positive"):
        tail_current.currents(LOG.replace("ip = 1.262500e-03", "ip = -1.262500e-03"))


def test_a_missing_or_garbled_current_is_refused():
    with pytest.raises(MeasurementError, match="printed no in"):
        tail_current.currents(LOG.replace("in = 1.237500e-03", ""))
    with pytest.raises(MeasurementError, match="printed no iref"):
        tail_current.currents(LOG.replace("iref = 5.000000e-05", "iref = 5.0e-05 A"))


def test_every_corner_has_a_cascode_level():
    assert set(tail_current.CASCODE_V) == {"tt", "ss", "ff"}
