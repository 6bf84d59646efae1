# ----------------------------------------------------------------------------
# vco.py    drawn eight-phase ring VCO, klayout.db script
# ----------------------------------------------------------------------------

import sys

from kit import (COLUMN, LI, LICON, MCON, MET1, MET2, MET3, NSDM, NWELL, PAD, PSDM, RING, STRIP, TAP,
                 TRACK, Drawing, Row, resistor)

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

# Stage nets (inp, inn, outp, outn) and the folded order, left to right
STAGES         = {"xs1": ("r7", "r3", "r0", "r4"), "xs2": ("r0", "r4", "r1", "r5"),
                  "xs3": ("r1", "r5", "r2", "r6"), "xs4": ("r2", "r6", "r3", "r7")}
FOLDED         = ["xs1", "xs4", "xs2", "xs3"]

# Heights above the axis, um; the lower half is the mirror image
STRAP_HALF     = 1.0     # vring strap on metal 2
SOURCE_VIA     = 0.6     # PMOS sources drop onto the strap here
P_EDGE         = 7.3     # outer edge of the PMOS diffusion
STUB_Y         = 8.8     # drain stubs and crossing landings
RUN_Y          = [9.8, 10.8, 11.8, 12.8]   # stage-to-stage runs
N_EDGE         = 14.3    # inner edge of the NMOS diffusion
FEED_Y         = [14.7, 15.3, 15.9, 16.5]  # resistor feeds leave the NMOS drains
VSS_Y          = 18.1
PTAP_Y         = 19.4
NWELL_RING_Y   = 21.0
BODY_Y         = 24.4    # near end of each LO resistor body

# Stage columns, um from the left edge of the stage's xpin island
STAGE_PITCH    = 4.6
STAGE_LEFT     = -7.82
GATE_IN        = 0.145   # xpin and xnin gates
DRAIN_IN       = 0.935   # xpin and xnin drains
LATCH_LEFT     = 2.14    # xplp and xnlp islands
DRAIN_LATCH    = 2.285
GATE_LATCH     = 4.035   # xplp and xnlp gates, clear of the crossings
CROSSING       = {1: 2.735, -1: 3.385}     # down from the outp stub, up from the outn stub
FEED_TAP       = {"r0": DRAIN_LATCH, "r1": DRAIN_IN, "r2": DRAIN_IN, "r3": DRAIN_LATCH}
FEED_LEVEL     = {"r0": 0, "r1": 1, "r2": 3, "r3": 2}

RESISTOR_W     = 1.41
RESISTOR_L     = 42.75
DUMMY_X        = 7.5


def ring_nodes():
    """Driver slot and half, receiver slot and half of every ring node."""
    nodes = {}
    for slot, stage in enumerate(FOLDED):
        inp, inn, outp, outn = STAGES[stage]
        nodes.setdefault(outp, {}).update(driver=(slot, 1))
        nodes.setdefault(outn, {}).update(driver=(slot, -1))
        nodes.setdefault(inn, {}).update(receiver=(slot, 1))
        nodes.setdefault(inp, {}).update(receiver=(slot, -1))
    return nodes


def pad_via1(drawing, x, y):
    drawing.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    drawing.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    drawing.via1(x, y)


def pad_via2(drawing, x, y):
    drawing.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    drawing.box(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    drawing.via2(x, y)


def tap_column(drawing, x, half_height):
    """Contacted n tap along y, for the n-well strip of the PMOS rows."""
    drawing.box(TAP, x - 0.205, -half_height, x + 0.205, half_height)
    drawing.box(NSDM, x - 0.33, -half_height - 0.125, x + 0.33, half_height + 0.125)
    drawing.box(LI, x - 0.165, -half_height, x + 0.165, half_height)
    drawing.box(MET1, x - 0.205, -half_height - 1.1, x + 0.205, half_height + 1.1)
    for index in range(int(2 * (half_height - 0.2) / 0.5) + 1):
        y = -(half_height - 0.2) + 0.5 * index
        drawing.square(LICON, x, y, 0.17)
        drawing.square(MCON, x, y, 0.17)


def tap_ring(drawing, x1, y1, x2, y2, implant):
    """Guard ring of tap on li and metal 1; an n tap ring gets its n-well."""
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
    points = []
    for index in range(int((x2 - x1 - 1.0) / 0.5)):
        points += [(x1 + 0.75 + 0.5 * index, y) for y in (y1, y2)]
    for index in range(int((y2 - y1 - 1.0) / 0.5)):
        points += [(x, y1 + 0.75 + 0.5 * index) for x in (x1, x2)]
    for x, y in points:
        drawing.square(LICON, x, y, 0.17)
        drawing.square(MCON, x, y, 0.17)


def half_stage(drawing, left, side):
    """One half of a stage, p half above (side 1), n half below (side -1):
    the inverter and latch PMOS by the axis, their NMOS outside, drains and
    gates joined on metal 1 columns across the band between them."""
    pmos = {finger: Row(drawing, side * P_EDGE, side > 0, finger, "p") for finger in (6.0, 4.0)}
    nmos = {finger: Row(drawing, side * N_EDGE, side < 0, finger, "n") for finger in (3.0, 2.0)}
    source_track = P_EDGE - SOURCE_VIA
    vss_track = VSS_Y - N_EDGE

    # inverter, xpin S D S over xnin S D
    strips, gates = pmos[6.0].island(left, 2, 0.5)
    pmos[6.0].gate_bar(left - 0.1, gates[-1][1])
    for x in (strips[0], strips[2]):
        pmos[6.0].strip_to(x, source_track)
    strips, gates = nmos[3.0].island(left - 0.1, 1, 0.6)
    nmos[3.0].gate_bar(left - 0.1, gates[-1][1])
    nmos[3.0].strip_to(strips[0], vss_track)

    # latch, xplp D S over xnlp D S, the gate contact beyond the sources
    for row, finger in ((pmos[4.0], 4.0), (nmos[2.0], 2.0)):
        strips, gates = row.island(left + LATCH_LEFT, 1, 0.5)
        row.gate_bar(gates[0][0], left + GATE_LATCH + 0.2)
        row.strip_to(strips[1], source_track if row.kind == "p" else vss_track)

    # drain and gate columns
    def y(height):
        return side * height

    for column, (p_finger, n_finger) in ((DRAIN_IN, (6.0, 3.0)), (DRAIN_LATCH, (4.0, 2.0))):
        x = left + column
        drawing.box(MET1, x - STRIP / 2, y(P_EDGE - p_finger + 0.195), x + STRIP / 2, y(N_EDGE + n_finger - 0.195))
    for column, p_finger, n_finger in ((GATE_IN, 6.0, 3.0), (GATE_LATCH, 4.0, 2.0)):
        x = left + column
        pmos[p_finger].gate_contact(x)
        nmos[n_finger].gate_contact(x)
        drawing.box(MET1, x - COLUMN / 2, y(P_EDGE - PAD), x + COLUMN / 2, y(N_EDGE + PAD))
    return pmos, nmos


def ring(drawing):
    """Returns {"vdd": [...], "vss": [...]}: metal 2 straps (x1, y1, x2, y2)
    that the cell's rails join."""
    nodes = ring_nodes()
    lefts = [STAGE_LEFT + slot * STAGE_PITCH for slot in range(len(FOLDED))]
    first, last = lefts[0], lefts[-1]
    tap_left, tap_right = first - 2.23, last + 6.41
    ring_left, ring_right = tap_left - 1.385, tap_right + 1.385
    well_left, well_right = ring_left - 1.6, ring_right + 1.6

    # stages and the dummies at both ends of every row
    for side in (1, -1):
        for left in lefts:
            pmos, nmos = half_stage(drawing, left, side)
        pmos[6.0].dummy(first - 1.58, 1, 0.5, tap_left)
        pmos[4.0].dummy(last + GATE_LATCH + 0.645, 1, 0.5, tap_right)
        nmos[3.0].dummy(first - 1.68, 1, 0.6, ring_left)
        nmos[2.0].dummy(last + GATE_LATCH + 0.645, 1, 0.5, ring_right)
        p_x1, p_x2 = first - 1.58, last + GATE_LATCH + 1.725
        drawing.box(PSDM, p_x1 - 0.125, side * (P_EDGE + 0.125), p_x2 + 0.125, side * 1.175)
        drawing.box(NSDM, first - 1.805, side * (N_EDGE - 0.125), p_x2 + 0.125, side * (N_EDGE + 3.125))

    # n-well strip of both PMOS rows, tapped at its ends
    drawing.box(NWELL, tap_left - 0.385, -P_EDGE - 0.18, tap_right + 0.385, P_EDGE + 0.18)
    for x in (tap_left, tap_right):
        tap_column(drawing, x, P_EDGE - 0.1)

    # guard rings, p taps inside the n-well ring
    tap_ring(drawing, ring_left, -PTAP_Y, ring_right, PTAP_Y, PSDM)
    tap_ring(drawing, well_left, -NWELL_RING_Y, well_right, NWELL_RING_Y, NSDM)

    # vring strap, joined on metal 3 past the last stage
    strap_end = last + 6.2
    drawing.box(MET2, first - 0.2, -STRAP_HALF, strap_end, STRAP_HALF)
    join_x1, join_x2 = RAIL_JOIN[:2]
    drawing.box(MET3, last + 4.4, -RAIL_JOIN[2], join_x2, RAIL_JOIN[2])
    for column in range(4):
        for line in range(3):
            drawing.via2(last + 4.7 + 0.4 * column, -0.4 + 0.4 * line)

    # drain stubs, crossings and the runs between stages
    run_x1 = first + GATE_IN - 0.3
    run_x2 = last + GATE_LATCH + 0.3
    for side in (1, -1):
        band = [node for node in sorted(nodes) if nodes[node]["receiver"][1] == side]
        band.sort(key=lambda node: int(node[1:]) % 4)
        for index, node in enumerate(band):
            run_y = side * RUN_Y[index]
            drawing.box(MET2, run_x1, run_y - TRACK / 2, run_x2, run_y + TRACK / 2)
            slot, half_side = nodes[node]["driver"]
            start = DRAIN_IN if half_side == side else GATE_LATCH
            drawing.via1(lefts[slot] + start, run_y)
            drawing.via1(lefts[nodes[node]["receiver"][0]] + GATE_IN, run_y)
    for node, ends in nodes.items():
        slot, side = ends["driver"]
        left = lefts[slot]
        x = left + CROSSING[side]
        stub_y, far_y = side * STUB_Y, -side * STUB_Y
        drawing.box(MET2, left + DRAIN_IN - 0.2, stub_y - TRACK / 2, x + 0.2, stub_y + TRACK / 2)
        drawing.via1(left + DRAIN_IN, stub_y)
        drawing.via1(left + DRAIN_LATCH, stub_y)
        pad_via2(drawing, x, stub_y)
        connect_y = -side * RUN_Y[0]
        drawing.box(MET3, x - 0.165, min(stub_y, connect_y) - 0.165, x + 0.165, max(stub_y, connect_y) + 0.165)
        gate = left + GATE_LATCH
        drawing.box(MET3, x - 0.165, connect_y - 0.165, gate + 0.165, connect_y + 0.165)
        drawing.box(MET3, gate - 0.165, min(far_y, connect_y) - 0.165, gate + 0.165, max(far_y, connect_y) + 0.165)
        pad_via2(drawing, gate, far_y)
        drawing.via1(gate, far_y)

    # LO rounding resistors, r k at the near head and lo k at the far head
    reach = {}
    for node, ends in nodes.items():
        index = int(node[1:]) % 4
        slot, side = ends["driver"]
        tap = lefts[slot] + FEED_TAP[f"r{index}"]
        reach[node] = abs(LO_X[index] - tap) + BODY_Y - 1.0 - FEED_Y[FEED_LEVEL[f"r{index}"]]
    longest = max(reach.values())
    for node, ends in nodes.items():
        index = int(node[1:]) % 4
        slot, side = ends["driver"]
        tap = lefts[slot] + FEED_TAP[f"r{index}"]
        x = LO_X[index]
        feed_y = side * FEED_Y[FEED_LEVEL[f"r{index}"]]
        spare = longest - reach[node]
        x1, x2 = sorted((tap, x))
        if x < tap:
            x1 -= spare
        else:
            x2 += spare
        drawing.box(MET2, x1 - 0.2, feed_y - TRACK / 2, x2 + 0.2, feed_y + TRACK / 2)
        drawing.via1(tap, feed_y)
        pad_via2(drawing, x, feed_y)
        head_y = side * (BODY_Y - 1.0)
        drawing.box(MET3, x - 0.165, min(feed_y, head_y) - 0.165, x + 0.165, max(feed_y, head_y) + 0.165)
        pad_via2(drawing, x, head_y)

    vss_ties = []
    for side in (1, -1):
        for x in [-DUMMY_X] + LO_X + [DUMMY_X]:
            if side > 0:
                near, far = resistor(drawing, x, BODY_Y, RESISTOR_W, RESISTOR_L)
            else:
                far, near = resistor(drawing, x, -BODY_Y - RESISTOR_L, RESISTOR_W, RESISTOR_L)
            for head in (near, far):
                for dx in (-0.3, 0.3):
                    for dy in (-0.5, 0.5):
                        drawing.via1(head[0] + dx, head[1] + dy)
                drawing.box(MET2, head[0] - 0.5, head[1] - 0.7, head[0] + 0.5, head[1] + 0.7)
            if abs(x) == DUMMY_X:
                vss_y = side * (VSS_Y + 0.5)
                drawing.box(MET2, x - 0.5, min(far[1], vss_y), x + 0.5, max(far[1], vss_y))
            else:
                edge = side * LO_Y
                drawing.box(MET2, x - 0.3, min(far[1], edge), x + 0.3, max(far[1], edge))

    # rails
    rails = {"vdd": [], "vss": []}
    x1 = RING_REGION[0]
    vdd = (x1, -0.6, tap_left + 0.205, 0.6)
    drawing.box(MET2, *vdd)
    rails["vdd"].append(vdd)
    for x in (tap_left, well_left):
        for y in (-0.3, 0.3):
            drawing.via1(x, y)
    for side in (1, -1):
        y = side * 4.0
        drawing.box(MET2, tap_right - 0.2, y - 0.3, well_right + 0.2, y + 0.3)
        drawing.via1(tap_right, y)
        drawing.via1(well_right, y)
        vss = (x1, side * VSS_Y - 0.5, ring_right + 0.3, side * VSS_Y + 0.5)
        drawing.box(MET2, *vss)
        rails["vss"].append(vss)
        for x in (ring_left, ring_right):
            drawing.via1(x, side * VSS_Y)
    return rails


# ----------------------------------------------------------------------------
# Control path
# ----------------------------------------------------------------------------

def control(drawing):
    """Returns {"vdd": [...], "vss": [...]} as ring() does."""
    return {"vdd": [], "vss": []}


# ----------------------------------------------------------------------------
# LO capacitors, pull-ups and LO bus
# ----------------------------------------------------------------------------

def lo_chain(drawing):
    """Returns {"vdd": [...], "vss": [...]} as ring() does."""
    return {"vdd": [], "vss": []}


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
