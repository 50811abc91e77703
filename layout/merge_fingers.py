#!/usr/bin/env python3
"""Reduces an extracted netlist: parallel MOS fingers merged, rhigh pieces joined, floating bodies and dummies dropped.

Magic extracts every gate finger of a kit PCell as a device of its own. Fingers with the same
model, length, gate and bulk between the same two nets are one device: their widths add, so do
their junction areas and perimeters on each of the two nets, and ng counts them. The kit's PSP
cards divide the outer fringe capacitance (cfrw) by ng, so a merged device carries less gate
fringe than its fingers simulated one by one, as the schematic's own multi-finger devices do.

Magic also leaves the body of every rhigh piece as a node held only by a 1e15 ohm resistor to
ground, with capacitance to the substrate and to its neighbours. These nodes made every operating
point of the filter fall back to gmin stepping, so they are removed. The body lies on the
substrate, so a capacitor from a body to a signal net is kept as a capacitor from that net to vss.
Capacitors from a body to vss or to another body are dropped, since the kit's rhigh model already
carries its body capacitance.

Each long rhigh resistor is drawn as a row of equal pieces joined by metal. A node that only joins
two rhigh pieces, and is neither a port nor a terminal of any other device, is removed: the pieces
of a chain become one rhigh of their summed length, as in the schematic, and each capacitor on a
removed node is split in halves between the two ends of its chain. The capacitance is kept, but
for the share of a capacitor between two nodes of one chain that would join a chain end to itself.
Dummies whose terminals all sit on one net carry no current and are dropped. Every other line
passes through unchanged.
"""

import argparse
import re
import sys
from collections import OrderedDict, defaultdict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def cards(lines):
    """Lines with their continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def floating(lines):
    return {card.split()[1] for card in lines if card.split() and card.split()[0].lower().startswith("rfloat")}


def merge(text, ground="vss"):
    out, groups = [], OrderedDict()
    lines = cards(text.splitlines())
    bodies = floating(lines)
    dropped = moved = 0.0
    for card in lines:
        tokens = card.split()
        if tokens and tokens[0].lower().startswith("rfloat"):
            continue
        if tokens and tokens[0][0] in "cC" and bodies & set(tokens[1:3]):
            others = [node for node in tokens[1:3] if node not in bodies and node not in (ground, "0")]
            if others:
                moved += value(tokens[3])
                out.append(" ".join([tokens[0], others[0], ground, *tokens[3:]]))
            else:
                dropped += value(tokens[3])
            continue
        if not tokens or tokens[0][0] not in "xX" or len(tokens) < 6 or tokens[5] not in MOS:
            out.append(card)
            continue
        drain, gate, source, bulk, model = tokens[1:6]
        params = dict(token.split("=", 1) for token in tokens[6:])
        missing = [name for name in SUMMED + ("l",) if name not in params]
        if missing:
            raise ValueError(f"{tokens[0]} lacks {missing}")
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng",)))
        key = (model, frozenset((drain, source)), gate, bulk, rest)
        if key not in groups:
            groups[key] = {"name": tokens[0], "nodes": (drain, gate, source, bulk), "sums": dict.fromkeys(SUMMED, 0.0), "ng": 0}
            out.append(key)
        group = groups[key]
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if drain != group["nodes"][0] else {}
        for name in SUMMED:
            group["sums"][swap.get(name, name)] += value(params[name])
        group["ng"] += int(params.get("ng", "1"))

    merged = []
    for entry in out:
        if not isinstance(entry, tuple):
            merged.append(entry)
            continue
        group = groups[entry]
        model, rest = entry[0], entry[4]
        sums = group["sums"]
        text = " ".join([group["name"], *group["nodes"], model,
                         f"w={sums['w'] * 1e6:.6g}u", f"ng={group['ng']}",
                         f"ad={sums['ad'] * 1e12:.6g}p", f"as={sums['as'] * 1e12:.6g}p",
                         f"pd={sums['pd'] * 1e6:.6g}u", f"ps={sums['ps'] * 1e6:.6g}u",
                         *(f"{k}={v}" for k, v in rest)])
        merged.append(text)
    return ("\n".join(merged) + "\n", sum(g["ng"] for g in groups.values()), len(groups), len(bodies),
            dropped, moved)


def join_series(text):
    """Joins chains of rhigh pieces and drops shorted dummies; returns the text and the counts."""
    lines = text.splitlines()
    header = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if header is None:
        raise ValueError("no .subckt line")
    ports = set(header.split()[2:])
    pieces, devices = [], set()
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX" and len(tokens) > 4 and tokens[4] == "rhigh":
            pieces.append(tokens)
        elif tokens and tokens[0][0] in "xX":
            positional = [t for t in tokens[1:] if "=" not in t]
            devices.update(positional[:-1])
    settings = [dict(t.split("=", 1) for t in tokens[5:]) for tokens in pieces]
    ends = defaultdict(list)
    for index, tokens in enumerate(pieces):
        for node in tokens[1:3]:
            ends[node].append(index)
    links = {node for node, found in ends.items() if len(found) == 2 and node not in ports and node not in devices}

    chains, seen = [], set()
    for index in range(len(pieces)):
        if index in seen:
            continue
        seen.add(index)
        members, terminals = [index], list(pieces[index][1:3])
        for side in (0, 1):
            node = terminals[side]
            while node in links:
                following = [other for other in ends[node] if other not in seen]
                if not following:
                    break
                seen.add(following[0])
                members.append(following[0])
                piece = pieces[following[0]]
                node = piece[2] if piece[1] == node else piece[1]
            terminals[side] = node
        chains.append((terminals, members))

    where = {}
    for terminals, members in chains:
        for member in members:
            for node in pieces[member][1:3]:
                if node in links:
                    where[node] = terminals

    out, kept, dummies = [], 0, 0
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX" and len(tokens) > 4 and tokens[4] == "rhigh":
            continue
        if tokens and tokens[0][0] in "xX" and len(tokens) > 5 and tokens[5] in MOS and len(set(tokens[1:5])) == 1:
            dummies += 1
            continue
        if tokens and tokens[0][0] in "cC" and (tokens[1] in where or tokens[2] in where):
            capacitance = value(tokens[3])
            left = [(tokens[1], 1.0)] if tokens[1] not in where else [(node, 0.5) for node in where[tokens[1]]]
            right = [(tokens[2], 1.0)] if tokens[2] not in where else [(node, 0.5) for node in where[tokens[2]]]
            for n, ((a, share_a), (b, share_b)) in enumerate((x, y) for x in left for y in right):
                if a != b:
                    out.append(f"{tokens[0]}_{n} {a} {b} {capacitance * share_a * share_b:.6g}")
            continue
        if line.lower().startswith(".ends"):
            for n, (terminals, members) in enumerate(chains):
                if terminals[0] == terminals[1]:
                    dummies += len(members)
                    continue
                first = pieces[members[0]]
                widths = {settings[m]["w"] for m in members}
                if len(widths) != 1:
                    raise ValueError(f"rhigh chain {first[0]} joins pieces of widths {sorted(widths)}")
                length = sum(value(settings[m]["l"]) for m in members)
                params = {**settings[members[0]], "l": f"{length * 1e6:.6g}u"}
                out.append(" ".join([first[0], *terminals, first[3], "rhigh", *(f"{k}={v}" for k, v in params.items())]))
                kept += 1
        out.append(line)
    return "\n".join(out) + "\n", len(pieces), kept, dummies


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    if not args.extracted.is_file():
        sys.exit(f"merge_fingers: {args.extracted} does not exist")
    text, fingers, devices, bodies, dropped, moved = merge(args.extracted.read_text())
    text, pieces, resistors, dummies = join_series(text)
    if devices == 0:
        sys.exit(f"merge_fingers: no MOS device in {args.extracted}")
    header = (f"* generated by layout/merge_fingers.py from {args.extracted.name}: {fingers} fingers in {devices} devices,\n"
              f"* {bodies} floating resistor bodies dropped with {dropped * 1e15:.1f} fF, "
              f"{moved * 1e15:.1f} fF to signal nets kept on vss,\n"
              f"* {pieces} rhigh pieces joined into {resistors} chains, {dummies} shorted dummies dropped\n")
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(header + text)
    print(f"merge_fingers: {fingers} fingers in {devices} devices, {bodies} floating bodies with {dropped * 1e15:.1f} fF dropped "
          f"and {moved * 1e15:.1f} fF kept on vss, "
          f"{pieces} rhigh pieces in {resistors} chains, {dummies} dummies dropped, {args.merged}")


if __name__ == "__main__":
    main()
