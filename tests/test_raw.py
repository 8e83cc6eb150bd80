"""Binary raw files"""

import numpy as np
import pytest

from colpitts import spice

DECK = """* raw file
v1 a 0 sin(0 0.5 1g)
r1 a 0 1k
.control
tran 5p 4n 0 5p
let doubled = 2 * v(a)
set filetype={kind}
write wave.raw v(a) doubled
.endc
.end
"""


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    spice.run(DECK.format(kind="binary"), folder, name="binary")
    return folder / "wave.raw"


def test_read_raw_known_sine(written):
    time, (line, doubled) = spice.read_raw(written, ["v(a)", "DOUBLED"])
    expected = 0.5 * np.sin(2 * np.pi * 1e9 * time)
    print(f"read {time.size} points to {time[-1] * 1e9:.2f} ns, peak {line.max():.4f} V")
    assert time[0] == 0 and time[-1] == pytest.approx(4e-9)
    assert np.all(np.diff(time) > 0)
    assert np.allclose(line, expected, rtol=0, atol=1e-9)
    assert np.allclose(doubled, 2 * expected, rtol=0, atol=2e-9)


def test_read_raw_fails_on_a_missing_vector(written):
    with pytest.raises(spice.SimulationError, match="no vector v\\(b\\)"):
        spice.read_raw(written, ["v(a)", "v(b)"])
    print("a vector that was not written fails")


def test_read_raw_fails_on_a_cut_file(written, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(written.read_bytes()[:-12])
    with pytest.raises(spice.SimulationError, match="bytes of data"):
        spice.read_raw(cut, ["v(a)"])
    header = tmp_path / "header.raw"
    header.write_bytes(written.read_bytes().split(b"Binary:")[0])
    with pytest.raises(spice.SimulationError, match="no binary block"):
        spice.read_raw(header, ["v(a)"])
    print("a file cut short and a header alone fail")


def test_read_raw_fails_on_ascii_and_absent_files(tmp_path):
    spice.run(DECK.format(kind="ascii"), tmp_path, name="ascii")
    with pytest.raises(spice.SimulationError, match="ASCII"):
        spice.read_raw(tmp_path / "wave.raw", ["v(a)"])
    with pytest.raises(spice.SimulationError, match="no raw file"):
        spice.read_raw(tmp_path / "absent.raw", ["v(a)"])
    print("an ASCII raw file and an absent file fail")
