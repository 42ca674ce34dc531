"""Figures of the towchop benches, read from the files that each deck writes."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure

GAIN = 32.0
PERIODS = 10
FCHOP_PERIODS_SUPPLY = 5
EDGE_TOLERANCE = 1e-3
EDGE_GUARD = 50e-9


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise ValueError("SIGNOFF_VDD is not set, so vdd/2 is unknown")
    return float(value)


def falling_edges(data):
    """Starts of phase 1: the clock falls, at half its swing."""
    clk = data["v(clk)"]
    threshold = 0.5 * (clk.max() + clk.min())
    if clk.max() - clk.min() < 0.5:
        raise ValueError("the clock never switches")
    return measure.clock_edges(data["time"], clk, threshold, "falling")


def check_log(folder):
    """A held bench must solve its own operating point.

    ngspice falls back to a transient operating point when Newton fails, and
    that point is not the DC solution, so such a run is refused here.
    """
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    text = log.read_text()
    if "Transient op started" in text:
        raise ValueError("the operating point did not converge (ngspice fell back to a transient operating point)")


def held_output(folder):
    """Differential output of the held operating point, which must be near zero."""
    log = Path(folder) / "run.log"
    match = re.search(r"^vod\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{log} has no line 'vod = ...'")
    return {"vod_mv": abs(float(match.group(1))) * 1e3}


def clock_edges_all(data):
    """Every clock edge, rising and falling, in time order."""
    clk = data["v(clk)"]
    threshold = 0.5 * (clk.max() + clk.min())
    both = [measure.clock_edges(data["time"], clk, threshold, edge) for edge in ("rising", "falling")]
    return np.sort(np.concatenate(both))


def steps(folder, positive, negative, extra=()):
    """Differential output and input, averaged over whole periods, for both signs.

    Each entry is (output, input, output common mode, {extra name: average}, edge settling).
    """
    result = []
    for name in (positive, negative):
        data = measure.read_wrdata(
            Path(folder) / name, ["v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", *extra]
        )
        t = data["time"]
        edges = falling_edges(data)
        out = data["v(outp)"] - data["v(outn)"]
        average = measure.period_average(t, out, edges, PERIODS)
        inp = measure.period_average(t, data["v(inp)"] - data["v(inn)"], edges, PERIODS)
        common = measure.period_average(t, 0.5 * (data["v(outp)"] + data["v(outn)"]), edges, PERIODS)
        others = {column: measure.period_average(t, data[column], edges, PERIODS) for column in extra}
        start, stop = measure.period_window(t, edges, PERIODS)
        window = clock_edges_all(data)
        window = window[(window >= start - 1e-12) & (window <= stop + 1e-12)]
        settle = measure.edge_settling(t, out, window, EDGE_TOLERANCE, EDGE_GUARD)
        result.append((average, inp, common, others, settle))
    return result


def gain(folder):
    (out_p, in_p, cm_p, bridge_p, settle_p), (out_n, in_n, cm_n, bridge_n, settle_n) = steps(
        folder, "gain_pos.txt", "gain_neg.txt", extra=("v(bp)", "v(bn)")
    )
    if in_p <= 0 or in_n >= 0:
        raise ValueError(f"bridge inputs have the wrong signs ({in_p}, {in_n})")
    open_p = bridge_p["v(bp)"] - bridge_p["v(bn)"]
    open_n = bridge_n["v(bp)"] - bridge_n["v(bn)"]
    if open_p <= 0 or open_n >= 0:
        raise ValueError(f"open-circuit bridge has the wrong signs ({open_p}, {open_n})")
    half = corner_vdd() / 2
    _, cm_err = measure.worst({"pos": cm_p - half, "neg": cm_n - half})
    return {
        "gain": (out_p - out_n) / (in_p - in_n),
        "gain_bridge": (out_p - out_n) / (open_p - open_n),
        "vocm_err_mv": abs(cm_err) * 1e3,
        "t_edge_us": max(settle_p, settle_n) * 1e6,
    }


def fullscale(folder):
    (out_p, in_p, _, _, _), (out_n, in_n, _, _, _) = steps(folder, "full_pos.txt", "full_neg.txt")
    if in_p <= 0 or in_n >= 0:
        raise ValueError(f"bridge inputs have the wrong signs ({in_p}, {in_n})")
    errors = {"pos": out_p / (GAIN * in_p) - 1, "neg": out_n / (GAIN * in_n) - 1}
    _, worst = measure.worst(errors)
    return {"err_pct": abs(worst) * 100}


def phase_end_difference(t, out, clk, falls):
    """Largest |end of phase 1 - end of the phase 2 that follows| over the last PERIODS periods."""
    rises = measure.clock_edges(t, clk, 0.5 * (clk.max() + clk.min()), "rising")
    phase1, phase2 = measure.phase_end_values(t, out, rises, falls, EDGE_GUARD)
    kept_rises = rises[rises - EDGE_GUARD >= t[0]]
    kept_falls = falls[falls - EDGE_GUARD >= t[0]]
    pairs = [
        (phase1[i], phase2[j])
        for i, rise in enumerate(kept_rises)
        for j in np.nonzero(kept_falls > rise)[0][:1]
    ]
    if len(pairs) < PERIODS:
        raise ValueError(f"only {len(pairs)} whole periods to compare phase ends over")
    return max(abs(first - second) for first, second in pairs[-PERIODS:])


def offset(folder):
    data = measure.read_wrdata(
        Path(folder) / "offset.txt", ["v(clk)", "v(settle)", "v(outp)", "v(outn)", "v(xdut.xp)", "v(xdut.xn)"]
    )
    t = data["time"]
    edges = falling_edges(data)
    out = data["v(outp)"] - data["v(outn)"]
    start, _ = measure.period_window(t, edges, PERIODS)
    settle = data["v(settle)"]
    release = measure.clock_edges(t, settle, 0.5 * (settle.max() + settle.min()), "falling")[-1]
    released = t >= release
    half = corner_vdd() / 2
    excursion = max(np.abs(data["v(outp)"][released] - half).max(), np.abs(data["v(outn)"][released] - half).max())
    return {
        "vos_uv": abs(measure.period_average(t, out, edges, PERIODS)) / GAIN * 1e6,
        "xdiff_uv": measure.period_average(t, data["v(xdut.xp)"] - data["v(xdut.xn)"], edges, PERIODS) * 1e6,
        "excursion_mv": excursion * 1e3,
        "ripple_mv": measure.tone_amplitude(t, out, edges, PERIODS) * 1e3,
        "phase_diff_mv": phase_end_difference(t, out, data["v(clk)"], edges) * 1e3,
        "vocm_err_mv": abs(measure.period_average(t, 0.5 * (data["v(outp)"] + data["v(outn)"]), edges, PERIODS) - half) * 1e3,
        "average_from_us": start * 1e6,
    }


def supply(folder):
    data = measure.read_wrdata(Path(folder) / "supply.txt", ["v(clk)", "i(vdd)", "i(vddd)"])
    t = data["time"]
    edges = falling_edges(data)
    total = -(data["i(vdd)"] + data["i(vddd)"])
    return {"idd_ua": measure.period_average(t, total, edges, FCHOP_PERIODS_SUPPLY) * 1e6}


def startup(folder):
    data = measure.read_wrdata(
        Path(folder) / "startup.txt",
        ["v(vdd)", "v(clk)", "v(settle)", "v(ready)", "v(outp)", "v(outn)", "v(xdut.xp)", "v(xdut.xn)", "v(xdut.vcmi)"],
    )
    t = data["time"]
    vdd = data["v(vdd)"]
    ramp_start = t[np.argmax(vdd > 0.01 * vdd.max())]
    edges = falling_edges(data)

    # chop_ctrl's settle release and ready, at the clock's vddd threshold
    logic = 0.5 * (data["v(clk)"].max() + data["v(clk)"].min())
    release = measure.clock_edges(t, data["v(settle)"], logic, "falling")[-1]
    if np.count_nonzero(edges > release) < PERIODS:
        raise ValueError(f"fewer than {PERIODS} periods after settle's release at {release * 1e6:.1f} us")
    ready = data["v(ready)"] >= logic
    if not ready[-1]:
        raise ValueError("ready is low at the end of the record")
    if np.count_nonzero(ready[1:] != ready[:-1]) != 1:
        raise ValueError("ready does not rise exactly once")
    ready_rise = measure.clock_edges(t, data["v(ready)"], logic, "rising")[0]

    out = data["v(outp)"] - data["v(outn)"]
    common = 0.5 * (data["v(outp)"] + data["v(outn)"])
    half = corner_vdd() / 2

    # per-period averages
    ends = edges[1:]
    averages = np.array([measure.period_average(t, out, edges[: k + 2], 1) for k in range(len(ends))])
    commons = np.array([measure.period_average(t, common, edges[: k + 2], 1) for k in range(len(ends))])
    final = averages[-5:].mean()
    if abs(final) < 1e-3:
        raise ValueError(f"the output never moved (final {final} V)")
    good = (np.abs(averages - final) <= 0.01 * abs(final)) & (np.abs(commons - half) <= 0.05)
    if not good[-1]:
        raise ValueError("the output is not settled at the end of the record")
    bad = np.nonzero(~good)[0]
    t_settled = ends[bad[-1] + 1] if len(bad) else ends[0]

    # phase ends over ten periods after release (R1)
    phase_diff = phase_end_difference(t, out, data["v(clk)"], edges)

    # input common mode against vcmi after release
    xcm = 0.5 * (data["v(xdut.xp)"] + data["v(xdut.xn)"]) - data["v(xdut.vcmi)"]
    xcm_dev = abs(measure.period_average(t, xcm, edges, PERIODS))
    return {
        "t_start_us": (t_settled - ramp_start) * 1e6,
        "phase_diff_mv": phase_diff * 1e3,
        "xcm_dev_mv": xcm_dev * 1e3,
        "ready_us": (ready_rise - ramp_start) * 1e6,
    }


def noise(folder):
    check_log(folder)
    gain_data = measure.read_wrdata(Path(folder) / "noise_gain.txt", ["gain"])
    out = measure.read_wrdata(Path(folder) / "noise_out.txt", ["onoise_spectrum"])
    scale = "frequency"
    density = measure.input_noise(
        out[scale], out["onoise_spectrum"], gain_data[scale], gain_data["gain"], 50e3
    )
    return {"vn_nv": density * 1e9}


def stability(folder):
    check_log(folder)
    margins = {}
    for mode in ("dm", "cm"):
        vrun = measure.read_wrdata(Path(folder) / f"stab_{mode}_v.txt", complex_names=["v(outp)", "i(vprobep)"])
        irun = measure.read_wrdata(Path(folder) / f"stab_{mode}_i.txt", complex_names=["v(outp)", "i(vprobep)"])
        loop = measure.tian_loop_gain(vrun["v(outp)"], vrun["i(vprobep)"], irun["v(outp)"], irun["i(vprobep)"])
        margins[f"pm_{mode}_deg"] = measure.phase_margin(vrun["frequency"], loop)
        margins[f"fc_{mode}_khz"] = measure.crossover(vrun["frequency"], loop)[0] / 1e3
    return margins


BENCHES = {
    "gain": gain,
    "fullscale": fullscale,
    "offset": offset,
    "ripple": offset,
    "supply": supply,
    "startup": startup,
    "noise": noise,
    "stability": stability,
}


def print_figures(figures):
    """One 'name = value' line a figure, the form that signoff reads from a command bench."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    try:
        figures = BENCHES[args.bench](args.dir)
    except ValueError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
