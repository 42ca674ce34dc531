"""towchop model: gain error, residual offset, ripple and noise from block simulations."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import held, kit, measure

BOLTZMANN = 1.380649e-23
F_CHOP = 50e3
R_ARM = 5e3
BAND = (0.1, 10.0)
HARMONICS = 199
DECKS = ("stage1", "capnet", "chop_in", "stage2")
SUMMING_LEVEL_MV = 20


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, in SI units."""

    temp_c: float
    gm1: float
    cgate: float
    a1: float
    vos1: float
    cin: float
    cfb: float
    cnode: float
    r_pseudo: float
    r_on: float
    cm: float
    a2: float
    noise_freq: np.ndarray
    noise_density: np.ndarray

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name.startswith("noise_"):
                continue
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ValueError(f"parameter {field.name} is not a finite number: {value!r}")
            if field.name not in ("temp_c", "vos1") and value <= 0:
                raise ValueError(f"parameter {field.name} must be positive, got {value!r}")
        if self.cnode <= self.cin + self.cfb:
            raise ValueError("capnet's node capacitance must exceed Cin plus Cfb")
        freq = np.asarray(self.noise_freq, dtype=float)
        density = np.asarray(self.noise_density, dtype=float)
        if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
            raise ValueError("the stage-1 noise spectrum needs matching frequency and density arrays")
        if not (np.all(np.isfinite(density)) and np.all(density > 0)):
            raise ValueError("the stage-1 noise density must be positive and finite")

    @property
    def cp(self):
        """Summing node's parasitic: capnet's own plus the pair's gates."""
        return self.cnode - self.cin - self.cfb + self.cgate

    @property
    def kelvin(self):
        return self.temp_c + 273.15


# gain

def feedback_factor(cin, cfb, cp):
    """beta = Cfb / (Cin + Cfb + Cp)"""
    return cfb / (cin + cfb + cp)


def closed_loop_gain(cin, cfb, cp, a_open):
    """G = (Cin / Cfb) / (1 + 1 / (A beta))"""
    return (cin / cfb) / (1 + 1 / (a_open * feedback_factor(cin, cfb, cp)))


def input_resistance(cin, f_chop):
    """R_in = 1 / (4 f_chop Cin) a side: each chopper edge moves Cin times the differential input."""
    return 1 / (4 * f_chop * cin)


def bridge_gain(gain, r_source, cin, f_chop):
    """G_bridge = G R_in / (R_in + R_source)"""
    r_in = input_resistance(cin, f_chop)
    return gain * r_in / (r_in + r_source)


# residual offset

def offset_injection(dq, r_source, f_chop):
    """V_os = 2 f_chop dq R_source: the mismatch charge of each chopper edge flows through the source."""
    return 2 * f_chop * dq * r_source


def offset_second_stage(vos2, a1):
    """V_os = V_os2 / A1"""
    return vos2 / a1


# ripple

def crossover(gm1, cm, beta):
    """omega_c = beta gm1 / Cm, the differential loop's unity-gain angular frequency"""
    return beta * gm1 / cm


def ripple_settled(vos1, beta, omega_c, period):
    """r_0 = (Vos1 / beta) tanh(omega_c T / 4): the loop pulls the output back within each half period."""
    return abs(vos1) / beta * math.tanh(omega_c * period / 4)


def ripple_steady(gm1, vos1, period, cm):
    """r_inf = gm1 Vos1 T / (4 Cm), once the pseudo-resistors have bled the summing nodes"""
    return gm1 * abs(vos1) * period / (4 * cm)


def correction_share(omega_c, period):
    """g = 1 - tanh(a) / a with a = omega_c T / 4: the mean of the output over a half period against its target"""
    a = omega_c * period / 4
    return 1 - math.tanh(a) / a


def ripple_approach(t, gm1, vos1, period, cm, beta, tau_pseudo):
    """r(t) = r_inf - (r_inf - r_0) exp(-(1 - g) t / tau_pr), from r_0 at settle's release"""
    omega_c = crossover(gm1, cm, beta)
    start = ripple_settled(vos1, beta, omega_c, period)
    steady = ripple_steady(gm1, vos1, period, cm)
    rate = (1 - correction_share(omega_c, period)) / tau_pseudo
    return steady - (steady - start) * np.exp(-rate * np.asarray(t, dtype=float))


# linearity

def transfer(vin, cin, cfb, cp, a1, levels, a2):
    """V_out(V_in) from V_in = ((Cin + Cfb + Cp) V_d(V_out) + Cfb V_out) / Cin, V_d = integral of dV / (A1 A2(V))

    levels and a2 are stage2's differential output levels and its DC gain at
    each, from a block sweep; V_out must stay inside the swept levels.
    """
    levels = np.asarray(levels, dtype=float)
    a2 = np.asarray(a2, dtype=float)
    if levels.ndim != 1 or levels.shape != a2.shape or len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("stage2's levels must increase and match its gains")
    if not (np.all(np.isfinite(a2)) and np.all(a2 > 0)):
        raise ValueError("stage2's gain must be positive and finite")
    grid = np.linspace(levels[0], levels[-1], 4001)
    slope = 1 / (a1 * np.interp(grid, levels, a2))
    error = np.concatenate([[0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * np.diff(grid))])
    error -= np.interp(0, grid, error)
    inputs = ((cin + cfb + cp) * error + cfb * grid) / cin
    vin = np.asarray(vin, dtype=float)
    if np.any(vin < inputs[0]) or np.any(vin > inputs[-1]):
        raise ValueError("the input drives the output outside stage2's swept levels")
    return np.interp(vin, inputs, grid)


def nonlinearity(vin, vout):
    """Largest distance of V_out from the line through its end points, over the end points' span"""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    line = vout[0] + (vout[-1] - vout[0]) * (vin - vin[0]) / (vin[-1] - vin[0])
    return float(np.max(np.abs(vout - line)) / abs(vout[-1] - vout[0]))


# noise, V^2/Hz referred to the bridge, differential

def resistor_noise(r, kelvin):
    """S = 4 k T R"""
    return 4 * BOLTZMANN * kelvin * r


def bridge_noise(r_arm, kelvin):
    """S = 2 x 4 k T (R_arm / 2): each output of the bridge sees two arms in parallel"""
    return 2 * resistor_noise(r_arm / 2, kelvin)


def chopper_noise(r_on, kelvin):
    """S = 2 x 4 k T R_on, one closed switch in each input"""
    return 2 * resistor_noise(r_on, kelvin)


def divider(cin, cfb, cp):
    """(Cin + Cfb + Cp) / Cin, from the first stage's gates back to the bridge"""
    return (cin + cfb + cp) / cin


def pseudo_resistor_noise(r_pseudo, cin, freq, kelvin):
    """S = 2 x 4 k T / R_pr / (2 pi f Cin)^2: each summing node's noise current through Cin"""
    return 2 * 4 * BOLTZMANN * kelvin / r_pseudo / (2 * math.pi * freq * cin) ** 2


def fold_weights(harmonics=HARMONICS):
    """w_n = 8 / (pi^2 n^2) for odd n up to harmonics; the weights add up to 1"""
    n = np.arange(1, harmonics + 1, 2)
    return n, 8 / (math.pi**2 * n**2)


def folded(freq, density, f_chop, harmonics=HARMONICS):
    """S_base = sum over odd n of 8 / (pi^2 n^2) S(n f_chop)

    density is in V^2/Hz, interpolated on log-log axes. Harmonics above the
    last frequency take its value, which is the white floor there.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq[0] > f_chop:
        raise ValueError(f"the spectrum starts at {freq[0]:g} Hz, above the chopper frequency")
    n, weights = fold_weights(harmonics)
    at = np.minimum(n * f_chop, freq[-1])
    values = np.exp(np.interp(np.log(at), np.log(freq), np.log(density)))
    tail = 1 - weights.sum()
    return float(np.sum(weights * values) + tail * density[-1])


def noise_terms(p, f_chop=F_CHOP):
    """Chopped in-band density of each source, V^2/Hz at the bridge."""
    cp = p.cp
    stage = np.asarray(p.noise_density, dtype=float) ** 2 * divider(p.cin, p.cfb, cp) ** 2
    n, weights = fold_weights()
    pseudo = sum(w * pseudo_resistor_noise(p.r_pseudo, p.cin, k * f_chop, p.kelvin) for k, w in zip(n, weights))
    return {
        "bridge": bridge_noise(R_ARM, p.kelvin),
        "chop_in": chopper_noise(p.r_on, p.kelvin),
        "stage1": folded(p.noise_freq, stage, f_chop),
        "pseudo_r": pseudo,
    }


def held_density(p, f0=F_CHOP):
    """The same sources at f0 without folding, as a held .noise sees them."""
    stage = np.asarray(p.noise_density, dtype=float) ** 2 * divider(p.cin, p.cfb, p.cp) ** 2
    return (
        bridge_noise(R_ARM, p.kelvin)
        + chopper_noise(p.r_on, p.kelvin)
        + measure._log_interp(f0, p.noise_freq, stage, "stage-1 noise")
        + pseudo_resistor_noise(p.r_pseudo, p.cin, f0, p.kelvin)
    )


def band_noise(density, band=BAND):
    """V_rms = sqrt(S_base (f_high - f_low)): the chopped in-band density is flat"""
    low, high = band
    return math.sqrt(density * (high - low))


def figures(p, vn_transistor=None, f_chop=F_CHOP):
    """Every figure of the model at one corner."""
    period = 1 / f_chop
    cp = p.cp
    beta = feedback_factor(p.cin, p.cfb, cp)
    gain = closed_loop_gain(p.cin, p.cfb, cp, p.a1 * p.a2)
    omega_c = crossover(p.gm1, p.cm, beta)
    tau = p.r_pseudo * (p.cin + p.cfb + cp)
    density = sum(noise_terms(p, f_chop).values())
    result = {
        "gain_model": gain,
        "gain_err_pct": (gain / (p.cin / p.cfb) - 1) * 100,
        "gain_bridge_model": bridge_gain(gain, R_ARM / 2, p.cin, f_chop),
        "fc_model_khz": omega_c / (2 * math.pi) / 1e3,
        "tau_pr_ms": tau * 1e3,
        "ripple_per_mv": ripple_settled(1e-3, beta, omega_c, period) * 1e3,
        "ripple_steady_per_mv": ripple_steady(p.gm1, 1e-3, period, p.cm) * 1e3,
        "vn_model_nv": math.sqrt(density) * 1e9,
        "vn_held_model_nv": math.sqrt(held_density(p, f_chop)) * 1e9,
        "vn_lf_uvrms": band_noise(density) * 1e6,
    }
    if vn_transistor is not None:
        result["vn_transistor_nv"] = vn_transistor * 1e9
        result["noise_err_db"] = abs(20 * math.log10(math.sqrt(density) / vn_transistor))
    return result


# block simulations

def read_figures(log, names):
    """'name = value' lines of an ngspice log; each name exactly once and finite."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([a-z0-9_]+) = (\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the log has no {', '.join(missing)}")
    return found


def compose(deck, header, netlist):
    lines = (kit.ROOT / "benches" / "model" / f"{deck}.sp").read_text().splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"benches/model/{deck}.sp has no title line")
    return "\n".join([lines[0], header, netlist, *lines[1:]]) + "\n"


def simulate(header, netlist, folder, temp_c, runner=None):
    """Run the four block decks in folder and gather the parameters."""
    folder = Path(folder)
    runner = runner or held_ngspice
    for deck in DECKS:
        runner(folder / deck, compose(deck, header, netlist))
    return gather(folder, temp_c)


def gather(folder, temp_c):
    """Parameters from the logs and the noise file of a finished set of block runs."""
    folder = Path(folder)
    logs = {deck: (folder / deck / "run.log").read_text() for deck in DECKS}
    s1 = read_figures(logs["stage1"], ["gm1_us", "cgate_ff", "unbalance_na", "a1"])
    cap = read_figures(logs["capnet"], ["xdc_mv", "r_pr_gohm", "cin_pf", "cfb_pf", "cnode_pf"])
    if abs(cap["xdc_mv"]) > SUMMING_LEVEL_MV:
        raise ValueError(f"capnet's summing node sits {cap['xdc_mv']:.1f} mV off vcmi in the operating point")
    sw = read_figures(logs["chop_in"], ["r_on"])
    s2 = read_figures(logs["stage2"], ["a2", "cm_pf"])
    spectrum = measure.read_wrdata(folder / "stage1" / "stage1_noise.txt", ["inoise_spectrum"])
    gm1 = s1["gm1_us"] * 1e-6
    return Parameters(
        temp_c=temp_c,
        gm1=gm1,
        cgate=s1["cgate_ff"] * 1e-15,
        a1=s1["a1"],
        vos1=s1["unbalance_na"] * 1e-9 / gm1,
        cin=cap["cin_pf"] * 1e-12,
        cfb=cap["cfb_pf"] * 1e-12,
        cnode=cap["cnode_pf"] * 1e-12,
        r_pseudo=cap["r_pr_gohm"] * 1e9,
        r_on=sw["r_on"],
        cm=s2["cm_pf"] * 1e-12,
        a2=s2["a2"],
        noise_freq=spectrum["frequency"],
        noise_density=spectrum["inoise_spectrum"],
    )


def swing(header, netlist, folder, runner=None):
    """stage2's differential output levels and DC gain at each, from benches/model/stage2_swing.sp."""
    runner = runner or held_ngspice
    log = runner(Path(folder) / "stage2_swing", compose("stage2_swing", header, netlist))
    points = re.findall(r"^swing_(\d+) = (\S+) a2 = (\S+)\s*$", log, re.M)
    if len(points) != 11 or sorted(int(k) for k, _, _ in points) != list(range(11)):
        raise ValueError(f"stage2_swing printed {len(points)} of its 11 levels")
    levels, gains = zip(*sorted((float(level), float(gain)) for _, level, gain in points))
    return np.array(levels), np.array(gains)


def held_ngspice(folder, text):
    held.ngspice(Path(folder), text)
    return (Path(folder) / "run.log").read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1
    try:
        parameters = simulate(header, netlist, run_dir / "blocks", temp_c)
        transistor = held.run("benches/noise.sp", "noise", header, netlist, run_dir / "transistor")
        result = figures(parameters, transistor["vn_nv"] * 1e-9)
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
