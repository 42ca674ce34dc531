#!/usr/bin/env python3
"""Datasheet plots from finished runs: full-scale output, input noise density, offset and ripple over samples."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from towchop import measure, model, post  # noqa: E402

NAMES = ["v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]


def fullscale(folder, png, source):
    fig, (whole, zoom) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    for name, color in (("full_pos.txt", "C0"), ("full_neg.txt", "C1")):
        data = measure.read_wrdata(Path(folder) / name, NAMES)
        t = data["time"] * 1e6
        out = (data["v(outp)"] - data["v(outn)"]) * 1e3
        edges = post.falling_edges(data)
        target = 32 * measure.period_average(data["time"], data["v(inp)"] - data["v(inn)"], edges, post.PERIODS) * 1e3
        label = "+10 mV" if name == "full_pos.txt" else "-10 mV"
        whole.plot(t, out, lw=0.5, color=color, label=label)
        whole.axhline(target, color="k", ls="--", lw=0.6)
        window = (t >= t[-1] - 40) & (t <= t[-1])
        zoom.plot(t[window], out[window], lw=0.8, color=color)
        zoom.axhline(target, color="k", ls="--", lw=0.6)
        rising = measure.clock_edges(data["time"], data["v(clk)"], 0.5 * data["v(clk)"].max(), "rising") * 1e6
    for edge in np.concatenate([edges * 1e6, rising]):
        if edge >= t[-1] - 40:
            zoom.axvline(edge, color="gray", lw=0.5)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("outp - outn (mV)")
    whole.legend(loc="center right", fontsize=8)
    whole.set_title("full scale, 32 x input dashed", fontsize=9)
    zoom.set_xlabel("time (us), chopper edges grey")
    zoom.set_title("last two periods", fontsize=9)
    fig.text(0.01, 0.01, source, fontsize=7, color="gray")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(png)


def noise(folder, png, source, temp_c):
    held = Path(folder) / "transistor" / "held"
    out = measure.read_wrdata(held / "noise_out.txt", ["onoise_spectrum"])
    gain = measure.read_wrdata(held / "noise_gain.txt", ["gain"])
    freq = out["frequency"]
    transistor = out["onoise_spectrum"] / np.exp(np.interp(np.log(freq), np.log(gain["frequency"]), np.log(gain["gain"])))

    p = model.gather(Path(folder) / "blocks", temp_c)
    inside = (freq >= p.noise_freq[0]) & (freq <= p.noise_freq[-1])
    held_model = np.array([math.sqrt(model.held_density(p, f)) for f in freq[inside]])
    in_band = math.sqrt(sum(model.noise_terms(p).values()))

    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.loglog(freq, transistor * 1e9, label="transistors, choppers held (.noise)")
    ax.loglog(freq[inside], held_model * 1e9, "--", label="model, same sources unchopped")
    ax.axhline(in_band * 1e9, color="C2", lw=1, label=f"model, chopped in band: {in_band * 1e9:.1f} nV/rtHz")
    ax.axhline(25, color="k", lw=0.6, ls=":", label="limit 25 nV/rtHz")
    ax.axvline(model.F_CHOP, color="gray", lw=0.5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.legend(fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    fig.text(0.01, 0.01, source, fontsize=7, color="gray")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(png)


def spread(folder, png, source):
    os.environ.setdefault("SIGNOFF_VDD", "3.3")
    runs = []
    for run in Path(folder).glob("*sample_*"):
        temp = re.search(r"temp_(-?[\d.]+)", run.name)
        sample = re.search(r"sample_(\d+)", run.name)
        runs.append((float(temp.group(1)) if temp else 27.0, int(sample.group(1)), run))
    if not runs:
        raise ValueError(f"{folder} holds no sample runs")
    runs.sort()
    temps = sorted({temp for temp, _, _ in runs})
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.0), dpi=100)
    width = 0.8 / len(temps)
    for k, temp in enumerate(temps):
        chosen = [(sample, post.offset(run)) for t, sample, run in runs if t == temp]
        x = np.array([sample for sample, _ in chosen]) + (k - (len(temps) - 1) / 2) * width
        label = f"{temp:g} C"
        left.bar(x, [f["vos_uv"] for _, f in chosen], width, color=f"C{k}", label=label)
        right.bar(x, [f["ripple_mv"] for _, f in chosen], width, color=f"C{k}", label=f"ripple, {label}")
        right.plot(x, [f["phase_diff_mv"] for _, f in chosen], "k.", ms=3)
    left.axhline(100, color="k", lw=0.6, ls=":")
    left.set_yscale("log")
    left.set_xlabel("mismatch sample")
    left.set_ylabel("residual offset (uV), limit 100")
    left.legend(fontsize=7)
    right.axhline(2, color="k", lw=0.6, ls=":")
    right.set_xlabel("mismatch sample, dots: phase ends apart, limit 2 mV")
    right.set_ylabel("mV")
    right.legend(fontsize=7)
    fig.text(0.01, 0.01, source, fontsize=7, color="gray")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fullscale", required=True, help="run folder of the fullscale bench")
    parser.add_argument("--model", required=True, help="run folder of the model bench")
    parser.add_argument("--model-temp", type=float, default=27.0)
    parser.add_argument("--offset", required=True, help="folder of the offset bench's sample runs")
    parser.add_argument("--source", required=True, help="the run named under the full-scale and noise plots")
    parser.add_argument("--offset-source", required=True, help="the run named under the offset plot")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)
    fullscale(args.fullscale, out / "fullscale_tt.png", args.source)
    noise(args.model, out / "noise_tt.png", args.source, args.model_temp)
    spread(args.offset, out / "offset_spread.png", args.offset_source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
