# ----------------------------------------------------------------------------
# vco.py    drawn eight-phase ring VCO, klayout.db script
# ----------------------------------------------------------------------------

import math
import sys

from kit import (BAR, DIFF, ENDCAP, LI, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, PAD, POLY, PSDM,
                 RING, SD, STRIP, TAP, Drawing, Row, island_width, resistor)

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

# Heights above the axis, um, mirrored below it
STRAP_HALF     = 1.0     # vring strap on metal 2
SOURCE_VIA     = 0.6     # PMOS sources drop onto the strap
CROSS_Y        = 1.555   # crossings leave the xpin drains here
P_EDGE         = 7.3     # outer edge of the PMOS diffusion
STUB_Y         = 7.0     # stub joining the two drain columns
N_EDGE         = 9.8     # inner edge of the NMOS diffusion
PTAP_Y         = 13.4
NWELL_RING_Y   = 15.0
BODY_Y         = 18.4    # near end of each LO resistor body
HEAD_Y         = BODY_Y - 1.0

# Stage-to-stage runs between the rows of the other half, by ring node modulo 4
RUN_Y          = {0: 8.4, 1: 9.6, 2: 7.8, 3: 9.0}
RUN_WIDTH      = 0.32
RUN_TRIM       = {0: 1.6, 1: 4.1, 2: 0.0, 3: 2.4}  # extra length that evens out the extracted load

# Resistor feeds rise from the NMOS drains on metal 2 and turn on metal 3,
# at a height by ring node modulo 4
FEED_Y         = 11.3
FEED_TURN      = {0: 12.2, 1: 12.9, 2: 13.6, 3: 14.3}

# Stage columns, um from the left edge of the stage's xpin island
STAGE_LEFT     = -6.2
STAGE_PITCH    = 3.6
GATE_IN        = 0.49    # xpin and xnin gates, contacted over the first finger
DRAIN_IN       = 0.935   # xpin and xnin drains
LATCH_LEFT     = 2.14    # xplp and xnlp islands, sources left
GATE_LATCH     = 2.68
DRAIN_LATCH    = 3.075
COLUMN_WIDTH   = 0.23    # gate and drain columns between the rows
CROSSING       = {1: 1.5, -1: 2.2}         # down from the p half, up from the n half
FEED_TAP       = {0: DRAIN_IN, 1: DRAIN_IN, 2: DRAIN_IN, 3: DRAIN_LATCH}

RESISTOR_W     = 1.41
RESISTOR_L     = 42.75
DUMMY_X        = 7.5


def ring_nodes():
    """Driver and receiver (slot, half) of every ring node, half 1 being the
    p half above the axis."""
    nodes = {}
    for slot, stage in enumerate(FOLDED):
        inp, inn, outp, outn = STAGES[stage]
        nodes.setdefault(outp, {}).update(driver=(slot, 1))
        nodes.setdefault(outn, {}).update(driver=(slot, -1))
        nodes.setdefault(inn, {}).update(receiver=(slot, 1))
        nodes.setdefault(inp, {}).update(receiver=(slot, -1))
    return nodes


def contact(drawing, x, y):
    """li to metal 2 on a drain strip."""
    drawing.square(MCON, x, y, 0.17)
    drawing.square(MET1, x, y, 0.32)
    drawing.square(MET2, x, y, 0.32)
    drawing.via1(x, y)


def via2_pad(drawing, x, y):
    drawing.square(MET2, x, y, 0.37)
    drawing.square(MET3, x, y, 0.33)
    drawing.via2(x, y)


def island(row, x_left, fingers, length, sources):
    """Row.island with mcons on the source strips only. The drains keep li
    alone and are contacted where they are tapped, which keeps metal 1 off
    the drain fingers and their coupling to the sources low."""
    width = island_width(fingers, length)
    row.box(DIFF, x_left, 0, x_left + width, row.finger)
    row.x_min = min(row.x_min, x_left)
    row.x_max = max(row.x_max, x_left + width)
    gates = []
    for index in range(fingers):
        x = x_left + SD + index * (SD + length)
        row.box(POLY, x, BAR[0], x + length, row.finger + ENDCAP)
        gates.append((x, x + length))
    strips = [x_left + SD / 2 + index * (SD + length) for index in range(fingers + 1)]
    licons = math.floor((row.finger - 0.58) / 0.34 + 1e-6) + 1
    mcons = math.floor((row.finger - 0.68) / 0.36 + 1e-6) + 1
    for number, x in enumerate(strips):
        for index in range(licons):
            row.box(LICON, x - 0.085, 0.205 + 0.34 * index, x + 0.085, 0.375 + 0.34 * index)
        row.box(LI, x - 0.085, 0.125, x + 0.085, row.finger - 0.125)
        if number in sources:
            for index in range(mcons):
                row.box(MCON, x - 0.085, 0.255 + 0.36 * index, x + 0.085, 0.425 + 0.36 * index)
    return strips, gates


def gate_contact(row, x):
    """Row.gate_contact with a column narrow enough to sit on a gate finger
    beside the drain column."""
    row.box(LICON, x - 0.085, PAD - 0.085, x + 0.085, PAD + 0.085)
    row.box(NPC, x - 0.2, PAD - 0.2, x + 0.2, PAD + 0.2)
    row.box(LI, x - 0.165, PAD - 0.165, x + 0.165, PAD + 0.165)
    row.box(MCON, x - 0.085, PAD - 0.085, x + 0.085, PAD + 0.085)
    row.box(MET1, x - COLUMN_WIDTH / 2, PAD - 0.225, x + COLUMN_WIDTH / 2, PAD + 0.225)


def half_stage(drawing, left, side):
    """One half of a stage, the p half above (side 1) and the n half below:
    inverter and latch PMOS by the axis, their NMOS outside, each drain and
    gate pair joined by a column between the rows."""
    pmos = {finger: Row(drawing, side * P_EDGE, side > 0, finger, "p") for finger in (6.0, 4.0)}
    nmos = {finger: Row(drawing, side * N_EDGE, side < 0, finger, "n") for finger in (3.0, 2.0)}
    to_ring = PTAP_Y - N_EDGE

    # inverter, xpin S D S over xnin S D
    strips, gates = island(pmos[6.0], left, 2, 0.5, (0, 2))
    pmos[6.0].gate_bar(gates[0][0], gates[-1][1])
    for x in (strips[0], strips[2]):
        pmos[6.0].strip_to(x, P_EDGE - SOURCE_VIA)
    strips, gates = island(nmos[3.0], left - 0.1, 1, 0.6, (0,))
    nmos[3.0].gate_bar(gates[0][0], gates[0][1])
    nmos[3.0].box(MET1, strips[0] - STRIP / 2, 0.195, strips[0] + STRIP / 2, to_ring)

    # latch, xplp S D over xnlp S D
    for row in (pmos[4.0], nmos[2.0]):
        strips, gates = island(row, left + LATCH_LEFT, 1, 0.5, (0,))
        row.gate_bar(gates[0][0], gates[0][1])
        if row.kind == "p":
            row.strip_to(strips[0], P_EDGE - SOURCE_VIA)
        else:
            row.box(MET1, strips[0] - STRIP / 2, 0.195, strips[0] + STRIP / 2, to_ring)

    # drain columns joined by their stub, gate columns
    for column in (DRAIN_IN, DRAIN_LATCH):
        x = left + column
        for row in (pmos[6.0], nmos[3.0]):
            row.box(MCON, x - 0.085, 0.17, x + 0.085, 0.34)
        drawing.box(MET1, x - COLUMN_WIDTH / 2, side * (STUB_Y - 0.16), x + COLUMN_WIDTH / 2, side * (N_EDGE + 0.4))
        drawing.square(MET1, x, side * STUB_Y, 0.32)
        drawing.via1(x, side * STUB_Y)
    drawing.box(MET2, left + DRAIN_IN - 0.16, side * STUB_Y - 0.16, left + DRAIN_LATCH + 0.16, side * STUB_Y + 0.16)
    for column, p_finger, n_finger in ((GATE_IN, 6.0, 3.0), (GATE_LATCH, 4.0, 2.0)):
        x = left + column
        gate_contact(pmos[p_finger], x)
        gate_contact(nmos[n_finger], x)
        drawing.box(MET1, x - COLUMN_WIDTH / 2, side * (P_EDGE - PAD), x + COLUMN_WIDTH / 2, side * (N_EDGE + PAD))
    return pmos, nmos


def gate_drop(drawing, x, y):
    """Gate column on to metal 2 at y, lengthened when y lies past the NMOS
    gate contact."""
    side = 1 if y > 0 else -1
    top = max(abs(y) + 0.16, N_EDGE + PAD + 0.225)
    drawing.box(MET1, x - COLUMN_WIDTH / 2, side * (P_EDGE - PAD), x + COLUMN_WIDTH / 2, side * top)
    drawing.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    drawing.via1(x, y)


def ring(drawing):
    """Returns {"vdd": [...], "vss": [...]}: metal 2 straps (x1, y1, x2, y2)
    that the cell's rails join."""
    nodes = ring_nodes()
    lefts = [STAGE_LEFT + slot * STAGE_PITCH for slot in range(len(FOLDED))]
    first, last = lefts[0], lefts[-1]
    dummy_left, dummy_right = first - 0.55, last + LATCH_LEFT + 1.08 + 0.45
    tap_left, tap_right = dummy_left - 1.18 - 0.655, dummy_right + 1.08 + 0.655
    ring_left, ring_right = tap_left - 1.385, tap_right + 1.385
    well_left, well_right = ring_left - 1.6, ring_right + 1.6

    # stages, and a dummy at both ends of every row
    for side in (1, -1):
        for left in lefts:
            pmos, nmos = half_stage(drawing, left, side)
        pmos[6.0].dummy(dummy_left - 1.08, 1, 0.5, tap_left)
        pmos[4.0].dummy(dummy_right, 1, 0.5, tap_right)
        nmos[3.0].dummy(dummy_left - 1.18, 1, 0.6, ring_left)
        nmos[2.0].dummy(dummy_right, 1, 0.5, ring_right)
        x1, x2 = dummy_left - 1.18 - 0.125, dummy_right + 1.08 + 0.125
        drawing.box(PSDM, x1, side * (P_EDGE + 0.125), x2, side * (P_EDGE - 6.125))
        drawing.box(NSDM, x1, side * (N_EDGE - 0.125), x2, side * (N_EDGE + 3.125))

    # n-well of both PMOS rows, tapped at its ends
    drawing.box(NWELL, tap_left - 0.385, -P_EDGE - 0.18, tap_right + 0.385, P_EDGE + 0.18)
    for x in (tap_left, tap_right):
        drawing.box(TAP, x - 0.205, -P_EDGE + 0.1, x + 0.205, P_EDGE - 0.1)
        drawing.box(NSDM, x - 0.33, -P_EDGE - 0.025, x + 0.33, P_EDGE + 0.025)
        drawing.box(LI, x - 0.165, -P_EDGE + 0.1, x + 0.165, P_EDGE - 0.1)
        drawing.box(MET1, x - 0.205, -P_EDGE - 1.45, x + 0.205, P_EDGE + 1.45)
        for index in range(28):
            drawing.square(LICON, x, -6.75 + 0.5 * index, 0.17)
            drawing.square(MCON, x, -6.75 + 0.5 * index, 0.17)

    # p tap ring, then the n-well ring
    guard_ring(drawing, ring_left, ring_right, PTAP_Y, PSDM)
    guard_ring(drawing, well_left, well_right, NWELL_RING_Y, NSDM)

    # vring strap, joined on metal 3 past the last crossing
    drawing.box(MET2, first - 0.2, -STRAP_HALF, dummy_right + 1.0, STRAP_HALF)
    drawing.box(MET3, last + 2.8, -RAIL_JOIN[2], RAIL_JOIN[1], RAIL_JOIN[2])
    for column in range(4):
        for line in range(3):
            drawing.via2(last + 3.1 + 0.4 * column, -0.4 + 0.4 * line)

    # runs between the rows of the other half, one length of run, crossing
    # and gate columns for every node
    pad_top = N_EDGE + PAD + 0.225
    runs, totals = {}, {}
    for node, ends in nodes.items():
        index = int(node[1:]) % 4
        slot, side = ends["driver"]
        receiver, region = ends["receiver"]
        height = RUN_Y[index]
        extra = height + 2 * max(0.0, height + 0.16 - pad_top)
        if region == side:
            ends_x = [lefts[slot] + DRAIN_IN]
            extra += abs(GATE_LATCH - CROSSING[side]) + 0.4
        else:
            ends_x = [lefts[slot] + GATE_LATCH, lefts[slot] + CROSSING[side]]
        ends_x.append(lefts[receiver] + GATE_IN)
        runs[node] = (min(ends_x) - 0.2, max(ends_x) + 0.2, extra)
        totals[node] = runs[node][1] - runs[node][0] + extra
    longest = max(totals.values())
    stage_right = last + LATCH_LEFT + 1.08
    for node, ends in nodes.items():
        slot, side = ends["driver"]
        receiver, region = ends["receiver"]
        y = region * RUN_Y[int(node[1:]) % 4]
        x1, x2, extra = runs[node]
        length = longest - extra + RUN_TRIM[int(node[1:]) % 4]
        if region == side:
            drawing.box(MET1, lefts[slot] + DRAIN_IN - 0.13, y - 0.16, lefts[slot] + DRAIN_IN + 0.13, y + 0.16)
            drawing.via1(lefts[slot] + DRAIN_IN, y)
        else:
            gate_drop(drawing, lefts[slot] + GATE_LATCH, y)
            x2 = max(x2, min(x1 + length, stage_right))
        gate_drop(drawing, lefts[receiver] + GATE_IN, y)
        drawing.box(MET2, x2 - length, y - RUN_WIDTH / 2, x2, y + RUN_WIDTH / 2)

    # crossings, from the xpin drain by the axis to the other half
    for node, ends in nodes.items():
        index = int(node[1:]) % 4
        slot, side = ends["driver"]
        left = lefts[slot]
        x = left + CROSSING[side]
        start = side * CROSS_Y
        jog = CROSSING[-1] - DRAIN_IN
        contact(drawing, left + DRAIN_IN, start)
        drawing.box(MET2, x - jog, start - 0.16, x, start + 0.16)
        via2_pad(drawing, x, start)
        end = -side * RUN_Y[index]
        drawing.box(MET3, x - 0.165, min(start, end) - 0.165, x + 0.165, max(start, end) + 0.165)
        via2_pad(drawing, x, end)
        if ends["receiver"][1] == side:
            gate = left + GATE_LATCH
            drawing.box(MET2, min(x, gate) - 0.2, end - 0.16, max(x, gate) + 0.2, end + 0.16)
            gate_drop(drawing, gate, end)

    # LO rounding resistors, each fed over the same length from its NMOS
    # drains, and a vss dummy at each end of both arrays
    taps = {node: lefts[ends["driver"][0]] + FEED_TAP[int(node[1:]) % 4] for node, ends in nodes.items()}
    widest = max(abs(LO_X[int(node[1:]) % 4] - tap) for node, tap in taps.items())
    for node, ends in nodes.items():
        index = int(node[1:]) % 4
        side = ends["driver"][1]
        tap, x = taps[node], LO_X[index]
        start, turn, head = side * FEED_Y, side * FEED_TURN[index], side * HEAD_Y
        contact(drawing, tap, start)
        drawing.box(MET2, tap - 0.15, min(start, turn), tap + 0.15, max(start, turn))
        via2_pad(drawing, tap, turn)
        spare = widest - abs(x - tap)
        x1, x2 = (x - spare, tap) if x < tap else (tap, x + spare)
        drawing.box(MET3, x1 - 0.165, turn - 0.15, x2 + 0.165, turn + 0.15)
        via2_pad(drawing, x, turn)
        drawing.box(MET2, x - 0.15, min(turn, head), x + 0.15, max(turn, head))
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
                drawing.box(MET2, x - 0.5, min(far[1], side * (PTAP_Y - 0.3)), x + 0.5, max(far[1], side * (PTAP_Y - 0.3)))
            else:
                drawing.box(MET2, x - 0.3, min(far[1], side * LO_Y), x + 0.3, max(far[1], side * LO_Y))

    # rails
    rails = {"vdd": [], "vss": []}
    vdd = (RING_REGION[0], -0.6, tap_left + 0.205, 0.6)
    drawing.box(MET2, *vdd)
    rails["vdd"].append(vdd)
    for x in (tap_left, well_left):
        for y in (-0.3, 0.3):
            drawing.via1(x, y)
    for side in (1, -1):
        y = side * STUB_Y
        drawing.box(MET2, tap_right - 0.2, y - 0.3, well_right + 0.2, y + 0.3)
        drawing.via1(tap_right, y)
        drawing.via1(well_right, y)
        vss = (RING_REGION[0], side * PTAP_Y - 0.5, ring_left + 2.0, side * PTAP_Y + 0.5)
        drawing.box(MET2, *vss)
        rails["vss"].append(vss)
        for index in range(4):
            drawing.via1(ring_left + 0.5 * index, side * PTAP_Y)
        for x in (-DUMMY_X, DUMMY_X):
            drawing.via1(x, side * PTAP_Y)
    return rails


def guard_ring(drawing, x1, x2, y, implant):
    """Tap ring on li and metal 1 from x1 to x2 and -y to y; an n tap ring
    gets its n-well."""
    half = RING / 2
    sides = [(x1 - half, -y - half, x2 + half, -y + half), (x1 - half, y - half, x2 + half, y + half),
             (x1 - half, -y - half, x1 + half, y + half), (x2 - half, -y - half, x2 + half, y + half)]
    for box in sides:
        drawing.box(TAP, *box)
        drawing.box(LI, *box)
        drawing.box(MET1, *box)
        drawing.box(implant, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        if implant == NSDM:
            drawing.box(NWELL, box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)
    points = []
    for index in range(int((x2 - x1 - 1.0) / 0.5)):
        points += [(x1 + 0.75 + 0.5 * index, -y), (x1 + 0.75 + 0.5 * index, y)]
    for index in range(int((2 * y - 1.0) / 0.5)):
        points += [(x1, -y + 0.75 + 0.5 * index), (x2, -y + 0.75 + 0.5 * index)]
    for x, y_point in points:
        drawing.square(LICON, x, y_point, 0.17)
        drawing.square(MCON, x, y_point, 0.17)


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
