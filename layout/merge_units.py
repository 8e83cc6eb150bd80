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


def merge(text):
    """Return the netlist with identical parallel units as one instance each, and the unit counts."""
    lines = join_continuations(text.splitlines())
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
