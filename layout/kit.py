# ----------------------------------------------------------------------------
# kit.py    sky130 layers and the device pieces that the layout scripts share
# ----------------------------------------------------------------------------

import math

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
POLYRES = (66, 13)   # high-poly resistor body marker
LICON  = (66, 44)
NPC    = (95, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
RPM    = (86, 20)    # high-poly resistor implant
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
CAPM   = (89, 44)    # MIM top plate over metal 3
MET4   = (71, 20)
TEXT   = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ----------------------------------------------------------------------------
# Dimensions, um
# ----------------------------------------------------------------------------

SD         = 0.29    # source or drain strip, contact plus 0.06 to each gate
ENDCAP     = 0.15    # poly past diffusion on the far side
BAR        = (-0.85, -0.45)   # gate bar, local y
PAD        = -0.65   # gate contact centre, local y
STRIP      = 0.27    # metal 1 on a source or drain strip
COLUMN     = 0.29    # metal 1 from a gate contact
TRACK      = 0.40    # metal 2 track and metal 3 line
PITCH      = 0.90    # track pitch
NEAR       = -1.5    # first track below the gate bar
RING       = 0.60    # guard ring width, tap and metals


def snap(value):
    dbu = round(value * 1000)
    assert dbu % 5 == 0, f"{value} is off the 5 nm grid"
    return dbu


class Canvas:
    """Squares and vias drawn through the box of a drawing or a view of one."""

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.20)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.20)


class Drawing(Canvas):

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)),
                                         snap(max(x1, x2)), snap(max(y1, y2))))

    def label(self, layer, text, x, y):
        self.shapes(TEXT[layer]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def save(self, path):
        self.layout.write(path)


# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

def island_width(fingers, length):
    return fingers * (SD + length) + SD


class Row:
    """Finger arrays in one band. Local y runs from the gate bar (negative)
    through the diffusion (0 to finger) to the far tracks; flip mirrors it.
    kind "n" draws NMOS in the substrate, "p" PMOS in an n-well."""

    def __init__(self, drawing, y_ref, flip=False, finger=5.0, kind="n"):
        self.drawing = drawing
        self.y_ref = y_ref
        self.sign = -1 if flip else 1
        self.finger = finger
        self.kind = kind
        self.x_min, self.x_max = 1e9, -1e9

    def y(self, local):
        return self.y_ref + self.sign * local

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, x1, self.y(y1), x2, self.y(y2))

    def track_y(self, index, far=True):
        return self.finger + 0.8 + PITCH * index if far else NEAR - PITCH * index

    def island(self, x_left, fingers, length, contacted=None):
        """Diffusion with its gates and contacted strips; returns the strip
        centres and the gate spans. contacted names the strips that get
        mcons up to metal 1 (every strip when None)."""
        width = island_width(fingers, length)
        self.box(DIFF, x_left, 0, x_left + width, self.finger)
        self.x_min = min(self.x_min, x_left)
        self.x_max = max(self.x_max, x_left + width)
        gates = []
        for index in range(fingers):
            x = x_left + SD + index * (SD + length)
            self.box(POLY, x, BAR[0], x + length, self.finger + ENDCAP)
            gates.append((x, x + length))
        strips = [x_left + SD / 2 + index * (SD + length) for index in range(fingers + 1)]
        licons = math.floor((self.finger - 0.58) / 0.34 + 1e-6) + 1
        mcons = math.floor((self.finger - 0.68) / 0.36 + 1e-6) + 1
        for number, x in enumerate(strips):
            for index in range(licons):
                self.box(LICON, x - 0.085, 0.205 + 0.34 * index, x + 0.085, 0.375 + 0.34 * index)
            self.box(LI, x - 0.085, 0.125, x + 0.085, self.finger - 0.125)
            if contacted is not None and number not in contacted:
                continue
            for index in range(mcons):
                self.box(MCON, x - 0.085, 0.255 + 0.36 * index, x + 0.085, 0.425 + 0.36 * index)
        return strips, gates

    def strip_to(self, x, track):
        """Metal 1 from a strip to the track at local y, with its via."""
        reach = track + 0.16 if track > 0 else track - 0.16
        start = 0.195 if track > 0 else self.finger - 0.195
        self.box(MET1, x - STRIP / 2, start, x + STRIP / 2, reach)
        self.drawing.via1(x, self.y(track))

    def gate_bar(self, x1, x2):
        self.box(POLY, x1, BAR[0], x2, BAR[1])

    def gate_contact(self, x, column=COLUMN):
        """Poly contact up to a metal 1 pad at the gate bar."""
        self.box(LICON, x - 0.085, PAD - 0.085, x + 0.085, PAD + 0.085)
        self.box(NPC, x - 0.2, PAD - 0.2, x + 0.2, PAD + 0.2)
        self.box(LI, x - 0.165, PAD - 0.165, x + 0.165, PAD + 0.165)
        self.box(MCON, x - 0.085, PAD - 0.085, x + 0.085, PAD + 0.085)
        self.box(MET1, x - column / 2, PAD - 0.225, x + column / 2, PAD + 0.225)

    def gate_to(self, x, track):
        self.gate_contact(x)
        self.box(MET1, x - COLUMN / 2, PAD, x + COLUMN / 2, track - 0.16)
        self.drawing.via1(x, self.y(track))

    def track(self, index, x1, x2, far=True):
        y = self.track_y(index, far)
        self.box(MET2, x1, y - TRACK / 2, x2, y + TRACK / 2)
        return self.y(y)

    def dummy(self, x_left, fingers, length, ring_x):
        """Island with every terminal strapped on metal 1 towards ring_x, where
        the caller ties it to its rail."""
        strips, gates = self.island(x_left, fingers, length)
        self.gate_bar(gates[0][0], gates[-1][1])
        centre = (strips[0] + strips[-1]) / 2
        self.gate_contact(centre)
        self.box(MET1, centre, PAD - 0.225, ring_x, PAD + 0.225)
        for x in strips:
            self.box(MET1, x - STRIP / 2, 0.195, x + STRIP / 2, self.finger + 0.6)
        self.box(MET1, strips[0] - STRIP / 2, self.finger + 0.3, strips[-1] + STRIP / 2, self.finger + 0.6)
        self.box(MET1, centre, self.finger + 0.3, ring_x, self.finger + 0.6)

    def implant(self):
        """Source and drain implant, and for PMOS the n-well around it."""
        implant = NSDM if self.kind == "n" else PSDM
        self.box(implant, self.x_min - 0.125, -0.125, self.x_max + 0.125, self.finger + 0.125)
        if self.kind == "p":
            self.box(NWELL, self.x_min - 0.18, -0.18, self.x_max + 0.18, self.finger + 0.18)


# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

def tap_ring(drawing, x1, y1, x2, y2, implant=PSDM):
    """Tap ring on li and metal 1, RING wide, centred on the rectangle: a p
    tap with PSDM, or an n tap in its own n-well with NSDM."""
    half = RING / 2
    sides = [(x1 - half, y1 - half, x2 + half, y1 + half), (x1 - half, y2 - half, x2 + half, y2 + half),
             (x1 - half, y1 - half, x1 + half, y2 + half), (x2 - half, y1 - half, x2 + half, y2 + half)]
    for box in sides:
        drawing.box(TAP, *box)
        drawing.box(LI, *box)
        drawing.box(MET1, *box)
        drawing.box(implant, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        if implant == NSDM:
            drawing.box(NWELL, box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)

    # contacts along each side, clear of the corners
    points = []
    for index in range(int((x2 - x1 - 1.0) / 0.5)):
        points += [(x1 + 0.75 + 0.5 * index, y) for y in (y1, y2)]
    for index in range(int((y2 - y1 - 1.0) / 0.5)):
        points += [(x, y1 + 0.75 + 0.5 * index) for x in (x1, x2)]
    for x, y in points:
        drawing.square(LICON, x, y, 0.17)
        drawing.square(MCON, x, y, 0.17)


# ----------------------------------------------------------------------------
# Passives, from the layers that Magic's sky130A tech extracts as each device
# ----------------------------------------------------------------------------

class Turned(Canvas):
    """A drawing seen with x and y exchanged, to lay a vertical piece across."""

    def __init__(self, drawing):
        self.drawing = drawing

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, y1, x1, y2, x2)


def resistor(drawing, x, y, width, length, across=False):
    """Vertical sky130_fd_pr__res_high_po centred at x, with its body (POLYRES,
    which Magic extracts as l) from y to y + length and a 2 um slot-contact
    head at each end. Returns the centres of the bottom and top heads, each a
    metal 1 pad of the resistor's width. With across, x and y are exchanged:
    the body runs along x from x to x + length, centred at y."""
    if across:
        heads = resistor(Turned(drawing), y, x, width, length)
        return [(hx, hy) for hy, hx in heads]
    half = width / 2
    bottom, top = y - 2.08, y + length + 2.08
    drawing.box(POLY, x - half, bottom, x + half, top)
    drawing.box(POLYRES, x - half, y, x + half, y + length)
    implant = max(half + 0.2, 0.635)     # rpm.1a, 1.27 um at least
    drawing.box(RPM, x - implant, bottom - 0.2, x + implant, top + 0.2)
    drawing.box(PSDM, x - half - 0.2, bottom - 0.2, x + half + 0.2, top + 0.2)
    drawing.box(NPC, x - half - 0.095, bottom - 0.095, x + half + 0.095, top + 0.095)
    slots = math.floor((width - 0.35) / 0.71 + 1e-6) + 1
    mcons = math.floor((width - 0.29) / 0.36 + 1e-6) + 1
    heads = []
    for end, sign in ((y, -1), (y + length, 1)):
        drawing.box(LI, x - half, end - sign * 0.08, x + half, end + sign * 2.08)
        drawing.box(MET1, x - half + 0.05, end - sign * 0.055, x + half - 0.05, end + sign * 2.05)
        for index in range(slots):
            cx = x + (index - (slots - 1) / 2) * 0.71
            drawing.box(LICON, cx - 0.095, end, cx + 0.095, end + sign * 2.0)
        for column in range(mcons):
            for line in range(6):
                cy = end + sign * (0.095 + 0.36 * line)
                drawing.square(MCON, x + (column - (mcons - 1) / 2) * 0.36, cy, 0.17)
        heads.append((x, end + sign * 1.0))
    return heads


def mim(drawing, x, y, width, length):
    """sky130_fd_pr__cap_mim_m3_1 with its top plate (CAPM, w by l) centred at
    x, y. The top plate is reached on metal 4 through a via 3 array; the
    bottom plate is metal 3 reaching 0.2 um past the top plate all round, and
    the caller joins it on metal 3. Returns the bottom plate's box."""
    hw, hl = width / 2, length / 2
    drawing.box(CAPM, x - hw, y - hl, x + hw, y + hl)
    drawing.box(MET3, x - hw - 0.2, y - hl - 0.2, x + hw + 0.2, y + hl + 0.2)
    drawing.box(MET4, x - hw + 0.195, y - hl + 0.195, x + hw - 0.195, y + hl - 0.195)
    columns = math.floor((width - 0.6 - 0.2) / 0.4 + 1e-6) + 1
    lines = math.floor((length - 0.6 - 0.2) / 0.4 + 1e-6) + 1
    for column in range(columns):
        for line in range(lines):
            drawing.via3(x - (columns - 1) * 0.2 + column * 0.4, y - (lines - 1) * 0.2 + line * 0.4)
    return (x - hw - 0.2, y - hl - 0.2, x + hw + 0.2, y + hl + 0.2)
