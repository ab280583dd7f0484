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
# Devices sit in one p row and one n row. Every terminal drops a met1 stub to a met2 trunk of its own
# net in the channel beside its row, and nets that span channels are joined by met1 links at the right.

TRUNK_PITCH = 0.42

P_TRUNKS = ["rbl", "rblb", "wbl", "wblb", "vdd", "outn", "outp", "dp", "dn", "set", "reset"]
P_GATE_TRUNKS = ["pre_n", "wpre_n", "sae", "outn", "outp"]
N_GATE_TRUNKS = ["rbl", "rblb", "vss", "sae", "outn", "outp"]
N_TRUNKS = ["dp", "dn", "tail", "outn", "outp", "vss", "set", "reset"]
LINKS = ["rbl", "rblb", "outn", "outp", "sae", "dp", "dn", "set", "reset", "vss"]

# island: (width, items, node nets, gate nets, lvt)
P_ISLANDS = [
    (1.0, ["c", 0.35, "c", 0.35, "c"], ["rblb", "vdd", "rbl"], ["pre_n", "pre_n"]),
    (0.42, ["c", 0.35, "c"], ["rbl", "rblb"], ["pre_n"]),
    (1.0, ["c", 0.35, "c", 0.35, "c"], ["wblb", "vdd", "wbl"], ["wpre_n", "wpre_n"]),
    (0.42, ["c", 0.35, "c", 0.35, "c"], ["dp", "vdd", "dn"], ["sae", "sae"]),
    (0.6, ["c", 0.35, "c", 0.35, "c"], ["outn", "vdd", "outp"], ["sae", "sae"]),
    (2.0, ["c", 0.5, "c", 0.5, "c"], ["outn", "vdd", "outp"], ["outp", "outn"]),
    (1.26, ["c", 0.35, "c", 0.35, "c"], ["set", "vdd", "reset"], ["outn", "outp"]),
]

# The input pair halves run A B B A (A on rbl, B on rblb), each half with its own drain. The dummies at
# the row ends sit on their own diffusion with every terminal on vss, so they load neither dp nor dn.
DUMMY = (1.5, ["c", 0.5, "c"], ["vss", "vss"], ["vss"], False)
N_ISLANDS = [
    DUMMY,
    (1.5, ["c", 0.5, "c", 0.5, "c"], ["dp", "tail", "dn"], ["rbl", "rblb"], False),
    (1.5, ["c", 0.5, "c", 0.5, "c"], ["dn", "tail", "dp"], ["rblb", "rbl"], False),
    DUMMY,
    (2.0, ["c", 0.5, "c"], ["outn", "dp"], ["outp"], True),
    (2.0, ["c", 0.15, "c"], ["tail", "vss"], ["sae"], True),
    (2.0, ["c", 0.5, "c"], ["dn", "outp"], ["outn"], True),
    # The shared source is 0.5 um long so that the two 0.15 um gates can carry pads side by side
    (0.42, ["c", 0.15, ("c", 0.5), 0.15, "c"], ["set", "vss", "reset"], ["outn", "outp"], False),
]
ISLAND_GAP = 0.4
VT_GAP = 0.8   # lvt to regular gates, with the lvtn edge between


class Channel:
    def __init__(self, cell, names, top):
        self.cell = cell
        self.y = {name: top - index * TRUNK_PITCH for index, name in enumerate(names)}
        self.span = {name: [None, None] for name in names}

    def reach(self, name, x):
        low, high = self.span[name]
        self.span[name] = [x if low is None else min(low, x), x if high is None else max(high, x)]

    def stub(self, name, x, y):
        box(self.cell, "met1", x - 0.115, min(y, self.y[name]) - 0.145, x + 0.115, max(y, self.y[name]) + 0.145)
        via(self.cell, x, self.y[name])
        self.reach(name, x)

    def draw(self):
        for name, (low, high) in self.span.items():
            if low is not None:
                y = self.y[name]
                box(self.cell, "met2", low - 0.16, y - 0.13, high + 0.16, y + 0.13)

    @property
    def bottom(self):
        return min(self.y.values())


def draw_islands(cell, x, islands, align_y, n_type, contact_channel, gate_channel):
    """Row of islands aligned at the pad side; returns the x range and the diffusion extent."""
    extent = []
    lvt_runs = []
    previous_lvt = None
    for width, items, node_nets, gate_nets, *lvt in islands:
        lvt = lvt[0] if lvt else True
        if previous_lvt is not None:
            x += ISLAND_GAP if lvt == previous_lvt else VT_GAP
        y0 = align_y - width if n_type else align_y
        row = Row(cell, x, y0, width, items)
        contacts = [c for c in row.contacts if c is not None]
        for contact, net in zip(contacts, node_nets):
            mcon(cell, contact, row.middle)
            contact_channel.stub(net, contact, row.middle)
        pad_y = align_y + 0.275 if n_type else align_y - 0.32
        for number, net in enumerate(gate_nets):
            start, stop = row.gates[number]
            middle = (start + stop) / 2
            if n_type:
                box(cell, "poly", start, align_y, stop, pad_y + 0.165)
            else:
                box(cell, "poly", start, pad_y - 0.165, stop, align_y)
            poly_pad(cell, middle, pad_y)
            mcon(cell, middle, pad_y)
            gate_channel.stub(net, middle, pad_y)
        if lvt and previous_lvt:
            lvt_runs[-1].append((row.x0, row.x1, y0, y0 + width))
        elif lvt:
            lvt_runs.append([(row.x0, row.x1, y0, y0 + width)])
        extent.append((row.x0, row.x1, y0, y0 + width))
        previous_lvt = lvt
        x = row.x1
    for run in lvt_runs:
        box(cell, "lvtn", run[0][0] - 0.18, min(e[2] for e in run) - 0.18, run[-1][1] + 0.18, max(e[3] for e in run) + 0.18)
    left, right = extent[0][0], extent[-1][1]
    box(cell, "npc", left - 0.1, pad_y - 0.185, right + 0.1, pad_y + 0.185)
    return left, right, min(e[2] for e in extent), max(e[3] for e in extent)


def draw_periphery(cell, x_start, x_links):
    p_channel = Channel(cell, P_TRUNKS, -0.4)
    p_bottom = p_channel.bottom - 0.4 - 2.0
    p_gate_channel = Channel(cell, P_GATE_TRUNKS, p_bottom - 0.32 - 0.45)
    n_gate_channel = Channel(cell, N_GATE_TRUNKS, p_gate_channel.bottom - TRUNK_PITCH)
    n_top = n_gate_channel.bottom - 0.45 - 0.275
    n_channel = Channel(cell, N_TRUNKS, n_top - 2.0 - 0.4)

    # TAPS
    ntap_x = x_start + 0.25
    box(cell, "tap", ntap_x - 0.25, p_bottom, ntap_x + 0.25, p_bottom + 0.5)
    li_contact_column(cell, ntap_x, p_bottom, p_bottom + 0.5)
    mcon(cell, ntap_x, p_bottom + 0.25)
    p_channel.stub("vdd", ntap_x, p_bottom + 0.25)
    ptap_x = x_start + 0.25
    box(cell, "tap", ptap_x - 0.25, n_top - 0.5, ptap_x + 0.25, n_top)
    li_contact_column(cell, ptap_x, n_top - 0.5, n_top)
    mcon(cell, ptap_x, n_top - 0.25)
    n_channel.stub("vss", ptap_x, n_top - 0.25)

    # DEVICE ROWS
    p_left, p_right, _, p_top = draw_islands(cell, x_start + 1.1, P_ISLANDS, p_bottom, False, p_channel, p_gate_channel)
    n_left, n_right, n_bottom, _ = draw_islands(cell, x_start + 1.1, N_ISLANDS, n_top, True, n_channel, n_gate_channel)

    # WELLS AND IMPLANTS
    split = x_start + 0.8
    box(cell, "nwell", x_start - 0.18, p_bottom - 0.5, p_right + 0.3, p_top + 0.3)
    box(cell, "nsdm", x_start - 0.125, p_bottom - 0.125, split, p_bottom + 0.625)
    box(cell, "psdm", split, p_bottom - 0.125, p_right + 0.125, p_top + 0.125)
    box(cell, "psdm", x_start - 0.125, n_top - 0.625, split, n_top + 0.125)
    box(cell, "nsdm", split, n_bottom - 0.125, n_right + 0.125, n_top + 0.125)

    # LINKS BETWEEN CHANNELS
    channels = [p_channel, p_gate_channel, n_gate_channel, n_channel]
    link_x = {}
    for index, net in enumerate(LINKS):
        x = x_links + index * TRUNK_PITCH
        link_x[net] = x
        levels = [channel.y[net] for channel in channels if net in channel.y]
        for channel in channels:
            if net in channel.y:
                via(cell, x, channel.y[net])
                channel.reach(net, x)
        box(cell, "met1", x - 0.115, min(levels) - 0.17, x + 0.115, max(levels) + 0.17)

    # dp and dn get straps of equal length in every channel
    for channel in channels:
        if "dp" in channel.span:
            low = min(channel.span["dp"][0], channel.span["dn"][0])
            high = max(channel.span["dp"][1], channel.span["dn"][1])
            channel.span["dp"] = [low, high]
            channel.span["dn"] = [low, high]
    for channel in channels:
        channel.draw()
    return channels, link_x, n_channel.bottom


CELL_PORTS = {"rwl": ("met2", RWL_Y), "wwl": ("met2", WWL_Y)}


# TILE
ROWS = 4
COLUMNS = 2
PERIPHERY_X = 1.3
LINK_X = 16.5


def draw_tile(bitcell):
    tile = layout.create_cell("sacram_tile")
    for row in range(ROWS):
        for column in range(COLUMNS):
            tile.insert(db.CellInstArray(bitcell.cell_index(), db.Trans(db.Vector(snap(column * CELL_WIDTH), snap(row * CELL_HEIGHT)))))
    top = ROWS * CELL_HEIGHT
    right = COLUMNS * CELL_WIDTH
    channels, link_x, bottom = draw_periphery(tile, PERIPHERY_X, LINK_X)
    p_channel, p_gate_channel, n_gate_channel, n_channel = channels

    # column 0 bitlines run down to their trunks
    # wbl lands left of its track, clear of wblb going past
    for net, shift in (("rbl", 0), ("rblb", 0), ("wbl", -0.1), ("wblb", 0)):
        x = TRACKS[net]
        y = p_channel.y[net]
        box(tile, "met1", x - 0.115, y - 0.17, x + 0.115, 0)
        box(tile, "met1", x + shift - 0.14, y - 0.17, x + 0.115, y + 0.17)
        via(tile, x + shift, y)
        p_channel.reach(net, x + shift)

    # SUPPLY STRAPS ABOVE ROW 3
    vdda_y, vss_y = top + 0.4, top + 0.82
    for column in range(COLUMNS):
        offset = column * CELL_WIDTH
        for net, y in (("vdda", vdda_y), ("vss", vss_y)):
            x = TRACKS[net] + offset
            box(tile, "met1", x - 0.115, top, x + 0.115, y + 0.17)
            via(tile, x, y)
    box(tile, "met2", TRACKS["vdda"] - 0.16, vdda_y - 0.13, TRACKS["vdda"] + CELL_WIDTH + 0.16, vdda_y + 0.13)
    vss_link = link_x["vss"]
    box(tile, "met2", TRACKS["vss"] - 0.16, vss_y - 0.13, vss_link + 0.16, vss_y + 0.13)
    via(tile, vss_link, vss_y)
    box(tile, "met1", vss_link - 0.115, n_channel.y["vss"], vss_link + 0.115, vss_y + 0.17)
    p_channel.draw()

    # PORT LABELS
    for row in range(ROWS):
        for net, (metal, y) in CELL_PORTS.items():
            label(tile, "met2_label", f"{net}{row}", right / 2, row * CELL_HEIGHT + y)
    for column in range(COLUMNS):
        for net in ("cws", "wbl", "wblb", "rbl", "rblb"):
            label(tile, "met1_label", f"{net}{column}", TRACKS[net] + column * CELL_WIDTH, top - CELL_HEIGHT / 2)
    label(tile, "met1_label", "vdda", TRACKS["vdda"], top - CELL_HEIGHT / 2)
    label(tile, "met1_label", "vss", TRACKS["vss"], top - CELL_HEIGHT / 2)
    ports = [(p_channel, "vdd", "vdd"), (p_gate_channel, "pre_n", "pre_n"), (p_gate_channel, "wpre_n", "wpre_n"),
             (p_gate_channel, "sae", "sae0"), (n_channel, "set", "set0"), (n_channel, "reset", "reset0")]
    for channel, net, text in ports:
        label(tile, "met2_label", text, channel.span[net][0], channel.y[net])
    box(tile, "boundary", 0, bottom - 0.4, link_x["vss"] + 0.4, vss_y + 0.4)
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
