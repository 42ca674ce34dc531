import math

import numpy as np
import pytest

from towchop import model

T_CHOP = 1 / model.F_CHOP


def parameters(**changes):
    freq = np.logspace(3, 7, 41)
    values = dict(
        temp_c=27.0,
        gm1=300e-6,
        cgate=220e-15,
        a1=27000.0,
        vos1=1e-3,
        cin=8e-12,
        cfb=0.25e-12,
        cnode=8.45e-12,
        cpf=0.25e-12,
        cplate=0.2e-12,
        r_pseudo=1e9,
        r_on=200.0,
        cm=29.4e-12,
        a2=100.0,
        noise_freq=freq,
        noise_density=np.full_like(freq, 10e-9),
    )
    values.update(changes)
    return model.Parameters(**values)


# folding

def test_fold_weights_add_up_to_one():
    _, weights = model.fold_weights(20001)
    assert weights.sum() == pytest.approx(1, abs=1e-4)
    assert weights[0] == pytest.approx(8 / math.pi**2)


def test_white_noise_folds_to_itself():
    freq = np.logspace(3, 7, 41)
    assert model.folded(freq, np.full_like(freq, 4e-17), 50e3) == pytest.approx(4e-17, rel=1e-9)


def test_flicker_at_the_chopper_frequency_folds_with_odd_harmonic_weights():
    # K/f with K/f_chop = 1: the sum of 8/(pi^2 n^3) over odd n is 8/pi^2 * 7/8 * zeta(3)
    freq = np.logspace(3, 9, 121)
    density = 50e3 / freq
    expected = 8 / math.pi**2 * 7 / 8 * 1.2020569
    assert model.folded(freq, density, 50e3, harmonics=20001) == pytest.approx(expected, rel=1e-3)


def test_fold_refuses_a_spectrum_that_starts_above_the_chopper():
    freq = np.logspace(5, 7, 11)
    with pytest.raises(ValueError):
        model.folded(freq, np.ones_like(freq), 50e3)


# ripple

def test_steady_ripple_formula():
    # 300 uS, 1 mV, 20 us, 30 pF: 300e-6 * 1e-3 * 20e-6 / 120e-12 = 50 mV
    assert model.ripple_steady(300e-6, 1e-3, 20e-6, 30e-12) == pytest.approx(50e-3, rel=1e-12)
    assert model.ripple_steady(300e-6, -1e-3, 20e-6, 30e-12) == pytest.approx(50e-3, rel=1e-12)


def test_settled_ripple_is_the_open_loop_ripple_for_a_slow_loop():
    beta, gm1, cm = 1 / 33, 300e-6, 30e-12
    slow = gm1 / 1000
    omega = model.crossover(slow, cm, beta)
    assert model.ripple_settled(1e-3, beta, omega, T_CHOP) == pytest.approx(
        model.ripple_steady(slow, 1e-3, T_CHOP, cm), rel=1e-5
    )


def test_ripple_approach_runs_from_the_settled_to_the_steady_value():
    beta, gm1, cm, tau = 1 / 33, 300e-6, 30e-12, 10e-3
    times = [0, 1e3]
    start, end = model.ripple_approach(times, gm1, 1e-3, T_CHOP, cm, beta, tau)
    omega = model.crossover(gm1, cm, beta)
    assert start == pytest.approx(model.ripple_settled(1e-3, beta, omega, T_CHOP))
    assert end == pytest.approx(model.ripple_steady(gm1, 1e-3, T_CHOP, cm))
    assert end > 1.5 * start


def test_correction_share_of_a_fast_loop_is_near_one():
    assert model.correction_share(1e9, T_CHOP) == pytest.approx(1 - 1 / 5000, rel=1e-9)
    assert model.correction_share(1e-3, T_CHOP) == pytest.approx(0, abs=1e-6)


# gain

def test_gain_error_for_given_capacitors_and_loop_gain():
    # beta = 1/40, A = 4000: G = 32 / (1 + 40/4000) = 32 / 1.01
    gain = model.closed_loop_gain(8e-12, 0.25e-12, 1.75e-12, 4000)
    assert gain == pytest.approx(32 / 1.01, rel=1e-12)


def test_bridge_gain_with_the_switched_input_resistance():
    # 8 pF at 50 kHz: 625 kohm a side; 2.5 kohm source takes 0.398 %
    assert model.input_resistance(8e-12, 50e3) == pytest.approx(625e3)
    assert model.bridge_gain(32, 2.5e3, 8e-12, 50e3) == pytest.approx(32 * 625 / 627.5)



def test_boost_leaves_the_plate_and_cpf_to_the_bridge():
    # 8 pF of Cin, 0.25 pF of Cpf at G = 32 and 0.1 pF of plate: 0.35 pF switched
    assert model.switched_capacitance(8e-12, 0.1e-12, 0.25e-12, 32) == pytest.approx(0.35e-12)
    # without Cpf the plate adds to Cin
    assert model.switched_capacitance(8e-12, 0.1e-12, 0, 32) == pytest.approx(8.1e-12)
    # the wrong output on Cpf: the bridge also supplies G + 1 units
    assert model.switched_capacitance(8e-12, 0.1e-12, -0.25e-12, 32) == pytest.approx(16.35e-12)


def test_bridge_loss_known_answers():
    # 8 pF: 625 kohm against 2.5 kohm, 0.398 %; 0.35 pF: 14.3 Mohm, 0.0175 %
    assert model.bridge_loss(2.5e3, 8e-12, 50e3) == pytest.approx(2.5 / 627.5)
    assert model.bridge_loss(2.5e3, 0.35e-12, 50e3) == pytest.approx(2.5e3 / (2.5e3 + 1 / (4 * 50e3 * 0.35e-12)))
    assert model.bridge_loss(2.5e3, 0.35e-12, 50e3) == pytest.approx(1.75e-4, rel=1e-3)


def test_bridge_loss_refuses_an_overboost():
    with pytest.raises(ValueError, match="not positive"):
        model.bridge_loss(2.5e3, model.switched_capacitance(8e-12, 0, 0.5e-12, 32), 50e3)


def test_boost_loop_gain_known_answers():
    # one unit of 32: 32/33 with no plate parasitic, lower with it
    assert model.boost_loop_gain(0.25e-12, 32, 8e-12, 0) == pytest.approx(32 / 33)
    assert model.boost_loop_gain(0.25e-12, 32, 8e-12, 0.25e-12) == pytest.approx(32 / 34)
    # two units: the loop gains more than it loses
    assert model.boost_loop_gain(0.5e-12, 32, 8e-12, 0.1e-12) == pytest.approx(16 / 8.6)
    # the wrong output on Cpf turns the loop negative
    assert model.boost_loop_gain(-0.25e-12, 32, 8e-12, 0) == pytest.approx(-32 / 33)


# noise terms

def test_bridge_noise_of_four_5k_arms_at_300_k():
    # a 5 kohm differential source: 9.1 nV/rtHz at 300 K
    assert math.sqrt(model.bridge_noise(5e3, 300)) == pytest.approx(9.10e-9, rel=2e-3)


def test_stage_noise_is_referred_through_the_divider():
    p = parameters()
    terms = model.noise_terms(p)
    ratio = (p.cin + p.cfb + p.cp) / p.cin
    assert terms["stage1"] == pytest.approx((10e-9 * ratio) ** 2, rel=1e-9)


def test_band_noise_of_a_flat_density():
    assert model.band_noise((10e-9) ** 2) == pytest.approx(10e-9 * math.sqrt(9.9))


def test_noise_error_is_a_magnitude_in_db():
    p = parameters()
    density = math.sqrt(sum(model.noise_terms(p).values()))
    low = model.figures(p, density / 2)["noise_err_db"]
    high = model.figures(p, density * 2)["noise_err_db"]
    assert low == pytest.approx(6.0206, rel=1e-4)
    assert high == pytest.approx(6.0206, rel=1e-4)


# parameters

def test_missing_parameter_fails():
    values = dict(temp_c=27.0, gm1=300e-6)
    with pytest.raises(TypeError):
        model.Parameters(**values)


@pytest.mark.parametrize("name, value", [("gm1", float("nan")), ("cin", -1e-12), ("cm", "29p"), ("r_on", 0.0)])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(ValueError):
        parameters(**{name: value})


def test_node_capacitance_below_the_capacitors_fails():
    with pytest.raises(ValueError):
        parameters(cnode=8.0e-12)


# log reading

def test_read_figures_known_answer():
    log = "noise\ngm1_us = 309.075\nNote: x\ncgate_ff = 2.2e+02\n"
    assert model.read_figures(log, ["gm1_us", "cgate_ff"]) == {"gm1_us": 309.075, "cgate_ff": 220.0}


@pytest.mark.parametrize(
    "log",
    [
        "gm1_us = 309\n",
        "gm1_us = 309\ngm1_us = 310\ncgate_ff = 1\n",
        "gm1_us = 3o9\ncgate_ff = 1\n",
        "gm1_us = nan\ncgate_ff = 1\n",
    ],
)
def test_read_figures_fails_on_missing_doubled_or_garbled_lines(log):
    with pytest.raises(ValueError):
        model.read_figures(log, ["gm1_us", "cgate_ff"])


# linearity

def test_transfer_with_a_flat_stage2_gain_is_a_line():
    levels = np.linspace(-0.5, 0.5, 11)
    vin = np.linspace(-10e-3, 10e-3, 21)
    vout = model.transfer(vin, 8e-12, 0.25e-12, 0.2e-12, 1e4, levels, np.full(11, 100.0))
    assert model.nonlinearity(vin, vout) == pytest.approx(0, abs=1e-9)
    # G = 32 / (1 + 1 / (A beta)) with beta = 0.25 / 8.45
    assert vout[-1] / vin[-1] == pytest.approx(32 / (1 + 8.45 / 0.25 / 1e6), rel=1e-6)


def test_transfer_bends_where_stage2_loses_gain():
    levels = np.linspace(-0.5, 0.5, 11)
    gains = np.where(np.abs(levels) > 0.25, 1.0, 100.0)
    vin = np.linspace(-10e-3, 10e-3, 21)
    bent = model.nonlinearity(vin, model.transfer(vin, 8e-12, 0.25e-12, 0.2e-12, 10.0, levels, gains))
    flat = model.nonlinearity(vin, model.transfer(vin, 8e-12, 0.25e-12, 0.2e-12, 10.0, levels, np.full(11, 100.0)))
    assert bent > 1e-3 > flat


def test_nonlinearity_known_answer():
    vin = np.array([0.0, 1.0, 2.0])
    assert model.nonlinearity(vin, np.array([0.0, 1.1, 2.0])) == pytest.approx(0.05)
    assert model.nonlinearity(vin, np.array([0.0, 0.9, 2.0])) == pytest.approx(0.05)


def test_transfer_refuses_an_input_beyond_the_swept_levels():
    levels = np.linspace(-0.1, 0.1, 11)
    with pytest.raises(ValueError):
        model.transfer([10e-3], 8e-12, 0.25e-12, 0.2e-12, 1e4, levels, np.full(11, 100.0))


def test_transfer_refuses_unsorted_levels():
    with pytest.raises(ValueError):
        model.transfer([0.0], 8e-12, 0.25e-12, 0.2e-12, 1e4, [0.1, -0.1], [100.0, 100.0])



def test_figures_give_the_boost_loop_gain_and_loss():
    p = parameters(a1=1e9)
    found = model.figures(p)
    gain = found["gain_model"]
    # 0.25 pF x G over 8.45 pF; the bridge supplies 0.45 pF + 0.25 pF (1 - G) + 8 pF of switched charge
    assert found["boost_loop_gain"] == pytest.approx(0.25 * gain / 8.45)
    switched = 8e-12 + 0.2e-12 + 0.25e-12 * (1 - gain)
    r_in = 1 / (4 * model.F_CHOP * switched)
    assert found["loss_model_pct"] == pytest.approx(100 * 2.5e3 / (2.5e3 + r_in))
    assert found["gain_bridge_model"] == pytest.approx(gain * (1 - found["loss_model_pct"] / 100))


# block runs

LOGS = {
    "stage1": "gm1_us = 300\ncgate_ff = 220\nunbalance_na = -150\na1 = 27000\n",
    "capnet": "xdc_mv = 0.5\nr_pr_gohm = 1.2\ncin_pf = 8\ncfb_pf = 0.25\ncnode_pf = 8.45\ncpf_pf = 0.25\ncplate_pf = 0.05\n",
    "chop_in": "r_on = 200\ncplate_ff = 120\n",
    "stage2": "a2 = 107\ncm_pf = 29.4\n",
}
NOISE = "frequency inoise_spectrum\n1000 2e-8\n1e7 1e-8\n"


def write_runs(folder, logs=LOGS):
    for deck, text in logs.items():
        (folder / deck).mkdir(parents=True)
        (folder / deck / "run.log").write_text(text)
    (folder / "stage1" / "stage1_noise.txt").write_text(NOISE)


def test_gather_known_answer(tmp_path):
    write_runs(tmp_path)
    p = model.gather(tmp_path, 27.0)
    assert p.vos1 == pytest.approx(-0.5e-3)
    assert p.cp == pytest.approx(0.2e-12 + 0.22e-12)
    assert p.r_pseudo == pytest.approx(1.2e9)
    # the plate's parasitic is capnet's and chop_in's together
    assert p.cplate == pytest.approx(0.17e-12)
    assert p.cpf == pytest.approx(0.25e-12)
    assert p.noise_density[-1] == pytest.approx(1e-8)


def test_gather_refuses_a_summing_node_off_vcmi(tmp_path):
    write_runs(tmp_path, LOGS | {"capnet": LOGS["capnet"].replace("xdc_mv = 0.5", "xdc_mv = 450")})
    with pytest.raises(ValueError):
        model.gather(tmp_path, 27.0)


def test_gather_fails_without_a_log(tmp_path):
    write_runs(tmp_path, {deck: text for deck, text in LOGS.items() if deck != "chop_in"})
    with pytest.raises(OSError):
        model.gather(tmp_path, 27.0)


# ripple-reduction loop

def test_loop_share_known_answer():
    # 2 x 2.5 uS x 1 pF x tanh(1) / (1/35 x 300 uS x 2 pF) = 0.2221
    share = model.loop_share(2.5e-6, 1e-12, 2e-12, 1 / 35, 300e-6, 4 / T_CHOP, T_CHOP)
    assert share == pytest.approx(2 * 2.5e-6 * 1e-12 * math.tanh(1) * 35 / (300e-6 * 2e-12), rel=1e-12)
    assert share == pytest.approx(0.2221, abs=1e-4)


def test_loop_share_grows_with_gm3_and_falls_with_cint():
    base = model.loop_share(2.5e-6, 1e-12, 2e-12, 1 / 35, 300e-6, 3e5, T_CHOP)
    assert model.loop_share(5e-6, 1e-12, 2e-12, 1 / 35, 300e-6, 3e5, T_CHOP) == pytest.approx(2 * base)
    assert model.loop_share(2.5e-6, 1e-12, 4e-12, 1 / 35, 300e-6, 3e5, T_CHOP) == pytest.approx(base / 2)


def test_loop_time_constant_of_a_share_of_one_minus_one_over_e():
    assert model.loop_time_constant(1 - 1 / math.e, T_CHOP) == pytest.approx(T_CHOP / 2)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.1, 1.5])
def test_loop_time_constant_refuses_a_share_outside_zero_to_one(share):
    with pytest.raises(ValueError):
        model.loop_time_constant(share, T_CHOP)


def test_ripple_after_and_half_periods_to_agree():
    # 64 mV halved each half period: 1 mV after 6
    assert model.ripple_after(64e-3, 0.5, 6) == pytest.approx(1e-3)
    assert model.ripple_after(-64e-3, 0.5, 6) == pytest.approx(1e-3)
    assert model.half_periods_to(64e-3, 0.5, 1e-3) == 6
    assert model.half_periods_to(64e-3, 0.5, 0.99e-3) == 7
    assert model.half_periods_to(0.5e-3, 0.5, 1e-3) == 0


def test_residual_ripple_of_the_integrator_error_keeps_its_sign():
    assert model.ripple_residual_offset(0.3e-3, 0.36, 1e6) == pytest.approx(0.30036e-3)
    assert model.ripple_residual_offset(-0.3e-3, 0.36, 1e6) == pytest.approx(0.29964e-3)
    assert model.ripple_residual_offset(0, 0.36, 1000) == pytest.approx(0.36e-3)


def test_residual_ripple_of_injection_is_half_a_mv_a_fc_on_one_pf():
    assert model.ripple_residual_injection(1e-15, 1e-12) == pytest.approx(0.5e-3)
    assert model.ripple_residual_injection(-2e-15, 1e-12) == pytest.approx(1e-3)


def test_pelgrom_and_pair_offset():
    assert model.pelgrom_sigma(4.5e-3, 800) == pytest.approx(4.5e-3 / math.sqrt(800))
    # pair alone: sqrt(2) sigma; load with gm ratio 0.5 and the same sigma adds a quarter
    single = model.pelgrom_sigma(4.5e-3, 100)
    assert model.pair_offset_sigma(4.5e-3, 100, 7e-3, 1e12, 0.3) == pytest.approx(math.sqrt(2) * single, rel=1e-6)
    assert model.pair_offset_sigma(4.5e-3, 100, 4.5e-3, 100, 0.5) == pytest.approx(
        math.sqrt(2 * single**2 * 1.25), rel=1e-12
    )


def test_injection_mismatch_known_answer():
    # 2 fF of gate, 7 mV um over 0.3 um2: 2e-15 x 12.78 mV / sqrt(2)
    assert model.injection_mismatch(2e-15, 7e-3, 0.3) == pytest.approx(2e-15 * 7e-3 / math.sqrt(0.3) / math.sqrt(2))


CELL = """* a cell
.subckt demo a b
XMA1 a g s s sg13_hv_pmos w=80u l=5u ng=4   $ pair
XMA2 a g s s sg13_hv_pmos w=80u l=5u ng=4
XMF f n 0 0 sg13_hv_nmos w=6u l=80u ng=4
XC a b cap_cmim w=12.9u l=12.9u
.ends
"""


def test_device_area_sums_the_named_instances():
    assert model.device_area(CELL, ["XMA1", "XMA2"]) == pytest.approx(800)
    assert model.device_area(CELL, ["XMF"]) == pytest.approx(480)


@pytest.mark.parametrize(
    "text, names",
    [
        (CELL, ["XMB1"]),
        (CELL + "XMF f n 0 0 sg13_hv_nmos w=6u l=80u\n", ["XMF"]),
        (CELL.replace("w=6u l=80u", "w=6u"), ["XMF"]),
        (CELL.replace("w=6u l=80u", "w=6q l=80u"), ["XMF"]),
    ],
)
def test_device_area_fails_on_missing_doubled_or_garbled_instances(text, names):
    with pytest.raises(ValueError):
        model.device_area(text, names)


RRL_LOG = """gm3_us = 2.6
cs_pf = 1.0
cgate_switch_ff = 3.4
cint_pf = 2.0
a_int = 1e6
gm_int_pair_us = 20
gm_int_fixed_us = 3.6
gm_int_steered_us = 1.4
gm_int_source_us = 1.25
"""
AREAS = {"stage1_pair": 150, "stage1_load": 240, "int_pair": 800, "int_fixed": 480, "int_steered": 45,
         "int_source": 32, "rrl_switch": 0.3}


def write_loop(folder, rrl=RRL_LOG, stage1=LOGS["stage1"] + "gm_load_us = 60\n"):
    for deck, text in (("rrl", rrl), ("stage1", stage1)):
        (folder / deck).mkdir(parents=True, exist_ok=True)
        (folder / deck / "run.log").write_text(text)


def loop(**changes):
    values = dict(gm3=2.6e-6, cs=1e-12, cint=2e-12, a_int=1e6, cgate_switch=3.4e-15, gm_load=60e-6,
                  gm_int_pair=20e-6, gm_int_fixed=3.6e-6, gm_int_steered=1.4e-6, gm_int_source=1.25e-6,
                  areas=dict(AREAS))
    values.update(changes)
    return model.Loop(**values)


def test_gather_loop_known_answer(tmp_path, monkeypatch):
    write_loop(tmp_path)
    monkeypatch.setattr(model, "cell_areas", lambda read=None: dict(AREAS))
    found = model.gather_loop(tmp_path)
    assert found.gm3 == pytest.approx(2.6e-6)
    assert found.cint == pytest.approx(2e-12)
    assert found.gm_load == pytest.approx(60e-6)


def test_gather_loop_fails_without_the_load_transconductance(tmp_path, monkeypatch):
    write_loop(tmp_path, stage1=LOGS["stage1"])
    monkeypatch.setattr(model, "cell_areas", lambda read=None: dict(AREAS))
    with pytest.raises(ValueError):
        model.gather_loop(tmp_path)


@pytest.mark.parametrize("name, value", [("gm3", 0.0), ("cint", float("inf")), ("a_int", -5.0)])
def test_garbled_loop_parameter_fails(name, value):
    with pytest.raises(ValueError):
        loop(**{name: value})


def test_loop_without_an_area_fails():
    with pytest.raises(ValueError):
        loop(areas={key: value for key, value in AREAS.items() if key != "int_pair"})


def test_loop_figures_follow_the_equations():
    p = parameters()
    found = model.loop_figures(p, loop(), ready_periods=8)
    beta = model.feedback_factor(p.cin, p.cfb, p.cp)
    omega = model.crossover(p.gm1, p.cm, beta)
    share = model.loop_share(2.6e-6, 1e-12, 2e-12, beta, p.gm1, omega, T_CHOP)
    assert found["k_rrl"] == pytest.approx(share)
    sigma = model.pair_offset_sigma(4.5e-3, 150, 7e-3, 240, 60e-6 / p.gm1)
    start = model.ripple_settled(4 * sigma, beta, omega, T_CHOP)
    assert found["ripple_start_mv"] == pytest.approx(start * 1e3)
    assert found["ripple_ready_mv"] == pytest.approx(start * (1 - share) ** 15 * 1e3)
    assert found["ready_periods_needed"] == math.ceil((model.half_periods_to(start, share, 1e-3) + 1) / 2)


def test_loop_figures_need_more_periods_with_a_weaker_transconductor():
    p = parameters()
    strong = model.loop_figures(p, loop(gm3=3e-6), ready_periods=8)
    weak = model.loop_figures(p, loop(gm3=1.5e-6), ready_periods=8)
    assert weak["ready_periods_needed"] > strong["ready_periods_needed"]
    assert weak["ripple_ready_mv"] > strong["ripple_ready_mv"]
