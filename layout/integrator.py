"""Draws the outgmc7 integrator core from the kit's PCells into build/layout/integrator.gds."""

import json
import math
import os
import struct
import subprocess
import sys
import zlib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
PICTURE = ROOT / "doc" / "integrator_layout.png"

# sizes as in ip/gm_cell.spice, ip/integrator.spice and ip/cmfb_amp.spice, in um
SIZES = {
    "pair": {"w": 150, "l": 0.13, "ng": 30},          # XM1 XM2
    "cascode": {"w": 72, "l": 0.26, "ng": 12},        # XMC1 XMC2
    "bleed": {"w": 12, "l": 1.0, "ng": 4},            # XB1 XB2
    "triode": {"w": 5.2, "l": 0.5, "ng": 2},          # XMR1 XMR2
    "tail": {"w": 160, "l": 0.5, "ng": 32},           # XMT1 XMT2
    "load": {"w": 56, "l": 1.0, "ng": 14},            # XP1 XP2
    "load_cm": {"w": 10, "l": 0.5, "ng": 2},          # XP3 XP4
    "cmfb_pair": {"w": 12, "l": 0.26, "ng": 2},       # XA.XMA XA.XMB
    "cmfb_load": {"w": 3.2, "l": 0.5, "ng": 1},       # XA.XPA XA.XPB
    "cmfb_tail": {"w": 20, "l": 0.5, "ng": 4},        # XA.XMT
    "divider_low": {"w": 0.5, "l": 75.5},             # XRD1P XRD1N
    "divider_high": {"w": 0.5, "l": 680},             # XRD2P XRD2N
    "sense": {"w": 0.5, "l": 100},                    # XRSP XRSN
    "compensation": {"w": 2.4, "l": 2.4},             # XCD2P XCD2N
    "bypass": {"w": 12, "l": 12},                     # XCBP XCBN
    "core_cap": {"w": 14.1, "l": 14.1},               # XCUP XCUN
}

# how the devices are cut into pieces
PAIR_PIECE = 15        # fingers of one input-pair piece, two rows of pieces in a cross-quad
CASCODE_PIECE = 2      # fingers of one cascode piece
TAIL_ROWS = 2
LOAD_ROWS = 2
RESISTOR_PIECE = 38    # longest divider piece; every divider piece has one length
SENSE_PIECE = 25
DUMMIES = 2            # at each end of a resistor array

GRID = 0.005
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
LABEL_TYPE = 25

# rows of pieces
GAP = 0.6              # between pieces in a row and between rows
STRIPE = 0.26          # gate metal, wide enough for Via1
PATCH = 0.23           # Metal1 under each Via1 on a 0.16 um source or drain stripe
RAILS = ("vss", "vdd")
STRAP_SPACE = 0.3
GATE_STRAP = 0.4
GATE_PITCH = 0.7
TRUNK = 0.5
TRUNK_PITCH = 1.2
BUS = 0.6
BUS_PITCH = 1.2
TIE = 1.0              # ptap1 and ntap1 width; ntap1 needs 1 um for NBL.a
RESISTOR_PITCH = 0.85  # implants and blocks of neighbours overlap, so they merge
CAP_SPACE = 1.5


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(x0, y0, x1, y1):
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def shifted(shape, dx, dy):
    return box(shape[0] + dx, shape[1] + dy, shape[2] + dx, shape[3] + dy)


def overlap(a, b):
    found = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return found if found[0] < found[2] and found[1] < found[3] else None


@dataclass
class Cut:
    layer: tuple
    size: float
    space: float
    array_space: float  # where the array has more than `most` rows and columns
    most: int
    lower: tuple        # (least enclosure, endcap) of the metal below
    upper: tuple


CUTS = {
    "m1": Cut((19, 0), 0.19, 0.22, 0.29, 3, (0.01, 0.05), (0.005, 0.05)),
    "m2": Cut((29, 0), 0.19, 0.22, 0.29, 3, (0.005, 0.05), (0.005, 0.05)),
    "m3": Cut((49, 0), 0.19, 0.22, 0.29, 3, (0.005, 0.05), (0.005, 0.05)),
    "m4": Cut((66, 0), 0.19, 0.22, 0.29, 3, (0.005, 0.05), (0.005, 0.05)),
    "m5": Cut((125, 0), 0.42, 0.42, 0.42, 99, (0.1, 0.1), (0.42, 0.42)),
}


# kit PCells, made one at a time by the klayout module of $PYTHON_EXE

MAKER = r"""
import json, sys
sys.path[:0] = [sys.argv[1] + "/python", sys.argv[1] + "/python/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib
name, params, path, key = json.loads(sys.argv[2])
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cell = layout.create_cell(name, "SG13_dev", params)
if cell is None:
    sys.exit(f"SG13_dev has no PCell {name}")
top = layout.create_cell(key)
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(path)
"""


class Device:
    """One kit PCell, flattened: its shapes by layer as boxes, relative to its origin."""

    def __init__(self, key, cell, shapes):
        self.key, self.cell, self.shapes = key, cell, shapes

    def boxes(self, layer):
        return sorted(set(self.shapes.get(LAYERS.get(layer, layer), [])))

    def extent(self, layer):
        found = self.boxes(layer)
        return (min(b[0] for b in found), min(b[1] for b in found), max(b[2] for b in found), max(b[3] for b in found))


class Layout:
    def __init__(self, gdstk):
        self.gdstk = gdstk
        self.library = gdstk.Library("outgmc7", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("integrator")
        self.devices = {}
        self.metal = defaultdict(list)   # metal: [(net, box)]
        self.labels = []
        self.kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"

    def pcell(self, name, **params):
        key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p").replace("u", "")
        if key not in self.devices:
            path = OUT / "pcells" / f"{key}.gds"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.unlink(missing_ok=True)
            python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
            env = dict(os.environ, KLAYOUT_PATH=str(self.kit))
            subprocess.run([python, "-c", MAKER, str(self.kit), json.dumps([name, params, str(path), key])],
                           check=True, env=env, stdout=subprocess.DEVNULL)
            cell = next(cell for cell in self.gdstk.read_gds(str(path)).cells if cell.name == key)
            shapes = defaultdict(list)
            for polygon in cell.polygons:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                shapes[polygon.layer, polygon.datatype].append(box(x0, y0, x1, y1))
            self.library.add(cell)
            self.devices[key] = Device(key, cell, shapes)
        return self.devices[key]

    def place(self, device, x, y):
        self.top.add(self.gdstk.Reference(device.cell, (snap(x), snap(y))))

    def rect(self, layer, shape, net=None):
        if layer in METALS:
            self.metal[layer].append((net, shape))
        else:
            self.top.add(self.gdstk.rectangle(shape[:2], shape[2:], *LAYERS[layer]))

    def label(self, net, layer, point):
        self.labels.append((net, layer, point))

    def write(self, path):
        for layer, shapes in self.metal.items():
            for _, shape in shapes:
                self.top.add(self.gdstk.rectangle(shape[:2], shape[2:], *LAYERS[layer]))
        self.vias()
        for net, layer, (x, y) in self.labels:
            self.top.add(self.gdstk.Label(net, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=LABEL_TYPE))
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))

    # a via array wherever two metals of one net overlap
    def vias(self):
        for lower, upper in zip(METALS, METALS[1:]):
            cut, placed = CUTS[lower], Spaced(CUTS[lower])
            above = defaultdict(list)
            for net, shape in self.metal[upper]:
                above[net].append(shape)
            for net, shape in self.metal[lower]:
                for other in above.get(net, []) if net else []:
                    if overlap(shape, other):
                        for via in array(cut, shape, other):
                            placed.add(via)
            for via in placed.boxes:
                self.top.add(self.gdstk.rectangle(via[:2], via[2:], *cut.layer))


class Spaced:
    """Cuts of one layer, each kept only if it keeps its space to those before it."""

    def __init__(self, cut):
        self.cut, self.boxes, self.buckets = cut, [], defaultdict(list)

    def add(self, via):
        reach = self.cut.array_space
        keys = [(i, j) for i in range(int(via[0] // 2) - 1, int(via[2] // 2) + 2) for j in range(int(via[1] // 2) - 1, int(via[3] // 2) + 2)]
        for key in keys:
            for other in self.buckets[key]:
                if other[0] - reach < via[2] and via[0] < other[2] + reach and other[1] - reach < via[3] and via[1] < other[3] + reach:
                    if not (other[0] >= via[2] + self.cut.space - 1e-6 or via[0] >= other[2] + self.cut.space - 1e-6
                            or other[1] >= via[3] + self.cut.space - 1e-6 or via[1] >= other[3] + self.cut.space - 1e-6):
                        return
        self.boxes.append(via)
        self.buckets[int(via[0] // 2), int(via[1] // 2)].append(via)


def array(cut, lower, upper):
    """The largest array of cuts that both metals enclose, centred in their overlap."""
    best = []
    for low in (cut.lower, cut.lower[::-1]):
        for high in (cut.upper, cut.upper[::-1]):
            inner = overlap(box(lower[0] + low[0] + GRID, lower[1] + low[1] + GRID, lower[2] - low[0] - GRID, lower[3] - low[1] - GRID),
                            box(upper[0] + high[0] + GRID, upper[1] + high[1] + GRID, upper[2] - high[0] - GRID, upper[3] - high[1] - GRID))
            if not inner:
                continue
            width, height = inner[2] - inner[0], inner[3] - inner[1]
            for space in (cut.space, cut.array_space):
                columns = math.floor((width + space) / (cut.size + space) + 1e-9)
                rows = math.floor((height + space) / (cut.size + space) + 1e-9)
                if columns <= cut.most or rows <= cut.most:
                    break
            if columns * rows <= len(best):
                continue
            x0 = snap((inner[0] + inner[2]) / 2 - (columns * cut.size + (columns - 1) * space) / 2)
            y0 = snap((inner[1] + inner[3]) / 2 - (rows * cut.size + (rows - 1) * space) / 2)
            best = [box(x0 + i * (cut.size + space), y0 + j * (cut.size + space),
                        x0 + i * (cut.size + space) + cut.size, y0 + j * (cut.size + space) + cut.size)
                    for i in range(columns) for j in range(rows)]
    return best


# rows of MOS pieces

@dataclass
class Row:
    x0: float
    x1: float
    y: float
    top: float
    straps: dict  # net: (bottom, top) of its straps in this row


def shared(drains, source, gate, dummies=True):
    """Fingers of one gate on both sides of each drain, sources shared; dummy fingers at both ends."""
    stripes, gates = [source], []
    for drain in drains:
        stripes += [drain, source]
        gates += [gate, gate]
    if dummies:
        stripes, gates = [source, *stripes, source], [source, *gates, source]
    return stripes, gates


def alternating(fingers, source, drain, gate):
    return [source if i % 2 == 0 else drain for i in range(fingers + 1)], [gate] * fingers


def dummy(rail):
    return [rail, rail], [rail]


def abba(count, a, b, flip=False):
    return [a if (i % 4 in (0, 3)) != flip else b for i in range(count)]


def fingers_of(size):
    return snap(size["w"] / size["ng"])


def split(nets):
    signals = [net for net in nets if net not in RAILS]
    return signals[:len(signals) // 2] + [net for net in nets if net in RAILS] + signals[len(signals) // 2:]


def mos_row(lay, kind, w, pieces, centre, y, span, rails=None):
    """Place pieces [(l, stripes, gates)] centred on centre with their active from y.

    Source and drain straps (Metal2) run over the active and gate straps above it, all across span;
    those of the rails reach out to rails[net] instead."""
    made = [(lay.pcell(kind, w=f"{snap(w * len(gates)):g}u", l=f"{l:g}u", ng=str(len(gates))), stripes, gates)
            for l, stripes, gates in pieces]
    width = sum(device.extent("activ")[2] for device, _, _ in made) + GAP * (len(made) - 1)
    x, sd_nets, gate_nets, bars, columns = snap(centre - width / 2), [], [], [], []
    first = x
    for device, stripes, gates in made:
        lay.place(device, x, y)
        metal, poly = device.boxes("m1"), device.boxes("poly")
        metal = sorted({(b[0], b[2]) for b in metal})
        poly = sorted({(b[0], b[2]) for b in poly})
        assert len(metal) == len(stripes) and len(poly) == len(gates), (device.key, len(metal), len(poly))
        for (left, right), net in zip(metal, stripes):
            columns.append((snap(x + (left + right) / 2), net))
            sd_nets += [net] * (net not in sd_nets)
        start = 0
        for end in range(1, len(gates) + 1):
            if end < len(gates) and gates[end] == gates[start]:
                continue
            bars.append((x + poly[start][0], x + poly[end - 1][1], gates[start]))
            gate_nets += [gates[start]] * (gates[start] not in gate_nets)
            start = end
        x = snap(x + device.extent("activ")[2] + GAP)
    rails = rails or {}

    straps = {}

    def strap(net, y0, y1):
        left, right = rails.get(net, span)
        lay.rect("m2", box(left, y0, right, y1), net)
        low, high = straps.get(net, (y0, y1))
        straps[net] = (snap(min(low, y0)), snap(max(high, y1)))

    # a rail strap between the two halves keeps the signal straps of either side apart
    sd_nets, gate_nets = split(sd_nets), split(gate_nets)
    pitch = (w + STRAP_SPACE) / len(sd_nets)
    assert pitch - STRAP_SPACE >= 0.29, f"{len(sd_nets)} straps over {w} um"
    for n, net in enumerate(sd_nets):
        low, high = snap(y + n * pitch), snap(y + n * pitch + pitch - STRAP_SPACE)
        strap(net, low, high)
        for middle, owner in columns:
            if owner == net:
                lay.rect("m1", box(middle - PATCH / 2, low, middle + PATCH / 2, high), net)
    gate_y = {net: snap(y + w + 0.66 + n * GATE_PITCH) for n, net in enumerate(gate_nets)}
    for net, low in gate_y.items():
        strap(net, low, low + GATE_STRAP)

    # gates joined by a poly bar over each run of fingers, contacted and taken up to their strap
    for left, right, net in bars:
        grow = max(0, (0.30 - (right - left)) / 2)
        left, right = snap(left - grow), snap(right + grow)
        lay.rect("poly", box(left, y + w + 0.18, right, y + w + 0.48))
        count = math.floor((right - left - 0.14 + 0.18) / 0.34 + 1e-9)
        start = snap((left + right) / 2 - (count * 0.16 + (count - 1) * 0.18) / 2)
        for n in range(count):
            lay.rect("cont", box(start + n * 0.34, y + w + 0.25, start + n * 0.34 + 0.16, y + w + 0.41))
        lay.rect("m1", box(start - 0.05, y + w + 0.20, start + count * 0.34 - 0.18 + 0.05, y + w + 0.46), net)
        middle = (left + right) / 2
        lay.rect("m1", box(middle - STRIPE / 2, y + w + 0.20, middle + STRIPE / 2, gate_y[net] + GATE_STRAP), net)
    top = max(gate_y.values()) + GATE_STRAP
    return Row(first, snap(first + width), y, snap(top), straps)


def rows_up(lay, kind, specs, centre, y, span, rails=None):
    """Stack rows [(finger width, pieces)] from y; returns the rows."""
    found = []
    for w, pieces in specs:
        found.append(mos_row(lay, kind, w, pieces, centre, y, span, rails))
        y = snap(found[-1].top + GAP)
    return found


def row_width(lay, kind, w, pieces):
    made = [lay.pcell(kind, w=f"{snap(w * len(gates)):g}u", l=f"{l:g}u", ng=str(len(gates))) for l, _, gates in pieces]
    return sum(device.extent("activ")[2] for device in made) + GAP * (len(made) - 1)


def tie(lay, kind, x, y0, y1):
    """A ptap1 or ntap1 column; its Metal1 is the rail."""
    device = lay.pcell(kind, w=f"{TIE:g}u", l=f"{snap(y1 - y0):g}u")
    lay.place(device, x, y0)
    lay.rect("m1", shifted(device.extent("m1"), x, y0), "vss" if kind == "ptap1" else "vdd")


def rail_column(lay, net, x, y0, y1):
    """Metal2 and Metal3 over a tie column, which the rows' rail straps reach."""
    for metal in ("m2", "m3"):
        lay.rect(metal, box(x + 0.08, y0 + 0.16, x + TIE - 0.08, y1 - 0.16), net)


def trunks(lay, nets, centre, y0, y1, rows=None, buses=None):
    """Metal3 trunks, one for each net, side by side around centre. Given rows, each trunk runs only
    over the straps of its net and on to its bus."""
    places = {}
    for n, net in enumerate(nets):
        x = snap(centre + (n - (len(nets) - 1) / 2) * TRUNK_PITCH)
        low, high = y0, y1
        if rows:
            ends = [row.straps[net] for row in rows if net in row.straps]
            ends += [(buses[net] - BUS / 2, buses[net] + BUS / 2)] if net in (buses or {}) else []
            low, high = snap(min(end[0] for end in ends) - 0.3), snap(max(end[1] for end in ends) + 0.3)
        lay.rect("m3", box(x - TRUNK / 2, low, x + TRUNK / 2, high), net)
        places[net] = (x, snap((low + high) / 2))
    return places


@dataclass
class Group:
    x0: float
    y0: float
    x1: float
    y1: float
    places: dict
    buses: dict = None
    substrate: tuple = None  # y span of the ptap1 columns beside the group
    well: tuple = None       # and of its ntap1 columns


# groups

def gm_cell(lay, name, inp, inn, left, y):
    """One gm cell right of a tie column whose left edge is at left; returns the group with its own span.

    The NMOS rows stand on the substrate, and the bleed row sits in an NWell just above the cascodes,
    which keeps the bleed drains on the cascode sources short."""
    pair, cascode, bleed, triode, tail = (SIZES[key] for key in ("pair", "cascode", "bleed", "triode", "tail"))
    sp, sn, dp, dn = (f"{name}_{net}" for net in ("sp", "sn", "dp", "dn"))

    tails = []
    for row in range(TAIL_ROWS):
        drains = abba(tail["ng"] // TAIL_ROWS, sp, sn, flip=row % 2)
        tails.append((fingers_of(tail), [(tail["l"], *shared(drains, "vss", "vtail"))]))
    degeneration = [(triode["l"], *dummy("vss")),
                    (triode["l"], [sp if i % 2 == 0 else sn for i in range(2 * triode["ng"] + 1)], abba(2 * triode["ng"], "sdcp", "sdcn")),
                    (triode["l"], *dummy("vss"))]
    pieces = pair["ng"] // PAIR_PIECE
    assert pieces % 2 == 0 and pair["ng"] % PAIR_PIECE == 0
    a, b = alternating(PAIR_PIECE, sp, dn, inp), alternating(PAIR_PIECE, sn, dp, inn)
    pairs = [(fingers_of(pair), [(pair["l"], *dummy("vss"))] + [(pair["l"], *(a if (n + row) % 2 == 0 else b)) for n in range(pieces)]
              + [(pair["l"], *dummy("vss"))]) for row in range(2)]
    first, second = alternating(CASCODE_PIECE, dn, "outn", "vcas"), alternating(CASCODE_PIECE, dp, "outp", "vcas")
    cascodes = [(cascode["l"], *(first if kind == 0 else second)) for kind in abba(2 * cascode["ng"] // CASCODE_PIECE, 0, 1)]
    cascodes = [(fingers_of(cascode), [(cascode["l"], *dummy("vss"))] + cascodes + [(cascode["l"], *dummy("vss"))])]
    specs = tails + [(fingers_of(triode), degeneration)] + pairs + cascodes
    assert bleed["ng"] % 2 == 0
    bleeds = [(fingers_of(bleed), [(bleed["l"], *shared(abba(bleed["ng"], dn, dp), "vdd", "vbp"))])]

    nets = ["outp", dp, sp, inp, "sdcp", "vtail", "vcas", "vbp", "sdcn", inn, sn, dn, "outn"]
    width = max(max(row_width(lay, "nmos", w, p) for w, p in specs), row_width(lay, "pmos", *bleeds[0]),
                len(nets) * TRUNK_PITCH + 1)
    x0 = snap(left + TIE + GAP)
    span = (x0, snap(x0 + width))
    centre = (span[0] + span[1]) / 2
    outer = (snap(left + 0.1), snap(span[1] + GAP + TIE - 0.1))
    rows = rows_up(lay, "nmos", specs, centre, y, span, {"vss": outer})
    substrate = (snap(y - 0.5), snap(rows[-1].top + 0.5))
    well = snap(substrate[1] + 1.5)
    rows += rows_up(lay, "pmos", bleeds, centre, well + 1.5, span, {"vdd": outer})
    top = rows[-1].top
    lay.rect("psd", box(rows[-1].x0 - 0.18, rows[-1].y - 0.3, rows[-1].x1 + 0.18, rows[-1].y + fingers_of(bleed) + 0.55))
    lay.rect("nwell", box(left - 0.5, well, span[1] + GAP + TIE + 0.5, top + 1.0))

    # buses of the lower level over the rows that they serve
    def middle(row, w, offset):
        return snap(row.y + w / 2 + offset * BUS_PITCH)

    degenerating, cascoding, bleeding = rows[TAIL_ROWS], rows[-2], rows[-1]
    buses = {"vtail": middle(rows[0], fingers_of(tail), 0), "vss": middle(rows[1], fingers_of(tail), 0),
             "sdcp": middle(degenerating, fingers_of(triode), -1), "vsdc": middle(degenerating, fingers_of(triode), 0),
             "sdcn": middle(degenerating, fingers_of(triode), 1),
             "outp": middle(cascoding, fingers_of(cascode), -1), "vcas": middle(cascoding, fingers_of(cascode), 0),
             "outn": middle(cascoding, fingers_of(cascode), 1),
             "vdd": middle(bleeding, fingers_of(bleed), -0.5), "vbp": middle(bleeding, fingers_of(bleed), 0.5)}
    places = trunks(lay, nets, centre, y - 0.5, top + 0.5, rows, buses)
    return Group(span[0], y - 0.5, span[1], top + 1.0, places, buses, substrate, (snap(well + 1.0), snap(top + 0.5)))


def nmos_ties(lay, columns, y0, y1):
    for x in columns:
        tie(lay, "ptap1", x, y0, y1)


def pmos_ties(lay, columns, y0, y1):
    for x in columns:
        tie(lay, "ntap1", x, y0, y1)
        rail_column(lay, "vdd", x, y0, y1)


def spread(counts):
    """Indices in proportion to counts, each as evenly spread as it can be."""
    used, order = [0] * len(counts), []
    for step in range(sum(counts)):
        wanted = [count * (step + 1) / sum(counts) - done for count, done in zip(counts, used)]
        pick = wanted.index(max(wanted))
        used[pick] += 1
        order.append(pick)
    return order


def pieces_of(size, longest):
    count = math.ceil(size["l"] / longest - 1e-9)
    return count, round(size["l"] / count, 2)


def resistor_array(lay, width, chains, order, x, y, buses):
    """rhigh pieces side by side in order, the pieces of each chain [(name, from, to, pieces, l, mirrored)] in
    series, from left to right or, mirrored, from right to left.

    Links between pieces run on Metal2 rows below and above the array, one row for each chain and side.
    The ends of the chains come up on Metal3 trunks to their buses, and the dummies are shorted by theirs."""
    slots = ["dummy"] * DUMMIES + list(order) + ["dummy"] * DUMMIES
    devices = {n: lay.pcell("rhigh", w=f"{width:g}u", l=f"{chain[4]:g}u", b="0") for n, chain in enumerate(chains)}
    devices["dummy"] = devices[0]
    tallest = max(chain[4] for chain in chains)
    ends, positions = {}, defaultdict(list)
    for slot, what in enumerate(slots):
        positions[what].append(slot)
    for n, (name, start, finish, count, _, mirrored) in enumerate(chains):
        where = positions[n][::-1] if mirrored else positions[n]
        assert len(where) == count
        ends[where[0], "bottom"] = ("net", start)
        for k in range(count - 1):
            side = "top" if k % 2 == 0 else "bottom"
            ends[where[k], side] = ends[where[k + 1], side] = ("link", f"{name}_{k}", n)
        ends[where[-1], "top" if count % 2 else "bottom"] = ("net", finish)
    for slot in positions["dummy"]:
        ends[slot, "bottom"] = ends[slot, "top"] = ("net", "vss")

    low = snap(y - 0.41 - 0.85 - (len(chains) - 1) * 0.7 - 0.4)
    high = snap(y + tallest + 0.41 + 0.85 + (len(chains) - 1) * 0.7 + 0.4)
    links = defaultdict(list)
    for slot, what in enumerate(slots):
        device = devices[what]
        left = snap(x + slot * RESISTOR_PITCH)
        lay.place(device, left, y)
        middle = snap(left + width / 2)
        pads = sorted(device.boxes("m1"), key=lambda b: b[1])
        for side, pad in zip(("bottom", "top"), (shifted(pads[0], left, y), shifted(pads[-1], left, y))):
            end = ends[slot, side]
            lay.rect("m1", pad, end[1])
            if end[0] == "net":
                patch = box(middle - 0.25, pad[1] - 0.12, middle + 0.25, pad[3] + 0.12)
                lay.rect("m2", patch, end[1])
                reach = (low, high)
                if end[1] in buses and what != "dummy":
                    bus = buses[end[1]]
                    reach = (min(patch[1], bus - BUS / 2 - 0.3), max(patch[3], bus + BUS / 2 + 0.3))
                lay.rect("m3", box(middle - TRUNK / 2, reach[0], middle + TRUNK / 2, reach[1]), end[1])
                continue
            row = end[2]
            if side == "bottom":
                row_top = snap(y - 0.41 - 0.85 - row * 0.7)
                lay.rect("m1", box(middle - STRIPE / 2, row_top - GATE_STRAP, middle + STRIPE / 2, pad[3]), end[1])
                links[end[1]].append((middle, row_top - GATE_STRAP, row_top))
            else:
                row_bottom = snap(y + tallest + 0.41 + 0.85 + row * 0.7)
                lay.rect("m1", box(middle - STRIPE / 2, pad[1], middle + STRIPE / 2, row_bottom + GATE_STRAP), end[1])
                links[end[1]].append((middle, row_bottom, row_bottom + GATE_STRAP))
    for net, (one, other) in links.items():
        lay.rect("m2", box(min(one[0], other[0]) - 0.2, one[1], max(one[0], other[0]) + 0.2, one[2]), net)
    return Group(x - 0.2, low, snap(x + (len(slots) - 1) * RESISTOR_PITCH + width + 0.2), high, {})


def dividers():
    """The four divider legs, the two sides interleaved and each side's legs spread along it; the
    legs of the n side run the other way, so that the ends on outp and outn lie far apart."""
    high = pieces_of(SIZES["divider_high"], RESISTOR_PIECE)

    # the short legs take the long legs' piece, because neighbours of unequal length break Sal.d;
    # 2 x 37.78 um stands for 75.5 um, well within the 1 % that LVS allows
    low = (round(SIZES["divider_low"]["l"] / high[1]), high[1])
    assert abs(low[0] * low[1] / SIZES["divider_low"]["l"] - 1) < 0.002
    chains = [("rd1p", "vsdc", "sdcp", *low, False), ("rd2p", "sdcp", "outp", *high, False),
              ("rd1n", "vsdc", "sdcn", *low, True), ("rd2n", "sdcn", "outn", *high, True)]
    sides = abba(2 * (low[0] + high[0]), 0, 2)
    legs = {0: iter(spread([low[0], high[0]])), 2: iter(spread([low[0], high[0]])[::-1])}
    return chains, [side + next(legs[side]) for side in sides]


def sense(lay, x, y, buses):
    count, length = pieces_of(SIZES["sense"], SENSE_PIECE)
    chains = [("rsp", "outp", "cms", count, length, False), ("rsn", "outn", "cms", count, length, True)]
    return resistor_array(lay, SIZES["sense"]["w"], chains, abba(2 * count, 0, 1), x, y, buses)


def array_width(pieces):
    return (pieces + 2 * DUMMIES - 1) * RESISTOR_PITCH + SIZES["divider_low"]["w"] + 0.4


def loads(lay, left, y):
    """Split PMOS loads in one NWell, ntap1 columns at both ends."""
    load, cm = SIZES["load"], SIZES["load_cm"]
    specs = []
    for row in range(LOAD_ROWS):
        drains = abba(load["ng"] // LOAD_ROWS, "outp", "outn", flip=row % 2)
        specs.append((fingers_of(load), [(load["l"], *shared(drains, "vdd", "vbp"))]))
    drains = ["outp"] * (cm["ng"] // 2) + ["outn"] * (cm["ng"] // 2)
    specs.append((fingers_of(cm), [(cm["l"], *shared(drains, "vdd", "cmg"))]))
    nets = ["outp", "vbp", "cmg", "outn"]
    width = max(max(row_width(lay, "pmos", w, p) for w, p in specs), len(nets) * TRUNK_PITCH + 1)
    x0 = snap(left + TIE + GAP)
    span = (x0, snap(x0 + width))
    rails = {"vdd": (snap(left + 0.1), snap(span[1] + GAP + TIE - 0.1))}
    rows = rows_up(lay, "pmos", specs, (span[0] + span[1]) / 2, y, span, rails)
    top = rows[-1].top
    for row, (w, _) in zip(rows, specs):
        lay.rect("psd", box(row.x0 - 0.18, row.y - 0.3, row.x1 + 0.18, row.y + w + 0.55))
    for x in (left, span[1] + GAP):
        tie(lay, "ntap1", x, y - 0.5, top + 0.5)
        rail_column(lay, "vdd", x, y - 0.5, top + 0.5)
    lay.rect("nwell", box(left - 0.5, y - 1.0, span[1] + GAP + TIE + 0.5, top + 1.0))
    places = trunks(lay, nets, (span[0] + span[1]) / 2, y - 0.5, top + 0.5)
    return Group(left - 0.5, y - 1.0, span[1] + GAP + TIE + 0.5, top + 1.0, places)


def cmfb(lay, left, y):
    """The cmfb amplifier: NMOS tail and common-centroid pair between ptap1 columns, PMOS loads above in their NWell."""
    pair, load, tail = SIZES["cmfb_pair"], SIZES["cmfb_load"], SIZES["cmfb_tail"]
    assert pair["ng"] == 2 and load["ng"] == 1
    inputs = ("cms", "vcmref")  # gates of XMA and XMB
    nmos = [(fingers_of(tail), [(tail["l"], *shared(["st"] * (tail["ng"] // 2), "vss", "vbn"))]),
            (fingers_of(pair), [(pair["l"], *dummy("vss")), (pair["l"], ["da", "st", "cmo", "st", "da"], abba(4, *inputs)),
                                (pair["l"], *dummy("vss"))])]
    pmos = [(fingers_of(load), [(load["l"], *dummy("vdd")), (load["l"], ["da", "vdd", "cmo"], ["da", "cmo"]), (load["l"], *dummy("vdd"))])]
    nets = ["vss", "st", "da", "cms", "vcmref", "cmo", "vbn", "vdd"]
    width = max(max(row_width(lay, k, w, p) for k, specs in (("nmos", nmos), ("pmos", pmos)) for w, p in specs),
                len(nets) * TRUNK_PITCH + 1)
    x0 = snap(left + TIE + GAP)
    span = (x0, snap(x0 + width))
    centre = (span[0] + span[1]) / 2
    lower = rows_up(lay, "nmos", nmos, centre, y, span, {"vss": (snap(left + 0.1), snap(span[1] + GAP + TIE - 0.1))})
    middle = snap(lower[-1].top + 0.5)
    for x in (left, span[1] + GAP):
        tie(lay, "ptap1", x, y - 0.5, middle)
        rail_column(lay, "vss", x, y - 0.5, middle)
    well = snap(middle + 1.5)
    upper = rows_up(lay, "pmos", pmos, centre, well + 1.5, span, {"vdd": (snap(left + 0.1), snap(span[1] + GAP + TIE - 0.1))})
    top = upper[-1].top
    for row, (w, _) in zip(upper, pmos):
        lay.rect("psd", box(row.x0 - 0.18, row.y - 0.3, row.x1 + 0.18, row.y + w + 0.55))
    for x in (left, span[1] + GAP):
        tie(lay, "ntap1", x, well + 1.0, top + 0.5)
        rail_column(lay, "vdd", x, well + 1.0, top + 0.5)
    lay.rect("nwell", box(left - 0.5, well, span[1] + GAP + TIE + 0.5, top + 1.0))
    places = trunks(lay, nets, centre, y - 0.5, top + 0.5)
    return Group(left - 0.5, y - 0.5, span[1] + GAP + TIE + 0.5, top + 1.0, places)


def capacitor(lay, size, top_net, bottom_net, x, y, reach):
    """A cap_cmim with its lower left corner at (x, y). Its top plate leaves on TopMetal1 below the cap, and both
    plates run on Metal3 trunks to reach, or to reach = (top plate's, bottom plate's), below or above."""
    top_reach, bottom_reach = reach if isinstance(reach, tuple) else (reach, reach)
    device = lay.pcell("cmim", w=f"{size['w']:g}u", l=f"{size['l']:g}u")
    lay.place(device, x, y)
    plate = shifted(device.extent("m5"), x, y)
    lay.rect("m5", plate, bottom_net)
    lay.rect("tm1", shifted(device.extent("tm1"), x, y), top_net)
    landing = box(x + 0.12, plate[1] - 1.0 - 2.2, x + 2.32, plate[1] - 1.0)
    lay.rect("tm1", box(landing[0], landing[1], landing[2], y + 2.5), top_net)
    for metal in ("m5", "m4"):
        lay.rect(metal, landing, top_net)
    middle = (landing[0] + landing[2]) / 2
    lay.rect("m3", box(middle - TRUNK / 2, min(top_reach, landing[1]), middle + TRUNK / 2, max(top_reach, landing[3])), top_net)
    patch = box(plate[2] - 2.4, plate[1], plate[2] - 0.2, plate[1] + 2.2)
    lay.rect("m4", patch, bottom_net)
    middle = (patch[0] + patch[2]) / 2
    lay.rect("m3", box(middle - TRUNK / 2, min(bottom_reach, patch[1]), middle + TRUNK / 2, max(bottom_reach, patch[3])), bottom_net)
    return Group(plate[0], landing[1], plate[2], plate[3], {})


def bus(lay, net, y, x0, x1):
    lay.rect("m4", box(x0, y - BUS / 2, x1, y + BUS / 2), net)


def riser(lay, net, x, y0, y1):
    lay.rect("m5", box(x - 0.5, y0 - 0.5, x + 0.5, y1 + 0.5), net)


# floorplan

def draw(gdstk):
    lay = Layout(gdstk)

    # lower level: dividers, then the two gm cells between ptap1 columns
    chains, order = dividers()
    columns = [snap(array_width(len(order)) + 3.0)]
    first = gm_cell(lay, "xga", "ap", "an", columns[0], 1.0)
    columns.append(snap(first.x1 + GAP))
    second = gm_cell(lay, "xgb", "bp", "bn", columns[1], 1.0)
    columns.append(snap(second.x1 + GAP))
    lower_y = first.buses
    assert SIZES["divider_low"]["w"] == SIZES["divider_high"]["w"]
    low = resistor_array(lay, SIZES["divider_low"]["w"], chains, order, 0.2, 6.0, lower_y)
    top = max(low.y1, first.y1)
    nmos_ties(lay, columns, *first.substrate)
    for x in columns:
        rail_column(lay, "vss", x, *first.substrate)
    pmos_ties(lay, columns, *first.well)
    right = columns[-1] + TIE

    # compensation caps right of the second gm cell, between the gate and output buses that they join
    x = snap(right + CAP_SPACE)
    ends = {}
    for gate, output in (("sdcp", "outp"), ("sdcn", "outn")):
        reach = (lower_y[gate] - BUS / 2 - 0.3, lower_y[output] + BUS / 2 + 0.3)
        made = capacitor(lay, SIZES["compensation"], gate, output, x, lower_y["sdcn"] + 5.0, reach)
        ends[gate] = ends[output] = made.x1
        x = snap(made.x1 + CAP_SPACE)
    top = max(top, made.y1)

    for net, y in lower_y.items():
        bus(lay, net, y, columns[0] if net in ("vdd", "vbp") else low.x0, ends.get(net, right))

    # upper level: sense resistors and their bypass caps, loads, cmfb amplifier and core caps
    base = snap(top + 3.0)
    upper_buses = ["outp", "vss", "cms", "vbp", "vdd", "outn"]
    upper_y = {net: snap(base + 1.0 + n * BUS_PITCH) for n, net in enumerate(upper_buses)}
    band = max(upper_y.values()) + BUS / 2
    resistors = sense(lay, 0.2, base + 2.5, upper_y)
    bypass = []
    x = snap(resistors.x1 + CAP_SPACE)
    for net in ("outp", "outn"):
        bypass.append(capacitor(lay, SIZES["bypass"], net, "cms", x + 0.6, band + 4.5, base))
        x = snap(bypass[-1].x1 + CAP_SPACE)
    pmos = loads(lay, x + 1.0, base + 1.0)
    amplifier = cmfb(lay, snap(pmos.x1 + 3.0), base + 1.0)
    x = snap(amplifier.x1 + CAP_SPACE)
    core = []
    for net in ("outp", "outn"):
        core.append(capacitor(lay, SIZES["core_cap"], net, "vss", x + 0.6, band + 4.5, base))
        x = snap(core[-1].x1 + CAP_SPACE)
    for net, y in upper_y.items():
        bus(lay, net, y, 0, x)

    # risers between the levels, over the first gm cell
    for n, net in enumerate(("outp", "vss", "outn", "vbp", "vdd")):
        riser(lay, net, first.x0 + 2.0 + n * 2.0, lower_y[net], upper_y[net])

    # ports
    for net, y in lower_y.items():
        if net in ("vss", "vtail", "vcas", "vsdc", "outp", "outn"):
            lay.label(net, "m4", (low.x0 + 1.0, y))
    lay.label("vdd", "m4", (1.0, upper_y["vdd"]))
    for group, nets in ((first, ("ap", "an")), (second, ("bp", "bn")), (pmos, ("vbp", "cmg")), (amplifier, ("cmo", "vcmref", "vbn"))):
        for net in nets:
            lay.label(net, "m3", group.places[net])
    return lay


def picture(gds, png):
    """A view of the layout from KLayout, with the kit's layer colours."""
    script = OUT / "picture.py"
    script.write_text(f"""
import pya
view = pya.LayoutView()
view.load_layout({str(gds)!r}, 0)
view.load_layer_props({str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")!r})
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    if layer.current().source_layer == 63:
        properties = layer.current().dup()
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()
view.save_image({str(png)!r}, 1000, 750)
""")
    subprocess.run(["klayout", "-zz", "-r", str(script)], check=True)
    data = png.read_bytes()
    text = b"Comment\0generated by layout/integrator.py from build/layout/integrator.gds"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    png.write_bytes(data[:33] + chunk + data[33:])


def main():
    import gdstk

    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    lay = draw(gdstk)
    gds = OUT / "integrator.gds"
    lay.write(gds)
    picture(gds, PICTURE)
    print(f"wrote {gds.relative_to(ROOT)} and {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
