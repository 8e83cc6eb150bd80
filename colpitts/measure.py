"""Waveform measurements"""

import math
import warnings
from dataclasses import dataclass

import numpy as np

from colpitts import spice


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class Spur:
    level: float
    lower: float
    upper: float
    carrier: float
    offset: float


@dataclass(frozen=True)
class Modulation:
    carrier: float
    deviation: float
    amplitude: float
    amplitude_deviation: float
    offset: float
    fm_phase: float
    am_phase: float

    @property
    def fm_dbc(self):
        """Each FM sideband against the carrier, for a deviation small against the offset."""
        return 20 * math.log10(max(self.deviation, 1e-300) / (2 * self.offset))

    @property
    def am_dbc(self):
        """Each AM sideband against the carrier."""
        return 20 * math.log10(max(self.amplitude_deviation, 1e-300) / (2 * self.amplitude))


def read_waveform(path, names):
    """Read an ngspice wrdata file of the vectors `names` into time and a dict of arrays."""
    try:
        with warnings.catch_warnings():
            # Silence loadtxt on an empty file, which read_wrdata then rejects
            warnings.filterwarnings("ignore", message=".*input contained no data")
            time, vectors = spice.read_wrdata(path, len(names))
    except spice.SimulationError as error:
        raise MeasurementError(str(error)) from error
    for name, vector in zip(names, vectors):
        time, vector = check_record(time, vector, f"{path}: {name}")
    return time, dict(zip(names, vectors))


def check_record(time, signal, name="signal"):
    """Return time and signal as float arrays, or raise on a record that can't be measured."""
    try:
        time = np.asarray(time, dtype=float)
        signal = np.asarray(signal, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not a numeric record ({error})") from error
    if time.ndim != 1 or signal.ndim != 1:
        raise MeasurementError(f"{name}: time and signal must be one-dimensional")
    if time.size == 0 or signal.size == 0:
        raise MeasurementError(f"{name}: empty record")
    if time.size != signal.size:
        raise MeasurementError(f"{name}: {time.size} time points but {signal.size} samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise MeasurementError(f"{name}: record holds NaN or infinite values")
    if time.size > 1 and np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{name}: time does not increase at every point")
    return time, signal


def window(time, signal, start=None, stop=None):
    time, signal = check_record(time, signal)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if stop <= start:
        raise MeasurementError(f"window stop {stop:g} s is not after start {start:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points between {start:g} s and {stop:g} s")
    return time[inside], signal[inside]


def mean(time, signal):
    """Time-weighted mean, because ngspice steps are not uniform."""
    if time.size < 2:
        return float(signal[0])
    return float(np.sum((signal[1:] + signal[:-1]) * np.diff(time)) / (2 * (time[-1] - time[0])))


def rising_crossings(time, signal, level=0.0):
    """Times where the signal rises through level, linearly interpolated."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, cycles=50, start=None, stop=None):
    """Frequency from rising zero crossings of the signal with its mean removed.

    Without a window, the last `cycles` whole cycles of the record are used.
    With one, every whole cycle inside it is used, and there must be at least
    `cycles` of them.
    """
    if cycles < 1:
        raise MeasurementError(f"cycles must be at least 1, not {cycles}")
    time, signal = window(time, signal, start, stop)
    windowed = start is not None or stop is not None

    # Find the cycles with the mean of the whole window
    crossings = rising_crossings(time, signal, mean(time, signal))
    if crossings.size < cycles + 1:
        raise MeasurementError(f"{crossings.size} rising crossings, {cycles + 1} needed for {cycles} cycles")
    span = crossings if windowed else crossings[-(cycles + 1):]

    # Remove the mean over whole cycles only and find the crossings again
    inside = (time >= span[0]) & (time <= span[-1])
    level = mean(time[inside], signal[inside])
    crossings = rising_crossings(time, signal, level)
    if crossings.size < cycles + 1:
        raise MeasurementError(f"{crossings.size} rising crossings, {cycles + 1} needed for {cycles} cycles")
    span = crossings if windowed else crossings[-(cycles + 1):]
    return (span.size - 1) / (span[-1] - span[0])


def frequency_track(time, signal, start, stop, window=32e-9, step=100e-9):
    """Frequency in windows of `window` every `step` from start to stop.

    Return the window centres and their frequencies. Each window must hold
    50 whole cycles, as frequency() requires.
    """
    if window <= 0 or step <= 0:
        raise MeasurementError(f"window {window:g} s and step {step:g} s must be positive")
    if stop - start < window:
        raise MeasurementError(f"{(stop - start) * 1e9:.1f} ns from start to stop is shorter than one {window * 1e9:.1f} ns window")
    time, signal = check_record(time, signal)
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"windows from {start:g} s to {stop:g} s leave the record, {time[0]:g} s to {time[-1]:g} s")
    count = int(np.floor((stop - start - window) / step + 1e-9)) + 1
    centres = []
    values = []
    for first in start + step * np.arange(count):
        # Slice by search first, since the record may hold millions of points
        low = max(int(np.searchsorted(time, first)) - 1, 0)
        high = int(np.searchsorted(time, first + window, side="right")) + 1
        values.append(frequency(time[low:high], signal[low:high], start=first, stop=first + window))
        centres.append(first + window / 2)
    return np.array(centres), np.array(values)


def cycle_mean(time, signal, reference, start, stop):
    """Mean of signal over the whole cycles of reference between start and stop.

    A slow node that carries some of the tank's swing then reads its level
    without the part cycle at either end of the window.
    """
    time, signal = check_record(time, signal)
    time, reference = check_record(time, reference, "reference")

    # Slice by search first, since the record may hold millions of points
    low = max(int(np.searchsorted(time, start)) - 1, 0)
    high = int(np.searchsorted(time, stop, side="right")) + 1
    time, signal, reference = time[low:high], signal[low:high], reference[low:high]
    selected, cut = window(time, reference, start, stop)
    crossings = rising_crossings(selected, cut, mean(selected, cut))
    if crossings.size < 2:
        raise MeasurementError(f"no whole cycle of the reference between {start:g} s and {stop:g} s")
    inside = (time >= crossings[0]) & (time <= crossings[-1])
    return mean(time[inside], signal[inside])


def one_pole(frequency, magnitude):
    """Resistance, capacitance and corner of a parallel RC from its impedance magnitude.

    The lowest frequencies must be flat to 1%, and the corner is where the
    magnitude falls 3 dB below them, interpolated on a log frequency scale.
    """
    frequency, magnitude = check_record(frequency, magnitude, "impedance")
    if frequency[0] <= 0:
        raise MeasurementError("impedance: frequencies must be positive")
    if magnitude.size < 6:
        raise MeasurementError(f"impedance: {magnitude.size} points, 6 or more needed")
    resistance = float(magnitude[0])
    if resistance <= 0 or np.max(np.abs(magnitude[:5] / resistance - 1)) > 0.01:
        raise MeasurementError("impedance: not flat at the lowest frequencies")
    level = resistance / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasurementError(f"impedance: never falls 3 dB below {resistance:.4g} ohm")

    # Interpolate the 3 dB point on a log frequency scale
    i = below[0]
    share = (magnitude[i - 1] - level) / (magnitude[i - 1] - magnitude[i])
    low, high = math.log10(frequency[i - 1]), math.log10(frequency[i])
    corner = 10 ** (low + share * (high - low))
    return resistance, 1 / (2 * math.pi * corner * resistance), corner


def slope(time, values):
    """Least-squares slope of values against time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise MeasurementError(f"a slope needs two or more points of each, not {time.size} and {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values hold NaN or infinite entries")
    return float(np.polyfit(time, values, 1)[0])


def peak(time, signal, index, sign):
    """Extremum near a sample, refined by a parabola through three neighbours."""
    if index == 0 or index == signal.size - 1:
        return float(signal[index])
    t = time[index - 1:index + 2] - time[index]
    y = signal[index - 1:index + 2]
    curvature, slope, value = np.polyfit(t, y, 2)
    if curvature * sign >= 0:
        return float(signal[index])
    return float(value - slope ** 2 / (4 * curvature))


def amplitude(time, signal, start=None, stop=None, reference=None):
    """Half the peak-to-peak swing, averaged over the whole cycles in the window.

    Cycles are cut at the rising crossings of `reference` when it is given
    (the differential signal for a common-mode amplitude), else of the signal.
    """
    time, signal = check_record(time, signal)
    if reference is None:
        reference = signal
    time, reference = check_record(time, reference, "reference")
    selected, cut = window(time, reference, start, stop)
    crossings = rising_crossings(selected, cut, mean(selected, cut))
    if crossings.size < 2:
        raise MeasurementError(f"{crossings.size} rising crossings in the window, at least one whole cycle needed")

    # Take half the peak-to-peak of each whole cycle
    swings = []
    for first, last in zip(crossings[:-1], crossings[1:]):
        inside = np.nonzero((time >= first) & (time <= last))[0]
        if inside.size < 3:
            raise MeasurementError(f"fewer than three samples in the cycle at {first:g} s")
        top = inside[np.argmax(signal[inside])]
        bottom = inside[np.argmin(signal[inside])]
        swings.append((peak(time, signal, top, 1) - peak(time, signal, bottom, -1)) / 2)
    return float(np.mean(swings))


def common_mode_amplitude(time, positive, negative, start=None, stop=None):
    """Amplitude of (vp + vn)/2 over the cycles of the differential signal."""
    time, positive = check_record(time, positive, "positive")
    time, negative = check_record(time, negative, "negative")
    return amplitude(time, (positive + negative) / 2, start, stop, reference=positive - negative)


def blackman_harris(points):
    phase = 2 * np.pi * np.arange(points) / (points - 1)
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def spectrum(time, signal, start=None, stop=None, padding=16):
    """Amplitude spectrum of the record resampled to a uniform grid.

    The Blackman-Harris window keeps leakage below -92 dB beyond four bins,
    and zero padding keeps the scalloping loss of a tone below 0.01 dB.
    """
    time, signal = window(time, signal, start, stop)
    points = time.size
    if points < 16:
        raise MeasurementError(f"{points} points are too few for a spectrum")
    uniform = np.linspace(time[0], time[-1], points)
    step = uniform[1] - uniform[0]
    samples = np.interp(uniform, time, signal)
    samples = samples - samples.mean()
    weights = blackman_harris(points)
    length = 1 << int(math.ceil(math.log2(points * padding)))
    magnitude = np.abs(np.fft.rfft(samples * weights, length)) * 2 / weights.sum()
    frequencies = np.fft.rfftfreq(length, step)
    return frequencies, magnitude, 1 / (time[-1] - time[0])


def spur(time, signal, offset, start=None, stop=None):
    """Larger sideband at carrier ± offset, in dBc, with both sidebands."""
    if offset <= 0:
        raise MeasurementError(f"spur offset must be positive, not {offset:g} Hz")
    frequencies, magnitude, resolution = spectrum(time, signal, start, stop)

    # Find the carrier beyond the window's main lobe around DC
    search = frequencies > 4 * resolution
    if not np.any(search):
        raise MeasurementError("record too short to find a carrier")
    index = np.nonzero(search)[0][np.argmax(magnitude[search])]
    carrier = frequencies[index]
    level = magnitude[index]
    if offset < 6 * resolution:
        raise MeasurementError(
            f"offset {offset:g} Hz is within the window's main lobe at {resolution:g} Hz resolution, record too short"
        )
    if carrier + offset + resolution > frequencies[-1]:
        raise MeasurementError(f"upper sideband at {carrier + offset:g} Hz is above the resampled band")

    # Take the largest bin within one resolution bin of each sideband
    sidebands = []
    for centre in (carrier - offset, carrier + offset):
        near = np.abs(frequencies - centre) <= resolution
        if not np.any(near):
            raise MeasurementError(f"no spectrum near {centre:g} Hz")
        sidebands.append(20 * math.log10(magnitude[near].max() / level))
    lower, upper = sidebands
    largest = worst({"lower": lower, "upper": upper}, key=lambda value: value)[1]
    return Spur(level=largest, lower=lower, upper=upper, carrier=float(carrier), offset=float(offset))


def tone(time, values, offset):
    """Mean, peak and phase of values against time, fitted as a tone at offset with an offset level.

    The fit is values = mean + peak * cos(2 pi offset t - phase), by least squares.
    """
    phase = 2 * np.pi * offset * time
    basis = np.column_stack([np.ones(time.size), np.cos(phase), np.sin(phase)])
    (level, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(level), float(math.hypot(cosine, sine)), float(math.atan2(sine, cosine))


def modulation(time, signal, offset, start=None, stop=None):
    """FM and AM of a carrier at offset, from its zero crossings and the swing of each cycle.

    Each whole cycle between rising crossings gives a frequency and half its
    peak-to-peak swing at its midpoint, and each of the two series is fitted
    with a tone at offset. The window must hold two periods of the offset
    and ten cycles of the carrier to each of them.
    """
    if offset <= 0:
        raise MeasurementError(f"modulation offset must be positive, not {offset:g} Hz")
    time, signal = window(time, signal, start, stop)
    span = time[-1] - time[0]
    if span * offset < 2:
        raise MeasurementError(
            f"{span * 1e9:.1f} ns holds {span * offset:.2f} periods of {offset:g} Hz, two are needed, record too short"
        )

    # Cut the cycles at the rising crossings of the signal less its mean
    crossings = rising_crossings(time, signal, mean(time, signal))
    if crossings.size < 10 * span * offset + 1:
        raise MeasurementError(f"{crossings.size} rising crossings in {span * 1e9:.1f} ns, too few to sample {offset:g} Hz")
    periods = np.diff(crossings)
    typical = float(np.median(periods))
    if np.max(np.abs(periods / typical - 1)) > 0.05:
        raise MeasurementError("the cycles vary by more than 5% from their median, not a steady carrier")
    midpoints = (crossings[:-1] + crossings[1:]) / 2

    # Take half the peak-to-peak swing of each cycle
    swings = np.empty(periods.size)
    for k, (first, last) in enumerate(zip(crossings[:-1], crossings[1:])):
        low = int(np.searchsorted(time, first))
        high = int(np.searchsorted(time, last, side="right"))
        if high - low < 3:
            raise MeasurementError(f"fewer than three samples in the cycle at {first:g} s")
        inside = slice(low, high)
        top = low + int(np.argmax(signal[inside]))
        bottom = low + int(np.argmin(signal[inside]))
        swings[k] = (peak(time, signal, top, 1) - peak(time, signal, bottom, -1)) / 2

    carrier, deviation, fm_phase = tone(midpoints, 1 / periods, offset)
    amplitude_level, amplitude_deviation, am_phase = tone(midpoints, swings, offset)
    return Modulation(
        carrier=carrier,
        deviation=deviation,
        amplitude=amplitude_level,
        amplitude_deviation=amplitude_deviation,
        offset=float(offset),
        fm_phase=fm_phase,
        am_phase=am_phase,
    )


def worst(values, key):
    """Name and value of the worst entry, the one for which key(value) is largest.

    values is a mapping of names to figures, or a sequence (names are then
    indices). Ties go to the first entry.
    """
    items = list(values.items()) if hasattr(values, "items") else list(enumerate(values))
    if not items:
        raise MeasurementError("no values to pick a worst case from")
    scores = []
    for name, value in items:
        score = key(value)
        if score is None or (isinstance(score, float) and math.isnan(score)):
            raise MeasurementError(f"{name}: no figure to compare ({value!r})")
        scores.append(score)
    best = 0
    for position, score in enumerate(scores):
        if score > scores[best]:
            best = position
    return items[best]


def ripple_pushing(frequency, transfer, gain, start, stop):
    """Worst supply pushing over a band, from the control line's transfer per volt of supply.

    transfer holds the control voltage's magnitude per volt of supply at each
    frequency, and gain is the local tuning gain in Hz/V. Return the worst
    pushing in Hz/V and the frequency where it lies.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    if frequency.shape != transfer.shape or frequency.size < 2:
        raise MeasurementError("the ripple sweep needs two or more frequencies, each with its transfer")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer)) and math.isfinite(gain)):
        raise MeasurementError("the ripple sweep holds a value that is not a number")
    if np.any(transfer < 0) or gain <= 0:
        raise MeasurementError("a transfer magnitude or a tuning gain is negative or zero")
    if frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz misses the band {start:g} to {stop:g} Hz")

    # Take the worst point inside the band
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    worst_index = int(np.argmax(np.where(inside, transfer, -np.inf)))
    return float(transfer[worst_index] * gain), float(frequency[worst_index])
