# latch-up tie distance and wide-metal spacing on an sg13g2 gds, apart from the kit's deck
# klayout -b -r tools/layout_rules.py -rd gds=FILE [-rd cell=NAME]

import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
FRONT = {"activ": ACTIV, "cont": CONT, "psd": PSD, "nwell": NWELL}
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# the metal stack bottom up, topmetal1 only to find a block's top metal
STACK = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
TOPMETAL1 = (126, 0)

TIE_REACH_UM = 20.0

# name, layers, wider than (um), parallel run above (um), least space (um)
SPACING_RULES = [
    ("metal1_wide", ["metal1"], 0.3, 1.0, 0.22),
    ("metal1_10um", ["metal1"], 10.0, 10.0, 0.6),
    ("metal2to5_wide", ["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    ("metal2to5_10um", ["metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.6),
    ("topmetal2_wide", ["topmetal2"], 5.0, 50.0, 5.0),
]


def fail(message):
    sys.stderr.write("layout_rules: %s\n" % message)
    sys.exit(2)


def load(path, cell_name):
    if not path or not os.path.isfile(path):
        fail("no layout file %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail("cannot read %s: %s" % (path, error))
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            fail("%s has no cell %s" % (path, cell_name))
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail("%s has %d top cells, name one with -rd cell=NAME" % (path, len(tops)))
        top = tops[0]
    if top.bbox().empty():
        fail("cell %s of %s is empty" % (top.name, path))
    return layout, top


def shapes(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def measured_layers(layout, top, path):
    # a layer read as empty would pass every rule on it, so a missing one stops the run; only the
    # metals above the block's top metal may be missing, since a block that ends lower has none
    found = {name: shapes(layout, top, pair) for name, pair in list(FRONT.items()) + list(METALS.items())}
    found_top = dict(found, topmetal1=shapes(layout, top, TOPMETAL1))
    highest = max([0] + [STACK.index(name) for name in STACK if not found_top[name].is_empty()])
    above = set(STACK[highest + 1:])
    for name, region in found.items():
        if region.is_empty() and name not in above:
            pair = FRONT.get(name) or METALS[name]
            where = " below its top metal %s" % STACK[highest] if name in STACK[:highest] else ""
            fail("cell %s of %s has no %s (%d/%d)%s, which the rules measure"
                 % (top.name, path, name, pair[0], pair[1], where))
    return found, above


def circle(radius, points=64):
    # inscribed polygon, so the reach is never overstated
    vertices = []
    for step in range(points):
        angle = 2 * math.pi * step / points
        vertices.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(vertices)


def tie_distance(found, dbu):
    activ = found["activ"]
    psd = found["psd"]
    nwell = found["nwell"]
    contacts = found["cont"]

    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    if ties.is_empty():
        return len(list(n_plus.each())), [polygon.bbox() for polygon in n_plus.each()]

    reach = ties.minkowski_sum(circle(TIE_REACH_UM / dbu))
    reach.merge()
    far = n_plus - reach
    far.merge()
    return len(list(far.each())), [polygon.bbox() for polygon in far.each()]


def wide_part_length(edge, wide, dbu):
    # length of the edge that borders a wide part, from a strip one unit thick on either side
    strip = db.Region(db.Polygon(db.Path([edge.p1, edge.p2], 2).polygon()))
    touched = strip & wide
    if touched.is_empty():
        return 0.0
    direction = db.Vector(edge.dx(), edge.dy())
    norm = math.hypot(direction.x, direction.y)
    length = 0.0
    for polygon in touched.each():
        box = polygon.bbox()
        length = max(length, abs(box.width() * direction.x + box.height() * direction.y) / norm)
    return length * dbu


def wide_spacing(found, dbu, layers, wider_um, run_um, space_um):
    violations = []
    for name in layers:
        metal = found[name]
        if metal.is_empty():
            continue
        half = int(round(wider_um / dbu / 2.0)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        run = int(round(run_um / dbu)) + 1
        pairs = metal.space_check(int(round(space_um / dbu)), False, db.Metrics.Projection,
                                  None, run, None)
        for pair in pairs.each():
            first = wide_part_length(pair.first, wide, dbu)
            second = wide_part_length(pair.second, wide, dbu)
            if max(first, second) > run_um:
                violations.append((name, pair.bbox()))
    return violations


def place(box, dbu):
    return "(%.3f, %.3f)" % (box.center().x * dbu, box.center().y * dbu)


path = globals().get("gds", "")
layout, top = load(path, globals().get("cell", ""))
dbu = layout.dbu
found, above = measured_layers(layout, top, path)

count, places = tie_distance(found, dbu)
for box in places[:10]:
    print("lu_b: n+ area at %s is more than %.0f um from a substrate tie" % (place(box, dbu), TIE_REACH_UM))
print("lu_b_violations = %d" % count)

total = 0
for name, layers, wider_um, run_um, space_um in SPACING_RULES:
    for layer in sorted(above.intersection(layers)):
        print("%s: no %s above the top metal" % (name, layer))
    violations = wide_spacing(found, dbu, layers, wider_um, run_um, space_um)
    for layer, box in violations[:10]:
        print("%s: %s space under %.2f um at %s" % (name, layer, space_um, place(box, dbu)))
    print("%s_violations = %d" % (name, len(violations)))
    total += len(violations)
print("wide_spacing_violations = %d" % total)
