# vco_buffer: the CML buffer, mirrored about x = 0
from kit import (
    BOUNDARY, LI, MCON, MET1, MET2, MET3, MET4, MET5, NSDM, POLY, PSDM, RPM, VIA1, VIA2, Canvas,
    cut_array, cut_centres, cut_column, gate_bar, mim, nfet_row, poly_contact, res_high_po,
    res_high_po_wide, tap, tap_ring, via4_array, via_stack)


# pair; A is XMP (drain OUTN, gate GP), B is XMN (drain OUTP, gate GN)
PAIR_W = 4.5
PAIR_L = 0.15
REGION = 0.29
CENTRE_REGION = 2.0
PAIR_ORDER = "ABBABAAB"
DUMMY_GAP = 0.27

# loads
LOAD_W = 5.73
LOAD_L = 2.45
LOAD_X = 1.0 + LOAD_W / 2
OUT_X = 2.0

# tail units
UNITS = 12
UNIT_W = 10.0
UNIT_L = 1.0
UNIT_PITCH = 2.2

# enable switch
SWITCH_W = 10.0
SWITCH_FINGERS = 40

# gate bias strings
BIAS_ROWS = 4
BIAS_SEGMENT = 20.0
BIAS_PITCH = 0.83
BIAS_HEAD = 2.16

MIM_SIDE = 10.0
PAD = 8.0
RING = 0.5
RING_GAP = 0.6

# across, from the axis
RING_OUTER = 18.0
CHANNEL = (19.25, 19.75)
STACK = (19.0, 20.0)
# the tab's met3 keeps this far from the bottom plate (capm.2b_a, capm.11)
STACK_GAP = 1.4
PIN_X = 16.0
CELL_HALF = 47.0

# up, from the bottom edge
VBB_BAR = (0.2, 0.7)
RING_BOTTOM = 1.0
VSS_STRIP = (0.9, 1.9)
VDD_STRIP = (2.2, 4.4)
MARGIN = 1.0


def flip(box, side):
    """A box drawn for the left side, mirrored to the right when side is 1."""
    x1, y1, x2, y2 = box
    return (x1, y1, x2, y2) if side < 0 else (-x2, y1, -x1, y2)


# Every box that holds cuts is a whole number of 10 nm across, because cut_centres() centres its
# cuts and an odd 5 nm would put them off the grid.
def draw_loads(canvas, y, far):
    """XRLP left and XRLN right of the axis, VDD heads at the bottom, output heads up to the far track."""
    for side in (-1, 1):
        bottom, top = res_high_po_wide(canvas, side * LOAD_X, y, LOAD_W, LOAD_L)
        via_stack(canvas, *flip((-6.5, bottom[1] + 0.045, -4.0, bottom[3] - 0.04), side), MET4, MET1)

        # output head: met2 up to the far track, met3 down to the pin
        block = flip((-LOAD_X - LOAD_W / 2 + 0.2, top[1] + 0.045, -1.2, far[1]), side)
        canvas.box(MET2, *block)
        cut_array(canvas, VIA1, block[0], top[1] + 0.045, block[2], top[3] - 0.04, 0.085)
        line = flip((-OUT_X - 0.5, 0.0, -OUT_X + 0.5, top[3] - 0.04), side)
        canvas.box(MET3, *line)
        cut_array(canvas, VIA2, line[0], top[1] + 0.045, line[2], top[3] - 0.04, 0.085)


def draw_pair(canvas, pair_y, far, near, gate_near, gate_far, tail_bar, tap):
    top = pair_y + PAIR_W
    half_count = len(PAIR_ORDER) // 2
    regions = [REGION] * (2 * len(PAIR_ORDER) + 1)
    regions[len(PAIR_ORDER)] = CENTRE_REGION
    length = sum(regions) + (len(regions) - 1) * PAIR_L
    spans, fingers = nfet_row(canvas, -length / 2, pair_y, PAIR_W, PAIR_L, regions)
    drain_x = [(a + b) / 2 for a, b in spans[1::2]]

    # end dummies, every terminal down to the tap strip
    dummy_length = 2 * REGION + PAIR_L
    for side in (-1, 1):
        start = length / 2 + DUMMY_GAP if side > 0 else -length / 2 - DUMMY_GAP - dummy_length
        dummy_spans, dummy_finger = nfet_row(canvas, start, pair_y, PAIR_W, PAIR_L, [REGION, REGION])
        canvas.box(NSDM, side * length / 2, pair_y - 0.125, side * (length / 2 + DUMMY_GAP), top + 0.125)
        finger = dummy_finger[0]
        canvas.box(POLY, finger - PAIR_L / 2, pair_y - 0.13, finger + PAIR_L / 2, top + 0.515)
        poly_contact(canvas, finger, top + 0.35)
        left, right = [(a + b) / 2 for a, b in dummy_spans]
        canvas.box(LI, left - 0.085, top - 0.1, right + 0.085, top + 0.515)
        for x in (left, right):
            canvas.box(LI, x - 0.085, tap[0], x + 0.085, pair_y + 0.1)

    # sources up to the TAIL bar
    for a, b in spans[0::2]:
        xc = (a + b) / 2
        half = max(0.26, b - a - 0.12) / 2
        stub = max(0.28, b - a - 0.12) / 2
        canvas.box(MET1, xc - half, pair_y, xc + half, top)
        for x in cut_centres(MCON, xc - half, xc + half, 0.045):
            cut_column(canvas, MCON, x, pair_y, top, 0.06)
        cut_array(canvas, VIA1, xc - half, pair_y + 0.3, xc + half, top - 0.3, 0.055)
        canvas.box(MET2, xc - stub, pair_y + 0.3, xc + stub, tail_bar[1])
    canvas.box(MET2, drain_x[0], tail_bar[0], drain_x[-1], tail_bar[1])

    # Every track changes net at the axis, so the mirrored cell is itself with the two sides
    # exchanged. Left of the axis the far drain track is OUTN and the near gate track GP.
    for j, drain in enumerate(drain_x):
        on_far = (PAIR_ORDER[j] == "A") == (j < half_count)
        drain_track = far if on_far else near
        gate_track = gate_near if on_far else gate_far
        canvas.box(MET1, drain - 0.13, drain_track[0], drain + 0.13, top)
        cut_column(canvas, MCON, drain, pair_y, top, 0.06)
        cut_column(canvas, VIA1, drain, drain_track[0], drain_track[1], 0.085)

        # the two fingers of this drain on one poly strap, contacted above it
        first, second = fingers[2 * j], fingers[2 * j + 1]
        for finger in (first, second):
            canvas.box(POLY, finger - PAIR_L / 2, pair_y - 0.13, finger + PAIR_L / 2, top + 0.515)
        canvas.box(POLY, first - PAIR_L / 2, top + 0.13, second + PAIR_L / 2, top + 0.515)
        poly_contact(canvas, drain, top + 0.35)
        canvas.box(LI, drain - 0.085, top + 0.185, drain + 0.085, gate_track[1])
        mid = (gate_track[0] + gate_track[1]) / 2
        canvas.box(MCON, drain - 0.085, mid - 0.085, drain + 0.085, mid + 0.085)

    # drain tracks: OUTP crosses on met2, OUTN on met3 over it
    track_end = drain_x[1] - 0.4
    load_end = -LOAD_X - LOAD_W / 2 + 0.2
    canvas.box(MET2, track_end, near[0], 0.3, near[1])
    canvas.box(MET2, -0.3, far[0], 0.3, near[1])
    canvas.box(MET2, -0.3, far[0], -load_end, far[1])
    canvas.box(MET2, load_end, far[0], -0.6, far[1])
    canvas.box(MET2, 0.6, near[0], -track_end, near[1])
    canvas.box(MET3, -0.97, far[0], 0.25, far[1])
    canvas.box(MET3, -0.25, far[0], 0.25, near[1])
    canvas.box(MET3, -0.25, near[0], 0.97, near[1])
    for x, rows in ((-0.785, far), (0.785, near)):
        mid = (rows[0] + rows[1]) / 2
        canvas.box(VIA2, x - 0.1, mid - 0.1, x + 0.1, mid + 0.1)

    # gate tracks: GP crosses on met1, GN on li under it
    gate_end = RING_OUTER - RING - 0.4
    canvas.box(MET1, -gate_end, gate_near[0], 0.2, gate_near[1])
    canvas.box(MET1, -0.2, gate_near[0], 0.2, gate_far[1])
    canvas.box(MET1, -0.2, gate_far[0], -track_end, gate_far[1])
    canvas.box(MET1, track_end, gate_far[0], -0.5, gate_far[1])
    canvas.box(MET1, 0.5, gate_near[0], gate_end, gate_near[1])
    canvas.box(LI, -0.8, gate_far[0], 0.115, gate_far[1])
    canvas.box(LI, -0.115, gate_near[0], 0.115, gate_far[1])
    canvas.box(LI, -0.115, gate_near[0], 0.8, gate_near[1])
    for x, rows in ((-0.65, gate_far), (0.65, gate_near)):
        mid = (rows[0] + rows[1]) / 2
        canvas.box(MCON, x - 0.085, mid - 0.085, x + 0.085, mid + 0.085)


def draw_tail(canvas, tail_y, tail_bar, tap, vbias_bus, sw_bar):
    span = 2 * REGION + UNIT_L
    unit_x = [(k - (UNITS + 1) / 2) * UNIT_PITCH for k in range(UNITS + 2)]
    canvas.box(NSDM, unit_x[0] - span / 2 - 0.125, tail_y - 0.125,
               unit_x[-1] + span / 2 + 0.125, tail_y + UNIT_W + 0.125)
    gate_top = tail_y + UNIT_W + 0.715
    tails, switches = [], []
    for k, xc in enumerate(unit_x):
        unit_spans, _ = nfet_row(canvas, xc - span / 2, tail_y, UNIT_W, UNIT_L, [REGION, REGION])
        left, right = [(a + b) / 2 for a, b in unit_spans]
        canvas.box(POLY, xc - UNIT_L / 2, tail_y - 0.13, xc + UNIT_L / 2, gate_top)
        poly_contact(canvas, xc, tail_y + UNIT_W + 0.55)
        pad = (xc - 0.165, tail_y + UNIT_W + 0.385, xc + 0.165, gate_top)
        canvas.box(LI, *pad)

        # dummies: both regions to the tap strip, the gate to the outer region
        if k in (0, UNITS + 1):
            outer = left if k == 0 else right
            for x in (left, right):
                canvas.box(LI, x - 0.085, tap[0], x + 0.085, tail_y + 0.1)
            canvas.box(LI, outer - 0.085, tail_y + UNIT_W - 0.1, outer + 0.085, pad[3])
            canvas.box(LI, min(outer, xc) - 0.085, pad[1], max(outer, xc) + 0.085, pad[3])
            continue

        canvas.box(MCON, xc - 0.085, pad[1] + 0.08, xc + 0.085, pad[3] - 0.08)
        switch, tail = (left, right) if xc < 0 else (right, left)
        for x in (left, right):
            cut_column(canvas, MCON, x, tail_y + 0.1, tail_y + UNIT_W - 0.1, 0.06)
        canvas.box(MET1, tail - 0.13, tail_bar[0], tail + 0.13, tail_y + UNIT_W - 0.1)
        cut_column(canvas, VIA1, tail, tail_bar[0], tail_bar[1], 0.085)
        canvas.box(MET1, switch - 0.13, tail_y + 0.1, switch + 0.13, tail_y + UNIT_W - 0.1)
        cut_column(canvas, VIA1, switch, tail_y + 0.4, tail_y + UNIT_W - 0.4, 0.085)
        canvas.box(MET2, switch - 0.14, tail_y + 0.4, switch + 0.14, sw_bar[1])
        tails.append(tail)
        switches.append(switch)
    canvas.box(MET2, min(tails) - 0.3, tail_bar[0], max(tails) + 0.3, tail_bar[1])
    canvas.box(MET2, min(switches) - 0.3, sw_bar[0], max(switches) + 0.3, sw_bar[1])

    # VBIAS bus out to its pin column
    canvas.box(MET1, -PIN_X - 0.5, vbias_bus[0], unit_x[-2] + 0.3, vbias_bus[1])
    via_stack(canvas, -PIN_X - 0.5, vbias_bus[0], -PIN_X + 0.5, vbias_bus[1], MET3, MET1)


def draw_switch(canvas, y0, sw_bar, ring_top):
    regions = [REGION] * (SWITCH_FINGERS + 1)
    length = sum(regions) + SWITCH_FINGERS * 0.15
    spans, gates = nfet_row(canvas, -length / 2, y0, SWITCH_W, 0.15, regions)
    centres = [(a + b) / 2 for a, b in spans]
    x1, x2 = centres[0] - 0.18, centres[-1] + 0.18

    # gate fingers down to a bar, contacted under every drain, ISS_EN bus out to its pin column
    gate_bar(canvas, gates, centres[1:-1:2], y0, SWITCH_W)
    canvas.box(MET1, x1, y0 - 0.8, PIN_X + 0.5, y0 - 0.3)
    via_stack(canvas, PIN_X - 0.5, y0 - 0.8, PIN_X + 0.5, y0 - 0.3, MET3, MET1)

    # drains on the lower plate, fed from the SW bar; sources on the upper plate, up to the ring
    lower = (y0 + 0.1, y0 + SWITCH_W / 2 - 0.2)
    upper = (y0 + SWITCH_W / 2 + 0.2, y0 + SWITCH_W - 0.1)
    for k, x in enumerate(centres):
        cut_column(canvas, MCON, x, y0 + 0.1, y0 + SWITCH_W - 0.1, 0.06)
        canvas.box(MET1, x - 0.13, y0 + 0.1, x + 0.13, y0 + SWITCH_W - 0.1)
        plate = lower if k % 2 else upper
        cut_column(canvas, VIA1, x, plate[0], plate[1], 0.1)
    canvas.box(MET2, x1, sw_bar[0], x2, lower[1])
    canvas.box(MET2, x1, upper[0], x2, ring_top[1])
    cut_array(canvas, VIA1, x1, ring_top[0], x2, ring_top[1], 0.085)


def draw_side(canvas, side, gate_rows, top):
    """Coupling MIM, bias string and tank pad of one side; every box is drawn for the left."""

    def box(layer, x1, y1, x2, y2):
        canvas.box(layer, *flip((x1, y1, x2, y2), side))

    # bias string, four rows in series; GP leaves the top row's inner head, VBB the bottom row's
    ring_right = -STACK[0]
    x = ring_right - RING - RING_GAP - 0.2 - BIAS_HEAD - BIAS_SEGMENT
    rows = [RING_BOTTOM + RING + RING_GAP + 0.635 + k * BIAS_PITCH for k in range(BIAS_ROWS)]
    for y in rows:
        if side < 0:
            res_high_po(canvas, x, y, BIAS_SEGMENT, horizontal=True)
        else:
            res_high_po(canvas, -x - BIAS_SEGMENT, y, BIAS_SEGMENT, horizontal=True)
    heads = {"outer": (x - BIAS_HEAD, x), "inner": (x + BIAS_SEGMENT, x + BIAS_SEGMENT + BIAS_HEAD)}
    for low, end in ((2, "outer"), (1, "inner"), (0, "outer")):
        a, b = heads[end]
        box(LI, a, rows[low] - 0.175, b, rows[low + 1] + 0.175)
    rpm = (x - BIAS_HEAD - 0.2, rows[0] - 0.635, x + BIAS_SEGMENT + BIAS_HEAD + 0.2, rows[-1] + 0.635)
    box(RPM, *rpm)
    ring_box = (rpm[0] - RING_GAP - RING, RING_BOTTOM, ring_right, rpm[3] + RING_GAP + RING)
    box(PSDM, ring_box[0] - 0.125, ring_box[1] - 0.125, ring_box[2] + 0.125, ring_box[3] + 0.125)
    tap_ring(canvas, *flip(ring_box, side), RING, margin=0.06)
    via_stack(canvas, *flip((ring_box[0] + 1.0, RING_BOTTOM, ring_box[2] - 4.0, RING_BOTTOM + RING), side),
              MET4, MET1)
    a, b = heads["inner"]
    for y in (rows[0], rows[-1]):
        box(MET1, a + 0.1, y - 0.145, b - 0.1, y + 0.145)
        for xc in cut_centres(MCON, a + 0.1, b - 0.1, 0.06):
            box(MCON, xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
        box(VIA1, b - 0.5, y - 0.075, b - 0.35, y + 0.075)
    box(MET2, b - 0.6, VBB_BAR[0], b - 0.1, rows[0] + 0.2)
    box(MET2, b - 0.6, rows[-1] - 0.2, -CHANNEL[0], rows[-1] + 0.2)

    # coupling MIM on the gate tracks, bottom plate's column outward
    mid = (gate_rows[0] + gate_rows[1]) / 2
    mim_x = -STACK[1] - STACK_GAP - 0.2 - MIM_SIDE
    mim_y = mid - MIM_SIDE / 2
    if side < 0:
        plate, column = mim(canvas, mim_x, mim_y, MIM_SIDE, "left")
    else:
        plate, column = mim(canvas, -mim_x - MIM_SIDE, mim_y, MIM_SIDE, "right")
    plate, column = flip(plate, side), flip(column, side)

    # top plate across to the channel and in to the gate track
    box(MET4, plate[2], mid - 0.5, -STACK[0], mid + 0.5)
    via_stack(canvas, *flip((-STACK[1], mid - 0.5, -STACK[0], mid + 0.5), side), MET4, MET2)
    box(MET2, -CHANNEL[1], rows[-1] - 0.2, -CHANNEL[0], mid + 0.5)
    gate_end = RING_OUTER - RING - 0.4
    box(MET2, -STACK[1], gate_rows[0], -gate_end + 0.5, gate_rows[1])
    box(VIA1, -gate_end + 0.1, mid - 0.075, -gate_end + 0.25, mid + 0.075)

    # tank pad on the top edge, met5 down the column to the bottom plate
    centre = (column[0] + column[2]) / 2
    box(MET5, centre - PAD / 2, top - PAD, centre + PAD / 2, top)
    box(MET5, centre - 0.8, column[1], centre + 0.8, top - PAD)
    via4_array(canvas, *flip(column, side))
    return flip((centre - PAD / 2, top - PAD, centre + PAD / 2, top), side)


def draw_vco_buffer(layout):
    canvas = Canvas(layout, "vco_buffer")

    # heights
    ring_bottom = (RING_BOTTOM, RING_BOTTOM + RING)
    load_y = ring_bottom[1] + RING_GAP + 0.2 + 2.08
    tap1 = (load_y + LOAD_L + 2.08 + 0.2 + RING_GAP, load_y + LOAD_L + 2.08 + 0.2 + RING_GAP + 0.42)
    far = (tap1[1] + 0.37, tap1[1] + 0.97)
    near = (far[1] + 0.5, far[1] + 1.1)
    pair_y = near[1] + 0.5
    pair_top = pair_y + PAIR_W
    gate_near = (pair_top + 0.8, pair_top + 1.2)
    gate_far = (pair_top + 1.6, pair_top + 2.0)
    tail_bar = (pair_top + 2.4, pair_top + 3.0)
    tap2 = (pair_top + 2.45, pair_top + 2.87)
    tail_y = pair_top + 3.5
    vbias_bus = (tail_y + UNIT_W + 0.3, tail_y + UNIT_W + 0.8)
    sw_bar = (tail_y + UNIT_W + 1.2, tail_y + UNIT_W + 1.8)
    tap3 = (tail_y + UNIT_W + 1.3, tail_y + UNIT_W + 1.72)
    switch_y = tail_y + UNIT_W + 2.9
    ring_top = (switch_y + SWITCH_W + 0.6, switch_y + SWITCH_W + 0.6 + RING)
    top = ring_top[1] + MARGIN

    # ring around the loads, the pair, the tail and the switch, with strips between them
    ring_inner = RING_OUTER - RING
    tap_ring(canvas, -RING_OUTER, ring_bottom[0], RING_OUTER, ring_top[1], RING, margin=0.06)
    for rows in (tap1, tap2, tap3):
        tap(canvas, -ring_inner, rows[0], ring_inner, rows[1])

    draw_loads(canvas, load_y, far)
    draw_pair(canvas, pair_y, far, near, gate_near, gate_far, tail_bar, tap1)
    draw_tail(canvas, tail_y, tail_bar, tap2, vbias_bus, sw_bar)
    draw_switch(canvas, switch_y, sw_bar, ring_top)
    pads = [draw_side(canvas, side, gate_near, top) for side in (-1, 1)]

    # VSS from the ring's foot, clear of the output lines
    for side in (-1, 1):
        via_stack(canvas, *flip((-ring_inner, ring_bottom[0], -7.0, ring_bottom[1]), side), MET4, MET1)

    # supply strips across the foot of the cell, VBB under them
    canvas.box(MET4, -CELL_HALF, VSS_STRIP[0], CELL_HALF, VSS_STRIP[1])
    canvas.box(MET4, -CELL_HALF, VDD_STRIP[0], CELL_HALF, VDD_STRIP[1])
    canvas.box(MET2, -CELL_HALF, VBB_BAR[0], CELL_HALF, VBB_BAR[1])

    # pins
    canvas.box(MET3, -PIN_X - 0.5, vbias_bus[0], -PIN_X + 0.5, top)
    canvas.box(MET3, PIN_X - 0.5, switch_y - 0.8, PIN_X + 0.5, top)
    for name, box in zip(("TANKP", "TANKN"), pads):
        canvas.label(MET5, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    canvas.label(MET3, "VBIAS", -PIN_X, top - 0.5)
    canvas.label(MET3, "ISS_EN", PIN_X, top - 0.5)
    canvas.label(MET3, "OUTN", -OUT_X, 0.5)
    canvas.label(MET3, "OUTP", OUT_X, 0.5)
    for sign in (-1, 1):
        canvas.label(MET4, "VSS", sign * (CELL_HALF - 1.0), sum(VSS_STRIP) / 2)
        canvas.label(MET4, "VDD", sign * (CELL_HALF - 1.0), sum(VDD_STRIP) / 2)
        canvas.label(MET2, "VBB", sign * (CELL_HALF - 1.0), sum(VBB_BAR) / 2)

    canvas.box(BOUNDARY, -CELL_HALF, 0.0, CELL_HALF, top)
    return canvas
