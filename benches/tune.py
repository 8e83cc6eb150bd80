# Tuning bench

import os
import sys

from colpitts import spice, testbench
from colpitts.measure import MeasurementError
from colpitts.netlist import NetlistError
from colpitts.spice import SimulationError

LOW_VOLTS = 0.2
HIGH_VOLTS = 1.4
BAND_LOW = 1.73e9
BAND_HIGH = 1.79e9
SEARCH_STEPS = 4
GAIN_POINTS = (0.5, 0.8, 1.1)
STOP = 100e-9
BANK_SWITCHES = ("bit0", "bit1", "bit2", "bit3")
RAIL_LOW_VOLTS = 0.0
RUNS = []
STRESS = []


def off_switch_probe(code):
    """Probe each off switch's gate and terminals, as gate-to-terminal voltages."""
    lines = []
    for bit, name in enumerate(BANK_SWITCHES):
        if code >> bit & 1:
            continue
        for side in ("p", "n"):
            lines.append(f"v(bank{bit}) - v({testbench.core_node(f'xbank.{name}{side}')})")
    return lines


def run(name, volts, code):
    """One oscillating run with the off-switch and gate-stress probes."""
    probes = {"stress": STRESS}
    if off_switch_probe(code):
        probes["off_switch"] = off_switch_probe(code)
    result = testbench.oscillate(name, vtune=volts, code=code, stop=STOP, probes=probes)
    RUNS.append(result)
    return result


def measure_code(code, results):
    if code in results:
        return results[code]
    print(f"tune: code {code} at {LOW_VOLTS} V and {HIGH_VOLTS} V", flush=True)
    low = run(f"code{code}_low", LOW_VOLTS, code)
    high = run(f"code{code}_high", HIGH_VOLTS, code)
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
    STRESS.extend(testbench.gate_stress_probes())
    print(f"tune: {len(STRESS)} gate-to-terminal pairs in the core are probed in every run", flush=True)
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
        points.append((volts, run(f"gain{volts}", volts, best)["f_hz"]))
    points.append((HIGH_VOLTS, high["f_hz"]))
    gains = [(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(points, points[1:])]

    # rails, where a loop filter sits while it acquires
    supply = float(os.environ.get("SIGNOFF_VDD", spice.CORNERS[testbench.corner()]["vdd"]))
    print(f"tune: code {best} at {RAIL_LOW_VOLTS} V and at the supply, {supply} V", flush=True)
    rail_low = run("rail_low", RAIL_LOW_VOLTS, best)
    rail_high = run("rail_high", supply, best)
    rising = rail_low["f_hz"] < low["f_hz"] and rail_high["f_hz"] > high["f_hz"]

    # frequency must fall with code
    ordered = sorted(results)
    centres = [(results[c][0]["f_hz"] + results[c][1]["f_hz"]) / 2 for c in ordered]
    falling = all(b < a for a, b in zip(centres, centres[1:]))

    # off switches must stay off at every negative peak
    highest = max((result["probes"]["off_switch"] for result in RUNS if "off_switch" in result["probes"]), default=None)
    stress = max(result["probes"]["stress"] for result in RUNS)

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
    print(f"gate_over_supply_v = {stress:.4f}")
    print(f"f_rail_low_ghz = {rail_low['f_hz'] / 1e9:.5f}")
    print(f"f_rail_high_ghz = {rail_high['f_hz'] / 1e9:.5f}")
    print(f"rail_swing_v = {min(rail_low['vdiff_pk_v'], rail_high['vdiff_pk_v']):.4f}")
    print(f"rail_gain_held = {int(rising)}")
    print(f"vcm_pk_v = {max(result['vcm_pk_v'] for result in RUNS):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, NetlistError) as error:
        print(f"tune: failed: {error}", file=sys.stderr)
        sys.exit(1)
