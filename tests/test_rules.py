"""Tests of the kit rule measurements"""

import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# import the script from this checkout
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


# Helpers


def write_layout(path, boxes):
    """Write a GDS with one cell 'top' holding boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [(rules.ACTIVE, x1, y1, x2, y2), (rules.P_IMPLANT, x1, y1, x2, y2)]


def n_plus(x1, y1, x2, y2):
    return [(rules.ACTIVE, x1, y1, x2, y2)]


def figure(path, name):
    for figure_name, value, _, _ in rules.measure(path, "top"):
        if figure_name == name:
            return value
    raise KeyError(name)


# LU.b


@pytest.mark.parametrize("right, expected", [(19.5, 18.5), (22.0, 21.0)])
def test_tie_distance_along_a_line(tmp_path, right, expected):
    path = write_layout(tmp_path / "line.gds", tie(0, 0, 1, 1) + n_plus(10, 0, right, 1))
    assert figure(path, "lu_b_distance_um") == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("corner, inside", [(14.5, True), (15.5, False)])
def test_tie_distance_is_euclidean(tmp_path, corner, inside):
    # the farthest point is the box's far corner, diagonal from the tie's corner
    path = write_layout(tmp_path / "diagonal.gds",
                        tie(0, 0, 1, 1) + n_plus(corner - 0.5, corner - 0.5, corner, corner))
    expected = (corner - 1) * math.sqrt(2)
    distance = figure(path, "lu_b_distance_um")
    assert distance == pytest.approx(expected, rel=2e-3)
    assert (distance <= rules.TIE_DISTANCE_LIMIT) == inside


def test_tie_distance_takes_the_nearest_tie(tmp_path):
    # ties on both sides of a 30 um stripe: its middle is 15 um from each
    path = write_layout(tmp_path / "two.gds",
                        tie(-1, 0, 0, 1) + tie(30, 0, 31, 1) + n_plus(0, 0, 30, 1))
    assert figure(path, "lu_b_distance_um") == pytest.approx(15.0, abs=0.02)


def test_tie_distance_leaves_out_n_plus_in_a_well(tmp_path):
    boxes = tie(0, 0, 1, 1) + n_plus(2, 0, 3, 1) + n_plus(60, 0, 61, 1)
    boxes.append((rules.N_WELL, 55, -5, 70, 5))
    path = write_layout(tmp_path / "well.gds", boxes)
    assert figure(path, "lu_b_distance_um") == pytest.approx(2.0, abs=0.02)


def test_p_plus_in_a_well_is_no_tie(tmp_path):
    boxes = tie(0, 0, 1, 1) + tie(40, 0, 41, 1) + n_plus(42, 0, 43, 1)
    boxes.append((rules.N_WELL, 35, -5, 41.5, 5))
    path = write_layout(tmp_path / "ntap.gds", boxes)
    assert figure(path, "lu_b_distance_um") == pytest.approx(42.0, abs=0.02)


def test_tie_distance_needs_a_tie(tmp_path):
    path = write_layout(tmp_path / "untied.gds", n_plus(0, 0, 1, 1))
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        rules.measure(path, "top")


def test_tie_distance_needs_n_plus(tmp_path):
    path = write_layout(tmp_path / "bare.gds", tie(0, 0, 1, 1))
    with pytest.raises(rules.RuleError, match="no N[+] area"):
        rules.measure(path, "top")


# Wide-line spacing


def neighbours(layer, width, space, run=5.0, narrow=0.16):
    """Return a wide line and a narrow one beside it, both run um long."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + narrow)]


def background():
    """Return a tie and an N+ area away from the lines, so that LU.b has a figure."""
    return tie(-30, 0, -29, 1) + n_plus(-28, 0, -27, 1)


# figure, layer, line width, neighbour width, run and space in um, and the rule's space
SPACINGS = [
    ("metal1_wide_space_um", METAL1, 0.4, 0.16, 5.0, 0.20, 0.22),
    ("metal1_wide_space_um", METAL1, 0.4, 0.16, 5.0, 0.25, 0.22),
    ("metal2_wide_space_um", METAL2, 0.5, 0.16, 5.0, 0.23, 0.24),
    ("metal2_wide_space_um", METAL2, 0.5, 0.16, 5.0, 0.25, 0.24),
    ("metal3_wide_space_um", METAL3, 0.5, 0.5, 5.0, 0.23, 0.24),
    ("metal3_wide_space_um", METAL3, 0.5, 0.5, 5.0, 0.5, 0.24),
    ("metal1_very_wide_space_um", METAL1, 11.0, 0.16, 12.0, 0.5, 0.6),
    ("metal1_very_wide_space_um", METAL1, 11.0, 0.16, 12.0, 0.7, 0.6),
    ("topmetal2_wide_space_um", TOPMETAL2, 6.0, 2.0, 60.0, 4.0, 5.0),
    ("topmetal2_wide_space_um", TOPMETAL2, 6.0, 2.0, 60.0, 5.5, 5.0),
]


@pytest.mark.parametrize("name, layer, width, narrow, run, space, limit", SPACINGS)
def test_space_beside_a_wide_line(tmp_path, name, layer, width, narrow, run, space, limit):
    # On Metal3 both lines are wide, which a check of the layer against its wide part misses.
    path = write_layout(tmp_path / "lines.gds",
                        background() + neighbours(layer, width, space, run=run, narrow=narrow))
    value = figure(path, name)
    assert value == pytest.approx(space, abs=1e-3)
    assert (value >= limit) == (space >= limit)
    if layer != METAL1:
        assert figure(path, "metal1_wide_space_um") is None


def test_narrow_metal1_lines_have_no_wide_figure(tmp_path):
    path = write_layout(tmp_path / "narrow.gds", background() + neighbours(METAL1, 0.28, 0.2))
    assert figure(path, "metal1_wide_space_um") is None


def test_short_run_has_no_wide_figure(tmp_path):
    boxes = [(METAL1, 0, 0, 5, 0.4), (METAL1, 4.2, 0.6, 9, 0.76)]
    path = write_layout(tmp_path / "short.gds", background() + boxes)
    assert figure(path, "metal1_wide_space_um") is None


def test_narrow_stub_on_a_wide_line_is_no_space(tmp_path):
    # a strap leaving a wide line touches it and is part of the same metal
    boxes = [(METAL2, 0, 0, 5, 0.5), (METAL2, 2, 0.5, 2.2, 3)]
    path = write_layout(tmp_path / "stub.gds", background() + boxes)
    assert figure(path, "metal2_wide_space_um") is None


# Command line


def test_command_fails_on_a_broken_limit(tmp_path, capsys):
    path = write_layout(tmp_path / "far.gds", tie(0, 0, 1, 1) + n_plus(10, 0, 22, 1))
    assert rules.main([path, "--cell", "top"]) == 1
    out = capsys.readouterr().out
    assert "lu_b_distance_um = 21.0" in out and "BREAKS" in out


def test_command_passes_a_clean_layout(tmp_path, capsys):
    path = write_layout(tmp_path / "near.gds", tie(0, 0, 1, 1) + n_plus(10, 0, 19, 1))
    assert rules.main([path, "--cell", "top"]) == 0
    assert "lu_b_distance_um = 18.0" in capsys.readouterr().out


@pytest.mark.parametrize("name, message", [
    ("absent.gds", "cannot be read"),
    ("garbled_layout.dat", "cannot be read"),
])
def test_command_fails_on_a_bad_file(capsys, name, message):
    assert rules.main([str(CASES / name), "--cell", "top"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_command_fails_on_a_missing_cell(tmp_path, capsys):
    path = write_layout(tmp_path / "near.gds", tie(0, 0, 1, 1) + n_plus(10, 0, 19, 1))
    assert rules.main([path, "--cell", "nitcur_core"]) == 1
    assert "no cell 'nitcur_core'" in capsys.readouterr().err
