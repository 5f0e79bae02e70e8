import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
target = os.path.abspath(globals().get("out") or os.path.join(root, "build", "layout", "bias_core.gds"))
schematic = ["bias_core", "tpc_bias", "tpc_string", "replica_bias"]

# gds layer numbers of the kit
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2),
    "m2": (10, 0), "m2pin": (10, 2), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "nwell": (31, 0), "tgo": (44, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
VIA = {1: "via1", 2: "via2", 3: "via3", 4: "via4"}
METAL = {1: "m1", 2: "m2", 3: "m3", 4: "m4", 5: "m5"}

PITCH = 0.6      # track pitch in a channel
STUB = 0.24      # width of a vertical stub
PAD = 0.26       # via landing, across the stub
PAD_LONG = 0.6   # via landing, along the stub (metal area rule)
SPACE = 0.48     # closest pins whose stubs run side by side


def snap(value, grid=0.005):
    return round(value / grid) * grid


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


# schematic, flattened from bias_core

def read_spice(names):
    cells = {}
    for name in names:
        lines = []
        for raw in open(os.path.join(root, "spice", name + ".spice")):
            raw = raw.rstrip()
            if raw.startswith("+"):
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = words[1]
                cells[current] = (words[2:], [])
            elif key == ".ends":
                current = None
            elif current and key.startswith("x"):
                cells[current][1].append(words)
    return cells


def flatten(cells, name, prefix="", nets=None):
    ports, body = cells[name]
    mapping = dict(zip(ports, nets or ports))
    for words in body:
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        terms = [mapping.get(net, prefix + net) for net in plain[1:-1]]
        model = plain[-1]
        if model in cells:
            yield from flatten(cells, model, prefix + plain[0] + ".", terms)
        elif model != "cparasitic":
            yield prefix + plain[0], model, terms, params


cells = read_spice(schematic)
ports = cells["bias_core"][0]
devices = {path: (model, terms, params) for path, model, terms, params in flatten(cells, "bias_core")}
drawn = set()

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("bias_core")
index = {name: ly.layer(*number) for name, number in LAYER.items()}
library = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in library:
        library[key] = ly.create_cell(name, "SG13_dev", params)
    return library[key]


def place(parent, child, x, y):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(snap(x), snap(y))))


def rect(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    cell.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, level, x, y):
    x, y = snap(x), snap(y)
    rect(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(cell, x, y, low, high):
    # vias from metal low up to metal high, with landings between
    for level in range(low, high):
        via(cell, level, x, y)
        if level + 1 < high:
            rect(cell, METAL[level + 1], x - PAD / 2, y - PAD_LONG / 2, x + PAD / 2, y + PAD_LONG / 2)


class Row:
    def __init__(self, name):
        self.name = name
        self.cell = ly.create_cell("row_" + name)
        self.pins = []
        self.wells = []
        self.y = 0.0

    def pin(self, net, x, y, layer, side):
        self.pins.append({"net": net, "x": snap(x), "y": snap(y), "layer": layer, "side": side})

    def bbox(self):
        box = self.cell.dbbox()
        for pin in self.pins:
            if not pin.get("outside"):
                box += pya.DPoint(pin["x"], pin["y"])
        return box


# pin sides: toward the nearest other row of the net, so most nets stay in one channel
order = ["tree_b", "tree_a", "array", "nmos", "quad_low", "quad_high", "vreg", "vdd"]
home = {}


def plan(row, *paths):
    for path in paths:
        home.setdefault(path, set()).add(row)


def side(net, row, default="down"):
    rows = {order.index(r) for path, (_, terms, _) in devices.items() if net in terms for r in home.get(path, ())}
    here = order.index(row)
    above = [r for r in rows if r > here]
    below = [r for r in rows if r < here]
    if above and (not below or min(above) - here <= here - max(below)):
        return "up"
    if below:
        return "down"
    return "up" if here == 0 else default


# transistors: one finger each, pins on the drain and source strips and a contacted gate end

def mos(row, path, x, width=None, swap=False):
    model, (drain, gate, source, bulk), params = devices[path]
    drawn.add(path)
    w = um(width or params["w"])
    l = um(params["l"])
    kind = "pmosHV" if "pmos" in model else "nmosHV"
    cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng="1")
    place(row.cell, cell, x, 0)
    length = l + 0.68
    left, right = (drain, source) if swap else (source, drain)
    for net, xc in ((left, x + 0.15), (right, x + length - 0.15)):
        up = side(net, row.name) == "up"
        y1, y2 = (w, w + 1.3) if up else (-1.3, 0)
        rect(row.cell, "m1", xc - PAD / 2, y1, xc + PAD / 2, y2)
        row.pin(net, xc, w + 1.0 if up else -1.0, 1, "up" if up else "down")
    up = side(gate, row.name) == "up"
    xg = x + 0.34 + l / 2
    if up:
        rect(row.cell, "poly", x + 0.34, w, x + 0.34 + l, w + 0.55)
        rect(row.cell, "cont", xg - 0.08, w + 0.30, xg + 0.08, w + 0.46)
        rect(row.cell, "m1", xg - PAD / 2, w + 0.13, xg + PAD / 2, w + 0.63)
        row.pin(gate, xg, w + 0.38, 1, "up")
    else:
        rect(row.cell, "poly", x + 0.34, 0, x + 0.34 + l, -0.55)
        rect(row.cell, "cont", xg - 0.08, -0.46, xg + 0.08, -0.30)
        rect(row.cell, "m1", xg - PAD / 2, -0.63, xg + PAD / 2, -0.13)
        row.pin(gate, xg, -0.38, 1, "down")
    return x + length


def tie(row, kind, net, x1, x2, y, pin_x):
    # horizontal tap strip, one pin at pin_x
    cell = pcell(kind, w=f"{x2 - x1:.2f}u", l="1u")
    place(row.cell, cell, x1, y)
    up = side(net, row.name) == "up"
    row.pin(net, pin_x, y + 0.5, 1, "up" if up else "down")


def transistor_row(name, groups, kind, well=None):
    row = Row(name)
    x = 0.0
    spans = []
    for group in groups:
        start = x
        for path, *rest in group:
            width = rest[0] if rest else None
            x = mos(row, path, x, width) + SPACE + 0.3
        spans.append((start, x - SPACE - 0.3))
        x += 6.0
    box = row.cell.dbbox()
    if kind == "pmos":
        for (x1, x2), net in zip(spans, well):
            tie(row, "ntap1", net, x1 - 1.5, x2, box.top + 0.8, x1 - 1.0)
            row.wells.append((net, x1 - 2.3, x2 + 0.8))
    else:
        tie(row, "ptap1", "vss", -2.0, x - 6.0, box.bottom - 1.8, -1.5)
    return row


rows = {}

# placement plan
plan("vdd", "xmdummy1", "xmtpc1", "xmrep1", "xmref1", "xmtpc2", "xmdummy3", "xmdummy4", "xmtpc3", "xmref2", "xmrep2",
     "xmtpc4", "xmdummy2")
# sensor units spread through m228, two mirror units at each end
SENSOR_ROW = [f"xtpc.xm228_{i}" for i in (1, 2)] + ["xtpc.xmsense1"] + [f"xtpc.xm228_{i}" for i in (3, 4, 5, 6)] \
    + ["xtpc.xmsense2"] + [f"xtpc.xm228_{i}" for i in (7, 8, 9, 10)] + ["xtpc.xmsense3"] \
    + [f"xtpc.xm228_{i}" for i in (11, 12, 13, 14)] + ["xtpc.xmsense4"] + [f"xtpc.xm228_{i}" for i in (15, 16)]
plan("vreg", *SENSOR_ROW, "xreplica.xm3", "xreplica.xm4")
plan("quad_high", "xtpc.xmin1", "xtpc.xmin2", "xreplica.xm5", "xreplica.xm6")
plan("quad_low", "xtpc.xmin1", "xtpc.xmin2", "xreplica.xm5", "xreplica.xm6")
plan("nmos", *[f"xtpc.xmload{i}" for i in range(1, 9)], *[f"xtpc.xmsink{i}" for i in range(1, 6)],
     "xreplica.xm7", "xreplica.xm8", "xreplica.xm1", "xreplica.xm2")
CORNER_CAP = "xreplica.xc3"
for path, (model, _, _) in devices.items():
    if path == CORNER_CAP:
        continue
    if model in ("rhigh", "rsil", "cap_cmim"):
        plan("array", path)
    elif path.startswith("xtpc.xstring.xs1_"):
        plan("tree_a", path)
    elif path.startswith("xtpc.xstring.xs"):
        plan("tree_b", path)

rows["vdd"] = transistor_row("vdd", [[(path,) for path in ["xmdummy1", "xmtpc1", "xmrep1", "xmref1", "xmtpc2", "xmdummy3", "xmdummy4",
                                                        "xmtpc3", "xmref2", "xmrep2", "xmtpc4", "xmdummy2"]]], "pmos", ["vdd"])
rows["vreg"] = transistor_row("vreg", [[(path,) for path in SENSOR_ROW + ["xreplica.xm3", "xreplica.xm4"]]], "pmos", ["vreg"])
# input pairs split in halves and cross-coupled over two rows
rows["quad_high"] = transistor_row("quad_high", [[("xtpc.xmin1", "4u"), ("xtpc.xmin2", "4u")],
                                                 [("xreplica.xm5", "5u"), ("xreplica.xm6", "5u")]], "pmos", ["ota_tpc", "ota_replica"])
rows["quad_low"] = transistor_row("quad_low", [[("xtpc.xmin2", "4u"), ("xtpc.xmin1", "4u")],
                                               [("xreplica.xm6", "5u"), ("xreplica.xm5", "5u")]], "pmos", ["ota_tpc", "ota_replica"])
rows["nmos"] = transistor_row("nmos", [[(f"xtpc.xmload{i}",) for i in (1, 5, 6, 2, 3, 7, 8, 4)],
                                       [(f"xtpc.xmsink{i}",) for i in range(1, 6)],
                                       [("xreplica.xm7",), ("xreplica.xm8",), ("xreplica.xm1",), ("xreplica.xm2",)]], "nmos")


# resistor array: columns of rhigh over rsil, string units in code order, r_top and r_fix between them

EXT = {"rhigh": 0.61, "rsil": 0.53}
GAP = 0.4
COLUMN = 5.0


def resistor(row, path, x, ytop, flip=False):
    model, (upper, lower, bulk), params = devices[path]
    drawn.add(path)
    w, l = um(params["w"]), um(params["l"])
    cell = pcell(model, w=f"{w:g}u", l=f"{l:.3f}u")
    body = ytop - EXT[model]
    place(row.cell, cell, x, body - l)
    lo = 0.15 if model == "rhigh" else 0.07
    top_head = (upper, body + lo + 0.13)
    bottom_head = (lower, body - l - lo - 0.13)
    return top_head, bottom_head, x + 0.02, x + w - 0.02, body - l - EXT[model] - GAP


def head_pin(row, head, x1, x2, x, side):
    net, y = head
    if not x1 + 0.15 <= x <= x2 - 0.15:
        rect(row.cell, "m1", min(x1, x - 0.15), y - 0.13, max(x2, x + 0.15), y + 0.13)
    row.pin(net, x, y, 1, side)


def link(row, upper, lower, x):
    rect(row.cell, "m1", x + 0.02, lower[1], x + 0.48, upper[1])


def string_units():
    names = ["rbase"] + [f"r{k}" for k in range(1, 64)]
    pieces = [(f"xtpc.xstring.x{name}h", f"xtpc.xstring.x{name}s") for name in names]
    return [tuple(path for path in unit if path in devices) for unit in pieces]


def unit_height(unit):
    return sum(um(devices[path][2]["l"]) + 2 * EXT[devices[path][0]] + GAP for path in unit)


def pack(units, columns):
    # least column height that holds the string in this many columns
    low, high = 1.0, sum(map(unit_height, units))
    while high - low > 0.05:
        size = (low + high) / 2
        count, used = 1, 0.0
        for unit in units:
            if used + unit_height(unit) > size:
                count, used = count + 1, 0.0
            used += unit_height(unit)
        low, high = (low, size) if count <= columns else (size, high)
    result, used = [[]], 0.0
    for unit in units:
        if used + unit_height(unit) > high:
            result.append([])
            used = 0.0
        result[-1].append(unit)
        used += unit_height(unit)
    return result, high


def array_row():
    row = Row("array")
    units = string_units()
    stacks, height = pack(units, 9)
    pair = lambda a, b: ((f"xtpc.xrtop{a}"), (f"xtpc.xrfix{b}"))
    fixed = [pair(j, 9 - j) for j in range(1, 9)]
    height = snap(max(height, unit_height(fixed[0])), 0.01)
    layout = [("xtpc.xrdummy1", "xtpc.xrdummy3")]
    for k in range(9):
        layout.append(stacks[k])
        if k < 8:
            layout.append(fixed[k])
    layout.append(("xtpc.xrdummy2", "xtpc.xrdummy4"))
    for c, column in enumerate(layout):
        x = c * COLUMN
        y = height
        if isinstance(column, tuple):
            upper_top, upper_bottom, a1, a2, y = resistor(row, column[0], x, y)
            lower_top, lower_bottom, b1, b2, y = resistor(row, column[1], x, y)
            head_pin(row, upper_top, a1, a2, x + 1.0, "up")
            if upper_bottom[0] == lower_top[0]:
                link(row, upper_bottom, lower_top, x)
                head_pin(row, upper_bottom, a1, a2, x + 2.0, side(upper_bottom[0], "array", "up"))
            else:
                head_pin(row, upper_bottom, a1, a2, x + 2.0, "up")
                head_pin(row, lower_top, b1, b2, x + 3.0, "down")
            head_pin(row, lower_bottom, b1, b2, x + 0.25, "down")
            continue
        lane = x + 4.3
        previous = None
        for unit in column:
            pieces = []
            for path in unit:
                *heads, y = resistor(row, path, x, y)
                pieces.append(heads)
            for upper, lower in zip(pieces, pieces[1:]):
                link(row, upper[1], lower[0], x)
            first_top, _, a1, a2 = pieces[0]
            if previous:
                link(row, previous, first_top, x)
            head_pin(row, first_top, a1, a2, lane, "down")
            lane -= SPACE
            _, previous, b1, b2 = pieces[-1]
        head_pin(row, previous, b1, b2, x + 0.25, "down")
    width = len(layout) * COLUMN
    capacitors(row, width + 2.0, height)
    return row


def capacitors(row, x, height):
    # cmim top plates on topmetal1, brought out at the top edge; bottom plates joined on metal5
    halves = ["xtpc.xccomp1", "xtpc.xccomp2"]
    small = "xreplica.xc1"
    second = "xreplica.xc2"
    sizes = {path: (um(devices[path][2]["w"]), um(devices[path][2]["l"])) for path in halves + [small, second]}
    size = sizes[halves[0]][0]
    wide, tall = sizes[small]
    ybig = height - size - 0.6
    ysmall = ybig - 2.4 - tall
    columns = [x + 0.6, x + 0.6 + size + 2.4]
    spots = [(columns[0], ybig), (columns[1], ybig), (columns[0], ysmall), (columns[1], ysmall)]
    for path, (px, py) in zip(halves + [small, second], spots):
        drawn.add(path)
        w, l = sizes[path]
        place(row.cell, pcell("cmim", w=f"{w:g}u", l=f"{l:g}u"), px, py)
    rect(row.cell, "m5", columns[0] + size, ybig - 0.6, columns[1], ybig + size + 0.6)

    # the second vcs part sits under the strap of the first, bottom plates joined
    rect(row.cell, "m5", columns[0] + wide, ysmall - 0.6, columns[1], ysmall + tall + 0.6)

    # bottom plates and their pin
    rect(row.cell, "m5", x, ysmall, x + 1.0, height + 1.0)
    via(row.cell, 4, x + 0.5, height + 0.7)
    rect(row.cell, "m4", x + 0.5 - PAD / 2, height + 0.4, x + 0.5 + PAD / 2, height + 1.0)
    row.pin("vss", x + 0.5, height + 0.7, 4, "up")

    # top plates of the compensation halves, straight up
    for path, px in zip(halves, columns):
        edge = px + size / 2
        rect(row.cell, "tm1", edge - 0.82, ybig + size - 1.24, edge + 0.82, height + 3.0)
        top_pin(row, devices[path][1][0], edge, height + 2.2)

    # top plate of the small one, out to the right and up past the halves
    right = columns[1] + size + 0.6 + 2.0
    ymid = ysmall + tall / 2
    rect(row.cell, "tm1", columns[0] + wide - 1.0, ymid - 0.82, right + 1.64, ymid + 0.82)
    rect(row.cell, "tm1", right, ymid - 0.82, right + 1.64, height + 3.0)
    top_pin(row, devices[small][1][0], right + 0.82, height + 2.2)


def top_pin(row, net, x, y):
    rect(row.cell, "topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect(row.cell, "m5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    via(row.cell, 4, x, y)
    rect(row.cell, "m4", x - PAD / 2, y - PAD_LONG / 2, x + PAD / 2, y + PAD_LONG / 2)
    row.pin(net, x, y, 4, "up")


rows["array"] = array_row()


# tap tree, each switch below the lane of its tap

def tree_row(name, paths, targets):
    row = Row(name)
    x = -10.0
    for path in sorted(paths, key=lambda p: targets[p]):
        x = snap(max(x + 1.5, targets[path] - 0.15))
        mos(row, path, x, swap=True)
    box = row.cell.dbbox()
    tie(row, "ptap1", "vss", min(targets.values()) - 2.0, x + 3.0, box.bottom - 1.8, min(targets.values()) - 1.5)
    return row


lane = {}
for pin in rows["array"].pins:
    lane.setdefault(pin["net"], []).append(pin["x"])
level_one = [path for path in devices if "tree_a" in home.get(path, ())]
targets = {path: min(lane[devices[path][1][0]]) for path in level_one}
rows["tree_a"] = tree_row("tree_a", level_one, targets)
for pin in rows["tree_a"].pins:
    lane.setdefault(pin["net"], []).append(pin["x"])
rest = [path for path in devices if "tree_b" in home.get(path, ())]
depth = lambda path: int(path.rsplit(".xs", 1)[1].split("_")[0])
targets = {}
for path in sorted(rest, key=depth):
    child = devices[path][1][0]
    targets[path] = sum(lane[child]) / len(lane[child])
    lane.setdefault(devices[path][1][2], []).append(targets[path])
rows["tree_b"] = tree_row("tree_b", rest, targets)


# third vcs part in the free corner right of the tap tree, pins up into the tree_a channel
# it goes into the top cell after stacking, so the rows keep their heights and the taps their stubs
def corner_pins(row):
    model, (plate, bottom), params = devices[CORNER_CAP]
    drawn.add(CORNER_CAP)
    x0 = snap(max(rows[name].bbox().right for name in ("tree_a", "tree_b")) + 8.0)
    pins = {"plate": (plate, x0 - 2.2), "bottom": (bottom, x0 + 3.0)}
    for net, x in pins.values():
        row.pins.append({"net": net, "x": snap(x), "y": 1.0, "layer": 4, "side": "up", "outside": True})
    return x0, um(params["w"]), um(params["l"]), pins


corner = corner_pins(rows["tree_a"])

missing = sorted(set(devices) - drawn)
if missing:
    raise RuntimeError("devices not drawn: " + " ".join(missing))


# rows stacked bottom up, each channel as tall as its tracks

def check_row(row):
    spans = []
    for pin in row.pins:
        box = row.bbox()
        if pin["side"] == "down":
            spans.append((pin, 2, box.bottom - 1, pin["y"] + 0.3))
        else:
            spans.append((pin, 4, pin["y"] - 0.3, box.top + 1))
            for layer in range(max(pin["layer"], 2), 4):
                spans.append((pin, layer, pin["y"] - 0.3, pin["y"] + 0.3))
    for i, (a, la, a1, a2) in enumerate(spans):
        for b, lb, b1, b2 in spans[i + 1:]:
            if la == lb and a["net"] != b["net"] and abs(a["x"] - b["x"]) < SPACE - 1e-6 and a1 < b2 and b1 < a2:
                raise RuntimeError(f"row {row.name}: pins of {a['net']} and {b['net']} collide near x={a['x']:.2f}")


for row in rows.values():
    check_row(row)

stack_order = [rows[name] for name in order]
channels = []
for below, above in zip(stack_order, stack_order[1:]):
    channels.append({"below": below, "above": above, "pins": [], "tracks": []})
for i, row in enumerate(stack_order):
    for pin in row.pins:
        if pin["side"] == "up":
            channels[i]["pins"].append((row, pin))
        else:
            channels[i - 1]["pins"].append((row, pin))

nets_in = {}
for c, channel in enumerate(channels):
    for _, pin in channel["pins"]:
        nets_in.setdefault(pin["net"], set()).add(c)
left = min(row.bbox().left for row in stack_order) - 1.5
spine = {}
for net, where in sorted(nets_in.items()):
    if len(where) > 1:
        spine[net] = snap(left - PITCH * len(spine))

for c, channel in enumerate(channels):
    spans = {}
    for _, pin in channel["pins"]:
        low, high = spans.get(pin["net"], (pin["x"], pin["x"]))
        spans[pin["net"]] = (min(low, pin["x"]), max(high, pin["x"]))
    for net in spans:
        low, high = spans[net]
        if net in spine:
            low = spine[net]
        if high - low < 1.0:
            high = low + 1.0
        spans[net] = (low, high)
    tracks = []
    for net in sorted(spans, key=lambda n: spans[n][0]):
        low, high = spans[net]
        for track in tracks:
            if track[-1][1] + 0.3 + 0.35 <= low:
                track.append((net, high, low))
                break
        else:
            tracks.append([(net, high, low)])
    channel["tracks"] = tracks
    channel["spans"] = spans

y = 0.0
for c, row in enumerate(stack_order):
    box = row.bbox()
    row.y = snap(y - box.bottom)
    y = row.y + box.top
    if c < len(channels):
        y += max(3.5, PITCH * (len(channels[c]["tracks"]) + 1))
for row in stack_order:
    top.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(0, row.y)))

labelled = set()
track_y = {}
for c, channel in enumerate(channels):
    bottom = channel["below"].y + channel["below"].bbox().top
    for t, track in enumerate(channel["tracks"]):
        ty = snap(bottom + PITCH * (t + 1))
        for net, high, low in track:
            track_y[(c, net)] = ty
            rect(top, "m3", low - 0.15, ty - 0.15, high + 0.15, ty + 0.15)
            if net in ports and net not in labelled:
                labelled.add(net)
                rect(top, "m3pin", low - 0.15, ty - 0.15, low + 0.85, ty + 0.15)
                top.shapes(index["m3pin"]).insert(pya.DText(net, pya.DTrans(low + 0.35, ty)))
    for row, pin in channel["pins"]:
        x, py = pin["x"], row.y + pin["y"]
        ty = track_y[(c, pin["net"])]
        if pin["side"] == "down":
            stack(top, x, py, pin["layer"], 2)
            rect(top, "m2", x - STUB / 2, py + 0.3, x + STUB / 2, ty - 0.15)
            via(top, 2, x, ty)
        else:
            if pin["layer"] < 4:
                stack(top, x, py, pin["layer"], 4)
            rect(top, "m4", x - STUB / 2, py - 0.3, x + STUB / 2, ty + 0.15)
            via(top, 3, x, ty)

for net, x in spine.items():
    ys = [track_y[(c, net)] for c in nets_in[net]]
    rect(top, "m2", x - STUB / 2, min(ys) - 0.15, x + STUB / 2, max(ys) + 0.15)
    for ty in ys:
        via(top, 2, x, ty)

missing = sorted(set(ports) - labelled)
if missing:
    raise RuntimeError("ports without a label: " + " ".join(missing))


def draw_corner(row, x0, w, l, pins):
    ytop = row.y - 1.2
    ybottom = ytop - l
    if ybottom - 0.6 < stack_order[0].y + stack_order[0].bbox().bottom:
        raise RuntimeError("no room for the corner capacitor below the tree_a channel")
    place(top, pcell("cmim", w=f"{w:g}u", l=f"{l:g}u"), x0, ybottom)
    pin_y = row.y + 1.0

    # top plate out to the left past the bottom plate, then down to metal4
    _, xplate = pins["plate"]
    ymid = ybottom + l / 2
    rect(top, "tm1", xplate - 0.82, ymid - 0.82, x0 + 1.0, ymid + 0.82)
    rect(top, "topvia1", xplate - 0.21, ymid - 0.21, xplate + 0.21, ymid + 0.21)
    rect(top, "m5", xplate - 0.5, ymid - 0.5, xplate + 0.5, ymid + 0.5)
    via(top, 4, xplate, ymid)
    rect(top, "m4", xplate - STUB / 2, ymid - 0.3, xplate + STUB / 2, pin_y)

    # bottom plate up to its pin on a metal5 tab
    _, xbottom = pins["bottom"]
    rect(top, "m5", xbottom - 0.5, ytop, xbottom + 0.5, pin_y + 0.5)
    via(top, 4, xbottom, pin_y)
    rect(top, "m4", xbottom - PAD / 2, pin_y - PAD_LONG / 2, xbottom + PAD / 2, pin_y + PAD_LONG / 2)


draw_corner(rows["tree_a"], *corner)


# wells, thick oxide and the substrate ring

for row in stack_order:
    box = row.bbox()
    for net, x1, x2 in row.wells:
        rect(top, "nwell", x1, row.y + box.bottom - 0.4, x2, row.y + box.top + 0.4)
for name in ("quad_low",):
    lower, upper = rows["quad_low"], rows["quad_high"]
    for (net, x1, x2) in lower.wells:
        rect(top, "nwell", x1, lower.y + lower.bbox().top, x2, upper.y + upper.bbox().bottom)
for first, last in (("tree_b", "tree_a"), ("nmos", "vdd")):
    low, high = rows[first], rows[last]
    box_low, box_high = low.bbox(), high.bbox()
    x1 = min(rows[name].bbox().left for name in order[order.index(first):order.index(last) + 1])
    x2 = max(rows[name].bbox().right for name in order[order.index(first):order.index(last) + 1])
    rect(top, "tgo", x1 - 0.5, low.y + box_low.bottom - 0.5, x2 + 0.5, high.y + box_high.top + 0.5)

box = top.dbbox()
x1, y1, x2, y2 = (snap(value, 0.01) for value in (box.left - 2.0, box.bottom - 2.0, box.right + 2.0, box.top + 2.0))
across = pcell("ptap1", w=f"{x2 - x1 + 2.0:.2f}u", l="1u")
along = pcell("ptap1", w="1u", l=f"{y2 - y1:.2f}u")
for cell, x, y in ((across, x1 - 1.0, y1 - 1.0), (across, x1 - 1.0, y2), (along, x1 - 1.0, y1), (along, x2, y1)):
    place(top, cell, x, y)
# metal1 across the corners, where the strips' own metal leaves notches
for x in (x1 - 1.0, x2):
    rect(top, "m1", x + 0.08, y1 - 0.97, x + 0.92, y2 + 0.97)
vss = spine.get("vss")
ys = [track_y[key] for key in track_y if key[1] == "vss"]
rect(top, "m2", vss - STUB / 2, y1 - 0.65, vss + STUB / 2, min(ys))
via(top, 1, vss, y1 - 0.5)

os.makedirs(os.path.dirname(target), exist_ok=True)
ly.write(target)
print(f"bias_core: {len(drawn)} devices, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {target}")
