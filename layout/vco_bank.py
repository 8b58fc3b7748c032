# Switched capacitor bank of the VCO core, its fixed MIMs and its control
from kit import (Canvas, LI, MCON, MET1, MET2, MET3, MET5, NSDM, NWELL, POLY, cut_column, cut_row,
                 mim, nfet, pfet, poly_contact, res_high_po, square, tap, via4_array, via_stack)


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

# control of each bit
CONTROL_Y = 2.0
CONTROL_XS = (-6.59, -3.99, -1.39)
CONTROL_EDGE = 8.7


def bank_switch(canvas, yc, gate_side):
    """Bank switch on the axis; even regions are the P plate, odd the N plate."""
    length = SWITCH_FINGERS * 0.15 + (SWITCH_FINGERS + 1) * 0.36
    x0 = -length / 2
    y0 = yc - SWITCH_FINGER / 2
    regions, fingers = nfet(canvas, x0, y0, SWITCH_FINGER, 0.15, SWITCH_FINGERS)

    # gates up to a bar above the diffusion
    top = y0 + SWITCH_FINGER
    for xg in fingers:
        canvas.box(POLY, xg - 0.075, y0 - 0.13, xg + 0.075, top + 0.55)
    sign = 1 if gate_side == "right" else -1
    bar_end = sign * (GATE_X + 0.165)
    canvas.box(POLY, min(bar_end, fingers[0] - 0.075), top + 0.25,
               max(bar_end, fingers[-1] + 0.075), top + 0.55)
    poly_contact(canvas, sign * GATE_X, top + 0.4)
    via_stack(canvas, *square(sign * GATE_X, top + 0.4, 0.32), MET2, landing=False)

    # plates
    upper = top + 0.95
    lower = y0 - 0.95
    for k, xc in enumerate(regions):
        cut_column(canvas, MCON, xc, y0, top, 0.1)
        if k % 2 == 0:
            canvas.box(MET1, xc - 0.13, y0 + 0.03, xc + 0.13, upper + 0.15)
        else:
            canvas.box(MET1, xc - 0.13, lower - 0.15, xc + 0.13, top - 0.03)
    canvas.box(MET1, -STACK_X - 0.4, upper - 0.15, regions[-1] + 0.13, upper + 0.15)
    canvas.box(MET1, regions[1] - 0.13, lower - 0.15, STACK_X + 0.4, lower + 0.15)
    via_stack(canvas, *square(-STACK_X, upper, 0.8), MET3, MET1)
    via_stack(canvas, *square(STACK_X, lower, 0.8), MET3, MET1)

    # body tie
    tap(canvas, x0, top + 1.47, -x0, top + 1.88)
    via_stack(canvas, *square(0, top + 1.675, 0.32), MET2, landing=False)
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
        top, _ = mim(canvas, x, yc - UNIT_SIDE / 2, UNIT_SIDE, cuts=inner)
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
            start = -RES_RIGHT - BIAS_SEGMENT if side == "left" else RES_RIGHT
            low, high = res_high_po(canvas, start, yc + dy, BIAS_SEGMENT, horizontal=True)
            near, far = (high, low) if side == "left" else (low, high)
            heads.append((near, far))
            for point in (near, far):
                via_stack(canvas, *square(*point, 0.29), MET1, landing=False)
        near_top = heads[0][0]
        via_stack(canvas, *square(*near_top, 0.8), MET3, MET1)
        canvas.box(MET1, heads[0][1][0] - 0.145, heads[1][1][1], heads[0][1][0] + 0.145, heads[0][1][1])
        canvas.box(MET1, heads[1][0][0] - 0.145, heads[2][0][1], heads[1][0][0] + 0.145, heads[1][0][1])
        far_low = heads[2][1]
        bus_x = sign * bus
        canvas.box(MET1, min(far_low[0], bus_x) - 0.16, far_low[1] - 0.145,
                   max(far_low[0], bus_x) + 0.16, far_low[1] + 0.145)
        via_stack(canvas, *square(bus_x, far_low[1], 0.32), MET2, MET1)
    return plates, body


def fixed(canvas, yc, flip):
    """Fixed MIM centred on the axis; flip puts its top plate on TANKN."""
    column = "left" if flip else "right"
    sign = -1 if flip else 1
    half = FIXED_SIDE / 2 - 0.2
    cuts = (min(0, sign * half), yc - half, max(0, sign * half), yc + half)
    top, strip = mim(canvas, -FIXED_SIDE / 2, yc - FIXED_SIDE / 2, FIXED_SIDE, column, cuts=cuts)
    return top, strip


def inverter(canvas, x, y, biased):
    """nfet 1/0.15 under pfet 2/0.15 on one gate. A biased inverter has a pfet of four
    2/0.15 fingers, its third on the nfet's gate, and its sources off the rails: the pfet's
    go up to VBOFF on met1 across the VDD tap, and its drains join on li under the tap; the
    nfet's goes up to met2 for VBON. Returns the nfet's source and drain x."""
    regions, fingers = nfet(canvas, x, y, 1.0, 0.15, 1)
    xg = fingers[0]
    poly_contact(canvas, x - 0.65, y + 1.6)
    via_stack(canvas, *square(x - 0.65, y + 1.6, 0.29), MET1, landing=False)
    if not biased:
        pfet(canvas, x, y + 2.2, 2.0, 0.15, 1)
        canvas.box(POLY, xg - 0.075, y - 0.13, xg + 0.075, y + 4.33)
        canvas.box(POLY, x - 0.8, y + 1.45, xg + 0.075, y + 1.75)
        canvas.box(LI, regions[1] - 0.085, y + 0.02, regions[1] + 0.085, y + 4.18)
        canvas.box(LI, regions[0] - 0.085, y - 0.95, regions[0] + 0.085, y + 0.98)
        canvas.box(LI, regions[0] - 0.085, y + 2.22, regions[0] + 0.085, y + 4.95)
        return regions

    # pfet fingers on the gate bar
    pitch = 0.36 + 0.15
    finger_regions, pfet_fingers = pfet(canvas, x - 2 * pitch, y + 2.2, 2.0, 0.15, 4)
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
    via_stack(canvas, *square(regions[0], y + 0.5, 0.32), MET2, landing=False)
    for xs in finger_regions[0::2]:
        via_stack(canvas, *square(xs, y + 3.9, 0.29), MET1, landing=False)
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
    tap(canvas, -CONTROL_EDGE, y - 1.33, 0.0, y - 0.92)
    canvas.box(MET1, -CONTROL_EDGE, y - 1.27, 0.0, y - 0.98)
    cut_row(canvas, MCON, -CONTROL_EDGE, 0.0, y - 1.125, 0.1)
    canvas.box(NWELL, -CONTROL_EDGE - 0.5, y + 1.9, 0.0, y + 5.5)
    tap(canvas, -CONTROL_EDGE, y + 4.87, 0.0, y + 5.28, NSDM)
    canvas.box(MET1, -CONTROL_EDGE, y + 5.85, 0.0, y + 6.15)

    # stage 1 to stage 2 over the pfets
    via_stack(canvas, *square(stage1, y + 3.7, 0.29), MET1, landing=False)
    pad2 = CONTROL_XS[1] - 0.65
    canvas.box(MET1, pad2 - 0.145, y + 3.555, stage1 + 0.145, y + 3.845)
    canvas.box(MET1, pad2 - 0.145, y + 1.6, pad2 + 0.145, y + 3.845)

    # stage 2 drives the switch gates and stage 3, on met2
    via_stack(canvas, *square(stage2, y + 1.6, 0.32), MET2, landing=False)
    pad3 = CONTROL_XS[0] - 0.65
    via_stack(canvas, *square(pad3, y + 1.6, 0.32), MET2, MET1)
    canvas.box(MET2, pad3 - 0.15, y + 1.45, stage2 + 0.15, y + 1.75)

    # stage 3 output, the plate bias
    via_stack(canvas, *square(stage3, y + 2.7, 0.32), MET2, landing=False)

    # stage 3 nfet source down to the edge, over the VSS rail
    canvas.box(MET2, vbon_x - 0.15, 0.0, vbon_x + 0.15, y + 0.5)

    # band input down to the edge
    pad1 = CONTROL_XS[2] - 0.65
    via_stack(canvas, *square(pad1, y + 1.6, 0.32), MET2, MET1)
    canvas.box(MET2, pad1 - 0.15, 0.0, pad1 + 0.15, y + 1.6)
    return canvas, stage2, stage3, pad1, vbon_x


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
        via_stack(canvas, *square(start_x, level, 0.6), MET3, MET2)
        via_stack(canvas, *square(-near, level, 0.6), MET3, MET2)
        canvas.box(MET3, min(start_x, -near) - 0.3, level - 0.3, max(start_x, -near) + 0.3, level + 0.3)
        top = rows[0][0] + 0.5
        canvas.box(MET2, near - 0.15, y + 2.55, near + 0.15, top)
        canvas.box(MET2, -near - 0.15, level - 0.3, -near + 0.15, top)

    # ground, supplies and band inputs at the bottom edge
    canvas.box(MET2, -0.2, 0.0, 0.2, bodies[0])
    via_stack(canvas, *square(0.0, y - 1.125, 0.32), MET2, MET1)
    for x, name in ((-CONTROL_EDGE + 0.3, "VDD"), (CONTROL_EDGE - 0.3, "VBOFF")):
        level = y + 5.075 if name == "VDD" else y + 6.0
        bottom = LI if name == "VDD" else MET1
        via_stack(canvas, *square(x, level, 0.6), MET3, bottom)
        canvas.box(MET3, x - 0.5, 0.0, x + 0.5, level + 0.3)
        canvas.label(MET3, name, x, 0.5)

    # VBON: both stage 3 nfet sources joined on met3 along the bottom edge
    for x in (vbon_x, -vbon_x):
        via_stack(canvas, *square(x, 0.3, 0.6), MET3, MET2)
    canvas.box(MET3, vbon_x - 0.3, 0.0, -vbon_x + 0.3, 0.6)
    canvas.label(MET3, "VBON", -vbon_x, 0.3)
    canvas.label(MET2, "VSS", 0.0, 0.5)
    canvas.label(MET2, "BAND1", band_x, 0.5)
    canvas.label(MET2, "BAND0", -band_x, 0.5)

    return canvas
