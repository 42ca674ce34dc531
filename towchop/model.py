"""towchop model: gain error, residual offset, ripple and noise from block simulations."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import held, kit, measure, post

BOLTZMANN = 1.380649e-23
F_CHOP = 50e3
R_ARM = 5e3
BAND = (0.1, 10.0)
HARMONICS = 199
AMPLIFIER_DECKS = ("stage1", "capnet", "chop_in", "stage2")
DECKS = AMPLIFIER_DECKS + ("rrl",)
SUMMING_LEVEL_MV = 20

# the kit's mismatch of delvto, V um
A_VT_NMOS = 7e-3
A_VT_PMOS = 4.5e-3

# ready is judged on a 4-sigma die, which must be within 1 mV of ripple
READY_SIGMAS = 4
READY_RIPPLE = 1e-3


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
    cpf: float
    cplate: float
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
            if field.name not in ("temp_c", "vos1", "cpf") and value <= 0:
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


def switched_capacitance(cin, cplate, cpf, gain):
    """C_sw = Cin + Cplate + |Cpf| - G Cpf, the charge per volt that the bridge moves at an edge.

    Cpf's far side follows the output, G times the plate's step, so with G Cpf near
    Cin the bridge only supplies Cplate + Cpf. A negative Cpf (the wrong output on
    the plate) adds G |Cpf| instead.
    """
    return cin + cplate + abs(cpf) - gain * cpf


def bridge_loss(r_source, c_switched, f_chop):
    """1 - V_pins / V_open = R_source / (R_source + R_in), R_in from the switched capacitance"""
    if c_switched <= 0:
        raise ValueError("the boost returns more charge than the bridge moves: switched capacitance not positive")
    r_in = input_resistance(c_switched, f_chop)
    return r_source / (r_source + r_in)


def boost_loop_gain(cpf, gain, cin, cplate):
    """Cpf G / (Cin + Cplate + |Cpf|): the plate's own step, returned through the output and Cpf

    Cpf carries its sign: negative when chop_pf puts the wrong output on the plate.
    """
    return cpf * gain / (cin + cplate + abs(cpf))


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


# ripple-reduction loop

def loop_share(gm3, cs, cint, beta, gm1, omega_c, period):
    """k = 2 Gm3 Cs tanh(omega_c T / 4) / (beta gm1 Cint), the share of the error removed each half period

    A residual offset current gm1 Vos leaves a settled ripple r = (Vos / beta)
    tanh(omega_c T / 4). Each half period Cs passes Cs r a side, which moves vi
    by 2 Cs r / Cint and the cancelling current by Gm3 times that.
    """
    return 2 * gm3 * cs * math.tanh(omega_c * period / 4) / (beta * gm1 * cint)


def loop_time_constant(share, period):
    """tau = (T / 2) / -ln(1 - k): the error falls by 1 - k each half period"""
    if not 0 < share < 1:
        raise ValueError(f"the loop's share per half period must lie between 0 and 1, got {share!r}")
    return period / 2 / -math.log(1 - share)


def ripple_after(ripple_start, share, half_periods):
    """r_n = r_0 (1 - k)^n"""
    return abs(ripple_start) * (1 - share) ** half_periods


def half_periods_to(ripple_start, share, ripple_end):
    """n = ln(r_end / r_0) / ln(1 - k), rounded up"""
    if ripple_end >= abs(ripple_start):
        return 0
    if not 0 < share < 1:
        raise ValueError(f"the loop's share per half period must lie between 0 and 1, got {share!r}")
    return math.ceil(math.log(ripple_end / abs(ripple_start)) / math.log(1 - share))


def ripple_residual_offset(vos_int, vi, a_int):
    """r = |Vos_int + vi / A_int|: the loop settles where the sense charge cancels the integrator's input error"""
    return abs(vos_int + vi / a_int)


def ripple_residual_injection(dq, cs):
    """r = dq / (2 Cs): a charge mismatch dq at every edge of chop_rrl, cancelled by sense charge"""
    return abs(dq) / (2 * cs)


def pelgrom_sigma(a_vt, area_um2):
    """sigma(dVt) = A_vt / sqrt(W L) of one device"""
    return a_vt / math.sqrt(area_um2)


def pair_offset_sigma(a_vt_pair, area_pair_um2, a_vt_load, area_load_um2, gm_ratio):
    """sigma(Vos) = sqrt(2 sigma_pair^2 + 2 (gm_load / gm_pair)^2 sigma_load^2), areas a side"""
    pair = pelgrom_sigma(a_vt_pair, area_pair_um2)
    load = pelgrom_sigma(a_vt_load, area_load_um2)
    return math.sqrt(2 * pair**2 + 2 * (gm_ratio * load) ** 2)


def injection_mismatch(c_gate, a_vt, area_um2):
    """dq = C_gate sigma(dVt) / sqrt(2): half the channel charge's mismatch of one switch reaches each side, two switches open at each edge"""
    return c_gate * pelgrom_sigma(a_vt, area_um2) / math.sqrt(2)


@dataclass(frozen=True)
class Loop:
    """The ripple-reduction loop's block figures and device areas at one corner, in SI units."""

    gm3: float
    cs: float
    cint: float
    a_int: float
    cgate_switch: float
    gm_load: float
    gm_int_pair: float
    gm_int_fixed: float
    gm_int_steered: float
    gm_int_source: float
    areas: dict

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "areas":
                continue
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"loop parameter {field.name} is not a positive finite number: {value!r}")
        missing = [name for name in AREAS if name not in self.areas]
        if missing:
            raise ValueError(f"no area for {', '.join(missing)}")


# devices whose mismatch the model counts: cell, instances that make one side
AREAS = {
    "stage1_pair": ("stage1", ("XMA1", "XMA2")),
    "stage1_load": ("stage1", ("XMLA",)),
    "int_pair": ("rrl_int", ("XMA1", "XMA2")),
    "int_fixed": ("rrl_int", ("XMFA",)),
    "int_steered": ("rrl_int", ("XMSA",)),
    "int_source": ("rrl_int", ("XMPA",)),
    "rrl_switch": ("chop_rrl", ("XNac",)),
}


def _length(text):
    """A SPICE length such as 12.9u, in um."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u?)", text)
    if not match:
        raise ValueError(f"unreadable length {text!r}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def device_area(netlist, instances):
    """W L in um2 of the named instances together, from their w= and l= in a cell's netlist."""
    total = 0.0
    for name in instances:
        lines = [line for line in netlist.splitlines() if line.split()[:1] == [name]]
        if len(lines) != 1:
            raise ValueError(f"{len(lines)} instances named {name}, expected one")
        sizes = dict(re.findall(r"\b([wl])=(\S+)", lines[0].split("$")[0]))
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"{name} has no w= and l=")
        total += _length(sizes["w"]) * _length(sizes["l"])
    return total


def cell_areas(read=None):
    """Every area of AREAS from the cells' schematics."""
    read = read or (lambda cell: kit.cell_path(cell).read_text())
    texts = {}
    areas = {}
    for key, (cell, instances) in AREAS.items():
        if cell not in texts:
            texts[cell] = read(cell)
        areas[key] = device_area(texts[cell], instances)
    return areas


def loop_figures(p, loop, ready_periods, f_chop=F_CHOP):
    """The ripple-reduction loop's share, time constant, ready time and ripple floors at one corner."""
    period = 1 / f_chop
    beta = feedback_factor(p.cin, p.cfb, p.cp)
    omega_c = crossover(p.gm1, p.cm, beta)
    share = loop_share(loop.gm3, loop.cs, loop.cint, beta, p.gm1, omega_c, period)
    areas = loop.areas
    sigma_vos1 = pair_offset_sigma(A_VT_PMOS, areas["stage1_pair"], A_VT_NMOS, areas["stage1_load"], loop.gm_load / p.gm1)
    start = ripple_settled(READY_SIGMAS * sigma_vos1, beta, omega_c, period)
    needed = half_periods_to(start, share, READY_RIPPLE)
    # the first half period after release is spent in reset
    at_ready = ripple_after(start, share, 2 * ready_periods - 1)
    vi = p.gm1 * READY_SIGMAS * sigma_vos1 / loop.gm3
    terms = {
        "fixed": (loop.gm_int_fixed, A_VT_NMOS, areas["int_fixed"]),
        "steered": (loop.gm_int_steered, A_VT_NMOS, areas["int_steered"]),
        "source": (loop.gm_int_source, A_VT_PMOS, areas["int_source"]),
    }
    sigma_int = math.sqrt(
        2 * pelgrom_sigma(A_VT_PMOS, areas["int_pair"]) ** 2
        + sum(2 * (gm / loop.gm_int_pair * pelgrom_sigma(a_vt, area)) ** 2 for gm, a_vt, area in terms.values())
    )
    dq = injection_mismatch(loop.cgate_switch / 2, A_VT_NMOS, areas["rrl_switch"])
    return {
        "k_rrl": share,
        "tau_rrl_us": loop_time_constant(share, period) * 1e6,
        "vos1_sigma_mv": sigma_vos1 * 1e3,
        "ripple_start_mv": start * 1e3,
        "ready_periods_needed": math.ceil((needed + 1) / 2),
        "ripple_ready_mv": at_ready * 1e3,
        "vi_4sigma_mv": vi * 1e3,
        "vos_int_sigma_mv": sigma_int * 1e3,
        "ripple_int_3sigma_mv": ripple_residual_offset(3 * sigma_int, vi, loop.a_int) * 1e3,
        "ripple_injection_3sigma_mv": ripple_residual_injection(3 * dq, loop.cs) * 1e3,
    }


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
    loss = bridge_loss(R_ARM / 2, switched_capacitance(p.cin, p.cplate, p.cpf, gain), f_chop)
    result = {
        "gain_model": gain,
        "gain_err_pct": (gain / (p.cin / p.cfb) - 1) * 100,
        "gain_bridge_model": gain * (1 - loss),
        "loss_model_pct": loss * 100,
        "boost_loop_gain": boost_loop_gain(p.cpf, gain, p.cin, p.cplate),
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
    logs = {deck: (folder / deck / "run.log").read_text() for deck in AMPLIFIER_DECKS}
    s1 = read_figures(logs["stage1"], ["gm1_us", "cgate_ff", "unbalance_na", "a1"])
    cap = read_figures(logs["capnet"], ["xdc_mv", "r_pr_gohm", "cin_pf", "cfb_pf", "cnode_pf", "cpf_pf", "cplate_pf"])
    if abs(cap["xdc_mv"]) > SUMMING_LEVEL_MV:
        raise ValueError(f"capnet's summing node sits {cap['xdc_mv']:.1f} mV off vcmi in the operating point")
    sw = read_figures(logs["chop_in"], ["r_on", "cplate_ff"])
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
        cpf=cap["cpf_pf"] * 1e-12,
        cplate=cap["cplate_pf"] * 1e-12 + sw["cplate_ff"] * 1e-15,
        r_pseudo=cap["r_pr_gohm"] * 1e9,
        r_on=sw["r_on"],
        cm=s2["cm_pf"] * 1e-12,
        a2=s2["a2"],
        noise_freq=spectrum["frequency"],
        noise_density=spectrum["inoise_spectrum"],
    )


def gather_loop(folder, read=None):
    """The ripple-reduction loop's figures from the rrl and stage1 logs, with the cells' device areas."""
    folder = Path(folder)
    rrl = read_figures(
        (folder / "rrl" / "run.log").read_text(),
        ["gm3_us", "cs_pf", "cgate_switch_ff", "cint_pf", "a_int",
         "gm_int_pair_us", "gm_int_fixed_us", "gm_int_steered_us", "gm_int_source_us"],
    )
    s1 = read_figures((folder / "stage1" / "run.log").read_text(), ["gm_load_us"])
    return Loop(
        gm3=rrl["gm3_us"] * 1e-6,
        cs=rrl["cs_pf"] * 1e-12,
        cint=rrl["cint_pf"] * 1e-12,
        a_int=rrl["a_int"],
        cgate_switch=rrl["cgate_switch_ff"] * 1e-15,
        gm_load=s1["gm_load_us"] * 1e-6,
        gm_int_pair=rrl["gm_int_pair_us"] * 1e-6,
        gm_int_fixed=rrl["gm_int_fixed_us"] * 1e-6,
        gm_int_steered=rrl["gm_int_steered_us"] * 1e-6,
        gm_int_source=rrl["gm_int_source_us"] * 1e-6,
        areas=cell_areas(read),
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
        loop = gather_loop(run_dir / "blocks")
        transistor = held.run("benches/noise.sp", "noise", header, netlist, run_dir / "transistor")
        result = figures(parameters, transistor["vn_nv"] * 1e-9)
        result.update(loop_figures(parameters, loop, post.rtl_parameter("READY_PERIODS")))
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
