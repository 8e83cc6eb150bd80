# Wiring capacitance by node pair

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from layout.merge_units import join_continuations

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fapnum]?)[a-z]*$", re.IGNORECASE)


def farads(text):
    """Read a SPICE capacitance value, with or without a scale letter."""
    found = VALUE.match(text)
    if found is None:
        raise ValueError(f"unreadable capacitance {text!r}")
    letter = found.group(2).lower()
    return float(found.group(1)) * (1e6 if letter == "meg" else SCALE[letter])


def pairs(text):
    """Sum every plain capacitor of a netlist by its unordered pair of nodes."""
    total = Counter()
    for line in join_continuations(text.splitlines()):
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise ValueError(f"unreadable capacitor line {line!r}")
        first, second = sorted(words[1:3])
        total[(first, second)] += farads(words[3])
    return total


def main():
    parser = argparse.ArgumentParser(description="Print the largest node pairs of wiring capacitance, one column a netlist.")
    parser.add_argument("netlists", type=Path, nargs="+")
    parser.add_argument("--top", type=int, default=20, help="pairs to print from each netlist")
    arguments = parser.parse_args()

    columns = []
    for path in arguments.netlists:
        found = pairs(path.read_text())
        if not found:
            print(f"wiring: no capacitor in {path}", file=sys.stderr)
            return 1
        print(f"wiring: {len(found)} node pairs and {sum(found.values()) * 1e15:.1f} fF in {path}")
        columns.append(found)

    # Print the union of each netlist's largest pairs, largest first
    chosen = set()
    for found in columns:
        chosen.update(pair for pair, _ in found.most_common(arguments.top))
    order = sorted(chosen, key=lambda pair: -max(found.get(pair, 0.0) for found in columns))
    width = max(len(f"{a} {b}") for a, b in order)
    for a, b in order:
        print(f"{a + ' ' + b:<{width}}" + "".join(f" {found.get((a, b), 0.0) * 1e15:8.1f}" for found in columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
