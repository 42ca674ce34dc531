"""Run a block bench of benches/blocks/ at one corner, outside signoff."""

import argparse
import sys
from pathlib import Path

from . import kit


DRAWN = ("chop_in", "chop_fb", "capnet", "stage1", "cmfb")


def cell_text(name, extracted):
    """A cell's schematic, or with extracted its netlist from signoff extract, which must exist."""
    if extracted and name in DRAWN:
        path = kit.ROOT / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run signoff extract signoff/{name}.toml {name}")
        return path.read_text()
    return kit.cell_path(name).read_text()


def compose(bench, corner, mismatch=False, seed=1, temp=None, extracted=False):
    """Title line, kit header, every cell, then the bench body."""
    path = kit.ROOT / "benches" / "blocks" / f"{bench}.sp"
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    names = sorted(p.stem for p in (kit.ROOT / "cells").glob("*.spice"))
    named = [l.split(":", 1)[1].split() for l in lines if l.startswith("*cells:")]
    if named:
        names = named[0]
    parts = [lines[0], kit.header(corner, mismatch, seed, temp)]
    parts += [cell_text(n, extracted) for n in names]
    parts.append("\n".join(lines[1:]))
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--extracted", action="store_true", help="drawn cells from build/extracted")
    args = parser.parse_args(argv)
    folder = Path(args.folder or f"build/blocks/{args.bench}/{args.corner}")
    log = kit.run(compose(args.bench, args.corner, args.mismatch, args.seed, args.temp, args.extracted), folder)
    sys.stdout.write(log)


if __name__ == "__main__":
    main()
