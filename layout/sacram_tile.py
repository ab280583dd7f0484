import os
import sys

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "li_label": (67, 5), "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5), "via": (68, 44),
    "met2": (69, 20), "met2_label": (69, 5), "boundary": (235, 4),
}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return int(round(value / GRID)) * 5


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# CONTACT STACKS

def licon(cell, x, y):
    square(cell, "licon", x, y, 0.17)


def mcon(cell, x, y, vertical=True):
    square(cell, "mcon", x, y, 0.17)
    if vertical:
        box(cell, "met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)
    else:
        box(cell, "met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def via(cell, x, y, horizontal=True):
    square(cell, "via", x, y, 0.15)
    # met1 around a via also has to meet the 0.083 um2 area rule
    box(cell, "met1", x - 0.14, y - 0.17, x + 0.14, y + 0.17)
    if horizontal:
        box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    else:
        box(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def poly_pad(cell, x, y):
    # Pads stay 0.19 um from n-diffusion and 0.235 um from p-diffusion (Magic's licon.9 with psdm)
    licon(cell, x, y)
    box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    box(cell, "li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    square(cell, "npc", x, y, 0.37)


def li_contact_column(cell, x, y0, y1):
    """Licons along a contacted node between y0 and y1, with li over them."""
    span = y1 - y0
    count = max(1, int((span - 0.12 + 0.17) / 0.34))
    first = (y0 + y1) / 2 - (count - 1) * 0.17
    for index in range(count):
        licon(cell, x, first + index * 0.34)
    box(cell, "li", x - 0.085, first - 0.085 - 0.08, x + 0.085, first + (count - 1) * 0.34 + 0.085 + 0.08)
    return first, first + (count - 1) * 0.34


class Row:
    """One diffusion strip with vertical gates. items alternate nodes and gate lengths."""

    END = 0.265
    SHARED = 0.28
    OPEN = 0.30

    def __init__(self, cell, x, y, width, items, contact=True):
        self.cell = cell
        self.y0, self.y1 = y, y + width
        self.nodes = []
        self.gates = []
        position = x
        for index, item in enumerate(items):
            if isinstance(item, float):
                self.gates.append((position, position + item))
                box(cell, "poly", position, y - 0.13, position + item, y + width + 0.13)
                position += item
                continue
            kind, length = item if isinstance(item, tuple) else (item, None)
            if length is None:
                end = index in (0, len(items) - 1)
                length = self.OPEN if kind == "u" else (self.END if end else self.SHARED)
            self.nodes.append((kind, position, position + length))
            position += length
        self.x0, self.x1 = x, position
        box(cell, "diff", x, y, position, y + width)
        self.contacts = []
        for number, (kind, start, stop) in enumerate(self.nodes):
            if kind != "c" or not contact:
                self.contacts.append(None)
                continue
            if number == 0:
                cx = stop - 0.055 - 0.085
            elif number == len(self.nodes) - 1:
                cx = start + 0.055 + 0.085
            else:
                cx = (start + stop) / 2
            li_contact_column(cell, cx, self.y0, self.y1)
            self.contacts.append(cx)

    def gate_x(self, number):
        start, stop = self.gates[number]
        return (start + stop) / 2

    def contact_x(self, number):
        return self.contacts[number]

    @property
    def middle(self):
        return (self.y0 + self.y1) / 2


def label(cell, name, text, x, y):
    cell.shapes(layer[name]).insert(db.Text(text, db.Trans(db.Vector(snap(x), snap(y)))))


# BIT CELL
# Strips A (q side) and B (qb side) share the cws, wwl and rwl gates. The long pull-downs sit under
# the pull-ups, so pd_q and pu_q are one poly. Supplies and bitlines run on met1, wordlines on met2.

CELL_WIDTH = 6.4
CELL_HEIGHT = 6.5
STRIP_X = 0.8
STRIP = ["c", 0.15, "u", 0.15, ("c", 0.55), 2.0, "c", 0.3, "u", 0.3, "c"]

PTAP_Y = (0.125, 0.535)
B_Y = 1.13
A_Y = B_Y + 0.42 + 1.09   # two poly pads stacked between the strips
P_Y = A_Y + 0.42 + 0.825
NTAP_Y = (P_Y + 1.5 + 0.27, P_Y + 1.5 + 0.27 + 0.41)

TRACKS = {"cws": 0.18, "wbl": 0.55, "wblb": 0.925, "vdda": 3.215, "vss": 4.355, "rblb": 5.8, "rbl": 6.2}
WWL_Y = B_Y - 0.275
RWL_Y = sum(PTAP_Y) / 2


def tap_strip(cell, y0, y1, x_list, implant):
    # Taps stop short of the cell edge, so the n-well keeps its 0.18 um around them at the tile ends
    box(cell, "tap", 0.2, y0, CELL_WIDTH - 0.2, y1)
    for x in x_list:
        licon(cell, x, (y0 + y1) / 2)
    box(cell, "li", 0, (y0 + y1) / 2 - 0.085, CELL_WIDTH, (y0 + y1) / 2 + 0.085)


def draw_bitcell():
    cell = layout.create_cell("sacram_cell")
    x = STRIP_X
    strip_b = Row(cell, x, B_Y, 0.42, STRIP)
    strip_a = Row(cell, x, A_Y, 0.42, STRIP)
    pull_up = Row(cell, x + 1.12, P_Y, 1.5, ["c", 0.5, "c", 0.5, "c"])
    a_top, b_top = A_Y + 0.42, B_Y + 0.42

    # SHARED GATES
    cws_x, wwl_x, rwl_x = strip_a.gate_x(0), strip_a.gate_x(1), strip_a.gate_x(4)
    box(cell, "poly", cws_x - 0.075, B_Y - 0.13, cws_x + 0.075, a_top + 0.3)
    poly_pad(cell, cws_x, a_top + 0.275)
    for gate_x in (wwl_x, rwl_x):
        half = 0.075 if gate_x == wwl_x else 0.15
        box(cell, "poly", gate_x - half, B_Y - 0.3, gate_x + half, a_top + 0.13)
        poly_pad(cell, gate_x, B_Y - 0.275)

    # CROSS-COUPLED GATES
    pd_start, pd_stop = strip_a.gates[2]
    rd_start, rd_stop = strip_a.gates[3]
    box(cell, "poly", pd_start, A_Y - 0.44, pd_stop, a_top + 0.13)
    box(cell, "poly", pd_start, B_Y - 0.13, pd_stop, b_top + 0.44)
    box(cell, "poly", pd_stop - 0.3, a_top + 0.075, rd_stop, a_top + 0.275)
    box(cell, "poly", pd_stop - 0.3, B_Y - 0.275, rd_stop, B_Y - 0.075)
    qb_pad = (pd_start + 0.17, A_Y - 0.275)
    q_pad = (pd_start + 0.97, b_top + 0.275)
    poly_pad(cell, *qb_pad)
    poly_pad(cell, *q_pad)
    pu_qb_start, pu_qb_stop = pull_up.gates[0]
    pu_q_start, pu_q_stop = pull_up.gates[1]
    box(cell, "poly", pu_q_start, a_top, pu_q_stop, P_Y)
    pu_qb_pad = ((pu_qb_start + pu_qb_stop) / 2, P_Y - 0.32)
    box(cell, "poly", pu_qb_start, pu_qb_pad[1] - 0.165, pu_qb_stop, P_Y)
    poly_pad(cell, *pu_qb_pad)

    # NODE Q IN LI
    q_x = strip_a.contact_x(2)
    box(cell, "li", q_x - 0.085, q_pad[1] - 0.085, q_x + 0.085, pu_qb_pad[1] + 0.085)
    box(cell, "li", q_x - 0.085, q_pad[1] - 0.085, q_pad[0] + 0.085, q_pad[1] + 0.085)
    pull_up_q = pull_up.contact_x(2)
    box(cell, "li", q_x - 0.085, pu_qb_pad[1] - 0.085, pull_up_q + 0.085, pu_qb_pad[1] + 0.085)
    box(cell, "li", pull_up_q - 0.085, pu_qb_pad[1] - 0.085, pull_up_q + 0.085, pull_up.middle)

    # NODE QB ON MET1
    pull_up_qb = pull_up.contact_x(0)
    mcon(cell, q_x, strip_b.middle)
    mcon(cell, pull_up_qb, pull_up.middle)
    box(cell, "met1", min(q_x, pull_up_qb) - 0.115, strip_b.middle - 0.145,
        max(q_x, pull_up_qb) + 0.115, pull_up.middle + 0.145)
    mcon(cell, *qb_pad)
    box(cell, "met1", q_x, qb_pad[1] - 0.145, qb_pad[0] + 0.115, qb_pad[1] + 0.145)

    # SUPPLIES
    tap_strip(cell, *PTAP_Y, [1.5, TRACKS["vss"], 5.4], None)
    tap_strip(cell, *NTAP_Y, [1.5, TRACKS["vdda"], 5.4], None)
    vdda_x = pull_up.contact_x(1)
    box(cell, "li", vdda_x - 0.085, pull_up.middle, vdda_x + 0.085, sum(NTAP_Y) / 2)
    for y in (strip_a.middle, strip_b.middle, sum(PTAP_Y) / 2):
        mcon(cell, TRACKS["vss"], y)
    mcon(cell, TRACKS["vdda"], sum(NTAP_Y) / 2)

    # BITLINES AND CWS
    jog = {"wbl": (strip_a, 0), "wblb": (strip_b, 0), "rblb": (strip_b, 5), "rbl": (strip_a, 5)}
    for net, (strip, node) in jog.items():
        contact = strip.contact_x(node)
        track = TRACKS[net]
        box(cell, "li", min(contact, track) - 0.085, strip.middle - 0.085, max(contact, track) + 0.085, strip.middle + 0.085)
        mcon(cell, track, strip.middle)
    box(cell, "li", TRACKS["cws"] - 0.085, a_top + 0.19, cws_x + 0.085, a_top + 0.36)
    mcon(cell, TRACKS["cws"], a_top + 0.275)
    for net, track in TRACKS.items():
        box(cell, "met1", track - 0.115, 0, track + 0.115, CELL_HEIGHT)

    # WORDLINES
    mcon(cell, wwl_x, WWL_Y)
    via(cell, wwl_x, WWL_Y)
    mcon(cell, rwl_x, WWL_Y)
    box(cell, "met1", rwl_x - 0.14, RWL_Y - 0.17, rwl_x + 0.14, WWL_Y + 0.145)
    via(cell, rwl_x, RWL_Y)
    box(cell, "met2", 0, WWL_Y - 0.13, CELL_WIDTH, WWL_Y + 0.13)
    box(cell, "met2", 0, RWL_Y - 0.13, CELL_WIDTH, RWL_Y + 0.13)

    # WELLS AND IMPLANTS
    box(cell, "psdm", 0, 0, CELL_WIDTH, PTAP_Y[1] + 0.125)
    box(cell, "nsdm", 0, PTAP_Y[1] + 0.125, CELL_WIDTH, a_top + 0.125)
    implant_split = (P_Y + 1.5 + NTAP_Y[0]) / 2
    box(cell, "psdm", 0, P_Y - 0.125, CELL_WIDTH, implant_split)
    box(cell, "nsdm", 0, implant_split, CELL_WIDTH, CELL_HEIGHT)
    box(cell, "nwell", 0, a_top + 0.45, CELL_WIDTH, NTAP_Y[1] + 0.18)
    box(cell, "lvtn", x + 0.085, B_Y - 0.18, x + 1.045, a_top + 0.18)
    return cell


# COLUMN PERIPHERY
# Every device is a diffusion strip running down the column, with its gates across it. Nets run on
# met1 lanes down the column and the shared controls on met2 across it. The read and write bitlines
# keep their array tracks.

LANES = {
    "wbl": TRACKS["wbl"], "wblb": TRACKS["wblb"], "rblb": TRACKS["rblb"], "rbl": TRACKS["rbl"],
    "vss": TRACKS["vss"], "wpre_n": 2.5, "vdd_spine": 3.15, "pre_n": 3.9,
    "sae": 2.7, "dp": 3.955, "dn": 4.755, "tail": 5.155, "vdd": 5.155,
    "outn": 5.8, "outp": 6.2, "set": 3.955, "reset": 4.755,
}
STRIP_RIGHT = 5.3
ISLAND_GAP = 0.27
WELL_GAP = 0.55   # n-diffusion 0.34 outside the n-well, p-diffusion 0.18 inside
VT_GAP = 0.6

# The input pair halves run A B B A down the column (A on rbl, B on rblb), each half with its own
# drain. The dummies at both ends sit on their own diffusion with every terminal on vss.
PAIR_ISLANDS = [
    (["dp", "tail", "dn"], ["rbl", "rblb"]),
    (["dn", "tail", "dp"], ["rblb", "rbl"]),
]


class Frame:
    """Draws through a transformation, so that Row can lay strips down the column."""

    def __init__(self, cell, trans):
        self.cell = cell
        self.trans = trans

    def shapes(self, index):
        return FrameShapes(self.cell.shapes(index), self.trans)


class FrameShapes:
    def __init__(self, shapes, trans):
        self.target = shapes
        self.trans = trans

    def insert(self, shape):
        self.target.insert(shape.transformed(self.trans))


class Strip:
    """A Row turned to run downwards from top, across x to x + width."""

    def __init__(self, cell, x, top, width, items, p_type, lvt=True):
        self.row = Row(Frame(cell, db.Trans.R270), -top, x, width, items)
        self.x0, self.x1 = x, x + width
        self.top, self.bottom = top, -self.row.x1
        self.p_type = p_type
        self.lvt = lvt
        self.box = (self.x0, self.bottom, self.x1, self.top)

    def contact_y(self, number):
        return -self.row.contacts[number]

    def gate_y(self, number):
        start, stop = self.row.gates[number]
        return -stop, -start


class Periphery:
    def __init__(self, cell):
        self.cell = cell
        self.strips = []
        self.taps = []   # (box, p_type)

    def strip(self, x, top, width, items, p_type, lvt=True):
        strip = Strip(self.cell, x, top, width, items, p_type, lvt)
        self.strips.append(strip)
        return strip

    def tie(self, strip, number, lane, metal=True):
        y = strip.contact_y(number)
        box(self.cell, "li", min(lane - 0.085, strip.x0 + 0.1), y - 0.085, max(lane + 0.085, strip.x1 - 0.1), y + 0.085)
        if metal:
            mcon(self.cell, lane, y)
        return y

    def pad(self, strip, number, pad_x, metal=True):
        y0, y1 = strip.gate_y(number)
        clearance = 0.32 if strip.p_type else 0.275
        assert pad_x >= strip.x1 + clearance - 1e-6 or pad_x <= strip.x0 - clearance + 1e-6, (pad_x, strip.box)
        edge = strip.x1 if pad_x > strip.x1 else strip.x0
        box(self.cell, "poly", edge, y0, pad_x, y1)
        y = (y0 + y1) / 2
        poly_pad(self.cell, pad_x, y)
        if metal:
            mcon(self.cell, pad_x, y)
        return y

    def tap(self, x, y, p_type):
        box(self.cell, "tap", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        li_contact_column(self.cell, x, y - 0.25, y + 0.25)
        self.taps.append(((x - 0.25, y - 0.25, x + 0.25, y + 0.25), p_type))

    def lane(self, net, y0, y1):
        x = LANES[net]
        box(self.cell, "met1", x - 0.115, min(y0, y1) - 0.145, x + 0.115, max(y0, y1) + 0.145)

    def rail(self, y, vias):
        box(self.cell, "met2", 0, y - 0.13, CELL_WIDTH, y + 0.13)
        for x in vias:
            via(self.cell, x, y)

    def implants(self):
        for name, p_type in (("psdm", True), ("nsdm", False)):
            own = [grown(s.box, 0.125) for s in self.strips if s.p_type == p_type]
            own += [grown(b, 0.125) for b, tap_p in self.taps if tap_p == p_type]
            other = [grown(s.box, 0.125) for s in self.strips if s.p_type != p_type]
            other += [grown(b, 0.125) for b, tap_p in self.taps if tap_p != p_type]
            for x0, y0, x1, y1 in merge_close(own, 0.38, other):
                box(self.cell, name, x0, y0, x1, y1)


def grown(shape, margin):
    x0, y0, x1, y1 = shape
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def gap_between(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return max(dx, dy)


def merge_close(boxes, spacing, forbidden):
    """Joins boxes closer than spacing into their bounding box, unless that box would cover a forbidden one."""
    boxes = list(boxes)
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                a, b = boxes[i], boxes[j]
                if gap_between(a, b) >= spacing:
                    continue
                joined = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                if any(gap_between(joined, f) <= 0 and not (f[2] <= joined[0] or f[0] >= joined[2] or f[3] <= joined[1] or f[1] >= joined[3]) for f in forbidden):
                    continue
                boxes[j] = joined
                del boxes[i]
                merged = True
                break
            if merged:
                break
    return boxes


def merge_npc(cell):
    # Pads on neighbouring gates come closer than the 0.27 um npc spacing, so they share one opening
    shapes = cell.shapes(layer["npc"])
    boxes = [(s.box.left * 0.001, s.box.bottom * 0.001, s.box.right * 0.001, s.box.top * 0.001) for s in shapes.each()]
    shapes.clear()
    for x0, y0, x1, y1 in merge_close(boxes, 0.27, []):
        box(cell, "npc", x0, y0, x1, y1)


def draw_periphery(cell):
    top = Periphery(cell)
    lane_ends = {}

    def reach(net, y):
        low, high = lane_ends.get(net, (y, y))
        lane_ends[net] = (min(low, y), max(high, y))

    # BITLINE PRECHARGE
    # Each bitline drain sits 0.285 um of li from its track, on both sides of both pairs.
    y = -0.7
    pre_rbl = top.strip(5.0, y, 1.0, ["c", 0.35, "c"], True)
    pre_wbl = top.strip(0.75, y, 1.0, ["c", 0.35, "c"], True)
    equ = top.strip(5.79, pre_rbl.bottom - ISLAND_GAP, 0.42, ["c", 0.35, "c"], True)
    pre_rblb = top.strip(4.6, equ.bottom - ISLAND_GAP, 1.0, ["c", 0.35, "c"], True)
    pre_wblb = top.strip(1.125, pre_rblb.top, 1.0, ["c", 0.35, "c"], True)
    upper_vdd = top.tie(pre_rbl, 0, 5.25)
    top.tie(pre_wbl, 0, 1.4)
    lower_vdd = top.tie(pre_rblb, 1, 5.0)
    top.tie(pre_wblb, 1, 1.6)
    for strip, number, net in ((pre_rbl, 1, "rbl"), (equ, 0, "rbl"), (equ, 1, "rblb"), (pre_rblb, 0, "rblb"),
                               (pre_wbl, 1, "wbl"), (pre_wblb, 0, "wblb")):
        top.tie(strip, number, LANES[net])
    for strip in (pre_rbl, equ, pre_rblb):
        reach("pre_n", top.pad(strip, 0, LANES["pre_n"]))
    for strip in (pre_wbl, pre_wblb):
        reach("wpre_n", top.pad(strip, 0, LANES["wpre_n"]))
    spine_tap_y = (equ.top + equ.bottom) / 2
    top.tap(LANES["vdd_spine"], spine_tap_y, False)
    mcon(cell, LANES["vdd_spine"], spine_tap_y)
    top.rail(upper_vdd, [1.4, LANES["vdd_spine"], 5.25])
    top.rail(lower_vdd, [1.6, LANES["vdd_spine"], 5.0])
    pre_n_y, wpre_n_y = -1.7, -2.6
    top.rail(pre_n_y, [LANES["pre_n"]])
    top.rail(wpre_n_y, [LANES["wpre_n"]])
    for net in ("pre_n", "wpre_n"):
        top.lane(net, *lane_ends[net])
    bitline_bottom = pre_wblb.contact_y(0)
    top.lane("wbl", 0, bitline_bottom)
    top.lane("wblb", 0, bitline_bottom)
    precharge_bottom = pre_rblb.bottom
    box(cell, "nwell", 0, precharge_bottom - 0.18, CELL_WIDTH, y + 0.25)
    box(cell, "lvtn", 0.75 - 0.18, precharge_bottom - 0.18, 6.21 + 0.18, y + 0.18)
    reach("vdd_spine", upper_vdd)

    # INPUT PAIR
    width = 1.5
    x = STRIP_RIGHT - width
    y = precharge_bottom - WELL_GAP
    dummy_top = top.strip(x, y, width, ["c", 0.5, "c"], False, lvt=False)
    y = dummy_top.bottom - ISLAND_GAP
    for node_nets, gate_nets in PAIR_ISLANDS:
        island = top.strip(x, y, width, ["c", 0.5, "c", 0.5, "c"], False, lvt=False)
        for number, net in enumerate(node_nets):
            reach(net, top.tie(island, number, LANES[net]))
        for number, net in enumerate(gate_nets):
            reach(net, top.pad(island, number, LANES[net]))
        y = island.bottom - ISLAND_GAP
    dummy_bottom = top.strip(x, y, width, ["c", 0.5, "c"], False, lvt=False)
    dummy_pad_x = x - 0.275
    for dummy in (dummy_top, dummy_bottom):
        for number in (0, 1):
            reach("vss", top.tie(dummy, number, LANES["vss"]))
            top.tie(dummy, number, dummy_pad_x, metal=False)
        top.pad(dummy, 0, dummy_pad_x, metal=False)
        box(cell, "li", dummy_pad_x - 0.085, dummy.contact_y(1), dummy_pad_x + 0.085, dummy.contact_y(0))
    sense_tap = (2.25, dummy_top.contact_y(0) - 0.165)
    top.tap(*sense_tap, True)
    box(cell, "li", sense_tap[0] - 0.085, dummy_top.contact_y(0) - 0.085, dummy_pad_x, dummy_top.contact_y(0) + 0.085)
    bitline_bottom = min(lane_ends["rbl"][0], lane_ends["rblb"][0])
    top.lane("rbl", 0, bitline_bottom)
    top.lane("rblb", 0, bitline_bottom)

    # TAIL AND N LATCH
    width = 2.0
    x = STRIP_RIGHT - width
    y = dummy_bottom.bottom - VT_GAP
    tail = top.strip(x, y, width, ["c", 0.15, "c"], False)
    reach("tail", top.tie(tail, 0, LANES["tail"]))
    reach("vss", top.tie(tail, 1, LANES["vss"]))
    reach("sae", top.pad(tail, 0, LANES["sae"]))
    latch_n = top.strip(x, tail.bottom - ISLAND_GAP, width, ["c", 0.5, "c"], False)
    reach("outn", top.tie(latch_n, 0, LANES["outn"]))
    reach("dp", top.tie(latch_n, 1, LANES["dp"]))
    reach("outp", top.pad(latch_n, 0, LANES["outp"]))
    latch_p_side = top.strip(x, latch_n.bottom - ISLAND_GAP, width, ["c", 0.5, "c"], False)
    reach("dn", top.tie(latch_p_side, 0, LANES["dn"]))
    reach("outp", top.tie(latch_p_side, 1, LANES["outp"]))
    reach("outn", top.pad(latch_p_side, 0, LANES["outn"]))
    sae_y = tail.bottom - 0.1
    top.rail(sae_y, [LANES["sae"]])
    reach("sae", sae_y)

    # P LATCH, AMPLIFIER PRECHARGE AND OUTPUT PULL-UPS
    y = latch_p_side.bottom - WELL_GAP
    well_top = y + 0.18
    latch = top.strip(x, y, width, ["c", 0.5, "c", 0.5, "c"], True)
    reach("outn", top.tie(latch, 0, LANES["outn"]))
    reach("vdd", top.tie(latch, 1, LANES["vdd"]))
    reach("outp", top.tie(latch, 2, LANES["outp"]))
    reach("outp", top.pad(latch, 0, LANES["outp"]))
    reach("outn", top.pad(latch, 1, LANES["outn"]))
    width = 0.6
    pre_out = top.strip(STRIP_RIGHT - width, latch.bottom - ISLAND_GAP, width, ["c", 0.35, "c", 0.35, "c"], True)
    reach("outn", top.tie(pre_out, 0, LANES["outn"]))
    reach("vdd", top.tie(pre_out, 1, LANES["vdd"]))
    reach("outp", top.tie(pre_out, 2, LANES["outp"]))
    for number in (0, 1):
        reach("sae", top.pad(pre_out, number, LANES["sae"]))
    width = 0.42
    pre_d = top.strip(STRIP_RIGHT - width, pre_out.bottom - ISLAND_GAP, width, ["c", 0.35, "c", 0.35, "c"], True)
    # dn's li runs as far as dp's, so the two carry the same strap
    reach("dp", top.tie(pre_d, 0, LANES["dp"]))
    reach("vdd", top.tie(pre_d, 1, LANES["vdd"]))
    reach("dn", top.tie(pre_d, 2, LANES["dn"]))
    top.tie(pre_d, 2, LANES["dp"], metal=False)
    for number in (0, 1):
        reach("sae", top.pad(pre_d, number, LANES["sae"]))
    width = 1.26
    pull_up = top.strip(STRIP_RIGHT - width, pre_d.bottom - ISLAND_GAP, width, ["c", 0.35, ("c", 0.3), 0.35, "c"], True)
    reach("set", top.tie(pull_up, 0, LANES["set"]))
    vdd_y = top.tie(pull_up, 1, LANES["vdd"])
    reach("vdd", vdd_y)
    reach("reset", top.tie(pull_up, 2, LANES["reset"]))
    reach("outn", top.pad(pull_up, 0, LANES["outn"]))
    reach("outp", top.pad(pull_up, 1, LANES["outp"]))
    # The n tap sits left of the spine, so that one p implant can cover the whole band
    top.tap(LANES["vdd_spine"] - 0.6, vdd_y, False)
    box(cell, "li", LANES["vdd_spine"] - 0.685, vdd_y - 0.085, LANES["vdd_spine"] + 0.085, vdd_y + 0.085)
    mcon(cell, LANES["vdd_spine"], vdd_y)
    top.rail(vdd_y, [LANES["vdd_spine"], LANES["vdd"]])
    reach("vdd_spine", vdd_y)
    well_bottom = min(pull_up.bottom, vdd_y - 0.25) - 0.18
    box(cell, "nwell", 0, well_bottom, CELL_WIDTH, well_top)
    box(cell, "lvtn", 3.3 - 0.18, pull_up.bottom - 0.18, STRIP_RIGHT + 0.18, tail.top + 0.18)

    # OUTPUT PULL-DOWNS
    width = 0.42
    pull_down = top.strip(STRIP_RIGHT - width, well_bottom - 0.34 - 0.01, width,
                          ["c", 0.15, ("c", 0.5), 0.15, "c"], False, lvt=False)
    reach("set", top.tie(pull_down, 0, LANES["set"]))
    reach("vss", top.tie(pull_down, 1, LANES["vss"]))
    reach("reset", top.tie(pull_down, 2, LANES["reset"]))
    reach("outn", top.pad(pull_down, 0, LANES["outn"]))
    reach("outp", top.pad(pull_down, 1, LANES["outp"]))
    bottom_tap_y = pull_down.bottom - 0.55
    top.tap(LANES["vss"], bottom_tap_y, True)
    mcon(cell, LANES["vss"], bottom_tap_y)
    reach("vss", bottom_tap_y)
    bottom = bottom_tap_y - 0.5
    reach("set", bottom + 0.145)
    reach("reset", bottom + 0.145)

    # LANES
    # dp and dn straps span the same rows
    low = min(lane_ends["dp"][0], lane_ends["dn"][0])
    high = max(lane_ends["dp"][1], lane_ends["dn"][1])
    lane_ends["dp"] = lane_ends["dn"] = (low, high)
    lane_ends["vss"] = (lane_ends["vss"][0], 0)
    for net in ("dp", "dn", "tail", "vdd", "outn", "outp", "set", "reset", "vss", "sae", "vdd_spine"):
        top.lane(net, *lane_ends[net])

    top.implants()
    merge_npc(cell)
    return {"pre_n": pre_n_y, "wpre_n": wpre_n_y, "sae0": sae_y, "vdd": vdd_y, "bottom": bottom}


CELL_PORTS = {"rwl": ("met2", RWL_Y), "wwl": ("met2", WWL_Y)}


# TILE
ROWS = 4
COLUMNS = 2


def draw_tile(bitcell):
    tile = layout.create_cell("sacram_tile")
    for row in range(ROWS):
        for column in range(COLUMNS):
            tile.insert(db.CellInstArray(bitcell.cell_index(), db.Trans(db.Vector(snap(column * CELL_WIDTH), snap(row * CELL_HEIGHT)))))
    top = ROWS * CELL_HEIGHT
    right = COLUMNS * CELL_WIDTH
    rails = draw_periphery(tile)

    # SUPPLY STRAPS ABOVE ROW 3
    vdda_y, vss_y = top + 0.4, top + 0.82
    for column in range(COLUMNS):
        offset = column * CELL_WIDTH
        for net, y in (("vdda", vdda_y), ("vss", vss_y)):
            x = TRACKS[net] + offset
            box(tile, "met1", x - 0.115, top, x + 0.115, y + 0.17)
            via(tile, x, y)
    for net, y in (("vdda", vdda_y), ("vss", vss_y)):
        box(tile, "met2", TRACKS[net] - 0.16, y - 0.13, TRACKS[net] + CELL_WIDTH + 0.16, y + 0.13)

    # PORT LABELS
    for row in range(ROWS):
        for net, (metal, y) in CELL_PORTS.items():
            label(tile, "met2_label", f"{net}{row}", right / 2, row * CELL_HEIGHT + y)
    for column in range(COLUMNS):
        for net in ("cws", "wbl", "wblb", "rbl", "rblb"):
            label(tile, "met1_label", f"{net}{column}", TRACKS[net] + column * CELL_WIDTH, top - CELL_HEIGHT / 2)
    label(tile, "met1_label", "vdda", TRACKS["vdda"], top - CELL_HEIGHT / 2)
    label(tile, "met1_label", "vss", TRACKS["vss"], top - CELL_HEIGHT / 2)
    for net in ("pre_n", "wpre_n", "sae0", "vdd"):
        label(tile, "met2_label", net, 0.3, rails[net])
    for net in ("set", "reset"):
        label(tile, "met1_label", f"{net}0", LANES[net], rails["bottom"] + 0.1)
    box(tile, "boundary", 0, rails["bottom"], right, vss_y + 0.4)
    return tile


def main(argv):
    target = argv[1] if len(argv) > 1 else "build/layout/sacram_tile.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    bitcell = draw_bitcell()
    if "--cell" in argv:
        for net in ("cws", "wbl", "wblb", "vdda", "vss", "rblb", "rbl"):
            label(bitcell, "met1_label", net, TRACKS[net], CELL_HEIGHT / 2)
        for net, (metal, y) in CELL_PORTS.items():
            label(bitcell, "met2_label", net, CELL_WIDTH / 2, y)
        layout.write(target)
        return
    tile = draw_tile(bitcell)
    layout.write(target)
    box_um = tile.dbbox()
    print(f"sacram_tile: {box_um.width():.3f} x {box_um.height():.3f} um, cell {CELL_WIDTH} x {CELL_HEIGHT} um")


if __name__ == "__main__":
    main(sys.argv)
