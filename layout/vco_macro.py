# vco_macro: core, buffer, tank routes, the inductor's site and pads; writes every drawn cell
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (BOUNDARY, Canvas, MET2, MET3, MET4, MET5, hline, via4_array,  # noqa: E402
                 via_stack, vline)
from vco_buffer import draw_vco_buffer  # noqa: E402
from vco_core import MET5_OHMS, draw  # noqa: E402

CELLS = ("vco_pair", "vco_varactor", "vco_bank", "vco_tail", "vco_bias", "vco_core", "vco_buffer",
         "vco_macro")

# The inductor's site is drawn on the met4 and met5 fill-block layers, which keep fill out and
# which Magic writes into the LEF as obstructions on met4 and met5.
SITE_BLOCK = ((112, 4), (117, 4))

# Everything below is placed in the core's own frame and shifted at the end, so that the
# macro's lower left corner is the origin.
CORE_LEFT = -173.9
CORE_BOTTOM = -10.0
PLANE = (1.0, 44.9)
PLANE_BOTTOM = 12.0
PLANE_TOP = 190.7

# buffer under the core, a channel for the pins between them
BUFFER_TOP = -24.0
BUFFER_HEIGHT = 45.7
BUFFER_Y = BUFFER_TOP - BUFFER_HEIGHT
BUFFER_HALF = 47.0
BUFFER_PAD = (29.5, 37.5)
BOTTOM = BUFFER_Y - 5.0

# channel tracks on met3, from the core down
VBB_TRACK = -12.0
BAND_TRACK = -14.5
ISS_EN_TRACK = -17.5
IREF_TRACK = -20.5

# core pins on its bottom edge, and where they leave the macro
IREF_X = -96.4
ISS_1_EN_X = -87.98
ISS_EN_X = -70.78
VTUNE_X = -48.4
BAND_X = 2.04
VBB_X = 30.0
BAND1_EXIT = -56.0
BAND0_EXIT = 60.0
VBB_DOWN = 52.0
VBIAS_X = -16.0
BUFFER_EN_X = 16.0
OUT_X = 2.0

# supplies: the core's met4 strips, and the buffer's at its bottom edge reaching met4 landing
# pads beside it (in the buffer's frame), from which met5 drops rise to the core's strips
CORE_VSS = (-3.5, -1.0)
CORE_VDD = (-7.0, -4.5)
BUFFER_VBB = (0.2, 0.7)
SUPPLY_DROPS = (
    # landing pad, met4 from the buffer's strip, the core's strip
    ((-54.0, -0.6, -50.0, 1.9), (-54.0, 0.9, -47.0, 1.9), CORE_VSS),
    ((62.0, 2.2, 66.0, 4.4), (46.5, 2.2, 66.0, 4.4), CORE_VDD),
)

# inductor site above the core, pads on the tank planes below it, the centre tap above it
PAD_TOP = 216.0
PAD = 20.0
SITE = (-125.0, 220.0, 125.0, 470.0)
CENTRE_PAD = (-10.0, 474.0, 10.0, 494.0)
TRUNK = (330.0, 350.0)
STRAP = (474.0, 494.0)
TOP = CENTRE_PAD[3]

# The centre tap carries the whole tail current, and its drop when the core turns on reaches
# VBV through the varactors' coupling MIMs, so its route is met4 and met5 in parallel.
MET4_OHMS = 0.047
PARALLEL_OHMS = 1.0 / (1.0 / MET4_OHMS + 1.0 / MET5_OHMS)


class Shifted:
    """The macro's canvas, drawn in the core's frame."""

    def __init__(self, canvas, dx, dy):
        self.canvas, self.dx, self.dy = canvas, dx, dy

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1 + self.dx, y1 + self.dy, x2 + self.dx, y2 + self.dy)

    def label(self, layer, text, x, y):
        self.canvas.label(layer, text, x + self.dx, y + self.dy)

    def place(self, child, x, y):
        self.canvas.place(child, x + self.dx, y + self.dy)


def draw_vco_macro(layout):
    core, core_route = draw(layout)
    buffer = draw_vco_buffer(layout)
    canvas = Canvas(layout, "vco_macro")
    macro = Shifted(canvas, -CORE_LEFT, -BOTTOM)
    macro.place(core, 0.0, 0.0)
    macro.place(buffer, 0.0, BUFFER_Y)

    # tank planes up to the landing pads, and down to the buffer's inputs
    for sign, name in ((-1, "INDP"), (1, "INDN")):
        x1, x2 = sorted((sign * PLANE[0], sign * PLANE[1]))
        macro.box(MET5, x1, PLANE_TOP - 1.0, x2, PAD_TOP)
        macro.label(MET5, name, (x1 + x2) / 2, PAD_TOP - PAD / 2)
        pad = sorted((sign * BUFFER_PAD[0], sign * BUFFER_PAD[1]))
        macro.box(MET5, pad[0], BUFFER_TOP - 2.0, pad[1], PLANE_BOTTOM + 10.0)
    pad_route = MET5_OHMS * (PAD_TOP - PAD / 2 - PLANE_TOP) / (PLANE[1] - PLANE[0])

    # inductor site
    for layer in SITE_BLOCK:
        macro.box(layer, *SITE)

    # centre tap: VDD from the core's strip up the right side and over the site
    macro.box(MET4, 320.0, CORE_VDD[0], TRUNK[1], CORE_VDD[1])
    for layer in (MET4, MET5):
        macro.box(layer, TRUNK[0], CORE_VDD[0], TRUNK[1], STRAP[1])
        macro.box(layer, CENTRE_PAD[0], STRAP[0], TRUNK[1], STRAP[1])
    for x1, y1, x2, y2 in ((TRUNK[0], CORE_VDD[0], TRUNK[1], CORE_VDD[1]),
                           (TRUNK[0], STRAP[0], TRUNK[1], STRAP[1]), CENTRE_PAD):
        via4_array(macro, x1, y1, x2, y2)
    macro.label(MET5, "VDD", 0.0, (CENTRE_PAD[1] + CENTRE_PAD[3]) / 2)
    trunk = (STRAP[1] - CORE_VDD[0]) / (TRUNK[1] - TRUNK[0])
    strap = (TRUNK[1] - 0.0) / (STRAP[1] - STRAP[0])
    centre_route = PARALLEL_OHMS * (trunk + strap)

    # pins that run straight down past the buffer
    for name, x in (("IREF", IREF_X), ("ISS_1_EN", ISS_1_EN_X), ("ISS_EN", ISS_EN_X),
                    ("VTUNE", VTUNE_X)):
        vline(macro, MET2, x, BOTTOM, CORE_BOTTOM + 0.5, 1.0)
        macro.label(MET2, name, x, BOTTOM + 0.5)

    # IREF and ISS_EN also bias and enable the buffer
    for x, track, pin in ((IREF_X, IREF_TRACK, VBIAS_X), (ISS_EN_X, ISS_EN_TRACK, BUFFER_EN_X)):
        via_stack(macro, x - 0.5, track - 0.5, x + 0.5, track + 0.5, MET3, MET2)
        hline(macro, MET3, track, min(x, pin) - 0.5, max(x, pin) + 0.5, 1.0)
        vline(macro, MET3, pin, BUFFER_TOP - 1.0, track + 0.5, 1.0)

    # band bits round the buffer, BAND1 to the left and BAND0 to the right
    for name, x, exit in (("BAND1", -BAND_X, BAND1_EXIT), ("BAND0", BAND_X, BAND0_EXIT)):
        vline(macro, MET2, x, BAND_TRACK - 0.5, CORE_BOTTOM + 0.5, 0.5)
        via_stack(macro, x - 0.25, BAND_TRACK - 0.5, x + 0.25, BAND_TRACK + 0.5, MET3, MET2)
        hline(macro, MET3, BAND_TRACK, min(x, exit) - 0.5, max(x, exit) + 0.5, 1.0)
        via_stack(macro, exit - 0.5, BAND_TRACK - 0.5, exit + 0.5, BAND_TRACK + 0.5, MET3, MET2)
        vline(macro, MET2, exit, BOTTOM, BAND_TRACK + 0.5, 1.0)
        macro.label(MET2, name, exit, BOTTOM + 0.5)

    # VBB from the core's bias to the buffer's bar, down its right side
    vline(macro, MET3, VBB_X, VBB_TRACK - 0.5, CORE_BOTTOM + 0.5, 1.0)
    hline(macro, MET3, VBB_TRACK, VBB_X - 0.5, VBB_DOWN + 0.5, 1.0)
    via_stack(macro, VBB_DOWN - 0.5, VBB_TRACK - 0.5, VBB_DOWN + 0.5, VBB_TRACK + 0.5, MET3, MET2)
    bar = [BUFFER_Y + y for y in BUFFER_VBB]
    vline(macro, MET2, VBB_DOWN, bar[0], VBB_TRACK + 0.5, 1.0)
    macro.box(MET2, BUFFER_HALF - 0.5, bar[0], VBB_DOWN, bar[1])

    # outputs
    for name, x in (("OUTN", -OUT_X), ("OUTP", OUT_X)):
        vline(macro, MET3, x, BOTTOM, BUFFER_Y + 1.0, 1.0)
        macro.label(MET3, name, x, BOTTOM + 0.5)

    # buffer supplies
    for (x1, y1, x2, y2), (rx1, ry1, rx2, ry2), core_strip in SUPPLY_DROPS:
        low, high = BUFFER_Y + y1, BUFFER_Y + y2
        macro.box(MET4, rx1, BUFFER_Y + ry1, rx2, BUFFER_Y + ry2)
        macro.box(MET4, x1, low, x2, high)
        via4_array(macro, x1, low, x2, high)
        macro.box(MET5, x1, low, x2, core_strip[1])
        via4_array(macro, x1, core_strip[0], x2, core_strip[1])

    # supply pins on the core's strips at the macro's left edge
    macro.label(MET4, "VSS", CORE_LEFT + 3.0, sum(CORE_VSS) / 2)
    macro.label(MET4, "VDD", CORE_LEFT + 3.0, sum(CORE_VDD) / 2)

    macro.box(BOUNDARY, CORE_LEFT, BOTTOM, TRUNK[1], TOP)
    return canvas, core_route + pad_route, centre_route


def picture(path, gds, width, height):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()

    # the cell outlines would hatch over everything
    layer = view.begin_layers()
    while not layer.at_end():
        if (layer.current().source_layer, layer.current().source_datatype) == BOUNDARY:
            properties = layer.current().dup()
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(path, width, height)


def main(out, images):
    layout = db.Layout()
    layout.dbu = 0.001
    macro, tank_route, centre_route = draw_vco_macro(layout)
    os.makedirs(out, exist_ok=True)
    for name in CELLS:
        options = db.SaveLayoutOptions()
        options.add_cell(layout.cell(name).cell_index())
        layout.write(os.path.join(out, f"{name}.gds"), options)
    with open(os.path.join(out, "tank_route.spice"), "w") as handle:
        handle.write("* tank route resistance a side, from the core's met5 planes to the landing"
                     " pads, and the centre tap's\n* route from VDD; written by"
                     " layout/vco_macro.py\n")
        handle.write(f".param tank_route={tank_route:.4f}\n")
        handle.write(f".param centre_route={centre_route:.4f}\n")
    if images:
        picture(os.path.join(images, "vco_macro.png"), os.path.join(out, "vco_macro.gds"), 700, 760)
        picture(os.path.join(images, "vco_core.png"), os.path.join(out, "vco_core.gds"), 900, 420)
    width, height = (value / 1000 for value in (macro.cell.bbox().width(), macro.cell.bbox().height()))
    print(f"vco_macro {width:.1f} x {height:.1f} um, tank route {tank_route:.4f} ohm a side, "
          f"centre tap route {centre_route:.4f} ohm")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2] if len(sys.argv) > 2 else None)
