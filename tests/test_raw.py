import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas.raw import RawError, read_raw, write_raw

CASES = Path(__file__).parent / "cases"
NAMES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]
FC = 1 / (2 * np.pi * 1e3 * 1e-12)

DAMAGED = [
    ("cut_ascii.raw", "truncated: 100 of 208 points"),
    ("cut_binary.raw", "binary block of plot 'Transient Analysis' is cut"),
    ("no_points.raw", "no 'No. Points' line"),
    ("no_variables.raw", "no Variables list"),
    ("bad_count.raw", "No. Variables is not a number: 'five'"),
    ("bad_value.raw", "point 10, variable v(inp): bad value '6.0000x0e-01'"),
]


@pytest.mark.parametrize("plotname", [None, "AC Analysis"])
def test_binary_and_ascii_agree(plotname):
    binary = read_raw(CASES / "rc_binary.raw", plotname)
    ascii_plot = read_raw(CASES / "rc_ascii.raw", plotname)

    assert binary.names == ascii_plot.names
    assert binary.flags == ascii_plot.flags
    assert len(binary) == len(ascii_plot)
    for name in binary.names:
        assert np.allclose(ascii_plot[name], binary[name], rtol=1e-14, atol=1e-300)


@pytest.mark.parametrize("filename", ["rc_binary.raw", "rc_ascii.raw"])
def test_transient_plot(filename):
    plot = read_raw(CASES / filename)

    assert plot.title.startswith("rc low-pass")
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == "real"
    assert plot.names == ["time"] + NAMES
    assert plot.types[:2] == ["time", "voltage"]
    assert len(plot) == 208

    time = plot["time"]
    assert time.dtype == float
    assert time[0] == 0 and time[-1] == pytest.approx(600e-9, rel=1e-12)
    assert np.all(np.diff(time) > 0)
    tone = 0.1 * np.sin(2 * np.pi * 5e6 * time)
    assert np.allclose(plot["v(inp)"], 0.6 + tone, rtol=0, atol=1e-12)
    assert np.allclose(plot["v(inn)"], 0.6 - tone, rtol=0, atol=1e-12)


@pytest.mark.parametrize("filename", ["rc_binary.raw", "rc_ascii.raw"])
def test_ac_plot(filename):
    plot = read_raw(CASES / filename, "ac analysis")

    assert plot.plotname == "AC Analysis"
    assert plot.flags == "complex"
    assert plot.names == ["frequency"] + NAMES
    assert len(plot) == 31

    freq = plot["frequency"]
    assert np.iscomplexobj(freq) and np.all(freq.imag == 0)
    assert np.allclose(freq.real, np.logspace(6, 9, 31), rtol=1e-12)
    expected = 0.5 / (1 + 1j * freq.real / FC)
    assert np.allclose(plot["v(outp)"], expected, rtol=1e-9)
    assert np.allclose(plot["v(outn)"], -expected, rtol=1e-9)


def test_names_ignore_case():
    plot = read_raw(CASES / "rc_binary.raw")

    assert np.array_equal(plot["V(OUTP)"], plot["v(outp)"])
    assert np.array_equal(plot["Time"], plot["time"])
    assert "V(Inn)" in plot and "v(mid)" not in plot


def test_missing_variable():
    plot = read_raw(CASES / "rc_ascii.raw")

    with pytest.raises(RawError, match=r"rc_ascii\.raw: no variable 'v\(mid\)'"):
        plot["v(mid)"]


def test_missing_plot():
    with pytest.raises(RawError, match="no plot named 'Noise Spectral Density Curves'"):
        read_raw(CASES / "rc_binary.raw", "Noise Spectral Density Curves")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.raw"

    with pytest.raises(RawError, match="absent.raw: no such file"):
        read_raw(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")

    with pytest.raises(RawError, match="empty.raw: no plot in file"):
        read_raw(path)


def test_raw_error_is_value_error():
    assert issubclass(RawError, ValueError)


@pytest.mark.parametrize("filename, message", DAMAGED)
def test_damaged_files(filename, message):
    with pytest.raises(RawError) as caught:
        read_raw(CASES / filename)

    assert str(caught.value).startswith(str(CASES / filename) + ": ")
    assert message in str(caught.value)


@pytest.mark.parametrize("filename, points, message", [
    ("rc_ascii.raw", 210, "truncated: 208 of 210 points"),
    ("rc_ascii.raw", 207, "data goes on past the 207 points"),
    ("rc_binary.raw", 210, "data goes on past the 210 points"),
    ("rc_binary.raw", 207, "data goes on past the 207 points"),
])
def test_wrong_point_count_before_a_second_plot(tmp_path, filename, points, message):
    path = tmp_path / filename
    content = (CASES / filename).read_bytes()
    path.write_bytes(content.replace(b"No. Points: 208", b"No. Points: %d" % points, 1))

    with pytest.raises(RawError, match=message):
        read_raw(path)


@pytest.mark.parametrize("binary", [False, True])
def test_write_and_read_back(tmp_path, binary):
    path = tmp_path / "written.raw"
    freq = np.logspace(3, 6, 7)
    h = 1 / (1 + 1j * freq / 1e4)
    write_raw(path, "AC Analysis", {"frequency": freq, "V(Out)": h}, "round trip", binary)

    plot = read_raw(path)

    assert plot.title == "round trip"
    assert plot.flags == "complex"
    assert plot.names == ["frequency", "V(Out)"]
    assert np.allclose(plot["v(out)"], h, rtol=1e-15)
    assert np.allclose(plot["frequency"].real, freq, rtol=1e-15)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_cases_regenerate(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)

    make_cases.main(["make_cases.py", str(tmp_path)])

    for filename in ["rc_binary.raw", "rc_ascii.raw"]:
        for plotname in ["Transient Analysis", "AC Analysis"]:
            fresh = read_raw(tmp_path / filename, plotname)
            kept = read_raw(CASES / filename, plotname)
            assert fresh.names == kept.names
            for name in kept.names:
                assert np.allclose(fresh[name], kept[name], rtol=1e-12, atol=1e-300)
    for filename, message in DAMAGED:
        with pytest.raises(RawError, match=re.escape(message)):
            read_raw(tmp_path / filename)
