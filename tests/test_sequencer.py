"""Wake-up sequencer tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from colpitts import spice

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELL_SPICE = CELLS / "spice" / "sky130_fd_sc_hd.spice"
READY_CYCLES = 39
PHASES = {"bias_length": 4, "fast_length": 8, "settle_length": 24}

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


def test_logic_bench(built, tmp_path):
    # Run the logic bench on the RTL and the gate netlist
    print("running benches/logic.py")
    result = subprocess.run([sys.executable, "benches/logic.py"], cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(result.stdout)
    assert result.returncode == 0, "the logic bench did not finish"
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines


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


@pytest.fixture(scope="module")
def routed():
    print("routing the sequencer with make build/flow/wake_sequencer.spice")
    subprocess.run(["make", "--no-print-directory", "build/flow/wake_sequencer.spice"], cwd=ROOT, check=True)
    return ROOT / "build" / "flow" / "wake_sequencer.spice"


@pytest.mark.parametrize("stage", ["synthesised", "routed"])
def test_netlist(stage, built, routed, tmp_path):
    netlist = built / "wake_sequencer.spice" if stage == "synthesised" else routed
    body = f".include {netlist}\nxsequencer clk en bias_en fast ready vdd 0 wake_sequencer"
    measures = ["meas tran supply_off avg i(vsupply) from=3.2u to=4.2u", "let off_current = -supply_off",
                "print off_current"]
    found = transient("tt", tmp_path, body, measures)
    check_wake(found)

    # Bound the power-down current with the reference running
    assert "off_current" in found, "ngspice gave no off_current"
    print(f"off_current = {found['off_current']:.4g} A at tt with the reference running")
    assert 0 < found["off_current"] < 0.7e-6
