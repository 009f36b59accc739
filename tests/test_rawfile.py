"""Raw file reader tests"""

import math
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from jurtex import rawfile
from jurtex.rawfile import RawFileError

CASES = Path(__file__).parent / "cases"
RESISTANCE = 1e3
CAPACITANCE = 1e-12


def write_raw_files():
    """Run the case deck in a scratch folder, where it writes one binary and one ascii raw file"""
    folder = Path(tempfile.mkdtemp(prefix="rawfile_"))
    shutil.copy(CASES / "rawfile_rc.sp", folder)
    print(f"rawfile: running the RC case deck in {folder}")
    subprocess.run(["ngspice", "-b", "rawfile_rc.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    return folder / "rc_binary.raw", folder / "rc_ascii.raw"


BINARY, ASCII = write_raw_files()


def rc_step(t):
    """RC response to the deck's 0 to 1 V ramp from 1 ns to 1.1 ns"""
    tau = RESISTANCE * CAPACITANCE
    rise = 100e-12
    return 1 - (tau / rise) * (math.exp(rise / tau) - 1) * math.exp(-(t - 1e-9) / tau)


@pytest.mark.parametrize("path", [BINARY, ASCII], ids=["binary", "ascii"])
def test_transient_plot(path):
    plot = rawfile.read(path, "transient")
    assert plot.names() == ["time", "v(in)", "v(out)", "i(v1)"]
    time = plot["time"]
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(4e-9)
    assert np.all(np.diff(time) > 0)

    # Check the pulse top and the RC charge
    assert np.interp(2e-9, time, plot["v(in)"]) == pytest.approx(1.0)
    assert np.interp(2.5e-9, time, plot["v(out)"]) == pytest.approx(rc_step(2.5e-9), abs=1e-3)

    # Check the source current sign, negative while it charges the capacitor
    expected = -(plot["v(in)"] - plot["v(out)"]) / RESISTANCE
    assert np.allclose(plot["i(v1)"], expected, rtol=0, atol=1e-12)
    assert plot["i(v1)"].min() < -5e-4


@pytest.mark.parametrize("path", [BINARY, ASCII], ids=["binary", "ascii"])
def test_ac_plot(path):
    plot = rawfile.read(path, 1)
    assert plot.complex
    frequency = plot["frequency"]
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e6)
    assert frequency[-1] == pytest.approx(1e10)
    response = plot["v(out)"] / plot["v(in)"]
    expected = 1 / (1 + 2j * np.pi * frequency * RESISTANCE * CAPACITANCE)
    assert np.allclose(response, expected, rtol=1e-9, atol=0)
    assert response[-1].imag < 0


def test_binary_and_ascii_agree():
    for binary, ascii in zip(rawfile.read_plots(BINARY), rawfile.read_plots(ASCII)):
        assert binary.name == ascii.name
        for name in binary.names():
            assert np.allclose(binary[name], ascii[name], rtol=1e-14, atol=1e-300)


def test_name_spellings():
    plot = rawfile.read(BINARY)
    assert plot["out"] is plot["v(out)"]
    assert plot["V(OUT)"] is plot["v(out)"]
    assert plot["v1#branch"] is plot["i(v1)"]
    assert "v(nowhere)" not in plot


def test_missing_vector_names_file_and_vector():
    plot = rawfile.read(BINARY)
    with pytest.raises(RawFileError, match=r"rc_binary\.raw.*v\(nowhere\)"):
        plot["v(nowhere)"]


def test_missing_plot():
    with pytest.raises(RawFileError, match="noise"):
        rawfile.read(BINARY, "noise")
    with pytest.raises(RawFileError):
        rawfile.read(BINARY, 2)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="absent.raw"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(path)


@pytest.mark.parametrize("source", [BINARY, ASCII], ids=["binary", "ascii"])
@pytest.mark.parametrize("keep", [0.2, 0.5, 0.98])
def test_truncated_file(tmp_path, source, keep):
    data = source.read_bytes()
    path = tmp_path / f"cut_{source.name}"
    path.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read_plots(path)


def garble(tmp_path, source, old, new):
    data = source.read_bytes()
    assert old in data
    path = tmp_path / f"garbled_{source.name}"
    path.write_bytes(data.replace(old, new, 1))
    return path


@pytest.mark.parametrize("source", [BINARY, ASCII], ids=["binary", "ascii"])
@pytest.mark.parametrize("old, new, problem", [
    (b"No. Variables: 4", b"No. Variables: four", "not a count"),
    (b"No. Variables: 4", b"No. Variables: 5", "variables"),
    (b"\t3\ti(v1)\tcurrent\n", b"", "variables"),
    (b"Flags: real", b"Flags: imaginary", "flags"),
    (b"No. Points: 73\n", b"", "No. Points"),
    (b"Plotname: Transient Analysis\n", b"Plotname Transient Analysis\n", "garbled header"),
], ids=["count", "variables", "variable line", "flags", "points", "header line"])
def test_garbled_header(tmp_path, source, old, new, problem):
    path = garble(tmp_path, source, old, new)
    with pytest.raises(RawFileError, match=problem):
        rawfile.read_plots(path)


@pytest.mark.parametrize("old, new, problem", [
    (b"\t1.000000000000000e+00\n", b"\t1.00000000000x000e+00\n", "garbled value"),
    (b"\n 5\t", b"\n 6\t", "expected point 5"),
    (b"\n 5\t", b"\n 5\t1.0 ", "expected point 5"),
    (b"\t1.000000000000000e+00,0.000000000000000e+00\n", b"\t1.0\n", "garbled value"),
    (b"\t1.000000000000000e+00\n", b"\tnan\n", "not finite"),
], ids=["number", "index", "extra field", "complex", "nan"])
def test_garbled_ascii_values(tmp_path, old, new, problem):
    path = garble(tmp_path, ASCII, old, new)
    with pytest.raises(RawFileError, match=problem):
        rawfile.read_plots(path)


def test_trailing_garbage(tmp_path):
    path = tmp_path / "trailing.raw"
    path.write_bytes(BINARY.read_bytes() + b"\x00\x13garbage without a header")
    with pytest.raises(RawFileError):
        rawfile.read_plots(path)


def test_garbled_binary_value(tmp_path):
    data = bytearray(BINARY.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8 * 5:start + 8 * 6] = np.array([np.inf]).astype("<f8").tobytes()
    path = tmp_path / "infinite.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="not finite"):
        rawfile.read_plots(path)
