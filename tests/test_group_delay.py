import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from meas import group_delay as module
from meas.group_delay import deviation_pct, group_delay
from meas.raw import write_raw

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
W0 = 2 * np.pi * 50e6
GRID = np.logspace(5, 9, 401)
TOLERANCE = 1e-3
DAMAGED = ["cut_ascii.raw", "cut_binary.raw", "no_points.raw", "no_variables.raw",
           "bad_count.raw", "bad_value.raw"]


def bessel(freq, omega=W0, norm="mag"):
    numerator, denominator = signal.bessel(7, omega, analog=True, norm=norm)
    _, h = signal.freqs(numerator, denominator, worN=2 * np.pi * freq)
    return h, denominator


def exact_delay(freq, denominator):
    # an all-pole H = b / A(s) has tau = Re(A'(jw) / A(jw))
    s = 2j * np.pi * freq
    return (np.polyval(np.polyder(denominator), s) / np.polyval(denominator, s)).real


def error(tau, exact):
    return np.max(np.abs(tau - exact)) / exact[0]


# delay against the analytic derivative

@pytest.mark.parametrize("freq", [GRID, np.linspace(1e5, 1e9, 4001)], ids=["log", "linear"])
def test_bessel_delay(freq):
    h, denominator = bessel(freq)

    assert error(group_delay(freq, h), exact_delay(freq, denominator)) < TOLERANCE


def test_inverted_output_keeps_delay():
    h, denominator = bessel(GRID)

    assert error(group_delay(GRID, -h), exact_delay(GRID, denominator)) < TOLERANCE


def test_dc_delay():
    h, _ = bessel(GRID, norm="delay")
    assert group_delay(GRID, h)[0] == pytest.approx(1 / W0, rel=1e-9)

    h, denominator = bessel(GRID, norm="mag")
    assert group_delay(GRID, h)[0] == pytest.approx(denominator[-2] / denominator[-1], rel=1e-9)


def test_delay_scales_with_cutoff():
    slow, _ = bessel(GRID)
    fast, _ = bessel(GRID, omega=2 * W0)

    ratio = group_delay(GRID, fast)[0] / group_delay(GRID, slow)[0]

    assert ratio == pytest.approx(0.5, rel=1e-9)


def test_faults_fail_the_comparison():
    h, denominator = bessel(GRID)
    exact = exact_delay(GRID, denominator)

    doubled = group_delay(2 * GRID, h)
    conjugated = group_delay(GRID, np.conj(h))
    shifted = group_delay(GRID[:-1], h[1:])

    assert error(doubled, exact) > 10 * TOLERANCE
    assert error(conjugated, exact) > 10 * TOLERANCE
    assert error(shifted, exact[:-1]) > 10 * TOLERANCE


@pytest.mark.parametrize("fmax", [50e6, 100e6])
def test_bessel_deviation(fmax):
    h, denominator = bessel(GRID)

    measured = deviation_pct(GRID, group_delay(GRID, h), fmax)
    expected = deviation_pct(GRID, exact_delay(GRID, denominator), fmax)

    assert measured == pytest.approx(expected, abs=0.05)


# worst deviation

@pytest.mark.parametrize("first, last", [(3, -5), (-5, 3), (5, -3), (-3, 5)])
def test_deviation_takes_the_largest(first, last):
    freq = np.linspace(1e6, 100e6, 100)
    tau = np.full(freq.size, 10e-9)
    inside = np.flatnonzero(freq <= 50e6)
    tau[inside[1]] *= 1 + first / 100
    tau[inside[-1]] *= 1 + last / 100
    tau[inside[-1] + 1] *= 1.2

    assert deviation_pct(freq, tau, 50e6) == pytest.approx(5, rel=1e-12)


def test_deviation_reference_is_lowest_frequency():
    freq = np.linspace(1e6, 100e6, 100)
    tau = np.full(freq.size, 10e-9)
    tau[0] = 8e-9

    assert deviation_pct(freq, tau, 50e6) == pytest.approx(25, rel=1e-12)


# refused grids and responses

def test_grid_must_reach_fmax():
    freq = np.logspace(5, 7.5, 100)

    with pytest.raises(ValueError, match="below fmax"):
        deviation_pct(freq, np.ones(freq.size), 50e6)


def test_grid_needs_points_below_fmax():
    freq = np.concatenate([np.logspace(6, np.log10(50e6), module.MIN_POINTS - 1), [1e8]])

    with pytest.raises(ValueError, match=f"at least {module.MIN_POINTS} are needed"):
        deviation_pct(freq, np.ones(freq.size), 50e6)

    freq = np.concatenate([np.logspace(6, np.log10(50e6), module.MIN_POINTS), [1e8]])
    assert deviation_pct(freq, np.ones(freq.size), 50e6) == 0


def test_negative_delay_refused():
    h, _ = bessel(GRID)

    with pytest.raises(ValueError, match="not positive"):
        deviation_pct(GRID, group_delay(GRID, np.conj(h)), 50e6)


@pytest.mark.parametrize("freq, h, message", [
    (GRID[::-1], np.ones(GRID.size), "strictly increasing"),
    (GRID, np.ones(GRID.size - 1), "same length"),
    (GRID, np.zeros(GRID.size), "no phase"),
    (GRID[:2], np.ones(2), "at least 3"),
])
def test_bad_responses(freq, h, message):
    with pytest.raises(ValueError, match=message):
        group_delay(freq, h)


# command line

@pytest.fixture
def bessel_raw(tmp_path):
    h, _ = bessel(GRID)
    source = 0.5 * np.exp(-2j * np.pi * GRID * 2e-9)
    path = tmp_path / "bessel.raw"
    columns = {"frequency": GRID.astype(complex), "v(inp)": source, "v(inn)": -source,
               "v(outp)": source * h, "v(outn)": -source * h}
    write_raw(path, "AC Analysis", columns, "bessel", binary=False)
    return path


def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_cli_with_reference(bessel_raw, capsys):
    h, denominator = bessel(GRID)
    exact = exact_delay(GRID, denominator)

    code = module.main([str(bessel_raw), "--pos", "v(outp)", "--neg", "v(outn)", "--ref",
                        "v(inp)", "--ref-neg", "v(inn)", "--fmax", "100e6", "--name", "dev_pct"])

    values = printed(capsys.readouterr().out)
    assert code == 0
    assert list(values) == ["dev_pct", "delay_ns"]
    assert values["dev_pct"] == pytest.approx(deviation_pct(GRID, exact, 100e6), abs=0.05)
    assert values["delay_ns"] == pytest.approx(exact[0] * 1e9, abs=0.005)


def test_cli_without_reference(bessel_raw, capsys):
    _, denominator = bessel(GRID)

    code = module.main([str(bessel_raw), "--pos", "V(OUTP)", "--neg", "v(outn)",
                        "--fmax", "50e6", "--delay-name", "tau_ns"])

    # the source carries 2 ns of its own delay, which now adds in
    values = printed(capsys.readouterr().out)
    assert code == 0
    assert values["tau_ns"] == pytest.approx(exact_delay(GRID, denominator)[0] * 1e9 + 2,
                                             abs=0.005)


def test_cli_ngspice_rc(capsys):
    freq = np.logspace(6, 9, 31)
    tau = 1e-9 / (1 + (2 * np.pi * freq * 1e-9) ** 2)

    code = module.main([str(CASES / "rc_binary.raw"), "--plot", "AC Analysis", "--pos",
                        "v(outp)", "--neg", "v(outn)", "--ref", "v(inp)", "--ref-neg", "v(inn)",
                        "--fmax", "100e6"])

    values = printed(capsys.readouterr().out)
    assert code == 0
    assert values["delay_ns"] == pytest.approx(1.0, abs=0.005)
    assert values["dev_pct"] == pytest.approx(deviation_pct(freq, tau, 100e6), abs=0.3)


@pytest.mark.parametrize("filename", DAMAGED + ["absent.raw"])
def test_cli_fails_on_bad_files(filename, capsys):
    path = CASES / filename

    code = module.main([str(path), "--pos", "v(outp)", "--neg", "v(outn)", "--fmax", "100e6"])

    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert str(path) in captured.err


@pytest.mark.parametrize("arguments, message", [
    (["--plot", "AC Analysis", "--fmax", "50e6"], "at least 20 are needed"),
    (["--plot", "AC Analysis", "--fmax", "2e9"], "below fmax"),
    (["--plot", "AC Analysis", "--fmax", "100e6", "--ref", "v(mid)"], "no variable 'v(mid)'"),
    (["--fmax", "100e6"], "is not an AC analysis"),
])
def test_cli_fails_on_bad_requests(arguments, message, capsys):
    base = [str(CASES / "rc_ascii.raw"), "--pos", "v(outp)", "--neg", "v(outn)"]

    code = module.main(base + arguments)

    assert code != 0
    assert message in capsys.readouterr().err


def test_cli_reference_negative_needs_reference():
    with pytest.raises(SystemExit) as caught:
        module.main([str(CASES / "rc_ascii.raw"), "--pos", "v(outp)", "--ref-neg", "v(inn)",
                     "--fmax", "100e6"])

    assert caught.value.code != 0


def test_module_runs(bessel_raw, tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "meas.group_delay", "--pos", "v(outp)", "--neg",
               "v(outn)", "--ref", "v(inp)", "--ref-neg", "v(inn)", "--fmax", "50e6"]

    good = subprocess.run(command + [str(bessel_raw)], capture_output=True, text=True,
                          env=environment, cwd=tmp_path)
    bad = subprocess.run(command + [str(CASES / "no_points.raw")], capture_output=True,
                         text=True, env=environment, cwd=tmp_path)

    assert good.returncode == 0
    assert good.stdout == "dev_pct = 0.01\ndelay_ns = 9.40\n"
    assert bad.returncode != 0 and bad.stdout == ""
    assert "no_points.raw: plot 'Transient Analysis' has no 'No. Points' line" in bad.stderr
