import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
    "ind": "IND.drawing",
    "mim": "MIM.drawing",
}

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]

# layer, line wider than, parallel run above, least space (um)
WIDE_RULES = [
    ("metal1", 0.3, 1.0, 0.22),
    ("metal1", 10.0, 10.0, 0.6),
]
for metal in ["metal2", "metal3", "metal4", "metal5"]:
    WIDE_RULES += [(metal, 0.39, 1.0, 0.24), (metal, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("topmetal2", 5.0, 50.0, 5.0))

TIE_REACH = 20.0
CIRCLE_POINTS = 128


class RuleError(Exception):
    pass


def kit_map():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_map(path):
    if not os.path.isfile(path):
        raise RuleError(f"technology map {path} not found")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"technology map {path} is unreadable: {error}")
    sources = {}
    for node in tree.getroot().iter("properties"):
        name = node.findtext("name")
        source = node.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            sources[name.strip()] = (int(layer), int(datatype))
    missing = [name for name in LAYERS.values() if name not in sources]
    if missing:
        raise RuleError(f"technology map {path} has no {', '.join(missing)}")
    return {key: sources[name] for key, name in LAYERS.items()}


def read_gds(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")

    # KLayout guesses the format from the content, so a stray text file could pass as another format
    with open(path, "rb") as handle:
        if handle.read(4) != b"\x00\x06\x00\x02":
            raise RuleError(f"{path}: not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}")
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    return layout, tops


class Cell:
    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.name = cell.name
        self.layers = layers
        self.regions = {}

    def dbu(self, um):
        return int(round(um / self.layout.dbu))

    def um(self, value):
        return value * self.layout.dbu

    def region(self, key):
        if key not in self.regions:
            index = self.layout.find_layer(*self.layers[key])
            if index is None:
                self.regions[key] = db.Region()
            else:
                self.regions[key] = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return self.regions[key]

    def place(self, box):
        centre = box.center()
        return f"({self.um(centre.x):.3f}, {self.um(centre.y):.3f}) um"


def circle(radius):
    # vertices on the circle and truncated inwards, so the polygon never reaches past the radius
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(cell):
    activ = cell.region("activ")
    if activ.is_empty():
        raise RuleError(f"{cell.name}: no Activ, so LU.b can't be measured")

    wells = cell.region("nwell") + cell.region("pwell_block")
    nplus = (activ - (cell.region("psd") + cell.region("nsd_block"))) - wells
    # a tie must carry a contact, which the kit's ptap does not ask, because a bare P+ island ties nothing
    ties = ((activ & cell.region("psd")) - wells).merged().interacting(cell.region("cont"))

    reach = db.Region()
    if not ties.is_empty():
        reach = ties.minkowski_sum(circle(cell.dbu(TIE_REACH))).merged()
    far = nplus - reach
    violations = []
    for polygon in nplus.merged().overlapping(far).each():
        box = polygon.bbox()
        violations.append(
            f"violation: {cell.name} LU.b, N+ area {cell.um(box.width()):.3f} x {cell.um(box.height()):.3f} um "
            f"at {cell.place(box)} has parts more than {TIE_REACH:g} um from a substrate tie")
    return violations


def line_key(edge):
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def along(key, point):
    return key[0] * point.x + key[1] * point.y


class WideEdges:
    # edges of the wide parts, filed by the line they lie on, so that a boolean per edge pair is avoided
    def __init__(self, edges):
        self.lines = {}
        for edge in edges.each():
            if not edge.is_degenerate():
                key = line_key(edge)
                self.lines.setdefault(key, []).append(sorted((along(key, edge.p1), along(key, edge.p2))))

    def parts(self, edge):
        if edge.is_degenerate():
            return
        key = line_key(edge)
        low, high = sorted((along(key, edge.p1), along(key, edge.p2)))
        for start, end in self.lines.get(key, []):
            if min(high, end) > max(low, start):
                yield key, max(low, start), min(high, end)


def parallel_run(pair, wide_edges):
    run = 0.0
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for key, start, end in wide_edges.parts(edge):
            low, high = sorted((along(key, other.p1), along(key, other.p2)))
            run = max(run, (min(high, end) - max(low, start)) / math.hypot(key[0], key[1]))
    return run


def wide_space(cell):
    markers = {metal: db.Region() for metal in METALS}
    for metal, width, run, space in WIDE_RULES:
        lines = cell.region(metal)
        if lines.is_empty():
            continue

        # an opening by half the width keeps exactly the parts wider than the width
        half = width / 2 / cell.layout.dbu
        if abs(half - round(half)) > 1e-6:
            raise RuleError(f"{cell.name}: half of {width} um is no whole number of database units")
        half = int(round(half))
        body = lines - cell.region("ind") if metal == "topmetal2" else lines
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # a separation of the lines from their wide parts misses two wide lines that face each other,
        # because each wide part is shielded by its own line's edge, so the space check runs on the layer
        wide_edges = WideEdges(wide.edges())
        least_run = cell.dbu(run) + 1
        for pair in lines.space_check(cell.dbu(space)).each():
            if parallel_run(pair, wide_edges) >= least_run:
                markers[metal].insert(pair.polygon(0))

    violations = {}
    for metal in METALS:
        violations[metal] = []
        for polygon in markers[metal].merged().each():
            box = polygon.bbox()
            violations[metal].append(
                f"violation: {cell.name} {metal} wide-line space at {cell.place(box)}, "
                f"gap box {cell.um(box.width()):.3f} x {cell.um(box.height()):.3f} um")
    return violations


def mim_area(cell):
    return cell.region("mim").area() * cell.layout.dbu ** 2


def main():
    parser = argparse.ArgumentParser(description="LU.b, wide-line space and MIM area of SG13G2 layouts")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--map", default=kit_map(), help="KLayout layer properties of the kit")
    parser.add_argument("--tia", default="kasrx_tia", help="cell whose MIM area is mim_area_um2")
    parser.add_argument("--cell", action="append", help="measure this cell instead of the top cells")
    arguments = parser.parse_args()

    layers = read_map(arguments.map)
    cells = []
    for path in arguments.gds:
        layout, tops = read_gds(path)
        if arguments.cell:
            chosen = [layout.cell(name) for name in arguments.cell if layout.cell(name) is not None]
        else:
            chosen = tops
        for top in chosen:
            if any(cell.name == top.name for cell in cells):
                raise RuleError(f"{path}: cell {top.name} is given twice")
            cells.append(Cell(layout, top, layers))
    for name in arguments.cell or []:
        if not any(cell.name == name for cell in cells):
            raise RuleError(f"no cell {name} in {', '.join(arguments.gds)}")

    figures = []
    notes = []
    totals = {metal: 0 for metal in METALS}
    latchup_total = 0
    tia_area = None
    for cell in cells:
        latchup_violations = latchup(cell)
        space_violations = wide_space(cell)
        area = mim_area(cell)
        space_count = sum(len(found) for found in space_violations.values())
        for metal in METALS:
            totals[metal] += len(space_violations[metal])
            notes += space_violations[metal]
        notes += latchup_violations
        latchup_total += len(latchup_violations)
        figures.append((f"{cell.name}_lub_violations", len(latchup_violations)))
        figures.append((f"{cell.name}_wide_space_violations", space_count))
        figures.append((f"{cell.name}_mim_um2", f"{area:.2f}"))
        if cell.name == arguments.tia:
            tia_area = area

    for metal in METALS:
        figures.append((f"{metal}_wide_space_violations", totals[metal]))
    figures.append(("lub_violations", latchup_total))
    figures.append(("wide_space_violations", sum(totals.values())))
    if tia_area is not None:
        figures.append(("mim_area_um2", f"{tia_area:.2f}"))
    else:
        notes.append(f"note: no cell {arguments.tia}, so mim_area_um2 is not printed")

    for note in notes:
        print(note)
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(1)
