# Bias block settling

import sys

import numpy as np

from colpitts import spice, testbench
from colpitts.measure import MeasurementError

CYCLE_S = 62.5e-9
FAST_START = 4
FAST_END = 12
SETTLE = 24
AFTER_READY_S = 1e-6
WAVE_FILE = "settle.txt"
MAX_STEP = "2n"

# vvar at the end of this bench on the bias block's schematic, by corner
SCHEMATIC_VVAR_V = {"tt": 1.00090, "ss": 1.07028, "ff": 0.92616}


def ready_time():
    return (FAST_END + SETTLE) * CYCLE_S


def stop_time():
    return ready_time() + AFTER_READY_S


def deck():
    """The bias block alone from power-down, with the sequencer's enables and the blocks' loads."""
    fast_rise = FAST_START * CYCLE_S
    fast_fall = FAST_END * CYCLE_S
    analysis = (
        "save v(vraw) v(vvar)\n"
        f"tran 1n {stop_time():g} 0 {MAX_STEP}\n"
        f"wrdata {WAVE_FILE} v(vraw) v(vvar)"
    )
    return (
        f"Bias settling bench\n{spice.header(testbench.corner())}{testbench.cells()}"
        f".include {testbench.STANDARD_CELLS}\n"
        f".include {testbench.ROOT / 'benches' / 'parts' / 'bias_source.sp'}\n"
        "Vsupply vdd 0 {vdd}\nVload vdd_load 0 {vdd}\n"
        "Xbias ibias bias_en fast vtail_ref vtail_gate vcas vbuf vvar vraw vtune vdd 0 bias\n"
        "Xsource ibias vdd_load 0 bias_source scale={ibias_scale}\n"
        "* Enables from the sequencer's kit buffers, bias_en at 0, fast from 4 to 12 cycles\n"
        "Ven bias_en_set 0 pwl(0 0 1n {vdd})\n"
        "Xen_buffer bias_en_set 0 0 vdd_load vdd_load bias_en sky130_fd_sc_hd__buf_2\n"
        f"Vfast fast_set 0 pwl(0 0 {fast_rise:g} 0 {fast_rise + 1e-9:g} {{vdd}} {fast_fall:g} {{vdd}} {fast_fall + 1e-9:g} 0)\n"
        "Xfast_buffer fast_set 0 0 vdd_load vdd_load fast sky130_fd_sc_hd__buf_2\n"
        "* Varactor bank on vvar: its decoupling MIMs, and each gate resistor to its gate's MIM and varactor\n"
        "Xvvar_decoupling vvar 0 sky130_fd_pr__cap_mim_m3_1 w=24.91 l=24.91 m=8\n"
        "Xgate_resistor_p vvar gatep 0 sky130_fd_pr__res_high_po_0p35 l=20\n"
        "Xgate_cap_p gatep 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5\n"
        "Xgate_resistor_n vvar gaten 0 sky130_fd_pr__res_high_po_0p35 l=20\n"
        "Xgate_cap_n gaten 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5\n"
        "* Tail mirror: its diode on vtail_ref, its sinks' gates and filter MIMs on vtail_gate, its cascode gates on vcas\n"
        "Xtail_diode vtail_ref vtail_ref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74\n"
        "Xtail_sinks vdd_load vtail_gate 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=1 nf=250 ad=145 as=145 pd=1075 ps=1075\n"
        "Xtail_filter vtail_gate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4\n"
        "Xtail_cascodes 0 vcas 0 0 sky130_fd_pr__nfet_01v8 w=510 l=0.5 nf=255 ad=74 as=74 pd=587 ps=587\n"
        "* Output buffer's sinks on vbuf\n"
        "Xbuffer_sinks vdd_load vbuf 0 0 sky130_fd_pr__nfet_01v8 w=240 l=1 nf=60 ad=34.8 as=34.8 pd=257 ps=257\n"
        "* Loop filter on vtune\n"
        "Vtune vtune_set 0 0.8\nRtune vtune_set vtune 1k\n"
        f"{spice.TRAN_OPTIONS}\n.control\n{analysis}\n.endc\n.end\n"
    )


def settling(time, vraw, vvar, ready, stop):
    """vraw less vvar at ready, and vvar at stop, in volts.

    The run must reach stop, and both lines must be finite throughout.
    """
    time, vraw, vvar = (np.asarray(a, dtype=float) for a in (time, vraw, vvar))
    if len(time) < 2 or not (len(time) == len(vraw) == len(vvar)):
        raise MeasurementError("the waveform holds too few or unequal columns")
    if not (np.all(np.isfinite(vraw)) and np.all(np.isfinite(vvar)) and np.all(np.isfinite(time))):
        raise MeasurementError("the waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the waveform's time runs backwards")
    if time[0] > ready or time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the waveform spans {time[0]:.3g} to {time[-1]:.3g} s, it must reach {stop:.3g} s")
    difference = float(np.interp(ready, time, vraw - vvar))
    level = float(np.interp(min(stop, time[-1]), time, vvar))
    return difference, level


def main():
    corner = testbench.corner()
    print(f"bias_settle: bias block from power-down at {corner}, ready at {ready_time() * 1e6:.2f} us, run to {stop_time() * 1e6:.2f} us", flush=True)
    folder = testbench.run_folder("bias_settle")
    spice.run(deck(), folder)
    time, (vraw, vvar) = spice.read_wrdata(folder / WAVE_FILE, 2)
    difference, level = settling(time, vraw, vvar, ready_time(), stop_time())
    shift = level - SCHEMATIC_VVAR_V[corner]
    print(f"bias_settle: vraw less vvar at ready {difference * 1e3:.3f} mV, vvar at the end {level:.5f} V, {shift * 1e3:+.2f} mV from the schematic's")
    print(f"settle_mv = {difference * 1e3:.4f}")
    print(f"vvar_v = {level:.5f}")
    print(f"vvar_shift_mv = {shift * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, KeyError) as error:
        print(f"bias_settle: failed: {error}", file=sys.stderr)
        sys.exit(1)
