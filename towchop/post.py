"""Figures of the towchop benches, read from the files that each deck writes."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parent.parent

GAIN = 32.0
PERIODS = 10
FCHOP_PERIODS_SUPPLY = 5
EDGE_TOLERANCE = 1e-3
EDGE_GUARD = 50e-9


def rtl_parameter(name, text=None):
    """An integer parameter's default in chop_ctrl's RTL, which sets the benches' ready time."""
    if text is None:
        text = (ROOT / "rtl" / "chop_ctrl.sv").read_text()
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\S+?)\s*[,)]", text)
    if len(found) != 1:
        raise ValueError(f"chop_ctrl's RTL sets {name} {len(found)} times, expected once")
    if not found[0].isdigit() or int(found[0]) < 1:
        raise ValueError(f"chop_ctrl's {name} is {found[0]!r}, not a whole number of periods")
    return int(found[0])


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


def ready_time(data, falls, ready_periods=None):
    """Where chop_ctrl would raise ready: the ready_periods-th start of phase 1 after settle falls.

    The benches that drive settle from a source stand in for chop_ctrl, which
    raises ready on a falling clock edge ready_periods periods after settle's.
    """
    if ready_periods is None:
        ready_periods = rtl_parameter("READY_PERIODS")
    settle = data["v(settle)"]
    if settle.max() - settle.min() < 0.5:
        raise ValueError("settle never switches")
    release = measure.clock_edges(data["time"], settle, 0.5 * (settle.max() + settle.min()), "falling")[-1]
    later = falls[falls > release]
    if len(later) < ready_periods:
        raise ValueError(f"the record ends {len(later)} periods after settle's release, before ready")
    return release, later[ready_periods - 1]


def window_after(t, edges, periods, ready, what="ready"):
    """The last whole periods' window, which must start at ready or later."""
    start, stop = measure.period_window(t, edges, periods)
    if start < ready - EDGE_GUARD:
        raise ValueError(f"the {periods}-period window starts at {start * 1e6:.1f} us, before {what} at {ready * 1e6:.1f} us")
    return start, stop


def clock_edges_all(data):
    """Every clock edge, rising and falling, in time order."""
    clk = data["v(clk)"]
    threshold = 0.5 * (clk.max() + clk.min())
    both = [measure.clock_edges(data["time"], clk, threshold, edge) for edge in ("rising", "falling")]
    return np.sort(np.concatenate(both))


def steps(folder, positive, negative, extra=()):
    """Differential output and input, averaged over whole periods, for both signs.

    Each entry is (output, input, output common mode, {extra name: average}, edge settling,
    ripple, edge kick).
    """
    result = []
    for name in (positive, negative):
        data = measure.read_wrdata(
            Path(folder) / name, ["v(clk)", "v(settle)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", *extra]
        )
        t = data["time"]
        edges = falling_edges(data)
        _, ready = ready_time(data, edges)
        start, stop = window_after(t, edges, PERIODS, ready)
        out = data["v(outp)"] - data["v(outn)"]
        average = measure.period_average(t, out, edges, PERIODS)
        inp = measure.period_average(t, data["v(inp)"] - data["v(inn)"], edges, PERIODS)
        common = measure.period_average(t, 0.5 * (data["v(outp)"] + data["v(outn)"]), edges, PERIODS)
        others = {column: measure.period_average(t, data[column], edges, PERIODS) for column in extra}
        window = clock_edges_all(data)
        window = window[(window >= start - 1e-12) & (window <= stop + 1e-12)]
        settle = measure.edge_settling(t, out, window, EDGE_TOLERANCE, EDGE_GUARD)
        kick = measure.edge_kick(t, out, window, EDGE_GUARD)
        ripple = measure.tone_amplitude(t, out, edges, PERIODS)
        result.append((average, inp, common, others, settle, ripple, kick))
    return result


def gain(folder):
    (out_p, in_p, cm_p, bridge_p, settle_p, ripple_p, kick_p), (out_n, in_n, cm_n, bridge_n, settle_n, _, _) = steps(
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
        "loss_pct": abs(1 - (in_p - in_n) / (open_p - open_n)) * 100,
        "kick_mv": kick_p * 1e3,
        "vocm_err_mv": abs(cm_err) * 1e3,
        "t_edge_us": max(settle_p, settle_n) * 1e6,
        "ripple_mv": ripple_p * 1e3,
    }


def fullscale(folder):
    (out_p, in_p, *_), (out_n, in_n, *_) = steps(folder, "full_pos.txt", "full_neg.txt")
    if in_p <= 0 or in_n >= 0:
        raise ValueError(f"bridge inputs have the wrong signs ({in_p}, {in_n})")
    errors = {"pos": out_p / (GAIN * in_p) - 1, "neg": out_n / (GAIN * in_n) - 1}
    _, worst = measure.worst(errors)
    return {"err_pct": abs(worst) * 100}


def phase_end_pairs(t, out, clk, falls):
    """(time, end of phase 1 - end of the phase 2 that follows) for every whole period, read at phase 2's end."""
    rises = measure.clock_edges(t, clk, 0.5 * (clk.max() + clk.min()), "rising")
    phase1, phase2 = measure.phase_end_values(t, out, rises, falls, EDGE_GUARD)
    kept_rises = rises[rises - EDGE_GUARD >= t[0]]
    kept_falls = falls[falls - EDGE_GUARD >= t[0]]
    pairs = []
    for i, rise in enumerate(kept_rises):
        later = np.nonzero(kept_falls > rise)[0]
        if len(later):
            pairs.append((kept_falls[later[0]], phase1[i] - phase2[later[0]]))
    return np.array([time for time, _ in pairs]), np.array([value for _, value in pairs])


def phase_end_difference(t, out, clk, falls, ready=None):
    """Largest |end of phase 1 - end of the phase 2 that follows| over the last PERIODS periods, all after ready.

    ready is any time that the compared periods must follow (settle's release in the start-up bench).
    """
    times, differences = phase_end_pairs(t, out, clk, falls)
    if len(differences) < PERIODS:
        raise ValueError(f"only {len(differences)} whole periods to compare phase ends over")
    if ready is not None:
        first = times[-PERIODS] - np.median(np.diff(falls))
        if first < ready - EDGE_GUARD:
            raise ValueError(f"the phase ends compared start at {first * 1e6:.1f} us, before ready at {ready * 1e6:.1f} us")
    return float(np.abs(differences[-PERIODS:]).max())


RECOVERY_BOUND = 1e-3


def recovery(folder):
    """Time after a full-scale step of the bridge until the phase ends agree within 1 mV again."""
    data = measure.read_wrdata(
        Path(folder) / "recovery.txt",
        ["v(clk)", "v(settle)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(xdut.vip)", "v(xdut.vin)"],
    )
    t = data["time"]
    edges = falling_edges(data)
    _, ready = ready_time(data, edges)
    vin = data["v(inp)"] - data["v(inn)"]
    moved = np.flatnonzero(np.abs(vin - vin[0]) > 0.5 * (vin.max() - vin.min()))
    if vin.max() - vin.min() < 5e-3 or not len(moved):
        raise ValueError("the input never steps")
    step = t[moved[0]]
    if step < ready:
        raise ValueError(f"the step at {step * 1e6:.1f} us comes before ready at {ready * 1e6:.1f} us")
    out = data["v(outp)"] - data["v(outn)"]
    times, differences = phase_end_pairs(t, out, data["v(clk)"], edges)
    before = np.abs(differences[(times > ready) & (times < step)])
    if not len(before):
        raise ValueError("no whole period between ready and the step")
    vi = data["v(xdut.vip)"] - data["v(xdut.vin)"]
    return {
        "t_recover_us": measure.recovery_time(times, differences, RECOVERY_BOUND, step) * 1e6,
        "phase_diff_before_mv": before.max() * 1e3,
        "phase_diff_peak_mv": np.abs(differences[times > step]).max() * 1e3,
        "vi_peak_mv": np.abs(vi[t > step] - np.interp(step, t, vi)).max() * 1e3,
    }


def offset(folder):
    data = measure.read_wrdata(
        Path(folder) / "offset.txt",
        ["v(clk)", "v(settle)", "v(outp)", "v(outn)", "v(xdut.xp)", "v(xdut.xn)", "v(xdut.vip)", "v(xdut.vin)"],
    )
    t = data["time"]
    edges = falling_edges(data)
    out = data["v(outp)"] - data["v(outn)"]
    release, ready = ready_time(data, edges)
    start, _ = window_after(t, edges, PERIODS, ready)
    released = t >= release
    half = corner_vdd() / 2
    excursion = max(np.abs(data["v(outp)"][released] - half).max(), np.abs(data["v(outn)"][released] - half).max())
    return {
        "vos_uv": abs(measure.period_average(t, out, edges, PERIODS)) / GAIN * 1e6,
        "xdiff_uv": measure.period_average(t, data["v(xdut.xp)"] - data["v(xdut.xn)"], edges, PERIODS) * 1e6,
        "excursion_mv": excursion * 1e3,
        "ripple_mv": measure.tone_amplitude(t, out, edges, PERIODS) * 1e3,
        "phase_diff_mv": phase_end_difference(t, out, data["v(clk)"], edges, ready) * 1e3,
        "vocm_err_mv": abs(measure.period_average(t, 0.5 * (data["v(outp)"] + data["v(outn)"]), edges, PERIODS) - half) * 1e3,
        "vi_mv": measure.period_average(t, data["v(xdut.vip)"] - data["v(xdut.vin)"], edges, PERIODS) * 1e3,
        "average_from_us": start * 1e6,
    }


def supply(folder):
    data = measure.read_wrdata(Path(folder) / "supply.txt", ["v(clk)", "v(settle)", "i(vdd)", "i(vddd)"])
    t = data["time"]
    edges = falling_edges(data)
    _, ready = ready_time(data, edges)
    window_after(t, edges, FCHOP_PERIODS_SUPPLY, ready)
    total = -(data["i(vdd)"] + data["i(vddd)"])
    return {"idd_ua": measure.period_average(t, total, edges, FCHOP_PERIODS_SUPPLY) * 1e6}


def startup(folder):
    data = measure.read_wrdata(
        Path(folder) / "startup.txt",
        ["v(vdd)", "v(clk)", "v(pd)", "v(settle)", "v(ready)", "v(outp)", "v(outn)", "v(xdut.xp)", "v(xdut.xn)",
         "v(xdut.vcmi)"],
    )
    t = data["time"]
    vdd = data["v(vdd)"]
    ramp_start = t[np.argmax(vdd > 0.01 * vdd.max())]
    edges = falling_edges(data)

    # chop_ctrl's wake, settle release and ready, at the clock's vddd threshold
    logic = 0.5 * (data["v(clk)"].max() + data["v(clk)"].min())
    high = data["v(pd)"] >= logic
    if np.count_nonzero(high[:-1] & ~high[1:]) != 1 or high[-1]:
        raise ValueError("pd does not fall exactly once and stay low")
    wake = measure.clock_edges(t, data["v(pd)"], logic, "falling")[0]
    release = measure.clock_edges(t, data["v(settle)"], logic, "falling")[-1]
    if release <= wake:
        raise ValueError("settle is released before pd falls")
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

    # phase ends over the last ten periods, all after release (R1)
    phase_diff = phase_end_difference(t, out, data["v(clk)"], edges, release)

    # input common mode against vcmi over the whole period that starts one period after release (F1)
    xcm = 0.5 * (data["v(xdut.xp)"] + data["v(xdut.xn)"]) - data["v(xdut.vcmi)"]
    after = edges[edges >= release + np.median(np.diff(edges)) - EDGE_GUARD]
    xcm_dev = abs(measure.period_average(t, xcm, after[:2], 1))
    return {
        "t_start_us": (t_settled - ramp_start) * 1e6,
        "t_wake_us": (t_settled - wake) * 1e6,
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
    "recovery": recovery,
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
