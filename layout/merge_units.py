# Merge parallel device units

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

VARACTOR = re.compile(r"sky130_fd_pr__cap_var_(lvt|hvt)$")
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
KINDS = {"varactor": VARACTOR, "transistor": TRANSISTOR}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)

RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")
LENGTH = re.compile(r"\bl=(\S+)", re.IGNORECASE)

# Junction geometry of one finger, averaged over a merged group
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def number(text):
    """Read a SPICE number with or without its scale letter."""
    found = NUMBER.match(text)
    if found is None:
        raise ValueError(f"unreadable number {text!r}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def join_continuations(lines):
    """Fold SPICE continuation lines into the line above."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def split_instance(line):
    """Split a varactor or transistor instance into its name, nodes, model, parameters and count, or return None."""
    words = line.split()
    if not words or words[0][0].upper() != "X":
        return None
    positional = [w for w in words[1:] if "=" not in w]
    if not positional or not (VARACTOR.match(positional[-1]) or TRANSISTOR.match(positional[-1])):
        return None
    count = 1
    parameters = {}
    for word in words[1:]:
        if "=" not in word:
            continue
        key, value = word.split("=", 1)
        if key.lower() == "m":
            count = int(round(number(value)))
        else:
            parameters[key.lower()] = value
    return words[0], tuple(positional[:-1]), positional[-1], parameters, count


def orient(nodes, parameters):
    """Write a transistor with drain and source in name order, so that mirrored fingers group together."""
    drain, gate, source, body = nodes
    if drain <= source:
        return nodes, parameters
    flipped = {SWAPPED.get(key, key): value for key, value in parameters.items()}
    return (source, gate, drain, body), flipped


def resistor(words):
    """The two ends, model and length of a kit poly resistor instance, or None."""
    positional = [word for word in words[1:] if "=" not in word]
    if words[0][0].upper() != "X" or len(positional) != 4 or not RESISTOR.match(positional[-1]):
        return None
    lengths = [word for word in words[1:] if LENGTH.fullmatch(word)]
    if len(lengths) != 1 or any(word.lower().startswith(("m=", "w=")) for word in words[1:]):
        return None
    return positional[0], positional[1], positional[3], number(LENGTH.fullmatch(lengths[0]).group(1))


def fold_series(lines):
    """Fold chains of series strips of one kit resistor into one instance of their total length.

    A joint that only two strips of the same model reach, apart from plain
    capacitors, and that is no port, is removed, and its capacitors move to the
    chain's first end. LVS compares series strips as one resistor in the same way.
    """
    ports = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports.update(line.split()[2:])
    strips = {}
    users = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or line.startswith(("*", ".")):
            continue
        found = resistor(words)
        if found is not None:
            strips[index] = [words[0], found[0], found[1], words[3], found[2], found[3]]
            for node in found[:2]:
                users.setdefault(node, []).append(index)
        elif words[0][0].upper() != "C":
            for node in (word for word in words[1:] if "=" not in word):
                users.setdefault(node, []).append(None)

    # Remove one joint at a time until no joint is left
    moved = {}
    folding = True
    while folding:
        folding = False
        for node, using in users.items():
            if node in ports or len(using) != 2 or None in using or using[0] == using[1]:
                continue
            first, second = (strips[index] for index in using)
            if first[4] != second[4]:
                continue
            near = first[1] if first[2] == node else first[2]
            far = second[1] if second[2] == node else second[2]
            strips[using[0]] = [first[0], near, far, first[3], first[4], first[5] + second[5]]
            del strips[using[1]]
            users[far] = [using[0] if index == using[1] else index for index in users[far]]
            del users[node]
            moved[node] = near
            folding = True
            break

    def end(node):
        while node in moved:
            node = moved[node]
        return node

    out = []
    for index, line in enumerate(lines):
        words = line.split()
        if index in strips:
            name, near, far, body, model, length = strips[index]
            out.append(f"{name} {near} {far} {body} {model} l={length:.6g}")
        elif words and not line.startswith(("*", ".")) and resistor(words) is not None:
            continue
        elif words and words[0][0].upper() == "C" and len(words) >= 4:
            first, second = end(words[1]), end(words[2])
            if first != second:
                out.append(" ".join([words[0], first, second] + words[3:]))
        else:
            out.append(line)
    return out, len(moved)


def merge(text):
    """Return the netlist with series strips folded and identical parallel units as one instance each, and the unit counts."""
    lines, _ = fold_series(join_continuations(text.splitlines()))
    groups = Counter()
    first = {}
    junctions = {}
    kept = []
    for index, line in enumerate(lines):
        parsed = split_instance(line)
        if parsed is None:
            kept.append((index, line))
            continue
        name, nodes, model, parameters, count = parsed
        if TRANSISTOR.match(model):
            missing = [junction for junction in JUNCTIONS if junction not in parameters]
            if missing:
                raise ValueError(f"{name} has no {', '.join(missing)}, so its group's junctions cannot be averaged")
            nodes, parameters = orient(nodes, parameters)
        fixed = tuple((key, value) for key, value in parameters.items() if not (TRANSISTOR.match(model) and key in JUNCTIONS))
        key = (nodes, model, fixed)
        if key not in first:
            first[key] = (index, name)
            junctions[key] = Counter()
        groups[key] += count
        if TRANSISTOR.match(model):
            for junction in JUNCTIONS:
                junctions[key][junction] += number(parameters[junction]) * count

    # Write each group where its first unit stood
    merged = {}
    for key, (index, name) in first.items():
        nodes, model, fixed = key
        count = groups[key]
        words = [name, *nodes, model] + [f"{k}={v}" for k, v in fixed]
        words += [f"{junction}={junctions[key][junction] / count:.6g}" for junction in JUNCTIONS if junction in junctions[key]]
        words.append(f"m={count}")

        # Scale the kit's mismatch as for separate fingers, since m alone shares one draw
        if TRANSISTOR.match(model):
            words.append(f"mult={count}")
        merged[index] = " ".join(words)
    out = [line for _, line in sorted(kept + list(merged.items()))]
    return "\n".join(out) + "\n", {key: groups[key] for key in first}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge identical parallel varactor and transistor units of an extracted netlist.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--require", choices=sorted(KINDS), default="varactor", help="device kind that the extraction must hold")
    arguments = parser.parse_args(argv)

    try:
        text, groups = merge(arguments.extracted.read_text())
    except ValueError as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1

    # Refuse a netlist that folds nothing, since its simulation would run every finger
    units = sum(count for (_, model, _), count in groups.items() if KINDS[arguments.require].match(model))
    if not units:
        print(f"merge_units: no {arguments.require} in {arguments.extracted}", file=sys.stderr)
        return 1
    if all(count == 1 for count in groups.values()):
        print(f"merge_units: no parallel units to merge in {arguments.extracted}", file=sys.stderr)
        return 1
    for (nodes, model, _), count in groups.items():
        print(f"merge_units: {count} units of {model} on {' '.join(nodes)}")
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text(text)
    print(f"merge_units: {sum(groups.values())} units in {len(groups)} instances, wrote {arguments.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
