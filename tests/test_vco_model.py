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


LOW, HIGH = -0.91, 1.31


def test_polynomial_fit_follows_the_curve_over_its_range():
    print("fitting a polynomial C(V) to a two-step curve")
    fitted = vco_model.fit_polynomial(VOLTS, KNOWN.capacitance(VOLTS), LOW, HIGH)
    inside = VOLTS[(VOLTS >= LOW) & (VOLTS <= HIGH)]
    largest = float(np.max(KNOWN.capacitance(inside)))
    assert np.max(np.abs(fitted.capacitance(inside) - KNOWN.capacitance(inside))) <= 0.01 * largest
    assert (fitted.low, fitted.high) == (LOW, HIGH)
    assert len(fitted.coefficients) - 1 <= vco_model.DEGREE_LIMIT


def test_polynomial_fit_takes_the_lowest_degree_that_meets_tolerance():
    print("fitting a cubic C(V), which needs no more than degree 3")
    cubic = 0.5e-12 + 0.1e-12 * VOLTS - 0.02e-12 * VOLTS**3
    fitted = vco_model.fit_polynomial(VOLTS, cubic, -1.0, 1.0, tolerance=1e-6)
    assert len(fitted.coefficients) - 1 <= 3
    assert fitted.capacitance(0.3) == pytest.approx(0.5e-12 + 0.03e-12 - 0.02e-12 * 0.027, rel=1e-6)


def test_polynomial_is_held_at_its_end_values_outside_its_range():
    print("checking C(V) beyond the fitted range")
    fitted = vco_model.fit_polynomial(VOLTS, KNOWN.capacitance(VOLTS), LOW, HIGH)
    assert fitted.capacitance(LOW - 0.7) == pytest.approx(float(fitted.capacitance(LOW)), rel=1e-12)
    assert fitted.capacitance(HIGH + 0.7) == pytest.approx(float(fitted.capacitance(HIGH)), rel=1e-12)


def test_polynomial_charge_is_the_integral_of_capacitance():
    print("checking the polynomial q(V) against the integral of C(V), inside and outside its range")
    fitted = vco_model.fit_polynomial(VOLTS, KNOWN.capacitance(VOLTS), LOW, HIGH)
    grid = np.linspace(-1.6, 2.0, 20001)
    integral = np.concatenate([[0], np.cumsum((fitted.capacitance(grid[1:]) + fitted.capacitance(grid[:-1])) / 2 * np.diff(grid))])
    charge = fitted.charge(grid) - fitted.charge(grid[0])
    assert np.max(np.abs(charge - integral)) < 1e-18


def test_polynomial_parameters_fill_every_coefficient_of_the_model():
    print("writing the polynomial as the model's parameters")
    fitted = vco_model.fit_polynomial(VOLTS, KNOWN.capacitance(VOLTS), LOW, HIGH)
    parameters = fitted.parameters()
    assert set(parameters) == {"cv_low", "cv_high"} | {f"cv{k}" for k in range(vco_model.DEGREE_LIMIT + 1)}
    assert parameters["cv0"] == fitted.coefficients[0]
    assert parameters[f"cv{vco_model.DEGREE_LIMIT}"] == (0.0 if len(fitted.coefficients) <= vco_model.DEGREE_LIMIT else fitted.coefficients[-1])


@pytest.mark.parametrize(
    "volts, values, low, high, message",
    [
        (VOLTS[:5], KNOWN.capacitance(VOLTS[:5]), LOW, HIGH, "points"),
        (VOLTS[::-1], KNOWN.capacitance(VOLTS), LOW, HIGH, "rise"),
        (VOLTS, np.where(VOLTS > 0.5, np.nan, KNOWN.capacitance(VOLTS)), LOW, HIGH, "NaN"),
        (VOLTS, -KNOWN.capacitance(VOLTS), LOW, HIGH, "not positive"),
        (VOLTS, KNOWN.capacitance(VOLTS)[:-1], LOW, HIGH, "voltages"),
        (VOLTS, KNOWN.capacitance(VOLTS), HIGH, LOW, "empty"),
        (VOLTS, KNOWN.capacitance(VOLTS), LOW, math.nan, "empty"),
        (VOLTS, KNOWN.capacitance(VOLTS), -2.0, HIGH, "does not cover"),
        (VOLTS, KNOWN.capacitance(VOLTS), 0.0, 0.3, "12 or more"),
    ],
)
def test_polynomial_fit_rejects_garbled_input(volts, values, low, high, message):
    print(f"fitting a polynomial to garbled input ({message})")
    with pytest.raises(vco_model.FitError, match=message):
        vco_model.fit_polynomial(volts, values, low, high)


def test_polynomial_fit_rejects_a_curve_it_cannot_follow():
    print("fitting a polynomial to a C-V with a narrow notch")
    notched = KNOWN.capacitance(VOLTS) * (1 - 0.3 * np.exp(-((VOLTS - 0.2) / 0.05) ** 2))
    with pytest.raises(vco_model.FitError, match="off by"):
        vco_model.fit_polynomial(VOLTS, notched, LOW, HIGH)


PAIR = vco_model.PairCurrent(ilimit=34.7e-3, vt=0.878, vs=0.125)
GATE_VOLTS = np.round(np.arange(0.0, 1.0001, 0.025), 3)
DRAIN_VOLTS = np.round(np.arange(0.05, 1.2501, 0.1), 3)
PAIR_BIAS = (0.673, 0.669)
MODULATION = 0.8


def sweep(transistor):
    """A sweep whose current grows with drain voltage, and is transistor's at the running vds."""
    vgs, vds = np.meshgrid(GATE_VOLTS, DRAIN_VOLTS)
    return transistor.current(vgs) * (1 + MODULATION * vds) / (1 + MODULATION * PAIR_BIAS[1])


def test_pair_current_is_a_tanh_limited_at_ilimit():
    print("checking the tanh current's limit and slope")
    assert float(PAIR.current(5.0)) == pytest.approx(PAIR.ilimit)
    assert float(PAIR.current(-5.0)) == pytest.approx(0.0, abs=1e-12)
    step = 1e-6
    slope = float(PAIR.current(PAIR_BIAS[0] + step) - PAIR.current(PAIR_BIAS[0] - step)) / (2 * step)
    assert PAIR.transconductance(PAIR_BIAS[0]) == pytest.approx(slope, rel=1e-6)


def test_pair_current_fit_recovers_known_current_at_the_running_vds():
    print("fitting the tanh current to a sweep made from known parameters")
    tail = float(PAIR.current(PAIR_BIAS[0]))
    fitted = vco_model.fit_pair_current(GATE_VOLTS, DRAIN_VOLTS, sweep(PAIR), (*PAIR_BIAS, tail))
    assert np.max(np.abs(fitted.current(GATE_VOLTS) - PAIR.current(GATE_VOLTS)) / (PAIR.current(GATE_VOLTS) + 0.05 * tail)) < 1e-3
    assert fitted.transconductance(PAIR_BIAS[0]) == pytest.approx(PAIR.transconductance(PAIR_BIAS[0]), rel=1e-3)


def test_pair_current_fit_meets_the_bias_current():
    print("scaling the fitted current to a tail current twice the sweep's")
    tail = 2 * float(PAIR.current(PAIR_BIAS[0]))
    fitted = vco_model.fit_pair_current(GATE_VOLTS, DRAIN_VOLTS, sweep(PAIR), (*PAIR_BIAS, tail))
    assert float(fitted.current(PAIR_BIAS[0])) == pytest.approx(tail, rel=1e-9)
    assert fitted.ilimit == pytest.approx(2 * PAIR.ilimit, rel=1e-2)


@pytest.mark.parametrize(
    "change, bias, message",
    [
        (lambda current: -current, PAIR_BIAS, "reaches"),
        (lambda current: current[:, ::-1], PAIR_BIAS, "off by"),
        (lambda current: current[:, :-1], PAIR_BIAS, "currents for"),
        (lambda current: current[:1], PAIR_BIAS, "currents for"),
        (lambda current: np.where(current > 1e-2, np.nan, current), PAIR_BIAS, "NaN"),
        (lambda current: current * (1 + 0.4 * np.sin(30 * GATE_VOLTS)), PAIR_BIAS, "off by"),
        (lambda current: current, (1.2, 0.669), "outside the sweep"),
        (lambda current: current, (0.673, 1.5), "outside the sweep"),
        (lambda current: current, (0.673, math.nan), "pair bias"),
    ],
)
def test_pair_current_fit_rejects_garbled_sweeps(change, bias, message):
    print(f"fitting a garbled pair sweep ({message})")
    tail = float(PAIR.current(PAIR_BIAS[0]))
    with pytest.raises(vco_model.FitError, match=message):
        vco_model.fit_pair_current(GATE_VOLTS, DRAIN_VOLTS, change(sweep(PAIR)), (*bias, tail))


def test_pair_current_fit_rejects_a_sweep_that_falls_with_drain_voltage():
    print("fitting a sweep whose current falls with drain voltage")
    tail = float(PAIR.current(PAIR_BIAS[0]))
    with pytest.raises(vco_model.FitError, match="rises with drain voltage"):
        vco_model.fit_pair_current(GATE_VOLTS, DRAIN_VOLTS, sweep(PAIR)[::-1], (*PAIR_BIAS, tail))


def test_output_conductance_is_the_drain_entry():
    print("reading the output conductance from a transistor's admittance")
    matrix = np.zeros((3, 3), dtype=complex)
    matrix[vco_model.TANK, vco_model.TANK] = 1.19e-3 + 1j * 2 * math.pi * 1.75e9 * 93e-15
    assert vco_model.output_conductance(matrix) == pytest.approx(1.19e-3)


@pytest.mark.parametrize("conductance", [0.0, -1e-4, math.nan])
def test_output_conductance_must_be_positive(conductance):
    print(f"refusing an output conductance of {conductance} S")
    matrix = np.zeros((3, 3), dtype=complex)
    matrix[vco_model.TANK, vco_model.TANK] = conductance
    with pytest.raises(vco_model.FitError, match="not positive"):
        vco_model.output_conductance(matrix)


OMEGA = 2 * math.pi * 1.75e9


def device(cgs, cgd, cds, gm):
    """A transistor's admittance from its parts, drain on the tank."""
    matrix = np.zeros((3, 3), dtype=complex)
    vco_model.add_element(matrix, vco_model.GATE, vco_model.SOURCE, 1j * OMEGA * cgs)
    vco_model.add_element(matrix, vco_model.GATE, vco_model.TANK, 1j * OMEGA * cgd)
    vco_model.add_element(matrix, vco_model.TANK, vco_model.SOURCE, 1j * OMEGA * cds)
    matrix[vco_model.TANK, vco_model.GATE] += gm
    matrix[vco_model.TANK, vco_model.SOURCE] -= gm
    matrix[vco_model.SOURCE, vco_model.GATE] -= gm
    matrix[vco_model.SOURCE, vco_model.SOURCE] += gm
    return matrix


def test_device_matrix_and_capacitances_recover_known_parts():
    print("rebuilding a transistor's admittance from its gate and drain drives")
    known = device(cgs=322e-15, cgd=136e-15, cds=93e-15, gm=20.8e-3)
    matrix = vco_model.device_matrix(known[:, vco_model.GATE], known[:, vco_model.TANK])
    assert np.allclose(matrix, known, rtol=0, atol=1e-12)
    found = vco_model.pair_capacitances(matrix, OMEGA)
    assert found["cgs"] == pytest.approx(322e-15)
    assert found["cgd"] == pytest.approx(136e-15)
    assert found["cds"] == pytest.approx(93e-15)
    assert matrix[vco_model.TANK, vco_model.GATE].real == pytest.approx(20.8e-3)


def test_device_matrix_catches_swapped_drives():
    print("swapping the gate and drain drives")
    known = device(cgs=322e-15, cgd=136e-15, cds=93e-15, gm=20.8e-3)
    swapped = vco_model.device_matrix(known[:, vco_model.TANK], known[:, vco_model.GATE])
    assert vco_model.pair_capacitances(swapped, OMEGA)["cgs"] != pytest.approx(322e-15, rel=0.1, abs=0)


NETWORK = {"c1": 0.87e-12, "c2": 1.36e-12, "cc": 0.68e-12, "rg": 20.9e3}
REST = {"ct": 0.66e-12, "gt": 0.2e-3, "cs": 0.43e-12, "gs": 14e-6, "cg": 0.11e-12, "gg": -5e-6,
        "cts": 0.13e-12, "gts": -0.6e-6, "ctg": -27e-15, "gtg": 6e-6, "csg": 17e-15, "gsg": -0.6e-6}


def test_network_fit_recovers_known_parts():
    print("fitting the rest of a passive side built from known parts")
    off = device(cgs=245e-15, cgd=99e-15, cds=177e-15, gm=1e-6)
    known = vco_model.known_matrix(OMEGA, TANK, KNOWN, BIAS, NETWORK, off)
    measured = known + vco_model.fitted_matrix(OMEGA, REST)
    fitted = vco_model.fit_network(OMEGA, measured, known)
    for name, value in REST.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-21), name


def test_network_fit_catches_a_doubled_coupling_mim():
    print("fitting with the coupling MIM counted twice")
    off = device(cgs=245e-15, cgd=99e-15, cds=177e-15, gm=1e-6)
    known = vco_model.known_matrix(OMEGA, TANK, KNOWN, BIAS, NETWORK, off)
    measured = known + vco_model.fitted_matrix(OMEGA, REST)
    doubled = vco_model.known_matrix(OMEGA, TANK, KNOWN, BIAS, {**NETWORK, "cc": 2 * NETWORK["cc"]}, off)
    fitted = vco_model.fit_network(OMEGA, measured, doubled)
    assert fitted["ctg"] == pytest.approx(REST["ctg"] + NETWORK["cc"] * 2, rel=1e-3)


def test_network_fit_refuses_a_matrix_that_is_not_reciprocal():
    print("fitting with the source and gate rows swapped")
    off = device(cgs=245e-15, cgd=99e-15, cds=177e-15, gm=1e-6)
    known = vco_model.known_matrix(OMEGA, TANK, KNOWN, BIAS, NETWORK, off)
    measured = known + vco_model.fitted_matrix(OMEGA, REST)
    with pytest.raises(vco_model.FitError, match="reciprocal"):
        vco_model.fit_network(OMEGA, measured[[0, 2, 1]], known)
    with pytest.raises(vco_model.FitError, match="3 by 3"):
        vco_model.fit_network(OMEGA, measured[:2], known)


def test_side_loss_of_a_lossless_network_is_the_tank_loss():
    print("reading the tank node's loss with every other part lossless")
    lossless = {**NETWORK, "rg": 1e30}
    rest = {name: (value if name.startswith("c") or name == "gt" else 0.0) for name, value in REST.items()}
    off = device(cgs=245e-15, cgd=99e-15, cds=177e-15, gm=0.0)
    expected = vco_model.known_admittance(OMEGA, TANK, KNOWN, BIAS).real + REST["gt"]
    assert vco_model.side_loss(OMEGA, TANK, KNOWN, BIAS, lossless, off, rest) == pytest.approx(expected, rel=1e-6)


CGS_VOLTS = np.round(np.arange(-0.4, 1.6001, 0.05), 3)
CGS = vco_model.Varactor(cv=0.35e-12, a1=-53e-15, v1=-0.28, s1=0.52, a2=74e-15, v2=0.6, s2=0.22)


def test_pair_capacitance_fit_recovers_known_curve():
    print("fitting a known gate-source C(V)")
    fitted = vco_model.fit_pair_capacitance(CGS_VOLTS, CGS.capacitance(CGS_VOLTS), "cgs")
    assert np.max(np.abs(fitted.capacitance(CGS_VOLTS) - CGS.capacitance(CGS_VOLTS))) < 1e-17


def test_pair_capacitance_fit_keeps_its_steps_in_the_sweep():
    print("fitting a C(V) that rises exponentially, which free steps follow from far outside the sweep")
    rising = 98e-15 + 1e-15 * np.exp(2 * CGS_VOLTS)
    free = vco_model.fit_varactor(CGS_VOLTS, rising, tolerance=0.05)
    kept = vco_model.fit_pair_capacitance(CGS_VOLTS, rising, "cgd", tolerance=0.05)
    assert max(free.v1, free.v2) > CGS_VOLTS[-1] or max(abs(free.cv), abs(free.a1)) > 10 * rising.max()
    assert CGS_VOLTS[0] <= min(kept.v1, kept.v2) and max(kept.v1, kept.v2) <= CGS_VOLTS[-1]


def test_pair_capacitance_fit_refuses_cancelling_terms(monkeypatch):
    print("refusing a fit whose terms cancel")
    cancelling = vco_model.Varactor(cv=4.6e-7, a1=-4.6e-7, v1=-9.9, s1=1.39, a2=1.9e-12, v2=-1.1, s2=1.2)
    monkeypatch.setattr(vco_model, "fit_varactor", lambda *args, **kwargs: cancelling)
    with pytest.raises(vco_model.FitError, match="amplitudes"):
        vco_model.fit_pair_capacitance(CGS_VOLTS, CGS.capacitance(CGS_VOLTS), "cds")


def test_pair_capacitance_fit_rejects_garbled_curves():
    print("fitting a garbled C(V)")
    with pytest.raises(vco_model.FitError, match="not positive"):
        vco_model.fit_pair_capacitance(CGS_VOLTS, -CGS.capacitance(CGS_VOLTS), "cgs")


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
