"""Kit rule measurements on a built layout"""

import argparse
import math
import sys

import klayout.db as db

# Drawn layers as (layer, datatype)
ACTIVE = (1, 0)
P_IMPLANT = (14, 0)
N_IMPLANT_BLOCK = (7, 21)
N_WELL = (31, 0)
P_WELL_BLOCK = (46, 21)
DIGITAL_SUBSTRATE = (60, 0)

# LU.b, farthest N+ from a substrate tie, in um
TIE_DISTANCE_LIMIT = 20.0

# Sides of the circle that grows the ties; its points lie on the circle, so the
# grown area is a little short of the true one and a distance reads high by at
# most 1 - cos(pi / sides), 0.05 %.
CIRCLE_SIDES = 128

# Resolution of the tie-distance search, in um
TIE_DISTANCE_RESOLUTION = 0.005


class WideRule:
    """A wide-line spacing rule: lines wider than width over a run above run keep space apart."""

    def __init__(self, name, layer, width, run, space):
        self.name, self.layer = name, layer
        self.width, self.run, self.space = width, run, space

    @property
    def figure(self):
        return f"{self.name}_space_um"


WIDE_RULES = [
    WideRule("metal1_wide", (8, 0), 0.3, 1.0, 0.22),
    WideRule("metal1_very_wide", (8, 0), 10.0, 10.0, 0.6),
    *(rule for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
      for rule in (WideRule(f"metal{number}_wide", layer, 0.39, 1.0, 0.24),
                   WideRule(f"metal{number}_very_wide", layer, 10.0, 10.0, 0.6))),
    WideRule("topmetal2_wide", (134, 0), 5.0, 50.0, 5.0),
]

# Widest space searched beside a wide line, as a multiple of the rule's space
SEARCH_WINDOW = 10


class RuleError(Exception):
    """A layout from which a figure cannot be measured."""


# Layout input


def load(path, cell_name):
    """Read a GDS file and return (layout, its cell of that name)."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read as a layout ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise RuleError(f"{path}: no cell '{cell_name}' (cells: {names})")
    return layout, cell


def shapes(layout, cell, layer):
    """Return the merged shapes of one layer of a cell and everything below it."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def in_um(layout, value):
    return value * layout.dbu


def in_units(layout, value):
    return int(round(value / layout.dbu))


# LU.b


def tie_layers(layout, cell):
    """Return (N+ area outside a well, substrate ties), as the kit's deck derives them."""
    active = shapes(layout, cell, ACTIVE)
    p_implant = shapes(layout, cell, P_IMPLANT)

    # take the substrate outside every well
    chip = db.Region(cell.bbox()).sized(in_units(layout, 1.0))
    digital = shapes(layout, cell, DIGITAL_SUBSTRATE)
    digital_edge = digital - digital.sized(-1)
    substrate = chip - shapes(layout, cell, P_WELL_BLOCK) - shapes(layout, cell, N_WELL) - digital_edge

    # split active into N+ and P+
    n_active = active - (p_implant + shapes(layout, cell, N_IMPLANT_BLOCK))
    p_active = active & p_implant
    return n_active & substrate, p_active & substrate


def circle(radius_units):
    """Return a polygon of CIRCLE_SIDES points on a circle about the origin."""
    points = [db.Point(round(radius_units * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius_units * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def covered(n_plus, ties, radius_units):
    """Tell whether every point of n_plus lies within radius of a tie."""
    if radius_units <= 0:
        return (n_plus - ties).is_empty()
    grown = ties.minkowski_sum(circle(radius_units))
    grown.merge()
    return (n_plus - grown).is_empty()


def tie_distance(layout, n_plus, ties):
    """Return the largest distance in um from any point of n_plus to its nearest tie."""
    if n_plus.is_empty():
        raise RuleError("the layout holds no N+ area outside a well")
    if ties.is_empty():
        raise RuleError("the layout holds no substrate tie")

    # bracket the distance
    low, high = 0, (n_plus + ties).bbox().width() + (n_plus + ties).bbox().height()
    if covered(n_plus, ties, 0):
        return 0.0

    # halve the bracket
    resolution = max(1, in_units(layout, TIE_DISTANCE_RESOLUTION))
    while high - low > resolution:
        middle = (low + high) // 2
        if covered(n_plus, ties, middle):
            high = middle
        else:
            low = middle
    return in_um(layout, high)


# Wide-line spacing


def wide_line_space(layout, metal, rule):
    """Return the least space in um beside a line wider than rule.width over a run above rule.run.

    Each wide part is measured against every other shape of the layer, other
    wide parts included. Returns None when no such pair lies within
    SEARCH_WINDOW times the rule's space.
    """
    half_width = in_units(layout, rule.width / 2)
    wide = metal.sized(-half_width).sized(half_width)
    window = in_units(layout, SEARCH_WINDOW * rule.space)
    run = in_units(layout, rule.run) + 1

    # A check of metal against wide finds nothing between two wide lines, because
    # each of them lies in both layers; so take one wide part at a time.
    distances = []
    for polygon in wide.each():
        part = db.Region(polygon)
        others = metal.interacting(part.sized(window)) - part
        pairs = part.separation_check(
            others, window, False, db.Region.Euclidian, None, run, None)
        distances += [pair.distance() for pair in pairs.each() if pair.distance() > 0]
    return in_um(layout, min(distances)) if distances else None


# Report


def measure(path, cell_name):
    """Return the figures of a layout as a list of (name, value, limit, kind)."""
    layout, cell = load(path, cell_name)
    n_plus, ties = tie_layers(layout, cell)
    figures = [("lu_b_distance_um", tie_distance(layout, n_plus, ties),
                TIE_DISTANCE_LIMIT, "max")]
    for rule in WIDE_RULES:
        metal = shapes(layout, cell, rule.layer)
        figures.append((rule.figure, wide_line_space(layout, metal, rule), rule.space, "min"))
    return figures


def within(value, limit, kind):
    if value is None:
        return True
    return value <= limit if kind == "max" else value >= limit


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 layout/rules.py",
        description="Measure the kit's LU.b tie distance and wide-line spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="nitcur_core")
    arguments = parser.parse_args(argv)

    # measure before printing anything
    print(f"rules: measuring {arguments.cell} in {arguments.gds}", file=sys.stderr)
    try:
        figures = measure(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1

    # print each figure against its limit
    broken = 0
    for name, value, limit, kind in figures:
        bound = "at most" if kind == "max" else "at least"
        if value is None:
            print(f"{name}: no such line with a neighbour within "
                  f"{SEARCH_WINDOW * limit:g} um ({bound} {limit:g} um)")
            continue
        verdict = "within" if within(value, limit, kind) else "BREAKS"
        broken += verdict == "BREAKS"
        print(f"{name} = {value:.4f}    {verdict}: {bound} {limit:g} um")
    print(f"rules: {broken} of {len(figures)} figures break their limit", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
