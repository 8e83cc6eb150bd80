# Model fit tests

import math

import numpy as np
import pytest

from colpitts import budget, vco_model

KNOWN = vco_model.Varactor(cv=0.5e-12, a1=0.1e-12, v1=0.34, s1=0.22, a2=0.1e-12, v2=0.24, s2=0.13)
VOLTS = np.round(np.arange(-1.6, 2.0001, 0.05), 3)
TANK = {"l": 3.2e-9, "rs": 3.55, "cmim": 0.77e-12, "rbias": 21e3, "cwire": 82e-15, "csuba": 15e-15, "csubb": 96e-15}
BIAS = 0.2


def test_varactor_fit_recovers_known_curve():
    print("fitting a known two-step C-V")
    fitted = vco_model.fit_varactor(VOLTS, KNOWN.capacitance(VOLTS))
    assert np.max(np.abs(fitted.capacitance(VOLTS) - KNOWN.capacitance(VOLTS))) < 1e-17
    assert fitted.capacitance(BIAS) == pytest.approx(float(KNOWN.capacitance(BIAS)), rel=1e-4)


def test_varactor_fit_keeps_the_direction_of_the_curve():
    print("fitting a C-V that falls with voltage")
    falling = KNOWN.capacitance(-VOLTS)
    fitted = vco_model.fit_varactor(VOLTS, falling)
    assert fitted.capacitance(1.0) < fitted.capacitance(-1.0)
    assert fitted.capacitance(1.0) == pytest.approx(float(KNOWN.capacitance(-1.0)), rel=1e-3)


def test_charge_is_the_integral_of_capacitance():
    print("checking q(V) against the integral of C(V)")
    grid = np.linspace(-1.5, 1.8, 20001)
    integral = np.concatenate([[0], np.cumsum((KNOWN.capacitance(grid[1:]) + KNOWN.capacitance(grid[:-1])) / 2 * np.diff(grid))])
    charge = KNOWN.charge(grid) - KNOWN.charge(grid[0])
    assert np.max(np.abs(charge - integral)) < 1e-18


def test_lncosh_holds_far_out():
    print("checking log(cosh) where cosh overflows")
    assert vco_model.lncosh(1000.0) == pytest.approx(1000.0 - math.log(2))
    assert vco_model.lncosh(0.3) == pytest.approx(math.log(math.cosh(0.3)))


@pytest.mark.parametrize(
    "volts, values, message",
    [
        (VOLTS[:5], KNOWN.capacitance(VOLTS[:5]), "points"),
        (VOLTS[::-1], KNOWN.capacitance(VOLTS), "rise"),
        (VOLTS, np.where(VOLTS > 0.5, np.nan, KNOWN.capacitance(VOLTS)), "NaN"),
        (VOLTS, -KNOWN.capacitance(VOLTS), "not positive"),
        (VOLTS, KNOWN.capacitance(VOLTS)[:-1], "voltages"),
    ],
)
def test_varactor_fit_rejects_garbled_curves(volts, values, message):
    print(f"fitting a garbled C-V ({message})")
    with pytest.raises(vco_model.FitError, match=message):
        vco_model.fit_varactor(volts, values)


def test_varactor_fit_rejects_a_curve_it_cannot_follow():
    print("fitting a C-V with a notch that two steps cannot follow")
    notched = KNOWN.capacitance(VOLTS) * (1 - 0.3 * np.exp(-((VOLTS - 1.2) / 0.05) ** 2))
    with pytest.raises(vco_model.FitError, match="off by"):
        vco_model.fit_varactor(VOLTS, notched)


def synthetic(c0, cpair, gp, gm):
    """Passive and running resonances of a side built from known parts."""
    def side(omega, pair):
        return vco_model.known_admittance(omega, TANK, KNOWN, BIAS) + gp + 1j * omega * c0 + pair * (1j * omega * 2 * cpair - 2 * gm)

    def resonance(pair):
        frequencies = np.linspace(1.2e9, 2.6e9, 200001)
        imaginary = np.array([side(2 * math.pi * f, pair).imag for f in frequencies])
        i = int(np.nonzero(np.diff(np.sign(imaginary)))[0][0])
        f0 = frequencies[i] - imaginary[i] * (frequencies[i + 1] - frequencies[i]) / (imaginary[i + 1] - imaginary[i])
        return f0, complex(side(2 * math.pi * f0, pair).real / 2, 0.0)

    return resonance(0), resonance(1)


def test_tank_fit_recovers_known_parts():
    print("fitting the tank to resonances built from known parts")
    passive, active = synthetic(c0=1.9e-12, cpair=-0.12e-12, gp=0.23e-3, gm=4.2e-3)
    fitted = vco_model.fit_tank(TANK, KNOWN, BIAS, passive, active)
    assert fitted["c0"] == pytest.approx(1.9e-12, rel=1e-3)
    assert fitted["cpair"] == pytest.approx(-0.12e-12, rel=1e-2)
    assert fitted["gp"] == pytest.approx(0.23e-3, rel=1e-3)
    assert fitted["gm"] == pytest.approx(4.2e-3, rel=1e-3)


def test_tank_fit_rejects_a_circuit_that_cannot_start():
    print("fitting a running circuit with more loss than the passive tank")
    passive, active = synthetic(c0=1.9e-12, cpair=0.0, gp=0.23e-3, gm=4.2e-3)
    lossy = (active[0], complex(2 * passive[1].real, 0.0))
    with pytest.raises(vco_model.FitError, match="would not start"):
        vco_model.fit_tank(TANK, KNOWN, BIAS, passive, lossy)


def test_tank_fit_rejects_a_missing_resonance():
    print("fitting with no passive resonance")
    passive, active = synthetic(c0=1.9e-12, cpair=0.0, gp=0.23e-3, gm=4.2e-3)
    with pytest.raises(vco_model.FitError, match="passive"):
        vco_model.fit_tank(TANK, KNOWN, BIAS, (float("nan"), passive[1]), active)


def test_phase_noise_curve_meets_the_budget_code():
    print("checking the phase-noise curve against Leeson and the crossover")
    carrier, tank_q, factor, power, temperature = 1.76e9, 9.5, 10.0, 0.5e-3, 300.0
    free = vco_model.phase_noise([1e6], carrier, tank_q, factor, power, temperature)
    assert free[0] == pytest.approx(budget.leeson(1e6, carrier, tank_q, factor, power, temperature))
    in_loop = budget.in_loop_noise(-203, 16e6, 110)
    corner = budget.crossover(carrier, tank_q, factor, power, in_loop, temperature)
    locked = vco_model.phase_noise([corner / 10, corner * 10], carrier, tank_q, factor, power, temperature, in_loop)
    assert locked[0] == pytest.approx(in_loop)
    assert locked[1] == pytest.approx(in_loop - 20)
    with pytest.raises(ValueError):
        vco_model.phase_noise([0.0], carrier, tank_q, factor, power, temperature)
