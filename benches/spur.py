# Supply-ripple spur bench

import argparse
import math
import sys

from colpitts import measure, spice, testbench

RIPPLE = 0.01
REFERENCE = 16e6
STOP = 1.2e-6
START = 0.2e-6


def main():
    parser = argparse.ArgumentParser(description="Supply-ripple spur bench at one corner.")
    parser.add_argument("--core", help="simulate the vco_core of this netlist, such as the varactors' scaled copy")
    arguments = parser.parse_args()
    if arguments.core:
        testbench.use_core(arguments.core)

    supply = f"dc {{vdd}} sin({{vdd}} {RIPPLE} {REFERENCE:g})"
    print(f"spur: {RIPPLE * 1e3:.0f} mV at {REFERENCE / 1e6:.0f} MHz on the supply for {STOP * 1e6:.1f} us", flush=True)
    wave = "wave.txt"
    analysis = f"save v(xvco.tankp) v(xvco.tankn)\nop\ntran 1p {STOP} 0 {spice.TRAN_MAXSTEP}\nwrdata {wave} v(xvco.tankp) v(xvco.tankn)"
    folder = testbench.run_folder("ripple")
    spice.run(testbench.vco_deck(analysis, 0.8, 8, vdd=supply), folder)
    time, vectors = measure.read_waveform(folder / wave, ("tankp", "tankn"))
    differential = vectors["tankp"] - vectors["tankn"]
    testbench.require_oscillation(measure.amplitude(time, differential, START, STOP), "ripple")
    result = measure.spur(time, differential, REFERENCE, START, STOP)
    print(f"spur: carrier at {result.carrier / 1e9:.4f} GHz, sidebands {result.lower:.1f} and {result.upper:.1f} dBc")

    # Split the sidebands into FM and AM
    found = measure.modulation(time, differential, REFERENCE, START, STOP)
    print(f"spur: frequency swings {found.deviation / 1e3:.1f} kHz, FM sideband {found.fm_dbc:.1f} dBc")
    print(f"spur: amplitude swings {found.amplitude_deviation * 1e3:.3f} mV of {found.amplitude:.4f} V, "
          f"AM sideband {found.am_dbc:.1f} dBc, {math.degrees(found.am_phase - found.fm_phase):+.0f} degrees from the FM")
    print(f"spur_dbc = {result.level:.2f}")
    print(f"lower_dbc = {result.lower:.2f}")
    print(f"upper_dbc = {result.upper:.2f}")
    print(f"fm_dbc = {found.fm_dbc:.2f}")
    print(f"am_dbc = {found.am_dbc:.2f}")
    print(f"deviation_khz = {found.deviation / 1e3:.2f}")
    print(f"push_16mhz_mhz_per_v = {found.deviation / RIPPLE / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"spur: failed: {error}", file=sys.stderr)
        sys.exit(1)
