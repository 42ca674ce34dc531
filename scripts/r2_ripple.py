#!/usr/bin/env python3
"""Ripple through the summing-node bleed: an offset sample rerun with 10 Mohm rhigh in place of the pseudo-resistors.

The copy starts from signoff's own deck and netlist of one offset sample, so
the mismatch draws of every device are the same. The kit's models draw their
mismatch in the order in which the netlist is expanded, and rhigh draws too, so
nothing may be added or removed ahead of the last device. The pseudo-resistors
stay in capnet with every terminal on vcmi, and the two rhigh resistors are
the last instances of the towchop subcircuit, which is the last subcircuit the
deck expands. With 10 Mohm the summing nodes bleed with a time constant near
90 us, so 4 ms shows the steady state that the real pseudo-resistors reach
after seconds. The same copy can be moved to another corner and given a
bridge imbalance, which shows full scale on top of the settled ripple.
"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from towchop import kit, measure, post  # noqa: E402

BLEED = "XRBP{side} x{side} vcmi vss rhigh w=0.5u l=3080u"


def park_pseudo_resistors(text):
    """capnet with the four pseudo-resistor devices on vcmi; they stay so that no draw moves.

    They are found by their size (w=0.5u l=15u), which holds for the schematic
    and for the extraction alike.
    """
    start = text.index(".subckt capnet")
    end = text.index(".ends capnet", start)
    body = text[start:end]
    body, count = re.subn(r"^(X\S+) \S+ \S+ \S+ \S+ (sg13_hv_pmos .*w=0\.5u l=15u)", r"\1 vcmi vcmi vcmi vcmi \2", body, flags=re.M)
    if count != 4:
        raise ValueError(f"expected four pseudo-resistor devices in capnet, found {count}")
    return text[:start] + body + text[end:]


def move_corner(text, name):
    """The deck's header moved to another corner of towchop.kit, keeping its seed."""
    corner = kit.corner(name)
    swaps = [
        (r"^\* run at .*$", f"* run at {name}, {corner.vdd} V, {corner.temp} C, moved from the sample's corner"),
        (r"mos_\w+?_mismatch", f"mos_{corner.process}_mismatch"),
        (r"res_\w+?_mismatch", f"res_{corner.res}_mismatch"),
        (r"cap_\w+?_mismatch", f"cap_{corner.cap}_mismatch"),
        (r"^\.temp \S+$", f".temp {corner.temp}"),
        (r"^\.param vdd=\S+$", f".param vdd={corner.vdd}"),
        (r"^\.param vddd=\S+$", f".param vddd={corner.vddd}"),
    ]
    for pattern, value in swaps:
        text, count = re.subn(pattern, value, text, flags=re.M)
        if count == 0:
            raise ValueError(f"the deck has no line for {pattern!r}")
    return text


def unbalance_bridge(text, vin):
    """The balanced bridge of the offset deck given an open-circuit imbalance of vin volts."""
    arms = {"R1 vdd inp 5k": "R1 vdd inp {5k*(1-dlt/2)}", "R2 inp 0 5k": "R2 inp 0 {5k*(1+dlt/2)}",
            "R3 vdd inn 5k": "R3 vdd inn {5k*(1+dlt/2)}", "R4 inn 0 5k": "R4 inn 0 {5k*(1-dlt/2)}"}
    for old, new in arms.items():
        if text.count(old) != 1:
            raise ValueError(f"the offset deck has no single line {old!r}")
        text = text.replace(old, new)
    return text.replace("R1 vdd inp", f".param dlt={{2*{vin}/vdd}}\nR1 vdd inp", 1)


def patch_deck(text, stop):
    text, count = re.subn(r"^tran 20n 300u$", f"tran 20n {stop}", text, flags=re.M)
    if count != 1:
        raise ValueError("the offset deck has no 'tran 20n 300u' line")
    if text.count(".ends towchop") != 1 or text.rindex(".ends towchop") < text.rindex(".ends"):
        raise ValueError("the offset deck does not end its subcircuits with towchop")
    bleed = "* test copy: 10 Mohm bleed in place of the pseudo-resistors, drawn last\n"
    bleed += BLEED.format(side="p") + "\n" + BLEED.format(side="n") + "\n"
    return text.replace(".ends towchop", bleed + ".ends towchop")


def report(folder, vdd, vin):
    """Ripple, mean of xp - xn, phase-end difference and output excursion in the offset bench's window and in the last ten periods."""
    os.environ["SIGNOFF_VDD"] = str(vdd)
    data = measure.read_wrdata(
        Path(folder) / "offset.txt", ["v(clk)", "v(outp)", "v(outn)", "v(xdut.xp)", "v(xdut.xn)"]
    )
    t = data["time"]
    edges = post.falling_edges(data)
    out = data["v(outp)"] - data["v(outn)"]
    xdiff = data["v(xdut.xp)"] - data["v(xdut.xn)"]
    bench = edges[3:3 + post.PERIODS + 1]
    for name, window in (("bench window", bench), ("last", edges)):
        ripple = measure.tone_amplitude(t, out, window, post.PERIODS) * 1e3
        mean_x = measure.period_average(t, xdiff, window, post.PERIODS) * 1e6
        mean_out = measure.period_average(t, out, window, post.PERIODS)
        start, stop = measure.period_window(t, window, post.PERIODS)
        inside = (t >= start) & (t <= stop)
        excursion = max(np.abs(data[node][inside] - vdd / 2).max() for node in ("v(outp)", "v(outn)"))
        keep = t <= stop + 1e-6
        phase = post.phase_end_difference(t[keep], out[keep], data["v(clk)"][keep], edges[edges <= stop + 1e-6])
        line = (f"{name}, ten periods ({start * 1e6:.0f} to {stop * 1e6:.0f} us): ripple_mv = {ripple:.4g}, "
                f"xdiff_uv = {mean_x:.4g}, phase_diff_mv = {phase * 1e3:.4g}, excursion_mv = {excursion * 1e3:.4g}")
        if vin:
            line += f", gain = {mean_out / vin:.5g}"
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sample", help="signoff's run folder of one offset sample")
    parser.add_argument("--stop", default="4m")
    parser.add_argument("--corner", help="move the sample to this corner (tt, ss_cold, ff_hot)")
    parser.add_argument("--vin", type=float, default=0.0, help="bridge imbalance in volts, open circuit")
    parser.add_argument("--folder", default="build/r2")
    parser.add_argument("--report-only", action="store_true", help="read the folder's offset.txt and run nothing")
    args = parser.parse_args(argv)
    source = Path(args.sample)
    folder = Path(args.folder)
    if not args.report_only:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(park_pseudo_resistors((source / "cells.spice").read_text()))
        deck = patch_deck((source / "run.sp").read_text(), args.stop)
        if args.corner:
            deck = move_corner(deck, args.corner)
        if args.vin:
            deck = unbalance_bridge(deck, args.vin)
        kit.run(deck, folder, timeout=7200)
    vdd = kit.corner(args.corner).vdd if args.corner else float(re.search(r"^\.param vdd=(\S+)$", (source / "run.sp").read_text(), re.M).group(1))
    report(folder, vdd, args.vin)


if __name__ == "__main__":
    main()
