# Datasheet curves

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from colpitts import measure, spice

WIDTH = 6.0
HEIGHT = 3.6
DOTS = 110


def save(figure, output, source):
    """Write a small PNG whose footer names the run it was drawn from."""
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DOTS)
    plt.close(figure)
    print(f"curves: wrote {output}")


def tuning(folder, output, source):
    """Frequency against vtune for every bank code, from the sweep's tables."""
    tables = sorted(Path(folder).rglob("sweep.csv"))
    if not tables:
        raise SystemExit(f"curves: no sweep.csv under {folder}, run make sweep")
    rows = [row for table in tables for row in csv.DictReader(table.open())]
    codes = sorted({int(row["code"]) for row in rows})
    print(f"curves: {len(rows)} sweep points over {len(codes)} codes from {len(tables)} tables")
    if len(codes) != 16:
        raise SystemExit(f"curves: the sweep holds codes {codes}, all sixteen are needed")
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    colours = plt.cm.viridis(np.linspace(0, 0.9, 16))
    for code in codes:
        points = sorted((float(row["vtune_v"]), float(row["f_ghz"])) for row in rows if int(row["code"]) == code)
        volts, ghz = zip(*points)
        axes.plot(volts, ghz, marker=".", color=colours[code], label=str(code))
    axes.axhspan(1.73, 1.79, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(title="code", fontsize=6, title_fontsize=7, ncol=2, loc="center left", bbox_to_anchor=(1, 0.5))
    axes.grid(alpha=0.3)
    save(figure, output, source)


def wake(raw, output, source):
    """en, ready, carrier frequency and tank amplitude against time, from a long wake run's raw file."""
    names = ["v(en)", "v(ready)", "carrier", "tank"]
    print(f"curves: reading {raw}")
    time, columns = spice.read_raw(Path(raw), names)
    wave = {}
    for name, column in zip(("en", "ready", "carrier", "tank"), columns):
        time_checked, wave[name] = measure.check_record(time, column, name)
    time = time_checked
    supply = float(np.max(wave["en"]))
    running = np.nonzero(np.abs(wave["tank"]) > 0.1)[0]
    if running.size == 0:
        raise SystemExit("curves: the tank never swings 0.1 V in this run")

    # Track frequency and amplitude in 32 ns windows every 50 ns once the tank swings
    start = time[running[0]]
    centres, frequencies = measure.frequency_track(time, wave["carrier"], start, time[-1], 32e-9, 50e-9)
    amplitudes = [measure.amplitude(time, wave["tank"], centre - 16e-9, centre + 16e-9) for centre in centres]

    figure, (logic, carrier, swing) = plt.subplots(3, 1, figsize=(WIDTH, HEIGHT * 1.4), sharex=True)
    logic.plot(time * 1e6, wave["en"], label="en")
    logic.plot(time * 1e6, wave["ready"], label="ready")
    logic.set_ylabel("V")
    logic.set_ylim(-0.1, supply * 1.1)
    logic.legend(fontsize=7, loc="center right")
    carrier.plot(centres * 1e6, frequencies / 1e9, marker=".")
    carrier.set_ylabel("carrier (GHz)")
    swing.plot(centres * 1e6, amplitudes, marker=".")
    swing.set_ylabel("tank swing (V peak)")
    swing.set_xlabel("time (us)")
    for axes in (logic, carrier, swing):
        axes.grid(alpha=0.3)
    save(figure, output, source)


def noise(folder, output, source):
    """Free-running and locked phase noise against offset at each corner, from the model bench's curves."""
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner, colour in (("tt", "C0"), ("ss", "C1"), ("ff", "C2")):
        tables = sorted((Path(folder) / corner).rglob("phase_noise.csv"))
        if len(tables) != 1:
            raise SystemExit(f"curves: {len(tables)} phase_noise.csv under {Path(folder) / corner}, one is needed")
        print(f"curves: reading {tables[0]}")
        rows = list(csv.DictReader(tables[0].open()))
        if len(rows) < 2:
            raise SystemExit(f"curves: {tables[0]} holds {len(rows)} rows")
        columns = {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
        offsets = columns["offset_hz"]
        axes.semilogx(offsets, columns["free_dbc"], color=colour, label=f"{corner} free-running")
        axes.semilogx(offsets, columns["leeson_dbc"], color=colour, linestyle=":", linewidth=0.8, label=f"{corner} Leeson term")
        axes.semilogx(offsets, columns["fm_dbc"], color=colour, linestyle="-.", linewidth=0.8, label=f"{corner} FM term")
        axes.semilogx(offsets, columns["locked_dbc"], color=colour, linestyle="--", label=f"{corner} locked, N = 110")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.legend(fontsize=5, ncol=3)
    axes.grid(alpha=0.3, which="both")
    save(figure, output, source)


def ripple(folder, output, source):
    """Supply pushing through the control line against the ripple's frequency at each corner, from the push bench's tables."""
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner, colour in (("tt", "C0"), ("ss", "C1"), ("ff", "C2")):
        tables = sorted((Path(folder) / corner).rglob("ripple.csv"))
        if len(tables) != 1:
            raise SystemExit(f"curves: {len(tables)} ripple.csv under {Path(folder) / corner}, one is needed")
        print(f"curves: reading {tables[0]}")
        rows = list(csv.DictReader(tables[0].open()))
        if len(rows) < 2:
            raise SystemExit(f"curves: {tables[0]} holds {len(rows)} rows")
        frequency = np.array([float(row["frequency_hz"]) for row in rows])
        pushing = np.array([float(row["pushing_mhz_per_v"]) for row in rows])
        axes.semilogx(frequency, pushing, color=colour, label=corner)
    axes.axhline(5, color="0.5", linestyle="--", linewidth=0.8, label="limit of the own row")
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("pushing (MHz/V)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    save(figure, output, source)


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet's curves from recorded runs")
    parser.add_argument("curve", choices=("tuning", "wake", "noise", "ripple"))
    parser.add_argument("record", help="the sweep's output folder, a long wake run's raw file, or the model or push bench's folder of corners")
    parser.add_argument("output", type=Path)
    parser.add_argument("--source", required=True, help="the run that made the record, printed under the curve")
    arguments = parser.parse_args()
    {"tuning": tuning, "wake": wake, "noise": noise, "ripple": ripple}[arguments.curve](arguments.record, arguments.output, arguments.source)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError, OSError, KeyError, ValueError) as error:
        print(f"curves: failed: {error}", file=sys.stderr)
        sys.exit(1)
