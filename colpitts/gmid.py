"""gm/ID tables"""

import argparse
import csv
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from colpitts.spice import CORNERS, SimulationError, header, read_wrdata, run

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

# PMOS rows hold magnitudes, so both polarities read the same way.
DEVICES = {
    "sky130_fd_pr__nfet_01v8": {"polarity": 1, "lengths": (0.15, 0.18, 0.25, 0.5, 1, 2, 4)},
    "sky130_fd_pr__pfet_01v8": {"polarity": -1, "lengths": (0.15, 0.18, 0.25, 0.5, 1, 2)},
    "sky130_fd_pr__nfet_01v8_lvt": {"polarity": 1, "lengths": (0.18, 0.25, 0.35, 0.5, 1, 2)},
    "sky130_fd_pr__pfet_01v8_lvt": {"polarity": -1, "lengths": (0.35, 0.5, 1, 2)},
}

WIDTH = 10.0
DIFFUSION = 0.29
DRAIN_VOLTAGES = (0.2, 0.5, 0.9)
GATE_POINTS = 181
GATE_STOP = 1.8
PARAMETERS = ("id", "gm", "gds", "cgg", "vth", "vdsat")
COLUMNS = ("l", "vds", "vgs", "id", "gm_id", "gm", "gds", "cgg", "vth", "vdsat")
RUN_TIMEOUT = 60

Sizing = namedtuple("Sizing", "w vgs vdsat")


class TableError(ValueError):
    pass


def table_path(corner, device):
    return TABLES / corner / f"{device}.csv"


def probe(device, index, parameter):
    return f"@m.x{index}.m{device}[{parameter}]"


def deck(corner, device):
    """One deck sweeps every length at every drain voltage."""
    sign = DEVICES[device]["polarity"]
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    lines = [header(corner), f"* gm/ID {device}", "vd d 0 0", "vg g 0 0"]
    for index, length in enumerate(DEVICES[device]["lengths"]):
        lines.append(
            f"x{index} d g 0 0 {device} w={WIDTH} l={length} "
            f"ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}"
        )
    vectors = [
        probe(device, index, parameter)
        for index in range(len(DEVICES[device]["lengths"]))
        for parameter in PARAMETERS
    ]
    lines += [".control", "save " + " ".join(vectors)]
    for vds in DRAIN_VOLTAGES:
        lines += [
            f"alter vd dc = {sign * vds}",
            f"dc vg 0 {sign * GATE_STOP} {sign * GATE_STOP / (GATE_POINTS - 1)}",
            f"wrdata vds_{vds} " + " ".join(vectors),
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), len(vectors)


def build(corner, device):
    """Simulate one table and write its CSV."""
    folder = TABLES / "runs" / corner / device
    text, count = deck(corner, device)
    print(f"gmid: {corner} {device}", flush=True)
    run(text, folder, timeout=RUN_TIMEOUT)
    lengths = DEVICES[device]["lengths"]
    rows = []
    for vds in DRAIN_VOLTAGES:
        sweep, data = read_wrdata(folder / f"vds_{vds}", count)
        if len(sweep) != GATE_POINTS:
            raise SimulationError(f"{corner} {device} vds {vds}: {len(sweep)} points, expected {GATE_POINTS}")
        data = np.abs(data).reshape(len(lengths), len(PARAMETERS), -1)
        for index, length in enumerate(lengths):
            current, gm, gds, cgg, vth, vdsat = data[index]
            for point in range(len(sweep)):
                rows.append((
                    length, vds, abs(sweep[point]),
                    current[point] / WIDTH,
                    gm[point] / current[point] if current[point] > 0 else 0.0,
                    gm[point] / WIDTH, gds[point] / WIDTH, cgg[point] / WIDTH,
                    vth[point], vdsat[point],
                ))
    path = table_path(corner, device)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.8g}" for value in row])
    print(f"gmid: wrote {path.relative_to(ROOT)} ({len(rows)} rows)", flush=True)
    return path


def load(corner, device):
    """Read a table as a dict of column arrays."""
    if device not in DEVICES:
        raise TableError(f"no gm/ID table for device {device}")
    path = table_path(corner, device)
    if not path.exists():
        raise TableError(f"{path} is missing, run `make gmid`")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0 or set(data.dtype.names) != set(COLUMNS):
        raise TableError(f"{path}: unreadable table")
    return {name: np.asarray(data[name]) for name in COLUMNS}


def _curve(table, length, vds, gm_id):
    """Interpolate VGS, id and vdsat along one simulated curve at a gm/ID."""
    chosen = np.isclose(table["l"], length) & np.isclose(table["vds"], vds)
    if not chosen.any():
        raise TableError(f"no curve at l {length}, vds {vds}")
    order = np.argsort(table["vgs"][chosen])
    vgs = table["vgs"][chosen][order]
    ratio = table["gm_id"][chosen][order]

    # Keep the falling branch above the subthreshold peak, where gm/ID is single-valued.
    # Skip the ties of the flat plateau and the model's small bump near threshold (pfet_01v8).
    start = int(np.argmax(ratio))
    kept = [start]
    for index in range(start + 1, len(ratio)):
        if ratio[index] < ratio[kept[-1]]:
            kept.append(index)
    vgs, ratio = vgs[kept], ratio[kept]
    if not ratio[-1] <= gm_id <= ratio[0]:
        raise TableError(
            f"gm/ID {gm_id} outside the table ({ratio[-1]:.2f} to {ratio[0]:.2f}) at l {length}, vds {vds}"
        )
    gate = float(np.interp(gm_id, ratio[::-1], vgs[::-1]))
    values = {}
    for name in ("id", "vdsat"):
        column = table[name][chosen][order]
        values[name] = float(np.interp(gate, table["vgs"][chosen][order], column))
    return gate, values["id"], values["vdsat"]


def _bracket(points, value, name):
    """Neighbouring table points and the weight of the upper one."""
    points = sorted(points)
    if not points[0] - 1e-9 <= value <= points[-1] + 1e-9:
        raise TableError(f"{name} {value} outside the table ({points[0]} to {points[-1]})")
    for lower, upper in zip(points, points[1:]):
        if lower - 1e-9 <= value <= upper + 1e-9:
            weight = (value - lower) / (upper - lower)
            return lower, upper, min(max(weight, 0.0), 1.0)
    return points[0], points[0], 0.0


def size(corner, device, l, gm_id, current, vds=0.9):
    """Width, VGS and vdsat for a current at a gm/ID, interpolated in length and VDS."""
    if current <= 0:
        raise TableError(f"current {current} must be positive")
    table = load(corner, device)
    short, long, along = _bracket(DEVICES[device]["lengths"], l, "length")
    low, high, up = _bracket(DRAIN_VOLTAGES, vds, "vds")
    total = np.zeros(3)
    for length, length_weight in ((short, 1 - along), (long, along)):
        for drain, drain_weight in ((low, 1 - up), (high, up)):
            weight = length_weight * drain_weight
            if weight > 0:
                total += weight * np.array(_curve(table, length, drain, gm_id))
    gate, density, saturation = total
    return Sizing(w=float(current / density), vgs=float(gate), vdsat=float(saturation))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the gm/ID tables")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    arguments = parser.parse_args(argv)
    for corner in arguments.corner or ("tt", "ss", "ff"):
        for device in arguments.device or DEVICES:
            build(corner, device)
    return 0


if __name__ == "__main__":
    sys.exit(main())
