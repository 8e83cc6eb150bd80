# Supply-ripple spur bench

import sys

from colpitts import measure, spice, testbench

RIPPLE = 0.01
REFERENCE = 16e6
STOP = 1.2e-6
START = 0.2e-6


def main():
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
    print(f"spur_dbc = {result.level:.2f}")
    print(f"lower_dbc = {result.lower:.2f}")
    print(f"upper_dbc = {result.upper:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"spur: failed: {error}", file=sys.stderr)
        sys.exit(1)
