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


# block runs

LOGS = {
    "stage1": "gm1_us = 300\ncgate_ff = 220\nunbalance_na = -150\na1 = 27000\n",
    "capnet": "xdc_mv = 0.5\nr_pr_gohm = 1.2\ncin_pf = 8\ncfb_pf = 0.25\ncnode_pf = 8.45\n",
    "chop_in": "r_on = 200\n",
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
    assert p.noise_density[-1] == pytest.approx(1e-8)


def test_gather_refuses_a_summing_node_off_vcmi(tmp_path):
    write_runs(tmp_path, LOGS | {"capnet": LOGS["capnet"].replace("xdc_mv = 0.5", "xdc_mv = 450")})
    with pytest.raises(ValueError):
        model.gather(tmp_path, 27.0)


def test_gather_fails_without_a_log(tmp_path):
    write_runs(tmp_path, {deck: text for deck, text in LOGS.items() if deck != "chop_in"})
    with pytest.raises(OSError):
        model.gather(tmp_path, 27.0)
