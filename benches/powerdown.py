# Power-down current bench

import sys

from colpitts import spice, testbench
from colpitts.measure import MeasurementError

# Average late, because the leakage settles from the supply ramp over microseconds
# (at ff it read 0.63 uA from 0.4 to 1.4 us, 0.41 uA from 4 to 6 us, 0.40 uA from 6 to 8 us).
START = 6e-6
STOP = 8e-6

# Outputs must be low from soon after the 100 ns ramp
CLEARED = 0.2e-6

# The tank rings at the millivolt level with nothing to damp it in power-down, and
# a strict truncation-error tolerance would follow that ringing in 20 ps steps.
# The current average does not depend on it, so the tolerance is relaxed here.
LOOSE = " trtol=1000"

# Ramp the supply with en held low and the reference running, as the datasheet asks
STIMULUS = """Vsupply vdd 0 pwl(0 0 100n {vdd})
Vload vdd_load 0 pwl(0 0 100n {vdd})
Ven en_set 0 0
Ren en_set en 1k
.param vtune=0.8 b0=0 b1=0 b2=0 b3=1
"""


def average(log, name):
    found = spice.figures(log)
    if name not in found:
        raise spice.SimulationError(f"powerdown: the run printed no {name}")
    return found[name]


def macro():
    """The macro on its own pins, from the supply and the bias input."""
    if not testbench.SEQUENCER_CELLS.exists():
        raise spice.SimulationError(f"powerdown: {testbench.SEQUENCER_CELLS} is missing, run make flow")

    # Start from zero with no operating point, so that only en low clears the flops
    deck = (
        f"Macro power-down\n{spice.header(testbench.corner())}{testbench.cells()}"
        f".include {testbench.SEQUENCER_CELLS}\n{STIMULUS}{testbench.part('macro_harness.sp')}\n"
        f"{spice.TRAN_OPTIONS}{LOOSE}\n.control\n"
        f"save i(vsupply) i(vbias_sense) v(ready) v(xmacro.bias_en) v(xmacro.fast)\n"
        f"tran 0.5n {STOP} uic\n"
        "let supply_a = -i(vsupply)\n"
        "let bias_a = i(vbias_sense)\n"
        f"meas tran supply_avg avg supply_a from={START} to={STOP}\n"
        f"meas tran bias_avg avg bias_a from={START} to={STOP}\n"
        f"meas tran enables_max max v(xmacro.bias_en) from={CLEARED} to={STOP}\n"
        f"meas tran fast_max max v(xmacro.fast) from={CLEARED} to={STOP}\n"
        f"meas tran ready_max max v(ready) from={CLEARED} to={STOP}\n"
        "print supply_avg bias_avg enables_max fast_max ready_max\n.endc\n.end\n"
    )
    log = spice.run(deck, testbench.run_folder("macro"))
    return {name: average(log, name) for name in ("supply_avg", "bias_avg", "enables_max", "fast_max", "ready_max")}


def main():
    print("powerdown: the macro from a supply ramp with en low and the reference running", flush=True)
    found = macro()
    print(f"powerdown: averaged from {START * 1e6:.1f} to {STOP * 1e6:.1f} us")

    # Fail if any sequencer output is not held low, since the current would then not be power-down's
    highest = max(found["enables_max"], found["fast_max"], found["ready_max"])
    print(f"powerdown: highest of bias_en, fast and ready {highest:.3f} V")
    if highest > 0.1 * testbench.supply():
        raise MeasurementError(f"a sequencer output rises to {highest:.3f} V with en low")

    # Count each current by its size, so that one returned through another pin
    # never offsets one drawn.
    supply, bias = found["supply_avg"], found["bias_avg"]
    print(f"supply_ua = {supply * 1e6:.4f}")
    print(f"bias_input_ua = {bias * 1e6:.4f}")
    print(f"idd_ua = {(abs(supply) + abs(bias)) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"powerdown: failed: {error}", file=sys.stderr)
        sys.exit(1)
