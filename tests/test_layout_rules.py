import importlib.util
import io
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, name="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def read_figures(result):
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def run(path, *options):
    stdout, stderr = io.StringIO(), io.StringIO()
    with redirect_stdout(stdout), redirect_stderr(stderr):
        code = rules.main([str(path), *options])
    result = SimpleNamespace(returncode=code, stdout=stdout.getvalue(), stderr=stderr.getvalue())
    return result, read_figures(result)


def judge(tmp_path, shapes):
    return run(write_gds(tmp_path / "block.gds", shapes))


def violations(result, rule):
    return [line for line in result.stdout.splitlines() if line.startswith(f"{rule} violation")]


def tie(x1, y1, x2=None, y2=None):
    x2 = x1 + 1 if x2 is None else x2
    y2 = y1 + 1 if y2 is None else y2
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def pair(layer, width, space, length=5.0, x=0.0, other=None, shift=0.0):
    other = width if other is None else other
    right = x + width + space
    return [(layer, x, 0, x + width, length), (layer, right, shift, right + other, shift + length)]


# latch-up distance

def test_nplus_at_19_um_passes(tmp_path):
    result, figures = judge(tmp_path, tie(0, 0) + nplus(5, 0, 20, 1))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lub_worst_um"] == pytest.approx(19.0, abs=0.002)
    assert figures["lub_violations"] == 0
    assert figures["lub_ties"] == 1


def test_nplus_at_21_um_fails(tmp_path):
    result, figures = judge(tmp_path, tie(0, 0) + nplus(5, 0, 22, 1))
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["lub_worst_um"] == pytest.approx(21.0, abs=0.002)
    assert figures["lub_violations"] == 1
    assert violations(result, "LU.b") == [
        "LU.b violation: N+ beyond 20 um from a tie at (21.000, 0.000)..(22.000, 1.000) um"
    ]


def test_distance_is_euclidean(tmp_path):
    # far corners 9 by 12 um and 12.6 by 16.8 um from the tie corner
    result, figures = judge(tmp_path, tie(0, 0) + nplus(8, 11, 10, 13))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=0.002)

    result, figures = judge(tmp_path, tie(0, 0) + nplus(12, 15, 13.6, 17.8))
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["lub_worst_um"] == pytest.approx(21.0, abs=0.002)


@pytest.mark.parametrize("right, left", [(13, 17), (17, 13)])
def test_worst_of_several_regions(tmp_path, right, left):
    shapes = nplus(5, 0, 1 + right, 1) + tie(0, 0) + nplus(-left, 0, -4, 1)
    result, figures = judge(tmp_path, shapes)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lub_worst_um"] == pytest.approx(17.0, abs=0.002)
    assert figures["lub_nplus_regions"] == 2


def test_middle_of_a_guard_ring(tmp_path):
    # the centre of the N+ is 15 um from the ring, its corners only 13 um
    ring = tie(0, 0, 34, 2) + tie(0, 32, 34, 34) + tie(0, 2, 2, 32) + tie(32, 2, 34, 32)
    result, figures = judge(tmp_path, ring + nplus(15, 15, 19, 19))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=0.002)
    assert figures["lub_ties"] == 1


@pytest.mark.parametrize("box, worst", [((10, 10, 10.5, 10.5), 7.778), ((-12, -3, -11, -2), 12.369)])
def test_diagonal_tie(tmp_path, box, worst):
    # 11 / sqrt(2) um from the slanted side, and hypot(12, 3) um from a corner
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    triangle = db.DPolygon([db.DPoint(0, 0), db.DPoint(10, 0), db.DPoint(0, 10)])
    cell.shapes(layout.layer(*ACTIV)).insert(triangle)
    cell.shapes(layout.layer(*PSD)).insert(triangle)
    cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "block.gds"))

    result, figures = run(tmp_path / "block.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lub_worst_um"] == pytest.approx(worst, abs=0.002)


def test_only_nplus_in_the_substrate_counts(tmp_path):
    # the p+ in the n-well is no tie, and N+ under NWell, PWell.block or
    # nSD.block is not judged, so only the 23 um from the real tie counts
    shapes = tie(0, 0) + nplus(5, 0, 24, 1)
    shapes += tie(30, 0) + [(NWELL, 29, -1, 32, 2)]
    shapes += nplus(60, 0, 61, 1) + [(NWELL, 59, -1, 62, 2)]
    shapes += nplus(80, 0, 81, 1) + [(PWELL_BLOCK, 79, -1, 82, 2)]
    shapes += nplus(100, 0, 101, 1) + [(NSD_BLOCK, 99, -1, 102, 2)]
    result, figures = judge(tmp_path, shapes)
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["lub_worst_um"] == pytest.approx(23.0, abs=0.002)
    assert figures["lub_nplus_regions"] == 1
    assert figures["lub_ties"] == 1
    assert figures["lub_violations"] == 1


def test_nplus_without_a_tie_fails(tmp_path):
    result, figures = judge(tmp_path, nplus(0, 0, 2, 1) + nplus(10, 0, 12, 1))
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["lub_worst_um"] == float("inf")
    assert figures["lub_ties"] == 0
    assert figures["lub_violations"] == 2


def test_no_nplus_is_nothing_to_judge(tmp_path):
    result, figures = judge(tmp_path, tie(0, 0) + pair(METAL1, 0.5, 0.3))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "LU.b: no N+ active outside an n-well, nothing to judge" in result.stdout
    assert figures["lub_violations"] == 0
    assert "lub_worst_um" not in figures


def test_cells_are_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = layout.create_cell("device")
    for layer, *box in tie(0, 0) + nplus(5, 0, 22, 1):
        device.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90, 100, 50)))
    layout.write(str(tmp_path / "block.gds"))

    result, figures = run(tmp_path / "block.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["lub_worst_um"] == pytest.approx(21.0, abs=0.002)
    assert violations(result, "LU.b") == [
        "LU.b violation: N+ beyond 20 um from a tie at (99.000, 71.000)..(100.000, 72.000) um"
    ]

    result, figures = run(tmp_path / "block.gds", "--cell", "device")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "(21.000, 0.000)..(22.000, 1.000)" in result.stdout


# wide-line spacing

def test_metal1_wide_pair_at_0p23_passes(tmp_path):
    result, figures = judge(tmp_path, pair(METAL1, 0.5, 0.23))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["m1e_space_um"] == pytest.approx(0.23, abs=0.0005)
    assert figures["wide_space_violations"] == 0


def test_metal1_wide_pair_at_0p21_fails(tmp_path):
    result, figures = judge(tmp_path, pair(METAL1, 0.5, 0.21))
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["m1e_space_um"] == pytest.approx(0.21, abs=0.0005)
    assert figures["wide_space_violations"] == 1
    assert violations(result, "M1.e") == [
        "M1.e violation: space 0.210 um, run 5.000 um, limit 0.22 um at (0.605, 2.500) um"
    ]


def test_each_violation_keeps_its_own_space(tmp_path):
    result, figures = judge(tmp_path, pair(METAL1, 0.5, 0.21) + pair(METAL1, 0.5, 0.19, x=10))
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["m1e_space_um"] == pytest.approx(0.19, abs=0.0005)
    assert violations(result, "M1.e") == [
        "M1.e violation: space 0.210 um, run 5.000 um, limit 0.22 um at (0.605, 2.500) um",
        "M1.e violation: space 0.190 um, run 5.000 um, limit 0.22 um at (10.595, 2.500) um",
    ]


@pytest.mark.parametrize("width, judged", [(0.30, False), (0.31, True)])
def test_metal1_wide_means_wider_than_0p3(tmp_path, width, judged):
    result, figures = judge(tmp_path, pair(METAL1, width, 0.21))
    assert result.returncode == (1 if judged else 0), result.stdout + result.stderr
    assert figures["wide_space_violations"] == (1 if judged else 0)


@pytest.mark.parametrize("width, judged", [(0.5, True), (0.2, False)])
def test_narrow_line_beside_a_wide_one(tmp_path, width, judged):
    # a 0.2 um line at 0.21 um breaks the rule beside a wide line only
    result, figures = judge(tmp_path, pair(METAL1, width, 0.21, other=0.2))
    assert result.returncode == (1 if judged else 0), result.stdout + result.stderr
    assert figures["wide_space_violations"] == (1 if judged else 0)


@pytest.mark.parametrize("run_um, judged", [(0.9, False), (1.1, True)])
def test_short_run_is_not_judged(tmp_path, run_um, judged):
    result, figures = judge(tmp_path, pair(METAL1, 0.5, 0.21, shift=5.0 - run_um))
    assert result.returncode == (1 if judged else 0), result.stdout + result.stderr
    assert figures["wide_space_violations"] == (1 if judged else 0)


@pytest.mark.parametrize("layer, name", [(METAL2, "m2e"), (METAL3, "m3e"), (METAL4, "m4e"), (METAL5, "m5e")])
def test_upper_metal_wide_pair(tmp_path, layer, name):
    result, figures = judge(tmp_path, pair(layer, 0.5, 0.25))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures[f"{name}_space_um"] == pytest.approx(0.25, abs=0.0005)

    result, figures = judge(tmp_path, pair(layer, 0.5, 0.23))
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["wide_space_violations"] == 1


def test_upper_metal_width_threshold(tmp_path):
    # 0.39 um wide is not wide on Metal2, though it would be on Metal1
    result, figures = judge(tmp_path, pair(METAL2, 0.39, 0.22))
    assert result.returncode == 0, result.stdout + result.stderr

    result, figures = judge(tmp_path, pair(METAL2, 0.40, 0.22))
    assert result.returncode == 1, result.stdout + result.stderr


def test_metal1_and_metal2_limits_differ(tmp_path):
    result, figures = judge(tmp_path, pair(METAL1, 0.5, 0.23) + pair(METAL2, 0.5, 0.25, x=10))
    assert result.returncode == 0, result.stdout + result.stderr

    result, figures = judge(tmp_path, pair(METAL1, 0.5, 0.25) + pair(METAL2, 0.5, 0.23, x=10))
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(violations(result, "M2.e")) == 1
    assert violations(result, "M1.e") == []


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL3, "M3.f")])
def test_ten_micron_pair(tmp_path, layer, rule):
    result, figures = judge(tmp_path, pair(layer, 11, 0.61, length=20))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures[f"{rule.lower().replace('.', '')}_space_um"] == pytest.approx(0.61, abs=0.0005)

    result, figures = judge(tmp_path, pair(layer, 11, 0.59, length=20))
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(violations(result, rule)) == 1
    assert figures["wide_space_violations"] == 1


@pytest.mark.parametrize("width, length, shift", [(10, 20, 0), (11, 20, 10.5)])
def test_ten_micron_rule_needs_width_and_run(tmp_path, width, length, shift):
    result, figures = judge(tmp_path, pair(METAL1, width, 0.59, length=length, shift=shift))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["wide_space_violations"] == 0


def test_topmetal2_at_5p1_passes(tmp_path):
    result, figures = judge(tmp_path, pair(TOPMETAL2, 6, 5.1, length=60))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["tm2br_space_um"] == pytest.approx(5.1, abs=0.0005)


def test_topmetal2_at_4p9_fails(tmp_path):
    result, figures = judge(tmp_path, pair(TOPMETAL2, 6, 4.9, length=60))
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["tm2br_space_um"] == pytest.approx(4.9, abs=0.0005)
    assert violations(result, "TM2.bR") == [
        "TM2.bR violation: space 4.900 um, run 60.000 um, limit 5 um at (8.450, 30.000) um"
    ]


@pytest.mark.parametrize("shapes", [
    pair(TOPMETAL1, 6, 4.9, length=60),
    pair(TOPMETAL2, 6, 4.9, length=45),
    pair(TOPMETAL2, 6, 4.9, length=60) + [(IND, -1, -1, 18, 61)],
], ids=["topmetal1", "short run", "inductor"])
def test_topmetal2_rule_not_applied(tmp_path, shapes):
    result, figures = judge(tmp_path, shapes + [(METAL1, 0, 100, 1, 101)])
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("spaces", [(0.25, 0.23, 0.28), (0.28, 0.23, 0.25), (0.23, 0.28, 0.25)])
def test_least_of_several_spaces(tmp_path, spaces):
    shapes = []
    for k, space in enumerate(spaces):
        shapes += pair(METAL1, 0.5, space, x=10 * k)
    result, figures = judge(tmp_path, shapes)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["m1e_space_um"] == pytest.approx(0.23, abs=0.0005)


def test_both_rules_broken(tmp_path):
    result, figures = judge(tmp_path, tie(0, 0) + nplus(5, 0, 22, 1) + pair(METAL2, 0.5, 0.2))
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["lub_violations"] == 1
    assert figures["wide_space_violations"] == 1


# command line and inputs that cannot be judged

@pytest.mark.parametrize("end, code", [(20, 0), (22, 1)])
def test_command_line(tmp_path, end, code):
    path = write_gds(tmp_path / "block.gds", tie(0, 0) + nplus(5, 0, end, 1))
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--cell", "block"],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == code, result.stdout + result.stderr
    assert read_figures(result)["lub_worst_um"] == pytest.approx(end - 1, abs=0.002)

    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_missing_file_fails(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a layout\n" * 20)
    result, figures = run(tmp_path / "garbled.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_truncated_file_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", tie(0, 0) + nplus(5, 0, 20, 1)).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[: len(whole) // 2])
    result, figures = run(tmp_path / "cut.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_cell_fails(tmp_path):
    result, figures = run(write_gds(tmp_path / "block.gds", tie(0, 0)), "--cell", "absent")
    assert result.returncode == 2
    assert "no cell absent" in result.stderr


def test_several_top_cells_need_a_choice(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "block.gds"))
    result, figures = run(tmp_path / "block.gds")
    assert result.returncode == 2
    assert "--cell" in result.stderr

    result, figures = run(tmp_path / "block.gds", "--cell", "second")
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("shapes", [[], [(TOPMETAL1, 0, 0, 10, 10), (PSD, 0, 0, 1, 1)]], ids=["empty", "no judged layer"])
def test_nothing_to_judge_fails(tmp_path, shapes):
    result, figures = judge(tmp_path, shapes)
    assert result.returncode == 2
    assert "to judge" in result.stderr
