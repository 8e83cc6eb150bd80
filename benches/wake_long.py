# Long wake run

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from colpitts import measure, spice
from colpitts.testbench import SEQUENCER_CELLS

ROOT = Path(__file__).resolve().parent.parent
RAW = "wake_long.raw"
WINDOW = 32e-9
LATER = 1e-6
STEP = 100e-9
SEGMENT = 2e-6
PROBE_WINDOW = 100e-9

# Fast-charge phase, an inner net of the macro
FAST = "v(xmacro.fast)"

# Slow nodes of the bias block and the varactors, as the extracted core names them
PROBES = {
    "vvar": "v(xmacro.xvco.vvar)",
    "vraw": "v(xmacro.xvco.vraw)",
    "vfilt": "v(xmacro.xvco.xbias.vfilt)",
    "vtail_gate": "v(xmacro.xvco.vtail_gate)",
    "gatep": "v(xmacro.xvco.xtank.xcore.xbank_gatep)",
    "gaten": "v(xmacro.xvco.xtank.xcore.xbank_gaten)",
    "wellp": "v(xmacro.xvco.xtank.wellp)",
    "welln": "v(xmacro.xvco.xtank.welln)",
    "vtune": "v(vtune)",
}


def edit(text, pattern, replacement):
    """Replace the one match of pattern, and fail unless there is exactly one."""
    result, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise SystemExit(f"wake_long: {count} matches of {pattern!r} in the wake bench, one expected")
    return result


def deck(stop, sequencer):
    """The wake bench with a later stop, the slow nodes saved, and a binary raw file."""
    text = (ROOT / "benches" / "wake.sp").read_text()

    # Swap the d_cosim sequencer for the kit cells that the flow routed
    if sequencer == "cells":
        if not SEQUENCER_CELLS.exists():
            raise SystemExit(f"wake_long: {SEQUENCER_CELLS} is missing, run make flow")
        text = edit(text, r"^\.include parts/wake_sequencer_cosim\.sp$", f".include {SEQUENCER_CELLS}")
    text = re.sub(r"^\.include parts/", f".include {ROOT / 'benches' / 'parts'}/", text, flags=re.M)
    text = edit(text, r"^(tran 1p )\S+( 0 5\.7p uic)$", rf"\g<1>{stop}\g<2>")
    text = edit(text, r"^(save .*)$", rf"\g<1> {FAST} {' '.join(PROBES.values())}")
    vectors = ["v(en)", "v(ready)", FAST, "carrier", "tank", *PROBES.values()]
    writes = f"let tank = v(xmacro.xvco.tankp) - v(xmacro.xvco.tankn)\nset filetype=binary\nwrite {RAW} {' '.join(vectors)}"
    text = edit(text, r"^let divider = .*\n", "")
    return edit(text, r"^wrdata .*$", writes)


def limits(corner):
    """signoff/vco.limits.toml without the rows that are set at other corners only."""
    text = (ROOT / "signoff" / "vco.limits.toml").read_text()
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    kept = []
    for block in blocks:
        corners = re.search(r"(?m)^corners = \[(.*)\]$", block)
        if block.startswith("[[spec]]") and corners and f'"{corner}"' not in corners.group(1):
            continue
        kept.append(block)
    return "".join(kept)


def configuration(deck_path, limits_path):
    """signoff/vco.toml with its wake bench pointed at the long deck and this script's figures."""
    text = (ROOT / "signoff" / "vco.toml").read_text()
    text = edit(text, r'^include = "signoff/vco\.limits\.toml"$', f'include = "{limits_path}"')
    bench = (
        f'[[bench]]\nname = "wake"\ndeck = "{deck_path}"\n'
        'post = "PYTHONPATH=. python3 benches/wake_long.py post"\nminutes = 300\n'
    )
    return edit(text, r'^\[\[bench\]\]\nname = "wake"\n(?:(?!\[\[).*\n)*', bench + "\n")


def start(arguments):
    stamp = arguments.corner + ("_cells" if arguments.sequencer == "cells" else "") + "".join(f"_{item.replace('=', '')}" for item in arguments.at)
    if arguments.label:
        stamp += f"_{arguments.label}"
    folder = ROOT / "build" / "wake_long" / stamp
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "wake.sp"
    deck_path.write_text(deck(arguments.stop, arguments.sequencer))

    # Keep only the rows of this corner, since signoff sim --corner judges every row there
    limits_path = folder / "limits.toml"
    limits_path.write_text(limits(arguments.corner))

    # Name the configuration by its corner, so that runs at two corners keep apart folders
    config = folder / f"wake_long_{stamp}.toml"
    config.write_text(configuration(deck_path.relative_to(ROOT), limits_path.relative_to(ROOT)))
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "wake", "--corner", arguments.corner]
    for item in arguments.at:
        command += ["--at", item]
    print(f"wake_long: {' '.join(command)}", flush=True)
    return subprocess.run(command, cwd=ROOT).returncode


def edge(time, signal, level, rising=True):
    """Time of the first crossing of level in the given direction."""
    side = signal > level if rising else signal < level
    index = np.nonzero(side[1:] & ~side[:-1])[0]
    if index.size == 0:
        raise measure.MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:.2f} V")
    i = index[0]
    return float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def post(folder):
    names = ["v(en)", "v(ready)", FAST, "carrier", "tank", *PROBES.values()]
    print(f"wake_long: reading {folder / RAW}", flush=True)
    time, columns = spice.read_raw(folder / RAW, names)
    wave = dict(zip(["en", "ready", "fast", "carrier", "tank", *PROBES], columns))
    for name, vector in wave.items():
        time, wave[name] = measure.check_record(time, vector, name)
    supply = float(np.max(wave["en"]))
    enabled = edge(time, wave["en"], supply / 2)
    ready = edge(time, wave["ready"], supply / 2)
    fast_on = edge(time, wave["fast"], supply / 2)
    after = time > fast_on
    fast_off = edge(time[after], wave["fast"][after], supply / 2, rising=False)
    end = time[-1] - WINDOW
    if end < ready + LATER:
        raise measure.MeasurementError(f"the run ends {(time[-1] - ready) * 1e9:.0f} ns after ready, short of 1 us and a window")
    print(f"wake_long: en at {enabled * 1e9:.1f} ns, fast from {fast_on * 1e9:.1f} to {fast_off * 1e9:.1f} ns, "
          f"ready at {ready * 1e9:.1f} ns, run to {time[-1] * 1e6:.2f} us", flush=True)

    # Frequency and amplitude at ready against 1 us later
    carrier = wave["carrier"]
    at_ready = measure.frequency(time, carrier, start=ready, stop=ready + WINDOW)
    later = measure.frequency(time, carrier, start=ready + LATER, stop=ready + LATER + WINDOW)
    swing_ready = measure.amplitude(time, wave["tank"], ready, ready + WINDOW)
    swing_later = measure.amplitude(time, wave["tank"], ready + LATER, ready + LATER + WINDOW)
    print(f"t_ready_us = {(ready - enabled) * 1e6:.4f}")
    print(f"f_ready_ghz = {at_ready / 1e9:.6f}")
    print(f"f_later_ghz = {later / 1e9:.6f}")
    print(f"f_error_pct = {abs(at_ready - later) / later * 100:.4f}")
    print(f"fout_ghz = {later / 1e9:.6f}")
    print(f"vout_pk_v = {measure.amplitude(time, carrier, ready + LATER, ready + LATER + WINDOW):.4f}")
    print(f"vdiff_ready_v = {swing_ready:.4f}")
    print(f"amplitude_error_pct = {abs(swing_ready - swing_later) / swing_later * 100:.3f}")
    short = (measure.cycle_mean(time, wave["vraw"], wave["tank"], ready, ready + WINDOW)
             - measure.cycle_mean(time, wave["vvar"], wave["tank"], ready, ready + WINDOW))
    print(f"vvar_short_mv = {short * 1e3:.3f}")
    print(f"vvar_offset_mv = {abs(short) * 1e3:.3f}")

    # Drift in segments from ready to the end of the run
    print("wake_long: tracking the carrier in 32 ns windows every 100 ns", flush=True)
    centres, frequencies = measure.frequency_track(time, carrier, ready, time[-1], WINDOW, STEP)
    first = centres <= ready + LATER + WINDOW / 2
    print(f"drift_mhz_per_us = {measure.slope(centres[first], frequencies[first]) / 1e12:.4f}")
    segment = 0
    while ready + (segment + 1) * SEGMENT <= time[-1]:
        inside = (centres >= ready + segment * SEGMENT) & (centres < ready + (segment + 1) * SEGMENT)
        rate = measure.slope(centres[inside], frequencies[inside]) / 1e12
        print(f"wake_long: {segment * 2:2d} to {segment * 2 + 2:2d} us after ready, {rate:+.4f} MHz/us, "
              f"{frequencies[inside][0] / 1e9:.6f} GHz at its start")
        segment += 1
    print(f"f_end_ghz = {frequencies[-1] / 1e9:.6f}")

    # Slow nodes at fast off, ready, 1 us later and the end, and their slope after ready
    spans = np.arange(ready, ready + LATER + 1e-12, STEP)
    last = time[-1] - PROBE_WINDOW

    def level(signal, when):
        return measure.cycle_mean(time, signal, wave["tank"], when, when + PROBE_WINDOW)

    for name in PROBES:
        values = [level(wave[name], when) for when in (fast_off, ready, ready + LATER, last)]
        rate = measure.slope(spans, [level(wave[name], when) for when in spans]) * 1e-3
        print(f"wake_long: {name:10s} {values[0]:.5f} V at fast off, {values[1]:.5f} at ready, "
              f"{values[2]:.5f} 1 us later, {values[3]:.5f} at the end, {rate:+.3f} mV/us after ready")
        print(f"{name}_ready_v = {values[1]:.5f}")
        print(f"{name}_end_v = {values[3]:.5f}")
        print(f"{name}_mv_per_us = {rate:.4f}")


def main():
    parser = argparse.ArgumentParser(description="long wake run outside CI")
    parser.add_argument("action", choices=("run", "post"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop", default="20u")
    parser.add_argument("--at", action="append", default=[])
    parser.add_argument("--sequencer", choices=("cosim", "cells"), default="cosim",
                        help="the sequencer in d_cosim, or as the kit cells of its routed netlist")
    parser.add_argument("--label", default="", help="kept in the run's folder name, to keep two runs apart")
    arguments = parser.parse_args()
    if arguments.action == "post":
        post(Path(os.environ.get("SIGNOFF_DIR", ".")))
        return 0
    return start(arguments)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasurementError, spice.SimulationError, OSError) as error:
        print(f"wake_long: failed: {error}", file=sys.stderr)
        sys.exit(1)
