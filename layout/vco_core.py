import math
import os
import sys

import klayout.db as db


# layers and devices
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
LICON = (66, 44)
RES_MARK = (66, 13)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}


def nm(value):
    """Microns to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Canvas:
    """One cell and the shapes drawn into it, in microns."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                              nm(max(x1, x2)), nm(max(y1, y2))))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def place(self, child, x, y, mirror=False, rotate=0):
        trans = db.Trans(rotate, mirror, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))

    def bbox(self):
        box = self.cell.bbox()
        return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def contacts(size, space, start, stop, margin):
    """Centres of a row of square cuts between start and stop."""
    length = stop - start - 2 * margin
    count = max(1, int((length + space) // (size + space)))
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2 + size / 2
    return [first + k * (size + space) for k in range(count)]


def cut_column(canvas, layer, size, space, x, y1, y2, margin):
    for y in contacts(size, space, y1, y2, margin):
        canvas.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut_array(canvas, layer, size, space, x1, y1, x2, y2, margin):
    for x in contacts(size, space, x1, x2, margin):
        for y in contacts(size, space, y1, y2, margin):
            canvas.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# vertical stack from li up to a metal, over a rectangle
def via_stack(canvas, x1, y1, x2, y2, top, bottom=LI):
    """Cuts and landing metal from bottom to top, filling the rectangle."""
    order = [LI, MET1, MET2, MET3, MET4]
    cuts = {LI: (MCON, 0.17, 0.19, 0.06), MET1: (VIA1, 0.15, 0.17, 0.085),
            MET2: (VIA2, 0.2, 0.2, 0.085), MET3: (VIA3, 0.2, 0.2, 0.09)}
    for layer in order[order.index(bottom):order.index(top) + 1]:
        canvas.box(layer, x1, y1, x2, y2)
    for layer in order[order.index(bottom):order.index(top)]:
        cut, size, space, margin = cuts[layer]
        cut_array(canvas, cut, size, space, x1, y1, x2, y2, margin)


def nfet(canvas, x0, y0, width, length, gates, contacted=None, implant=NSDM):
    """Row of gate fingers on one diffusion, each region between gates contacted on li.

    gates lists one entry per finger; the caller joins the poly and the regions.
    Returns the x centre of every source or drain region and every gate.
    """
    region = 0.36
    pitch = region + length
    count = len(gates)
    diff_len = count * length + (count + 1) * region
    canvas.box(DIFF, x0, y0, x0 + diff_len, y0 + width)
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x0 + diff_len + 0.125, y0 + width + 0.125)
    regions, fingers = [], []
    for k in range(count + 1):
        xc = x0 + k * pitch + region / 2
        regions.append(xc)
        if contacted is None or contacted[k]:
            cut_column(canvas, LICON, 0.17, 0.17, xc, y0, y0 + width, 0.06)
            # li must pass the end cuts by 0.08 um
            ends = contacts(0.17, 0.17, y0, y0 + width, 0.06)
            canvas.box(LI, xc - 0.085, min(y0 + 0.02, ends[0] - 0.165),
                       xc + 0.085, max(y0 + width - 0.02, ends[-1] + 0.165))
    for k in range(count):
        xg = x0 + region + k * pitch
        fingers.append(xg + length / 2)
    return regions, fingers


def poly_contact(canvas, x, y):
    """Poly pad with a licon, npc and li, centred at (x, y)."""
    canvas.box(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    canvas.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def res_high_po(canvas, x, y, length):
    """0.35 um res_high_po body of the given length, bottom of the body at y.

    Returns the centres of its two heads' contact on li.
    """
    head = 2.16
    canvas.box(POLY, x - 0.175, y - head, x + 0.175, y + length + head)
    canvas.box(RES_MARK, x - 0.175, y, x + 0.175, y + length)
    canvas.box(NPC, x - 0.27, y - head - 0.095, x + 0.27, y + length + head + 0.095)
    canvas.box(RPM, x - 0.635, y - head - 0.2, x + 0.635, y + length + head + 0.2)
    canvas.box(PSDM, x - 0.3, y - head - 0.11, x + 0.3, y + length + head + 0.11)
    for y1 in (y - 2.08, y + length + 0.08):
        canvas.box(LICON, x - 0.095, y1, x + 0.095, y1 + 2.0)
        canvas.box(LI, x - 0.175, y1 - 0.08, x + 0.175, y1 + 2.08)
    return (x, y - 1.08), (x, y + length + 1.08)


def mim(canvas, x, y, side):
    """cap_mim_m3_1 of side x side um, lower left of the top plate at (x, y).

    The bottom plate (met3) reaches 1.7 um to the right for its met4 contact column.
    Returns the top plate box and the bottom contact box on met4.
    """
    canvas.box(CAPM, x, y, x + side, y + side)
    canvas.box(MET3, x - 0.2, y - 0.2, x + side + 1.7, y + side + 0.2)
    canvas.box(MET4, x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    cut_array(canvas, VIA3, 0.2, 0.2, x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2, 0.15)
    bottom = (x + side + 1.1, y - 0.1, x + side + 1.6, y + side + 0.1)
    canvas.box(MET4, *bottom)
    cut_array(canvas, VIA3, 0.2, 0.2, bottom[0], bottom[1] + 0.2, bottom[2], bottom[3] - 0.2, 0.09)
    return (x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2), bottom


def tap_strip(canvas, x1, y1, x2, y2, implant):
    canvas.box(TAP, x1, y1, x2, y2)
    canvas.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 >= y2 - y1:
        yc = (y1 + y2) / 2
        for x in contacts(0.17, 0.17, x1, x2, 0.12):
            canvas.box(LICON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    else:
        cut_column(canvas, LICON, 0.17, 0.17, (x1 + x2) / 2, y1, y2, 0.12)
    canvas.box(LI, x1, y1, x2, y2)


def ptap(canvas, x1, y1, x2, y2):
    """Substrate tap strip on li."""
    tap_strip(canvas, x1, y1, x2, y2, PSDM)


def ntap(canvas, x1, y1, x2, y2):
    """Nwell tap strip on li; the caller's nwell must enclose it by 0.18 um."""
    tap_strip(canvas, x1, y1, x2, y2, NSDM)


def pfet(canvas, x0, y0, width, length, gates, contacted=None):
    """nfet() on p+ diffusion; the caller draws the nwell and its ntap."""
    return nfet(canvas, x0, y0, width, length, gates, contacted, implant=PSDM)

def via4_array(canvas, x1, y1, x2, y2):
    """via4 cuts over a met4 and met5 overlap, with both enclosures kept."""
    cut_array(canvas, VIA4, 0.8, 0.8, x1, y1, x2, y2, 0.32)


def res_high_po_h(canvas, x, y, length):
    """res_high_po() lying along x, body from x to x + length, centred on y.

    Returns the left and right contact centres on li.
    """
    head = 2.16
    canvas.box(POLY, x - head, y - 0.175, x + length + head, y + 0.175)
    canvas.box(RES_MARK, x, y - 0.175, x + length, y + 0.175)
    canvas.box(NPC, x - head - 0.095, y - 0.27, x + length + head + 0.095, y + 0.27)
    canvas.box(RPM, x - head - 0.2, y - 0.635, x + length + head + 0.2, y + 0.635)
    canvas.box(PSDM, x - head - 0.11, y - 0.3, x + length + head + 0.11, y + 0.3)
    for x1 in (x - 2.08, x + length + 0.08):
        canvas.box(LICON, x1, y - 0.095, x1 + 2.0, y + 0.095)
        canvas.box(LI, x1 - 0.08, y - 0.175, x1 + 2.08, y + 0.175)
    return (x - 1.08, y), (x + length + 1.08, y)


def mim_plate(canvas, x, y, side, column=None, cuts=None):
    """cap_mim_m3_1 with an optional bottom-plate met4 column ('left' or 'right').

    The column is 1.4 um wide, enough for via4 from above. Without a column the caller
    draws the bottom plate's met3, which must enclose the capm by 0.2 um. Returns the top
    plate's met4 box and the column's box.
    """
    canvas.box(CAPM, x, y, x + side, y + side)
    top = (x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    canvas.box(MET4, *top)
    # Magic splits a via3 array that a via4 array sits on, so cuts (a box) keeps them apart
    cut_array(canvas, VIA3, 0.2, 0.2, *(cuts or top), 0.15)
    if column is None:
        return top, None
    if column == "right":
        strip = (x + side + 1.2, y - 0.2, x + side + 2.6, y + side + 0.2)
        canvas.box(MET3, x - 0.2, y - 0.2, strip[2] + 0.1, y + side + 0.2)
    else:
        strip = (x - 2.6, y - 0.2, x - 1.2, y + side + 0.2)
        canvas.box(MET3, strip[0] - 0.1, y - 0.2, x + side + 0.2, y + side + 0.2)
    canvas.box(MET4, *strip)
    cut_array(canvas, VIA3, 0.2, 0.2, *strip, 0.09)
    return top, strip


def nfet_row(canvas, x0, y0, width, length, regions, implant=NSDM):
    """Gate fingers on one diffusion, between source or drain regions of the given widths.

    regions lists one width per region, one more than the fingers; each region is
    contacted on li, with a cut array where it is wide. Returns the x span of every
    region and the x centre of every finger.
    """
    count = len(regions) - 1
    diff_len = sum(regions) + count * length
    canvas.box(DIFF, x0, y0, x0 + diff_len, y0 + width)
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x0 + diff_len + 0.125, y0 + width + 0.125)
    spans, fingers = [], []
    ends = contacts(0.17, 0.17, y0, y0 + width, 0.06)
    x = x0
    for k, size in enumerate(regions):
        spans.append((x, x + size))
        columns = contacts(0.17, 0.17, x, x + size, 0.06)
        for xc in columns:
            cut_column(canvas, LICON, 0.17, 0.17, xc, y0, y0 + width, 0.06)
        canvas.box(LI, columns[0] - 0.085, min(y0 + 0.02, ends[0] - 0.165),
                   columns[-1] + 0.085, max(y0 + width - 0.02, ends[-1] + 0.165))
        x += size
        if k < count:
            fingers.append(x + length / 2)
            x += length
    return spans, fingers


def ptap_ring(canvas, x1, y1, x2, y2, width, margin=0.165):
    """ptap guard ring on li and met1, its outer edge on the given box."""
    for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)):
        ptap(canvas, *box)
        canvas.box(MET1, *box)
        cut_array(canvas, MCON, 0.17, 0.19, *box, margin)


BOUNDARY = (235, 4)


# vco_pair
def swap(net):
    return {"TANKP": "TANKN", "TANKN": "TANKP"}[net]


def strap(canvas, x1, y1, x2, y2):
    """Drain strap on met3 and met4."""
    canvas.box(MET3, x1, y1, x2, y2)
    canvas.box(MET4, x1, y1, x2, y2)
    cut_array(canvas, VIA3, 0.2, 0.2, x1, y1, x2, y2, 0.09)


def draw_vco_pair(layout):
    finger_width = 5.0
    length = 0.15
    drains_per_half = 12
    drain_region = 0.29
    source_region = 0.29
    # the centre source leaves room between its drains for the 1 um TAIL wire to the pin
    centre_region = 1.2
    dummy_gap = 0.27
    met1_strip = 0.26
    met2_strip = 0.28
    contact_reach = 0.35
    bus_width = 0.55
    bus_gap = 0.5
    strap_reach = 0.8
    tail_strap = 1.0
    tail_wire = 1.0
    ring_width = 0.5
    ring_gap = 0.5
    pad_width = 4.5
    pad_gap = 0.6
    margin = 1.0
    pin_width = 1.0
    vss_pin_x = 8.0

    canvas = Canvas(layout, "vco_pair")
    W = finger_width

    # Drains run A B B A along the left half and the same with nets swapped along the
    # right, so the cell turned half a turn about its centre is itself with TANKP and
    # TANKN exchanged. TANKP straps at the top and TANKN at the bottom then need no
    # crossing, and every route of one side has its twin on the other.
    left = ["TANKP" if j % 4 in (0, 3) else "TANKN" for j in range(drains_per_half)]
    drains = left + [swap(net) for net in reversed(left)]

    # heights, from the ring up
    ring_low = (margin + 0.2, margin + 0.2 + ring_width)
    strap_low = (ring_low[1] + 0.3, ring_low[1] + 0.3 + strap_reach + bus_width)
    far_low = (strap_low[1] - bus_width, strap_low[1])
    near_low = (far_low[1] + bus_gap, far_low[1] + bus_gap + bus_width)
    yd = near_low[1] + 0.2
    top = yd + W
    near_high = (top + 0.2, top + 0.2 + bus_width)
    far_high = (near_high[1] + bus_gap, near_high[1] + bus_gap + bus_width)
    strap_high = (far_high[0], far_high[1] + strap_reach)
    ring_high = (strap_high[1] + 0.3, strap_high[1] + 0.3 + ring_width)
    cell_top = ring_high[1] + 0.2 + margin
    middle = yd + W / 2
    tail_band = (middle - tail_strap / 2, middle + tail_strap / 2)

    def bus(net, end):
        """Gate bus of a net at the top (1) or bottom (-1) end of the row."""
        if end > 0:
            return near_high if net == "TANKN" else far_high
        return near_low if net == "TANKP" else far_low

    # row
    regions = []
    for k in range(4 * drains_per_half + 1):
        if k == 2 * drains_per_half:
            regions.append(centre_region)
        else:
            regions.append(drain_region if k % 2 else source_region)
    row_length = sum(regions) + (len(regions) - 1) * length
    x0 = -row_length / 2
    spans, fingers = nfet_row(canvas, x0, yd, W, length, regions)
    centres = [(a + b) / 2 for a, b in spans]
    drain_x = centres[1::2]

    # end dummies, every terminal at VSS
    dummy_length = 2 * drain_region + length
    ring_inner = row_length / 2 + dummy_gap + dummy_length + ring_gap
    for side in (-1, 1):
        start = row_length / 2 + dummy_gap if side > 0 else -row_length / 2 - dummy_gap - dummy_length
        dummy_spans, dummy_finger = nfet_row(canvas, start, yd, W, length, [drain_region, drain_region])
        canvas.box(NSDM, side * row_length / 2, yd - 0.125, side * (row_length / 2 + dummy_gap), top + 0.125)
        finger = dummy_finger[0]
        canvas.box(POLY, finger - length / 2, yd - 0.13, finger + length / 2, top + contact_reach)
        poly_contact(canvas, finger, top + contact_reach)
        a, b = dummy_spans[0] if side > 0 else dummy_spans[1]
        inner = (a + b) / 2 - side * 0.085
        canvas.box(LI, inner, top - 0.1, side * (ring_inner + 0.1), top + contact_reach + 0.25)

    # gate buses
    bus_left = drain_x[0] - met2_strip
    bus_right = drain_x[-1] + met2_strip
    for rows in (near_high, far_high, near_low, far_low):
        canvas.box(MET1, bus_left, rows[0], bus_right, rows[1])

    # sources: met1 strips, joined by a met3 strap across the middle of the row
    for k in range(0, len(regions), 2):
        a, b = spans[k]
        xc = (a + b) / 2
        half = max(met1_strip, b - a - 0.12) / 2
        stub = max(met2_strip, b - a - 0.12) / 2
        canvas.box(MET1, xc - half, yd, xc + half, top)
        canvas.box(LI, xc - half, yd + 0.02, xc + half, top - 0.02)
        canvas.box(MET2, xc - stub, tail_band[0], xc + stub, tail_band[1])
        for x in contacts(0.17, 0.19, xc - half, xc + half, 0.045):
            cut_column(canvas, MCON, 0.17, 0.19, x, yd, top, 0.06)
        cut_array(canvas, VIA1, 0.15, 0.17, xc - half, tail_band[0], xc + half, tail_band[1], 0.055)
        cut_array(canvas, VIA2, 0.2, 0.2, xc - stub, tail_band[0], xc + stub, tail_band[1], 0.04)
    canvas.box(MET3, x0 - 0.2, tail_band[0], 0.2 - x0, tail_band[1])

    # drains: met1 and met2 strips; met2 reaches the gate bus of its net at each end and its strap
    for xc, net in zip(drain_x, drains):
        low, high = bus(net, -1), bus(net, 1)
        reach = (low[0], strap_high[1]) if net == "TANKP" else (strap_low[0], high[1])
        joint = strap_high if net == "TANKP" else strap_low
        canvas.box(MET1, xc - met1_strip / 2, yd, xc + met1_strip / 2, top)
        canvas.box(MET2, xc - met2_strip / 2, reach[0], xc + met2_strip / 2, reach[1])
        cut_column(canvas, MCON, 0.17, 0.19, xc, yd, top, 0.06)
        for y1, y2 in ((yd, top), low, high):
            cut_column(canvas, VIA1, 0.15, 0.17, xc, y1, y2, 0.085)
        cut_column(canvas, VIA2, 0.2, 0.2, xc, joint[0], joint[1], 0.085)

    # gates: a poly strap over each run of fingers of one device, a contact at each of its drains
    runs = []
    for j, net in enumerate(drains):
        if runs and runs[-1][1] == net and j != drains_per_half:
            runs[-1][0].append(j)
        else:
            runs.append(([j], net))
    for members, net in runs:
        left_edge = fingers[2 * members[0]] - length / 2
        right_edge = fingers[2 * members[-1] + 1] + length / 2
        for finger in fingers[2 * members[0]:2 * members[-1] + 2]:
            canvas.box(POLY, finger - length / 2, yd - 0.5, finger + length / 2, top + 0.5)
        canvas.box(POLY, left_edge, top + 0.13, right_edge, top + contact_reach + 0.165)
        canvas.box(POLY, left_edge, yd - contact_reach - 0.165, right_edge, yd - 0.13)
        gate = swap(net)
        for j in members:
            xc = drain_x[j]
            for end, yc in ((1, top + contact_reach), (-1, yd - contact_reach)):
                rows = bus(gate, end)
                poly_contact(canvas, xc, yc)
                canvas.box(LI, xc - 0.085, min(yc - 0.165, rows[0]), xc + 0.085, max(yc + 0.165, rows[1]))
                mid = (rows[0] + rows[1]) / 2
                canvas.box(MCON, xc - 0.085, mid - 0.085, xc + 0.085, mid + 0.085)

    # ring
    ptap_ring(canvas, -ring_inner - ring_width, ring_low[0], ring_inner + ring_width, ring_high[1], ring_width)
    pad_inner = ring_inner + ring_width + 0.125 + pad_gap
    pad_outer = pad_inner + pad_width
    cell_half = pad_outer + margin

    # straps and pads; TANKP's pad takes the top strap at the left end, TANKN's the bottom one at the right
    strap_end = drain_x[-1] + 0.5
    strap(canvas, -pad_inner - 0.5, strap_high[0], strap_end, strap_high[1])
    strap(canvas, -strap_end, strap_low[0], pad_inner + 0.5, strap_low[1])
    for side, net in ((-1, "TANKP"), (1, "TANKN")):
        x1, x2 = sorted((side * pad_inner, side * pad_outer))
        canvas.box(MET4, x1, margin, x2, cell_top)
        canvas.label(MET4, net, (x1 + x2) / 2, cell_top - pad_width / 2)

    # bottom pins; the TAIL wire has a twin above the row, so TAIL couples equally to both straps
    canvas.box(MET2, -tail_wire / 2, 0, tail_wire / 2, ring_high[1])
    canvas.label(MET2, "TAIL", 0, 0.5)
    for side in (-1, 1):
        xc = side * vss_pin_x
        canvas.box(MET2, xc - pin_width / 2, 0, xc + pin_width / 2, ring_low[1])
        cut_array(canvas, VIA1, 0.15, 0.17, xc - pin_width / 2, ring_low[0], xc + pin_width / 2, ring_low[1], 0.085)
        canvas.label(MET2, "VSS", xc, 0.5)

    canvas.box(BOUNDARY, -cell_half, 0, cell_half, cell_top)
    return canvas


# vco_varactor
def draw_vco_varactor(layout):
    varactor_fingers = 96
    finger_width = 4.0
    varactor_length = 0.35
    varactor_rows = 3
    mim_side = 23.65
    resistor_length = 0.54

    region = 0.29
    row_gap = 1.2
    strip = 0.26
    contact_reach = 0.35
    bar_gap = 0.5
    bar_width = 0.6
    resistor_gap = 2.0
    ring_width = 0.5
    ring_gap = 0.9
    mim_centre_gap = 3.0
    mim_gap = 1.8
    mim_clear = 3.0
    pad_side = 4.5
    tail_column = 1.0
    margin = 1.0
    pin_width = 1.0
    vbv_pin_x = 3.0
    vss_pin_x = 8.0

    canvas = Canvas(layout, "vco_varactor")
    W = finger_width
    L = varactor_length
    per_row = math.ceil(varactor_fingers / varactor_rows)
    counts = [per_row] * (varactor_rows - 1) + [varactor_fingers - per_row * (varactor_rows - 1)]

    # heights
    ring_low = (margin + 0.2, margin + 0.2 + ring_width)
    vbv_bar = (ring_low[1] + 0.3, ring_low[1] + 0.9)
    y0 = vbv_bar[1] + 2.0
    row_y = [y0 + r * (W + row_gap) for r in range(varactor_rows)]
    top = row_y[-1] + W
    ring_high = (top + 1.0, top + 1.0 + ring_width)
    low_mim = top + mim_clear
    high_mim = low_mim + mim_side + mim_gap
    cell_top = high_mim + mim_side + 0.2 + pad_side

    # varactor rows: the P fingers left of the shared centre region, the N fingers right of it
    half_lengths = []
    row_fingers = []
    for r, count in enumerate(counts):
        regions = [region] * (2 * count + 1)
        length = 2 * count * L + (2 * count + 1) * region
        spans, fingers = nfet_row(canvas, -length / 2, row_y[r], W, L, regions)
        half_lengths.append(length / 2)
        row_fingers.append({round(x, 4) for x in fingers})
        centres = [(a + b) / 2 for a, b in spans]
        for finger in fingers:
            canvas.box(POLY, finger - L / 2, row_y[r] - 0.13, finger + L / 2, row_y[r] + W + 0.13)

        # VTUNE: met1 and met2 strips on every region, joined by met3 and met4 plates across the row.
        # Only met3 and above cross the gates, which keeps the gate's own capacitance to VTUNE down.
        for xc in centres:
            canvas.box(MET1, xc - strip / 2, row_y[r], xc + strip / 2, row_y[r] + W)
            canvas.box(MET2, xc - 0.14, row_y[r], xc + 0.14, row_y[r] + W)
            cut_column(canvas, MCON, 0.17, 0.19, xc, row_y[r], row_y[r] + W, 0.06)
            cut_column(canvas, VIA1, 0.15, 0.17, xc, row_y[r], row_y[r] + W, 0.085)
            cut_column(canvas, VIA2, 0.2, 0.2, xc, row_y[r], row_y[r] + W, 0.085)
        plate = (-length / 2 - 0.1, row_y[r], length / 2 + 0.1, row_y[r] + W)
        canvas.box(MET3, *plate)
        canvas.box(MET4, *plate)
        cut_array(canvas, VIA3, 0.2, 0.2, *plate, 0.1)
    outer = max(half_lengths)

    # gate contacts on every finger, below the first row, between rows and above the last;
    # each finger runs on to its own contact, so no poly strap adds to the gate's capacitance
    lines = [(row_y[0] - contact_reach, None, 0, (row_y[0] - 0.65, row_y[0] - 0.2))]
    for r in range(varactor_rows - 1):
        gap_low, gap_high = row_y[r] + W, row_y[r + 1]
        lines.append(((gap_low + gap_high) / 2, r, r + 1, (gap_low + 0.3, gap_high - 0.3)))
    lines.append((top + contact_reach, varactor_rows - 1, None, (top + 0.2, top + 0.65)))

    bar_x = outer + bar_gap
    for side in (-1, 1):
        for yc, below, above, bus in lines:
            near = [row_fingers[r] for r in (below, above) if r is not None]
            xs = sorted((x for x in set().union(*near) if x * side > 0), key=abs)
            for x in xs:
                low = row_y[below] + W if below is not None and x in row_fingers[below] else yc - 0.165
                high = row_y[above] if above is not None and x in row_fingers[above] else yc + 0.165
                canvas.box(POLY, x - L / 2, low, x + L / 2, high)
                poly_contact(canvas, x, yc)
                canvas.box(MCON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
            inner, outer_x = xs[0], xs[-1]
            canvas.box(NPC, inner - side * 0.185, yc - 0.185, outer_x + side * 0.185, yc + 0.185)
            canvas.box(LI, inner - side * 0.085, yc - 0.165, outer_x + side * 0.085, yc + 0.165)
            canvas.box(MET1, inner - side * 0.2, bus[0], side * (bar_x + bar_width), bus[1])
        canvas.box(MET1, side * bar_x, lines[0][3][0], side * (bar_x + bar_width), lines[-1][3][1])

    # gate bias resistors outside the bars, GP (GN) at the top head and VBV at the bottom
    resistor_x = bar_x + bar_width + resistor_gap
    resistor_y = y0
    for side in (-1, 1):
        x = side * resistor_x
        low_head, high_head = res_high_po(canvas, x, resistor_y, resistor_length)
        for (hx, hy) in (low_head, high_head):
            cut_column(canvas, MCON, 0.17, 0.19, hx, hy - 1.0, hy + 1.0, 0.0)
            canvas.box(MET1, hx - 0.145, hy - 1.06, hx + 0.145, hy + 1.06)
        hx, hy = high_head
        canvas.box(MET1, side * bar_x, hy - 0.3, hx + side * 0.145, hy + 0.3)
        hx, hy = low_head
        canvas.box(MET2, hx - 0.3, vbv_bar[0], hx + 0.3, hy + 1.06)
        cut_column(canvas, VIA1, 0.15, 0.17, hx, hy - 0.9, hy + 0.9, 0.0)
    canvas.box(MET2, -resistor_x - 0.3, vbv_bar[0], resistor_x + 0.3, vbv_bar[1])

    # ring
    ring_inner = resistor_x + 0.635 + ring_gap
    ptap_ring(canvas, -ring_inner - ring_width, ring_low[0], ring_inner + ring_width, ring_high[1], ring_width)

    # VTUNE column down the axis to its pin
    canvas.box(MET3, -tail_column / 2, 0, tail_column / 2, top)
    canvas.label(MET3, "VTUNE", 0, 0.5)

    # coupling MIMs, bottom plates on the tank, their columns outward up to the pads
    edges = [ring_inner + ring_width + 0.125]
    for side, tank in ((-1, "TANKP"), (1, "TANKN")):
        x = -mim_centre_gap / 2 - mim_side if side < 0 else mim_centre_gap / 2
        column = "left" if side < 0 else "right"
        tops, strips = [], []
        for y in (low_mim, high_mim):
            plate, column_box = mim_plate(canvas, x, y, mim_side, column)
            tops.append(plate)
            strips.append(column_box)
        canvas.box(MET4, tops[0][0], tops[0][3], tops[0][2], tops[1][1])
        canvas.box(MET4, strips[0][0], strips[0][3], strips[0][2], strips[1][1])
        outer_edge = strips[1][0] if side < 0 else strips[1][2]
        # the bottom plate's met3 passes the column by 0.1 um
        edges.append(abs(outer_edge) + 0.1)
        x1, x2 = sorted((outer_edge, outer_edge - side * pad_side))
        canvas.box(MET4, x1, strips[1][3], x2, cell_top)
        canvas.label(MET4, tank, (x1 + x2) / 2, cell_top - pad_side / 2)

        # gate tab from the lower top plate down to the bar; its met3 keeps 1.4 um from the
        # bottom plate and capm (capm.2b_a, capm.11), its met2 0.5 um from the capm
        tab = sorted((side * bar_x - side * 0.6, side * (bar_x + bar_width) + side * 0.6))
        canvas.box(MET4, tab[0], top + 0.5, tab[1], tops[0][1] + 0.5)
        landing = (tab[0], top + 0.5, tab[1], low_mim - 1.4)
        canvas.box(MET3, *landing)
        cut_array(canvas, VIA3, 0.2, 0.2, *landing, 0.09)
        canvas.box(MET2, tab[0], top + 0.2, tab[1], low_mim - 1.4)
        cut_array(canvas, VIA2, 0.2, 0.2, *landing, 0.09)
        canvas.box(MET1, tab[0], top + 0.2, tab[1], top + 0.65)
        cut_array(canvas, VIA1, 0.15, 0.17, tab[0], top + 0.2, tab[1], top + 0.65, 0.085)

    # bottom pins
    for side in (-1, 1):
        canvas.box(MET2, side * vbv_pin_x - pin_width / 2, 0, side * vbv_pin_x + pin_width / 2, vbv_bar[1])
        canvas.label(MET2, "VBV", side * vbv_pin_x, 0.5)
        xc = side * vss_pin_x
        canvas.box(MET2, xc - pin_width / 2, 0, xc + pin_width / 2, ring_low[1])
        cut_array(canvas, VIA1, 0.15, 0.17, xc - pin_width / 2, ring_low[0], xc + pin_width / 2, ring_low[1], 0.085)
        canvas.label(MET2, "VSS", xc, 0.5)

    cell_half = max(edges) + margin
    canvas.box(BOUNDARY, -cell_half, 0, cell_half, cell_top)
    return canvas


# vco_bank
FIXED_SIDE = 12.3
UNIT_SIDE = 11.6
SWITCH_FINGERS = 10
SWITCH_FINGER = 5.0
BIAS_SEGMENT = 18.0

CAP_INNER = 5.6
ROW_PITCH = UNIT_SIDE + 3.4
STACK_X = 4.6
GATE_X = 3.3
RES_RIGHT = 20.0
BUS_B1 = 41.6
BUS_B0 = 42.6
STRAP_INNER = 1.0


def stack_23(canvas, x, y):
    """met2 to met3, 0.6 um square."""
    via_stack(canvas, x - 0.3, y - 0.3, x + 0.3, y + 0.3, MET3, bottom=MET2)


def stack_13(canvas, x, y):
    """met1 to met3, 0.8 um square."""
    via_stack(canvas, x - 0.4, y - 0.4, x + 0.4, y + 0.4, MET3, bottom=MET1)


def li_to_met1(canvas, x, y):
    canvas.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box(MET1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def met1_to_met2(canvas, x, y):
    canvas.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    canvas.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    canvas.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def bank_switch(canvas, yc, gate_side):
    """Bank switch on the axis; even regions are the P plate, odd the N plate."""
    length = SWITCH_FINGERS * 0.15 + (SWITCH_FINGERS + 1) * 0.36
    x0 = -length / 2
    y0 = yc - SWITCH_FINGER / 2
    regions, fingers = nfet(canvas, x0, y0, SWITCH_FINGER, 0.15, [0] * SWITCH_FINGERS)

    # gates up to a bar above the diffusion
    top = y0 + SWITCH_FINGER
    for xg in fingers:
        canvas.box(POLY, xg - 0.075, y0 - 0.13, xg + 0.075, top + 0.55)
    sign = 1 if gate_side == "right" else -1
    bar_end = sign * (GATE_X + 0.165)
    canvas.box(POLY, min(bar_end, fingers[0] - 0.075), top + 0.25,
               max(bar_end, fingers[-1] + 0.075), top + 0.55)
    poly_contact(canvas, sign * GATE_X, top + 0.4)
    li_to_met1(canvas, sign * GATE_X, top + 0.4)
    met1_to_met2(canvas, sign * GATE_X, top + 0.4)

    # plates
    upper = top + 0.95
    lower = y0 - 0.95
    for k, xc in enumerate(regions):
        cut_column(canvas, MCON, 0.17, 0.19, xc, y0, top, 0.1)
        if k % 2 == 0:
            canvas.box(MET1, xc - 0.13, y0 + 0.03, xc + 0.13, upper + 0.15)
        else:
            canvas.box(MET1, xc - 0.13, lower - 0.15, xc + 0.13, top - 0.03)
    canvas.box(MET1, -STACK_X - 0.4, upper - 0.15, regions[-1] + 0.13, upper + 0.15)
    canvas.box(MET1, regions[1] - 0.13, lower - 0.15, STACK_X + 0.4, lower + 0.15)
    stack_13(canvas, -STACK_X, upper)
    stack_13(canvas, STACK_X, lower)

    # body tie
    ptap(canvas, x0, top + 1.47, -x0, top + 1.88)
    li_to_met1(canvas, 0, top + 1.675)
    met1_to_met2(canvas, 0, top + 1.675)
    return upper, lower, top + 1.675


def unit(canvas, yc, gate_side, bus):
    """One switched unit, symmetric about the axis."""
    upper, lower, body = bank_switch(canvas, yc, gate_side)
    plates = []
    for side in ("left", "right"):
        sign = -1 if side == "left" else 1
        x = -CAP_INNER - UNIT_SIDE if side == "left" else CAP_INNER
        inner = (x + UNIT_SIDE / 2, yc - UNIT_SIDE / 2 + 0.2, x + UNIT_SIDE - 0.2, yc + UNIT_SIDE / 2 - 0.2)
        if side == "right":
            inner = (x + 0.2, inner[1], x + UNIT_SIDE / 2, inner[3])
        top, _ = mim_plate(canvas, x, yc - UNIT_SIDE / 2, UNIT_SIDE, cuts=inner)
        outer = (x + 0.2, top[1], x + UNIT_SIDE / 2 - 0.6, top[3])
        if side == "right":
            outer = (x + UNIT_SIDE / 2 + 0.6, top[1], top[2], top[3])
        plates.append(outer)

        # bottom plate out to the switch and to the bias resistor
        canvas.box(MET3, sign * (STACK_X + 0.4), yc - UNIT_SIDE / 2 - 0.2,
                   sign * (RES_RIGHT - 0.9), yc + UNIT_SIDE / 2 + 0.2)

        # bias resistor, three segments folded in the row
        heads = []
        for dy in (2.4, 0.0, -2.4):
            if side == "left":
                far, near = res_high_po_h(canvas, -RES_RIGHT - BIAS_SEGMENT, yc + dy, BIAS_SEGMENT)
            else:
                near, far = res_high_po_h(canvas, RES_RIGHT, yc + dy, BIAS_SEGMENT)
            heads.append((near, far))
            for point in (near, far):
                li_to_met1(canvas, *point)
        near_top = heads[0][0]
        stack_13(canvas, near_top[0], near_top[1])
        canvas.box(MET1, heads[0][1][0] - 0.145, heads[1][1][1], heads[0][1][0] + 0.145, heads[0][1][1])
        canvas.box(MET1, heads[1][0][0] - 0.145, heads[2][0][1], heads[1][0][0] + 0.145, heads[1][0][1])
        far_low = heads[2][1]
        bus_x = sign * bus
        canvas.box(MET1, min(far_low[0], bus_x) - 0.16, far_low[1] - 0.145,
                   max(far_low[0], bus_x) + 0.16, far_low[1] + 0.145)
        met1_to_met2(canvas, bus_x, far_low[1])
    return plates, body


def fixed(canvas, yc, flip):
    """Fixed MIM centred on the axis; flip puts its top plate on TANKN."""
    column = "left" if flip else "right"
    sign = -1 if flip else 1
    half = FIXED_SIDE / 2 - 0.2
    cuts = (min(0, sign * half), yc - half, max(0, sign * half), yc + half)
    top, strip = mim_plate(canvas, -FIXED_SIDE / 2, yc - FIXED_SIDE / 2, FIXED_SIDE, column, cuts)
    return top, strip


CONTROL_Y = 2.0
CONTROL_XS = (-6.59, -3.99, -1.39)
CONTROL_EDGE = 8.7


def inverter(canvas, x, y, biased):
    """nfet 1/0.15 under pfet 2/0.15 on one gate. A biased inverter has a pfet of four
    2/0.15 fingers, its third on the nfet's gate, and its sources off the rails: the pfet's
    go up to VBOFF on met1 across the VDD tap, and its drains join on li under the tap; the
    nfet's goes up to met2 for VBON. Returns the nfet's source and drain x."""
    regions, fingers = nfet(canvas, x, y, 1.0, 0.15, [0])
    xg = fingers[0]
    poly_contact(canvas, x - 0.65, y + 1.6)
    li_to_met1(canvas, x - 0.65, y + 1.6)
    if not biased:
        pfet(canvas, x, y + 2.2, 2.0, 0.15, [0])
        canvas.box(POLY, xg - 0.075, y - 0.13, xg + 0.075, y + 4.33)
        canvas.box(POLY, x - 0.8, y + 1.45, xg + 0.075, y + 1.75)
        canvas.box(LI, regions[1] - 0.085, y + 0.02, regions[1] + 0.085, y + 4.18)
        canvas.box(LI, regions[0] - 0.085, y - 0.95, regions[0] + 0.085, y + 0.98)
        canvas.box(LI, regions[0] - 0.085, y + 2.22, regions[0] + 0.085, y + 4.95)
        return regions

    # pfet fingers on the gate bar
    pitch = 0.36 + 0.15
    finger_regions, pfet_fingers = pfet(canvas, x - 2 * pitch, y + 2.2, 2.0, 0.15, [0] * 4)
    canvas.box(POLY, xg - 0.075, y - 0.13, xg + 0.075, y + 1.75)
    for xp in pfet_fingers:
        canvas.box(POLY, xp - 0.075, y + 1.45, xp + 0.075, y + 4.33)
    canvas.box(POLY, x - 0.8, y + 1.45, pfet_fingers[-1] + 0.075, y + 1.75)

    # drains, the nfet's among them, joined above the pfet
    drains = finger_regions[1::2]
    for xd in drains:
        canvas.box(LI, xd - 0.085, y + 2.2, xd + 0.085, y + 4.57)
    canvas.box(LI, regions[1] - 0.085, y + 0.02, regions[1] + 0.085, y + 2.3)
    canvas.box(LI, drains[0] - 0.085, y + 4.4, drains[-1] + 0.085, y + 4.57)

    # sources
    li_to_met1(canvas, regions[0], y + 0.5)
    met1_to_met2(canvas, regions[0], y + 0.5)
    for xs in finger_regions[0::2]:
        li_to_met1(canvas, xs, y + 3.9)
        canvas.box(MET1, xs - 0.145, y + 3.755, xs + 0.145, y + 6.15)
    return regions


def draw_control(layout):
    """Control of one bit (the bit-1 half, left of the axis); the right half is its mirror."""
    canvas = Canvas(layout, "vco_bank_control")
    y = CONTROL_Y
    regions = [inverter(canvas, x, y, k == 0) for k, x in enumerate(CONTROL_XS)]
    stage3, stage2, stage1 = [drain for source, drain in regions]
    vbon_x = regions[0][0]

    # rails: VSS tap, VDD tap in the nwell, VBOFF on met1
    ptap(canvas, -CONTROL_EDGE, y - 1.33, 0.0, y - 0.92)
    canvas.box(MET1, -CONTROL_EDGE, y - 1.27, 0.0, y - 0.98)
    cut_column_row(canvas, -CONTROL_EDGE, 0.0, y - 1.125)
    canvas.box(NWELL, -CONTROL_EDGE - 0.5, y + 1.9, 0.0, y + 5.5)
    ntap(canvas, -CONTROL_EDGE, y + 4.87, 0.0, y + 5.28)
    canvas.box(MET1, -CONTROL_EDGE, y + 5.85, 0.0, y + 6.15)

    # stage 1 to stage 2 over the pfets
    li_to_met1(canvas, stage1, y + 3.7)
    pad2 = CONTROL_XS[1] - 0.65
    canvas.box(MET1, pad2 - 0.145, y + 3.555, stage1 + 0.145, y + 3.845)
    canvas.box(MET1, pad2 - 0.145, y + 1.6, pad2 + 0.145, y + 3.845)

    # stage 2 drives the switch gates and stage 3, on met2
    li_to_met1(canvas, stage2, y + 1.6)
    met1_to_met2(canvas, stage2, y + 1.6)
    pad3 = CONTROL_XS[0] - 0.65
    met1_to_met2(canvas, pad3, y + 1.6)
    canvas.box(MET2, pad3 - 0.15, y + 1.45, stage2 + 0.15, y + 1.75)

    # stage 3 output, the plate bias
    li_to_met1(canvas, stage3, y + 2.7)
    met1_to_met2(canvas, stage3, y + 2.7)

    # stage 3 nfet source down to the edge, over the VSS rail
    canvas.box(MET2, vbon_x - 0.15, 0.0, vbon_x + 0.15, y + 0.5)

    # band input down to the edge
    pad1 = CONTROL_XS[2] - 0.65
    met1_to_met2(canvas, pad1, y + 1.6)
    canvas.box(MET2, pad1 - 0.15, 0.0, pad1 + 0.15, y + 1.6)
    return canvas, stage2, stage3, pad1, vbon_x


def cut_column_row(canvas, x1, x2, y):
    for x in contacts(0.17, 0.19, x1, x2, 0.1):
        canvas.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def draw_vco_bank(layout):
    canvas = Canvas(layout, "vco_bank")

    # switched units, bit 1's two either side of bit 0
    base = 18.5
    rows = [(base + 2 * ROW_PITCH, "left", BUS_B1), (base + ROW_PITCH, "right", BUS_B0),
            (base, "left", BUS_B1)]
    plates, bodies = [], []
    for yc, gate_side, bus in rows:
        top, body = unit(canvas, yc, gate_side, bus)
        plates.append(top)
        bodies.append(body)

    # fixed capacitance above the units
    f1_y = base + 2 * ROW_PITCH + UNIT_SIDE / 2 + 3.4 + FIXED_SIDE / 2
    f2_y = f1_y + FIXED_SIDE + 3.4
    fixed_p = fixed(canvas, f1_y, flip=False)
    fixed_n = fixed(canvas, f2_y, flip=True)
    height = f2_y + FIXED_SIDE / 2 + 2.0

    # tank straps on met5
    outer = CAP_INNER + UNIT_SIDE + 0.2
    strap_top = height - 1.0
    strap_bottom = base - UNIT_SIDE / 2 + 0.2
    canvas.box(MET5, -outer, strap_bottom, -STRAP_INNER, strap_top)
    canvas.box(MET5, STRAP_INNER, strap_bottom, outer, strap_top)
    for left, right in plates:
        via4_array(canvas, *left)
        via4_array(canvas, *right)
    top_p, strip_n = fixed_p
    via4_array(canvas, top_p[0], top_p[1], -STRAP_INNER - 0.5, top_p[3])
    via4_array(canvas, *strip_n)
    top_n, strip_p = fixed_n
    via4_array(canvas, STRAP_INNER + 0.5, top_n[1], top_n[2], top_n[3])
    via4_array(canvas, *strip_p)
    canvas.label(MET5, "TANKP", -outer / 2, strap_top - 2.0)
    canvas.label(MET5, "TANKN", outer / 2, strap_top - 2.0)

    # control, bit 1 left of the axis and bit 0 its mirror
    control, gate_x, bias_x, band_x, vbon_x = draw_control(layout)
    canvas.place(control, 0, 0)
    canvas.place(control, 0, 0, mirror=True, rotate=2)
    y = CONTROL_Y
    gate1_top = rows[0][0] + SWITCH_FINGER / 2 + 0.4
    gate0_top = rows[1][0] + SWITCH_FINGER / 2 + 0.4
    canvas.box(MET2, gate_x - 0.15, y + 1.6, gate_x + 0.15, gate1_top)
    canvas.box(MET2, -gate_x - 0.15, y + 1.6, -gate_x + 0.15, gate0_top)

    # plate bias: the near bus on met2, the far one across the axis on met3
    for sign, bus, level in ((1, BUS_B1, y + 7.0), (-1, BUS_B0, y + 8.0)):
        near = -sign * bus
        start_x = sign * bias_x
        canvas.box(MET2, min(start_x, near) - 0.15, y + 2.55, max(start_x, near) + 0.15, y + 2.85)
        canvas.box(MET2, start_x - 0.15, y + 2.7, start_x + 0.15, level)
        stack_23(canvas, start_x, level)
        stack_23(canvas, -near, level)
        canvas.box(MET3, min(start_x, -near) - 0.3, level - 0.3, max(start_x, -near) + 0.3, level + 0.3)
        top = rows[0][0] + 0.5
        canvas.box(MET2, near - 0.15, y + 2.55, near + 0.15, top)
        canvas.box(MET2, -near - 0.15, level - 0.3, -near + 0.15, top)

    # ground, supplies and band inputs at the bottom edge
    canvas.box(MET2, -0.2, 0.0, 0.2, bodies[0])
    met1_to_met2(canvas, 0.0, y - 1.125)
    for x, name in ((-CONTROL_EDGE + 0.3, "VDD"), (CONTROL_EDGE - 0.3, "VBOFF")):
        level = y + 5.075 if name == "VDD" else y + 6.0
        bottom = LI if name == "VDD" else MET1
        via_stack(canvas, x - 0.3, level - 0.3, x + 0.3, level + 0.3, MET3, bottom=bottom)
        canvas.box(MET3, x - 0.5, 0.0, x + 0.5, level + 0.3)
        canvas.label(MET3, name, x, 0.5)

    # VBON: both stage 3 nfet sources joined on met3 along the bottom edge
    for x in (vbon_x, -vbon_x):
        stack_23(canvas, x, 0.3)
    canvas.box(MET3, vbon_x - 0.3, 0.0, -vbon_x + 0.3, 0.6)
    canvas.label(MET3, "VBON", -vbon_x, 0.3)
    canvas.label(MET2, "VSS", 0.0, 0.5)
    canvas.label(MET2, "BAND1", band_x, 0.5)
    canvas.label(MET2, "BAND0", -band_x, 0.5)

    return canvas


# vco_tail
TAIL_RING = 0.5
TAIL_WIDTH = 123.0
TAIL_HEIGHT = 152.3

# switches
SWITCH_Y = 4.0
SWITCH_W = 20.0
REPLICA_W = 10.0
REPLICA_X = 4.5
XS0_X = 9.5
XS1_X = 31.8

# lines between the switches and the unit row
LINE_COMMON = (24.5, 25.5)
LINE_BRANCH = (25.9, 26.5)
LINE_SOURCE = (26.9, 27.5)
LINE_IREF = (27.9, 28.5)

# unit row: x dummy, A of XM2, B of XM1, D the reference diode; all three centroids on D
ROW = "xAABAABDBAABAAx"
ROW_Y = 29.5
UNIT_W = 10.0
UNIT_L = 1.0
UNIT_PITCH = 2.5
UNIT_SPAN = 2 * 0.36 + UNIT_L

# kick compensator above the row, its gates below it, with a tap strip between them
ROW_TAP_Y = (40.7, 41.2)
KICK_GATE_Y = 42.2
KICK_Y = 42.8
KICK_FINGERS = 6

TRANSISTOR_RING = (1.2, 1.2, 43.9, 54.7)
TAIL_X = (2.5, 6.5)
IREF_X = (45.0, 46.0)
TAIL_GATE_X = (47.0, 48.0)

# filter resistors
RES_RING = (49.0, 1.2, 55.5, 133.16)
XR1_X = 50.75
XR2_X = 53.75
TAIL_RES_Y = 4.7
TAIL_RES_LENGTH = 125.0

# filter capacitors: eight right of the resistors, three over the transistors
TAIL_MIM_SIDE = 30.0
MIM_PITCH = 32.0
RIGHT_ARRAY = (58.0, 3.0, 2, 4)
LEFT_ARRAY = (10.0, 56.3, 1, 3)

# bottom VSS bus on met3
VSS_BUS = (1.0, 2.0)
GATE_BUS = (1.0, 2.2)


def tap(canvas, x1, y1, x2, y2):
    ptap(canvas, x1, y1, x2, y2)
    canvas.box(MET1, x1, y1, x2, y2)
    cut_array(canvas, MCON, 0.17, 0.19, x1, y1, x2, y2, 0.06)


def mim_array(canvas, x0, y0, columns, rows, strap_y):
    """MIM units on one met3 bottom-plate sheet, top plates strapped down each column to strap_y."""
    for column in range(columns):
        x = x0 + column * MIM_PITCH
        for row in range(rows):
            mim(canvas, x, y0 + row * MIM_PITCH, TAIL_MIM_SIDE)
        top = y0 + (rows - 1) * MIM_PITCH + TAIL_MIM_SIDE
        canvas.box(MET4, x + TAIL_MIM_SIDE + 1.1, y0 - 0.1, x + TAIL_MIM_SIDE + 1.6, top + 0.1)
        canvas.box(MET4, x + 12.0, strap_y, x + 18.0, top - 15.0)
    sheet = (x0 - 0.2, y0 - 0.2, x0 + (columns - 1) * MIM_PITCH + TAIL_MIM_SIDE + 1.7,
             y0 + (rows - 1) * MIM_PITCH + TAIL_MIM_SIDE + 0.2)
    canvas.box(MET3, *sheet)
    return sheet


def tail_switch(canvas, x0, width, fingers, lower_odd):
    """Switch with its gate bar and met1 gate bus below and two met2 plates over it.

    Regions of one parity join the lower plate, the others the upper plate.
    Returns the x span and the plates' y spans.
    """
    y0 = SWITCH_Y
    regions, gates = nfet(canvas, x0, y0, width, 0.15, ["g"] * fingers)
    x1, x2 = regions[0] - 0.18, regions[-1] + 0.18

    # gate fingers, bar and contacts
    for xg in gates:
        canvas.box(POLY, xg - 0.075, y0 - 0.35, xg + 0.075, y0 + width + 0.13)
    canvas.box(POLY, gates[0] - 0.075, y0 - 0.75, gates[-1] + 0.075, y0 - 0.35)
    for x in regions[1:-1:2]:
        poly_contact(canvas, x, y0 - 0.55)
        canvas.box(LI, x - 0.165, y0 - 0.715, x + 0.165, y0 - 0.385)
        canvas.box(MCON, x - 0.085, y0 - 0.635, x + 0.085, y0 - 0.465)
    canvas.box(MET1, x1, y0 - 0.8, x2, y0 - 0.3)

    # source and drain strips to the plates
    lower = (y0 + 0.1, y0 + width / 2 - 0.2)
    upper = (y0 + width / 2 + 0.2, y0 + width - 0.1)
    for k, x in enumerate(regions):
        cut_column(canvas, MCON, 0.17, 0.19, x, y0 + 0.1, y0 + width - 0.1, 0.06)
        canvas.box(MET1, x - 0.13, y0 + 0.1, x + 0.13, y0 + width - 0.1)
        plate = lower if (k % 2 == 1) == lower_odd else upper
        cut_column(canvas, VIA1, 0.15, 0.17, x, plate[0], plate[1], 0.1)
    for plate in (lower, upper):
        canvas.box(MET2, x1, plate[0], x2, plate[1])
    return (x1, x2), lower, upper


def draw_vco_tail(layout):
    canvas = Canvas(layout, "vco_tail")
    ptap_ring(canvas, *TRANSISTOR_RING, TAIL_RING, margin=0.06)
    ptap_ring(canvas, *RES_RING, TAIL_RING, margin=0.06)

    # replica, XS0 and XS1
    replica, replica_low, replica_up = tail_switch(canvas, REPLICA_X, REPLICA_W, 6, False)
    xs0, _, xs0_up = tail_switch(canvas, XS0_X, SWITCH_W, 40, False)
    xs1, xs1_low, _ = tail_switch(canvas, XS1_X, SWITCH_W, 20, True)

    # Taps between the switches keep every point of XS0 within 15 um of a tap (LU.2).
    for left, right in ((replica, xs0), (xs0, xs1)):
        x = (left[1] + right[0]) / 2
        tap(canvas, x - TAIL_RING / 2, TRANSISTOR_RING[1] + TAIL_RING, x + TAIL_RING / 2, SWITCH_Y + SWITCH_W)

    # gate pins straight down to the bottom edge
    pins = {}
    for name, span in (("VDD", replica), ("ISS_EN", xs0), ("ISS_1_EN", xs1)):
        x = (span[0] + span[1]) / 2
        pins[name] = (x - 0.5, 0.0, x + 0.5, SWITCH_Y - 0.3)
        canvas.box(MET2, *pins[name])
        cut_array(canvas, VIA1, 0.15, 0.17, x - 0.5, SWITCH_Y - 0.8, x + 0.5, SWITCH_Y - 0.3, 0.085)

    # VSS: replica and XS0 sources to the ring and the met3 bus
    canvas.box(MET2, replica[1], replica_low[0], xs0[0], replica_low[1])
    ring_x1 = TRANSISTOR_RING[0]
    canvas.box(MET2, ring_x1, VSS_BUS[0], ring_x1 + 2.5, replica_low[1])
    canvas.box(MET2, ring_x1, replica_low[0], replica[0], replica_low[1])
    cut_array(canvas, VIA1, 0.15, 0.17, ring_x1, replica_low[0], ring_x1 + TAIL_RING, replica_low[1], 0.085)
    cut_array(canvas, VIA2, 0.2, 0.2, ring_x1, VSS_BUS[0], ring_x1 + 2.5, VSS_BUS[1], 0.085)
    canvas.box(MET3, ring_x1, VSS_BUS[0], RIGHT_ARRAY[0] + 1.8, VSS_BUS[1])
    pins["VSS"] = (ring_x1, 0.0, ring_x1 + 3.0, VSS_BUS[0])
    canvas.box(MET3, *pins["VSS"])

    # common: XS0 drains and XS1 sources on one plate, up to the line
    canvas.box(MET2, xs0[0], xs0_up[0], xs1[1], LINE_COMMON[1])

    # branch: XS1 drains up to the line on met3
    jumper = (xs1[1] - 2.0, xs1[1] - 0.5)
    canvas.box(MET3, jumper[0], xs1_low[0] + 0.4, jumper[1], LINE_BRANCH[1])
    cut_array(canvas, VIA2, 0.2, 0.2, jumper[0], xs1_low[0] + 0.4, jumper[1], xs1_low[1], 0.085)
    cut_array(canvas, VIA2, 0.2, 0.2, jumper[0], LINE_BRANCH[0], jumper[1], LINE_BRANCH[1], 0.085)

    # source: replica drains up to the line
    riser = (REPLICA_X + 0.5, REPLICA_X + 1.5)
    canvas.box(MET2, riser[0], replica_up[0], riser[1], LINE_SOURCE[1])

    # unit row
    row_x = (replica[0] + xs1[1]) / 2 - (len(ROW) - 1) * UNIT_PITCH / 2 - UNIT_SPAN / 2
    centre = len(ROW) // 2
    strips = {"gate": [], "TAIL": [], "common": [], "branch": [], "source": [], "IREF": []}
    for k, kind in enumerate(ROW):
        x = row_x + k * UNIT_PITCH
        regions, gates = nfet(canvas, x, ROW_Y, UNIT_W, UNIT_L, ["g"])
        xg = gates[0]
        canvas.box(POLY, xg - UNIT_L / 2, ROW_Y - 0.13, xg + UNIT_L / 2, ROW_Y + UNIT_W + 0.715)
        poly_contact(canvas, xg, ROW_Y + UNIT_W + 0.55)
        pad = (xg - 0.165, ROW_Y + UNIT_W + 0.385, xg + 0.165, ROW_Y + UNIT_W + 0.715)
        canvas.box(LI, *pad)

        # units left of the diode have their source on the left, the others are mirrored
        source, drain = (regions[0], regions[1]) if k <= centre else (regions[1], regions[0])

        # dummies: both regions and the gate to the ring on li
        if kind == "x":
            outer = regions[0] if k < centre else regions[1]
            for xr in regions:
                canvas.box(LI, xr - 0.085, ROW_Y - 0.6, xr + 0.085, ROW_Y + 0.1)
            canvas.box(LI, min(regions) - 0.085, ROW_Y - 0.6, max(regions) + 0.085, ROW_Y - 0.3)
            canvas.box(LI, outer - 0.085, ROW_Y + UNIT_W - 0.1, outer + 0.085, pad[3])
            canvas.box(LI, min(outer, xg) - 0.085, pad[1], max(outer, xg) + 0.085, pad[3])
            wall = TRANSISTOR_RING[0] if k < centre else TRANSISTOR_RING[2]
            canvas.box(LI, min(wall, outer), ROW_Y + 2.0, max(wall, outer), ROW_Y + 2.5)
            continue

        # diode: gate to drain on li
        if kind == "D":
            canvas.box(LI, drain - 0.085, ROW_Y + UNIT_W - 0.1, drain + 0.085, pad[3])
            canvas.box(LI, min(drain, xg) - 0.085, pad[1], max(drain, xg) + 0.085, pad[3])
            strips["source"].append(source)
            strips["IREF"].append(drain)
        else:
            canvas.box(MCON, xg - 0.085, pad[1] + 0.08, xg + 0.085, pad[3] - 0.08)
            strips["gate"].append(xg)
            strips["TAIL"].append(drain)
            strips["common" if kind == "A" else "branch"].append(source)
        for xr in regions:
            cut_column(canvas, MCON, 0.17, 0.19, xr, ROW_Y + 0.1, ROW_Y + UNIT_W - 0.1, 0.06)

    # TAIL: drains up to a met3 bar and on to the top edge
    for x in strips["TAIL"]:
        canvas.box(MET1, x - 0.13, ROW_Y + 0.1, x + 0.13, ROW_Y + UNIT_W - 0.1)
        cut_column(canvas, VIA1, 0.15, 0.17, x, ROW_Y + 0.4, ROW_Y + UNIT_W - 0.4, 0.085)
        canvas.box(MET2, x - 0.2, ROW_Y + 0.4, x + 0.2, ROW_Y + UNIT_W - 0.4)
        cut_column(canvas, VIA2, 0.2, 0.2, x, ROW_Y + 0.4, ROW_Y + UNIT_W - 0.4, 0.085)
    canvas.box(MET3, TAIL_X[0], ROW_Y + 0.4, max(strips["TAIL"]) + 0.2, ROW_Y + UNIT_W - 0.4)
    pins["TAIL"] = (TAIL_X[0], ROW_Y + 0.4, TAIL_X[1], TAIL_HEIGHT)
    canvas.box(MET3, *pins["TAIL"])

    # sources and the diode drain down to their lines
    lines = {"common": LINE_COMMON, "branch": LINE_BRANCH, "source": LINE_SOURCE, "IREF": LINE_IREF}
    for net, (y1, y2) in lines.items():
        for x in strips[net]:
            canvas.box(MET1, x - 0.13, y1, x + 0.13, ROW_Y + UNIT_W - 0.1)
            cut_column(canvas, VIA1, 0.15, 0.17, x, y1, y2, 0.085)
    canvas.box(MET2, min(strips["common"]) - 0.3, LINE_COMMON[0], xs0[0] + 1.0, LINE_COMMON[1])
    canvas.box(MET2, min(strips["branch"]) - 0.3, LINE_BRANCH[0], jumper[1], LINE_BRANCH[1])
    canvas.box(MET2, riser[0], LINE_SOURCE[0], max(strips["source"]) + 0.3, LINE_SOURCE[1])
    canvas.box(MET2, strips["IREF"][0] - 0.3, LINE_IREF[0], IREF_X[1], LINE_IREF[1])

    # gate bus over the row, out to the channel on met2
    bus_y = (ROW_Y + UNIT_W + 0.3, ROW_Y + UNIT_W + 0.8)
    bus_end = TRANSISTOR_RING[2] - TAIL_RING - 3.0
    canvas.box(MET1, min(strips["gate"]) - 0.3, bus_y[0], bus_end, bus_y[1])
    cut_array(canvas, VIA1, 0.15, 0.17, bus_end - 0.5, bus_y[0], bus_end, bus_y[1], 0.085)
    canvas.box(MET2, bus_end - 0.5, bus_y[0], TAIL_GATE_X[1], bus_y[1])
    via_stack(canvas, TAIL_GATE_X[0], bus_y[0] - 0.25, TAIL_GATE_X[1], bus_y[1] + 0.25, MET3, MET2)

    # tap strip between the row and the compensator
    ptap(canvas, TRANSISTOR_RING[0] + TAIL_RING, ROW_TAP_Y[0], TRANSISTOR_RING[2] - TAIL_RING, ROW_TAP_Y[1])

    # kick compensator XK on ISS_EN, centred over the ISS_EN pin
    riser_x = (xs0[0] + xs0[1]) / 2
    kick_x = riser_x - (KICK_FINGERS * (UNIT_L + 0.36) + 0.36) / 2
    kick_regions, kick_gates = nfet(canvas, kick_x, KICK_Y, UNIT_W, UNIT_L, ["g"] * KICK_FINGERS)
    for xg in kick_gates:
        canvas.box(POLY, xg - UNIT_L / 2, KICK_GATE_Y - 0.165, xg + UNIT_L / 2, KICK_Y + UNIT_W + 0.13)
        poly_contact(canvas, xg, KICK_GATE_Y)
        canvas.box(LI, xg - 0.165, KICK_GATE_Y - 0.165, xg + 0.165, KICK_GATE_Y + 0.165)
        canvas.box(MCON, xg - 0.085, KICK_GATE_Y - 0.085, xg + 0.085, KICK_GATE_Y + 0.085)
    kick_bar = (KICK_GATE_Y - 0.25, KICK_GATE_Y + 0.25)
    canvas.box(MET1, kick_gates[0] - 0.3, kick_bar[0], kick_gates[-1] + 0.3, kick_bar[1])
    canvas.box(MET1, kick_gates[0] - 0.3, bus_y[0], kick_gates[0] + 0.3, kick_bar[1])
    top_bar = (KICK_Y + UNIT_W + 0.3, KICK_Y + UNIT_W + 1.0)
    for x in kick_regions:
        cut_column(canvas, MCON, 0.17, 0.19, x, KICK_Y + 0.1, KICK_Y + UNIT_W - 0.1, 0.06)
        canvas.box(MET1, x - 0.13, KICK_Y + 0.1, x + 0.13, top_bar[1])
    canvas.box(MET1, kick_regions[0] - 0.13, top_bar[0], kick_regions[-1] + 0.13, top_bar[1])

    # ISS_EN up to the compensator on met4
    enable = (riser_x - 0.5, riser_x + 0.5)
    via_stack(canvas, enable[0], VSS_BUS[1] + 0.4, enable[1], SWITCH_Y - 0.5, MET4, MET2)
    via_stack(canvas, enable[0], top_bar[0], enable[1], top_bar[1], MET4, MET1)
    canvas.box(MET4, enable[0], VSS_BUS[1] + 0.4, enable[1], top_bar[1])

    # IREF: pin, line and the foot of XR1
    pins["IREF"] = (IREF_X[0], 0.0, IREF_X[1], LINE_IREF[1])
    canvas.box(MET2, *pins["IREF"])

    # filter resistors, joined at the top
    for x in (XR1_X, XR2_X):
        res_high_po(canvas, x, TAIL_RES_Y, TAIL_RES_LENGTH)
    canvas.box(LI, XR1_X - 0.175, TAIL_RES_Y + TAIL_RES_LENGTH, XR2_X + 0.175, TAIL_RES_Y + TAIL_RES_LENGTH + 2.16)
    foot_y = (TAIL_RES_Y - 2.06, TAIL_RES_Y - 0.1)
    via_stack(canvas, XR1_X - 0.175, foot_y[0], XR1_X + 0.175, foot_y[1], MET2)
    canvas.box(MET2, IREF_X[0], foot_y[0], XR1_X + 0.175, foot_y[0] + 1.0)

    # gate: foot of XR2 to the channel on met3 and to the capacitors on met4
    via_stack(canvas, XR2_X - 0.175, foot_y[0], XR2_X + 0.175, foot_y[1], MET1)
    via_stack(canvas, XR2_X - 0.5, foot_y[0], XR2_X + 0.5, foot_y[1], MET4, MET1)
    canvas.box(MET3, TAIL_GATE_X[0], 3.0, XR2_X + 0.5, 4.0)
    canvas.box(MET3, TAIL_GATE_X[0], 3.0, TAIL_GATE_X[1], bus_y[1] + 2.5)
    canvas.box(MET4, XR2_X - 0.5, GATE_BUS[0], XR2_X + 0.5, foot_y[1])

    # resistor ring to the VSS bus
    via_stack(canvas, XR1_X + 0.6, RES_RING[1], XR2_X - 0.9, RES_RING[1] + TAIL_RING, MET3, MET1)

    # capacitors right of the resistors, gate bus below them
    mim_x, mim_y, columns = RIGHT_ARRAY[:3]
    right = mim_array(canvas, *RIGHT_ARRAY, GATE_BUS[0])
    canvas.box(MET3, right[0], VSS_BUS[0], mim_x + 1.8, mim_y)
    canvas.box(MET4, XR2_X - 0.5, GATE_BUS[0], mim_x + (columns - 1) * MIM_PITCH + 18.0, GATE_BUS[1])

    # capacitors over the transistors, gate over the ring from the channel
    left_x = LEFT_ARRAY[0]
    lead = (bus_y[1] + 1.5, bus_y[1] + 2.5)
    left = mim_array(canvas, *LEFT_ARRAY, lead[0])
    via_stack(canvas, TAIL_GATE_X[0], lead[0], TAIL_GATE_X[1], lead[1], MET4, MET3)
    canvas.box(MET4, left_x + 12.0, lead[0], TAIL_GATE_X[1], lead[1])

    # left sheet down to the ring's top strip
    ring_top = TRANSISTOR_RING[3]
    drop = (left[2] - 5.7, left[2] - 1.7)
    canvas.box(MET3, drop[0], ring_top - TAIL_RING, drop[1], left[1])
    via_stack(canvas, drop[0], ring_top - TAIL_RING, drop[1], ring_top, MET3, MET1)

    # port labels
    for name, box in pins.items():
        layer = MET3 if name in ("VSS", "TAIL") else MET2
        x = (box[0] + box[2]) / 2
        y = box[3] - 0.5 if name == "TAIL" else 0.5
        canvas.label(layer, name, x, y)

    # outline
    canvas.box(BOUNDARY, 0.0, 0.0, TAIL_WIDTH, TAIL_HEIGHT)
    return canvas


# vco_bias
BIAS_UNITS = 50
BIAS_RES_LENGTH = 87.4
BIAS_RES_PITCH = 0.83  # 0.48 um poly spacing, as the kit's generator draws arrays
BIAS_RES_X = 3.0
BIAS_RES_Y = 4.7
BIAS_RING = 0.5
BIAS_RING_GAP = 0.6

# taps, in units from VDD
VBV_UNITS = 13
VBB_UNITS = 14
VBOFF_UNITS = 14
VBON_UNITS = 48

# decoupling arrays, MIM columns on the first and the second tap
BIAS_MIM_SIDE = 30.0
MIM_X = 51.0
MIM_Y = 3.0
MIM_PITCH_X = 32.0
MIM_PITCH_Y = 32.0
MIM_ROWS = 3
DIVIDER_COLUMNS = (4, 1)
PLATE_COLUMNS = (4, 3)

# routing over each block, pins by unit column
ROUTE_Y = 96.5
FIRST_PIN = 4
SECOND_PIN = BIAS_UNITS - 6
FIRST_BUS_Y = 98.5
SECOND_BUS_Y = 101.1
BIAS_BUS = 2.0
BIAS_PIN = 2.0
VDD_EDGE = (0.3, 1.1)

# the bank's plate bias block on the divider block, its MIM contact columns 0.3 um over the VBB bus
PLATE_Y = 100.6
BIAS_WIDTH = (MIM_X + (max(sum(DIVIDER_COLUMNS), sum(PLATE_COLUMNS)) - 1) * MIM_PITCH_X
              + BIAS_MIM_SIDE + 3.0)
BIAS_HEIGHT = 204.2


def bias_block(canvas, y0, first, second, mim_columns):
    """A string of 50 units with a dummy at each end, its ring and its MIM array, from y0 up.

    first and second give each tap's name and its count of units from VDD, and mim_columns
    the count of MIM columns that decouple each, the first tap's on the left; both taps
    leave on met4 at the left edge. VDD comes in on met2 at the bottom, under the first
    unit. Returns the MIM array's met3 sheet.
    """
    columns = [BIAS_RES_X + k * BIAS_RES_PITCH for k in range(BIAS_UNITS + 2)]
    res_y = y0 + BIAS_RES_Y
    for x in columns:
        res_high_po(canvas, x, res_y, BIAS_RES_LENGTH)
    bottom_y = (res_y - 2.16, res_y)
    top_y = (res_y + BIAS_RES_LENGTH, res_y + BIAS_RES_LENGTH + 2.16)

    # One psdm and one rpm cover the array: the units' own psdm leave 0.23 um gaps, under
    # the 0.38 um psdm spacing.
    rpm = (columns[0] - 0.635, res_y - 2.36, columns[-1] + 0.635, res_y + BIAS_RES_LENGTH + 2.36)
    canvas.box(RPM, *rpm)
    ring_box = (rpm[0] - BIAS_RING_GAP - BIAS_RING, rpm[1] - BIAS_RING_GAP - BIAS_RING,
                rpm[2] + BIAS_RING_GAP + BIAS_RING, rpm[3] + BIAS_RING_GAP + BIAS_RING)
    canvas.box(PSDM, ring_box[0] - 0.125, ring_box[1] - 0.125, ring_box[2] + 0.125, ring_box[3] + 0.125)
    ptap_ring(canvas, *ring_box, BIAS_RING, margin=0.06)

    # series links: odd units turn at the top, even units at the bottom
    for unit in range(1, BIAS_UNITS):
        left, right = columns[unit], columns[unit + 1]
        y1, y2 = top_y if unit % 2 else bottom_y
        canvas.box(LI, left - 0.175, y1, right + 0.175, y2)

    # dummies and the last unit's foot to the ring
    for y1, y2 in (bottom_y, top_y):
        canvas.box(LI, ring_box[0], y1, columns[0] + 0.175, y2)
        canvas.box(LI, columns[-1] - 0.175, y1, ring_box[2], y2)
    canvas.box(LI, columns[BIAS_UNITS] - 0.175, bottom_y[0], columns[-1] + 0.175, bottom_y[1])

    # VDD at the first unit's foot
    vdd_x = columns[1]
    via_stack(canvas, vdd_x - 0.175, bottom_y[0] + 0.1, vdd_x + 0.175, bottom_y[1] - 0.1, MET2)
    canvas.box(MET2, vdd_x - 0.175, ring_box[1] + BIAS_RING, vdd_x + 0.175, bottom_y[1] - 0.1)
    canvas.box(MET2, vdd_x - BIAS_PIN / 2, y0, vdd_x + BIAS_PIN / 2, ring_box[1] + BIAS_RING + 0.4)

    # taps: after an odd count at the top of the last unit, after an even count at the
    # foot of the next; met2 up to the route, met3 up to the tap's bus
    route_y = y0 + ROUTE_Y
    pins = []
    for units, pin_column, bus_y in ((first[1], FIRST_PIN, y0 + FIRST_BUS_Y),
                                     (second[1], SECOND_PIN, y0 + SECOND_BUS_Y)):
        tap_x, head = (columns[units], top_y) if units % 2 else (columns[units + 1], bottom_y)
        pin_x = columns[pin_column]
        via_stack(canvas, tap_x - 0.175, head[0] + 0.1, tap_x + 0.175, head[1] - 0.1, MET2)
        canvas.box(MET2, tap_x - 0.175, head[0] + 0.1, tap_x + 0.175, route_y + 0.5)
        canvas.box(MET2, min(pin_x - BIAS_PIN / 2, tap_x - 0.175), route_y,
                   max(pin_x + BIAS_PIN / 2, tap_x + 0.175), route_y + 0.5)
        via_stack(canvas, pin_x - BIAS_PIN / 2, route_y, pin_x + BIAS_PIN / 2, route_y + 1.2, MET3, MET2)
        canvas.box(MET3, pin_x - BIAS_PIN / 2, route_y, pin_x + BIAS_PIN / 2, bus_y + BIAS_BUS)
        via_stack(canvas, pin_x - BIAS_PIN / 2, bus_y, pin_x + BIAS_PIN / 2, bus_y + BIAS_BUS, MET4, MET3)
        pins.append(bus_y)

    # MIM units, bottom plates on one met3 sheet
    first_columns, column_count = mim_columns[0], sum(mim_columns)
    mim_y = y0 + MIM_Y
    plates = {}
    for column in range(column_count):
        for row in range(MIM_ROWS):
            x = MIM_X + column * MIM_PITCH_X
            y = mim_y + row * MIM_PITCH_Y
            plates[column, row] = mim(canvas, x, y, BIAS_MIM_SIDE)
    last_x = MIM_X + (column_count - 1) * MIM_PITCH_X
    top_row_y = mim_y + (MIM_ROWS - 1) * MIM_PITCH_Y
    sheet = (MIM_X - 0.2, mim_y - 0.2, last_x + BIAS_MIM_SIDE + 1.7, top_row_y + BIAS_MIM_SIDE + 0.2)
    canvas.box(MET3, *sheet)
    for column in range(column_count):
        bottom = plates[column, 0][1]
        canvas.box(MET4, bottom[0], bottom[1], bottom[2], top_row_y + BIAS_MIM_SIDE + 0.1)

    # top plates joined down each column, then to their bus and out at the left edge
    strap = (12.0, 18.0)
    for column in range(column_count):
        x = MIM_X + column * MIM_PITCH_X
        bus_y = pins[0] if column < first_columns else pins[1]
        canvas.box(MET4, x + strap[0], mim_y + 1.0, x + strap[1], bus_y + BIAS_BUS)
    for (name, _), bus_y, column in zip((first, second), pins, (first_columns - 1, column_count - 1)):
        canvas.box(MET4, 0.0, bus_y, MIM_X + column * MIM_PITCH_X + strap[1], bus_y + BIAS_BUS)
        canvas.label(MET4, name, 0.5, bus_y + BIAS_BUS / 2)

    # VSS: the sheet's foot, and over met2 to the ring
    vss_x = MIM_X + 1.5
    via_stack(canvas, vss_x - BIAS_PIN / 2, y0 + 1.0, vss_x + BIAS_PIN / 2, mim_y - 0.6, MET3, MET2)
    link = (ring_box[2] - 4.0, y0 + 1.0, vss_x + BIAS_PIN / 2, ring_box[1] + BIAS_RING)
    canvas.box(MET2, *link)
    cut_array(canvas, VIA1, 0.15, 0.17, ring_box[2] - 4.0, ring_box[1], ring_box[2], ring_box[1] + BIAS_RING, 0.085)
    return sheet


def draw_vco_bias(layout):
    canvas = Canvas(layout, "vco_bias")

    # varactor and buffer divider, and the bank's plate bias above it
    bias_block(canvas, 0.0, ("VBV", VBV_UNITS), ("VBB", VBB_UNITS), DIVIDER_COLUMNS)
    plate = bias_block(canvas, PLATE_Y, ("VBOFF", VBOFF_UNITS), ("VBON", VBON_UNITS), PLATE_COLUMNS)

    # VDD pin, and up the left edge to the plate string
    vdd_x = BIAS_RES_X + BIAS_RES_PITCH
    canvas.box(MET2, VDD_EDGE[0], 0.0, VDD_EDGE[1], PLATE_Y + 1.0)
    for y in (0.0, PLATE_Y):
        canvas.box(MET2, VDD_EDGE[0], y, vdd_x, y + 1.0)
    canvas.label(MET2, "VDD", vdd_x, 0.5)

    # VSS: the lower sheet down to the bottom edge, and on up to the upper sheet
    vss_x = MIM_X + 1.5
    canvas.box(MET3, vss_x - BIAS_PIN / 2 - 0.5, 0.0, vss_x + BIAS_PIN / 2 + 0.5, plate[1])
    canvas.label(MET3, "VSS", vss_x, 0.5)

    # outline
    canvas.box(BOUNDARY, 0.0, 0.0, BIAS_WIDTH, BIAS_HEIGHT)
    return canvas


# vco_core, placement and routing
# sheet resistance of met5, ohm per square (typical)
MET5_OHMS = 0.0285

SIDE_CHANNEL = 8.0
CHANNEL_PAIR = 6.0
CHANNEL_VARACTOR = 8.0
STRIP = 10.0
PLANE_INNER = 1.0


def stack(canvas, x1, y1, x2, y2, top, bottom):
    via_stack(canvas, x1, y1, x2, y2, top, bottom=bottom)


def vline(canvas, layer, x, y1, y2, width):
    canvas.box(layer, x - width / 2, y1, x + width / 2, y2)


def hline(canvas, layer, y, x1, x2, width):
    canvas.box(layer, x1, y - width / 2, x2, y + width / 2)


def draw(layout):
    bank = draw_vco_bank(layout)
    pair = draw_vco_pair(layout)
    varactor = draw_vco_varactor(layout)
    tail = draw_vco_tail(layout)
    bias = draw_vco_bias(layout)
    core = Canvas(layout, "vco_core")

    # tank column on the axis: bank, pair, varactor from the bottom up
    bank_box = bank.bbox()
    half = max(-bank_box[0], bank_box[2])
    pair_y = bank_box[3] + CHANNEL_PAIR
    varactor_y = pair_y + pair.bbox()[3] + CHANNEL_VARACTOR
    top = varactor_y + varactor.bbox()[3]
    core.place(bank, 0, 0)
    core.place(pair, 0, pair_y)
    core.place(varactor, 0, varactor_y)

    # tail mirrored on the left so its TAIL strip faces the column; bias on the right
    tail_right = -half - SIDE_CHANNEL
    core.place(tail, tail_right, 0, mirror=True, rotate=2)
    bias_left = half + SIDE_CHANNEL
    core.place(bias, bias_left, 0)
    left_edge = tail_right - tail.bbox()[2]
    right_edge = bias_left + bias.bbox()[2]

    # tank planes on met5, from the top edge down over the whole column
    plane_bottom = bank_box[1] + 12.0
    plane_outer = half + 2.0
    planes = {"TANKP": (-plane_outer, -PLANE_INNER), "TANKN": (PLANE_INNER, plane_outer)}
    for net, (x1, x2) in planes.items():
        core.box(MET5, x1, plane_bottom, x2, top)
        core.label(MET5, net, (x1 + x2) / 2, top - 1.0)
    for sign in (-1, 1):
        via4_array(core, sign * 13.885, pair_y + 1.0, sign * 18.385, pair_y + 14.2)
        via4_array(core, sign * 23.25, varactor_y + 71.3, sign * 27.75, varactor_y + 75.8)
    resistance = MET5_OHMS * (top - plane_bottom) / (plane_outer - PLANE_INNER)

    # supply strip under the row: VSS and VDD on met4
    vss_y = (-3.5, -1.0)
    vdd_y = (-7.0, -4.5)
    bottom = -STRIP
    core.box(MET4, left_edge, vss_y[0], right_edge, vss_y[1])
    core.box(MET4, left_edge, vdd_y[0], right_edge, vdd_y[1])
    core.label(MET4, "VSS", right_edge - 3.0, sum(vss_y) / 2)
    core.label(MET4, "VDD", right_edge - 3.0, sum(vdd_y) / 2)

    def tail_x(x):
        return tail_right - x

    def drop(layer, x, width, y_from, label=None):
        """A bottom pin carried down to the edge of the core."""
        vline(core, layer, x, bottom, y_from, width)
        if label:
            core.label(layer, label, x, bottom + 0.5)

    def to_bus(layer, x, width, y_from, bus):
        """A bottom pin carried down to a met4 bus."""
        vline(core, layer, x, bus[0], y_from, width)
        stack(core, x - width / 2, bus[0], x + width / 2, bus[1], MET4, layer)

    # tail pins
    drop(MET2, tail_x(45.5), 1.0, 1.0, "IREF")
    drop(MET2, tail_x(19.88), 1.0, 1.0, "ISS_EN")
    drop(MET2, tail_x(37.08), 1.0, 1.0, "ISS_1_EN")
    to_bus(MET3, tail_x(2.7), 3.0, 0.5, vss_y)
    to_bus(MET2, tail_x(6.21), 1.0, 1.0, vdd_y)

    # bank pins
    drop(MET2, -2.04, 0.3, 0.5, "BAND1")
    drop(MET2, 2.04, 0.3, 0.5, "BAND0")
    to_bus(MET2, 0.0, 0.4, 0.5, vss_y)
    to_bus(MET3, -8.4, 1.0, 0.5, vdd_y)

    # bias pins
    to_bus(MET2, bias_left + 3.83, 2.0, 1.0, vdd_y)
    to_bus(MET3, bias_left + 52.5, 3.0, 1.0, vss_y)

    # Bias taps leave the bias's left edge on met4 and run down the channel beside the
    # bank on met3. The nearest to the bank turns under it highest, so that none crosses.
    def down_channel(x, level, y):
        hline(core, MET4, level, x - 0.4, bias_left, BIAS_BUS)
        stack(core, x - 0.4, level - BIAS_BUS / 2, x + 0.4, level + BIAS_BUS / 2, MET4, MET3)
        vline(core, MET3, x, y - 0.5, level + BIAS_BUS / 2, 0.8)

    # VBOFF and VBON to the bank
    vboff_x = half + 2.6
    vboff_y = -2.25
    down_channel(vboff_x, PLATE_Y + FIRST_BUS_Y + BIAS_BUS / 2, vboff_y)
    hline(core, MET3, vboff_y, 8.4 - 0.5, vboff_x + 0.4, 1.0)
    vline(core, MET3, 8.4, vboff_y - 0.5, 0.5, 1.0)
    vbon_x = half + 4.1
    vbon_y = -5.75
    down_channel(vbon_x, PLATE_Y + SECOND_BUS_Y + BIAS_BUS / 2, vbon_y)
    hline(core, MET3, vbon_y, 6.41 - 0.5, vbon_x + 0.4, 1.0)
    vline(core, MET3, 6.41, vbon_y - 0.5, 0.5, 1.0)

    # VBB down to the edge as a port
    vbb_x = half + 5.6
    vbb_y = -8.5
    down_channel(vbb_x, SECOND_BUS_Y + BIAS_BUS / 2, vbb_y)
    hline(core, MET3, vbb_y, 30.0 - 0.5, vbb_x + 0.4, 1.0)
    drop(MET3, 30.0, 1.0, vbb_y, "VBB")

    # TAIL from the pair down to the tail's strip, on met3 under the pair
    tail_y = pair_y - 3.0
    vline(core, MET2, 0.0, tail_y - 1.0, pair_y + 0.5, 1.0)
    stack(core, -0.5, tail_y - 1.0, 0.5, tail_y + 1.0, MET3, MET2)
    hline(core, MET3, tail_y, tail_x(4.5), 0.5, 2.0)

    # VSS of the pair and the varactor, over to the left channel and down to the strip
    vss_x = -half - 3.0
    pair_vss = pair_y - 1.1
    varactor_vss = varactor_y - 1.3
    for level, base in ((pair_vss, pair_y), (varactor_vss, varactor_y)):
        for sign in (-1, 1):
            vline(core, MET2, sign * 8.0, level - 0.4, base + 0.5, 1.0)
            stack(core, sign * 8.0 - 0.5, level - 0.4, sign * 8.0 + 0.5, level + 0.4, MET4, MET2)
        hline(core, MET4, level, vss_x - 0.5, 8.5, 0.8)
    vline(core, MET4, vss_x, vss_y[0], varactor_vss + 0.4, 1.0)

    # VTUNE from the varactor to the left channel, then down to the edge
    vtune_x = -half - 5.5
    vtune_y = pair_y + pair.bbox()[3] + 2.2
    vline(core, MET3, 0.0, vtune_y - 0.5, varactor_y + 0.5, 1.0)
    hline(core, MET3, vtune_y, vtune_x - 0.5, 0.5, 1.0)
    stack(core, vtune_x - 0.5, vtune_y - 0.5, vtune_x + 0.5, vtune_y + 0.5, MET3, MET2)
    drop(MET2, vtune_x, 1.0, vtune_y + 0.5, "VTUNE")

    # VBV from the bias's left edge to both varactor gate biases
    vbv_x = half + 7.1
    vbv_y = varactor_y - 3.1
    vbv_level = FIRST_BUS_Y + BIAS_BUS / 2
    hline(core, MET4, vbv_level, vbv_x - 0.4, bias_left, BIAS_BUS)
    stack(core, vbv_x - 0.4, vbv_level - BIAS_BUS / 2, vbv_x + 0.4, vbv_level + BIAS_BUS / 2, MET4, MET2)
    vline(core, MET2, vbv_x, vbv_level - BIAS_BUS / 2, vbv_y + 0.3, 0.8)
    hline(core, MET2, vbv_y, -3.5, vbv_x + 0.4, 0.6)
    for sign in (-1, 1):
        vline(core, MET2, sign * 3.0, vbv_y - 0.3, varactor_y + 0.5, 1.0)

    return core, resistance


def picture(path, gds):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 420)


def main(out, image):
    layout = db.Layout()
    layout.dbu = 0.001
    core, resistance = draw(layout)
    os.makedirs(out, exist_ok=True)
    for name in ("vco_pair", "vco_varactor", "vco_bank", "vco_tail", "vco_bias", "vco_core"):
        cell = layout.cell(name)
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(os.path.join(out, f"{name}.gds"), options)
    with open(os.path.join(out, "tank_route.spice"), "w") as handle:
        handle.write("* tank route resistance of vco_core a side, from its met5 planes;"
                     " written by layout/vco_core.py\n")
        handle.write(f".param tank_route={resistance:.4f}\n")
    if image:
        picture(image, os.path.join(out, "vco_core.gds"))
    print(f"tank route resistance {resistance:.4f} ohm a side")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2] if len(sys.argv) > 2 else None)
