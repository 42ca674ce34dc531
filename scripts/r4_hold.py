#!/usr/bin/env python3
"""Hold and exit through chop_ctrl: the ff_hot start-up deck with 10 Mohm rhigh in place of the pseudo-resistors.

The copy starts from signoff's own deck and netlist of the start-up bench with
chop_ctrl's standard cells (make startup-cells), so those cells drive chop_en and
settle. hold is asserted
once the start-up bench's window after settle's release has passed, for 1 ms
(about ten bleed time constants), and released. chop_ctrl then runs its own
settle. The phase ends are compared over the same ten periods after both
releases, so the bleed's own share is seen apart from the hold's.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402
from r2_ripple import BLEED, park_pseudo_resistors  # noqa: E402

from towchop import kit, measure, post  # noqa: E402

PERIOD = 20e-6
COLUMNS = ["v(clk)", "v(chop_en)", "v(settle)", "v(hold)", "v(outp)", "v(outn)", "v(xdut.xp)", "v(xdut.xn)"]

# The start-up bench's record holds twelve falling clock edges after settle's
# release, and its phase-end figure takes the last ten periods of those.
AFTER_RELEASE = 12


def set_mismatch(text, seed):
    """The deck's corner libraries swapped for their mismatch sections, with a fixed seed."""
    for kind in ("mos", "res", "cap"):
        text, count = re.subn(rf"^(\.lib \S+ {kind}_[a-z]+)$", r"\1_mismatch", text, flags=re.M | re.I)
        if count == 0:
            raise ValueError(f"the deck has no {kind} corner library")
    text, count = re.subn(r"^\.option seed=\S*\s*$", f".option seed={seed}", text, flags=re.M)
    if count != 1:
        raise ValueError("the deck has no single '.option seed' line")
    return text


def check_corner(text, name):
    corner = kit.corner(name)
    lines = [f"mos_{corner.process}", f"res_{corner.res}", f"cap_{corner.cap}", f".temp {corner.temp}",
             f".param vdd={corner.vdd}", f".param vddd={corner.vddd}"]
    for line in lines:
        if not re.search(rf"^(\.lib \S+ )?{re.escape(line)}\s*$", text, flags=re.M):
            raise ValueError(f"the deck is not at {name}: it has no line {line!r}")


def patch_deck(text, hold_start, hold_length, stop):
    check_corner(text, "ff_hot")
    swaps = [
        (r"^Vhold holds 0 0$", f"Vhold holds 0 pwl(0 0 {hold_start} 0 {hold_start + 10e-9} {{vddd}} "
                                f"{hold_start + hold_length} {{vddd}} {hold_start + hold_length + 10e-9} 0)"),
        (r"^tran 20n 520u$", f"tran 20n {stop}"),
        (r"^save .*$", "save " + " ".join(COLUMNS)),
        (r"^wrdata startup\.txt .*$", "wrdata r4.txt " + " ".join(COLUMNS)),
    ]
    for pattern, value in swaps:
        text, count = re.subn(pattern, value, text, flags=re.M)
        if count != 1:
            raise ValueError(f"the start-up deck has no single line {pattern!r}")

    # bleed last, so that no mismatch draw ahead of it moves
    if text.count(".ends towchop") != 1:
        raise ValueError("the start-up deck has no single towchop subcircuit")
    top = text[text.rindex(".ends"):]
    instances = re.findall(r"^X\S+ .* (\S+)$", top, flags=re.M)
    if not instances or instances[-1] != "towchop":
        raise ValueError("towchop is not the last subcircuit the deck expands")
    bleed = "* test copy: 10 Mohm bleed in place of the pseudo-resistors, drawn last\n"
    bleed += BLEED.format(side="p") + "\n" + BLEED.format(side="n") + "\n"
    return text.replace(".ends towchop", bleed + ".ends towchop")


def edges(t, y, threshold, kind):
    try:
        return measure.clock_edges(t, y, threshold, kind)
    except ValueError:
        return []


def after_release(t, out, clk, falls, release, before=None):
    """Phase-end difference, ripple and window over the start-up bench's ten periods after one release."""
    after = falls[falls > release]
    if len(after) < AFTER_RELEASE or (before is not None and after[AFTER_RELEASE - 1] > before):
        raise ValueError(f"fewer than {AFTER_RELEASE} whole periods after the release at {release * 1e6:.1f} us")
    after = after[:AFTER_RELEASE]
    keep = (t >= release) & (t <= after[-1] + 1e-6)
    phase = post.phase_end_difference(t[keep], out[keep], clk[keep], after)
    ripple = measure.tone_amplitude(t, out, after, post.PERIODS)
    return phase, ripple, after


def report(folder):
    data = measure.read_wrdata(Path(folder) / "r4.txt", COLUMNS)
    t = data["time"]
    clk = data["v(clk)"]
    logic = 0.5 * (clk.max() + clk.min())
    falls = post.falling_edges(data)
    out = data["v(outp)"] - data["v(outn)"]
    xdiff = data["v(xdut.xp)"] - data["v(xdut.xn)"]

    # hold as chop_ctrl applied it
    stops = edges(t, data["v(chop_en)"], logic, "falling")
    starts = edges(t, data["v(chop_en)"], logic, "rising")
    if len(stops) != 1 or len(starts) != 2:
        raise ValueError(f"chop_en should rise, fall and rise again; it rose {len(starts)} and fell {len(stops)} times")
    held_from, held_to = stops[0], starts[1]
    releases = edges(t, data["v(settle)"], logic, "falling")
    if len(releases) != 2 or not releases[0] < held_from < held_to < releases[1]:
        raise ValueError("settle is not released once ahead of the hold and once after it")

    # held output, from one period after the choppers stop to the end of the hold
    first = float(np.interp(held_from + PERIOD, t, out))
    last = float(np.interp(held_to - post.EDGE_GUARD, t, out))
    held = (t >= held_from + PERIOD) & (t <= held_to - post.EDGE_GUARD)
    swing = float(abs(out[held] - first).max())

    # phase ends after start-up and after the re-settle, in the same window
    lines = []
    for name, release, before in (("start-up", releases[0], held_from), ("re-settle", releases[1], None)):
        phase, ripple, after = after_release(t, out, clk, falls, release, before)
        mean_x = measure.period_average(t, xdiff, after, post.PERIODS)
        lines.append(f"{name} released at {release * 1e6:.1f} us, ten periods from {after[1] * 1e6:.0f} to "
                     f"{after[-1] * 1e6:.0f} us: phase_diff_mv = {phase * 1e3:.4g}, "
                     f"ripple_mv = {ripple * 1e3:.4g}, xdiff_uv = {mean_x * 1e6:.4g}")
    print(lines[0])
    print(f"hold, chop_en low from {held_from * 1e6:.1f} to {held_to * 1e6:.1f} us: "
          f"held_start_mv = {first * 1e3:.4g}, held_end_mv = {last * 1e3:.4g}, "
          f"held_drift_mv = {(last - first) * 1e3:.4g}, held_swing_mv = {swing * 1e3:.4g}")
    print(lines[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="signoff's run folder of the start-up bench at ff_hot")
    parser.add_argument("--hold-start", type=float, default=515e-6, help="hold's rising edge in s")
    parser.add_argument("--hold", type=float, default=1e-3, help="hold's length in s")
    parser.add_argument("--stop", type=float, default=1.99e-3)
    parser.add_argument("--seed", type=int, help="one mismatch sample with this seed")
    parser.add_argument("--folder", default="build/r4")
    parser.add_argument("--report-only", action="store_true", help="read the folder's r4.txt and run nothing")
    args = parser.parse_args(argv)
    source = Path(args.source)
    folder = Path(args.folder)
    try:
        if not args.report_only:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(park_pseudo_resistors((source / "cells.spice").read_text()))
            deck = patch_deck((source / "run.sp").read_text(), args.hold_start, args.hold, args.stop)
            if args.seed is not None:
                deck = set_mismatch(deck, args.seed)
            kit.run(deck, folder, timeout=14400)
        report(folder)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"r4: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
