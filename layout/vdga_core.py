import os
import sys

import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vdga_core.gds"

# LAYERS (GDS layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NWELL = (64, 20)
LVTN = (125, 44)

# RULES (um)
GRID = 0.005
CONTACT = 0.17                 # licon.1, ct.1
LICON_SPACE = 0.17             # licon.2
MCON_SPACE = 0.19              # ct.2
LICON_TO_GATE = 0.10           # licon.11 is 0.055; Magic checks it
DIFF_ENCLOSE_LICON = 0.06      # licon.5a is 0.04
TAP_ENCLOSE_LICON = 0.12       # licon.7
LI_ENCLOSE_LICON = 0.08        # li.5
POLY_ENDCAP = 0.15             # poly.8 is 0.13
PAD = 0.33                     # poly pad: 0.08 around its licon
PAD_TO_DIFF = 0.30             # licon.14 is 0.19
NPC_ENCLOSE = 0.10
IMPLANT_ENCLOSE = 0.125        # nsdm, psdm past diff and tap
LVTN_ENCLOSE = 0.18
NWELL_ENCLOSE = 0.30           # past p-diff
NWELL_ENCLOSE_TAP = 0.18
MET1_ENCLOSE_MCON = 0.06       # m1.5
VIA = 0.15                     # via.1a
VIA_SPACE = 0.17               # via.2
STRAP = 0.34                   # met1: 0.085 past a via on every side (via.5a)
BUS = 0.34                     # met2: the same (m2.5)
BUS_PITCH = 0.70
ISLAND_GAP = 0.40              # difftap.3 is 0.27
TAP_GAP = 0.80                 # to a tap island: nsdm and psdm keep apart

SD = DIFF_ENCLOSE_LICON + CONTACT + LICON_TO_GATE   # source or drain region width


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYOUT.layer(*layer)).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def label(cell, layer, text, x, y):
    cell.shapes(LAYOUT.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Centred array of square cuts inside the box; at least one."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2 - (nx * pitch - space)) / 2)
    y0 = snap((y1 + y2 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def contact_column(cell, x, y1, y2, enclose):
    """Licons in a column on diffusion or tap from y1 to y2 with li over them; returns li's y span."""
    cuts(cell, LICON, x - CONTACT / 2, y1 + enclose, x + CONTACT / 2, y2 - enclose, CONTACT, LICON_SPACE)
    pitch = CONTACT + LICON_SPACE
    n = max(1, int((y2 - y1 - 2 * enclose - CONTACT) / pitch + 1e-6) + 1)
    span = n * pitch - LICON_SPACE
    bottom = snap((y1 + y2 - span) / 2) - LI_ENCLOSE_LICON
    top = bottom + span + 2 * LI_ENCLOSE_LICON
    half = CONTACT / 2 + LI_ENCLOSE_LICON
    box(cell, LI, x - half, bottom, x + half, top)
    return bottom, top


def mos(cell, x, y, w, l):
    """One finger, diffusion from (x, y); returns the x of its left, gate and right columns and their li spans.
    Implants, lvtn and wells are drawn over whole regions by the caller."""
    right = x + 2 * SD + l
    box(cell, DIFF, x, y, right, y + w)
    gate = x + SD + l / 2
    pad_bottom = y + w + PAD_TO_DIFF
    box(cell, POLY, x + SD, y - POLY_ENDCAP, x + SD + l, pad_bottom)
    half = max(l, PAD) / 2
    box(cell, POLY, gate - half, pad_bottom, gate + half, pad_bottom + PAD)
    pad_centre = pad_bottom + PAD / 2
    box(cell, LICON, gate - CONTACT / 2, pad_centre - CONTACT / 2, gate + CONTACT / 2, pad_centre + CONTACT / 2)
    box(cell, NPC, gate - CONTACT / 2 - NPC_ENCLOSE, pad_centre - CONTACT / 2 - NPC_ENCLOSE,
        gate + CONTACT / 2 + NPC_ENCLOSE, pad_centre + CONTACT / 2 + NPC_ENCLOSE)
    box(cell, LI, gate - PAD / 2, pad_bottom, gate + PAD / 2, pad_bottom + PAD)
    left_x = x + DIFF_ENCLOSE_LICON + CONTACT / 2
    right_x = right - DIFF_ENCLOSE_LICON - CONTACT / 2
    return {
        "left": (left_x, contact_column(cell, left_x, y, y + w, DIFF_ENCLOSE_LICON)),
        "gate": (gate, (pad_bottom, pad_bottom + PAD)),
        "right": (right_x, contact_column(cell, right_x, y, y + w, DIFF_ENCLOSE_LICON)),
        "width": right - x,
    }


def tap_column(cell, x, y, height, implant):
    """A tap island with its contacts; returns its column as mos() does."""
    width = CONTACT + 2 * TAP_ENCLOSE_LICON
    box(cell, TAP, x, y, x + width, y + height)
    box(cell, implant, x - IMPLANT_ENCLOSE, y - IMPLANT_ENCLOSE, x + width + IMPLANT_ENCLOSE,
        y + height + IMPLANT_ENCLOSE)
    centre = x + width / 2
    return {"left": (centre, contact_column(cell, centre, y, y + height, TAP_ENCLOSE_LICON)), "width": width}


def strap(cell, x, span, y_end):
    """Met1 from a column's li span (mcons over it) to y_end, up or down."""
    bottom, top = span
    inset = MET1_ENCLOSE_MCON if top - bottom >= CONTACT + 2 * MET1_ENCLOSE_MCON else 0
    cuts(cell, MCON, x - CONTACT / 2, bottom + inset, x + CONTACT / 2, top - inset, CONTACT, MCON_SPACE)
    box(cell, MET1, x - STRAP / 2, min(bottom, y_end), x + STRAP / 2, max(top, y_end))


def riser(cell, x, y1, y2):
    box(cell, MET1, x - STRAP / 2, y1, x + STRAP / 2, y2)


def via1(cell, x, y):
    box(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def bus(cell, y, x1, x2):
    box(cell, MET2, x1 - BUS / 2, y - BUS / 2, x2 + BUS / 2, y + BUS / 2)


RAIL_TOP = 0.80
RAIL_TAP = (0.20, 0.61)        # tap under the rail: 0.12 around its licons (licon.7)


def rail(cell, x1, x2, inset=0.0):
    """VSS rail: met1 and met2 from x1 to x2, 0 to RAIL_TOP, strapped to p-tap and li from x1 + inset to x2.
    Psdm reaches IMPLANT_ENCLOSE past the tap on all four sides (psd.5a), into a neighbour's rail where they abut;
    inset keeps that psdm inside a block edge at x1."""
    bottom, top = RAIL_TAP
    t1 = x1 + inset
    box(cell, TAP, t1, bottom, x2, top)
    box(cell, PSDM, t1 - IMPLANT_ENCLOSE, bottom - IMPLANT_ENCLOSE, x2 + IMPLANT_ENCLOSE, top + IMPLANT_ENCLOSE)
    box(cell, LI, t1, bottom, x2, top)
    for layer in (LICON, MCON):
        cuts(cell, layer, t1 + 0.1, bottom + TAP_ENCLOSE_LICON, x2 - 0.1, top - TAP_ENCLOSE_LICON, CONTACT, 0.25)
    box(cell, MET1, x1, 0, x2, RAIL_TOP)
    box(cell, MET2, x1, 0, x2, RAIL_TOP)
    cuts(cell, VIA1, x1 + 0.2, RAIL_TOP / 2 - VIA / 2, x2 - 0.2, RAIL_TOP / 2 + VIA / 2, VIA, 0.35)

# UNIT
# Finger order about the unit's centre: xm1 xm2 xm4 xm3 | xm3 xm4 xm2 xm1, so that both big halves (two W = 3
# fingers each) and both small halves (two W = 0.625 fingers each) share one centroid; tails mirrored outside.
UNIT_MARGIN = 0.30
TIE_GAP = 1.40                 # tail to lvt fingers: lvtn clear of the tails, room for the dummy tie
SA_Y = 1.40
SB_Y = 2.10
DEVICE_MID = 4.30
UNIT_TOP = 6.60
BIG_W, SMALL_W, PAIR_L = 3.0, 0.625, 1.5
TAIL_W, TAIL_L = 2.0, 2.0
FINGERS = [
    # device, W, source on the left
    ("xm1", BIG_W, True), ("xm2", SMALL_W, True), ("xm4", BIG_W, True), ("xm3", SMALL_W, True),
    ("xm3", SMALL_W, False), ("xm4", BIG_W, False), ("xm2", SMALL_W, False), ("xm1", BIG_W, False),
]
TERMINALS = {  # drain, gate, source of the schematic's unit
    "xm1": ("DP", "INP", "SA"), "xm2": ("DN", "INN", "SA"),
    "xm3": ("DP", "INP", "SB"), "xm4": ("DN", "INN", "SB"),
    "xta": ("SA", "VBN", "VSS"), "xtb": ("SB", "VBN", "VSS"),
}


def draw_unit():
    """The unit cell; returns it, its width, the x of each up-going stub by net and the x of the tie column."""
    cell = LAYOUT.create_cell("core_unit")
    stubs = {net: [] for net in ("DP", "DN", "INP", "INN", "VBN")}
    local = {"SA": [], "SB": []}
    x = UNIT_MARGIN
    placed = []

    def finger(name, w, l, source_left):
        nonlocal x
        y = snap(DEVICE_MID - w / 2)
        device = mos(cell, x, y, w, l)
        drain, gate, source = TERMINALS[name]
        left, right = ("left", "right") if source_left else ("right", "left")
        for net, side in ((source, left), (drain, right)):
            column_x, span = device[side]
            if net in stubs:
                strap(cell, column_x, span, UNIT_TOP)
                stubs[net].append(column_x)
            elif net in local:
                track = SA_Y if net == "SA" else SB_Y
                strap(cell, column_x, span, track - BUS / 2)
                via1(cell, column_x, track)
                local[net].append(column_x)
            else:
                strap(cell, column_x, span, 0)
        gate_x, pad = device["gate"]
        strap(cell, gate_x, pad, UNIT_TOP)
        stubs[gate].append(gate_x)
        placed.append((x, y, x + device["width"], y + w))
        x += device["width"]

    finger("xta", TAIL_W, TAIL_L, True)
    tie_x = x + TIE_GAP / 2
    x += TIE_GAP
    lvt_start = len(placed)
    for index, (name, w, source_left) in enumerate(FINGERS):
        if index:
            x += ISLAND_GAP
        finger(name, w, PAIR_L, source_left)
    lvt = placed[lvt_start:lvt_start + len(FINGERS)]
    x += TIE_GAP
    finger("xtb", TAIL_W, TAIL_L, False)
    width = snap(x + UNIT_MARGIN)

    # implants over the unit's width so that neighbours merge
    low = min(p[1] for p in placed) - IMPLANT_ENCLOSE
    high = max(p[3] for p in placed) + IMPLANT_ENCLOSE
    box(cell, NSDM, 0, low, width, high)
    box(cell, LVTN, lvt[0][0] - LVTN_ENCLOSE, min(p[1] for p in lvt) - LVTN_ENCLOSE,
        lvt[-1][2] + LVTN_ENCLOSE, max(p[3] for p in lvt) + LVTN_ENCLOSE)

    # SA and SB tracks reach the tie columns on both sides
    track_x = min(local["SA"] + local["SB"] + [tie_x])
    for track in (SA_Y, SB_Y):
        bus(cell, track, track_x, width - track_x)
    rail(cell, 0, width)
    return cell, width, stubs, (tie_x, width - tie_x)


# CONTROL: static enables, transmission gates, power-down clamps
# name, W, L, drain, gate, source
NFETS = [
    ("xiten", 0.42, 0.5, "teb", "TE", "VSS"),
    ("xninna", 0.42, 0.5, "en_in", "TE", "VSS"),
    ("xninnb", 0.42, 0.5, "en_in", "PD", "VSS"),
    ("xnwna", 0.42, 0.5, "en_w", "teb", "VSS"),
    ("xnwnb", 0.42, 0.5, "en_w", "PD", "VSS"),
    ("xiinn", 0.42, 0.5, "en_inb", "en_in", "VSS"),
    ("xiwn", 0.42, 0.5, "en_wb", "en_w", "VSS"),
    ("xcl_p", 0.42, 0.5, "P", "PD", "VSS"),
    ("xcl_w", 0.42, 0.5, "W", "PD", "VSS"),
]
NFETS_LVT = [
    ("xtgin_n", 8.0, 0.15, "IN", "en_in", "P"),
    ("xtgw_n", 8.0, 0.15, "W", "en_w", "P"),
]
PFETS = [
    ("xitep", 0.84, 0.5, "teb", "TE", "VDDA"),
    ("xninpa", 1.68, 0.5, "nin_m", "TE", "VDDA"),
    ("xninpb", 1.68, 0.5, "en_in", "PD", "nin_m"),
    ("xnwpa", 1.68, 0.5, "nw_m", "teb", "VDDA"),
    ("xnwpb", 1.68, 0.5, "en_w", "PD", "nw_m"),
    ("xiinp", 0.84, 0.5, "en_inb", "en_in", "VDDA"),
    ("xiwp", 0.84, 0.5, "en_wb", "en_w", "VDDA"),
]
PFETS_LVT = [
    ("xtgin_p", 16.0, 0.35, "IN", "en_inb", "P"),
    ("xtgw_p", 16.0, 0.35, "W", "en_wb", "P"),
]
LOW_NETS = ["IN", "P", "W", "VDDA", "teb", "en_in", "en_w", "en_inb", "en_wb", "nin_m", "nw_m"]
HIGH_NETS = ["TE", "PD", "teb", "en_in", "en_w", "en_inb", "en_wb"]
JOINED = ["teb", "en_in", "en_w", "en_inb", "en_wb"]     # nets on both the low and the high buses
LOW_BASE = 1.40
CONTROL_Y = 9.20
REGION_GAP = 1.50


def low_y(net):
    return LOW_BASE + BUS_PITCH * LOW_NETS.index(net)


def draw_control(top):
    """Control devices from x = 1; returns their right edge and the x extents of each bus by net."""
    low_x = {net: [] for net in LOW_NETS}
    high_x = {net: [] for net in HIGH_NETS}
    x = 1.0
    tallest = max(d[1] for d in NFETS_LVT + PFETS_LVT)
    high_base = CONTROL_Y + tallest + PAD_TO_DIFF + PAD + 0.6

    def device(entry):
        nonlocal x
        name, w, l, drain, gate, source = entry
        d = mos(top, x, CONTROL_Y, w, l)
        for net, side in ((source, "left"), (drain, "right")):
            column_x, span = d[side]
            if net == "VSS":
                strap(top, column_x, span, 0)
            else:
                strap(top, column_x, span, low_y(net) - BUS / 2)
                via1(top, column_x, low_y(net))
                low_x[net].append(column_x)
        gate_x, pad = d["gate"]
        y_bus = high_base + BUS_PITCH * HIGH_NETS.index(gate)
        strap(top, gate_x, pad, y_bus + BUS / 2)
        via1(top, gate_x, y_bus)
        high_x[gate].append(gate_x)
        extent = (x, CONTROL_Y, x + d["width"], CONTROL_Y + w)
        x += d["width"] + ISLAND_GAP
        return extent

    def region(entries, implant, lvt):
        boxes = [device(e) for e in entries]
        x1, y1 = min(b[0] for b in boxes), min(b[1] for b in boxes)
        x2, y2 = max(b[2] for b in boxes), max(b[3] for b in boxes)
        box(top, implant, x1 - IMPLANT_ENCLOSE, y1 - IMPLANT_ENCLOSE, x2 + IMPLANT_ENCLOSE, y2 + IMPLANT_ENCLOSE)
        if lvt:
            box(top, LVTN, x1 - LVTN_ENCLOSE, y1 - LVTN_ENCLOSE, x2 + LVTN_ENCLOSE, y2 + LVTN_ENCLOSE)
        return x1, y1, x2, y2

    def tap(height, implant, net):
        nonlocal x
        x += TAP_GAP - ISLAND_GAP
        t = tap_column(top, x, CONTROL_Y, height, implant)
        column_x, span = t["left"]
        if net == "VSS":
            strap(top, column_x, span, 0)
        else:
            strap(top, column_x, span, low_y(net) - BUS / 2)
            via1(top, column_x, low_y(net))
            low_x[net].append(column_x)
        x += t["width"] + TAP_GAP

    region(NFETS, NSDM, False)
    tap(NFETS_LVT[0][1], PSDM, "VSS")
    region(NFETS_LVT, NSDM, True)
    x += REGION_GAP - ISLAND_GAP
    well_left = x - NWELL_ENCLOSE
    p_box = region(PFETS, PSDM, False)
    tap(PFETS_LVT[0][1], NSDM, "VDDA")
    pl_box = region(PFETS_LVT, PSDM, True)
    box(top, NWELL, well_left, CONTROL_Y - NWELL_ENCLOSE, pl_box[2] + NWELL_ENCLOSE,
        CONTROL_Y + PFETS_LVT[0][1] + NWELL_ENCLOSE)
    return x, low_x, high_x, high_base


# ARRAY
# Two bands of two rows about one bus channel each; the upper band is the lower one turned by 180 degrees about
# the array's centre, so that every even group is common-centroid in x and y. The rows of a band hold different
# groups and each row's nets lie on its own side of the channel, so that every drop is short; gmQ (row 2) and
# its image, the fifth gmC (row 3), sit beside the centre, each in a column with a gmC unit of its band.
ROWS = ("DAACCD", "DBBQXD", "DXCBBD", "DCCAAD")   # bottom to top, slots left to right
GROUPS = {  # INP, INN, DP, DN, VBN of each group's units
    "A": ("P", "LP", "DPA", "DNA", "VBN"),
    "B": ("BP", "VCM", "DPB", "DNB", "VBN"),
    "Q": ("BP", "VCM", "DPQ", "DNQ", "VBN"),
    "C": ("W", "VCM", "DPC", "DNC", "VBN"),
    "X": ("BP", "VCM", "DPX", "DNX", "VAGC"),
}
# Lower band's channel, bottom to top: row 1's nets, then row 2's. Units sit column over column, and a drop
# meets the other row's drop in its column only on one net: VCM lies over LP, VBN under VAGC.
# VCM between P and W, VBN between W and the sensing pairs, VAGC between the two rows' pairs.
TOP_NETS = ["LP", "P", "VCM", "W", "VBN", "DPA", "DNA", "DPC", "DNC",
            "VAGC", "BP", "DPB", "DNB", "DPQ", "DNQ", "DPX", "DNX"]
TOP_BASE = 7.40
TOP_PITCH = 1.40
DUMMY_Y = 6.85
BAND = 2 * TOP_BASE + TOP_PITCH * (len(TOP_NETS) - 1)   # one band's height
VIA2_CUT = 0.20                # via2.1a
JOIN = 0.37                    # met2 and met3: 0.085 around via2 (via2.4a, via2.5)
JOIN_PITCH = 0.70              # m3.2 is 0.3


def top_y(net, band=0):
    y = TOP_BASE + TOP_PITCH * TOP_NETS.index(net)
    return 2 * BAND - y if band else y


def drop(cell, x, y_from, y_bus):
    """Met1 from y_from to a met2 bus at y_bus, ending on the bus's far edge, with its via."""
    edge = y_bus + BUS / 2 if y_bus > y_from else y_bus - BUS / 2
    riser(cell, x, y_from, edge)
    via1(cell, x, y_bus)


def main():
    top = LAYOUT.create_cell("vdga_core")
    unit, unit_width, stubs, ties = draw_unit()

    control_end, low_x, high_x, high_base = draw_control(top)

    # CONNECTORS: low buses to high buses, and P and W to the array
    x = control_end + 0.6
    connector = {}
    for net in JOINED + ["P", "W"]:
        connector[net] = x
        x += 0.8
    array_x = snap(x + 0.6)
    for net in JOINED:
        cx = connector[net]
        y_high = high_base + BUS_PITCH * HIGH_NETS.index(net)
        riser(top, cx, low_y(net) - BUS / 2, y_high + BUS / 2)
        via1(top, cx, low_y(net))
        via1(top, cx, y_high)
        low_x[net].append(cx)
        high_x[net].append(cx)
    for net in ("P", "W"):
        cx = connector[net]
        riser(top, cx, low_y(net) - BUS / 2, top_y(net) + BUS / 2)
        via1(top, cx, low_y(net))
        via1(top, cx, top_y(net))
        low_x[net].append(cx)

    # CONTROL BUSES, each from the block's left edge if it is a port
    for net, xs in low_x.items():
        start = 0.5 if net in ("IN", "VDDA") else min(xs)
        bus(top, low_y(net), start, max(xs))
    for net, xs in high_x.items():
        start = 0.5 if net in ("TE", "PD") else min(xs)
        bus(top, high_base + BUS_PITCH * HIGH_NETS.index(net), start, max(xs))

    # UNITS: rows 1 and 3 upright, rows 2 and 4 turned; unit (x, y) to the block's
    def place(row, slot):
        left = array_x + slot * unit_width
        base = BAND * (row // 2)
        if row % 2 == 0:
            return lambda x, y: (left + x, base + y)
        return lambda x, y: (left + unit_width - x, base + BAND - y)

    bus_x = {}
    for row, order in enumerate(ROWS):
        band = row // 2
        for slot, group in enumerate(order):
            at = place(row, slot)
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(2 * (row % 2), False, db.DVector(*at(0, 0)))))
            if group == "D":
                # dummy: every terminal, SA and SB on VSS, so each finger is a shorted device
                xs = []
                for sx in (sx for net in stubs for sx in stubs[net]):
                    px, py = at(sx, UNIT_TOP - 0.1)
                    drop(top, px, py, at(0, DUMMY_Y)[1])
                    xs.append(px)
                bus(top, at(0, DUMMY_Y)[1], min(xs), max(xs))
                for tie in ties:
                    tx, ty = at(tie, 0)
                    riser(top, tx, ty, at(0, DUMMY_Y + BUS / 2)[1])
                    for y in (SA_Y, SB_Y, DUMMY_Y):
                        via1(top, tx, at(0, y)[1])
                continue
            for net, target in zip(("INP", "INN", "DP", "DN", "VBN"), GROUPS[group]):
                for sx in stubs[net]:
                    px, py = at(sx, UNIT_TOP - 0.1)
                    drop(top, px, py, top_y(target, band))
                    bus_x.setdefault((band, target), []).append(px)
    array_end = array_x + len(ROWS[0]) * unit_width
    # rows 2 and 3: one implant over both rails, as far past the array's ends as each rail's own (no notch)
    box(top, PSDM, array_x - IMPLANT_ENCLOSE, BAND - 0.1, array_end + IMPLANT_ENCLOSE, BAND + 0.1)

    # JOINS: each net's two channel buses tied on met3 over the middle of the array
    joined = [net for net in TOP_NETS if (0, net) in bus_x and (1, net) in bus_x]
    for index, net in enumerate(joined):
        jx = snap((array_x + array_end) / 2 + (index - (len(joined) - 1) / 2) * JOIN_PITCH)
        box(top, MET3, jx - JOIN / 2, top_y(net) - JOIN / 2, jx + JOIN / 2, top_y(net, 1) + JOIN / 2)
        for band in (0, 1):
            y = top_y(net, band)
            box(top, VIA2, jx - VIA2_CUT / 2, y - VIA2_CUT / 2, jx + VIA2_CUT / 2, y + VIA2_CUT / 2)
            box(top, MET2, jx - JOIN / 2, y - JOIN / 2, jx + JOIN / 2, y + JOIN / 2)
            bus_x[(band, net)].append(jx)

    # CHANNEL BUSES, each only as long as its group and its join
    spans = {}
    for (band, net), xs in bus_x.items():
        start = connector[net] if band == 0 and net in connector else min(xs)
        bus(top, top_y(net, band), start, max(xs))
        spans[net] = spans.get(net, 0) + max(xs) - start
        if band == 0:
            label(top, MET2_LABEL, net, start, top_y(net))

    # VSS: the bottom rail under the control block, a riser at the right end to the other rows' rails
    rail(top, 0, array_x, inset=IMPLANT_ENCLOSE)
    for layer in (MET1, MET2):
        box(top, layer, array_end, 0, array_end + RAIL_TOP, 2 * BAND)

    # PORT LABELS
    for net in ("IN", "VDDA"):
        label(top, MET2_LABEL, net, 0.5, low_y(net))
    for net in ("TE", "PD"):
        label(top, MET2_LABEL, net, 0.5, high_base + BUS_PITCH * HIGH_NETS.index(net))
    label(top, MET1_LABEL, "VSS", 0.5, RAIL_TOP / 2)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    LAYOUT.write(OUT)
    bbox = top.dbbox()
    print(f"{OUT}: {bbox.width():.2f} x {bbox.height():.2f} um; buses " +
          ", ".join(f"{net} {length:.0f}" for net, length in spans.items()) + " um")


LAYOUT = db.Layout()
LAYOUT.dbu = 0.001

if __name__ == "__main__":
    main()
