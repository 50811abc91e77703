#!/usr/bin/env python3
"""Tune bench: outgmc7_tuned from reset to done, then the whole filter at the chosen code.

Runs as signoff's command bench `tune`. The logic is compiled with Icarus into the run folder
and runs in d_cosim; bias, DAC, filter, master and squarers are transistors from
$SIGNOFF_NETLIST and the ip files. After the transient, an AC run of outgmc7 with its code pins
at the chosen code gives the cutoff.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.raw import RawError, read_raw  # noqa: E402

RTL = ("rtl/tune_ctrl.sv", "rtl/tune_ctrl_cosim.sv")
RESET_RELEASE = 0.1e-6
TSTOP = 16.1e-6        # lock row is 15 us from the release of reset
HOLD = 0.4e-6          # run on after done, master off
RUNNING = (1.0e-6, 0.1e-6)   # supply and master figures from t_done - 1 us to t_done - 0.1 us
NGSPICE_MINUTES = 60
CODE_PINS = [f"v(xdut.code{bit})" for bit in range(5)]
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def compile_logic(folder, root=ROOT):
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    target = Path(folder) / "tune_ctrl_cosim.vvp"
    sources = [str(root / path) for path in RTL]
    result = subprocess.run(["iverilog", "-g2012", "-s", "tune_ctrl_cosim", "-o", str(target), *sources],
                            capture_output=True, text=True)
    Path(folder, "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed (exit {result.returncode}, log {folder}/iverilog.log)")
    return target


def write_deck(template, target, substitutions, includes):
    text = Path(template).read_text()
    for key, value in substitutions.items():
        text = text.replace(f"${key}", str(value))
    title, _, rest = text.partition("\n")
    lines = [title] + [f".include {path}" for path in includes]
    Path(target).write_text("\n".join(lines) + "\n" + rest)
    return Path(target)


def ngspice(folder, deck, log_name, minutes=NGSPICE_MINUTES):
    log = Path(folder) / log_name
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice ran past {minutes} minutes") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exit {result.returncode} (log {log})")
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "timestep too small" in lower \
                or "no such vector" in lower:
            raise BenchError(f"{deck}: {line.strip()} (log {log})")
    return text


# reading the transient

def rising_edges(time, signal, level):
    """Times at which signal crosses level upwards, interpolated."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def transient_figures(time, traces, vdd):
    """Lock time, code, master figures and supply power from the transient's traces."""
    half = vdd / 2
    done = rising_edges(time, traces["v(done)"], half)
    if len(done) == 0:
        raise BenchError(f"done never rose in {time[-1] * 1e6:.2f} us")
    t_done = done[0]
    figures = {"lock_us": (t_done - RESET_RELEASE) * 1e6}

    # code a few nanoseconds after done, when the buffers have settled
    at = np.searchsorted(time, t_done + 5e-9)
    if at >= len(time):
        raise BenchError("the transient ends at done")
    bits = [int(traces[pin][at] > half) for pin in CODE_PINS]
    figures["code"] = sum(bit << k for k, bit in enumerate(bits))

    start, stop = t_done - RUNNING[0], t_done - RUNNING[1]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 100:
        raise BenchError("too few points in the window before done")
    edges = rising_edges(time[window], traces["v(xdut.mclki)"][window], half)
    if len(edges) < 3:
        raise BenchError("the master clock has fewer than three edges before done")
    figures["master_mhz"] = (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6
    vd = traces["v(xdut.mip)"][window] - traces["v(xdut.min)"][window]
    figures["master_amp_mv"] = 0.5 * (vd.max() - vd.min()) * 1e3

    power = -vdd * traces["i(vdd)"]
    figures["p_running_mw"] = average(time, power, start, stop) * 1e3
    hold_start = t_done + HOLD / 2
    figures["p_hold_mw"] = average(time, power, hold_start, time[-1]) * 1e3
    master_after = traces["v(xdut.men)"][time >= hold_start]
    figures["master_en_hold"] = float(master_after.max() > half)
    return figures


def average(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise BenchError(f"no points from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    t, v = time[window], value[window]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def read_transient(path):
    try:
        plot = read_raw(path)
        time = plot["time"].real
        names = ["v(done)", *CODE_PINS, "v(xdut.mip)", "v(xdut.min)", "v(xdut.mclki)",
                 "v(xdut.men)", "i(vdd)"]
        return time, {name: plot[name].real for name in names}
    except (OSError, RawError) as error:
        raise BenchError(str(error)) from None


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run(folder, header, netlist, vdd):
    folder = Path(folder)
    vvp = compile_logic(folder)
    includes = (header, netlist)
    tune = write_deck(ROOT / "benches" / "tune.sp", folder / "tune.sp",
                      {"ROOT": ROOT, "PDK_ROOT": os.environ["PDK_ROOT"], "VVP": vvp,
                       "HALF": f"{vdd / 2:.4f}", "TSTOP": f"{TSTOP:.4g}", "HOLD": f"{HOLD:.4g}"},
                      includes)
    ngspice(folder, tune, "tune.log")
    figures = transient_figures(*read_transient(folder / "tune.raw"), vdd)

    ac = write_deck(ROOT / "benches" / "tune_ac.sp", folder / "tune_ac.sp",
                    {"ROOT": ROOT, "CODE": figures["code"]}, includes)
    found = parse_figures(ngspice(folder, ac, "tune_ac.log"))
    if "f3db_mhz" not in found:
        raise BenchError("the AC run printed no f3db_mhz")
    figures["f3db_mhz"] = found["f3db_mhz"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    for name in ("folder", "header", "netlist", "vdd"):
        if getattr(args, name) is None:
            parser.error(f"--{name} or its SIGNOFF_ variable is needed")
    if "PDK_ROOT" not in os.environ:
        parser.error("PDK_ROOT is not set")
    try:
        figures = run(args.folder, args.header, args.netlist, args.vdd)
    except BenchError as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
