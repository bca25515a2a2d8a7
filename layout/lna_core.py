import math
import os
import sys
from pathlib import Path

import gdstk

# sizes, as in circuits/
# m1's fingers are 2.75 um wide, since the gate poly of 88 fingers contacted at both ends is
# 0.42 ohm against 1.7 ohm for 44 fingers of 5.5 um
M1_FINGERS, M1_W, M1_L = 88, 2.75, 0.3
# mr's fingers are narrower than m1's, so that m1 carries 52.8 times the reference
MR_W = 2.29
M2_FINGERS, M2_W, M2_L = 44, 3.0, 0.15
# shorted dummies each side of mr and mc, so that the diffusion past their gates gives the
# average finger's stress (mirror testbench)
MR_DUMMIES, MC_DUMMIES = 11, 7
CIN_SIDE, CIN_COUNT = 25.0, 4
CEX_SIDE = 2.9
CTUNE_SIDE = 10.0
CDAMP_W, CDAMP_L = 12.0, 32.0
COUT_SIDE = 38.0
CVG_SIDE = CVCAS_SIDE = 20.0
CTIME_SIDE = 36.0
CPRECHARGE_SIDE = 24.0
CDAMP2_SIDE = 30.0

# poly resistors: model, width, length, series segments
RDQ = ("high", 1.0, 12.0, 1)
RDAMP = ("generic", 2.0, 4.1, 1)
RDAMP2 = ("generic", 2.0, 8.2, 1)
ROUT = ("generic", 4.9, 2.0, 1)
RBOOST = ("high", 0.35, 20.0, 2)
RSHIFT = ("high", 0.35, 40.0, 2)
RCAS = ("high", 1.0, 30.0, 2)
# one segment, since two xhigh_po bodies in series upset the operating point under mismatch
RFEED = ("xhigh", 0.35, 13.6, 1)
RTIME = ("high", 0.35, 300.0, 12)
RPRECHARGE = ("high", 0.35, 230.0, 10)

# supply decoupling, in pairs of finger rows on a shared gate bar
DEC_PAIRS, DEC_FINGERS, DEC_W, DEC_L = 5, 22, 11.3, 4.0
DEC_CAP_END = 11.2    # height of the outer mim rows
RDEC_W, RDEC_L, RDEC_COLUMNS = 110.0, 4.5, 4
TAP_RAIL = 0.5

# bias and start-up transistors: name, width, length, drain, gate, source
BIAS_NFETS = [
    ("inv_en_n", 0.84, 0.15, "enb", "en", "vss"),
    ("inv_buf_n", 0.84, 0.15, "enbuf", "enb", "vss"),
    ("off_vg", 1.0, 0.15, "vg", "enb", "vss"),
    ("off_vcas", 1.0, 0.15, "vcas", "enb", "vss"),
    ("off_iref", 1.0, 0.15, "iref", "enb", "vss"),
    ("reset", 1.0, 0.15, "ramp", "enb", "vss"),
    ("preset", 1.0, 0.15, "pramp", "enb", "vss"),
    ("late_n", 0.42, 1.0, "late", "ramp", "vss"),
    ("done_n", 0.42, 0.15, "done", "late", "vss"),
    ("early_n", 0.42, 1.0, "early", "pramp", "vss"),
    ("byp_n1", 0.84, 0.15, "bypass", "enbuf", "byp_stack"),
    ("byp_n2", 0.84, 0.15, "byp_stack", "done", "vss"),
    ("bypass_inv_n", 0.42, 0.15, "bypass_b", "bypass", "vss"),
    ("pre_n1", 0.84, 0.15, "precharge_b", "enbuf", "pre_stack"),
    ("pre_n2", 0.84, 0.15, "pre_stack", "early", "vss"),
    ("sink_on", 4.0, 0.15, "sink", "early", "vss"),
]
# the boost sink, five fingers of mr's size as one device
SINK_FINGERS = [(f"sink_{k}", 2 * MR_W, M1_L, "vg", "vg", "sink") for k in range(5)]
BIAS_PFETS = [
    ("inv_en_p", 1.68, 0.15, "enb", "en", "vdd"),
    ("inv_buf_p", 1.68, 0.15, "enbuf", "enb", "vdd"),
    ("late_p", 2.5, 1.0, "late", "ramp", "vdd"),
    ("done_p", 0.84, 0.15, "done", "late", "vdd"),
    ("early_p", 2.5, 1.0, "early", "pramp", "vdd"),
    ("byp_p1", 0.84, 0.15, "bypass", "enbuf", "vdd"),
    ("byp_p2", 0.84, 0.15, "bypass", "done", "vdd"),
    ("bypass_inv_p", 0.84, 0.15, "bypass_b", "bypass", "vdd"),
    ("pre_p1", 0.84, 0.15, "precharge_b", "enbuf", "vdd"),
    ("pre_p2", 0.84, 0.15, "precharge_b", "early", "vdd"),
    ("boost_p", 2.0, 0.3, "boost", "precharge_b", "vdd"),
]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "urpm": (79, 20),
    "polyres": (66, 13), "via4": (71, 44), "m5": (72, 20),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

# cut: size, space, enclosure by the layers around it
CUTS = {
    "licon": (0.17, 0.17, 0.08),
    "mcon": (0.17, 0.19, 0.06),
    "via": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085),
    "via3": (0.20, 0.20, 0.09),
    "via4": (0.80, 0.80, 0.31),
}
STACK = ["li", "m1", "m2", "m3", "m4", "m5"]
CUT_ABOVE = {"li": "mcon", "m1": "via", "m2": "via2", "m3": "via3", "m4": "via4"}
GRID = 0.005

# device rules
STRIP = 0.29          # contacted source or drain between gates
ENDCAP = 0.13         # poly past diffusion
IMPLANT = 0.125       # implant around diffusion
DIFF_SPACE = 0.27
BAND = 0.33           # poly bar or pad with one row of contacts
BAND_GAP = 0.13       # diffusion to bar, keeps the bar contacts 0.21 away
PBAND_GAP = 0.16      # the same beside p+ diffusion, which needs 0.235
NWELL_ENCLOSURE = 0.18
HEAD = 2.08           # poly resistor head past the body
MIM_VIA_INSET = 0.2
MIM_PLATE = 0.2       # metal3 past the capm edge

# input loop
# m1's gate bars: 0.075 um from the diffusion, the first contact row 0.19 um from it
BAR_ROWS = 7
BAR_GAP, BAR_NEAR = 0.075, 0.12
BAR = BAR_NEAR + 0.08 + BAR_ROWS * 0.17 + (BAR_ROWS - 1) * 0.17
GATE_BUS = 8.0        # height of the gate bus under m1
RAIL = 1.5            # width of the rails from the bus to the upper bar
SRC_LOW, SRC_TOP = 0.32, 1.52   # src bus over m1, kept clear of the lower bar
X_LOW, X_TOP = 1.85, 2.3         # x plate over m1, kept clear of the upper bar
X_BRIDGES = 2         # x bridges over the upper bar, each island
SRC_DROP = 8.0        # src strap from the ring down past Cex to the src pin
SRC_STRAP = 14.0       # the strap's width, narrow where it crosses the gate bus
VSS_PLATE = 8.0       # height of the vss plate under the src pin

def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"empty {layer} box at {x0:.3f} {y0:.3f}")
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def cuts(self, cut, x0, y0, x1, y1):
        size, space = CUTS[cut][:2]
        pitch = size + space
        spans = []
        for low, high in ((x0, x1), (y0, y1)):
            count = math.floor((high - low - size) / pitch + 1e-6) + 1
            if count < 1:
                raise ValueError(f"no room for {cut} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
            start = snap((low + high - (count - 1) * pitch - size) / 2)
            spans.append([start + k * pitch for k in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                self.box(cut, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, low, high):
        """Metals from low to high over one rectangle, with cuts between them."""
        levels = STACK[STACK.index(low):STACK.index(high) + 1]
        for layer in levels:
            self.box(layer, x0, y0, x1, y1)
        for layer in levels[:-1]:
            cut = CUT_ABOVE[layer]
            margin = CUTS[cut][2]
            self.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)

    def via(self, x, y, low, high, width=0.0, height=0.0):
        """A stack centred on a point, at least one cut of each kind."""
        levels = STACK[STACK.index(low):STACK.index(high) + 1]
        half_w = max([width / 2] + [CUTS[CUT_ABOVE[layer]][0] / 2 + CUTS[CUT_ABOVE[layer]][2] for layer in levels[:-1]])
        half_h = max([height / 2] + [CUTS[CUT_ABOVE[layer]][0] / 2 + CUTS[CUT_ABOVE[layer]][2] for layer in levels[:-1]])
        self.stack(x - half_w, y - half_h, x + half_w, y + half_h, low, high)

    def count(self, layer, box):
        """Shapes of one layer lying wholly inside a box."""
        number, kind = LAYERS[layer]
        x0, y0, x1, y1 = box
        total = 0
        for polygon in self.cell.polygons:
            if polygon.layer == number and polygon.datatype == kind:
                (px0, py0), (px1, py1) = polygon.bounding_box()
                if px0 >= x0 - 1e-6 and py0 >= y0 - 1e-6 and px1 <= x1 + 1e-6 and py1 <= y1 + 1e-6:
                    total += 1
        return total

    def write(self, path):
        self.library.write_gds(path)


# devices

def strip_contact(d, xc, y0, y1):
    """Contacts down a source or drain strip, li and metal1 over the diffusion."""
    d.cuts("licon", xc - 0.085, y0 + 0.08, xc + 0.085, y1 - 0.08)
    d.box("li", xc - 0.085, y0, xc + 0.085, y1)
    d.cuts("mcon", xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
    d.box("m1", xc - 0.13, y0, xc + 0.13, y1)


def row_width(islands, l):
    fingers = sum(len(island[1]) for island in islands)
    return fingers * (STRIP + l) + len(islands) * STRIP + (len(islands) - 1) * (2 * DIFF_SPACE + 0.17)


def mos_row(d, x0, y0, w, l, islands, kind="n"):
    """Islands of fingers side by side, each given as (strip nets, gate nets) and optionally a narrower
    width, with a tap column between islands. A narrower island sits on the row's lower edge, and its
    gates, li and metal1 still run the row's full height."""
    pitch = STRIP + l
    implant = "nsdm" if kind == "n" else "psdm"
    tap_implant = "psdm" if kind == "n" else "nsdm"
    strips, gates, columns, bounds = [], [], [], []
    x = x0
    for index, (strip_nets, gate_nets, *narrow) in enumerate(islands):
        if index > 0:
            columns.append(tap_column(d, x + DIFF_SPACE, y0, y0 + w, tap_implant))
            x = columns[-1][1] + DIFF_SPACE
        left, right = x, x + len(gate_nets) * pitch + STRIP
        width = narrow[0] if narrow else w
        bounds.append((left, right, width))
        d.box("diff", left, y0, right, y0 + width)
        d.box(implant, left - (DIFF_SPACE / 2 if index else IMPLANT), y0 - IMPLANT,
              right + (DIFF_SPACE / 2 if index < len(islands) - 1 else IMPLANT), y0 + w + IMPLANT)
        for k, net in enumerate(strip_nets):
            xc = left + k * pitch + STRIP / 2
            strip_contact(d, xc, y0, y0 + width)
            if width < w:
                d.box("li", xc - 0.085, y0, xc + 0.085, y0 + w)
                d.box("m1", xc - 0.13, y0, xc + 0.13, y0 + w)
            strips.append((xc, net, index))
        for k, net in enumerate(gate_nets):
            gx = left + STRIP + k * pitch
            d.box("poly", gx, y0 - ENDCAP, gx + l, y0 + w + ENDCAP)
            gates.append((gx, gx + l, net, index))
        x = right
    return dict(strips=strips, gates=gates, columns=columns, bounds=bounds, x0=x0, x1=x, y0=y0, y1=y0 + w, w=w, l=l)


def tap_column(d, x, y0, y1, implant, width=0.17, reach=0.5):
    """A narrow tap between islands, its li reaching into the bars on both sides."""
    d.box("tap", x, y0, x + width, y1)
    d.box(implant, x - DIFF_SPACE / 2, y0 - IMPLANT, x + width + DIFF_SPACE / 2, y1 + IMPLANT)
    d.cuts("licon", x, y0 + 0.12, x + width, y1 - 0.12)
    d.box("li", x, y0 - reach, x + width, y1 + reach)
    return (x, x + width)


def band_y(row, side):
    """Bottom edge of the bar band above (side 1) or below (side -1) a row."""
    return row["y1"] + BAND_GAP if side > 0 else row["y0"] - BAND_GAP - BAND


def gate_bar(d, row, x0, x1, side):
    """Poly bar joining the fingers under it at one end, contacted along its length, with a metal1 strap."""
    y = band_y(row, side)
    d.box("poly", x0, y, x1, y + BAND)
    for gate in row["gates"]:
        if gate[0] >= x0 - 1e-6 and gate[1] <= x1 + 1e-6:
            finger_to_band(d, row, gate, side)
    d.cuts("licon", x0 + 0.05, y + 0.08, x1 - 0.05, y + BAND - 0.08)
    d.box("li", x0, y + 0.08, x1, y + BAND - 0.08)
    d.cuts("mcon", x0 + 0.06, y + 0.08, x1 - 0.06, y + BAND - 0.08)
    d.box("m1", x0, y + 0.02, x1, y + BAND - 0.02)


def band_npc(d, row, side):
    y = band_y(row, side)
    d.box("npc", row["x0"], y - 0.02, row["x1"], y + BAND + 0.02)


def gate_pad(d, xc, y, width=0.27, side=0):
    """One contacted poly pad in a band, li on top. Given the side of its row, it also gets metal1
    and a via1, kept 0.14 from the row's strips. Returns the via's centre."""
    d.box("poly", xc - width / 2, y, xc + width / 2, y + BAND)
    d.box("licon", xc - 0.085, y + 0.08, xc + 0.085, y + 0.25)
    d.box("li", xc - 0.165, y + 0.08, xc + 0.165, y + 0.25)
    if side:
        offset = 0.02 if side > 0 else -0.01
        d.box("mcon", xc - 0.085, y + 0.08, xc + 0.085, y + 0.25)
        d.box("m1", xc - 0.145, y + offset, xc + 0.145, y + offset + 0.32)
        d.box("via", xc - 0.075, y + offset + 0.085, xc + 0.075, y + offset + 0.235)
        return xc, y + offset + 0.16


def finger_to_band(d, row, gate, side):
    gx0, gx1 = gate[:2]
    y = band_y(row, side)
    if side > 0:
        d.box("poly", gx0, row["y1"], gx1, y + 0.01)
    else:
        d.box("poly", gx0, y + BAND - 0.01, gx1, row["y0"])
    return (gx0 + gx1) / 2, y


def tie_dummy(d, row, gate, strip_x, side):
    """A dummy's gate joined in li to the strip that it shares, so that all its terminals are one net."""
    xc, y = finger_to_band(d, row, gate, side)
    gate_pad(d, xc, y)
    edge = row["y1"] if side > 0 else row["y0"]
    d.box("li", strip_x - 0.085, edge, strip_x + 0.085, y + (0.25 if side > 0 else 0.08))
    d.box("li", min(xc - 0.165, strip_x - 0.085), y + 0.08, max(xc + 0.165, strip_x + 0.085), y + 0.25)


def mim(d, x, y, width, length, plate=MIM_PLATE):
    """cap_mim_m3_1: capm over a metal3 bottom plate, metal4 top plate on via3."""
    d.box("capm", x, y, x + width, y + length)
    d.box("m3", x - plate, y - plate, x + width + plate, y + length + plate)
    inset = MIM_VIA_INSET
    d.cuts("via3", x + inset, y + inset, x + width - inset, y + length - inset)
    d.box("m4", x + inset - 0.07, y + inset - 0.07, x + width - inset + 0.07, y + length - inset + 0.07)
    return (x, y, x + width, y + length)


def poly_resistor(d, x, y, model, width, length, count, spacing=0.48):
    """Series segments of a p+ poly resistor side by side, joined in li at alternate ends.
    With an even count both terminals are at the top; returns their metal1 centres."""
    body = snap(length / count)
    pitch = width + spacing
    total = 2 * HEAD + body
    slots = max(1, math.floor((width - 0.16 - 0.19) / 0.36) + 1)
    heads = []
    for k in range(count):
        px = x + k * pitch
        d.box("poly", px, y, px + width, y + total)
        d.box("polyres", px, y + HEAD, px + width, y + HEAD + body)
        for s in range(slots):
            sx = px + 0.08 + (s * (width - 0.35) / (slots - 1) if slots > 1 else (width - 0.35) / 2)
            d.box("licon", sx, y + 0.08, sx + 0.19, y + 2.08)
            d.box("licon", sx, y + total - 2.08, sx + 0.19, y + total - 0.08)
        heads.append(((px, y, px + width, y + 2.16), (px, y + total - 2.16, px + width, y + total)))
        for head in heads[-1]:
            d.box("li", *head)
    for k in range(count - 1):
        end = 0 if k % 2 == 0 else 1
        d.box("li", heads[k][end][0], heads[k][end][1], heads[k + 1][end][2], heads[k][end][3])
    x1 = x + (count - 1) * pitch + width
    d.box("rpm" if model == "high" else "urpm", x - 0.46, y - 0.2, x1 + 0.46, y + total + 0.2)
    d.box("psdm", x - 0.11, y - 0.11, x1 + 0.11, y + total + 0.11)
    d.box("npc", x - 0.095, y - 0.095, x1 + 0.095, y + total + 0.095)
    last = 1 if count % 2 == 0 else 0
    ends = []
    for head in (heads[0][1], heads[-1][last]):
        hx0, hy0, hx1, hy1 = head
        xc = (hx0 + hx1) / 2
        half = max(width / 2, 0.145)
        d.cuts("mcon", xc - half + 0.03, hy0 + 0.06, xc + half - 0.03, hy1 - 0.06)
        d.box("m1", xc - half, hy0 + 0.03, xc + half, hy1 - 0.03)
        ends.append((xc, hy1 - 0.3 if head is heads[0][1] or last else hy0 + 0.3))
    return dict(ends=ends, box=(x - 0.46, y - 0.2, x1 + 0.46, y + total + 0.2))


def generic_resistor(d, x, y, width, length, columns=1):
    """An n+ poly resistor lying along x, with columns of contacts in each head.
    Returns the two heads' metal1 boxes."""
    head = 0.6 + 0.34 * (columns - 1)
    d.box("poly", x, y, x + 2 * head + length, y + width)
    d.box("polyres", x + head, y, x + head + length, y + width)
    d.box("npc", x - 0.1, y - 0.1, x + 2 * head + length + 0.1, y + width + 0.1)
    ends = []
    for hx in (x, x + head + length):
        d.cuts("licon", hx + 0.08, y + 0.08, hx + head - 0.2, y + width - 0.08)
        d.box("li", hx, y, hx + head - 0.12, y + width)
        d.cuts("mcon", hx + 0.06, y + 0.06, hx + head - 0.18, y + width - 0.06)
        ends.append(d.box("m1", hx, y, hx + head - 0.12, y + width))
    return ends


def tap_ring(d, x0, y0, x1, y1, width=0.5):
    """A p+ tap ring with li and metal1 all round, the given box being its outer edge."""
    implant = "psdm"
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                               (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        d.box("tap", bx0, by0, bx1, by1)
        d.box(implant, bx0 - IMPLANT, by0 - IMPLANT, bx1 + IMPLANT, by1 + IMPLANT)
        d.box("li", bx0, by0, bx1, by1)
        d.box("m1", bx0, by0, bx1, by1)
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                               (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)):
        d.cuts("licon", bx0 + 0.12, by0 + 0.12, bx1 - 0.12, by1 - 0.12)
        d.cuts("mcon", bx0 + 0.06, by0 + 0.06, bx1 - 0.06, by1 - 0.06)


# input device, cascode and replicas

def dummy_groups(row, net):
    """Runs of neighbouring dummies on one net in the replica island."""
    groups = []
    for gate in row["gates"]:
        if gate[3] == 1 and gate[2] == net:
            if groups and abs(gate[0] - groups[-1][-1][0] - STRIP - row["l"]) < 1e-6:
                groups[-1].append(gate)
            else:
                groups.append([gate])
    return groups


def dummy_bar(d, row, group, side):
    """Poly bar across a run of dummies, contacted in li and tied in li to every strip of the run,
    which carry the dummies' own net. No metal, since the band may carry other nets."""
    for gate in group:
        finger_to_band(d, row, gate, side)
    y = band_y(row, side)
    x0, x1 = group[0][0], group[-1][1]
    widen = max(0.0, (0.27 - (x1 - x0)) / 2)
    x0, x1 = x0 - widen, x1 + widen
    d.box("poly", x0, y, x1, y + BAND)
    d.cuts("licon", x0 + 0.05, y + 0.08, x1 - 0.05, y + BAND - 0.08)
    d.box("li", x0, y + 0.08, x1, y + BAND - 0.08)
    edge = row["y1"] if side > 0 else row["y0"]
    for xs in [gate[0] - STRIP / 2 for gate in group] + [group[-1][1] + STRIP / 2]:
        d.box("li", xs - 0.085, min(edge, y + 0.08), xs + 0.085, max(edge, y + BAND - 0.08))
        d.box("li", min(xs - 0.085, x0), y + 0.08, max(xs + 0.085, x1), y + BAND - 0.08)


def finger_islands(fingers, outer, inner, gate, dummy_net):
    strips = [outer] + [outer if k % 2 == 0 else inner for k in range(fingers + 1)] + [outer]
    return strips, [dummy_net] + [gate] * fingers + [dummy_net]


def wide_bar(d, row, x0, x1, side, high):
    """A poly bar with BAR_ROWS rows of contacts joining the fingers under it at one end,
    strapped in every metal from metal1 up to high. Returns the strap's box."""
    y = row["y1"] + BAR_GAP if side > 0 else row["y0"] - BAR_GAP - BAR
    d.box("poly", x0, y, x1, y + BAR)
    first, last = (y + BAR_NEAR, y + BAR - 0.08) if side > 0 else (y + 0.08, y + BAR - BAR_NEAR)
    d.cuts("licon", x0 + 0.05, first, x1 - 0.05, last)
    d.box("li", x0, first, x1, last)
    d.cuts("mcon", x0 + 0.06, first, x1 - 0.06, last)
    strap = (x0, first - 0.045, x1, last + 0.045)
    d.stack(*strap, "m1", high)
    d.box("npc", row["x0"], y - 0.02, row["x1"], y + BAR + 0.02)
    return strap


def array(d, xc, y):
    """M1 and MR in one row, M2 and MC in the row above, each replica at the centre of its row.
    M1's gate bars are fed along their whole length: the lower one from the gate bus under the row,
    the upper one through rails at both ends. Source and drain leave M1 upwards, src in metal3 to
    metal5 over the row and x in metal4 bridges across the upper bar."""
    half1, half2 = M1_FINGERS // 2, M2_FINGERS // 2
    mr_island = (["vss"] * (MR_DUMMIES + 1) + ["replica"] + ["vss"] * (MR_DUMMIES + 1),
                 ["vss"] * MR_DUMMIES + ["vg", "vg"] + ["vss"] * MR_DUMMIES, MR_W)
    mc_island = (["vg"] * (MC_DUMMIES + 1) + ["replica"] * (MC_DUMMIES + 1),
                 ["vg"] * MC_DUMMIES + ["iref"] + ["replica"] * MC_DUMMIES)
    m1_islands = [finger_islands(half1, "src", "x", "gate", "src"), mr_island,
                  finger_islands(half1, "src", "x", "gate", "src")]
    m2_islands = [finger_islands(half2, "tank", "x", "vcas", "tank"), mc_island,
                  finger_islands(half2, "tank", "x", "vcas", "tank")]
    lower = mos_row(d, xc - row_width(m1_islands, M1_L) / 2, y, M1_W, M1_L, m1_islands)
    a = lower["y0"]
    bridge_low = lower["y1"] + BAR_GAP + BAR + 0.28
    upper_y = bridge_low + 0.8 + 0.5
    upper = mos_row(d, xc - row_width(m2_islands, M2_L) / 2, upper_y, M2_W, M2_L, m2_islands)
    b = upper["y0"]
    band_npc(d, upper, 1)
    band_npc(d, upper, -1)

    # dummies: gate tied to the island's edge strip. LVS drops a dummy only when drain, gate and
    # source are one net, so a gate on vss beside a src or tank strip would stay as a device
    for row, side in ((lower, 1), (upper, -1)):
        for gate in row["gates"]:
            if gate[3] == 1:
                continue
            island = [s for s in row["strips"] if s[2] == gate[3]]
            edge = [s for s in (island[0], island[-1]) if abs(s[0] - (gate[0] + gate[1]) / 2) < STRIP + row["l"]]
            if edge and edge[0][1] == gate[2]:
                tie_dummy(d, row, gate, edge[0][0], side)

    # the replicas' dummies on poly bars in the band away from the replica's own gate
    for row, side, nets in ((lower, 1, ["vss"]), (upper, -1, ["vg", "replica"])):
        for net in nets:
            for group in dummy_groups(row, net):
                dummy_bar(d, row, group, side)

    def active_span(row, net, island):
        spans = [(g[0], g[1]) for g in row["gates"] if g[2] == net and g[3] == island]
        return spans[0][0], spans[-1][1]

    # m1 gate bars, strapped to metal3 at both ends of every finger
    bars = {}
    for island in (0, 2):
        x0, x1 = active_span(lower, "gate", island)
        for side in (1, -1):
            bars[island, side] = wide_bar(d, lower, x0, x1, side, "m3" if side < 0 else "m1")
    top = bars[0, 1]
    bottom = bars[0, -1]

    # gate bus under the row, and rails up both ends to the upper bar. the upper bar is strapped in
    # metal1 alone, since metal2 and metal3 over it added 8 fF from the gate to the x bridges
    left, right = lower["x0"] - 2.4, lower["x1"] + 2.4
    bus = (left, bottom[3] - GATE_BUS, right, bottom[3])
    d.box("m3", *bus)
    d.stack(bus[0], bus[1], bus[2], bottom[1], "m3", "m4")
    for x0, island, inner in ((left, 0, (left + 0.2, left + RAIL)), (right - RAIL, 2, (right - RAIL, right - 0.2))):
        for layer in ("m3", "m4"):
            d.box(layer, x0, bus[1], x0 + RAIL, top[3])
        d.cuts("via3", x0 + 0.09, bus[3] + 0.39, x0 + RAIL - 0.09, top[1] - 0.39)
        d.stack(inner[0], top[1], inner[1], top[3], "m1", "m4")
        strap = bars[island, 1]
        d.box("m1", min(inner[0], strap[0]), strap[1], max(inner[1], strap[2]), strap[3])

    # M2's vcas bars at both ends, with connectors at the row ends
    straps = {}
    for island in (0, 2):
        x0, x1 = active_span(upper, "vcas", island)
        for side in (1, -1):
            gate_bar(d, upper, x0, x1, side)
            straps[island, side] = (x0, x1)
    vcas_left, vcas_right = upper["x0"] - 0.5, upper["x1"] + 0.5
    for side in (1, -1):
        yb = band_y(upper, side)
        if side < 0:
            d.box("m1", vcas_left - 0.16, yb + 0.02, vcas_right + 0.16, yb + BAND - 0.02)
        else:
            d.box("m1", vcas_left - 0.16, yb + 0.02, straps[0, side][1], yb + BAND - 0.02)
            d.box("m1", straps[2, side][0], yb + 0.02, vcas_right + 0.16, yb + BAND - 0.02)
        for x in (vcas_left, vcas_right):
            d.via(x, yb + BAND / 2, "m1", "m2", width=0.32, height=0.32)
    for x in (vcas_left, vcas_right):
        d.box("m2", x - 0.16, band_y(upper, -1), x + 0.16, band_y(upper, 1) + BAND)

    # MR's two fingers share one gate pad in the band below
    mr = [g for g in lower["gates"] if g[2] == "vg"]
    for gate in mr:
        finger_to_band(d, lower, gate, -1)
    mr_y = band_y(lower, -1)
    d.box("poly", mr[0][0], mr_y, mr[-1][1], mr_y + BAND)
    mr_x = (mr[0][0] + mr[-1][1]) / 2
    mr_via = gate_pad(d, mr_x, mr_y, side=-1)
    mc = [g for g in upper["gates"] if g[2] == "iref"][0]
    mc_x, mc_y = finger_to_band(d, upper, mc, 1)
    mc_via = gate_pad(d, mc_x, mc_y, side=1)

    # strips up to their buses
    def strip_vias(row, nets, y0, y1, up_to_m3):
        for xc_strip, net, island in row["strips"]:
            if net in nets and island != 1:
                d.box("m2", xc_strip - 0.14, y0, xc_strip + 0.14, y1)
                d.cuts("via", xc_strip - 0.075, y0 + 0.085, xc_strip + 0.075, y1 - 0.085)
                if up_to_m3:
                    d.cuts("via2", xc_strip - 0.1, y0 + 0.085, xc_strip + 0.1, y1 - 0.085)

    strip_vias(lower, ["src"], a + SRC_LOW, a + SRC_TOP, True)
    strip_vias(lower, ["x"], a + X_LOW, a + X_TOP, False)
    strip_vias(upper, ["x"], b, b + 1.3, False)
    strip_vias(upper, ["tank"], b + 1.6, b + M2_W, True)

    # src: metal3 to metal5 over the lower part of the row, gathered at the middle into the strap
    # down to Ls's pin, and in metal5 on to the damper
    src = (lower["x0"] - 0.3, a + SRC_LOW, lower["x1"] + 0.3, a + SRC_TOP)
    d.stack(*src, "m3", "m4")
    d.cuts("via4", src[0] + 0.31, src[1] + 0.19, src[2] - 0.31, src[3] - 0.19)
    src_m5 = (left, (src[1] + src[3]) / 2 - 0.8, right, (src[1] + src[3]) / 2 + 0.8)
    d.box("m5", *src_m5)

    # x: a metal2 plate on each island's drains, metal4 bridges over the upper bar into the
    # plate under M2's sources. the bridges are narrow, since each adds gate to x capacitance
    bridges = []
    for island in (0, 2):
        xs1 = [s[0] for s in lower["strips"] if s[1] == "x" and s[2] == island]
        xs2 = [s[0] for s in upper["strips"] if s[1] == "x" and s[2] == island]
        d.box("m2", xs1[0] - 0.14, a + X_LOW, xs1[-1] + 0.14, a + X_TOP)
        d.box("m2", xs2[0] - 0.14, bridge_low, xs2[-1] + 0.14, b + 1.3)
        low, high = max(xs1[0], xs2[0]) + 0.3, min(xs1[-1], xs2[-1]) - 0.3
        for k in range(X_BRIDGES):
            bx = low + (k + 0.5) * (high - low) / X_BRIDGES
            d.stack(bx - 0.4, a + X_LOW, bx + 0.4, a + X_TOP, "m2", "m4")
            d.stack(bx - 0.4, bridge_low, bx + 0.4, bridge_low + 0.8, "m2", "m4")
            d.box("m4", bx - 0.4, a + X_LOW, bx + 0.4, bridge_low + 0.8)
            bridges.append(bx)
    d.box("m4", bridges[X_BRIDGES - 1] - 0.4, bridge_low, bridges[X_BRIDGES] + 0.4, bridge_low + 0.8)

    # replica lines: vg, iref and replica pass the rows beside the replicas
    vg_x, iref_x, replica_x = xc - 0.6, xc - 1.16, xc + 0.59
    replica_lower = [s[0] for s in lower["strips"] if s[1] == "replica"][0]
    replica_upper = [s[0] for s in upper["strips"] if s[1] == "replica"][:2]
    vg_upper = [s[0] for s in upper["strips"] if s[1] == "vg"][-2:]
    d.box("m2", replica_lower - 0.14, a + X_LOW, replica_x + 0.15, a + X_TOP)
    d.cuts("via", replica_lower - 0.075, a + X_LOW + 0.085, replica_lower + 0.075, a + X_TOP - 0.085)
    for xs, y0, y1 in ((replica_upper, b + 0.1, b + 1.3), (vg_upper, b + 0.1, b + 1.3)):
        d.box("m2", xs[0] - 0.14, y0, xs[-1] + 0.14, y1)
        for x in xs:
            d.cuts("via", x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085)
    d.box("m2", replica_x - 0.15, a + X_LOW, replica_x + 0.15, b + 1.3)
    d.box("m2", vg_x - 0.15, mr_via[1] - 0.16, mr_x + 0.16, mr_via[1] + 0.16)
    d.box("m2", iref_x - 0.15, mc_via[1] - 0.16, mc_x + 0.16, mc_via[1] + 0.16)

    # vss of MR: its source strips and the tap columns beside them, down to the ring
    ring = (lower["x0"] - 2.9, bus[1] - 0.9, lower["x1"] + 2.9, band_y(upper, 1) + BAND + 0.9)
    tap_ring(d, *ring)
    vss_strips = [s[0] for s in lower["strips"] if s[1] == "vss"]
    for column in lower["columns"]:
        near = [x for x in vss_strips if (x - xc) * (column[0] - xc) > 0]
        d.box("m1", min(near + [column[0]]) - 0.13, a + 0.1, max(near + [column[1]]) + 0.13, a + 0.5)
        d.cuts("mcon", column[0], a + 0.06, column[1], a + M1_W - 0.06)
        d.box("m1", column[0] - 0.06, ring[1] + 0.25, column[1] + 0.06, a + M1_W)
    d.box("m2", vg_x - 0.15, ring[1] - 1.0, vg_x + 0.15, b + 1.3)
    d.box("m2", iref_x - 0.15, ring[1] - 1.0, iref_x + 0.15, mc_via[1] + 0.16)
    d.box("m3", upper["x0"] - 0.3, b + 1.6, upper["x1"] + 0.3, b + M2_W)
    geometry = dict(bars=bars, bus=bus, top=top, src=src, src_m5=src_m5,
                    islands=[active_span(lower, "gate", island) for island in (0, 2)])
    return dict(lower=lower, upper=upper, ring=ring, bus=bus, src=src, src_m5=src_m5,
                gate=(left + 1.0, (bus[1] + bus[3]) / 2), vcas=(vcas_right, band_y(upper, 1) + BAND / 2),
                vg=(vg_x, ring[1] - 1.0), iref=(iref_x, ring[1] - 1.0), geometry=geometry)


# input capacitors and load

def join_plates(d, one, other):
    """Metal4 between the top plates of two capacitors side by side or one above the other."""
    inset = MIM_VIA_INSET
    if abs(one[1] - other[1]) < 1e-6:
        d.box("m4", min(one[2], other[2]) - inset, one[1] + inset, max(one[0], other[0]) + inset, one[3] - inset)
    else:
        d.box("m4", one[0] + inset, min(one[3], other[3]) - inset, one[2] - inset, max(one[1], other[1]) + inset)


def input_caps(d, arr):
    """Cin left of the ring on the pad side, its top plates feeding the gate bus's end along their
    whole height. Cex under the ring at M1's middle, its top plate rising to the bus and its bottom
    plate on the src strap."""
    ring, bus = arr["ring"], arr["bus"]
    inset = MIM_VIA_INSET
    xc = (arr["lower"]["x0"] + arr["lower"]["x1"]) / 2
    # cex stays left of the src strap, so that its top plate's riser does not run under it
    cex = mim(d, xc - SRC_STRAP / 2 - 0.5 - CEX_SIDE, ring[1] - 1.2 - CEX_SIDE, CEX_SIDE, CEX_SIDE)
    d.box("m4", cex[0] + inset - 0.07, cex[1] + inset - 0.07, cex[2] - inset + 0.07, bus[1] + 0.5)
    middle = (cex[1] + cex[3]) / 2
    tab = (xc - SRC_STRAP / 2 + 0.3, middle - 0.9, xc - SRC_STRAP / 2 + 1.9, middle + 0.9)
    d.box("m3", cex[2], tab[1], tab[2], tab[3])
    d.stack(*tab, "m3", "m5")

    # Cin, in two columns on one bottom plate
    gap, rows = 2.0, math.ceil(CIN_COUNT / 2)
    units = {}
    for k in range(CIN_COUNT):
        column, row = divmod(k, rows)
        x = ring[0] - 2.5 - (column + 1) * CIN_SIDE - column * gap
        units[column, row] = mim(d, x, bus[1] + row * (CIN_SIDE + gap), CIN_SIDE, CIN_SIDE)
    for (column, row), unit in units.items():
        for other in ((column + 1, row), (column, row + 1)):
            if other in units:
                join_plates(d, unit, units[other])
    boxes = units.values()
    plate = (min(u[0] for u in boxes) - MIM_PLATE, min(u[1] for u in boxes) - MIM_PLATE,
             max(u[2] for u in boxes) + MIM_PLATE, max(u[3] for u in boxes) + MIM_PLATE)
    d.box("m3", *plate)

    # gate feed: metal4 down the whole of Cin's right side, then the bus's height into the rail
    near = [u for (column, row), u in units.items() if column == 0]
    feed = (near[0][2] - inset, min(u[1] for u in near) + inset, ring[0] + 0.5, max(u[3] for u in near) - inset)
    d.box("m4", *feed)
    d.box("m4", feed[2] - 1.0, bus[1], bus[0] + RAIL, bus[3])
    return dict(cex=cex, tab=tab, cin=plate, feed=feed, units=list(units.values()))


def load(d, arr):
    """Cout and Ctune above the cascode on the tank's metal4, Rdq to the right."""
    ring, upper = arr["ring"], arr["upper"]
    xc = (upper["x0"] + upper["x1"]) / 2
    tank = (upper["x0"] - 0.3, upper["y0"] + 1.6, upper["x1"] + 0.3, upper["y0"] + M2_W)
    d.box("m4", *tank)
    d.cuts("via3", tank[0] + 0.09, tank[1] + 0.09, tank[2] - 0.09, tank[3] - 0.09)
    base = ring[3] + 2.0
    cout = mim(d, xc - COUT_SIDE / 2, base, COUT_SIDE, COUT_SIDE)
    # ctune level with cout's top, which leaves room below it for the damper
    ctune = mim(d, cout[2] + 2.5, cout[3] - CTUNE_SIDE, CTUNE_SIDE, CTUNE_SIDE)
    d.box("m4", xc - 4.0, tank[1], xc + 4.0, base + 1.0)
    inset = MIM_VIA_INSET
    d.box("m4", cout[2] - inset, ctune[1] + inset, ctune[0] + inset, ctune[3] - inset)

    # Rdq between the tank bus and vdd
    model, width, length, count = RDQ
    rdq = poly_resistor(d, ring[2] + 2.5, tank[1] - 1.0, model, width, length, count)
    tank_end, vdd_end = sorted(rdq["ends"], key=lambda p: p[1])
    d.via(tank_end[0], tank_end[1], "m1", "m3", width=width, height=0.5)
    d.box("m3", tank[2], tank_end[1] - 0.25, tank_end[0] + width / 2, tank[3])
    d.via(vdd_end[0], vdd_end[1], "m1", "m2", width=width, height=0.5)

    return dict(cout=cout, ctune=ctune, tank=tank, vdd=vdd_end, rdq=rdq["box"])


def output_resistor(d, out, cin):
    """Rout between Cin and Cout, its far head the out pin. It keeps its distance from Cin's
    plate, which moves with Cex's size, so that the Cex fault cannot join pad and out."""
    model, width, length, count = ROUT
    cout = out["cout"]
    x = cin[2] - MIM_PLATE + 1.4
    if x + 0.48 > cout[0] - 1.34:
        raise ValueError("rout meets cout")
    y = (cout[1] + cout[3]) / 2 - width / 2
    pin, plate = generic_resistor(d, x, y, width, length)
    for end in (pin, plate):
        d.stack(end[0], end[1], end[2], end[3], "m1", "m3")
    d.box("m3", plate[0], plate[1], cout[0], plate[3])
    return ((pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2)


def damper(d, arr, caps, out):
    """Rdamp and Rdamp2 one above the other beyond the right rail, their src heads on the src metal5.
    Cdamp sits over Rdamp2 and Cdamp2 beyond it, on one bottom plate that returns to vss."""
    ring, src, src_m5 = arr["ring"], arr["src"], arr["src_m5"]
    model, width, length, count = RDAMP
    model, second_width, second_length, count = RDAMP2
    y = (src[1] + src[3]) / 2 - width / 2
    second_y = y + width + 0.6
    x = ring[2] + 2.0
    left, right = generic_resistor(d, x, y, width, length)
    second_left, second_right = generic_resistor(d, x, second_y, second_width, second_length)
    for end in (left, right, second_left, second_right):
        d.stack(end[0], end[1], end[2], end[3], "m1", "m4")
    # the via4 pads reach over the bodies, since the gate's rail lies just left of the heads
    for end in (left, second_left):
        d.stack(end[0], end[1], end[0] + 3.2, end[3], "m4", "m5")
    d.box("m5", src_m5[2] - 1.0, src_m5[1], left[0] + 3.2, second_left[3])

    # caps, each top plate reached in metal4 from its resistor
    cap = mim(d, right[2] + 1.6, second_y + second_width + 1.55, CDAMP_W, CDAMP_L)
    d.box("m4", right[0], right[1], cap[0] + 1.0, cap[1] + 1.0)
    second_cap = mim(d, cap[2] + 1.6, ring[1], CDAMP2_SIDE, CDAMP2_SIDE)
    d.box("m4", second_right[0], second_right[1], second_cap[0] + 1.0, second_right[3])
    d.box("m3", cap[2], cap[1] - MIM_PLATE, second_cap[0], second_cap[3] + MIM_PLATE)
    if cap[3] + MIM_PLATE + 0.3 > out["ctune"][1] - MIM_PLATE:
        raise ValueError("cdamp meets ctune")
    return dict(cap=second_cap, heads=(left, second_left))


# bias block

TRACK, TRACK_PITCH = 0.33, 0.63
STUB = 0.28


def single(d, x, y, w, l, kind, pins, drain, gate, source, supply):
    """One finger with its gate pad offset to the right, so that source, drain and gate
    each rise in metal2 at their own x. A source on the supply drops to the rail instead."""
    xs, xd = x + STRIP / 2, x + STRIP + l + STRIP / 2
    d.box("diff", x, y, x + 2 * STRIP + l, y + w)
    band = y + w + (BAND_GAP if kind == "n" else PBAND_GAP)
    d.box("poly", x + STRIP, y - ENDCAP, x + STRIP + l, band + BAND)
    pad = xd + 0.45
    d.box("poly", x + STRIP, band, pad + 0.165, band + BAND)
    d.box("npc", pad - 0.185, band - 0.02, pad + 0.185, band + BAND + 0.02)
    via = gate_pad(d, pad, band, width=0.33, side=1)
    pins.append((gate, pad, via[1], "m2"))
    for xc, net in ((xs, source), (xd, drain)):
        strip_contact(d, xc, y, y + w)
        if net == supply:
            d.box("m1", xc - 0.13, y - 0.5, xc + 0.13, y + w)
        else:
            d.box("via", xc - 0.075, y + w - 0.235, xc + 0.075, y + w - 0.085)
            pins.append((net, xc, y + w - 0.16, "m2"))
    return x + 2 * STRIP + l + 0.72


def logic_row(d, x, y, devices, kind, pins):
    """Single fingers side by side on a tap rail, which also carries the supply in metal1."""
    supply = "vss" if kind == "n" else "vdd"
    start = x
    top = y
    for name, w, l, drain, gate, source in devices:
        x = single(d, x, y, w, l, kind, pins, drain, gate, source, supply)
        top = max(top, y + w)
    end = x - 0.72
    d.box("nsdm" if kind == "n" else "psdm", start - IMPLANT, y - 0.135, end + IMPLANT, top + BAND + 0.3)
    rail = (start - 0.5, y - 1.0, end + 1.5, y - 0.27)
    d.box("tap", *rail)
    d.box("psdm" if kind == "n" else "nsdm", rail[0] - IMPLANT, rail[1] - IMPLANT, rail[2] + IMPLANT, y - 0.135)
    d.cuts("licon", rail[0] + 0.12, rail[1] + 0.12, rail[2] - 0.12, rail[3] - 0.12)
    d.box("li", *rail)
    d.cuts("mcon", rail[0] + 0.06, rail[1] + 0.06, rail[2] - 0.06, rail[3] - 0.06)
    d.box("m1", *rail)
    if kind == "p":
        d.box("nwell", rail[0] - NWELL_ENCLOSURE, rail[1] - NWELL_ENCLOSURE, rail[2] + NWELL_ENCLOSURE,
              top + NWELL_ENCLOSURE + 0.6)
    return rail, top


def bias(d, x, top, pins):
    """The bias and start-up devices on one row under the routing channel, the resistors beside
    them and the decoupling and timing capacitors below."""
    tallest = max(w for name, w, *rest in BIAS_NFETS + BIAS_PFETS + SINK_FINGERS)
    y = top - tallest - 1.2
    nrail = logic_row(d, x, y, BIAS_NFETS + SINK_FINGERS, "n", pins)[0]
    prail = logic_row(d, nrail[2] + 2.0, y, BIAS_PFETS, "p", pins)[0]
    pins.append(("vdd", prail[2] - 0.3, prail[1] + 0.3, "m2"))
    d.via(prail[2] - 0.3, prail[1] + 0.36, "m1", "m2", width=0.4, height=0.5)

    # resistors hang from the channel beside the row
    rx = prail[2] + 2.5
    above = [nrail, prail]
    for spec, first, second in ((RCAS, "iref", "vcas"), (RSHIFT, "iref", "vg"),
                                (RTIME, "enbuf", "ramp"), (RPRECHARGE, "enbuf", "pramp"), (RBOOST, "boost", "vg")):
        model, width, length, count = spec
        height = 2 * HEAD + snap(length / count)
        resistor = poly_resistor(d, rx, top - 0.8 - height, model, width, length, count)
        for k, ((px, py), net) in enumerate(zip(resistor["ends"], (first, second))):
            d.via(px, py, "m1", "m2", width=max(width, 0.32), height=0.5)

            # an odd count leaves the second end at the bottom, so its stub rises beside the body
            if k == 1 and count % 2:
                d.box("m2", px - 0.16, py - 0.16, px + 0.9, py + 0.16)
                px += 0.76
            pins.append((net, px, py, "m2"))
        rx = resistor["box"][2] + 1.5 + (0.8 if count % 2 else 0)
        above.append(resistor["box"])

    # capacitors: Ctime beside the resistors, the rest under the row, each as high as what is over it allows
    caps = [mim(d, rx + 0.5, top - 1.6 - CTIME_SIDE, CTIME_SIDE, CTIME_SIDE)]
    pins.append(("ramp", caps[0][0] + CTIME_SIDE / 2, caps[0][3] - MIM_VIA_INSET, "m4"))
    mx = x
    for side, net in ((CVG_SIDE, "vg"), (CVCAS_SIDE, "vcas"), (CPRECHARGE_SIDE, "pramp")):
        over = [b[1] for b in above if b[0] < mx + side + 1.5 and b[2] > mx - 1.5]
        caps.append(mim(d, mx, min(over) - 1.5 - side, side, side))
        pins.append((net, mx + side / 2, caps[-1][3] - MIM_VIA_INSET, "m4"))
        mx += side + 2.0
    return dict(caps=caps, nrail=nrail)


# rfeed and its bypass at the gate bus's fed end

# the bypass transmission gate in fingers of 2 um, so that the group fits under the ring
BYPASS_N = [(f"bypass_n{k}", 2.0, 0.15, "vg", "bypass", "gate") for k in range(2)]
BYPASS_P = [(f"bypass_p{k}", 2.0, 0.15, "vg", "bypass_b", "gate") for k in range(4)]


def rotated(d, draw, x, y):
    """Draw into a scratch cell, then copy the shapes turned a quarter clockwise, their origin at
    (x, y). Returns what draw returned and a function that maps its points."""
    scratch = Drawing("scratch")
    result = draw(scratch)
    for polygon in scratch.cell.polygons:
        copy = polygon.copy()
        copy.rotate(-math.pi / 2)
        copy.translate(x, y)
        d.cell.add(copy)
    return result, lambda px, py: (x + py, y - px)


def gate_switches(d, arr, right, pins):
    """Rfeed lying along x under the switches, and the bypass switches under the ring's lower left
    side, so that the gate reaches them in its own metal and only vg and the bypass controls come
    from the channel. Returns the group's bottom edge."""
    ring, bus = arr["ring"], arr["bus"]
    strap = (ring[0] + 0.5, ring[1] - 1.5, right, ring[1] - 1.0)
    d.box("m3", *strap)
    d.stack(strap[0], strap[1], strap[0] + 2.0, strap[3], "m3", "m4")
    d.box("m4", strap[0], strap[1], strap[0] + 2.0, bus[1] + 0.5)

    # switches, n then p, each row on its own tap rail
    local = []
    y = strap[1] - 4.0
    x = strap[0] + 3.5
    nrail = logic_row(d, x, y, BYPASS_N, "n", local)[0]
    prail = logic_row(d, nrail[2] + 2.0, y, BYPASS_P, "p", local)[0]
    d.box("m1", nrail[0], nrail[1], nrail[0] + 0.3, ring[1] + 0.25)
    pins.append(("vdd", prail[2] - 0.3, prail[1] + 0.3, "m2"))
    d.via(prail[2] - 0.3, prail[1] + 0.36, "m1", "m2", width=0.4, height=0.5)
    for net, px, py, layer in local:
        if net == "gate":
            d.box("m2", px - STUB / 2, py - 0.185, px + STUB / 2, strap[1] + 0.44)
            d.box("m2", px - 0.185, strap[1] + 0.065, px + 0.185, strap[1] + 0.44)
            d.box("via2", px - 0.1, strap[1] + 0.15, px + 0.1, strap[1] + 0.35)
        else:
            pins.append((net, px, py, layer))

    # rfeed: its gate end under the strap's left end, its vg end to the channel
    model, width, length, count = RFEED
    top = nrail[1] - 1.0
    resistor, place = rotated(d, lambda s: poly_resistor(s, 0.0, 0.0, model, width, length, count),
                              strap[0] + 0.2, top - 0.46 - width)
    (vg_x, vg_y), (gate_x, gate_y) = (place(*end) for end in resistor["ends"])
    if vg_x < gate_x:
        (vg_x, vg_y), (gate_x, gate_y) = (gate_x, gate_y), (vg_x, vg_y)
    d.via(gate_x, gate_y, "m1", "m3", width=0.5, height=max(width, 0.32))
    d.box("m3", gate_x - 0.25, gate_y, gate_x + 0.25, strap[3])
    d.via(vg_x, vg_y, "m1", "m2", width=0.5, height=max(width, 0.32))
    pins.append(("vg", vg_x, vg_y, "m2"))
    return top - 0.46 - width - 0.46 - 0.2


def channel(d, top, pins, order):
    """Each net on its own metal3 track. Every pin rises or drops to its track in metal2, or in metal4
    for capacitor plates and the gate, with a via at the crossing."""
    tracks = {}
    for k, net in enumerate(order):
        y = top - TRACK - k * TRACK_PITCH
        xs = [p[1] for p in pins if p[0] == net]
        tracks[net] = y
        d.box("m3", min(xs) - 0.3, y, max(xs) + 0.3, y + TRACK)
    placed = []
    for net, x, y, layer in pins:
        ty = tracks[net]
        if layer == "m2":
            low, high = sorted((y, ty + TRACK / 2))
            d.box("m2", x - STUB / 2, low - 0.185, x + STUB / 2, high + 0.185)

            # two stubs of one net side by side share one via
            if not any(net == other and abs(x - px) < 0.45 for other, px in placed):
                d.box("via2", x - 0.1, ty + TRACK / 2 - 0.1, x + 0.1, ty + TRACK / 2 + 0.1)
                placed.append((net, x))
        else:
            low, high = sorted((y, ty + TRACK / 2))
            d.box("m4", x - 0.25, low - 0.25, x + 0.25, high + 0.25)
            d.box("via3", x - 0.1, ty + TRACK / 2 - 0.1, x + 0.1, ty + TRACK / 2 + 0.1)
    return tracks


# the switches' nets first, since their pins come from above the channel
TRACKS = ["vg", "bypass", "bypass_b", "vdd", "iref", "vcas", "en", "enb", "enbuf", "ramp", "pramp", "late", "done",
          "early", "byp_stack", "precharge_b", "pre_stack", "boost", "sink"]


def check_stubs(pins, tracks):
    """Vertical stubs of different nets on one layer must not come within spacing of each other."""
    spans = []
    for net, x, y, layer in pins:
        half = STUB / 2 if layer == "m2" else 0.25
        low, high = sorted((y, tracks[net] + TRACK / 2))
        spans.append((layer, net, x - half, x + half, low - 0.25, high + 0.25))
    for k, one in enumerate(spans):
        for other in spans[k + 1:]:
            space = 0.14 if one[0] == "m2" else 0.3
            if one[0] == other[0] and one[1] != other[1] and one[2] < other[3] + space and other[2] < one[3] + space \
                    and one[4] < other[5] and other[4] < one[5]:
                raise ValueError(f"stubs of {one[1]} and {other[1]} meet at x {one[2]:.2f} and {other[2]:.2f}")


# supply decoupling

def decap(d, edge, vdd_x, vdd_y):
    """The decoupling right of the core's vss spine: the vdd bar, Rdec and the dec bus, then pairs of
    finger rows. A MIM over the rows has its bottom plate on dec and its top plate on vss, and that
    metal4 runs back over the bars to the spine. Returns the outer ring's right edge and the label places."""
    bottom, top = edge[1] + 0.5, edge[3] - 0.5
    spine = edge[2]
    span = DEC_FINGERS * (STRIP + DEC_L) + STRIP
    pair = 2 * DEC_W + 2 * BAND_GAP + BAND
    height = DEC_PAIRS * pair + (DEC_PAIRS - 1) * (2 * DIFF_SPACE + TAP_RAIL) + 2 * DIFF_SPACE
    slack = top - bottom - height
    if slack < 0:
        raise ValueError(f"decap rows need {height:.2f} um of height")

    # spine: the old ring's right side, with metal3 and metal4 over it
    d.box("tap", spine - 0.5, bottom, spine, top)
    d.box("psdm", spine - 0.5 - IMPLANT, bottom, spine + IMPLANT, top)
    d.box("li", spine - 0.5, bottom, spine, top)
    d.box("m1", spine - 0.5, bottom, spine, top)
    d.cuts("licon", spine - 0.38, bottom + 0.12, spine - 0.12, top - 0.12)
    d.cuts("mcon", spine - 0.44, bottom + 0.06, spine - 0.06, top - 0.06)
    # the core's vdd feed crosses the spine in metal2, so the spine's lower vias stop short of it
    for low, high in ((bottom + 0.3, vdd_y - 0.9), (vdd_y + 0.9, top - 0.3)):
        d.stack(spine - 0.5, low, spine, high, "m1", "m3")
    d.box("m3", spine - 0.5, bottom + 0.3, spine + 1.0, top - 0.3)
    d.cuts("via3", spine - 0.41, bottom + 0.39, spine + 0.91, top - 0.39)

    # vdd bar, Rdec and the dec bus
    vdd_bar = (spine + 1.5, bottom + 0.5, spine + 3.5, top - 0.5)
    d.stack(*vdd_bar, "m1", "m3")
    d.box("m2", vdd_x - 0.14, vdd_y - 0.5, vdd_bar[0] + 0.5, vdd_y + 0.5)
    dec = generic_resistor(d, vdd_bar[2] - 0.5, (bottom + top - RDEC_W) / 2, RDEC_W, RDEC_L, RDEC_COLUMNS)[1]
    bus = (dec[2] - 0.5, bottom + 0.5, dec[2] + 1.5, top - 0.5)
    d.stack(*bus, "m1", "m3")
    x0 = bus[2] + 0.5
    x1 = x0 + span
    ring_x0 = x1 + DIFF_SPACE
    outer = ring_x0 + 0.5
    vss_bar = ring_x0 - 1.5

    # finger rows, each pair on one gate bar
    y = snap(bottom + DIFF_SPACE + slack / 2)
    rows, bars, rails = [], [], []
    for k in range(DEC_PAIRS):
        islands = [(["vss"] * (DEC_FINGERS + 1), ["dec"] * DEC_FINGERS)]
        lower = mos_row(d, x0, y, DEC_W, DEC_L, islands)
        upper = mos_row(d, x0, lower["y1"] + 2 * BAND_GAP + BAND, DEC_W, DEC_L, islands)
        gate_bar(d, lower, lower["gates"][0][0], lower["gates"][-1][1], 1)
        for gate in upper["gates"]:
            finger_to_band(d, upper, gate, -1)
        band_npc(d, lower, 1)
        d.box("nsdm", x0 - IMPLANT, lower["y0"] - DIFF_SPACE / 2, x1 + DIFF_SPACE / 2, upper["y1"] + DIFF_SPACE / 2)
        rows += [lower, upper]
        bars.append(band_y(lower, 1) + BAND / 2)
        y = upper["y1"] + DIFF_SPACE
        if k < DEC_PAIRS - 1:
            rails.append(y)
            y += TAP_RAIL + DIFF_SPACE

    # tap rails between pairs, joined to the ring, and outside the outer rows when the slack leaves
    # them far from the ring (latch-up)
    outer_rails = []
    if slack / 2 > TAP_RAIL + DIFF_SPACE + 0.5:
        outer_rails = [rows[0]["y0"] - DIFF_SPACE - TAP_RAIL, rows[-1]["y1"] + DIFF_SPACE]
    for rail in rails + outer_rails:
        d.box("tap", x0, rail, ring_x0, rail + TAP_RAIL)
        d.box("psdm", x0 - IMPLANT, rail - DIFF_SPACE / 2, ring_x0, rail + TAP_RAIL + DIFF_SPACE / 2)
        d.cuts("licon", x0 + 0.12, rail + 0.12, ring_x0 - 0.3, rail + TAP_RAIL - 0.12)
        d.box("li", x0, rail, ring_x0, rail + TAP_RAIL)
        d.cuts("mcon", x0 + 0.06, rail + 0.06, ring_x0 - 0.3, rail + TAP_RAIL - 0.06)
        d.box("m1", x0, rail, ring_x0, rail + TAP_RAIL)
        if rail in rails:
            d.cuts("via", x0 + 0.1, rail + 0.175, ring_x0 - 0.3, rail + TAP_RAIL - 0.175)

    # strips: metal1 out to the rail or ring beside them, via1 up to the vss stripes
    for index, row in enumerate(rows):
        pair_index = index // 2
        if index % 2 == 0:
            low, high = (rails[pair_index - 1] + TAP_RAIL if pair_index else bottom), row["y0"]
            via_low, via_high = row["y0"] + 0.1, row["y1"] - 0.4
        else:
            low, high = row["y1"], (rails[pair_index] if pair_index < len(rails) else top)
            via_low, via_high = row["y0"] + 0.4, row["y1"] - 0.1
        for xc, net, island in row["strips"]:
            d.box("m1", xc - 0.13, low, xc + 0.13, high)
            d.cuts("via", xc - 0.075, via_low, xc + 0.075, via_high)

    # gate bars: metal1 into the dec bus, a metal2 stripe over each with via2 up to the plate
    cap_x1 = vss_bar - 1.4
    first, last = rows[0]["gates"][0][0], rows[0]["gates"][-1][1]
    for bar in bars:
        d.box("m1", bus[2] - 0.3, bar - 0.145, first, bar + 0.145)
        d.box("m2", bus[0], bar - 0.3, vss_bar - 0.3, bar + 0.3)
        d.cuts("via", first, bar - 0.075, min(last, vss_bar - 0.4), bar + 0.075)
        d.cuts("via2", x0, bar - 0.1, cap_x1, bar + 0.1)

    # vss stripes between the bars, up at the ring's right side to the vss metal4
    edges = [bottom] + [b for bar in bars for b in (bar - 0.6, bar + 0.6)] + [top]
    for low, high in zip(edges[::2], edges[1::2]):
        d.box("m2", bus[2] + 0.3, low, outer, high)
    d.box("m2", vss_bar, bottom, outer, top)
    d.cuts("via", ring_x0 + 0.1, bottom + 0.3, outer - 0.1, top - 0.3)
    d.box("m3", vss_bar, bottom + 0.3, outer, top - 0.3)
    d.cuts("via2", vss_bar + 0.1, bottom + 0.4, outer - 0.1, top - 0.4)
    d.cuts("via3", vss_bar + 0.1, bottom + 0.4, outer - 0.1, top - 0.4)

    # mim rows between the bars on one dec plate, under one vss metal4
    d.box("m3", bus[0], bottom + 0.3, cap_x1 + MIM_PLATE, top - 0.3)
    spans = [(bars[0] - 0.5 - DEC_CAP_END, bars[0] - 0.5)]
    spans += [(one + 0.5, other - 0.5) for one, other in zip(bars, bars[1:])]
    spans += [(bars[-1] + 0.5, bars[-1] + 0.5 + DEC_CAP_END)]
    for low, high in spans:
        mim(d, x0, low, cap_x1 - x0, high - low)
    d.box("m4", spine - 0.5, bottom + 0.3, outer, top - 0.3)
    return dict(outer=outer, vdd=((vdd_bar[0] + vdd_bar[2]) / 2, vdd_y), spine=spine, plain=(spine - 0.5, x0))


# input loop's resistance

SHEETS = {"poly": "(allpolynonres)/active", "li": "(allli)/locali", "m1": "(allm1)/metal1",
          "m2": "(allm2)/metal2", "m3": "(allm3)/metal3", "m4": "(allm4)/metal4", "m5": "(allm5)/metal5"}
CONTACTS = {"licon": "pc,xpc", "mcon": "mcon", "via": "m2c", "via2": "m3c", "via3": "via3",
            "mimcc": "mimcc", "via4": "via4"}


def magic_resistances():
    """Sheet resistance (ohm per square) and contact resistance (ohm per cut) from the kit's Magic
    tech file, nominal values only."""
    root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK", "sky130A")
    if not root:
        raise SystemExit("PDK_ROOT is not set, so the kit's sheet resistances cannot be read")
    tech = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.tech"
    # the nominal block is the one whose variants line includes the default, ()
    values, inside, nominal = {}, False, False
    for line in tech.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["extract"]:
            inside = True
        elif inside and fields[:1] == ["end"]:
            break
        elif inside and fields[:1] == ["variants"]:
            nominal = "()" in fields[1].split(",")
        elif nominal and fields[:1] in (["resist"], ["contact"]) and len(fields) >= 3:
            values.setdefault(fields[1], float(fields[2]) / 1000)
    wanted = {**SHEETS, **CONTACTS}
    missing = [name for name, key in wanted.items() if key not in values]
    if missing:
        raise SystemExit(f"{tech}: no resistance for {', '.join(missing)}")
    return {name: values[key] for name, key in wanted.items()}


def input_loop(d, arr, caps, damp, out, supply, strap, vss_plate, edge):
    """Resistance of each segment of the input loop, and of the RF returns, from the drawn shapes.
    A plate or strip loaded evenly and fed from one edge acts as a third of its end-to-end
    resistance, and one fed from both ends or the middle as a twelfth. Cuts count as drawn."""
    rs = magic_resistances()

    def sheet(*layers):
        return 1 / sum(1 / rs[layer] for layer in layers)

    def cuts(kind, boxes, layer=None):
        count = sum(d.count(layer or kind, box) for box in boxes)
        if count == 0:
            raise ValueError(f"no {layer or kind} cuts where the input loop needs them")
        return rs[kind] / count

    def parallel(*values):
        return 1 / sum(1 / value for value in values)

    g, lower = arr["geometry"], arr["lower"]
    cin, feed, units = caps["cin"], caps["feed"], caps["units"]
    loop = []

    # pad to gate
    loop.append(("pad route, Cin's bottom plate from the pad along its left edge",
                 rs["m3"] * (cin[2] - cin[0]) / (cin[3] - cin[1]) / 3))
    loop.append(("Cin's top plates from their right edge, and their contacts",
                 rs["m4"] * (cin[2] - cin[0]) / (cin[3] - cin[1]) / 3 + cuts("mimcc", units, "via3")))
    bus = g["bus"]
    loop.append(("Cin to the gate bus, metal4",
                 rs["m4"] * (feed[2] - feed[0]) / (feed[3] - feed[1])
                 + rs["m4"] * (bus[0] + RAIL - feed[2] + 1.0) / (bus[3] - bus[1])))

    # gate bus and bar straps: the lower bar from the bus under it, the upper one through the rails
    length = bus[2] - bus[0]
    bus_ohm = sheet("m3", "m4") * length / (bus[3] - bus[1]) / 3
    bars = g["bars"]

    def strap_cuts(side, kinds):
        grown = [(x0, y0 - 0.1, x1, y1 + 0.1) for x0, y0, x1, y1 in (bars[0, side], bars[2, side])]
        return sum(cuts(kind, grown) for kind in kinds)

    # the upper bar's metal1 strap is fed at each island's outer end
    top = g["top"]
    reach = g["islands"][0][1] - bus[0]
    rail_ohm = sheet("m3", "m4") * (top[1] - bus[3]) / RAIL / 2
    strap_ohm = rs["m1"] * reach / (top[3] - top[1]) / 3 / 2
    lower_path = bus_ohm + strap_cuts(-1, ("mcon", "via", "via2"))
    upper_path = bus_ohm + rail_ohm + strap_ohm + strap_cuts(1, ("mcon",))
    loop.append(("gate bus, rails and bar straps, the two bars in parallel", parallel(lower_path, upper_path)))

    # each finger end takes the contacts of its own slice of the bar, one finger pitch wide, and
    # reaches the rows through the poly of the neck and of the bar
    pitch = STRIP + M1_L
    per_row = rs["licon"] * 0.34 / pitch
    step = rs["poly"] * 0.34 / pitch
    neck = rs["poly"] * BAR_GAP / M1_L + rs["poly"] * (BAR_NEAR + 0.085) / pitch
    end = neck + parallel(*[per_row + k * step for k in range(BAR_ROWS)])
    loop.append((f"finger ends, neck and {BAR_ROWS} rows of poly contacts in the bar, both ends in parallel",
                 end / 2 / M1_FINGERS))
    loop.append((f"gate poly, {M1_FINGERS} fingers of {M1_W} um contacted at both ends",
                 rs["poly"] * M1_W / M1_L / 12 / M1_FINGERS))

    # src
    src, src_m5 = g["src"], g["src_m5"]
    strips = [s for s in lower["strips"] if s[1] == "src" and s[2] != 1]
    rise = M1_W - SRC_TOP
    loop.append(("src strips, metal1 from the upper contacts down to the vias",
                 rs["m1"] * rise / 0.26 / 3 / len(strips)))
    loop.append(("src strips, via1 and via2", cuts("via", [src]) + cuts("via2", [src])))
    conductance = sum((src[3] - src[1]) / rs[layer] for layer in ("m3", "m4")) + (src_m5[3] - src_m5[1]) / rs["m5"]
    loop.append(("src bus over the row, metal3 to metal5, gathered at the middle",
                 length / conductance / 12 + cuts("via3", [src]) + cuts("via4", [src])))
    loop.append(("src strap down to Ls's pin, metal5",
                 rs["m5"] * ((src_m5[1] + src_m5[3]) / 2 - strap[1] - 0.8) / (strap[2] - strap[0])))
    loop.append(("Ls's return to the vss pin, metal5",
                 rs["m5"] * 0.8 / (strap[2] - strap[0])))

    # returns: each capacitor's plate to the vss pin
    plain = supply["plain"]
    via4 = cuts("via4", [(plain[0], vss_plate[1], plain[1], vss_plate[3])])
    plate = rs["m5"] * (plain[0] - (strap[0] + strap[2]) / 2) / (vss_plate[3] - vss_plate[1])
    down = sheet("m3", "m4")

    def to_pin(y):
        """From the spine at height y down the decoupling's metal4 to the vss plate and the pin."""
        width = plain[1] - plain[0]
        return rs["m4"] * max(0.0, y - vss_plate[3]) / width + via4 + plate

    ctune, cap = out["ctune"], damp["cap"]
    returns = [
        ("Ctune's bottom plate", rs["m3"] * (edge[2] - ctune[2]) / (ctune[3] - ctune[1]) + to_pin(ctune[1])),
        ("Cdamp and Cdamp2's bottom plate", rs["m3"] * (edge[2] - cap[2]) / (cap[3] - cap[1]) + to_pin(cap[1])),
        ("the decoupling", via4 + plate),
    ]
    heads = damp["heads"]
    across = rs["m5"] * (heads[0][0] - (strap[0] + strap[2]) / 2) / (src_m5[3] - src_m5[1])
    returns.append(("the damper's src heads to Ls's pin",
                    cuts("via4", [(h[0], h[1], h[0] + 3.2, h[3]) for h in heads]) + across
                    + rs["m5"] * ((src_m5[1] + src_m5[3]) / 2 - strap[1] - 0.8) / (strap[2] - strap[0])))
    cex, tab = caps["cex"], caps["tab"]
    returns.append(("Cex's bottom plate to Ls's pin", rs["m3"] * (tab[0] - cex[2]) / (tab[3] - tab[1])
                    + cuts("via3", [tab]) + cuts("via4", [tab])
                    + rs["m5"] * max(0.0, (tab[1] + tab[3]) / 2 - strap[1] - 0.8) / (strap[2] - strap[0])))
    return dict(loop=loop, returns=returns)


MIRRORS = {"m1": ("lower", "gate"), "mr": ("lower", "vg"), "m2": ("upper", "vcas"), "mc": ("upper", "iref")}


def diffusion(arr):
    """Two subcircuits for each of M1, MR, M2 and MC with every finger as its own device: one with
    the drawn length of diffusion past each gate on both sides, and one without, as the extraction
    writes it. BSIM4 reads sd only when nf is above 1, so it is written as the drawn strip between
    gates for the record."""
    lines = ["* written by layout/lna_core.py from the drawn diffusion of the mirrors"]
    for name, (which, net) in MIRRORS.items():
        row = arr[which]
        fingers = [g for g in row["gates"] if g[2] == net]
        widths = [row["bounds"][g[3]][2] for g in fingers]
        lines.append(f".param {name}_width = {sum(widths):g}")
        for kind in ("drawn", "plain"):
            lines.append(f".subckt {kind}_{name} d g s b")
            for k, (gx0, gx1, _, island) in enumerate(fingers):
                left, right, width = row["bounds"][island]
                area = width * STRIP / 2
                stress = f"sa={gx0 - left:.3f} sb={right - gx1:.3f} sd={STRIP:g} " if kind == "drawn" else ""
                lines.append(f"x{k} d g s b sky130_fd_pr__nfet_01v8 w={width:g} l={row['l']:g} nf=1 {stress}"
                             f"ad={area:.4f} as={area:.4f} pd={STRIP:g} ps={STRIP:g}")
            lines.append(f".ends {kind}_{name}")
    return "\n".join(lines) + "\n"


def draw(path):
    d = Drawing("lna_core")
    arr = array(d, 0.0, 0.0)
    caps = input_caps(d, arr)
    out = load(d, arr)
    out["out"] = output_resistor(d, out, caps["cin"])
    cdamp = damper(d, arr, caps, out)
    ring = arr["ring"]

    # routing channel under the upper half, bias devices under it
    pins = []
    switches = gate_switches(d, arr, caps["cex"][0] - MIM_PLATE - 1.6, pins)
    top = min(caps["cin"][1], caps["cex"][1] - MIM_PLATE, switches) - 1.6
    bottom = top - len(TRACKS) * TRACK_PITCH
    block = bias(d, caps["cin"][0], bottom - 0.4, pins)
    pins += [("vg", *arr["vg"], "m2"), ("iref", *arr["iref"], "m2")]
    vcas_x = ring[2] + 1.0
    d.box("m2", arr["vcas"][0] - 0.16, arr["vcas"][1] - 0.16, vcas_x + 0.14, arr["vcas"][1] + 0.16)
    pins.append(("vcas", vcas_x, arr["vcas"][1], "m2"))
    vdd_x = out["rdq"][2] + 0.6
    d.box("m2", out["vdd"][0] - 0.25, out["vdd"][1] - 0.25, vdd_x + 0.14, out["vdd"][1] + 0.25)
    pins.append(("vdd", vdd_x, out["vdd"][1], "m2"))
    tracks = {net: top - TRACK - k * TRACK_PITCH for k, net in enumerate(TRACKS)}
    check_stubs(pins, tracks)
    channel(d, top, pins, TRACKS)

    # tap ring round the core and the decoupling, the vss joins to it
    extent = d.cell.bounding_box()
    edge = (extent[0][0] - 1.5, extent[0][1] - 1.5, extent[1][0] + 1.5, extent[1][1] + 1.5)
    supply = decap(d, edge, vdd_x, tracks["vdd"] + TRACK / 2)
    tap_ring(d, edge[0], edge[1], supply["outer"], edge[3])
    d.box("m1", edge[0], block["nrail"][1], block["nrail"][0], block["nrail"][3])
    for cap in block["caps"]:
        d.box("m3", cap[0] - MIM_PLATE, edge[1], cap[2] + MIM_PLATE, cap[1])
        d.stack(cap[0] - MIM_PLATE, edge[1] + 0.05, cap[2] + MIM_PLATE, edge[1] + 0.45, "m1", "m3")
    d.box("m1", ring[2] - 0.5, ring[3] - 0.5, edge[2], ring[3])
    ctune = out["ctune"]
    d.box("m3", ctune[2] + MIM_PLATE, ctune[1] - MIM_PLATE, edge[2], ctune[3] + MIM_PLATE)
    d.box("m3", cdamp["cap"][2] + MIM_PLATE, cdamp["cap"][1] - MIM_PLATE, edge[2], cdamp["cap"][3] + MIM_PLATE)

    # Ls lands below M1's centre on two metal5 plates, src from the row and vss, which runs to the
    # decoupling's metal4 and is the core's vss pin
    xc = (arr["lower"]["x0"] + arr["lower"]["x1"]) / 2
    strap = (xc - SRC_STRAP / 2, ring[1] - SRC_DROP, xc + SRC_STRAP / 2, arr["src_m5"][3])
    d.box("m5", *strap)
    plain = supply["plain"]
    vss_plate = (strap[0], strap[1] - 1.6 - VSS_PLATE, plain[1], strap[1] - 1.6)
    d.box("m5", *vss_plate)
    d.cuts("via4", plain[0] + 0.31, vss_plate[1] + 0.31, plain[1] - 0.31, vss_plate[3] - 0.31)
    wiring = input_loop(d, arr, caps, cdamp, out, supply, strap, vss_plate, edge)

    # labels
    d.label("m3", "pad", caps["cin"][0] + 0.1, (caps["cin"][1] + caps["cin"][3]) / 2)
    d.label("m5", "src", xc, strap[1] + 0.8)
    d.label("m5", "vss", xc, vss_plate[3] - 0.8)
    d.label("m4", "tank", out["tank"][0] + 0.5, (out["tank"][1] + out["tank"][3]) / 2)
    d.label("m3", "out", *out["out"])
    for net in ("iref", "en"):
        xs = [p[1] for p in pins if p[0] == net]
        d.label("m3", net, min(xs) - 0.15, tracks[net] + TRACK / 2)
    d.label("m3", "vdd", *supply["vdd"])
    d.label("m4", "gate", arr["gate"][0], arr["gate"][1])
    d.label("m2", "vcas", vcas_x, arr["vcas"][1])
    d.write(path)
    return d, wiring, diffusion(arr)


if __name__ == "__main__":
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
    drawing, wiring, mirrors = draw(gds)
    lines = [f"{name}: {ohm:.3f} ohm" for name, ohm in wiring["loop"]]
    lines += [f"return, {name}: {ohm:.3f} ohm" for name, ohm in wiring["returns"]]
    total = sum(ohm for name, ohm in wiring["loop"])
    print("\n".join(lines))
    print(f"input_loop_ohm = {total:.3f}")
    spice = gds.with_name(gds.stem + "_wiring.spice")
    spice.write_text(f"* written by layout/lna_core.py from the drawn input loop\n.param input_loop_ohm = {total:.4f}\n")
    gds.with_name(gds.stem + "_diffusion.spice").write_text(mirrors)
