#!/usr/bin/env python3
"""IR drop on a drawn DAC array's common supply rail at full scale, solved by ngspice."""
import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

# kit layer table (libs.tech/klayout/tech/sg13g2.lyp)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)

# Ohm per square and Ohm a cut, from the kit's Magic extraction rules
# (libs.tech/magic/ihp-sg13g2-extract.tech: "resist (allm1)/metal1 110",
# "resist (allm2)/metal2 88", "contact via1 9000", in milliohms). signoff's
# resistor corner picks the set: wcs the high end (hrhc), bcs the low (lrhc).
SHEET = {
    "typ": {"metal1": 0.110, "metal2": 0.088, "via1": 9.0},
    "wcs": {"metal1": 0.135, "metal2": 0.103, "via1": 20.0},
    "bcs": {"metal1": 0.085, "metal2": 0.073, "via1": 5.0},
}
# aluminium, the kit's Rparasitic (libs.tech/ngspice/models/resistors_mod.lib,
# TC1=0.00353); given for the metals, used for the cuts too
TC1 = 3.53e-3
NOMINAL_TEMP = 27

# a finger at full scale
FINGER_CURRENT = 1.5e-6
# a slot that carries nothing
SPARE = "dummy"


class Stop(Exception):
    pass


def read_placement(path):
    """The slot table, top row first."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Stop(f"can't read the placement table {path}: {error.strerror}")
    table = [line.split() for line in (raw.split("#")[0] for raw in lines) if line.strip()]
    if not table:
        raise Stop(f"the placement table {path} has no slots")
    widths = {len(row) for row in table}
    if len(widths) != 1:
        raise Stop(f"the placement table {path} has rows of {sorted(widths)} slots")
    return table


def read_layout(path, top_name):
    if db is None:
        raise Stop("the klayout Python module is missing (run with $PYTHON_EXE)")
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
    if len(tops) != 1:
        raise Stop(f"{path} has {len(tops)} top cells; name one with --cell")
    return layout, tops[0]


def flat(layout, top, number, merged):
    index = layout.find_layer(*number)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if merged:
        return region.merged()
    region.merged_semantics = False
    return region


def label_point(layout, top, rail):
    """Where the rail's port label sits, and on which metal."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in (METAL1[0], METAL2[0]):
            continue
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and shape.text_string == rail:
                point = iterator.trans() * shape.text.trans.disp
                found.append(("metal1" if info.layer == METAL1[0] else "metal2", db.Point(point.x, point.y)))
            iterator.next()
    if not found:
        raise Stop(f"no label {rail} on Metal1 or Metal2")
    return found


def um(value, dbu):
    return f"{value * dbu:.3f}"


class Stripe:
    """A straight metal rectangle; nodes along its long side where cuts or other pieces meet it."""

    def __init__(self, kind, metal, box, dbu):
        self.kind = kind
        self.metal = metal
        self.box = box
        self.upright = box.height() > box.width()
        self.dbu = dbu
        self.width = (box.width() if self.upright else box.height()) * dbu
        self.positions = set()
        self.current = 0.0
        self.slot = None

    def position(self, point):
        return point.y if self.upright else point.x

    def where(self):
        centre = self.box.center()
        return f"({um(centre.x, self.dbu)}, {um(centre.y, self.dbu)}) um"


def rail_net(metal1, via1, metal2, seeds):
    """The Metal1, Via1 and Metal2 shapes joined to the labelled piece."""
    net = {"metal1": db.Region(), "metal2": db.Region()}
    for metal, point in seeds:
        region = metal1 if metal == "metal1" else metal2
        net[metal] += region.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    cuts = db.Region()
    while True:
        size = (net["metal1"].count(), net["metal2"].count())
        cuts = via1.interacting(net["metal1"] + net["metal2"])
        net["metal1"] = (net["metal1"] + metal1.interacting(cuts)).merged()
        net["metal2"] = (net["metal2"] + metal2.interacting(cuts)).merged()
        if (net["metal1"].count(), net["metal2"].count()) == size:
            break
    cuts.merged_semantics = False
    return net, cuts


def touching(first, second):
    """Centre of where two boxes of one metal meet, or None."""
    left, right = max(first.left, second.left), min(first.right, second.right)
    bottom, top = max(first.bottom, second.bottom), min(first.top, second.top)
    if left > right or bottom > top or (left == right and bottom == top):
        return None
    return db.Point((left + right) // 2, (bottom + top) // 2)


def stripes_of(net, cuts, metal1_shapes, seeds, dbu, rail):
    """Rails, straps and finger strips; each cut's two nodes; where rail pieces meet."""
    stripes = []
    for polygon in net["metal2"].each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() >= box.height():
            raise Stop(f"a Metal2 shape of {rail} at ({um(box.left, dbu)}, {um(box.bottom, dbu)}) um "
                       "is not a straight upright strap")
        stripes.append(Stripe("strap", "metal2", box, dbu))

    ties = []
    labels = db.Region([db.Box(point, point).enlarged(1, 1) for metal, point in seeds if metal == "metal1"])
    for polygon in net["metal1"].each():
        box = polygon.bbox()
        held = db.Region(polygon)
        inside = [cut.bbox() for cut in cuts.inside(held).each()]
        # a finger: unlabelled, its cuts in one column in one upright box
        holders = []
        if inside and held.interacting(labels).is_empty() and len({cut.center().x for cut in inside}) == 1:
            holders = [shape.bbox() for shape in metal1_shapes.interacting(held).each()
                       if shape.is_box() and shape.bbox().height() > shape.bbox().width()
                       and all(shape.bbox().contains(cut.p1) and shape.bbox().contains(cut.p2) for cut in inside)]
        if holders:
            stripes.append(Stripe("finger", "metal1", min(holders, key=lambda b: b.area()), dbu))
            continue
        # rails, and a ring's sides: the boxes that tile the shape, each
        # along its long side (a piece crossed over its short side, such as a
        # ring's corner, counts as no length)
        pieces = [shape.bbox() for shape in metal1_shapes.interacting(held).each() if shape.is_box()]
        if not (db.Region(pieces) ^ db.Region(polygon)).is_empty() or sum(p.area() for p in pieces) != polygon.area():
            raise Stop(f"a Metal1 shape of {rail} at ({um(box.left, dbu)}, {um(box.bottom, dbu)}) um "
                       "is neither straight rails nor a finger's source strip")
        stripes_here = [Stripe("rail", "metal1", piece, dbu) for piece in pieces]
        for index, first in enumerate(stripes_here):
            for second in stripes_here[index + 1:]:
                point = touching(first.box, second.box)
                if point is not None:
                    ties.append((first, first.position(point), second, second.position(point)))
                    first.positions.add(first.position(point))
                    second.positions.add(second.position(point))
        stripes += stripes_here

    joints = []
    for cut in cuts.each():
        if not cut.is_box():
            raise Stop(f"a Via1 cut of {rail} at {um(cut.bbox().left, dbu)} um is not a rectangle")
        box = cut.bbox()
        centre = box.center()
        ends = {}
        for stripe in stripes:
            if stripe.box.contains(centre) and stripe.metal not in ends:
                ends[stripe.metal] = stripe
        if set(ends) != {"metal1", "metal2"} or not all(
                stripe.box.contains(box.p1) and stripe.box.contains(box.p2) for stripe in ends.values()
                if stripe.kind != "rail"):
            raise Stop(f"a Via1 cut of {rail} at ({um(centre.x, dbu)}, {um(centre.y, dbu)}) um "
                       "does not lie wholly on one Metal1 and one Metal2 stripe")
        for stripe in ends.values():
            stripe.positions.add(stripe.position(centre))
        joints.append((ends["metal1"], ends["metal1"].position(centre),
                       ends["metal2"], ends["metal2"].position(centre)))
    return stripes, joints, ties


def place_fingers(fingers, table):
    """Each finger strip's slot: its column and row in the drawn grid."""
    columns = sorted({finger.box.center().x for finger in fingers})
    rows = sorted({finger.box.center().y for finger in fingers}, reverse=True)
    grid = {}
    for finger in fingers:
        key = (rows.index(finger.box.center().y), columns.index(finger.box.center().x))
        if key in grid:
            raise Stop(f"two finger strips in one slot at {finger.where()}")
        grid[key] = finger
    if len(grid) != len(rows) * len(columns):
        raise Stop(f"the {len(fingers)} finger strips do not fill a grid of {len(rows)} rows "
                   f"by {len(columns)} columns")
    ring_rows, ring_columns = (len(rows) - len(table)) / 2, (len(columns) - len(table[0])) / 2
    if ring_rows < 0 or ring_columns < 0 or ring_rows % 1 or ring_columns % 1:
        raise Stop(f"the drawn grid of {len(rows)} by {len(columns)} fingers does not hold the "
                   f"{len(table)} by {len(table[0])} placement table with an even ring round it")
    ring_rows, ring_columns = int(ring_rows), int(ring_columns)
    for (row, column), finger in grid.items():
        core = (ring_rows <= row < ring_rows + len(table)
                and ring_columns <= column < ring_columns + len(table[0]))
        group = table[row - ring_rows][column - ring_columns] if core else SPARE
        finger.slot = (row - ring_rows + 1, column - ring_columns + 1, group)
    return len(rows), len(columns)


def count_mirrors(netlist, cell, rail, bias):
    """The extracted cell's mirror fingers: gate on the bias line, one side on the rail."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise Stop(f"can't read the netlist {netlist}: {error.strerror}")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    inside, seen, count = False, False, 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if len(nodes) == 4 and nodes[1] == bias and rail in (nodes[0], nodes[2]):
                count += 1
    if not seen:
        raise Stop(f"no subcircuit {cell} in the netlist {netlist}")
    return count


class Nodes:
    """Node names; where rail pieces meet, their two nodes are one."""

    def __init__(self, ties):
        self.parent = {}
        for first, first_at, second, second_at in ties:
            self.parent[self.find((id(first), first_at))] = self.find((id(second), second_at))
        self.names = {}

    def find(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def __call__(self, stripe, position):
        key = self.find((id(stripe), position))
        if key not in self.names:
            self.names[key] = f"n{len(self.names) + 1}"
        return self.names[key]


def write_deck(path, stripes, joints, nodes, feeds, sheet, temp, title):
    lines = [f"* {title}", f".options tnom={NOMINAL_TEMP}", f".temp {temp:g}"]
    count = 0
    for stripe in stripes:
        positions = sorted(stripe.positions)
        for low, high in zip(positions, positions[1:]):
            if nodes(stripe, low) == nodes(stripe, high):
                continue
            count += 1
            ohms = sheet[stripe.metal] * (high - low) * stripe.dbu / stripe.width
            lines.append(f"R{count} {nodes(stripe, low)} {nodes(stripe, high)} {ohms:.6g} tc1={TC1:g}")
    for lower, lower_at, upper, upper_at in joints:
        count += 1
        lines.append(f"R{count} {nodes(lower, lower_at)} {nodes(upper, upper_at)} {sheet['via1']:g} tc1={TC1:g}")
    # a finger's current enters its strip spread over the strip's cuts
    sources = 0
    for stripe in stripes:
        if stripe.current:
            for position in sorted(stripe.positions):
                sources += 1
                lines.append(f"I{sources} 0 {nodes(stripe, position)} "
                             f"{stripe.current / len(stripe.positions):.10g}")
    fed = sorted({nodes(feed, position) for feed in feeds for position in feed.positions},
                 key=lambda name: int(name[1:]))
    lines += [f"Vfeed{index} {name} 0 0" for index, name in enumerate(fed, 1)]
    lines += [".control", "op", "set filetype=ascii", f"write {path.with_suffix('.raw')}", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def joined(joints, ties, feeds):
    """Stripes that reach a feed through metal and cuts."""
    neighbours = defaultdict(set)
    for first, _, second, _ in joints + ties:
        neighbours[id(first)].add(id(second))
        neighbours[id(second)].add(id(first))
    reached = {id(feed) for feed in feeds}
    frontier = list(reached)
    while frontier:
        for other in neighbours[frontier.pop()] - reached:
            reached.add(other)
            frontier.append(other)
    return reached


def read_raw(path):
    """Node voltages and source currents from ngspice's ascii raw file."""
    try:
        text = path.read_text()
    except OSError:
        raise Stop(f"ngspice wrote no results ({path})")
    variables = re.search(r"^No\. Variables:\s*(\d+)", text, re.M)
    body = text.split("Variables:\n", 1)[-1].split("Values:\n", 1)
    if not variables or len(body) != 2:
        raise Stop(f"can't read ngspice's results {path}")
    names = [line.split()[1].lower() for line in body[0].splitlines() if line.strip()]
    values = body[1].split()
    if len(names) != int(variables[1]) or len(values) != len(names) + 1:
        raise Stop(f"ngspice's results {path} hold {len(values)} values for {len(names)} names")
    return {name: float(value) for name, value in zip(names, values[1:])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", help="GDS of the array")
    parser.add_argument("placement", help="its placement table, top row first")
    parser.add_argument("--rail", required=True, help="the fingers' common supply, as labelled")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    parser.add_argument("--bias", help="the mirrors' gate line, to count them in --netlist")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist whose mirror fingers must match the slots that are on")
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP") or NOMINAL_TEMP)
    parser.add_argument("--res", default=os.environ.get("SIGNOFF_RES") or "typ", help="typ, wcs or bcs")
    parser.add_argument("--finger-current", type=float, default=FINGER_CURRENT, help="A")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/rail_drop")
    arguments = parser.parse_args()
    try:
        figures = measure(arguments)
    except Stop as error:
        print(f"rail_drop: {error}; nothing is measured", file=sys.stderr)
        return 2
    print("\n".join(figures))
    return 0


def measure(arguments):
    if arguments.res not in SHEET:
        raise Stop(f"unknown resistor corner {arguments.res} (typ, wcs or bcs)")
    sheet = SHEET[arguments.res]
    table = read_placement(arguments.placement)
    layout, top = read_layout(arguments.layout, arguments.cell)
    dbu = layout.dbu
    metal1, via1, metal2 = (flat(layout, top, number, True) for number in (METAL1, VIA1, METAL2))
    metal1_shapes = flat(layout, top, METAL1, False)
    seeds = label_point(layout, top, arguments.rail)
    net, cuts = rail_net(metal1, via1, metal2, seeds)
    if cuts.is_empty() or net["metal2"].is_empty():
        raise Stop(f"the rail {arguments.rail} has no Via1 cut to a Metal2 strap")
    stripes, joints, ties = stripes_of(net, cuts, metal1_shapes, seeds, dbu, arguments.rail)

    # the feeds: the stripes under the port's labels
    feeds = []
    for metal, point in seeds:
        under = [s for s in stripes if s.metal == metal and s.kind != "finger" and s.box.contains(point)]
        if not under or not under[0].positions:
            raise Stop(f"a label {arguments.rail} lies on no rail or strap with a cut")
        feeds += [s for s in under[:1] if s not in feeds]

    fingers = [s for s in stripes if s.kind == "finger"]
    if not fingers:
        raise Stop(f"the rail {arguments.rail} feeds no finger strip")
    rows, columns = place_fingers(fingers, table)
    on = [f for f in fingers if f.slot[2] != SPARE]
    if not on:
        raise Stop("no slot of the placement table is on")
    for finger in on:
        finger.current = arguments.finger_current
    reached = joined(joints, ties, feeds)
    for finger in fingers:
        if id(finger) not in reached:
            raise Stop(f"the finger strip at {finger.where()} does not reach the feed")
    if arguments.netlist:
        if not arguments.bias:
            raise Stop("--netlist needs --bias, the mirrors' gate line")
        mirrors = count_mirrors(arguments.netlist, top.name, arguments.rail, arguments.bias)
        if mirrors != len(on):
            raise Stop(f"the extracted {top.name} has {mirrors} mirror fingers on {arguments.bias} "
                       f"and {arguments.rail}, the layout {len(on)} slots that are on")

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    deck = out / "rail_drop.sp"
    title = f"{arguments.rail} rail of {top.name} as drawn in {arguments.layout}"
    nodes = Nodes(ties)
    write_deck(deck, stripes, joints, nodes, feeds, sheet, arguments.temp, title)
    try:
        run = subprocess.run(["ngspice", "-b", "-o", str(out / "rail_drop.log"), str(deck)],
                             capture_output=True, text=True)
    except OSError as error:
        raise Stop(f"can't run ngspice: {error.strerror}")
    log = (out / "rail_drop.log").read_text() if (out / "rail_drop.log").exists() else ""
    if run.returncode != 0 or re.search(r"^Error|singular|no convergence", log, re.M | re.I):
        raise Stop(f"ngspice failed on {deck} (exit {run.returncode}); see {out / 'rail_drop.log'}")
    results = read_raw(deck.with_suffix(".raw"))

    total = sum(f.current for f in on)
    fed = sum(value for name, value in results.items() if name.startswith("i(vfeed"))
    if abs(fed - total) > 1e-6 * total:
        raise Stop(f"the feed carries {fed * 1e6:.4f} uA, the fingers draw {total * 1e6:.4f} uA")

    def drop(finger):
        voltages = [results.get(f"v({nodes(finger, p)})") for p in finger.positions]
        if None in voltages:
            raise Stop(f"ngspice gave no voltage on the finger strip at {finger.where()}")
        return sum(voltages) / len(voltages)

    drops = {id(finger): drop(finger) for finger in on}
    groups = defaultdict(list)
    for finger in on:
        groups[finger.slot[2]].append(drops[id(finger)])
    means = {group: sum(values) / len(values) for group, values in sorted(groups.items())}
    highest = max(means, key=means.get)
    lowest = min(means, key=means.get)
    worst = max(on, key=lambda finger: drops[id(finger)])
    row, column, group = worst.slot

    counts = ", ".join(f"{group} {len(values)}" for group, values in sorted(groups.items()))
    spares = len(fingers) - len(on)
    lines = [
        f"{title}: {rows} by {columns} slots, fed along the "
        + " and the ".join(f"{feed.kind} at {feed.where()}" for feed in feeds),
        f"{arguments.res} sheets: Metal1 {sheet['metal1']:g}, Metal2 {sheet['metal2']:g} Ohm/sq, "
        f"Via1 {sheet['via1']:g} Ohm a cut, at {arguments.temp:g} C",
        f"on at {arguments.finger_current * 1e6:g} uA a finger: {counts}; {spares} dummies off",
        f"fingers_on = {len(on)}",
        f"current_ua = {total * 1e6:.4f}",
    ]
    lines += [f"mean_{group}_mv = {value * 1e3:.6f}" for group, value in means.items()]
    lines += [
        f"largest mean {highest}, least {lowest}",
        f"largest drop at row {row} from the top, column {column} of the table ({group})",
        f"spread_mv = {(means[highest] - means[lowest]) * 1e3:.6f}",
        f"drop_max_mv = {drops[id(worst)] * 1e3:.6f}",
    ]
    return lines


if __name__ == "__main__":
    sys.exit(main())
