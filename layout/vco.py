# ----------------------------------------------------------------------------
# vco.py    drawn eight-phase ring VCO, klayout.db script
# ----------------------------------------------------------------------------

import sys

from kit import LI, LICON, MCON, MET1, MET2, MET3, MET4, PSDM, TAP, VIA1, VIA2, VIA3, Drawing, mim, resistor

# ----------------------------------------------------------------------------
# Floor plan, um. The ring sits on the row axis y = 0 nearest the mixer
# (left), the control path beside it (right), and the LO rounding chain of
# each half of the ring above and below it, mirrored about the axis.
# ----------------------------------------------------------------------------

RING_REGION    = (-25.0, -75.0, 25.0, 75.0)    # ring, its rail strap and the LO resistors
CONTROL_REGION = (30.0, -75.0, 160.0, 75.0)    # V-to-I, reference, floor and rail mirrors
LO_TOP         = (-25.0, 78.0, 160.0, 118.0)   # MIM capacitors and pull-ups of lo0 to lo3
LO_BOTTOM      = (-25.0, -118.0, 160.0, -78.0) # the same for lo4 to lo7, mirrored
LO_X           = [-4.5, -1.5, 1.5, 4.5]        # lo k and lo k+4 leave the resistors here
LO_Y           = 75.0                          # at y = +LO_Y (lo0 to lo3) and -LO_Y (lo4 to lo7)
RAIL_JOIN      = (25.0, 30.0, 2.0)             # vring strap on metal 3 from x 25 to 30, half width


# ----------------------------------------------------------------------------
# Ring, its rail strap and the LO rounding resistors
# ----------------------------------------------------------------------------

def ring(drawing):
    """Returns {"vdd": [...], "vss": [...]}: metal 2 straps (x1, y1, x2, y2)
    that the cell's rails join."""
    return {"vdd": [], "vss": []}


# ----------------------------------------------------------------------------
# Control path
# ----------------------------------------------------------------------------

def control(drawing):
    """Returns {"vdd": [...], "vss": [...]} as ring() does."""
    return {"vdd": [], "vss": []}


# ----------------------------------------------------------------------------
# LO capacitors, pull-ups and LO bus
# ----------------------------------------------------------------------------

# Upper half in its own coordinates; the lower half is its mirror image, with
# every phase four on. Bus slots from the outside in: vss, open, the dummy
# beside the first phase, four phases, the dummy beside the last, open, vss.
# The track pitch is half the capacitor pitch plus the bus pitch, which gives
# every LO line the same length (139.7 um) from its capacitor to its port.
CAP_X      = [-15.5 + 6.2 * index for index in range(6)]   # dummy, cf0 to cf3, dummy
CAP_Y      = 83.3
PLATE      = (80.6, 86.0)      # merged bottom plates, y
ARRIVAL_Y  = 79.0              # metal 2 to metal 4 step below each capacitor
TRACK_Y    = [99.8 - 3.5 * index for index in range(4)]
SHIELD_Y   = 103.3             # vss above the top track; the plates lie below the bottom one
PULL_UP_Y  = [116.0 - 2.2 * index for index in range(6)]   # in CAP_X order
SLOT_X     = [-32.9 + 0.8 * slot for slot in range(10)]
PORT_Y     = [0.8 * (9 - slot) for slot in range(10)]
EDGE_X     = -40.0
PARTNER    = {2: 6, 7: 3}      # dummy slot, and the slot in the other half that it joins
DUMMY      = {1:  {2: (-38.9, 56.05), 7: (-37.3, 53.2)},  # join x and length, per half
              -1: {2: (-38.1, 53.2),  7: (-36.5, 56.05)}}
VDD_X      = 129.0
RIGHT_X    = 160.0
TAP_Y      = 117.4


class Mirrored:
    """The drawing seen upside down when sign is -1."""

    def __init__(self, drawing, sign):
        self.drawing = drawing
        self.sign = sign

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, x1, self.sign * y1, x2, self.sign * y2)

    def square(self, layer, x, y, size):
        self.drawing.square(layer, x, self.sign * y, size)

    def label(self, layer, text, x, y):
        self.drawing.label(layer, text, x, self.sign * y)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.20)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.20)


def riser(view, x, y, lowest):
    """Vias from metal `lowest` up to metal 4, each level 0.45 um west of the
    one above, ending at x."""
    vias = {1: view.via1, 2: view.via2, 3: view.via3}
    spots = {level: x - 0.45 * (3 - level) for level in range(lowest, 4)}
    for level, spot in spots.items():
        vias[level](spot, y)
    pads = {1: (MET1, 0.16), 2: (MET2, 0.2), 3: (MET3, 0.3), 4: (MET4, 0.3)}
    for level in range(lowest, 5):
        layer, half = pads[level]
        near = [spots[via] for via in (level - 1, level) if via in spots]
        view.box(layer, min(near) - 0.25, y - half, max(near) + 0.25, y + half)


def lo_half(view, sign):
    first = 0 if sign > 0 else 4
    phases = [first + index for index in range(4)]
    vss, vdd = [], []

    # capacitors on one vss plate
    for x in CAP_X:
        mim(view, x, CAP_Y, 5.0, 5.0)
    view.box(MET3, CAP_X[0] - 2.7, PLATE[0], CAP_X[-1] + 2.7, PLATE[1])
    view.box(MET2, -25.0, PLATE[0], CAP_X[-1] + 2.7, PLATE[1])
    vss.append((-25.0, PLATE[0], CAP_X[-1] + 2.7, PLATE[1]))
    for left, right in zip(CAP_X, CAP_X[1:]):
        for index in range(5):
            view.via2((left + right) / 2, PLATE[0] + 0.7 + index)
    for x in (CAP_X[0], CAP_X[-1]):
        view.box(MET4, x - 0.2, CAP_Y, x + 0.2, PLATE[1] + 0.75)
        view.box(MET3, x - 0.3, PLATE[1] - 0.1, x + 0.3, PLATE[1] + 0.8)
        view.via3(x, PLATE[1] + 0.45)

    # pull-ups in a staircase, so that no riser crosses a body
    heads = [resistor(view, x + 1.0, y, 0.35, 108.0, across=True) for x, y in zip(CAP_X, PULL_UP_Y)]
    for index, ((west_x, west_y), (east_x, east_y)) in enumerate(heads):
        view.box(MET1, east_x - 0.25, east_y - 0.16, east_x + 0.25, east_y + 0.16)
        view.via1(east_x, east_y)
        if index in (0, len(heads) - 1):
            view.box(MET1, west_x - 0.25, west_y - 0.16, west_x + 0.25, west_y + 0.16)
            view.via1(west_x, west_y)
        else:
            view.box(MET2, east_x - 0.3, east_y - 0.2, VDD_X + 1.0, east_y + 0.2)

    # dummy pull-ups to vss
    (west_x, west_y), (east_x, east_y) = heads[0]
    for x in (west_x, east_x):
        view.box(MET2, x - 0.2, west_y - 0.2, x + 0.2, TAP_Y)
    (west_x, west_y), (east_x, east_y) = heads[-1]
    view.box(MET2, west_x - 0.2, SHIELD_Y - 0.2, west_x + 0.2, west_y + 0.2)
    view.via2(west_x, SHIELD_Y)
    view.box(MET2, east_x - 0.3, east_y - 0.5, RIGHT_X, east_y + 0.5)
    vss.append((east_x - 0.3, east_y - 0.5, RIGHT_X, east_y + 0.5))
    view.box(MET3, RIGHT_X - 2.8, east_y - 0.3, RIGHT_X - 2.2, TAP_Y + 0.4)
    for y in (east_y, TAP_Y + 0.1):
        view.via2(RIGHT_X - 2.5, y)

    # vdd strap and rail
    view.box(MET2, VDD_X, PULL_UP_Y[4] - 0.2, VDD_X + 1.0, PULL_UP_Y[1] + 0.2)
    view.box(MET2, VDD_X, 110.2, RIGHT_X, 111.2)
    vdd.append((VDD_X, 110.2, RIGHT_X, 111.2))

    # p tap under the vss rail along the top
    view.box(TAP, -24.0, TAP_Y - 0.205, RIGHT_X - 1.0, TAP_Y + 0.205)
    view.box(PSDM, -24.125, TAP_Y - 0.33, RIGHT_X - 0.875, TAP_Y + 0.33)
    view.box(LI, -24.0, TAP_Y - 0.165, RIGHT_X - 1.0, TAP_Y + 0.165)
    view.box(MET1, -24.0, TAP_Y - 0.17, RIGHT_X - 1.0, TAP_Y + 0.17)
    for index in range(int((RIGHT_X - 1.0 + 24.0 - 1.0) / 0.5)):
        x = -23.25 + 0.5 * index
        view.square(LICON, x, TAP_Y, 0.17)
        view.square(MCON, x, TAP_Y, 0.17)
        if index % 4 == 0:
            view.via1(x, TAP_Y)
    view.box(MET2, -25.0, TAP_Y - 0.4, RIGHT_X, TAP_Y + 0.6)
    vss.append((-25.0, TAP_Y - 0.4, RIGHT_X, TAP_Y + 0.6))

    # vss strap down the west side of the region
    view.box(MET2, -24.6, PLATE[0], -23.6, TAP_Y + 0.6)
    for y in (PLATE[1] - 0.2, SHIELD_Y):
        view.via2(-24.1, y)

    # arrival, capacitor, track and pull-up of each phase on one metal 4 riser
    for index, phase in enumerate(phases):
        x = CAP_X[index + 1]
        arrival = LO_X[index]
        view.box(MET2, arrival - 0.2, LO_Y, arrival + 0.2, ARRIVAL_Y + 0.2)
        view.box(MET2, min(arrival, x - 0.45) - 0.2, ARRIVAL_Y - 0.2, max(arrival, x - 0.45) + 0.2, ARRIVAL_Y + 0.2)
        riser(view, x, ARRIVAL_Y, 2)
        riser(view, x, PULL_UP_Y[index + 1], 1)
        view.box(MET4, x - 0.2, ARRIVAL_Y, x + 0.2, PULL_UP_Y[index + 1])

        slot = index + 3
        track_y = TRACK_Y[index]
        view.via3(x, track_y)
        view.box(MET3, SLOT_X[slot] - 0.2, track_y - 0.2, x + 0.2, track_y + 0.2)
        view.box(MET3, SLOT_X[slot] - 0.2, PORT_Y[slot] - 0.2, SLOT_X[slot] + 0.2, track_y + 0.2)
        view.box(MET3, EDGE_X, PORT_Y[slot] - 0.2, SLOT_X[slot] + 0.2, PORT_Y[slot] + 0.2)
        view.label(MET3, f"lo{phase}", EDGE_X + 0.2, PORT_Y[slot])

    # shields
    view.box(MET3, SLOT_X[0] - 0.2, SHIELD_Y - 0.2, CAP_X[-1] + 0.3, SHIELD_Y + 0.2)
    view.box(MET3, SLOT_X[0] - 0.2, PORT_Y[0] - 0.2, SLOT_X[0] + 0.2, SHIELD_Y + 0.2)
    view.box(MET3, EDGE_X, PORT_Y[0] - 0.2, SLOT_X[0] + 0.2, PORT_Y[0] + 0.2)
    view.box(MET3, SLOT_X[9] - 0.2, PLATE[1] - 0.4, CAP_X[0] - 2.7, PLATE[1])
    view.box(MET3, SLOT_X[9] - 0.2, -0.2, SLOT_X[9] + 0.2, PLATE[1])
    view.box(MET3, EDGE_X, -0.2, SLOT_X[9] + 0.2, 0.2)

    # Each dummy runs beside its end phase for about half the bus, and the one
    # in the other half adds the rest, so the end pairs couple as the inner
    # pairs do. The slot outside each dummy is left open, because a shield
    # there would load the end phases another 4 fF.
    for slot, partner in PARTNER.items():
        stub_x, run = DUMMY[sign][slot]
        port_y = PORT_Y[slot]
        open_y = port_y + run - (SLOT_X[slot] - stub_x)
        view.box(MET3, SLOT_X[slot] - 0.2, port_y - 0.2, SLOT_X[slot] + 0.2, open_y)
        view.box(MET3, stub_x - 0.2, port_y - 0.2, SLOT_X[slot] + 0.2, port_y + 0.2)
        view.box(MET4, stub_x - 0.2, -PORT_Y[partner] - 0.3, stub_x + 0.2, port_y + 0.3)
        view.via3(stub_x, port_y)
        view.via3(stub_x, -PORT_Y[partner])

    return vdd, vss


def lo_chain(drawing):
    """Returns {"vdd": [...], "vss": [...]} as ring() does."""
    joins = {"vdd": [], "vss": []}
    for sign in (1, -1):
        vdd, vss = lo_half(Mirrored(drawing, sign), sign)
        for net, boxes in (("vdd", vdd), ("vss", vss)):
            joins[net] += [(x1, min(sign * y1, sign * y2), x2, max(sign * y1, sign * y2))
                           for x1, y1, x2, y2 in boxes]
    return joins


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw():
    drawing = Drawing("vco")
    joins = [ring(drawing), control(drawing), lo_chain(drawing)]
    x1, x2, half = RAIL_JOIN
    drawing.box(MET3, x1, -half, x2, half)
    assert all(set(join) == {"vdd", "vss"} for join in joins)
    return drawing


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: vco.py OUTPUT.gds")
    draw().save(sys.argv[1])
