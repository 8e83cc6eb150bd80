# Crossing figures

import argparse
import csv
import re
import sys
from pathlib import Path

# signoff sim prints each run's figures as "BENCH CORNER: name=value, name=value"
RUN_LINE = re.compile(r"^(\w+) (\w+): (\w+=.*)$")
PAIR = re.compile(r"^(\w+)=([-+0-9.eE]+|nan|inf)$")


def read_runs(log):
    """Figures of each bench and corner, in the order that the log prints them."""
    runs = {}
    for line in log.splitlines():
        match = RUN_LINE.match(line.strip())
        if not match:
            continue
        bench, corner, rest = match.groups()
        figures = {}
        for item in rest.split(", "):
            pair = PAIR.match(item.strip())
            if pair is None:
                raise ValueError(f"unreadable figure '{item}' in: {line.strip()}")
            figures[pair.group(1)] = float(pair.group(2))
        runs[(bench, corner)] = figures
    return runs


def table(bench, corners, runs):
    """One markdown table a bench, a row a figure and a column a corner."""
    names = []
    for corner in corners:
        for name in runs.get((bench, corner), {}):
            if name not in names:
                names.append(name)
    lines = [f"### {bench}", "", "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    if not names:
        lines.append("| (no figures) | " + " | ".join("no run" for _ in corners) + " |")
    for name in names:
        cells = []
        for corner in corners:
            figures = runs.get((bench, corner))
            if figures is None:
                cells.append("no run")
            else:
                value = figures.get(name)
                cells.append("" if value is None else f"{value:g}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Tabulate the figures of a signoff sim run over the crossing corners")
    parser.add_argument("log", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    arguments = parser.parse_args()
    benches = arguments.benches.split()
    corners = arguments.corners.split(",")

    # Read the runs
    if not arguments.log.exists():
        print(f"crossings: {arguments.log} is missing", file=sys.stderr)
        return 1
    runs = read_runs(arguments.log.read_text())
    print(f"crossings: {len(runs)} runs read from {arguments.log}", flush=True)

    # List every bench and corner that printed nothing
    missing = [(bench, corner) for bench in benches for corner in corners if (bench, corner) not in runs]
    for bench, corner in missing:
        print(f"crossings: {bench} printed no figures at {corner}", flush=True)

    # Write the tables and the values
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    text = "# Crossing figures\n\n" + "\n".join(table(bench, corners, runs) for bench in benches)
    arguments.output.write_text(text)
    with open(arguments.output.with_suffix(".csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "value"])
        for bench in benches:
            for corner in corners:
                for name, value in runs.get((bench, corner), {}).items():
                    writer.writerow([bench, corner, name, value])
    print(f"crossings: wrote {arguments.output} and {arguments.output.with_suffix('.csv')}", flush=True)
    return 1 if missing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"crossings: failed: {error}", file=sys.stderr)
        sys.exit(1)
