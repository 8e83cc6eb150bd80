# Bench waveform figures

import os
import sys
from pathlib import Path

import numpy as np

from colpitts import measure

# Differential peak at the divider's CML output that counts as switching: 80%
# of its 0.36 V full swing.
CML_SWITCHING = 0.29

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))


def swing(stop=100e-9, window=50e-9, folder=FOLDER):
    """Differential and common-mode tank amplitude over the last window."""
    names = ("tankp", "tankn", "outp", "outn")
    time, wave = measure.read_waveform(folder / "swing.txt", names)
    start = stop - window
    differential = wave["tankp"] - wave["tankn"]
    print(f"vdiff_pk_v = {measure.amplitude(time, differential, start, stop):.4f}")
    print(f"vcm_pk_v = {measure.common_mode_amplitude(time, wave['tankp'], wave['tankn'], start, stop):.4f}")
    print(f"f0_ghz = {measure.frequency(time, differential, start=start, stop=stop) / 1e9:.5f}")
    print(f"vout_pk_v = {measure.amplitude(time, wave['outp'] - wave['outn'], start, stop):.4f}")


def wake(window=32e-9, later=1e-6, folder=FOLDER):
    """Wake time, settling and the carrier at the divider input 1 us after ready."""
    names = ("en", "ready", "tankp", "tankn", "carrier", "divider", "vraw", "vvar")
    time, wave = measure.read_waveform(folder / "wake.txt", names)
    supply = float(np.max(wave["en"]))
    enabled = first_rise(time, wave["en"], supply / 2, "en")
    ready = first_rise(time, wave["ready"], supply / 2, "ready")
    if time[-1] < ready + later + window:
        raise measure.MeasurementError(f"the run ends {(time[-1] - ready) * 1e9:.0f} ns after ready, short of 1 us and 50 cycles")
    tank = wave["tankp"] - wave["tankn"]
    carrier = wave["carrier"]
    divider = wave["divider"]
    at_ready = measure.frequency(time, carrier, start=ready, stop=ready + window)
    settled = measure.frequency(time, carrier, start=ready + later, stop=ready + later + window)
    start, stop = ready + later, ready + later + window
    print(f"wake: en at {enabled * 1e9:.1f} ns, ready at {ready * 1e9:.1f} ns")
    print(f"t_ready_us = {(ready - enabled) * 1e6:.4f}")
    print(f"f_ready_ghz = {at_ready / 1e9:.5f}")
    print(f"f_error_pct = {abs(at_ready - settled) / settled * 100:.4f}")
    print(f"fout_ghz = {settled / 1e9:.5f}")
    print(f"vout_pk_v = {measure.amplitude(time, carrier, start, stop):.4f}")
    swing = measure.amplitude(time, tank, start, stop)
    swing_at_ready = measure.amplitude(time, tank, ready, ready + window)
    print(f"vdiff_pk_v = {swing:.4f}")
    print(f"vdiff_ready_v = {swing_at_ready:.4f}")
    print(f"amplitude_error_pct = {abs(swing_at_ready - swing) / swing * 100:.3f}")
    print(f"vcm_pk_v = {measure.common_mode_amplitude(time, wave['tankp'], wave['tankn'], start, stop):.4f}")
    switching = measure.amplitude(time, divider, start, stop)
    print(f"divider_pk_v = {switching:.4f}")

    # Compare vvar with its unfiltered source at ready, since the filter left to finish the charge creeps for milliseconds
    short = measure.cycle_mean(time, wave["vraw"], tank, ready, ready + window) - measure.cycle_mean(time, wave["vvar"], tank, ready, ready + window)
    print(f"vvar_short_mv = {short * 1e3:.3f}")
    print(f"vvar_offset_mv = {abs(short) * 1e3:.3f}")

    # Fail unless the divider's CML pair switches, since a pair left off by the
    # buffer's DC level would still pass the carrier amplitude at its input.
    if switching < CML_SWITCHING:
        raise measure.MeasurementError(f"the divider input pair does not switch: {switching:.3f} V peak at its output, {CML_SWITCHING} V needed")


def first_rise(time, signal, level, name):
    above = np.nonzero(signal > level)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasurementError(f"{name} never rises through {level:.2f} V")
    i = above[0]
    return float(time[i - 1] + (level - signal[i - 1]) * (time[i] - time[i - 1]) / (signal[i] - signal[i - 1]))


BENCHES = {"swing": swing, "wake": wake}


if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]]()
    except (KeyError, IndexError):
        sys.exit(f"post: name one of {', '.join(BENCHES)}")
    except (measure.MeasurementError, OSError) as error:
        print(f"post: failed: {error}", file=sys.stderr)
        sys.exit(1)
