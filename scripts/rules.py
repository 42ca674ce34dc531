#!/usr/bin/env python3
"""Substrate-tie distance (LU.b) and wide-metal spacing of drawn cells, measured on the flattened top cell."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# Limits from the SG13G2 layout rules, sections 5.16 Metal1, 5.17 Metaln, 5.25 TopMetal2
# and 7.2 Latch-up
TIE_REACH = 20.0

# Tie growth uses a polygon inscribed in the circle. With 512 vertices it falls short
# of the circle by under 1 nm at 20 um, so the distance is good to the 1 nm grid.
DISK_POINTS = 512


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    metal: str
    width: float
    run: float
    space: float


def wide_rules():
    rules = [
        WideRule("M1.e", (8, 0), "Metal1", 0.3, 1.0, 0.22),
        WideRule("M1.f", (8, 0), "Metal1", 10.0, 10.0, 0.6),
    ]
    for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
        rules.append(WideRule(f"M{number}.e", layer, f"Metal{number}", 0.39, 1.0, 0.24))
        rules.append(WideRule(f"M{number}.f", layer, f"Metal{number}", 10.0, 10.0, 0.6))
    rules.append(WideRule("TM2.bR", (134, 0), "TopMetal2", 5.0, 50.0, 5.0))
    return rules


WIDE_RULES = wide_rules()

# Every core cell has devices and Metal1, so a cell without them is taken as a wrong
# file or layer map and reported as an error.
REQUIRED = {"LU.b": (ACTIV, "Activ"), "M1.e": ((8, 0), "Metal1"), "M1.f": ((8, 0), "Metal1")}


class LayoutError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    count: int
    text: str


# Input

def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"missing file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"unreadable {path}: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"several top cells in {path} ({names})")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"empty layout in {path} (top cell {top.name} has no shapes)")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


# LU.b

def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
              for k in range(DISK_POINTS)]
    return db.Polygon(points)


def grown(pieces, radius):
    if radius <= 0:
        return pieces.dup()
    shape = disk(radius)
    region = db.Region()
    for piece in pieces.each():
        region.insert(piece.minkowski_sum(shape, False))
    return region


def latchup(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    well = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)

    # N+ Activ and pSD ties in PWell
    nplus = activ - psd - shapes(layout, top, NSD_BLOCK) - well
    ties = (activ & psd) - well
    if nplus.is_empty():
        return Finding("LU.b", 0, "no N+ area outside NWell")
    if ties.is_empty():
        return Finding("LU.b", nplus.count(), "N+ area but no substrate tie")

    # Grow convex pieces one by one and leave the merge to the boolean. Region.minkowski_sum
    # merges as it goes and takes about a second per step on a guard ring.
    pieces = ties.decompose_convex_to_region()
    limit = to_dbu(layout, TIE_REACH)

    # Every part of an N+ area must be in reach, not only some of it
    far = nplus - grown(pieces, limit)
    count = nplus.overlapping(far).count()

    # Bisect on the growth that just covers every N+ point
    low, high = 0, limit
    while not (nplus - grown(pieces, high)).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle
    distance = high * layout.dbu
    return Finding("LU.b", count, f"farthest N+ {distance:.3f} um from a tie (limit {TIE_REACH:g} um)")


# Wide-metal spacing

def wide_space(layout, top, rule):
    metal = shapes(layout, top, rule.layer)
    if metal.is_empty():
        return Finding(rule.name, 0, f"no {rule.metal} shapes")

    # Opening by half the width keeps the parts of lines wider than the width;
    # a line of exactly that width vanishes.
    half = to_dbu(layout, rule.width / 2)
    # TM2.bR is not checked inside inductors
    source = metal - shapes(layout, top, IND) if rule.name.startswith("TM2") else metal
    wide = source.sized(-half).sized(half) & metal
    outline = metal.edges()
    wide_edges = outline & wide.edges()

    # Look out to twice the space so a passing cell still reports its closest pair.
    # The minimum projection counts as inclusive, so one grid step is added for "more than".
    probe = 2 * to_dbu(layout, rule.space)
    pairs = wide_edges.separation_check(
        outline, probe, False, db.Edges.Projection, None, to_dbu(layout, rule.run) + 1, None)

    # A pair of two wide edges is found from both sides
    distances = {}
    for pair in pairs.each():
        key = frozenset((pair.first, pair.second))
        distances[key] = pair.distance()
    limit = to_dbu(layout, rule.space)
    count = sum(1 for value in distances.values() if value < limit)
    reach = f"over runs above {rule.run:g} um beside lines wider than {rule.width:g} um"
    if not distances:
        return Finding(rule.name, 0, f"no space under {probe * layout.dbu:g} um {reach} "
                                     f"(limit {rule.space:g} um)")
    closest = min(distances.values()) * layout.dbu
    return Finding(rule.name, count, f"closest {closest:.3f} um {reach} (limit {rule.space:g} um)")


# Report

def check(path):
    layout, top = load(path)
    for name, (layer, label) in REQUIRED.items():
        if shapes(layout, top, layer).is_empty():
            raise LayoutError(f"{path}: {name} needs {label} {layer[0]}/{layer[1]}, none drawn")
    findings = [latchup(layout, top)]
    findings += [wide_space(layout, top, rule) for rule in WIDE_RULES]
    return top.name, findings


def main(arguments):
    if not arguments:
        print("usage: rules.py CELL.gds ...", file=sys.stderr)
        return 2
    errors = 0
    violations = 0
    for argument in arguments:
        try:
            cell, findings = check(argument)
        except LayoutError as error:
            print(f"{Path(argument).stem:<10} ERROR   {error}")
            errors += 1
            continue
        for finding in findings:
            print(f"{cell:<10} {finding.rule:<7} {finding.count:>3} violations  {finding.text}")
            violations += finding.count
    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
