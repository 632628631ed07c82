import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

DEFAULT_GDS = "build/layout/sense_strip.gds"
DEFAULT_LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

TOLERANCE_UM = 0.001

# WIDE-LINE RULES
# metal names, wider than (um), parallel run above (um), least spacing (um)
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.60),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]
SEARCH_UM = 1.0  # beyond the largest rule, for the smallest spacing found


def fail(message):
    print(f"rules: {message}", file=sys.stderr)
    sys.exit(1)


def kit_layers(path):
    """Layer and datatype of each drawing layer, by name, from the kit's .lyp."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        fail(f"cannot read the layer properties {path}: {error}")
    numbers = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name") or ""
        source = properties.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name[: -len(".drawing")]] = (int(layer), int(datatype))
    for needed in ("Activ", "pSD", "NWell", "Metal1", "TopMetal2"):
        if needed not in numbers:
            fail(f"{path} has no {needed}.drawing layer")
    return numbers


def load(path, numbers):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]

    def region(name):
        index = layout.find_layer(*numbers[name]) if name in numbers else None
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    return layout.dbu, region, top.name


def same_cell(netlist, name):
    try:
        text = open(netlist).read()
    except OSError as error:
        fail(f"cannot read the netlist {netlist}: {error}")
    if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.IGNORECASE | re.MULTILINE):
        fail(f"{netlist} holds no subcircuit {name}, so the GDS is not the circuit simulated")


# LU.B
def box_distance(x, y, box):
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return math.hypot(dx, dy)


def boxes(region, inner=False):
    # Trapezoids of a Manhattan region are rectangles. Any other piece is taken by its bounding
    # box where that overstates the distance (N+ areas) and dropped where it would understate it (ties).
    pieces = region.decompose_trapezoids_to_region()
    return [polygon.bbox() for polygon in pieces.each() if not inner or polygon.is_box()]


def farthest_from(area, ties):
    """Largest distance from any point of area to the nearest tie box, by branch and bound."""
    worst = 0.0
    stack = boxes(area)
    while stack:
        box = stack.pop()
        corners = [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)]
        # distance to one convex tie is largest at a corner, so this bounds the box from above
        upper = min(max(box_distance(x, y, tie) for x, y in corners) for tie in ties)
        center = box.center()
        lower = min(box_distance(center.x, center.y, tie) for tie in ties)
        worst = max(worst, lower)
        if upper <= worst or upper - lower <= 1 or (box.width() <= 1 and box.height() <= 1):
            worst = max(worst, upper)
            continue
        if box.width() >= box.height():
            middle = (box.left + box.right) // 2
            stack += [db.Box(box.left, box.bottom, middle, box.top), db.Box(middle, box.bottom, box.right, box.top)]
        else:
            middle = (box.bottom + box.top) // 2
            stack += [db.Box(box.left, box.bottom, box.right, middle), db.Box(box.left, middle, box.right, box.top)]
    return worst


def tie_distance(dbu, region):
    active = region("Activ")
    implant = region("pSD")
    well = region("NWell")
    n_plus = (active - implant) - well
    ties = (active & implant) - well
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    return farthest_from(n_plus, boxes(ties, inner=True)) * dbu


# WIDE LINES
def wide_spacing(dbu, region):
    violations = []
    smallest = math.inf
    for rule, metals, width, run, space in WIDE_RULES:
        half = int(round(width / dbu / 2))
        for metal in metals:
            shapes = region(metal)
            if shapes.is_empty():
                continue
            # an opening by just over half the width keeps only the parts wider than the rule
            wide = shapes.sized(-(half + 1)).sized(half + 1) & shapes
            if wide.is_empty():
                continue
            wide_edges = wide.edges()
            search = int(round((space + SEARCH_UM) / dbu))
            pairs = shapes.space_check(search, False, db.Metrics.Projection, None, int(round(run / dbu)) + 1, None)
            for pair in pairs.each():
                beside = any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second))
                if not beside:
                    continue
                distance = pair.distance() * dbu
                smallest = min(smallest, distance)
                if distance < space - TOLERANCE_UM:
                    violations.append((rule, metal, distance, pair.bbox().center().x * dbu, pair.bbox().center().y * dbu))
    return violations, smallest


def main():
    parser = argparse.ArgumentParser(description="LU.b tie distance and spacing beside wide lines of a GDS")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--layers", default=DEFAULT_LAYERS, help="the kit's .lyp")
    parser.add_argument("--netlist", help="extracted netlist that must hold the GDS's top cell")
    arguments = parser.parse_args()

    numbers = kit_layers(arguments.layers)
    dbu, region, name = load(arguments.gds, numbers)
    if arguments.netlist:
        same_cell(arguments.netlist, name)

    distance = tie_distance(dbu, region)
    if math.isinf(distance):
        fail("N+ area outside the n-well but no substrate tie")
    violations, smallest = wide_spacing(dbu, region)
    for rule, metal, space, x, y in violations:
        print(f"rules: {rule} {metal} spacing {space:.3f} um beside a wide line at ({x:.3f}, {y:.3f})")

    print(f"lu_b_max_um = {distance:.3f}")
    print(f"wide_space_violations = {len(violations)}")
    if not math.isinf(smallest):
        print(f"wide_space_min_um = {smallest:.3f}")


if __name__ == "__main__":
    main()
