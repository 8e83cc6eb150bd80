# Tuning bench

import sys

from colpitts import testbench
from colpitts.measure import MeasurementError
from colpitts.spice import SimulationError

LOW_VOLTS = 0.2
HIGH_VOLTS = 1.4
BAND_LOW = 1.73e9
BAND_HIGH = 1.79e9
SEARCH_STEPS = 4
GAIN_POINTS = (0.5, 0.8, 1.1)
STOP = 100e-9
BANK_SWITCHES = ("bit0", "bit1", "bit2", "bit3")


def off_switch_probe(code):
    """Probe each off switch's gate and terminals, as gate-to-terminal voltages."""
    lines = []
    for bit, name in enumerate(BANK_SWITCHES):
        if code >> bit & 1:
            continue
        for side in ("p", "n"):
            lines.append(f"v(bank{bit}) - v({testbench.core_node(f'xbank.{name}{side}')})")
    return lines


def measure_code(code, results):
    if code in results:
        return results[code]
    print(f"tune: code {code} at {LOW_VOLTS} V and {HIGH_VOLTS} V", flush=True)
    low = testbench.oscillate(f"code{code}_low", vtune=LOW_VOLTS, code=code, stop=STOP, probes=off_switch_probe(code))
    high = testbench.oscillate(f"code{code}_high", vtune=HIGH_VOLTS, code=code, stop=STOP, probes=off_switch_probe(code))
    results[code] = (low, high)
    print(f"tune: code {code} spans {low['f_hz'] / 1e9:.4f} to {high['f_hz'] / 1e9:.4f} GHz", flush=True)
    return results[code]


def margin(pair):
    low, high = pair
    return min(BAND_LOW - low["f_hz"], high["f_hz"] - BAND_HIGH)


def next_code(code, results):
    """Step towards the band centre, using the measured bank step where two codes are known."""
    low, high = results[code]
    centre = (low["f_hz"] + high["f_hz"]) / 2
    error = centre - (BAND_LOW + BAND_HIGH) / 2
    known = sorted(results)
    step = 14e6
    if len(known) > 1:
        first, last = known[0], known[-1]
        centres = [(results[c][0]["f_hz"] + results[c][1]["f_hz"]) / 2 for c in (first, last)]
        step = max(abs(centres[0] - centres[1]) / (last - first), 1e6)
    move = round(error / step)
    return min(15, max(0, code + move))


def main():
    results = {}
    code = 8
    for _ in range(SEARCH_STEPS):
        measure_code(code, results)
        following = next_code(code, results)
        if following == code or following in results:
            break
        code = following
    best = max(results, key=lambda c: margin(results[c]))
    low, high = results[best]

    # Measure a neighbouring code when the search stopped at one, because the
    # falling-code check needs two codes to judge anything.
    if len(results) < 2:
        measure_code(best + 1 if best < 15 else best - 1, results)

    # local gain at the chosen code
    points = [(LOW_VOLTS, low["f_hz"])]
    for volts in GAIN_POINTS:
        print(f"tune: code {best} at {volts} V for the local gain", flush=True)
        points.append((volts, testbench.oscillate(f"gain{volts}", vtune=volts, code=best, stop=STOP)["f_hz"]))
    points.append((HIGH_VOLTS, high["f_hz"]))
    gains = [(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(points, points[1:])]

    # frequency must fall with code
    ordered = sorted(results)
    centres = [(results[c][0]["f_hz"] + results[c][1]["f_hz"]) / 2 for c in ordered]
    falling = all(b < a for a, b in zip(centres, centres[1:]))

    # off switches must stay off at every negative peak
    highest = max((pair[side]["probe_max_v"] for pair in results.values() for side in (0, 1) if pair[side]["probe_max_v"] is not None), default=None)

    print(f"tune: codes tried {ordered}, chosen {best}")
    print(f"bank_code = {best}")
    print(f"f_low_ghz = {low['f_hz'] / 1e9:.5f}")
    print(f"f_high_ghz = {high['f_hz'] / 1e9:.5f}")
    print(f"span_mhz = {(high['f_hz'] - low['f_hz']) / 1e6:.2f}")
    print(f"local_gain_max_mhz_per_v = {max(gains) / 1e6:.1f}")
    print(f"codes_falling = {int(falling)}")
    if highest is None:
        print("tune: every searched code had all switches on, so no off switch was probed")
    else:
        print(f"off_switch_margin_v = {-highest:.4f}")
    print(f"vcm_pk_v = {max(pair[side]['vcm_pk_v'] for pair in results.values() for side in (0, 1)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"tune: failed: {error}", file=sys.stderr)
        sys.exit(1)
