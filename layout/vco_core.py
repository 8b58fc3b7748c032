# Placement and routing of the VCO core
from kit import Canvas, MET2, MET3, MET4, MET5, hline, via4_array, via_stack, vline
from vco_bank import draw_vco_bank
from vco_bias import BIAS_BUS, FIRST_BUS_Y, PLATE_Y, SECOND_BUS_Y, draw_vco_bias
from vco_pair import draw_vco_pair
from vco_tail import draw_vco_tail
from vco_varactor import draw_vco_varactor


# sheet resistance of met5, ohm per square (typical)
MET5_OHMS = 0.0285

SIDE_CHANNEL = 8.0
CHANNEL_PAIR = 6.0
CHANNEL_VARACTOR = 8.0
STRIP = 10.0
PLANE_INNER = 1.0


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
        via_stack(core, x - width / 2, bus[0], x + width / 2, bus[1], MET4, layer)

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
        via_stack(core, x - 0.4, level - BIAS_BUS / 2, x + 0.4, level + BIAS_BUS / 2, MET4, MET3)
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
    via_stack(core, -0.5, tail_y - 1.0, 0.5, tail_y + 1.0, MET3, MET2)
    hline(core, MET3, tail_y, tail_x(4.5), 0.5, 2.0)

    # VSS of the pair and the varactor, over to the left channel and down to the strip
    vss_x = -half - 3.0
    pair_vss = pair_y - 1.1
    varactor_vss = varactor_y - 1.3
    for level, base in ((pair_vss, pair_y), (varactor_vss, varactor_y)):
        for sign in (-1, 1):
            vline(core, MET2, sign * 8.0, level - 0.4, base + 0.5, 1.0)
            via_stack(core, sign * 8.0 - 0.5, level - 0.4, sign * 8.0 + 0.5, level + 0.4, MET4, MET2)
        hline(core, MET4, level, vss_x - 0.5, 8.5, 0.8)
    vline(core, MET4, vss_x, vss_y[0], varactor_vss + 0.4, 1.0)

    # VTUNE from the varactor to the left channel, then down to the edge
    vtune_x = -half - 5.5
    vtune_y = pair_y + pair.bbox()[3] + 2.2
    vline(core, MET3, 0.0, vtune_y - 0.5, varactor_y + 0.5, 1.0)
    hline(core, MET3, vtune_y, vtune_x - 0.5, 0.5, 1.0)
    via_stack(core, vtune_x - 0.5, vtune_y - 0.5, vtune_x + 0.5, vtune_y + 0.5, MET3, MET2)
    drop(MET2, vtune_x, 1.0, vtune_y + 0.5, "VTUNE")

    # VBV from the bias's left edge to both varactor gate biases
    vbv_x = half + 7.1
    vbv_y = varactor_y - 3.1
    vbv_level = FIRST_BUS_Y + BIAS_BUS / 2
    hline(core, MET4, vbv_level, vbv_x - 0.4, bias_left, BIAS_BUS)
    via_stack(core, vbv_x - 0.4, vbv_level - BIAS_BUS / 2, vbv_x + 0.4, vbv_level + BIAS_BUS / 2, MET4, MET2)
    vline(core, MET2, vbv_x, vbv_level - BIAS_BUS / 2, vbv_y + 0.3, 0.8)
    hline(core, MET2, vbv_y, -3.5, vbv_x + 0.4, 0.6)
    for sign in (-1, 1):
        vline(core, MET2, sign * 3.0, vbv_y - 0.3, varactor_y + 0.5, 1.0)

    return core, resistance
