"""Noise contributions by device"""

import pytest

from colpitts import spice

# Three resistors on one node, two of them inside xtank: 1k and 2k in, 1k out
DECK = """* noise split
.subckt pair a b
r1 a b 1k
r2 b 0 2k
.ends
xtank in out pair
v1 in 0 dc 0 ac 1
r3 out 0 1k
.control
noise v(out) v1 lin 1 1meg 1meg 1
setplot noise1
print all
.endc
.end
"""


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    return spice.run(DECK, tmp_path_factory.mktemp("noise"), name="split")


def test_share_of_the_subcircuit(log):
    total, devices = spice.noise_contributions(log)
    inside = sum(value for name, value in devices.items() if ".xtank." in f".{name}.")
    expected_total = 4 * 1.380649e-23 * 300.15 * (1 / 1e3 + 1 / 2e3 + 1 / 1e3) * 400 ** 2
    print(f"{len(devices)} devices, total {total:.4e} V2/Hz against {expected_total:.4e}, xtank share {inside / total:.4f}")
    assert sorted(devices) == ["r.xtank.r1", "r.xtank.r2", "r3"]
    assert total == pytest.approx(expected_total, rel=1e-3)
    assert inside / total == pytest.approx(0.6, rel=1e-6)


def test_missing_total_fails(log):
    cut = "\n".join(line for line in log.splitlines() if "onoise_spectrum" not in line)
    with pytest.raises(spice.SimulationError, match="no onoise_spectrum"):
        spice.noise_contributions(cut)
    print("a log without the total fails")


def test_missing_device_fails(log):
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("onoise_r3 "))
    with pytest.raises(spice.SimulationError, match="adds to"):
        spice.noise_contributions(cut)
    print("a log that lost one device's line fails")


def test_log_without_summary_fails():
    with pytest.raises(spice.SimulationError, match="no device contributions"):
        spice.noise_contributions("onoise_spectrum = 1e-9\n")
    print("a total with no summary fails")
