# small sg13g2 layouts for tests/layout_rules.test, each breaking one rule once, one breaking none, and
# some without a layer that the rules measure
# klayout -b -r tests/cases/layout_rule_cases.py -rd out=FOLDER

import os

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]


def box(cell, layout, pair, left, bottom, right, top):
    layer = layout.layer(*pair)
    cell.shapes(layer).insert(db.DBox(left, bottom, right, top))


def tie(cell, layout, x, y):
    box(cell, layout, ACTIV, x, y, x + 1.0, y + 1.0)
    box(cell, layout, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    box(cell, layout, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def pair_of_lines(cell, layout, pair, x, width, space, run):
    box(cell, layout, pair, x, 0.0, x + width, run)
    box(cell, layout, pair, x + width + space, 0.0, x + 2 * width + space, run)


def base(cell, layout, without=()):
    # every layer that the rules measure, legal and far from the case, since a missing layer stops the script
    def draw(pair, left, bottom, right, top):
        if pair not in without:
            box(cell, layout, pair, left, bottom, right, top)

    draw(ACTIV, -300.0, 0.0, -298.0, 2.0)
    draw(ACTIV, -295.0, 0.0, -294.0, 1.0)
    draw(PSD, -295.2, -0.2, -293.8, 1.2)
    draw(CONT, -294.58, 0.42, -294.42, 0.58)
    draw(NWELL, -290.0, -1.0, -280.0, 9.0)
    draw(ACTIV, -288.0, 1.0, -282.0, 3.0)
    draw(PSD, -288.5, 0.5, -281.5, 3.5)
    for k, pair in enumerate(STACK):
        draw(pair, -270.0 + 3.0 * k, 0.0, -269.0 + 3.0 * k, 1.0)


def legal(cell, layout):
    # n+ area 15 um from a contacted tie, a pmos area in its well, and lines just inside every rule
    box(cell, layout, ACTIV, 0.0, 0.0, 2.0, 2.0)
    tie(cell, layout, 17.0, 0.0)
    box(cell, layout, NWELL, -40.0, -1.0, -30.0, 9.0)
    box(cell, layout, ACTIV, -38.0, 1.0, -32.0, 3.0)
    box(cell, layout, PSD, -38.5, 0.5, -31.5, 3.5)
    pair_of_lines(cell, layout, METAL1, 40.0, 0.5, 0.22, 2.0)
    pair_of_lines(cell, layout, METAL1, 45.0, 0.25, 0.18, 2.0)
    pair_of_lines(cell, layout, METAL1, 50.0, 0.5, 0.2, 0.9)
    pair_of_lines(cell, layout, METAL1, 60.0, 12.0, 0.6, 12.0)
    pair_of_lines(cell, layout, METAL3, 100.0, 0.5, 0.24, 2.0)
    pair_of_lines(cell, layout, METAL4, 110.0, 12.0, 0.6, 12.0)
    pair_of_lines(cell, layout, TOPMETAL2, 150.0, 6.0, 5.0, 60.0)
    pair_of_lines(cell, layout, TOPMETAL2, 200.0, 4.0, 3.0, 60.0)


def lu_b(cell, layout):
    # contacted tie 25 um away, and an uncontacted one close by that must not count
    box(cell, layout, ACTIV, 0.0, 0.0, 2.0, 2.0)
    tie(cell, layout, 27.0, 0.0)
    box(cell, layout, ACTIV, 5.0, 0.0, 6.0, 1.0)
    box(cell, layout, PSD, 4.8, -0.2, 6.2, 1.2)


# cases that lack a measured layer, and one whose stack ends at topmetal1 as the bias core's does
PARTIAL = {
    "no_metal3": [METAL3],
    "no_activ": [ACTIV],
    "top_metal1": [TOPMETAL2],
}

CASES = {
    "legal": legal,
    "lu_b": lu_b,
    "metal1_wide": lambda cell, layout: pair_of_lines(cell, layout, METAL1, 0.0, 0.5, 0.2, 2.0),
    "metal1_10um": lambda cell, layout: pair_of_lines(cell, layout, METAL1, 0.0, 12.0, 0.5, 12.0),
    "metal2to5_wide": lambda cell, layout: pair_of_lines(cell, layout, METAL4, 0.0, 0.5, 0.22, 2.0),
    "metal2to5_10um": lambda cell, layout: pair_of_lines(cell, layout, METAL3, 0.0, 12.0, 0.5, 12.0),
    "topmetal2_wide": lambda cell, layout: pair_of_lines(cell, layout, TOPMETAL2, 0.0, 6.0, 4.0, 60.0),
}

folder = globals().get("out", "")
if not folder:
    raise SystemExit("give the output folder with -rd out=FOLDER")
os.makedirs(folder, exist_ok=True)
for name, draw in CASES.items():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(cell, layout)
    base(cell, layout)
    layout.write(os.path.join(folder, name + ".gds"))
for name, without in PARTIAL.items():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    base(cell, layout, without)
    layout.write(os.path.join(folder, name + ".gds"))
