"""Varactor mismatch scale"""

import pytest

from colpitts import spice
from layout.varactor_scale import scale

FREQUENCY = 1.76e9
BIASES = (-0.6, 0.2, 0.8)
UNITS = 170


def test_multiplied_varactors_take_vm_and_the_fixed_capacitors():
    text = (
        ".subckt core gate well vss\n"
        "X0 gate well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=170\n"
        "X1 gate well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=1\n"
        "X2 gate vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4\n"
        ".ends core\n"
    )
    scaled, count = scale(text)
    lines = scaled.splitlines()
    print("\n".join(lines))
    assert count == 1
    assert "X0 gate well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=170" in lines
    assert "CX0_gate gate vss 2.535e-14" in lines
    assert "CX0_well well vss 2.535e-14" in lines
    assert "X1 gate well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=1" in lines
    assert "X2 gate vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4" in lines


def test_a_varactor_with_two_multipliers_fails():
    with pytest.raises(ValueError, match="single m="):
        scale("X0 gate well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=170 m=2\n")
    print("an instance with two m= is refused")


def deck():
    """One half as m=170 and in the vm form, each at three gate-to-well biases."""
    lines = ["* varactor mismatch scale", spice.header("tt"), "Vwell well 0 0.6"]
    vm, _ = scale("\n".join(f"Xs{n} gates{n} well 0 sky130_fd_pr__cap_var_lvt w=2 l=0.18 m={UNITS}" for n in range(len(BIASES))))
    for n, bias in enumerate(BIASES):
        lines.append(f"Vgatem{n} gatem{n} 0 dc {0.6 + bias} ac 1")
        lines.append(f"Xm{n} gatem{n} well 0 sky130_fd_pr__cap_var_lvt w=2 l=0.18 m={UNITS}")
        lines.append(f"Vgates{n} gates{n} 0 dc {0.6 + bias} ac 1")
    lines += [vm, ".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for n in range(len(BIASES)):
        for form in ("m", "s"):
            lines.append(f"let y{form}{n} = -i(Vgate{form}{n})")
            lines.append(f"let c{form}{n} = imag(y{form}{n})/(2*pi*{FREQUENCY:g})")
            lines.append(f"let q{form}{n} = imag(y{form}{n})/real(y{form}{n})")
            lines.append(f"print c{form}{n} q{form}{n}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def test_vm_form_has_the_same_capacitance_and_q_at_three_biases(tmp_path):
    log = spice.run(deck(), tmp_path, name="scale")
    found = {}
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0][:1] in "cq" and words[0][1:2] in "ms":
            found[words[0]] = float(words[1])
    assert len(found) == 4 * len(BIASES), f"unparsed ngspice output, read {found}"
    for n, bias in enumerate(BIASES):
        print(f"{bias:+.1f} V: m {found[f'cm{n}'] * 1e15:.3f} fF Q {found[f'qm{n}']:.2f}, "
              f"vm {found[f'cs{n}'] * 1e15:.3f} fF Q {found[f'qs{n}']:.2f}")
        assert found[f"cs{n}"] == pytest.approx(found[f"cm{n}"], rel=1e-4)
        assert found[f"qs{n}"] == pytest.approx(found[f"qm{n}"], rel=1e-3)
    assert found["cm2"] > 1.5 * found["cm0"], "the biases must span the varactor's C-V"
