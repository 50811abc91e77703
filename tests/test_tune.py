"""Tune bench and model loop figures from synthetic transients, and inputs that must fail."""

import sys
from pathlib import Path

import numpy as np
import pytest

from meas.raw import write_raw
from model import loop
from model.loop import LoopError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tune  # noqa: E402
from tune import BenchError  # noqa: E402

VDD = 1.2
F_MASTER = 50e6


def traces(t_done=8e-6, code=13, stop=9e-6, hold_current=2e-3, running_current=3e-3, done=True):
    time = np.arange(0, stop, 0.25e-9)
    after = time > t_done
    columns = {"time": time, "v(done)": np.where(after & done, VDD, 0.0)}
    for bit in range(5):
        columns[f"v(xdut.code{bit})"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    phase = 2 * np.pi * F_MASTER * time
    columns["v(xdut.mip)"] = 0.6 + 0.05 * np.sin(phase)
    columns["v(xdut.min)"] = 0.6 - 0.05 * np.sin(phase)
    columns["v(xdut.mclki)"] = np.where(np.sin(phase) > 0, VDD, 0.0)
    columns["v(xdut.men)"] = np.where(after, 0.0, VDD)
    columns["i(vdd)"] = -np.where(after, hold_current, running_current)
    return time, columns


def test_transient_figures_of_a_known_lock():
    time, columns = traces()
    figures = tune.transient_figures(time, {k: v for k, v in columns.items() if k != "time"}, VDD)
    assert figures["code"] == 13
    assert figures["lock_us"] == pytest.approx(7.9, abs=0.01)
    assert figures["master_mhz"] == pytest.approx(50.0, rel=1e-3)
    assert figures["master_amp_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["p_running_mw"] == pytest.approx(3.6, rel=1e-6)
    assert figures["p_hold_mw"] == pytest.approx(2.4, rel=1e-6)
    assert figures["master_en_hold"] == 0.0


def test_done_that_never_rises_fails():
    time, columns = traces(done=False)
    with pytest.raises(BenchError, match="done never rose"):
        tune.transient_figures(time, {k: v for k, v in columns.items() if k != "time"}, VDD)


def test_read_transient_needs_every_trace(tmp_path):
    time, columns = traces()
    del columns["v(xdut.men)"]
    write_raw(tmp_path / "tune.raw", "Transient Analysis", columns)
    with pytest.raises(BenchError, match="xdut.men"):
        tune.read_transient(tmp_path / "tune.raw")


def test_effective_code_follows_the_base_units():
    assert loop.effective_code(13, 10.0) == pytest.approx(13)
    assert loop.effective_code(0, 11.0) == pytest.approx(2.4)
    assert loop.effective_code(31, 9.0) == pytest.approx(25.5)


def test_loop_figures_read_code_lock_and_master(tmp_path):
    time = np.arange(0, 12e-6, 0.1e-9)
    done = np.where(time > 10.1e-6, 1.0, 0.0)
    columns = {"time": time, "v(done)": done, "v(si)": np.sin(2 * np.pi * 48e6 * time)}
    for bit in range(5):
        columns[f"v(c{bit})"] = np.full_like(time, float(14 >> bit & 1))
    write_raw(tmp_path / "loop.raw", "Transient Analysis", columns)
    figures = loop.loop_figures(tmp_path / "loop.raw")
    assert figures["code"] == 14
    assert figures["lock_us"] == pytest.approx(10.0, abs=0.001)
    assert figures["master_mhz"] == pytest.approx(48.0, rel=1e-3)


def test_loop_without_done_fails(tmp_path):
    time = np.arange(0, 2e-6, 0.1e-9)
    columns = {"time": time, "v(done)": np.zeros_like(time), "v(si)": np.sin(2 * np.pi * 48e6 * time)}
    for bit in range(5):
        columns[f"v(c{bit})"] = np.zeros_like(time)
    write_raw(tmp_path / "loop.raw", "Transient Analysis", columns)
    with pytest.raises(LoopError, match="done never rose"):
        loop.loop_figures(tmp_path / "loop.raw")


def test_parameter_file_values(tmp_path):
    path = tmp_path / "model_params.spice"
    path.write_text("* note\n.model outgmc7_integrator integrator (\n+ gm_ref=8.5e-04\n+ go=5.0e-05\n+ )\n"
                    ".param c_sampler=5.5e-13\n.param vcm=0.603\n.param code=13\n")
    values = loop.read_params(path)
    assert values["go"] == pytest.approx(5e-5)
    assert values["c_sampler"] == pytest.approx(5.5e-13)
    assert values["code"] == 13


def test_crossing_folders_are_found(tmp_path):
    for name in ("tt_1v20_27", "tt_1v20_27_temp_-40.0_vdd_1.14", "ff_1v26_85_temp_85.0_vdd_1.26"):
        (tmp_path / name).mkdir()
    points = loop.conditions(tmp_path, ["tt_1v20_27"])
    assert [(p[1], p[2], p[3], p[4]) for p in points] == [
        ("tt_1v20_27", 27, None, loop.IREF_UA), ("tt_1v20_27", -40.0, 1.14, (10.0,))]
