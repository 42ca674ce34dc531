import numpy as np
import pytest

from towchop import post

PERIOD = 20e-6
VDD = 3.3


@pytest.fixture(autouse=True)
def corner_vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def clock(t):
    # phase 1 while low: low for the first half of each period
    return np.where((t % PERIOD) < PERIOD / 2, 0.0, 1.2)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def released(t, at=1.5 * PERIOD):
    """settle, high until a start of phase 1 after the supply ramp"""
    return np.where(t < at, 1.2, 0.0)


def record(t, vin, vout, common=VDD / 2, ripple=0.0, vopen=None):
    """Bridge and outputs with a ripple at the clock frequency.

    vopen is the unloaded replica bridge's imbalance, 0.5 % above the pins' by default.
    """
    out = vout + ripple * np.sin(2 * np.pi * t / PERIOD)
    vopen = 1.005 * vin if vopen is None else vopen
    return {
        "time": t,
        "v(clk)": clock(t),
        "v(settle)": released(t),
        "v(inp)": VDD / 2 + vin / 2 + 0 * t,
        "v(inn)": VDD / 2 - vin / 2 + 0 * t,
        "v(outp)": common + out / 2,
        "v(outn)": common - out / 2,
        "v(bp)": VDD / 2 + vopen / 2 + 0 * t,
        "v(bn)": VDD / 2 - vopen / 2 + 0 * t,
    }


def kicked(t, level, kicks, tau):
    """level, kicked by kicks[0] times level after each rising clock edge and kicks[1] after each falling one."""
    half = PERIOD / 2
    since = t % half
    rising = (t % PERIOD) >= half
    size = np.where(rising, kicks[0], kicks[1])
    kick = np.where(t >= half, size * np.exp(-since / tau), 0.0)
    return level * (1 + kick)


# ready comes 10 periods after settle falls at 1.5 periods, so ten whole
# periods from ready need at least 22
def time_grid(periods=24, points=400):
    return np.linspace(0, periods * PERIOD, periods * points + 1)


def test_gain_known_answer(tmp_path):
    t = time_grid()
    write(tmp_path / "gain_pos.txt", record(t, 5e-3, 31.0 * 5e-3 + 2e-3, ripple=0.05))
    write(tmp_path / "gain_neg.txt", record(t, -5e-3, -31.0 * 5e-3 + 2e-3, common=VDD / 2 + 0.03))
    figures = post.gain(tmp_path)
    # the 2 mV output offset cancels between the steps; the ripple averages out
    assert figures["gain"] == pytest.approx(31.0, rel=1e-4)
    assert figures["gain_bridge"] == pytest.approx(31.0 / 1.005, rel=1e-4)
    # the pins carry 1/1.005 of the open-circuit imbalance
    assert figures["loss_pct"] == pytest.approx(100 * (1 - 1 / 1.005), rel=1e-3)
    assert figures["vocm_err_mv"] == pytest.approx(30.0, rel=1e-3)
    # the +5 mV run's ripple, a 50 mV sine
    assert figures["ripple_mv"] == pytest.approx(50.0, rel=1e-3)


def test_gain_window_before_ready_fails(tmp_path):
    t = time_grid(periods=18)
    write(tmp_path / "gain_pos.txt", record(t, 5e-3, 0.16))
    write(tmp_path / "gain_neg.txt", record(t, -5e-3, -0.16))
    with pytest.raises(ValueError, match="before ready"):
        post.gain(tmp_path)


def test_gain_without_settle_fails(tmp_path):
    t = time_grid()
    for name, vin in (("gain_pos.txt", 5e-3), ("gain_neg.txt", -5e-3)):
        columns = record(t, vin, 32 * vin)
        del columns["v(settle)"]
        write(tmp_path / name, columns)
    with pytest.raises(ValueError, match="v\\(settle\\)"):
        post.gain(tmp_path)


@pytest.mark.parametrize("kicks", [(0.4, 0.1), (0.1, 0.4)])
def test_gain_edge_settling_worst_in_both_orders(tmp_path, kicks):
    t = time_grid(points=4000)
    tau = 0.3e-6
    positive = record(t, 5e-3, 0.0)
    negative = record(t, -5e-3, 0.0)
    for columns, level in ((positive, 0.16), (negative, -0.16)):
        out = kicked(t, level, kicks, tau)
        columns["v(outp)"] = VDD / 2 + out / 2
        columns["v(outn)"] = VDD / 2 - out / 2
    write(tmp_path / "gain_pos.txt", positive)
    write(tmp_path / "gain_neg.txt", negative)
    # the larger kick, 40 % of the level, decays into 0.1 % in tau ln(400)
    assert post.gain(tmp_path)["t_edge_us"] == pytest.approx(tau * np.log(400) * 1e6, rel=1e-2)


@pytest.mark.parametrize("pins, loss", [(1.002, 0.2), (0.998, 0.2)])
def test_gain_loss_is_a_magnitude(tmp_path, pins, loss):
    t = time_grid()
    write(tmp_path / "gain_pos.txt", record(t, 5e-3 * pins, 0.16, vopen=5e-3))
    write(tmp_path / "gain_neg.txt", record(t, -5e-3 * pins, -0.16, vopen=-5e-3))
    assert post.gain(tmp_path)["loss_pct"] == pytest.approx(loss, rel=1e-3)


def test_gain_kick_from_the_positive_run(tmp_path):
    t = time_grid(points=4000)
    tau = 0.3e-6
    positive = record(t, 5e-3, 0.0)
    negative = record(t, -5e-3, 0.0)
    for columns, level, kicks in ((positive, 0.16, (0.25, 0.1)), (negative, -0.16, (0.5, 0.5))):
        out = kicked(t, level, kicks, tau)
        columns["v(outp)"] = VDD / 2 + out / 2
        columns["v(outn)"] = VDD / 2 - out / 2
    write(tmp_path / "gain_pos.txt", positive)
    write(tmp_path / "gain_neg.txt", negative)
    # a quarter of 0.16 V after the rising edges; the -5 mV run's larger kicks are not read
    assert post.gain(tmp_path)["kick_mv"] == pytest.approx(40.0, rel=1e-2)


def test_gain_refuses_swapped_bridge(tmp_path):
    t = time_grid()
    write(tmp_path / "gain_pos.txt", record(t, 5e-3, 0.16, vopen=-5e-3))
    write(tmp_path / "gain_neg.txt", record(t, -5e-3, -0.16, vopen=5e-3))
    with pytest.raises(ValueError, match="open-circuit"):
        post.gain(tmp_path)


@pytest.mark.parametrize("first, second", [(0.01, -0.04), (-0.04, 0.01)])
def test_gain_common_mode_worst_in_both_orders(tmp_path, first, second):
    t = time_grid()
    write(tmp_path / "gain_pos.txt", record(t, 5e-3, 0.16, common=VDD / 2 + first))
    write(tmp_path / "gain_neg.txt", record(t, -5e-3, -0.16, common=VDD / 2 + second))
    assert post.gain(tmp_path)["vocm_err_mv"] == pytest.approx(40.0, rel=1e-3)


@pytest.mark.parametrize("pos_gain, neg_gain", [(32.64, 31.68), (31.68, 32.64)])
def test_fullscale_worst_in_both_orders(tmp_path, pos_gain, neg_gain):
    t = time_grid()
    write(tmp_path / "full_pos.txt", record(t, 10e-3, pos_gain * 10e-3))
    write(tmp_path / "full_neg.txt", record(t, -10e-3, -neg_gain * 10e-3))
    assert post.fullscale(tmp_path)["err_pct"] == pytest.approx(2.0, rel=1e-3)


def test_gain_refuses_swapped_inputs(tmp_path):
    t = time_grid()
    write(tmp_path / "gain_pos.txt", record(t, -5e-3, -0.16))
    write(tmp_path / "gain_neg.txt", record(t, 5e-3, 0.16))
    with pytest.raises(ValueError, match="wrong signs"):
        post.gain(tmp_path)


def offset_record(t, vout, ripple, xdiff, vi=0.0):
    columns = record(t, 0.0, vout, ripple=ripple)
    del columns["v(inp)"], columns["v(inn)"]
    columns["v(xdut.xp)"] = 1.1 + xdiff / 2 + 0 * t
    columns["v(xdut.xn)"] = 1.1 - xdiff / 2 + 0 * t
    columns["v(xdut.vip)"] = 1.1 + vi / 2 + 0 * t
    columns["v(xdut.vin)"] = 1.1 - vi / 2 + 0 * t
    return columns


def test_offset_known_answer(tmp_path):
    t = time_grid()
    write(tmp_path / "offset.txt", offset_record(t, -1.6e-3, 0.01, 3e-6, vi=-0.2))
    figures = post.offset(tmp_path)
    assert figures["vi_mv"] == pytest.approx(-200.0, rel=1e-6)
    assert figures["vos_uv"] == pytest.approx(50.0, rel=1e-3)
    assert figures["xdiff_uv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(10.0, rel=1e-3)
    # largest excursion of one output: half of 1.6 mV plus half of the 10 mV ripple
    assert figures["excursion_mv"] == pytest.approx(0.8 + 5.0, rel=1e-3)
    assert figures["vocm_err_mv"] == pytest.approx(0.0, abs=1e-6)


def test_offset_phase_ends_and_common_mode(tmp_path):
    # fine grid, because the square wave's steps are not ramped
    t = time_grid(points=4000)
    columns = offset_record(t, 2e-3, 0.0, 0.0)
    square = np.where((t % PERIOD) < PERIOD / 2, 6e-3, -6e-3)
    columns["v(outp)"] = VDD / 2 - 12e-3 + (2e-3 + square) / 2
    columns["v(outn)"] = VDD / 2 - 12e-3 - (2e-3 + square) / 2
    write(tmp_path / "offset.txt", columns)
    figures = post.offset(tmp_path)
    # phase 1 ends at 8 mV and phase 2 at -4 mV; the common mode sits 12 mV low
    assert figures["phase_diff_mv"] == pytest.approx(12.0, rel=1e-3)
    assert figures["vocm_err_mv"] == pytest.approx(12.0, rel=1e-3)
    assert figures["vos_uv"] == pytest.approx(2e-3 / 32 * 1e6, rel=1e-3)


def test_offset_phase_ends_before_ready_fail(tmp_path):
    t = time_grid()
    columns = offset_record(t, 0.0, 0.0, 0.0)
    columns["v(settle)"] = released(t, at=5.5 * PERIOD)
    write(tmp_path / "offset.txt", columns)
    with pytest.raises(ValueError, match="before ready"):
        post.offset(tmp_path)


def test_offset_needs_ten_whole_periods(tmp_path):
    t = time_grid(periods=9)
    write(tmp_path / "offset.txt", offset_record(t, 0.0, 0.0, 0.0))
    with pytest.raises(ValueError):
        post.offset(tmp_path)


def test_supply_known_answer(tmp_path):
    t = time_grid()
    # 100 uA drawn from vdd with 40 uA spikes in phase 2, 5 uA from vddd
    spikes = np.where((t % PERIOD) >= PERIOD / 2, 40e-6, 0.0)
    write(tmp_path / "supply.txt", {"time": t, "v(clk)": clock(t), "v(settle)": released(t),
                                    "i(vdd)": -(100e-6 + spikes), "i(vddd)": -5e-6 + 0 * t})
    assert post.supply(tmp_path)["idd_ua"] == pytest.approx(125.0, rel=1e-3)


def test_supply_window_before_ready_fails(tmp_path):
    t = time_grid(periods=14)
    write(tmp_path / "supply.txt", {"time": t, "v(clk)": clock(t), "v(settle)": released(t),
                                    "i(vdd)": -100e-6 + 0 * t, "i(vddd)": -5e-6 + 0 * t})
    with pytest.raises(ValueError, match="before ready"):
        post.supply(tmp_path)


def startup_record(t, tau=30e-6, release=2.25 * PERIOD, ready_at=6.25 * PERIOD, wake=0.5 * PERIOD):
    """Supply ramp, an output settling with tau, and chop_ctrl's pd, settle and ready at 1.2 V."""
    vdd = np.minimum(t / 10e-6, 1.0) * VDD
    out = 0.16 * (1 - np.exp(-t / tau))
    return {
        "time": t,
        "v(vdd)": vdd,
        "v(clk)": clock(t),
        "v(pd)": np.where(t < wake, np.minimum(t / 10e-6, 1.0) * 1.2, 0.0),
        "v(settle)": np.where(t < release, np.minimum(t / 10e-6, 1.0) * 1.2, 0.0),
        "v(ready)": np.where(t < ready_at, 0.0, 1.2),
        "v(outp)": VDD / 2 + out / 2,
        "v(outn)": VDD / 2 - out / 2,
        "v(xdut.xp)": 1.12 + 0 * t,
        "v(xdut.xn)": 1.12 + 0 * t,
        "v(xdut.vcmi)": 1.1 + 0 * t,
    }


def test_startup_known_answer(tmp_path):
    t = time_grid(periods=20)
    tau = 30e-6
    write(tmp_path / "startup.txt", startup_record(t, tau))
    figures = post.startup(tmp_path)
    # a whole-period average lies within 1% once the period starts after about tau ln(100)
    settled = tau * np.log(100)
    assert settled < figures["t_start_us"] * 1e-6 <= settled + 2 * PERIOD
    assert figures["xcm_dev_mv"] == pytest.approx(20.0, rel=1e-3)
    # counted from where vdd first passes 1 %, and the wake from pd's fall
    ramp = t[np.argmax(t / 10e-6 > 0.01)]
    assert figures["t_wake_us"] == pytest.approx(figures["t_start_us"] + (ramp - 0.5 * PERIOD) * 1e6, abs=0.1)
    assert figures["ready_us"] == pytest.approx((6.25 * PERIOD - ramp) * 1e6, abs=0.1)
    # the record ends on the falling edge at 20 periods, which is not seen, so
    # the last ten whole periods end at 10 to 19 periods
    rises = np.array([(k + 0.5) * PERIOD for k in range(9, 19)])
    falls = np.array([k * PERIOD for k in range(10, 20)])
    guard = 50e-9
    expected = np.abs(0.16 * (np.exp(-(falls - guard) / tau) - np.exp(-(rises - guard) / tau))).max()
    assert figures["phase_diff_mv"] == pytest.approx(expected * 1e3, rel=2e-2)


@pytest.mark.parametrize(
    "change, message",
    [
        ({"release": 10.25 * PERIOD}, "after settle's release"),
        ({"ready_at": 30 * PERIOD}, "ready is low"),
    ],
)
def test_startup_sequence_fails(tmp_path, change, message):
    t = time_grid(periods=20)
    write(tmp_path / "startup.txt", startup_record(t, **change))
    with pytest.raises(ValueError, match=message):
        post.startup(tmp_path)


def test_startup_ten_periods_after_release(tmp_path):
    t = time_grid(periods=20)
    write(tmp_path / "startup.txt", startup_record(t))
    early = post.startup(tmp_path)
    write(tmp_path / "startup.txt", startup_record(t, release=8.25 * PERIOD))
    assert post.startup(tmp_path) == pytest.approx(early, rel=1e-12)


def test_startup_window_before_release_fails(tmp_path):
    t = time_grid(periods=20)
    write(tmp_path / "startup.txt", startup_record(t, release=9.25 * PERIOD))
    with pytest.raises(ValueError, match="before"):
        post.startup(tmp_path)


@pytest.mark.parametrize("early, late", [(0.1, -0.03), (-0.1, 0.03)])
def test_startup_input_cm_one_period_after_release(tmp_path, early, late):
    # release at 2.25 periods: the period read runs from 4 to 5 periods, so the early offset is not seen
    t = time_grid(periods=20)
    columns = startup_record(t)
    columns["v(xdut.xp)"] = 1.1 + np.where(t < 3.5 * PERIOD, early, late)
    columns["v(xdut.xn)"] = 1.1 + np.where(t < 3.5 * PERIOD, early, late) + np.where(t < 5.1 * PERIOD, 0.0, 0.2)
    write(tmp_path / "startup.txt", columns)
    assert post.startup(tmp_path)["xcm_dev_mv"] == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize(
    "change, message",
    [
        ({"wake": 30 * PERIOD}, "fall exactly once"),
        ({"wake": -1.0}, "fall exactly once"),
        ({"wake": 3 * PERIOD}, "before pd falls"),
    ],
)
def test_startup_wake_fails(tmp_path, change, message):
    t = time_grid(periods=20)
    write(tmp_path / "startup.txt", startup_record(t, **change))
    with pytest.raises(ValueError, match=message):
        post.startup(tmp_path)


def test_startup_without_ready_fails(tmp_path):
    t = time_grid(periods=20)
    columns = startup_record(t)
    del columns["v(ready)"]
    write(tmp_path / "startup.txt", columns)
    with pytest.raises(ValueError, match="v\\(ready\\)"):
        post.startup(tmp_path)


def test_startup_ready_glitch_fails(tmp_path):
    t = time_grid(periods=20)
    columns = startup_record(t)
    columns["v(ready)"] = np.where((t > 3 * PERIOD) & (t < 3.1 * PERIOD), 1.2, columns["v(ready)"])
    write(tmp_path / "startup.txt", columns)
    with pytest.raises(ValueError, match="exactly once"):
        post.startup(tmp_path)


@pytest.mark.parametrize("bench", ["gain", "offset", "supply", "startup"])
def test_missing_files_fail(tmp_path, bench):
    with pytest.raises(ValueError):
        post.BENCHES[bench](tmp_path)


def test_garbled_file_fails(tmp_path):
    t = time_grid()
    write(tmp_path / "offset.txt", offset_record(t, 0.0, 0.0, 0.0))
    text = (tmp_path / "offset.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "offset.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        post.offset(tmp_path)


def test_missing_vdd_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    t = time_grid()
    write(tmp_path / "gain_pos.txt", record(t, 5e-3, 0.16))
    write(tmp_path / "gain_neg.txt", record(t, -5e-3, -0.16))
    with pytest.raises(ValueError, match="SIGNOFF_VDD"):
        post.gain(tmp_path)


def test_held_output(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis\nvod = -2.5e-03\n")
    assert post.held_output(tmp_path)["vod_mv"] == pytest.approx(2.5)
    (tmp_path / "run.log").write_text("Doing analysis\n")
    with pytest.raises(ValueError):
        post.held_output(tmp_path)


def test_fallback_operating_point_is_refused(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\nvod = 0\n")
    with pytest.raises(ValueError, match="did not converge"):
        post.check_log(tmp_path)


# ready from chop_ctrl's RTL

RTL = """module m #(
    parameter int SETTLE_PERIODS = 8,
    parameter int READY_PERIODS = 10
) ();
endmodule
"""


def test_rtl_parameter_known_answer():
    assert post.rtl_parameter("READY_PERIODS", RTL) == 10
    assert post.rtl_parameter("SETTLE_PERIODS", RTL) == 8


@pytest.mark.parametrize(
    "text",
    [
        RTL.replace("READY_PERIODS = 10", "READY = 10"),
        RTL.replace("READY_PERIODS = 10", "READY_PERIODS = 1O"),
        RTL.replace("READY_PERIODS = 10", "READY_PERIODS = 0"),
        RTL + "parameter int READY_PERIODS = 12,\n",
    ],
)
def test_rtl_parameter_missing_garbled_or_doubled_fails(text):
    with pytest.raises(ValueError):
        post.rtl_parameter("READY_PERIODS", text)


def test_ready_time_counts_falling_edges_after_release():
    t = time_grid()
    data = {"time": t, "v(settle)": released(t)}
    falls = np.arange(1, 24) * PERIOD
    release, ready = post.ready_time(data, falls, ready_periods=10)
    assert release == pytest.approx(1.5 * PERIOD, abs=PERIOD / 400)
    assert ready == pytest.approx(11 * PERIOD)


# recovery after a step

def recovery_record(t, step=14.25 * PERIOD, tau=2.5 * PERIOD, size=40e-3):
    """A square ripple of size at the step, decaying with tau, on a 320 mV output."""
    vin = np.where(t < step, 0.0, 10e-3)
    square = np.where((t % PERIOD) < PERIOD / 2, 0.5, -0.5)
    ripple = np.where(t < step, 0.0, size * np.exp(-(t - step) / tau)) * square
    out = 32 * vin + ripple
    return {
        "time": t,
        "v(clk)": clock(t),
        "v(settle)": released(t),
        "v(inp)": VDD / 2 + vin / 2,
        "v(inn)": VDD / 2 - vin / 2,
        "v(outp)": VDD / 2 + out / 2,
        "v(outn)": VDD / 2 - out / 2,
        "v(xdut.vip)": 1.1 + 0 * t,
        "v(xdut.vin)": 1.1 + 0 * t,
    }


def test_recovery_known_answer(tmp_path):
    t = time_grid(periods=34, points=2000)
    step, tau = 14.25 * PERIOD, 2.5 * PERIOD
    write(tmp_path / "recovery.txt", recovery_record(t, step, tau))
    figures = post.recovery(tmp_path)
    # phase ends differ by about 40 mV exp(-(t - step)/tau), under 1 mV after tau ln(40);
    # the first period read inside the bound ends on a falling edge
    inside = step + tau * np.log(40)
    first = np.ceil(inside / PERIOD) * PERIOD
    assert figures["t_recover_us"] == pytest.approx((first - step) * 1e6, abs=PERIOD * 1e6)
    assert figures["t_recover_us"] > tau * np.log(40) * 1e6
    assert figures["phase_diff_before_mv"] == pytest.approx(0.0, abs=1e-9)


def test_recovery_that_never_ends_fails(tmp_path):
    t = time_grid(periods=34, points=2000)
    write(tmp_path / "recovery.txt", recovery_record(t, tau=100 * PERIOD))
    with pytest.raises(ValueError, match="never recovered"):
        post.recovery(tmp_path)


def test_recovery_step_before_ready_fails(tmp_path):
    t = time_grid(periods=34, points=2000)
    write(tmp_path / "recovery.txt", recovery_record(t, step=6.25 * PERIOD))
    with pytest.raises(ValueError, match="before ready"):
        post.recovery(tmp_path)
