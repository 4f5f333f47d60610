import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

LU_B_CIRCLE_POINTS = 256

# SG13G2 Layout Rules, M1.e, M1.f, Mn.e, Mn.f and TM2.bR, in um:
# (width above, parallel run above, space)
WIDE_RULES = [
    ("metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("topmetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]


class RuleError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
        return layout, top
    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = " ".join(cell.name for cell in tops)
        raise RuleError(f"{path} has several top cells ({names}), name one")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * i / LU_B_CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * i / LU_B_CIRCLE_POINTS)))
        for i in range(LU_B_CIRCLE_POINTS)])


def lu_b_worst(layout, top):
    activ = flat(layout, top, ACTIV)
    pwell = db.Region(top.bbox()) - flat(layout, top, NWELL) - flat(layout, top, PWELL_BLOCK)
    psd = flat(layout, top, PSD)
    n_plus = (activ - psd - flat(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ active outside NWell but no substrate tie, so LU.b can't be measured")

    # bisection on the ties grown by a polygon inscribed in a circle, so the figure can only
    # read high, by under 0.01 %
    extent = n_plus.bbox() + ties.bbox()
    diagonal = math.hypot(extent.width(), extent.height())
    low = 0
    high = math.ceil(diagonal / math.cos(math.pi / LU_B_CIRCLE_POINTS)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - ties.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def line_of(edge):
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def wide_parts(edge, wide_lines):
    dx, dy, offset = line_of(edge)
    scale = dx * dx + dy * dy
    ends = sorted(point.x * dx + point.y * dy for point in (edge.p1, edge.p2))
    for wide in wide_lines.get((dx, dy, offset), []):
        wide_ends = sorted(point.x * dx + point.y * dy for point in (wide.p1, wide.p2))
        low, high = max(ends[0], wide_ends[0]), min(ends[1], wide_ends[1])
        if high > low:
            points = [db.DPoint((t * dx - offset * dy) / scale, (t * dy + offset * dx) / scale)
                      for t in (low, high)]
            yield db.DEdge(*points)


def run_length(part, other):
    dx, dy = other.dx(), other.dy()
    length = math.hypot(dx, dy)
    ends = sorted(((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy) / length
                  for point in (part.p1, part.p2))
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def smallest_wide_space(metal, wide, run, required, dbu):
    # the metal's own space check does the shielding, and a pair counts where one edge runs
    # along the wide part, because a check against the wide part alone is shielded by the
    # line's own edge and misses a wide neighbour
    wide_lines = {}
    for edge in (metal.edges() & wide.edges()).each():
        wide_lines.setdefault(line_of(edge), []).append(edge)

    # the search widens from twice the required space and stops at ten times, because the
    # shielded check slows steeply with distance on a dense layer
    reach = round(2 * required / dbu)
    limit = round(10 * required / dbu)
    while True:
        near = metal & wide.sized(reach)
        pairs = near.space_check(reach, False, db.Region.Euclidian, None,
                                 round(run / dbu) + 1, None)
        spaces = []
        for pair in pairs.interacting(wide).each():
            for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
                other = other.to_dtype(1)
                for part in wide_parts(edge, wide_lines):
                    if run_length(part, other) > run / dbu:
                        spaces.append(db.DEdgePair(part, other).distance())
        if spaces:
            return min(spaces) * dbu
        if reach >= limit:
            return None
        reach = min(2 * reach, limit)


def wide_spaces(layout, top):
    dbu = layout.dbu
    figures = []
    margins = []
    for name, layer, layer_rules in WIDE_RULES:
        metal = flat(layout, top, layer)
        drawn_wide = metal - flat(layout, top, IND) if name == "topmetal2" else metal
        spaces = []
        has_wide = False
        for width, run, required in layer_rules:
            half = round(width / 2 / dbu)
            wide = drawn_wide.sized(-half).sized(half)
            if wide.is_empty():
                continue
            has_wide = True
            space = smallest_wide_space(metal, wide, run, required, dbu)
            if space is not None:
                spaces.append(space)
                margins.append(space - required)
        if spaces:
            figures.append((f"{name}_wide_space_um", min(spaces)))
        elif has_wide:
            print(f"rules: no neighbour within ten times the required space of a wide {name} line",
                  file=sys.stderr)
    if margins:
        figures.append(("wide_space_margin_um", min(margins)))
    else:
        print("rules: no wide line with a neighbour in reach on any metal, so no wide-metal margin",
              file=sys.stderr)
    return figures


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        layout, top = load(arguments[0], arguments[1] if len(arguments) == 2 else None)
        figures = [("lu_b_worst_um", lu_b_worst(layout, top))] + wide_spaces(layout, top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.3f}".replace("= -0.000", "= 0.000"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
