# Tail current bench

import math
import sys

from colpitts import spice, testbench
from colpitts.measure import MeasurementError

REFERENCE_A = 50e-6
RATIO = 25
SOURCE_V = 0.5
# The bias block's cascoded PMOS reference reads 2.1 to 4.0 Mohm across the corners.
REFERENCE_OHM = 3e6
# The bias block's vcas in the schematic VCO's operating point at each corner
CASCODE_V = {"tt": 1.008, "ss": 1.078, "ff": 0.934}
NAMES = ("iref", "ip", "in")


def deck():
    """The tail mirror alone, its sources at 0.5 V, fed as the bias block feeds it."""
    return (
        f"Tail current bench\n{spice.header(testbench.corner())}{testbench.cells()}"
        "Vsupply vdd 0 {vdd}\n"
        f"Iref vdd feed {REFERENCE_A}\nRref vdd feed {REFERENCE_OHM:g}\n"
        "Vref_sense feed vtail_ref 0\n"
        "Xrtail vtail_ref vtail_gate 0 sky130_fd_pr__res_high_po w=0.35 l=214\n"
        f"Vcas vcas 0 {CASCODE_V[testbench.corner()]}\n"
        f"Vsrcp srcp 0 {SOURCE_V}\nVsrcn srcn 0 {SOURCE_V}\n"
        "Xtail srcp srcn vtail_ref vtail_gate vcas vdd 0 tail_mirror\n"
        ".control\nop\n"
        "let iref = i(vref_sense)\nlet ip = -i(vsrcp)\nlet in = -i(vsrcn)\n"
        "print iref ip in\n.endc\n.end\n"
    )


def currents(log):
    """The reference and both sides' currents in amperes from the run's log."""
    found = spice.figures(log)
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise MeasurementError(f"the run printed no {', '.join(missing)}")
    values = [found[name] for name in NAMES]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasurementError(f"currents {values} are not all positive")
    return values


def errors(reference, plus, minus):
    """Each side's largest ratio error and the two sides' mismatch, in percent."""
    target = RATIO * reference
    ratio = max(abs(plus / target - 1), abs(minus / target - 1)) * 100
    mismatch = abs(plus - minus) / ((plus + minus) / 2) * 100
    return ratio, mismatch


def main():
    corner = testbench.corner()
    print(f"tail_current: reference {REFERENCE_A * 1e6:.0f} uA, sources at {SOURCE_V} V, vcas {CASCODE_V[corner]} V at {corner}", flush=True)
    log = spice.run(deck(), testbench.run_folder("tail_current"))
    reference, plus, minus = currents(log)
    ratio, mismatch = errors(reference, plus, minus)
    print(f"iref_ua = {reference * 1e6:.4f}")
    print(f"ip_ma = {plus * 1e3:.5f}")
    print(f"in_ma = {minus * 1e3:.5f}")
    print(f"ratio_error_pct = {ratio:.3f}")
    print(f"side_mismatch_pct = {mismatch:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, KeyError) as error:
        print(f"tail_current: failed: {error}", file=sys.stderr)
        sys.exit(1)
