#!/usr/bin/env python3
"""LU.b and wide-line spacing of an IHP SG13G2 layout, measured apart from the kit's DRC deck."""
import argparse
import contextlib
import io
import math
import os
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

# Layer numbers as the kit's layer table (libs.tech/klayout/tech/sg13g2.lyp)
# names them; the metals agree with sg13g2.map. Checked against the table at
# every run, so a renumbered kit stops the measurement.
LAYERS = {
    "Activ.drawing": (1, 0),
    "pSD.drawing": (14, 0),
    "nSD.block": (7, 21),
    "NWell.drawing": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub.drawing": (60, 0),
    "IND.drawing": (27, 0),
    "Metal1.drawing": (8, 0),
    "Metal2.drawing": (10, 0),
    "Metal3.drawing": (30, 0),
    "Metal4.drawing": (50, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
}
LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LU_B_LIMIT = 20.0

# metal, kit rule, wider than, run above, least space (um)
SPACE_RULES = [
    ("Metal1", "M1.e", 0.30, 1.0, 0.22),
    ("Metal1", "M1.f", 10.0, 10.0, 0.60),
    *[(f"Metal{n}", f"M{n}.{rule}", wide, run, space)
      for n in (2, 3, 4, 5)
      for rule, wide, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))],
    ("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0),
]

# 256 sides put the polygon within 0.01% of the true circle
DISK_SIDES = 256


class Stop(Exception):
    pass


def kit_layer_table(pdk_root):
    if not pdk_root:
        raise Stop("PDK_ROOT is not set, so the kit's layer table can't be read")
    path = Path(pdk_root) / LAYER_TABLE
    try:
        text = path.read_text()
    except OSError as error:
        raise Stop(f"can't read the kit's layer table {path}: {error.strerror}")
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
        if name and source:
            table[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    if not table:
        raise Stop(f"no layers in the kit's layer table {path}")
    for name, number in LAYERS.items():
        if table.get(name) != number:
            raise Stop(f"the kit's layer table gives {name} as {table.get(name)}, not {number}")
    return set(table.values())


def read_top_cell(path, top_name):
    if not Path(path).is_file():
        raise Stop(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Stop(f"can't read {path}: {str(error).splitlines()[0]}")
    if top_name:
        if not layout.has_cell(top_name):
            raise Stop(f"no cell {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if not tops:
        raise Stop(f"{path} has no top cell")
    if len(tops) > 1:
        raise Stop(f"{path} has {len(tops)} top cells ({', '.join(c.name for c in tops[:5])}); name one with --top")
    return layout, tops[0]


def flat_layers(layout, top, known):
    regions = {number: db.Region() for number in LAYERS.values()}
    shapes = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        number = (info.layer, info.datatype)
        count = sum(1 for _ in top.begin_shapes_rec(index).each())
        if count == 0:
            continue
        shapes += count
        if number not in known:
            raise Stop(f"layer {number[0]}/{number[1]} is not in the kit's layer table")
        if number in regions:
            regions[number].insert(top.begin_shapes_rec(index))
    if shapes == 0:
        raise Stop(f"cell {top.name} is empty")
    named = {name: regions[number] for name, number in LAYERS.items()}
    measured = ["Activ.drawing"] + [f"{rule[0]}.drawing" for rule in SPACE_RULES]
    if all(named[name].is_empty() for name in measured):
        raise Stop(f"cell {top.name} has nothing on Activ or on any metal that is measured")
    return named


def disk(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])


def grown(region, radius):
    return region.dup() if radius <= 0 else region.minkowski_sum(disk(radius))


def segment_distance(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)


def distance_to(point, polygons):
    best = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        box = polygon.bbox()
        gap = math.hypot(max(box.left - point.x, 0, point.x - box.right),
                         max(box.bottom - point.y, 0, point.y - box.top))
        if gap >= best:
            continue
        for edge in polygon.each_edge():
            best = min(best, segment_distance(point, edge))
    return best


def latch_up(layers, extent, dbu):
    # Derivations as the kit's deck makes them (ihp-sg13g2.drc, common
    # derivations; feol/7_2_latchup.drc): pwell is the extent less PWell.block,
    # NWell and DigiSub's outline; N+ is Activ without pSD or nSD.block; a
    # substrate tie (ptap) is Activ under pSD in pwell. ThickGateOx plays no part.
    activ = layers["Activ.drawing"]
    psd = layers["pSD.drawing"]
    digisub = layers["DigiSub.drawing"]
    pwell = (db.Region(extent) - layers["PWell.block"] - layers["NWell.drawing"]
             - (digisub - digisub.sized(-max(1, round(0.001 / dbu)))))
    n_plus = (activ - (psd + layers["nSD.block"])) & pwell
    ties = (activ & psd & pwell).merged()
    # LU.b
    print("LU.b, N+ outside NWell within 20 um of a substrate tie")
    if n_plus.is_empty():
        print("  no N+ outside NWell, so nothing to measure")
        return True
    print(f"  lu_b.n_plus_area_um2 = {n_plus.area() * dbu * dbu:.3f}")
    print(f"  lu_b.ties = {ties.count()}")
    if ties.is_empty():
        print("  LU.b breaks: N+ outside NWell and no substrate tie at all")
        return False

    # The largest distance is the least growth of the ties that covers every
    # point of N+. The kit's own LU.b flags only N+ shapes that the grown ties
    # miss entirely, so it passes a long strip whose near end is close.
    limit = round(LU_B_LIMIT / dbu)
    beyond = n_plus - grown(ties, limit)
    box = n_plus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    if not (n_plus - grown(ties, high)).is_empty():
        raise Stop("LU.b: growing the ties across the whole layout leaves N+ uncovered")
    left_at_low = n_plus
    while high - low > 1:
        middle = (low + high) // 2
        left = n_plus - grown(ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, left_at_low = middle, left

    # cross-check: exact distance from the last uncovered corners to the ties
    tie_polygons = list(ties.each())
    farthest, far_point = -1.0, None
    for polygon in left_at_low.each():
        for point in polygon.each_point_hull():
            distance = distance_to(point, tie_polygons)
            if distance > farthest:
                farthest, far_point = distance, point
    if far_point is None or not (low * math.cos(math.pi / DISK_SIDES) - 2 <= farthest <= high + 2):
        raise Stop(f"LU.b: the growth ({low}..{high} dbu) and the point check ({farthest:.0f} dbu) disagree")

    print(f"  lu_b.largest_distance_um = {high * dbu:.3f}")
    print(f"  lu_b.farthest_x_um = {far_point.x * dbu:.3f}")
    print(f"  lu_b.farthest_y_um = {far_point.y * dbu:.3f}")
    print(f"  lu_b.limit_um = {LU_B_LIMIT:g}")
    print(f"  lu_b.beyond_limit_area_um2 = {beyond.area() * dbu * dbu:.3f}")
    if beyond.is_empty():
        return True
    print(f"  LU.b breaks: {beyond.count()} part(s) of N+ beyond {LU_B_LIMIT:g} um of a tie, "
          f"the farthest point {farthest * dbu:.3f} um away")
    return False


def place(wide, near, metal):
    """Run beside one wide edge part, and the line's width there."""
    length = math.hypot(wide.dx(), wide.dy())
    if length == 0:
        return 0.0, 0.0, None
    ux, uy = wide.dx() / length, wide.dy() / length

    def span(edge):
        a = (edge.p1.x - wide.p1.x) * ux + (edge.p1.y - wide.p1.y) * uy
        b = (edge.p2.x - wide.p1.x) * ux + (edge.p2.y - wide.p1.y) * uy
        return min(a, b), max(a, b)

    (near_low, near_high), (wide_low, wide_high) = span(near), span(wide)
    low, high = max(near_low, wide_low), min(near_high, wide_high)
    if high <= low:
        return 0.0, 0.0, None
    start = db.DPoint(wide.p1.x + ux * (low + high) / 2, wide.p1.y + uy * (low + high) / 2)

    # the wide line lies on the far side of its edge from the neighbour
    nx, ny = -uy, ux
    if ((near.p1.x + near.p2.x) / 2 - start.x) * nx + ((near.p1.y + near.p2.y) / 2 - start.y) * ny > 0:
        nx, ny = -nx, -ny
    reach = 2 * max(metal.bbox().width(), metal.bbox().height()) + 10
    probe = db.Polygon([db.Point(round(start.x - ux - nx), round(start.y - uy - ny)),
                        db.Point(round(start.x + ux - nx), round(start.y + uy - ny)),
                        db.Point(round(start.x + ux + nx * reach), round(start.y + uy + ny * reach)),
                        db.Point(round(start.x - ux + nx * reach), round(start.y - uy + ny * reach))])
    width = 0.0
    for piece in (metal & db.Region(probe)).each():
        depths = [(p.x - start.x) * nx + (p.y - start.y) * ny for p in piece.each_point_hull()]
        if min(depths) <= 2:
            width = max(width, max(depths))
    return high - low, width, start


def wide_line_spacing(layers, dbu):
    holds = True
    for metal_name in dict.fromkeys(rule[0] for rule in SPACE_RULES):
        rules = [rule for rule in SPACE_RULES if rule[0] == metal_name]
        key = metal_name.lower()
        metal = layers[f"{metal_name}.drawing"].merged()
        print(f"{metal_name} space beside a wide line ({', '.join(rule[1] for rule in rules)})")
        if metal.is_empty():
            print(f"  no {metal_name} shapes")
            continue

        # Every space on the layer first, shielded, then kept where one of its
        # edges lies on a wide line. A check between the metal and its own wide
        # part (the deck's sep) is shielded by the coincident edges and misses
        # two wide lines that face each other.
        window = round(2 * max(rule[4] for rule in rules) / dbu)
        shortest_run = round(min(rule[3] for rule in rules) / dbu) + 1
        pairs = list(metal.space_check(window, False, db.Region.Projection, None, shortest_run, None, True).each())
        wide_edges, wide_seen = {}, False
        for _, rule, wider, run_above, space in rules:
            half = round(wider / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            # the kit leaves inductors out of TM2.bR
            if rule == "TM2.bR":
                wide -= layers["IND.drawing"]
            wide_seen = wide_seen or not wide.is_empty()
            wide_edges[rule] = wide.edges()

        # each space once, under the strictest rule that holds there
        places = []
        for pair in pairs:
            found = []
            for _, rule, wider, run_above, space in rules:
                for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
                    for part in (db.Edges([edge]) & wide_edges[rule]).each():
                        run, width, start = place(part, other, metal)
                        if run > run_above / dbu:
                            found.append((pair.distance(), -space, -width, rule, run,
                                          (start.x * dbu, start.y * dbu)))
            if found:
                places.append(min(found))
        smallest_wide = min(rule[2] for rule in rules)
        if not wide_seen:
            print(f"  no {metal_name} line wider than {smallest_wide:g} um")
            continue
        if not places:
            print(f"  no shape within {window * dbu:g} um of a line wider than {smallest_wide:g} um "
                  f"over a run above {min(rule[3] for rule in rules):g} um")
            continue

        places.sort()
        distance, negative_space, negative_width, rule, run, centre = places[0]
        breaks = [p for p in places if p[0] < round(-p[1] / dbu)]
        print(f"  {key}.smallest_space_um = {distance * dbu:.3f}")
        print(f"  {key}.width_um = {-negative_width * dbu:.3f}")
        print(f"  {key}.run_um = {run * dbu:.3f}")
        print(f"  {key}.limit_um = {-negative_space:g}")
        print(f"  {key}.at_x_um = {centre[0]:.3f}")
        print(f"  {key}.at_y_um = {centre[1]:.3f}")
        print(f"  {key}.breaks = {len(breaks)}")
        for distance, negative_space, negative_width, rule, run, centre in breaks:
            print(f"  {rule} breaks: space {distance * dbu:.3f} um < {-negative_space:g} um beside a "
                  f"{-negative_width * dbu:.3f} um wide line, run {run * dbu:.3f} um, at ({centre[0]:.3f}, {centre[1]:.3f})")
        holds = holds and not breaks
    return holds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", help="GDS or OASIS file")
    parser.add_argument("--top", help="top cell (default: the only one)")
    arguments = parser.parse_args()
    # figures go out only once both rules are measured
    figures = io.StringIO()
    try:
        if db is None:
            raise Stop("the klayout Python module is missing (run with $PYTHON_EXE)")
        known = kit_layer_table(os.environ.get("PDK_ROOT"))
        layout, top = read_top_cell(arguments.layout, arguments.top)
        layers = flat_layers(layout, top, known)
        with contextlib.redirect_stdout(figures):
            print(f"layout {arguments.layout}, cell {top.name}, flattened")
            lu_b = latch_up(layers, top.bbox(), layout.dbu)
            spacing = wide_line_spacing(layers, layout.dbu)
    except Stop as error:
        print(f"kit_rules: {error}; nothing is judged", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"kit_rules: the measurement stopped ({type(error).__name__}: {error}); nothing is judged",
              file=sys.stderr)
        return 2
    sys.stdout.write(figures.getvalue())
    broken = [name for name, holds in (("LU.b", lu_b), ("wide-line space", spacing)) if not holds]
    print("kit_rules: FAIL, " + " and ".join(broken) + " broken" if broken
          else "kit_rules: PASS, LU.b and wide-line space hold")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
