# Supply-pushing bench

import argparse
import cmath
import math
import re
import sys

import numpy as np

from colpitts import measure, spice, testbench
from colpitts.measure import MeasurementError

STEP = 0.02
GROUP_STEP = 0.04
VTUNE = 0.8
CODE = 8
WINDOW = 60e-9

# Measure 250 ns after the operating point, because how soon the oscillation
# grows out of the seed varies from run to run, and the frequency still falls
# by over 1 MHz/us at 120 ns. At 250 ns that leaves about 3 kHz between runs.
STOP = 250e-9

# Ripple of the spur bench, and its window
RIPPLE = 0.01
RIPPLE_FREQUENCY = 16e6
RIPPLE_START = 0.2e-6
RIPPLE_STOP = 1.2e-6

# Supply pins of the split copy of the vco level, one a group of blocks
GROUPS = ("pair", "tail", "bank", "var", "buffer")
FIGURE = {"pair": "pair", "tail": "tail", "bank": "bank", "var": "vvar", "buffer": "buffer"}
HARNESS_VCO = re.compile(r"^Xvco vdd 0 ibias (.*) vco$", re.M)

# Supply terminals of the tank level, which the ripple runs split further
# The pair group's supply reaches the inductor halves, the core (gate resistors
# and wiring) and the p-well junctions, each with its own count of lines.
TANK_SUPPLIES = {
    "inductor": (re.compile(r"^(L[pn] )vdd\b", re.M), 2),
    "core": (re.compile(r"^(Xcore .* )vdd( vss vco_core)$", re.M), 1),
    "wells": (re.compile(r"^(Cpwell[pn] \S+ )vdd\b", re.M), 2),
}
TANK_HEADER = re.compile(r"^\.subckt tank (.*) vdd vss$", re.M)
SPLIT_TANK = re.compile(r"^(Xtank .* )vdd_pair( vss) tank$", re.M)
SPLIT_HEADER = re.compile(r"^(\.subckt vco_split )vdd_pair\b", re.M)
RIPPLE_GROUPS = ("inductor", "core", "wells", "tail", "bank", "var", "buffer")
RIPPLE_FIGURE = dict(FIGURE, inductor="inductor", core="core", wells="wells")

# Supply ripple band of the control line's .ac, with the points that the datasheet gives
BAND = (100e3, 100e6)
BAND_POINTS = {100e3: "100khz", 1e6: "1mhz", 4e6: "4mhz", 16e6: "16mhz", 48e6: "48mhz", 100e6: "100mhz"}
GAIN_STEP = 0.05

# Transient checks of the .ac, outside CI: ripple frequencies and the tuning source
TRANSIENT_FREQUENCIES = (1e6, 16e6)
TRANSIENT_CYCLES = 3
TUNING_SOURCES = {"1k": "1k", "10k": "10k"}
BENCH_SOURCES = re.compile(r"^\.include (\S*/benches/parts/bench_sources\.sp)$", re.M)
TUNING_RESISTOR = re.compile(r"^Rtune vtune_set vtune 1k$", re.M)


def substitute(pattern, replacement, text, expected, what):
    """Replace pattern in text, and fail unless it matched expected times."""
    replaced, count = pattern.subn(replacement, text)
    if count != expected:
        raise spice.SimulationError(f"push: {count} {what}, {expected} expected")
    return replaced


def split_tank():
    """The tank level with its inductor, core and p-well supplies on pins of their own."""
    text = (testbench.ROOT / "cells" / "tank.sp").read_text()
    text = substitute(TANK_HEADER, r".subckt tank_split \1 vdd_inductor vdd_core vdd_wells vss", text, 1, "tank headers")
    for name, (pattern, expected) in TANK_SUPPLIES.items():
        text = substitute(pattern, rf"\1vdd_{name}\2" if name == "core" else rf"\1vdd_{name}", text, expected, f"{name} supply lines")
    text = text.replace(".ends tank", ".ends tank_split")

    # Refuse a supply terminal that the split missed
    left = [line for line in text.splitlines() if not line.startswith(("*", "+")) and re.search(r"\bvdd\b", line)]
    if left:
        raise spice.SimulationError(f"push: the tank's supply split leaves {left[0]!r} on vdd")
    return text


def split_deck(analysis, supplies, groups=GROUPS):
    """The VCO bench with the vco level replaced by its split-supply copy.

    Groups beyond GROUPS split the pair group's supply by tank terminal.
    """
    pins = " ".join(f"vdd_{group}" for group in groups)
    harness = substitute(HARNESS_VCO, rf"Xvco {pins} vdd_load 0 ibias \1 vco_split", testbench.part("vco_harness.sp"), 1,
                         "vco instances in the bench harness")
    split = (testbench.ROOT / "benches" / "parts" / "vco_split.sp").read_text()
    tank = ""
    if "pair" not in groups:
        split = substitute(SPLIT_HEADER, r"\1vdd_inductor vdd_core vdd_wells", split, 1, "split headers")
        split = substitute(SPLIT_TANK, r"\1vdd_inductor vdd_core vdd_wells\2 tank_split", split, 1, "tank instances in the split copy")
        tank = split_tank()
    sources = "".join(f"Vsupply_{group} vdd_{group} 0 {supplies[group]}\n" for group in groups)
    return (
        f"VCO split-supply bench\n{spice.header(testbench.corner())}{testbench.cells()}"
        f"{split}\n{tank}\n"
        f".param vtune={VTUNE} {testbench.bits(CODE)}\n"
        f"Vsupply vdd 0 {{vdd}}\nVload vdd_load 0 {{vdd}}\n{sources}"
        f"{harness}\n{testbench.part('seed.sp')}\n{testbench.part('enabled.sp')}\n"
        f"{spice.TRAN_OPTIONS}\n.control\n{analysis}\n.endc\n.end\n"
    )


def split_wave(name, supplies, start, stop, groups=GROUPS):
    """Differential tank wave of the split-supply VCO, required to oscillate from start to stop."""
    wave = "wave.txt"
    analysis = (
        f"save v(xvco.tankp) v(xvco.tankn)\nop\ntran 1p {stop} 0 {spice.TRAN_MAXSTEP}\n"
        f"wrdata {wave} v(xvco.tankp) v(xvco.tankn)"
    )
    folder = testbench.run_folder(name)
    spice.run(split_deck(analysis, supplies, groups), folder)
    time, vectors = measure.read_waveform(folder / wave, ("tankp", "tankn"))
    differential = vectors["tankp"] - vectors["tankn"]
    testbench.require_oscillation(measure.amplitude(time, differential, start, stop), name)
    return time, differential


def split_frequency(name, supplies):
    """Frequency of the split-supply VCO over the last window, from its operating point."""
    time, differential = split_wave(name, supplies, STOP - WINDOW, STOP)
    return measure.frequency(time, differential, start=STOP - WINDOW, stop=STOP)


def split_modulation(name, supplies):
    """FM of the split-supply VCO over the spur bench's window, as a deviation with its phase."""
    time, differential = split_wave(name, supplies, RIPPLE_START, RIPPLE_STOP, RIPPLE_GROUPS)
    found = measure.modulation(time, differential, RIPPLE_FREQUENCY, RIPPLE_START, RIPPLE_STOP)
    print(f"push: {name} swings {found.deviation / 1e3:.1f} kHz at {math.degrees(found.fm_phase):+.0f} degrees, "
          f"FM {found.fm_dbc:.1f} dBc, AM {found.am_dbc:.1f} dBc", flush=True)
    return cmath.rect(found.deviation, found.fm_phase)


def split_ripple():
    """Ripple all supplies, then one at a time, and print each part's FM at 16 MHz."""
    nominal = testbench.supply()
    quiet = {group: nominal for group in RIPPLE_GROUPS}
    ripple = f"dc {nominal} sin({nominal} {RIPPLE} {RIPPLE_FREQUENCY:g})"
    print(f"push: {RIPPLE * 1e3:.0f} mV at {RIPPLE_FREQUENCY / 1e6:.0f} MHz on every supply", flush=True)
    total = split_modulation("ripple_all", {group: ripple for group in RIPPLE_GROUPS})
    parts = {}
    for group in RIPPLE_GROUPS:
        print(f"push: {RIPPLE * 1e3:.0f} mV at {RIPPLE_FREQUENCY / 1e6:.0f} MHz on the {group} supply alone", flush=True)
        parts[group] = split_modulation(f"ripple_{group}", dict(quiet, **{group: ripple}))
    residual = total - sum(parts.values())

    # Print each part as its pushing at 16 MHz, with its phase against the total's
    def described(deviation):
        return f"{abs(deviation) / RIPPLE / 1e6:.2f} MHz/V at {math.degrees(cmath.phase(deviation / total)):+.0f} degrees"

    print(f"push: at 16 MHz {abs(total) / RIPPLE / 1e6:.2f} MHz/V in all, "
          + ", ".join(f"{RIPPLE_FIGURE[group]} {described(parts[group])}" for group in RIPPLE_GROUPS)
          + f", {described(residual)} not accounted for")
    print(f"ripple_mhz_per_v = {abs(total) / RIPPLE / 1e6:.3f}")
    print(f"ripple_fm_dbc = {20 * math.log10(abs(total) / (2 * RIPPLE_FREQUENCY)):.2f}")
    for group in RIPPLE_GROUPS:
        print(f"ripple_{RIPPLE_FIGURE[group]}_mhz_per_v = {abs(parts[group]) / RIPPLE / 1e6:.3f}")
        print(f"ripple_{RIPPLE_FIGURE[group]}_in_phase_mhz_per_v = {(parts[group] / total).real * abs(total) / RIPPLE / 1e6:.3f}")
    print(f"ripple_residual_mhz_per_v = {abs(residual) / RIPPLE / 1e6:.3f}")


def split(pushing):
    """Step one group's supply at a time, with the others at nominal, and print each part."""
    nominal = testbench.supply()
    supplies = {group: nominal for group in GROUPS}
    print(f"push: split supplies all at {nominal:.3f} V", flush=True)
    reference = split_frequency("split_nominal", supplies)
    parts = {}
    for group in GROUPS:
        stepped = dict(supplies, **{group: nominal + GROUP_STEP})
        print(f"push: {group} supply at {stepped[group]:.3f} V, the others at {nominal:.3f} V", flush=True)
        parts[group] = (split_frequency(f"split_{group}", stepped) - reference) / GROUP_STEP
    residual = pushing - sum(parts.values())

    print(f"push: {pushing / 1e6:+.2f} MHz/V in all, " + ", ".join(f"{FIGURE[group]} {parts[group] / 1e6:+.2f}" for group in GROUPS)
          + f", {residual / 1e6:+.2f} not accounted for")
    for group in GROUPS:
        print(f"{FIGURE[group]}_mhz_per_v = {parts[group] / 1e6:.3f}")
    print(f"residual_mhz_per_v = {residual / 1e6:.3f}")


def with_tuning_source(deck, resistance, folder):
    """The deck with its bench sources copied into the run folder and vtune fed through another resistance."""
    sources = substitute(TUNING_RESISTOR, f"Rtune vtune_set vtune {resistance}", testbench.part("bench_sources.sp"), 1,
                         "tuning resistors in the bench sources")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench_sources.sp").write_text(sources)
    return substitute(BENCH_SOURCES, f".include {folder / 'bench_sources.sp'}", deck, 1, "bench source includes in the deck")


def control_transfer(name, resistance="1k"):
    """Frequency, the varactors' mean control voltage and vvar less vtune, each per volt of supply, by .ac."""
    analysis = (
        f"ac dec 20 {BAND[0]:g} {BAND[1]:g}\nlet lines = v(xvco.vvar) - v(vtune)\n"
        "wrdata transfer.txt mag(v(control)) mag(lines)"
    )
    folder = testbench.run_folder(name)
    deck = testbench.control_deck(analysis, VTUNE, CODE, vdd="dc {vdd} ac 1")
    if resistance != "1k":
        deck = with_tuning_source(deck, resistance, folder)
    spice.run(deck, folder)
    frequency, (control, lines) = spice.read_wrdata(folder / "transfer.txt", 2)
    return frequency, control, lines


def at_frequency(frequency, values, point):
    """A swept value at one frequency, interpolated on a log frequency scale."""
    return float(np.interp(math.log10(point), np.log10(frequency), values))


def ripple_sweep():
    """Print the supply pushing through the control line over the ripple band, and write it for the datasheet."""
    print(f"push: .ac of the control line per volt of supply, {BAND[0] / 1e3:g} kHz to {BAND[1] / 1e6:g} MHz", flush=True)
    frequency, control, lines = control_transfer("ripple_ac")
    print("push: two runs for the local gain", flush=True)
    gain = testbench.local_gain(VTUNE, CODE, GAIN_STEP)
    worst, where = measure.ripple_pushing(frequency, control, gain, *BAND)
    lines_worst, lines_where = measure.ripple_pushing(frequency, lines, gain, *BAND)

    # Write the curve beside the run
    table = testbench.run_folder("ripple_ac") / "ripple.csv"
    rows = ["frequency_hz,control_per_v,lines_per_v,pushing_mhz_per_v"]
    rows += [f"{f:.6g},{c:.6g},{v:.6g},{c * gain / 1e6:.6g}" for f, c, v in zip(frequency, control, lines)]
    table.write_text("\n".join(rows) + "\n")
    print(f"push: the control line ripples by {worst / gain * 100:.3f}% of the supply at worst, at {where / 1e6:.3g} MHz, "
          f"and vvar less vtune by {lines_worst / gain * 100:.3f}% at {lines_where / 1e6:.3g} MHz, wrote {table}")
    print(f"local_gain_mhz_per_v = {gain / 1e6:.1f}")
    print(f"ripple_ac_mhz_per_v = {worst / 1e6:.3f}")
    print(f"ripple_ac_at_mhz = {where / 1e6:.4g}")
    print(f"lines_ac_mhz_per_v = {lines_worst / 1e6:.3f}")
    for point, label in BAND_POINTS.items():
        print(f"ripple_ac_{label}_mhz_per_v = {at_frequency(frequency, control, point) * gain / 1e6:.3f}")
    return gain


def ripple_transients(gain):
    """Check the .ac figure against transients with 10 mV of supply ripple, with two tuning sources."""
    for source, resistance in TUNING_SOURCES.items():
        frequency, control, _ = control_transfer(f"ripple_ac_{source}", resistance)
        for ripple_frequency in TRANSIENT_FREQUENCIES:
            name = f"ripple_{ripple_frequency / 1e6:g}mhz_{source}"
            stop = RIPPLE_START + TRANSIENT_CYCLES / ripple_frequency if ripple_frequency < 3e6 else RIPPLE_STOP
            print(f"push: {RIPPLE * 1e3:.0f} mV at {ripple_frequency / 1e6:g} MHz on the supply, vtune through {resistance}, "
                  f"{stop * 1e6:.2f} us", flush=True)
            supply = f"dc {{vdd}} sin({{vdd}} {RIPPLE} {ripple_frequency:g})"
            wave = "wave.txt"
            analysis = (
                f"save v(xvco.tankp) v(xvco.tankn)\nop\ntran 1p {stop} 0 {spice.TRAN_MAXSTEP}\n"
                f"wrdata {wave} v(xvco.tankp) v(xvco.tankn)"
            )
            folder = testbench.run_folder(name)
            deck = testbench.vco_deck(analysis, VTUNE, CODE, vdd=supply)
            if resistance != "1k":
                deck = with_tuning_source(deck, resistance, folder)
            spice.run(deck, folder)
            time, vectors = measure.read_waveform(folder / wave, ("tankp", "tankn"))
            differential = vectors["tankp"] - vectors["tankn"]
            testbench.require_oscillation(measure.amplitude(time, differential, RIPPLE_START, stop), name)
            found = measure.modulation(time, differential, ripple_frequency, RIPPLE_START, stop)
            label = f"{ripple_frequency / 1e6:g}mhz_{source}"
            print(f"push: at {ripple_frequency / 1e6:g} MHz with {resistance}, the transient pushes "
                  f"{found.deviation / RIPPLE / 1e6:.3f} MHz/V, the control line's .ac "
                  f"{at_frequency(frequency, control, ripple_frequency) * gain / 1e6:.3f} MHz/V")
            print(f"transient_{label}_mhz_per_v = {found.deviation / RIPPLE / 1e6:.3f}")
            print(f"ac_{label}_mhz_per_v = {at_frequency(frequency, control, ripple_frequency) * gain / 1e6:.3f}")


def main():
    parser = argparse.ArgumentParser(description="Supply pushing of the VCO at one corner.")
    parser.add_argument("--split", action="store_true", help="also split the pushing by group of blocks (six more runs)")
    parser.add_argument(
        "--ripple", action="store_true", help="with --split, ripple each group's supply by 10 mV at 16 MHz instead of stepping it"
    )
    parser.add_argument(
        "--transient", action="store_true", help="also check the ripple sweep with transients at 1 and 16 MHz and two tuning sources"
    )
    arguments = parser.parse_args()
    if arguments.ripple and not arguments.split:
        parser.error("--ripple needs --split")
    if arguments.ripple:
        split_ripple()
        return

    nominal = testbench.supply()
    runs = {}
    for name, supply in (("low", nominal - STEP), ("high", nominal + STEP)):
        print(f"push: supply at {supply:.3f} V", flush=True)
        runs[name] = testbench.oscillate(f"supply_{name}", VTUNE, CODE, vdd=supply, stop=STOP, window=WINDOW)
    pushing = (runs["high"]["f_hz"] - runs["low"]["f_hz"]) / (2 * STEP)
    vvar_slope = (runs["high"]["vvar_v"] - runs["low"]["vvar_v"]) / (2 * STEP)

    print(f"mhz_per_v = {abs(pushing) / 1e6:.3f}")
    print(f"signed_mhz_per_v = {pushing / 1e6:.3f}")
    print(f"dvvar_dvdd = {vvar_slope:.5f}")
    print(f"vdiff_pk_v = {runs['low']['vdiff_pk_v']:.4f}")
    print(f"vcm_pk_v = {max(run['vcm_pk_v'] for run in runs.values()):.4f}")
    gain = ripple_sweep()
    if arguments.transient:
        ripple_transients(gain)
    if arguments.split:
        split(pushing)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"push: failed: {error}", file=sys.stderr)
        sys.exit(1)
