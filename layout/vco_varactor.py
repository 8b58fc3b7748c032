# Varactors of the VCO core with their coupling MIMs and gate bias resistors
import math

from kit import (BOUNDARY, Canvas, LI, MCON, MET1, MET2, MET3, MET4, NPC, POLY, VIA1, VIA2, VIA3,
                 cut, cut_array, cut_column, mim, nfet_row, poly_contact, res_high_po, tap_ring)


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
            cut_column(canvas, MCON, xc, row_y[r], row_y[r] + W, 0.06)
            cut_column(canvas, VIA1, xc, row_y[r], row_y[r] + W, 0.085)
            cut_column(canvas, VIA2, xc, row_y[r], row_y[r] + W, 0.085)
        plate = (-length / 2 - 0.1, row_y[r], length / 2 + 0.1, row_y[r] + W)
        canvas.box(MET3, *plate)
        canvas.box(MET4, *plate)
        cut_array(canvas, VIA3, *plate, 0.1)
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
                cut(canvas, MCON, x, yc)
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
            cut_column(canvas, MCON, hx, hy - 1.0, hy + 1.0, 0.0)
            canvas.box(MET1, hx - 0.145, hy - 1.06, hx + 0.145, hy + 1.06)
        hx, hy = high_head
        canvas.box(MET1, side * bar_x, hy - 0.3, hx + side * 0.145, hy + 0.3)
        hx, hy = low_head
        canvas.box(MET2, hx - 0.3, vbv_bar[0], hx + 0.3, hy + 1.06)
        cut_column(canvas, VIA1, hx, hy - 0.9, hy + 0.9, 0.0)
    canvas.box(MET2, -resistor_x - 0.3, vbv_bar[0], resistor_x + 0.3, vbv_bar[1])

    # ring
    ring_inner = resistor_x + 0.635 + ring_gap
    tap_ring(canvas, -ring_inner - ring_width, ring_low[0], ring_inner + ring_width, ring_high[1], ring_width)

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
            plate, column_box = mim(canvas, x, y, mim_side, column)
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
        cut_array(canvas, VIA3, *landing, 0.09)
        canvas.box(MET2, tab[0], top + 0.2, tab[1], low_mim - 1.4)
        cut_array(canvas, VIA2, *landing, 0.09)
        canvas.box(MET1, tab[0], top + 0.2, tab[1], top + 0.65)
        cut_array(canvas, VIA1, tab[0], top + 0.2, tab[1], top + 0.65, 0.085)

    # bottom pins
    for side in (-1, 1):
        canvas.box(MET2, side * vbv_pin_x - pin_width / 2, 0, side * vbv_pin_x + pin_width / 2, vbv_bar[1])
        canvas.label(MET2, "VBV", side * vbv_pin_x, 0.5)
        xc = side * vss_pin_x
        canvas.box(MET2, xc - pin_width / 2, 0, xc + pin_width / 2, ring_low[1])
        cut_array(canvas, VIA1, xc - pin_width / 2, ring_low[0], xc + pin_width / 2, ring_low[1], 0.085)
        canvas.label(MET2, "VSS", xc, 0.5)

    cell_half = max(edges) + margin
    canvas.box(BOUNDARY, -cell_half, 0, cell_half, cell_top)
    return canvas
