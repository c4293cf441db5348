"""Tests of tools/layout_rules.py"""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "layout_rules.py"
RULES = ["LU.b", "M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR"]

# kit layers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# Draw each case far from the background so the background tie can't reach it.
X0 = 1000.0


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


# a clean transistor, its tie and a narrow Metal1 wire
BACKGROUND = n_plus(0, 0, 1, 1) + tie(0, -2, 1, -1.5) + [(METAL1, (0, 0, 0.2, 0.2))]


def write_layout(path, shapes, background=True, child_shapes=(), child_offsets=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, corners in (BACKGROUND if background else []) + list(shapes):
        top.shapes(layout.layer(*layer)).insert(box(*corners))
    if child_shapes:
        child = layout.create_cell("child")
        for layer, corners in child_shapes:
            child.shapes(layout.layer(*layer)).insert(box(*corners))
        for dx, dy in child_offsets:
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(round(dx * 1000), round(dy * 1000))))
    layout.write(str(path))
    return path


def run(path, top="top"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top], capture_output=True, text=True,
                            timeout=60)
    counts = {match[0]: int(match[1]) for match in re.findall(r"^(\S+): (\d+) violations$", result.stdout, re.M)}
    return result, counts


def assert_counts(path, expected):
    result, counts = run(path)
    wanted = {rule: expected.get(rule, 0) for rule in RULES}
    assert counts == wanted, result.stdout + result.stderr
    assert result.returncode == (1 if any(wanted.values()) else 0), result.stdout
    return result.stdout


def assert_not_run(result, rule):
    assert result.returncode == 2, result.stdout
    assert f"{rule}: not run" in result.stdout


# LU.b: N+ outside NWell within 20 um of a substrate tie

def test_background_is_clean(tmp_path):
    assert_counts(write_layout(tmp_path / "clean.gds", []), {})


# The distances below run from the far side of the N+ area, since every part of it must lie
# within reach.

@pytest.mark.parametrize("reach,count", [(19.9, 0), (20.1, 1)], ids=["tie_19.9um", "tie_20.1um"])
def test_tie_along_an_axis(tmp_path, reach, count):
    shapes = n_plus(X0, 0, X0 + 1, 1) + tie(X0 + reach, 0, X0 + reach + 1, 1)
    output = assert_counts(write_layout(tmp_path / "tie.gds", shapes), {"LU.b": count})
    if count:
        assert "LU.b violation: N+ at (1000.050, 0.500) um, 0.100 x 1.000 um" in output


SLANT_CASES = [
    ("45deg_19.94um", 14.1, 14.1, 0),
    ("45deg_20.08um", 14.2, 14.2, 1),
    ("22deg_19.91um", 18.4, 7.6, 0),
    ("22deg_20.13um", 18.6, 7.7, 1),
]


@pytest.mark.parametrize("dx,dy,count", [case[1:] for case in SLANT_CASES], ids=[case[0] for case in SLANT_CASES])
def test_tie_on_a_slant(tmp_path, dx, dy, count):
    shapes = n_plus(X0, 0, X0 + 1, 1) + tie(X0 + dx, dy, X0 + dx + 1, dy + 1)
    assert_counts(write_layout(tmp_path / "slant.gds", shapes), {"LU.b": count})


def test_far_end_of_a_long_active_is_flagged(tmp_path):
    shapes = n_plus(X0, 0, X0 + 30, 1) + tie(X0 - 1.5, 0, X0 - 0.5, 1)
    output = assert_counts(write_layout(tmp_path / "strip.gds", shapes), {"LU.b": 1})
    assert "10.500 x 1.000 um of it beyond 20 um" in output


def test_n_plus_inside_nwell_needs_no_tie(tmp_path):
    shapes = n_plus(X0, 0, X0 + 1, 1) + [(NWELL, (X0 - 1, -1, X0 + 2, 2))]
    assert_counts(write_layout(tmp_path / "ntap.gds", shapes), {})


def test_p_plus_inside_nwell_is_no_tie(tmp_path):
    shapes = n_plus(X0, 0, X0 + 1, 1) + tie(X0 + 5, 0, X0 + 6, 1) + [(NWELL, (X0 + 4, -1, X0 + 7, 2))]
    assert_counts(write_layout(tmp_path / "well_tie.gds", shapes), {"LU.b": 1})


def test_active_under_nsd_block_is_not_n_plus(tmp_path):
    shapes = n_plus(X0, 0, X0 + 1, 1) + [(NSD_BLOCK, (X0 - 0.2, -0.2, X0 + 1.2, 1.2))]
    assert_counts(write_layout(tmp_path / "blocked.gds", shapes), {})


def test_no_active_can_not_run(tmp_path):
    result, _ = run(write_layout(tmp_path / "no_active.gds", [(METAL1, (0, 0, 1, 1))], background=False))
    assert_not_run(result, "LU.b")


def test_no_n_plus_outside_nwell_can_not_run(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(METAL1, (0, 0, 1, 1))]
    result, _ = run(write_layout(tmp_path / "ties_only.gds", shapes, background=False))
    assert_not_run(result, "LU.b")


# wide-line space

def parallel_lines(layer, width, space, run=5.0, length=None, neighbour_width=0.2):
    """A wide line from y = 0 and a neighbour of the given run beside it from y = 2."""
    length = length or run + 4
    right = X0 + width + space
    return [(layer, (X0, 0, X0 + width, length)), (layer, (right, 2, right + neighbour_width, 2 + run))]


METAL1_CASES = [
    ("0.31_at_0.23", 0.31, 0.23, 5.0, 0),
    ("0.31_at_0.21", 0.31, 0.21, 5.0, 1),
    ("0.29_at_0.21", 0.29, 0.21, 5.0, 0),
    ("0.30_at_0.21", 0.30, 0.21, 5.0, 0),
    ("run_0.9", 0.31, 0.21, 0.9, 0),
    ("run_1.0", 0.31, 0.21, 1.0, 0),
    ("run_1.1", 0.31, 0.21, 1.1, 1),
]


@pytest.mark.parametrize("width,space,run_um,count", [case[1:] for case in METAL1_CASES],
                         ids=[case[0] for case in METAL1_CASES])
def test_metal1_wide_line_space(tmp_path, width, space, run_um, count):
    path = write_layout(tmp_path / "metal1.gds", parallel_lines(METAL1, width, space, run_um))
    output = assert_counts(path, {"M1.e": count})
    if count:
        assert f"M1.e violation: Metal1 space 0.210 um < 0.22 um over {run_um:.3f} um at (1000.415," in output


def test_two_wide_lines_report_one_gap(tmp_path):
    path = write_layout(tmp_path / "facing.gds", parallel_lines(METAL1, 0.4, 0.21, neighbour_width=0.4))
    assert_counts(path, {"M1.e": 1})


def test_gap_beside_narrow_end_of_a_wide_line(tmp_path):
    # The wide part runs 0.8 um beside the neighbour, the rest of the 5 um run is a 0.2 um line.
    shapes = [(METAL1, (X0, 0, X0 + 0.31, 2.8)), (METAL1, (X0 + 0.11, 2.8, X0 + 0.31, 8)),
              (METAL1, (X0 + 0.52, 2, X0 + 0.72, 7))]
    assert_counts(write_layout(tmp_path / "neck.gds", shapes), {})


def test_cells_are_flattened(tmp_path):
    child = [(METAL1, corners) for _, corners in parallel_lines(METAL1, 0.31, 0.21)]
    path = write_layout(tmp_path / "hierarchy.gds", [], child_shapes=child, child_offsets=[(0, 0), (100, 0)])
    assert_counts(path, {"M1.e": 2})


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5], ids=["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width,space,count", [(0.40, 0.25, 0), (0.40, 0.23, 1), (0.38, 0.23, 0)],
                         ids=["0.40_at_0.25", "0.40_at_0.23", "0.38_at_0.23"])
def test_upper_metal_wide_line_space(tmp_path, layer, width, space, count):
    assert_counts(write_layout(tmp_path / "metaln.gds", parallel_lines(layer, width, space)), {"Mn.e": count})


def test_metal1_limits_do_not_apply_to_metal2(tmp_path):
    assert_counts(write_layout(tmp_path / "metal2.gds", parallel_lines(METAL2, 0.31, 0.21)), {})


TEN_CASES = [
    ("10.5_at_0.61", METAL1, 10.5, 0.61, 12.0, {}),
    ("10.5_at_0.59", METAL1, 10.5, 0.59, 12.0, {"M1.f": 1}),
    ("9.9_at_0.5", METAL1, 9.9, 0.5, 12.0, {}),
    ("run_9.9_at_0.5", METAL1, 10.5, 0.5, 9.9, {}),
    ("Metal3_10.5_at_0.59", METAL3, 10.5, 0.59, 12.0, {"Mn.f": 1}),
]


@pytest.mark.parametrize("layer,width,space,run_um,expected", [case[1:] for case in TEN_CASES],
                         ids=[case[0] for case in TEN_CASES])
def test_ten_micron_lines(tmp_path, layer, width, space, run_um, expected):
    assert_counts(write_layout(tmp_path / "ten.gds", parallel_lines(layer, width, space, run_um)), expected)


TOP_CASES = [
    ("5.1_at_5.1", TOPMETAL2, 5.1, 5.1, 51.0, {}),
    ("5.1_at_4.9", TOPMETAL2, 5.1, 4.9, 51.0, {"TM2.bR": 1}),
    ("4.9_at_4.9", TOPMETAL2, 4.9, 4.9, 51.0, {}),
    ("run_49_at_4.9", TOPMETAL2, 5.1, 4.9, 49.0, {}),
    ("TopMetal1_5.1_at_4.9", TOPMETAL1, 5.1, 4.9, 51.0, {}),
]


@pytest.mark.parametrize("layer,width,space,run_um,expected", [case[1:] for case in TOP_CASES],
                         ids=[case[0] for case in TOP_CASES])
def test_topmetal2(tmp_path, layer, width, space, run_um, expected):
    shapes = parallel_lines(layer, width, space, run_um, neighbour_width=2.0)
    assert_counts(write_layout(tmp_path / "top.gds", shapes), expected)


def test_no_metal_can_not_run(tmp_path):
    result, _ = run(write_layout(tmp_path / "no_metal.gds", n_plus(0, 0, 1, 1) + tie(0, -2, 1, -1.5),
                                 background=False))
    assert_not_run(result, "wide-line space")


# files that can't be checked

def test_missing_file(tmp_path):
    result, _ = run(tmp_path / "missing.gds")
    assert_not_run(result, "LU.b")
    assert_not_run(result, "wide-line space")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"column layout, not a stream\n" * 20)
    result, _ = run(path)
    assert_not_run(result, "LU.b")


def test_truncated_file(tmp_path):
    whole = write_layout(tmp_path / "whole.gds", parallel_lines(METAL1, 0.31, 0.21)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result, _ = run(path)
    assert_not_run(result, "LU.b")


def test_missing_top_cell(tmp_path):
    result, _ = run(write_layout(tmp_path / "clean.gds", []), top="column")
    assert_not_run(result, "LU.b")


# a cell of the kit

def test_kit_inverter_is_clean():
    gds = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    result, counts = run(gds, top="sg13g2_inv_1")
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts == {rule: 0 for rule in RULES}
    assert "M1.e: Metal1, 3 parts wider than 0.3 um" in result.stdout
