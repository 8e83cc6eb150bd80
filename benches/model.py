# Model bench

import csv
import math
import subprocess
import sys

import numpy as np

from benches.tune import HIGH_VOLTS, LOW_VOLTS, SEARCH_STEPS, margin, next_code
from colpitts import budget, measure, netlist, spice, testbench, vco_model
from colpitts.measure import MeasurementError
from colpitts.netlist import NetlistError

TUNING = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4)
FIT_VOLTS = 0.8
STOP = 100e-9
WINDOW = 50e-9
CV_FREQUENCY = 1.76e9
CV_VOLTS = np.round(np.arange(-1.6, 2.0001, 0.05), 3)
SOURCE = testbench.ROOT / "model" / "vco.va"
PAIR_GATE_VOLTS = np.round(np.arange(0.0, 1.0001, 0.025), 3)
PAIR_DRAIN_VOLTS = np.round(np.arange(0.05, 1.2501, 0.1), 3)
CAPACITANCE_GATE_VOLTS = np.round(np.arange(-0.4, 1.6001, 0.05), 3)
CAPACITANCE_DRAIN_VOLTS = np.round(np.arange(0.0, 1.6001, 0.05), 3)
# The kit model's drain-source capacitance jumps by 45 fF at 50 mV, where it
# swaps source and drain, so the fit of that capacitance starts at 0.2 V.
DRAIN_FIT_VOLTS = 0.2
# Let the model's operating point use gmin stepping, which the other benches
# turn off for the kit varactor's sake. Source stepping fails on the model's
# tanh pair current.
MODEL_OPTIONS = ".options method=trap"
# Start the model with a 1 fC kick on tankp. Its operating point is exactly
# symmetric, and ngspice 45 gives no current from a trrandom source whose
# delay is not zero.
MODEL_KICK = "Ikick 0 tankp dc 0 pulse(0 10u 1n 10p 10p 100p)"

# Phase noise
# Use the 10 dB noise factor of the phase-noise budget in the islecolpittsvco
# architecture (Operating point and budgets), since the model holds no noise
# sources and benches share no results with the noise bench.
NOISE_FACTOR_DB = 10.0
REFERENCE_HZ = 16e6
DIVIDER = 110
DETECTOR_NOISE_DBC = -203.0
OFFSETS = (10e3, 100e3, 1e6)
LABELS = ("10khz", "100khz", "1mhz")
GAIN_STEP = 0.05


def tank_level():
    """Inductor half, its resistance and the tank track, as the tank level writes them."""
    library = netlist.read([testbench.ROOT / "cells" / "tank.sp"])
    if "tank" not in library:
        raise NetlistError("cells/tank.sp defines no tank")
    found = {}
    for words in library["tank"][1]:
        name = words[0].lower()
        if name == "lp":
            found["l"] = spice_number(words[3])
        elif name == "rp":
            found["rs"] = spice_number(words[3])
        elif name == "rtrackp":
            found["track"] = " ".join(words[3:])
    missing = {"l", "rs", "track"} - set(found)
    if missing:
        raise NetlistError(f"cells/tank.sp: no {', '.join(sorted(missing))} on the tankp side")
    return found


def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.lower()
    for suffix in sorted(suffixes, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * suffixes[suffix]
    return float(lowered)


def core_body():
    """Cards of the subcircuit that holds the varactors, the extracted core or the schematic bank."""
    library = testbench.simulated_library()
    for name in ("vco_core", "varactor_bank"):
        if name in library and any(kind(words) == "cap_var" for words in library[name][1]):
            return library[name][1]
    raise NetlistError("the simulated netlist holds no varactor")


def half(body, far):
    """The MIM, varactor and bias resistor of the tankp half whose varactor has `far` on its off-tank terminal.

    Half A has its well at vtune, half B its gate at vvar. Return the cards and
    the half's tank-side node.
    """
    for varactor in (words for words in body if kind(words) == "cap_var"):
        gate, well = (word.lower() for word in nodes(varactor)[:2])
        if far == "vtune" and well == "vtune":
            inner = gate
        elif far == "vvar" and gate == "vvar":
            inner = well
        else:
            continue
        mims = [words for words in body if kind(words) == "cap_mim" and {node.lower() for node in nodes(words)[:2]} == {"tankp", inner}]
        resistors = [words for words in body if kind(words) == "res_high_po" and inner in (node.lower() for node in nodes(words)[:2])]
        if len(mims) == 1 and len(resistors) == 1:
            return mims[0], varactor, resistors[0], inner
    raise NetlistError(f"found no tankp varactor half on {far} with one MIM to tankp and one bias resistor")


def wiring(body, inner, far):
    """Plain capacitors on a half's tank-side node: to tankp, across the varactor, and to quiet nodes."""
    quiet = {"vss", "vdd", "vvar", "vtune", "vraw", "bank0", "bank1", "bank2", "bank3", "0"}
    found = {"edge": 0.0, "across": 0.0, "ground": 0.0}
    for words in body:
        if words[0][0] not in "cC" or len(words) < 4:
            continue
        ends = [words[1].lower(), words[2].lower()]
        if inner not in ends:
            continue
        other = ends[1] if ends[0] == inner else ends[0]
        value = spice_number(words[3])
        if other == "tankp":
            found["edge"] += value
        elif other == far:
            found["across"] += value
        elif other in quiet:
            found["ground"] += value
    return found


def nodes(words):
    """Nodes of a device line, its model last."""
    return [word for word in words[1:] if "=" not in word]


def kind(words):
    """The kit device family of a line, such as cap_var, or None."""
    model = nodes(words)[-1].lower() if nodes(words) else ""
    for family in ("cap_var", "cap_mim", "res_high_po", "nfet"):
        if f"__{family}" in model:
            return family
    return None


def printed(log, names):
    """Values that an ngspice print wrote as 'vector = number', by lowered vector name."""
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                found[name.strip().lower()] = float(value)
            except ValueError:
                continue
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"the run printed no {', '.join(missing)}")
    return found


def device_card(words, mapping, name):
    """A device line with new nodes, keeping its model and sizes."""
    listed = nodes(words)
    sizes = [word for word in words[1:] if "=" in word]
    return " ".join([name] + [mapping.get(node.lower(), node) for node in listed[:-1]] + [listed[-1]] + sizes)


def measure_devices(tank):
    """C-V of one half with its MIM in series, the MIM alone, the bias resistor and the tank track."""
    body = core_body()
    mim, varactor, resistor, gate = half(body, "vtune")
    print(f"model: half A on tankp is {varactor[0]}, {mim[0]} and {resistor[0]} of the simulated netlist", flush=True)
    inner_b = half(body, "vvar")[3]
    wire_a, wire_b = wiring(body, gate, "vtune"), wiring(body, inner_b, "vvar")
    cards = [
        device_card(mim, {"tankp": "top", gate: "gate"}, "Xhalf_mim"),
        device_card(varactor, {gate: "gate", "vtune": "well", "vss": "0"}, "Xhalf_varactor"),
        device_card(mim, {"tankp": "mimtop", gate: "0"}, "Xmim_alone"),
        device_card(resistor, {gate: "rtop", "vvar": "0", "vss": "0"}, "Xbias_resistor"),
    ]
    loop = "\n".join(
        f"alter Vgate dc = {volts}\nac lin 1 {CV_FREQUENCY} {CV_FREQUENCY}\n"
        "wrdata cv.txt real(i(Vtop)) imag(i(Vtop)) real(i(Vmim)) imag(i(Vmim))"
        for volts in CV_VOLTS
    )
    deck = (
        f"Device bench\n{spice.header(testbench.corner())}"
        + "\n".join(cards)
        + "\nVtop top 0 dc 0 ac 1\nRgate gate gbias 1g\nVgate gbias 0 0\nVwell well 0 0\n"
        "Vmim mimtop 0 dc 0 ac 1\nVres rtop 0 1\n"
        f"Rtrack ttop 0 {tank['track']}\nVtrack ttop 0 1\n"
        f".control\nop\nprint i(Vres) i(Vtrack)\nset appendwrite\n{loop}\n.endc\n.end\n"
    )
    folder = testbench.run_folder("devices")
    (folder / "cv.txt").unlink(missing_ok=True)
    log = spice.run(deck, folder)
    currents = printed(log, ("i(vres)", "i(vtrack)"))
    _, columns = spice.read_wrdata(folder / "cv.txt", 4)
    if columns.shape[1] != CV_VOLTS.size:
        raise spice.SimulationError(f"the C-V sweep wrote {columns.shape[1]} points, {CV_VOLTS.size} expected")
    series = -(columns[0] + 1j * columns[1])
    alone = -(columns[2] + 1j * columns[3])
    omega = 2 * math.pi * CV_FREQUENCY
    capacitance = vco_model.series_remainder(series, alone).imag / omega
    return {
        "volts": CV_VOLTS,
        "capacitance": capacitance,
        "cmim": float(np.mean(alone.imag)) / omega + (wire_a["edge"] + wire_b["edge"]) / 2,
        "cwire": (wire_a["across"] + wire_b["across"]) / 2,
        "csuba": wire_a["ground"],
        "csubb": wire_b["ground"],
        "rbias": 1 / abs(currents["i(vres)"]),
        "track": 1 / abs(currents["i(vtrack)"]),
    }


def pair_body(library=None):
    """The cards that hold the pair's tankp transistor, its card and its gate node."""
    library = testbench.simulated_library() if library is None else library
    for name in ("vco_core", "colpitts_pair"):
        if name not in library:
            continue
        body = library[name][1]
        for words in body:
            if kind(words) != "nfet":
                continue
            drain, gate, source = (node.lower() for node in nodes(words)[:3])
            if {drain, source} == {"tankp", "srcp"} and gate not in ("tankp", "srcp"):
                return body, words, gate
    raise NetlistError("found no pair transistor from tankp to srcp in the simulated netlist")


def pair_parts(body, gate):
    """C1, C2, the coupling MIM and the gate resistor of the tankp side, as lists of cards."""

    def between(family, ends):
        return [words for words in body if kind(words) == family and {node.lower() for node in nodes(words)[:2]} == ends]

    parts = {
        "c1": between("cap_mim", {"tankp", "srcp"}),
        "c2": between("cap_mim", {"srcp", "vss"}),
        "cc": between("cap_mim", {gate, "tankn"}),
        "rg": between("res_high_po", {gate, "vdd"}),
    }
    missing = [name for name, found in parts.items() if not found]
    if missing:
        raise NetlistError(f"the pair's tankp side has no {', '.join(missing)} in the simulated netlist")
    if len(parts["rg"]) != 1:
        raise NetlistError(f"the pair's gate {gate} has {len(parts['rg'])} resistors to vdd, one expected")
    return parts


def measure_pair(running, passive, frequency):
    """The pair transistor's DC currents, its admittance at two biases, and the values of its MIMs and Rg.

    running and passive are (vgs, vds) of the tankp transistor in the running
    circuit and in the passive tank. The admittances are 3 by 3 over tank,
    source and gate at frequency.
    """
    body, transistor, gate = pair_body()
    parts = pair_parts(body, gate)
    print(f"model: pair transistor {transistor[0]} with gate {gate}, " + ", ".join(f"{name} {' '.join(words[0] for words in cards)}" for name, cards in parts.items()), flush=True)
    tops = {"c1": {"tankp": "c1top", "srcp": "0"}, "c2": {"srcp": "c2top", "vss": "0"}, "cc": {gate: "cctop", "tankn": "0"}}
    cards = [device_card(transistor, {"tankp": "d", gate: "g", "srcp": "s"}, "Xpair")]
    for name, mapping in tops.items():
        cards += [device_card(words, mapping, f"X{name}_{k}") for k, words in enumerate(parts[name])]
    cards.append(device_card(parts["rg"][0], {gate: "rgtop", "vdd": "0", "vss": "0"}, "Xrg"))

    def drives(biases, sources, target):
        """Drive the gate, then the drain, at each bias, and write the sources' currents."""
        steps = []
        for vgs, vds in biases:
            for gate_drive, drain_drive in ((1, 0), (0, 1)):
                steps.append(
                    f"alter Vg dc = {vgs:.6f}\nalter Vd dc = {vds:.6f}\n"
                    f"alter @Vg[acmag] = {gate_drive}\nalter @Vd[acmag] = {drain_drive}\n"
                    f"ac lin 1 {frequency:.6g} {frequency:.6g}\n"
                    f"wrdata {target} " + " ".join(f"real(i({source})) imag(i({source}))" for source in sources)
                )
        return steps

    # Sweep the gate at the running vds, then the drain at the running vgs, for the capacitances
    vgs0, vds0 = running
    sweeps = [(volts, vds0) for volts in CAPACITANCE_GATE_VOLTS] + [(vgs0, volts) for volts in CAPACITANCE_DRAIN_VOLTS]
    steps = drives((running, passive), ("Vd", "Vs", "Vg", "Vc1", "Vc2", "Vcc"), "admittance.txt")
    steps += drives(sweeps, ("Vd", "Vs", "Vg"), "sweep.txt")
    gate_volts, drain_volts = PAIR_GATE_VOLTS, PAIR_DRAIN_VOLTS
    deck = (
        f"Pair bench\n{spice.header(testbench.corner())}"
        + "\n".join(cards)
        + "\nVd d 0 dc 0 ac 0\nVg g 0 dc 0 ac 0\nVs s 0 dc 0\n"
        "Vc1 c1top 0 dc 0 ac 1\nVc2 c2top 0 dc 0 ac 1\nVcc cctop 0 dc 0 ac 1\nVrg rgtop 0 1\n"
        f".control\nop\nprint i(Vrg)\n"
        f"dc Vg {gate_volts[0]} {gate_volts[-1]} {gate_volts[1] - gate_volts[0]:.6g} Vd {drain_volts[0]} {drain_volts[-1]} {drain_volts[1] - drain_volts[0]:.6g}\n"
        "wrdata current.txt i(Vd)\nset appendwrite\n" + "\n".join(steps) + "\n.endc\n.end\n"
    )
    folder = testbench.run_folder("pair")
    for name in ("current.txt", "admittance.txt", "sweep.txt"):
        (folder / name).unlink(missing_ok=True)
    log = spice.run(deck, folder)
    resistor = printed(log, ("i(vrg)",))["i(vrg)"]
    _, (current,) = spice.read_wrdata(folder / "current.txt", 1)
    if current.size != gate_volts.size * drain_volts.size:
        raise spice.SimulationError(f"the pair's DC sweep wrote {current.size} points, {gate_volts.size * drain_volts.size} expected")
    _, columns = spice.read_wrdata(folder / "admittance.txt", 12)
    if columns.shape[1] != 4:
        raise spice.SimulationError(f"the pair's .ac wrote {columns.shape[1]} points, 4 expected")
    currents = -(columns[0::2] + 1j * columns[1::2])
    omega = 2 * math.pi * frequency
    _, columns = spice.read_wrdata(folder / "sweep.txt", 6)
    if columns.shape[1] != 2 * len(sweeps):
        raise spice.SimulationError(f"the pair's capacitance sweeps wrote {columns.shape[1]} points, {2 * len(sweeps)} expected")
    swept = -(columns[0::2] + 1j * columns[1::2])
    matrices = [vco_model.device_matrix(swept[:, 2 * k], swept[:, 2 * k + 1]) for k in range(len(sweeps))]
    capacitances = [vco_model.pair_capacitances(matrix, omega) for matrix in matrices]
    along_gate = capacitances[: CAPACITANCE_GATE_VOLTS.size]
    along_drain = capacitances[CAPACITANCE_GATE_VOLTS.size :]
    return {
        "current": -current.reshape(drain_volts.size, gate_volts.size),
        "running": vco_model.device_matrix(currents[0:3, 0], currents[0:3, 1]),
        "passive": vco_model.device_matrix(currents[0:3, 2], currents[0:3, 3]),
        "c1": float(np.mean(currents[3].imag)) / omega,
        "c2": float(np.mean(currents[4].imag)) / omega,
        "cc": float(np.mean(currents[5].imag)) / omega,
        "rg": 1 / abs(resistor),
        "cgs": np.array([entry["cgs"] for entry in along_gate]),
        "cgd": np.array([entry["cgd"] for entry in along_gate]),
        "cds": np.array([entry["cds"] for entry in along_drain]),
        "vgs": CAPACITANCE_GATE_VOLTS,
        "vgd": CAPACITANCE_GATE_VOLTS - vds0,
        "vds": CAPACITANCE_DRAIN_VOLTS,
    }


def operating_point(code):
    """Bias lines, the tail current of a side from its inductor half, and the tankp transistor's vgs and vds."""
    gate = f"v({testbench.core_node('xpair.gatep')})"
    probes = ("v(xvco.vvar)", "v(xvco.tankp)", "v(xvco.srcp)", gate, "i(l.xvco.xtank.lp)", "i(l.xvco.xtank.ln)")
    log = spice.run(testbench.vco_deck("op\nprint " + " ".join(probes), FIT_VOLTS, code), testbench.run_folder("operating_point"))
    found = printed(log, probes)
    tail = (abs(found["i(l.xvco.xtank.lp)"]) + abs(found["i(l.xvco.xtank.ln)"])) / 2
    source = found["v(xvco.srcp)"]
    return found["v(xvco.vvar)"], tail, (found[gate] - source, found["v(xvco.tankp)"] - source)


def tank_gate():
    """The tankp side's pair gate as the passive tank's deck names it."""
    return testbench.core_node("xpair.gatep").removeprefix("xvco.")


def passive_tank(code, bias):
    """Resonance of the passive tank, the pair's tail off, and its admittance there."""
    frequency, impedance = testbench.impedance(
        lambda analysis: testbench.tank_deck(analysis, FIT_VOLTS, code, bias, "differential"), "passive", "differential"
    )
    f0, conductance = testbench.resonance(frequency, impedance)
    return f0, complex(conductance, 0.0)


def passive_matrix(code, bias, frequency):
    """A side's admittance over tank, source and gate in the passive tank, and the tankp transistor's vgs and vds there.

    Each pair of nodes is driven in antiphase in turn, so the matrix is that of
    the differential mode.
    """
    gate = tank_gate()
    nodes_p, nodes_n = ("tankp", "srcp", gate), ("tankn", "srcn", gate[:-1] + "n")
    drives = "".join(f"Idrive{k}p 0 {p} dc 0 ac 0\nIdrive{k}n 0 {n} dc 0 ac 0 180\n" for k, (p, n) in enumerate(zip(nodes_p, nodes_n)))
    steps = []
    for k in range(3):
        settings = "".join(f"alter @Idrive{j}{side}[acmag] = {int(j == k)}\n" for j in range(3) for side in "pn")
        steps.append(f"{settings}ac lin 1 {frequency:.6g} {frequency:.6g}\nwrdata matrix.txt " + " ".join(f"real(v({node})) imag(v({node}))" for node in nodes_p))
    probes = tuple(f"v({node})" for node in nodes_p)
    analysis = "op\nprint " + " ".join(probes) + "\nset appendwrite\n" + "\n".join(steps)
    deck = testbench.tank_deck(analysis, FIT_VOLTS, code, bias, "differential")
    test = "Itestp 0 tankp dc 0 ac 1\nItestn 0 tankn dc 0 ac 1 180\n"
    if test not in deck:
        raise NetlistError("the passive tank's deck has no differential test current to replace")
    folder = testbench.run_folder("passive_matrix")
    (folder / "matrix.txt").unlink(missing_ok=True)
    log = spice.run(deck.replace(test, drives), folder)
    found = printed(log, probes)
    _, columns = spice.read_wrdata(folder / "matrix.txt", 6)
    if columns.shape[1] != 3:
        raise spice.SimulationError(f"the passive tank's matrix runs wrote {columns.shape[1]} points, 3 expected")
    impedance = (columns[0::2] + 1j * columns[1::2])
    source = found["v(srcp)"]
    return np.linalg.inv(impedance), (found[f"v({gate})"] - source, found["v(tankp)"] - source)


def active_tank(code):
    """Resonance of the running circuit's small-signal impedance and its admittance there."""
    extra = "Itestp 0 xvco.tankp dc 0 ac 1\nItestn 0 xvco.tankn dc 0 ac 1 180\n"
    frequency, impedance = testbench.impedance(
        lambda analysis: testbench.vco_deck(analysis, FIT_VOLTS, code, extra=extra), "active", "differential", prefix="xvco."
    )
    f0, conductance = testbench.resonance(frequency, impedance)
    return f0, complex(conductance, 0.0)


def compile_model():
    """Compile the model into the run folder, so the bench runs the model that the source holds."""
    folder = testbench.run_folder("openvaf")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "vco.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"openvaf failed on {SOURCE}: {result.stdout}{result.stderr}")
    return target


def model_card(parameters):
    return ".model vco_fit vco " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items())


def run_model(osdi, parameters, vvar, volts, name):
    """One oscillating run of the model, measured as the transistors are."""
    wave = "wave.txt"
    deck = (
        f"Model bench\n.param vdd={testbench.supply()}\n{model_card(parameters)}\n"
        "Vsupply vdd 0 {vdd}\n"
        f"Vvar vvar 0 {vvar}\nVtune vtune_set 0 {volts}\nRtune vtune_set vtune 1k\n"
        "Nvco tankp tankn vdd 0 vtune vvar vco_fit\n"
        f"{MODEL_KICK}\n{MODEL_OPTIONS}\n.control\npre_osdi {osdi}\nop\n"
        f"tran 1p {STOP} 0 {spice.TRAN_MAXSTEP}\nwrdata {wave} v(tankp) v(tankn)\n.endc\n.end\n"
    )
    folder = testbench.run_folder(name)
    log = spice.run(deck, folder)
    if "unrecognized parameter" in log.lower():
        raise spice.SimulationError(f"{name}: the model does not know a fitted parameter, see {folder / 'run.log'}")
    time, (tankp, tankn) = spice.read_wrdata(folder / wave, 2)
    differential = tankp - tankn
    start = STOP - WINDOW
    keep = time >= start
    swing = measure.amplitude(time, differential, start, STOP)
    if swing < testbench.OSCILLATING_V:
        raise MeasurementError(f"{name}: the model does not oscillate ({swing * 1e3:.1f} mV differential peak)")
    return {"f_hz": measure.frequency(time[keep], differential[keep]), "vdiff_pk_v": swing}


def close_in(osdi, parameters, vvar, code):
    """The control line's noise spectrum and the model's local gain at the fitting point."""
    print(f"model: .noise of the varactor control from 1 kHz to 10 MHz at {FIT_VOLTS} V", flush=True)
    offsets, density = testbench.control_noise("control_noise", FIT_VOLTS, code)
    below = run_model(osdi, parameters, vvar, FIT_VOLTS - GAIN_STEP, "model_gain_below")
    above = run_model(osdi, parameters, vvar, FIT_VOLTS + GAIN_STEP, "model_gain_above")
    gain = abs(above["f_hz"] - below["f_hz"]) / (2 * GAIN_STEP)
    return offsets, density, gain


def free_running(offsets, density, gain, carrier, tank_q, power, temperature):
    """Leeson term, FM term of the control line and their sum at each offset, in dBc/Hz."""
    leeson = vco_model.phase_noise(offsets, carrier, tank_q, NOISE_FACTOR_DB, power, temperature)
    fm = np.array([budget.fm_noise(offset, gain, value) for offset, value in zip(offsets, density)])
    return leeson, fm, 10 * np.log10(10 ** (leeson / 10) + 10 ** (fm / 10))


def write_curve(offsets, leeson, fm, free, locked):
    """Write the phase-noise curve that the datasheet draws."""
    path = testbench.run_folder("phase_noise") / "phase_noise.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("offset_hz", "leeson_dbc", "fm_dbc", "free_dbc", "locked_dbc"))
        for row in zip(offsets, leeson, fm, free, locked):
            writer.writerow(f"{value:.6g}" for value in row)
    print(f"model: wrote the phase-noise curve to {path}", flush=True)


def search_code():
    """The tuning bench's bank code search, on the same oscillating runs."""
    results = {}

    def measure_code(code):
        if code not in results:
            print(f"model: code search, code {code} at {LOW_VOLTS} V and {HIGH_VOLTS} V", flush=True)
            low = testbench.oscillate(f"code{code}_low", vtune=LOW_VOLTS, code=code, stop=STOP)
            high = testbench.oscillate(f"code{code}_high", vtune=HIGH_VOLTS, code=code, stop=STOP)
            results[code] = (low, high)
            print(f"model: code {code} spans {low['f_hz'] / 1e9:.4f} to {high['f_hz'] / 1e9:.4f} GHz", flush=True)

    code = 8
    for _ in range(SEARCH_STEPS):
        measure_code(code)
        following = next_code(code, results)
        if following == code or following in results:
            break
        code = following
    best = max(results, key=lambda c: margin(results[c]))
    return best, results[best]


def main():
    corner = testbench.corner()
    osdi = compile_model()

    # bank code
    code, (low, high) = search_code()
    print(f"model: bank code {code}, as the tuning bench's search picks it", flush=True)

    # device fits
    tank = tank_level()
    devices = measure_devices(tank)

    # operating points and the passive tank
    vvar, tail, running_bias = operating_point(code)
    bias = testbench.operating_point("bias", FIT_VOLTS, code)
    passive = passive_tank(code, bias)
    matrix, passive_bias = passive_matrix(code, bias, passive[0])
    active = active_tank(code)

    # Fit C(V) over the tuning range's bias widened by a side's largest peak swing
    reach = max(low["vdiff_pk_v"], high["vdiff_pk_v"]) / 2
    varactor = vco_model.fit_polynomial(devices["volts"], devices["capacitance"], vvar - TUNING[-1] - reach, vvar - TUNING[0] + reach)
    print(f"model: C-V of one half fitted over {varactor.low:.3f} to {varactor.high:.3f} V, degree {len(varactor.coefficients) - 1}", flush=True)

    # pair fits
    pair = measure_pair(running_bias, passive_bias, passive[0])
    transistor = vco_model.fit_pair_current(PAIR_GATE_VOLTS, PAIR_DRAIN_VOLTS, pair["current"], (*running_bias, tail))
    gds = vco_model.output_conductance(pair["running"])
    print(f"model: pair current fitted over vgs {PAIR_GATE_VOLTS[0]} to {PAIR_GATE_VOLTS[-1]} V at vds {running_bias[1]:.3f} V", flush=True)
    charges = {}
    for prefix, name, across in (("gs", "cgs", "vgs"), ("gd", "cgd", "vgd"), ("ds", "cds", "vds")):
        keep = pair[across] >= DRAIN_FIT_VOLTS if across == "vds" else np.ones(pair[across].size, dtype=bool)
        curve = vco_model.fit_pair_capacitance(pair[across][keep], pair[name][keep], name)
        charges.update({f"{prefix}_{key}": value for key, value in curve.parameters().items()})
    print(f"model: pair capacitances fitted over vgs {pair['vgs'][0]} to {pair['vgs'][-1]} V and vds {DRAIN_FIT_VOLTS} to {pair['vds'][-1]} V", flush=True)

    # fixed parts of the passive tank
    parts = {"l": tank["l"], "rs": tank["rs"] + devices["track"]}
    parts.update({name: devices[name] for name in ("cmim", "rbias", "cwire", "csuba", "csubb")})
    network = {name: pair[name] for name in ("c1", "c2", "cc", "rg")}
    bias_volts = vvar - FIT_VOLTS
    omega = 2 * math.pi * passive[0]
    known = vco_model.known_matrix(omega, parts, varactor, bias_volts, network, pair["passive"])
    fitted = vco_model.fit_network(omega, matrix, known)
    parameters = {**parts, **fitted, **network, "itail": tail, **transistor.parameters(), "gds": gds, **charges, **varactor.parameters()}
    running = vco_model.pair_capacitances(pair["running"], omega)
    pair_gm = float(pair["running"][vco_model.TANK, vco_model.GATE].real)
    model_gm = transistor.transconductance(running_bias[0])

    # comparison
    transistors = {LOW_VOLTS: low, HIGH_VOLTS: high}
    rows = []
    for volts in TUNING:
        print(f"model: model and transistors at {volts} V", flush=True)
        model = run_model(osdi, parameters, vvar, volts, f"model_{volts:.1f}".replace(".", "v"))
        if volts not in transistors:
            transistors[volts] = testbench.oscillate(f"transistors_{volts:.1f}".replace(".", "v"), vtune=volts, code=code, stop=STOP)
        circuit = transistors[volts]
        error = (model["f_hz"] - circuit["f_hz"]) / circuit["f_hz"] * 100
        rows.append((volts, model, circuit, error))
        print(
            f"model: {volts:.1f} V model {model['f_hz'] / 1e9:.5f} GHz {model['vdiff_pk_v']:.3f} V, "
            f"transistors {circuit['f_hz'] / 1e9:.5f} GHz {circuit['vdiff_pk_v']:.3f} V, error {error:+.3f}%",
            flush=True,
        )

    # control line noise and local gain
    noise_offsets, density, local_gain = close_in(osdi, parameters, vvar, code)

    # gain
    model_gains = [(b[1]["f_hz"] - a[1]["f_hz"]) / (b[0] - a[0]) for a, b in zip(rows, rows[1:])]
    circuit_gains = [(b[2]["f_hz"] - a[2]["f_hz"]) / (b[0] - a[0]) for a, b in zip(rows, rows[1:])]

    # phase noise at mid tuning
    middle = next(row for row in rows if row[0] == FIT_VOLTS)
    carrier, swing = middle[1]["f_hz"], middle[1]["vdiff_pk_v"]
    carrier_omega = 2 * math.pi * carrier

    # Take the tank node's loss with the pair off, its capacitances moved to the carrier
    device = pair["passive"].real + 1j * pair["passive"].imag * carrier_omega / omega
    conductance = vco_model.side_loss(carrier_omega, parts, varactor, bias_volts, network, device, fitted)
    tank_q = vco_model.quality(carrier, conductance, parts["l"])
    power = budget.signal_power(swing, 2 / conductance)
    temperature = testbench.kelvin()
    in_loop = budget.in_loop_noise(DETECTOR_NOISE_DBC, REFERENCE_HZ, DIVIDER)
    leeson, fm, free = free_running(noise_offsets, density, local_gain, carrier, tank_q, power, temperature)
    crossover = budget.curve_crossover(noise_offsets, free, in_loop)
    rms = budget.curve_integrated_phase(noise_offsets, free, in_loop, crossover)
    locked = np.where(noise_offsets <= crossover, in_loop, free)
    write_curve(noise_offsets, leeson, fm, free, locked)

    # Keep the figures of the Leeson term alone beside them
    leeson_crossover = budget.crossover(carrier, tank_q, NOISE_FACTOR_DB, power, in_loop, temperature)
    leeson_rms = budget.integrated_phase(in_loop, leeson_crossover)

    worst = max(rows, key=lambda row: abs(row[3]))
    print(f"model: corner {corner}, largest frequency error at {worst[0]:.1f} V")
    print(f"bank_code = {code}")
    for name, value in parameters.items():
        print(f"fit_{name} = {value:.6g}")
    print(f"vvar_v = {vvar:.4f}")
    print(f"pair_vgs_v = {running_bias[0]:.4f}")
    print(f"pair_vds_v = {running_bias[1]:.4f}")
    print(f"pair_gm_ms = {pair_gm * 1e3:.3f}")
    print(f"model_gm_ms = {model_gm * 1e3:.3f}")
    for name, value in running.items():
        print(f"pair_{name}_ff = {value * 1e15:.2f}")
    print(f"passive_f_ghz = {passive[0] / 1e9:.5f}")
    print(f"active_f_ghz = {active[0] / 1e9:.5f}")
    for volts, model, circuit, error in rows:
        label = f"{volts:.1f}".replace(".", "v")
        print(f"f_model_{label}_ghz = {model['f_hz'] / 1e9:.5f}")
        print(f"f_transistors_{label}_ghz = {circuit['f_hz'] / 1e9:.5f}")
        print(f"swing_model_{label}_v = {model['vdiff_pk_v']:.4f}")
        print(f"swing_transistors_{label}_v = {circuit['vdiff_pk_v']:.4f}")
        print(f"error_{label}_pct = {error:.4f}")
    print(f"gain_model_max_mhz_per_v = {max(model_gains) / 1e6:.1f}")
    print(f"gain_transistors_max_mhz_per_v = {max(circuit_gains) / 1e6:.1f}")
    print(f"pn_carrier_ghz = {carrier / 1e9:.5f}")
    print(f"pn_swing_v = {swing:.4f}")
    print(f"pn_rp_diff_ohm = {2 / conductance:.1f}")
    print(f"pn_tank_q = {tank_q:.3f}")
    print(f"pn_noise_factor_db = {NOISE_FACTOR_DB:.1f}")
    print(f"pn_temperature_k = {temperature:.2f}")
    print(f"local_gain_mhz_per_v = {local_gain / 1e6:.2f}")
    for offset, label in zip(OFFSETS, LABELS):
        control = testbench.density_at(noise_offsets, density, offset)
        print(f"control_noise_{label}_nv = {math.sqrt(control) * 1e9:.3f}")
        print(f"leeson_{label}_dbc = {budget.curve_level(noise_offsets, leeson, offset):.2f}")
        print(f"fm_{label}_dbc = {budget.curve_level(noise_offsets, fm, offset):.2f}")
        print(f"pn_{label}_dbc = {budget.curve_level(noise_offsets, free, offset):.2f}")
    print(f"in_loop_dbc = {in_loop:.2f}")
    print(f"crossover_khz = {crossover / 1e3:.1f}")
    print(f"rms_phase_deg = {rms:.4f}")
    print(f"leeson_crossover_khz = {leeson_crossover / 1e3:.1f}")
    print(f"leeson_rms_phase_deg = {leeson_rms:.4f}")
    print(f"f_error_pct = {abs(worst[3]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, NetlistError, ValueError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
