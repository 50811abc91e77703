import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import thd
from meas.raw import write_raw
from meas.thd import harmonic_dbc, thd_dbc

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
F0 = 5e6
PERIOD = 1 / F0
OMEGA = 2 * np.pi * F0
AMPLITUDE = 0.075
TOLERANCE_DB = 0.02
DAMAGED = ["cut_ascii.raw", "cut_binary.raw", "no_points.raw", "no_variables.raw",
           "bad_count.raw", "bad_value.raw"]


def solver_time(length=6.37 * PERIOD, step=PERIOD / 64, seed=7):
    # ngspice-like grid: a tiny first step that grows, then irregular steps
    # below the maximum, with a cut-back now and then as at a breakpoint
    rng = np.random.default_rng(seed)
    start = step * 1e-3 * 2.0 ** np.arange(10)
    steps = step * rng.uniform(0.3, 1.0, int(2 * length / step))
    steps[::37] *= 1e-3
    time = np.concatenate([[0.0], np.cumsum(np.concatenate([start, steps]))])
    return time[time <= length]


def tone(time, harmonics=(), frequency=F0):
    signal = 0.6 + AMPLITUDE * np.sin(2 * np.pi * frequency * time + 0.4)
    for order, ratio in harmonics:
        signal = signal + ratio * AMPLITUDE * np.sin(order * 2 * np.pi * frequency * time + 1.1)
    return signal


def db(ratio):
    return 20 * np.log10(ratio)


# levels

@pytest.mark.parametrize("ratio", [0.01, -0.01, 10 ** (-46 / 20)])
def test_single_third_harmonic(ratio):
    time = solver_time()
    signal = tone(time, [(3, ratio)])

    expected = db(abs(ratio))
    assert thd_dbc(time, signal, F0, 4) == pytest.approx(expected, abs=TOLERANCE_DB)
    assert harmonic_dbc(time, signal, F0, 4, 3) == pytest.approx(expected, abs=TOLERANCE_DB)


def test_level_follows_amplitude():
    time = solver_time()

    weak = thd_dbc(time, tone(time, [(3, 0.01)]), F0, 4)
    strong = thd_dbc(time, tone(time, [(3, 0.02)]), F0, 4)

    assert strong - weak == pytest.approx(db(2), abs=TOLERANCE_DB)


@pytest.mark.parametrize("hd2, hd3", [(0.01, 0.005), (0.005, 0.01)])
def test_harmonics_add_in_power(hd2, hd3):
    time = solver_time()
    signal = tone(time, [(2, hd2), (3, hd3)])

    total = 10 * np.log10(hd2**2 + hd3**2)
    assert thd_dbc(time, signal, F0, 4) == pytest.approx(total, abs=TOLERANCE_DB)
    assert harmonic_dbc(time, signal, F0, 4, 2) == pytest.approx(db(hd2), abs=TOLERANCE_DB)
    assert harmonic_dbc(time, signal, F0, 4, 3) == pytest.approx(db(hd3), abs=TOLERANCE_DB)


def test_ninth_counts_and_tenth_does_not():
    time = solver_time()

    ninth = thd_dbc(time, tone(time, [(9, 0.01)]), F0, 4)
    tenth = thd_dbc(time, tone(time, [(10, 0.01)]), F0, 4)

    assert ninth == pytest.approx(-40, abs=TOLERANCE_DB)
    assert tenth < -100


def test_pure_tone_floor():
    time = solver_time()

    assert thd_dbc(time, tone(time), F0, 4) < -120


@pytest.mark.parametrize("periods", [1, 3, 4, 6])
def test_period_count(periods):
    time = solver_time()

    measured = thd_dbc(time, tone(time, [(3, 0.01)]), F0, periods)

    assert measured == pytest.approx(-40, abs=TOLERANCE_DB)


def test_repeated_time_point():
    time = solver_time()
    signal = tone(time, [(3, 0.01)])
    middle = time.size // 2
    time = np.insert(time, middle, time[middle])
    signal = np.insert(signal, middle, signal[middle])

    assert thd_dbc(time, signal, F0, 4) == pytest.approx(-40, abs=TOLERANCE_DB)


# faults that must not read -40 dBc

def test_off_harmonic_tone():
    time = solver_time()

    measured = thd_dbc(time, tone(time, [(2.9, 0.01)]), F0, 4)

    assert abs(measured + 40) > 1


@pytest.mark.parametrize("shift", [-1, 1])
def test_fundamental_off_by_one_bin(shift):
    time = solver_time()
    signal = tone(time, [(3, 0.01)], frequency=F0 * (1 + shift / 4))

    assert abs(thd_dbc(time, signal, F0, 4) + 40) > 1
    assert abs(harmonic_dbc(time, signal, F0, 4, 3) + 40) > 1


# refused records

def test_record_shorter_than_periods():
    time = solver_time(length=3.5 * PERIOD)

    with pytest.raises(ValueError, match="shorter than 4 periods"):
        thd_dbc(time, tone(time), F0, 4)


def test_too_few_points_per_period():
    time = solver_time(step=PERIOD / 24)

    with pytest.raises(ValueError, match=f"at least {thd.MIN_POINTS_PER_PERIOD} are needed"):
        thd_dbc(time, tone(time), F0, 4)


@pytest.mark.parametrize("f0, periods, k, message", [
    (0.0, 4, 3, "f0 must be positive"),
    (F0, 0, 3, "periods must be a whole number"),
    (F0, 2.5, 3, "periods must be a whole number"),
    (F0, 4, 1, "harmonic number"),
])
def test_bad_arguments(f0, periods, k, message):
    time = solver_time()

    with pytest.raises(ValueError, match=message):
        harmonic_dbc(time, tone(time), f0, periods, k)


def test_time_not_increasing():
    time = solver_time()[::-1]

    with pytest.raises(ValueError, match="time is not increasing"):
        thd_dbc(time, tone(time), F0, 4)


def test_no_fundamental():
    time = solver_time()

    with pytest.raises(ValueError, match="no fundamental"):
        thd_dbc(time, np.full(time.size, 0.6), F0, 4)


# command line

@pytest.fixture
def tone_raw(tmp_path):
    time = solver_time()
    differential = tone(time, [(3, 0.01)]) - 0.6
    common = 0.6 + 0.01 * AMPLITUDE * np.sin(2 * OMEGA * time)
    path = tmp_path / "tone.raw"
    columns = {"time": time, "v(outp)": common + differential / 2,
               "v(outn)": common - differential / 2}
    write_raw(path, "Transient Analysis", columns, "synthetic tone", binary=True)
    return path


def test_cli_differential(tone_raw, capsys):
    code = thd.main([str(tone_raw), "--pos", "v(outp)", "--neg", "v(outn)", "--f0", "5e6",
                     "--periods", "4", "--name", "thd_dbc", "--hd3-name", "hd3_dbc"])

    assert code == 0
    assert capsys.readouterr().out == "thd_dbc = -40.00\nhd3_dbc = -40.00\n"


@pytest.mark.parametrize("hd2, hd3", [(10 ** (-46 / 20), 0.01), (0.01, 10 ** (-46 / 20))])
def test_cli_second_harmonic(tmp_path, capsys, hd2, hd3):
    time = solver_time()
    differential = tone(time, [(2, hd2), (3, hd3)]) - 0.6
    path = tmp_path / "even.raw"
    write_raw(path, "Transient Analysis", {"time": time, "v(outp)": 0.6 + differential / 2,
                                           "v(outn)": 0.6 - differential / 2}, binary=True)

    code = thd.main([str(path), "--pos", "v(outp)", "--neg", "v(outn)", "--f0", "5e6",
                     "--periods", "4", "--hd2-name", "hd2_dbc", "--hd3-name", "hd3_dbc"])

    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert [line.split(" = ")[0] for line in lines] == ["thd_dbc", "hd2_dbc", "hd3_dbc"]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values[0] == pytest.approx(10 * np.log10(hd2**2 + hd3**2), abs=0.01)
    assert values[1] == pytest.approx(db(hd2), abs=0.01)
    assert values[2] == pytest.approx(db(hd3), abs=0.01)


def test_second_harmonic_off_its_bin():
    time = solver_time()

    measured = harmonic_dbc(time, tone(time, [(2.25, 0.01)]), F0, 4, 2)

    assert abs(measured + 40) > 1


def test_cli_second_harmonic_on_a_short_record(capsys):
    code = thd.main([str(CASES / "rc_binary.raw"), "--pos", "v(outp)", "--neg", "v(outn)",
                     "--f0", "5e6", "--periods", "4", "--hd2-name", "hd2_dbc"])

    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert "shorter than 4 periods" in captured.err


def test_cli_single_node(tone_raw, capsys):
    code = thd.main([str(tone_raw), "--pos", "V(OUTP)", "--f0", "5e6", "--periods", "4",
                     "--name", "thd_se"])

    # the common-mode second harmonic is 0.02 of the half swing on one side
    expected = 10 * np.log10(0.02**2 + 0.01**2)
    assert code == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "thd_se"
    assert float(value) == pytest.approx(expected, abs=0.01)


def test_cli_ngspice_rc(capsys):
    code = thd.main([str(CASES / "rc_ascii.raw"), "--pos", "v(outp)", "--neg", "v(outn)",
                     "--f0", "5e6", "--periods", "2"])

    assert code == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "thd_dbc"
    assert float(value) < -100


@pytest.mark.parametrize("filename", DAMAGED + ["absent.raw"])
def test_cli_fails_on_bad_files(filename, capsys):
    path = CASES / filename

    code = thd.main([str(path), "--pos", "v(outp)", "--neg", "v(outn)", "--f0", "5e6",
                     "--periods", "2"])

    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert str(path) in captured.err


@pytest.mark.parametrize("arguments, message", [
    (["--pos", "v(mid)"], "no variable 'v(mid)'"),
    (["--pos", "v(outp)", "--neg", "v(mid)"], "no variable 'v(mid)'"),
    (["--pos", "v(outp)", "--plot", "AC Analysis"], "is not a transient"),
    (["--pos", "v(outp)", "--periods", "4"], "shorter than 4 periods"),
])
def test_cli_fails_on_bad_requests(arguments, message, capsys):
    base = [str(CASES / "rc_binary.raw"), "--f0", "5e6", "--periods", "2"]

    code = thd.main(base + arguments)

    assert code != 0
    assert message in capsys.readouterr().err


def test_cli_needs_f0():
    with pytest.raises(SystemExit) as caught:
        thd.main([str(CASES / "rc_binary.raw"), "--pos", "v(outp)", "--periods", "2"])

    assert caught.value.code != 0


def test_module_runs(tone_raw, tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "meas.thd", "--pos", "v(outp)", "--neg", "v(outn)",
               "--f0", "5e6", "--periods", "4"]

    good = subprocess.run(command + [str(tone_raw)], capture_output=True, text=True,
                          env=environment, cwd=tmp_path)
    bad = subprocess.run(command + [str(CASES / "cut_binary.raw")], capture_output=True,
                         text=True, env=environment, cwd=tmp_path)

    assert good.returncode == 0 and good.stdout == "thd_dbc = -40.00\n"
    assert bad.returncode != 0 and bad.stdout == ""
    assert "cut_binary.raw: binary block" in bad.stderr
