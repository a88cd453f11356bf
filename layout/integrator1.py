"""Layout of integrator1 from its schematic, drawn with the kit's PCells.

Every device of spice/integrator1.spice is placed in one row above a routing channel, in which each
net has its own Metal3 track. Each source, drain, gate and resistor end drops to its track on Metal2.
The input pair is split ABBA between dummies, R1 is interleaved segment by segment, and C1 is drawn
unit by unit in two arrays (one per side) whose rows are shared out symmetrically about the centre.
"""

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
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL3_TEXT = (30, 25)

TRACK_PITCH = 1.6
TRACK_WIDTH = 0.4
WIRE = 0.26
UNIT_PITCH = 5.5
ROW_UNITS = 12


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
        self.pcells = {}
        self.tracks = {}
        self.drops = []

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def via1_pad(self, x, y):
        x, y = snap(x), snap(y)
        self.box(METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - WIRE / 2, y - 0.145, x + WIRE / 2, y + 0.145)

    def drop(self, net, x, y):
        # Metal2 from (x, y) down to the net's track, joined later once the channel is sized
        self.drops.append((net, snap(x), snap(y)))

    def stack(self, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": max(1, columns // 2), "vt1_rows": max(1, rows // 2)}
        self.pcell("via_stack", params, x, y)


# devices

def draw_mos(drawing, device, x, y_base):
    kind = "nmos" if "nmos" in device["model"] else "pmos"
    width = value(device["params"]["w"]) * 1e6
    length = value(device["params"]["l"]) * 1e6
    fingers = int(device["params"].get("ng", 1))
    drain, gate, source, _ = device["nets"]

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


def draw_resistor(drawing, device, x, y_base):
    width = snap(value(device["params"]["w"]) * 1e6)
    length = snap(value(device["params"]["l"]) * 1e6)
    first, second, _ = device["nets"]
    x += 0.3
    drawing.pcell("rppd", {"w": "%gu" % width, "l": "%gu" % length, "b": 0}, x, y_base + 0.8)
    low = y_base + 0.8 - 0.28
    high = y_base + 0.8 + length + 0.28
    drawing.via1_pad(x + width / 2, low)
    drawing.drop(first, x + width / 2, low)
    side = x + width + 0.7
    drawing.via1_pad(x + width / 2, high)
    drawing.box(METAL2, x + width / 2, high - WIRE / 2, side + WIRE / 2, high + WIRE / 2)
    drawing.drop(second, side, high)
    return side + 0.9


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

ROWS = {
    "t3": [3, 8, 13, 18],
    "t2": [5, 16],
    "t1": [10],
    "t0": [11],
    "h": [12],
    "fix": [0, 1, 2, 4, 6, 7, 9, 14, 15, 17, 19, 20, 21],
}
UNITS = {"t3": 48, "t2": 24, "t1": 12, "t0": 6, "h": 3, "fix": 152}


def dummy_unit(drawing, unit, x, y):
    # Metal only, no MIM: keeps the plates' surroundings without a device for LVS
    drawing.box(METAL5, x - 0.6, y - 0.6, x + unit + 0.6, y + unit + 0.6)
    drawing.box(TOPMETAL1, x + 0.045, y + 0.045, x + unit - 0.045, y + unit - 0.045)


def draw_array(drawing, unit, nets, buses_left, x, y_base):
    """One side of C1: rows of ROW_UNITS units, a dummy column away from the buses and a dummy row on top."""
    count = sum(len(rows) for rows in ROWS.values())
    group_of = {row: group for group, rows in ROWS.items() for row in rows}
    names = ["fix", "h", "t0", "t1", "t2", "t3"]
    bus_space = len(names) * 1.8 + 2.0
    array_x = x + (bus_space if buses_left else 0.0)
    columns = ROW_UNITS + 1
    if buses_left:
        bus_x = {name: x + 0.9 + k * 1.8 for k, name in enumerate(names)}
        active_columns = range(0, columns - 1)
    else:
        bus_x = {name: array_x + columns * UNIT_PITCH + 1.1 + k * 1.8 for k, name in enumerate(names)}
        active_columns = range(1, columns)
    array_y = y_base + 10.0
    remaining = dict(UNITS)

    for row in range(count + 1):
        cy = array_y + (row + 0.5) * UNIT_PITCH
        group = group_of.get(row)
        used = []
        for column in (list(active_columns) if buses_left else list(active_columns)[::-1]):
            if group is not None and remaining[group] > 0:
                remaining[group] -= 1
                used.append(column)
        for column in range(columns):
            ux = array_x + column * UNIT_PITCH + (UNIT_PITCH - unit) / 2
            uy = array_y + row * UNIT_PITCH + (UNIT_PITCH - unit) / 2
            if column in used:
                drawing.pcell("cmim", {"w": "%gu" % unit, "l": "%gu" % unit}, ux, uy)
                drawing.box(METAL5, array_x + column * UNIT_PITCH, array_y + row * UNIT_PITCH,
                            array_x + (column + 1) * UNIT_PITCH, array_y + (row + 1) * UNIT_PITCH)
            else:
                dummy_unit(drawing, unit, ux, uy)
        if used:
            # row bar on TopMetal1 out to the group's bus
            far = max(used) if buses_left else min(used)
            near_edge = array_x + (min(used) if buses_left else max(used) + 1) * UNIT_PITCH
            far_centre = array_x + (far + 0.5) * UNIT_PITCH
            bus = bus_x[group]
            drawing.box(TOPMETAL1, min(far_centre, bus - 0.9), cy - 0.9, max(far_centre, bus + 0.9), cy + 0.9)
            drawing.stack("Metal3", "TopMetal1", bus, cy, 2, 2)

    # buses down to the channel
    for name in names:
        drawing.box(METAL3, bus_x[name] - 0.3, y_base + 1.0, bus_x[name] + 0.3, array_y + count * UNIT_PITCH)
        drawing.stack("Metal2", "Metal3", bus_x[name], y_base + 1.0)
        drawing.drop(nets[name], bus_x[name], y_base + 1.0)

    # bottom plates of the side joined below the first row
    sheet_x = array_x + (ROW_UNITS / 2 + (0.5 if buses_left else -0.5)) * UNIT_PITCH
    drawing.box(METAL5, sheet_x - 1.5, array_y - 4.0, sheet_x + 1.5, array_y + 0.5)
    drawing.stack("Metal2", "Metal5", sheet_x, array_y - 3.0, 2, 2)
    drawing.drop(nets["bottom"], sheet_x, array_y - 3.0)
    right = max(bus_x.values()) + 1.5 if not buses_left else array_x + columns * UNIT_PITCH + 1.0
    return right


# placement

def ordered(devices):
    by_name = {d["name"]: d for d in devices}
    rows = []

    # input pair ABBA between dummies
    pair = [by_name.pop("XM1"), by_name.pop("XM2")]
    halves = []
    for device in pair:
        half = dict(device, params=dict(device["params"]))
        half["params"]["w"] = "%gu" % (value(device["params"]["w"]) * 1e6 / 2)
        half["params"]["ng"] = str(int(device["params"]["ng"]) // 2)
        halves.append(half)
    dummy = dict(pair[0], name="dummy", nets=["avss"] * 4,
                 params={"w": "%gu" % (value(pair[0]["params"]["w"]) * 1e6 / int(pair[0]["params"]["ng"])),
                         "l": pair[0]["params"]["l"], "ng": "1"})
    pair_row = [dummy, halves[0], halves[1], halves[1], halves[0], dummy]

    # R1 segments interleaved between dummy segments
    r1 = []
    for k in range(1, 5):
        r1 += [by_name.pop("XRinp%d" % k), by_name.pop("XRinn%d" % k)]
    r_dummy = dict(r1[0], name="dummy", nets=["avss", "avss", "avss"])
    r1_row = [r_dummy] + r1 + [r_dummy]

    arrays = [d for d in list(by_name.values()) if d["model"] == "cap_cmim" and "m" in d["params"]]
    for d in arrays:
        by_name.pop(d["name"])
    pmos = []
    for device in by_name.values():
        if device["model"] != "sg13_lv_pmos":
            continue
        fingers = int(device["params"]["ng"])
        length = value(device["params"]["l"]) * 1e6
        if fingers % 2 == 0 and fingers * (length + 0.38) > 36:
            # halves in parallel, so that no P+ region lies more than 20 um from a tie
            half = dict(device, params=dict(device["params"], ng=str(fingers // 2),
                                            w="%gu" % (value(device["params"]["w"]) * 0.5e6)))
            pmos += [half, half]
        else:
            pmos.append(device)
    nmos = [d for d in by_name.values() if d["model"] == "sg13_lv_nmos"]
    resistors = [d for d in by_name.values() if d["model"] == "rppd"]
    capacitors = [d for d in by_name.values() if d["model"] == "cap_cmim"]
    return pmos, pair_row + nmos, r1_row + resistors, capacitors, arrays


def main(path):
    drawing = Drawing()
    devices = flatten(read_schematic())
    pmos, nmos, resistors, capacitors, arrays = ordered(devices)

    x = 0.0
    well_start = x
    for device in pmos:
        x = draw_mos(drawing, device, x, 0.0)
    well_top = max(value(d["params"]["w"]) * 1e6 / int(d["params"].get("ng", 1)) for d in pmos) + 1.2
    drawing.box(NWELL, well_start - 0.6, -0.6, x + 0.1, well_top)
    x += 1.0
    for device in capacitors:
        x = draw_capacitor(drawing, device, x, 0.0)
    x += 2.5
    for device in nmos:
        x = draw_mos(drawing, device, x, 0.0)
    x += 1.0
    for device in resistors:
        x = draw_resistor(drawing, device, x, 0.0)

    unit = value(arrays[0]["params"]["w"]) * 1e6
    x += 2.0
    x = draw_array(drawing, unit, {"fix": "vgp", "h": "swhp", "t0": "swp0", "t1": "swp1", "t2": "swp2",
                                   "t3": "swp3", "bottom": "fbn"}, True, x, 0.0)
    x += 3.0
    x = draw_array(drawing, unit, {"fix": "vgn", "h": "swhn", "t0": "swn0", "t1": "swn1", "t2": "swn2",
                                   "t3": "swn3", "bottom": "fbp"}, False, x, 0.0)

    # routing channel, one Metal3 track a net
    nets = sorted({net for net, _, _ in drawing.drops})
    ports = read_schematic()["integrator1"]["ports"]
    # the two halves of each differential net sit far apart, so that they barely couple
    def half(net):
        for end, rank in (("p", 0), ("n", 1)):
            if re.search(end + r"\d?$", net) or re.search(r"(rin|sw|sw)" + end, net):
                return rank
        return 2
    nets = sorted(nets, key=lambda n: (half(n), n not in ports, n))
    track_y = {net: -2.0 - k * TRACK_PITCH for k, net in enumerate(nets)}
    for net in nets:
        xs = [dx for n, dx, _ in drawing.drops if n == net]
        y = track_y[net]
        drawing.box(METAL3, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
        if net in ports:
            drawing.top.shapes(drawing.layout.layer(*METAL3_TEXT)).insert(
                db.DText(net, db.DTrans(min(xs) - 0.1, y)))
    for net, dx, dy in drawing.drops:
        y = track_y[net]
        drawing.box(METAL2, dx - WIRE / 2, y - 0.15, dx + WIRE / 2, dy + 0.1)
        drawing.box(VIA2, dx - 0.095, y - 0.095, dx + 0.095, y + 0.095)

    drawing.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
