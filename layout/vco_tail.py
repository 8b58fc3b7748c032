# Tail current source of the VCO core, its switches and its gate filter
from kit import (BOUNDARY, Canvas, LI, MCON, MET1, MET2, MET3, MET4, POLY, VIA1, VIA2, cut,
                 cut_array, cut_column, gate_bar, mim_array, nfet, poly_contact, res_high_po, tap,
                 tap_ring, via_stack)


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


def filter_mims(canvas, x0, y0, columns, rows, strap_y):
    """MIM array with its top plates strapped down each column to strap_y."""
    sheet = mim_array(canvas, x0, y0, columns, rows, TAIL_MIM_SIDE, MIM_PITCH)
    top = y0 + (rows - 1) * MIM_PITCH + TAIL_MIM_SIDE
    for column in range(columns):
        x = x0 + column * MIM_PITCH
        canvas.box(MET4, x + 12.0, strap_y, x + 18.0, top - 15.0)
    return sheet


def tail_switch(canvas, x0, width, fingers, lower_odd):
    """Switch with its gate bar and met1 gate bus below and two met2 plates over it.

    Regions of one parity join the lower plate, the others the upper plate.
    Returns the x span and the plates' y spans.
    """
    y0 = SWITCH_Y
    regions, gates = nfet(canvas, x0, y0, width, 0.15, fingers)
    x1, x2 = regions[0] - 0.18, regions[-1] + 0.18

    # gate fingers, bar and contacts
    gate_bar(canvas, gates, regions[1:-1:2], y0, width)
    canvas.box(MET1, x1, y0 - 0.8, x2, y0 - 0.3)

    # source and drain strips to the plates
    lower = (y0 + 0.1, y0 + width / 2 - 0.2)
    upper = (y0 + width / 2 + 0.2, y0 + width - 0.1)
    for k, x in enumerate(regions):
        cut_column(canvas, MCON, x, y0 + 0.1, y0 + width - 0.1, 0.06)
        canvas.box(MET1, x - 0.13, y0 + 0.1, x + 0.13, y0 + width - 0.1)
        plate = lower if (k % 2 == 1) == lower_odd else upper
        cut_column(canvas, VIA1, x, plate[0], plate[1], 0.1)
    for plate in (lower, upper):
        canvas.box(MET2, x1, plate[0], x2, plate[1])
    return (x1, x2), lower, upper


def draw_vco_tail(layout):
    canvas = Canvas(layout, "vco_tail")
    tap_ring(canvas, *TRANSISTOR_RING, TAIL_RING, margin=0.06)
    tap_ring(canvas, *RES_RING, TAIL_RING, margin=0.06)

    # replica, XS0 and XS1
    replica, replica_low, replica_up = tail_switch(canvas, REPLICA_X, REPLICA_W, 6, False)
    xs0, _, xs0_up = tail_switch(canvas, XS0_X, SWITCH_W, 40, False)
    xs1, xs1_low, _ = tail_switch(canvas, XS1_X, SWITCH_W, 20, True)

    # Taps between the switches keep every point of XS0 within 15 um of a tap (LU.2).
    for left, right in ((replica, xs0), (xs0, xs1)):
        x = (left[1] + right[0]) / 2
        tap(canvas, x - TAIL_RING / 2, TRANSISTOR_RING[1] + TAIL_RING, x + TAIL_RING / 2,
            SWITCH_Y + SWITCH_W, margin=0.06)

    # gate pins straight down to the bottom edge
    pins = {}
    for name, span in (("VDD", replica), ("ISS_EN", xs0), ("ISS_1_EN", xs1)):
        x = (span[0] + span[1]) / 2
        pins[name] = (x - 0.5, 0.0, x + 0.5, SWITCH_Y - 0.3)
        canvas.box(MET2, *pins[name])
        cut_array(canvas, VIA1, x - 0.5, SWITCH_Y - 0.8, x + 0.5, SWITCH_Y - 0.3, 0.085)

    # VSS: replica and XS0 sources to the ring and the met3 bus
    canvas.box(MET2, replica[1], replica_low[0], xs0[0], replica_low[1])
    ring_x1 = TRANSISTOR_RING[0]
    canvas.box(MET2, ring_x1, VSS_BUS[0], ring_x1 + 2.5, replica_low[1])
    canvas.box(MET2, ring_x1, replica_low[0], replica[0], replica_low[1])
    cut_array(canvas, VIA1, ring_x1, replica_low[0], ring_x1 + TAIL_RING, replica_low[1], 0.085)
    cut_array(canvas, VIA2, ring_x1, VSS_BUS[0], ring_x1 + 2.5, VSS_BUS[1], 0.085)
    canvas.box(MET3, ring_x1, VSS_BUS[0], RIGHT_ARRAY[0] + 1.8, VSS_BUS[1])
    pins["VSS"] = (ring_x1, 0.0, ring_x1 + 3.0, VSS_BUS[0])
    canvas.box(MET3, *pins["VSS"])

    # common: XS0 drains and XS1 sources on one plate, up to the line
    canvas.box(MET2, xs0[0], xs0_up[0], xs1[1], LINE_COMMON[1])

    # branch: XS1 drains up to the line on met3
    jumper = (xs1[1] - 2.0, xs1[1] - 0.5)
    canvas.box(MET3, jumper[0], xs1_low[0] + 0.4, jumper[1], LINE_BRANCH[1])
    cut_array(canvas, VIA2, jumper[0], xs1_low[0] + 0.4, jumper[1], xs1_low[1], 0.085)
    cut_array(canvas, VIA2, jumper[0], LINE_BRANCH[0], jumper[1], LINE_BRANCH[1], 0.085)

    # source: replica drains up to the line
    riser = (REPLICA_X + 0.5, REPLICA_X + 1.5)
    canvas.box(MET2, riser[0], replica_up[0], riser[1], LINE_SOURCE[1])

    # unit row
    row_x = (replica[0] + xs1[1]) / 2 - (len(ROW) - 1) * UNIT_PITCH / 2 - UNIT_SPAN / 2
    centre = len(ROW) // 2
    strips = {"gate": [], "TAIL": [], "common": [], "branch": [], "source": [], "IREF": []}
    for k, kind in enumerate(ROW):
        x = row_x + k * UNIT_PITCH
        regions, gates = nfet(canvas, x, ROW_Y, UNIT_W, UNIT_L, 1)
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
            cut(canvas, MCON, xg, ROW_Y + UNIT_W + 0.55)
            strips["gate"].append(xg)
            strips["TAIL"].append(drain)
            strips["common" if kind == "A" else "branch"].append(source)
        for xr in regions:
            cut_column(canvas, MCON, xr, ROW_Y + 0.1, ROW_Y + UNIT_W - 0.1, 0.06)

    # TAIL: drains up to a met3 bar and on to the top edge
    for x in strips["TAIL"]:
        canvas.box(MET1, x - 0.13, ROW_Y + 0.1, x + 0.13, ROW_Y + UNIT_W - 0.1)
        cut_column(canvas, VIA1, x, ROW_Y + 0.4, ROW_Y + UNIT_W - 0.4, 0.085)
        canvas.box(MET2, x - 0.2, ROW_Y + 0.4, x + 0.2, ROW_Y + UNIT_W - 0.4)
        cut_column(canvas, VIA2, x, ROW_Y + 0.4, ROW_Y + UNIT_W - 0.4, 0.085)
    canvas.box(MET3, TAIL_X[0], ROW_Y + 0.4, max(strips["TAIL"]) + 0.2, ROW_Y + UNIT_W - 0.4)
    pins["TAIL"] = (TAIL_X[0], ROW_Y + 0.4, TAIL_X[1], TAIL_HEIGHT)
    canvas.box(MET3, *pins["TAIL"])

    # sources and the diode drain down to their lines
    lines = {"common": LINE_COMMON, "branch": LINE_BRANCH, "source": LINE_SOURCE, "IREF": LINE_IREF}
    for net, (y1, y2) in lines.items():
        for x in strips[net]:
            canvas.box(MET1, x - 0.13, y1, x + 0.13, ROW_Y + UNIT_W - 0.1)
            cut_column(canvas, VIA1, x, y1, y2, 0.085)
    canvas.box(MET2, min(strips["common"]) - 0.3, LINE_COMMON[0], xs0[0] + 1.0, LINE_COMMON[1])
    canvas.box(MET2, min(strips["branch"]) - 0.3, LINE_BRANCH[0], jumper[1], LINE_BRANCH[1])
    canvas.box(MET2, riser[0], LINE_SOURCE[0], max(strips["source"]) + 0.3, LINE_SOURCE[1])
    canvas.box(MET2, strips["IREF"][0] - 0.3, LINE_IREF[0], IREF_X[1], LINE_IREF[1])

    # gate bus over the row, out to the channel on met2
    bus_y = (ROW_Y + UNIT_W + 0.3, ROW_Y + UNIT_W + 0.8)
    bus_end = TRANSISTOR_RING[2] - TAIL_RING - 3.0
    canvas.box(MET1, min(strips["gate"]) - 0.3, bus_y[0], bus_end, bus_y[1])
    cut_array(canvas, VIA1, bus_end - 0.5, bus_y[0], bus_end, bus_y[1], 0.085)
    canvas.box(MET2, bus_end - 0.5, bus_y[0], TAIL_GATE_X[1], bus_y[1])
    via_stack(canvas, TAIL_GATE_X[0], bus_y[0] - 0.25, TAIL_GATE_X[1], bus_y[1] + 0.25, MET3, MET2)

    # tap strip between the row and the compensator
    tap(canvas, TRANSISTOR_RING[0] + TAIL_RING, ROW_TAP_Y[0], TRANSISTOR_RING[2] - TAIL_RING, ROW_TAP_Y[1])

    # kick compensator XK on ISS_EN, centred over the ISS_EN pin
    riser_x = (xs0[0] + xs0[1]) / 2
    kick_x = riser_x - (KICK_FINGERS * (UNIT_L + 0.36) + 0.36) / 2
    kick_regions, kick_gates = nfet(canvas, kick_x, KICK_Y, UNIT_W, UNIT_L, KICK_FINGERS)
    for xg in kick_gates:
        canvas.box(POLY, xg - UNIT_L / 2, KICK_GATE_Y - 0.165, xg + UNIT_L / 2, KICK_Y + UNIT_W + 0.13)
        poly_contact(canvas, xg, KICK_GATE_Y)
        canvas.box(LI, xg - 0.165, KICK_GATE_Y - 0.165, xg + 0.165, KICK_GATE_Y + 0.165)
        cut(canvas, MCON, xg, KICK_GATE_Y)
    kick_bar = (KICK_GATE_Y - 0.25, KICK_GATE_Y + 0.25)
    canvas.box(MET1, kick_gates[0] - 0.3, kick_bar[0], kick_gates[-1] + 0.3, kick_bar[1])
    canvas.box(MET1, kick_gates[0] - 0.3, bus_y[0], kick_gates[0] + 0.3, kick_bar[1])
    top_bar = (KICK_Y + UNIT_W + 0.3, KICK_Y + UNIT_W + 1.0)
    for x in kick_regions:
        cut_column(canvas, MCON, x, KICK_Y + 0.1, KICK_Y + UNIT_W - 0.1, 0.06)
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
    right = filter_mims(canvas, *RIGHT_ARRAY, GATE_BUS[0])
    canvas.box(MET3, right[0], VSS_BUS[0], mim_x + 1.8, mim_y)
    canvas.box(MET4, XR2_X - 0.5, GATE_BUS[0], mim_x + (columns - 1) * MIM_PITCH + 18.0, GATE_BUS[1])

    # capacitors over the transistors, gate over the ring from the channel
    left_x = LEFT_ARRAY[0]
    lead = (bus_y[1] + 1.5, bus_y[1] + 2.5)
    left = filter_mims(canvas, *LEFT_ARRAY, lead[0])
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
