#!/usr/bin/env python3
"""The model's long records: 0.1 to 10 Hz noise, full linearity and the ripple's approach over the mismatch samples.

Every figure comes from the model with parameters from its own block
simulations (benches/model/), the drawn cells from their extraction. A
mismatch sample here is the block decks run with that seed. The kit draws
mismatch in the order in which a netlist is expanded, so sample k of a block
deck is not the same die as sample k of the whole-circuit offset bench.
"""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from towchop import blocks, kit, model  # noqa: E402

CELLS = ("bias", "capnet", "chop_in", "cmfb", "stage1", "stage2", "chop_rrl", "rrl_int", "rrl_gm")
SAMPLES = range(1, 9)
TEMPS = (-40, 27, 105)
TIMES = (0.0, 1e-3, 10e-3, 100e-3, 1.0)
FULL_SCALE = 10e-3
OUTPUT_RANGE = 0.25


def run(folder, text):
    return kit.run(text, folder)


def netlist():
    return "\n".join(blocks.cell_text(name, extracted=True) for name in CELLS)


def corner_record(corner, folder):
    c = kit.corner(corner)
    header = kit.header(corner)
    parameters = model.simulate(header, netlist(), folder, c.temp, runner=run)
    levels, gains = model.swing(header, netlist(), folder, runner=run)
    vin = np.linspace(-FULL_SCALE, FULL_SCALE, 41)
    vout = model.transfer(vin, parameters.cin, parameters.cfb, parameters.cp, parameters.a1, levels, gains)
    terms = model.noise_terms(parameters)
    density = sum(terms.values())
    return {
        "corner": corner,
        "terms_nv": {name: math.sqrt(value) * 1e9 for name, value in terms.items()},
        "vn_nv": math.sqrt(density) * 1e9,
        "vn_lf_uvrms": model.band_noise(density) * 1e6,
        "inl_ppm": model.nonlinearity(vin, vout) * 1e6,
        "gain_fit": (vout[-1] - vout[0]) / (vin[-1] - vin[0]),
        "a2_range": (float(gains.min()), float(gains.max())),
    }


def sample_record(temp, seed, folder):
    header = kit.header("tt", mismatch=True, seed=seed, temp=temp)
    p = model.simulate(header, netlist(), folder, temp, runner=run)
    period = 1 / model.F_CHOP
    beta = model.feedback_factor(p.cin, p.cfb, p.cp)
    tau = p.r_pseudo * (p.cin + p.cfb + p.cp)
    ripple = model.ripple_approach(TIMES, p.gm1, p.vos1, period, p.cm, beta, tau)
    steady = model.ripple_steady(p.gm1, p.vos1, period, p.cm)
    omega_c = model.crossover(p.gm1, p.cm, beta)
    approach = tau / (1 - model.correction_share(omega_c, period))
    gain = p.cin / p.cfb
    excursion = (gain * FULL_SCALE + steady) / 2
    return {
        "temp": temp,
        "seed": seed,
        "vos1_uv": p.vos1 * 1e6,
        "ripple_mv": [r * 1e3 for r in ripple],
        "steady_mv": steady * 1e3,
        "approach_ms": approach * 1e3,
        "excursion_mv": excursion * 1e3,
    }


def table(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/model_records")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    with ProcessPoolExecutor(args.jobs) as pool:
        corners = [pool.submit(corner_record, c, folder / c) for c in kit.CORNERS]
        samples = [
            pool.submit(sample_record, t, k, folder / f"tt_{t}C_sample_{k}") for t in TEMPS for k in SAMPLES
        ]
        corners = [job.result() for job in corners]
        samples = [job.result() for job in samples]

    out = ["Noise and linearity (model, extracted core, no mismatch)", ""]
    rows = []
    for r in corners:
        terms = r["terms_nv"]
        rows.append(
            [
                r["corner"],
                f"{terms['bridge']:.2f}",
                f"{terms['chop_in']:.2f}",
                f"{terms['stage1']:.2f}",
                f"{terms['pseudo_r']:.2f}",
                f"{r['vn_nv']:.2f}",
                f"{r['vn_lf_uvrms']:.4f}",
                f"{r['gain_fit']:.4f}",
                f"{r['inl_ppm']:.3f}",
                f"{r['a2_range'][0]:.1f} to {r['a2_range'][1]:.1f}",
            ]
        )
    out.append(
        table(
            rows,
            [
                "corner",
                "bridge (nV/rtHz)",
                "chop_in",
                "stage1, folded",
                "pseudo-resistors",
                "in band",
                "0.1 to 10 Hz (uVrms)",
                "gain, -10 to +10 mV",
                "nonlinearity (ppm of span)",
                "stage2 gain over +-0.5 V",
            ],
        )
    )
    out += ["", f"Ripple approach at tt and 3.3 V (model, extracted core, block mismatch seeds {SAMPLES[0]} to {SAMPLES[-1]})", ""]
    rows = []
    for r in samples:
        rows.append(
            [
                f"{r['temp']}",
                f"{r['seed']}",
                f"{r['vos1_uv']:.0f}",
                *[f"{value:.1f}" for value in r["ripple_mv"]],
                f"{r['steady_mv']:.1f}",
                f"{r['approach_ms']:.1f}",
                f"{r['excursion_mv']:.0f}",
            ]
        )
    times = [f"{'0' if t == 0 else f'{t * 1e3:g} ms'}" for t in TIMES]
    out.append(
        table(
            rows,
            ["temp (C)", "seed", "Vos1 (uV)", *[f"ripple at {t} (mV)" for t in times], "steady (mV)", "approach (ms)",
             f"output excursion at 10 mV, steady (mV, range {OUTPUT_RANGE * 1e3:.0f})"],
        )
    )
    worst = max(samples, key=lambda r: r["excursion_mv"])
    out += ["", f"worst steady excursion {worst['excursion_mv']:.0f} mV at {worst['temp']} C, seed {worst['seed']}"]
    text = "\n".join(out) + "\n"
    (folder / "records.md").write_text(text)
    sys.stdout.write(text)
    return 0 if worst["excursion_mv"] <= OUTPUT_RANGE * 1e3 else 1


if __name__ == "__main__":
    sys.exit(main())
