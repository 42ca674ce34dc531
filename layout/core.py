#!/usr/bin/env python3
"""Draw the towchop core: chop_in, chop_fb, capnet, stage1 and cmfb.

Each device is the kit's own KLayout PCell, written once by a KLayout run into
build/layout/devices; this script places, matches and wires the copies.
"""

import argparse
import hashlib
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "layout" / "devices"

# layers (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
PSD = (14, 0)
TGO = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL_DATATYPE = 25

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


def _device_path(kind, params):
    key = kind + repr(sorted(params.items()))
    return DEVICES / f"{kind}_{hashlib.sha1(key.encode()).hexdigest()[:10]}.gds"


def _write_device(kind, params):
    out = _device_path(kind, params)
    if out.exists():
        return out
    DEVICES.mkdir(parents=True, exist_ok=True)
    script = DEVICES / "writer.py"
    if not script.exists():
        script.write_text(WRITER)
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    partial = out.with_name(f"{out.stem}.{os.getpid()}.{threading.get_ident()}.part.gds")
    command = ["klayout", "-zz", "-rd", f"kind={kind}", "-rd", f"params={params!r}",
               "-rd", f"out={partial}", "-r", str(script)]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not partial.exists():
        sys.exit(f"klayout failed on {kind} {params}:\n{result.stdout}{result.stderr}")
    partial.rename(out)
    return out


def make_devices(requests, workers=4):
    """Write every (kind, params) once; KLayout runs in parallel, one thread each."""
    unique = {(_device_path(k, p), k): p for k, p in requests}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda item: _write_device(item[0][1], item[1]), unique.items()))


def device(lib, kind, **params):
    """The kit's PCell as a gdstk cell, renamed so that equal devices share one cell."""
    params = {k: str(v) if not isinstance(v, int) else v for k, v in params.items()}
    path = _write_device(kind, params)
    name = path.stem
    for cell in lib.cells:
        if cell.name == name:
            return cell
    source = gdstk.read_gds(str(path))
    top = source.top_level()[0]
    cells = {top.name: name}
    for cell in source.cells:
        if cell is not top:
            cells[cell.name] = f"{name}_{cell.name}"
    for cell in source.cells:
        cell.name = cells[cell.name]
        lib.add(cell)
    return top


# drawing helpers

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, metal, text, x, y):
    """Port label in the top cell: text on the metal's own layer, datatype 25."""
    cell.add(gdstk.Label(text, (x, y), layer=METAL[metal][0], texttype=LABEL_DATATYPE))


def place(parent, child, x, y, rotation=0, x_reflection=False):
    reference = gdstk.Reference(child, (x, y), rotation=rotation, x_reflection=x_reflection)
    parent.add(reference)
    return reference


def bbox(cell, layer=None):
    """Bounding box of a cell, or of one layer of it after flattening."""
    if layer is None:
        return cell.bounding_box()
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    if not polygons:
        return None
    xs = [x for p in polygons for x, _ in p.points]
    ys = [y for p in polygons for _, y in p.points]
    return (min(xs), min(ys)), (max(xs), max(ys))


DRAW = {}


def drawn(function):
    DRAW[function.__name__.removeprefix("draw_")] = function
    return function


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args()
    names = args.cells or list(DRAW)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in names:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        top = DRAW[name](lib)
        lib.add(top)
        lib.write_gds(str(Path(args.out) / f"{name}.gds"))
        print(f"{name}: {Path(args.out) / (name + '.gds')}")


if __name__ == "__main__":
    main()
