"""Kit varactor multipliers"""

import pytest

from colpitts import spice

FREQUENCY = 100e6

# The gate-to-substrate capacitor of one cap_var_lvt, which vm leaves out
FIXED_PER_UNIT = 0.15e-15

WRITINGS = {
    "m2": "Xv{n} gate{n} well 0 sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=2",
    "vm2": "Xv{n} gate{n} well 0 sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=2",
    "two": "Xv{n}a gate{n} well 0 sky130_fd_pr__cap_var_lvt w=2 l=0.18\nXv{n}b gate{n} well 0 sky130_fd_pr__cap_var_lvt w=2 l=0.18",
}


def deck():
    lines = ["* kit varactor multipliers", spice.header("tt"), "Vwell well 0 0.6"]
    for n, (name, writing) in enumerate(WRITINGS.items()):
        lines.append(f"Vgate{n} gate{n} 0 dc 0.8 ac 1")
        lines.append(writing.format(n=n))
    lines += [
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
    ]
    for n, name in enumerate(WRITINGS):
        lines.append(f"let c_{name} = -imag(i(Vgate{n}))/(2*pi*{FREQUENCY:g})")
        lines.append(f"print c_{name}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read(log):
    found = {}
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].startswith("c_"):
            found[words[0][2:]] = float(words[1])
    return found


def test_m_counts_every_unit_and_vm_drops_the_fixed_capacitor(tmp_path):
    log = spice.run(deck(), tmp_path, name="multipliers")
    capacitance = read(log)
    assert set(capacitance) == set(WRITINGS), f"unparsed ngspice output, read {capacitance}"
    for name, value in capacitance.items():
        print(f"{name}: {value * 1e15:.4f} fF")
    print(f"two instances less m = 2: {(capacitance['two'] - capacitance['m2']) * 1e15:+.4f} fF")
    print(f"m = 2 less vm = 2: {(capacitance['m2'] - capacitance['vm2']) * 1e15:+.4f} fF")
    assert capacitance["m2"] == pytest.approx(capacitance["two"], rel=1e-6)
    assert capacitance["m2"] - capacitance["vm2"] == pytest.approx(FIXED_PER_UNIT, rel=0.1)
