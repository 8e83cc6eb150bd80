# Supply-pushing bench

import os
import sys

from colpitts import spice, testbench
from colpitts.measure import MeasurementError

STEP = 0.02
GAIN_STEP = 0.05
VTUNE = 0.8
CODE = 8
STOP = 120e-9
WINDOW = 60e-9


def main():
    nominal = float(os.environ.get("SIGNOFF_VDD", spice.CORNERS[testbench.corner()]["vdd"]))
    runs = {}
    for name, supply in (("low", nominal - STEP), ("high", nominal + STEP)):
        print(f"push: supply at {supply:.3f} V", flush=True)
        runs[name] = testbench.oscillate(f"supply_{name}", VTUNE, CODE, vdd=supply, stop=STOP, window=WINDOW)
    pushing = (runs["high"]["f_hz"] - runs["low"]["f_hz"]) / (2 * STEP)
    vvar_slope = (runs["high"]["vvar_v"] - runs["low"]["vvar_v"]) / (2 * STEP)

    print("push: two runs for the local gain", flush=True)
    below = testbench.oscillate("gain_below", VTUNE - GAIN_STEP, CODE, stop=STOP, window=WINDOW)["f_hz"]
    above = testbench.oscillate("gain_above", VTUNE + GAIN_STEP, CODE, stop=STOP, window=WINDOW)["f_hz"]
    gain = (above - below) / (2 * GAIN_STEP)

    # Raising vvar raises both halves' control voltage as vtune lowers it, so the
    # vvar path pushes by its supply slope times minus the tuning gain.
    through_vvar = -vvar_slope * gain

    print(f"push: {pushing / 1e6:+.2f} MHz/V in all, {through_vvar / 1e6:+.2f} MHz/V of it through vvar")
    print(f"mhz_per_v = {abs(pushing) / 1e6:.3f}")
    print(f"signed_mhz_per_v = {pushing / 1e6:.3f}")
    print(f"dvvar_dvdd = {vvar_slope:.5f}")
    print(f"local_gain_mhz_per_v = {gain / 1e6:.1f}")
    print(f"vvar_mhz_per_v = {through_vvar / 1e6:.3f}")
    print(f"other_mhz_per_v = {(pushing - through_vvar) / 1e6:.3f}")
    print(f"vdiff_pk_v = {runs['low']['vdiff_pk_v']:.4f}")
    print(f"vcm_pk_v = {max(run['vcm_pk_v'] for run in runs.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"push: failed: {error}", file=sys.stderr)
        sys.exit(1)
