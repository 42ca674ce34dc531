#!/usr/bin/env python3
"""Draw the towchop core: chop_in, chop_fb, capnet, stage1 and cmfb."""

import argparse
import hashlib
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "layout" / "devices"

# layers (number, datatype), metal 6 and 7 being TopMetal1 and TopMetal2
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
TGO = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
LABEL_DATATYPE = 25

GRID = 0.005
DEVICE_SPACE = 1.0  # Activ to Activ between devices of a row

# kit devices
# Each device is the kit's own PCell, written once by a KLayout run into
# build/layout/devices, so equal devices share one file and one cell.
WRITER = """
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
cell = layout.create_cell(kind, "SG13_dev", eval(params))
layout.convert_cell_to_static(cell.cell_index())
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
"""
LOADED = {}


def _write_device(kind, params):
    key = kind + repr(sorted(params.items()))
    out = DEVICES / f"{kind}_{hashlib.sha1(key.encode()).hexdigest()[:10]}.gds"
    if out.exists():
        return out
    DEVICES.mkdir(parents=True, exist_ok=True)
    script = DEVICES / "writer.py"
    if not script.exists():
        script.write_text(WRITER)
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    partial = out.with_name(f"{out.stem}.{os.getpid()}.part.gds")
    command = ["klayout", "-zz", "-rd", f"kind={kind}", "-rd", f"params={params!r}",
               "-rd", f"out={partial}", "-r", str(script)]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not partial.exists():
        sys.exit(f"klayout failed on {kind} {params}:\n{result.stdout}{result.stderr}")
    partial.rename(out)
    return out


def device(kind, **params):
    params = {k: str(v) if not isinstance(v, int) else v for k, v in params.items()}
    path = _write_device(kind, params)
    if path not in LOADED:
        source = gdstk.read_gds(str(path))
        top = source.top_level()[0]
        for cell in source.cells:
            cell.name = path.stem if cell is top else f"{path.stem}_{cell.name}"
        LOADED[path] = top
    return LOADED[path]


# drawing helpers

DRAW = {}


def drawn(function):
    DRAW[function.__name__.removeprefix("draw_")] = function
    return function


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size=0.19, space=0.22, margin=0.0):
    """Centred array of as many square cuts as fit in a box, margin inside its edges."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    ny = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    left = snap((x0 + x1 - nx * pitch + space) / 2)
    bottom = snap((y0 + y1 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, x, y, low, high):
    """Via stack centred on (x, y) from metal level low to high."""
    for level in range(low, high + 1):
        half = 1.0 if level >= 6 or (level == 5 and high >= 6) else 0.25
        rect(cell, METAL[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        half = {5: 0.21, 6: 0.45}.get(level, 0.095)
        rect(cell, VIA[level], x - half, y - half, x + half, y + half)


def gate_tab(cell, x0, x1, y, pad0, pad1):
    """Poly over [x0, x1] from y up, contacted under a Metal1 pad over [pad0, pad1]."""
    rect(cell, GATPOLY, x0, y, x1, y + 0.72)
    cuts(cell, CONT, pad0 + 0.05, y + 0.42, pad1 - 0.05, y + 0.58, 0.16, 0.18)
    rect(cell, METAL[1], pad0, y + 0.32, pad1, y + 0.68)


def label(cell, metal, text, x, y):
    """Port label in the top cell: text on the metal's own layer, datatype 25."""
    cell.add(gdstk.Label(text, (x, y), layer=METAL[metal][0], texttype=LABEL_DATATYPE))


def place(parent, child, x, y, rotation=0, x_reflection=False):
    parent.add(gdstk.Reference(child, (x, y), rotation=rotation, x_reflection=x_reflection))


def bbox(cell, layer):
    """Bounding box of one layer of a cell after flattening."""
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    xs = [x for p in polygons for x, _ in p.points]
    ys = [y for p in polygons for _, y in p.points]
    return (min(xs), min(ys)), (max(xs), max(ys))


def x_spans(cell, layer):
    """x extents of a cell's polygons on one layer, left to right."""
    spans = {(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
             for p in cell.get_polygons(layer=layer[0], datatype=layer[1])}
    return sorted(spans)


class Unit:
    """A kit MOS with 0.3 um strips and its gate fingers joined on a contacted poly strap."""

    def __init__(self, kind, w, l, ng=1, gate_above=False):
        kit = device(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        self.width, self.height = (snap(v) for v in bbox(kit, ACTIV)[1])
        (left, _), (right, _) = bbox(kit, GATPOLY)
        self.strips = [snap((x0 + x1) / 2) for x0, x1 in x_spans(kit, METAL[1])]

        self.cell = gdstk.Cell(f"{kit.name}_unit")
        place(self.cell, kit, 0, 0)
        for x in self.strips:
            rect(self.cell, METAL[1], x - 0.15, 0, x + 0.15, self.height)
        if gate_above:
            self.pad = (snap(left + 0.26), self.height + 0.32, snap(right - 0.26), self.height + 0.68)
            gate_tab(self.cell, left, right, self.height, self.pad[0], self.pad[2])
        else:
            rect(self.cell, GATPOLY, left, -0.72, right, -0.1)
            cuts(self.cell, CONT, left, -0.56, right, -0.26, 0.16, 0.18, 0.07)
            rect(self.cell, METAL[1], left + 0.02, -0.54, right - 0.02, -0.28)


# chop_in and chop_fb
SPINE = 0.8
CLEAR = 0.3
SPINE_SPACE = 0.4
BUS = 0.8
ROW_SPACE = 2.4
STRIP = 0.21


def switch_pair(name, nmos, pmos):
    """One transmission gate centred on x = 0: source side on the right Metal2 spine, capacitor side on the left."""
    cell = gdstk.Cell(name)
    transistors = [device("nmosHV", **nmos), device("pmosHV", **pmos)]
    boxes = [bbox(transistor, ACTIV) for transistor in transistors]
    widths = [snap(box[1][0] - box[0][0]) for box in boxes]
    heights = [snap(box[1][1] - box[0][1]) for box in boxes]
    half = snap(max(widths) / 2 + CLEAR + SPINE)
    bottoms = [0.0, heights[0] + ROW_SPACE]
    tops = [bottoms[0] + heights[0], bottoms[1] + heights[1]]
    gate_bars = []

    for row, transistor in enumerate(transistors):
        x0, y0, y1 = -widths[row] / 2, bottoms[row], tops[row]
        shift = x0 - boxes[row][0][0]
        place(cell, transistor, shift, y0 - boxes[row][0][1])

        # source and drain straps, capacitor side on even strips
        # The kit's strips are 0.16 um wide, too narrow to land a Via1, so we widen them to 0.21 um.
        middle = (y0 + y1) / 2
        halves = [(y0, middle - 0.15), (middle + 0.15, y1)]
        cap_span, source_span = halves if row == 0 else halves[::-1]
        strips = [shift + (left + right) / 2 for left, right in x_spans(transistor, METAL[1])]
        for index, x in enumerate(strips):
            rect(cell, METAL[1], x - STRIP / 2, y0, x + STRIP / 2, y1)
            span = cap_span if index % 2 == 0 else source_span
            cuts(cell, VIA[1], x - STRIP / 2, span[0], x + STRIP / 2, span[1], margin=0.06)
        cap_strips, source_strips = strips[0::2], strips[1::2]
        rect(cell, METAL[2], -half, cap_span[0], cap_strips[-1] + 0.145, cap_span[1])
        rect(cell, METAL[2], source_strips[0] - 0.145, source_span[0], half, source_span[1])

        # gate strap, outside the pair
        fingers = [(shift + left, shift + right) for left, right in x_spans(transistor, GATPOLY)]
        edge, sign = (y0 - 0.18, -1) if row == 0 else (y1 + 0.18, 1)
        rect(cell, GATPOLY, fingers[0][0], edge, fingers[-1][1], edge + sign * 0.30)
        for left, right in fingers:
            centre = (left + right) / 2
            rect(cell, CONT, centre - 0.08, edge + sign * 0.07, centre + 0.08, edge + sign * 0.23)
        bar = sorted((edge + sign * 0.02, edge + sign * 0.28))
        rect(cell, METAL[1], fingers[0][0], bar[0], fingers[-1][1], bar[1])
        gate_bars.append((fingers[-1][1], *bar))

    # spines
    rect(cell, METAL[2], -half, 0, -half + SPINE, tops[1])
    rect(cell, METAL[2], half - SPINE, heights[0] / 2 + 0.15, half, (bottoms[1] + tops[1]) / 2 - 0.15)

    return cell, dict(half=half, width=max(widths), bottoms=bottoms, tops=tops, gate_bars=gate_bars)


def draw_chopper(name, nmos, pmos):
    """Four transmission gates in a row (a-c, a-d, b-c, b-d), the b half a mirror image of the a half."""
    top = gdstk.Cell(name)
    pair, shape = switch_pair(f"{name}_pair", nmos, pmos)
    half, bottoms, tops = shape["half"], shape["bottoms"], shape["tops"]

    # columns: a half on the left, mirrored about x = 0
    inner = snap((2 * half + SPINE_SPACE) / 2)
    outer = snap(inner + 2 * half - SPINE)
    centres = [-outer, -inner, inner, outer]
    for index, x in enumerate(centres):
        mirrored = index % 2 == 1
        place(top, pair, x, 0, rotation=math.pi if mirrored else 0, x_reflection=mirrored)

    # capacitor buses across the middle, c on the lower track and d on the upper
    cap_spines = [x + (half - SPINE / 2) * (1 if index % 2 else -1) for index, x in enumerate(centres)]
    tracks = [bottoms[1] - ROW_SPACE + 0.2, bottoms[1] - BUS - 0.2]
    for net, (first, second), y in zip("cd", [(0, 2), (1, 3)], tracks):
        x0, x1 = cap_spines[first] - SPINE / 2, cap_spines[second] + SPINE / 2
        rect(top, METAL[3], x0, y, x1, y + BUS)
        for x in (cap_spines[first], cap_spines[second]):
            cuts(top, VIA[2], x - SPINE / 2, y, x + SPINE / 2, y + BUS, margin=0.06)
        label(top, 3, net, (x0 + x1) / 2, y + BUS / 2)

    # source spines
    middle = (tops[0] + bottoms[1]) / 2
    label(top, 2, "a", -outer + half - SPINE / 2, middle)
    label(top, 2, "b", outer - half + SPINE / 2, middle)

    # gate wiring: the inner pair joins bar to bar, the outer pair on a track beyond the bars
    tracks = []
    for row, (inner_net, outer_net) in enumerate([("ph2", "ph1"), ("ph2b", "ph1b")]):
        reach, low, high = shape["gate_bars"][row]
        rect(top, METAL[1], -inner - reach, low, inner + reach, high)
        label(top, 1, inner_net, 0, (low + high) / 2)
        track = (low - 0.9, low - 0.5) if row == 0 else (high + 0.5, high + 0.9)
        rect(top, METAL[1], -outer - reach, track[0], outer + reach, track[1])
        for x in (-outer, outer):
            rect(top, METAL[1], x - reach, min(low, track[0]), x + reach, max(high, track[1]))
        label(top, 1, outer_net, 0, sum(track) / 2)
        tracks.append(track)

    # substrate and well ties
    # The ntap1 is kept 1 um tall, since a narrower one draws a buried layer that fails NBL.a.
    span = snap(2 * outer + shape["width"])
    left = -span / 2
    ptap = device("ptap1", w=f"{span:.3f}u", l="0.6u")
    ptap_bottom = tracks[0][0] - 0.5 - 0.6
    place(top, ptap, left, ptap_bottom)
    label(top, 1, "vss", 0, ptap_bottom + 0.3)
    ntap = device("ntap1", w=f"{span:.3f}u", l="1u")
    ntap_bottom = tracks[1][1] + 0.5
    place(top, ntap, left, ntap_bottom)
    label(top, 1, "vdd", 0, ntap_bottom + 0.5)

    # one well over the pmos row and one thick oxide over everything
    rect(top, NWELL, left - 0.62, bottoms[1] - 0.62, -left + 0.62, ntap_bottom + 1.62)
    rect(top, TGO, left - 0.62, ptap_bottom - 0.62, -left + 0.62, ntap_bottom + 1.62)
    return top


@drawn
def draw_chop_in():
    return draw_chopper("chop_in", dict(w="22u", l="0.6u", ng=4), dict(w="36u", l="0.5u", ng=6))


@drawn
def draw_chop_fb():
    return draw_chopper("chop_fb", dict(w="3u", l="0.6u", ng=1), dict(w="6u", l="0.5u", ng=1))


# capnet
UNIT_PITCH = 14.8
COLUMN_PITCH = 16.4
ROWS, COLUMNS = 12, 6

# Cfb and Cpf fill the two centre rows of columns 3 and 4, and the pattern maps
# onto itself when turned about the array's centre. The spare sites are dummies
# at the ends of the outer columns, which leave each side's input centroid 0.16
# of a row pitch from its feedback unit, up on one side and down on the other,
# so a linear gradient cancels in the differential gain.
CENTRE = {(6, 3): "pfp", (7, 3): "fbp", (6, 4): "fbn", (7, 4): "pfn"}
SPARE = {(1, 1), (1, 5), (12, 2), (12, 6)}

# Metal3 buses under the centre rows, (row, height in the row)
BUSES = {"pfp": (6, 2.95), "cinp": (6, 6.45), "fbn": (6, 9.95),
         "fbp": (7, 2.95), "cinn": (7, 6.45), "pfn": (7, 9.95)}


def hline(cell, level, x0, x1, y, width=0.3):
    rect(cell, METAL[level], x0, y - width / 2, x1, y + width / 2)


def vline(cell, level, x, y0, y1, width=0.5):
    rect(cell, METAL[level], x - width / 2, y0, x + width / 2, y1)


def gate_contact(cell, x, y, centre, length, width):
    """Poly tab above the channel with a contact, Metal1 and Via1 up to Metal2."""
    x, top = x + centre, y + width
    gate_tab(cell, x - length / 2, x + length / 2, top, x - 0.18, x + 0.18)
    cuts(cell, VIA[1], x - 0.18, top + 0.32, x + 0.18, top + 0.68)
    return x, top + 0.5


def terminal(cell, x, y, strip, depth, high=3):
    """Metal1 strip of a source or drain taken down by depth, then stacked up to Metal3."""
    rect(cell, METAL[1], x + strip - 0.08, y - depth - 0.25, x + strip + 0.08, y + 0.1)
    stack(cell, x + strip, y - depth, 1, high)
    return x + strip, y - depth


def bus_or_spine(net):
    """Height of the Metal3 bus or TopMetal2 spine that carries net across the array."""
    if net in BUSES:
        row, height = BUSES[net]
        return row * UNIT_PITCH + height
    return {"xp": (ROWS + 1) * UNIT_PITCH + 6.45, "xn": 6.45}[net]


def site(r, c):
    """(kind, side) of an array site; ring and spare sites are dummies."""
    if r in (0, ROWS + 1) or c in (0, COLUMNS + 1) or (r, c) in SPARE:
        return "dummy", None
    if (r, c) in CENTRE:
        return CENTRE[(r, c)][:2], CENTRE[(r, c)][2]
    return "in", "p" if c % 2 else "n"


def top_plate(r, c):
    kind, side = site(r, c)
    return {"dummy": "vss", "pf": f"cin{side}"}.get(kind, f"x{side}")


def plate_tap(top, x, y, outward, strip):
    """Cpf's top plate out into the column gap and down to its input plate's Metal4 strip.

    x, y is the unit's origin and outward -1 or 1 the gap's side. The landing
    keeps TopMetal1 1.67 um from the next column's plate, the TM1.b space.
    """
    centre = x + (-1.32 if outward < 0 else 14.22)
    edge = x + (1.0 if outward < 0 else 11.9)
    rect(top, METAL[6], edge, y + 5.45, centre + outward * 0.66, y + 7.45)
    rect(top, VIA[5], centre - 0.21, y + 6.24, centre + 0.21, y + 6.66)
    rect(top, METAL[5], centre - 0.31, y + 6.14, centre + 0.31, y + 6.76)
    rect(top, VIA[4], centre - 0.095, y + 6.355, centre + 0.095, y + 6.545)
    rect(top, METAL[4], centre + 0.31 * outward, y + 6.14, strip, y + 6.76)


@drawn
def draw_capnet():
    top = gdstk.Cell("capnet")
    unit = device("cmim", w="12.9u", l="12.9u")
    p, q = UNIT_PITCH, COLUMN_PITCH

    # array sites: ring of dummies around 12 rows by 6 columns
    # Columns alternate P and N, so each side's input units lie around its
    # feedback unit in the centre rows.
    side = {c: ("p" if c % 2 else "n") for c in range(1, COLUMNS + 1)}
    for r in range(ROWS + 2):
        for c in range(COLUMNS + 2):
            place(top, unit, c * q, r * p)

    # top plates: bridges down each column where neighbours share a net
    # The spare dummies join the ring through the same bridges and a Metal5 fill.
    for c in range(1, COLUMNS + 1):
        for r in range(ROWS + 1):
            if top_plate(r, c) != top_plate(r + 1, c):
                continue
            rect(top, METAL[6], c * q + 4.95, r * p + 12.6, c * q + 7.95, (r + 1) * p + 0.3)
            if top_plate(r, c) == "vss":
                rect(top, METAL[5], c * q - 0.6, r * p + 13.5, c * q + 13.5, (r + 1) * p - 0.6)

    # top plates: TopMetal2 spines over the top (xp) and bottom (xn) dummy rows
    right = (COLUMNS + 1) * q + 13.5
    frame = 2.6
    order = ("xp", "xn", "fbn", "cinn", "cinp", "fbp", "pfn", "pfp")
    jog = {net: right + frame + 3.0 + index for index, net in enumerate(order)}
    spine = {net: bus_or_spine(net) for net in ("xp", "xn")}
    for c in range(1, COLUMNS + 1):
        net = "x" + side[c]
        r = ROWS if side[c] == "p" else 1
        y = r * p + (11.0 if side[c] == "p" else 1.9)
        stack(top, c * q + 6.45, y, 6, 7)
        rect(top, METAL[7], c * q + 5.45, min(y, spine[net]) - 1.0, c * q + 7.45, max(y, spine[net]) + 1.0)
    for net in ("xp", "xn"):
        rect(top, METAL[7], q + 5.45, spine[net] - 1.0, jog[net] + 1.0, spine[net] + 1.0)
        stack(top, jog[net], spine[net], 4, 7)
        label(top, 6, net, jog[net], spine[net])

    # top plates: Cpf cuts its column in two, so a TopMetal2 strap joins the halves over it
    for (r, c), net in CENTRE.items():
        if not net.startswith("pf"):
            continue
        for row in (r - 1, r + 1):
            stack(top, c * q + 6.45, row * p + 6.45, 6, 7)
        rect(top, METAL[7], c * q + 5.45, (r - 1) * p + 5.45, c * q + 7.45, (r + 1) * p + 7.45)

    # bottom plates: Metal4 under each column, Metal3 buses under the centre rows
    # The Cpf and Cfb units' own strips lie on the far side of the column.
    bus = {net: bus_or_spine(net) for net in BUSES}
    near = {"p": 2.0, "n": 10.9}
    far = {"p": 10.9, "n": 2.0}
    for net in bus:
        start = q + 1.0
        if net.startswith("pf"):
            column = next(c for (_, c), name in CENTRE.items() if name == net)
            start = column * q + far[side[column]] - 0.5
        hline(top, 3, start, jog[net] + 0.25, bus[net], 1.0)
        label(top, 3, net, jog[net] - 3.0, bus[net])
    for c in range(1, COLUMNS + 1):
        rows = [r for r in range(1, ROWS + 1) if site(r, c)[0] == "in"]
        x = c * q + near[side[c]]
        rect(top, METAL[4], x - 0.5, min(rows) * p - 0.6, x + 0.5, max(rows) * p + 13.5)
        cuts(top, VIA[3], x - 0.5, bus["cin" + side[c]] - 0.5, x + 0.5, bus["cin" + side[c]] + 0.5)
        for r in range(1, ROWS + 1):
            kind, _ = site(r, c)
            if kind == "dummy":
                continue
            x = c * q + near[side[c]]
            if kind != "in":
                x = c * q + far[side[c]]
                y = bus[CENTRE[(r, c)]]
                rect(top, METAL[4], x - 0.5, r * p + 1.0, x + 0.5, r * p + 11.9)
                cuts(top, VIA[3], x - 0.5, y - 0.5, x + 0.5, y + 0.5)
            cuts(top, VIA[4], x - 0.5, r * p + 5.45, x + 0.5, r * p + 7.45)
            if kind == "pf":
                outward = -1 if side[c] == "p" else 1
                plate_tap(top, c * q, r * p, outward, c * q + near[side[c]] - 0.5 * outward)

    # dummies: plates shorted on a Metal5 frame at vss
    left, bottom, high = -0.6, -0.6, (ROWS + 1) * p + 13.5
    for x0, y0, x1, y1 in ((left - frame, bottom - frame, right + frame, bottom),
                           (left - frame, high, right + frame, high + frame),
                           (left - frame, bottom, left, high), (right, bottom, right + frame, high)):
        rect(top, METAL[5], x0, y0, x1, y1)
    for r in range(ROWS + 2):
        for c in range(COLUMNS + 2):
            if r in (0, ROWS + 1):
                y0, y1 = (r * p + 12.6, high + 2.1) if r else (bottom - 2.1, 0.3)
                x0, x1 = c * q + 4.95, c * q + 7.95
                ty = high + 0.55 if r else bottom - 1.55
                tv = (x0 + 0.5, ty, x1 - 0.5, ty + 1.0)
            elif c in (0, COLUMNS + 1):
                x0, x1 = (c * q + 12.6, right + 2.1) if c else (left - 2.1, 0.3)
                y0, y1 = r * p + 4.95, r * p + 7.95
                tx = right + 0.55 if c else left - 1.55
                tv = (tx, y0 + 0.5, tx + 1.0, y1 - 0.5)
            else:
                continue
            rect(top, METAL[6], x0, y0, x1, y1)
            cuts(top, VIA[5], *tv, 0.42, 0.42)

    # switches and pseudo-resistors beside the array
    x0 = right + frame + 12.0
    draw_switches(top, x0, jog)

    # vss from the frame to the switches' rail
    y = 3 * p + 6.45
    stack(top, right + frame / 2, y, 2, 5)
    hline(top, 2, right + frame / 2, x0 + 0.8, y, 0.6)
    return top


def draw_switches(top, x0, jog):
    nmos = {w: device("nmosHV", w=f"{w}u", l="0.6u", ng=1) for w in (1, 2)}
    pmos = {w: device("pmosHV", w=f"{w}u", l="0.5u", ng=1) for w in (1, 4)}
    resistor = device("pmosHV", w="0.5u", l="15u", ng=1)
    ptap = device("ptap1", w="1u", l="1u")
    ntap = device("ntap1", w="1u", l="1u")

    # rails: Metal2 vss, st, stb, vdd; Metal4 vcmi, vcmo, vpr
    rail = {"vss": 0.4, "st": 1.7, "stb": 14.5, "vdd": 15.8, "vcmi": 17.4, "vcmo": 19.0, "vpr": 20.6}
    width = {"vss": 0.8, "vdd": 0.8}
    # rows: (switched net, common mode, NMOS width, PMOS width, channel bottom)
    # Each row keeps its Metal3 lines clear of the bus heights.
    rows = [("xp", "vcmi", 1, 1, 165.0), ("pfn", "vcmo", 1, 1, 135.0), ("cinn", "vcmo", 2, 4, 125.0),
            ("fbp", "vcmo", 1, 1, 118.0), ("fbn", "vcmo", 1, 1, 84.0), ("cinp", "vcmo", 2, 4, 74.0),
            ("pfp", "vcmo", 1, 1, 66.0), ("xn", "vcmi", 1, 1, 32.0)]
    low, high = rows[-1][4] - 3.0, rows[0][4] + 6.0
    for net, x in rail.items():
        if net in ("vcmi", "vcmo", "vpr"):
            vline(top, 4, x0 + x, 10.0, 190.0, 0.8)
            label(top, 4, net, x0 + x, 120.0)
        else:
            vline(top, 2, x0 + x, low, high, width.get(net, 0.6))
            label(top, 2, net, x0 + x, 120.0)

    for net, common, wn, wp, y in rows:
        x_nmos, x_pmos = x0 + 5.0, x0 + 9.0
        place(top, nmos[wn], x_nmos, y)
        place(top, pmos[wp], x_pmos, y)
        place(top, ptap, x0 + 2.8, y)
        place(top, ntap, x0 + 11.2, y)

        # drain side to the capacitor net, source side to the common mode
        terminal(top, x_nmos, y, 0.15, 0.8)
        terminal(top, x_pmos, y, 0.15, 0.8)
        terminal(top, x_nmos, y, 1.13, 1.6)
        terminal(top, x_pmos, y, 1.03, 1.6)
        hline(top, 3, jog[net] - 0.25, x_pmos + 0.4, y - 0.8)
        vline(top, 4, jog[net], min(y - 0.8, bus_or_spine(net)) - 0.25, max(y - 0.8, bus_or_spine(net)) + 0.25)
        stack(top, jog[net], y - 0.8, 3, 4)
        if net not in ("xp", "xn"):
            stack(top, jog[net], bus_or_spine(net), 3, 4)
        hline(top, 3, x_nmos + 0.9, x0 + rail[common] + 0.4, y - 1.6)
        stack(top, x0 + rail[common], y - 1.6, 3, 4)

        # gates
        gx, gy = gate_contact(top, x_nmos, y, 0.64, 0.6, wn)
        hline(top, 2, x0 + rail["st"] - 0.3, gx + 0.2, gy)
        gx, gy = gate_contact(top, x_pmos, y, 0.59, 0.5, wp)
        hline(top, 2, gx - 0.2, x0 + rail["stb"] + 0.3, gy)

        # taps to their rails
        rect(top, METAL[1], x0 + rail["vss"] - 0.4, y + 0.1, x0 + 3.3, y + 0.9)
        cuts(top, VIA[1], x0, y + 0.1, x0 + 0.8, y + 0.9)
        rect(top, METAL[1], x0 + 11.7, y + 0.1, x0 + rail["vdd"] + 0.4, y + 0.9)
        cuts(top, VIA[1], x0 + rail["vdd"] - 0.4, y + 0.1, x0 + rail["vdd"] + 0.4, y + 0.9)

    # one NWell for the switch PMOS
    rect(top, NWELL, x0 + 7.9, low - 1.0, x0 + 13.6, high - 3.0)

    # pseudo-resistors: two in series, each pair in its own well on its middle node
    for net, y in (("xp", 180.0), ("xn", 15.0)):
        x = x0 + 3.0
        place(top, resistor, x, y)
        place(top, resistor, x, y + 3.0)
        place(top, ntap, x + 16.6, y)
        rect(top, NWELL, x - 0.62, y - 0.62, x + 16.6 + 1.62, y + 3.5 + 0.62)
        rect(top, METAL[1], x + 15.45, y, x + 15.61, y + 3.5)
        rect(top, METAL[1], x + 15.45, y + 0.1, x + 16.9, y + 0.9)
        terminal(top, x, y, 0.15, 0.8)
        hline(top, 3, x + 0.15, x0 + rail["vcmi"] + 0.4, y - 0.8)
        stack(top, x0 + rail["vcmi"], y - 0.8, 3, 4)
        terminal(top, x, y + 3.0, 0.15, 0.8)
        hline(top, 3, jog[net] - 0.25, x + 0.4, y + 2.2)
        stack(top, jog[net], y + 2.2, 3, 4)
        for base in (y, y + 3.0):
            gx, gy = gate_contact(top, x, base, 7.84, 0.5, 0.5)
            stack(top, gx, gy, 2, 3)
            hline(top, 3, gx, x0 + rail["vpr"] + 0.4, gy)
            stack(top, x0 + rail["vpr"], gy, 3, 4)
        vline(top, 4, jog[net], min(y + 2.2, bus_or_spine(net)), max(y + 2.2, bus_or_spine(net)))

    # one thick-oxide region over every device and tap
    rect(top, TGO, x0 + 2.0, 12.0, x0 + 22.0, 187.0)


# stage1
TAP_GAP = 1.0      # device Activ to tap Activ
GATE_ROOM = 3.0    # Activ to Activ across a shared gate region
WELL_MARGIN = 1.0  # NWell beyond its devices and taps
WELL_SPACE = 1.85  # between wells on different nets (NW.b1)
RISER = 13.5       # risers of the a and b sides, either side of the centre
ARRAY_SPACE = 0.29  # Via1 and Via2 spacing of large arrays, kept for every array in stage1
ARRAY_MARGIN = 0.05


class Stage:
    """Placement bookkeeping for one drawing."""

    def __init__(self, name):
        self.top = gdstk.Cell(name)

    def row(self, entries, y, flip, tie, tie_y, tracks, gate_tracks, jumper=0.25, center=0.0):
        """Place (unit, source, drain, gate) entries left to right with their Activ on [y, y + h].

        Strips on the tie net run in Metal1 to the tap at tie_y, on the side away from
        the gate; other strips take Via1 to their net's track over the row; each gate
        drops a Metal1 jumper to its net's track in the gate region.
        """
        span = sum(unit.width for unit, *_ in entries) + DEVICE_SPACE * (len(entries) - 1)
        x = snap(center - span / 2)
        top = self.top
        for unit, source, drain, gate in entries:
            height = unit.height
            if flip:
                place(top, unit.cell, x, y + height, x_reflection=True)
                pad = (y + height + 0.28, y + height + 0.54)
                far, near = y, y + height
            else:
                place(top, unit.cell, x, y)
                pad = (y - 0.54, y - 0.28)
                far, near = y + height, y
            for k, strip in enumerate(unit.strips):
                strip_x = x + strip
                net = source if k % 2 == 0 else drain
                if net == tie:
                    rect(top, METAL[1], strip_x - 0.15, far, strip_x + 0.15, tie_y)
                else:
                    low, high = tracks[net]
                    cuts(top, VIA[1], strip_x - 0.15, low, strip_x + 0.15, high,
                         space=ARRAY_SPACE, margin=ARRAY_MARGIN)
                if gate == tie:
                    rect(top, METAL[1], strip_x - 0.15, near, strip_x + 0.15, pad[0 if flip else 1])
            if gate == tie:
                rect(top, METAL[1], x, pad[0], x + unit.width, pad[1])
            else:
                jumper_x = snap(x + jumper * unit.width)
                low, high = gate_tracks[gate]
                rect(top, METAL[1], jumper_x - 0.15, pad[0] if flip else low,
                     jumper_x + 0.15, high if flip else pad[1])
                cuts(top, VIA[1], jumper_x - 0.15, low, jumper_x + 0.15, high,
                     space=ARRAY_SPACE, margin=ARRAY_MARGIN)
            x = snap(x + unit.width + DEVICE_SPACE)
        return snap(center - span / 2), snap(center + span / 2)

    def track(self, level, x0, y0, x1, y1):
        rect(self.top, METAL[level], x0, y0, x1, y1)

    def riser(self, x, y0, y1, crossings):
        """Metal3 riser 1 um wide with Via2 onto each Metal2 track it meets."""
        rect(self.top, METAL[3], x - 0.5, y0, x + 0.5, y1)
        for low, high in crossings:
            cuts(self.top, VIA[2], x - 0.5, low, x + 0.5, high, space=ARRAY_SPACE, margin=ARRAY_MARGIN)

    def tap(self, kind, x0, y0, x1, y1, rail=False):
        """Tap strip over [x0, x1] x [y0, y1]; rail adds Metal2 over it with a Via1 row."""
        cell = device(kind, w=f"{snap(x1 - x0):g}u", l=f"{snap(y1 - y0):g}u")
        place(self.top, cell, snap(x0), snap(y0))
        if rail:
            cuts(self.top, VIA[1], x0 + 0.11, y0 + 0.08, x1 - 0.11, y1 - 0.08,
                 space=ARRAY_SPACE, margin=ARRAY_MARGIN)
            rect(self.top, METAL[2], x0, y0, x1, y1)


def gate_region(base):
    """Lower and upper Metal2 gate tracks above an Activ edge at base."""
    return (snap(base + 0.85), snap(base + 1.35)), (snap(base + 1.65), snap(base + 2.15))


@drawn
def draw_stage1():
    stage = Stage("stage1")
    top = stage.top

    pair = Unit("pmosHV", 37.5, 1, 4)
    pair_dummy = Unit("pmosHV", 9.375, 1)
    tail = Unit("pmosHV", 40, 2, 4)
    pmos_cascode = Unit("pmosHV", 20, 1, 2)
    pmos_dummy = Unit("pmosHV", 10, 1)
    nmos_cascode = Unit("nmosHV", 10, 1, 2)
    nmos_dummy = Unit("nmosHV", 5, 1)
    load = Unit("nmosHV", 5, 8)

    # loads, bottom row first: 4 x 4 common centroid
    # Each part is symmetric about the array centre. Units of 5 um make XMLA and
    # XMLB six units each and XMSA and XMSB two each.
    pattern = ["LA LB LA SA", "SB LB LA LB", "LB LA LB SB", "SA LA LB LA"]
    gate_of = {"L": "vbn", "S": "vcmfb"}
    load_tracks = {"sa": [], "sb": []}
    gate_tracks = {"vbn": [], "vcmfb": []}
    for index, names in enumerate(pattern):
        y = 2.0 + 8.0 * index
        flip = index % 2 == 0
        low, high = gate_region(y + load.height if flip else y - GATE_ROOM)
        entries = [(load, "vss", "s" + part[1].lower(), gate_of[part[0]]) for part in names.split()]
        entries = [(load, "vss", "vss", "vss")] + entries + [(load, "vss", "vss", "vss")]
        # With the rows flipping in turn, sa and sb take turns next to the gates.
        tracks = {"sa": (y + 1.2, y + 2.2), "sb": (y + 2.8, y + 3.8)}
        tie_y = y - TAP_GAP - 0.5 if flip else y + load.height + TAP_GAP + 0.5
        left, right = stage.row(entries, y, flip, "vss", tie_y, tracks,
                                {"vbn": low, "vcmfb": high}, 0.75 if flip else 0.25)
        for net, (y0, y1) in tracks.items():
            stage.track(2, left, y0, right, y1)
            load_tracks[net].append((y0, y1))
        if flip:
            gate_tracks["vbn"].append(low)
            gate_tracks["vcmfb"].append(high)

    # substrate ties, vss frame and the load gates
    edge = snap(right + 1.3)
    for y in (0.0, 16.0, 32.0):
        stage.tap("ptap1", -edge, y, edge, y + 1, rail=(y == 0.0))
    for side in (-1, 1):
        rect(top, METAL[1], side * (edge - 0.8), 0.5, side * (edge - 0.3), 32.5)
    for net, x in (("vbn", -edge - 1.5), ("vcmfb", edge + 1.5)):
        for y0, y1 in gate_tracks[net]:
            stage.track(2, -edge - 2, y0, edge + 2, y1)
        stage.riser(x, gate_tracks[net][0][0], gate_tracks[net][-1][1], gate_tracks[net])
        label(top, 2, net, x, sum(gate_tracks[net][0]) / 2)
    label(top, 2, "vss", 0, 0.5)

    # NMOS cascodes, flipped so that their gates face the PMOS cascodes
    y = 34.0
    vbnc, vbpc = gate_region(y + nmos_cascode.height)
    outputs = (y + 2.8, y + 3.8)
    sources = (y + 1.2, y + 2.2)
    tracks = {"o1n": outputs, "o1p": outputs, "sa": sources, "sb": sources}
    entries = [(nmos_dummy, "vss", "vss", "vss"), (nmos_cascode, "sa", "o1n", "vbnc"),
               (nmos_cascode, "sb", "o1p", "vbnc"), (nmos_dummy, "vss", "vss", "vss")]
    left, right = stage.row(entries, y, True, "vss", 32.5, tracks, {"vbnc": vbnc})
    for side in (-1, 1):
        for y0, y1 in (outputs, sources):
            stage.track(2, side * (RISER + 0.5), y0, side * 0.5, y1)
    stage.track(2, left, vbnc[0], right, vbnc[1])
    label(top, 2, "vbnc", 0, sum(vbnc) / 2)
    label(top, 2, "o1n", -RISER - 0.4, sum(outputs) / 2)
    label(top, 2, "o1p", RISER + 0.4, sum(outputs) / 2)

    # PMOS cascodes, each in its own well on its source
    y = 43.0
    drains = (y + 4.5, y + 5.5)
    well_taps = (y + 11, y + 12)
    for side, drain, source in ((-1, "o1n", "da"), (1, "o1p", "db")):
        entries = [(pmos_dummy, source, source, source), (pmos_cascode, source, drain, "vbpc"),
                   (pmos_dummy, source, source, source)]
        left, right = stage.row(entries, y, False, source, sum(well_taps) / 2, {drain: drains},
                                {"vbpc": vbpc}, center=side * 6.75)
        inner = right if side < 0 else left
        stage.tap("ntap1", left - 0.5, well_taps[0], right + 0.5, well_taps[1], rail=True)
        for y0, y1 in (drains, well_taps):
            stage.track(2, side * (RISER + 0.5), y0, inner, y1)
        rect(top, NWELL, left - 1.5, y - WELL_MARGIN, right + 1.5, well_taps[1] + WELL_MARGIN)
    stage.track(2, -right, vbpc[0], right, vbpc[1])
    label(top, 2, "vbpc", 0, sum(vbpc) / 2)

    # input pair: ABBA over BAAB with dummies, in the tail's well
    lower, upper = 61.0, 61.0 + pair.height + GATE_ROOM
    xp, xn = gate_region(lower + pair.height)
    drain_tracks = {"da": [], "db": []}
    for y, flip, names in ((lower, True, "BAAB"), (upper, False, "ABBA")):
        entries = [(pair, "tail", "d" + name.lower(), "xp" if name == "A" else "xn") for name in names]
        entries = [(pair_dummy, "tail", "tail", "tail")] + entries + [(pair_dummy, "tail", "tail", "tail")]
        tracks = {"da": (y + 3.2, y + 4.2), "db": (y + 5.2, y + 6.2)}
        tie_y = y - TAP_GAP - 0.5 if flip else y + pair.height + TAP_GAP + 0.5
        left, right = stage.row(entries, y, flip, "tail", tie_y, tracks, {"xp": xp, "xn": xn},
                                0.75 if flip else 0.25)
        for net, (y0, y1) in tracks.items():
            stage.track(2, left, y0, right, y1)
            drain_tracks[net].append((y0, y1))
    for y0, y1 in (xp, xn):
        stage.track(2, left, y0, right, y1)
    label(top, 2, "xp", left + 0.2, sum(xp) / 2)
    label(top, 2, "xn", right - 0.2, sum(xn) / 2)

    # tail ring: ties above and below the pair, joined at the ends
    ring = snap(right + 1.3)
    bottom_tap, top_tap = lower - TAP_GAP - 1, upper + pair.height + TAP_GAP
    for y in (bottom_tap, top_tap):
        stage.tap("ntap1", -ring, y, ring, y + 1)
    for side in (-1, 1):
        rect(top, METAL[1], side * (ring - 0.8), bottom_tap + 0.5, side * (ring - 0.3), top_tap + 0.5)
    rect(top, NWELL, -ring - WELL_MARGIN, bottom_tap - WELL_MARGIN, ring + WELL_MARGIN,
         top_tap + 1 + WELL_MARGIN)

    # risers: pair drains to cascodes, cascode outputs, load nodes
    for side, drain, output, node in ((-1, "da", "o1n", "sa"), (1, "db", "o1p", "sb")):
        x = side * RISER
        stage.riser(x, well_taps[0], drain_tracks[drain][-1][1], [well_taps] + drain_tracks[drain])
        stage.riser(x, outputs[0], drains[1], [outputs, drains])
        stage.riser(x, load_tracks[node][0][0], sources[1], load_tracks[node] + [sources])

    # tail current source in its own well on vdd
    y = top_tap + 1 + 2 * WELL_MARGIN + WELL_SPACE
    supply = (y + 4.0, y + 6.0)
    vbp, _ = gate_region(y + tail.height)
    left, right = stage.row([(tail, "vdd", "tail", "vbp")], y, True, "tail", top_tap + 0.5,
                            {"vdd": supply}, {"vbp": vbp})
    for x in (left - 2.0, right + 1.0):
        stage.tap("ntap1", x, y, x + 1, y + tail.height)
        cuts(top, VIA[1], x + 0.08, supply[0], x + 0.92, supply[1], space=ARRAY_SPACE, margin=ARRAY_MARGIN)
    rect(top, NWELL, left - 3.0, y - WELL_MARGIN, right + 3.0, y + tail.height + WELL_MARGIN)
    stage.track(2, -edge, supply[0], edge, supply[1])
    stage.track(2, left, vbp[0], right, vbp[1])
    label(top, 2, "vdd", 0, sum(supply) / 2)
    label(top, 2, "vbp", 0, sum(vbp) / 2)

    # one thick-oxide region over every device
    (x0, y0), (x1, y1) = top.bounding_box()
    rect(top, TGO, x0 - 1, y0 - 1, x1 + 1, y1 + 1)
    return top


# cmfb
PTAP_Y = 0.0
PULL_Y = -1.5
NMOS_Y = 2.0
PAIR_TAP_Y = 9.0
PAIR_Y = 11.0
TAIL_Y = 16.2
NMOS_INNER = 0.5  # distances from the axis
PAIR_INNER = 2.0
TA_RISER = 16.9
DUMP_RISER = 19.5
EDGE = 20.0


class Half:
    """One side of the cell, drawn in distances d from the axis: x = side * d."""

    def __init__(self, top, side):
        self.top, self.side = top, side

    def box(self, layer, d0, y0, d1, y1):
        rect(self.top, layer, self.side * d0, y0, self.side * d1, y1)

    def place(self, unit, d, y):
        """Place a unit over [d, d + width]; the left side gets the mirror image."""
        if self.side > 0:
            place(self.top, unit.cell, d, y)
        else:
            place(self.top, unit.cell, -d, y, rotation=math.pi, x_reflection=True)

    def via1(self, d, y0, y1):
        x = self.side * d
        cuts(self.top, VIA[1], x - 0.15, y0, x + 0.15, y1)

    def stack(self, d, y, low, high):
        stack(self.top, self.side * d, y, low, high)

    def track(self, level, d0, d1, y0, y1):
        self.box(METAL[level], d0, y0, d1, y1)

    def riser(self, d, y0, y1):
        self.box(METAL[3], d - 0.5, y0, d + 0.5, y1)


@drawn
def draw_cmfb():
    top = gdstk.Cell("cmfb")
    diode = Unit("nmosHV", 3.7, 8, gate_above=True)
    pair = Unit("pmosHV", 2, 2, gate_above=True)
    tail = Unit("pmosHV", 4, 2, gate_above=True)
    pull = Unit("nmosHV", 0.5, 0.6)

    # tracks (y0, y1)
    nmos_vcmfb = (NMOS_Y + 0.8, NMOS_Y + 1.3)
    nmos_dump = (NMOS_Y + 2.6, NMOS_Y + 3.1)
    pair_tap = PAIR_TAP_Y + 0.5
    pair_vcmfb = (PAIR_Y + 0.2, PAIR_Y + 0.6)
    pair_dump = (PAIR_Y + 1.4, PAIR_Y + 1.8)
    gate_input = (PAIR_Y + pair.height + 1.2, PAIR_Y + pair.height + 1.6)
    gate_vcmo = (PAIR_Y + pair.height + 2.0, PAIR_Y + pair.height + 2.4)
    gate_vbp = (TAIL_Y + tail.height + 1.1, TAIL_Y + tail.height + 1.5)
    tail_tap_y = TAIL_Y + tail.height + 2.0
    tail_drain_y = TAIL_Y + tail.height / 2

    for side, input_net in ((-1, "outp"), (1, "outn")):
        half = Half(top, side)

        # diodes: XMD inside, XMM outside, drains on the inner strips
        # Each pad runs over to its drain strip, which makes the device a diode.
        for index, net in enumerate(("dump", "vcmfb")):
            d = NMOS_INNER + index * (diode.width + DEVICE_SPACE)
            half.place(diode, d, NMOS_Y)
            inner, outer = (d + x for x in diode.strips)
            half.box(METAL[1], outer - 0.15, PTAP_Y + 0.5, outer + 0.15, NMOS_Y)
            half.box(METAL[1], inner - 0.15, NMOS_Y, inner + 0.15, NMOS_Y + diode.pad[3])
            half.box(METAL[1], inner - 0.15, NMOS_Y + diode.pad[1], d + diode.pad[2], NMOS_Y + diode.pad[3])
            half.via1(inner, *(nmos_vcmfb if net == "vcmfb" else nmos_dump))
        half.track(2, 0, inner + 0.15, *nmos_vcmfb)
        half.track(2, 0, DUMP_RISER + 0.5, *nmos_dump)

        # pair: A1 A2 A2 A1 outward from the axis, drains toward the pair's centre
        for index, member in enumerate("1221"):
            d = PAIR_INNER + index * (pair.width + DEVICE_SPACE)
            half.place(pair, d, PAIR_Y)
            inner, outer = (d + x for x in pair.strips)
            drain, source = (inner, outer) if index >= 2 else (outer, inner)
            half.box(METAL[1], source - 0.15, pair_tap, source + 0.15, PAIR_Y)
            half.via1(drain, *(pair_vcmfb if member == "1" else pair_dump))
            gate = d + pair.width / 2
            track = gate_input if member == "1" else gate_vcmo
            half.box(METAL[1], gate - 0.15, PAIR_Y + pair.pad[1], gate + 0.15, track[1])
            half.via1(gate, *track)
        span = PAIR_INNER + 4 * pair.width + 3 * DEVICE_SPACE
        half.track(2, 0, span, *pair_vcmfb)
        half.track(2, PAIR_INNER, DUMP_RISER + 0.5, *pair_dump)
        half.track(2, PAIR_INNER, span, *gate_input)
        half.track(2, 0, span, *gate_vcmo)
        label(top, 2, input_net, side * (span + PAIR_INNER) / 2, sum(gate_input) / 2)

        # pair well on its own tail node
        tap = device("ntap1", w=f"{snap(TA_RISER + 0.5 - PAIR_INNER):g}u", l="1u")
        x = PAIR_INNER if side > 0 else -(TA_RISER + 0.5)
        place(top, tap, x, PAIR_TAP_Y)
        half.box(NWELL, PAIR_INNER - 0.62, PAIR_TAP_Y - 0.62, TA_RISER + 0.5 + 0.62, PAIR_Y + pair.height + 0.62)

        # tail: drain on the outer strip, straight above the tail riser
        d = TA_RISER - tail.strips[1]
        half.place(tail, d, TAIL_Y)
        inner, outer = (d + x for x in tail.strips)
        half.box(METAL[1], inner - 0.15, TAIL_Y + tail.height, inner + 0.15, tail_tap_y + 0.5)
        gate = d + tail.width / 2
        half.box(METAL[1], gate - 0.15, TAIL_Y + tail.pad[1], gate + 0.15, gate_vbp[1])
        half.via1(gate, *gate_vbp)
        half.track(2, 0, gate + 0.15, *gate_vbp)
        half.via1(outer, tail_drain_y - 0.25, tail_drain_y + 0.25)
        half.stack(outer, tail_drain_y, 2, 3)

        # risers: tail node up the outside of the well, dump at the edge, vcmfb on the axis
        half.stack(TA_RISER, pair_tap, 1, 3)
        half.riser(TA_RISER, pair_tap - 0.25, tail_drain_y + 0.25)
        half.riser(DUMP_RISER, nmos_dump[0], pair_dump[1])

    # power-down pull under the substrate tie: drain on the axis, source up into the tie
    x = -pull.strips[0]
    place(top, pull.cell, x, PULL_Y)
    drain, source = (x + strip for strip in pull.strips)
    stack(top, drain, PULL_Y + pull.height / 2, 1, 3)
    rect(top, METAL[1], source - 0.15, PULL_Y + pull.height, source + 0.15, PTAP_Y + 0.5)
    gate = (PULL_Y - 0.54, PULL_Y - 0.28)
    rect(top, METAL[1], -3.0, gate[0], drain + 0.3, gate[1])
    label(top, 1, "pdh", -2.5, sum(gate) / 2)

    # vcmfb riser on the axis
    rect(top, METAL[3], -0.5, PULL_Y, 0.5, pair_vcmfb[1])
    for y0, y1 in (nmos_vcmfb, pair_vcmfb):
        cuts(top, VIA[2], -0.5, y0, 0.5, y1)
    for side in (-1, 1):
        for y0, y1 in (nmos_dump, pair_dump):
            cuts(top, VIA[2], side * DUMP_RISER - 0.5, y0, side * DUMP_RISER + 0.5, y1)

    # substrate tie under the diodes, tail well with its vdd tie
    ptap = device("ptap1", w=f"{2 * EDGE:g}u", l="1u")
    place(top, ptap, -EDGE, PTAP_Y)
    tap_half = TA_RISER + 0.15
    ntap = device("ntap1", w=f"{snap(2 * tap_half):g}u", l="1u")
    place(top, ntap, -tap_half, tail_tap_y)
    rect(top, NWELL, -tap_half - 0.62, TAIL_Y - 0.62, tap_half + 0.62, tail_tap_y + 1.62)

    # ports
    label(top, 1, "vss", 0, PTAP_Y + 0.5)
    label(top, 1, "vdd", 0, tail_tap_y + 0.5)
    label(top, 2, "vcmo", 0, sum(gate_vcmo) / 2)
    label(top, 2, "vbp", 0, sum(gate_vbp) / 2)
    label(top, 3, "vcmfb", 0, (nmos_vcmfb[1] + pair_vcmfb[0]) / 2)

    # one thick-oxide region over every device
    rect(top, TGO, -EDGE - 0.62, PULL_Y - 1.4, EDGE + 0.62, tail_tap_y + 1.62)
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in args.cells or list(DRAW):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        top = DRAW[name]()
        lib.add(top, *top.dependencies(True))
        lib.write_gds(str(Path(args.out) / f"{name}.gds"))
        print(f"{name}: {Path(args.out) / (name + '.gds')}")


if __name__ == "__main__":
    main()
