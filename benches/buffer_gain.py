# Output buffer gain

import sys

import numpy as np

from colpitts import spice, testbench
from colpitts.measure import MeasurementError

CARRIER_HZ = 1.76e9
GAIN_FILE = "gain.txt"
LEVELS = ("outp", "outn", "vbuf")


def deck():
    """The buffer alone, tank inputs at vdd with an antiphase drive, into the divider input."""
    parts = testbench.ROOT / "benches" / "parts"
    analysis = (
        "op\n"
        + "".join(f"let {node}_dc = v({node})\nprint {node}_dc\n" for node in LEVELS)
        + f"ac lin 1 {CARRIER_HZ:g} {CARRIER_HZ:g}\n"
        "let gain = (v(outp) - v(outn)) / (v(tankp) - v(tankn))\n"
        f"wrdata {GAIN_FILE} real(gain) imag(gain)"
    )
    return (
        f"Buffer gain bench\n{spice.header(testbench.corner())}{testbench.cells()}"
        f".include {parts / 'divider_input.sp'}\n.include {parts / 'bias_source.sp'}\n"
        "Vsupply vdd 0 {vdd}\nVload vdd_load 0 {vdd}\n"
        "* Hold both tank nodes at vdd, where the inductor's centre tap holds the tank.\n"
        "Vtankp tankp 0 dc {vdd} ac 0.5\nVtankn tankn 0 dc {vdd} ac 0.5 180\n"
        "Xbuffer tankp tankn outp outn vbuf vdd 0 output_buffer\n"
        "Xdivider outp outn divp divn vdd_load 0 divider_input\n"
        "* Bias vbuf as the bias block does, one PMOS-fed 4/1 diode at 10 uA.\n"
        "Xsource vbuf vdd_load 0 bias_source scale={ibias_scale/2}\n"
        "Xdiode vbuf vbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
        f"{spice.TRAN_OPTIONS}\n.control\n{analysis}\n.endc\n.end\n"
    )


def gain(path):
    """Magnitude and phase in degrees of the differential gain that the .ac wrote at the carrier."""
    frequency, (real, imaginary) = spice.read_wrdata(path, 2)
    if len(frequency) != 1 or abs(frequency[0] - CARRIER_HZ) > 1e3:
        raise MeasurementError(f"{path}: expected one point at {CARRIER_HZ:g} Hz, found {list(frequency)}")
    value = complex(real[0], imaginary[0])
    if not np.isfinite(value) or value == 0:
        raise MeasurementError(f"{path}: unusable gain {value}")
    return abs(value), float(np.degrees(np.angle(value)))


def levels(log):
    """The operating point's output and bias levels from the run's log."""
    found = spice.figures(log)
    missing = [node for node in LEVELS if f"{node}_dc" not in found]
    if missing:
        raise MeasurementError(f"the operating point did not print {', '.join(missing)}")
    return {node: found[f"{node}_dc"] for node in LEVELS}


def main():
    print(f"buffer_gain: .ac of the buffer at {CARRIER_HZ / 1e9:.2f} GHz into the divider input", flush=True)
    folder = testbench.run_folder("buffer_gain")
    log = spice.run(deck(), folder)
    dc = levels(log)
    magnitude, phase = gain(folder / GAIN_FILE)
    print(f"buffer_gain: outputs at {dc['outp']:.3f} and {dc['outn']:.3f} V, vbuf {dc['vbuf']:.3f} V, phase {phase:.1f} deg")
    print(f"gain = {magnitude:.4f}")
    print(f"gain_db = {20 * np.log10(magnitude):.3f}")
    print(f"out_dc_v = {(dc['outp'] + dc['outn']) / 2:.4f}")
    print(f"vbuf_v = {dc['vbuf']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"buffer_gain: failed: {error}", file=sys.stderr)
        sys.exit(1)
