"""Ideal tank frequency through the bench options"""

import math

import pytest

from colpitts import measure, spice

INDUCTANCE = 6.4e-9
CAPACITANCE = 1.278e-12


def deck():
    # Start the tank from 1 mA in the inductor, so it rings at its own frequency
    return f"""* ideal tank
l1 tank 0 6.4n ic=1m
c1 tank 0 1.278p ic=0
{spice.TRAN_OPTIONS}
.tran 1p 45n 0 {spice.TRAN_MAXSTEP} uic
.control
set wr_precision=15
run
wrdata tank.txt v(tank)
.endc
.end
"""


def test_ideal_tank_frequency(tmp_path):
    spice.run(deck(), tmp_path, name="tank")
    time, vectors = measure.read_waveform(tmp_path / "tank.txt", ["tank"])
    print(f"read {time.size} points over {time[-1] * 1e9:.1f} ns")
    measured = measure.frequency(time, vectors["tank"], cycles=50)
    expected = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
    print(f"ideal tank reads {measured / 1e9:.6f} GHz over 50 cycles")
    print(f"1/(2 pi sqrt(LC)) is {expected / 1e9:.6f} GHz, error {(measured / expected - 1) * 100:+.4f}%")
    print(f"against 1.760 GHz, error {(measured / 1.76e9 - 1) * 100:+.4f}%")
    assert measured == pytest.approx(expected, rel=5e-4)
    assert measured == pytest.approx(1.76e9, rel=5e-4)
