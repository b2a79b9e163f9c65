"""Tests of the kit rules measured on the drawn core"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]

# import the package from this checkout
sys.path.insert(0, str(ROOT))
from nitcur import rules  # noqa: E402


# Helpers


def write_gds(path, shapes):
    """Write one top cell with boxes given as (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for number, left, bottom, right, top in shapes:
        cell.shapes(layout.layer(*number)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return str(path)


def tie_case(tmp_path, gap):
    """A 1 um square of N+ and a tie whose Activ lies gap um to its right."""
    return write_gds(tmp_path / "tie.gds", [
        (rules.ACTIV, 0, 0, 1, 1),
        (rules.ACTIV, 1 + gap, 0, 2 + gap, 1),
        (rules.PSD, 1 + gap - 0.03, -0.03, 2 + gap + 0.03, 1.03),
    ])


def pair_case(tmp_path, layer, width, length, space, neighbour_width=0.2):
    """A line of width um and a neighbour space um beside it, both length um long."""
    return write_gds(tmp_path / "pair.gds", [
        (rules.METALS[layer], 0, 0, width, length),
        (rules.METALS[layer], width + space, 0, width + space + neighbour_width, length),
    ])


def measured(path, name, width, run):
    layout, cell = rules.read_top(path)
    return rules.wide_space(layout, cell, name, width, run)


# Substrate ties


@pytest.mark.parametrize("gap", [19.9, 20.1])
def test_tie_distance_is_the_far_edge(tmp_path, gap):
    # the left edge of the N+ square is 1 um farther than the gap
    layout, cell = rules.read_top(tie_case(tmp_path, gap - 1))
    assert rules.tie_distance(layout, cell) == pytest.approx(gap, abs=1e-6)


def test_tie_distance_judged_on_both_sides(tmp_path):
    assert rules.measure(tie_case(tmp_path, 18.9))[1]
    assert not rules.measure(tie_case(tmp_path, 19.1))[1]


def test_tie_distance_takes_the_nearest_tie(tmp_path):
    path = write_gds(tmp_path / "two.gds", [
        (rules.ACTIV, 0, 0, 1, 1),
        (rules.ACTIV, 30, 0, 31, 1), (rules.PSD, 30, 0, 31, 1),
        (rules.ACTIV, -6, 0, -5, 1), (rules.PSD, -6, 0, -5, 1),
    ])
    layout, cell = rules.read_top(path)
    assert rules.tie_distance(layout, cell) == pytest.approx(6.0, abs=1e-6)


def test_tie_distance_skips_n_plus_in_a_well(tmp_path):
    path = write_gds(tmp_path / "well.gds", [
        (rules.ACTIV, 0, 0, 1, 1), (rules.PSD, 0, 0, 1, 1),
        (rules.ACTIV, 50, 0, 51, 1), (rules.NWELL, 49, -1, 52, 2),
        (rules.ACTIV, 3, 0, 4, 1),
    ])
    layout, cell = rules.read_top(path)
    assert rules.tie_distance(layout, cell) == pytest.approx(3.0, abs=1e-6)


def test_tie_distance_without_a_tie_is_infinite(tmp_path):
    path = write_gds(tmp_path / "none.gds", [(rules.ACTIV, 0, 0, 1, 1)])
    layout, cell = rules.read_top(path)
    assert rules.tie_distance(layout, cell) == float("inf")


# Wide lines


@pytest.mark.parametrize("layer, width, least", [("Metal1", 0.5, 0.22), ("Metal2", 0.5, 0.24),
                                                 ("Metal5", 0.5, 0.24)])
@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_wide_space_on_both_sides_of_the_limit(tmp_path, layer, width, least, offset):
    path = pair_case(tmp_path, layer, width, 5, least + offset)
    threshold = 0.3 if layer == "Metal1" else 0.39
    assert measured(path, layer, threshold, 1.0) == pytest.approx(least + offset, abs=1e-6)
    lines, met = rules.measure(path)
    assert met == (offset > 0), lines


def test_wide_space_ignores_a_line_at_the_width(tmp_path):
    # a line exactly 0.3 um wide is not wider than 0.3 um
    assert measured(pair_case(tmp_path, "Metal1", 0.3, 5, 0.2), "Metal1", 0.3, 1.0) is None


def test_wide_space_ignores_a_short_run(tmp_path):
    assert measured(pair_case(tmp_path, "Metal1", 0.5, 0.9, 0.2), "Metal1", 0.3, 1.0) is None


def test_wide_space_between_two_wide_lines(tmp_path):
    path = pair_case(tmp_path, "Metal3", 0.5, 5, 0.23, neighbour_width=0.5)
    assert measured(path, "Metal3", 0.39, 1.0) == pytest.approx(0.23, abs=1e-6)


@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_wide_space_of_large_plates(tmp_path, offset):
    path = pair_case(tmp_path, "Metal4", 12, 12, 0.6 + offset, neighbour_width=12)
    assert measured(path, "Metal4", 10.0, 10.0) == pytest.approx(0.6 + offset, abs=1e-6)
    assert rules.measure(path)[1] == (offset > 0)


@pytest.mark.parametrize("offset", [-0.1, 0.1])
def test_wide_space_on_top_metal(tmp_path, offset):
    path = pair_case(tmp_path, "TopMetal2", 6, 60, 5 + offset, neighbour_width=2)
    assert measured(path, "TopMetal2", 5.0, 50.0) == pytest.approx(5 + offset, abs=1e-6)
    assert rules.measure(path)[1] == (offset > 0)


def test_command_exit_codes(tmp_path, capsys):
    assert rules.main([tie_case(tmp_path, 5)]) == 0
    assert rules.main([tie_case(tmp_path, 25)]) == 1
    assert rules.main([str(tmp_path / "missing.gds")]) == 2
    assert "tie_distance_um=" in capsys.readouterr().out
