# Phase-noise bench

import math
import sys

from colpitts import budget, spice, testbench
from colpitts.measure import MeasurementError

OFFSETS = (10e3, 100e3, 1e6)
VTUNE = 0.8
CODE = 8
GAIN_STEP = 0.05
LABELS = {10e3: "10khz", 100e3: "100khz", 1e6: "1mhz"}


def active_noise(f0):
    """Differential noise current of AC-shorted tank nodes, in A²/Hz, in all and from the tank's own losses.

    Large capacitors to vdd short both tank nodes at the carrier, and 0 V sources
    in series read the currents. The output is half their difference. The tank's
    share is every device of the tank level except the pair's two transistors.
    """
    extra = (
        "Cshortp xvco.tankp shortp 1u\nVshortp shortp vdd 0\n"
        "Cshortn xvco.tankn shortn 1u\nVshortn shortn vdd 0\n"
        "Hdiff idiff 0 poly(2) Vshortp Vshortn 0 0.5 -0.5\n"
        f"{testbench.NOISE_INPUT}"
    )
    analysis = f"noise v(idiff) Vnoise_input lin 1 {f0} {f0} 1\nsetplot noise1\nprint all"
    log = spice.run(testbench.vco_deck(analysis, VTUNE, CODE, extra=extra), testbench.run_folder("tank_noise"))
    total, devices = spice.noise_contributions(log)
    pair = [f".{path}." for path in testbench.pair_devices()]
    found = [name for name in devices if any(device in f".{name.lower()}." for device in pair)]
    if len(found) != len(pair):
        raise spice.SimulationError(f"the noise summary holds {len(found)} of the pair's {len(pair)} transistors")
    tank = sum(value for name, value in devices.items() if ".xvco.xtank." in f".{name}." and name not in found)
    return total, tank


def passive_tank(bias, f0):
    """Differential Rp and loaded Q of the tank with the pair off, at the passive resonance."""
    frequency, impedance = testbench.impedance(
        lambda analysis: testbench.tank_deck(analysis, VTUNE, CODE, bias, "differential"), "passive", "differential"
    )
    resonance, conductance = testbench.resonance(frequency, impedance)
    parallel = 1 / conductance
    quality = parallel / (2 * math.pi * resonance * 6.4e-9)
    return resonance, parallel, quality


def main():
    corner = testbench.corner()
    temperature = testbench.kelvin()

    print("noise: oscillating run for swing and carrier", flush=True)
    running = testbench.oscillate("oscillate", VTUNE, CODE, stop=100e-9)
    f0, swing = running["f_hz"], running["vdiff_pk_v"]

    print("noise: passive tank for Rp and Q", flush=True)
    bias = testbench.operating_point("bias", VTUNE, CODE)
    resonance, parallel, quality = passive_tank(bias, f0)

    print("noise: .noise of the circuit into the shorted tank", flush=True)
    injected, tank = active_noise(f0)
    factor = 1 + (injected - tank) * parallel / (4 * budget.BOLTZMANN * temperature)

    print("noise: two runs for the local gain", flush=True)
    gain = testbench.local_gain(VTUNE, CODE, GAIN_STEP)

    print("noise: .noise of the varactor control from 1 kHz to 10 MHz", flush=True)
    frequency, density = testbench.control_noise("control_noise", VTUNE, CODE)

    print("noise: the largest parts of the control noise at 100 kHz", flush=True)
    total, devices = testbench.control_contributions("control_parts", 100e3, VTUNE, CODE)
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:5]:
        print(f"noise:   {name} {math.sqrt(value) * 1e9:.2f} nV/rtHz, {value / total * 100:.1f}%")

    power = budget.signal_power(swing, parallel)
    terms = {}
    for offset in OFFSETS:
        control = testbench.density_at(frequency, density, offset)
        leeson = budget.leeson(offset, f0, quality, 10 * math.log10(factor), power, temperature)
        terms[offset] = (control, leeson, budget.fm_noise(offset, gain, control))

    print("noise: pn_1mhz_dbc is a Leeson estimate from .noise and the tank Q, not a periodic noise analysis")
    print(f"noise: noise_factor_db counts the active circuit alone. The tank's own loss noise, {tank / injected * 100:.1f}% "
          "of the shorted-tank .noise, is taken out, since the 1 in the noise factor already stands for it")
    for offset, (control, leeson, fm) in terms.items():
        print(f"noise: at {offset / 1e3:g} kHz, control {math.sqrt(control) * 1e9:.2f} nV/rtHz, "
              f"FM term {fm:.2f} dBc/Hz, Leeson term {leeson:.2f} dBc/Hz")
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"vdiff_pk_v = {swing:.4f}")
    print(f"vcm_pk_v = {running['vcm_pk_v']:.4f}")
    print(f"tank_f_ghz = {resonance / 1e9:.5f}")
    print(f"rp_diff_ohm = {parallel:.1f}")
    print(f"tank_q = {quality:.3f}")
    print(f"noise_factor_db = {10 * math.log10(factor):.2f}")
    print(f"tank_noise_pct = {tank / injected * 100:.2f}")
    print(f"local_gain_mhz_per_v = {gain / 1e6:.1f}")
    for offset, (control, leeson, fm) in terms.items():
        label = LABELS[offset]
        print(f"control_noise_{label}_nv = {math.sqrt(control) * 1e9:.3f}")
        print(f"leeson_{label}_dbc = {leeson:.2f}")
        print(f"fm_{label}_dbc = {fm:.2f}")
    print(f"fm_over_leeson_100khz_db = {terms[100e3][2] - terms[100e3][1]:.2f}")
    print(f"pn_1mhz_dbc = {budget.add_dbc(terms[1e6][1], terms[1e6][2]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"noise: failed: {error}", file=sys.stderr)
        sys.exit(1)
