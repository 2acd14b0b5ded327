"""strobe_gate's layout, drawn with klayout.db on the SKY130 layers."""

import argparse
import os
import re
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
    "li_label": (67, 5), "m1_label": (68, 5), "m2_label": (69, 5), "m3_label": (70, 5), "m4_label": (71, 5),
}
GRID = 0.005

# contacts and vias: size, spacing, enclosure by the layer below and above (one pair of sides, the other)
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}
STACK = [("li", "mcon", "m1"), ("m1", "via1", "m2"), ("m2", "via2", "m3"), ("m3", "via3", "m4")]
ENCLOSE = {"mcon": ((0.0, 0.0), (0.03, 0.06)), "via1": ((0.055, 0.085), (0.055, 0.085)),
           "via2": ((0.04, 0.085), (0.065, 0.065)), "via3": ((0.06, 0.09), (0.065, 0.065))}
WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.30, "m4": 0.30}
MIN_AREA = {"li": 0.0561, "m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24}
SD = 0.29              # source or drain length beside a gate: licon plus 0.06 either side
ENDCAP = 0.13
STRAP = 0.33           # gate strap: licon plus 0.08 of poly above and below
STRAP_GAP = 0.34       # strap to diffusion: 0.13 of end cap and 0.21 to the other net's fingers


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One cell being drawn, in microns."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[f"{layer}_label"])).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y, flip=None):
        """flip "x" mirrors the child about a vertical axis, "y" turns it upside down, "xy" does both."""
        flip = flip or ""
        trans = db.DCplxTrans(1.0, 180 if "x" in flip else 0, len(flip) == 1, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def wire(self, layer, points, width=None):
        """A path of straight pieces, each drawn as a box so that corners stay on the grid."""
        half = (width or WIDTH[layer]) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{layer} wire piece is not straight: {(xa, ya)} {(xb, yb)}")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def cuts(self, cut, x1, y1, x2, y2):
        """As many cuts as fit in a box, centred."""
        size, space = CUTS[cut]
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
        bottom = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(cut, x, y, x + size, y + size)


def pad(drawing, layer, x, y, width, height, along=None):
    """A via landing, grown to the layer's minimum area along its longer side, or along "x" or "y"."""
    if width * height < MIN_AREA[layer]:
        if along == "y" or (along is None and height >= width):
            height = MIN_AREA[layer] / width + GRID
        else:
            width = MIN_AREA[layer] / height + GRID
    drawing.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(drawing, lower, upper, x, y, landing=True, along=None):
    """One cut on each level from layer lower up to layer upper, centred on (x, y), with its landings.

    landing=False draws no li under an mcon, for a standard cell's pin, which is li already. along maps a layer
    to the direction in which its landing grows to minimum area, that of the wire it meets.
    """
    along = along or {}
    names = [below for below, _, _ in STACK]
    for below, cut, above in STACK[names.index(lower):[top for _, _, top in STACK].index(upper) + 1]:
        size = CUTS[cut][0]
        drawing.cuts(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        (below_near, below_far), (above_near, above_far) = ENCLOSE[cut]
        if below == "li":
            if landing:
                pad(drawing, "li", x, y, size, size + 0.16)
        else:
            pad(drawing, below, x, y, size + 2 * below_near, size + 2 * below_far, along.get(below))
        pad(drawing, above, x, y, size + 2 * above_near, size + 2 * above_far, along.get(above))


def route(drawing, layer, points, width=None, start=None, end=None):
    """A wire on layer, with a via up to it from layer start at its first point and from layer end at its last.

    "pin" stands for a standard cell's li pin, which takes its contact without a landing.
    """
    for lower, point in ((start, points[0]), (end, points[-1])):
        if lower:
            via(drawing, "li" if lower == "pin" else lower, layer, *point, landing=lower != "pin")
    drawing.wire(layer, points, width)


def edge_pin(drawing, pins, name, x, y, width, height):
    """A labelled m2 landing centred on (x, y)."""
    drawing.box("m2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    drawing.label("m2", name, x, y)
    pins[name] = (x, y, "m2")


def instance(drawing, cell, points, x, y, mirror=False):
    """cell placed at (x, y), mirrored about a vertical axis if asked, and its points in the parent."""
    drawing.place(cell, x, y, "x" if mirror else None)
    sign = -1 if mirror else 1
    return {name: (x + sign * px, y + py) for name, (px, py) in points.items()}


# transistors

class Strip:
    def __init__(self, net, x1, x2, y1, y2):
        self.net, self.x1, self.x2, self.y1, self.y2 = net, x1, x2, y1, y2

    @property
    def x(self):
        return (self.x1 + self.x2) / 2


class Row:
    """A drawn finger row: its corner, strips, straps' free ends {gate net: (x, y)} and bars {net: level}."""

    def __init__(self, x, y):
        self.x, self.y, self.strips, self.straps, self.bars = x, y, [], {}, {}

    def of(self, net):
        return [strip for strip in self.strips if strip.net == net]


def mos(drawing, kind, w, l, x, y, strips, gates, sides=None, bars=(), bare=()):
    """A row of fingers on one diffusion, lower left corner at (x, y).

    strips and gates name the nets left to right, as lists or as words of a string, and a single gate net takes
    every finger. Each gate net has one poly strap, below or above the diffusion (sides), that reaches 0.6 past
    the row's left or right end for its contact. Strips of the nets in bare stay in li. bars are (net, level,
    layer) for join().
    """
    strips = strips.split() if isinstance(strips, str) else strips
    gates = gates.split() if isinstance(gates, str) else gates
    gates = gates * (len(strips) - 1) if len(gates) == 1 else gates
    if len(strips) != len(gates) + 1:
        raise ValueError("a finger row needs one more strip than gates")
    sides = sides or {gates[0]: "bottom"}
    if sorted(sides) != sorted(set(gates)) or len(set(sides.values())) != len(sides):
        raise ValueError("every gate net needs a strap side of its own")
    pitch = l + SD
    right = x + len(gates) * pitch + SD
    drawing.box("diff", x, y, right, y + w)
    drawing.box("psdm" if kind.startswith("p") else "nsdm", x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    if kind.startswith("p"):
        drawing.box("nwell", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
    if kind.endswith("lvt"):
        drawing.box("lvtn", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)

    # source and drain strips
    size, space = CUTS["licon"]
    mcons = max(1, int((w - 0.12 - size) / (size + 0.19) + 1e-6) + 1)
    row = Row(x, y)
    for index, net in enumerate(strips):
        x1 = x + index * pitch
        drawing.cuts("licon", x1 + 0.06, y + 0.06, x1 + 0.06 + size, y + w - 0.06)
        reach = max(w / 2 + 0.02, 0.17)
        drawing.box("li", x1 + 0.06, y + w / 2 - reach, x1 + 0.06 + size, y + w / 2 + reach)
        span = mcons * (size + 0.19) - 0.19
        low = y + w / 2 - span / 2
        top = max(low + span + 0.06, y + w / 2 + 0.18)
        bottom = min(low - 0.06, y + w / 2 - 0.18)
        if net not in bare:
            drawing.cuts("mcon", x1 + 0.06, low, x1 + 0.06 + size, low + span)
            drawing.box("m1", x1 + 0.03, bottom, x1 + 0.26, top)
        row.strips.append(Strip(net, x1 + 0.03, x1 + 0.26, bottom, top))

    # gates, each net's fingers joined by its strap
    for net, side in sides.items():
        fingers = [index for index, gate in enumerate(gates) if gate == net]
        if side == "bottom":
            near, far = y - STRAP_GAP, y - STRAP_GAP - STRAP
            x1, x2 = x - 0.6, x + SD + fingers[-1] * pitch + l
        else:
            near, far = y + w + STRAP_GAP, y + w + STRAP_GAP + STRAP
            x1, x2 = x + SD + fingers[0] * pitch, right + 0.6
        for finger in fingers:
            gx = x + SD + finger * pitch
            drawing.box("poly", gx, near, gx + l, y + w + ENDCAP if side == "bottom" else y - ENDCAP)
        drawing.box("poly", x1, min(near, far), x2, max(near, far))
        drawing.box("npc", x1 - 0.05, min(near, far) - 0.02, x2 + 0.05, max(near, far) + 0.02)
        middle = (near + far) / 2
        drawing.cuts("licon", x1 + 0.05, middle - 0.085, x2 - 0.05, middle + 0.085)
        columns = max(1, int((x2 - x1 - 0.1 - size) / (size + space) + 1e-6) + 1)
        span = columns * (size + space) - space
        centre = (x1 + x2) / 2
        drawing.box("li", centre - span / 2 - 0.08, middle - 0.085, centre + span / 2 + 0.08, middle + 0.085)
        row.straps[net] = (x1 + 0.25 if side == "bottom" else x2 - 0.25, middle)

    for net, level, layer in bars:
        join(drawing, row.strips, net, level, layer)
        row.bars[net] = level
    return row


def join(drawing, strips, net, level, layer="m1"):
    """Every strip of net carried to a metal 1 bar at height level, or a metal 2 bar with a via on each."""
    mine = [strip for strip in strips if strip.net == net]
    for strip in mine:
        if layer == "m2":
            via(drawing, "m1", "m2", strip.x, level)
        elif level > strip.y2:
            drawing.box("m1", strip.x1, strip.y2 - 0.1, strip.x2, level + 0.115)
        elif level < strip.y1:
            drawing.box("m1", strip.x1, level - 0.115, strip.x2, strip.y1 + 0.1)
    half = 0.115 if layer == "m1" else 0.1
    drawing.box(layer, mine[0].x1, level - half, mine[-1].x2, level + half)


def tap(drawing, kind, x1, x2, y):
    """A body contact bar, tap diffusion 0.41 high centred on y, with metal 1 over it."""
    drawing.box("tap", x1, y - 0.205, x2, y + 0.205)
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.box(implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    if kind == "n":
        drawing.box("nwell", x1 - 0.18, y - 0.385, x2 + 0.18, y + 0.385)
    drawing.cuts("licon", x1 + 0.12, y - 0.085, x2 - 0.12, y + 0.085)
    drawing.box("li", x1 + 0.04, y - 0.085, x2 - 0.04, y + 0.085)
    drawing.cuts("mcon", x1 + 0.12, y - 0.085, x2 - 0.12, y + 0.085)
    drawing.box("m1", x1 + 0.09, y - 0.145, x2 - 0.09, y + 0.145)


def rails(drawing, pins, width, vss_y, vdd_y, thickness):
    """vss and vdd in metal 1 across the cell, with a substrate tap under vss."""
    for name, y in (("vss", vss_y), ("vdd", vdd_y)):
        drawing.box("m1", 0, y - thickness / 2, width, y + thickness / 2)
        drawing.label("m1", name, width / 2, y)
        pins[name] = (width / 2, y, "m1")
    tap(drawing, "p", 0.3, width - 0.3, vss_y)


# passives

def resistor_reach(length):
    """Half the poly length of a poly_resistor, heads included."""
    return length / 2 + 2.08


def poly_resistor(drawing, w, l, x, y):
    """sky130_fd_pr__res_high_po, body w by l centred at (x, y) and running up; the heads' centres, bottom first."""
    head = 2.0
    reach = resistor_reach(l)
    drawing.box("poly", x - w / 2, y - reach, x + w / 2, y + reach)
    drawing.box("polyres", x - w / 2, y - l / 2, x + w / 2, y + l / 2)
    drawing.box("psdm", x - w / 2 - 0.11, y - reach - 0.11, x + w / 2 + 0.11, y + reach + 0.11)
    rpm = max(w / 2 + 0.2, 0.635)
    drawing.box("rpm", x - rpm, y - reach - 0.2, x + rpm, y + reach + 0.2)
    drawing.box("npc", x - w / 2 - 0.095, y - reach - 0.095, x + w / 2 + 0.095, y + reach + 0.095)
    slots = [0.0] if w < 1.0 else [-0.355, 0.355]
    heads = []
    for side in (-1, 1):
        near, far = y + side * l / 2, y + side * (l / 2 + head)
        for offset in slots:
            drawing.box("licon", x + offset - 0.095, near, x + offset + 0.095, far)
        drawing.box("li", x - w / 2, near - side * 0.08, x + w / 2, y + side * reach)
        middle = (near + far) / 2
        drawing.cuts("mcon", x - w / 2 + 0.03, middle - 0.9, x + w / 2 - 0.03, middle + 0.9)
        half = max(min(w / 2 - 0.02, 0.655), 0.115)
        drawing.box("m1", x - half, near + side * 0.025, x + half, far + side * 0.05)
        heads.append((x, middle))
    return heads


def mim(drawing, w, l, x, y):
    """sky130_fd_pr__cap_mim_m3_1, lower left at (x, y); the centres of its m4 top plate and of the m3 bottom
    plate's free end, 1.2 to the right."""
    drawing.box("capm", x, y, x + w, y + l)
    drawing.box("m3", x - 0.2, y - 0.2, x + w + 1.4, y + l + 0.2)
    drawing.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
    drawing.box("m4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    return (x + w / 2, y + l / 2), (x + w + 0.8, y + l / 2)


# kit standard cells

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def standard_cell(layout, kit, name):
    """The kit's cell, copied into layout on first use."""
    if layout.cell(name) is None:
        if kit.cell(name) is None:
            raise KeyError(f"{name} is not in the kit's standard cells")
        layout.create_cell(name).copy_tree(kit.cell(name))
    return layout.cell(name)


# receiver
RX_CELL = "strobe_gate_rx"
RX_WIDTH = 21.0
RX_HEIGHT = 25.0
RX_VSS_Y = 0.4
RX_VDD_Y = 24.6
RX_RAIL = 0.6
RX_PIN = 0.3
RX_SIGNAL = 0.2
BRANCH_Y = 4.45
CASCODE_Y = 6.5

# finger rows
RX_ROWS = {
    # sinks interleaved ABBA, then the CML tail: all twelve nbias units on one diffusion so they match
    "nbias": dict(kind="n", w=2, l=1, x=1.5, y=1.65, gates="nbias",
                  strips="vss fold_p vss fold_n vss fold_n vss fold_p vss cml_tail vss cml_tail vss",
                  bars=[("vss", RX_VSS_Y, "m1"), ("fold_p", 2.15, "m2"), ("fold_n", 2.65, "m2"),
                        ("cml_tail", 3.15, "m2")]),
    # input pair A A B B B B A A, w=10 fingers
    "pair": dict(kind="p", w=10, l=0.15, x=1.6, y=8.3,
                 strips="common fold_n common fold_p common fold_p common fold_n common",
                 gates="dqs_t dqs_t dqs_c dqs_c dqs_c dqs_c dqs_t dqs_t", sides={"dqs_t": "bottom", "dqs_c": "top"},
                 bars=[("fold_p", 9.0, "m2"), ("fold_n", 9.5, "m2"), ("common", 17.6, "m2")]),
    # three tail units and the cascode bias source, four pbias units on one diffusion
    "tail": dict(kind="p", w=4, l=1, x=1.6, y=20.0, strips="common vdd common vdd vcas", gates="pbias",
                 bars=[("vdd", RX_VDD_Y, "m1"), ("common", 20.6, "m2")]),
    "cascode_p": dict(kind="n", w=4, l=0.15, x=10.4, y=CASCODE_Y, strips="fold_p first_p", gates="vcas"),
    "cascode_n": dict(kind="n", w=4, l=0.15, x=12.0, y=CASCODE_Y, strips="fold_n first_n", gates="vcas"),
    # CML pair A B B A, sharing the two tail strips
    "cml": dict(kind="n", w=2, l=0.15, x=13.85, y=8.5, strips="rx_n cml_tail rx_p cml_tail rx_n",
                gates="first_p first_n first_n first_p", sides={"first_p": "bottom", "first_n": "top"},
                bars=[("cml_tail", 9.0, "m2"), ("rx_n", 10.0, "m2")]),
}

# resistor centres
BIAS_RESISTOR = (11.5, 18.05)
LOADS = (13.5, 18.9)
LOAD_PITCH = 2.0


def rx_pin(drawing, pins, name, points, start="li"):
    """m2 from a device along points, then straight out to an edge pin on the left."""
    y = points[-1][1]
    route(drawing, "m2", points + [(RX_PIN, y)], RX_SIGNAL, start=start)
    edge_pin(drawing, pins, name, RX_PIN / 2, y, RX_PIN, RX_PIN)


def offset_branch(layout, name, source_width):
    """Offset source, switch and long device in a cell of their own.

    The long device lies along the bottom with the switch on it, because the dummy's 2 um source leaves no room
    above it under the pair's dqs_t strap. The source is on the right, its vss strip towards the other branch.
    The training branch and its dummy both come from here and are placed as mirror images.
    """
    drawing = Drawing(layout, name)
    long_x, long_y, switch_x, switch_y, source_x = -0.75, 0.21, 1.25, 1.15, 2.3
    long = mos(drawing, "n", 0.42, 1.95, long_x, long_y, "vss fold", "gate")
    switch = mos(drawing, "n", 1, 0.15, switch_x, switch_y, "fold node", "gate", sides={"gate": "top"})
    source = mos(drawing, "n", source_width, 1, source_x, 0, "node vss", "bias")

    # nsdm and npc over gaps narrower than their spacing
    # The nsdm keeps clear of the corner above the long device, where the dummy meets cascode_p's.
    right = source_x + 2 * SD + 1.125
    drawing.box("nsdm", long_x - 0.125, -0.125, right, long_y + 0.545)
    drawing.box("nsdm", switch_x - 0.125, -0.125, right, switch_y + 1.125)
    drawing.box("npc", long_x - 0.65, -0.69, source_x + SD + 1.05, long_y - STRAP_GAP + 0.02)

    # the long device's gate carried up to the switch's in poly
    drawing.box("poly", long_x + SD + 1.8, long_y + 0.42 + ENDCAP, switch_x + SD + 0.15, switch_y - ENDCAP)

    # fold and node
    fold, switch_fold = long.strips[1], switch.strips[0]
    drawing.box("m1", switch_fold.x1, fold.y1, fold.x2, fold.y2 + 0.25)
    drawing.box("m1", switch_fold.x1, fold.y1, switch_fold.x2, switch_fold.y1 + 0.1)
    node = source.strips[0]
    drawing.wire("m1", [(switch.strips[1].x, 1.565), (node.x, 1.565), (node.x, node.y2)], 0.23)

    # nbias leaves in m2 to the left, where its m3 from the row clears the fold trunks
    bias_x, bias_y = source.straps["bias"]
    drop = (-0.35, bias_y)
    route(drawing, "m2", [(bias_x, bias_y), drop], RX_SIGNAL, start="li")

    vss = long.strips[0]
    points = {"vss": (vss.x, vss.y2), "source_vss": (source.strips[1].x, source.strips[1].y2),
              "fold": (fold.x, fold.y1), "bias": drop, "gate": switch.straps["gate"]}
    return drawing.cell, points


def draw_rx(layout):
    drawing = Drawing(layout, RX_CELL)
    pins = {}
    drawing.box("boundary", 0, 0, RX_WIDTH, RX_HEIGHT)
    rails(drawing, pins, RX_WIDTH, RX_VSS_Y, RX_VDD_Y, RX_RAIL)
    rows = {name: mos(drawing, **row) for name, row in RX_ROWS.items()}
    sinks, pair, tail, cml = rows["nbias"], rows["pair"], rows["tail"], rows["cml"]

    # wells: the pair's own, tied to common by a tap on its left, and the tail row's up to the vdd rail
    drawing.box("nwell", pair.x - 1.1, pair.y - 0.18, pair.strips[-1].x2 + 0.23, pair.y + 10.18)
    tap(drawing, "n", pair.x - 0.9, pair.x - 0.3, pair.y + 5)
    drawing.box("m1", pair.x - 0.5, pair.y + 5 - 0.145, pair.strips[0].x2, pair.y + 5 + 0.145)
    vcas_source = tail.strips[-1]
    drawing.box("nwell", tail.x - 0.6, tail.y - 0.2, vcas_source.x2 + 0.6, RX_HEIGHT - 0.015)
    tap(drawing, "n", tail.x - 0.4, vcas_source.x2 + 0.4, RX_VDD_Y)

    # offset branch and dummy, mirror images about strip 3 of the nbias row
    # Both vss strips of a branch jog onto the nearest vss strip of the row. The sources' diffusions face each
    # other 0.27 apart across the axis, so one nsdm spans the gap.
    nbias_x, nbias_y = sinks.straps["nbias"]
    axis = sinks.strips[3].x
    offset = instance(drawing, *offset_branch(layout, f"{RX_CELL}_offset", 0.65), sinks.x, BRANCH_Y)
    dummy = instance(drawing, *offset_branch(layout, f"{RX_CELL}_dummy", 2.0), 2 * axis - sinks.x, BRANCH_Y, True)
    jog = BRANCH_Y - 0.5
    for branch in (offset, dummy):
        for x, top in (branch["vss"], branch["source_vss"]):
            strip = min(sinks.of("vss"), key=lambda strip: abs(strip.x - x))
            drawing.wire("m1", [(x, top), (x, jog), (strip.x, jog), (strip.x, strip.y2 - 0.1)], 0.23)
        bias_x, bias_y = branch["bias"]
        route(drawing, "m3", [(bias_x, nbias_y), (bias_x, bias_y)], start="li", end="m2")
    drawing.box("nsdm", axis - 0.2, BRANCH_Y - 0.125, axis + 0.2, BRANCH_Y + 2.275)
    rx_pin(drawing, pins, "nbias", [(nbias_x, nbias_y)], start=None)

    # train pin, and the dummy's gates held off from its source's vss strip
    rx_pin(drawing, pins, "train", [offset["gate"]])
    tie_x, tie_y = dummy["source_vss"]
    route(drawing, "m2", [dummy["gate"], (tie_x, dummy["gate"][1]), (tie_x, tie_y)], RX_SIGNAL, start="li", end="m1")

    # dqs_t and dqs_c pins side by side, level with the middle of the pair
    dqs_x = pair.x - 0.9
    for net, (strap_x, strap_y), y in (("dqs_t", pair.straps["dqs_t"], pair.y + 4.6),
                                       ("dqs_c", (pair.x + 1.45, pair.straps["dqs_c"][1]), pair.y + 5.4)):
        rx_pin(drawing, pins, net, [(strap_x, strap_y), (dqs_x, strap_y), (dqs_x, y)])

    # fold nodes from the pair down to the sinks, with lines across to the branches and cascodes
    fold_lines = {"fold_p": BRANCH_Y + 0.27, "fold_n": BRANCH_Y + 0.75}
    trunks = {"fold_p": pair.x + 1.6, "fold_n": pair.x + 3.2}
    level = sinks.bars["fold_n"]
    drawing.box("m2", trunks["fold_n"] - 0.1, level - 0.1, sinks.of("fold_n")[0].x1, level + 0.1)
    for net, x in trunks.items():
        via(drawing, "m2", "m3", x, fold_lines[net])
        route(drawing, "m3", [(x, sinks.bars[net]), (x, pair.bars[net])], start="m2", end="m2")
    via(drawing, "m1", "m2", offset["fold"][0], fold_lines["fold_p"])
    via(drawing, "m1", "m2", dummy["fold"][0], fold_lines["fold_n"])

    # common from the tail row down to the pair
    common_x = pair.x + 2.0
    route(drawing, "m3", [(common_x, pair.bars["common"]), (common_x, tail.bars["common"])], start="m2", end="m2")
    rx_pin(drawing, pins, "pbias", [tail.straps["pbias"]])

    # cascodes fed by the fold lines, their gate straps joined in poly
    cascode = {"p": rows["cascode_p"], "n": rows["cascode_n"]}
    vcas_x, vcas_y = cascode["p"].straps["vcas"]
    left, right = cascode["p"].x + SD + 0.1, cascode["n"].x - 0.55
    drawing.box("poly", left, vcas_y - 0.165, right, vcas_y + 0.165)
    drawing.box("npc", left, vcas_y - 0.185, right, vcas_y + 0.185)
    for side, row in cascode.items():
        source = row.strips[0]
        line = fold_lines[f"fold_{side}"]
        drawing.box("m1", source.x1, line - 0.16, source.x2, source.y1 + 0.1)
        route(drawing, "m2", [(trunks[f"fold_{side}"], line), (source.x, line)], RX_SIGNAL, end="m1")

    # loads, first then output ones, tops on vdd
    # One rpm and one psdm cover the bank, because the gaps between the resistors are under their spacing, and
    # the bias resistor's rpm on their left is bridged to them for the same reason.
    bank_x, bank_y = LOADS
    heads = {}
    for index, net in enumerate(("first_p", "first_n", "rx_p", "rx_n")):
        centre = bank_x + index * LOAD_PITCH
        heads[net], top = poly_resistor(drawing, 1.41, 7.4, centre, bank_y)
        drawing.box("m1", centre - 0.655, top[1], centre + 0.655, RX_VDD_Y)
    reach, last = resistor_reach(7.4), bank_x + 3 * LOAD_PITCH
    drawing.box("rpm", bank_x - 0.905, bank_y - reach - 0.2, last + 0.905, bank_y + reach + 0.2)
    drawing.box("psdm", bank_x - 0.815, bank_y - reach - 0.11, last + 0.815, bank_y + reach + 0.11)
    bias_x, bias_y = BIAS_RESISTOR
    bias_heads = poly_resistor(drawing, 0.35, 8, bias_x, bias_y)
    top = min(bias_y + resistor_reach(8), bank_y + reach) + 0.2
    bottom = max(bias_y - resistor_reach(8), bank_y - reach) - 0.2
    drawing.box("rpm", bias_x, bottom, bank_x - 0.905, top)

    # cascode bias diode under the bias resistor
    # The diode sits 0.3 left of the vcas trunk to keep 0.525 from the resistor's rpm.
    diode_y = 12.0
    diode = mos(drawing, "n", 0.8, 0.15, vcas_x - 0.3 - SD / 2, diode_y, "vcas cb_foot", "vcas")
    drain, foot = diode.strips
    gate_x, gate_y = diode.straps["vcas"]
    via(drawing, "li", "m1", gate_x, gate_y)
    drawing.box("m1", gate_x - 0.115, gate_y - 0.115, drain.x2, gate_y + 0.115)
    drawing.box("m1", drain.x1, gate_y - 0.115, drain.x2, drain.y1 + 0.1)
    drawing.box("m1", foot.x1, diode_y + 0.3, bias_heads[0][0], diode_y + 0.53)

    # bias resistor foot to the vss rail
    foot_x, foot_y = bias_heads[1]
    route(drawing, "m3", [(foot_x, RX_VSS_Y), (foot_x, foot_y)], start="m1", end="m1")

    # vcas from the bias source to the diode and the cascode gates
    vcas_top = tail.y + 1.0
    jog_y = diode_y + 0.6
    route(drawing, "m2", [(vcas_source.x, vcas_top), (vcas_x, vcas_top)], RX_SIGNAL, start="m1")
    route(drawing, "m2", [(drain.x, jog_y), (vcas_x, jog_y)], 0.37, start="m1")
    via(drawing, "m2", "m3", vcas_x, jog_y)
    route(drawing, "m3", [(vcas_x, vcas_y), (vcas_x, vcas_top)], start="li", end="m2")

    # CML tail from the nbias row
    tail_trunk = cml.x + 1.05
    route(drawing, "m3", [(tail_trunk, sinks.bars["cml_tail"]), (tail_trunk, cml.bars["cml_tail"])],
          start="m2", end="m2")

    # outputs straight out to the right edge, loads dropped onto them
    for net, strip, y, start in (("rx_p", cml.strips[2], cml.y + 1.0, "m1"),
                                 ("rx_n", cml.strips[4], cml.bars["rx_n"], None)):
        route(drawing, "m2", [(strip.x, y), (RX_WIDTH - RX_PIN, y)], RX_SIGNAL, start=start)
        x, head_y = heads[net]
        route(drawing, "m3", [(x, y), (x, head_y)], start="m2", end="m1")
        edge_pin(drawing, pins, net, RX_WIDTH - RX_PIN / 2, y, RX_PIN, RX_PIN)

    # first_p: cascode drain, load and CML gate
    first_x, first_y = cml.straps["first_p"]
    level = CASCODE_Y + 3.5
    route(drawing, "m2", [(cascode["p"].strips[1].x, level), (first_x, level)], RX_SIGNAL, start="m1")
    via(drawing, "m2", "m3", first_x, level)
    route(drawing, "m3", [(first_x, first_y), heads["first_p"]], start="li", end="m1")

    # first_n: cascode drain, load and CML gate
    first_x, first_y = heads["first_n"][0], cml.straps["first_n"][1]
    drain = cascode["n"].strips[1]
    drawing.box("m1", drain.x1, drain.y2 - 0.1, drain.x2, first_y + 0.16)
    route(drawing, "m2", [(drain.x, first_y), (first_x, first_y)], RX_SIGNAL, start="m1")
    route(drawing, "m3", [(first_x, first_y), heads["first_n"]], start="li", end="m1")

    # substrate tap for the CML pair, the cascodes and the diode
    tap_y = BRANCH_Y + 0.15
    tap(drawing, "p", cascode["n"].x + 0.8, RX_WIDTH - 0.4, tap_y)
    for strip in (sinks.strips[10], sinks.strips[12]):
        drawing.box("m1", strip.x1, strip.y2 - 0.1, strip.x2, tap_y)

    return drawing, pins


# converter
# The converter is drawn whole in this section, in its own coordinates. The block reads only its pins (in_p,
# in_n and nbias on the left edge, out on the right edge), its vss and vdd rails, which must span its full
# width, and CONV_WIDTH, which places the logic. The block's wires reach the left pins from below, so nbias
# must be the lowest and in_n the highest.
CONV_CELL = "strobe_gate_conv"

# rows, bottom up
CONV_VSS_Y = 0.35
TAIL_Y = 1.55
MIRROR_Y = 1.55
TAIL_BAR_Y = 3.8
LOCAL_VSS_Y = 4.0
PAIR_Y = 4.6
INVERTER_N_TOP = 5.6
LOAD_Y = 7.2
CONV_VDD_Y = 14.4
CONV_RAIL = 0.7

# columns
INVERTER_X = 8.4
GROUP_AXIS = INVERTER_X + 1.6
TIE_X = INVERTER_X - 1.4
DRIVER_X = 14.6
CONV_WIDTH = DRIVER_X + 2.2

# strap centres: a top strap sits 0.505 above its diffusion, a bottom strap 0.505 below
N_STRAP_Y = INVERTER_N_TOP + 0.505
P_STRAP_Y = LOAD_Y - 0.505
LOAD_TOP_STRAP_Y = LOAD_Y + 6 + 0.505

# cross-coupled nets, inside the N and the P rows
B_B_Y = INVERTER_N_TOP - 0.2
A_B_Y = LOAD_Y + 0.3


def mirrored(x):
    return 2 * GROUP_AXIS - x


# finger rows
CONV_ROWS = {
    # tail, m=3 as three fingers
    "tail": dict(kind="n", w=2, l=1, x=1.505, y=TAIL_Y, strips="vss tail vss tail", gates="nbias",
                 bars=[("vss", CONV_VSS_Y, "m1"), ("tail", TAIL_BAR_Y, "m1")]),

    # Input pair, common centroid, each side four 1 um fingers for its 4 um. in_p takes the outer fingers and
    # in_n the inner ones, so that every drain strip lies between two fingers of its own side.
    "pair": dict(kind="nlvt", w=1, l=0.15, x=1.68, y=PAIR_Y, strips="tail d_p tail d_n tail d_n tail d_p tail",
                 gates="in_p in_p in_n in_n in_n in_n in_p in_p", sides={"in_p": "bottom", "in_n": "top"},
                 bars=[("tail", TAIL_BAR_Y, "m1"), ("d_p", PAIR_Y + 0.25, "m2"), ("d_n", PAIR_Y + 0.75, "m2")]),

    # PMOS loads, each nf=2 device as two 6 um fingers. The row is point symmetric: turned half a turn it
    # maps every a side device onto its b side twin, and d_p onto d_n. The diodes' drains go to their own gate
    # straps. The a, b and mirror drains stay in li, because their metal 1 strips coupled about 1 fF each to
    # the vdd strips beside them, which slowed the converter at the slow corner.
    "loads": dict(kind="p", w=6, l=0.15, x=0.8, y=LOAD_Y,
                  strips="vdd d_p vdd mirror_a vdd a vdd b vdd mirror_b vdd d_n vdd",
                  gates="d_p d_p d_n d_n d_p d_p d_n d_n d_p d_p d_n d_n", sides={"d_p": "bottom", "d_n": "top"},
                  bars=[("vdd", CONV_VDD_Y, "m1"), ("d_p", P_STRAP_Y, "m1"), ("d_n", LOAD_TOP_STRAP_Y, "m1")],
                  bare=("a", "b", "mirror_a", "mirror_b")),
}

# inverter cells: PMOS width, NMOS width, fingers
CONV_INVERTER_CELLS = {"inverter": (2.4, 1.2, 1), "tie": (0.6, 0.42, 1), "driver": (4, 2, 2)}

# inverters: cell, left edge, mirrored; inv_b and tie_ab are mirror copies of inv_a and tie_ba
CONV_INVERTERS = {
    "tie_ba": ("tie", TIE_X, False),
    "inv_a": ("inverter", INVERTER_X, False),
    "inv_b": ("inverter", mirrored(INVERTER_X), True),
    "tie_ab": ("tie", mirrored(TIE_X), True),
    "out": ("driver", DRIVER_X, False),
}


def inverter_cell(layout, name, wp, wn, fingers):
    """N row under P row with the gate straps joined by li.

    Returns the cell and its points: the drain, and the gate contact ends on the N and P straps.
    """
    drawing = Drawing(layout, name)
    n_width = wn / fingers
    n_nets, p_nets = ("out vss", "out vdd") if fingers == 1 else ("vss out vss", "vdd out vdd")
    n_row = mos(drawing, "n", n_width, 0.15, 0, INVERTER_N_TOP - n_width, n_nets, "in", sides={"in": "top"},
                bars=[("vss", LOCAL_VSS_Y, "m1")])
    p_row = mos(drawing, "p", wp / fingers, 0.15, 0, LOAD_Y, p_nets, "in", bars=[("vdd", CONV_VDD_Y, "m1")])
    drawing.box("li", 0.305, N_STRAP_Y - 0.085, 0.475, P_STRAP_Y + 0.085)
    n_drain, p_drain = n_row.of("out")[0], p_row.of("out")[0]
    drawing.box("m1", n_drain.x1, n_drain.y1, n_drain.x2, p_drain.y2)
    return drawing.cell, {"drain": (n_drain.x, n_drain.y1), "gate_n": n_row.straps["in"], "gate_p": p_row.straps["in"]}


def mirror_cell(layout, name):
    """NMOS mirror, diode and pull-down sharing one source strip."""
    drawing = Drawing(layout, name)
    row = mos(drawing, "n", 1, 0.15, 0, MIRROR_Y, "pull vss diode", "diode", sides={"diode": "top"},
              bars=[("diode", MIRROR_Y + 1.505, "m1"), ("vss", CONV_VSS_Y, "m1"), ("vss", LOCAL_VSS_Y, "m1")])
    via(drawing, "li", "m1", row.of("diode")[0].x, MIRROR_Y + 1.505)
    return drawing.cell, {"pull": (row.strips[0].x, MIRROR_Y), "diode": (row.strips[2].x, MIRROR_Y)}


def conv_input(drawing, pins, name, x, y):
    """A gate strap's free end out to an edge pin on the left, on metal 1."""
    route(drawing, "m1", [(x, y), (0.2, y)], start="li")
    via(drawing, "m1", "m2", 0.2, y)
    edge_pin(drawing, pins, name, 0.2, y, 0.4, 0.32)


def draw_conv(layout):
    drawing = Drawing(layout, CONV_CELL)
    pins = {}

    # rails and body ties
    rails(drawing, pins, CONV_WIDTH, CONV_VSS_Y, CONV_VDD_Y, CONV_RAIL)
    tap(drawing, "n", 0.3, CONV_WIDTH - 0.3, CONV_VDD_Y)
    drawing.box("nwell", 0, LOAD_Y - 0.18, CONV_WIDTH, CONV_VDD_Y + 0.385)

    # devices, the NMOS mirrors' pull-down drains in line with the inverter inputs
    tail, pair, loads = (mos(drawing, **CONV_ROWS[name]) for name in ("tail", "pair", "loads"))
    cells = {name: inverter_cell(layout, f"{CONV_CELL}_{name}", *size) for name, size in CONV_INVERTER_CELLS.items()}
    inverters = {name: instance(drawing, *cells[cell], x, 0, mirror)
                 for name, (cell, x, mirror) in CONV_INVERTERS.items()}
    mirror = mirror_cell(layout, f"{CONV_CELL}_mirror")
    mirror_x = inverters["inv_a"]["gate_p"][0] - mirror[1]["pull"][0]
    mirror_a = instance(drawing, *mirror, mirror_x, 0)
    mirror_b = instance(drawing, *mirror, mirrored(mirror_x), 0, True)

    # gates out to the left edge
    # in_n leaves from the near end of its strap, so both inputs reach the left edge.
    conv_input(drawing, pins, "nbias", *tail.straps["nbias"])
    conv_input(drawing, pins, "in_p", *pair.straps["in_p"])
    conv_input(drawing, pins, "in_n", pair.strips[2].x2 + 0.03 + 0.25, pair.straps["in_n"][1])

    # diodes tied to their gates, pair drains up to them
    load = {strip.net: strip.x for strip in loads.strips if strip.net != "vdd"}
    for net in ("d_p", "d_n"):
        via(drawing, "li", "m1", loads.of(net)[0].x, loads.bars[net])
    for net, drain in (("d_p", pair.of("d_p")[0]), ("d_n", pair.of("d_n")[-1])):
        x, level = load[net], pair.bars[net]
        route(drawing, "m2", [(drain.x, level), (x, level), (x, LOAD_Y + 0.5)], 0.2, end="m1")

    # local vss for the inverter sources, the driver's also straight down to the rail
    drawing.box("m1", TIE_X + 0.47, LOCAL_VSS_Y - 0.115, DRIVER_X + 1.14, LOCAL_VSS_Y + 0.115)
    for x in (DRIVER_X + 0.145, DRIVER_X + 1.025):
        drawing.box("m1", x - 0.115, CONV_VSS_Y, x + 0.115, LOCAL_VSS_Y)

    # a_b: inv_a and tie_ba drains to the tie_ab and driver inputs
    for name in ("tie_ba", "inv_a"):
        via(drawing, "m1", "m2", inverters[name]["drain"][0], A_B_Y)
    for name in ("tie_ab", "out"):
        x = inverters[name]["gate_p"][0]
        route(drawing, "m2", [(x, P_STRAP_Y), (x, A_B_Y)], 0.2, start="li")
    drawing.wire("m2", [(inverters["tie_ba"]["drain"][0], A_B_Y), (inverters["out"]["gate_p"][0], A_B_Y)], 0.2)

    # b_b: inv_b and tie_ab drains to the tie_ba input
    b_b_drains = [inverters["inv_b"]["drain"][0], inverters["tie_ab"]["drain"][0]]
    for x in b_b_drains:
        via(drawing, "m1", "m2", x, B_B_Y)
    tie_ba_gate = inverters["tie_ba"]["gate_n"][0]
    route(drawing, "m2", [(tie_ba_gate, N_STRAP_Y), (tie_ba_gate, B_B_Y), (b_b_drains[-1], B_B_Y)], 0.2, start="li")

    # a, b, mirror_a, mirror_b from the loads: metal 2 across, metal 3 down. The a and b drops sit 3.9 um
    # apart to keep their coupling low. Each track height evens out its net's run across, so a and b come
    # out equal in length and the two mirror nets within 0.5 um.
    routes = [
        ("b", 9.7, inverters["inv_b"]["gate_p"][0], True),
        ("mirror_a", 10.95, mirror_a["diode"][0], False),
        ("mirror_b", 11.45, mirror_b["diode"][0], False),
        ("a", 12.7, inverters["inv_a"]["gate_p"][0], True),
    ]
    for net, level, x, gate in routes:
        route(drawing, "m2", [(load[net], level), (x, level)], 0.2, start="li")
        route(drawing, "m3", [(x, level), (x, MIRROR_Y + 0.5)], start="m2", end="m1")
        if gate:
            via(drawing, "li", "m3", x, P_STRAP_Y)

    # One NPC band covers the strap channel between the N and P rows. The straps there are 0.26 apart,
    # which would leave NPC gaps under the 0.27 spacing rule.
    drawing.box("npc", loads.x - 0.65, N_STRAP_Y - 0.185, DRIVER_X + 1.82, P_STRAP_Y + 0.185)

    # output to the far edge
    out_x, out_y = inverters["out"]["drain"][0], LOAD_Y + 1.0
    route(drawing, "m2", [(out_x, out_y), (CONV_WIDTH - 0.2, out_y)], 0.2, start="m1")
    edge_pin(drawing, pins, "out", CONV_WIDTH - 0.2, out_y, 0.4, 0.32)
    return drawing, pins


# phase select, companion and gating, kit standard cells
# companion delay
RESISTOR_LENGTH = 2.0
MIM_WIDTH = 2.0
MIM_LENGTH = 1.9
MIM_Y = 0.85           # keeps the capacitor 1.34 um below the gate_sample track
LOWER_HEAD_Y = 2.05    # level with delay_a, below the gate_sample track

ROW_HEIGHT = 2.72
SITE = 0.46
ROW_WIDTH = 46 * SITE
ROWS = 5
TOP = ROWS * ROW_HEIGHT
LOGIC_RAIL = 0.24
TRUNK = 0.34
MCON_MARGIN = 0.085

# columns right of the rows
RESISTOR_X = ROW_WIDTH + 1.2
MIM_X = RESISTOR_X + 1.7
LOGIC_WIDTH = MIM_X + MIM_WIDTH + 1.7

# straps joining the row rails
VSS_STRAP_X = 0.23
VDD_STRAP_X = ROW_WIDTH - 0.21

KIT = "sky130_fd_sc_hd__"
LEF = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
TAP = "tapvpwrvgnd_1"
FILLS = [("fill_8", 8), ("fill_4", 4), ("fill_2", 2), ("fill_1", 1)]

# (x, kit cell, instance), rows bottom up; odd rows are flipped so that neighbours share a rail.
# Every sel_k nor sits one site left of its phase's nand, so its output drops straight onto the nand's B.
ROW_CELLS = [
    [(0.0, TAP, None), (6.9, "clkdlybuf4s15_1", "hold"), (10.58, "nand2_1", "stretch"), (11.96, TAP, None),
     (12.42, "dfxtp_1", "sample_flop"), (19.78, "inv_1", "delay_a")],
    [(0.0, TAP, None), (10.12, TAP, None), (10.58, "clkinv_1", "clock_a"), (11.96, "clkinv_1", "clock_b")],
    [(0.0, TAP, None), (0.92, "dfxtp_1", "gate_flop"), (8.28, TAP, None), (8.74, "inv_2", "gate_buf1"),
     (10.12, "inv_6", "gate_buf2")],
    [(0.0, TAP, None), (0.92, "nand2_1", "pick0"), (2.3, "nand2_1", "pick1"), (3.68, "nand4_1", "gate_clock"),
     (5.98, "nand2_1", "pick2"), (7.36, "nand2_1", "pick3"), (14.72, TAP, None), (15.18, "nand2_1", "take_e0"),
     (16.56, "nand2_1", "take_e180"), (17.94, "nand2_1", "gate_d"), (19.32, TAP, None)],
    [(0.0, TAP, None), (0.46, "nor2_1", "sel0"), (1.84, "nor2_1", "sel1"), (3.22, "inv_1", "phase0_b"),
     (5.52, "nor2_1", "sel2"), (6.9, "nor2_1", "sel3"), (8.28, "inv_1", "phase1_b"), (9.66, "nand2_1", "last_b"),
     (11.04, "inv_1", "last"),
     (12.42, TAP, None), (12.88, "nand2_4", "nand"), (17.02, "inv_8", "drive")],
]

# Turned about a vertical axis, so that the hold buffer's input faces the nand and delay_b stays short.
MIRRORED = {"hold"}


def track(row, index):
    """Centre of m3 track index (0 to 3, bottom up) over a row."""
    return round(row * ROW_HEIGHT + 0.34 + 0.68 * index, 3)


def read_lef(cells):
    """Width and pin rectangles of each kit cell."""
    text = LEF.read_text()
    result = {}
    for cell in cells:
        body = re.search(rf"MACRO {KIT}{cell}\n(.*?)\nEND {KIT}{cell}\n", text, re.S).group(1)
        width = float(re.search(r"SIZE ([\d.]+) BY", body).group(1))
        pins = {}
        for name, text_of_pin in re.findall(r"PIN (\w+)\n(.*?)END \1\n", body, re.S):
            rectangles = re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", text_of_pin)
            pins[name] = [tuple(map(float, rectangle)) for rectangle in rectangles]
        result[cell] = width, pins
    return result


def place_rows(drawing, layout, lef):
    """Every row's cells, with fill in the gaps so that wells and rails run through; {instance: (cell, x, row)}."""
    kit = db.Layout()
    kit.read(str(KIT_CELLS))
    placed = {}
    for row, cells in enumerate(ROW_CELLS):
        y, flip = ((row + 1) * ROW_HEIGHT, "y") if row % 2 else (row * ROW_HEIGHT, None)
        edge = 0.0
        for x, cell, name in sorted(cells) + [(ROW_WIDTH, None, None)]:
            sites = round((x - edge) / SITE)
            for fill, size in FILLS:
                for _ in range(sites // size):
                    drawing.place(standard_cell(layout, kit, KIT + fill), edge, y, flip)
                    edge += size * SITE
                sites %= size
            if cell is not None:
                if name in MIRRORED:
                    drawing.place(standard_cell(layout, kit, KIT + cell), x + lef[cell][0], y, "x" + (flip or ""))
                else:
                    drawing.place(standard_cell(layout, kit, KIT + cell), x, y, flip)
                edge = x + lef[cell][0]
                if name:
                    placed[name] = (cell, x, row)
    return placed


# wiring

def contact(drawing, point, top="m2"):
    via(drawing, "li", top, *point, landing=False)


def link(drawing, layer, points):
    """Two pins joined on one layer, through the corners given between them."""
    route(drawing, layer, points, start="pin", end="pin")


def drop(drawing, x, y):
    """A via2 onto an m3 trunk, which carries the via's m3 enclosure and area."""
    size = CUTS["via2"][0]
    drawing.box("via2", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    pad(drawing, "m2", x, y, 0.28, 0.37)


def trunk(drawing, y, xs, ends=()):
    """An m3 trunk over the vias at xs, stretched flush to the edges in ends."""
    left = min([x - 0.17 for x in xs] + list(ends))
    right = max([x + 0.17 for x in xs] + list(ends))
    drawing.box("m3", left, y - TRUNK / 2, right, y + TRUNK / 2)


def to_trunk(drawing, y, points, ends=()):
    """Every pin up or down on m2 to one m3 trunk at height y."""
    for x, pin_y in points:
        contact(drawing, (x, pin_y))
        # A short riser is as wide as its pads, which would otherwise leave a notch between them.
        drawing.wire("m2", [(x, pin_y), (x, y)], width=0.26 if abs(pin_y - y) < 0.8 else WIDTH["m2"])
        drop(drawing, x, y)
    trunk(drawing, y, [x for x, _ in points], ends)


def draw_logic(layout):
    drawing = Drawing(layout, "strobe_gate_logic")
    lef = read_lef({cell for row in ROW_CELLS for _, cell, _ in row} | {fill for fill, _ in FILLS})
    placed = place_rows(drawing, layout, lef)
    pins = {}

    def at(name, pin, local_x, local_y):
        """A contact point on a placed cell's pin, in the logic's coordinates."""
        cell, x, row = placed[name]
        if not any(x1 + MCON_MARGIN - 1e-6 <= local_x <= x2 - MCON_MARGIN + 1e-6
                   and y1 + MCON_MARGIN - 1e-6 <= local_y <= y2 - MCON_MARGIN + 1e-6
                   for x1, y1, x2, y2 in lef[cell][1][pin]):
            raise ValueError(f"no contact fits on {name}.{pin} at {(local_x, local_y)}")
        y = (row + 1) * ROW_HEIGHT - local_y if row % 2 else row * ROW_HEIGHT + local_y
        x = x + lef[cell][0] - local_x if name in MIRRORED else x + local_x
        return round(x, 3), round(y, 3)

    def edge_label(port, x, y, layer="m3"):
        inward_x = 0.1 if x == 0 else -0.1 if x == LOGIC_WIDTH else 0
        inward_y = -0.1 if y == TOP + LOGIC_RAIL else 0
        drawing.label(layer, port, x + inward_x, y + inward_y)
        pins[port] = (x, y, layer)

    # phase decode
    decode_a = {name: at(name, "A", 1.12, 1.2) for name in ("sel0", "sel1", "sel2", "sel3")}
    decode_b = {name: at(name, "B", 0.26, 1.2) for name in ("sel0", "sel1", "sel2", "sel3")}
    last_a = at("last_b", "A", 1.1, 1.2)
    last_b = at("last_b", "B", 0.22, 1.2)
    to_trunk(drawing, track(4, 3), [at("phase0_b", "A", 0.485, 1.2), decode_b["sel0"], decode_b["sel2"], last_a],
             ends=[0])
    to_trunk(drawing, track(4, 2), [at("phase1_b", "A", 0.485, 1.2), decode_a["sel0"], decode_a["sel1"], last_b],
             ends=[0])
    to_trunk(drawing, track(4, 0), [at("phase0_b", "Y", 0.965, 1.2), decode_b["sel1"], decode_b["sel3"]])
    to_trunk(drawing, track(4, 1), [at("phase1_b", "Y", 0.965, 1.2), decode_a["sel2"], decode_a["sel3"]])
    edge_label("phase0", 0, track(4, 3))
    edge_label("phase1", 0, track(4, 2))

    # code 3 and its complement down to the data select, in m1 lanes above and below the row's pins
    not_last = at("last_b", "Y", 0.95, 0.57)
    last_input = at("last", "A", 0.485, 1.2)
    contact(drawing, not_last)
    route(drawing, "m1", [not_last, (last_input[0], not_last[1]), last_input], end="pin")
    last = at("last", "Y", 0.965, 1.2)
    contact(drawing, last)
    for source, target, level in ((not_last, at("take_e0", "B", 0.22, 1.2), round(3 * ROW_HEIGHT + 0.74, 3)),
                                  (last, at("take_e180", "B", 0.22, 1.2), round(4 * ROW_HEIGHT - 0.68, 3))):
        route(drawing, "m2", [source, (source[0], level)], end="m1")
        route(drawing, "m1", [(source[0], level), (target[0], level), target], end="pin")

    # one-hot selects straight down onto the nands
    picks = ["pick0", "pick1", "pick2", "pick3"]
    for index, pick in enumerate(picks):
        link(drawing, "m2", [at(pick, "B", 0.22, 1.2), at(f"sel{index}", "Y", 0.68, 0.6)])

    # phase inputs
    # The four nands are identical copies in one orientation, and every phase trunk runs the full length of the
    # row with a riser over all four tracks, so every phase sees the same wire.
    phases = {"pick0": "ph180", "pick1": "ph270", "pick2": "ph0", "pick3": "ph90"}
    levels = {"ph270": 0, "ph180": 1, "ph90": 2, "ph0": 3}
    inputs = {pick: at(pick, "A", 1.1, 1.2) for pick in picks}
    phase_end = max(x for x, _ in inputs.values())
    for pick, phase in phases.items():
        x, y = inputs[pick]
        contact(drawing, (x, y))
        drawing.wire("m2", [(x, track(3, 0)), (x, track(3, 3))], width=0.26)
        drop(drawing, x, track(3, levels[phase]))
        trunk(drawing, track(3, levels[phase]), [phase_end], ends=[0])
        edge_label(phase, 0, track(3, levels[phase]))

    # nand outputs into the nand4, the two pairs on either side of it in m1
    # The nearer nand of each pair runs below the pins and the farther one above them, so no bus meets
    # another's stub. Output contacts grow sideways to clear the input contacts.
    below = round(3 * ROW_HEIGHT + 0.46, 3)
    above = round(4 * ROW_HEIGHT - 0.68, 3)
    for pick, pin, pin_x, level in (("pick1", "D", 0.25, below), ("pick0", "C", 0.785, above),
                                    ("pick2", "A", 2.095, below), ("pick3", "B", 1.3, above)):
        output = at(pick, "Y", 0.7, 1.7)
        target = at("gate_clock", pin, pin_x, 1.2)
        via(drawing, "li", "m1", *output, landing=False, along={"m1": "x"})
        route(drawing, "m1", [output, (output[0], level), (target[0], level), target], end="pin")

    # gate flop
    clock = at("gate_clock", "Y", 0.69, 2.1)
    flop_clock = at("gate_flop", "CLK", 0.23, 1.3)
    jog = round(2 * ROW_HEIGHT + 2.16, 3)
    link(drawing, "m2", [clock, (clock[0], jog), (flop_clock[0], jog), flop_clock])
    to_trunk(drawing, track(2, 1), [at("gate_flop", "D", 1.51, 0.9), at("gate_d", "Y", 0.7, 1.7)])
    to_trunk(drawing, track(2, 2), [at("take_e0", "A", 1.1, 1.2)], ends=[0])
    to_trunk(drawing, track(2, 3), [at("take_e180", "A", 1.1, 1.2)], ends=[0])

    # data select in nands, whose falling edge at ss_cold is half that of a mux2
    take_e0 = at("take_e0", "Y", 0.7, 1.7)
    take_e180 = at("take_e180", "Y", 0.7, 1.7)
    for point in (take_e0, take_e180):
        via(drawing, "li", "m1", *point, landing=False, along={"m1": "x"})
    first, second = at("gate_d", "A", 1.1, 1.2), at("gate_d", "B", 0.22, 1.2)
    low = round(3 * ROW_HEIGHT + 0.46, 3)
    route(drawing, "m1", [take_e180, (second[0], take_e180[1]), second], end="pin")
    route(drawing, "m1", [take_e0, (take_e0[0], low), (first[0], low), first], end="pin")
    edge_label("e0", 0, track(2, 2))
    edge_label("e180", 0, track(2, 3))
    link(drawing, "m1", [at("gate_flop", "Q", 7.19, 1.2), at("gate_buf1", "A", 0.27, 1.2)])
    link(drawing, "m1", [at("gate_buf1", "Y", 0.73, 1.2), at("gate_buf2", "A", 0.3, 1.2)])

    # gate_open to the edge, the companion clock and the gating nand
    gate_open = at("gate_buf2", "Y", 0.945, 0.815)
    # The jog from clock_a's input is shorter than its via landing, so it is drawn as wide as the landing,
    # which leaves no notch between them.
    clock_input = at("clock_a", "A", 0.205, 1.2)
    jog_end = (gate_open[0], clock_input[1])
    contact(drawing, clock_input)
    drawing.wire("m2", [clock_input, jog_end], width=0.32)
    route(drawing, "m2", [jog_end, gate_open], end="pin")
    to_trunk(drawing, track(2, 0), [gate_open, at("nand", "B", 0.3, 1.2)], ends=[LOGIC_WIDTH])
    edge_label("gate_open", LOGIC_WIDTH, track(2, 0))

    # gating, strobe in and gated out on the top edge side by side
    strobe_y = track(4, 2)
    to_trunk(drawing, strobe_y, [at("nand", "A", 2.75, 1.2)], ends=[RESISTOR_X])
    strobe_x = 17.8  # next to gated
    drawing.box("m3", strobe_x - TRUNK / 2, strobe_y, strobe_x + TRUNK / 2, TOP + LOGIC_RAIL)
    edge_label("strobe", strobe_x, TOP + LOGIC_RAIL)
    nand_y = at("nand", "Y", 3.2, 0.72)
    drive_a = at("drive", "A", 1.0, 1.2)
    link(drawing, "m1", [nand_y, (drive_a[0], nand_y[1]), drive_a])
    gated = at("drive", "Y", 1.685, 2.0)
    route(drawing, "m2", [gated, (gated[0], TOP + LOGIC_RAIL)], 0.3, start="pin")
    edge_label("gated", gated[0], TOP + LOGIC_RAIL, "m2")

    # companion clock
    link(drawing, "m1", [at("clock_a", "Y", 1.1, 1.1), at("clock_b", "A", 0.205, 1.1)])
    link(drawing, "m2", [at("sample_flop", "CLK", 0.28, 1.3), at("clock_b", "Y", 0.74, 2.05)])

    # delay RC
    # The resistor stands beside the rows with its lower head level with delay_a, and the MIM sits level with
    # the lower head, so delay_rc stays short.
    middle = LOWER_HEAD_Y + RESISTOR_LENGTH / 2 + 1.0
    lower_head, upper_head = poly_resistor(drawing, 0.35, RESISTOR_LENGTH, RESISTOR_X, middle)
    # The upper head sits too close to the gate_open trunk for an m3 landing, so strobe comes down to it in m2.
    route(drawing, "m2", [upper_head, (RESISTOR_X, strobe_y)], start="m1")
    via(drawing, "m2", "m3", RESISTOR_X, strobe_y, along={"m3": "x"})
    delay_rc = at("delay_a", "A", 0.485, 1.2)
    route(drawing, "m1", [delay_rc, (RESISTOR_X, delay_rc[1]), lower_head], start="pin")
    top_plate, bottom_plate = mim(drawing, MIM_WIDTH, MIM_LENGTH, MIM_X, MIM_Y)
    route(drawing, "m4", [lower_head, (top_plate[0], lower_head[1]), top_plate], start="m1")
    via(drawing, "m2", "m3", *bottom_plate)
    route(drawing, "m2", [bottom_plate, (bottom_plate[0], 0)], end="m1")

    # pulse stretcher
    # delay_b runs left in m2 below the sample flop's clock contact, dropping onto the nand's A on its way
    # to the hold buffer. delay_held comes back over the buffer's input in m1.
    delay_b = at("delay_a", "Y", 0.885, 0.6)
    hold_input = at("hold", "A", 0.3, 1.2)
    link(drawing, "m2", [delay_b, (hold_input[0], delay_b[1]), hold_input])
    stretch_a = at("stretch", "A", 1.1, 1.2)
    route(drawing, "m2", [(stretch_a[0], delay_b[1]), stretch_a], end="pin")
    held = at("hold", "X", 3.39, 2.0)
    stretch_b = at("stretch", "B", 0.26, 1.2)
    link(drawing, "m1", [held, (stretch_b[0], held[1]), stretch_b])

    # sample flop
    sample_d = at("stretch", "Y", 1.0, 0.6)
    sample_input = at("sample_flop", "D", 1.51, 0.8)
    link(drawing, "m1", [sample_d, (sample_input[0], sample_d[1]), sample_input])
    to_trunk(drawing, track(1, 2), [at("sample_flop", "Q", 7.05, 2.0)], ends=[LOGIC_WIDTH])
    edge_label("gate_sample", LOGIC_WIDTH, track(1, 2))

    # supplies: block rails on the outer rows, m2 straps joining the inner rails
    drawing.box("m1", 0, -LOGIC_RAIL, LOGIC_WIDTH, LOGIC_RAIL)
    drawing.box("m1", 0, TOP - LOGIC_RAIL, LOGIC_WIDTH, TOP + LOGIC_RAIL)
    for strap_x, first in ((VSS_STRAP_X, 0), (VDD_STRAP_X, 1)):
        rails = [row * ROW_HEIGHT for row in range(first, ROWS + 1, 2)]
        drawing.wire("m2", [(strap_x, rails[0]), (strap_x, rails[-1])], width=0.3)
        for rail in rails:
            via(drawing, "m1", "m2", strap_x, rail)
    edge_label("vss", LOGIC_WIDTH / 2, 0, "m1")
    edge_label("vdd", LOGIC_WIDTH / 2, TOP, "m1")
    return drawing, pins


# block
# The gap right of the converter holds the strobe's riser and the eight phase-select tracks.

RX_AT = (0.0, -0.05)          # lowers the receiver's vss rail to the converter's
CONV_AT = (25.0, 0.0)
CONV_RIGHT = CONV_AT[0] + CONV_WIDTH
LOGIC_AT = (CONV_RIGHT + 3.6, 0.35)
TOP_EDGE = 26.0
BOTTOM_EDGE = -1.6
SIGNAL_WIDTH = 0.2


def port(drawing, name, layer, x, y):
    """A port label on a stub of top-level metal, so that the block's ports are in its top cell."""
    pad(drawing, layer, x, y, WIDTH[layer], WIDTH[layer])
    drawing.label(layer, name, x, y)


def rail_joint(drawing, x1, x2, rails):
    """Metal 1 from x1 to x2 over every rail given as (y, thickness)."""
    drawing.box("m1", x1, min(y - thickness / 2 for y, thickness in rails),
                x2, max(y + thickness / 2 for y, thickness in rails))


def draw_block(layout):
    block = Drawing(layout, "strobe_gate")
    parts = []
    for draw, (origin_x, origin_y) in ((draw_rx, RX_AT), (draw_conv, CONV_AT), (draw_logic, LOGIC_AT)):
        drawing, pins = draw(layout)
        block.place(drawing.cell, origin_x, origin_y)
        parts.append({name: (x + origin_x, y + origin_y, layer) for name, (x, y, layer) in pins.items()})
    rx, conv, logic = parts
    if not conv["nbias"][1] < conv["in_p"][1] < conv["in_n"][1]:
        raise ValueError("the converter's left pins must run nbias, in_p, in_n from the bottom up")

    # receiver inputs and bias on the left edge
    for name in ("dqs_t", "dqs_c", "train", "pbias", "nbias"):
        x, y, _ = rx[name]
        block.wire("m2", [(x, y), (-0.3, y)], SIGNAL_WIDTH)
        port(block, name, "m2", -0.3, y)

    # nbias under the receiver to the converter
    _, nbias_y, _ = rx["nbias"]
    conv_x, conv_y, _ = conv["nbias"]
    nbias_x = CONV_AT[0] - 0.6
    block.wire("m2", [(-0.3, nbias_y), (-0.3, -1.0), (nbias_x, -1.0), (nbias_x, conv_y), (conv_x, conv_y)],
               SIGNAL_WIDTH)

    # Between receiver and converter the copy line's nets run to the top edge: rx_n left of rx_p, so that
    # neither crosses the other, and strobe_p left of strobe_n for the same reason.
    for name, pin, track_x in (("rx_n", rx["rx_n"], 21.5), ("rx_p", rx["rx_p"], 22.0),
                               ("strobe_p", conv["in_p"], 22.5), ("strobe_n", conv["in_n"], 23.0)):
        x, y, _ = pin
        block.wire("m2", [(x, y), (track_x, y), (track_x, TOP_EDGE)], SIGNAL_WIDTH)
        port(block, name, "m2", track_x, TOP_EDGE)

    # strobe from the converter over the logic to its gating cell
    x, y, _ = conv["out"]
    strobe_x, strobe_y, _ = logic["strobe"]
    riser_x = CONV_RIGHT + 0.25
    block.wire("m2", [(x, y), (riser_x, y), (riser_x, 15.3)], SIGNAL_WIDTH)
    via(block, "m2", "m3", riser_x, 15.3, along={"m2": "y", "m3": "x"})
    block.wire("m3", [(riser_x, 15.3), (strobe_x, 15.3), (strobe_x, strobe_y)])
    block.label("m3", "strobe", strobe_x, 15.3)

    # Phase-select inputs leave through the bottom edge, the highest pin on the leftmost track, so that no
    # m3 run from a pin meets another pin's m2 track.
    inputs = sorted(("phase0", "phase1", "ph0", "ph90", "ph180", "ph270", "e180", "e0"),
                    key=lambda name: -logic[name][1])
    for index, name in enumerate(inputs):
        x, y, _ = logic[name]
        track_x = CONV_RIGHT + 0.75 + 0.35 * index
        block.wire("m3", [(x - 0.15, y), (track_x, y)], TRUNK)
        via(block, "m2", "m3", track_x, y, along={"m2": "y", "m3": "x"})
        block.wire("m2", [(track_x, y), (track_x, BOTTOM_EDGE)])
        port(block, name, "m2", track_x, BOTTOM_EDGE)

    # logic outputs
    x, y, _ = logic["gated"]
    block.wire("m2", [(x, y), (x, 15.9)], SIGNAL_WIDTH)
    port(block, "gated", "m2", x, 15.9)
    for name in ("gate_open", "gate_sample"):
        x, y, _ = logic[name]
        block.wire("m3", [(x, y), (x + 0.6, y)])
        port(block, name, "m3", x + 0.6, y)

    # supplies: the cells' rails joined in metal 1 across the gaps, the receiver's vdd down a strap
    rx_right, conv_left = RX_AT[0] + RX_WIDTH, CONV_AT[0]
    strap_x = conv_left - 0.7
    rail = {name: ((rx[name][1], RX_RAIL), (conv[name][1], CONV_RAIL), (logic[name][1], 2 * LOGIC_RAIL))
            for name in ("vss", "vdd")}
    rail_joint(block, rx_right - 0.1, conv_left + 0.1, rail["vss"][:2])
    rail_joint(block, rx_right - 0.1, strap_x + 0.3, rail["vdd"][:1])
    rail_joint(block, strap_x - 0.3, strap_x + 0.3, rail["vdd"][:2])
    rail_joint(block, strap_x - 0.3, conv_left + 0.1, rail["vdd"][1:2])
    for name in ("vss", "vdd"):
        rail_joint(block, CONV_RIGHT - 0.1, LOGIC_AT[0] + 0.1, rail[name][1:])
    port(block, "vss", "m1", (rx_right + conv_left) / 2, rx["vss"][1])
    port(block, "vdd", "m1", strap_x, (rx["vdd"][1] + conv["vdd"][1]) / 2)
    return block


def plot(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1200, 480)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--png", type=Path, help="also a picture of the layout")
    arguments = parser.parse_args()
    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw_block(layout)
    layout.write(str(arguments.gds))
    if arguments.png:
        plot(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
