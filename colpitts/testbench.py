"""VCO bench runs"""

import importlib.util
import os
import re
from pathlib import Path

import numpy as np

from colpitts import budget, measure, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("colpitts_pair", "varactor_bank", "tail_mirror", "bias", "output_buffer")
CORE = "xvco.xtank.xcore"
# Start the operating point at the varactors' bias levels, for the same reason
# that the benches use source stepping.
TANK_NODESETS = ".nodeset v(xtank.wellp)=0.8 v(xtank.welln)=0.8\n"
HARNESS_PORTS = ("vdd", "0", "ibias", "vtune", "bank0", "bank1", "bank2", "bank3", "bias_en", "fast", "outp", "outn")
# The sequencer as kit cells, from the netlist that its OpenROAD flow writes
SEQUENCER_CELLS = ROOT / "build" / "flow" / "wake_sequencer.spice"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# A tank driven only by the start-up seed rings near its resonance at a few
# millivolts, and would give a frequency as readily as a running oscillator.
# Below this differential peak a run counts as not oscillating.
OSCILLATING_V = 0.1

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def supply():
    """The corner's supply, from signoff where it runs the bench."""
    given = os.environ.get("SIGNOFF_VDD")
    return float(given) if given else spice.CORNERS[corner()]["vdd"]


def kelvin():
    """The corner's temperature in kelvin, from signoff where it runs the bench."""
    given = os.environ.get("SIGNOFF_TEMP")
    return (float(given) if given else spice.CORNERS[corner()]["temp"]) + 273.15


def load_bench(name):
    """The module of benches/NAME.py, which is a script rather than a package."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_folder(name):
    return Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "benches" / corner())) / name


def cells():
    """The leaf blocks, as signoff gives them to a command bench, or else from cells/."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return f".include {given}\n"
    return "".join(f".include {ROOT / 'cells' / leaf}.sp\n" for leaf in LEAVES)


def use_core(path):
    """Simulate the vco_core subcircuit of path in place of the one in signoff's netlist.

    The copy goes beside the run folders, and every later deck of the bench
    includes it. Runs outside CI use it for the varactors' scaled mismatch,
    whose vm form signoff cannot compare with the schematic.
    """
    given = os.environ.get("SIGNOFF_NETLIST")
    if not given:
        raise spice.SimulationError("a core can only be swapped into signoff's netlist, and SIGNOFF_NETLIST is unset")
    core = re.search(r"(?ims)^\.subckt\s+vco_core\b.*?^\.ends\b[^\n]*$", Path(path).read_text())
    if core is None:
        raise spice.SimulationError(f"{path} holds no vco_core subcircuit")
    text, count = re.subn(r"(?ims)^\.subckt\s+vco_core\b.*?^\.ends\b[^\n]*$", lambda _: core.group(0), Path(given).read_text())
    if count != 1:
        raise spice.SimulationError(f"signoff's netlist holds {count} vco_core subcircuits, one expected")
    swapped = run_folder("netlist") / "cells.spice"
    swapped.parent.mkdir(parents=True, exist_ok=True)
    swapped.write_text(text)
    os.environ["SIGNOFF_NETLIST"] = str(swapped)
    print(f"testbench: simulating the vco_core of {path}", flush=True)


def levels(*names):
    """Includes of the cells/ levels above the leaves that signoff's netlist does not define."""
    given = given_subcircuits()
    return "".join(f".include {ROOT / 'cells' / name}.sp\n" for name in names if name.lower() not in given)


def given_subcircuits():
    """Names of the subcircuits that signoff's netlist defines, lowered."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if not given:
        return set()
    return {name.lower() for name in SUBCIRCUIT.findall(Path(given).read_text())}


def core_extracted():
    """Whether the simulated vco_core is a flat extraction rather than its schematic."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if not given:
        return False
    text = Path(given).read_text()
    body = re.search(r"(?ims)^\.subckt\s+vco_core\b(.*?)^\.ends", text)
    if body is None:
        return False
    return not re.search(r"(?im)^x\S*\s.*\bvaractor_bank\s*$", body.group(1))


def core_node(path):
    """A node inside vco_core, such as xbank.gatep, as the simulated netlist names it."""
    if core_extracted():
        return f"{CORE}.{path.replace('.', '_')}"
    return f"{CORE}.{path}"


def part(name):
    """A bench part with its includes made absolute, since runs happen in other folders."""
    path = ROOT / "benches" / "parts" / name

    given = given_subcircuits()

    # Skip a level that signoff's netlist already defines, such as an extracted core
    def absolute(match):
        target = (path.parent / match.group(1).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))).resolve()
        if target.parent == ROOT / "cells" and target.stem.lower() in given:
            return f"* {target.stem} comes from signoff's netlist"
        return f".include {target}"

    return INCLUDE.sub(absolute, path.read_text())


def bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"bank code {code} is outside 0 to 15")
    return " ".join(f"b{k}={code >> k & 1}" for k in range(4))


def vco_deck(analysis, vtune=0.8, code=8, vdd=None, corner_name=None, enables="enabled.sp", extra="", seed=True):
    """The whole VCO in its bench: bias source, 1 kohm tuning source, divider input load."""
    corner_name = corner_name or corner()
    supply = "{vdd}" if vdd is None else f"{vdd}"
    return (
        f"VCO bench\n{spice.header(corner_name)}{cells()}"
        f".param vtune={vtune} {bits(code)}\n"
        f"Vsupply vdd 0 {supply}\nVload vdd_load 0 {{vdd}}\n"
        f"{part('vco_harness.sp')}\n{part('seed.sp') if seed else ''}\n{part(enables)}\n{extra}\n"
        f"{spice.TRAN_OPTIONS}\n.control\n{analysis}\n.endc\n.end\n"
    )


def oscillate(name, vtune=0.8, code=8, vdd=None, stop=100e-9, window=50e-9, extra="", probes=None):
    """Run the oscillating VCO from its operating point and measure the last window.

    probes maps a name to expressions, and the highest value of any of them
    over the whole run is returned under that name in "probes".
    """
    probes = probes or {}
    wave = "wave.txt"
    vectors = ["v(xvco.tankp)", "v(xvco.tankn)", "v(outp)", "v(outn)", "v(xvco.vvar)"]
    expressions = [(group, expression) for group, listed in probes.items() for expression in listed]
    lets = "".join(f"let probe{k} = {expression}\n" for k, (_, expression) in enumerate(expressions))
    vectors += [f"probe{k}" for k in range(len(expressions))]
    nodes = sorted(set(re.findall(r"v\([^)]*\)", " ".join(vectors + [expression for _, expression in expressions]))))
    analysis = f"save {' '.join(nodes)}\nop\ntran 1p {stop} 0 {spice.TRAN_MAXSTEP}\n{lets}wrdata {wave} {' '.join(vectors)}"
    folder = run_folder(name)
    spice.run(vco_deck(analysis, vtune, code, vdd, extra=extra), folder)
    time, columns = spice.read_wrdata(folder / wave, len(vectors))
    tankp, tankn, outp, outn, vvar = columns[:5]
    start = stop - window
    differential = tankp - tankn
    keep = time >= start
    swing = measure.amplitude(time, differential, start, stop)
    require_oscillation(swing, name)
    highest = {}
    for (group, _), column in zip(expressions, columns[5:]):
        highest[group] = max(highest.get(group, -np.inf), float(np.max(column)))
    return {
        "f_hz": measure.frequency(time[keep], differential[keep]),
        "vdiff_pk_v": swing,
        "vcm_pk_v": measure.common_mode_amplitude(time, tankp, tankn, start, stop),
        "vout_pk_v": measure.amplitude(time, outp - outn, start, stop),
        "vvar_v": float(np.mean(vvar[keep])),
        "probes": highest,
    }


def local_gain(vtune=0.8, code=8, step=0.05):
    """Tuning gain in Hz/V from two oscillating runs a step either side of vtune."""
    below = oscillate("gain_below", vtune - step, code, stop=100e-9)["f_hz"]
    above = oscillate("gain_above", vtune + step, code, stop=100e-9)["f_hz"]
    return abs(above - below) / (2 * step)


def simulated_library():
    """Every subcircuit that a VCO bench simulates, the first definition of each winning as in ngspice."""
    given = os.environ.get("SIGNOFF_NETLIST")
    files = [Path(given)] if given else [ROOT / "cells" / f"{leaf}.sp" for leaf in LEAVES]
    files += [ROOT / "cells" / f"{level}.sp" for level in ("vco", "tank", "vco_core")]
    return netlist.read(files)


def gate_stress_probes():
    """How far each gate-to-terminal voltage of a MOS or varactor in the core rises above the supply."""
    devices = netlist.gated_devices(simulated_library(), "vco", "xvco", HARNESS_PORTS)
    pairs = set()
    for device in devices:
        if not device.name.lower().startswith("xtank.xcore."):
            continue
        gate = device.terminals["gate"]
        for terminal, node in device.terminals.items():
            if terminal != "gate" and node != gate:
                pairs.add(tuple(sorted((gate, node))))
    if not pairs:
        raise netlist.NetlistError("the core holds no MOS device to probe")
    return [f"abs({volts(a)} - {volts(b)}) - v(vdd)" for a, b in sorted(pairs)]


def pair_devices():
    """Instance paths of the pair's transistors, one a finger where the core is extracted."""
    found = []
    for device in netlist.gated_devices(simulated_library(), "vco", "xvco", HARNESS_PORTS):
        ends = {device.terminals.get("drain"), device.terminals.get("source")}
        if device.name.lower().startswith("xtank.xcore.") and ends in ({"xvco.tankp", "xvco.srcp"}, {"xvco.tankn", "xvco.srcn"}):
            found.append(f"xvco.{device.name.lower()}")
    if len(found) < 2:
        raise netlist.NetlistError(f"found {len(found)} pair transistors in the core, two at least are needed")
    return found


def volts(node):
    return "0" if node == "0" else f"v({node})"


def require_oscillation(swing, name):
    if swing < OSCILLATING_V:
        raise measure.MeasurementError(f"{name}: the VCO does not oscillate ({swing * 1e3:.1f} mV differential peak)")


def operating_point(name, vtune=0.8, code=8):
    """Bias levels of the enabled VCO, for benches that rebuild its surroundings."""
    lines = ("vvar", "vraw", "vbuf", "vtail_gate", "vcas", "srcp")
    analysis = "op\nprint " + " ".join(f"v(xvco.{line})" for line in lines)
    log = spice.run(vco_deck(analysis, vtune, code), run_folder(name))
    found = spice.figures(log.replace("v(xvco.", "").replace(")", ""))
    missing = set(lines) - set(found)
    if missing:
        raise spice.SimulationError(f"{name}: the operating point did not print {sorted(missing)}")
    return found


def tuning_capacitor():
    """The bias block's capacitor on vtune, as a card of the tank deck."""
    _, cards = netlist.subcircuits((ROOT / "cells" / "bias.sp").read_text())["bias"]
    found = [words for words in cards if words[0].lower() == "xcvtune"]
    if len(found) != 1:
        raise spice.SimulationError(f"{len(found)} tuning capacitors xcvtune in cells/bias.sp, one expected")
    words = found[0]
    return " ".join(["Xcvtune", "vtune", "0"] + words[3:]) + "\n"


# Nets of the tank deck that the vco level's line loads reach, the rest being held by sources
TANK_LINES = ("srcp", "srcn", "outp", "outn")


def line_loads():
    """The vco level's estimated loads of the lines between blocks on the tank deck's nets, as its cards."""
    _, cards = netlist.subcircuits((ROOT / "cells" / "vco.sp").read_text())["vco"]
    found = [words for words in cards if words[0].lower().startswith("cline")]
    lines = [words for words in found if words[1] in TANK_LINES]
    if len(lines) != len(TANK_LINES) or any(words[2] != "vss" for words in lines):
        raise spice.SimulationError(f"cells/vco.sp loads {sorted(words[1] for words in lines)} to vss, the tank deck needs {list(TANK_LINES)}")
    return "".join(" ".join([words[0], words[1], "0"] + words[3:]) + "\n" for words in lines)


def tank_deck(analysis, vtune, code, bias, drive):
    """The passive tank: core, inductor, tail off, buffer and bias lines held at their operating point.

    drive is "differential" or "common": 1 A into each tank node, in antiphase or in phase.
    The bias block and the vco level stay out, so the capacitor on vtune and the
    estimated loads of the source and output lines are copied in.
    """
    phase = 180 if drive == "differential" else 0
    return (
        f"Tank bench\n{spice.header(corner())}{cells()}{levels('vco_core', 'tank')}"
        f".include {ROOT / 'benches' / 'parts' / 'divider_input.sp'}\n"
        f".param vtune={vtune} {bits(code)}\n"
        "Vsupply vdd 0 {vdd}\n"
        "Xtank tankp tankn srcp srcn vtune vvar vraw bank0 bank1 bank2 bank3 vdd 0 tank\n"
        "Xtail srcp srcn 0 0 0 vdd 0 tail_mirror\n"
        "Xbuffer tankp tankn outp outn vbuf vdd 0 output_buffer\n"
        "Xdivider outp outn divp divn vdd 0 divider_input\n"
        f"Vvar vvar 0 {bias['vvar']}\nVraw vraw 0 {bias['vraw']}\nVbuf vbuf 0 {bias['vbuf']}\n"
        "Vtune vtune_set 0 {vtune}\nRtune vtune_set vtune 1k\n"
        + tuning_capacitor()
        + line_loads()
        + "".join(f"Vbank{k} bank{k}_set 0 {{b{k}*vdd}}\nRbank{k} bank{k}_set bank{k} 1k\n" for k in range(4))
        + f"Itestp 0 tankp dc 0 ac 1\nItestn 0 tankn dc 0 ac 1 {phase}\n"
        f"{TANK_NODESETS}{spice.TRAN_OPTIONS}\n"
        f".control\n{analysis}\n.endc\n.end\n"
    )


def impedance(build, name, drive, prefix=""):
    """Run an .ac of the deck that build(analysis) makes and return frequency and the drive's impedance."""
    tankp, tankn = f"v({prefix}tankp)", f"v({prefix}tankn)"
    node = f"({tankp} - {tankn})" if drive == "differential" else f"({tankp} + {tankn}) / 2"
    analysis = f"ac lin 701 1.2g 2.6g\nlet z = {node}\nwrdata impedance.txt real(z) imag(z)"
    folder = run_folder(name)
    spice.run(build(analysis), folder)
    frequency, (real, imaginary) = spice.read_wrdata(folder / "impedance.txt", 2)
    return frequency, real + 1j * imaginary


def resonance(frequency, impedance_values):
    """Frequency where the admittance's imaginary part crosses zero, with the admittance there."""
    admittance = 1 / impedance_values
    sign = np.sign(admittance.imag)
    crossings = np.where(sign[:-1] != sign[1:])[0]
    if len(crossings) == 0:
        raise measure.MeasurementError("the admittance never crosses zero between 1.2 and 2.6 GHz")
    i = crossings[0]
    share = admittance.imag[i] / (admittance.imag[i] - admittance.imag[i + 1])
    f0 = frequency[i] + share * (frequency[i + 1] - frequency[i])
    conductance = admittance.real[i] + share * (admittance.real[i + 1] - admittance.real[i])
    return f0, conductance


# .noise needs an input source with an AC value, and no bench source may carry one
NOISE_INPUT = "Vnoise_input noise_input 0 dc 0 ac 1\nRnoise_input noise_input 0 1k\n"


def control_deck(analysis, vtune=0.8, code=8, vdd=None):
    """The VCO bench with a source that follows the varactors' mean control voltage.

    Half A is controlled by its gate less vtune and half B by vvar less its well.
    The four halves share the tuning equally, so their mean sets the frequency.
    """
    terms = [f"v({core_node('xbank.' + gate)}) - v(vtune)" for gate in ("gatep", "gaten")]
    terms += [f"v(xvco.vvar) - v(xvco.xtank.{well})" for well in ("wellp", "welln")]
    extra = f"Econtrol control 0 vol = '({' + '.join(f'({term})' for term in terms)}) / 4'\n{NOISE_INPUT}"
    return vco_deck(analysis, vtune, code, vdd=vdd, extra=extra)


def control_noise(name, vtune=0.8, code=8, start=1e3, stop=10e6, per_decade=10):
    """Noise density of the varactors' mean control voltage in V²/Hz, swept by decades."""
    spectrum = "control_noise.txt"
    analysis = f"noise v(control) Vnoise_input dec {per_decade} {start:g} {stop:g}\nsetplot noise1\nwrdata {spectrum} onoise_spectrum"
    folder = run_folder(name)
    spice.run(control_deck(analysis, vtune, code), folder)
    frequency, (density,) = spice.read_wrdata(folder / spectrum, 1)
    return frequency, density ** 2


def control_contributions(name, offset, vtune=0.8, code=8):
    """Each device's share of the control voltage's noise at one offset, in V²/Hz."""
    analysis = f"noise v(control) Vnoise_input lin 1 {offset:g} {offset:g} 1\nsetplot noise1\nprint all"
    log = spice.run(control_deck(analysis, vtune, code), run_folder(name))
    return spice.noise_contributions(log)


def density_at(frequency, density, offset):
    """A noise density at one offset, interpolated on log scales between the swept points."""
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0):
        raise measure.MeasurementError("the noise spectrum must hold positive densities")
    try:
        level = budget.curve_level(frequency, 10 * np.log10(density), offset)
    except ValueError as error:
        raise measure.MeasurementError(f"noise spectrum: {error}") from error
    return 10 ** (level / 10)
