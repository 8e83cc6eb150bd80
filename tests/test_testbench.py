# Oscillation check

import pytest

from colpitts import testbench
from colpitts.measure import MeasurementError


def test_seed_ringing_is_not_oscillation():
    print("checking that a 9 mV seed-driven ringing is refused")
    with pytest.raises(MeasurementError, match="does not oscillate"):
        testbench.require_oscillation(0.009, "ringing")


def test_running_swing_passes():
    print("checking that a 0.9 V swing is accepted, and the limit itself")
    testbench.require_oscillation(0.9, "running")
    testbench.require_oscillation(testbench.OSCILLATING_V, "limit")
