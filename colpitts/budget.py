"""Phase-noise budget"""

import math

# Use the CODATA 2018 value. It reproduces the specification's Fc of 48.70 kHz,
# where the 1.388e-23 of the VCO & Synthesiser Design Sheet would give 48.83 kHz.
BOLTZMANN = 1.380649e-23


def omega_l(frequency, inductance):
    return 2 * math.pi * frequency * inductance


def tank_capacitance(frequency, inductance):
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


def capacitor_loss_resistance(frequency, capacitance, quality):
    """Parallel loss resistance of a capacitor of quality factor Q_C."""
    return quality / (2 * math.pi * frequency * capacitance)


def inductor_loss_resistance(frequency, inductance, quality):
    """Parallel loss resistance of an inductor of quality factor Q_L."""
    return quality * omega_l(frequency, inductance)


def parallel_resistance(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)


def tank_q(parallel, capacitance, inductance):
    return parallel * math.sqrt(capacitance / inductance)


def tank_swing(current, parallel):
    """Peak tank voltage of a current-limited oscillator."""
    return 2 / math.pi * current * parallel


def signal_power(swing, parallel):
    return swing ** 2 / (2 * parallel)


def noise_floor(noise_figure_db, power, temperature=300.0):
    """Relative noise floor 2FkT/Ps, as a power ratio per hertz."""
    factor = 10 ** (noise_figure_db / 10)
    return 2 * factor * BOLTZMANN * temperature / power


def free_running_noise(offset, carrier, quality, noise_figure_db, power, temperature=300.0):
    """The 1/f² part of Leeson's equation, as a power ratio per hertz."""
    floor = noise_floor(noise_figure_db, power, temperature)
    return (carrier / (2 * quality * offset)) ** 2 * floor


def leeson(offset, carrier, quality, noise_figure_db, power, temperature=300.0):
    """Single-sideband phase noise in dBc/Hz.

    The floor 2FkT/Ps multiplies the whole bracket, as in Leeson's equation,
    so the 1 in the bracket gives the far-out floor.
    """
    floor = noise_floor(noise_figure_db, power, temperature)
    slope = (carrier / (2 * quality * offset)) ** 2
    return 10 * math.log10(floor * (1 + slope))


def in_loop_noise(detector_noise, reference, divider):
    return detector_noise + 10 * math.log10(reference) + 20 * math.log10(divider)


def crossover(carrier, quality, noise_figure_db, power, in_loop, temperature=300.0):
    """Offset where the free-running 1/f² noise equals the in-loop noise."""
    floor = noise_floor(noise_figure_db, power, temperature)
    return carrier / (2 * quality) * math.sqrt(floor / 10 ** (in_loop / 10))


def integrated_phase(in_loop, corner, low=1e3, high=10e6):
    """RMS phase in degrees from low to high.

    The single-sideband density is flat at the in-loop level below the corner
    and falls as 1/f² above it. Both sidebands count, so the phase variance is
    twice the integral of the single-sideband density.
    """
    density = 10 ** (in_loop / 10)

    # Integrate the flat part
    flat = density * max(0.0, min(corner, high) - low)

    # Integrate the 1/f² part
    start = max(corner, low)
    falling = density * corner ** 2 * max(0.0, 1 / start - 1 / high)

    return math.degrees(math.sqrt(2 * (flat + falling)))


def fm_noise(offset, gain, density):
    """Phase noise in dBc/Hz from voltage noise density (V²/Hz) on a tuning node of gain (Hz/V)."""
    return 10 * math.log10(gain ** 2 * density / (2 * offset ** 2))


def add_dbc(*levels):
    """Sum of uncorrelated terms given in dBc, in dBc."""
    if not levels:
        raise ValueError("add_dbc needs at least one level")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def check_curve(offsets, levels):
    """Offsets and dBc/Hz levels of a sampled curve as float lists, refused unless usable."""
    offsets = [float(offset) for offset in offsets]
    levels = [float(level) for level in levels]
    if len(offsets) != len(levels) or len(offsets) < 2:
        raise ValueError("a phase-noise curve needs two points or more, one level an offset")
    if not all(math.isfinite(value) for value in offsets + levels):
        raise ValueError("the phase-noise curve holds a value that is not a number")
    if offsets[0] <= 0 or any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ValueError("the phase-noise curve's offsets must be positive and rising")
    return offsets, levels


def curve_level(offsets, levels, offset):
    """The curve's level at one offset, straight between points on a log offset scale."""
    offsets, levels = check_curve(offsets, levels)
    if not offsets[0] <= offset <= offsets[-1]:
        raise ValueError(f"{offset:g} Hz lies outside the curve's {offsets[0]:g} to {offsets[-1]:g} Hz")
    for (f1, l1), (f2, l2) in zip(zip(offsets, levels), zip(offsets[1:], levels[1:])):
        if f1 <= offset <= f2:
            return l1 + (l2 - l1) * math.log(offset / f1) / math.log(f2 / f1)
    raise ValueError(f"{offset:g} Hz was not found on the curve")


def curve_crossover(offsets, levels, in_loop):
    """Offset above which a sampled free-running curve stays below the in-loop level.

    The crossing is interpolated on a log offset scale. A curve that starts
    below the in-loop level, or never falls to it, has no crossover here.
    """
    offsets, levels = check_curve(offsets, levels)
    above = [i for i, level in enumerate(levels) if level >= in_loop]
    if not above:
        raise ValueError(f"the curve stays below the in-loop level of {in_loop:.2f} dBc/Hz from {offsets[0]:g} Hz")
    i = above[-1]
    if i == len(levels) - 1:
        raise ValueError(f"the curve is still at or above the in-loop level at {offsets[-1]:g} Hz")
    share = (levels[i] - in_loop) / (levels[i] - levels[i + 1])
    return offsets[i] * (offsets[i + 1] / offsets[i]) ** share


def curve_integrated_phase(offsets, levels, in_loop, corner, low=1e3, high=10e6):
    """RMS phase in degrees from low to high of a locked loop around a sampled curve.

    The single-sideband density is flat at the in-loop level below the corner
    and follows the curve above it, as a power law between its points. Both
    sidebands count, so the phase variance is twice the integral.
    """
    offsets, levels = check_curve(offsets, levels)
    if not offsets[0] <= low < high <= offsets[-1]:
        raise ValueError(f"the curve spans {offsets[0]:g} to {offsets[-1]:g} Hz, the integral {low:g} to {high:g} Hz")

    # Integrate the flat part
    flat = 10 ** (in_loop / 10) * max(0.0, min(corner, high) - low)

    # Integrate the curve above the corner, a power law on each span
    start = max(corner, low)
    points = [(start, curve_level(offsets, levels, start))]
    points += [(f, level) for f, level in zip(offsets, levels) if start < f < high]
    points.append((high, curve_level(offsets, levels, high)))
    curve = 0.0
    for (f1, l1), (f2, l2) in zip(points, points[1:]):
        density = 10 ** (l1 / 10)
        slope = (l2 - l1) / 10 / math.log10(f2 / f1)
        if abs(slope + 1) < 1e-9:
            curve += density * f1 * math.log(f2 / f1)
        else:
            curve += density * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)

    return math.degrees(math.sqrt(2 * (flat + curve)))
