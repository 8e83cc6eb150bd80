"""Kit-cell SPICE netlist of the wake-up sequencer"""

import argparse
import json
import re
import sys
from pathlib import Path

TOP = "wake_sequencer"
PORTS = ["clk", "en", "bias_en", "fast", "ready"]
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
SUPPLY_NETS = {"VDD": "vdd", "VSS": "vss"}

# Estimated wire load of a placed net, a fixed part and a part for each pin on it
WIRE_FF = 1.5
PIN_FF = 0.5


class NetlistError(Exception):
    pass


def kit_pins(path):
    """Pin order of every subcircuit in the kit's cell netlist."""
    pins = {}
    current = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and current:
            pins[current] += line[1:].split()
            continue
        current = None
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            current = words[1]
            pins[current] = words[2:]
    if not pins:
        raise NetlistError(f"no subcircuit found in {path}")
    return pins


def kit_outputs(path):
    """Output pins of every cell in the kit's black-box Verilog."""
    outputs = {}
    module = None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").replace("(", " ").split()
        if not words:
            continue
        if words[0] == "module" and len(words) > 1:
            module = words[1]
            outputs[module] = set()
        elif words[0] == "endmodule":
            module = None
        elif words[0] == "output" and module:
            outputs[module].update(word.strip(",") for word in words[1:])
    if not outputs:
        raise NetlistError(f"no module found in {path}")
    return outputs


def spice_name(name):
    """A lower-case node or instance name that starts with a letter, since 00 could read as ground."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()
    return f"n{name}" if name[:1].isdigit() else name


# Read the Yosys netlist

def net_names(module):
    """One node name per bit: the port, else a public wire, else a number."""
    names = {}
    for port, data in module["ports"].items():
        if len(data["bits"]) != 1:
            raise NetlistError(f"port {port} is not a single bit")
        names[data["bits"][0]] = port
    public = [(name, data) for name, data in module["netnames"].items() if not data["hide_name"]]
    public.sort(key=lambda item: (len(item[1]["bits"]) > 1, item[0]))
    for name, data in public:
        for index, bit in enumerate(data["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_name(name if len(data["bits"]) == 1 else f"{name}_{index}")
    return names


def from_yosys(path):
    """Cells of the synthesised netlist, as (instance, cell, {pin: node}) with outputs by cell."""
    design = json.loads(Path(path).read_text())
    if TOP not in design["modules"]:
        raise NetlistError(f"{path} has no module {TOP}")
    module = design["modules"][TOP]
    if list(module["ports"]) != PORTS:
        raise NetlistError(f"ports of {TOP} are {list(module['ports'])}, expected {PORTS}")
    names = net_names(module)
    cells = []
    outputs = {}
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        ports = design["modules"].get(kind, {}).get("ports", {})
        outputs[kind] = {pin for pin, port in ports.items() if port["direction"] == "output"}
        connections = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is tied to {bits}")
            connections[pin] = names.setdefault(bits[0], f"n{bits[0]}")
        cells.append((cell_name, kind, connections))
    return cells, outputs


# Read the routed netlist

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
CONNECTION = re.compile(rf"\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*({IDENTIFIER})?\s*\)")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)


def verilog_name(name):
    return name[1:] if name.startswith("\\") else name


def from_routed(path):
    """Cells of a flat routed netlist written with its supply pins, as (instance, cell, {pin: net})."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    match = re.search(rf"\bmodule\s+{TOP}\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise NetlistError(f"{path} has no module {TOP}")
    header, body = match.groups()
    ports = [verilog_name(word.strip()) for word in header.split(",")]
    expected = set(PORTS) | set(SUPPLY_NETS)
    if set(ports) != expected or len(ports) != len(expected):
        raise NetlistError(f"ports of {TOP} are {ports}, expected {sorted(expected)}")
    cells = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            if statement.split()[1].startswith("["):
                raise NetlistError(f"{path} declares a bus: {statement}")
            continue
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError(f"{path}: statement not understood: {statement[:80]}")
        kind, name, text = instance.groups()
        connections = {}
        for pin, net in CONNECTION.findall(text):
            if pin in connections:
                raise NetlistError(f"{path}: instance {name} connects {pin} twice")
            connections[pin] = verilog_name(net) if net else None
        if CONNECTION.sub("", text).strip(" \n\t,"):
            raise NetlistError(f"{path}: instance {name} has connections that are not by name")
        cells.append((verilog_name(name), kind, connections))
    if not cells:
        raise NetlistError(f"{path} holds no cell")
    return cells


def spef_caps(path):
    """Total capacitance of each net in a SPEF file, in fF, by its Verilog name."""
    lines = Path(path).read_text().splitlines()
    scale = None
    names = {}
    caps = {}
    section = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            units = {"FF": 1.0, "PF": 1e3, "NF": 1e6}
            if len(words) != 3 or words[2].upper() not in units:
                raise NetlistError(f"{path}: capacitance unit not understood: {line}")
            scale = float(words[1]) * units[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            section = "names"
        elif words[0] == "*D_NET":
            section = None
            if scale is None:
                raise NetlistError(f"{path}: a net comes before the capacitance unit")
            if len(words) != 3:
                raise NetlistError(f"{path}: net line not understood: {line}")
            name = names.get(words[1], words[1])
            try:
                caps[name.replace("\\", "")] = float(words[2]) * scale
            except ValueError:
                raise NetlistError(f"{path}: net line not understood: {line}") from None
        elif section == "names" and words[0].startswith("*") and len(words) == 2:
            names[words[0]] = words[1]
        elif section == "names":
            section = None
    if not caps:
        raise NetlistError(f"{path} holds no net")
    return caps


# Write the subcircuit

def node_names(cells):
    """A SPICE node for each net, with the supplies and ports under their own names."""
    nodes = dict(SUPPLY_NETS)
    nodes.update({port: port for port in PORTS})
    taken = {node: net for net, node in nodes.items()}
    for _, _, connections in cells:
        for net in connections.values():
            if net is None or net in nodes:
                continue
            node = spice_name(net) or "net"
            if node in taken:
                raise NetlistError(f"nets {taken[node]} and {net} would share node {node}")
            nodes[net] = node
            taken[node] = net
    return nodes


def subcircuit(cells, pins, outputs, loads, header, routed):
    """Lines of the subcircuit: one per cell with its pins in kit order, then the wire loads."""
    nodes = node_names(cells)
    lines = [header, f".subckt {TOP} {' '.join(PORTS)} vdd vss"]
    used = set()
    pins_on = {}
    for number, (cell_name, kind, connections) in enumerate(cells):
        if kind not in pins:
            raise NetlistError(f"cell {cell_name} is {kind}, which the kit netlist does not have")
        extra = set(connections) - set(pins[kind])
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(extra)} unknown to the kit netlist")
        line = []
        for pin in pins[kind]:
            net = connections.get(pin)
            if pin in SUPPLIES and not routed:
                line.append(SUPPLIES[pin])
                continue
            if pin in SUPPLIES:
                if nodes.get(net) != SUPPLIES[pin]:
                    raise NetlistError(f"cell {cell_name} ({kind}) has supply pin {pin} on {net}")
                line.append(SUPPLIES[pin])
                continue
            if net is None and pin in outputs.get(kind, ()):
                line.append(f"open_{number}_{pin.lower()}")
                continue
            if net is None:
                raise NetlistError(f"cell {cell_name} ({kind}) leaves input {pin} unconnected")
            if nodes[net] in ("vdd", "vss"):
                raise NetlistError(f"cell {cell_name} ({kind}) ties signal pin {pin} to {net}")
            line.append(nodes[net])
            pins_on[net] = pins_on.get(net, 0) + 1
        instance = spice_name(cell_name) if not cell_name.startswith("$") else f"u{number}"
        if not instance or instance in used:
            instance = f"{instance}_{number}"
        used.add(instance)
        lines.append(f"x{instance} {' '.join(line)} {kind}")

    # Load every signal net with its wire capacitance
    # A net on one cell pin alone, such as an unused adder output, has no wire and no extraction.
    lines.append("* wire loads")
    for net, count in sorted(pins_on.items(), key=lambda item: nodes[item[0]]):
        if loads is None:
            farads = WIRE_FF + PIN_FF * count
        elif net in loads:
            farads = loads[net]
        elif count == 1 and net not in PORTS:
            continue
        else:
            raise NetlistError(f"net {net} has no capacitance in the extraction")
        lines.append(f"cwire_{nodes[net]} {nodes[net]} vss {farads:.4g}f")
    lines.append(f".ends {TOP}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist, or the routed Verilog with its supply pins")
    parser.add_argument("cells", help="the kit's standard-cell SPICE")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--spef", help="routed extraction, for the routed Verilog")
    parser.add_argument("--blackbox", help="the kit's black-box Verilog, for the routed Verilog's output pins")
    args = parser.parse_args()

    try:
        pins = kit_pins(args.cells)
        if args.netlist.endswith(".json"):
            cells, outputs = from_yosys(args.netlist)
            loads = None
            header = f"* Generated by flow/wake_sequencer_spice.py from {args.netlist}"
        else:
            if not args.spef or not args.blackbox:
                raise NetlistError("a routed netlist needs --spef and --blackbox")
            cells = from_routed(args.netlist)
            outputs = kit_outputs(args.blackbox)
            loads = spef_caps(args.spef)
            header = (
                f"* Generated by flow/wake_sequencer_spice.py from {Path(args.netlist).name}, the OpenROAD flow's "
                f"routed netlist, with each signal net's capacitance from its extraction {Path(args.spef).name}, "
                "coupling counted to vss"
            )
        lines = subcircuit(cells, pins, outputs, loads, header, loads is not None)
    except (NetlistError, OSError, json.JSONDecodeError) as error:
        sys.exit(f"wake_sequencer_spice.py: {error}")
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.output} with {len(cells)} kit cells")


if __name__ == "__main__":
    main()
