"""Whole circuit at tt with a bridge imbalance: gain, offset and noise, and a plot of the output."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, measure, post
from .blocks import cell_text

LEAVES = ["chop_in", "chop_fb", "chop_pf", "chop_mid", "capnet", "stage1", "cmfb", "stage2", "clkgen", "bias", "chop_rrl", "rrl_int", "rrl_gm"]


def compose(deck, corner, extracted):
    lines = (kit.ROOT / "benches" / deck).read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include cells/")]
    cells = [cell_text(name, extracted) for name in LEAVES + ["towchop"]]
    return "\n".join([lines[0], kit.header(corner)] + cells + body) + "\n"


def transient(deck, corner, folder, extracted):
    kit.run(compose(deck, corner, extracted), folder, timeout=3600)
    return folder


def held_noise(corner, folder, extracted):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header(corner))
    (folder / "cells.spice").write_text("\n".join(cell_text(name, extracted) for name in LEAVES))
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    # ngspice reads the OSDI models from HOME/.spiceinit in the held runs
    env = dict(os.environ, HOME=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "towchop.held", "benches/noise.sp", "noise"],
                            cwd=kit.ROOT, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"noise: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return figures


def plot(folder, png, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = measure.read_wrdata(folder / "gain_pos.txt", ["v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    t = data["time"] * 1e6
    out = (data["v(outp)"] - data["v(outn)"]) * 1e3
    edges = post.falling_edges(data)
    target = 32 * measure.period_average(data["time"], data["v(inp)"] - data["v(inn)"], edges, post.PERIODS) * 1e3
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=110)
    ax.plot(t, out, lw=0.6, label="outp - outn")
    ax.axhline(target, color="k", ls="--", lw=0.8, label="32 x input")
    ax.axvline(61, color="gray", lw=0.6)
    ax.text(63, 5, "settle released", fontsize=8, color="gray")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("differential output (mV)")
    ax.set_title(f"towchop at tt, +5 mV bridge imbalance ({source})", fontsize=9)
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/demo")
    parser.add_argument("--png", default="doc/output_tt.png")
    parser.add_argument("--extracted", action="store_true", help="drawn cells from build/extracted (signoff extract)")
    args = parser.parse_args(argv)
    root = Path(args.folder)
    os.environ["SIGNOFF_VDD"] = str(kit.corner(args.corner).vdd)

    with ThreadPoolExecutor(max_workers=3) as pool:
        gain_run = pool.submit(transient, "gain.sp", args.corner, root / "gain", args.extracted)
        offset_run = pool.submit(transient, "offset.sp", args.corner, root / "offset", args.extracted)
        noise_run = pool.submit(held_noise, args.corner, (root / "noise").resolve(), args.extracted)
        gain = post.gain(gain_run.result())
        offset = post.offset(offset_run.result())
        noise = noise_run.result()

    source = "drawn core extracted" if args.extracted else "schematic"
    print(f"corner = {args.corner} ({source}, no mismatch)")
    print(f"gain = {gain['gain']:.4f} V/V")
    print(f"output common mode error = {gain['vocm_err_mv']:.2f} mV")
    print(f"offset = {offset['vos_uv']:.3g} uV")
    print(f"noise at 50 kHz = {noise['vn_nv']:.2f} nV/rtHz")
    print(f"gain from the bridge = {gain['gain_bridge']:.4f} V/V")
    plot(root / "gain", Path(args.png), source)
    print(f"plot = {args.png}")


if __name__ == "__main__":
    main()
