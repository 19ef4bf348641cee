import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from artivo import MeasurementError
from artivo.rules import check, main

ROOT = Path(__file__).parents[1]

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
METALS = {"M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
TOPMETAL2 = (134, 0)


def draw(path, shapes):
    """GDS of one top cell holding (layer, (left, bottom, right, top)) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def results(path):
    return {result.rule: result for result in check(path)}


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus(left, right, y=0.0):
    return [(ACTIV, (left, y, right, y + 1))]


def lines(layer, gap, width=0.5, other=None, length=2.0, shift=0.0):
    """Two lines side by side, the second `gap` to the right and moved up by `shift`."""
    other = width if other is None else other
    return [(layer, (0, 0, width, length)),
            (layer, (width + gap, shift, width + gap + other, shift + length))]


def moved(shapes, up):
    return [(layer, (left, bottom + up, right, top + up)) for layer, (left, bottom, right, top) in shapes]


def violations(found):
    return {rule: result.violations for rule, result in found.items() if result.violations}


# LU.B

@pytest.mark.parametrize("far_edge, count", [(19.9, 0), (20.1, 1)])
def test_nplus_just_inside_and_outside_reach(tmp_path, far_edge, count):
    found = results(draw(tmp_path / "a.gds", tie(-1, 0) + nplus(far_edge - 1, far_edge)))
    assert found["LU.b"].violations == count
    assert found["LU.b"].worst == pytest.approx(far_edge, abs=0.003)
    assert violations(found) == ({"LU.b": 1} if count else {})


def test_every_part_of_a_long_nplus_is_judged(tmp_path):
    found = results(draw(tmp_path / "a.gds", tie(-1, 0) + nplus(0.5, 20.1)))
    assert found["LU.b"].violations == 1
    assert found["LU.b"].worst == pytest.approx(20.1, abs=0.003)


@pytest.mark.parametrize("angle", [30, 45, 61])
@pytest.mark.parametrize("distance, count", [(19.95, 0), (20.05, 1)])
def test_distance_is_euclidean(tmp_path, angle, distance, count):
    x, y = distance * math.cos(math.radians(angle)), distance * math.sin(math.radians(angle))
    found = results(draw(tmp_path / "a.gds", tie(-1, -1) + [(ACTIV, (x - 0.3, y - 0.3, x, y))]))
    assert found["LU.b"].violations == count
    assert found["LU.b"].worst == pytest.approx(distance, abs=0.003)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_latchup_violations_in_either_order(tmp_path, order):
    groups = [tie(-1, 0) + nplus(19.5, 20.5), tie(-1, 100) + nplus(20.5, 21.5, y=100)]
    shapes = [shape for group in groups[::order] for shape in group]
    found = results(draw(tmp_path / "a.gds", shapes))
    assert found["LU.b"].violations == 2
    assert found["LU.b"].worst == pytest.approx(21.5, abs=0.003)


@pytest.mark.parametrize("cover, count", [
    ([NWELL], 0), ([PWELL_BLOCK], 0), ([NWELL, PWELL], 1),
    ([NSD_BLOCK], 0), ([NSD_BLOCK, NSD], 1), ([PSD, NWELL], 0),
])
def test_what_counts_as_nplus_in_pwell(tmp_path, cover, count):
    shapes = tie(-1, 0) + nplus(4, 5) + nplus(60, 61) + [(layer, (58, -2, 63, 3)) for layer in cover]
    found = results(draw(tmp_path / "a.gds", shapes))
    assert found["LU.b"].violations == count
    assert found["LU.b"].worst == pytest.approx(61 if count else 5, abs=0.003)


def test_tie_in_nwell_is_no_substrate_tie(tmp_path):
    shapes = tie(-1, 0) + [(NWELL, (-2, -1, 1, 2))] + nplus(4, 5)
    found = results(draw(tmp_path / "a.gds", shapes))
    assert found["LU.b"].violations == 1 and found["LU.b"].worst is None
    assert "no substrate tie" in found["LU.b"].text


def test_no_nplus_passes_and_says_so(tmp_path, capsys):
    path = draw(tmp_path / "a.gds", lines(METAL1, 1.0))
    assert main([str(path)]) == 0
    assert f"{path} LU.b: 0 violations, no N+Activ in PWell to judge" in capsys.readouterr().out


# WIDE-METAL SPACING

@pytest.mark.parametrize("name", METALS)
@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.25, 0)])
def test_wide_lines_on_metal2_to_metal5(tmp_path, name, gap, count):
    found = results(draw(tmp_path / "a.gds", lines(METALS[name], gap)))
    assert violations(found) == ({f"{name}.e": 1} if count else {})
    if count:
        assert found[f"{name}.e"].worst == pytest.approx(gap, abs=1e-6)


@pytest.mark.parametrize("gap, count", [(0.21, 1), (0.23, 0)])
def test_wide_lines_on_metal1(tmp_path, gap, count):
    found = results(draw(tmp_path / "a.gds", lines(METAL1, gap)))
    assert violations(found) == ({"M1.e": 1} if count else {})


@pytest.mark.parametrize("layer, rule, gap", [(METAL1, "M1.e", 0.21), (METALS["M2"], "M2.e", 0.23)])
@pytest.mark.parametrize("run, count", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_parallel_run(tmp_path, layer, rule, gap, run, count):
    found = results(draw(tmp_path / "a.gds", lines(layer, gap, shift=2.0 - run)))
    assert violations(found) == ({rule: 1} if count else {})


@pytest.mark.parametrize("layer, rule, narrow, gap", [(METAL1, "M1.e", 0.3, 0.2), (METALS["M2"], "M2.e", 0.39, 0.22)])
@pytest.mark.parametrize("other, count", [("narrow", 0), ("wide", 1)])
def test_line_at_the_width_limit_is_not_wide(tmp_path, layer, rule, narrow, gap, other, count):
    width = narrow if other == "narrow" else narrow + 0.01
    found = results(draw(tmp_path / "a.gds", lines(layer, gap, width=narrow, other=width)))
    assert violations(found) == ({rule: 1} if count else {})


@pytest.mark.parametrize("gap, width, run, count", [(0.5, 11, 12, 1), (0.65, 11, 12, 0), (0.5, 11, 9.9, 0), (0.5, 10, 12, 0)])
def test_very_wide_lines_on_metal1(tmp_path, gap, width, run, count):
    found = results(draw(tmp_path / "a.gds", lines(METAL1, gap, width=width, length=14, shift=14 - run)))
    assert violations(found) == ({"M1.f": 1} if count else {})


@pytest.mark.parametrize("gap, width, run, count", [(4.9, 6, 60, 1), (5.1, 6, 60, 0), (4.9, 6, 49, 0), (4.9, 5, 60, 0)])
def test_wide_lines_on_topmetal2(tmp_path, gap, width, run, count):
    found = results(draw(tmp_path / "a.gds", lines(TOPMETAL2, gap, width=width, length=70, shift=70 - run)))
    assert violations(found) == ({"TM2.bR": 1} if count else {})


def test_topmetal2_in_ind_is_not_judged(tmp_path):
    shapes = lines(TOPMETAL2, 4.9, width=6, length=60) + [(IND, (-1, -1, 18, 61))]
    assert violations(results(draw(tmp_path / "a.gds", shapes))) == {}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_spacing_violations_in_either_order(tmp_path, order):
    pairs = [lines(METALS["M2"], 0.23), moved(lines(METALS["M2"], 0.20), 20)]
    found = results(draw(tmp_path / "a.gds", [shape for pair in pairs[::order] for shape in pair]))
    assert found["M2.e"].violations == 2
    assert found["M2.e"].worst == pytest.approx(0.20, abs=1e-6)


# REFUSED FILES

@pytest.mark.parametrize("kind, message", [("empty", "empty file"), ("text", "not a GDS file"), ("truncated", "cannot read")])
def test_garbled_files_fail(tmp_path, capsys, kind, message):
    good = draw(tmp_path / "good.gds", tie(-1, 0) + nplus(4, 5)).read_bytes()
    path = tmp_path / "bad.gds"
    path.write_bytes({"empty": b"", "text": b"not a layout\n" * 20, "truncated": good[:60]}[kind])
    with pytest.raises(MeasurementError, match=message):
        check(path)
    assert main([str(path)]) == 1
    assert message in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "a.gds"
    db.Layout().write(str(path))
    with pytest.raises(MeasurementError, match="no top cell"):
        check(path)


def test_top_cell_without_shapes_fails(tmp_path):
    with pytest.raises(MeasurementError, match="holds no shapes"):
        check(draw(tmp_path / "a.gds", []))


def test_top_cell_named_like_the_file_is_taken(tmp_path):
    layout = db.Layout()
    for name, gap in (("chip", 0.2), ("spare", 1.0)):
        cell = layout.create_cell(name)
        for _, box in lines(METALS["M2"], gap):
            cell.shapes(layout.layer(*METALS["M2"])).insert(db.DBox(*box))
    layout.write(str(tmp_path / "chip.gds"))
    layout.write(str(tmp_path / "other.gds"))
    assert results(tmp_path / "chip.gds")["M2.e"].violations == 1
    with pytest.raises(MeasurementError, match="more than one top cell"):
        check(tmp_path / "other.gds")


def test_no_file_given_fails(capsys):
    assert main([]) == 1
    assert "no GDS file" in capsys.readouterr().err


# COMMAND LINE

def test_command_line_reports_every_rule_of_every_file(tmp_path):
    good = draw(tmp_path / "good.gds", tie(-1, 0) + nplus(4, 5))
    bad = draw(tmp_path / "bad.gds", lines(METALS["M3"], 0.2))
    run = subprocess.run([sys.executable, "-m", "artivo.rules", str(good), str(bad)],
                         cwd=ROOT, capture_output=True, text=True)
    lines_out = run.stdout.splitlines()
    assert run.returncode == 1
    assert len(lines_out) == 2 * 12 + 1
    assert f"{bad} M3.e: 1 violation, closest 0.200 um" in run.stdout
    assert lines_out[-1] == "rules FAIL: 2 files, 1 violation, 0 not read"

    run = subprocess.run([sys.executable, "-m", "artivo.rules", str(good)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0 and run.stdout.splitlines()[-1].startswith("rules PASS")
