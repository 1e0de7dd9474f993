import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from essaline import rawfile
from essaline.rawfile import RawFileError

CASES = Path(__file__).parent / "cases"
TAU = 1e-9
STEP_AT = 1.0005e-9


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Raw files of the RC step deck, written by ngspice in both formats."""
    folder = tmp_path_factory.mktemp("rc_step")
    subprocess.run(["ngspice", "-b", str(CASES / "rc_step.sp")], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return folder


def rc_answer(time):
    return 1 - np.exp(-(time - STEP_AT) / TAU)


def corrupt(source, target, edit):
    target.write_bytes(edit(source.read_bytes()))
    return target


# known answer

@pytest.mark.parametrize("name", ["rc_step_binary.raw", "rc_step_ascii.raw"])
def test_rc_step(runs, name):
    vectors = rawfile.read(runs / name)

    assert list(vectors) == ["time", "v(in)", "v(out)", "i(v1)"]
    time = vectors["time"]
    assert time[-1] == pytest.approx(5e-9)
    for probe in (1.5e-9, 2e-9, 4e-9):
        assert np.interp(probe, time, vectors["v(out)"]) == pytest.approx(rc_answer(probe), rel=0.01)

    # Current flows out of the source's positive node, so ngspice reports it negative.
    late = time > 1.5e-9
    expected = -(vectors["v(in)"] - vectors["v(out)"]) / 1e3
    assert np.allclose(vectors["i(v1)"][late], expected[late], rtol=1e-3, atol=1e-9)


def test_formats_agree(runs):
    binary = rawfile.read(runs / "rc_step_binary.raw")
    ascii = rawfile.read(runs / "rc_step_ascii.raw")
    for name in binary:
        assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=1e-24)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_last_plot_is_read(runs, tmp_path, kind):
    full = (runs / f"rc_step_{kind}.raw").read_bytes()
    short = (runs / f"rc_short_{kind}.raw").read_bytes()

    (tmp_path / "full_last.raw").write_bytes(short + full)
    (tmp_path / "short_last.raw").write_bytes(full + short)
    assert rawfile.read(tmp_path / "full_last.raw")["time"][-1] == pytest.approx(5e-9)
    assert rawfile.read(tmp_path / "short_last.raw")["time"][-1] == pytest.approx(3e-9)


# missing and garbled files

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot be read"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(tmp_path / "empty.raw")


def test_garbled_header_case():
    with pytest.raises(RawFileError, match="garbled variable line"):
        rawfile.read(CASES / "garbled_header_raw.txt")


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_header(runs, tmp_path, kind):
    path = corrupt(runs / f"rc_step_{kind}.raw", tmp_path / "cut.raw", lambda data: data[:150])
    with pytest.raises(RawFileError, match="cut short"):
        rawfile.read(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_garbled_count(runs, tmp_path, kind):
    path = corrupt(runs / f"rc_step_{kind}.raw", tmp_path / "count.raw",
                   lambda data: data.replace(b"No. Variables: 4", b"No. Variables: four"))
    with pytest.raises(RawFileError, match="garbled variable or point count"):
        rawfile.read(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_short_data(runs, tmp_path, kind):
    path = corrupt(runs / f"rc_step_{kind}.raw", tmp_path / "short.raw", lambda data: data[:-200])
    with pytest.raises(RawFileError, match="promises"):
        rawfile.read(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_complex_data(runs, tmp_path, kind):
    def edit(data):
        data = data.replace(b"Flags: real", b"Flags: complex")
        if kind == "binary":
            header, _, values = data.partition(b"Binary:\n")
            doubled = np.repeat(np.frombuffer(values, dtype="<f8"), 2)
            return header + b"Binary:\n" + doubled.tobytes()
        return data

    path = corrupt(runs / f"rc_step_{kind}.raw", tmp_path / "complex.raw", edit)
    with pytest.raises(RawFileError, match="complex"):
        rawfile.read(path)


def test_time_going_back(runs, tmp_path):
    def edit(data):
        header, _, values = data.partition(b"Binary:\n")
        table = np.frombuffer(values, dtype="<f8").reshape(-1, 4).copy()
        table[[100, 101], 0] = table[[101, 100], 0]
        return header + b"Binary:\n" + table.tobytes()

    path = corrupt(runs / "rc_step_binary.raw", tmp_path / "backwards.raw", edit)
    with pytest.raises(RawFileError, match="time does not increase after point 100"):
        rawfile.read(path)


def test_ascii_field_not_a_number(runs, tmp_path):
    def edit(data):
        lines = data.split(b"\n")
        index = lines.index(b"Values:") + 7
        lines[index] = b"\t6.3x1e-01"
        return b"\n".join(lines)

    path = corrupt(runs / "rc_step_ascii.raw", tmp_path / "field.raw", edit)
    with pytest.raises(RawFileError, match="not a number"):
        rawfile.read(path)


def test_trailing_bytes(runs, tmp_path):
    path = corrupt(runs / "rc_step_binary.raw", tmp_path / "tail.raw",
                   lambda data: data + struct.pack("<4d", 1, 2, 3, 4))
    with pytest.raises(RawFileError, match="are not a new plot"):
        rawfile.read(path)


def test_not_a_transient(runs, tmp_path):
    path = corrupt(runs / "rc_step_ascii.raw", tmp_path / "sweep.raw",
                   lambda data: data.replace(b"\t0\ttime\ttime", b"\t0\tv-sweep\tvoltage"))
    with pytest.raises(RawFileError, match="not a transient"):
        rawfile.read(path)
