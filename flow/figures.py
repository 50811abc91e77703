#!/usr/bin/env python3
"""Read the flow's reports of tune_ctrl and print its figures (signoff files them under flow.)."""

import argparse
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def slack(text, corner, kind):
    found = re.findall(rf"^corner {corner} {kind}_ns (\S+)$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"no {kind} slack for corner {corner}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{kind} slack at {corner} is {found[0]!r}") from None
    # an unconstrained design reports an infinite slack, which proves nothing
    if abs(value) > 1e6:
        raise ReportError(f"{kind} slack at {corner} is {value}, nothing was timed")
    return value


def route_violations(text):
    # the detailed router writes one block per violation, and an empty file when clean
    return len(re.findall(r"^\s*violation type:", text, re.M))


def klayout_violations(text):
    match = re.fullmatch(r"\s*(\d+)\s*", text)
    if not match:
        raise ReportError(f"KLayout DRC count unreadable: {text[:40]!r}")
    return int(match.group(1))


def figures(reports):
    reports = Path(reports)
    setup = slack(read(reports / "slack_slow.rpt"), "slow", "setup")
    hold = slack(read(reports / "slack_fast.rpt"), "fast", "hold")
    route = route_violations(read(reports / "5_route_drc.rpt"))
    klayout = klayout_violations(read(reports / "6_drc_count.rpt"))
    # the kit deck's global density rules judge a whole chip, so its count stands apart
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_violations": route,
        "klayout_drc_violations": klayout,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    args = parser.parse_args(argv)
    try:
        values = figures(args.reports)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
