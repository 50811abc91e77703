"""THD with and without the output-signal control of the source degeneration.

The control case ties the two gate nodes of every integrator (sdcn joins sdcp), so both
triode gates see only the output common mode. Every element stays in place, so the operating
point and the loading are exactly those of the design. With --control cms the output end of
every divider element (resistors XRD*, capacitors XCD*) moves to the common-mode sense node
instead. That case is not at the same operating point: the divider current flows into the
sense resistors and lowers the output common mode, which moves the best code.
"""
import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/outgmc7.toml"
CORNERS = ["tt_1v20_27", "ss_1v14_m40", "ss_1v14_85", "ff_1v26_85"]
BENCHES = {"thd": "thd", "thd_full": "thd_full_scale"}
AMPLITUDES = {"thd": "150 mVppd", "thd_full": "300 mVppd"}
DIVIDER = re.compile(r"^(X(?:RD|CD)\w*)\s+(.*)$", re.IGNORECASE)


def copy_project(target):
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))


def tie_gates(project):
    """Join sdcn to sdcp in the integrator; return how many places changed."""
    path = project / "ip" / "integrator.spice"
    text = path.read_text()
    tied, count = re.subn(r"\bsdcn\b", "sdcp", text)
    path.write_text(tied)
    return count


def move_to_cms(project):
    """Move the output end of each divider element to cms; return how many moved."""
    path = project / "ip" / "integrator.spice"
    lines = path.read_text().splitlines(keepends=True)
    moved = 0
    for index, line in enumerate(lines):
        match = DIVIDER.match(line)
        if not match:
            continue
        name, rest = match.groups()
        fields = rest.split()
        for position in (0, 1):
            if fields[position] in ("outp", "outn"):
                fields[position] = "cms"
                moved += 1
        if {"outp", "outn"} & set(fields[:2]):
            raise SystemExit(f"{path}: {name} still reaches an output")
        lines[index] = f"{name} {' '.join(fields)}\n"
    path.write_text("".join(lines))
    return moved


def simulate(project, corners, jobs):
    out = project / "build" / "sim"
    # the control case exists only in the schematic, so both cases simulate it, without mismatch
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(corners), "--schematic",
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    print("+ (cd", project, "&&", " ".join(command) + ")", flush=True)
    result = subprocess.run(command, cwd=project)
    if result.returncode != 0:
        raise SystemExit(f"signoff sim failed in {project} (exit {result.returncode})")
    return out


def read_figures(out, corners):
    """THD of each bench and corner from spec/values.csv, with the code each run chose."""
    values = {}
    path = out / "spec" / "values.csv"
    if path.exists():
        with path.open() as handle:
            for row in csv.DictReader(handle):
                values[(row["row"], row["where"])] = row["value"]
    figures, missing = {}, []
    for bench, row in BENCHES.items():
        for corner in corners:
            try:
                value = float(values[(row, corner)])
            except (KeyError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                missing.append(f"{bench} at {corner}")
                continue
            log = out / "spec" / bench / corner / "run.log"
            found = re.findall(r"^code = (\d+)", log.read_text(), re.MULTILINE) if log.exists() else []
            figures[(bench, corner)] = (value, found[-1] if found else "?")
    return figures, missing


def amplitude_parameter(mvppd):
    """Peak of the sine on each side (sp and sn), as the deck's amp: a quarter of the mVppd."""
    return f"{mvppd / 4:g}m"


def simulate_amplitudes(project, corners, amplitudes, jobs, out):
    """The thd bench at each amplitude in mVppd, through signoff sim --at amp=...

    Returns the exit code, which is 1 whenever a figure misses the thd row's limit, so
    only the figures that read_amplitudes finds tell a failed run.
    """
    sweep = ",".join(amplitude_parameter(mvppd) for mvppd in amplitudes)
    command = ["signoff", "sim", CONFIG, "thd", "--corner", ",".join(corners), "--schematic",
               "--samples", "0", "-j", str(jobs), "--at", f"amp={sweep}", "--out", str(out)]
    print("+ (cd", project, "&&", " ".join(command) + ")", flush=True)
    return subprocess.run(command, cwd=project).returncode


def read_amplitudes(out, corners, amplitudes):
    """THD and code of each corner and amplitude of an amplitude sweep; misses are listed."""
    values = {}
    path = Path(out) / "spec" / "values.csv"
    if path.exists():
        with path.open() as handle:
            for row in csv.DictReader(handle):
                if row["row"] == "thd":
                    values[row["where"]] = row["value"]
    figures, missing = {}, []
    for corner in corners:
        for mvppd in amplitudes:
            amp = amplitude_parameter(mvppd)
            try:
                value = float(values[f"{corner} amp={amp}"])
            except (KeyError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                missing.append(f"{mvppd} mVppd at {corner}")
                continue
            log = Path(out) / "spec" / "thd" / f"{corner}_amp_{amp}" / "run.log"
            found = re.findall(r"^code = (\d+)", log.read_text(), re.MULTILINE) if log.exists() else []
            figures[(corner, mvppd)] = (value, int(found[-1]) if found else None)
    return figures, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=",".join(CORNERS),
                        help="corners, with commas between them (default: all four)")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2),
                        help="ngspice runs at a time")
    parser.add_argument("--control", choices=("tied", "cms"), default="tied",
                        help="gates tied together (default), or divider output ends on cms")
    parser.add_argument("--work", default=str(ROOT / "build" / "degeneration"))
    parser.add_argument("--amplitudes",
                        help="thd bench at these inputs in mVppd, with commas between them, "
                             "in place of the thd and thd_full benches")
    args = parser.parse_args(argv)
    corners = args.corner.split(",")
    amplitudes = None
    if args.amplitudes:
        try:
            amplitudes = [float(text) for text in args.amplitudes.split(",")]
        except ValueError:
            parser.error(f"--amplitudes {args.amplitudes}: not a list of numbers")
        amplitudes = [int(value) if value == int(value) else value for value in amplitudes]
    work = Path(args.work).resolve()

    # design and control copies
    cases = {}
    for case in ("design", "control"):
        project = work / case
        copy_project(project)
        if case == "control" and args.control == "tied":
            changed = tie_gates(project)
            if changed < 3:
                raise SystemExit(f"control case: sdcn found only {changed} times in the integrator")
            print(f"control case: sdcn tied to sdcp ({changed} places)")
        elif case == "control":
            moved = move_to_cms(project)
            if moved < 2:
                raise SystemExit(f"control case: only {moved} divider ends moved to cms")
            print(f"control case: {moved} divider ends moved from the outputs to cms")
        cases[case] = project

    if amplitudes:
        return amplitude_table(cases, corners, amplitudes, args.jobs, work, args.control)

    # one case after the other, at most two ngspice runs at once
    results, failed = {}, []
    for case, project in cases.items():
        out = simulate(project, corners, args.jobs)
        results[case], missing = read_figures(out, corners)
        failed += [f"{case}: {item}" for item in missing]

    # table
    print()
    print(f"THD in dBc, schematic, signoff sim of {CONFIG} in {work}/{{design,control}}, "
          f"control case {args.control}")
    print()
    print("| corner | input | design | code | control | code | design - control |")
    print("|---|---|---|---|---|---|---|")
    for corner in corners:
        for bench in BENCHES:
            cells = []
            for case in cases:
                value, code = results[case].get((bench, corner), (None, "-"))
                cells += ["no figure" if value is None else f"{value:.2f}", code]
            design = results["design"].get((bench, corner), (None,))[0]
            control = results["control"].get((bench, corner), (None,))[0]
            delta = "" if design is None or control is None else f"{design - control:+.2f}"
            print(f"| {corner} | {AMPLITUDES[bench]} | " + " | ".join(cells) + f" | {delta} |")
    if failed:
        print("\nno figure from: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


def amplitude_table(cases, corners, amplitudes, jobs, work, control):
    results, failed = {}, []
    for case, project in cases.items():
        out = project / "build" / "sim"
        simulate_amplitudes(project, corners, amplitudes, jobs, out)
        results[case], missing = read_amplitudes(out, corners, amplitudes)
        failed += [f"{case}: {item}" for item in missing]

    print()
    print(f"THD in dBc of the thd bench, schematic, signoff sim of {CONFIG} --at amp=... in "
          f"{work}/{{design,control}}, control case {control}")
    print()
    print("| corner | input (mVppd) | design | code | control | code | design - control |")
    print("|---|---|---|---|---|---|---|")
    for corner in corners:
        for mvppd in amplitudes:
            cells = []
            for case in cases:
                value, code = results[case].get((corner, mvppd), (None, None))
                cells += ["no figure" if value is None else f"{value:.2f}",
                          "-" if code is None else str(code)]
            design = results["design"].get((corner, mvppd), (None,))[0]
            control = results["control"].get((corner, mvppd), (None,))[0]
            delta = "" if design is None or control is None else f"{design - control:+.2f}"
            print(f"| {corner} | {mvppd:g} | " + " | ".join(cells) + f" | {delta} |")
    if failed:
        print("\nno figure from: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
