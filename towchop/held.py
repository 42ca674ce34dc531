"""Held-mode benches (noise, stability): operating point from a settle transient."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, post

SETTLE_SOURCE = "Vset sets 0 0"
RAMPS = {
    "Vdd vdd 0 {vdd}": "Vdd vdd 0 pwl(0 0 5u {vdd})",
    "Vddd vddd 0 {vddd}": "Vddd vddd 0 pwl(0 0 5u {vddd})",
    SETTLE_SOURCE: "Vset sets 0 pwl(0 0 5u {vddd} 20u {vddd} 20.01u 0)",
}
SETTLE_TRAN = """.options method=gear reltol=1e-4 trtol=1
.control
save all
tran 10n 50u
write settle.raw
.endc
.end
"""
SKIP_NODES = {"0", "vdd", "vddd", "clks", "ens", "sets", "rrls", "inpb"}
GROUNDS = {"0", "gnd"}
REFERENCE = "held_ref"
REFERENCE_SOURCE = "Vheld_ref"


def split_deck(text):
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise ValueError("the deck has no title line")
    body = "\n".join(lines[1:])
    start = body.find(".control")
    if start < 0:
        raise ValueError("the deck has no .control block")
    for line in RAMPS:
        if line not in body:
            raise ValueError(f"the deck has no line '{line}'")
    return lines[0], body[:start], body[start:]


def read_raw(path):
    """Names and last point of an ngspice binary raw file."""
    names, values = measure.read_raw(path)
    if not len(values):
        raise ValueError(f"{path} holds no point")
    return dict(zip(names, values[-1]))


def summing_level(last):
    """vcmi at the end of the settle run, which xp and xn sit on in the held state."""
    found = [value for name, value in last.items() if re.fullmatch(r"v\((?:.+\.)?vcmi\)", name)]
    if len(found) != 1:
        raise ValueError(f"the settle run has {len(found)} nodes named vcmi, expected one")
    if not np.isfinite(found[0]):
        raise ValueError("vcmi is not finite at the end of the settle run")
    return float(found[0])


def shift_ground(body, offset):
    """The bench body with its ground on a source offset volts from node 0."""
    if REFERENCE in body or REFERENCE_SOURCE in body:
        raise ValueError(f"the deck already uses the name {REFERENCE}")
    lines = []
    for line in body.splitlines():
        code, mark, note = line.partition("$")
        words = code.split()
        if not words or words[0][0] in "*.+":
            lines.append(line)
            continue
        kind = words[0][0].upper()
        if kind in "RCLVI":
            nodes = range(1, 3)
        elif kind == "X":
            end = next((k for k, word in enumerate(words) if "=" in word), len(words))
            nodes = range(1, end - 1)
        else:
            raise ValueError(f"no rule to move the ground of '{line.strip()}'")
        for k in nodes:
            if words[k].lower() in GROUNDS:
                words[k] = REFERENCE
        lines.append(" ".join(words) + (f" ${note}" if mark else ""))
    lines.append(f"{REFERENCE_SOURCE} {REFERENCE} 0 {offset:.10g}")
    return "\n".join(lines) + "\n"


def nodesets(last, offset):
    lines = []
    for name, value in last.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        node = match.group(1) if match else name
        if name.startswith("i(") or name == "time" or "#" in node or node in SKIP_NODES:
            continue
        if not np.isfinite(value):
            raise ValueError(f"node {node} is not finite at the end of the settle run")
        lines.append(f".nodeset v({node})={value + offset:.10g}")
    if not lines:
        raise ValueError("the settle run gave no node voltages")
    return "\n".join(lines)


def ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        raise ValueError(f"ngspice failed in {folder}")


def run(deck, bench, header, netlist, run_dir):
    """Settle transient, then the held analysis of deck; the bench's figures."""
    root = Path(__file__).resolve().parent.parent
    top = (root / "cells" / "towchop.spice").read_text()
    title, body, control = split_deck((root / deck).read_text())
    cells = "\n".join([header, netlist, top])

    # settle transient
    ramped = body
    for line, ramp in RAMPS.items():
        ramped = ramped.replace(line, ramp)
    settle = "\n".join([title, cells, ramped, SETTLE_TRAN])
    ngspice(run_dir / "settle", settle)
    last = read_raw(run_dir / "settle" / "settle.raw")

    # held run
    # ngspice solves for node voltages, and the cap_cmim series resistors put some
    # 600 S on xp and xn, so their voltages are only good to about 1e-4 of their
    # value. At 1.1 V that is volts at the outputs after the held gain of 1e6, so
    # we put the bench ground at -vcmi and xp and xn sit near node 0.
    offset = -summing_level(last)
    held = "\n".join([title, cells, shift_ground(body, offset), nodesets(last, offset), control])
    ngspice(run_dir / "held", held)
    figures = post.BENCHES[bench](run_dir / "held")
    figures.update(post.held_output(run_dir / "held"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("bench", choices=["noise", "stability"])
    args = parser.parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"{args.bench}: {missing} is not set", file=sys.stderr)
        return 1
    try:
        figures = run(args.deck, args.bench, header, netlist, run_dir)
    except (OSError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
