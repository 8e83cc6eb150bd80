"""Waveform measurement known answers"""

import math
from pathlib import Path

import numpy as np
import pytest

from colpitts.measure import (
    MeasurementError,
    amplitude,
    common_mode_amplitude,
    cycle_mean,
    frequency,
    frequency_track,
    modulation,
    one_pole,
    read_waveform,
    ripple_pushing,
    rising_crossings,
    slope,
    spur,
    worst,
)

CASES = Path(__file__).parent / "cases"
CARRIER = 1.76e9
PERIOD = 1 / CARRIER


def steps(span, seed=1, shortest=0.5e-12, longest=5.7e-12):
    """Non-uniform time points like ngspice's, with a fixed seed."""
    generator = np.random.default_rng(seed)
    count = int(span / shortest) + 2
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(shortest, longest, count))])
    return time[time <= span]


def pwm(time, period, width, growth, rise=20e-12):
    """Pulses with periodic rising edges and falling edges that drift by growth each cycle."""
    cycle = np.floor(time / period)
    phase = time - cycle * period
    fall = width + growth * cycle
    signal = np.clip(phase / rise, 0, 1) * 2 - 1
    falling = np.clip((phase - fall) / rise, 0, 1) * 2
    return signal - falling


# Frequency

def test_frequency_of_sine():
    time = steps(60 * PERIOD)
    measured = frequency(time, 0.4 * np.sin(2 * np.pi * CARRIER * time) + 0.3)
    print(f"sine at {CARRIER:.6e} Hz with 0.3 V offset reads {measured:.6e} Hz")
    assert measured == pytest.approx(CARRIER, rel=1e-6)


def test_frequency_uses_rising_edges():
    # Drift the falling edges by 0.2% of a period a cycle, so falling edges read 0.2% low
    period = 1e-9
    time = steps(70 * period, seed=2)
    signal = pwm(time, period, 0.4 * period, 0.002 * period)
    measured = frequency(time, signal)
    print(f"pulses with periodic rising edges at 1 GHz read {measured:.6e} Hz")
    assert measured == pytest.approx(1e9, rel=1e-6)

    # Invert the pulses, so the drifting edges now rise
    inverted = frequency(time, -signal)
    print(f"inverted pulses read {inverted:.6e} Hz, expected {1e9 / 1.002:.6e}")
    assert inverted == pytest.approx(1e9 / 1.002, rel=1e-5)


def test_rising_crossings_of_sine():
    time = steps(3 * PERIOD)
    # Check against the rising edges at phase 0.5 rad, half a period from the falling ones
    crossings = rising_crossings(time, np.sin(2 * np.pi * CARRIER * time - 0.5))
    expected = (0.5 / (2 * np.pi) + np.arange(crossings.size)) * PERIOD
    print(f"rising crossings {crossings} against {expected}")
    assert crossings.size == 3
    assert np.allclose(crossings, expected, rtol=0, atol=1e-14)


def test_frequency_takes_the_end_of_the_record():
    # Step from 1.6 GHz to 1.76 GHz with continuous phase after 30 cycles of the first
    first = 1.6e9
    change = 30 / first
    time = steps(change + 60 * PERIOD, seed=3)
    phase = np.where(time < change, first * time, 30 + CARRIER * (time - change))
    signal = np.sin(2 * np.pi * phase)
    measured = frequency(time, signal, cycles=50)
    print(f"record ending at 1.76 GHz reads {measured:.6e} Hz")
    assert measured == pytest.approx(CARRIER, rel=1e-6)

    # Measure the first part through a window
    early = frequency(time, signal, cycles=20, start=0.0, stop=change)
    print(f"window on the 1.6 GHz part reads {early:.6e} Hz")
    assert early == pytest.approx(first, rel=1e-6)


def test_frequency_needs_enough_cycles():
    time = steps(40 * PERIOD)
    with pytest.raises(MeasurementError, match="rising crossings"):
        frequency(time, np.sin(2 * np.pi * CARRIER * time), cycles=50)
    print("40 cycles for a 50-cycle measurement fails")


def test_frequency_rejects_bad_records():
    time = steps(60 * PERIOD)
    signal = np.sin(2 * np.pi * CARRIER * time)
    with pytest.raises(MeasurementError, match="empty"):
        frequency([], [])
    holed = signal.copy()
    holed[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        frequency(time, holed)
    with pytest.raises(MeasurementError, match="time points but"):
        frequency(time, signal[:-1])
    repeated = time.copy()
    repeated[200] = repeated[199]
    with pytest.raises(MeasurementError, match="does not increase"):
        frequency(repeated, signal)
    with pytest.raises(MeasurementError, match="does not increase"):
        frequency(time[::-1], signal)
    print("empty, NaN, unequal lengths and non-increasing time all fail")


# Frequency drift

def chirp(time, start, rate):
    """Sine whose frequency moves linearly from start by rate in Hz/s."""
    return np.sin(2 * np.pi * (start * time + rate * time ** 2 / 2))


def test_frequency_track_reads_a_falling_carrier():
    # Fall by 0.6 MHz each microsecond, as a carrier left with a drifting control
    time = steps(1.2e-6, seed=4, shortest=1e-12)
    rate = -0.6e12
    centres, values = frequency_track(time, chirp(time, CARRIER, rate), 0.1e-6, 1.15e-6)
    expected = CARRIER + rate * centres
    measured = slope(centres, values)
    print(f"{centres.size} windows, slope {measured / 1e12:+.4f} MHz/us against {rate / 1e12:+.4f}")
    print(f"largest window error {np.max(np.abs(values / expected - 1)) * 1e6:.2f} ppm")
    assert centres.size == 11
    assert np.allclose(centres, 0.1e-6 + 16e-9 + 100e-9 * np.arange(11), rtol=0, atol=1e-15)
    assert np.allclose(values, expected, rtol=2e-6, atol=0)
    assert measured == pytest.approx(rate, rel=0.01)


def test_frequency_track_of_a_steady_carrier():
    time = steps(0.6e-6, seed=5, shortest=1e-12)
    centres, values = frequency_track(time, np.sin(2 * np.pi * CARRIER * time), 0.0, time[-1])
    measured = slope(centres, values)
    print(f"steady carrier drifts {measured / 1e12:+.6f} MHz/us")
    assert abs(measured) < 1e9


def test_frequency_track_rejects_bad_windows():
    time = steps(0.3e-6, seed=6, shortest=1e-12)
    signal = np.sin(2 * np.pi * CARRIER * time)
    with pytest.raises(MeasurementError, match="shorter than one"):
        frequency_track(time, signal, 0.0, 20e-9)
    with pytest.raises(MeasurementError, match="leave the record"):
        frequency_track(time, signal, 0.0, 0.5e-6)
    with pytest.raises(MeasurementError, match="must be positive"):
        frequency_track(time, signal, 0.0, 0.2e-6, step=0)
    with pytest.raises(MeasurementError, match="rising crossings"):
        frequency_track(time, np.full(time.size, 0.9), 0.0, 0.2e-6)
    print("a short span, a span past the record, a zero step and a flat record all fail")


def test_slope_rejects_bad_input():
    assert slope([0.0, 1.0, 2.0], [1.0, 3.0, 5.0]) == pytest.approx(2.0)
    with pytest.raises(MeasurementError, match="two or more"):
        slope([1.0], [2.0])
    with pytest.raises(MeasurementError, match="two or more"):
        slope([1.0, 2.0], [2.0])
    with pytest.raises(MeasurementError, match="NaN"):
        slope([1.0, 2.0], [2.0, math.nan])
    print("one point, unequal lengths and NaN fail")


# Amplitude

def test_amplitude_is_half_peak_to_peak():
    time = steps(30 * PERIOD)
    signal = 0.35 * np.sin(2 * np.pi * CARRIER * time) + 0.9
    measured = amplitude(time, signal, 5 * PERIOD, 25 * PERIOD)
    print(f"0.35 V sine on 0.9 V reads {measured:.6f} V")
    assert measured == pytest.approx(0.35, rel=1e-4)


def test_amplitude_averages_over_cycles():
    # Grow the amplitude from 0.2 V to 0.4 V, so the mean over the window is 0.3 V
    time = steps(40 * PERIOD)
    envelope = 0.2 + 0.2 * time / time[-1]
    signal = envelope * np.sin(2 * np.pi * CARRIER * time)
    measured = amplitude(time, signal)
    print(f"growing sine reads {measured:.5f} V, expected about 0.3 V")
    assert measured == pytest.approx(0.3, rel=0.01)


def test_common_mode_amplitude():
    # Put 0.5 V differential (0.25 V each side) and 30 mV of common mode at twice the carrier
    time = steps(30 * PERIOD)
    differential = 0.25 * np.sin(2 * np.pi * CARRIER * time)
    common = 0.03 * np.cos(4 * np.pi * CARRIER * time) + 1.2
    positive = common + differential
    negative = common - differential
    measured = common_mode_amplitude(time, positive, negative, 5 * PERIOD, 25 * PERIOD)
    swing = amplitude(time, positive - negative, 5 * PERIOD, 25 * PERIOD)
    print(f"common mode {measured * 1e3:.3f} mV (30 expected), differential {swing:.4f} V (0.5 expected)")
    assert measured == pytest.approx(0.03, rel=1e-3)
    assert swing == pytest.approx(0.5, rel=1e-4)


def test_amplitude_needs_a_whole_cycle():
    time = steps(0.8 * PERIOD)
    with pytest.raises(MeasurementError, match="whole cycle"):
        amplitude(time, np.sin(2 * np.pi * CARRIER * time))
    print("less than one cycle fails")


# Spur

def modulated(time, lower, upper, offset=16e6):
    """Carrier with AM and FM at offset, whose sidebands are lower and upper (amplitude ratios)."""
    depth = lower + upper
    deviation = upper - lower
    envelope = 1 + depth * np.cos(2 * np.pi * offset * time)
    phase = 2 * np.pi * CARRIER * time + deviation * np.sin(2 * np.pi * offset * time)
    return envelope * np.cos(phase)


def test_spur_upper_larger():
    time = steps(1.2e-6)
    found = spur(time, modulated(time, 0.5e-3, 1e-3), 16e6)
    print(f"upper -60 dBc, lower -66.02 dBc: read {found.upper:.3f} and {found.lower:.3f}, spur {found.level:.3f}")
    assert found.level == pytest.approx(-60.0, abs=0.2)
    assert found.upper == pytest.approx(-60.0, abs=0.2)
    assert found.lower == pytest.approx(-66.02, abs=0.2)
    assert found.carrier == pytest.approx(CARRIER, rel=1e-4)


def test_spur_lower_larger():
    time = steps(1.2e-6)
    found = spur(time, modulated(time, 1e-3, 0.5e-3), 16e6)
    print(f"lower -60 dBc, upper -66.02 dBc: read {found.lower:.3f} and {found.upper:.3f}, spur {found.level:.3f}")
    assert found.level == pytest.approx(-60.0, abs=0.2)
    assert found.lower == pytest.approx(-60.0, abs=0.2)
    assert found.upper == pytest.approx(-66.02, abs=0.2)


def test_spur_of_clean_carrier():
    time = steps(1.2e-6)
    found = spur(time, np.cos(2 * np.pi * CARRIER * time), 16e6)
    print(f"clean carrier reads {found.level:.1f} dBc at 16 MHz")
    assert found.level < -100


def test_spur_needs_a_long_enough_record():
    time = steps(0.2e-6)
    with pytest.raises(MeasurementError, match="too short"):
        spur(time, np.cos(2 * np.pi * CARRIER * time), 16e6)
    print("0.2 us record for a 16 MHz sideband fails")


# FM and AM at 16 MHz

RIPPLE_OFFSET = 16e6


def carrier_with(time, deviation, depth, frequency_phase=0.0, amplitude_phase=0.0, level=0.9):
    """Carrier whose frequency swings by deviation and whose amplitude by depth times level, both at 16 MHz."""
    offset = 2 * np.pi * RIPPLE_OFFSET
    envelope = level * (1 + depth * np.cos(offset * time - amplitude_phase))
    phase = 2 * np.pi * CARRIER * time + deviation / RIPPLE_OFFSET * np.sin(offset * time - frequency_phase)
    return envelope * np.cos(phase)


def test_modulation_reads_known_fm_and_am():
    # Swing the frequency by 80 kHz (-52.04 dBc) and the amplitude by 0.2% (-60 dBc), out of phase
    time = steps(1.2e-6)
    found = modulation(time, carrier_with(time, 80e3, 2e-3, 0.3, 2.0), RIPPLE_OFFSET, 0.2e-6, 1.2e-6)
    print(f"deviation {found.deviation / 1e3:.3f} kHz (80), FM {found.fm_dbc:.3f} dBc (-52.04), "
          f"amplitude {found.amplitude:.5f} V swinging {found.amplitude_deviation * 1e3:.4f} mV (1.8), AM {found.am_dbc:.3f} dBc (-60)")
    assert found.carrier == pytest.approx(CARRIER, rel=1e-6)
    assert found.deviation == pytest.approx(80e3, rel=0.01)
    assert found.fm_dbc == pytest.approx(-52.04, abs=0.1)
    assert found.amplitude == pytest.approx(0.9, rel=1e-4)
    assert found.amplitude_deviation == pytest.approx(1.8e-3, rel=0.01)
    assert found.am_dbc == pytest.approx(-60.0, abs=0.1)
    assert found.fm_phase == pytest.approx(0.3, abs=0.02)
    assert found.am_phase == pytest.approx(2.0, abs=0.02)


def test_modulation_keeps_fm_and_am_apart():
    time = steps(1.2e-6, seed=10)
    frequency_only = modulation(time, carrier_with(time, 100e3, 0.0), RIPPLE_OFFSET, 0.2e-6, 1.2e-6)
    amplitude_only = modulation(time, carrier_with(time, 0.0, 5e-3), RIPPLE_OFFSET, 0.2e-6, 1.2e-6)
    print(f"FM alone reads FM {frequency_only.fm_dbc:.2f} and AM {frequency_only.am_dbc:.2f} dBc, "
          f"AM alone reads FM {amplitude_only.fm_dbc:.2f} and AM {amplitude_only.am_dbc:.2f} dBc")
    assert frequency_only.fm_dbc == pytest.approx(20 * math.log10(100e3 / 32e6), abs=0.1)
    assert frequency_only.am_dbc < -90
    assert amplitude_only.am_dbc == pytest.approx(20 * math.log10(2.5e-3), abs=0.1)
    assert amplitude_only.fm_dbc < -90


def test_modulation_agrees_with_the_spectrum():
    # Put FM and AM in phase, so the upper sideband holds their sum and the lower their difference
    time = steps(1.2e-6, seed=11)
    signal = carrier_with(time, 64e3, 2e-3)
    found = modulation(time, signal, RIPPLE_OFFSET, 0.2e-6, 1.2e-6)
    sidebands = spur(time, signal, RIPPLE_OFFSET, 0.2e-6, 1.2e-6)
    fm = found.deviation / (2 * RIPPLE_OFFSET)
    am = found.amplitude_deviation / (2 * found.amplitude)
    upper, lower = 20 * math.log10(fm + am), 20 * math.log10(abs(fm - am))
    print(f"FM {found.fm_dbc:.2f} and AM {found.am_dbc:.2f} dBc give {upper:.2f} and {lower:.2f} dBc, "
          f"the spectrum reads {sidebands.upper:.2f} and {sidebands.lower:.2f} dBc")
    assert sidebands.upper == pytest.approx(upper, abs=0.3)
    assert sidebands.lower == pytest.approx(lower, abs=0.3)


def test_modulation_of_a_pure_carrier():
    time = steps(1.2e-6, seed=12)
    found = modulation(time, 0.9 * np.cos(2 * np.pi * CARRIER * time), RIPPLE_OFFSET, 0.2e-6, 1.2e-6)
    print(f"pure carrier reads FM {found.fm_dbc:.1f} and AM {found.am_dbc:.1f} dBc at 16 MHz")
    assert found.fm_dbc < -100
    assert found.am_dbc < -100


def test_modulation_refuses_bad_waves():
    time = steps(1.2e-6, seed=13)
    signal = carrier_with(time, 80e3, 2e-3)
    with pytest.raises(MeasurementError, match="too short"):
        modulation(time, signal, RIPPLE_OFFSET, 0.2e-6, 0.3e-6)
    holed = signal.copy()
    holed[1000] = math.nan
    with pytest.raises(MeasurementError, match="NaN"):
        modulation(time, holed, RIPPLE_OFFSET, 0.2e-6, 1.2e-6)
    with pytest.raises(MeasurementError, match="samples"):
        modulation(time, signal[:-1], RIPPLE_OFFSET)
    # Dip through zero at a positive peak, which adds a rising crossing mid-cycle
    glitched = signal.copy()
    glitched[np.abs(time - 0.5e-6) < PERIOD / 8] = -0.9
    with pytest.raises(MeasurementError, match="not a steady carrier"):
        modulation(time, glitched, RIPPLE_OFFSET, 0.2e-6, 1.2e-6)
    with pytest.raises(MeasurementError, match="too few"):
        modulation(time, np.cos(2 * np.pi * 100e6 * time), RIPPLE_OFFSET, 0.2e-6, 1.2e-6)
    with pytest.raises(MeasurementError, match="positive"):
        modulation(time, signal, 0.0)
    print("a short window, NaN, unequal lengths, a glitch, a slow carrier and a zero offset fail")


# Worst case

def test_worst_in_both_orders():
    highest = lambda value: value
    lowest = lambda value: -value
    assert worst({"tt": -50.0, "ss": -45.0}, highest) == ("ss", -45.0)
    assert worst({"ss": -45.0, "tt": -50.0}, highest) == ("ss", -45.0)
    assert worst({"tt": 1.76e9, "ff": 1.81e9}, lowest) == ("tt", 1.76e9)
    assert worst({"ff": 1.81e9, "tt": 1.76e9}, lowest) == ("tt", 1.76e9)
    assert worst([3.0, 7.0], highest) == (1, 7.0)
    assert worst([7.0, 3.0], highest) == (0, 7.0)
    print("worst picks the larger and the smaller in both orders")


def test_worst_rejects_missing_figures():
    with pytest.raises(MeasurementError, match="no values"):
        worst({}, lambda value: value)
    with pytest.raises(MeasurementError, match="ss"):
        worst({"tt": 1.0, "ss": math.nan}, lambda value: value)
    print("no values and a NaN figure fail")


# Waveform files

def test_read_waveform():
    time, vectors = read_waveform(CASES / "wrdata_good.txt", ["outp", "outn"])
    print(f"read {time.size} points of {sorted(vectors)}")
    assert np.allclose(time, [0, 1e-12, 3e-12, 6e-12], rtol=0, atol=1e-20)
    assert np.allclose(vectors["outp"], [0.1, 0.2, 0.3, 0.25])
    assert np.allclose(vectors["outn"], [-0.1, -0.2, -0.3, -0.25])


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "no waveform"),
        ("wrdata_empty.txt", "empty"),
        ("wrdata_text.txt", "unreadable"),
        ("wrdata_columns.txt", "expected 4 columns, found 3"),
        ("wrdata_nan.txt", "NaN"),
    ],
)
def test_read_waveform_fails(name, message):
    with pytest.raises(MeasurementError, match=message) as error:
        read_waveform(CASES / name, ["outp", "outn"])
    print(f"{name}: {error.value}")


# Slow node levels

def test_cycle_mean_drops_the_part_cycles():
    # Put 0.2 V of the carrier on a 1 V node, and cut the window 0.3 cycles past a whole number
    time = steps(60e-9, seed=7, shortest=1e-12)
    tank = np.sin(2 * np.pi * CARRIER * time)
    node = 1.0 + 0.2 * np.cos(2 * np.pi * CARRIER * time)
    stop = 10e-9 + 50.3 * PERIOD
    measured = cycle_mean(time, node, tank, 10e-9, stop)
    inside = (time >= 10e-9) & (time <= stop)
    naive = float(np.mean(node[inside]))
    print(f"cycle mean {measured:.6f} V, plain mean {naive:.6f} V, against 1 V")
    assert measured == pytest.approx(1.0, abs=2e-4)
    assert abs(naive - 1.0) > 5 * abs(measured - 1.0)


def test_cycle_mean_follows_the_level():
    time = steps(60e-9, seed=8, shortest=1e-12)
    tank = np.sin(2 * np.pi * CARRIER * time)
    measured = cycle_mean(time, 0.5 + 0.1 * tank, tank, 10e-9, 40e-9)
    print(f"a 0.5 V node reads {measured:.6f} V")
    assert measured == pytest.approx(0.5, abs=1e-4)


def test_cycle_mean_rejects_bad_input():
    time = steps(20e-9, seed=9, shortest=1e-12)
    tank = np.sin(2 * np.pi * CARRIER * time)
    node = np.full(time.size, 1.0)
    with pytest.raises(MeasurementError, match="no whole cycle"):
        cycle_mean(time, node, tank, 5e-9, 5e-9 + 0.8 * PERIOD)
    with pytest.raises(MeasurementError, match="no whole cycle"):
        cycle_mean(time, node, np.zeros(time.size), 5e-9, 15e-9)
    broken = node.copy()
    broken[100] = math.nan
    with pytest.raises(MeasurementError, match="NaN"):
        cycle_mean(time, broken, tank, 5e-9, 15e-9)
    with pytest.raises(MeasurementError, match="samples"):
        cycle_mean(time, node[:-1], tank, 5e-9, 15e-9)
    print("a window shorter than a cycle, a flat reference, NaN and unequal lengths fail")


# One-pole impedance

def parallel_rc(frequency, resistance, capacitance):
    return resistance / np.sqrt(1 + (2 * np.pi * frequency * resistance * capacitance) ** 2)


def test_one_pole_reads_a_filter():
    # The vvar filter's 600 kohm and 15 pF, on the bench's 40 points a decade
    frequency = np.logspace(2, 8, 241)
    resistance, capacitance, corner = one_pole(frequency, parallel_rc(frequency, 600e3, 15e-12))
    expected = 1 / (2 * math.pi * 600e3 * 15e-12)
    print(f"read {resistance / 1e3:.2f} kohm, {capacitance * 1e12:.3f} pF, corner {corner / 1e3:.3f} kHz "
          f"against {expected / 1e3:.3f}")
    assert resistance == pytest.approx(600e3, rel=1e-3)
    assert capacitance == pytest.approx(15e-12, rel=0.01)
    assert corner == pytest.approx(expected, rel=0.01)


def test_one_pole_reads_the_fast_charge_source():
    frequency = np.logspace(2, 8, 241)
    resistance, capacitance, _ = one_pole(frequency, parallel_rc(frequency, 2.4e3, 15e-12))
    print(f"read {resistance:.0f} ohm and {capacitance * 1e12:.3f} pF, tau {resistance * capacitance * 1e9:.2f} ns")
    assert resistance * capacitance == pytest.approx(36e-9, rel=0.01)


def test_one_pole_rejects_bad_input():
    frequency = np.logspace(2, 8, 241)
    magnitude = parallel_rc(frequency, 600e3, 15e-12)
    with pytest.raises(MeasurementError, match="never falls"):
        one_pole(frequency[:40], magnitude[:40])
    rising = magnitude.copy()
    rising[:5] *= np.linspace(1, 1.1, 5)
    with pytest.raises(MeasurementError, match="not flat"):
        one_pole(frequency, rising)
    broken = magnitude.copy()
    broken[50] = math.nan
    with pytest.raises(MeasurementError, match="NaN"):
        one_pole(frequency, broken)
    with pytest.raises(MeasurementError, match="does not increase"):
        one_pole(frequency[::-1], magnitude[::-1])
    with pytest.raises(MeasurementError, match="positive"):
        one_pole(np.linspace(0, 1e8, 241), magnitude)
    with pytest.raises(MeasurementError, match="samples"):
        one_pole(frequency, magnitude[:-1])
    print("a record that never falls 3 dB, a slope at the low end, NaN, falling or zero frequencies and unequal lengths fail")


# Supply pushing over the ripple's frequency

def test_ripple_pushing_takes_the_worst_point_in_the_band():
    # A 7% plateau that falls above 5 MHz, at a gain of 150 MHz/V
    frequency = np.logspace(5, 8, 31)
    transfer = 0.07 / np.sqrt(1 + (frequency / 5e6) ** 2)
    pushing, where = ripple_pushing(frequency, transfer, 150e6, 1e5, 1e8)
    print(f"worst {pushing / 1e6:.3f} MHz/V at {where / 1e3:.0f} kHz")
    assert pushing == pytest.approx(0.07 * 150e6 / math.sqrt(1 + (1e5 / 5e6) ** 2), rel=1e-9)
    assert where == pytest.approx(1e5)

    # Turn the curve round so that the worst lies at the top of the band
    pushing, where = ripple_pushing(frequency, transfer[::-1], 150e6, 1e5, 1e8)
    assert where == pytest.approx(1e8)
    assert pushing == pytest.approx(transfer[0] * 150e6, rel=1e-9)
    print("the worst is found at either end of the band")


def test_ripple_pushing_ignores_points_outside_the_band():
    frequency = np.array([1e4, 1e5, 1e6, 1e8, 1e9])
    transfer = np.array([0.5, 0.01, 0.02, 0.01, 0.9])
    pushing, where = ripple_pushing(frequency, transfer, 100e6, 1e5, 1e8)
    assert (pushing, where) == (pytest.approx(2e6), pytest.approx(1e6))
    print("points below and above the band are left out")


def test_ripple_pushing_refuses_bad_sweeps():
    frequency = np.logspace(5, 8, 4)
    with pytest.raises(MeasurementError, match="misses the band"):
        ripple_pushing(frequency[1:], np.ones(3) * 0.01, 150e6, 1e5, 1e8)
    with pytest.raises(MeasurementError, match="not a number"):
        ripple_pushing(frequency, np.array([0.01, math.nan, 0.01, 0.01]), 150e6, 1e5, 1e8)
    with pytest.raises(MeasurementError, match="two or more"):
        ripple_pushing(frequency, np.ones(3), 150e6, 1e5, 1e8)
    with pytest.raises(MeasurementError, match="negative or zero"):
        ripple_pushing(frequency, np.ones(4) * 0.01, 0.0, 1e5, 1e8)
    print("a short, garbled or unmatched sweep and a zero gain fail")
