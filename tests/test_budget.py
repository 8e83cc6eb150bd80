"""Phase-noise budget worked values"""

import math

from colpitts import budget

CARRIER = 1.76e9
REFERENCE = 16e6
DIVIDER = 110
INDUCTANCE = 6.4e-9
INDUCTOR_Q = 10
CAPACITOR_Q = 200
NOISE_FIGURE_DB = 10
TEMPERATURE = 300
CURRENT = 1.5e-3
DETECTOR_NOISE = -203


def tank():
    capacitance = budget.tank_capacitance(CARRIER, INDUCTANCE)
    parallel = budget.parallel_resistance(
        budget.inductor_loss_resistance(CARRIER, INDUCTANCE, INDUCTOR_Q),
        budget.capacitor_loss_resistance(CARRIER, capacitance, CAPACITOR_Q),
    )
    quality = budget.tank_q(parallel, capacitance, INDUCTANCE)
    swing = budget.tank_swing(CURRENT, parallel)
    power = budget.signal_power(swing, parallel)
    return {"capacitance": capacitance, "parallel": parallel, "quality": quality, "swing": swing, "power": power}


def leeson(offset):
    figures = tank()
    return budget.leeson(offset, CARRIER, figures["quality"], NOISE_FIGURE_DB, figures["power"], TEMPERATURE)


def in_loop():
    return budget.in_loop_noise(DETECTOR_NOISE, REFERENCE, DIVIDER)


def corner():
    figures = tank()
    return budget.crossover(CARRIER, figures["quality"], NOISE_FIGURE_DB, figures["power"], in_loop(), TEMPERATURE)


def check(name, value, digits, expected):
    print(f"{name}: {value:.6g} rounds to {round(value, digits):.{digits}f}, expected {expected:.{digits}f}")
    assert round(value, digits) == expected


def test_omega_l():
    check("omega L (ohm)", budget.omega_l(CARRIER, INDUCTANCE), 2, 70.77)


def test_tank_q():
    check("Q_T", tank()["quality"], 3, 9.524)


def test_parallel_resistance():
    check("Rp (ohm)", tank()["parallel"], 1, 674.0)


def test_tank_swing():
    check("Vtank (V)", tank()["swing"], 3, 0.644)


def test_leeson_100k():
    check("Leeson at 100 kHz (dBc/Hz)", leeson(100e3), 2, -96.38)


def test_leeson_1m():
    check("Leeson at 1 MHz (dBc/Hz)", leeson(1e6), 2, -116.38)


def test_in_loop_noise():
    check("in-loop noise (dBc/Hz)", in_loop(), 3, -90.131)


def test_crossover():
    check("Fc (kHz)", corner() / 1e3, 2, 48.70)


def test_integrated_phase():
    check("RMS phase (degrees)", budget.integrated_phase(in_loop(), corner(), 1e3, 10e6), 3, 0.783)


def test_crossover_meets_in_loop():
    figures = tank()
    free = budget.free_running_noise(corner(), CARRIER, figures["quality"], NOISE_FIGURE_DB, figures["power"], TEMPERATURE)
    level = 10 * math.log10(free)
    print(f"free-running noise at Fc {level:.4f} dBc/Hz against in-loop {in_loop():.4f}")
    assert abs(level - in_loop()) < 1e-9


def test_fm_noise():
    # Check 10 MHz/V and 10 nV/rtHz at 1 MHz, which give 20*log10(0.1) - 3.01 dB
    level = budget.fm_noise(1e6, 10e6, (10e-9) ** 2)
    print(f"FM term {level:.3f} dBc/Hz, expected -143.010")
    assert round(level, 3) == -143.010


def test_add_dbc():
    # Check that equal terms add 3.01 dB and the order does not matter
    print(f"add -110 and -110: {budget.add_dbc(-110, -110):.3f}")
    assert round(budget.add_dbc(-110, -110), 3) == -106.990
    assert budget.add_dbc(-110, -120) == budget.add_dbc(-120, -110)
    assert round(budget.add_dbc(-110, -120), 3) == -109.586
