"""Sign-off figures of the routed wake-up sequencer"""

import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ["slow", "fast"]
CORNER_KEYS = [
    "setup_check_warnings",
    "setup_slack_ns",
    "hold_slack_ns",
    "max_slew_violations",
    "max_capacitance_violations",
    "max_fanout_violations",
    "antenna_violating_nets",
]
COUNTS = {key for key in CORNER_KEYS if key.endswith(("_warnings", "_violations", "_nets"))}


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def router_drc(report, metrics):
    """Violations that the detailed router left, counted in its report and checked against its metrics."""
    listed = sum(1 for line in read(report).splitlines() if line.startswith("violation type:"))
    try:
        data = json.loads(read(metrics))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics} is not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(data.get(key), int):
        raise ReportError(f"{metrics} has no whole number {key}")
    if data[key] != listed:
        raise ReportError(f"{report} lists {listed} violations where {metrics} counts {data[key]}")
    return listed


def klayout_drc(path):
    """Items in the KLayout DRC report database."""
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise ReportError(f"{path} has no categories or items section")
    return len(items.findall("item"))


def corner_figures(path, corner):
    """The key and value lines of one corner's report, each read once and in full."""
    lines = [line.split() for line in read(path).splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", corner]:
        raise ReportError(f"{path} does not start with corner {corner}")
    if lines[-1] != ["end"]:
        raise ReportError(f"{path} stops before its end line")
    figures = {}
    for words in lines[1:-1]:
        if len(words) != 2 or words[0] not in CORNER_KEYS or words[0] in figures:
            raise ReportError(f"{path}: line not understood: {' '.join(words)}")
        key, text = words
        try:
            value = int(text) if key in COUNTS else float(text)
        except ValueError:
            raise ReportError(f"{path}: {key} is not a number: {text}") from None
        if not math.isfinite(value) or abs(value) > 1e6 or (key in COUNTS and value < 0):
            raise ReportError(f"{path}: {key} reads {text}, so no path or check was found")
        figures[key] = value
    missing = [key for key in CORNER_KEYS if key not in figures]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    if figures["setup_check_warnings"]:
        raise ReportError(f"{path}: check_setup warned {figures['setup_check_warnings']} times, see its .check_setup file")
    return figures


def figures(work, reports):
    """Violations and the worst slacks over both corners."""
    stage = Path("sky130hd") / "wake_sequencer" / "base"
    report_dir = work / "reports" / stage
    corners = {corner: corner_figures(reports / f"{corner}.rpt", corner) for corner in CORNERS}

    # Count the detailed router's DRC (5_route_drc.rpt), KLayout's DRC of the final GDS (6_drc.lyrdb),
    # the antenna nets of the final routing, and each corner's max slew, capacitance and fanout violations
    parts = {
        "router_drc": router_drc(report_dir / "5_route_drc.rpt", work / "logs" / stage / "5_2_route.json"),
        "klayout_drc": klayout_drc(report_dir / "6_drc.lyrdb"),
        "antenna_nets": max(corners[corner]["antenna_violating_nets"] for corner in CORNERS),
    }
    for corner in CORNERS:
        parts[f"electrical_{corner}"] = sum(
            corners[corner][key] for key in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
        )
    return parts, corners


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's output folder")
    parser.add_argument("reports", type=Path, help="folder of the per-corner reports")
    args = parser.parse_args()

    try:
        parts, corners = figures(args.work, args.reports)
    except ReportError as error:
        sys.exit(f"wake_sequencer_figures.py: {error}")
    for name, count in parts.items():
        print(f"flow: {name} {count}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold_slack_ns']:.4f}")
    print(f"violations = {sum(parts.values())}")
    print(f"setup_slack_ns = {min(corners[corner]['setup_slack_ns'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(corners[corner]['hold_slack_ns'] for corner in CORNERS):.4f}")


if __name__ == "__main__":
    main()
