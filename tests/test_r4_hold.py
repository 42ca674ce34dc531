"""Known answers and refused inputs for scripts/r4_hold.py."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("r4_hold", ROOT / "scripts" / "r4_hold.py")
r4_hold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(r4_hold)

PERIOD = 20e-6
HIGH = 1.32


def step(t, times):
    """High between each pair of times, low elsewhere."""
    level = np.zeros_like(t)
    for start, stop in zip(times[::2], times[1::2]):
        level[(t >= start) & (t < stop)] = HIGH
    return level


def record(t, drift=-0.05, phase_step=1e-3):
    """chop_ctrl's sequence as the R4 deck gives it, phase 2 phase_step above phase 1 while chopping."""
    clk = np.where((t % PERIOD) >= PERIOD / 2, HIGH, 0.0)
    chop_en = step(t, [80e-6, 560e-6, 1560e-6, 1.0])
    held = (t >= 560e-6) & (t < 1560e-6)
    out = 0.16 + np.where(clk > 0, phase_step, 0.0)
    out = np.where(held, 0.16 + drift * (t - 560e-6) / 1e-3, out)
    return {
        "time": t,
        "v(clk)": clk,
        "v(chop_en)": chop_en,
        "v(settle)": step(t, [0.0, 240e-6, 1560e-6, 1720e-6]),
        "v(hold)": step(t, [495e-6, 1495e-6]),
        "v(outp)": 1.8 + out / 2,
        "v(outn)": 1.8 - out / 2,
        "v(xdut.xp)": 1.2 + 0 * t,
        "v(xdut.xn)": 1.2 + 0 * t,
    }


def write(folder, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "r4.txt").write_text("\n".join(lines) + "\n")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(\w+) = (\S+?),?(?:\s|$)", text)}


@pytest.fixture(scope="module")
def grid():
    return np.linspace(0, 1.97e-3, 98 * 400 + 1)


def test_known_answer(tmp_path, grid, capsys):
    write(tmp_path, record(grid))
    r4_hold.report(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    start, hold, resettle = (figures(line) for line in lines)
    assert start["phase_diff_mv"] == pytest.approx(1.0, rel=1e-3)
    assert resettle["phase_diff_mv"] == pytest.approx(1.0, rel=1e-3)
    # measured from one period into the hold to 50 ns before its end
    assert hold["held_drift_mv"] == pytest.approx(-50 * (1e-3 - PERIOD - 50e-9) / 1e-3, rel=1e-3)
    assert hold["held_start_mv"] == pytest.approx(160 - 50 * PERIOD / 1e-3, rel=1e-3)
    assert "from 1760 to 1960 us" in lines[2]


def test_hold_missing_fails(tmp_path, grid):
    columns = record(grid)
    columns["v(chop_en)"] = step(grid, [80e-6, 1.0])
    write(tmp_path, columns)
    with pytest.raises(ValueError, match="chop_en"):
        r4_hold.report(tmp_path)


def test_short_record_fails(tmp_path, grid):
    keep = grid <= 1.9e-3
    write(tmp_path, {name: values[keep] for name, values in record(grid).items()})
    with pytest.raises(ValueError, match="fewer than 12"):
        r4_hold.report(tmp_path)


DECK = """* run at ff, 3.6 V, 105 C, res bcs, cap bcs, hbt bcs
.lib /kit/cornerMOSlv.lib mos_ff
.lib /kit/cornerMOShv.lib mos_ff
.lib /kit/cornerRES.lib res_bcs
.lib /kit/cornerCAP.lib cap_bcs
.option seed=1 
.temp 105
.param vdd=3.6
.param vddd=1.32
.subckt towchop vdd vss xp xn vcmi
.ends towchop
Vhold holds 0 0
Xctrl clk rst_n en hold chop_en settle ready vddd 0 chop_ctrl
Xdut vdd 0 xp xn vcmi towchop
save v(outp)
tran 20n 520u
wrdata startup.txt v(outp)
"""


def test_patch_deck():
    deck = r4_hold.set_mismatch(r4_hold.patch_deck(DECK, 495e-6, 1e-3, 1.97e-3), 7)
    assert "Vhold holds 0 pwl(0 0 0.000495 0 0.00049501 {vddd} 0.001495 {vddd} 0.00149501 0)" in deck
    assert "tran 20n 0.00197\n" in deck
    assert deck.index("XRBPn xn vcmi vss rhigh") < deck.index(".ends towchop")
    assert deck.count("_mismatch") == 4 and ".option seed=7\n" in deck


@pytest.mark.parametrize("old, new", [(".temp 105", ".temp 27"), ("tran 20n 520u", "tran 20n 420u")])
def test_patch_deck_refuses(old, new):
    with pytest.raises(ValueError):
        r4_hold.patch_deck(DECK.replace(old, new), 495e-6, 1e-3, 1.97e-3)
