"""Sweeps of the model filter and the transistor filter at the corners, written to doc/sweeps/.

The model runs use the fitted parameters and the compiled model in build/model/CORNER/ (make
models), and the loop runs also those of the crossings (make crossings). The transistor rows of the cutoff and response files read that folder's AC runs of the
filter with the extracted core. The degeneration file comes from signoff sim of the thd bench
on the schematic, in a copy of the project and in a copy whose triode gates are tied.
"""

import argparse
import csv
import math
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import degeneration  # noqa: E402
from meas.group_delay import group_delay  # noqa: E402
from meas.raw import read_raw  # noqa: E402
from meas.thd import harmonic_dbc, thd_dbc  # noqa: E402
from model import loop  # noqa: E402
from model.bench import FitError, corner_temperature, cutoff, deck, ngspice, response  # noqa: E402

CORNERS = ("tt_1v20_27", "ss_1v14_m40", "ss_1v14_85", "ff_1v26_85")
CODES = range(32)
AMPLITUDES_MVPPD = tuple(range(50, 401, 50))
F_TONE = 5e6
PERIODS = 4
RESPONSE_SPAN = (1e5, 2e8)
RESPONSE_POINTS = 100
EXTRACTED = "extracted core"

HEADERS = {
    "cutoff_code.csv": ["corner", "code", "best", "source", "f3db_mhz", "run"],
    "thd_amplitude.csv": ["corner", "amplitude_mvppd", "source", "thd_dbc", "hd3_dbc", "run"],
    "response.csv": ["corner", "source", "freq_hz", "mag_db", "gd_ns", "run"],
    "degeneration.csv": ["corner", "amplitude_mvppd", "case", "source", "thd_dbc", "code", "run"],
}
NOTES = {
    "cutoff_code.csv": "-3 dB cutoff against the tuning code; model rows from model/codes.sp, "
                       "extracted core rows from build/model/CORNER/filter_ac*.raw (make models)",
    "thd_amplitude.csv": "THD and HD3 of the model filter at 5 MHz and the best code, from model/thd.sp, "
                         "amplitude as the differential input in mVppd",
    "response.csv": "magnitude against the lowest frequency and group delay at the best code; model rows "
                    "from model/codes.sp, extracted core rows from build/model/CORNER/filter_ac.raw",
    "degeneration.csv": "THD at 5 MHz of the transistor filter, signoff sim of the thd bench on the "
                        "schematic with --at amp, in a copy of the project and in a copy with sdcn "
                        "tied to sdcp (benches/degeneration.py)",
}
FORMATS = {"f3db_mhz": "{:.4f}", "thd_dbc": "{:.2f}", "hd3_dbc": "{:.2f}", "freq_hz": "{:.6g}",
           "mag_db": "{:.4f}", "gd_ns": "{:.4f}"}
PARAM_CODE = re.compile(r"^\.param\s+code\s*=\s*(\d+)\s*$", re.IGNORECASE | re.MULTILINE)


class SweepError(RuntimeError):
    pass


# inputs

def revision(root=ROOT):
    """Short commit of the tree, marked when the tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git cannot name the commit ({error})") from None
    return commit + (" with uncommitted edits" if status else "")


def parameter_file(folder):
    """Parameter file, compiled model and best code of one corner's make models output."""
    folder = Path(folder)
    params = folder / "model_params.spice"
    osdi = folder / "integrator.osdi"
    for path in (params, osdi):
        if not path.is_file():
            raise SweepError(f"{path}: no such file (make models writes it)")
    found = PARAM_CODE.findall(params.read_text())
    if len(found) != 1:
        raise SweepError(f"{params}: {len(found)} '.param code=' lines, expected one")
    return params, osdi, int(found[0])


# measurements

def cutoff_mhz(freq, h):
    """-3 dB cutoff in MHz, or None where the sweep holds none."""
    try:
        return cutoff(freq, h) / 1e6
    except FitError:
        return None


def tone_figures(path, f0=F_TONE, periods=PERIODS):
    """THD and HD3 in dBc of v(outp) - v(outn) over the last whole periods of a transient."""
    try:
        plot = read_raw(path)
        if plot.flags != "real":
            raise ValueError(f"{path}: plot {plot.plotname!r} is not a transient")
        time = plot["time"].real
        signal = (plot["v(outp)"] - plot["v(outn)"]).real
        return thd_dbc(time, signal, f0, periods), harmonic_dbc(time, signal, f0, periods, 3)
    except ValueError as error:
        raise SweepError(str(error)) from None


def sampled_response(freq, h, span=RESPONSE_SPAN, points=RESPONSE_POINTS):
    """Magnitude in dB against the lowest frequency and group delay in ns, at the simulated
    frequencies nearest to log-spaced targets across span."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    try:
        tau = group_delay(freq, h)
    except ValueError as error:
        raise SweepError(str(error)) from None
    if freq[0] > span[0] * (1 + 1e-6) or freq[-1] < span[1] * (1 - 1e-6):
        raise SweepError(f"the sweep runs from {freq[0]:g} to {freq[-1]:g} Hz, "
                         f"short of {span[0]:g} to {span[1]:g} Hz")
    targets = np.logspace(math.log10(span[0]), math.log10(span[1]), points)
    index = np.unique([int(np.argmin(np.abs(np.log(freq / target)))) for target in targets])
    mag = 20 * np.log10(np.abs(h[index]) / np.abs(h[0]))
    return freq[index], mag, tau[index] * 1e9


def amplitude_volts(mvppd):
    """Peak of each side's sine for a differential input in mVppd."""
    return mvppd / 4 * 1e-3


# output

def write_csv(path, rows, note):
    """One comment line, the file's header and the rows; None is written as an empty value."""
    path = Path(path)
    header = HEADERS[path.name]
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by model/sweeps.py (make sweeps); {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            if set(row) != set(header):
                raise SweepError(f"{path.name}: row with {sorted(row)}, expected {header}")
            writer.writerow(["" if row[key] is None else _text(key, row[key]) for key in header])
    return path


def _text(key, value):
    if isinstance(value, float):
        if not math.isfinite(value):
            return ""
        text = FORMATS.get(key, "{:g}").format(value)
        # keep a value that rounds to zero from printing as -0.0000
        return FORMATS.get(key, "{:g}").format(0.0) if float(text) == 0 else text
    return str(value)


# model runs

def run_deck(template, folder, name, corner, substitutions):
    target = deck(template, Path(folder) / f"{name}.sp", substitutions, temp=corner_temperature(corner))
    ngspice(folder, target, f"{name}.log")


def sweep_corner(corner, model_folder, work, run):
    """Model and transistor rows of the cutoff, THD and response files at one corner."""
    folder = Path(work) / corner
    folder.mkdir(parents=True, exist_ok=True)
    rows = {"cutoff_code.csv": [], "thd_amplitude.csv": [], "response.csv": []}
    failures = []
    # every row names the one run that wrote the file; NOTES say where its transistor rows come from
    transistor_run = run

    try:
        params, osdi, best = parameter_file(model_folder)
    except SweepError as error:
        failures.append(f"{corner}: {error}")
        params = osdi = best = None

    # model at every code
    curves = {}
    if params:
        codes = " ".join(str(code) for code in CODES)
        try:
            run_deck(ROOT / "model" / "codes.sp", folder, "model_codes", corner,
                     {"ROOT": ROOT, "PARAMS": params, "OSDI": osdi, "CODES": codes})
        except (FitError, SweepError) as error:
            failures.append(f"{corner}: model codes: {error}")
        else:
            for code in CODES:
                try:
                    curves[code] = response(folder / f"model_code_{code}.raw")
                except FitError as error:
                    failures.append(f"{corner}: model code {code}: {error}")
    for code in CODES:
        f3db = cutoff_mhz(*curves[code]) if code in curves else None
        rows["cutoff_code.csv"].append({"corner": corner, "code": code, "best": int(code == best),
                                        "source": "model", "f3db_mhz": f3db, "run": run})

    # transistors at the end codes and the best one
    files = {0: "filter_ac_code0.raw", 31: "filter_ac_code31.raw"}
    if best is not None:
        files[best] = "filter_ac.raw"
    for code in sorted(files):
        try:
            f3db = cutoff_mhz(*response(Path(model_folder) / files[code]))
        except FitError as error:
            failures.append(f"{corner}: {EXTRACTED} code {code}: {error}")
            f3db = None
        rows["cutoff_code.csv"].append({"corner": corner, "code": code, "best": int(code == best),
                                        "source": EXTRACTED, "f3db_mhz": f3db,
                                        "run": transistor_run})

    # model THD against amplitude
    tones = {}
    if params:
        amplitudes = " ".join(f"{amplitude_volts(mvppd) * 1e3:g}m" for mvppd in AMPLITUDES_MVPPD)
        try:
            run_deck(ROOT / "model" / "thd.sp", folder, "model_thd", corner,
                     {"ROOT": ROOT, "PARAMS": params, "OSDI": osdi, "AMPLITUDES": amplitudes})
        except (FitError, SweepError) as error:
            failures.append(f"{corner}: model thd: {error}")
        else:
            for mvppd in AMPLITUDES_MVPPD:
                path = folder / f"model_thd_{amplitude_volts(mvppd) * 1e3:g}m.raw"
                try:
                    tones[mvppd] = tone_figures(path)
                except SweepError as error:
                    failures.append(f"{corner}: model thd at {mvppd} mVppd: {error}")
    for mvppd in AMPLITUDES_MVPPD:
        thd, hd3 = tones.get(mvppd, (None, None))
        rows["thd_amplitude.csv"].append({"corner": corner, "amplitude_mvppd": mvppd,
                                          "source": "model", "thd_dbc": thd, "hd3_dbc": hd3,
                                          "run": run})

    # responses at the best code
    sources = [("model", curves.get(best), run)]
    try:
        sources.append((EXTRACTED, response(Path(model_folder) / "filter_ac.raw"), transistor_run))
    except FitError as error:
        failures.append(f"{corner}: {EXTRACTED} response: {error}")
        sources.append((EXTRACTED, None, transistor_run))
    for source, curve, source_run in sources:
        sampled = None
        if curve is not None:
            try:
                sampled = sampled_response(*curve)
            except SweepError as error:
                failures.append(f"{corner}: {source} response: {error}")
        if sampled is None:
            rows["response.csv"].append({"corner": corner, "source": source, "freq_hz": None,
                                         "mag_db": None, "gd_ns": None, "run": source_run})
            continue
        for freq, mag, delay in zip(*sampled):
            rows["response.csv"].append({"corner": corner, "source": source, "freq_hz": float(freq),
                                         "mag_db": float(mag), "gd_ns": float(delay),
                                         "run": source_run})
    return rows, failures


# transistor THD with and without the degeneration control

def sweep_degeneration(corners, amplitudes, work, jobs, run):
    cases = {"design": Path(work) / "design", "tied gates": Path(work) / "tied"}
    rows, failures = [], []
    for case, project in cases.items():
        figures = {}
        try:
            degeneration.copy_project(project)
            if case == "tied gates":
                changed = degeneration.tie_gates(project)
                if changed < 3:
                    raise SweepError(f"sdcn found only {changed} times in the integrator")
        except (OSError, SweepError) as error:
            failures.append(f"{case}: {error}")
        else:
            out = project / "build" / "sim"
            degeneration.simulate_amplitudes(project, corners, amplitudes, jobs, out)
            figures, missing = degeneration.read_amplitudes(out, corners, amplitudes)
            failures += [f"{case}: thd at {item}" for item in missing]
        case_run = run
        for corner in corners:
            for mvppd in amplitudes:
                thd, code = figures.get((corner, mvppd), (None, None))
                rows.append({"corner": corner, "amplitude_mvppd": mvppd, "case": case,
                             "source": "schematic", "thd_dbc": thd, "code": code, "run": case_run})
    return rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=",".join(CORNERS),
                        help="corners, with commas between them (default: all four)")
    parser.add_argument("--model", default=str(ROOT / "build" / "model"),
                        help="make models output, one folder for each corner")
    parser.add_argument("--work", default=str(ROOT / "build" / "sweeps"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "sweeps"))
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2),
                        help="ngspice runs at a time in the degeneration sweep")
    parser.add_argument("--no-degeneration", action="store_true",
                        help="leave degeneration.csv as it is")
    parser.add_argument("--command", help="command named in every row (default: this one)")
    args = parser.parse_args(argv)
    corners = args.corner.split(",")
    command = args.command or shlex.join(["python3", "model/sweeps.py", *(argv if argv is not None else sys.argv[1:])])
    try:
        run = f"{command} at {revision()}"
    except SweepError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    rows = {name: [] for name in ("cutoff_code.csv", "thd_amplitude.csv", "response.csv")}
    failures = []
    for corner in corners:
        corner_rows, corner_failures = sweep_corner(corner, Path(args.model) / corner,
                                                    Path(args.work) / "model", run)
        for name, found in corner_rows.items():
            rows[name] += found
        failures += corner_failures
        print(f"{corner}: model sweeps done, {len(corner_failures)} failed", flush=True)
    for name, found in rows.items():
        print(f"wrote {write_csv(Path(args.out) / name, found, NOTES[name])}")

    # the tuning loop at every corner against the reference current, and at each crossing
    found, missing = loop.sweep(args.model, Path(args.work) / "loop", corners, run)
    failures += missing
    print(f"wrote {loop.write(Path(args.out) / 'loop.csv', found)}")

    if not args.no_degeneration:
        found, missing = sweep_degeneration(corners, AMPLITUDES_MVPPD,
                                            Path(args.work) / "degeneration", args.jobs, run)
        failures += [f"degeneration, {item}" for item in missing]
        print(f"wrote {write_csv(Path(args.out) / 'degeneration.csv', found, NOTES['degeneration.csv'])}")

    if failures:
        print("sweeps: failed runs, kept as empty values:", file=sys.stderr)
        for item in failures:
            print(f"  {item}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
