# Simulation time of drawn devices

import argparse
import subprocess
import sys
import time
from pathlib import Path

from colpitts import spice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "simulation_time"

HALF_CONFIG = """kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[cell]]
name = "varactor_half"
layout = "build/layout/varactor_half.gds"
schematic = "build/simulation_time/varactor_half.sp"
parasitics = "c"
"""

HALF_SCHEMATIC = """* Varactor half

.subckt varactor_half gate well vss
XV gate well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=170
.ends varactor_half
"""

HALF_DECK = """* Varactor half, {name}
{header}
{include}
Vdrive drive 0 sin(0.8 0.3 1.76g)
Rdrive drive gate 10
Vwell well 0 0.6
{instance}
{options}
.control
tran 1p 20n 0 {maxstep}
quit
.endc
.end
"""

CORE_DECK = """* VCO core in its tank, {name}
{header}
{include}
.include {root}/cells/tank.sp
Vdd vdd 0 {{vdd}}
Vtune vtune 0 0.8
Vvar vvar 0 1.1
Vraw vraw 0 1
Vbank3 bank3 0 {{vdd}}
Vbank2 bank2 0 0
Vbank1 bank1 0 0
Vbank0 bank0 0 0
Itailp srcp 0 1.25m
Itailn srcn 0 1.25m
Ikick 0 tankp pulse(0 20u 0 10p 10p 200p 1)
Xtank tankp tankn srcp srcn vtune vvar vraw bank0 bank1 bank2 bank3 vdd 0 tank
{options}
.control
tran 1p 20n 0 {maxstep}
quit
.endc
.end
"""


TAIL_SCHEMATIC = """* Tail mirror transistors

.subckt tail_fingers srcp srcn vtail_ref vtail_gate vcas vss
{devices}
.ends tail_fingers
"""

TAIL_DECK = """* Tail mirror transistors, {name}
{header}
{include}
Vdd vdd 0 {{vdd}}
Iref vdd vtail_ref 50u
Rgate vtail_ref vtail_gate 214k
Vcas vcas 0 1.01
Vsrcp srcp 0 sin(0.5 0.2 1.76g)
Vsrcn srcn 0 sin(0.5 0.2 1.76g 0 0 180)
Xtail srcp srcn vtail_ref vtail_gate vcas 0 tail_fingers
{options}
.control
tran 1p 20n 0 {maxstep}
quit
.endc
.end
"""


def timed(deck, name):
    """Run one deck and return its wall-clock time in seconds."""
    started = time.monotonic()
    spice.run(deck, FOLDER, name)
    return time.monotonic() - started


def half():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "varactor_half.sp").write_text(HALF_SCHEMATIC)
    (FOLDER / "half.toml").write_text(HALF_CONFIG)
    print("simulation time: drawing and extracting one varactor half", flush=True)
    subprocess.run([sys.executable, str(ROOT / "layout" / "vco_core.py"), "--half"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", "build/simulation_time/half.toml", "varactor_half"], cwd=ROOT, check=True)
    extracted = ROOT / "build" / "extracted" / "varactor_half.spice"
    units = sum(1 for line in extracted.read_text().splitlines() if "cap_var_lvt" in line)
    print(f"simulation time: the extraction holds {units} varactor instances", flush=True)

    header = spice.header("tt")
    runs = {
        "extracted": (f".include {extracted}", "Xhalf gate well 0 varactor_half"),
        "kit": ("", "XV gate well 0 sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=170"),
    }
    for name, (include, instance) in runs.items():
        deck = HALF_DECK.format(
            name=name, header=header, include=include, instance=instance, options=spice.TRAN_OPTIONS, maxstep=spice.TRAN_MAXSTEP
        )
        seconds = timed(deck, f"half_{name}")
        print(f"half_{name}_s = {seconds:.2f}", flush=True)


def core(netlist):
    header = spice.header("tt")
    schematic = "\n".join(f".include {ROOT}/cells/{name}.sp" for name in ("vco_core", "colpitts_pair", "varactor_bank"))
    runs = {"merged": f".include {Path(netlist).resolve()}", "schematic": schematic}
    for name, include in runs.items():
        deck = CORE_DECK.format(
            name=name, header=header, include=include, root=ROOT, options=spice.TRAN_OPTIONS, maxstep=spice.TRAN_MAXSTEP
        )
        seconds = timed(deck, f"core_{name}")
        print(f"core_{name}_s = {seconds:.2f}", flush=True)


def tail():
    FOLDER.mkdir(parents=True, exist_ok=True)
    cards = (ROOT / "cells" / "tail_mirror.sp").read_text().splitlines()
    devices = [line for line in cards if line.lower().startswith("x") and "nfet" in line]
    (FOLDER / "tail_fingers.sp").write_text(TAIL_SCHEMATIC.format(devices="\n".join(devices)))
    (FOLDER / "tail_fingers.toml").write_text(HALF_CONFIG.replace("varactor_half", "tail_fingers"))
    print("simulation time: drawing and extracting the tail mirror's transistors", flush=True)
    subprocess.run([sys.executable, str(ROOT / "layout" / "tail_mirror.py"), "--fingers"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", "build/simulation_time/tail_fingers.toml", "tail_fingers"], cwd=ROOT, check=True)
    extracted = ROOT / "build" / "extracted" / "tail_fingers.spice"
    merged = FOLDER / "tail_fingers_merged.spice"
    subprocess.run([sys.executable, str(ROOT / "layout" / "merge_units.py"), "--require", "transistor", str(extracted), str(merged)], cwd=ROOT, check=True)
    units = sum(1 for line in extracted.read_text().splitlines() if "fet_01v8" in line)
    print(f"simulation time: the extraction holds {units} transistor instances", flush=True)

    header = spice.header("tt")
    for name, netlist in (("unmerged", extracted), ("merged", merged)):
        deck = TAIL_DECK.format(name=name, header=header, include=f".include {netlist}", options=spice.TRAN_OPTIONS, maxstep=spice.TRAN_MAXSTEP)
        seconds = timed(deck, f"tail_{name}")
        print(f"tail_{name}_s = {seconds:.2f}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Time 20 ns transients of drawn varactors and transistors against the schematic.")
    parser.add_argument("part", choices=("half", "core", "tail"))
    parser.add_argument("netlist", nargs="?", default="build/layout/vco_core.spice", help="merged core netlist")
    arguments = parser.parse_args()
    if arguments.part == "half":
        half()
    elif arguments.part == "tail":
        tail()
    else:
        core(arguments.netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
