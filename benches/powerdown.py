# Power-down current bench

import sys

from colpitts import spice, testbench
from colpitts.measure import MeasurementError

START = 0.4e-6
STOP = 2.4e-6

# The tank rings at the millivolt level with nothing to damp it in power-down, and
# a strict truncation-error tolerance would follow that ringing in 20 ps steps.
# The current average does not depend on it, so the tolerance is relaxed here.
LOOSE = " trtol=1000"

SEQUENCER = """Vsupply vdd 0 pwl(0 0 100n {{vdd}})
Vclock clock_set 0 pulse(0 {{vdd}} 10n 1n 1n 30.25n 62.5n)
Rclock clock_set clk 50
Ven en_set 0 0
Ren en_set en 1k
Xsequencer clk en bias_en fast ready vdd 0 wake_sequencer
Cload_bias_en bias_en 0 20f
Cload_fast fast 0 20f
Cload_ready ready 0 20f
"""


def average(log, name):
    found = spice.figures(log)
    if name not in found:
        raise spice.SimulationError(f"powerdown: the run printed no {name}")
    return found[name]


def analog():
    """The macro with bias_en and fast held low, from the supply and the bias input."""
    analysis = (
        f"save i(vsupply) i(vbias_sense)\nop\ntran 0.5n {STOP}\n"
        "let supply_a = -i(vsupply)\n"
        "let bias_a = i(vbias_sense)\n"
        f"meas tran supply_avg avg supply_a from={START} to={STOP}\n"
        f"meas tran bias_avg avg bias_a from={START} to={STOP}\n"
        "print supply_avg bias_avg"
    )
    deck = testbench.vco_deck(analysis, 0.8, 8, enables="disabled.sp", seed=False)
    deck = deck.replace(spice.TRAN_OPTIONS, spice.TRAN_OPTIONS + LOOSE)
    log = spice.run(deck, testbench.run_folder("analog"))
    return average(log, "supply_avg"), average(log, "bias_avg")


def sequencer():
    """The synthesised sequencer as kit cells, powered up with en low and the reference running."""
    netlist = testbench.ROOT / "build" / "rtl" / "wake_sequencer.spice"
    if not netlist.exists():
        raise spice.SimulationError(f"powerdown: {netlist} is missing, run make rtl")
    deck = (
        f"Sequencer power-down\n{spice.header(testbench.corner())}"
        f".include {testbench.STANDARD_CELLS}\n.include {netlist}\n{SEQUENCER.format()}"
        f"{spice.TRAN_OPTIONS}\n.control\nsave i(vsupply)\ntran 0.5n {STOP} uic\n"
        "let supply_a = -i(vsupply)\n"
        f"meas tran sequencer_a avg supply_a from={START} to={STOP}\n"
        "print sequencer_a\n.endc\n.end\n"
    )
    return average(spice.run(deck, testbench.run_folder("sequencer")), "sequencer_a")


def main():
    print("powerdown: the macro with bias_en and fast low", flush=True)
    supply, bias = analog()
    print("powerdown: the sequencer with en low and the reference running", flush=True)
    logic = sequencer()
    print(f"powerdown: averaged from {START * 1e6:.1f} to {STOP * 1e6:.1f} us")
    # Count each current by its size, so that one returned through another pin
    # never offsets one drawn.
    print(f"supply_ua = {supply * 1e6:.4f}")
    print(f"bias_input_ua = {bias * 1e6:.4f}")
    print(f"sequencer_ua = {logic * 1e6:.4f}")
    print(f"idd_ua = {(abs(supply) + abs(bias) + abs(logic)) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"powerdown: failed: {error}", file=sys.stderr)
        sys.exit(1)
