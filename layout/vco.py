import os
import re
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# minimum values of the kit's periphery rules (um), by rule name
RULE = {
    "poly.8": 0.13,
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5c": 0.06,
    "li.5": 0.08,
    "ct.1": 0.17,
    "ct.2": 0.19,
    "via.1a": 0.15,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "via2.1a": 0.2,
    "via2.4a": 0.085,
    "m3.4": 0.065,
    "via3.1": 0.2,
    "via3.5": 0.09,
    "m4.3": 0.065,
    "nsd.5a": 0.125,
    "lvtn.3a": 0.18,
}


def kit_layers():
    found = {}
    for name, layer, datatype in re.findall(r"<name>(\S+)[^<]*</name>\s*<source>(\d+)/(\d+)", KIT.read_text()):
        found[name] = (int(layer), int(datatype))
    return found


LAYER_NAMES = {
    "nwell": "nwell.drawing", "diff": "diff.drawing", "tap": "tap.drawing",
    "nsdm": "nsdm.drawing", "psdm": "psdm.drawing", "lvtn": "lvtn.drawing",
    "poly": "poly.drawing", "licon": "licon1.drawing", "npc": "npc.drawing",
    "li": "li1.drawing", "mcon": "mcon.drawing", "met1": "met1.drawing",
    "via1": "via.drawing", "met2": "met2.drawing", "via2": "via2.drawing",
    "met3": "met3.drawing", "via3": "via3.drawing", "met4": "met4.drawing",
    "capm": "capm.drawing", "boundary": "prBoundary.boundary",
    "li_label": "li1.label", "met1_label": "met1.label", "met2_label": "met2.label",
    "met3_label": "met3.label", "met4_label": "met4.label",
    "met1_pin": "met1.pin", "met2_pin": "met2.pin", "met3_pin": "met3.pin", "met4_pin": "met4.pin",
}


def snap(value):
    return round(value * 200) / 200


class Pen:
    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DTrans()

    def moved(self, trans):
        return Pen(self.layout, self.cell, self.trans * trans)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(self.trans * shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y, half=0.07):
        self.box(metal + "_pin", x - half, y - half, x + half, y + half)
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(*LAYERS[metal + "_label"])).insert(db.DText(text, point.x, point.y))

    def via1(self, x, y, horizontal=True):
        size = RULE["via.1a"]
        self.square("via1", x, y, size)
        wide, narrow = size / 2 + RULE["via.5a"], size / 2 + RULE["via.4a"]
        if horizontal:
            self.box("met1", x - wide, y - narrow, x + wide, y + narrow)
            self.box("met2", x - wide, y - narrow, x + wide, y + narrow)
        else:
            self.box("met1", x - narrow, y - wide, x + narrow, y + wide)
            self.box("met2", x - narrow, y - wide, x + narrow, y + wide)

    def via2(self, x, y):
        size = RULE["via2.1a"]
        self.square("via2", x, y, size)
        self.square("met2", x, y, size + 2 * RULE["via2.4a"])
        self.square("met3", x, y, size + 2 * RULE["m3.4"] + 0.02)

    def via3(self, x, y):
        size = RULE["via3.1"]
        self.square("via3", x, y, size)
        self.square("met3", x, y, size + 2 * RULE["via3.5"])
        self.square("met4", x, y, size + 2 * RULE["m4.3"] + 0.02)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)


KIT_LAYERS = kit_layers()
LAYERS = {key: KIT_LAYERS[name] for key, name in LAYER_NAMES.items()}

STRIP = 0.35
BUS = 0.3
BUS_PITCH = 0.6


def contact_column(low, high, size, space):
    count = max(1, int((high - low + space) // (size + space)))
    start = (low + high) / 2 - (count * size + (count - 1) * space) / 2
    return [start + size / 2 + index * (size + space) for index in range(count)]


# one diffusion of single-finger units, gate contacts above; even strips reach a met1 bus
# below the diffusion, odd strips one across its middle, and a plain row has neither
def mos_row(pen, width, length, gates, polarity, lvt=False, plain=False):
    count = len(gates)
    pitch = length + STRIP
    total = count * pitch + STRIP
    implant = "nsdm" if polarity == "n" else "psdm"
    enclosure = RULE["nsd.5a"]
    pen.box("diff", 0, 0, total, width)
    pen.box(implant, -enclosure, -enclosure, total + enclosure, width + 0.54 + 0.02)
    if lvt:
        margin = RULE["lvtn.3a"]
        pen.box("lvtn", -margin, -margin, total + margin, width + margin)

    strips = [index * pitch + STRIP / 2 for index in range(count + 1)]
    centers = [STRIP + index * pitch + length / 2 for index in range(count)]
    low, high = RULE["licon.5c"], width - RULE["licon.5c"]
    licons = contact_column(low, high, RULE["licon.1"], RULE["licon.2"])
    contact_top = licons[-1] + RULE["licon.1"] / 2 + RULE["li.5"]
    contact_bottom = licons[0] - RULE["licon.1"] / 2 - RULE["li.5"]
    lower_bus = -0.45
    for index, x in enumerate(strips):
        extended = index % 2 == 0 and not plain
        for y in licons:
            pen.square("licon", x, y, RULE["licon.1"])
        pen.box("li", x - 0.085, lower_bus - 0.14 if extended else contact_bottom, x + 0.085, contact_top)
        pen.square("mcon", x, lower_bus if extended else width / 2, RULE["ct.1"])

    even, odd = strips[0::2], strips[1::2]
    if not plain:
        pen.box("met1", odd[0] - 0.13, width / 2 - 0.145, odd[-1] + 0.13, width / 2 + 0.145)
        pen.box("met1", even[0] - 0.13, lower_bus - 0.145, even[-1] + 0.13, lower_bus + 0.145)

    contact = width + 0.355
    pad = max(length, 0.27)
    pen.box("npc", centers[0] - pad / 2 - 0.05, contact - 0.185, centers[-1] + pad / 2 + 0.05, contact + 0.185)
    for x in centers:
        pen.box("poly", x - length / 2, -RULE["poly.8"], x + length / 2, contact)
        pen.box("poly", x - pad / 2, contact - 0.165, x + pad / 2, contact + 0.165)
        pen.square("licon", x, contact, RULE["licon.1"])
        pen.box("li", x - 0.085, contact - 0.175, x + 0.085, contact + 0.175)
        pen.square("mcon", x, contact, RULE["ct.1"])
    return {"strips": strips, "centers": centers, "total": total, "contact": contact}


def bus_levels(width, order):
    return {name: width + 0.9 + index * BUS_PITCH for index, name in enumerate(order)}


def gate_stubs(pen, row, width, gates, order):
    levels = bus_levels(width, order)
    for x, name in zip(row["centers"], gates):
        top = levels[name]
        pen.box("met1", x - 0.13, row["contact"] - 0.145, x + 0.13, top + 0.16)
        pen.via1(x, top, horizontal=False)
    return levels


def ring(pen, x1, y1, x2, y2, polarity):
    band = 0.35
    implant = "psdm" if polarity == "p" else "nsdm"
    enclosure = RULE["nsd.5a"]
    sides = [(x1, y1, x2, y1 + band), (x1, y2 - band, x2, y2), (x1, y1, x1 + band, y2), (x2 - band, y1, x2, y2)]
    for left, bottom, right, top in sides:
        for layer in ("tap", "li", "met1"):
            pen.box(layer, left, bottom, right, top)
        pen.box(implant, left - enclosure, bottom - enclosure, right + enclosure, top + enclosure)
    for y in (y1 + band / 2, y2 - band / 2):
        for x in contact_column(x1 + 0.1, x2 - 0.1, 0.17, 0.34):
            pen.square("licon", x, y, 0.17)
        for x in contact_column(x1 + 0.1, x2 - 0.1, 0.17, 0.36):
            pen.square("mcon", x, y, 0.17)
    # side contacts sit off centre so that the rings of abutted stages keep mcon spacing
    for x in (x1 + 0.2, x2 - 0.2):
        for y in contact_column(y1 + 0.6, y2 - 0.6, 0.17, 0.34):
            pen.square("licon", x, y, 0.17)
        for y in contact_column(y1 + 0.6, y2 - 0.6, 0.17, 0.36):
            pen.square("mcon", x, y, 0.17)


def shift(x, y, mirror=False):
    return db.DTrans(0, mirror, snap(x), snap(y))


MIRROR = db.DTrans(db.DTrans.M90)

TAIL_HALF = ["t3", "t2", "t3", "vbn", "t1", "t3", "t2", "vbn", "t3", "vbn"]
TAIL_GATES = TAIL_HALF + ["t0", "vbn"] + TAIL_HALF[::-1]
CONTROL_GATES = ["diode", "vint", "vprop", "vint", "vprop", "diode", "diode", "vprop", "vint", "vprop", "vint", "diode"]
BAND_GATES = ["g3", "g2", "g3", "g1", "g3", "g2", "g3", "g0", "g3", "g2", "g3", "g1", "g3", "g2", "g3"]

HALF_GAP = 0.5
TRUNK = 2.8
RISER = 1.4
EDGE = 9.3
TAIL_Y = 6.2
PAIR_Y = TAIL_Y + 1.4
CONTROL_Y = 23.2
BAND_Y = 27.0
CELL_TOP = 31.3

# heights of the buses that run through every stage; the tail row is drawn upside down
BUS_Y = {name: TAIL_Y - level for name, level in bus_levels(2, ["vbn", "t0", "t1", "t2", "t3"]).items()}
BUS_Y.update({name: CONTROL_Y + level for name, level in bus_levels(0.7, ["vint", "vprop"]).items()})
BUS_Y.update({name: BAND_Y + level for name, level in bus_levels(0.48, ["g0", "g1", "g2", "g3"]).items()})


def draw_cell(layout):
    cell = layout.create_cell("vco_cell")
    pen = Pen(layout, cell)
    ports = {}

    # tail dac, gates below
    tail_pen = pen.moved(shift(-(len(TAIL_GATES) * 0.65 + STRIP) / 2, TAIL_Y, mirror=True))
    tail = mos_row(tail_pen, 2, 0.3, TAIL_GATES, "n")
    gate_stubs(tail_pen, tail, 2, TAIL_GATES, ["vbn", "t0", "t1", "t2", "t3"])
    pen.box("met1", -EDGE + 0.2, TAIL_Y - 1 - 0.145, EDGE - 0.2, TAIL_Y - 1 + 0.145)

    # input pair and loads, right half drawn, left half its mirror
    # the pair sits 0.5 higher than the tail so that the two rows' tail contacts never meet
    pair_y = PAIR_Y
    pen.box("met1", -(len(TAIL_GATES) * 0.65) / 2, TAIL_Y + 0.305, (len(TAIL_GATES) * 0.65) / 2, TAIL_Y + 1.095)
    for side, trans in (("n", db.DTrans()), ("p", MIRROR)):
        half = pen.moved(trans)
        output, gate = "out" + side, "in" + ("p" if side == "n" else "n")
        pair_pen = half.moved(shift(HALF_GAP, pair_y))
        pair = mos_row(pair_pen, 12, 0.18, [gate] * 8, "n", lvt=True)
        level = gate_stubs(pair_pen, pair, 12, [gate] * 8, [gate])[gate]
        half.box("met2", HALF_GAP, pair_y + level - BUS / 2, HALF_GAP + pair["total"], pair_y + level + BUS / 2)
        half.via2(RISER, pair_y + level)
        half.box("met3", RISER - 0.15, pair_y + level - 0.15, RISER + 0.15, CELL_TOP)
        half.stack(TRUNK, pair_y + 12 / 2)
        half.box("met3", TRUNK - 0.15, pair_y + 12 / 2 - 0.15, TRUNK + 0.15, CELL_TOP)

        control_pen = half.moved(shift(HALF_GAP, CONTROL_Y))
        gates = [output if name == "diode" else name for name in CONTROL_GATES]
        control = mos_row(control_pen, 0.7, 0.15, gates, "p")
        diode = CONTROL_Y + gate_stubs(control_pen, control, 0.7, gates, ["vint", "vprop", output])[output]
        half.box("met2", HALF_GAP, diode - BUS / 2, HALF_GAP + control["total"], diode + BUS / 2)
        half.via2(TRUNK, diode)
        half.stack(TRUNK, CONTROL_Y + 0.35)

        band_pen = half.moved(shift(HALF_GAP, BAND_Y))
        band = mos_row(band_pen, 0.48, 0.15, BAND_GATES, "p")
        gate_stubs(band_pen, band, 0.48, BAND_GATES, ["g0", "g1", "g2", "g3"])
        half.stack(TRUNK, BAND_Y + 0.24)

        x = -TRUNK if side == "p" else TRUNK
        ports[output] = ("met3", x, CELL_TOP - 0.2)
        ports[gate] = ("met3", -RISER if side == "p" else RISER, CELL_TOP - 0.2)

    for name, y in BUS_Y.items():
        pen.box("met2", -EDGE, y - BUS / 2, EDGE, y + BUS / 2)
        ports[name] = ("met2", -EDGE + 0.2, y)
    for y in (CONTROL_Y, BAND_Y):
        pen.box("met1", -EDGE + 0.2, y - 0.45 - 0.145, EDGE - 0.2, y - 0.45 + 0.145)

    # guard rings, wells
    ring(pen, -EDGE, 0, EDGE, TAIL_Y + 15.15, "p")
    ring(pen, -EDGE, CONTROL_Y - 1.15, EDGE, CELL_TOP - 0.25, "n")
    pen.box("nwell", -EDGE - 0.18, CONTROL_Y - 1.33, EDGE + 0.18, CELL_TOP - 0.07)
    ports["vss"] = ("met1", 0, 0.175)
    ports["vdd"] = ("met1", 0, CELL_TOP - 0.425)
    for name, (metal, x, y) in ports.items():
        pen.label(metal, name, x, y)
    pen.box("boundary", -EDGE, 0, EDGE, CELL_TOP)
    return cell


def strip_stubs(pen, row, width, nets, levels):
    for x, name in zip(row["strips"], nets):
        level, via = levels[name]
        pen.box("met1", x - 0.13, width / 2 + 0.145, x + 0.13, level - 0.16 if via else level)
        if via:
            pen.via1(x, level, horizontal=False)


def tap_strip(pen, x1, x2, y, polarity):
    implant = "psdm" if polarity == "p" else "nsdm"
    enclosure = RULE["nsd.5a"]
    for layer in ("tap", "li", "met1"):
        pen.box(layer, x1, y - 0.175, x2, y + 0.175)
    pen.box(implant, x1 - enclosure, y - 0.175 - enclosure, x2 + enclosure, y + 0.175 + enclosure)
    for x in contact_column(x1 + 0.1, x2 - 0.1, 0.17, 0.34):
        pen.square("licon", x, y, 0.17)
    for x in contact_column(x1 + 0.1, x2 - 0.1, 0.17, 0.36):
        pen.square("mcon", x, y, 0.17)


BAND_PITCH = 3.6
BAND_LEFT = 1.2
BAND_WIDTH = 16.4
BAND_N_Y = 7.0
BAND_P_Y = BAND_N_Y + 3.66
BAND_G_X, BAND_T_X, BAND_B_X = 2.6, 3.3, 1.9
RAIL_VDD = (CELL_TOP - 0.6, CELL_TOP - 0.25)


def draw_band(layout):
    cell = layout.create_cell("vco_band")
    pen = Pen(layout, cell)
    ports = {}
    vss_tap, vdd_tap = BAND_N_Y - 3.0, BAND_P_Y + 2.0
    vbn_level = BAND_N_Y - 0.7
    vbn_x = BAND_WIDTH - 0.3

    for bit in range(4):
        left = BAND_LEFT + bit * BAND_PITCH
        column = pen.moved(shift(left, 0))
        b, g, t = "b%d" % bit, "g%d" % bit, "t%d" % bit
        g_x, t_x, b_x = BAND_G_X, BAND_T_X, BAND_B_X

        # switch, reset and inverter pull-down share one diffusion
        n_pen = column.moved(shift(0.3, BAND_N_Y))
        n_row = mos_row(n_pen, 0.42, 0.15, [b, g, b], "n", plain=True)
        strip_stubs(n_pen, n_row, 0.42, ["vbn", t, "vss", g],
                    {"vbn": (-0.7, True), t: (-1.3, True), g: (-1.9, True), "vss": (vss_tap - BAND_N_Y, False)})
        n_levels = gate_stubs(n_pen, n_row, 0.42, [b, g, b], [g, b])

        p_pen = column.moved(shift(0.3, BAND_P_Y, mirror=True))
        p_row = mos_row(p_pen, 0.84, 0.15, [b], "p", plain=True)
        strip_stubs(p_pen, p_row, 0.84, ["vdd", g], {"vdd": (BAND_P_Y - vdd_tap, False), g: (-1.3, True)})
        gate_stubs(p_pen, p_row, 0.84, [b], [b])

        g_levels = [BAND_N_Y - 1.9, BAND_N_Y + n_levels[g], BAND_P_Y + 1.3]
        for y in g_levels + [BAND_N_Y - 1.3, BAND_N_Y + n_levels[b]]:
            column.box("met2", 0.2, y - BUS / 2, 3.4, y + BUS / 2)
        for y in g_levels:
            column.via2(g_x, y)
        column.box("met3", g_x - 0.15, g_levels[0] - 0.15, g_x + 0.15, BUS_Y[g] + 0.2)
        column.via2(t_x, BAND_N_Y - 1.3)
        column.box("met3", t_x - 0.15, BUS_Y[t] - 0.2, t_x + 0.15, BAND_N_Y - 1.3 + 0.15)
        column.via2(b_x, BAND_N_Y + n_levels[b])
        column.box("met3", b_x - 0.15, BAND_N_Y + n_levels[b] - 0.15, b_x + 0.15, BAND_N_Y + n_levels[b] + 0.6)
        ports[b] = ("met3", left + b_x, BAND_N_Y + n_levels[b] + 0.4)
        ports[g] = ("met3", left + g_x, g_levels[0])
        ports[t] = ("met3", left + t_x, BAND_N_Y - 1.3)

    pen.box("met2", BAND_LEFT + 0.2, vbn_level - BUS / 2, vbn_x + 0.2, vbn_level + BUS / 2)
    pen.via2(vbn_x, vbn_level)
    pen.box("met3", vbn_x - 0.15, BUS_Y["vbn"] - 0.2, vbn_x + 0.15, vbn_level + 0.15)
    ports["vbn"] = ("met3", vbn_x, vbn_level)

    # taps and rails
    tap_strip(pen, 0.9, BAND_WIDTH - 1.4, vss_tap, "p")
    tap_strip(pen, 0.9, BAND_WIDTH - 1.4, vdd_tap, "n")
    pen.box("nwell", 0.5, BAND_P_Y - 1.6, BAND_WIDTH - 1.0, vdd_tap + 0.175 + 0.4)
    pen.box("met1", 0, 0, BAND_WIDTH, 0.35)
    pen.box("met1", 0, RAIL_VDD[0], BAND_WIDTH, RAIL_VDD[1])
    pen.box("met1", 0, 0, 0.4, vss_tap + 0.175)
    pen.box("met1", 0.9, vdd_tap - 0.175, 1.3, RAIL_VDD[1])
    pen.box("met1", 0, vss_tap - 0.175, 1.0, vss_tap + 0.175)
    ports["vss"] = ("met1", 0.2, 0.175)
    ports["vdd"] = ("met1", 1.1, RAIL_VDD[0] + 0.175)
    for name, (metal, x, y) in ports.items():
        pen.label(metal, name, x, y)
    pen.box("boundary", 0, 0, BAND_WIDTH, CELL_TOP)
    return cell


STAGE = 2 * EDGE
BIAS_X = -EDGE - BAND_WIDTH - 11.45
BIAS_Y = 5.0
BIAS_PITCH = 3.2
TRACK_Y = 33.0
TRACK_PITCH = 1.6
SHIELD_GAP = 0.8
PAIR_PITCH = TRACK_PITCH + 2 * SHIELD_GAP
TRACK = 0.4
SHIELD = 0.3
SPINE_X = -EDGE + 1.0
CAP_Y = 49.0

# stage positions from the left: folded, so that no link spans more than two stages
FOLD = [0, 1, 3, 2]
CAP_X = 4.5
TOP_X = 0.5
CAPM = 3.05
REACH = CAP_X + 1.0


# six rows of 15 units, level 1 at the top
def draw_bias(pen):
    width, length = 1.3, 0.3
    gates = ["ibias"] * 15
    ibias_x, join_x = -0.6, 15 * (length + STRIP) + STRIP + 0.5
    tops = []
    for level in range(6):
        y = BIAS_Y + (5 - level) * BIAS_PITCH
        row_pen = pen.moved(shift(0, y))
        row = mos_row(row_pen, width, length, gates, "n")
        gate_y = y + gate_stubs(row_pen, row, width, gates, ["ibias"])["ibias"]
        pen.box("met2", ibias_x - 0.2, gate_y - BUS / 2, row["total"], gate_y + BUS / 2)
        pen.via2(ibias_x, gate_y)
        tops.append(gate_y)
        if level < 5:
            pen.box("met1", row["strips"][-2], y - 0.45 - 0.145, join_x + 0.13, y - 0.45 + 0.145)
            below = y - BIAS_PITCH + width / 2
            pen.box("met1", row["strips"][-1], below - 0.145, join_x + 0.13, below + 0.145)
            pen.box("met1", join_x - 0.13, below - 0.145, join_x + 0.13, y - 0.45 + 0.145)
        else:
            pen.box("met1", -1.4, y - 0.45 - 0.145, row["strips"][0], y - 0.45 + 0.145)
        if level == 0:
            pen.box("met1", ibias_x - 0.13, y + width / 2 - 0.145, row["strips"][1], y + width / 2 + 0.145)
            pen.stack(ibias_x, y + width / 2)
    vbn_y = BUS_Y["vbn"] - BIAS_Y
    pen.box("met3", ibias_x - 0.15, vbn_y - 0.15, ibias_x + 0.15, max(tops) + 0.15)
    pen.via2(ibias_x, vbn_y)
    ring(pen, -1.65, -BIAS_Y, join_x + 0.62, tops[0] + 1.0, "p")
    pen.label("met3", "ibias", ibias_x, vbn_y + 1.0)
    pen.label("met1", "vss", 0, -BIAS_Y + 0.175)
    return join_x + 0.62


def draw_cap(pen, top_net_x, bottom_track_y, top_track_y, x, floor):
    half = CAPM / 2
    pen.box("capm", x - half, CAP_Y - half, x + half, CAP_Y + half)
    plate = half + 0.2
    pen.box("met3", x - plate, CAP_Y - plate, x + plate, CAP_Y + plate)
    pen.box("met3", x - 0.15, floor - 0.15, x + 0.15, CAP_Y)
    pen.via2(x, bottom_track_y)
    for via_x in contact_column(x - half + 0.3, x + half - 0.3, 0.2, 0.2):
        for via_y in contact_column(CAP_Y - half + 0.3, CAP_Y + half - 0.3, 0.2, 0.2):
            pen.square("via3", via_x, via_y, 0.2)
    pen.box("met4", x - half + 0.2, CAP_Y - half + 0.2, x + half - 0.2, CAP_Y + half - 0.2)
    pen.box("met4", min(x, top_net_x) - 0.2, CAP_Y - 0.6, max(x, top_net_x) + 0.2, CAP_Y + 0.6)
    pen.via3(top_net_x, CAP_Y)
    pen.box("met3", top_net_x - 0.15, floor - 0.15, top_net_x + 0.15, CAP_Y + 0.15)
    pen.via2(top_net_x, top_track_y)


def draw_top(layout, stage_cell, band_cell):
    top = layout.create_cell("vco")
    pen = Pen(layout, top)
    centers = [position * STAGE for position in FOLD]
    for x in centers:
        top.insert(db.DCellInstArray(stage_cell.cell_index(), db.DTrans(x, 0)))
    band_x = -EDGE - BAND_WIDTH
    top.insert(db.DCellInstArray(band_cell.cell_index(), db.DTrans(band_x, 0)))
    bias_right = BIAS_X + draw_bias(pen.moved(shift(BIAS_X, BIAS_Y)))

    # the bias ring's vss joins the band's rail in metal, not only through the substrate
    pen.box("met1", bias_right - 0.35, 0, band_x + 0.4, 0.35)

    # band and bias lines into the first stage's buses
    vbn_y = BUS_Y["vbn"]
    pen.box("met2", BIAS_X - 0.8, vbn_y - BUS / 2, -EDGE + 0.2, vbn_y + BUS / 2)
    pen.via2(band_x + BAND_WIDTH - 0.3, vbn_y)
    for bit in range(4):
        left = band_x + BAND_LEFT + bit * BAND_PITCH
        for name, x in (("t%d" % bit, BAND_T_X), ("g%d" % bit, BAND_G_X)):
            y = BUS_Y[name]
            pen.box("met2", left + x - 0.2, y - BUS / 2, -EDGE + 0.2, y + BUS / 2)
            pen.via2(left + x, y)
        b_y = BAND_N_Y + bus_levels(0.42, ["g", "b"])["b"] + 0.4
        pen.box("met3", left + BAND_B_X - 0.15, b_y - 0.2, left + BAND_B_X + 0.15, b_y + 0.2)
        pen.label("met3", "b%d" % bit, left + BAND_B_X, b_y)
    for name in ("vint", "vprop"):
        y = BUS_Y[name]
        pen.box("met2", -EDGE, y - BUS / 2, -EDGE + 0.4, y + BUS / 2)
        pen.label("met2", name, -EDGE + 0.2, y)
    pen.box("met1", -1.0, RAIL_VDD[0], 1.0, RAIL_VDD[1])
    pen.label("met1", "vdd", 0, (RAIL_VDD[0] + RAIL_VDD[1]) / 2)

    # ring: a met2 track a node, vdd shields between the stages' pairs; each pair's tracks span three
    # whole stages, so that all are equally long and every stage's leads, mirrored p to n, cross them
    # in pairs; stubs and cap leads run over both tracks of their pair, so that p and n leads are
    # equally long
    track, stubs = {}, {}
    for stage in range(4):
        track["p%d" % stage] = TRACK_Y + PAIR_PITCH * stage + SHIELD_GAP
        track["n%d" % stage] = TRACK_Y + PAIR_PITCH * stage + SHIELD_GAP + TRACK_PITCH
    for stage, x in enumerate(centers):
        before = (stage - 1) % 4
        inputs = ("n3", "p3") if stage == 0 else ("p%d" % before, "n%d" % before)
        for name, lead in (("p%d" % stage, x - TRUNK), ("n%d" % stage, x + TRUNK),
                           (inputs[0], x + RISER), (inputs[1], x - RISER)):
            stubs.setdefault(name, []).append(lead)
        draw_cap(pen, x - TOP_X, track["n%d" % stage], track["p%d" % stage], x - CAP_X, track["p%d" % stage])
        draw_cap(pen, x + TOP_X, track["p%d" % stage], track["n%d" % stage], x + CAP_X, track["p%d" % stage])
    for stage in range(4):
        first, last = sorted((FOLD[stage], FOLD[(stage + 1) % 4]))
        first, last = (first, first + 2) if first + 2 < len(FOLD) else (last - 2, last)
        left, right = first * STAGE - REACH, last * STAGE + REACH
        roof = track["n%d" % stage]
        for name in ("p%d" % stage, "n%d" % stage):
            y = track[name]
            pen.box("met2", left, y - TRACK / 2, right, y + TRACK / 2)
            for lead in stubs[name]:
                pen.box("met3", lead - 0.15, CELL_TOP - 0.4, lead + 0.15, roof + 0.15)
                pen.via2(lead, y)
            pen.label("met2", name, left + 0.2, y, half=0.1)
    shields = [TRACK_Y + PAIR_PITCH * stage for stage in range(5)]
    for y in shields:
        pen.box("met2", SPINE_X - SHIELD / 2, y - SHIELD / 2, (len(FOLD) - 1) * STAGE + REACH, y + SHIELD / 2)
    pen.box("met2", SPINE_X - SHIELD / 2, CELL_TOP - 0.425, SPINE_X + SHIELD / 2, shields[-1])
    pen.via1(SPINE_X, CELL_TOP - 0.425, horizontal=False)
    return top


def picture(layout, path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(KIT))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 1000, 640)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    draw_top(layout, draw_cell(layout), draw_band(layout))
    if sys.argv[1] == "--png":
        picture(layout, Path(sys.argv[2]))
        return
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main()
