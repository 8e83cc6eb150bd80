# Merge parallel varactor units

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

VARACTOR = re.compile(r"sky130_fd_pr__cap_var_(lvt|hvt)$")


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
    """Split a subcircuit instance into its name, nodes, model and parameters, or return None."""
    words = line.split()
    if not words or words[0][0].upper() != "X":
        return None
    positional = [w for w in words[1:] if "=" not in w]
    parameters = [w for w in words[1:] if "=" in w]
    if not positional or not VARACTOR.match(positional[-1]):
        return None
    count = 1
    rest = []
    for parameter in parameters:
        key, value = parameter.split("=", 1)
        if key.lower() == "m":
            count = int(round(float(value)))
        else:
            rest.append(parameter)
    return words[0], tuple(positional[:-1]), positional[-1], tuple(rest), count


def merge(text):
    """Return the netlist with identical parallel varactors as one instance each, and the counts."""
    lines = join_continuations(text.splitlines())
    groups = Counter()
    first = {}
    kept = []
    for index, line in enumerate(lines):
        parsed = split_instance(line)
        if parsed is None:
            kept.append((index, line))
            continue
        name, nodes, model, parameters, count = parsed
        key = (nodes, model, parameters)
        if key not in first:
            first[key] = (index, name)
        groups[key] += count

    # Write each group where its first unit stood
    merged = {index: f"{name} {' '.join(key[0])} {key[1]} {' '.join(key[2])} m={groups[key]}"
              for key, (index, name) in first.items()}
    out = [line for _, line in sorted(kept + list(merged.items()))]
    return "\n".join(out) + "\n", {key: groups[key] for key in first}


def main():
    parser = argparse.ArgumentParser(description="Merge identical parallel varactor units of an extracted netlist.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args()

    text, groups = merge(arguments.extracted.read_text())
    units = sum(groups.values())
    if not units:
        print(f"merge_units: no varactor in {arguments.extracted}", file=sys.stderr)
        return 1
    for (nodes, model, _), count in groups.items():
        print(f"merge_units: {count} units of {model} on {' '.join(nodes)}")
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text(text)
    print(f"merge_units: {units} units in {len(groups)} instances, wrote {arguments.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
