# Core tank bench

import sys

from colpitts import spice, testbench
from colpitts.measure import MeasurementError

VTUNE = 0.8
CODE = 8
VARACTOR_LEVEL = 1.0


def deck(analysis):
    """The core with the lumped inductor and tank tracks, pair off, varactor lines at their design level."""
    return (
        f"Core tank bench\n{spice.header(testbench.corner())}{testbench.cells()}{testbench.levels('vco_core', 'tank')}"
        f".param vtune={VTUNE} {testbench.bits(CODE)}\n"
        "Vsupply vdd 0 {vdd}\n"
        "Xtank tankp tankn srcp srcn vtune vvar vraw bank0 bank1 bank2 bank3 vdd 0 tank\n"
        "* Hold the pair off with its sources at vdd, since the tail is not part of the core.\n"
        "Roffp srcp vdd 1meg\nRoffn srcn vdd 1meg\n"
        f"Vvar vvar 0 {VARACTOR_LEVEL}\nVraw vraw 0 {VARACTOR_LEVEL}\n"
        "Vtune vtune_set 0 {vtune}\nRtune vtune_set vtune 1k\n"
        + "".join(f"Vbank{k} bank{k}_set 0 {{b{k}*vdd}}\nRbank{k} bank{k}_set bank{k} 1k\n" for k in range(4))
        + "Itestp 0 tankp dc 0 ac 1\nItestn 0 tankn dc 0 ac 1 180\n"
        f".control\n{analysis}\n.endc\n.end\n"
    )


def main():
    print(f"core_tank: passive tank at code {CODE} and {VTUNE} V, differential drive", flush=True)
    frequency, impedance = testbench.impedance(deck, "passive", "differential")
    f0, conductance = testbench.resonance(frequency, impedance)
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"rp_diff_ohm = {1 / conductance:.1f}")
    print(f"rp_side_ohm = {1 / conductance / 2:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"core_tank: failed: {error}", file=sys.stderr)
        sys.exit(1)
