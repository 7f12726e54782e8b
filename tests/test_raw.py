"""Raw file tests"""

import numpy as np
import pytest

from ragsensewake import raw
from ragsensewake.raw import RawFileError


@pytest.fixture
def written(ngspice, tmp_path):
    ngspice("raw_rc.cir", tmp_path)
    return tmp_path / "raw_rc_binary.raw", tmp_path / "raw_rc_ascii.raw"


def parse_ascii(path):
    """Parse an ascii raw file by hand, independent of the package."""
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    table = np.array(numbers).reshape(-1, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def test_binary_and_ascii_agree(written):
    binary, ascii_file = written
    print(f"reading {binary.name} and {ascii_file.name} written by one ngspice run")
    from_binary = raw.read(binary)
    from_ascii = raw.read(ascii_file)
    by_hand = parse_ascii(ascii_file)
    assert sorted(from_binary) == sorted(by_hand) == sorted(from_ascii)
    assert len(by_hand["time"]) > 100
    for name, wave in by_hand.items():
        np.testing.assert_allclose(from_ascii[name], wave, rtol=0, atol=0)
        np.testing.assert_allclose(from_binary[name], wave, rtol=1e-13, atol=1e-20)


def test_waveform_is_the_circuit(written):
    print("v(neg) is -0.5 v(out) and the input step reaches 1.8 V")
    waves = raw.read(written[0])
    np.testing.assert_allclose(raw.vector(waves, "v(neg)"), -0.5 * raw.vector(waves, "out"), atol=1e-12)
    assert raw.vector(waves, "v(in)").max() == pytest.approx(1.8)
    assert raw.vector(waves, "time")[-1] == pytest.approx(8e-9)


def test_missing_vector_fails(written):
    waves = raw.read(written[0])
    with pytest.raises(RawFileError, match="v\\(nosuch\\)"):
        raw.vector(waves, "v(nosuch)")


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_truncated_file_fails(written, tmp_path, which):
    data = written[which].read_bytes()
    header = data.index(b"Binary:\n" if which == 0 else b"Values:\n") + 8
    for cut in (header + (len(data) - header) // 2, header + 10):
        damaged = tmp_path / f"truncated_{which}_{cut}.raw"
        damaged.write_bytes(data[:cut])
        print(f"reading {damaged.name}, cut to {cut} of {len(data)} bytes")
        with pytest.raises(RawFileError):
            raw.read(damaged)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pints:"),
    (b"No. Variables: 5", b"No. Variables: 7"),
    (b"Variables:\n", b"Variable list\n"),
    (b"Binary:\n", b"Data:\n"),
], ids=["points", "variable count", "variable list", "data marker"])
def test_garbled_header_fails(written, tmp_path, old, new):
    data = written[0].read_bytes()
    assert old in data
    damaged = tmp_path / "garbled.raw"
    damaged.write_bytes(data.replace(old, new, 1))
    print(f"reading a header with {old!r} changed to {new!r}")
    with pytest.raises(RawFileError):
        raw.read(damaged)


def test_noise_and_empty_files_fail(tmp_path):
    for name, content in (("empty.raw", b""), ("noise.raw", bytes(range(256)) * 40)):
        path = tmp_path / name
        path.write_bytes(content)
        print(f"reading {name}")
        with pytest.raises(RawFileError):
            raw.read(path)
    with pytest.raises(RawFileError):
        raw.read(tmp_path / "absent.raw")
