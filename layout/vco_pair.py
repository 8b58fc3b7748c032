# Cross-coupled pair of the VCO core
from kit import (BOUNDARY, Canvas, LI, MCON, MET1, MET2, MET3, MET4, NSDM, POLY, VIA1, VIA2, cut,
                 cut_array, cut_centres, cut_column, nfet_row, poly_contact, tap_ring, via_stack)


def swap(net):
    return {"TANKP": "TANKN", "TANKN": "TANKP"}[net]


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
        for x in cut_centres(MCON, xc - half, xc + half, 0.045):
            cut_column(canvas, MCON, x, yd, top, 0.06)
        cut_array(canvas, VIA1, xc - half, tail_band[0], xc + half, tail_band[1], 0.055)
        cut_array(canvas, VIA2, xc - stub, tail_band[0], xc + stub, tail_band[1], 0.04)
    canvas.box(MET3, x0 - 0.2, tail_band[0], 0.2 - x0, tail_band[1])

    # drains: met1 and met2 strips; met2 reaches the gate bus of its net at each end and its strap
    for xc, net in zip(drain_x, drains):
        low, high = bus(net, -1), bus(net, 1)
        reach = (low[0], strap_high[1]) if net == "TANKP" else (strap_low[0], high[1])
        joint = strap_high if net == "TANKP" else strap_low
        canvas.box(MET1, xc - met1_strip / 2, yd, xc + met1_strip / 2, top)
        canvas.box(MET2, xc - met2_strip / 2, reach[0], xc + met2_strip / 2, reach[1])
        cut_column(canvas, MCON, xc, yd, top, 0.06)
        for y1, y2 in ((yd, top), low, high):
            cut_column(canvas, VIA1, xc, y1, y2, 0.085)
        cut_column(canvas, VIA2, xc, joint[0], joint[1], 0.085)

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
                cut(canvas, MCON, xc, mid)

    # ring
    tap_ring(canvas, -ring_inner - ring_width, ring_low[0], ring_inner + ring_width, ring_high[1], ring_width)
    pad_inner = ring_inner + ring_width + 0.125 + pad_gap
    pad_outer = pad_inner + pad_width
    cell_half = pad_outer + margin

    # straps and pads; TANKP's pad takes the top strap at the left end, TANKN's the bottom one at the right
    strap_end = drain_x[-1] + 0.5
    via_stack(canvas, -pad_inner - 0.5, strap_high[0], strap_end, strap_high[1], MET4, MET3)
    via_stack(canvas, -strap_end, strap_low[0], pad_inner + 0.5, strap_low[1], MET4, MET3)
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
        cut_array(canvas, VIA1, xc - pin_width / 2, ring_low[0], xc + pin_width / 2, ring_low[1], 0.085)
        canvas.label(MET2, "VSS", xc, 0.5)

    canvas.box(BOUNDARY, -cell_half, 0, cell_half, cell_top)
    return canvas
