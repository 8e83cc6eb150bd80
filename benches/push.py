# Supply-pushing bench

import argparse
import re
import sys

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

# Supply pins of the split copy of the vco level, one a group of blocks
GROUPS = ("pair", "tail", "bank", "var", "buffer")
FIGURE = {"pair": "pair", "tail": "tail", "bank": "bank", "var": "vvar", "buffer": "buffer"}
HARNESS_VCO = re.compile(r"^Xvco vdd 0 ibias (.*) vco$", re.M)


def split_deck(analysis, supplies):
    """The VCO bench with the vco level replaced by its split-supply copy."""
    harness, count = HARNESS_VCO.subn(
        r"Xvco vdd_pair vdd_tail vdd_bank vdd_var vdd_buffer vdd_load 0 ibias \1 vco_split", testbench.part("vco_harness.sp")
    )
    if count != 1:
        raise spice.SimulationError(f"push: {count} vco instances in the bench harness, one expected")
    sources = "".join(f"Vsupply_{group} vdd_{group} 0 {supplies[group]}\n" for group in GROUPS)
    return (
        f"VCO split-supply bench\n{spice.header(testbench.corner())}{testbench.cells()}"
        f".include {testbench.ROOT / 'benches' / 'parts' / 'vco_split.sp'}\n"
        f".param vtune={VTUNE} {testbench.bits(CODE)}\n"
        f"Vsupply vdd 0 {{vdd}}\nVload vdd_load 0 {{vdd}}\n{sources}"
        f"{harness}\n{testbench.part('seed.sp')}\n{testbench.part('enabled.sp')}\n"
        f"{spice.TRAN_OPTIONS}\n.control\n{analysis}\n.endc\n.end\n"
    )


def split_frequency(name, supplies):
    """Frequency of the split-supply VCO over the last window, from its operating point."""
    wave = "wave.txt"
    analysis = (
        f"save v(xvco.tankp) v(xvco.tankn)\nop\ntran 1p {STOP} 0 {spice.TRAN_MAXSTEP}\n"
        f"wrdata {wave} v(xvco.tankp) v(xvco.tankn)"
    )
    folder = testbench.run_folder(name)
    spice.run(split_deck(analysis, supplies), folder)
    time, vectors = measure.read_waveform(folder / wave, ("tankp", "tankn"))
    differential = vectors["tankp"] - vectors["tankn"]
    start = STOP - WINDOW
    testbench.require_oscillation(measure.amplitude(time, differential, start, STOP), name)
    return measure.frequency(time, differential, start=start, stop=STOP)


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


def main():
    parser = argparse.ArgumentParser(description="Supply pushing of the VCO at one corner.")
    parser.add_argument("--split", action="store_true", help="also split the pushing by group of blocks (six more runs)")
    arguments = parser.parse_args()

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
    if arguments.split:
        split(pushing)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"push: failed: {error}", file=sys.stderr)
        sys.exit(1)
