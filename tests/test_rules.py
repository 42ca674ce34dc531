"""Known-answer tests for scripts/rules.py on small layouts written here."""

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\d+) violations\s+(.*)$")


# layout writers

def write(path, shapes, name="cell"):
    """Write one flat cell; shapes is a list of (layer, (left, bottom, right, top)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def cell(path, shapes, name="cell"):
    # Far-off Metal1 and a lone tie give every cell the layers the script requires
    extra = [(METAL1, (-200, -200, -199.5, -199.5))]
    if not any(layer == ACTIV for layer, _ in shapes):
        extra += [(ACTIV, (-200, -190, -199, -189)), (PSD, (-200.5, -190.5, -198.5, -188.5))]
    return write(path, list(shapes) + extra, name)


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)),
            (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


# running the script

def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, timeout=120)
    findings = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            findings[match.group(2)] = (int(match.group(3)), match.group(4))
    return result, findings


def figure(text, word):
    match = re.search(rf"{word} (\d+\.\d+) um", text)
    assert match, text
    return float(match.group(1))


def lu(tmp_path, shapes):
    result, findings = run(cell(tmp_path / "lu.gds", shapes))
    count, text = findings["LU.b"]
    return result, count, text


# LU.b

@pytest.mark.parametrize("gap, fails", [(19.0, False), (21.0, True)])
def test_tie_reach(tmp_path, gap, fails):
    result, count, text = lu(tmp_path, nplus(0, 0, 1, 1) + tie(gap, 0, gap + 1, 1))
    assert figure(text, "N\\+") == pytest.approx(gap, abs=0.002)
    assert count == (1 if fails else 0)
    assert (result.returncode != 0) == fails


@pytest.mark.parametrize("gap", [10.0, 20.0])
def test_tie_distance_is_reported(tmp_path, gap):
    # 20 um is still within reach
    result, count, text = lu(tmp_path, nplus(0, 0, 1, 1) + tie(gap, 0, gap + 1, 1))
    assert figure(text, "N\\+") == pytest.approx(gap, abs=0.002)
    assert count == 0 and result.returncode == 0


def test_distance_is_euclidean(tmp_path):
    # the tie sits 15 um off in x and in y from the N+ corner
    result, count, text = lu(tmp_path, nplus(0, 0, 1, 1) + tie(16, 16, 17, 17))
    assert figure(text, "N\\+") == pytest.approx(math.hypot(16, 16), abs=0.002)
    assert count == 1


@pytest.mark.parametrize("inner, fails", [(15.0, False), (25.0, True)])
def test_guard_ring_reaches_from_all_sides(tmp_path, inner, fails):
    # the point farthest from the ring is the centre of the N+ area
    outer = inner + 1
    ring = (tie(-outer, -outer, outer, -inner) + tie(-outer, inner, outer, outer)
            + tie(-outer, -inner, -inner, inner) + tie(inner, -inner, outer, inner))
    result, count, text = lu(tmp_path, nplus(-0.5, -0.5, 0.5, 0.5) + ring)
    assert figure(text, "N\\+") == pytest.approx(inner, abs=0.002)
    assert count == (1 if fails else 0)


def test_every_part_of_an_area_counts(tmp_path):
    # one end of the strip is 7 um from the tie, the other 22 um
    result, count, text = lu(tmp_path, nplus(0, 0, 15, 1) + tie(22, 0, 23, 1))
    assert figure(text, "N\\+") == pytest.approx(22.0, abs=0.002)
    assert count == 1 and result.returncode != 0


def mirrored(shapes, side):
    if side > 0:
        return list(shapes)
    return [(layer, (-right, bottom, -left, top)) for layer, (left, bottom, right, top) in shapes]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("side", [1, -1])
def test_worst_tie_distance_in_either_order(tmp_path, order, side):
    areas = [nplus(-20, 0, -19, 1), nplus(-24, 10, -23, 11)]
    shapes = [shape for area in areas[::order] for shape in area] + tie(1, 0, 2, 1)
    shapes = mirrored(shapes, side)
    result, count, text = lu(tmp_path, shapes)
    assert figure(text, "N\\+") == pytest.approx(math.hypot(25, 10), abs=0.002)
    assert count == 2


def test_nwell_excludes_nplus_and_ties(tmp_path):
    # N+ in the well is an N tap, and P+ in the well is a PMOS, not a tie
    shapes = (nplus(0, 0, 1, 1) + tie(5, 0, 6, 1) + [(NWELL, (4, -1, 7, 2))]
              + tie(21, 0, 22, 1) + nplus(60, 0, 61, 1) + [(NWELL, (59, -1, 62, 2))])
    result, count, text = lu(tmp_path, shapes)
    assert figure(text, "N\\+") == pytest.approx(21.0, abs=0.002)
    assert count == 1


def test_pwell_block_excludes_nplus(tmp_path):
    shapes = nplus(0, 0, 1, 1) + tie(5, 0, 6, 1) + nplus(60, 0, 61, 1) + [(PWELL_BLOCK, (59, -1, 62, 2))]
    result, count, text = lu(tmp_path, shapes)
    assert figure(text, "N\\+") == pytest.approx(5.0, abs=0.002)
    assert count == 0 and result.returncode == 0


def test_no_nplus_area_passes(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))]
    result, count, text = lu(tmp_path, shapes)
    assert "no N+ area" in text
    assert count == 0 and result.returncode == 0


def test_nplus_without_tie_fails(tmp_path):
    result, count, text = lu(tmp_path, nplus(0, 0, 1, 1))
    assert "no substrate tie" in text
    assert count == 1 and result.returncode != 0


# wide-metal spacing

def wide_beside(layer, space, width=0.5, neighbour=0.2, length=5.0, run_length=5.0):
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 0, width + space + neighbour, run_length))]


def spacing(tmp_path, shapes, rule):
    result, findings = run(cell(tmp_path / "metal.gds", shapes))
    count, text = findings[rule]
    return result, count, text


@pytest.mark.parametrize("space, fails", [(0.21, True), (0.23, False)])
def test_metal1_wide_space(tmp_path, space, fails):
    result, count, text = spacing(tmp_path, wide_beside(METAL1, space), "M1.e")
    assert figure(text, "closest") == pytest.approx(space, abs=0.0005)
    assert count == (1 if fails else 0)
    assert (result.returncode != 0) == fails


@pytest.mark.parametrize("space, fails", [(0.23, True), (0.25, False)])
def test_metal2_wide_space(tmp_path, space, fails):
    result, count, text = spacing(tmp_path, wide_beside(METAL2, space), "M2.e")
    assert figure(text, "closest") == pytest.approx(space, abs=0.0005)
    assert count == (1 if fails else 0)
    assert (result.returncode != 0) == fails


@pytest.mark.parametrize("width, fails", [(0.29, False), (0.30, False), (0.31, True)])
def test_metal1_line_width_threshold(tmp_path, width, fails):
    shapes = wide_beside(METAL1, 0.21, width=width, neighbour=width)
    result, count, text = spacing(tmp_path, shapes, "M1.e")
    assert count == (1 if fails else 0)
    assert (result.returncode != 0) == fails


@pytest.mark.parametrize("run_length, fails", [(0.9, False), (1.0, False), (1.1, True)])
def test_metal1_parallel_run(tmp_path, run_length, fails):
    result, count, text = spacing(tmp_path, wide_beside(METAL1, 0.21, run_length=run_length), "M1.e")
    assert count == (1 if fails else 0)
    assert (result.returncode != 0) == fails


@pytest.mark.parametrize("space, fails", [(0.55, True), (0.65, False)])
def test_metal1_ten_micron_space(tmp_path, space, fails):
    shapes = wide_beside(METAL1, space, width=11, length=12, run_length=12)
    result, findings = run(cell(tmp_path / "metal.gds", shapes))
    count, text = findings["M1.f"]
    assert figure(text, "closest") == pytest.approx(space, abs=0.0005)
    assert count == (1 if fails else 0)
    assert findings["M1.e"][0] == 0
    assert (result.returncode != 0) == fails


@pytest.mark.parametrize("width, run_length", [(9.0, 12.0), (11.0, 9.0)])
def test_metal1_ten_micron_needs_width_and_run(tmp_path, width, run_length):
    shapes = wide_beside(METAL1, 0.55, width=width, length=12, run_length=run_length)
    result, count, text = spacing(tmp_path, shapes, "M1.f")
    assert count == 0 and result.returncode == 0


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("side", [1, -1])
def test_worst_space_in_either_order(tmp_path, order, side):
    # narrow lines at 0.15 um on one side and 0.20 um on the other of one wide line
    lines = [(METAL1, (-0.35, 0, -0.15, 5)), (METAL1, (0.7, 0, 0.9, 5))]
    shapes = mirrored([(METAL1, (0, 0, 0.5, 5))] + lines[::order], side)
    result, count, text = spacing(tmp_path, shapes, "M1.e")
    assert figure(text, "closest") == pytest.approx(0.15, abs=0.0005)
    assert count == 2


def test_two_wide_lines_count_once(tmp_path):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 1.2, 5))]
    result, count, text = spacing(tmp_path, shapes, "M1.e")
    assert figure(text, "closest") == pytest.approx(0.2, abs=0.0005)
    assert count == 1


def test_notch_beside_wide_line(tmp_path):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 1.2, 5)), (METAL1, (0, -1, 1.2, 0))]
    result, count, text = spacing(tmp_path, shapes, "M1.e")
    assert count == 1


@pytest.mark.parametrize("width, run_length, space, fails", [
    (6, 60, 4.0, True), (6, 60, 5.5, False), (4, 60, 4.0, False), (6, 40, 4.0, False)])
def test_topmetal2_space(tmp_path, width, run_length, space, fails):
    shapes = wide_beside(TOPMETAL2, space, width=width, neighbour=2.0, length=60, run_length=run_length)
    result, count, text = spacing(tmp_path, shapes, "TM2.bR")
    assert count == (1 if fails else 0)
    assert (result.returncode != 0) == fails


def test_topmetal2_inductor_is_exempt(tmp_path):
    shapes = wide_beside(TOPMETAL2, 4.0, width=6, neighbour=2.0, length=60, run_length=60)
    result, count, text = spacing(tmp_path, shapes + [(IND, (-10, -10, 20, 70))], "TM2.bR")
    assert count == 0 and result.returncode == 0


def test_absent_upper_metal_is_reported(tmp_path):
    result, count, text = spacing(tmp_path, wide_beside(METAL1, 0.3), "M5.e")
    assert "no Metal5 shapes" in text
    assert result.returncode == 0


# inputs that must fail

def assert_error(result, word):
    assert result.returncode != 0
    assert "ERROR" in result.stdout and word in result.stdout


def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path / "absent.gds")
    assert_error(result, "missing file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07" + b"not a stream " * 20)
    result, _ = run(path)
    assert_error(result, "unreadable")


def test_truncated_file_fails(tmp_path):
    whole = cell(tmp_path / "whole.gds", nplus(0, 0, 1, 1) + tie(5, 0, 6, 1)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result, _ = run(path)
    assert_error(result, "unreadable")


def test_empty_layout_fails(tmp_path):
    result, _ = run(write(tmp_path / "empty.gds", []))
    assert_error(result, "empty layout")


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    result, _ = run(path)
    assert_error(result, "no top cell")


def test_several_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 500, 500))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    result, _ = run(path)
    assert_error(result, "several top cells")


@pytest.mark.parametrize("missing, word", [(METAL1, "Metal1"), (ACTIV, "Activ")])
def test_missing_required_layer_fails(tmp_path, missing, word):
    shapes = [(layer, box) for layer, box in
              tie(0, 0, 1, 1) + [(METAL1, (0, 0, 1, 1))] if layer != missing]
    result, _ = run(write(tmp_path / "partial.gds", shapes))
    assert_error(result, word)


def test_one_bad_input_fails_the_run(tmp_path):
    good = cell(tmp_path / "good.gds", wide_beside(METAL1, 0.3))
    result, findings = run(good, tmp_path / "absent.gds")
    assert findings["M1.e"][0] == 0
    assert_error(result, "missing file")


def test_no_arguments_fail():
    result, _ = run()
    assert result.returncode != 0
