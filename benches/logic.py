# Sequencer logic bench

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_bench.sv"
DESIGNS = {
    "rtl": (ROOT / "rtl" / "wake_sequencer.sv", []),
    "netlist": (ROOT / "build" / "rtl" / "wake_sequencer.v", ["-DGATES"]),
}
FIGURES = ("failures", "unknown_outputs")
RESULT = re.compile(r"^(\w+) = (.*)$")


class BenchError(Exception):
    pass


def cell_models():
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [cells / "primitives.v", cells / "sky130_fd_sc_hd.v"]


def results(output):
    """The bench's two figures, each printed once as a whole number."""
    found = {}
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"unreadable result line: {line.strip()}")
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no result line for {', '.join(missing)}")
    return found


def simulate(design, source, defines, folder):
    """Compile and run the bench around one design and return its figures."""
    for path in (BENCH, source, *cell_models()):
        if not path.is_file():
            raise BenchError(f"{design}: {path} is missing")
    image = folder / f"logic_{design}.vvp"

    # Compile with the kit's functional cell models
    shown = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    print(f"logic: compiling the bench around {shown}", flush=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *defines, "-s", "logic_bench", "-o", str(image),
         str(BENCH), str(source), *map(str, cell_models())],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    if compiled.stdout:
        print(compiled.stdout, end="")
    if compiled.returncode != 0:
        raise BenchError(f"{design}: iverilog exited with {compiled.returncode}")

    # Run it and relabel its result lines, which count for this design alone
    print(f"logic: running the {design} bench", flush=True)
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True)
    for line in ran.stdout.splitlines():
        match = RESULT.match(line.strip())
        print(f"logic: {design} {match.group(1)} {match.group(2)}" if match else line, flush=True)
    if ran.returncode != 0:
        raise BenchError(f"{design}: vvp exited with {ran.returncode}")
    return results(ran.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    totals = dict.fromkeys(FIGURES, 0)
    try:
        for design, (source, defines) in DESIGNS.items():
            found = simulate(design, source, defines, folder)
            for name in FIGURES:
                totals[name] += found[name]
    except (BenchError, OSError) as error:
        print(f"logic: failed: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
