"""ngspice runs"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "res_typical__cap_typical", "res": "nom", "cap": "nom"},
    "ss": {"process": "ss", "vdd": 1.62, "temp": -20, "rescap": "res_high__cap_high", "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.98, "temp": 85, "rescap": "res_low__cap_low", "res": "low", "cap": "low"},
}

# Write waveforms with 12 digits, because steps of a femtosecond near a
# breakpoint print as repeated times with the default six.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=12
"""

# Every bench that measures frequency uses these, so trapezoidal error stays at 0.033% (T/100 at 1.76 GHz).
# Source stepping replaces gmin stepping, because gmin steps carry a varactor's
# node far enough to overflow the kit model's charge expression.
# Tie every node to ground through 1 Tohm, so that vvar, held only by the 4 Mohm
# filter in the operating point, cannot swing far in a source step. It moves vvar
# by about 4 uV, and lowers the passive tank's Rp by about 1% (100 Gohm lowered
# it by 9%), so keep it no lower.
TRAN_OPTIONS = ".options method=trap gminsteps=0 rshunt=1e12"
TRAN_MAXSTEP = "5.7p"

# Bench parameters that only some corners set, with the value that the others take
BENCH_PARAMETERS = {"ibias_scale": 1}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def header(corner):
    """Model header for a corner, the one signoff gives a command bench when it runs us."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER", corner) == corner:
        text = Path(given).read_text()
        return text.rstrip("\n") + "\n" + bench_defaults(text)
    settings = CORNERS[corner]
    continuous = KIT / "continuous"
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{settings['process']}.spice",
        f".include {continuous}/parameters_res_{settings['res']}.spice",
        f".include {continuous}/parameters_cap_{settings['cap']}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{settings['process']}.spice",
        f".include {KIT}/corners/{settings['process']}/specialized_cells.spice",
        f".include {KIT}/rescap/{settings['rescap']}.spice",
        f".include {KIT}/rescap/{settings['rescap']}__lin.spice",
        ".option seed=1",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
    ]
    return "\n".join(lines) + "\n" + bench_defaults("")


def bench_defaults(header_text):
    """.param lines for the bench parameters that a header leaves unset.

    A command bench's deck includes its parts after the header, so a default
    written in a part would override the corner's value.
    """
    lines = []
    for name, value in BENCH_PARAMETERS.items():
        if not re.search(rf"(?im)^\.param\b.*\b{name}\s*=", header_text):
            lines.append(f".param {name}={value}\n")
    return "".join(lines)


def run(deck, folder, name="run", timeout=1800):
    """Run one deck in batch mode in its own folder and return the log.

    Raise SimulationError when ngspice fails, times out or reports an error,
    because a failed run must never read as a figure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice timed out after {timeout} s") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {result.returncode}, see {log}")
    for line in result.stdout.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation interrupted" in lowered or "unable to open" in lowered:
            raise SimulationError(f"{path}: {line.strip()}")
        if "failed" in lowered and ("meas" in lowered or "timestep too small" in lowered):
            raise SimulationError(f"{path}: {line.strip()}")
        if "transient op started" in lowered:
            raise SimulationError(f"{path}: the operating point failed and ngspice fell back on a transient one")
    return result.stdout


def figures(log):
    """Figures printed as 'name = number' lines."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors against one scale.

    wrdata writes a scale column before each vector, so a file of n vectors
    has 2n columns. Return the scale and an array of shape (columns, points).
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no waveform was written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable waveform ({error})") from error
    if data.size == 0:
        raise SimulationError(f"{path}: empty waveform")
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return data[:, 0], data[:, 1::2].T


def read_raw(path, names):
    """Read vectors `names` of a binary ngspice raw file of real data.

    Return the scale and an array of shape (len(names), points). Long runs use
    this format, since their text waveforms would take gigabytes.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no raw file was written")
    with path.open("rb") as handle:
        head = {}
        variables = []

        # Read the text header up to the binary block
        while True:
            line = handle.readline()
            if not line:
                raise SimulationError(f"{path}: no binary block in the raw file")
            text = line.decode("ascii", errors="replace").strip()
            if text == "Binary:":
                break
            if text == "Values:":
                raise SimulationError(f"{path}: an ASCII raw file, binary expected")
            if ":" in text and not line.startswith((b"\t", b" ")):
                key, value = text.split(":", 1)
                head[key.strip().lower()] = value.strip()
            elif text:
                variables.append(text.split()[1].lower())
        offset = handle.tell()

    if head.get("flags", "").lower() != "real":
        raise SimulationError(f"{path}: flags '{head.get('flags')}', only real data is read")
    try:
        count = int(head["no. variables"])
        points = int(head["no. points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: no variable or point count in the header") from error
    if len(variables) != count:
        raise SimulationError(f"{path}: {len(variables)} variables listed, {count} declared")
    if points < 2:
        raise SimulationError(f"{path}: {points} points")
    size = path.stat().st_size - offset
    if size != points * count * 8:
        raise SimulationError(f"{path}: {size} bytes of data, {points * count * 8} expected for {points} points")

    data = np.fromfile(path, dtype="<f8", offset=offset).reshape(points, count)
    missing = [name for name in names if name.lower() not in variables]
    if missing:
        raise SimulationError(f"{path}: no vector {', '.join(missing)}")
    columns = [variables.index(name.lower()) for name in names]
    return data[:, 0].copy(), data[:, columns].T.copy()


NOISE_LINE = re.compile(r"^\s*onoise[._](\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def noise_contributions(log):
    """Total output noise and each device's share from a printed .noise summary, in squared units per Hz.

    The log must print the noise1 plot of a .noise run with a summary point
    (`print all`). A device's total is the entry that has a 1/f part beside it.
    """
    found = {}
    for line in log.splitlines():
        match = NOISE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if "spectrum" not in found:
        raise SimulationError("noise analysis printed no onoise_spectrum")
    total = found.pop("spectrum") ** 2
    devices = {name: value ** 2 for name, value in found.items() if f"{name}.1overf" in found or f"{name}_1overf" in found}
    if not devices:
        raise SimulationError("noise analysis printed no device contributions")
    summed = sum(devices.values())
    if abs(summed - total) > 0.01 * total:
        raise SimulationError(f"device noise adds to {summed:.4e}, the printed total is {total:.4e}")
    return total, devices
