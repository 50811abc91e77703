#!/usr/bin/env python3
"""Compile and run the self-checking testbench of tune_ctrl in Icarus and print its figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/tune_ctrl.sv", "rtl/tune_ctrl_tb.sv"]
FIGURES = ["failures", "unknown_outputs"]

# the whole bench takes about 20 s; a hung simulation must not hold sign-off
RUN_LIMIT_S = 600


class BenchError(Exception):
    pass


def parse(text):
    """Figures and failing cases from the testbench's output."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the testbench printed {len(found)} '{name} = N' lines, not one")
        values[name] = int(found[0])
    cases = [line for line in text.splitlines() if line.startswith("FAIL ")]
    if len(cases) != values["failures"]:
        raise BenchError(f"{len(cases)} FAIL lines against failures = {values['failures']}")
    return values, cases


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tune_ctrl_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-s", "tune_ctrl_tb", "-o", str(image)]
    compile_command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed (exit {result.returncode}), see {folder / 'compile.log'}")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                timeout=RUN_LIMIT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {RUN_LIMIT_S} s") from None
    (folder / "tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed (exit {result.returncode}), see {folder / 'tb.log'}")
    return parse(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args(argv)
    try:
        values, cases = run(args.folder)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for case in cases:
        print(case)
    # signoff files these under the bench's name, as logic.failures and logic.unknown_outputs
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
