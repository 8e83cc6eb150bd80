"""Phase-noise budget worked values"""

import math

import pytest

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


def sampled_leeson(per_decade=10):
    """The worked tank's 1/f² noise sampled from 1 kHz to 10 MHz, as the noise benches sweep it."""
    figures = tank()
    offsets = [10 ** (3 + k / per_decade) for k in range(4 * per_decade + 1)]
    levels = [10 * math.log10(budget.free_running_noise(f, CARRIER, figures["quality"], NOISE_FIGURE_DB, figures["power"], TEMPERATURE))
              for f in offsets]
    return offsets, levels


def test_curve_crossover_of_the_worked_tank():
    offsets, levels = sampled_leeson()
    found = budget.curve_crossover(offsets, levels, in_loop())
    check("Fc of the sampled curve (kHz)", found / 1e3, 2, 48.70)


def test_curve_phase_of_the_worked_tank():
    offsets, levels = sampled_leeson()
    found = budget.curve_integrated_phase(offsets, levels, in_loop(), budget.curve_crossover(offsets, levels, in_loop()))
    check("RMS phase of the sampled curve (degrees)", found, 3, 0.783)


def test_curve_with_a_flicker_term_crosses_higher():
    # Add an FM term 6 dB above the 1/f² curve at 10 kHz that falls as 1/f³, so it equals the curve at 40 kHz
    offsets, levels = sampled_leeson()
    fm = [level + 6.0206 - 30 * math.log10(f / 10e3) + 20 * math.log10(f / 10e3) for f, level in zip(offsets, levels)]
    total = [budget.add_dbc(a, b) for a, b in zip(levels, fm)]
    plain = budget.curve_crossover(offsets, levels, in_loop())
    raised = budget.curve_crossover(offsets, total, in_loop())
    phase = budget.curve_integrated_phase(offsets, total, in_loop(), raised)
    print(f"crossover {plain / 1e3:.2f} kHz alone, {raised / 1e3:.2f} kHz with the FM term, RMS {phase:.4f} degrees")
    assert 1.1 * plain < raised < 2 * plain
    assert phase > 0.783


def test_curve_level_between_points():
    # Check a straight line on the log scale, both ways round
    level = budget.curve_level([1e3, 1e5], [-80, -120], 1e4)
    print(f"level half way on a log scale: {level:.6f} dBc/Hz")
    assert abs(level + 100) < 1e-9
    assert abs(budget.curve_level([1e3, 1e5], [-120, -80], 1e4) + 100) < 1e-9


def test_curve_phase_of_a_flat_curve():
    # Check -100 dBc/Hz from 1 kHz to 10 MHz with the corner at the start: 2 x 1e-10 x 9.999e6 rad²
    offsets = [1e3, 1e5, 1e7]
    phase = budget.curve_integrated_phase(offsets, [-100, -100, -100], -90, 1e3)
    expected = math.degrees(math.sqrt(2 * 1e-10 * (1e7 - 1e3)))
    print(f"flat curve {phase:.6f} degrees, expected {expected:.6f}")
    assert abs(phase - expected) < 1e-9


def test_curve_without_a_crossover_fails():
    offsets, levels = sampled_leeson()
    with pytest.raises(ValueError, match="stays below"):
        budget.curve_crossover(offsets, [level - 60 for level in levels], in_loop())
    with pytest.raises(ValueError, match="still at or above"):
        budget.curve_crossover(offsets, [level + 60 for level in levels], in_loop())
    print("a curve entirely below or above the in-loop level has no crossover")


def test_garbled_curves_fail():
    for offsets, levels, message in (
        ([1e3, 1e3, 1e4], [-80, -90, -100], "rising"),
        ([1e3, 1e4], [-80, float("nan")], "not a number"),
        ([1e3], [-80], "two points"),
        ([1e3, 1e4, 1e5], [-80, -90], "two points"),
    ):
        with pytest.raises(ValueError, match=message):
            budget.curve_crossover(offsets, levels, -90)
    with pytest.raises(ValueError, match="spans"):
        budget.curve_integrated_phase([1e4, 1e7], [-80, -140], -90, 5e4)
    print("repeated offsets, a NaN, a short curve, unequal lengths and a short span fail")
