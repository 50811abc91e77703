"""Splits group delay, THD, noise and offset of outgmc7 among its blocks and writes doc/budget.md.

Group delay and THD come from the Verilog-A model of build/model/CORNER (make models), noise and
offset from the transistor filter with the extracted integrator core, through signoff sim.
"""

import argparse
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.raw import read_raw  # noqa: E402
from meas.thd import harmonic_dbc, thd_dbc  # noqa: E402
from model.bench import (MODEL_KEYS, FitError, cap_arrays, corner_temperature, deck,  # noqa: E402
                         filter_figures, ngspice, params_text, response)

CORNERS = ("tt_1v20_27", "ss_1v14_m40", "ss_1v14_85", "ff_1v26_85")
TYPICAL = "tt_1v20_27"
CONFIG = "signoff/outgmc7.toml"
LIMITS = "signoff/outgmc7.limits.toml"
SIGNOFF_MINUTES = 40
SAMPLES = 30
JOBS = 2

SECTIONS = ("p", "b1", "b2", "b3")
SECTION_NODES = {"p": ("p",), "b1": ("b1_1", "b1_2"), "b2": ("b2_1", "b2_2"), "b3": ("b3_1", "b3_2")}
NODES = sum(SECTION_NODES.values(), ())
IDEAL_GAIN = 1e9

THD_F0 = 5e6
THD_PERIODS = 4
NOISE_MATCH = 1e-3

BUDGET = {
    "noise": {"limit": "400 uVrms", "target": "320 uVrms",
              "allocation": "about 171 uVrms times sqrt(Gamma) at Gm = 0.95 mS, Gamma at most 3.5"},
    "offset": {"limit": "12 mV", "target": "6 mV",
               "allocation": "about 1.5 mV input-referred for each node-1 integrator of P and B1 to B3"},
    "group_delay": {"limit": "4 %", "target": "3 %",
                    "allocation": "ideal 0.45, finite-gain residual 1.0, excess phase 1.0, "
                                  "code and capacitor ratios 0.5 (%)"},
    "thd": {"limit": "-40 dBc", "target": "-46 dBc",
            "allocation": "each cell -47 dBc at 75 mV peak in place, the seven adding in phase"},
}

NOISE_GROUPS = (
    ("xdut.xp.xi.", "P integrator (xdut.xp.xi)"),
    ("xdut.xb1.xi1.", "B1 node 1 (xdut.xb1.xi1)"),
    ("xdut.xb1.xi2.", "B1 node 2 (xdut.xb1.xi2)"),
    ("xdut.xb2.xi1.", "B2 node 1 (xdut.xb2.xi1)"),
    ("xdut.xb2.xi2.", "B2 node 2 (xdut.xb2.xi2)"),
    ("xdut.xb3.xi1.", "B3 node 1 (xdut.xb3.xi1)"),
    ("xdut.xb3.xi2.", "B3 node 2 (xdut.xb3.xi2)"),
    ("xdut.xbias.", "bias (xdut.xbias)"),
    ("xdut.xdac.", "tuning DAC (xdut.xdac)"),
    ("xdut.xc", "array series resistance (xdut.xc*)"),
    ("rsp", "source resistors (rsp, rsn)"),
    ("rsn", "source resistors (rsp, rsn)"),
    ("rref", "reference resistor (rref)"),
    ("xlp.", "sampler loads (xlp, xln)"),
    ("xln.", "sampler loads (xlp, xln)"),
)

LEVELS = ("lev_p_mv", "lev_b1_mv", "lev_b2_mv", "lev_out_mv")
STEPS = ("step_in_mv", "step_p_mv", "step_b1_mv", "step_b2_mv", "step_out_mv")
OFFSET_SECTIONS = (("p", "P (pp)"), ("b1", "B1 (b1p)"), ("b2", "B2 (b2p)"), ("b3", "B3 (outp)"))

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
CARD = re.compile(r"^\+\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\.param\s+([a-z0-9_]+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
CMIM = re.compile(r"^X(U|T)p\S*\s+p\s+vss\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$")
HEADER = re.compile(r"array\s+([0-9.]+)\s+pF per side")


class BudgetError(RuntimeError):
    pass


# reading files

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{what}: {text!r} is not finite")
    return value


def log_figures(text, where):
    """Every 'name = number' line of an ngspice log; an unreadable value fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = number(match.group(2), f"{where}: {match.group(1)}")
    return figures


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BudgetError(f"{where}: no {', '.join(missing)}")


def read_model(folder):
    """Model card, .param values and printed figures of one corner's model bench run."""
    folder = Path(folder)
    try:
        params_text = (folder / "model_params.spice").read_text()
        figures_text = (folder / "figures.txt").read_text()
    except OSError as error:
        raise BudgetError(f"{folder}: {error.strerror} ({error.filename}); run make models") from None
    card, params = {}, {}
    for line in params_text.splitlines():
        match = CARD.match(line) or PARAM.match(line)
        if match:
            target = card if line.startswith("+") else params
            target[match.group(1).lower()] = number(match.group(2), f"{folder}/model_params.spice")
    require(card, MODEL_KEYS, f"{folder}/model_params.spice")
    require(params, [f"c_{node}" for node in NODES] + ["c_route", "c_sampler", "vcm", "code"],
            f"{folder}/model_params.spice")
    figures = log_figures(figures_text, f"{folder}/figures.txt")
    require(figures, ("code", "fit_cap_scale", "transistor_gd_dev_pct", "model_gd_dev_pct"),
            f"{folder}/figures.txt")
    if not (folder / "integrator.osdi").is_file():
        raise BudgetError(f"{folder}: no integrator.osdi; run make models")
    return card, params, figures


def committed_array(path):
    """Per-side capacitance of a committed cap_*.spice array, and the design value in its header."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    header = HEADER.search(text.splitlines()[0] if text else "")
    if not header:
        raise BudgetError(f"{path}: no 'array ... pF per side' in its first line")
    total, units = 0.0, 0
    for line in text.splitlines():
        if not line.startswith("XUp") and not line.startswith("XTp"):
            continue
        match = CMIM.match(line)
        if not match:
            raise BudgetError(f"{path}: unreadable element {line.strip()!r}")
        w, l = float(match.group(2)), float(match.group(3))
        total += cap_arrays.DENSITY * w * l + cap_arrays.FRINGE * 2 * (w + l)
        units += match.group(1) == "U"
    if units == 0:
        raise BudgetError(f"{path}: no unit capacitors on side p")
    return total, float(header.group(1)) * 1e-12


# model runs

def section_filter(target):
    """The model filter with one subcircuit and one model card per section, from model/."""
    first = (ROOT / "model" / "first_order.spice").read_text()
    second = (ROOT / "model" / "biquad.spice").read_text()
    top = (ROOT / "model" / "outgmc7.spice").read_text()
    parts = []
    for section in SECTIONS:
        source, name = (first, "first_order_model") if section == "p" else (second, "biquad_model")
        parts.append(source.replace(name, f"{name}_{section}")
                     .replace("outgmc7_integrator", f"outgmc7_integrator_{section}"))
    lines = []
    for line in top.splitlines():
        instance = line.split()[0].lower() if line.strip() else ""
        for section in SECTIONS:
            if instance == f"x{section}":
                line = re.sub(r"\b(first_order_model|biquad_model)\b", rf"\1_{section}", line)
        lines.append(line)
    Path(target).write_text("".join(parts) + "\n".join(lines) + "\n")
    return Path(target)


def params_file(target, cards, caps, code, vcm):
    named = {f"outgmc7_integrator_{section}": cards[section] for section in SECTIONS}
    Path(target).write_text(params_text(named, caps, code, vcm,
                                        "model cards of a budget variant, written by model/budget.py"))
    return Path(target)


def model_run(folder, template, cards, caps, corner_data, raw_name):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    card, params, _ = corner_data["model"]
    params_path = params_file(folder / "params.spice", cards, caps, params["code"], params["vcm"])
    filter_path = section_filter(folder / "filter.spice")
    try:
        deck_path = deck(template, folder / "run.sp",
                         {"ROOT": ROOT, "PARAMS": params_path, "FILTER": filter_path,
                          "OSDI": Path(corner_data["osdi"]).resolve(), "RAW": raw_name},
                         temp=corner_data["temp"])
        ngspice(folder, deck_path, "run.log")
    except FitError as error:
        raise BudgetError(str(error)) from None
    return folder / raw_name


def uniform(card, **changes):
    values = {key: card[key] for key in MODEL_KEYS}
    values.update(changes)
    return {section: dict(values) for section in SECTIONS}


def design_caps(gain, tau, scale, route, sampler, offsets=None):
    """Whole node capacitance per side as the array, no parasitic subtracted."""
    caps = cap_arrays.design(gain=gain, tau=tau)
    out = {f"c_{node}": (2 * caps[node] + (offsets or {}).get(node, 0.0)) * scale for node in NODES}
    out["c_route"] = route
    out["c_sampler"] = sampler
    return out


def group_delay_steps(card, params, scale, arrays):
    """(name, cards, caps) of each step from ideal integrators to the committed filter."""
    figures = cap_arrays.node_figures()
    table = cap_arrays.arrays(cap_arrays.design(figures=figures), figures)
    quantization = {node: arrays[node][0] - table[node] for node in NODES}
    gain, tau = figures["gain"], figures["tau"]
    ideal = dict(go=0.0, tp=0.0, cp=0.0, cin=0.0, a3=0.0, a5=0.0, in2=0.0)
    committed = {f"c_{node}": arrays[node][0] * scale for node in NODES}
    committed.update(c_route=params["c_route"], c_sampler=params["c_sampler"])
    linear = dict(a3=0.0, a5=0.0, in2=0.0)
    return [
        ("ideal", uniform(card, **ideal), design_caps(IDEAL_GAIN, 0.0, scale, 0.0, 0.0)),
        ("finite gain", uniform(card, **dict(ideal, go=card["go"])),
         design_caps(gain, 0.0, scale, 0.0, 0.0)),
        ("excess phase", uniform(card, **dict(ideal, go=card["go"], tp=card["tp"])),
         design_caps(gain, tau, scale, 0.0, 0.0)),
        ("array quantization", uniform(card, **dict(ideal, go=card["go"], tp=card["tp"])),
         design_caps(gain, tau, scale, 0.0, 0.0, quantization)),
        ("node parasitics", uniform(card, **linear), committed),
    ]


def shares(values):
    """Each step's change from the one before; the first step is its own share."""
    return [values[0]] + [b - a for a, b in zip(values, values[1:])]


def in_phase_dbc(levels):
    """Harmonic levels in dBc added as amplitudes in phase."""
    if not levels:
        raise BudgetError("no levels to add")
    return 20 * math.log10(sum(10 ** (level / 20) for level in levels))


def differential(raw):
    try:
        plot = read_raw(raw)
        return plot["time"].real, (plot["v(outp)"] - plot["v(outn)"]).real
    except (OSError, ValueError) as error:
        raise BudgetError(str(error)) from None


def thd_figures(raw):
    t, v = differential(raw)
    try:
        return thd_dbc(t, v, THD_F0, THD_PERIODS), harmonic_dbc(t, v, THD_F0, THD_PERIODS, 3)
    except ValueError as error:
        raise BudgetError(f"{raw}: {error}") from None


def ac_figures(raw):
    try:
        return filter_figures(*response(raw))
    except (FitError, ValueError) as error:
        raise BudgetError(f"{raw}: {error}") from None


def corner_inputs(model_root, corner):
    folder = Path(model_root, corner)
    card, params, figures = read_model(folder)
    if int(params["code"]) != int(figures["code"]):
        raise BudgetError(f"{folder}: code {params['code']} in model_params.spice, {figures['code']} in figures.txt")
    return {"model": (card, params, figures), "osdi": folder / "integrator.osdi",
            "temp": corner_temperature(corner), "scale": figures["fit_cap_scale"]}


def run_model_parts(model_root, work, corners, pool):
    arrays = {node: committed_array(ROOT / "ip" / f"cap_{node}.spice") for node in NODES}
    gd, thd, errors = {}, {}, {}
    jobs = {}
    for corner in corners:
        try:
            data = corner_inputs(model_root, corner)
        except BudgetError as error:
            errors[corner] = str(error)
            continue
        card, params, figures = data["model"]
        steps = group_delay_steps(card, params, data["scale"], arrays)
        bench_caps = {key: params[key] for key in [f"c_{node}" for node in NODES] + ["c_route", "c_sampler"]}
        for index, (name, cards, caps) in enumerate(steps):
            jobs[("gd", corner, index)] = pool.submit(
                model_run, work / corner / f"gd_{index}", ROOT / "model" / "budget_ac.sp",
                cards, caps, data, "ac.raw")
        jobs[("gd", corner, "bench")] = pool.submit(
            model_run, work / corner / "gd_bench", ROOT / "model" / "budget_ac.sp",
            uniform(card, a3=0.0, a5=0.0, in2=0.0), bench_caps, data, "ac.raw")
        for section in SECTIONS + ("all",):
            cards = uniform(card, in2=0.0)
            for other in SECTIONS:
                if section not in (other, "all"):
                    cards[other].update(a3=0.0, a5=0.0)
            jobs[("thd", corner, section)] = pool.submit(
                model_run, work / corner / f"thd_{section}", ROOT / "model" / "budget_thd.sp",
                cards, bench_caps, data, "tran.raw")
        gd[corner] = {"steps": [name for name, _, _ in steps], "figures": figures}
        thd[corner] = {"figures": figures, "code": int(params["code"])}
    for corner in list(gd):
        try:
            results = [ac_figures(jobs[("gd", corner, k)].result()) for k in range(len(gd[corner]["steps"]))]
            bench_run = ac_figures(jobs[("gd", corner, "bench")].result())
            expected = gd[corner]["figures"]["model_gd_dev_pct"]
            if abs(bench_run["gd_dev_pct"] - expected) > 0.01:
                raise BudgetError(f"{corner}: the variant with the model bench's arrays gives "
                                  f"{bench_run['gd_dev_pct']:.4f} %, the model bench {expected:.4f} %")
            gd[corner]["results"] = results
            gd[corner]["bench"] = bench_run
        except BudgetError as error:
            errors[f"group delay {corner}"] = str(error)
            del gd[corner]
        try:
            thd[corner]["results"] = {s: thd_figures(jobs[("thd", corner, s)].result())
                                      for s in SECTIONS + ("all",)}
        except BudgetError as error:
            errors[f"thd {corner}"] = str(error)
            del thd[corner]
    return arrays, gd, thd, errors


# transistor runs

def budget_config(target):
    """A copy of the filter's configuration with the two budget benches added."""
    text = (ROOT / CONFIG).read_text()
    text += ('\n[[bench]]\nname = "budget_noise"\ndeck = "benches/budget_noise.sp"\n'
             'may_fail = ["f3", "fhi", "flo"]\n'
             '\n[[bench]]\nname = "budget_offset"\ndeck = "benches/budget_offset.sp"\n'
             'may_fail = ["f3", "fhi", "flo"]\n')
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    return Path(target)


def signoff_sim(config, bench, extra, log):
    command = ["signoff", "sim", str(config), bench, "--corner", TYPICAL] + extra
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=SIGNOFF_MINUTES * 60)
    except FileNotFoundError:
        raise BudgetError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise BudgetError(f"{' '.join(command)} ran past {SIGNOFF_MINUTES} minutes") from None
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "failed" in result.stdout + result.stderr:
        raise BudgetError(f"{' '.join(command)}: exit {result.returncode}, see {log}")
    return " ".join(command[:2] + [str(Path(config).relative_to(ROOT))] + command[3:]), \
        time.monotonic() - start


def run_folder(config, bench):
    return ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench


def noise_sources(raw):
    """Integrated output noise (V rms) of every single noise source of an ngspice .noise run.

    With pts_per_summary, the integrated plot also holds one entry per device whose value is not
    the sum of its sources, so only the entries named after a device and a source are kept.
    """
    try:
        plot = read_raw(raw, "Integrated Noise")
    except ValueError as error:
        raise BudgetError(str(error)) from None
    names = [name.lower() for name in plot.names]
    if "v(onoise_total)" not in names:
        raise BudgetError(f"{raw}: no onoise_total")
    values = plot.row(0).real
    total = float(values[names.index("v(onoise_total)")])
    prefix = "v(onoise_total_"
    entries = [(name[len(prefix):-1], float(value)) for name, value in zip(names, values)
               if name.startswith(prefix)]
    return total, source_entries(entries)


def source_entries(entries):
    devices = {name for name, _ in entries}
    kept = []
    for name, value in entries:
        parents = [name[:k] for k in range(1, len(name)) if name[k] == "_" and name[:k] in devices]
        if parents:
            kept.append((name, value))
    return kept


def noise_groups(total, sources, match=NOISE_MATCH):
    """Integrated noise power of each group; the groups must add up to the total."""
    if not sources:
        raise BudgetError("no noise sources")
    if not total > 0:
        raise BudgetError(f"total noise of {total} V rms")
    powers = {}
    for name, value in sources:
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"noise source {name}: {value}")
        path = name.split(".", 1)[1] if "." in name else name
        label = next((label for start, label in NOISE_GROUPS if path.startswith(start)), None)
        if label is None:
            raise BudgetError(f"noise source {name} belongs to no group")
        powers[label] = powers.get(label, 0.0) + value * value
    summed = sum(powers.values())
    if abs(summed - total * total) > match * total * total:
        raise BudgetError(f"the sources add up to {math.sqrt(summed) * 1e6:.2f} uVrms, "
                          f"the total is {total * 1e6:.2f} uVrms")
    return powers


def offset_sample(figures):
    """Offset that each section adds at its own output, and its share of the output offset (mV)."""
    require(figures, LEVELS + STEPS, "offset sample")
    steps = [figures[name] for name in STEPS]
    if any(step == 0 for step in steps):
        raise BudgetError("offset sample: a zero step, so no section gain")
    gains = [b / a for a, b in zip(steps, steps[1:])]
    levels = [figures[name] for name in LEVELS]
    added, before = [], 0.0
    for gain, level in zip(gains, levels):
        added.append(level - gain * before)
        before = level
    downstream = [math.prod(gains[k + 1:]) for k in range(len(gains))]
    at_output = [a * g for a, g in zip(added, downstream)]
    input_referred = [a / g for a, g in zip(added, gains)]
    return {"added": added, "output": at_output, "input": input_referred, "gains": gains,
            "total": levels[-1]}


def offset_table(samples):
    if len(samples) < 2:
        raise BudgetError(f"{len(samples)} offset samples, at least 2 are needed")
    parts = [offset_sample(figures) for figures in samples]
    columns = {}
    for key in ("added", "output", "input", "gains"):
        columns[key] = np.array([part[key] for part in parts])
    total = np.array([part["total"] for part in parts])
    return {"sigma_added": columns["added"].std(axis=0, ddof=1),
            "sigma_output": columns["output"].std(axis=0, ddof=1),
            "sigma_input": columns["input"].std(axis=0, ddof=1),
            "mean_gain": columns["gains"].mean(axis=0),
            "sigma_total": float(total.std(ddof=1)), "count": len(parts)}


def transistor_parts(work):
    config = budget_config(work / "outgmc7_budget.toml")
    noise, offset, errors = None, None, {}
    try:
        command, seconds = signoff_sim(config, "budget_noise", ["-j", "1"], work / "noise.log")
        folder = run_folder(config, "budget_noise") / TYPICAL
        printed = log_figures((folder / "run.log").read_text(), f"{folder}/run.log")
        require(printed, ("vn_uvrms", "code"), f"{folder}/run.log")
        total, sources = noise_sources(folder / "budget_noise.raw")
        if abs(total * 1e6 - printed["vn_uvrms"]) > 0.01 * printed["vn_uvrms"]:
            raise BudgetError(f"{folder}: raw total {total * 1e6:.2f} uVrms, printed {printed['vn_uvrms']}")
        noise = {"total": total, "groups": noise_groups(total, sources), "command": command,
                 "seconds": seconds, "code": int(printed["code"]), "count": len(sources)}
    except (BudgetError, OSError) as error:
        errors["noise"] = str(error)
    try:
        command, seconds = signoff_sim(config, "budget_offset",
                                       ["--samples", str(SAMPLES), "-j", str(JOBS)], work / "offset.log")
        samples, codes = [], []
        for k in range(1, SAMPLES + 1):
            log = run_folder(config, "budget_offset") / f"{TYPICAL}_sample_{k}" / "run.log"
            if not log.is_file():
                raise BudgetError(f"no {log}")
            figures = log_figures(log.read_text(), str(log))
            require(figures, LEVELS + STEPS + ("code",), str(log))
            samples.append(figures)
            codes.append(int(figures["code"]))
        offset = dict(offset_table(samples), command=command, seconds=seconds,
                      codes=(min(codes), max(codes)))
    except (BudgetError, OSError) as error:
        errors["offset"] = str(error)
    return noise, offset, errors


def signoff_thd(path):
    """THD rows of the last whole sign-off run's values.csv, by corner."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    for line in lines[1:]:
        cells = line.split(",")
        if cells[0] == "thd" and len(cells) >= 4:
            values[cells[1]] = number(cells[2], f"{path}: thd {cells[1]}")
    if not values:
        raise BudgetError(f"{path}: no thd row")
    return values


def signoff_source(run):
    """The sign-off run named by its folder and by the commit recorded beside it, if any."""
    shown = run.resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    commit_file = run / "commit"
    commit = commit_file.read_text().strip() if commit_file.is_file() else ""
    if commit:
        return f"the sign-off run of commit {commit} ({shown}/spec/values.csv)"
    return f"the sign-off run in {shown}, which records no commit"


# document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def commit_text():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = [line for line in git("status", "--porcelain").splitlines() if not line.endswith("doc/budget.md")]
    return commit + (" with uncommitted edits" if dirty else "")


def document(commit, command, seconds, arrays, gd, thd, sign_thd, noise, offset, errors, gm_ms=None):
    out = ["# Budget", "",
           f"This file is generated by model/budget.py (`{command}`) from the runs of commit "
           f"{commit}, which took {seconds / 60:.1f} min. Group delay and THD come from the Verilog-A "
           "model (build/model/CORNER from `make models`). Noise and offset come from the transistor "
           "filter, in which every integrator is the extracted core and the bias, the DAC and the "
           "arrays are schematics, at tt_1v20_27.", ""]

    summary = []
    missing = "missing, see below"
    summary.append(("output noise, typical", BUDGET["noise"]["limit"], BUDGET["noise"]["target"],
                    f"{noise['total'] * 1e6:.1f} uVrms" if noise else missing, "extracted core"))
    summary.append(("offset sigma, typical", BUDGET["offset"]["limit"], BUDGET["offset"]["target"],
                    f"{offset['sigma_total']:.2f} mV ({offset['count']} samples)" if offset else missing,
                    "extracted core"))
    if not gd:
        summary.append(("group-delay deviation to 50 MHz", BUDGET["group_delay"]["limit"],
                        BUDGET["group_delay"]["target"], missing, "model"))
    if not thd:
        summary.append(("THD, 150 mVppd at 5 MHz", BUDGET["thd"]["limit"], BUDGET["thd"]["target"],
                        missing, "model"))
    if gd:
        worst = max(gd, key=lambda c: gd[c]["results"][-1]["gd_dev_pct"])
        summary.append(("group-delay deviation to 50 MHz", BUDGET["group_delay"]["limit"],
                        BUDGET["group_delay"]["target"],
                        f"{gd[worst]['results'][-1]['gd_dev_pct']:.2f} % ({worst}, worst of {len(gd)})", "model"))
    if thd:
        worst = max(thd, key=lambda c: thd[c]["results"]["all"][0])
        summary.append(("THD, 150 mVppd at 5 MHz", BUDGET["thd"]["limit"], BUDGET["thd"]["target"],
                        f"{thd[worst]['results']['all'][0]:.2f} dBc ({worst}, worst of {len(thd)})", "model"))
    out += [table(("figure", "limit", "design target", "result", "source"), summary), ""]
    out += ["The allocations that the sections below are held against are the design plan's:", ""]
    out += [table(("figure", "allocation"), [(name.replace("_", " "), BUDGET[name]["allocation"])
                                             for name in ("noise", "offset", "group_delay", "thd")]), ""]

    out += ["## Group delay", ""]
    if gd:
        out += ["The model filter is rebuilt in steps from ideal integrators (go, tp, cp and cin zero, "
                "arrays of ip/cap_arrays.py designed for a gain of 1e9 and no delay, the whole node "
                "capacitance in the array, no route or sampler load). The finite-gain step sets the fitted "
                "go and arrays designed for the loaded gain of ip/node_admittance.toml without delay. "
                "The excess-phase step adds the fitted tp and the full design table. The quantization "
                "step moves each node by the difference between the committed cap_*.spice array and "
                "the design table. The last step is the committed filter with the fitted cp and cin, "
                "the routes and the sampler loads in place of the node figures that the design assumed. "
                "Every step keeps the fitted gm at the best code and the corner's capacitance scale. "
                "A step's share is its change of the deviation from DC to 50 MHz, so the shares add up "
                "to the total.", ""]
        header = ("step",) + tuple(gd)
        rows = []
        steps = next(iter(gd.values()))["steps"]
        for index, step in enumerate(steps):
            rows.append([step] + [f"{shares([r['gd_dev_pct'] for r in gd[c]['results']])[index]:+.3f}"
                                  for c in gd])
        rows.append(["total, model with the committed arrays"] +
                    [f"{gd[c]['results'][-1]['gd_dev_pct']:.3f}" for c in gd])
        rows.append(["model bench (design-table arrays)"] +
                    [f"{gd[c]['figures']['model_gd_dev_pct']:.3f}" for c in gd])
        rows.append(["transistors, extracted core"] +
                    [f"{gd[c]['figures']['transistor_gd_dev_pct']:.3f}" for c in gd])
        rows.append(["cutoff of the committed model (MHz)"] +
                    [f"{gd[c]['results'][-1]['f3db_mhz']:.2f}" for c in gd])
        out += ["Shares of the deviation in %:", "", table(header, rows), ""]
        ratios = [sum(shares([r["gd_dev_pct"] for r in gd[c]["results"]])[-2:]) for c in gd]
        out += ["The transistor and model-bench rows are figures.txt of build/model/CORNER. The "
                "model-bench row is recomputed with the section variant and must agree within 0.01 %. "
                "At tt_1v20_27 the fit and ip/node_admittance.toml describe the same integrator at the "
                "same code, so the finite-gain and parasitic steps are near zero there. The plan's "
                "0.5 % for code and capacitor ratios covers the last two steps, which add "
                f"{min(ratios):+.2f} to {max(ratios):+.2f} % across the corners.", ""]
        rows = [(f"cap_{node}", f"{arrays[node][1] * 1e12:.4f}", f"{arrays[node][0] * 1e12:.4f}",
                 f"{(arrays[node][0] - arrays[node][1]) * 1e15:+.1f}") for node in NODES if node in arrays]
        if arrays:
            out += [table(("array", "design (pF per side)", "committed (pF per side)", "difference (fF)"), rows), ""]
    for key in sorted(k for k in errors if k.startswith("group delay") or k in CORNERS):
        out += [f"Missing: {key}: {errors[key]}", ""]

    out += ["## THD", ""]
    if thd:
        out += ["Each section's share is the model filter's THD with that section's a3 and a5 and the "
                "other sections linear, at 150 mVppd and 5 MHz and the best code, with the model "
                "bench's arrays. The in-phase row adds the four HD3 levels as amplitudes. The transistor "
                f"row is the thd row of {sign_thd['source']}.", ""]
        header = ("case",) + tuple(thd)
        rows = []
        for section in SECTIONS:
            rows.append([f"{section.upper()} alone, THD (HD3)"] +
                        [f"{thd[c]['results'][section][0]:.2f} ({thd[c]['results'][section][1]:.2f})" for c in thd])
        rows.append(["all sections, THD (HD3)"] +
                    [f"{thd[c]['results']['all'][0]:.2f} ({thd[c]['results']['all'][1]:.2f})" for c in thd])
        rows.append(["HD3 of the four added in phase"] +
                    [f"{in_phase_dbc([thd[c]['results'][s][1] for s in SECTIONS]):.2f}" for c in thd])
        rows.append(["transistors, THD"] +
                    [f"{sign_thd['values'][c]:.2f}" if c in sign_thd["values"] else "not run" for c in thd])
        rows.append(["best code"] + [str(thd[c]["code"]) for c in thd])
        out += ["Levels in dBc:", "", table(header, rows), ""]
    for key in sorted(k for k in errors if k.startswith("thd")):
        out += [f"Missing: {key}: {errors[key]}", ""]

    out += ["## Noise", ""]
    if noise:
        total = noise["total"]
        out += [f"The integrated differential output noise from 1 kHz to 100 MHz at code {noise['code']} is split "
                "among the positions from the per-source integrals of ngspice's .noise "
                f"(benches/budget_noise.sp, `{noise['command']}`, {noise['seconds']:.0f} s). "
                f"Its {noise['count']} sources are grouped by instance path, and their powers add up to "
                "the total within 0.1 %.", ""]
        rows = []
        for label, power in sorted(noise["groups"].items(), key=lambda item: -item[1]):
            rows.append((label, f"{math.sqrt(power) * 1e6:.1f}", f"{power / total ** 2 * 100:.1f}"))
        rows.append(("total", f"{total * 1e6:.1f}", "100.0"))
        out += [table(("position", "uVrms", "share of power (%)"), rows), ""]
        gamma = (total * 1e6 / 171) ** 2
        text = (f"On the allocation of 171 uVrms times sqrt(Gamma) at Gm = 0.95 mS, the total "
                f"corresponds to Gamma = {gamma:.2f}.")
        if gm_ms:
            text += (f" Because the arrays scale with Gm at a fixed cutoff, the fitted Gm of {gm_ms:.3f} mS "
                     f"(build/model/{TYPICAL}/figures.txt) raises the allocation to "
                     f"{171 * math.sqrt(0.95 / gm_ms):.0f} uVrms times sqrt(Gamma), and the total then "
                     f"corresponds to Gamma = {gamma * gm_ms / 0.95:.2f}.")
        out += [text, ""]
    if "noise" in errors:
        out += [f"Missing: noise: {errors['noise']}", ""]

    out += ["## Offset", ""]
    if offset:
        out += [f"Each of {offset['count']} fixed-seed mismatch samples (seeds 1 to {offset['count']}, the offset "
                "row's) gives the DC differential level at every section output (pp, b1p, b2p and outp of xdut) "
                "and, from a 1 mV differential input step, each section's DC gain "
                f"(benches/budget_offset.sp, `{offset['command']}`, {offset['seconds']:.0f} s, best codes "
                f"{offset['codes'][0]} to {offset['codes'][1]}). A section's own offset is its output level "
                "less its gain times its input level. The output share is that offset times the gain of the "
                "sections after it, and the shares of a sample add up to its output offset. The "
                "input-referred value divides the section's own offset by its gain.", ""]
        rows = []
        for index, (_, label) in enumerate(OFFSET_SECTIONS):
            rows.append((label, f"{offset['mean_gain'][index]:.4f}", f"{offset['sigma_added'][index]:.2f}",
                         f"{offset['sigma_input'][index]:.2f}", f"{offset['sigma_output'][index]:.2f}"))
        rss = math.sqrt(float(np.sum(offset["sigma_output"] ** 2)))
        rows.append(("root sum of squares", "", "", "", f"{rss:.2f}"))
        rows.append(("output, total", "", "", "", f"{offset['sigma_total']:.2f}"))
        out += [table(("section", "mean DC gain", "own offset sigma (mV)", "input-referred sigma (mV)",
                       "output share sigma (mV)"), rows), ""]
        out += ["The sigmas are sample sigmas over the samples. The root sum of squares differs from the "
                "total sigma by the correlation between the sections' shares in this sample set. Every "
                f"section's input-referred sigma lies between {min(offset['sigma_input']):.2f} and "
                f"{max(offset['sigma_input']):.2f} mV, against the allocation's 1.5 mV.", ""]
    if "offset" in errors:
        out += [f"Missing: offset: {errors['offset']}", ""]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--models", default=str(ROOT / "build" / "model"))
    parser.add_argument("--work", default=str(ROOT / "build" / "budget"))
    parser.add_argument("--signoff-run", default=str(ROOT / "build" / "signoff" / "outgmc7"),
                        help="a whole sign-off run of signoff/outgmc7.toml, for the transistors' THD")
    parser.add_argument("--out", default=str(ROOT / "doc" / "budget.md"))
    args = parser.parse_args(argv)
    start = time.monotonic()
    commit = commit_text()
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)

    errors = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        try:
            arrays, gd, thd, model_errors = run_model_parts(Path(args.models), work / "model", CORNERS, pool)
            errors.update(model_errors)
        except BudgetError as error:
            arrays, gd, thd = {}, {}, {}
            errors["group delay"] = errors["thd"] = str(error)
    try:
        sign_thd = {"values": signoff_thd(Path(args.signoff_run) / "spec" / "values.csv"),
                    "source": signoff_source(Path(args.signoff_run))}
    except BudgetError as error:
        sign_thd = {"values": {}, "source": f"no sign-off run ({error})"}
        errors["thd transistors"] = str(error)
    noise, offset, transistor_errors = transistor_parts(work)
    errors.update(transistor_errors)

    seconds = time.monotonic() - start
    gm_ms = gd[TYPICAL]["figures"].get("fit_gm_ms") if TYPICAL in gd else None
    text = document(commit, "make budget", seconds, arrays, gd, thd, sign_thd, noise, offset, errors, gm_ms)
    Path(args.out).write_text(text)
    print(f"budget: wrote {args.out} in {seconds:.0f} s")
    for key, message in errors.items():
        print(f"budget: missing {key}: {message}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
