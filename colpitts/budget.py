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
