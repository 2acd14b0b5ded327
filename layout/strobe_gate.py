"""strobe_gate layout: DQS receiver, CML-to-CMOS converter, phase-select gate flop, training companion
and gating cell, drawn with klayout.db on the SKY130 layers.

    python3 layout/strobe_gate.py build/gds/strobe_gate.gds [--png doc/strobe_gate_layout.png]
"""

import os
import re
import sys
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
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[f"{layer}_label"])).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y, mirror=False, rotate=0):
        trans = db.DCplxTrans(1.0, rotate, mirror, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    # wires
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
        return columns * rows


MIN_AREA = {"li": 0.0561, "m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24}


def pad(drawing, layer, x, y, width, height, along=None):
    """A via landing, grown to the layer's minimum area along its longer side, or along "x" or "y"."""
    if width * height < MIN_AREA[layer]:
        if along == "y" or (along is None and height >= width):
            height = MIN_AREA[layer] / width + GRID
        else:
            width = MIN_AREA[layer] / height + GRID
    return drawing.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(drawing, lower, upper, x, y, columns=1, rows=1, landing=True, along=None):
    """Cuts from layer lower up to layer upper centred on (x, y), each level with its landings.

    landing=False draws no li under an mcon, for a standard cell's pin, which is li already. along maps a layer
    to the direction in which its landing grows to minimum area, that of the wire it meets.
    """
    along = along or {}
    names = [below for below, _, _ in STACK]
    for below, cut, above in STACK[names.index(lower):[top for _, _, top in STACK].index(upper) + 1]:
        size, space = CUTS[cut]
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        drawing.cuts(cut, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        (below_near, below_far), (above_near, above_far) = ENCLOSE[cut]
        if below == "li":
            if landing:
                pad(drawing, "li", x, y, width, height + 0.16)
        else:
            pad(drawing, below, x, y, width + 2 * below_near, height + 2 * below_far, along.get(below))
        pad(drawing, above, x, y, width + 2 * above_near, height + 2 * above_far, along.get(above))


# transistors

class Strip:
    def __init__(self, net, x1, x2, y1, y2):
        self.net, self.x1, self.x2, self.y1, self.y2 = net, x1, x2, y1, y2

    @property
    def x(self):
        return (self.x1 + self.x2) / 2


def mos(drawing, kind, w, l, strips, gates, x, y, sides=None):
    """A row of fingers on one diffusion, lower left corner at (x, y).

    strips names the net of every source or drain strip (one more than gates), gates the net of every finger.
    Each gate net has one poly strap, below the diffusion or above it (sides), that joins all its fingers and
    reaches 0.6 past the diffusion's left (bottom strap) or right (top strap) end for its contact. At most one
    net on each side. Returns the strips, each with metal 1 over it, and {net: (x, y)}, each strap's free end
    in li.
    """
    if len(strips) != len(gates) + 1:
        raise ValueError("a finger row needs one more strip than gates")
    sides = sides or {gates[0]: "bottom"}
    if sorted(sides) != sorted(set(gates)) or len(set(sides.values())) != len(sides):
        raise ValueError("every gate net needs a strap side of its own")
    pitch = l + SD
    right = x + len(gates) * pitch + SD
    drawing.box("diff", x, y, right, y + w)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    drawing.box(implant, x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    if kind.startswith("p"):
        drawing.box("nwell", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
    if kind.endswith("lvt"):
        drawing.box("lvtn", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)

    # source and drain strips
    size, space = CUTS["licon"]
    mcons = max(1, int((w - 0.12 - size) / (size + 0.19) + 1e-6) + 1)
    result = []
    for index, net in enumerate(strips):
        x1 = x + index * pitch
        drawing.cuts("licon", x1 + 0.06, y + 0.06, x1 + 0.06 + size, y + w - 0.06)
        reach = max(w / 2 + 0.02, 0.17)
        drawing.box("li", x1 + 0.06, y + w / 2 - reach, x1 + 0.06 + size, y + w / 2 + reach)
        span = mcons * (size + 0.19) - 0.19
        low = y + w / 2 - span / 2
        drawing.cuts("mcon", x1 + 0.06, low, x1 + 0.06 + size, low + span)
        top = max(low + span + 0.06, y + w / 2 + 0.18)
        bottom = min(low - 0.06, y + w / 2 - 0.18)
        drawing.box("m1", x1 + 0.03, bottom, x1 + 0.26, top)
        result.append(Strip(net, x1 + 0.03, x1 + 0.26, bottom, top))

    # gates, each net's fingers joined by its strap
    ends = {}
    for net, side in sides.items():
        fingers = [index for index, gate in enumerate(gates) if gate == net]
        if side == "bottom":
            near, far = y - STRAP_GAP, y - STRAP_GAP - STRAP
            x1, x2 = x - 0.6, x + SD + fingers[-1] * pitch + l
        else:
            near, far = y + w + STRAP_GAP, y + w + STRAP_GAP + STRAP
            x1, x2 = x + SD + fingers[0] * pitch, right + 0.6
        for finger in range(len(gates)):
            gx = x + SD + finger * pitch
            if finger in fingers:
                drawing.box("poly", gx, near, gx + l, y + w + ENDCAP if side == "bottom" else y - ENDCAP)
        drawing.box("poly", x1, min(near, far), x2, max(near, far))
        drawing.box("npc", x1 - 0.05, min(near, far) - 0.02, x2 + 0.05, max(near, far) + 0.02)
        middle = (near + far) / 2
        drawing.cuts("licon", x1 + 0.05, middle - 0.085, x2 - 0.05, middle + 0.085)
        columns = max(1, int((x2 - x1 - 0.1 - size) / (size + space) + 1e-6) + 1)
        span = columns * (size + space) - space
        centre = (x1 + x2) / 2
        drawing.box("li", centre - span / 2 - 0.08, middle - 0.085, centre + span / 2 + 0.08, middle + 0.085)
        ends[net] = (x1 + 0.25 if side == "bottom" else x2 - 0.25, middle)
    for finger, gate in enumerate(gates):
        if gate not in sides:
            raise ValueError(f"gate net {gate} has no strap")
    return result, ends


def join(drawing, strips, net, level, layer="m1"):
    """Join every strip of net by a bar at height level: strips carried to a metal 1 bar, or a metal 2 bar
    over the strips with a via on each."""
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
    return mine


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


# passives

def poly_resistor(drawing, w, l, x, y):
    """sky130_fd_pr__res_high_po of width w and body length l, centred at (x, y), running up.

    Returns the metal 1 heads as (x, y) of their centres, bottom first.
    """
    head = 2.0
    reach = l / 2 + head + 0.08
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
        half = min(w / 2 - 0.02, 0.655)
        drawing.box("m1", x - max(half, 0.115), near + side * 0.025, x + max(half, 0.115), far + side * 0.05)
        heads.append((x, middle))
    return heads


def mim(drawing, w, l, x, y):
    """sky130_fd_pr__cap_mim_m3_1, w by l of capm with its lower left at (x, y).

    The top plate is met4 over the capm; the bottom plate is met3, grown 0.2 around and 1.2 to the right.
    Returns the centres of the met4 top plate and of the met3 bottom plate's free end.
    """
    drawing.box("capm", x, y, x + w, y + l)
    drawing.box("m3", x - 0.2, y - 0.2, x + w + 1.4, y + l + 0.2)
    drawing.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
    drawing.box("m4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    return (x + w / 2, y + l / 2), (x + w + 0.8, y + l / 2)


# kit standard cells

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
_kit = {}


def standard_cell(layout, name):
    """The kit cell copied into layout once, as a cell of the same name."""
    existing = layout.cell(name)
    if existing is not None:
        return existing
    if "layout" not in _kit:
        _kit["layout"] = db.Layout()
        _kit["layout"].read(str(KIT_CELLS))
    source = _kit["layout"].cell(name)
    if source is None:
        raise KeyError(f"{name} is not in the kit's standard cells")
    target = layout.create_cell(name)
    target.copy_tree(source)
    return target


# receiver
RX_CELL = "strobe_gate_rx"
RX_WIDTH = 21.0
RX_HEIGHT = 25.0
RX_VSS_Y = 0.4
RX_VDD_Y = 24.6
RX_RAIL = 0.6
RX_PIN = 0.3
RX_SIGNAL = 0.2

# lower left corners of the diffusions
NBIAS_ROW = (1.5, 1.65)
BRANCH_Y = 4.45
INPUT_PAIR = (1.6, 8.3)
TAIL_ROW = (1.6, 20.0)
CASCODES = (10.4, 12.0)
CASCODE_Y = 6.5
CML_PAIR = (13.85, 8.5)

# resistor centres
BIAS_RESISTOR = (11.5, 18.05)
LOADS = (13.5, 18.9)
LOAD_PITCH = 2.0


def resistor_reach(length):
    """Half the poly length of a poly_resistor, heads included."""
    return length / 2 + 2.08


def edge_pin(drawing, pins, name, side, y):
    """An m2 landing on the left or right edge, labelled, its centre given as the pin."""
    x1 = 0.0 if side == "left" else RX_WIDTH - RX_PIN
    drawing.box("m2", x1, y - RX_PIN / 2, x1 + RX_PIN, y + RX_PIN / 2)
    x, y = round(x1 + RX_PIN / 2, 3), round(y, 3)
    drawing.label("m2", name, x, y)
    pins[name] = (x, y, "m2")


def rails(drawing, pins):
    drawing.box("boundary", 0, 0, RX_WIDTH, RX_HEIGHT)
    for name, y in (("vss", RX_VSS_Y), ("vdd", RX_VDD_Y)):
        drawing.box("m1", 0, y - RX_RAIL / 2, RX_WIDTH, y + RX_RAIL / 2)
        drawing.label("m1", name, RX_WIDTH / 2, y)
        pins[name] = (RX_WIDTH / 2, y, "m1")
    tap(drawing, "p", 0.3, RX_WIDTH - 0.3, RX_VSS_Y)


# devices

def nbias_row(drawing, x, y):
    """Sinks interleaved ABBA, then the CML tail: all twelve nbias units on one diffusion so they match."""
    nets = ["vss", "fold_p", "vss", "fold_n", "vss", "fold_n", "vss", "fold_p", "vss",
            "cml_tail", "vss", "cml_tail", "vss"]
    strips, straps = mos(drawing, "n", 2, 1, nets, ["nbias"] * 12, x, y)
    join(drawing, strips, "vss", RX_VSS_Y)
    bars = {}
    for index, net in enumerate(("fold_p", "fold_n", "cml_tail")):
        bars[net] = y + 0.5 * (index + 1)
        join(drawing, strips, net, bars[net], "m2")
    return strips, bars, straps["nbias"]


def offset_branch(layout, name, source_width):
    """Offset source and switch in a cell of their own, the source's vss strip on the left.

    The training branch and its dummy both come from here and are placed as mirror images.
    """
    drawing = Drawing(layout, name)
    source, source_straps = mos(drawing, "n", source_width, 1, ["vss", "node"], ["bias"], 0, 0)
    switch, switch_straps = mos(drawing, "n", 1, 0.15, ["node", "fold"], ["gate"], 1.85, 0, sides={"gate": "top"})
    drawing.box("nsdm", source[1].x1, -0.125, switch[0].x2, source_width + 0.125)
    drawing.box("m1", source[1].x1, 0.3, switch[0].x2, 0.53)
    points = {"vss": (source[0].x, source[0].y1), "fold": (switch[1].x, 0.0),
              "bias": source_straps["bias"], "gate": switch_straps["gate"]}
    return drawing.cell, points


def input_pair(drawing, x, y):
    """A A B B B B A A with w=10 fingers in a well of its own, tied to common by a tap on the left."""
    strips, straps = mos(
        drawing, "p", 10, 0.15,
        ["common", "fold_n", "common", "fold_p", "common", "fold_p", "common", "fold_n", "common"],
        ["dqs_t", "dqs_t", "dqs_c", "dqs_c", "dqs_c", "dqs_c", "dqs_t", "dqs_t"],
        x, y, sides={"dqs_t": "bottom", "dqs_c": "top"})
    bars = {"fold_p": y + 0.7, "fold_n": y + 1.2, "common": y + 9.3}
    for net, level in bars.items():
        join(drawing, strips, net, level, "m2")

    right = strips[-1].x2 + 0.03
    drawing.box("nwell", x - 1.1, y - 0.18, right + 0.2, y + 10.18)
    tap(drawing, "n", x - 0.9, x - 0.3, y + 5)
    drawing.box("m1", x - 0.5, y + 5 - 0.145, strips[0].x2, y + 5 + 0.145)
    return bars, straps


def tail_row(drawing, x, y):
    """Three tail units and the cascode bias source, four pbias units on one diffusion."""
    strips, straps = mos(drawing, "p", 4, 1, ["common", "vdd", "common", "vdd", "vcas"], ["pbias"] * 4, x, y)
    join(drawing, strips, "vdd", RX_VDD_Y)
    common = y + 0.6
    join(drawing, strips, "common", common, "m2")
    drawing.box("nwell", x - 0.6, y - 0.2, strips[-1].x2 + 0.6, RX_HEIGHT - 0.015)
    tap(drawing, "n", x - 0.4, strips[-1].x2 + 0.4, RX_VDD_Y)
    return strips[-1], common, straps["pbias"]


def cascodes(drawing, positions, y):
    """Identical copies, their gate straps joined in poly."""
    pair, straps = {}, {}
    for side, x in zip(("p", "n"), positions):
        pair[side], ends = mos(drawing, "n", 4, 0.15, [f"fold_{side}", f"first_{side}"], ["vcas"], x, y)
        straps[side] = ends["vcas"]
    strap_y = straps["p"][1]
    left, right = positions[0] + SD + 0.1, positions[1] - 0.55
    drawing.box("poly", left, strap_y - 0.165, right, strap_y + 0.165)
    drawing.box("npc", left, strap_y - 0.185, right, strap_y + 0.185)
    return pair, straps["p"]


def load_bank(drawing, x, y):
    """First loads then output loads, side by side, tops on vdd.

    One rpm and one psdm cover the whole bank, because the gaps between the resistors are under their spacing.
    """
    heads = {}
    for index, net in enumerate(("first_p", "first_n", "rx_p", "rx_n")):
        centre = x + index * LOAD_PITCH
        bottom, top = poly_resistor(drawing, 1.41, 7.4, centre, y)
        drawing.box("m1", centre - 0.655, top[1], centre + 0.655, RX_VDD_Y)
        heads[net] = bottom
    reach = resistor_reach(7.4)
    last = x + 3 * LOAD_PITCH
    drawing.box("rpm", x - 0.905, y - reach - 0.2, last + 0.905, y + reach + 0.2)
    drawing.box("psdm", x - 0.815, y - reach - 0.11, last + 0.815, y + reach + 0.11)
    return heads


def bias_resistor(drawing, x, y, bank_x, bank_y):
    """cb_res beside the bank, its rpm bridged to the bank's because the gap is under the rpm spacing."""
    heads = poly_resistor(drawing, 0.35, 8, x, y)
    top = min(y + resistor_reach(8), bank_y + resistor_reach(7.4)) + 0.2
    bottom = max(y - resistor_reach(8), bank_y - resistor_reach(7.4)) - 0.2
    drawing.box("rpm", x, bottom, bank_x - 0.905, top)
    return heads


def cml_pair(drawing, x, y):
    """A B B A on one diffusion, sharing the two tail strips."""
    strips, straps = mos(drawing, "n", 2, 0.15, ["rx_n", "cml_tail", "rx_p", "cml_tail", "rx_n"],
                         ["first_p", "first_n", "first_n", "first_p"], x, y,
                         sides={"first_p": "bottom", "first_n": "top"})
    levels = {"cml_tail": y + 0.5, "rx_p": y + 1.0, "rx_n": y + 1.5}
    join(drawing, strips, "cml_tail", levels["cml_tail"], "m2")
    join(drawing, strips, "rx_n", levels["rx_n"], "m2")
    via(drawing, "m1", "m2", strips[2].x, levels["rx_p"])
    starts = {"rx_p": strips[2].x, "rx_n": strips[4].x}
    return levels, starts, straps


def draw_rx(layout):
    drawing = Drawing(layout, RX_CELL)
    pins = {}
    rails(drawing, pins)

    # nbias row along the bottom rail
    row_x, row_y = NBIAS_ROW
    row, row_bars, (nbias_x, nbias_y) = nbias_row(drawing, row_x, row_y)

    # offset branch and dummy, mirror images about strip 3 of the nbias row
    # Their outer vss strips sit right over vss strips 0 and 6 of the row.
    axis = row[3].x
    offset_cell, offset = offset_branch(layout, f"{RX_CELL}_offset", 1.8)
    dummy_cell, dummy = offset_branch(layout, f"{RX_CELL}_dummy", 2.0)
    drawing.place(offset_cell, row_x, BRANCH_Y)
    drawing.place(dummy_cell, 2 * axis - row_x, BRANCH_Y, mirror=True, rotate=180)
    offset = {name: (row_x + x, BRANCH_Y + y) for name, (x, y) in offset.items()}
    dummy = {name: (2 * axis - row_x - x, BRANCH_Y + y) for name, (x, y) in dummy.items()}

    for branch in (offset, dummy):
        vss_x, vss_top = branch["vss"]
        drawing.box("m1", vss_x - 0.115, row[0].y2 - 0.1, vss_x + 0.115, vss_top + 0.3)
        bias_x, bias_y = branch["bias"]
        via(drawing, "li", "m3", bias_x, bias_y)
        via(drawing, "li", "m3", bias_x, nbias_y)
        drawing.wire("m3", [(bias_x, nbias_y), (bias_x, bias_y)])
    drawing.wire("m2", [(RX_PIN, nbias_y), (nbias_x, nbias_y)], RX_SIGNAL)
    edge_pin(drawing, pins, "nbias", "left", nbias_y)

    # train pin
    train_x, gate_y = offset["gate"]
    via(drawing, "li", "m2", train_x, gate_y)
    drawing.wire("m2", [(RX_PIN, gate_y), (train_x, gate_y)], RX_SIGNAL)
    edge_pin(drawing, pins, "train", "left", gate_y)

    # dummy switch held off
    dummy_gate_x = dummy["gate"][0]
    dummy_vss_x = dummy["vss"][0]
    via(drawing, "li", "m2", dummy_gate_x, gate_y)
    via(drawing, "m1", "m2", dummy_vss_x, gate_y)
    drawing.wire("m2", [(dummy_gate_x, gate_y), (dummy_vss_x, gate_y)], RX_SIGNAL)

    # input pair
    pair_x, pair_y = INPUT_PAIR
    pair_bars, pair_straps = input_pair(drawing, *INPUT_PAIR)

    # dqs_t and dqs_c pins side by side, level with the middle of the pair
    dqs_x = pair_x - 0.9
    dqs_t_y, dqs_c_y = pair_y + 4.6, pair_y + 5.4
    strap_x, strap_y = pair_straps["dqs_t"]
    via(drawing, "li", "m2", strap_x, strap_y)
    drawing.wire("m2", [(strap_x, strap_y), (dqs_x, strap_y), (dqs_x, dqs_t_y), (RX_PIN, dqs_t_y)], RX_SIGNAL)
    edge_pin(drawing, pins, "dqs_t", "left", dqs_t_y)
    strap_x, strap_y = pair_x + 1.45, pair_straps["dqs_c"][1]
    via(drawing, "li", "m2", strap_x, strap_y)
    drawing.wire("m2", [(strap_x, strap_y), (dqs_x, strap_y), (dqs_x, dqs_c_y), (RX_PIN, dqs_c_y)], RX_SIGNAL)
    edge_pin(drawing, pins, "dqs_c", "left", dqs_c_y)

    # fold nodes from the pair down to the sinks, with lines across to the branches and cascodes
    fold_lines = {"fold_p": BRANCH_Y + 0.27, "fold_n": BRANCH_Y + 0.75}
    trunks = {"fold_p": pair_x + 1.6, "fold_n": pair_x + 3.2}
    fold_n_strip = [strip for strip in row if strip.net == "fold_n"][0]
    drawing.box("m2", trunks["fold_n"] - 0.1, row_bars["fold_n"] - 0.1, fold_n_strip.x1, row_bars["fold_n"] + 0.1)
    for net, x in trunks.items():
        for y in (row_bars[net], fold_lines[net], pair_bars[net]):
            via(drawing, "m2", "m3", x, y)
        drawing.wire("m3", [(x, row_bars[net]), (x, pair_bars[net])])
    via(drawing, "m1", "m2", offset["fold"][0], fold_lines["fold_p"])
    via(drawing, "m1", "m2", dummy["fold"][0], fold_lines["fold_n"])

    # tail row under the vdd rail, common down to the pair
    tail_x, tail_y = TAIL_ROW
    vcas_strip, tail_common, (pbias_x, pbias_y) = tail_row(drawing, tail_x, tail_y)
    common_x = pair_x + 2.0
    via(drawing, "m2", "m3", common_x, pair_bars["common"])
    via(drawing, "m2", "m3", common_x, tail_common)
    drawing.wire("m3", [(common_x, pair_bars["common"]), (common_x, tail_common)])
    via(drawing, "li", "m2", pbias_x, pbias_y)
    drawing.wire("m2", [(RX_PIN, pbias_y), (pbias_x, pbias_y)], RX_SIGNAL)
    edge_pin(drawing, pins, "pbias", "left", pbias_y)

    # cascodes fed by the fold lines
    cascode, (vcas_x, vcas_y) = cascodes(drawing, CASCODES, CASCODE_Y)
    for side in ("p", "n"):
        source = cascode[side][0]
        line = fold_lines[f"fold_{side}"]
        drawing.box("m1", source.x1, line - 0.16, source.x2, source.y1 + 0.1)
        via(drawing, "m1", "m2", source.x, line)
        drawing.wire("m2", [(trunks[f"fold_{side}"], line), (source.x, line)], RX_SIGNAL)

    # loads, with the bias resistor on their left
    heads = load_bank(drawing, *LOADS)
    bias_heads = bias_resistor(drawing, *BIAS_RESISTOR, *LOADS)

    # cascode bias diode under the bias resistor
    # The diode sits 0.3 left of the vcas trunk to keep 0.525 from the resistor's rpm.
    diode_y = 12.0
    diode, diode_straps = mos(drawing, "n", 0.8, 0.15, ["vcas", "cb_foot"], ["vcas"], vcas_x - 0.3 - SD / 2, diode_y)
    gate_x, gate_y = diode_straps["vcas"]
    via(drawing, "li", "m1", gate_x, gate_y)
    drawing.box("m1", gate_x - 0.115, gate_y - 0.115, diode[0].x2, gate_y + 0.115)
    drawing.box("m1", diode[0].x1, gate_y - 0.115, diode[0].x2, diode[0].y1 + 0.1)
    drawing.box("m1", diode[1].x1, diode_y + 0.3, bias_heads[0][0], diode_y + 0.53)

    # bias resistor foot to the vss rail
    foot_x, foot_y = bias_heads[1]
    via(drawing, "m1", "m3", foot_x, foot_y)
    via(drawing, "m1", "m3", foot_x, RX_VSS_Y)
    drawing.wire("m3", [(foot_x, RX_VSS_Y), (foot_x, foot_y)])

    # vcas from the bias source to the diode and the cascode gates
    vcas_top = tail_y + 1.0
    via(drawing, "m1", "m2", vcas_strip.x, vcas_top)
    via(drawing, "m2", "m3", vcas_x, vcas_top)
    drawing.wire("m2", [(vcas_strip.x, vcas_top), (vcas_x, vcas_top)], RX_SIGNAL)
    jog_y = diode_y + 0.6
    via(drawing, "m1", "m2", diode[0].x, jog_y)
    via(drawing, "m2", "m3", vcas_x, jog_y)
    drawing.wire("m2", [(diode[0].x, jog_y), (vcas_x, jog_y)], 0.37)
    via(drawing, "li", "m3", vcas_x, vcas_y)
    drawing.wire("m3", [(vcas_x, vcas_y), (vcas_x, vcas_top)])

    # CML pair under its loads, tail from the nbias row
    cml_levels, cml_starts, cml_straps = cml_pair(drawing, *CML_PAIR)
    tail_trunk = CML_PAIR[0] + 1.05
    via(drawing, "m2", "m3", tail_trunk, cml_levels["cml_tail"])
    via(drawing, "m2", "m3", tail_trunk, row_bars["cml_tail"])
    drawing.wire("m3", [(tail_trunk, row_bars["cml_tail"]), (tail_trunk, cml_levels["cml_tail"])])

    # outputs straight out to the right edge, loads dropped onto them
    for net in ("rx_p", "rx_n"):
        y = cml_levels[net]
        drawing.wire("m2", [(cml_starts[net], y), (RX_WIDTH - RX_PIN, y)], RX_SIGNAL)
        x, head_y = heads[net]
        via(drawing, "m1", "m3", x, head_y)
        via(drawing, "m2", "m3", x, y)
        drawing.wire("m3", [(x, y), (x, head_y)])
        edge_pin(drawing, pins, net, "right", y)

    # first_p: cascode drain, load and CML gate
    first_x, first_y = cml_straps["first_p"]
    drain = cascode["p"][1]
    level = CASCODE_Y + 3.5
    via(drawing, "m1", "m2", drain.x, level)
    drawing.wire("m2", [(drain.x, level), (first_x, level)], RX_SIGNAL)
    via(drawing, "li", "m3", first_x, first_y)
    via(drawing, "m2", "m3", first_x, level)
    via(drawing, "m1", "m3", *heads["first_p"])
    drawing.wire("m3", [(first_x, first_y), heads["first_p"]])

    # first_n: cascode drain, load and CML gate
    first_x = heads["first_n"][0]
    first_y = cml_straps["first_n"][1]
    drain = cascode["n"][1]
    drawing.box("m1", drain.x1, drain.y2 - 0.1, drain.x2, first_y + 0.16)
    via(drawing, "m1", "m2", drain.x, first_y)
    drawing.wire("m2", [(drain.x, first_y), (first_x, first_y)], RX_SIGNAL)
    via(drawing, "li", "m3", first_x, first_y)
    via(drawing, "m1", "m3", *heads["first_n"])
    drawing.wire("m3", [(first_x, first_y), heads["first_n"]])

    # substrate tap for the CML pair, the cascodes and the diode
    tap_y = BRANCH_Y + 0.15
    tap(drawing, "p", CASCODES[1] + 0.8, RX_WIDTH - 0.4, tap_y)
    for strip in (row[10], row[12]):
        drawing.box("m1", strip.x1, strip.y2 - 0.1, strip.x2, tap_y)

    return drawing, pins


# converter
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
LOAD_X = 0.8
PAIR_X = 1.68
TAIL_X = 1.505
INVERTER_X = 8.4
GROUP_AXIS = INVERTER_X + 1.6
TIE_X = INVERTER_X - 1.4
DRIVER_X = 14.6
RIGHT = DRIVER_X + 2.2

# strap centres: a top strap sits 0.505 above its diffusion, a bottom strap 0.505 below
N_STRAP_Y = INVERTER_N_TOP + 0.505
P_STRAP_Y = LOAD_Y - 0.505
LOAD_TOP_STRAP_Y = LOAD_Y + 6 + 0.505

# cross-coupled nets, inside the N and the P rows
B_B_Y = INVERTER_N_TOP - 0.2
A_B_Y = LOAD_Y + 0.3


def mirrored(x):
    return 2 * GROUP_AXIS - x


# inverter, N row under P row with the gate straps joined by li

def inverter_cell(layout, name, wp, wn, fingers=1):
    """Returns the cell and its local points: drain x, gate contact ends on the N and P straps."""
    drawing = Drawing(layout, name)
    n_width = wn / fingers
    p_width = wp / fingers
    if fingers == 1:
        n_nets, p_nets = ["out", "vss"], ["out", "vdd"]
    else:
        n_nets, p_nets = ["vss", "out", "vss"], ["vdd", "out", "vdd"]
    n_strips, n_straps = mos(drawing, "n", n_width, 0.15, n_nets, ["in"] * fingers, 0, INVERTER_N_TOP - n_width,
                             sides={"in": "top"})
    p_strips, p_straps = mos(drawing, "p", p_width, 0.15, p_nets, ["in"] * fingers, 0, LOAD_Y,
                             sides={"in": "bottom"})
    drawing.box("li", 0.305, N_STRAP_Y - 0.085, 0.475, P_STRAP_Y + 0.085)

    n_drain = [strip for strip in n_strips if strip.net == "out"][0]
    p_drain = [strip for strip in p_strips if strip.net == "out"][0]
    drawing.box("m1", n_drain.x1, n_drain.y1, n_drain.x2, p_drain.y2)

    join(drawing, n_strips, "vss", LOCAL_VSS_Y)
    join(drawing, p_strips, "vdd", CONV_VDD_Y)
    return drawing, {"drain": n_drain.x, "gate_n": n_straps["in"], "gate_p": p_straps["in"]}


# NMOS mirror, diode and pull-down sharing one source strip

def mirror_cell(layout, name):
    drawing = Drawing(layout, name)
    strips, _ = mos(drawing, "n", 1, 0.15, ["pull", "vss", "diode"], ["diode", "diode"], 0, MIRROR_Y,
                    sides={"diode": "top"})
    diode = join(drawing, strips, "diode", MIRROR_Y + 1.505)[0]
    via(drawing, "li", "m1", diode.x, MIRROR_Y + 1.505)
    join(drawing, strips, "vss", CONV_VSS_Y)
    join(drawing, strips, "vss", LOCAL_VSS_Y)
    return drawing, {"pull": strips[0].x, "diode": strips[2].x}


def bare_drain(drawing, strip):
    """Takes the metal 1 and its contacts off a finger strip, leaving the strip in li."""
    area = db.Region(db.DBox(strip.x1, strip.y1, strip.x2, strip.y2).to_itype(drawing.layout.dbu))
    for layer in ("m1", "mcon"):
        shapes = drawing.cell.shapes(drawing.layout.layer(*LAYERS[layer]))
        kept = db.Region(shapes) - area
        shapes.clear()
        shapes.insert(kept)


def left_pin(drawing, name, x, y):
    """Metal 1 from (x, y) to a metal 2 landing on the left edge."""
    drawing.wire("m1", [(x, y), (0.2, y)])
    via(drawing, "m1", "m2", 0.2, y)
    drawing.box("m2", 0, y - 0.16, 0.4, y + 0.16)
    drawing.label("m2", name, 0.2, y)
    return (0.2, y, "m2")


def draw_conv(layout):
    drawing = Drawing(layout, "strobe_gate_conv")
    pins = {}

    # rails and body ties
    drawing.box("m1", 0, CONV_VSS_Y - CONV_RAIL / 2, RIGHT, CONV_VSS_Y + CONV_RAIL / 2)
    tap(drawing, "p", 0.3, RIGHT - 0.3, CONV_VSS_Y)
    drawing.box("m1", 0, CONV_VDD_Y - CONV_RAIL / 2, RIGHT, CONV_VDD_Y + CONV_RAIL / 2)
    tap(drawing, "n", 0.3, RIGHT - 0.3, CONV_VDD_Y)
    drawing.box("nwell", 0, LOAD_Y - 0.18, RIGHT, CONV_VDD_Y + 0.385)
    drawing.label("m1", "vss", RIGHT / 2, CONV_VSS_Y)
    drawing.label("m1", "vdd", RIGHT / 2, CONV_VDD_Y)
    pins["vss"] = (RIGHT / 2, CONV_VSS_Y, "m1")
    pins["vdd"] = (RIGHT / 2, CONV_VDD_Y, "m1")

    # tail, m=3 as three fingers
    tail_strips, tail_straps = mos(drawing, "n", 2, 1, ["vss", "tail", "vss", "tail"], ["nbias"] * 3, TAIL_X, TAIL_Y)
    join(drawing, tail_strips, "vss", CONV_VSS_Y)
    join(drawing, tail_strips, "tail", TAIL_BAR_Y)
    nbias_x, nbias_y = tail_straps["nbias"]
    via(drawing, "li", "m1", nbias_x, nbias_y)
    pins["nbias"] = left_pin(drawing, "nbias", nbias_x, nbias_y)

    # Input pair, common centroid, each side four 1 um fingers for its 4 um. in_p takes the outer fingers and
    # in_n the inner ones, so that every drain strip lies between two fingers of its own side.
    pair_nets = ["tail", "d_p", "tail", "d_n", "tail", "d_n", "tail", "d_p", "tail"]
    pair_gates = ["in_p", "in_p", "in_n", "in_n", "in_n", "in_n", "in_p", "in_p"]
    pair_strips, pair_straps = mos(drawing, "nlvt", 1, 0.15, pair_nets, pair_gates, PAIR_X, PAIR_Y,
                                   sides={"in_p": "bottom", "in_n": "top"})
    join(drawing, pair_strips, "tail", TAIL_BAR_Y)
    in_p_x, in_p_y = pair_straps["in_p"]
    via(drawing, "li", "m1", in_p_x, in_p_y)
    pins["in_p"] = left_pin(drawing, "in_p", in_p_x, in_p_y)

    # in_n leaves from the near end of its strap, so both inputs reach the left edge
    in_n_x = pair_strips[2].x2 + 0.03 + 0.25
    in_n_y = pair_straps["in_n"][1]
    via(drawing, "li", "m1", in_n_x, in_n_y)
    pins["in_n"] = left_pin(drawing, "in_n", in_n_x, in_n_y)

    # PMOS loads, each nf=2 device as two 6 um fingers. The row is point symmetric: turned half a turn it
    # maps every a side device onto its b side twin, and d_p onto d_n.
    load_nets = ["vdd", "d_p", "vdd", "mirror_a", "vdd", "a", "vdd", "b", "vdd", "mirror_b", "vdd", "d_n", "vdd"]
    load_gates = ["d_p", "d_p", "d_n", "d_n", "d_p", "d_p", "d_n", "d_n", "d_p", "d_p", "d_n", "d_n"]
    load_strips, _ = mos(drawing, "p", 6, 0.15, load_nets, load_gates, LOAD_X, LOAD_Y,
                         sides={"d_p": "bottom", "d_n": "top"})
    join(drawing, load_strips, "vdd", CONV_VDD_Y)
    load = {strip.net: strip.x for strip in load_strips if strip.net != "vdd"}

    # The a, b and mirror drains stay in li. Their metal 1 strips coupled about 1 fF each to the vdd strips
    # beside them, which slowed the converter at the slow corner.
    for strip in load_strips:
        if strip.net in ("a", "b", "mirror_a", "mirror_b"):
            bare_drain(drawing, strip)

    # diode loads, drains to their own gate straps
    diode_p = join(drawing, load_strips, "d_p", P_STRAP_Y)[0]
    via(drawing, "li", "m1", diode_p.x, P_STRAP_Y)
    diode_n = join(drawing, load_strips, "d_n", LOAD_TOP_STRAP_Y)[0]
    via(drawing, "li", "m1", diode_n.x, LOAD_TOP_STRAP_Y)

    # pair drains up to the diodes
    d_p_level, d_n_level = PAIR_Y + 0.25, PAIR_Y + 0.75
    d_p_drains = join(drawing, pair_strips, "d_p", d_p_level, "m2")
    d_n_drains = join(drawing, pair_strips, "d_n", d_n_level, "m2")
    for x, level, end in ((load["d_p"], d_p_level, d_p_drains[0].x), (load["d_n"], d_n_level, d_n_drains[-1].x)):
        drawing.wire("m2", [(end, level), (x, level), (x, LOAD_Y + 0.5)], 0.2)
        via(drawing, "m1", "m2", x, LOAD_Y + 0.5)

    # inverters: tie_ba and inv_a, then their mirror copies inv_b and tie_ab; driver w=4/2 in two fingers
    inverter, inverter_points = inverter_cell(layout, "strobe_gate_conv_inverter", 2.4, 1.2)
    tie, tie_points = inverter_cell(layout, "strobe_gate_conv_tie", 0.6, 0.42)
    drawing.place(tie.cell, TIE_X, 0)
    drawing.place(inverter.cell, INVERTER_X, 0)
    drawing.place(inverter.cell, mirrored(INVERTER_X), 0, mirror=True, rotate=180)
    drawing.place(tie.cell, mirrored(TIE_X), 0, mirror=True, rotate=180)
    driver, driver_points = inverter_cell(layout, "strobe_gate_conv_driver", 4, 2, fingers=2)
    drawing.place(driver.cell, DRIVER_X, 0)

    # NMOS mirrors, b a mirror copy of a, pull-down drains in line with the inverter inputs
    mirror, mirror_points = mirror_cell(layout, "strobe_gate_conv_mirror")
    inverter_a_gate = INVERTER_X + inverter_points["gate_p"][0]
    mirror_x = inverter_a_gate - mirror_points["pull"]
    drawing.place(mirror.cell, mirror_x, 0)
    drawing.place(mirror.cell, mirrored(mirror_x), 0, mirror=True, rotate=180)

    # local vss for the inverter sources, the driver's also straight down to the rail
    drawing.box("m1", TIE_X + 0.47, LOCAL_VSS_Y - 0.115, DRIVER_X + 1.14, LOCAL_VSS_Y + 0.115)
    for x in (DRIVER_X + 0.145, DRIVER_X + 1.025):
        drawing.box("m1", x - 0.115, CONV_VSS_Y, x + 0.115, LOCAL_VSS_Y)

    # a_b: inv_a and tie_ba drains to the tie_ab and driver inputs
    tie_ab_gate = mirrored(TIE_X + tie_points["gate_p"][0])
    driver_gate = DRIVER_X + driver_points["gate_p"][0]
    for x in (TIE_X + tie_points["drain"], INVERTER_X + inverter_points["drain"]):
        via(drawing, "m1", "m2", x, A_B_Y)
    for x in (tie_ab_gate, driver_gate):
        via(drawing, "li", "m2", x, P_STRAP_Y)
        drawing.wire("m2", [(x, P_STRAP_Y), (x, A_B_Y)], 0.2)
    drawing.wire("m2", [(TIE_X + tie_points["drain"], A_B_Y), (driver_gate, A_B_Y)], 0.2)

    # b_b: inv_b and tie_ab drains to the tie_ba input
    tie_ba_gate = TIE_X + tie_points["gate_n"][0]
    b_b_drains = [mirrored(INVERTER_X + inverter_points["drain"]), mirrored(TIE_X + tie_points["drain"])]
    for x in b_b_drains:
        via(drawing, "m1", "m2", x, B_B_Y)
    via(drawing, "li", "m2", tie_ba_gate, N_STRAP_Y)
    drawing.wire("m2", [(tie_ba_gate, N_STRAP_Y), (tie_ba_gate, B_B_Y), (b_b_drains[-1], B_B_Y)], 0.2)

    # a, b, mirror_a, mirror_b from the loads: metal 2 across, metal 3 down. The a and b drops sit 3.9 um
    # apart to keep their coupling low. Each track height evens out its net's run across, so a and b come
    # out equal in length and the two mirror nets within 0.5 um.
    mirror_level = MIRROR_Y + 0.5
    routes = [
        ("b", 9.7, mirrored(inverter_a_gate), True),
        ("mirror_a", 10.95, mirror_x + mirror_points["diode"], False),
        ("mirror_b", 11.45, mirrored(mirror_x + mirror_points["diode"]), False),
        ("a", 12.7, inverter_a_gate, True),
    ]
    for net, level, x, gate in routes:
        via(drawing, "li", "m2", load[net], level)
        drawing.wire("m2", [(load[net], level), (x, level)], 0.2)
        via(drawing, "m2", "m3", x, level)
        drawing.wire("m3", [(x, level), (x, mirror_level)])
        via(drawing, "m1", "m3", x, mirror_level)
        if gate:
            via(drawing, "li", "m3", x, P_STRAP_Y)

    # One NPC band covers the strap channel between the N and P rows. The straps there are 0.26 apart,
    # which would leave NPC gaps under the 0.27 spacing rule.
    drawing.box("npc", LOAD_X - 0.65, N_STRAP_Y - 0.185, DRIVER_X + 1.82, P_STRAP_Y + 0.185)

    # output to the far edge
    out_x = DRIVER_X + driver_points["drain"]
    out_y = LOAD_Y + 1.0
    via(drawing, "m1", "m2", out_x, out_y)
    drawing.wire("m2", [(out_x, out_y), (RIGHT - 0.2, out_y)], 0.2)
    drawing.box("m2", RIGHT - 0.4, out_y - 0.16, RIGHT, out_y + 0.16)
    drawing.label("m2", "out", RIGHT - 0.2, out_y)
    pins["out"] = (RIGHT - 0.2, out_y, "m2")
    return drawing, pins


# phase select, companion and gating, kit standard cells
# companion delay
RESISTOR_LENGTH = 4.2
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
    [(0.0, TAP, None), (10.58, "inv_1", "delay_b"), (11.96, TAP, None), (12.42, "dfxtp_1", "sample_flop"),
     (19.78, "inv_1", "delay_a")],
    [(0.0, TAP, None), (10.12, TAP, None), (10.58, "inv_1", "clock_a"), (11.96, "inv_1", "clock_b")],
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


class Placed:
    """A kit cell in a row; point() turns a pin's local point into the block's coordinates."""

    def __init__(self, name, cell, x, row, lef):
        self.name, self.cell, self.x, self.row = name, cell, x, row
        self.width, self.pins = lef[cell]

    @property
    def flipped(self):
        return self.row % 2 == 1

    def point(self, pin, local_x, local_y):
        inside = any(x1 + MCON_MARGIN - 1e-6 <= local_x <= x2 - MCON_MARGIN + 1e-6
                     and y1 + MCON_MARGIN - 1e-6 <= local_y <= y2 - MCON_MARGIN + 1e-6
                     for x1, y1, x2, y2 in self.pins[pin])
        if not inside:
            raise ValueError(f"no contact fits on {self.name}.{pin} at {(local_x, local_y)}")
        bottom = self.row * ROW_HEIGHT
        y = bottom + ROW_HEIGHT - local_y if self.flipped else bottom + local_y
        return round(self.x + local_x, 3), round(y, 3)


# rows

def fill_gaps(cells, lef):
    """Fill cells in every gap of a row, so that wells and rails run through."""
    filled = []
    edge = 0.0
    for x, cell, name in sorted(cells) + [(ROW_WIDTH, None, None)]:
        sites = round((x - edge) / SITE)
        for fill, size in FILLS:
            while sites >= size:
                filled.append((edge, fill, None))
                edge += size * SITE
                sites -= size
        if cell is not None:
            filled.append((x, cell, name))
            edge = x + lef[cell][0]
    return filled


def place_rows(drawing, layout, lef):
    placed = {}
    for row, cells in enumerate(ROW_CELLS):
        for x, cell, name in fill_gaps(cells, lef):
            flipped = row % 2 == 1
            y = (row + 1) * ROW_HEIGHT if flipped else row * ROW_HEIGHT
            drawing.place(standard_cell(layout, KIT + cell), x, y, mirror=flipped)
            if name:
                placed[name] = Placed(name, cell, x, row, lef)
    return placed


# wiring

def contact(drawing, point, top="m2"):
    via(drawing, "li", top, *point, landing=False)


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


def riser_width(y1, y2):
    """A short riser is as wide as its pads, which would otherwise leave a notch between them."""
    return 0.26 if abs(y1 - y2) < 0.8 else WIDTH["m2"]


def to_trunk(drawing, y, points, ends=()):
    """Every pin up or down on m2 to one m3 trunk at height y."""
    for x, pin_y in points:
        contact(drawing, (x, pin_y))
        drawing.wire("m2", [(x, pin_y), (x, y)], width=riser_width(pin_y, y))
        drop(drawing, x, y)
    trunk(drawing, y, [x for x, _ in points], ends)


def local(drawing, points):
    """Two or more pins joined on m1, through the corners given between them."""
    contact(drawing, points[0], "m1")
    contact(drawing, points[-1], "m1")
    drawing.wire("m1", points)


def rise(drawing, lower, upper):
    """Two pins on one vertical m2 line."""
    contact(drawing, lower)
    contact(drawing, upper)
    drawing.wire("m2", [lower, upper])


def draw_logic(layout):
    drawing = Drawing(layout, "strobe_gate_logic")
    lef = read_lef({cell for row in ROW_CELLS for _, cell, _ in row} | {fill for fill, _ in FILLS})
    cells = place_rows(drawing, layout, lef)
    pins = {}

    def at(name, pin, local_x, local_y):
        return cells[name].point(pin, local_x, local_y)

    def edge_pin(port, x, y, layer="m3"):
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
    edge_pin("phase0", 0, track(4, 3))
    edge_pin("phase1", 0, track(4, 2))

    # code 3 and its complement down to the data select, in m1 lanes above and below the row's pins
    not_last = at("last_b", "Y", 0.95, 0.57)
    last_input = at("last", "A", 0.485, 1.2)
    contact(drawing, not_last)
    contact(drawing, last_input, "m1")
    drawing.wire("m1", [not_last, (last_input[0], not_last[1]), last_input])
    last = at("last", "Y", 0.965, 1.2)
    contact(drawing, last)
    for source, target, level in ((not_last, at("take_e0", "B", 0.22, 1.2), round(3 * ROW_HEIGHT + 0.74, 3)),
                                  (last, at("take_e180", "B", 0.22, 1.2), round(4 * ROW_HEIGHT - 0.68, 3))):
        drawing.wire("m2", [source, (source[0], level)])
        via(drawing, "m1", "m2", source[0], level)
        contact(drawing, target, "m1")
        drawing.wire("m1", [(source[0], level), (target[0], level), target])

    # one-hot selects straight down onto the nands
    picks = ["pick0", "pick1", "pick2", "pick3"]
    for index, pick in enumerate(picks):
        rise(drawing, at(pick, "B", 0.22, 1.2), at(f"sel{index}", "Y", 0.68, 0.6))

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
        edge_pin(phase, 0, track(3, levels[phase]))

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
        contact(drawing, target, "m1")
        drawing.wire("m1", [output, (output[0], level), (target[0], level), target])

    # gate flop
    clock = at("gate_clock", "Y", 0.69, 2.1)
    flop_clock = at("gate_flop", "CLK", 0.23, 1.3)
    jog = round(2 * ROW_HEIGHT + 2.16, 3)
    contact(drawing, clock)
    contact(drawing, flop_clock)
    drawing.wire("m2", [clock, (clock[0], jog), (flop_clock[0], jog), flop_clock])
    to_trunk(drawing, track(2, 1), [at("gate_flop", "D", 1.51, 0.9), at("gate_d", "Y", 0.7, 1.7)])
    to_trunk(drawing, track(2, 2), [at("take_e0", "A", 1.1, 1.2)], ends=[0])
    to_trunk(drawing, track(2, 3), [at("take_e180", "A", 1.1, 1.2)], ends=[0])

    # data select in nands, whose falling edge at ss_cold is half that of a mux2
    take_e0 = at("take_e0", "Y", 0.7, 1.7)
    take_e180 = at("take_e180", "Y", 0.7, 1.7)
    for point in (take_e0, take_e180):
        via(drawing, "li", "m1", *point, landing=False, along={"m1": "x"})
    first, second = at("gate_d", "A", 1.1, 1.2), at("gate_d", "B", 0.22, 1.2)
    contact(drawing, first, "m1")
    contact(drawing, second, "m1")
    drawing.wire("m1", [take_e180, (second[0], take_e180[1]), second])
    low = round(3 * ROW_HEIGHT + 0.46, 3)
    drawing.wire("m1", [take_e0, (take_e0[0], low), (first[0], low), first])
    edge_pin("e0", 0, track(2, 2))
    edge_pin("e180", 0, track(2, 3))
    local(drawing, [at("gate_flop", "Q", 7.19, 1.2), at("gate_buf1", "A", 0.27, 1.2)])
    local(drawing, [at("gate_buf1", "Y", 0.73, 1.2), at("gate_buf2", "A", 0.3, 1.2)])

    # gate_open to the edge, the companion clock and the gating nand
    gate_open = at("gate_buf2", "Y", 0.945, 0.815)
    clock_a_input = at("clock_a", "A", 0.485, 1.2)
    nand_b = at("nand", "B", 0.3, 1.2)
    rise(drawing, clock_a_input, gate_open)
    to_trunk(drawing, track(2, 0), [gate_open, nand_b], ends=[LOGIC_WIDTH])
    edge_pin("gate_open", LOGIC_WIDTH, track(2, 0))

    # gating, strobe in and gated out on the top edge side by side
    nand_a = at("nand", "A", 2.75, 1.2)
    strobe_y = track(4, 2)
    to_trunk(drawing, strobe_y, [nand_a], ends=[RESISTOR_X])
    strobe_x = 17.8  # next to gated
    drawing.box("m3", strobe_x - TRUNK / 2, strobe_y, strobe_x + TRUNK / 2, TOP + LOGIC_RAIL)
    edge_pin("strobe", strobe_x, TOP + LOGIC_RAIL)
    nand_y = at("nand", "Y", 3.2, 0.72)
    drive_a = at("drive", "A", 1.0, 1.2)
    local(drawing, [nand_y, (drive_a[0], nand_y[1]), drive_a])
    gated = at("drive", "Y", 1.685, 2.0)
    contact(drawing, gated)
    drawing.wire("m2", [gated, (gated[0], TOP + LOGIC_RAIL)], width=0.3)
    edge_pin("gated", gated[0], TOP + LOGIC_RAIL, "m2")

    # companion clock
    local(drawing, [at("clock_a", "Y", 0.935, 1.2), at("clock_b", "A", 0.485, 1.2)])
    rise(drawing, at("sample_flop", "CLK", 0.35, 1.3), at("clock_b", "Y", 0.81, 2.05))

    # delay RC
    # The resistor stands beside the rows, its upper head under the strobe trunk and its lower head level with
    # delay_a, and the MIM sits level with the lower head, so delay_rc stays short.
    middle = LOWER_HEAD_Y + RESISTOR_LENGTH / 2 + 1.0
    lower_head, upper_head = poly_resistor(drawing, 0.35, RESISTOR_LENGTH, RESISTOR_X, middle)
    via(drawing, "m1", "m3", *upper_head)
    drawing.wire("m3", [(RESISTOR_X, strobe_y), upper_head])
    delay_rc = at("delay_a", "A", 0.485, 1.2)
    contact(drawing, delay_rc, "m1")
    drawing.wire("m1", [delay_rc, (RESISTOR_X, delay_rc[1]), lower_head])
    mim_y = MIM_Y
    top_plate, bottom_plate = mim(drawing, MIM_WIDTH, MIM_LENGTH, MIM_X, mim_y)
    via(drawing, "m1", "m4", *lower_head)
    drawing.wire("m4", [lower_head, (top_plate[0], lower_head[1]), top_plate])
    via(drawing, "m2", "m3", *bottom_plate)
    drawing.wire("m2", [bottom_plate, (bottom_plate[0], 0)])
    via(drawing, "m1", "m2", bottom_plate[0], 0)

    # sample flop
    delay_b = at("delay_a", "Y", 0.885, 0.6)
    delay_b_input = at("delay_b", "A", 0.485, 1.2)
    contact(drawing, delay_b)
    contact(drawing, delay_b_input)
    drawing.wire("m2", [delay_b, (delay_b_input[0], delay_b[1]), delay_b_input])
    sample_d = at("delay_b", "Y", 0.885, 0.6)
    sample_input = at("sample_flop", "D", 1.51, 0.8)
    local(drawing, [sample_d, (sample_input[0], sample_d[1]), sample_input])
    to_trunk(drawing, track(1, 2), [at("sample_flop", "Q", 7.05, 2.0)], ends=[LOGIC_WIDTH])
    edge_pin("gate_sample", LOGIC_WIDTH, track(1, 2))

    # supplies: block rails on the outer rows, m2 straps joining the inner rails
    drawing.box("m1", 0, -LOGIC_RAIL, LOGIC_WIDTH, LOGIC_RAIL)
    drawing.box("m1", 0, TOP - LOGIC_RAIL, LOGIC_WIDTH, TOP + LOGIC_RAIL)
    for strap_x, first in ((VSS_STRAP_X, 0), (VDD_STRAP_X, 1)):
        rails = [row * ROW_HEIGHT for row in range(first, ROWS + 1, 2)]
        drawing.wire("m2", [(strap_x, rails[0]), (strap_x, rails[-1])], width=0.3)
        for rail in rails:
            via(drawing, "m1", "m2", strap_x, rail)
    edge_pin("vss", LOGIC_WIDTH / 2, 0, "m1")
    edge_pin("vdd", LOGIC_WIDTH / 2, TOP, "m1")
    return drawing, pins


# block

RX_AT = (0.0, -0.05)          # lowers the receiver's vss rail to the converter's
CONV_AT = (25.0, 0.0)
LOGIC_AT = (45.4, 0.35)
TOP_EDGE = 26.0
BOTTOM_EDGE = -1.6
SIGNAL_WIDTH = 0.2


def placed(pins, origin):
    return {name: (x + origin[0], y + origin[1], layer) for name, (x, y, layer) in pins.items()}


def port(drawing, name, layer, x, y):
    """A port label on a stub of top-level metal, so that the block's ports are in its top cell."""
    pad(drawing, layer, x, y, WIDTH[layer], WIDTH[layer])
    drawing.label(layer, name, x, y)


def draw_block(layout):
    block = Drawing(layout, "strobe_gate")
    rx_cell, rx = draw_rx(layout)
    conv_cell, conv = draw_conv(layout)
    logic_cell, logic = draw_logic(layout)
    block.place(rx_cell.cell, *RX_AT)
    block.place(conv_cell.cell, *CONV_AT)
    block.place(logic_cell.cell, *LOGIC_AT)
    rx, conv, logic = placed(rx, RX_AT), placed(conv, CONV_AT), placed(logic, LOGIC_AT)

    # receiver inputs and bias on the left edge
    for name in ("dqs_t", "dqs_c", "train", "pbias", "nbias"):
        x, y, _ = rx[name]
        block.wire("m2", [(x, y), (-0.3, y)], SIGNAL_WIDTH)
        port(block, name, "m2", -0.3, y)

    # nbias under the receiver to the converter
    _, nbias_y, _ = rx["nbias"]
    conv_x, conv_y, _ = conv["nbias"]
    block.wire("m2", [(-0.3, nbias_y), (-0.3, -1.0), (24.4, -1.0), (24.4, conv_y), (conv_x, conv_y)], SIGNAL_WIDTH)

    # Between receiver and converter the copy line's nets run to the top edge: rx_n left of rx_p, so that
    # neither crosses the other, and strobe_p left of strobe_n for the same reason.
    for name, track in (("rx_n", 21.5), ("rx_p", 22.0)):
        x, y, _ = rx[name]
        block.wire("m2", [(x, y), (track, y), (track, TOP_EDGE)], SIGNAL_WIDTH)
        port(block, name, "m2", track, TOP_EDGE)
    for name, pin, track in (("strobe_p", "in_p", 22.5), ("strobe_n", "in_n", 23.0)):
        x, y, _ = conv[pin]
        block.wire("m2", [(x, y), (track, y), (track, TOP_EDGE)], SIGNAL_WIDTH)
        port(block, name, "m2", track, TOP_EDGE)

    # strobe from the converter over the logic to its gating cell
    x, y, _ = conv["out"]
    strobe_x, strobe_y, _ = logic["strobe"]
    block.wire("m2", [(x, y), (42.05, y), (42.05, 15.3)], SIGNAL_WIDTH)
    via(block, "m2", "m3", 42.05, 15.3, along={"m2": "y", "m3": "x"})
    block.wire("m3", [(42.05, 15.3), (strobe_x, 15.3), (strobe_x, strobe_y)])
    block.label("m3", "strobe", strobe_x, 15.3)

    # Phase-select inputs leave through the bottom edge, the highest pin on the leftmost track, so that no
    # m3 run from a pin meets another pin's m2 track.
    inputs = sorted(("phase0", "phase1", "ph0", "ph90", "ph180", "ph270", "e180", "e0"), key=lambda name: -logic[name][1])
    for index, name in enumerate(inputs):
        x, y, _ = logic[name]
        track = 42.55 + 0.35 * index
        block.wire("m3", [(x - 0.15, y), (track, y)], TRUNK)
        via(block, "m2", "m3", track, y, along={"m2": "y", "m3": "x"})
        block.wire("m2", [(track, y), (track, BOTTOM_EDGE)])
        port(block, name, "m2", track, BOTTOM_EDGE)

    # logic outputs
    x, y, _ = logic["gated"]
    block.wire("m2", [(x, y), (x, 15.9)], SIGNAL_WIDTH)
    port(block, "gated", "m2", x, 15.9)
    for name in ("gate_open", "gate_sample"):
        x, y, _ = logic[name]
        block.wire("m3", [(x, y), (x + 0.6, y)])
        port(block, name, "m3", x + 0.6, y)

    # supplies: the cells' rails joined in metal 1 across the gaps
    block.box("m1", 20.9, 0.05, 25.1, 0.65)
    block.box("m1", 41.7, 0.0, 45.5, 0.7)
    block.box("m1", 20.9, 24.25, 24.6, 24.85)
    block.box("m1", 24.0, 14.05, 24.6, 24.85)
    block.box("m1", 24.0, 14.05, 25.1, 14.75)
    block.box("m1", 41.7, 13.71, 45.5, 14.75)
    port(block, "vss", "m1", 23.0, 0.35)
    port(block, "vdd", "m1", 24.3, 20.0)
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
    arguments = sys.argv[1:]
    png = None
    if "--png" in arguments:
        index = arguments.index("--png")
        png = Path(arguments[index + 1])
        del arguments[index:index + 2]
    if len(arguments) != 1:
        sys.exit(__doc__)
    output = Path(arguments[0])
    output.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw_block(layout)
    layout.write(str(output))
    if png:
        plot(output, png)


if __name__ == "__main__":
    main()
