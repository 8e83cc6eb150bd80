"""Netlist devices"""

import re
from dataclasses import dataclass
from pathlib import Path

INCLUDE = re.compile(r"^\.include\s+['\"]?([^'\"\s]+)", re.I)

# Terminal order of the kit devices whose gate voltages the benches watch
GATED = {
    "nfet": ("drain", "gate", "source", "body"),
    "pfet": ("drain", "gate", "source", "body"),
    "cap_var": ("gate", "well", "body"),
}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: dict


def cards(text):
    """Whole cards of a SPICE text, with comments dropped and continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$|;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError("a continuation line comes before any card")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """Each .subckt of a text as {name: (ports, cards)}, names lowered."""
    found, inside = {}, None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower()
            found[inside] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            inside = None
        elif inside is not None and not keyword.startswith("."):
            found[inside][1].append(words)
    return found


def read(paths):
    """Subcircuits of several files, following each file's .include of project files."""
    found, seen, todo = {}, set(), [Path(path) for path in paths]
    while todo:
        path = todo.pop(0).resolve()
        if path in seen:
            continue
        seen.add(path)
        if not path.exists():
            raise NetlistError(f"{path} is missing")
        text = path.read_text()
        for card in cards(text):
            match = INCLUDE.match(card)
            if match and "/libs.tech/" not in match.group(1) and "$PDK_ROOT" not in match.group(1):
                todo.append(path.parent / match.group(1))
        for name, body in subcircuits(text).items():
            found.setdefault(name, body)
    return found


def kind(model):
    for key in GATED:
        if re.search(rf"__{key}", model):
            return key
    return None


def gated_devices(library, top, prefix, ports):
    """MOS devices and varactors under an instance prefix of subcircuit top, whose ports connect to ports.

    Nodes are named as ngspice names them, such as xvco.xtank.wellp.
    """
    if top not in library:
        raise NetlistError(f"no .subckt {top}")
    devices = []

    def walk(name, path, ports):
        formal, body = library[name]
        if len(formal) != len(ports):
            raise NetlistError(f"{path or top}: {name} has {len(formal)} ports, the instance gives {len(ports)}")
        mapping = dict(zip(formal, ports))

        def node(net):
            net = net.lower()
            return mapping.get(net, f"{prefix}.{path}{net}" if path else f"{prefix}.{net}")

        for words in body:
            instance = words[0]
            nodes = [word for word in words[1:] if "=" not in word]
            if instance[0] not in "xXmM" or not nodes:
                continue
            model = nodes[-1].lower()
            found = kind(model)
            if found:
                devices.append(Device(f"{path}{instance}", model, dict(zip(GATED[found], map(node, nodes[:-1])))))
            elif model in library:
                walk(model, f"{path}{instance.lower()}.", [node(net) for net in nodes[:-1]])

    walk(top, "", [port.lower() for port in ports])
    return devices
