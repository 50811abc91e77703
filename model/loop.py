"""The tuning loop on the model: the model master and tune_ctrl in d_cosim choose the code, and
the model filter's cutoff is taken at that code.

A reference current k times 10 uA scales the DAC's 24 base units and its code units alike, so the
loop sees the effective code k (24 + code) - 24, fed to both the master and the filter. This
leaves out the fixed part of the bias that does not follow the reference, and it runs the fitted
laws a little past codes 0 and 31 at the ends of 9 to 11 uA.
"""

import csv
import importlib.util
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas.raw import RawError, read_raw  # noqa: E402
from model.bench import FitError, corner_temperature, cutoff, deck, ngspice, response  # noqa: E402
from tune import BenchError, compile_logic, rising_edges  # noqa: E402

_SPEC = importlib.util.spec_from_file_location("cap_arrays", ROOT / "ip" / "cap_arrays.py")
cap_arrays = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(cap_arrays)

BASE_UNITS = 24
IREF_UA = (9.0, 9.5, 10.0, 10.5, 11.0)
TSTOP = 16.1e-6
RESET_RELEASE = 0.1e-6
AMPLITUDE = 0.1          # peak differential that the limiter holds
NEGATIVE_MARGIN = 4.0    # small-signal negative conductance over the differential loss
CROSSING = re.compile(r"^(?P<corner>.+)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)$")
HEADER = ["corner", "temp", "vdd", "iref_ua", "code", "code_effective", "lock_us", "master_mhz",
          "f3db_mhz", "run"]
NOTE = ("tuning loop on the model: code chosen by tune_ctrl in d_cosim around the model master "
        "(model/loop.sp), then the model filter's cutoff at that code (model/codes.sp); "
        "a reference current off 10 uA enters as the effective code k (24 + code) - 24")


class LoopError(RuntimeError):
    pass


def effective_code(code, iref_ua):
    return iref_ua / 10.0 * (BASE_UNITS + code) - BASE_UNITS


def read_params(path):
    """Values of the .param lines and the model card of a make models parameter file."""
    values = {}
    for match in re.finditer(r"^[.+]\s*(?:param\s+)?([a-z_0-9]+)\s*=\s*(\S+)", Path(path).read_text(),
                             re.IGNORECASE | re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def master_elements(params):
    """Array per side, other node capacitance and limiter of the model master at this corner."""
    scale = params["c_sampler"] / cap_arrays.C_SAMPLER
    figures = cap_arrays.node_figures()
    array = cap_arrays.master_array(cap_arrays.master(figures=figures), figures)
    extra = cap_arrays.C_KICK * scale + cap_arrays.C_MASTER_DEVICES + cap_arrays.C_MASTER_ROUTE
    loss = params["go"] / 2
    gneg = NEGATIVE_MARGIN * loss
    g3 = 4 * (gneg - loss) / (3 * AMPLITUDE ** 2)
    return {"CMASTER": f"{array * scale:.6e}", "CEXTRA": f"{extra:.6e}", "GNEG": f"{gneg:.6e}",
            "G3": f"{g3:.6e}"}


def loop_figures(path, vdd_logic=1.0):
    """Chosen code, lock time and master frequency over the last microsecond before done."""
    try:
        plot = read_raw(path)
        time = plot["time"].real
        done = rising_edges(time, plot["v(done)"].real, vdd_logic / 2)
        if len(done) == 0:
            raise LoopError(f"{path}: done never rose in {time[-1] * 1e6:.2f} us")
        at = min(np.searchsorted(time, done[0] + 5e-9), len(time) - 1)
        code = sum(int(plot[f"v(c{bit})"].real[at] > vdd_logic / 2) << bit for bit in range(5))
        window = (time > done[0] - 1e-6) & (time < done[0])
        edges = rising_edges(time[window], plot["v(si)"].real[window], 1e-4)
    except (OSError, RawError) as error:
        raise LoopError(str(error)) from None
    if len(edges) < 3:
        raise LoopError(f"{path}: the master has fewer than three edges before done")
    return {"code": code, "lock_us": (done[0] - RESET_RELEASE) * 1e6,
            "master_mhz": (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6}


def run_point(folder, name, params, osdi, vvp, iref_ua, temp):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = read_params(params)
    substitutions = {"ROOT": ROOT, "PARAMS": params, "OSDI": osdi, "VVP": vvp,
                     "KREF": f"{iref_ua / 10:.4f}", "TSTOP": f"{TSTOP:.4g}",
                     **master_elements(values)}
    target = deck(ROOT / "model" / "loop.sp", folder / f"{name}.sp", substitutions, temp=temp)
    ngspice(folder, target, f"{name}.log")
    figures = loop_figures(folder / "loop.raw")
    figures["code_effective"] = effective_code(figures["code"], iref_ua)

    codes = deck(ROOT / "model" / "codes.sp", folder / f"{name}_ac.sp",
                 {"ROOT": ROOT, "PARAMS": params, "OSDI": osdi,
                  "CODES": f"{figures['code_effective']:.4f}"}, temp=temp)
    ngspice(folder, codes, f"{name}_ac.log")
    raw = folder / f"model_code_{figures['code_effective']:.4f}.raw"
    if not raw.is_file():
        found = sorted(folder.glob("model_code_*.raw"))
        if len(found) != 1:
            raise LoopError(f"{folder}: the AC run wrote {len(found)} raw files")
        raw = found[0]
    figures["f3db_mhz"] = cutoff(*response(raw)) / 1e6
    return figures


def conditions(model_root, corners):
    """(folder, corner, temp, vdd, references) for every corner and every crossing folder."""
    points = []
    for corner in corners:
        folder = Path(model_root) / corner
        points.append((folder, corner, corner_temperature(corner), None, IREF_UA))
    for folder in sorted(Path(model_root).iterdir() if Path(model_root).is_dir() else []):
        match = CROSSING.match(folder.name)
        if match and match["corner"] in corners:
            points.append((folder, match["corner"], float(match["temp"]), float(match["vdd"]), (10.0,)))
    return points


def sweep(model_root, work, corners, run, jobs=4):
    """Rows of loop.csv and the failures, one run folder per point."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        vvp = compile_logic(work)
    except BenchError as error:
        return [], [f"loop: {error}"]

    tasks = []
    for folder, corner, temp, vdd, references in conditions(model_root, corners):
        params, osdi = folder / "model_params.spice", folder / "integrator.osdi"
        for iref in references:
            name = f"{folder.name}_iref_{iref:g}"
            tasks.append((corner, temp, vdd, iref, name, params, osdi))

    def one(task):
        corner, temp, vdd, iref, name, params, osdi = task
        try:
            if not params.is_file() or not osdi.is_file():
                raise LoopError(f"{params.parent}: no fitted model (make models, make crossings)")
            return task, run_point(work / name, "loop", params, osdi, vvp, iref, temp), None
        except (LoopError, FitError, OSError) as error:
            return task, None, f"{name}: {error}"

    rows, failures = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for task, figures, failure in pool.map(one, tasks):
            corner, temp, vdd, iref = task[:4]
            if failure:
                failures.append(failure)
                figures = {}
            rows.append({"corner": corner, "temp": temp, "vdd": "" if vdd is None else vdd,
                         "iref_ua": iref, "code": figures.get("code"),
                         "code_effective": figures.get("code_effective"),
                         "lock_us": figures.get("lock_us"), "master_mhz": figures.get("master_mhz"),
                         "f3db_mhz": figures.get("f3db_mhz"), "run": run})
    return rows, failures


def write(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by model/sweeps.py (make sweeps); {NOTE}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for row in rows:
            writer.writerow(["" if row[key] is None else _text(row[key]) for key in HEADER])
    return path


def _text(value):
    if isinstance(value, float):
        return "" if not math.isfinite(value) else f"{value:.4f}".rstrip("0").rstrip(".")
    return str(value)
