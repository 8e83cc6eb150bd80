# Varactor mismatch scale

import argparse
import re
import sys
from pathlib import Path

from layout.merge_units import VARACTOR, join_continuations, split_instance

# The kit varactor's fixed capacitor from each of its two terminals to the third,
# which its vm does not multiply
FIXED_FARADS = 0.15e-15
MULTIPLIER = re.compile(r"\bm=\d+(\.\d*)?\b", re.IGNORECASE)


def scale(text):
    """Rewrite each multiplied varactor with the kit's own multiplier vm, and return the netlist and the count.

    ngspice's m makes every unit of a merged varactor share one mismatch draw,
    while the kit divides the varactor's mismatch by sqrt(vm). vm leaves the two
    fixed capacitors of the model unmultiplied, so the units beyond the first get
    theirs as plain capacitors beside the instance.
    """
    out = []
    scaled = 0
    for line in join_continuations(text.splitlines()):
        parsed = split_instance(line)
        if parsed is None or not VARACTOR.match(parsed[2]) or parsed[4] == 1:
            out.append(line)
            continue
        name, (gate, well, body), _, _, count = parsed
        if len(MULTIPLIER.findall(line)) != 1:
            raise ValueError(f"{name} has no single m= to turn into vm=")
        out.append(MULTIPLIER.sub(f"vm={count}", line))
        extra = (count - 1) * FIXED_FARADS
        out.append(f"C{name}_gate {gate} {body} {extra:.6g}")
        out.append(f"C{name}_well {well} {body} {extra:.6g}")
        scaled += 1
    return "\n".join(out) + "\n", scaled


def main():
    parser = argparse.ArgumentParser(description="Write a simulation copy of a merged netlist with each varactor's mismatch scaled by vm.")
    parser.add_argument("merged", type=Path)
    parser.add_argument("scaled", type=Path)
    arguments = parser.parse_args()

    try:
        text, count = scale(arguments.merged.read_text())
    except ValueError as error:
        print(f"varactor_scale: {error}", file=sys.stderr)
        return 1
    if not count:
        print(f"varactor_scale: no multiplied varactor in {arguments.merged}", file=sys.stderr)
        return 1
    arguments.scaled.write_text(text)
    print(f"varactor_scale: {count} varactors written with vm, wrote {arguments.scaled}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
