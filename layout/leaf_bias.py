import os

import klayout.db as db

from devices import (Canvas, LI, MCON, MET1, MET2, MET3, MET4, PSDM, RPM, VIA1,
                     cut_array, mim, ptap, res_high_po, via_stack)

BOUNDARY = (235, 4)

# divider array
UNITS = 50
RES_LENGTH = 87.4
RES_PITCH = 0.83  # 0.48 um poly spacing, as the kit's generator draws arrays
RES_X = 3.0
RES_Y = 4.7
RING = 0.5
RING_GAP = 0.6
VBV_UNIT = 13

# decoupling array
MIM_SIDE = 30.0
MIM_X = 51.0
MIM_Y = 3.0
MIM_PITCH_X = 32.0
MIM_PITCH_Y = 32.0
MIM_COLUMNS = 5
MIM_ROWS = 3
VBB_COLUMN = 4

# top routing
ROUTE_Y = 96.5
VBV_BUS_Y = 98.5
VBB_BUS_Y = 101.1
BUS = 2.0
WIDTH = 212.0
HEIGHT = 105.0
PIN = 2.0


def ring(canvas, x1, y1, x2, y2):
    """Substrate tap ring on li and met1, with its outer edge on the rectangle."""
    strips = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
              (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING)]
    for strip in strips:
        ptap(canvas, *strip)
        canvas.box(MET1, *strip)
        cut_array(canvas, MCON, 0.17, 0.19, *strip, 0.06)


def draw_vco_bias(layout):
    canvas = Canvas(layout, "vco_bias")

    # resistor units, dummies at both ends
    columns = [RES_X + k * RES_PITCH for k in range(UNITS + 2)]
    for x in columns:
        res_high_po(canvas, x, RES_Y, RES_LENGTH)
    bottom_y = (RES_Y - 2.16, RES_Y)
    top_y = (RES_Y + RES_LENGTH, RES_Y + RES_LENGTH + 2.16)

    # One psdm and one rpm cover the array: the units' own psdm leave 0.23 um gaps, under
    # the 0.38 um psdm spacing.
    rpm = (columns[0] - 0.635, RES_Y - 2.36, columns[-1] + 0.635, RES_Y + RES_LENGTH + 2.36)
    canvas.box(RPM, *rpm)
    ring_box = (rpm[0] - RING_GAP - RING, rpm[1] - RING_GAP - RING,
                rpm[2] + RING_GAP + RING, rpm[3] + RING_GAP + RING)
    canvas.box(PSDM, ring_box[0] - 0.125, ring_box[1] - 0.125, ring_box[2] + 0.125, ring_box[3] + 0.125)
    ring(canvas, *ring_box)

    # series links: odd units turn at the top, even units at the bottom
    for unit in range(1, UNITS):
        left, right = columns[unit], columns[unit + 1]
        y1, y2 = top_y if unit % 2 else bottom_y
        canvas.box(LI, left - 0.175, y1, right + 0.175, y2)

    # dummies and the last unit's foot to the ring
    for y1, y2 in (bottom_y, top_y):
        canvas.box(LI, ring_box[0], y1, columns[0] + 0.175, y2)
        canvas.box(LI, columns[-1] - 0.175, y1, ring_box[2], y2)
    canvas.box(LI, columns[UNITS] - 0.175, bottom_y[0], columns[-1] + 0.175, bottom_y[1])

    # VDD from the first unit's foot down to the bottom edge
    vdd_x = columns[1]
    via_stack(canvas, vdd_x - 0.175, bottom_y[0] + 0.1, vdd_x + 0.175, bottom_y[1] - 0.1, MET2)
    canvas.box(MET2, vdd_x - 0.175, ring_box[1] + RING, vdd_x + 0.175, bottom_y[1] - 0.1)
    canvas.box(MET2, vdd_x - PIN / 2, 0.0, vdd_x + PIN / 2, ring_box[1] + RING + 0.4)
    canvas.label(MET2, "VDD", vdd_x, 0.5)

    # VBV tap at the top of unit 13, VBB tap at the foot of unit 15
    vbv_x, vbb_x = columns[VBV_UNIT], columns[VBV_UNIT + 2]
    via_stack(canvas, vbv_x - 0.175, top_y[0] + 0.1, vbv_x + 0.175, top_y[1] - 0.1, MET2)
    via_stack(canvas, vbb_x - 0.175, bottom_y[0] + 0.1, vbb_x + 0.175, bottom_y[1] - 0.1, MET2)
    canvas.box(MET2, vbv_x - 0.175, top_y[0] + 0.1, vbv_x + 0.175, ROUTE_Y + 0.5)
    canvas.box(MET2, vbb_x - 0.175, bottom_y[0] + 0.1, vbb_x + 0.175, ROUTE_Y + 0.5)

    # VBV and VBB up to the top edge on met3, clear of the array's bottom plates
    vbv_pin, vbb_pin = columns[4], columns[UNITS - 6]
    canvas.box(MET2, vbv_pin - PIN / 2, ROUTE_Y, vbv_x + 0.175, ROUTE_Y + 0.5)
    canvas.box(MET2, vbb_x - 0.175, ROUTE_Y, vbb_pin + PIN / 2, ROUTE_Y + 0.5)
    for x in (vbv_pin, vbb_pin):
        via_stack(canvas, x - PIN / 2, ROUTE_Y, x + PIN / 2, ROUTE_Y + 1.2, MET3, MET2)
        canvas.box(MET3, x - PIN / 2, ROUTE_Y, x + PIN / 2, HEIGHT)
    canvas.label(MET3, "VBV", vbv_pin, HEIGHT - 0.5)
    canvas.label(MET3, "VBB", vbb_pin, HEIGHT - 0.5)

    # MIM units, bottom plates on one met3 sheet
    plates = {}
    for column in range(MIM_COLUMNS):
        for row in range(MIM_ROWS):
            x = MIM_X + column * MIM_PITCH_X
            y = MIM_Y + row * MIM_PITCH_Y
            plates[column, row] = mim(canvas, x, y, MIM_SIDE)
    last_x = MIM_X + (MIM_COLUMNS - 1) * MIM_PITCH_X
    top_row_y = MIM_Y + (MIM_ROWS - 1) * MIM_PITCH_Y
    sheet = (MIM_X - 0.2, MIM_Y - 0.2, last_x + MIM_SIDE + 1.7, top_row_y + MIM_SIDE + 0.2)
    canvas.box(MET3, *sheet)
    for column in range(MIM_COLUMNS):
        bottom = plates[column, 0][1]
        canvas.box(MET4, bottom[0], bottom[1], bottom[2], top_row_y + MIM_SIDE + 0.1)

    # top plates joined down each column, then to their bus
    strap = (12.0, 18.0)
    for column in range(MIM_COLUMNS):
        x = MIM_X + column * MIM_PITCH_X
        bus_y = VBB_BUS_Y if column == VBB_COLUMN else VBV_BUS_Y
        canvas.box(MET4, x + strap[0], MIM_Y + 1.0, x + strap[1], bus_y + BUS)
    vbv_end = MIM_X + (VBB_COLUMN - 1) * MIM_PITCH_X + strap[1]
    vbb_end = MIM_X + VBB_COLUMN * MIM_PITCH_X + strap[1]
    canvas.box(MET4, vbv_pin - PIN / 2, VBV_BUS_Y, vbv_end, VBV_BUS_Y + BUS)
    canvas.box(MET4, vbb_pin - PIN / 2, VBB_BUS_Y, vbb_end, VBB_BUS_Y + BUS)
    via_stack(canvas, vbv_pin - PIN / 2, VBV_BUS_Y, vbv_pin + PIN / 2, VBV_BUS_Y + BUS, MET4, MET3)
    via_stack(canvas, vbb_pin - PIN / 2, VBB_BUS_Y, vbb_pin + PIN / 2, VBB_BUS_Y + BUS, MET4, MET3)

    # VSS: sheet down to the bottom edge, and over met2 to the ring
    vss_x = MIM_X + 1.5
    canvas.box(MET3, vss_x - PIN / 2 - 0.5, 0.0, vss_x + PIN / 2 + 0.5, sheet[1])
    via_stack(canvas, vss_x - PIN / 2, 1.0, vss_x + PIN / 2, MIM_Y - 0.6, MET3, MET2)
    link = (ring_box[2] - 4.0, 1.0, vss_x + PIN / 2, ring_box[1] + RING)
    canvas.box(MET2, *link)
    cut_array(canvas, VIA1, 0.15, 0.17, ring_box[2] - 4.0, ring_box[1], ring_box[2], ring_box[1] + RING, 0.085)
    canvas.label(MET3, "VSS", vss_x, 0.5)

    # outline
    canvas.box(BOUNDARY, 0.0, 0.0, WIDTH, HEIGHT)
    return canvas


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw_vco_bias(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/vco_bias.gds")
