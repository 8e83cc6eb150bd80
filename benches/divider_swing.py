# Divider input full swing

import argparse
import sys
from pathlib import Path

from colpitts import measure, spice, testbench

CARRIER = 1.76e9
DRIVE = 1.0
STOP = 40e-9
WINDOW = 10e-9
CROSSING_RUNS = testbench.ROOT / "build" / "crossings" / "sim" / "spec" / "tank"


def corner_header(corner):
    """The kit header of a sign-off corner, or the one that the crossing run left for a crossing."""
    if corner in spice.CORNERS:
        return spice.header(corner)
    path = CROSSING_RUNS / corner / "header.spice"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing, run make crossings first")
    return path.read_text()


def deck(header):
    """The divider input model alone, driven far past switching through 50 ohm."""
    return (
        f"Divider input full swing\n{header}"
        f".include {testbench.ROOT / 'benches' / 'parts' / 'divider_input.sp'}\n"
        "Vsupply vdd 0 {vdd}\n"
        f"Vp drivep 0 dc 0.9 sin(0.9 {DRIVE} {CARRIER:g})\nRp drivep inp 50\n"
        f"Vn driven 0 dc 0.9 sin(0.9 {-DRIVE} {CARRIER:g})\nRn driven inn 50\n"
        "Xdivider inp inn divp divn vdd 0 divider_input\n"
        f"{spice.TRAN_OPTIONS}\n.control\nsave v(divp) v(divn)\n"
        f"tran 1p {STOP:g} 0 {spice.TRAN_MAXSTEP}\nwrdata wave.txt v(divp) v(divn)\n.endc\n.end\n"
    )


def main():
    parser = argparse.ArgumentParser(description="Full differential swing of the divider input model at each corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", type=Path, default=testbench.ROOT / "build" / "crossings" / "divider")
    arguments = parser.parse_args()
    for corner in arguments.corners:
        print(f"divider: {corner}, {DRIVE:g} V peak a side at {CARRIER / 1e9:.2f} GHz", flush=True)
        folder = arguments.out / corner
        spice.run(deck(corner_header(corner)), folder)
        time, wave = measure.read_waveform(folder / "wave.txt", ("divp", "divn"))
        print(f"{corner}: divider_full_pk_v = {measure.amplitude(time, wave['divp'] - wave['divn'], STOP - WINDOW, STOP):.4f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, FileNotFoundError) as error:
        print(f"divider: failed: {error}", file=sys.stderr)
        sys.exit(1)
