# Bias dividers of the VCO core and their decoupling MIMs
from kit import (BOUNDARY, Canvas, LI, MET2, MET3, MET4, PSDM, RPM, VIA1, cut_array, mim_array,
                 res_high_po, tap_ring, via_stack)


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
MIM_PITCH = 32.0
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
BIAS_WIDTH = (MIM_X + (max(sum(DIVIDER_COLUMNS), sum(PLATE_COLUMNS)) - 1) * MIM_PITCH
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
    tap_ring(canvas, *ring_box, BIAS_RING, margin=0.06)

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
    sheet = mim_array(canvas, MIM_X, mim_y, column_count, MIM_ROWS, BIAS_MIM_SIDE, MIM_PITCH)

    # top plates joined down each column, then to their bus and out at the left edge
    strap = (12.0, 18.0)
    for column in range(column_count):
        x = MIM_X + column * MIM_PITCH
        bus_y = pins[0] if column < first_columns else pins[1]
        canvas.box(MET4, x + strap[0], mim_y + 1.0, x + strap[1], bus_y + BIAS_BUS)
    for (name, _), bus_y, column in zip((first, second), pins, (first_columns - 1, column_count - 1)):
        canvas.box(MET4, 0.0, bus_y, MIM_X + column * MIM_PITCH + strap[1], bus_y + BIAS_BUS)
        canvas.label(MET4, name, 0.5, bus_y + BIAS_BUS / 2)

    # VSS: the sheet's foot, and over met2 to the ring
    vss_x = MIM_X + 1.5
    via_stack(canvas, vss_x - BIAS_PIN / 2, y0 + 1.0, vss_x + BIAS_PIN / 2, mim_y - 0.6, MET3, MET2)
    link = (ring_box[2] - 4.0, y0 + 1.0, vss_x + BIAS_PIN / 2, ring_box[1] + BIAS_RING)
    canvas.box(MET2, *link)
    cut_array(canvas, VIA1, ring_box[2] - 4.0, ring_box[1], ring_box[2], ring_box[1] + BIAS_RING, 0.085)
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
