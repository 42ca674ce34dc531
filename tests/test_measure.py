"""Known-answer tests for towchop.measure."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from towchop import measure

CASES = Path(__file__).resolve().parent / "cases"

PERIOD = 20e-6
RAMP = 10e-9
LOW_SHARE = 0.6


# synthetic chopper records

def clock_times(n_periods):
    """Rising and falling edge times, phase 1 (clk low) first and longer."""
    rises = (np.arange(n_periods) + LOW_SHARE) * PERIOD
    falls = (np.arange(n_periods) + 1) * PERIOD
    return rises, falls


def steps(edges, levels, start_level):
    """Knots of a waveform that ramps to levels[k] around edges[k]."""
    knot_t = [0.0]
    knot_y = [start_level]
    previous = start_level
    for edge, level in zip(edges, levels):
        knot_t += [edge - RAMP / 2, edge + RAMP / 2]
        knot_y += [previous, level]
        previous = level
    return np.array(knot_t), np.array(knot_y)


def grid(n_periods, knots):
    """Coarse in phase 1, fine in phase 2, and every knot, so the grid is far from uniform."""
    pieces = [knots]
    for k in range(n_periods + 1):
        pieces.append(np.linspace(k * PERIOD, (k + LOW_SHARE) * PERIOD, 7))
        pieces.append(np.linspace((k + LOW_SHARE) * PERIOD, (k + 1) * PERIOD, 97))
    t = np.unique(np.concatenate(pieces))
    return t[t <= (n_periods + 0.3) * PERIOD]


def chopper_record(n_periods, phase1_levels, phase2_levels):
    """Time, clk (0 to 1.2 V) and y holding phase1_levels[k] and phase2_levels[k] in period k."""
    rises, falls = clock_times(n_periods)
    edges = np.sort(np.concatenate((rises, falls)))
    clk_levels = np.tile([1.2, 0.0], n_periods)
    y_levels = np.ravel(np.column_stack((phase2_levels, np.roll(phase1_levels, -1))))
    clk_t, clk_y = steps(edges, clk_levels, 0.0)
    y_t, y_y = steps(edges, y_levels, phase1_levels[0])
    t = grid(n_periods, clk_t)
    return t, np.interp(t, clk_t, clk_y), np.interp(t, y_t, y_y)


# wrdata reader

def test_read_tran_file():
    data = measure.read_wrdata(CASES / "wrdata_tran.txt", names=["v(out)", "V(IN)"])
    assert list(data) == ["time", "v(out)", "v(in)"]
    assert data["time"][-1] == pytest.approx(1e-6)
    assert data["v(in)"][2] == pytest.approx(0.5)
    # ramp into RC with tau = 1 us ends at exp(-1)
    assert data["v(out)"][-1] == pytest.approx(np.exp(-1), rel=1e-4)


def test_read_ac_file_as_complex():
    data = measure.read_wrdata(CASES / "wrdata_ac.txt", complex_names=["v(out)", "i(v1)"])
    frequency = data["frequency"]
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-6)
    assert np.iscomplexobj(data["v(out)"])
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-6)
    np.testing.assert_allclose(data["i(v1)"], (expected - 1) / 1e3, rtol=1e-6)


def test_read_ac_file_without_complex_names_fails():
    with pytest.raises(ValueError, match="complex_names"):
        measure.read_wrdata(CASES / "wrdata_ac.txt")


def test_read_real_column_as_complex_fails():
    with pytest.raises(ValueError, match="one column"):
        measure.read_wrdata(CASES / "wrdata_tran.txt", complex_names=["v(out)"])


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_missing.txt", "cannot read"),
        ("wrdata_empty.txt", "empty"),
        ("wrdata_header_only.txt", "no data rows"),
        ("wrdata_no_header.txt", "no header"),
        ("wrdata_short_row.txt", ":6: 2 columns"),
        ("wrdata_second_header.txt", ":4: 'time' is not a number"),
        ("wrdata_nan.txt", ":3: value is not finite"),
        ("wrdata_multiscale.txt", "wr_singlescale"),
    ],
)
def test_read_garbled_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name)


def test_read_absent_name_fails():
    with pytest.raises(ValueError, match="no column for v\\(outp\\)"):
        measure.read_wrdata(CASES / "wrdata_tran.txt", names=["v(out)", "v(outp)"])


# clock edges and period averages

def test_clock_edges_rising_and_falling():
    rises, falls = clock_times(6)
    t, clk, _ = chopper_record(6, np.zeros(6), np.zeros(6))
    np.testing.assert_allclose(measure.clock_edges(t, clk, 0.6, "rising"), rises, rtol=0, atol=1e-12)
    np.testing.assert_allclose(measure.clock_edges(t, clk, 0.6, "falling"), falls, rtol=0, atol=1e-12)


def test_clock_edges_bad_input_fails():
    t, clk, _ = chopper_record(3, np.zeros(3), np.zeros(3))
    with pytest.raises(ValueError, match="rising"):
        measure.clock_edges(t, clk, 0.6, "up")
    with pytest.raises(ValueError, match="no rising edge"):
        measure.clock_edges(t, clk, 2.0, "rising")
    with pytest.raises(ValueError, match="one length"):
        measure.clock_edges(t[:-1], clk, 0.6, "rising")
    broken = clk.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure.clock_edges(t, broken, 0.6, "rising")


def test_period_average_unequal_phases():
    # phase 1 is 60 % of the period at 2.0, phase 2 is 40 % at -1.0
    t, clk, y = chopper_record(6, np.full(6, 2.0), np.full(6, -1.0))
    for edge in ("rising", "falling"):
        edges = measure.clock_edges(t, clk, 0.6, edge)
        assert measure.period_average(t, y, edges, 4) == pytest.approx(0.8, abs=1e-9)


def test_period_average_takes_last_periods_between_given_edges():
    # y steps up by one at every rising edge: 1 in the first period, 2 in the next
    levels = np.arange(1.0, 7.0)
    t, clk, _ = chopper_record(6, np.zeros(6), np.zeros(6))
    rises, _ = clock_times(6)
    staircase = np.interp(t, *steps(rises, levels, 0.0))
    rising = measure.clock_edges(t, clk, 0.6, "rising")
    falling = measure.clock_edges(t, clk, 0.6, "falling")
    assert measure.period_average(t, staircase, rising, 2) == pytest.approx(4.5, abs=1e-9)
    assert measure.period_average(t, staircase, falling, 2) == pytest.approx(4.9, abs=1e-6)
    assert measure.period_average(t, staircase, rising, 2, end=3 * PERIOD) == pytest.approx(1.5, abs=1e-9)


def test_period_average_too_few_periods_fails():
    t, clk, y = chopper_record(3, np.ones(3), np.ones(3))
    rising = measure.clock_edges(t, clk, 0.6, "rising")
    with pytest.raises(ValueError, match="need 3 whole periods, found 2"):
        measure.period_average(t, y, rising, 3)
    with pytest.raises(ValueError, match="need 2 whole periods, found 1"):
        measure.period_average(t, y, rising, 2, end=2 * PERIOD)
    with pytest.raises(ValueError, match="outside the record"):
        measure.period_average(t, y, rising, 1, end=10 * PERIOD)
    with pytest.raises(ValueError, match="whole number"):
        measure.period_average(t, y, rising, 1.5)


def test_tone_amplitude_of_sine_plus_dc():
    rises, _ = clock_times(8)
    # fine grid with an uneven step
    t = np.linspace(0, 8.3 * PERIOD, 4001)
    t[1:-1] += 0.3 * (t[1] - t[0]) * np.sin(np.arange(1, len(t) - 1) * 1.7)
    omega = 2 * np.pi / PERIOD
    y = 0.3 + 0.7 * np.sin(omega * t + 0.4) + 0.2 * np.sin(3 * omega * t)
    assert measure.tone_amplitude(t, y, rises, 5) == pytest.approx(0.7, rel=1e-3)
    assert measure.tone_amplitude(t, y - 0.7 * np.sin(omega * t + 0.4), rises, 5) < 1e-4
    with pytest.raises(ValueError, match="whole periods"):
        measure.tone_amplitude(t, y, rises, 8)


def test_phase_end_values_on_staircase():
    # period k holds 10 k + 1 in phase 1 and 10 k + 2 in phase 2
    phase1 = 10.0 * np.arange(5) + 1
    phase2 = 10.0 * np.arange(5) + 2
    t, clk, y = chopper_record(5, phase1, phase2)
    rising = measure.clock_edges(t, clk, 0.6, "rising")
    falling = measure.clock_edges(t, clk, 0.6, "falling")
    end1, end2 = measure.phase_end_values(t, y, rising, falling, 100e-9)
    np.testing.assert_allclose(end1, phase1, atol=1e-9)
    np.testing.assert_allclose(end2, phase2, atol=1e-9)


def test_phase_end_values_bad_input_fails():
    t, clk, y = chopper_record(4, np.ones(4), np.ones(4))
    rising = measure.clock_edges(t, clk, 0.6, "rising")
    falling = measure.clock_edges(t, clk, 0.6, "falling")
    with pytest.raises(ValueError, match="shortest half period"):
        measure.phase_end_values(t, y, rising, falling, 0.5 * PERIOD)
    with pytest.raises(ValueError, match="alternate"):
        measure.phase_end_values(t, y, rising, falling[1:], 100e-9)
    with pytest.raises(ValueError, match="positive"):
        measure.phase_end_values(t, y, rising, falling, 0.0)


# settling

def test_settling_time_of_exponential():
    t0 = 1e-6
    tau = 2e-6
    t = np.linspace(0, 40e-6, 20001)
    y = np.where(t < t0, 0.0, 1 - np.exp(-(t - t0) / tau))
    assert measure.settling_time(t, y, 1.0, 0.01, t0) == pytest.approx(tau * np.log(100), rel=1e-4)


def test_settling_time_counts_last_entry_into_band():
    # overshoot to 1.5, undershoot to 0.98, then into the band at 2.4 on the way to 1.005
    t = np.linspace(0, 10, 1001)
    y = np.interp(t, [0, 1, 2, 3, 10], [0, 1.5, 0.98, 1.005, 1.0])
    assert measure.settling_time(t, y, 1.0, 0.01, 0.5) == pytest.approx(1.9, abs=1e-9)


def kicked_record(kick_rise, kick_fall, tau=0.2e-6, level=0.5, periods=6):
    """A level kicked by kick_rise after each rising edge and kick_fall after each falling edge."""
    t = np.linspace(0, periods * PERIOD, periods * 4000 + 1)
    edges = np.arange(1, 2 * periods) * PERIOD / 2
    y = np.full_like(t, level)
    for k, edge in enumerate(edges):
        size = kick_rise if k % 2 == 0 else kick_fall
        after = t >= edge
        y[after] = level + size * np.exp(-(t[after] - edge) / tau)
    return t, y, edges, tau


@pytest.mark.parametrize("kicks", [(0.2, 0.02), (0.02, 0.2)])
def test_edge_settling_worst_in_both_orders(kicks):
    t, y, edges, tau = kicked_record(*kicks)
    # 0.2 V on a 0.5 V level falls into the 0.5 mV band after tau ln(400)
    assert measure.edge_settling(t, y, edges, 1e-3, 50e-9) == pytest.approx(tau * np.log(400), rel=1e-2)


def test_edge_settling_bad_input_fails():
    t, y, edges, _ = kicked_record(0.2, 0.2)
    with pytest.raises(ValueError, match="two clock edges"):
        measure.edge_settling(t, y, edges[:1], 1e-3, 50e-9)
    with pytest.raises(ValueError, match="guard"):
        measure.edge_settling(t, y, edges, 1e-3, PERIOD)
    with pytest.raises(ValueError, match="tolerance"):
        measure.edge_settling(t, 0 * y, edges, 1e-3, 50e-9)


@pytest.mark.parametrize("kicks", [(0.2, -0.05), (-0.05, 0.2)])
def test_edge_kick_worst_in_both_orders(kicks):
    t, y, edges, _ = kicked_record(*kicks)
    assert measure.edge_kick(t, y, edges, 50e-9) == pytest.approx(0.2, rel=1e-3)


def test_edge_kick_sign_counts_as_magnitude():
    t, y, edges, _ = kicked_record(-0.3, 0.1)
    assert measure.edge_kick(t, y, edges, 50e-9) == pytest.approx(0.3, rel=1e-3)


def test_edge_kick_bad_input_fails():
    t, y, edges, _ = kicked_record(0.2, 0.2)
    with pytest.raises(ValueError, match="two clock edges"):
        measure.edge_kick(t, y, edges[:1], 50e-9)
    with pytest.raises(ValueError, match="guard"):
        measure.edge_kick(t, y, edges, PERIOD)
    with pytest.raises(ValueError):
        measure.edge_kick(t, y[:-1], edges, 50e-9)


def test_settling_time_never_settled_fails():
    t = np.linspace(0, 10, 101)
    with pytest.raises(ValueError, match="never settled"):
        measure.settling_time(t, np.exp(-t / 20), 0.0, 0.01, 0.0)
    with pytest.raises(ValueError, match="tolerance"):
        measure.settling_time(t, t, 10.0, -0.1, 0.0)


# noise

def noise_sweep():
    freq = np.logspace(0, 7, 8)
    density = 3.2e-6 * (freq / 1e3) ** -0.5
    gain_freq = np.logspace(1, 6, 11)
    gain = 32 * (gain_freq / 5e4) ** -0.2
    return freq, density, gain_freq, gain


def test_input_noise_known_gain():
    freq, density, gain_freq, gain = noise_sweep()
    expected = 3.2e-6 * 50 ** -0.5 / 32
    complex_gain = gain * np.exp(-1j * gain_freq / 1e5)
    for closed_loop in (gain, complex_gain):
        result = measure.input_noise(freq, density, gain_freq, closed_loop, 50e3)
        assert result == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda d, g: (d, g, 5.0), "outside 10 to 1e\\+06 Hz"),
        (lambda d, g: (d, g, 2e7), "outside 1 to 1e\\+07 Hz"),
        (lambda d, g: (d, g * 0, 50e3), "positive"),
        (lambda d, g: (d, -g, 50e3), "positive"),
        (lambda d, g: (d * np.nan, g, 50e3), "positive and finite"),
    ],
)
def test_input_noise_bad_input_fails(change, message):
    freq, density, gain_freq, gain = noise_sweep()
    density, gain, f0 = change(density, gain)
    with pytest.raises(ValueError, match=message):
        measure.input_noise(freq, density, gain_freq, gain, f0)


# loop gain and phase margin

def two_pole_margin(dc_gain, pole_a, pole_b):
    """Phase margin and crossover of dc_gain / ((1 + jf/pole_a)(1 + jf/pole_b))."""
    roots = np.roots([1 / (pole_a * pole_b) ** 2, 1 / pole_a**2 + 1 / pole_b**2, 1 - dc_gain**2])
    crossing = np.sqrt(roots[(roots.real > 0) & (abs(roots.imag) < 1e-12)].real[0])
    margin = 180 - np.degrees(np.arctan(crossing / pole_a) + np.arctan(crossing / pole_b))
    return margin, crossing


def test_phase_margin_two_poles():
    freq = np.logspace(0, 9, 901)
    loop_gain = 1000 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e6))
    margin, crossing = two_pole_margin(1000, 1e3, 1e6)
    assert margin == pytest.approx(51.9, abs=0.05)
    assert measure.phase_margin(freq, loop_gain) == pytest.approx(margin, abs=0.05)
    assert measure.crossover(freq, loop_gain)[0] == pytest.approx(crossing, rel=1e-3)


def test_phase_margin_unwraps_past_minus_180():
    freq = np.logspace(0, 7, 701)
    loop_gain = 100 / (1 + 1j * freq / 1e3) ** 3
    crossing = np.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * np.degrees(np.arctan(crossing))
    assert expected == pytest.approx(-52.7, abs=0.1)
    assert measure.phase_margin(freq, loop_gain) == pytest.approx(expected, abs=0.05)


def test_phase_margin_bad_loop_fails():
    freq = np.logspace(0, 5, 51)
    one_pole = 1000 / (1 + 1j * freq / 1e3)
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(freq, one_pole)
    with pytest.raises(ValueError, match="starts below 1"):
        measure.phase_margin(freq, one_pole / 2000)
    with pytest.raises(ValueError, match="not negative feedback"):
        measure.phase_margin(freq, -one_pole)


def test_tian_formula_on_two_port():
    # random two-port at the break, driver side d and load side l
    rng = np.random.default_rng(7)
    y_dd, y_dl, y_ld, y_ll = rng.normal(size=(4, 5)) + 1j * rng.normal(size=(4, 5))
    runs = []
    for v_source, i_source in ((1, 0), (0, 1)):
        values = []
        for k in range(5):
            # unknowns v(d), v(l), i(vprobe); vprobe l d, current into l
            matrix = [[y_dd[k], y_dl[k], -1], [y_ld[k], y_ll[k], 1], [-1, 1, 0]]
            v_d, v_l, current = np.linalg.solve(matrix, [0, i_source, v_source])
            values.append((v_l, current))
        runs.append(np.array(values).T)
    loop_gain = measure.tian_loop_gain(runs[0][0], runs[0][1], runs[1][0], runs[1][1])
    np.testing.assert_allclose(loop_gain, (y_dl + y_ld) / (y_dd + y_ll), rtol=1e-9)


def run_ngspice(deck, folder):
    """Run a deck of tests/cases in folder; a missing ngspice fails the test."""
    shutil.copy(CASES / deck, folder / deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not [line for line in log.splitlines() if line.lower().startswith("error")], log


def probe_loop_gain(folder, prefix, node, probe):
    names = [node, f"i({probe})"]
    vrun = measure.read_wrdata(folder / f"{prefix}_vrun.txt", complex_names=names)
    irun = measure.read_wrdata(folder / f"{prefix}_irun.txt", complex_names=names)
    np.testing.assert_array_equal(vrun["frequency"], irun["frequency"])
    loop_gain = measure.tian_loop_gain(vrun[node], vrun[names[1]], irun[node], irun[names[1]])
    return vrun["frequency"], loop_gain


def test_tian_probe_in_ngspice_two_pole_loop(tmp_path):
    run_ngspice("tian_loop.sp", tmp_path)
    margin, _ = two_pole_margin(1000, 1e3, 1e6)
    for prefix, node in (("a", "v(l)"), ("b", "v(n1)")):
        freq, loop_gain = probe_loop_gain(tmp_path, prefix, node, f"vprobe{prefix}")
        assert loop_gain[0] == pytest.approx(1000, rel=1e-2)
        assert measure.phase_margin(freq, loop_gain) == pytest.approx(margin, abs=1.0)


def test_tian_probe_in_ngspice_differential_loop(tmp_path):
    run_ngspice("tian_diff_loop.sp", tmp_path)
    for prefix, dc_gain, poles in (("dm", 1000, (1e3, 1e6)), ("cm", 100, (1e4, 2e6))):
        margin, _ = two_pole_margin(dc_gain, *poles)
        freq, loop_gain = probe_loop_gain(tmp_path, prefix, "v(lp)", "vprobep")
        assert loop_gain[0] == pytest.approx(dc_gain, rel=1e-2)
        assert measure.phase_margin(freq, loop_gain) == pytest.approx(margin, abs=1.0)


# worst case

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_largest_magnitude_in_either_order(order):
    offsets = list({"tt": 40e-6, "ss_cold": -75e-6, "ff_hot": 12e-6}.items())[::order]
    assert measure.worst(dict(offsets)) == ("ss_cold", -75e-6)
    assert measure.worst([-3.0, 2.0][::order])[1] == -3.0
    assert measure.worst([3.0, -2.0][::order])[1] == 3.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_smallest_margin_in_either_order(order):
    margins = dict(list({"tt": 62.0, "ss_cold": 57.5}.items())[::order])
    assert measure.worst(margins, key=lambda margin: -margin) == ("ss_cold", 57.5)


def test_worst_bad_input_fails():
    with pytest.raises(ValueError, match="no values"):
        measure.worst({})
    with pytest.raises(ValueError, match="not finite"):
        measure.worst({"tt": 1.0, "ff_hot": float("nan")})


def _raw(path, flags, rows):
    names = ["time", "v(a)"]
    header = "Title: t\nPlotname: Transient Analysis\nFlags: " + flags + "\n"
    header += f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
    header += "".join(f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}\n" for i, n in enumerate(names))
    path.write_bytes(header.encode() + b"Binary:\n" + np.array(rows, dtype=np.float64).tobytes())


def test_read_raw_keeps_points_and_variables_apart(tmp_path):
    path = tmp_path / "a.raw"
    _raw(path, "real", [[0.0, 1.5], [1e-6, -0.25], [2e-6, 3.0]])
    names, values = measure.read_raw(path)
    assert names == ["time", "v(a)"]
    assert values.shape == (3, 2)
    assert values[:, 1].tolist() == [1.5, -0.25, 3.0]
    assert values[:, 0].tolist() == [0.0, 1e-6, 2e-6]


def test_read_raw_refuses_complex_short_and_plain_files(tmp_path):
    path = tmp_path / "c.raw"
    _raw(path, "complex", [[0.0, 1.0]])
    with pytest.raises(ValueError, match="complex"):
        measure.read_raw(path)
    _raw(path, "real", [[0.0, 1.0], [1.0, 2.0]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError, match="expected 4"):
        measure.read_raw(path)
    path.write_text("no marker\n")
    with pytest.raises(ValueError, match="not a binary raw file"):
        measure.read_raw(path)


# recovery

def test_recovery_time_known_answer():
    times = np.arange(10.0)
    values = np.array([0.0, 5, 4, 3, 0.5, 2, 0.9, 0.1, -0.2, 0.3])
    # the last entry above 1 is at 5, so it holds from 6 on
    assert measure.recovery_time(times, values, 1.0, 2.5) == pytest.approx(3.5)
    assert measure.recovery_time(times, -values, 1.0, 2.5) == pytest.approx(3.5)
    assert measure.recovery_time(times, values, 10.0, 2.5) == 0.0


@pytest.mark.parametrize(
    "times, values, start",
    [
        (np.arange(5.0), np.array([0, 0, 0, 0, 2.0]), 0.5),
        (np.arange(5.0), np.zeros(5), 7.0),
        (np.array([0.0, 2, 1, 3, 4]), np.zeros(5), 0.5),
        (np.arange(5.0), np.array([0, 0, np.nan, 0, 0]), 0.5),
        (np.arange(5.0), np.zeros(4), 0.5),
    ],
)
def test_recovery_time_refuses_bad_input(times, values, start):
    with pytest.raises(ValueError):
        measure.recovery_time(times, values, 1.0, start)
