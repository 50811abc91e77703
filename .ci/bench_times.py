#!/usr/bin/env python3
"""Print each bench's run time from a sign-off run's folders.

The time of one run is the span from its deck (run.sp, or command.log.cmd for a command
bench, written before the simulation starts) to the last file written in its folder.
"""

import sys
from collections import defaultdict
from pathlib import Path


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/outgmc7/spec")
    decks = sorted(list(root.rglob("run.sp")) + list(root.rglob("command.log.cmd")))
    if not decks:
        print(f"bench_times: no run folders under {root}", file=sys.stderr)
        return 1
    runs = defaultdict(list)
    for deck in decks:
        bench = deck.relative_to(root).parts[0]
        start = deck.stat().st_mtime
        end = max(f.stat().st_mtime for f in deck.parent.iterdir() if f.is_file())
        runs[bench].append(end - start)
    print(f"{'bench':14s} {'runs':>5s} {'total s':>9s} {'longest s':>10s}")
    for bench, spans in sorted(runs.items()):
        print(f"{bench:14s} {len(spans):5d} {sum(spans):9.1f} {max(spans):10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
