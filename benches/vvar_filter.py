# vvar filter and fast charge

import sys

import numpy as np

from colpitts import measure, spice, testbench
from colpitts.measure import MeasurementError

VTUNE = 0.8
CODE = 8
PROBE = "Iprobe 0 xvco.vvar dc 0 ac 1\n"


def impedance(name, enables):
    """Resistance and capacitance of vvar to ground, from a one-pole fit of its .ac impedance."""
    analysis = "ac dec 40 1 100meg\nlet z = v(xvco.vvar)\nwrdata impedance.txt real(z) imag(z)"
    folder = testbench.run_folder(name)
    spice.run(testbench.vco_deck(analysis, VTUNE, CODE, enables=enables, extra=PROBE, seed=False), folder)
    frequency, (real, imaginary) = spice.read_wrdata(folder / "impedance.txt", 2)
    return measure.one_pole(frequency, np.hypot(real, imaginary))


def main():
    print("vvar_filter: .ac of vvar with the fast-charge switches closed", flush=True)
    fast_r, fast_c, fast_corner = impedance("fast", "fast.sp")
    print("vvar_filter: .ac of vvar with the filter in", flush=True)
    filter_r, filter_c, filter_corner = impedance("filter", "enabled.sp")
    print(f"vvar_filter: fast charge {fast_r / 1e3:.2f} kohm and {fast_c * 1e12:.2f} pF, filter {filter_r / 1e3:.0f} kohm "
          f"and {filter_c * 1e12:.2f} pF")
    print(f"fast_kohm = {fast_r / 1e3:.3f}")
    print(f"fast_pf = {fast_c * 1e12:.3f}")
    print(f"fast_tau_ns = {fast_r * fast_c * 1e9:.1f}")
    print(f"filter_kohm = {filter_r / 1e3:.1f}")
    print(f"filter_pf = {filter_c * 1e12:.3f}")
    print(f"filter_tau_us = {filter_r * filter_c * 1e6:.3f}")
    print(f"filter_corner_khz = {filter_corner / 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"vvar_filter: failed: {error}", file=sys.stderr)
        sys.exit(1)
