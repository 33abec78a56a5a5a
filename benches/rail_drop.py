#!/usr/bin/env python3
"""IR drop on a drawn DAC array's supply rail, and the sink's path to the star in its three states, by ngspice."""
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

# TopMetal2 (metal7 in the same rules), the supply branch's main metal.
# The kit's Rparasitic has no corner of its own (res_rpara is 1 in every
# section of cornerRES.lib), so the branch is scaled by this metal's sets.
# The rules round the high and low sheets (14.5 and 7.5) to whole milliohms.
BRANCH_SHEET = {"typ": 0.011, "wcs": 0.015, "bcs": 0.007}

# the source's step in the gm/I deck
GM_STEP = 1e-3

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


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?(?:ohms?)?", text, re.I)
    if not match:
        return None
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15}.get((match[2] or "").lower(), 1)
    return float(match[1]) * scale


def read_branch(path, name):
    """The supply branch's Rparasitic instance: its r in Ohm and its TC1."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Stop(f"can't read the netlist {path} for the branch {name}: {error.strerror}")
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = re.sub(r"\s*=\s*", "=", re.split(r"\s\$|;", line)[0]).split()
        if words and words[0].lower() == name.lower():
            found.append(words)
    if not found:
        raise Stop(f"no element {name} in {path}")
    if len(found) > 1:
        raise Stop(f"{path} has {len(found)} elements named {name}")
    words = found[0]
    nodes = [word for word in words[1:] if "=" not in word]
    settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 3 or nodes[2].lower() != "rparasitic":
        raise Stop(f"{name} in {path} is not an instance of the kit's Rparasitic")
    unknown = sorted(set(settings) - {"r", "tc1"})
    if unknown:
        raise Stop(f"{name} in {path} sets {', '.join(unknown)}, which the deck does not apply")
    ohms = spice_number(settings.get("r", ""))
    if ohms is None or ohms <= 0:
        raise Stop(f"{name} in {path} has no resistance that reads as a number (r={settings.get('r', '')})")
    coefficient = spice_number(settings.get("tc1", str(TC1)))
    if coefficient is None:
        raise Stop(f"{name} in {path} has tc1={settings['tc1']}, not a number")
    return ohms, coefficient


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


def write_deck(path, stripes, joints, nodes, feeds, sheet, temp, title, branch):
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

    # feeds, joined at the array's pin
    fed = sorted({nodes(feed, position) for feed in feeds for position in feed.positions},
                 key=lambda name: int(name[1:]))
    lines += [f"Vfeed{index} {name} pin 0" for index, name in enumerate(fed, 1)]
    if branch:
        _, ohms, coefficient = branch
        lines.append(f"Rbranch pin 0 {ohms:.6g} tc1={coefficient:g}")
    else:
        lines.append("Vstar pin 0 0")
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
    """Each vector of ngspice's ascii raw file, a value a point."""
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
    width = len(names) + 1
    if len(names) != int(variables[1]) or not values or len(values) % width:
        raise Stop(f"ngspice's results {path} hold {len(values)} values for {len(names)} names")
    return {name: [float(value) for value in values[column::width]]
            for column, name in enumerate(names, 1)}


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    try:
        run = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], capture_output=True, text=True)
    except OSError as error:
        raise Stop(f"can't run ngspice: {error.strerror}")
    text = log.read_text() if log.exists() else ""
    if run.returncode != 0 or re.search(r"^Error|singular|no convergence", text, re.M | re.I):
        raise Stop(f"ngspice failed on {deck} (exit {run.returncode}); see {log}")
    return read_raw(deck.with_suffix(".raw"))


def measure_gm(circuit, header, netlist, out):
    """The sink's gm/I at the corner: its current against its own VSS, stepped either side of the star."""
    if not header:
        raise Stop("the gm/I deck needs the corner's models: $SIGNOFF_HEADER or --header")
    if not netlist:
        raise Stop("the gm/I deck needs the array's netlist: $SIGNOFF_NETLIST or --netlist")
    try:
        lines = Path(circuit).read_text().splitlines()
    except OSError as error:
        raise Stop(f"can't read the gm/I deck {circuit}: {error.strerror}")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise Stop(f"no file {path} for the gm/I deck")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    deck = out / "rail_drop_gm.sp"
    raw = deck.with_suffix(".raw")
    deck.write_text("\n".join([
        lines[0] if lines else "* gm/I", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
        *body, ".control", "save i(vout)", f"dc Vsnk {-GM_STEP:g} {GM_STEP:g} {GM_STEP:g}", "set filetype=ascii",
        f"write {raw}", ".endc", ".end"]) + "\n")
    results = run_ngspice(deck)
    current = [-value for value in results.get("i(vout)", [])]
    if len(current) != 3:
        raise Stop(f"the gm/I deck {circuit} gave {len(current)} points of i(vout), not 3")
    if not current[1] > 0:
        raise Stop(f"the array in the gm/I deck {circuit} draws no current ({current[1]:.4g} A)")
    gm_over_i = (current[0] - current[2]) / (2 * GM_STEP) / current[1]
    if not gm_over_i > 0:
        raise Stop(f"the gm/I deck {circuit} gives {gm_over_i:.4g} /V: the current does not fall as VSS rises")
    return gm_over_i, current[1]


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
    parser.add_argument("--branch", help="the Rparasitic instance from the array's pin to the star")
    parser.add_argument("--branch-netlist", help="the netlist that holds --branch")
    parser.add_argument("--centring", help="the group on alone in the anodic phase and off in the cathodic one")
    parser.add_argument("--gm-deck", help="circuit whose Vsnk steps the array's VSS, for gm/I")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="the corner's models, temperature and supply for --gm-deck")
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

    # the sink's three states
    states = {"search": on}
    branch = None
    if arguments.branch:
        for option, meaning in (("branch_netlist", "the netlist that holds it"),
                                ("centring", "the group on alone in the anodic phase"),
                                ("gm_deck", "the circuit that measures gm/I")):
            if not getattr(arguments, option):
                raise Stop(f"--branch needs --{option.replace('_', '-')}, {meaning}")
        centring = [f for f in on if f.slot[2] == arguments.centring]
        if not centring:
            raise Stop(f"no slot of the centring group {arguments.centring} in the placement table")
        if len(centring) == len(on):
            raise Stop(f"every slot that is on is in {arguments.centring}: the cathodic phase has no finger")
        states["cathodic"] = [f for f in on if f.slot[2] != arguments.centring]
        states["anodic"] = centring
        ohms, coefficient = read_branch(arguments.branch_netlist, arguments.branch)
        branch = (ohms, ohms * BRANCH_SHEET[arguments.res] / BRANCH_SHEET["typ"], coefficient)
    elif arguments.branch_netlist or arguments.centring or arguments.gm_deck:
        raise Stop("--branch-netlist, --centring and --gm-deck go with --branch")

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    title = f"{arguments.rail} rail of {top.name} as drawn in {arguments.layout}"
    nodes = Nodes(ties)

    def solve(state):
        """Each finger's drop against the star, and the array pin's, with the state's fingers on."""
        drawing = {id(finger) for finger in states[state]}
        for finger in fingers:
            finger.current = arguments.finger_current if id(finger) in drawing else 0.0
        deck = out / ("rail_drop.sp" if state == "search" else f"rail_drop_{state}.sp")
        named = f"{title}, {state} state" if branch else title
        write_deck(deck, stripes, joints, nodes, feeds, sheet, arguments.temp, named, branch)
        results = {name: values[0] for name, values in run_ngspice(deck).items()}
        total = len(drawing) * arguments.finger_current
        fed = sum(value for name, value in results.items() if name.startswith("i(vfeed"))
        if abs(fed - total) > 1e-6 * total:
            raise Stop(f"the feed carries {fed * 1e6:.4f} uA, the fingers draw {total * 1e6:.4f} uA ({state})")
        drops = {}
        for finger in states[state]:
            voltages = [results.get(f"v({nodes(finger, p)})") for p in finger.positions]
            if None in voltages:
                raise Stop(f"ngspice gave no voltage on the finger strip at {finger.where()}")
            drops[id(finger)] = sum(voltages) / len(voltages)
        if "v(pin)" not in results:
            raise Stop("ngspice gave no voltage at the array's pin")
        return drops, results["v(pin)"]

    solved = {state: solve(state) for state in states}

    # the drawn rail at full scale, against its own feed
    star_drops, pin = solved["search"]
    drops = {key: value - pin for key, value in star_drops.items()}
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
        f"current_ua = {len(on) * arguments.finger_current * 1e6:.4f}",
    ]
    lines += [f"mean_{group}_mv = {value * 1e3:.6f}" for group, value in means.items()]
    lines += [
        f"largest mean {highest}, least {lowest}",
        f"largest drop at row {row} from the top, column {column} of the table ({group})",
        f"spread_mv = {(means[highest] - means[lowest]) * 1e3:.6f}",
        f"drop_max_mv = {drops[id(worst)] * 1e3:.6f}",
    ]
    if not branch:
        return lines
    return lines + charge_error(arguments, states, solved, branch, out)


def charge_error(arguments, states, solved, branch, out):
    """Each state's drops against the star, and the phases' charge against the trimmed search state."""
    read, ohms, coefficient = branch
    here = ohms * (1 + coefficient * (arguments.temp - NOMINAL_TEMP))
    gm_over_i, sink = measure_gm(arguments.gm_deck, arguments.header, arguments.netlist, out)
    lines = [
        f"branch {arguments.branch} of {arguments.branch_netlist}: {read:g} Ohm as written, "
        f"{here:.4f} Ohm on TopMetal2's {arguments.res} set at {arguments.temp:g} C (TC1 {coefficient:g}/K)",
        f"branch_ohm = {here:.6f}",
        f"gm/I of the sink from {arguments.gm_deck} at this corner, {sink * 1e6:.2f} uA at full scale, "
        f"its VSS {GM_STEP * 1e3:g} mV either side of the star",
        f"gm_over_i = {gm_over_i:.6f}",
    ]

    def mean(state, fingers):
        drops = solved[state][0]
        return sum(drops[id(finger)] for finger in fingers) / len(fingers)

    # The trim balances the source against the whole sink in the search. A
    # DAC finger whose source sits dV lower in the cathodic phase carries
    # gm/I dV more; the anodic phase is the source less the centring cell, so
    # the cell's gain is that phase's loss, over the DAC's current.
    dac, centring = states["cathodic"], states["anodic"]
    cathodic = gm_over_i * (mean("search", dac) - mean("cathodic", dac))
    anodic = -gm_over_i * len(centring) / len(dac) * (mean("search", centring) - mean("anodic", centring))
    shifts = {"cathodic": cathodic, "anodic": anodic}
    for state, fingers in states.items():
        drops = solved[state][0]
        names = " ".join(sorted({finger.slot[2] for finger in fingers}))
        lines += [
            f"{state}: {len(fingers)} finger{'s' * (len(fingers) != 1)} on ({names}), "
            f"{len(fingers) * arguments.finger_current * 1e6:g} uA, "
            "drops against the star",
            f"{state}_mean_mv = {mean(state, fingers) * 1e3:.6f}",
            f"{state}_max_mv = {max(drops.values()) * 1e3:.6f}",
        ]
        if state in shifts:
            lines.append(f"{state}_charge_pct = {shifts[state] * 100:.6f}")
    lines += [
        "charge error, cathodic less anodic, of the phase's charge",
        f"charge_error_pct = {(cathodic - anodic) * 100:.6f}",
    ]
    return lines


if __name__ == "__main__":
    sys.exit(main())
