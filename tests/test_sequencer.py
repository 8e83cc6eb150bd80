"""Wake-up sequencer tests"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from colpitts import spice

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELL_MODELS = [CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v"]
CELL_SPICE = CELLS / "spice" / "sky130_fd_sc_hd.spice"
READY_CYCLES = 39
PHASES = {"bias_length": 4, "fast_length": 8, "settle_length": 24}
RESULT = re.compile(r"^\s*(\d+) passed, (\d+) failed\s*$")

# Reference at 16 MHz with 1 ns edges, en high from 300 ns to 3 us
# The kit's cell netlists carry no wiring or junction capacitance, so their latch nodes are stiff and
# a coarse step flips flops. Load every node with 1 fF and keep the step at 0.5 ns.
STIMULUS = """.options cshunt=1e-15
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 300n 0 301n {vdd} 3000n {vdd} 3001n 0)
renable enable_source en 50
cbias_en bias_en 0 20f
cfast fast 0 20f
cready ready 0 20f
"""


@pytest.fixture(scope="module")
def built():
    print("building the sequencer with make rtl")
    subprocess.run(["make", "--no-print-directory", "rtl"], cwd=ROOT, check=True)
    return ROOT / "build" / "rtl"


def bench_result(output):
    for line in reversed(output.splitlines()):
        match = RESULT.match(line)
        if match:
            return int(match.group(1)), int(match.group(2))
    raise AssertionError("the bench printed no result line")


@pytest.mark.parametrize("design", ["rtl", "netlist"])
def test_bench(design, built, tmp_path):
    source = ROOT / "rtl" / "wake_sequencer.sv" if design == "rtl" else built / "wake_sequencer.v"
    image = tmp_path / "bench.vvp"

    # Compile the bench with the kit's functional cell models
    print(f"compiling the bench around {source.relative_to(ROOT)}")
    subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "wake_sequencer_tb", "-o", str(image),
         str(ROOT / "tests" / "wake_sequencer_tb.sv"), str(source), *map(str, CELL_MODELS)],
        check=True,
    )

    # Run it and read its own verdict
    result = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, check=True)
    print(result.stdout)
    passed, failed = bench_result(result.stdout)
    assert failed == 0, f"{failed} checks failed"
    assert passed > 0


def transient(corner, folder, body, measures):
    """Run the stimulus around one sequencer instance and return its figures."""
    half = spice.CORNERS[corner]["vdd"] / 2
    deck = "\n".join([
        f"wake sequencer at {corner}",
        spice.header(corner),
        f".include {CELL_SPICE}",
        body,
        STIMULUS,
        ".control",
        "save v(en) v(bias_en) v(fast) v(ready) i(vsupply)",
        "tran 0.5n 4.2u",
        f"meas tran t_en when v(en)={half} rise=1",
        f"meas tran t_en_off when v(en)={half} fall=1",
        f"meas tran t_bias when v(bias_en)={half} rise=1",
        f"meas tran t_fast when v(fast)={half} rise=1",
        f"meas tran t_fast_end when v(fast)={half} fall=1",
        f"meas tran t_ready when v(ready)={half} rise=1",
        f"meas tran t_ready_off when v(ready)={half} fall=1",
        f"meas tran t_bias_off when v(bias_en)={half} fall=1",
        *measures,
        "let ready_cycles = (t_ready - t_en) / 62.5n",
        "let bias_cycles = (t_bias - t_en) / 62.5n",
        "let bias_length = (t_fast - t_bias) / 62.5n",
        "let fast_length = (t_fast_end - t_fast) / 62.5n",
        "let settle_length = (t_ready - t_fast_end) / 62.5n",
        "let ready_delay = t_ready_off - t_en_off",
        "let bias_delay = t_bias_off - t_en_off",
        "print ready_cycles bias_cycles bias_length fast_length settle_length ready_delay bias_delay",
        ".endc",
        ".end",
    ])
    print(f"running ngspice at {corner} in {folder}")
    found = spice.figures(spice.run(deck, folder))
    for name in ("ready_cycles", "bias_cycles", *PHASES, "ready_delay", "bias_delay"):
        assert name in found, f"ngspice gave no {name}"
    print(", ".join(f"{name} = {value:.4g}" for name, value in found.items()))
    return found


def check_wake(found):
    assert abs(found["ready_cycles"] - READY_CYCLES) <= 1, f"ready after {found['ready_cycles']:.2f} cycles"
    assert 2 <= found["bias_cycles"] <= 3, f"bias_en after {found['bias_cycles']:.2f} cycles"
    for name, cycles in PHASES.items():
        assert abs(found[name] - cycles) < 0.1, f"{name} is {found[name]:.2f} cycles, not {cycles}"
    assert found["ready_delay"] < 10e-9, f"ready falls {found['ready_delay'] * 1e9:.1f} ns after en"
    assert found["bias_delay"] < 10e-9, f"bias_en falls {found['bias_delay'] * 1e9:.1f} ns after en"


def test_cosim(built, tmp_path):
    # Substitute the project root as the sign-off tool does
    part = (ROOT / "benches" / "parts" / "wake_sequencer_cosim.sp").read_text()
    (tmp_path / "wake_sequencer_cosim.sp").write_text(part.replace("$ROOT", str(ROOT)))
    body = ".include wake_sequencer_cosim.sp\nxsequencer clk en bias_en fast ready vdd 0 wake_sequencer"
    found = transient("tt", tmp_path, body, [])
    check_wake(found)


def test_netlist(built, tmp_path):
    body = f".include {built / 'wake_sequencer.spice'}\nxsequencer clk en bias_en fast ready vdd 0 wake_sequencer"
    measures = ["meas tran supply_off avg i(vsupply) from=3.2u to=4.2u", "let off_current = -supply_off",
                "print off_current"]
    found = transient("tt", tmp_path, body, measures)
    check_wake(found)

    # Bound the power-down current with the reference running
    assert "off_current" in found, "ngspice gave no off_current"
    print(f"off_current = {found['off_current']:.4g} A at tt with the reference running")
    assert 0 < found["off_current"] < 0.7e-6
