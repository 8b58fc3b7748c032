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
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}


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


def contacts(size, space, start, stop, margin):
    """Centres of a row of square cuts between start and stop."""
    length = stop - start - 2 * margin
    count = max(1, int((length + space) // (size + space)))
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2 + size / 2
    return [first + k * (size + space) for k in range(count)]


def cut_column(canvas, layer, size, space, x, y1, y2, margin):
    for y in contacts(size, space, y1, y2, margin):
        canvas.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut_array(canvas, layer, size, space, x1, y1, x2, y2, margin):
    for x in contacts(size, space, x1, x2, margin):
        for y in contacts(size, space, y1, y2, margin):
            canvas.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# vertical stack from li up to a metal, over a rectangle
def via_stack(canvas, x1, y1, x2, y2, top, bottom=LI):
    """Cuts and landing metal from bottom to top, filling the rectangle."""
    order = [LI, MET1, MET2, MET3, MET4]
    cuts = {LI: (MCON, 0.17, 0.19, 0.06), MET1: (VIA1, 0.15, 0.17, 0.085),
            MET2: (VIA2, 0.2, 0.2, 0.085), MET3: (VIA3, 0.2, 0.2, 0.09)}
    for layer in order[order.index(bottom):order.index(top) + 1]:
        canvas.box(layer, x1, y1, x2, y2)
    for layer in order[order.index(bottom):order.index(top)]:
        cut, size, space, margin = cuts[layer]
        cut_array(canvas, cut, size, space, x1, y1, x2, y2, margin)


def nfet(canvas, x0, y0, width, length, gates, contacted=None, implant=NSDM):
    """Row of gate fingers on one diffusion, each region between gates contacted on li.

    gates lists one entry per finger; the caller joins the poly and the regions.
    Returns the x centre of every source or drain region and every gate.
    """
    region = 0.36
    pitch = region + length
    count = len(gates)
    diff_len = count * length + (count + 1) * region
    canvas.box(DIFF, x0, y0, x0 + diff_len, y0 + width)
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x0 + diff_len + 0.125, y0 + width + 0.125)
    regions, fingers = [], []
    for k in range(count + 1):
        xc = x0 + k * pitch + region / 2
        regions.append(xc)
        if contacted is None or contacted[k]:
            cut_column(canvas, LICON, 0.17, 0.17, xc, y0, y0 + width, 0.06)
            # li must pass the end cuts by 0.08 um
            ends = contacts(0.17, 0.17, y0, y0 + width, 0.06)
            canvas.box(LI, xc - 0.085, min(y0 + 0.02, ends[0] - 0.165),
                       xc + 0.085, max(y0 + width - 0.02, ends[-1] + 0.165))
    for k in range(count):
        xg = x0 + region + k * pitch
        fingers.append(xg + length / 2)
    return regions, fingers


def poly_contact(canvas, x, y):
    """Poly pad with a licon, npc and li, centred at (x, y)."""
    canvas.box(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    canvas.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def res_high_po(canvas, x, y, length):
    """0.35 um res_high_po body of the given length, bottom of the body at y.

    Returns the centres of its two heads' contact on li.
    """
    head = 2.16
    canvas.box(POLY, x - 0.175, y - head, x + 0.175, y + length + head)
    canvas.box(RES_MARK, x - 0.175, y, x + 0.175, y + length)
    canvas.box(NPC, x - 0.27, y - head - 0.095, x + 0.27, y + length + head + 0.095)
    canvas.box(RPM, x - 0.635, y - head - 0.2, x + 0.635, y + length + head + 0.2)
    canvas.box(PSDM, x - 0.3, y - head - 0.11, x + 0.3, y + length + head + 0.11)
    for y1 in (y - 2.08, y + length + 0.08):
        canvas.box(LICON, x - 0.095, y1, x + 0.095, y1 + 2.0)
        canvas.box(LI, x - 0.175, y1 - 0.08, x + 0.175, y1 + 2.08)
    return (x, y - 1.08), (x, y + length + 1.08)


def mim(canvas, x, y, side):
    """cap_mim_m3_1 of side x side um, lower left of the top plate at (x, y).

    The bottom plate (met3) reaches 1.7 um to the right for its met4 contact column.
    Returns the top plate box and the bottom contact box on met4.
    """
    canvas.box(CAPM, x, y, x + side, y + side)
    canvas.box(MET3, x - 0.2, y - 0.2, x + side + 1.7, y + side + 0.2)
    canvas.box(MET4, x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    cut_array(canvas, VIA3, 0.2, 0.2, x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2, 0.15)
    bottom = (x + side + 1.1, y - 0.1, x + side + 1.6, y + side + 0.1)
    canvas.box(MET4, *bottom)
    cut_array(canvas, VIA3, 0.2, 0.2, bottom[0], bottom[1] + 0.2, bottom[2], bottom[3] - 0.2, 0.09)
    return (x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2), bottom


def ptap(canvas, x1, y1, x2, y2):
    """Substrate tap strip on li."""
    canvas.box(TAP, x1, y1, x2, y2)
    canvas.box(PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 >= y2 - y1:
        yc = (y1 + y2) / 2
        for x in contacts(0.17, 0.17, x1, x2, 0.12):
            canvas.box(LICON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    else:
        xc = (x1 + x2) / 2
        cut_column(canvas, LICON, 0.17, 0.17, xc, y1, y2, 0.12)
    canvas.box(LI, x1, y1, x2, y2)


def pfet(canvas, x0, y0, width, length, gates, contacted=None):
    """nfet() on p+ diffusion; the caller draws the nwell and its ntap."""
    return nfet(canvas, x0, y0, width, length, gates, contacted, implant=PSDM)

def ntap(canvas, x1, y1, x2, y2):
    """Nwell tap strip on li; the caller's nwell must enclose it by 0.18 um."""
    canvas.box(TAP, x1, y1, x2, y2)
    canvas.box(NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 >= y2 - y1:
        yc = (y1 + y2) / 2
        for x in contacts(0.17, 0.17, x1, x2, 0.12):
            canvas.box(LICON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    else:
        cut_column(canvas, LICON, 0.17, 0.17, (x1 + x2) / 2, y1, y2, 0.12)
    canvas.box(LI, x1, y1, x2, y2)

MET5 = (72, 20)
VIA4 = (71, 44)
LABELS[MET5] = (72, 5)


def via4_array(canvas, x1, y1, x2, y2):
    """via4 cuts over a met4 and met5 overlap, with both enclosures kept."""
    cut_array(canvas, VIA4, 0.8, 0.8, x1, y1, x2, y2, 0.32)


def res_high_po_h(canvas, x, y, length):
    """res_high_po() lying along x, body from x to x + length, centred on y.

    Returns the left and right contact centres on li.
    """
    head = 2.16
    canvas.box(POLY, x - head, y - 0.175, x + length + head, y + 0.175)
    canvas.box(RES_MARK, x, y - 0.175, x + length, y + 0.175)
    canvas.box(NPC, x - head - 0.095, y - 0.27, x + length + head + 0.095, y + 0.27)
    canvas.box(RPM, x - head - 0.2, y - 0.635, x + length + head + 0.2, y + 0.635)
    canvas.box(PSDM, x - head - 0.11, y - 0.3, x + length + head + 0.11, y + 0.3)
    for x1 in (x - 2.08, x + length + 0.08):
        canvas.box(LICON, x1, y - 0.095, x1 + 2.0, y + 0.095)
        canvas.box(LI, x1 - 0.08, y - 0.175, x1 + 2.08, y + 0.175)
    return (x - 1.08, y), (x + length + 1.08, y)


def mim_plate(canvas, x, y, side, column=None, cuts=None):
    """cap_mim_m3_1 with an optional bottom-plate met4 column ('left' or 'right').

    The column is 1.4 um wide, enough for via4 from above. Without a column the caller
    draws the bottom plate's met3, which must enclose the capm by 0.2 um. Returns the top
    plate's met4 box and the column's box.
    """
    canvas.box(CAPM, x, y, x + side, y + side)
    top = (x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    canvas.box(MET4, *top)
    # Magic splits a via3 array that a via4 array sits on, so cuts (a box) keeps them apart
    cut_array(canvas, VIA3, 0.2, 0.2, *(cuts or top), 0.15)
    if column is None:
        return top, None
    if column == "right":
        strip = (x + side + 1.2, y - 0.2, x + side + 2.6, y + side + 0.2)
        canvas.box(MET3, x - 0.2, y - 0.2, strip[2] + 0.1, y + side + 0.2)
    else:
        strip = (x - 2.6, y - 0.2, x - 1.2, y + side + 0.2)
        canvas.box(MET3, strip[0] - 0.1, y - 0.2, x + side + 0.2, y + side + 0.2)
    canvas.box(MET4, *strip)
    cut_array(canvas, VIA3, 0.2, 0.2, *strip, 0.09)
    return top, strip


def nfet_row(canvas, x0, y0, width, length, regions, implant=NSDM):
    """Gate fingers on one diffusion, between source or drain regions of the given widths.

    regions lists one width per region, one more than the fingers; each region is
    contacted on li, with a cut array where it is wide. Returns the x span of every
    region and the x centre of every finger.
    """
    count = len(regions) - 1
    diff_len = sum(regions) + count * length
    canvas.box(DIFF, x0, y0, x0 + diff_len, y0 + width)
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x0 + diff_len + 0.125, y0 + width + 0.125)
    spans, fingers = [], []
    ends = contacts(0.17, 0.17, y0, y0 + width, 0.06)
    x = x0
    for k, size in enumerate(regions):
        spans.append((x, x + size))
        columns = contacts(0.17, 0.17, x, x + size, 0.06)
        for xc in columns:
            cut_column(canvas, LICON, 0.17, 0.17, xc, y0, y0 + width, 0.06)
        canvas.box(LI, columns[0] - 0.085, min(y0 + 0.02, ends[0] - 0.165),
                   columns[-1] + 0.085, max(y0 + width - 0.02, ends[-1] + 0.165))
        x += size
        if k < count:
            fingers.append(x + length / 2)
            x += length
    return spans, fingers


def ptap_ring(canvas, x1, y1, x2, y2, width):
    """ptap guard ring on li and met1, its outer edge on the given box."""
    for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)):
        ptap(canvas, *box)
        canvas.box(MET1, *box)
        cut_array(canvas, MCON, 0.17, 0.19, *box, 0.165)
