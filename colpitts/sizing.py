"""Device sizing"""

import argparse
import contextlib
import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from colpitts import gmid
from colpitts.spice import CORNERS, SimulationError, figures, header, run

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
REPORT = ROOT / "build" / "sizing.md"
RUNS = ROOT / "build" / "sizing"

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS_LVT = "sky130_fd_pr__pfet_01v8_lvt"

CARRIER = 1.76e9
MIM_DENSITY = 2e-15
HEADROOM = 0.45
UNIT_CURRENT = 10e-6
SEARCH_STEPS = 40
DIODE_STEPS = 4
OPERATING_CORNERS = ("tt", "ss")


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    """What fixes a width: a gm/ID, a gm, a saturation voltage, a VGS, or a count of units, plain or scaled."""
    kind: str
    value: float = 0.0
    unit: str = ""
    count: int = 1
    reason: str = ""


@dataclass(frozen=True)
class Entry:
    block: str
    instances: tuple
    device: str
    l: float
    current: float
    target: Target
    rounding: str
    vds: float = None
    vsb: float = 0.0
    follower: bool = False


@dataclass(frozen=True)
class Switch:
    block: str
    instance: str
    capacitor: str
    quality: float


# The units that every mirror copies, sized once at their own drain voltage
UNITS = {
    "NMOS unit": Entry("bias", ("unit",), NMOS, 1, UNIT_CURRENT, Target("gm_id", 12.5), "5%", vds=0.25),
    "NMOS cascode unit": Entry("bias", ("unit",), NMOS, 0.5, UNIT_CURRENT, Target("gm_id", 12.5), "5%", vds=0.45, vsb=0.25),
    "PMOS unit": Entry("bias", ("unit",), PMOS_LVT, 1, UNIT_CURRENT, Target("gm_id", 12), "5%", vds=0.25),
}


def units(name, count):
    return Target("unit", unit=name, count=count)


def scaled_units(name, count, scale, reason):
    """A count of units, each drawn scale times wider and longer, at the unit's current density with scale² its area."""
    return Target("scaled", value=scale, unit=name, count=count, reason=reason)


# A vds of None marks a device whose drain sits at its gate's DC level, so VDS equals VGS.
ENTRIES = (
    Entry("colpitts_pair", ("XMp", "XMn"), NMOS, 0.15, 1.25e-3,
          Target("gm", 27e-3, reason="27 mS at tt for start-up"), "finger"),
    Entry("output_buffer", ("XMfp", "XMfn"), NMOS, 0.15, 0.3e-3, Target("gm_id", 12), "finger", follower=True),
    Entry("output_buffer", ("XMsp", "XMsn"), NMOS, 1, 0.3e-3, units("NMOS unit", 30), "5%", vds=0.9),
    Entry("bias", ("xbuf",), NMOS, 1, UNIT_CURRENT, units("NMOS unit", 1), "5%"),
    Entry("bias", ("xref",), NMOS, 4, 2 * UNIT_CURRENT,
          scaled_units("NMOS unit", 2, 4, "2 x NMOS unit at 4 times its W and L, for flicker noise"), "5%", vds=0.25),
    Entry("bias", ("xrefcas",), NMOS, 0.5, 2 * UNIT_CURRENT, units("NMOS cascode unit", 2), "5%", vds=0.42, vsb=0.25),
    Entry("bias", ("xpsink",), NMOS, 4, 5 * UNIT_CURRENT,
          scaled_units("NMOS unit", 5, 4, "5 x NMOS unit at 4 times its W and L, for flicker noise"), "5%", vds=0.25),
    Entry("bias", ("xpsinkcas",), NMOS, 1, 5 * UNIT_CURRENT,
          Target("vgs", unit="NMOS cascode unit", reason="VGS of the NMOS cascode unit"), "5%", vds=0.9, vsb=0.25),
    Entry("bias", ("xvardiode",), NMOS, 1, 60 * UNIT_CURRENT, units("NMOS unit", 60), "5%"),
    Entry("bias", ("xpref",), PMOS_LVT, 1, 5 * UNIT_CURRENT, units("PMOS unit", 5), "5%", vds=0.25),
    Entry("bias", ("xprefcas",), PMOS_LVT, 1, 5 * UNIT_CURRENT, units("PMOS unit", 5), "5%", vds=0.3, vsb=0.25),
    Entry("bias", ("xptail",), PMOS_LVT, 1, 5 * UNIT_CURRENT, units("PMOS unit", 5), "5%", vds=0.25),
    Entry("bias", ("xptailcas",), PMOS_LVT, 1, 5 * UNIT_CURRENT, units("PMOS unit", 5), "5%", vds=0.8, vsb=0.25),
    Entry("bias", ("xpbuf",), PMOS_LVT, 1, UNIT_CURRENT, units("PMOS unit", 1), "5%", vds=0.25),
    Entry("bias", ("xpbufcas",), PMOS_LVT, 1, UNIT_CURRENT, units("PMOS unit", 1), "5%", vds=0.8, vsb=0.25),
    Entry("bias", ("xpvar",), PMOS_LVT, 1, 60 * UNIT_CURRENT, units("PMOS unit", 60), "5%", vds=0.25),
    Entry("bias", ("xpvarcas",), PMOS_LVT, 1, 60 * UNIT_CURRENT, units("PMOS unit", 60), "5%", vds=0.5, vsb=0.25),
    Entry("tail_mirror", ("xref",), NMOS, 1, 5 * UNIT_CURRENT, units("NMOS unit", 5), "5%", vds=0.25),
    Entry("tail_mirror", ("xrefcas",), NMOS, 0.5, 5 * UNIT_CURRENT, units("NMOS cascode unit", 5), "5%", vds=0.47, vsb=0.25),
    Entry("tail_mirror", ("xsinkp", "xsinkn"), NMOS, 1, 1.25e-3, units("NMOS unit", 125), "5%", vds=0.25),
    Entry("tail_mirror", ("xcasp", "xcasn"), NMOS, 0.5, 1.25e-3, units("NMOS cascode unit", 125), "5%", vds=0.85, vsb=0.25),
)

# Each switch's MIM pair sets its branch, so its width follows from the Q that the branch must keep
SWITCHES = tuple(
    Switch("varactor_bank", f"XM{bit}", f"XC{bit}p", 60) for bit in range(4)
)

HEADROOM_PAIR = (("tail_mirror", "xsinkp"), ("tail_mirror", "xcasp"))


# Netlist

def netlist(block):
    """Instances of a cell as {name: (model, {parameter: value})}."""
    path = CELLS / f"{block}.sp"
    if not path.exists():
        raise SizingError(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise SizingError(f"{path}: continuation before any line")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    found = {}
    for line in lines:
        if line.lower().startswith("."):
            continue
        words = line.split()
        parameters = {}
        model = None
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
            elif not parameters:
                model = word
        found[words[0]] = (model, parameters)
    return found


def drawn(block, instance):
    """Model, width, length and finger count of one instance."""
    instances = netlist(block)
    if instance not in instances:
        raise SizingError(f"cells/{block}.sp has no instance {instance}")
    model, parameters = instances[instance]
    try:
        width = float(parameters["w"])
        length = float(parameters["l"])
        fingers = int(parameters.get("nf", 1))
    except (KeyError, ValueError) as error:
        raise SizingError(f"cells/{block}.sp: {instance} has no readable w, l or nf ({error})") from error
    return model, width, length, fingers, parameters


# Table lookups

def _diode_vds(corner, entry, gm_id):
    """VDS of a device whose drain follows its gate, found by a few fixed-point steps."""
    vds = 0.65
    for _ in range(DIODE_STEPS):
        gate = gmid.size(corner, entry.device, entry.l, gm_id, entry.current, vds=vds).vgs
        vds = min(max(gate, gmid.DRAIN_VOLTAGES[0]), gmid.DRAIN_VOLTAGES[-1])
    return vds


def lookup(corner, entry, gm_id):
    vds = _diode_vds(corner, entry, gm_id) if entry.vds is None else entry.vds
    return gmid.size(corner, entry.device, entry.l, gm_id, entry.current, vds=vds)


def _span(corner, entry):
    """gm/ID range that the curves on either side of the entry's length cover at every VDS."""
    table = gmid.load(corner, entry.device)
    lengths = gmid.DEVICES[entry.device]["lengths"]
    shorter = [length for length in lengths if length <= entry.l + 1e-9]
    longer = [length for length in lengths if length >= entry.l - 1e-9]
    if not shorter or not longer:
        raise SizingError(f"{entry.block} {entry.instances[0]}: L {entry.l} is outside the table")
    low, high = 0.0, math.inf
    for length in {max(shorter), min(longer)}:
        for vds in gmid.DRAIN_VOLTAGES:
            chosen = np.isclose(table["l"], length) & np.isclose(table["vds"], vds)
            order = np.argsort(table["vgs"][chosen])
            ratio = table["gm_id"][chosen][order]
            low = max(low, float(ratio[-1]))
            high = min(high, float(ratio.max()))
    return low * 1.001, high * 0.999


def solve(corner, entry, quantity, value):
    """gm/ID at which one output of the lookup (w, vgs or vdsat) reaches a value."""
    low, high = _span(corner, entry)
    rising = quantity == "w"
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        reached = getattr(lookup(corner, entry, middle), quantity)
        if (reached < value) == rising:
            low = middle
        else:
            high = middle
    gm_id = 0.5 * (low + high)
    found = lookup(corner, entry, gm_id)
    if not math.isclose(getattr(found, quantity), value, rel_tol=1e-3):
        raise SizingError(
            f"{entry.block} {entry.instances[0]} at {corner}: {quantity} {value:.4g} is outside the table"
        )
    return gm_id, found


def operating(corner, entry, width):
    """gm/ID, gm, VGS and vdsat of an entry at a given width."""
    gm_id, found = solve(corner, entry, "w", width)
    return {"gm_id": gm_id, "gm": gm_id * entry.current, "vgs": found.vgs, "vdsat": found.vdsat}


def sized_width(entry):
    """Width at tt that the entry's target gives."""
    target = entry.target
    if target.kind == "gm_id":
        return lookup("tt", entry, target.value).w
    if target.kind == "gm":
        return lookup("tt", entry, target.value / entry.current).w
    if target.kind == "vdsat":
        return solve("tt", entry, "vdsat", target.value)[1].w
    if target.kind == "vgs":
        reference = UNITS[target.unit]
        gate = lookup("tt", reference, reference.target.value).vgs
        return solve("tt", entry, "vgs", gate)[1].w
    if target.kind == "unit":
        return target.count * sized_width(UNITS[target.unit])
    if target.kind == "scaled":
        return target.count * target.value * sized_width(UNITS[target.unit])
    raise SizingError(f"unknown target {target.kind}")


def describe(target):
    if target.kind == "gm_id":
        return f"gm/ID {target.value:g}"
    if target.kind == "gm":
        return target.reason
    if target.kind == "unit":
        return f"{target.count} x {target.unit}"
    return target.reason


def tolerance(entry, sized, width, fingers):
    """Allowed difference, one drawn finger or a share of the sized width."""
    if entry.rounding == "finger":
        return width / fingers
    return float(entry.rounding.rstrip("%")) / 100 * sized


def check(entry, instance, sized):
    """Netlist width against the sized width, raising on a missing instance or a wrong device."""
    model, width, length, fingers, _ = drawn(entry.block, instance)
    if model != entry.device:
        raise SizingError(f"cells/{entry.block}.sp: {instance} is {model}, the sizing expects {entry.device}")
    if not math.isclose(length, entry.l):
        raise SizingError(f"cells/{entry.block}.sp: {instance} has L {length}, the sizing expects {entry.l}")
    allowed = tolerance(entry, sized, width, fingers)
    return {"width": width, "sized": sized, "allowed": allowed, "met": abs(width - sized) <= allowed}


# Operating-point decks

def _probe(index, device, parameter):
    return f"@m.x{index}.m{device}[{parameter}]"


def _geometry(parameters):
    keys = ("w", "l", "nf", "ad", "as", "pd", "ps")
    return " ".join(f"{key}={parameters[key]}" for key in keys if key in parameters)


def deck(corner):
    """One .op deck that forces each entry's current into its drawn device, and biases each bank switch on."""
    vdd = CORNERS[corner]["vdd"]
    lines = [header(corner), f"* sizing operating points {corner}"]
    echoes = []
    for index, entry in enumerate(ENTRIES):
        instance = entry.instances[0]
        model, _, _, _, parameters = drawn(entry.block, instance)
        geometry = _geometry(parameters)
        gate, source, drain, body = f"g{index}", f"s{index}", f"d{index}", f"b{index}"
        pmos = "pfet" in entry.device
        if entry.follower:
            # Keep the follower's body at vss, where the table holds it at the source.
            lines += [
                f"vg{index} {gate} 0 {vdd}",
                f"i{index} {source} 0 {entry.current}",
                f"x{index} {gate} {gate} {source} 0 {model} {geometry}",
            ]
        else:
            lines.append(f"vg{index} {gate} 0 0")
            if pmos:
                lines += [f"i{index} 0 {source} {entry.current}", f"vb{index} {body} {source} {entry.vsb}"]
            else:
                lines += [f"i{index} {source} 0 {entry.current}", f"vb{index} {source} {body} {entry.vsb}"]
            if entry.vds is None:
                drain = gate
            elif pmos:
                lines += [f"e{index} x{drain} 0 {source} 0 1", f"vd{index} x{drain} {drain} {entry.vds}"]
            else:
                lines += [f"e{index} x{drain} 0 {source} 0 1", f"vd{index} {drain} x{drain} {entry.vds}"]
            lines.append(f"x{index} {drain} {gate} {source} {body} {model} {geometry}")
        for parameter in ("gm", "id", "vdsat"):
            echoes += [f"let op_{index}_{parameter} = abs({_probe(index, model, parameter)})",
                       f"echo op_{index}_{parameter} = $&op_{index}_{parameter}"]
        echoes += [f"let op_{index}_vgs = abs(v({gate}) - v({source}))", f"echo op_{index}_vgs = $&op_{index}_vgs"]

    lines.append(f"vgate gate 0 {vdd}")
    for offset, switch in enumerate(SWITCHES):
        index = len(ENTRIES) + offset
        model, _, _, _, parameters = drawn(switch.block, switch.instance)
        lines += [f"vz{index} z{index} 0 0", f"x{index} z{index} gate 0 0 {model} {_geometry(parameters)}"]
        echoes += [f"let op_{index}_gds = {_probe(index, model, 'gds')}", f"echo op_{index}_gds = $&op_{index}_gds"]

    lines += [".control", "op"] + echoes + [".endc", ".end", ""]
    return "\n".join(lines)


def operating_points(corner, runs=RUNS):
    folder = Path(runs) / corner
    print(f"sizing: .op of the drawn devices at {corner}", flush=True)
    found = figures(run(deck(corner), folder, timeout=120))
    expected = [f"op_{index}_{name}" for index in range(len(ENTRIES)) for name in ("gm", "id", "vdsat", "vgs")]
    expected += [f"op_{len(ENTRIES) + offset}_gds" for offset in range(len(SWITCHES))]
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"{folder}: no value for {', '.join(missing[:4])}")
    for index, entry in enumerate(ENTRIES):
        if not math.isclose(found[f"op_{index}_id"], entry.current, rel_tol=1e-3):
            raise SimulationError(f"{folder}: {entry.instances[0]} carries {found[f'op_{index}_id']:.4g} A")
    return found


# Tables of results

def size_entries():
    rows = []
    for entry in ENTRIES:
        print(f"sizing: {entry.block} {' '.join(entry.instances)}", flush=True)
        sized = sized_width(entry)
        width = drawn(entry.block, entry.instances[0])[1]
        rows.append({
            "entry": entry,
            "sized": sized,
            "checks": [check(entry, instance, sized) for instance in entry.instances],
            "at_sized": {corner: operating(corner, entry, sized) for corner in CORNERS},
            "at_drawn": {corner: operating(corner, entry, width) for corner in CORNERS},
        })
    return rows


def size_switches(points):
    rows = []
    omega = 2 * math.pi * CARRIER
    for offset, switch in enumerate(SWITCHES):
        index = len(ENTRIES) + offset
        width = drawn(switch.block, switch.instance)[1]
        instances = netlist(switch.block)
        if switch.capacitor not in instances:
            raise SizingError(f"cells/{switch.block}.sp has no instance {switch.capacitor}")
        parameters = instances[switch.capacitor][1]
        capacitance = MIM_DENSITY * float(parameters["w"]) * float(parameters["l"])
        row = {"switch": switch, "width": width, "capacitance": capacitance}
        for corner in OPERATING_CORNERS:
            resistance = 1 / points[corner][f"op_{index}_gds"]
            # The branch is a MIM, the switch and a second MIM, so its capacitance is half a MIM's.
            row[corner] = {"resistance": resistance, "quality": 1 / (omega * resistance * capacitance / 2)}
        row["sized"] = width * switch.quality / row["tt"]["quality"]
        row["met"] = abs(width - row["sized"]) <= 0.05 * row["sized"]
        rows.append(row)
    return rows


def headroom(rows):
    found = {}
    for label in ("at_sized", "at_drawn"):
        total = 0.0
        for block, instance in HEADROOM_PAIR:
            row = next(row for row in rows if row["entry"].block == block and instance in row["entry"].instances)
            total += row[label]["ss"]["vdsat"]
        found[label] = total
    return found


def markdown(rows, switches, room, points):
    corners = list(CORNERS)
    lines = ["# Device sizing", ""]
    lines += [
        "Widths follow from the gm/ID tables at tt. Each entry's figures at tt, ss and ff are read "
        "from the tables at the sized width, its drain current and its drain voltage.",
        "",
        "| Block | Instance | Device | L | ID (uA) | Target | Sized W | Netlist W | Allowed | Met | "
        + " | ".join(f"gm {c} (mS) | VGS {c} | vdsat {c}" for c in corners) + " |",
        "|" + "---|" * (10 + 3 * len(corners)),
    ]
    for row in rows:
        entry = row["entry"]
        first = row["checks"][0]
        met = "yes" if all(check["met"] for check in row["checks"]) else "no"
        cells = [
            entry.block, " ".join(entry.instances), entry.device.replace("sky130_fd_pr__", ""), f"{entry.l:g}",
            f"{entry.current * 1e6:g}", describe(entry.target), f"{row['sized']:.2f}", f"{first['width']:g}",
            f"{first['allowed']:.2f}", met,
        ]
        for corner in corners:
            figure = row["at_sized"][corner]
            cells += [f"{figure['gm'] * 1e3:.3f}", f"{figure['vgs']:.3f}", f"{figure['vdsat']:.3f}"]
        lines.append("| " + " | ".join(cells) + " |")

    lines += [
        "",
        "Inverters, power-down clamps, the enable switch and the fast-charge gates are sized for drive "
        "and leakage, so they are not listed.",
        "",
        "## Devices as drawn",
        "",
        "The tables' gm/ID and gm at the netlist width, and the .op of the drawn device "
        "(its fingers, diffusion and body bias) at the same current.",
        "",
        "| Block | Instance | W | " + " | ".join(f"gm/ID {c}" for c in corners) + " | "
        + " | ".join(f"gm {c} (mS)" for c in corners) + " | "
        + " | ".join(f".op gm/ID {c} | .op VGS {c}" for c in OPERATING_CORNERS) + " |",
        "|" + "---|" * (3 + 2 * len(corners) + 2 * len(OPERATING_CORNERS)),
    ]
    for index, row in enumerate(rows):
        entry = row["entry"]
        cells = [entry.block, " ".join(entry.instances), f"{row['checks'][0]['width']:g}"]
        cells += [f"{row['at_drawn'][c]['gm_id']:.2f}" for c in corners]
        cells += [f"{row['at_drawn'][c]['gm'] * 1e3:.3f}" for c in corners]
        for corner in OPERATING_CORNERS:
            found = points[corner]
            cells += [f"{found[f'op_{index}_gm'] / found[f'op_{index}_id']:.2f}", f"{found[f'op_{index}_vgs']:.3f}"]
        lines.append("| " + " | ".join(cells) + " |")

    lines += [
        "",
        "## Tail headroom",
        "",
        f"The saturation voltages of the tail sink and its cascode at ss must stay within {HEADROOM} V.",
        "",
        "| Widths | Sink plus cascode vdsat at ss (V) | Met |",
        "|---|---|---|",
        f"| sized | {room['at_sized']:.3f} | {'yes' if room['at_sized'] <= HEADROOM else 'no'} |",
        f"| drawn | {room['at_drawn']:.3f} | {'yes' if room['at_drawn'] <= HEADROOM else 'no'} |",
        "",
        "## Bank switches",
        "",
        "Each switch is sized by its on-resistance at VDS 0 with its gate at vdd, from an .op. "
        f"The branch Q at {CARRIER / 1e9:g} GHz takes the MIM at {MIM_DENSITY * 1e15:g} fF/um^2 at every corner.",
        "",
        "| Instance | W | MIM (fF) | Ron tt (ohm) | Ron ss (ohm) | Q tt | Q ss | Target Q tt | W for target | Met |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in switches:
        switch = row["switch"]
        lines.append(
            f"| {switch.instance} | {row['width']:g} | {row['capacitance'] * 1e15:.0f} | "
            f"{row['tt']['resistance']:.1f} | {row['ss']['resistance']:.1f} | {row['tt']['quality']:.1f} | "
            f"{row['ss']['quality']:.1f} | {switch.quality:g} | {row['sized']:.2f} | {'yes' if row['met'] else 'no'} |"
        )
    lines.append("")
    return "\n".join(lines)


@contextlib.contextmanager
def cached_tables():
    """Read each table once for a whole sizing run.

    gmid.size reads its table from disk on every call, and a search makes
    hundreds of calls, so hold the loaded tables for the length of one run.
    """
    reader = gmid.load
    gmid.load = functools.lru_cache(maxsize=None)(reader)
    try:
        yield
    finally:
        gmid.load = reader


def build():
    with cached_tables():
        rows = size_entries()
    points = {corner: operating_points(corner) for corner in OPERATING_CORNERS}
    switches = size_switches(points)
    room = headroom(rows)
    return rows, switches, room, points


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the devices from the gm/ID tables")
    parser.add_argument("--output", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    text = markdown(*build())
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(text)
    print(f"sizing: wrote {arguments.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
