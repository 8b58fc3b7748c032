# SKY130 primitives for the cell scripts, in microns on the 5 nm grid
import klayout.db as db


# layers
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
BOUNDARY = (235, 4)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# cut size and spacing
CUTS = {LICON: (0.17, 0.17), MCON: (0.17, 0.19), VIA1: (0.15, 0.17), VIA2: (0.2, 0.2),
        VIA3: (0.2, 0.2), VIA4: (0.8, 0.8)}

# metals of a via stack, each with the cut to the next one up and that cut's enclosure
STACK = [LI, MET1, MET2, MET3, MET4]
STACK_CUTS = {LI: (MCON, 0.06), MET1: (VIA1, 0.085), MET2: (VIA2, 0.085), MET3: (VIA3, 0.09)}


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


def square(x, y, side):
    return (x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def vline(canvas, layer, x, y1, y2, width):
    canvas.box(layer, x - width / 2, y1, x + width / 2, y2)


def hline(canvas, layer, y, x1, x2, width):
    canvas.box(layer, x1, y - width / 2, x2, y + width / 2)


# cuts
def cut_centres(layer, start, stop, margin, pitch=None):
    """Centres of as many cuts as fit between start and stop, margin inside each end.

    pitch (size, space) replaces the layer's own, for slots such as a wide resistor's heads.
    """
    size, space = pitch or CUTS[layer]
    length = stop - start - 2 * margin
    count = max(1, int((length + space) // (size + space)))
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2 + size / 2
    return [first + k * (size + space) for k in range(count)]


def cut(canvas, layer, x, y):
    half = CUTS[layer][0] / 2
    canvas.box(layer, x - half, y - half, x + half, y + half)


def cut_column(canvas, layer, x, y1, y2, margin):
    for y in cut_centres(layer, y1, y2, margin):
        cut(canvas, layer, x, y)


def cut_row(canvas, layer, x1, x2, y, margin):
    for x in cut_centres(layer, x1, x2, margin):
        cut(canvas, layer, x, y)


def cut_array(canvas, layer, x1, y1, x2, y2, margin):
    for x in cut_centres(layer, x1, x2, margin):
        cut_column(canvas, layer, x, y1, y2, margin)


def via_stack(canvas, x1, y1, x2, y2, top, bottom=LI, landing=True):
    """Every metal from bottom to top over the box, joined by cut arrays.

    With landing=False the bottom metal is left to the caller, for a via onto li that is
    already drawn.
    """
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for layer in layers[0 if landing else 1:]:
        canvas.box(layer, x1, y1, x2, y2)
    for layer in layers[:-1]:
        cut_layer, margin = STACK_CUTS[layer]
        cut_array(canvas, cut_layer, x1, y1, x2, y2, margin)


def via4_array(canvas, x1, y1, x2, y2):
    """via4 cuts over a met4 and met5 overlap, with both enclosures kept."""
    cut_array(canvas, VIA4, x1, y1, x2, y2, 0.32)


# transistors
def nfet_row(canvas, x0, y0, width, length, regions, implant=NSDM):
    """Gate fingers on one diffusion, between source or drain regions of the given widths.

    regions lists one width per region, one more than the fingers. Every region is
    contacted on li, with several licon columns where it is wide. The caller draws the
    poly. Returns the x span of every region and the x centre of every finger.
    """
    count = len(regions) - 1
    diff_len = sum(regions) + count * length
    canvas.box(DIFF, x0, y0, x0 + diff_len, y0 + width)
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x0 + diff_len + 0.125, y0 + width + 0.125)
    spans, fingers = [], []
    ends = cut_centres(LICON, y0, y0 + width, 0.06)
    x = x0
    for k, size in enumerate(regions):
        spans.append((x, x + size))
        columns = cut_centres(LICON, x, x + size, 0.06)
        for xc in columns:
            cut_column(canvas, LICON, xc, y0, y0 + width, 0.06)
        # li must pass the end cuts by 0.08 um
        canvas.box(LI, columns[0] - 0.085, min(y0 + 0.02, ends[0] - 0.165),
                   columns[-1] + 0.085, max(y0 + width - 0.02, ends[-1] + 0.165))
        x += size
        if k < count:
            fingers.append(x + length / 2)
            x += length
    return spans, fingers


def nfet(canvas, x0, y0, width, length, fingers, implant=NSDM):
    """nfet_row() with 0.36 um regions. Returns the x centre of every region and finger."""
    _, centres = nfet_row(canvas, x0, y0, width, length, [0.36] * (fingers + 1), implant)
    return [x0 + k * (0.36 + length) + 0.18 for k in range(fingers + 1)], centres


def pfet(canvas, x0, y0, width, length, fingers):
    """nfet() on p+ diffusion. The caller draws the nwell and its tap."""
    return nfet(canvas, x0, y0, width, length, fingers, implant=PSDM)


def poly_contact(canvas, x, y):
    """Poly pad with a licon, npc and li, centred at (x, y)."""
    canvas.box(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    cut(canvas, LICON, x, y)
    canvas.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def gate_bar(canvas, gates, contacts, y0, width):
    """Gate fingers of a row at y0 joined by a poly bar under it, contacted on li at contacts."""
    for xg in gates:
        canvas.box(POLY, xg - 0.075, y0 - 0.35, xg + 0.075, y0 + width + 0.13)
    canvas.box(POLY, gates[0] - 0.075, y0 - 0.75, gates[-1] + 0.075, y0 - 0.35)
    for x in contacts:
        poly_contact(canvas, x, y0 - 0.55)
        canvas.box(LI, x - 0.165, y0 - 0.715, x + 0.165, y0 - 0.385)
        cut(canvas, MCON, x, y0 - 0.55)


# taps
def tap(canvas, x1, y1, x2, y2, implant=PSDM, margin=None):
    """Tap strip on li, PSDM on the substrate or NSDM in an nwell.

    An nwell must enclose an n tap by 0.18 um. With a margin, met1 covers the strip and
    joins it through mcon kept that far inside.
    """
    canvas.box(TAP, x1, y1, x2, y2)
    canvas.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 >= y2 - y1:
        cut_row(canvas, LICON, x1, x2, (y1 + y2) / 2, 0.12)
    else:
        cut_column(canvas, LICON, (x1 + x2) / 2, y1, y2, 0.12)
    canvas.box(LI, x1, y1, x2, y2)
    if margin is not None:
        canvas.box(MET1, x1, y1, x2, y2)
        cut_array(canvas, MCON, x1, y1, x2, y2, margin)


def tap_ring(canvas, x1, y1, x2, y2, width, margin=0.165):
    """Substrate guard ring on li and met1, its outer edge on the given box."""
    for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)):
        tap(canvas, *box, margin=margin)


# passives
def res_high_po(canvas, x, y, length, horizontal=False):
    """0.35 um res_high_po whose body runs up from (x, y), or right from it if horizontal.

    Returns the centres of its two heads' contacts on li, the low end first.
    """
    centre, start = (y, x) if horizontal else (x, y)
    end = start + length
    head = 2.16

    def strip(layer, half, low, high):
        if horizontal:
            canvas.box(layer, low, centre - half, high, centre + half)
        else:
            canvas.box(layer, centre - half, low, centre + half, high)

    strip(POLY, 0.175, start - head, end + head)
    strip(RES_MARK, 0.175, start, end)
    strip(NPC, 0.27, start - head - 0.095, end + head + 0.095)
    strip(RPM, 0.635, start - head - 0.2, end + head + 0.2)
    strip(PSDM, 0.3, start - head - 0.11, end + head + 0.11)
    for low in (start - 2.08, end + 0.08):
        strip(LICON, 0.095, low, low + 2.0)
        strip(LI, 0.175, low - 0.08, low + 2.08)
    heads = (start - 1.08, end + 1.08)
    return tuple((h, centre) if horizontal else (centre, h) for h in heads)


def res_high_po_wide(canvas, x, y, width, length):
    """res_high_po wider than 0.35 um, centred on x, body from y to y + length, heads as the kit
    draws them.

    Returns the bottom and the top head's met1 box.
    """
    head = 2.08
    half = width / 2
    canvas.box(POLY, x - half, y - head, x + half, y + length + head)
    canvas.box(RES_MARK, x - half, y, x + half, y + length)
    canvas.box(NPC, x - half - 0.095, y - head - 0.095, x + half + 0.095, y + length + head + 0.095)
    canvas.box(RPM, x - half - 0.2, y - head - 0.2, x + half + 0.2, y + length + head + 0.2)
    canvas.box(PSDM, x - half - 0.11, y - head - 0.11, x + half + 0.11, y + length + head + 0.11)
    heads = []
    for y1 in (y - 2.0, y + length):
        for xc in cut_centres(LICON, x - half, x + half, 0.19, pitch=(0.19, 0.52)):
            canvas.box(LICON, xc - 0.095, y1, xc + 0.095, y1 + 2.0)
        canvas.box(LI, x - half, y1 - 0.08, x + half, y1 + 2.08)
        canvas.box(MET1, x - half + 0.02, y1 - 0.025, x + half - 0.02, y1 + 2.02)
        cut_array(canvas, MCON, x - half, y1 - 0.08, x + half, y1 + 2.08, 0.06)
        heads.append((x - half + 0.02, y1 - 0.025, x + half - 0.02, y1 + 2.02))
    return heads


def mim(canvas, x, y, side, column=None, cuts=None, narrow=False):
    """cap_mim_m3_1 of side x side um, lower left of the capm at (x, y).

    column ("left" or "right") adds the bottom plate's met3 and a met4 column on that side
    for its contact, 1.4 um wide to take via4 from above, or 0.5 um if narrow. Without a
    column the caller draws the met3, which must enclose the capm by 0.2 um. Returns the
    top plate's met4 box and the column's box.
    """
    canvas.box(CAPM, x, y, x + side, y + side)
    top = (x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    canvas.box(MET4, *top)
    # Magic splits a via3 array that a via4 array sits on, so cuts (a box) keeps them apart
    cut_array(canvas, VIA3, *(cuts or top), 0.15)
    if column is None:
        return top, None

    # gap to the capm, width, overhang past it, via3 kept back from the ends
    gap, width, overhang, inset = (1.1, 0.5, 0.1, 0.2) if narrow else (1.2, 1.4, 0.2, 0.0)
    if column == "right":
        strip = (x + side + gap, y - overhang, x + side + gap + width, y + side + overhang)
        canvas.box(MET3, x - 0.2, y - 0.2, strip[2] + 0.1, y + side + 0.2)
    else:
        strip = (x - gap - width, y - overhang, x - gap, y + side + overhang)
        canvas.box(MET3, strip[0] - 0.1, y - 0.2, x + side + 0.2, y + side + 0.2)
    canvas.box(MET4, *strip)
    cut_array(canvas, VIA3, strip[0], strip[1] + inset, strip[2], strip[3] - inset, 0.09)
    return top, strip


def mim_array(canvas, x0, y0, columns, rows, side, pitch):
    """Narrow-column MIMs on one met3 sheet, their met4 columns joined. Returns the sheet."""
    top_row = y0 + (rows - 1) * pitch
    for column in range(columns):
        x = x0 + column * pitch
        strips = [mim(canvas, x, y0 + row * pitch, side, "right", narrow=True)[1] for row in range(rows)]
        canvas.box(MET4, strips[0][0], strips[0][1], strips[0][2], top_row + side + 0.1)
    sheet = (x0 - 0.2, y0 - 0.2, x0 + (columns - 1) * pitch + side + 1.7, top_row + side + 0.2)
    canvas.box(MET3, *sheet)
    return sheet
