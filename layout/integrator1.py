"""Layout of integrator1 from its schematic, drawn with the kit's PCells.

The block is a stack of stripes, each a row of devices above its own routing channel. C1 and its
switches form the top stripe, OTA1 and R1 the ones below. A net that several channels carry is
joined by a Metal4 spine in a column on the left.
"""

import math
import os
import re
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

HERE = os.path.dirname(os.path.abspath(__file__))
SCHEMATIC = os.path.join(HERE, "..", "spice", "integrator1.spice")

ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPMETAL1 = (126, 0)
METAL3_TEXT = (30, 25)

TRACK_PITCH = 1.6
TRACK_WIDTH = 0.4
SPINE_PITCH = 1.2
WIRE = 0.26
UNIT_PITCH = 5.5
BUS_PITCH = 1.8
STRIPE_GAP = 3.0
BREAK = ("break", None, None)


# schematic

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def read_schematic():
    cells = {}
    name = None
    for line in open(SCHEMATIC):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "devices": []}
        elif words[0] == ".ends":
            name = None
        elif name:
            cells[name]["devices"].append(words)
    return cells


def flatten(cells):
    devices = []
    for words in cells["integrator1"]["devices"]:
        if words[0] == "Xamp":
            ota = cells["integrator1_ota"]
            nets = dict(zip(ota["ports"], words[1:-1]))
            for inner in ota["devices"]:
                devices.append(parse(inner, lambda net: nets.get(net, "amp_" + net)))
        else:
            devices.append(parse(words, lambda net: net))
    return devices


def parse(words, rename):
    params = dict(word.split("=") for word in words if "=" in word)
    terminals = [w for w in words[1:] if "=" not in w]
    model = terminals.pop()
    return {"name": words[0], "model": model, "nets": [rename(n) for n in terminals], "params": params}


# drawing helpers

def snap(x):
    return round(x / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("integrator1")
        self.cell = self.top
        self.pcells = {}
        self.drops = []
        self.stripes = []

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layer)
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        (cell or self.cell).shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.pcells[key]
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def via1_pad(self, x, y):
        x, y = snap(x), snap(y)
        self.box(METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - WIRE / 2, y - 0.145, x + WIRE / 2, y + 0.145)

    def drop(self, net, x, y, layer=METAL2):
        # a wire from (x, y) down to the net's track, joined once the channel is sized
        self.drops.append((net, snap(x), snap(y), layer))

    def stack(self, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": max(1, columns // 2), "vt1_rows": max(1, rows // 2)}
        self.pcell("via_stack", params, x, y)

    def begin_stripe(self):
        self.cell = self.layout.create_cell("stripe%d" % len(self.stripes))
        self.drops = []

    def end_stripe(self, x, y_top):
        """Lays the stripe's channel and places the stripe with its top at y_top."""
        nets = sorted({drop[0] for drop in self.drops}, key=lambda n: (side(n), n))
        track_y = {net: -2.0 - k * TRACK_PITCH for k, net in enumerate(nets)}
        left = {}
        for net in nets:
            xs = [drop[1] for drop in self.drops if drop[0] == net]
            y = track_y[net]
            left[net] = min(xs) - 0.3
            self.box(METAL3, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
        for net, dx, dy, layer in self.drops:
            y = track_y[net]
            if layer == METAL2:
                self.box(METAL2, dx - WIRE / 2, y - 0.15, dx + WIRE / 2, dy + 0.1)
                self.box(VIA2, dx - 0.095, y - 0.095, dx + 0.095, y + 0.095)
            else:
                self.box(METAL4, dx - 0.2, y - 0.2, dx + 0.2, dy)
                self.box(VIA3, dx - 0.095, y - 0.095, dx + 0.095, y + 0.095)
        bbox = self.cell.dbbox()
        dy = snap(y_top - bbox.top)
        dx = snap(x)
        self.top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(dx, dy)))
        self.stripes.append({net: (left[net] + dx, track_y[net] + dy) for net in nets})
        self.stripe_width = bbox.width()
        self.cell = self.top
        return bbox.bottom + dy


def side(net):
    """0 for the positive half of a differential net, 1 for the negative, 2 for the rest."""
    for end, rank in (("p", 0), ("n", 1)):
        if re.search(end + r"\d?$", net) or re.search(r"(rin|sw)" + end, net):
            return rank
    return 2


# devices

def draw_mos(drawing, device, x, y_base):
    kind = "nmos" if "nmos" in device["model"] else "pmos"
    width = value(device["params"]["w"]) * 1e6
    length = value(device["params"]["l"]) * 1e6
    fingers = int(device["params"].get("ng", 1))
    drain, gate, source, _ = device["nets"]

    tap_x = x
    x = draw_tap(drawing, kind, x, y_base)
    x = snap(x)
    gate_x = x + 0.3
    x0 = x + 0.9
    cell = drawing.pcell(kind, {"w": "%gu" % width, "l": "%gu" % length, "ng": fingers}, x0, y_base)
    dbu = drawing.layout.dbu

    # diffusion strips, sources on even strips
    strips = db.Region(cell.begin_shapes_rec(drawing.layout.layer(*METAL1))).merged()
    centres = sorted((b.bbox().left + b.bbox().right) / 2 * dbu for b in strips.each())
    for k, centre in enumerate(centres):
        net = source if k % 2 == 0 else drain
        drawing.via1_pad(x0 + centre, y_base + 0.3)
        drawing.drop(net, x0 + centre, y_base + 0.3)

    # gate fingers joined by a poly bar above the device
    poly = db.Region(cell.begin_shapes_rec(drawing.layout.layer(*GATPOLY))).merged()
    top = max(p.bbox().top for p in poly.each()) * dbu
    left = min(p.bbox().left for p in poly.each()) * dbu
    right = max(p.bbox().right for p in poly.each()) * dbu
    drawing.box(GATPOLY, x0 + left, y_base + top - 0.05, x0 + right, y_base + top + 0.45)
    drawing.box(GATPOLY, gate_x - 0.2, y_base + top + 0.05, x0 + left + 0.2, y_base + top + 0.45)
    drawing.box(CONT, gate_x - 0.08, y_base + top + 0.17, gate_x + 0.08, y_base + top + 0.33)
    drawing.via1_pad(gate_x, y_base + top + 0.25)
    drawing.drop(gate, gate_x, y_base + top + 0.25)
    if kind == "nmos":
        draw_tie_strip(drawing, tap_x, x0, cell, y_base)
    x = snap(x0 + cell.dbbox().right + 0.5)
    if kind == "pmos":
        # a tie on both sides keeps every P+ region within 20 um of one (LU.a)
        x = draw_tap(drawing, kind, x, y_base)
    return x


def draw_tap(drawing, kind, x, y_base):
    drawing.pcell("ptap1" if kind == "nmos" else "ntap1", {"w": "1u", "l": "1u"}, x, y_base)
    drawing.via1_pad(x + 0.5, y_base + 0.5)
    drawing.drop("avss" if kind == "nmos" else "avdd", x + 0.5, y_base + 0.5)
    return x + 1.3


def draw_tie_strip(drawing, tap_x, x0, cell, y_base):
    """A substrate tie along the bottom of an NMOS diffusion that its left tap alone would leave too far.

    The strip lies under the gate buses of the input pair, clear of its lower Metal1 bus, and is joined
    to avss through the left tap's drop, which passes over it on Metal2.
    """
    activ = cell.dbbox_per_layer(drawing.layout.layer(*ACTIV))
    # the far top corner is the part farthest from the left tap; 18 um leaves 2 um of the 20 um (LU.b)
    if math.hypot(x0 + activ.right - (tap_x + 1.0), activ.height()) <= 18.0:
        return
    # 0.6 um of Activ under a 0.26 um Metal1, 0.9 um below the diffusion: clear of the pair's gate contacts
    drawing.pcell("ptap1", {"w": "%gu" % snap(x0 + activ.right - tap_x), "l": "0.6u"}, tap_x, y_base - 1.5)
    drawing.via1_pad(tap_x + 0.5, y_base - 1.2)


def draw_pmos_group(drawing, devices, x, y_base):
    start = x
    for device in devices:
        x = draw_mos(drawing, device, x, y_base)
    top = max(value(d["params"]["w"]) * 1e6 / int(d["params"].get("ng", 1)) for d in devices) + 1.2
    drawing.box(NWELL, start - 0.6, y_base - 0.6, x + 0.1, y_base + top)
    return x + 2.5


def draw_pair(drawing, first, second, x, y_base):
    """The input pair as one diffusion: two-finger units in ABBA order between two dummy fingers.

    Every odd strip is the tail. The dummies' gates and outer strips are on the tail as well, so
    that they are off and drop out of LVS as shorted devices.
    """
    units = int(first["params"]["ng"]) // 2 + int(second["params"]["ng"]) // 2
    finger = value(first["params"]["w"]) * 1e6 / int(first["params"]["ng"])
    length = value(first["params"]["l"]) * 1e6
    fingers = 2 * units + 2
    drain_a, gate_a, tail, _ = first["nets"]
    drain_b, gate_b, _, _ = second["nets"]
    order = [first if u % 4 in (0, 3) else second for u in range(units)]

    tap_x = x
    x = draw_tap(drawing, "nmos", x, y_base) + 0.6
    cell = drawing.pcell("nmos", {"w": "%gu" % (finger * fingers), "l": "%gu" % length, "ng": fingers}, x, y_base)
    draw_tie_strip(drawing, tap_x, x, cell, y_base)
    dbu = drawing.layout.dbu
    strips = db.Region(cell.begin_shapes_rec(drawing.layout.layer(*METAL1))).merged()
    centres = sorted((b.bbox().left + b.bbox().right) / 2 * dbu for b in strips.each())
    poly = db.Region(cell.begin_shapes_rec(drawing.layout.layer(*GATPOLY))).merged()
    gates = sorted((p.bbox().left * dbu, p.bbox().right * dbu) for p in poly.each())
    top = max(p.bbox().top for p in poly.each()) * dbu
    bottom = min(p.bbox().bottom for p in poly.each()) * dbu

    for k, centre in enumerate(centres):
        if k % 2 == 1 or k in (0, len(centres) - 1):
            net = tail
        else:
            net = drain_a if order[k // 2 - 1] is first else drain_b
        drawing.via1_pad(x + centre, y_base + 0.3)
        drawing.drop(net, x + centre, y_base + 0.3)

    # A gates contacted above the diffusion, B gates below, each on its own Metal1 bus
    up = y_base + top + 0.32
    down = y_base + bottom - 0.32
    for k, (left, right) in enumerate(gates):
        centre = x + (left + right) / 2
        if k in (0, len(gates) - 1):
            level = down
            drawing.box(GATPOLY, x + left, level - 0.2, x + right, y_base + bottom + 0.05)
            drawing.box(CONT, centre - 0.08, level - 0.08, centre + 0.08, level + 0.08)
            drawing.via1_pad(centre, level)
            drawing.drop(tail, centre, level)
            continue
        level = up if order[(k - 1) // 2] is first else down
        if level == up:
            drawing.box(GATPOLY, x + left, y_base + top - 0.05, x + right, level + 0.2)
        else:
            drawing.box(GATPOLY, x + left, level - 0.2, x + right, y_base + bottom + 0.05)
        drawing.box(CONT, centre - 0.08, level - 0.08, centre + 0.08, level + 0.08)
    span = (x + gates[1][0], x + gates[-2][1])
    drawing.box(METAL1, span[0], up - 0.15, span[1], up + 0.15)
    drawing.box(METAL1, span[0], down - 0.15, span[1], down + 0.15)

    # four taps a bus, spread evenly and clear of the strips' drops
    for k in (2, 2 * units // 3, 2 * units // 3 * 2, 2 * units - 1):
        left, right = gates[k]
        centre = x + (left + right) / 2
        for level, net in ((up, gate_a), (down, gate_b)):
            offset = 0.0 if net == gate_a else (gates[k + 1][0] - left)
            drawing.via1_pad(centre + offset, level)
            drawing.drop(net, centre + offset, level)
    x = snap(x + cell.dbbox().right + 0.6)
    return draw_tap(drawing, "nmos", x, y_base) + 0.5


def draw_resistor(drawing, device, x, y_base, segments=1):
    """An rppd, drawn as a meander of equal segments in series where segments > 1."""
    width = snap(value(device["params"]["w"]) * 1e6)
    length = snap(value(device["params"]["l"]) * 1e6 / segments)
    first, second, _ = device["nets"]
    x += 0.3
    low = y_base + 0.8 - 0.28
    high = y_base + 0.8 + length + 0.28
    pitch = width + 1.2
    for k in range(segments):
        drawing.pcell("rppd", {"w": "%gu" % width, "l": "%gu" % length, "b": 0}, x + k * pitch, y_base + 0.8)
        if k + 1 < segments:
            level = high if k % 2 == 0 else low
            drawing.box(METAL1, x + k * pitch + 0.02, level - 0.15, x + (k + 1) * pitch + width - 0.02, level + 0.15)
    drawing.via1_pad(x + width / 2, low)
    drawing.drop(first, x + width / 2, low)
    end = x + (segments - 1) * pitch
    outer = x + segments * pitch + 0.2
    end_y = high if segments % 2 == 1 else low
    drawing.via1_pad(end + width / 2, end_y)
    drawing.box(METAL2, end + width / 2, end_y - WIRE / 2, outer + WIRE / 2, end_y + WIRE / 2)
    drawing.drop(second, outer, end_y)
    return outer + 0.9


def draw_capacitor(drawing, device, x, y_base):
    # sizes off the 5 nm grid are drawn to the nearest grid point, well inside the LVS tolerance
    side = snap(value(device["params"]["w"]) * 1e6)
    plus, minus = device["nets"]
    px = x + 1.0
    origin = y_base + 6.0
    drawing.pcell("cmim", {"w": "%gu" % side, "l": "%gu" % side}, px, origin)

    # bottom plate, reached through a Metal5 tongue below the plate
    drawing.box(METAL5, px + side - 2.0, origin - 0.3, px + side, origin - 3.8)
    drawing.stack("Metal2", "Metal5", px + side - 1.0, origin - 2.9, 2, 2)
    drawing.drop(minus, px + side - 1.0, origin - 2.9)

    # top plate, reached through a TopMetal1 tongue beside the bottom one
    drawing.box(TOPMETAL1, px + 0.2, origin + 1.0, px + 2.2, origin - 4.4)
    drawing.stack("Metal2", "TopMetal1", px + 1.2, origin - 3.4, 2, 2)
    drawing.drop(plus, px + 1.2, origin - 3.4)
    return px + side + 1.2


# C1 arrays

COLUMNS = 25
ROWS = 20

# Each row holds a left and a right run of units, each wired to the buses on its own side, with
# spare units (None) at the row ends. The rows of a pair are point images of each other, so every
# group that fills whole runs shares the array's centre. The half step has three units, so one of
# them sits alone.
PAIRS = [
    [("t0", 3), ("fix", 22)],
    [("t2", 12), ("fix", 13)],
    [("t3", 24), ("h", 1)],
    [("t1", 6), ("fix", 19)],
    [(None, 2), ("h", 1), ("fix", 22)],
]


def array_rows():
    """Group of every unit, row by row from the bottom, and each row's side."""
    rows = [None] * ROWS
    sides = []
    for r in range(ROWS):
        sides.append("p" if r % 4 in (0, 3) else "n")
    # The negative side takes the pairs in another order, so that on both sides the same groups lie
    # in neighbouring rows and couple alike.
    orders = {"p": [0, 1, 2, 3, 4], "n": [1, 2, 3, 4, 0]}
    for side_name in "pn":
        mine = [r for r in range(ROWS) if sides[r] == side_name]
        for k, runs in enumerate(PAIRS[i] for i in orders[side_name]):
            low, high = mine[k], mine[-1 - k]
            row = [g for g, count in runs for _ in range(count)]
            mirrored = row[::-1]
            if runs[0][0] is None:
                # the spare units stay at the row ends, so the lone half-step unit is left out here
                group, count = runs[-1]
                mirrored = [group] * count + [None] * (COLUMNS - count)
            rows[low], rows[high] = row, mirrored
    return rows, sides


def draw_array(drawing, unit, nets, x, y):
    """Both sides of C1 in one array inside a ring of dummy units; returns the right edge of its buses."""
    rows, sides = array_rows()
    pitch = UNIT_PITCH
    inset = (pitch - unit) / 2
    plate = 0.6

    left_nets, right_nets = set(), set()
    bars = []
    for r, row in enumerate(rows):
        groups = [g for g in row if g is not None]
        first, last = groups[0], groups[-1]
        if first == last:
            bars.append([(first, 0, COLUMNS + 1, "left")])
            left_nets.add(nets[sides[r]][first])
            continue
        boundary = next(c for c, g in enumerate(row) if g == last) + 1
        bars.append([(first, 0, boundary - 1, "left"), (last, boundary, COLUMNS + 1, "right")])
        left_nets.add(nets[sides[r]][first])
        right_nets.add(nets[sides[r]][last])
    left_nets = sorted(left_nets, key=lambda n: (side(n), n))
    right_nets = sorted(right_nets, key=lambda n: (side(n), n))

    avss_x = x + 0.5
    left_bus = {net: x + 2.0 + k * BUS_PITCH for k, net in enumerate(left_nets)}
    array_x = x + 2.0 + len(left_nets) * BUS_PITCH + 2.6
    array_right = array_x + (COLUMNS + 2) * pitch
    right_bus = {net: array_right + 3.2 + k * BUS_PITCH for k, net in enumerate(right_nets)}
    array_y = y
    total_rows = ROWS + 2

    def cell_x(column):
        return array_x + column * pitch

    def cell_y(row):
        return array_y + row * pitch

    for row in range(total_rows):
        for column in range(COLUMNS + 2):
            drawing.pcell("cmim", {"w": "%gu" % unit, "l": "%gu" % unit}, cell_x(column) + inset, cell_y(row) + inset)

    # dummy rows at the top and bottom, both plates on avss
    for row in (0, total_rows - 1):
        cy = cell_y(row) + pitch / 2
        drawing.box(METAL5, cell_x(0) + inset - plate - 2.4, cy - unit / 2 - plate,
                    cell_x(COLUMNS + 2) - inset + plate, cy + unit / 2 + plate)
        drawing.box(TOPMETAL1, avss_x - 0.9, cy - 0.9, cell_x(COLUMNS + 2) - pitch / 2, cy + 0.9)
        drawing.stack("Metal5", "TopMetal1", cell_x(0) + inset - plate - 1.2, cy, 2, 2)
        drawing.stack("Metal3", "TopMetal1", avss_x, cy, 2, 2)
    drawing.box(METAL3, avss_x - 0.3, y - 3.0, avss_x + 0.3, cell_y(total_rows - 1) + pitch / 2)
    drawing.box(VIA3, avss_x - 0.095, y - 2.7, avss_x + 0.095, y - 2.51)
    drawing.drop("avss", avss_x, y - 2.4, METAL4)

    # active rows
    spines = {"p": cell_x(12), "n": cell_x(15)}
    for r, row in enumerate(rows):
        grid_row = r + 1
        cy = cell_y(grid_row) + pitch / 2
        groups = [None] + row + [None]
        active = [c for c, g in enumerate(groups) if g is not None]
        low_plate = cy - unit / 2 - plate
        high_plate = cy + unit / 2 + plate
        drawing.box(METAL5, cell_x(active[0]) + inset - plate, low_plate, cell_x(active[-1]) + pitch - inset + plate,
                    high_plate)
        drawing.box(VIA4, spines[sides[r]] - 0.095, cy - 0.095, spines[sides[r]] + 0.095, cy + 0.095)

        # spare units at both ends, their plates shorted through the bar above them
        left_spare = active[0]
        right_spare = COLUMNS + 2 - active[-1] - 1
        drawing.box(METAL5, cell_x(0) + inset - plate - 2.4, low_plate, cell_x(left_spare) - inset + plate, high_plate)
        drawing.stack("Metal5", "TopMetal1", cell_x(0) + inset - plate - 1.2, cy, 2, 2)
        drawing.box(METAL5, cell_x(COLUMNS + 2 - right_spare) + inset - plate, low_plate,
                    cell_x(COLUMNS + 2) - inset + plate + 2.4, high_plate)
        drawing.stack("Metal5", "TopMetal1", cell_x(COLUMNS + 2) - inset + plate + 1.2, cy, 2, 2)

        for group, start, end, where in bars[r]:
            net = nets[sides[r]][group]
            if where == "left":
                bus = left_bus[net]
                far = cell_x(COLUMNS + 2) + 2.2 if end == COLUMNS + 1 else cell_x(end) + pitch / 2 + 0.9
                drawing.box(TOPMETAL1, bus - 0.9, cy - 0.9, far, cy + 0.9)
                drawing.stack("Metal3", "TopMetal1", bus, cy, 2, 2)
            else:
                bus = right_bus[net]
                drawing.box(TOPMETAL1, cell_x(start) + pitch / 2 - 0.9, cy - 0.9, bus + 0.9, cy + 0.9)
                drawing.stack("Metal3", "TopMetal1", bus, cy, 2, 2)

    # buses down over the switch row on Metal4
    top_bus = cell_y(total_rows - 1)
    for buses in (left_bus, right_bus):
        for net, bx in buses.items():
            drawing.box(METAL3, bx - 0.3, y - 3.0, bx + 0.3, top_bus)
            drawing.box(VIA3, bx - 0.095, y - 2.7, bx + 0.095, y - 2.51)
            drawing.drop(net, bx, y - 2.4, METAL4)

    # bottom plates, one Metal4 spine a side under the array
    for side_name, sx in spines.items():
        drawing.box(METAL4, sx - 0.3, y - 3.0, sx + 0.3, cell_y(total_rows - 1))
        drawing.drop(nets[side_name]["bottom"], sx, y - 2.9, METAL4)
    return max(right_bus.values()) + 1.0


def draw_switches(drawing, devices, x, y_base):
    """Trim, half-step and reset switches under the array, the positive side's on the left."""
    by_name = {d["name"]: d for d in devices}

    def group(names):
        return [by_name[n] for n in names]

    left_nmos = group(["XMt3pn", "XMt2pn", "XMt1pn", "XMt0pn", "XMhpn", "XMrpn"])
    left_pmos = group(["XMt3pp", "XMt2pp", "XMt1pp", "XMt0pp", "XMhpp", "XMrpp"])
    right_nmos = group(["XMt3nn", "XMt2nn", "XMt1nn", "XMt0nn", "XMhnn", "XMrnn"])
    right_pmos = group(["XMt3np", "XMt2np", "XMt1np", "XMt0np", "XMhnp", "XMrnp"])
    inverters = [d for d in devices if d["name"].startswith("XMi")]
    inverter_nmos = [d for d in inverters if d["model"] == "sg13_lv_nmos"]
    inverter_pmos = [d for d in inverters if d["model"] == "sg13_lv_pmos"]

    for device in left_nmos:
        x = draw_mos(drawing, device, x, y_base)
    x = draw_pmos_group(drawing, left_pmos, x + 1.5, y_base)
    x = draw_resistor(drawing, by_name["XRrp"], x, y_base)
    for device in inverter_nmos:
        x = draw_mos(drawing, device, x, y_base)
    x = draw_pmos_group(drawing, inverter_pmos + right_pmos, x + 2.0, y_base)
    x = draw_resistor(drawing, by_name["XRrn"], x, y_base)
    for device in right_nmos:
        x = draw_mos(drawing, device, x, y_base)
    return x


# placement

def split_pmos(devices):
    pmos = []
    for device in devices:
        fingers = int(device["params"]["ng"])
        length = value(device["params"]["l"]) * 1e6
        if fingers % 2 == 0 and fingers * (length + 0.38) > 36:
            # halves in parallel, so that no P+ region lies more than 20 um from a tie
            half = dict(device, params=dict(device["params"], ng=str(fingers // 2),
                                            w="%gu" % (value(device["params"]["w"]) * 0.5e6)))
            pmos += [half, half]
        else:
            pmos.append(device)
    return pmos


def main(path):
    drawing = Drawing()
    devices = flatten(read_schematic())
    by_name = {d["name"]: d for d in devices}
    arrays = [d for d in devices if d["model"] == "cap_cmim" and "m" in d["params"]]
    switch_names = {d["name"] for d in devices if re.match(r"XM(t|h|r|i)", d["name"])} | {"XRrp", "XRrn"}
    r1_names = ["XRinp1", "XRinn1", "XRinn2", "XRinp2", "XRinp3", "XRinn3", "XRinn4", "XRinp4"]
    ota = [d for d in devices if d["name"] not in switch_names | set(r1_names) and d not in arrays]

    # C1 with its switches
    drawing.begin_stripe()
    unit = value(arrays[0]["params"]["w"]) * 1e6
    nets = {"p": {"fix": "vgp", "h": "swhp", "t0": "swp0", "t1": "swp1", "t2": "swp2", "t3": "swp3", "bottom": "fbn"},
            "n": {"fix": "vgn", "h": "swhn", "t0": "swn0", "t1": "swn1", "t2": "swn2", "t3": "swn3", "bottom": "fbp"}}
    rows, sides = array_rows()
    for device in arrays:
        group, side_name = re.match(r"XC(fix|h|t\d)([pn])$", device["name"]).groups()
        drawn = sum(row.count(group) for row, row_side in zip(rows, sides) if row_side == side_name)
        assert drawn == int(device["params"]["m"]), "%s: %d units drawn" % (device["name"], drawn)
    x = max(draw_array(drawing, unit, nets, 0.0, 17.0), draw_switches(drawing, devices, 0.0, 0.0)) + 2.0

    # the common-mode capacitors fill the room beside the array
    beside = ["XCslow", "XCs1", "XCs2"]
    for name in beside:
        x = draw_capacitor(drawing, by_name[name], x, 0.0)
    y = drawing.end_stripe(0.0, 0.0) - STRIPE_GAP
    width = drawing.stripe_width + 40.0

    # OTA1's output stage in a stripe of its own, which keeps o1 and the outputs short
    output = ["XM5", "XM6", "XM11", "XM12", "XMsun", "XMsup", "XM9", "XM10", "XM13", "XM14", "XRc1", "XRc2",
              "XCc1", "XCc2"]
    rest = [d for d in ota if d["name"] not in output + beside + ["XM1", "XM2"]]
    items = [item(by_name[name]) for name in output] + [BREAK]
    items += [item(d) for d in split_pmos([d for d in rest if d["model"] == "sg13_lv_pmos"])]
    items.append(("nmos", (by_name["XM1"], by_name["XM2"]), lambda dr, pair, x, y: draw_pair(dr, *pair, x, y)))
    items += [item(d) for d in rest if d["model"] == "sg13_lv_nmos"]
    items.append(("passive", [by_name[n] for n in r1_names], draw_r1))
    items += [item(d) for d in rest if d["model"] in ("rppd", "cap_cmim")]

    for stripe in fill_stripes(drawing, items, width):
        drawing.begin_stripe()
        x = 0.0
        run = []
        for kind, device, draw in stripe + [(None, None, None)]:
            if kind == "pmos":
                run.append(device)
                continue
            if run:
                x = draw_pmos_group(drawing, run, x + (1.5 if x else 0.0), 0.0)
                run = []
            if draw:
                x = draw(drawing, device, x, 0.0)
        y = drawing.end_stripe(0.0, y) - STRIPE_GAP

    join_stripes(drawing, read_schematic()["integrator1"]["ports"])
    drawing.top.flatten(1, True)
    box = drawing.top.dbbox()
    print("integrator1: %.1f um x %.1f um" % (box.width(), box.height()), file=sys.stderr)
    drawing.layout.write(path)


def item(device):
    if device["model"] == "sg13_lv_pmos":
        return ("pmos", device, draw_mos)
    if device["model"] == "sg13_lv_nmos":
        return ("nmos", device, draw_mos)
    if device["model"] == "cap_cmim":
        return ("passive", device, draw_capacitor)
    # the sense resistors are long, so they are folded into six segments
    segments = 6 if value(device["params"]["l"]) > 100e-6 else 1
    return ("passive", device, lambda drawing, device, x, y: draw_resistor(drawing, device, x, y, segments))


def draw_r1(drawing, segments, x, y_base):
    dummy = dict(segments[0], name="dummy", nets=["avss", "avss", "avss"])
    for device in [dummy] + segments + [dummy]:
        x = draw_resistor(drawing, device, x, y_base)
    return x


def fill_stripes(drawing, items, width):
    """Items shared out into stripes no wider than width, each measured by drawing it on a scratch cell."""
    scratch = drawing.layout.create_cell("scratch")
    drawing.cell, drops = scratch, drawing.drops
    widths = [draw(drawing, device, 0.0, 0.0) + (4.0 if kind == "pmos" else 0.0) if draw else 0.0
              for kind, device, draw in items]
    drawing.layout.delete_cell(scratch.cell_index())
    drawing.cell, drawing.drops = drawing.top, drops
    stripes, used = [[]], 0.0
    for entry, item_width in zip(items, widths):
        if stripes[-1] and (used + item_width > width or entry is BREAK):
            stripes.append([])
            used = 0.0
        if entry is not BREAK:
            stripes[-1].append(entry)
        used += item_width
    return stripes


def join_stripes(drawing, ports):
    """Metal4 spines for the nets that several channels carry, and the port labels."""
    tracks = {}
    for stripe in drawing.stripes:
        for net, place in stripe.items():
            tracks.setdefault(net, []).append(place)
    shared = sorted((net for net, places in tracks.items() if len(places) > 1), key=lambda n: (side(n), n))
    left = snap(2.0 + len(shared) * SPINE_PITCH)
    for instance in list(drawing.top.each_inst()):
        instance.transform(db.DTrans(left, 0.0))
    tracks = {net: [(tx + left, ty) for tx, ty in places] for net, places in tracks.items()}
    for k, net in enumerate(shared):
        sx = 1.0 + k * SPINE_PITCH
        ys = [ty for _, ty in tracks[net]]
        drawing.box(METAL4, sx - 0.2, min(ys) - 0.2, sx + 0.2, max(ys) + 0.2)
        for tx, ty in tracks[net]:
            drawing.box(METAL3, sx - 0.2, ty - TRACK_WIDTH / 2, tx + 0.5, ty + TRACK_WIDTH / 2)
            drawing.box(VIA3, sx - 0.095, ty - 0.095, sx + 0.095, ty + 0.095)
    for net in ports:
        tx, ty = tracks[net][0]
        drawing.top.shapes(drawing.layout.layer(*METAL3_TEXT)).insert(db.DText(net, db.DTrans(tx + 0.3, ty)))


if __name__ == "__main__":
    main(sys.argv[1])
