#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.transforms import blended_transform_factory  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# pins of the product, outgmc7_tuned
PINS = ["inp", "inn", "outp", "outn", "vcm", "code_in0", "code_in1", "code_in2", "code_in3",
        "code_in4", "clk_ref", "rst_n", "tune", "auto", "done", "iref", "vdd", "vss"]
TYPICAL = "tt_1v20_27"
MODEL_KEYS = ("code", "transistor_dc_gain_db", "model_dc_gain_db",
              "transistor_delay_ns", "model_delay_ns")
TRANSISTOR_SOURCE = "extracted core (integrator), schematic bias, DAC and arrays"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FIGURE_NAME = re.compile(r"^\s*[A-Za-z][A-Za-z0-9_]*\s*=")
PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100
PASSBAND_HZ = 60e6
EXTRACTED = "extracted core"

# columns of the sweep files: key columns must hold a value, measured ones may be empty
SWEEPS = {
    "response": {
        "columns": ["corner", "source", "freq_hz", "mag_db", "gd_ns", "run"],
        "keys": ["freq_hz"],
        "measured": ["mag_db", "gd_ns"],
        "sources": {"model", "extracted core"},
    },
    "thd_amplitude": {
        "columns": ["corner", "amplitude_mvppd", "source", "thd_dbc", "hd3_dbc", "run"],
        "keys": ["amplitude_mvppd"],
        "measured": ["thd_dbc", "hd3_dbc"],
        "sources": {"model"},
    },
    "cutoff_code": {
        "columns": ["corner", "code", "best", "source", "f3db_mhz", "run"],
        "keys": ["code"],
        "measured": ["f3db_mhz"],
        "sources": {"model", "extracted core"},
    },
    "degeneration": {
        "columns": ["corner", "amplitude_mvppd", "case", "source", "thd_dbc", "code", "run"],
        "keys": ["amplitude_mvppd"],
        "measured": ["thd_dbc", "code"],
        "sources": {"schematic"},
    },
}
CASES = ("design", "tied gates")


class DatasheetError(RuntimeError):
    pass


def fmt(value, digits=None):
    if value is None:
        return "miss"
    if digits is None:
        digits = 1 if abs(value) >= 100 else 2
    return f"{value:.{digits}f}"


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: missing ({what})")
    return path.read_text()


def read_json(path, what):
    try:
        return json.loads(read_text(path, what))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: not JSON ({error})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# configuration

def read_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(read_text(path, "sign-off configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    specs, corners = [], []
    if "include" in config:
        included = read_config(ROOT / config["include"])
        specs += included["spec"]
        corners += included["corner"]
    specs += config.get("spec", [])
    corners += config.get("corner", [])
    # signoff keys pending rows by the configuration's name, which defaults to the file's
    return {"name": config.get("name", path.stem), "spec": specs, "corner": corners,
            "fault": config.get("fault", [])}


def corner_table(corners):
    if not corners:
        raise DatasheetError("the sign-off configuration names no [[corner]]")
    rows = []
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"corner {corner.get('name', '?')} has no {key}")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                     corner.get("res", "typical"), corner.get("cap", "typical")])
    return rows


# sign-off run of the filter

def read_values(path):
    text = read_text(path, "the sign-off run's values")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{shown(path)}: header {header} is not row,where,value,unit,netlist")
    values = []
    for line_number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != 5 or not all(fields[:2]) or not fields[4]:
            raise DatasheetError(f"{shown(path)} line {line_number}: unreadable row {fields}")
        row, where, value, unit, netlist = fields
        values.append({"row": row, "where": where, "unit": unit, "netlist": netlist,
                       "value": number(value, f"{shown(path)} line {line_number}")})
    if not values:
        raise DatasheetError(f"{shown(path)}: no values")
    return values


def read_result_table(path):
    text = read_text(path, "the sign-off run's table")
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].strip() != header:
        raise DatasheetError(f"{shown(path)}: first line is not the header {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{shown(path)}: unreadable line {line!r}")
        rows.append({"about": cells[0], "limit": cells[1], "unit": cells[3], "status": cells[7]})
    if not rows:
        raise DatasheetError(f"{shown(path)}: no rows")
    return rows


def name_rows(result_rows, specs, path):
    """Gives each row of table.md its spec name, by its description in configuration order."""
    named, start = [], 0
    for row in result_rows:
        for index in range(start, len(specs)):
            if specs[index].get("about") == row["about"]:
                break
        else:
            raise DatasheetError(f"{shown(path)}: row {row['about']!r} matches no [[spec]] of "
                                 "the configuration in its order")
        spec = specs[index]
        named.append(dict(row, name=spec["name"], bench=spec["figure"].split(".")[0],
                          stretch=spec.get("stretch", False)))
        start = index + 1
    return named


def status_word(status, path):
    for word in ("met", "missed", "not measured"):
        if status.startswith(word):
            return word + (" (stretch)" if "(stretch)" in status else "")
    raise DatasheetError(f"{shown(path)}: unknown status {status!r}")


def summarize(values, corner_names):
    """Least, typical and greatest value of one row, and what was run for it."""
    numbers = [entry["value"] for entry in values]
    wheres = [entry["where"] for entry in values]
    typical = [entry["value"] for entry in values
               if entry["where"] == TYPICAL or entry["where"].startswith(TYPICAL + ",")]
    if len(typical) > 1:
        raise DatasheetError(f"row {values[0]['row']} has {len(typical)} values at {TYPICAL}")
    if all(where in corner_names for where in wheres):
        runs = f"{len(wheres)} corners" if len(wheres) > 1 else wheres[0]
    elif all(" sample " in where for where in wheres):
        runs = f"{len(wheres)} mismatch samples at {wheres[0].split(' sample ')[0]}"
    elif all(" temp=" in where for where in wheres):
        runs = f"{len(wheres)} crossings of temperature and supply"
    elif all(" cm_offset=" in where for where in wheres):
        runs = f"{len(wheres)} runs with the input common mode off vcm"
    elif len(wheres) == 1:
        runs = wheres[0]
    else:
        raise DatasheetError(f"row {values[0]['row']} mixes run kinds: {', '.join(wheres)}")
    return {"min": min(numbers), "typ": typical[0] if typical else None, "max": max(numbers),
            "runs": runs}


def source_of(row, labels, pending):
    if row["bench"] == "model":
        return "model"
    if labels == {"schematic"} and "netlist_label" in pending:
        return TRANSISTOR_SOURCE
    if len(labels) != 1:
        raise DatasheetError(f"row {row['name']} has the netlist labels {sorted(labels)}")
    return labels.pop()


def pending_lead(pending, config_name, row_name):
    """The first clause of the row's signoff/pending reason, up to its first semicolon."""
    reason = pending.get(f"{config_name}:spec:{row_name}")
    return reason.split("; ")[0] if reason else None


def signoff_rows(run, specs, corner_names, pending, config_name):
    spec_dir = Path(run) / "spec"
    values = read_values(spec_dir / "values.csv")
    named = name_rows(read_result_table(spec_dir / "table.md"), specs, spec_dir / "table.md")
    by_row = {}
    for entry in values:
        by_row.setdefault(entry["row"], []).append(entry)
    unknown = set(by_row) - {row["name"] for row in named}
    if unknown:
        raise DatasheetError(f"{shown(spec_dir / 'values.csv')}: rows {sorted(unknown)} are not in table.md")

    rows = []
    for row in named:
        status = status_word(row["status"], spec_dir / "table.md")
        entries = by_row.get(row["name"], [])
        if status.startswith("not measured"):
            if entries:
                raise DatasheetError(f"row {row['name']} is not measured but has values")
            lead = pending_lead(pending, config_name, row["name"])
            if lead:
                status += f"; {lead}"
            rows.append(dict(row, status=status, min=None, typ=None, max=None, runs="",
                             source="model" if row["bench"] == "model" else ""))
            continue
        if not entries:
            raise DatasheetError(f"{shown(spec_dir / 'values.csv')}: no value of row {row['name']}")
        units = {entry["unit"] for entry in entries}
        if units != {row["unit"]}:
            raise DatasheetError(f"row {row['name']}: units {sorted(units)} against {row['unit']}")
        labels = {entry["netlist"] for entry in entries}
        rows.append(dict(row, status=status, source=source_of(row, labels, pending),
                         **summarize(entries, corner_names)))
    return rows


def read_figures(folder):
    """name = value lines of a bench's figures.txt, else of its command.log."""
    folder = Path(folder)
    strict = (folder / "figures.txt").is_file()
    path = folder / ("figures.txt" if strict else "command.log")
    if not path.is_file():
        raise DatasheetError(f"{shown(folder)}: neither figures.txt nor command.log "
                             "(the model bench's run folder)")
    text = path.read_text()
    figures = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), f"{shown(path)} line {line_number}")
        elif line.strip() and (strict or FIGURE_NAME.match(line)):
            raise DatasheetError(f"{shown(path)} line {line_number}: unreadable {line.strip()!r}")
    missing = [key for key in MODEL_KEYS if key not in figures]
    if missing:
        raise DatasheetError(f"{shown(path)}: no {', '.join(missing)}")
    return figures


def run_commit(run, report):
    """The run's own commit if it records one, else the tree's, said as such."""
    if report.get("commit"):
        return str(report["commit"]), "recorded in its report.json"
    commit_file = Path(run) / "commit"
    if commit_file.is_file() and commit_file.read_text().strip():
        return commit_file.read_text().strip(), "recorded in its run folder"
    try:
        result = subprocess.run(["git", "-C", str(run), "rev-parse", "HEAD"],
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"git rev-parse in {shown(run)}: {error}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"{shown(run)}: the run records no commit and is in no git tree")
    how = "not recorded by the run, so it is git rev-parse HEAD of the tree that holds the run"
    status = subprocess.run(["git", "-C", str(run), "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True, timeout=30)
    if status.returncode != 0 or status.stdout.strip():
        how += ", which had uncommitted changes when the datasheet was built"
    return result.stdout.strip()[:12], how


def check(report, name, path):
    checks = report.get("checks")
    if not isinstance(checks, dict) or name not in checks:
        raise DatasheetError(f"{shown(path)}: no {name} section")
    return checks[name]


# pending list

def read_pending(path):
    pending = {}
    for line_number, line in enumerate(read_text(path, "the pending list").splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{shown(path)} line {line_number}: no reason after {parts[0]!r}")
        pending[parts[0]] = parts[1].strip()
    if not pending:
        raise DatasheetError(f"{shown(path)}: empty")
    return pending


def read_pins(path):
    text = read_text(path, "the pin table")
    section = re.search(r"^## Pins\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not section:
        raise DatasheetError(f"{shown(path)}: no Pins section")
    rows, names = [], []
    for line in section.group(1).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or cells[0] in ("pin", "---") or len(cells) != 3:
            continue
        group = cells[0].replace(" ... ", " to ")
        match = re.fullmatch(r"code_in(\d) to code_in(\d)", group)
        if match:
            names += [f"code_in{k}" for k in range(int(match.group(1)), int(match.group(2)) + 1)]
        else:
            names += [name.strip() for name in group.split(",")]
        rows.append([group, cells[1], cells[2]])
    if sorted(names) != sorted(PINS):
        raise DatasheetError(f"{shown(path)}: the pin table names {', '.join(names)}, "
                             f"not {', '.join(PINS)}")
    return rows


# sweeps

def read_sweep(path, kind, corner_names):
    layout = SWEEPS[kind]
    text = read_text(path, f"the {kind} sweep, written by make sweeps")
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{shown(path)}: the first line is not the generator's comment")
    comment = lines[0].lstrip("#").strip()
    body = [(line_number, line) for line_number, line in enumerate(lines, start=1)
            if line.strip() and not line.startswith("#")]
    if not body:
        raise DatasheetError(f"{shown(path)}: no header")
    header = next(csv.reader([body[0][1]]))
    if header != layout["columns"]:
        raise DatasheetError(f"{shown(path)}: header {','.join(header)} is not "
                             f"{','.join(layout['columns'])}")
    rows = []
    for line_number, line in body[1:]:
        fields = next(csv.reader([line]))
        where = f"{shown(path)} line {line_number}"
        if len(fields) != len(header):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(header)}")
        row = dict(zip(header, (field.strip() for field in fields)))
        if row["corner"] not in corner_names:
            raise DatasheetError(f"{where}: unknown corner {row['corner']!r}")
        if row["source"] not in layout["sources"]:
            raise DatasheetError(f"{where}: unknown source {row['source']!r}")
        if not row["run"]:
            raise DatasheetError(f"{where}: the row names no run")
        if kind == "degeneration" and row["case"] not in CASES:
            raise DatasheetError(f"{where}: unknown case {row['case']!r}")
        if kind == "cutoff_code" and row["best"] not in ("", "0", "1"):
            raise DatasheetError(f"{where}: best is {row['best']!r}, not 0 or 1")
        for key in layout["keys"]:
            if not row[key]:
                raise DatasheetError(f"{where}: no {key}")
            row[key] = number(row[key], where)
        for key in layout["measured"]:
            row[key] = number(row[key], where) if row[key] else None
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{shown(path)}: no data rows")
    return {"path": Path(path), "comment": comment, "rows": rows}


def misses(sweep, kind):
    measured = SWEEPS[kind]["measured"]
    return [row for row in sweep["rows"] if any(row[key] is None for key in measured)]


def best_codes(sweep):
    best = {}
    for row in sweep["rows"]:
        if row["best"] == "1":
            best.setdefault(row["corner"], set()).add(int(row["code"]))
    for corner, codes in best.items():
        if len(codes) != 1:
            raise DatasheetError(f"{shown(sweep['path'])}: {corner} has best codes {sorted(codes)}")
    return {corner: codes.pop() for corner, codes in best.items()}


def lookup(rows, **match):
    found = [row for row in rows if all(row[key] == value for key, value in match.items())]
    return found[0] if found else None


# plots

def series(rows, x_key, y_key, **match):
    picked = sorted((row for row in rows if all(row[k] == v for k, v in match.items())),
                    key=lambda row: row[x_key])
    x = [row[x_key] for row in picked]
    y = [row[y_key] if row[y_key] is not None else math.nan for row in picked]
    missed = [row[x_key] for row in picked if row[y_key] is None]
    return x, y, missed


def mark_misses(axes, x, color):
    # misses sit on the lower edge of the axes, since they have no y value to plot
    if x:
        transform = blended_transform_factory(axes.transData, axes.transAxes)
        axes.plot(x, [0.02] * len(x), "x", color=color, transform=transform, clip_on=False)


def finish(figure, path, any_miss):
    if any_miss:
        figure.text(0.99, 0.01, "x: miss", ha="right", va="bottom", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)


def corner_colors(corner_names):
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {corner: cycle[index % len(cycle)] for index, corner in enumerate(corner_names)}


def plot_response(sweep, corner_names, path):
    # the passband on linear axes, one curve per corner from the extracted core
    figure, (magnitude, delay) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    colors = corner_colors(corner_names)
    any_miss = False
    for corner in corner_names:
        for axes, key in ((magnitude, "mag_db"), (delay, "gd_ns")):
            x, y, missed = series(sweep["rows"], "freq_hz", key, corner=corner, source=EXTRACTED)
            inside = [(f / 1e6, value) for f, value in zip(x, y) if f <= PASSBAND_HZ]
            if not inside:
                continue
            label = corner if axes is magnitude else None
            axes.plot(*zip(*inside), "-", color=colors[corner], linewidth=1.2, label=label)
            mark_misses(axes, [f / 1e6 for f in missed], colors[corner])
            any_miss = any_miss or bool(missed)
    magnitude.set_ylabel("gain against DC (dB)")
    delay.set_ylabel("group delay (ns)")
    delay.set_xlabel("frequency (MHz)")
    delay.set_xlim(0, PASSBAND_HZ / 1e6)
    for axes in (magnitude, delay):
        axes.grid(True, linewidth=0.3)
    magnitude.legend(fontsize=7, ncol=2, loc="lower left")
    finish(figure, path, any_miss)


def plot_pair(sweep, corner_names, limit, path, first, second, ylabel, difference_label):
    """Two curves of each corner against amplitude; the second hollow, and their difference below.

    first and second are (filter, key, name); the hollow markers keep the second curve visible
    where it lies on the first.
    """
    figure, (axes, gap) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True,
                                       gridspec_kw={"height_ratios": [3, 1]})
    colors = corner_colors(corner_names)
    any_miss = False
    for corner in corner_names:
        curves = []
        for (match, key, name), style in ((first, {"marker": "o", "linestyle": "-", "markersize": 3}),
                                          (second, {"marker": "s", "linestyle": "--", "markersize": 6,
                                                    "markerfacecolor": "none"})):
            x, y, missed = series(sweep["rows"], "amplitude_mvppd", key, corner=corner, **match)
            curves.append(dict(zip(x, y)))
            if not x:
                continue
            axes.plot(x, y, color=colors[corner], linewidth=1, label=f"{corner}, {name}", **style)
            mark_misses(axes, missed, colors[corner])
            any_miss = any_miss or bool(missed)
        common = sorted(set(curves[0]) & set(curves[1]))
        differences = [curves[0][a] - curves[1][a] for a in common]
        if common:
            gap.plot(common, differences, "o-", color=colors[corner], markersize=3, linewidth=1)
    if limit is not None:
        axes.axhline(limit, color="gray", linestyle=":", linewidth=1, label="THD limit")
    axes.set_ylabel(ylabel)
    gap.set_ylabel(difference_label, fontsize=8)
    gap.set_xlabel("input amplitude (mVppd)")
    for each in (axes, gap):
        each.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    finish(figure, path, any_miss)


def plot_thd(sweep, corner_names, limit, path):
    plot_pair(sweep, corner_names, limit, path, ({}, "thd_dbc", "THD"), ({}, "hd3_dbc", "HD3"),
              "distortion at 5 MHz (dBc)", "THD - HD3 (dB)")


def plot_cutoff(sweep, corner_names, path):
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    colors = corner_colors(corner_names)
    best = best_codes(sweep)
    any_miss = False
    for corner in corner_names:
        x, y, missed = series(sweep["rows"], "code", "f3db_mhz", corner=corner, source="model")
        if x:
            axes.plot(x, y, ".-", color=colors[corner], markersize=3, linewidth=1,
                      label=f"{corner}, model")
            mark_misses(axes, missed, colors[corner])
            any_miss = any_miss or bool(missed)
        x, y, missed = series(sweep["rows"], "code", "f3db_mhz", corner=corner, source="extracted core")
        if x:
            axes.plot(x, y, "o", color=colors[corner], markersize=4, label=f"{corner}, extracted core")
            mark_misses(axes, missed, colors[corner])
            any_miss = any_miss or bool(missed)
        if corner in best:
            axes.axvline(best[corner], color=colors[corner], linestyle=":", linewidth=0.8)
    axes.set_xlabel("tuning code")
    axes.set_ylabel("-3 dB cutoff (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    finish(figure, path, any_miss)


def plot_degeneration(sweep, corner_names, limit, path):
    plot_pair(sweep, corner_names, limit, path, ({"case": "design"}, "thd_dbc", "design"),
              ({"case": "tied gates"}, "thd_dbc", "tied gates"), "THD at 5 MHz (dBc)",
              "design - tied (dB)")


# document sections

def sweep_note(sweep, sources):
    # one entry for runs that differ only in their corner
    runs = sorted({re.sub(r"/(tt|ss|ff|sf|fs)_\w+", "/CORNER", row["run"]) for row in sweep["rows"]})
    named = f"the run `{runs[0]}`" if len(runs) == 1 else f"the runs {', '.join(f'`{run}`' for run in runs)}"
    # the header comment opens with the generator's name, which the run already gives
    detail = sweep["comment"].split("; ", 1)[-1]
    return (f"The data are from the {' and the '.join(sources)}, written to {shown(sweep['path'])} "
            f"by {named}: {detail}.")


def miss_table(sweep, kind):
    missed = misses(sweep, kind)
    if not missed:
        return "Every row of the sweep holds a value."
    layout = SWEEPS[kind]
    rows = []
    for row in missed:
        cells = []
        for key in layout["columns"]:
            if key in layout["keys"]:
                cells.append(f"{row[key]:g}")
            elif key in layout["measured"]:
                cells.append(fmt(row[key]))
            else:
                cells.append(row[key])
        rows.append(cells)
    count = "One row of the sweep is a miss" if len(missed) == 1 else \
        f"{len(missed)} rows of the sweep are misses"
    return (f"{count} (no value from its run), marked with an x on the lower edge of the plot.\n\n"
            + table(layout["columns"], rows))


def spec_limit(specs, name):
    for spec in specs:
        if spec["name"] == name:
            return spec.get("max")
    return None


def image(out, path, alt):
    return f"![{alt}]({os.path.relpath(path, Path(out).parent)})"


def build(args):
    run = Path(args.run) / "outgmc7"
    core_run = Path(args.run) / "integrator"
    config = read_config(args.config)
    core_config = read_config(args.core_config)
    corner_names = [corner["name"] for corner in config["corner"]]
    pending = read_pending(args.pending)
    pins = read_pins(args.readme)
    report_path = run / "report.json"
    report = read_json(report_path, "the sign-off run's report")
    core_report_path = core_run / "report.json"
    core_report = read_json(core_report_path, "the integrator run's report")
    rows = signoff_rows(run, config["spec"], corner_names, pending, config["name"])
    statuses = {row["name"]: row["status"] for row in rows}

    # model bench figures
    model = {}
    if args.without_model:
        if not statuses.get("model_agreement", "").startswith("not measured"):
            raise DatasheetError("--without-model is only for a run whose model row is not measured")
    else:
        for corner in corner_names:
            model[corner] = read_figures(run / "spec" / "model" / corner)

    sweeps = {kind: read_sweep(Path(args.sweeps) / f"{kind}.csv", kind, corner_names) for kind in SWEEPS}
    layout_png = Path(args.layout)
    if not layout_png.is_file():
        raise DatasheetError(f"{shown(layout_png)}: missing (the drawn core's picture, make layout)")

    commit, commit_how = run_commit(run, report)
    core_commit, core_commit_how = run_commit(core_run, core_report)
    faults = check(report, "faults", report_path)
    core_faults = check(core_report, "faults", core_report_path)
    core_figures = core_report.get("figures")
    if not isinstance(core_figures, dict) or "integrator.area_um2" not in core_figures:
        raise DatasheetError(f"{shown(core_report_path)}: no figure integrator.area_um2")
    power = next((row for row in rows if row["name"] == "power"), None)
    if power is None or power["typ"] is None:
        raise DatasheetError(f"{shown(run / 'spec' / 'values.csv')}: no power at {TYPICAL}")

    # plots
    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    thd_limit = spec_limit(config["spec"], "thd")
    plot_response(sweeps["response"], corner_names, plots / "response.png")
    plot_thd(sweeps["thd_amplitude"], corner_names, thd_limit, plots / "thd_amplitude.png")
    plot_cutoff(sweeps["cutoff_code"], corner_names, plots / "cutoff_code.png")
    plot_degeneration(sweeps["degeneration"], corner_names, thd_limit, plots / "degeneration.png")

    out = Path(args.out)
    text = []
    text.append("# outgmc7 datasheet\n")
    text.append(f"This file is generated by `make datasheet` (doc/datasheet.py) and must not be "
                f"edited by hand. Its sign-off figures come from the run in {shown(run)} "
                f"(`signoff run signoff/outgmc7.toml`, signoff {report.get('version', '?')}), "
                f"whose verdict was SIGNOFF {report.get('verdict', '?')}. The run's commit is "
                f"{commit}, {commit_how}. The drawn core's figures come from {shown(core_run)} "
                f"(`signoff run signoff/integrator.toml`), whose verdict was SIGNOFF "
                f"{core_report.get('verdict', '?')}, " +
                ("from the same commit.\n" if (core_commit, core_commit_how) == (commit, commit_how)
                 else f"and its commit is {core_commit}, {core_commit_how}.\n"))

    text.append("## Description\n")
    text.append("outgmc7 is a 50 MHz seventh-order 0.05 degree equiripple linear-phase gm-C "
                "low-pass filter for IHP SG13G2 at 1.2 V. A first-order section and three "
                "biquads are placed in cascade, and every pole is one integrator that sums two "
                "transconductors into a pair of grounded MIM capacitor arrays. The cutoff is "
                "trimmed by a 5-bit code, which sets every tail current through a current DAC "
                "fed from a 10 uA reference. The integrator core is drawn and extracted, while "
                "the bias, the DAC and the arrays are simulated from their schematics.\n")

    text.append("## Pins\n")
    text.append(table(["pin", "direction", "function"], pins) + "\n")

    vdds = [corner["vdd"] for corner in config["corner"]]
    temps = [corner["temp"] for corner in config["corner"]]
    text.append("## Operating conditions\n")
    text.append(f"The supply is 1.2 V +-5 % ({min(vdds):.2f} to {max(vdds):.2f} V) and the "
                f"temperature range is {min(temps):g} to {max(temps):g} C. The output "
                "load is 500 fF per side. The four sign-off corners are listed below, and the "
                "crossing rows also run every corner at both ends of the supply and "
                "temperature ranges.\n")
    text.append(table(["corner", "process", "supply (V)", "temperature (C)", "resistors",
                       "capacitors"], corner_table(config["corner"])) + "\n")

    text.append("## Sign-off results\n")
    note = (f"Typical is {TYPICAL}, and min and max are taken over every value of the row "
            "(corners, mismatch samples or crossings, as the run column states). Limits are "
            "the specification's.")
    if any(row["source"] == TRANSISTOR_SOURCE for row in rows):
        note += (" signoff labels every row of values.csv as schematic, although the run "
                 "simulates the extracted integrator core in all seven positions (netlist_label "
                 "in signoff/pending), so the source column gives the netlists that were really used.")
    text.append(note + "\n")
    signoff_table = [[f"`{row['name']}`", row["about"], row["limit"], fmt_or_blank(row["min"]),
                      fmt_or_blank(row["typ"]), fmt_or_blank(row["max"]), row["unit"],
                      row["source"], f"`{row['bench']}` bench, {row['runs']}" if row["runs"] else "",
                      row["status"]] for row in rows]
    text.append(table(["row", "quantity", "limit", "min", "typical", "max", "unit", "source",
                       "run", "status"], signoff_table) + "\n")

    text.append("## Passband gain and delay\n")
    if model:
        text.append("The DC gain and the DC group delay come from the `model` bench at every "
                    "corner, at the code chosen by the transistor filter's own search. The "
                    "transistor filter uses the extracted integrator core with the bias, the DAC "
                    "and the arrays from their schematics, and the model figures come from the "
                    "Verilog-A model filter.\n")
        text.append(table(["corner", "code", "DC gain, transistors (dB)", "DC gain, model (dB)",
                           "DC delay, transistors (ns)", "DC delay, model (ns)"],
                          [[corner, f"{model[corner]['code']:g}",
                            fmt(model[corner]["transistor_dc_gain_db"]),
                            fmt(model[corner]["model_dc_gain_db"]),
                            fmt(model[corner]["transistor_delay_ns"]),
                            fmt(model[corner]["model_delay_ns"])] for corner in corner_names]) + "\n")
    else:
        text.append("This run holds no `model` bench (its model row is not measured), so the "
                    "passband DC gain and DC delay are not given.\n")

    response = sweeps["response"]
    text.append("## Frequency response\n")
    text.append(image(out, plots / "response.png", "magnitude and group delay") + "\n")
    text.append(f"Magnitude relative to DC and group delay at the best code. "
                f"{sweep_note(response, ['model', 'extracted core'])}\n")
    text.append(miss_table(response, "response") + "\n")

    cutoff = sweeps["cutoff_code"]
    best = best_codes(cutoff)
    text.append("## Cutoff tuning\n")
    text.append(image(out, plots / "cutoff_code.png", "cutoff against code") + "\n")
    text.append(f"The -3 dB cutoff against the tuning code, with the best code of each corner "
                f"dotted. {sweep_note(cutoff, ['model', 'extracted core'])}\n")
    cutoff_rows = []
    for corner in corner_names:
        code = best.get(corner)
        cells = [corner, str(code) if code is not None else "not run"]
        for source in ("model", "extracted core"):
            for at in (0, code, 31):
                row = lookup(cutoff["rows"], corner=corner, source=source, code=at) if at is not None else None
                cells.append(fmt(row["f3db_mhz"]) if row else "not run")
        cutoff_rows.append(cells)
    text.append(table(["corner", "best code", "model, code 0 (MHz)", "model, best (MHz)",
                       "model, code 31 (MHz)", "extracted core, code 0 (MHz)",
                       "extracted core, best (MHz)", "extracted core, code 31 (MHz)"],
                      cutoff_rows) + "\n")
    text.append(miss_table(cutoff, "cutoff_code") + "\n")

    thd = sweeps["thd_amplitude"]
    text.append("## Distortion\n")
    text.append(image(out, plots / "thd_amplitude.png", "THD against amplitude") + "\n")
    text.append(f"THD and HD3 of the model filter for a 5 MHz input at the best code. "
                f"{sweep_note(thd, ['model'])}\n")
    amplitudes = sorted({row["amplitude_mvppd"] for row in thd["rows"]})
    thd_rows = [[f"{amplitude:g}"] + [cell(lookup(thd["rows"], corner=corner, amplitude_mvppd=amplitude),
                                           "thd_dbc") for corner in corner_names]
                for amplitude in amplitudes]
    text.append(table(["amplitude (mVppd)"] + [f"THD at {corner} (dBc)" for corner in corner_names],
                      thd_rows) + "\n")
    text.append(miss_table(thd, "thd_amplitude") + "\n")

    degeneration = sweeps["degeneration"]
    text.append(image(out, plots / "degeneration.png", "effect of the signal-controlled degeneration") + "\n")
    text.append("THD of the transistor filter at 5 MHz with the signal-controlled degeneration "
                "of the design and with the triode gates tied together, which removes the "
                f"signal control. {sweep_note(degeneration, ['schematic'])}\n")
    amplitudes = sorted({row["amplitude_mvppd"] for row in degeneration["rows"]})
    degeneration_rows = [[f"{amplitude:g}", case] +
                         [cell(lookup(degeneration["rows"], corner=corner, amplitude_mvppd=amplitude,
                                      case=case), "thd_dbc") for corner in corner_names]
                         for amplitude in amplitudes for case in CASES]
    text.append(table(["amplitude (mVppd)", "case"] + [f"THD at {corner} (dBc)" for corner in corner_names],
                      degeneration_rows) + "\n")
    text.append(miss_table(degeneration, "degeneration") + "\n")

    text.append("## Area and power\n")
    area = core_figures["integrator.area_um2"]
    wiring = core_figures.get("integrator.wiring_fF")
    wiring_text = (f" Its extraction gives {wiring:.0f} fF of wiring capacitance (integrator.wiring_fF)."
                   if wiring is not None else " The run records no wiring capacitance of the core.")
    text.append(f"The drawn integrator core covers {area:.0f} um2 (integrator.area_um2, from "
                f"{shown(core_report_path)}), and seven are placed in the filter.{wiring_text} "
                f"The supply power at the best code is {fmt(power['typ'])} mW at {TYPICAL} "
                f"against a limit of {power['limit']} mW (`power` row).\n")

    text.append("## Layout\n")
    text.append(f"{image(out, layout_png, 'integrator core')}\n")
    text.append("The picture of the drawn integrator core is made by `make layout` "
                f"(layout/integrator.py), {layout_commit(layout_png)}.\n")

    text.append("## Planted faults\n")
    text.append("Every configuration holds planted faults, each of which must make its named "
                "check fail. The result column is the run's own report.\n")
    fault_rows = []
    for name, faults_check, entries in (("signoff/outgmc7.toml", faults, config["fault"]),
                                        ("signoff/integrator.toml", core_faults, core_config["fault"])):
        items = {item.get("name"): item for item in faults_check.get("items", [])}
        for fault in entries:
            item = items.get(fault["name"])
            if item is None:
                result = "not run in this run"
                if f"fault_{fault['name']}" in pending:
                    result += f", pending ({pending['fault_' + fault['name']]})"
            else:
                result = item.get("text", "")
                if item.get("status") != "pass":
                    result = f"{item.get('status', 'no status')}, {result}"
            fault_rows.append([name, f"`{fault['name']}`", fault.get("fails", ""), result])
    text.append(table(["configuration", "fault", "must fail", "result"], fault_rows) + "\n")

    text.append("## Pending\n")
    text.append("These entries of signoff/pending are not finished, each with its best figures.\n")
    text.append(table(["key", "state"], [[f"`{key}`", reason] for key, reason in pending.items()]) + "\n")

    out.write_text("\n".join(text))
    return out


def fmt_or_blank(value):
    return "" if value is None else fmt(value)


def cell(row, key):
    if row is None:
        return "not run"
    return fmt(row[key])


def layout_commit(path):
    result = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h", "--", str(path)],
                            capture_output=True, text=True, timeout=30)
    if result.returncode != 0 or not result.stdout.strip():
        return "not committed in this tree"
    return f"last committed in {result.stdout.strip()}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build doc/datasheet.md from the sign-off run.")
    parser.add_argument("--run", default=ROOT / "build" / "signoff",
                        help="folder that holds the outgmc7 and integrator runs")
    parser.add_argument("--sweeps", default=ROOT / "doc" / "sweeps")
    parser.add_argument("--plots", default=ROOT / "doc" / "plots")
    parser.add_argument("--out", default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending")
    parser.add_argument("--config", default=ROOT / "signoff" / "outgmc7.toml")
    parser.add_argument("--core-config", default=ROOT / "signoff" / "integrator.toml")
    parser.add_argument("--readme", default=ROOT / "README.md")
    parser.add_argument("--layout", default=ROOT / "doc" / "integrator_layout.png")
    parser.add_argument("--without-model", action="store_true",
                        help="accept a run that has no model bench, for a run older than the model")
    args = parser.parse_args(argv)
    try:
        out = build(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
