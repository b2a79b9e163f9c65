"""Kit rules measured on the drawn core"""

import argparse
import math
import sys

import klayout.db as db
import numpy as np

# Layers of the kit (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# Largest distance from N+ outside a well to a substrate tie (LU.b), in um
TIE_LIMIT = 20.0

# Step of the points sampled on N+, in um
SAMPLE_STEP = 0.1

# Wide-line spaces: layers, width above, run above, least space, all in um
WIDE_RULES = [
    (("Metal1",), 0.3, 1.0, 0.22),
    (("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    (("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    (("TopMetal2",), 5.0, 50.0, 5.0),
]

# Farthest neighbour looked for beside a wide line, in um
SEARCH = 20.0


class RuleError(Exception):
    """A layout that cannot be measured."""


def read_top(path):
    """The layout of a GDS file and its one top cell."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, number):
    """The merged shapes of one layer, flattened."""
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes(found):
    """Rectangles that cover a Manhattan region, in um."""
    pieces = found.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return [piece.bbox() for piece in pieces.each()]


def tie_distance(layout, cell):
    """Largest distance in um from any point of N+ outside a well to the nearest substrate tie.

    N+ is Activ without pSD outside NWell, and a tie is Activ with pSD outside
    NWell. Points are sampled on each rectangle of N+ at SAMPLE_STEP, corners included.
    """
    active = region(layout, cell, ACTIV) - region(layout, cell, NWELL)
    implant = region(layout, cell, PSD)
    diffusion = boxes(active - implant)
    ties = boxes(active & implant)
    if not diffusion:
        return 0.0
    if not ties:
        return math.inf
    scale = layout.dbu
    tie_boxes = np.array([[box.left, box.bottom, box.right, box.top] for box in ties]) * scale
    farthest = 0.0
    for box in diffusion:
        # sample the rectangle, corners included
        left, bottom, right, top = (value * scale for value in (box.left, box.bottom, box.right, box.top))
        xs = np.linspace(left, right, max(2, math.ceil((right - left) / SAMPLE_STEP) + 1))
        ys = np.linspace(bottom, top, max(2, math.ceil((top - bottom) / SAMPLE_STEP) + 1))
        points_x, points_y = (grid.ravel() for grid in np.meshgrid(xs, ys))
        # distance of every point to every tie, then to the nearest
        dx = np.maximum(np.maximum(tie_boxes[:, 0][None, :] - points_x[:, None], 0.0),
                        points_x[:, None] - tie_boxes[:, 2][None, :])
        dy = np.maximum(np.maximum(tie_boxes[:, 1][None, :] - points_y[:, None], 0.0),
                        points_y[:, None] - tie_boxes[:, 3][None, :])
        nearest = np.hypot(dx, dy).min(axis=1)
        farthest = max(farthest, float(nearest.max()))
    return farthest


def wide_space(layout, cell, name, width, run):
    """Least space in um beside the parts of a layer wider than width, over a run above run.

    The wide parts are what survives shrinking by half the width and growing
    back; the space is to any other shape of the layer, measured square to the
    edges where they face each other for more than run. None when no such pair
    lies within SEARCH.
    """
    shapes = region(layout, cell, METALS[name])
    half = round(width / 2 / layout.dbu)
    wide = shapes.sized(-half).sized(half)
    if wide.is_empty():
        return None
    search = round(SEARCH / layout.dbu)
    spaces = []
    # take each wide part against every other shape near it, other wide parts included
    for polygon in wide.each():
        part = db.Region(polygon)
        others = shapes.interacting(part.sized(search)) - part
        pairs = part.separation_check(others, search, False, db.Region.Projection,
                                      None, round(run / layout.dbu) + 1, None)
        spaces.extend(pair.distance() for pair in pairs.each())
    return min(spaces) * layout.dbu if spaces else None


def measure(path):
    """Both figures for one GDS file: lines of text and whether every limit is met."""
    layout, cell = read_top(path)
    lines = []
    met = True
    distance = tie_distance(layout, cell)
    passed = distance <= TIE_LIMIT
    met &= passed
    lines.append(f"tie_distance_um={distance:.2f} (LU.b, at most {TIE_LIMIT:g}) {'met' if passed else 'missed'}")
    for names, width, run, least in WIDE_RULES:
        for name in names:
            space = wide_space(layout, cell, name, width, run)
            if space is None:
                lines.append(f"wide_space_um {name} wider than {width:g} over {run:g}: no such pair")
                continue
            passed = space >= least - 1e-9
            met &= passed
            lines.append(f"wide_space_um {name} wider than {width:g} over {run:g}: {space:.3f} "
                         f"(at least {least:g}) {'met' if passed else 'missed'}")
    return lines, met


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the built GDS of the core")
    arguments = parser.parse_args(argv)
    print(f"nitcur.rules: measuring {arguments.gds}", flush=True)
    try:
        lines, met = measure(arguments.gds)
    except RuleError as error:
        print(f"nitcur.rules: error: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line, flush=True)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
