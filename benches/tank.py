# Tank and loop-gain bench

import argparse
import sys

import numpy as np

from colpitts import spice, testbench
from colpitts.measure import MeasurementError

CODES = (0, 8, 15)
VOLTS = (0.2, 0.8, 1.4)
LOOP_VOLTS = 0.8


def label(volts):
    return f"{volts:.1f}".replace(".", "v")


def passive(bias, volts, code, drive):
    return testbench.impedance(
        lambda analysis: testbench.tank_deck(analysis, volts, code, bias, drive), f"passive_{drive}_{code}_{label(volts)}", drive
    )


def active(volts, code, drive):
    phase = 180 if drive == "differential" else 0
    extra = f"Itestp 0 xvco.tankp dc 0 ac 1\nItestn 0 xvco.tankn dc 0 ac 1 {phase}\n"
    return testbench.impedance(
        lambda analysis: testbench.vco_deck(analysis, volts, code, extra=extra), f"active_{drive}_{code}", drive, prefix="xvco."
    )


def loop_gain(bias, code, drive):
    """One less the ratio of the biased circuit's conductance to the passive tank's, at the biased resonance."""
    frequency, passive_impedance = passive(bias, LOOP_VOLTS, code, drive)
    _, active_impedance = active(LOOP_VOLTS, code, drive)
    try:
        f0, conductance = testbench.resonance(frequency, active_impedance)
    except MeasurementError:
        # A mode with no reactive zero in the band is judged at its impedance peak
        peak = int(np.argmax(np.abs(active_impedance)))
        f0, conductance = frequency[peak], float((1 / active_impedance[peak]).real)
    loss = float(np.interp(f0, frequency, (1 / passive_impedance).real))
    return 1 - conductance / loss, f0


def main():
    parser = argparse.ArgumentParser(description="Tank and loop-gain bench at one corner.")
    parser.add_argument("--core", help="simulate the vco_core of this netlist, such as the varactors' scaled copy")
    arguments = parser.parse_args()
    if arguments.core:
        testbench.use_core(arguments.core)

    bias = testbench.operating_point("bias")
    print(f"tank: bias lines vvar {bias['vvar']:.3f} V and vbuf {bias['vbuf']:.3f} V", flush=True)

    sides = []
    for code in CODES:
        for volts in VOLTS:
            frequency, impedance = passive(bias, volts, code, "differential")
            f0, conductance = testbench.resonance(frequency, impedance)
            side = 1 / conductance / 2
            sides.append(side)
            print(f"tank: code {code} at {volts} V resonates at {f0 / 1e9:.4f} GHz", flush=True)
            print(f"rp_side_code{code}_{label(volts)}_ohm = {side:.1f}")
    print(f"rp_side_min_ohm = {min(sides):.1f}")

    differential, common = [], []
    for code in CODES:
        gain, f0 = loop_gain(bias, code, "differential")
        differential.append(gain)
        print(f"loop_gain_dm_code{code} = {gain:.3f}")
        gain, f0 = loop_gain(bias, code, "common")
        common.append(gain)
        print(f"tank: common mode of code {code} judged at {f0 / 1e9:.4f} GHz", flush=True)
        print(f"loop_gain_cm_code{code} = {gain:.3f}")
    print(f"loop_gain_dm_min = {min(differential):.3f}")
    print(f"loop_gain_cm_max = {max(common):.3f}")
    print(f"cm_gain_margin = {1 - max(common):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"tank: failed: {error}", file=sys.stderr)
        sys.exit(1)
