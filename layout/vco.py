# ----------------------------------------------------------------------------
# vco.py    drawn eight-phase ring VCO, klayout.db script
# ----------------------------------------------------------------------------

import math
import sys

from kit import (COLUMN, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PAD, PSDM, RING, SD, STRIP, TAP,
                 Canvas, Drawing, Row, island_width, mim, resistor, tap_ring)

# ----------------------------------------------------------------------------
# Floor plan, um. The ring sits on the row axis y = 0 nearest the mixer
# (left), the control path beside it (right), and the LO rounding chain of
# each half of the ring above and below it, mirrored about the axis.
# ----------------------------------------------------------------------------

RING_REGION    = (-25.0, -75.0, 25.0, 75.0)    # ring, its rail strap and the LO resistors
CONTROL_REGION = (30.0, -75.0, 160.0, 75.0)    # V-to-I, reference, floor and rail mirrors
LO_REGION      = (-25.0, 78.0, 160.0, 118.0)   # MIM capacitors and pull-ups of lo0 to lo3, mirrored for lo4 to lo7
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
RESISTOR_L     = 51.0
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


def half_stage(drawing, left, side):
    """One half of a stage, the p half above (side 1) and the n half below:
    inverter and latch PMOS by the axis, their NMOS outside, each drain and
    gate pair joined by a column between the rows."""
    pmos = {finger: Row(drawing, side * P_EDGE, side > 0, finger, "p") for finger in (6.0, 4.0)}
    nmos = {finger: Row(drawing, side * N_EDGE, side < 0, finger, "n") for finger in (3.0, 2.0)}
    to_ring = PTAP_Y - N_EDGE

    # Drains keep li alone and are contacted where they are tapped, which
    # keeps metal 1 off the drain fingers and their coupling to the sources low.

    # inverter, xpin S D S over xnin S D
    strips, gates = pmos[6.0].island(left, 2, 0.5, (0, 2))
    pmos[6.0].gate_bar(gates[0][0], gates[-1][1])
    for x in (strips[0], strips[2]):
        pmos[6.0].strip_to(x, P_EDGE - SOURCE_VIA)
    strips, gates = nmos[3.0].island(left - 0.1, 1, 0.6, (0,))
    nmos[3.0].gate_bar(gates[0][0], gates[0][1])
    nmos[3.0].box(MET1, strips[0] - STRIP / 2, 0.195, strips[0] + STRIP / 2, to_ring)

    # latch, xplp S D over xnlp S D
    for row in (pmos[4.0], nmos[2.0]):
        strips, gates = row.island(left + LATCH_LEFT, 1, 0.5, (0,))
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
        # narrow columns sit on a gate finger beside the drain column
        pmos[p_finger].gate_contact(x, COLUMN_WIDTH)
        nmos[n_finger].gate_contact(x, COLUMN_WIDTH)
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
    tap_ring(drawing, ring_left, -PTAP_Y, ring_right, PTAP_Y)
    tap_ring(drawing, well_left, -NWELL_RING_Y, well_right, NWELL_RING_Y, NSDM)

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


# ----------------------------------------------------------------------------
# Control path
# ----------------------------------------------------------------------------


ISLAND_GAP     = 0.60                    # main island to its dummies
RING_LEFT      = 37.20                   # dummy and tap ties of the mirror rows
RING_RIGHT     = 68.12
MIRROR_X       = 40.27                   # first bias finger, the column grid
SPINE          = (30.0, 36.5)            # vring on metal 3
VDD_RAIL       = (31.0, 32.2)            # metal 2 beside the spine
RISER_X        = {"pb": 69.5, "pt": 71.0, "nd": 72.5, "ib": 129.5, "vctrl": 146.8}
TOP_ROW_Y      = 22.95
ROW_OFFSETS    = [0.0, 4.8, 16.2, 21.0, 32.4, 37.2, 48.6]
FLOOR_OFFSETS  = (-10.2, 56.1)           # above the top row, below the bottom row
REFERENCE      = (74.0, -5.65)           # left tie and row y
V_TO_I         = (126.93, 131.0, 12.0, 21.0)   # left tie, first finger, xnv y, xpv y
RESISTOR_END   = 157.4                   # right end of both resistor bodies
RESISTOR_Y     = {"xrn": 6.0, "xrp": 29.5}
EDGE           = 160.0

# Strip patterns: - source, m mirror output, d diode. The rows of odd length
# end on a single drain finger, which is how the odd finger counts are met.
BIAS_STRIPS    = "-m-m-m-m-m-m-m-d-m-m-m-m-m-m-m-d"
TUNING_STRIPS  = ["d-m-m-m-d-m-m-m-d-m-m-d-m-m", "-m-m-d-m-m-d-m-d-m-m-d-m-m-"]
FLOOR_STRIPS   = "-m-d-m-m-d-m-"
REF_STRIPS     = "-m-m-d-m-m-"
V_TO_I_STRIPS  = "-m-m-m-m-"

KINDS = {
    "bias":   dict(kind="p", finger=4.0, length=0.5, gate="pb", rail="vdd", near=["pb", "vdd"],
                   far=["pb", "vring"], nets={"-": "vdd", "m": "vring", "d": "pb"}),
    "tuning": dict(kind="p", finger=4.0, length=0.5, gate="pt", rail="vdd", near=["pt", "vdd"],
                   far=["pt", "vring"], nets={"-": "vdd", "m": "vring", "d": "pt"}),
    "floor":  dict(kind="n", finger=2.0, length=1.0, gate="nd", rail="vss", near=["nd", "vss"],
                   far=["nd", "vring"], nets={"-": "vss", "m": "vring", "d": "nd"}),
    "ref":    dict(kind="n", finger=2.0, length=4.0, gate="ib", rail="vss", near=["ib", "vss"],
                   far=["pb", "ib"], nets={"-": "vss", "m": "pb", "d": "ib"}),
    "xnv":    dict(kind="n", finger=2.0, length=1.0, gate="vctrl", rail="vss",
                   near=["vctrl", "pt", "vss"], far=["snv"], nets={"-": "snv", "m": "pt"}),
    "xpv":    dict(kind="p", finger=4.0, length=1.0, gate="vctrl", rail="vdd",
                   near=["vctrl", "nd", "vdd"], far=["spv"], nets={"-": "spv", "m": "nd"}),
}

# Column from the top. Every other row is flipped, so that near sides share a
# vdd track and far sides share a vring track.
MIRROR_ROWS = [("bias", BIAS_STRIPS), ("bias", BIAS_STRIPS[::-1]), ("tuning", TUNING_STRIPS[0]),
               ("bias", BIAS_STRIPS[::-1]), ("tuning", TUNING_STRIPS[1]),
               ("bias", BIAS_STRIPS[::-1]), ("bias", BIAS_STRIPS)]


def tap_strip(row, y, x1, x2):
    """Contacted tap along a row at local y, on metal 1 from x1 to x2."""
    implant = PSDM if row.kind == "n" else NSDM
    row.box(TAP, x1, y - 0.205, x2, y + 0.205)
    row.box(implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    row.box(LI, x1, y - 0.165, x2, y + 0.165)
    row.box(MET1, x1, y - 0.165, x2, y + 0.165)
    for index in range(int((x2 - x1 - 0.5) / 0.5 + 1e-6) + 1):
        x = x1 + 0.25 + 0.5 * index
        for layer in (LICON, MCON):
            row.box(layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def device_row(drawing, y_ref, flip, name, strips, x_main, rings, reach):
    """One island with a shorted dummy at each end and its tap, the tracks of
    each net in reach stretched to that x. Returns (net, y, x1, x2) tracks."""
    spec = KINDS[name]
    finger, length = spec["finger"], spec["length"]
    near, far, gate, rail = spec["near"], spec["far"], spec["gate"], spec["rail"]
    row = Row(drawing, y_ref, flip, finger, spec["kind"])
    fingers = len(strips) - 1
    width = island_width(fingers, length)

    dummy_fingers = 1 if length > 2 else 2
    dummy_width = island_width(dummy_fingers, length)
    row.dummy(x_main - ISLAND_GAP - dummy_width, dummy_fingers, length, rings[0])
    row.dummy(x_main + width + ISLAND_GAP, dummy_fingers, length, rings[1])

    centres, gates = row.island(x_main, fingers, length)
    row.gate_bar(gates[0][0], gates[-1][1])
    for index, (x, letter) in enumerate(zip(centres, strips)):
        net = spec["nets"][letter]
        if net in far:
            row.strip_to(x, row.track_y(far.index(net)))
            if 0 < index < fingers:
                row.gate_to(x, row.track_y(near.index(gate), far=False))
        else:
            row.strip_to(x, row.track_y(near.index(net), far=False))

    # rail ties and tap
    rail_y = row.track_y(near.index(rail), far=False)
    for x in rings:
        row.box(MET1, x - COLUMN / 2, rail_y - 0.16, x + COLUMN / 2, finger + 0.6)
        drawing.via1(x, row.y(rail_y))
    tap_strip(row, rail_y, *rings)
    row.implant()

    tracks = []
    for is_far, nets in ((False, near), (True, far)):
        for index, net in enumerate(nets):
            x1, x2 = rings if net == rail else (x_main, x_main + width)
            if net in reach:
                x1, x2 = min(x1, reach[net]), max(x2, reach[net])
            y = row.track(index, x1 - 0.2, x2 + 0.2, far=is_far)
            tracks.append((net, y, x1 - 0.2, x2 + 0.2))
    return tracks


def riser(drawing, x, ys):
    drawing.box(MET3, x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
    for y in ys:
        drawing.via2(x, y)


def head_via(drawing, x, y):
    drawing.square(MET2, x, y, 1.0)
    for dx in (-0.25, 0.25):
        for dy in (-0.25, 0.25):
            drawing.via1(x + dx, y + dy)


def control(drawing):
    """Returns {"vdd": [...], "vss": [...]} as ring() does."""
    tracks = []
    rings = (RING_LEFT, RING_RIGHT)

    # bias and tuning mirrors, one n-well
    row_ys = [TOP_ROW_Y - offset for offset in ROW_OFFSETS]
    for index, ((name, strips), y) in enumerate(zip(MIRROR_ROWS, row_ys)):
        # The tuning rows stay on the bias finger grid, because the drain
        # columns of facing rows meet at their shared vring track.
        x_main = MIRROR_X if name == "bias" else MIRROR_X + 2 * (SD + 0.5)
        gate = KINDS[name]["gate"]
        reach = {"vdd": sum(VDD_RAIL) / 2, gate: RISER_X[gate]}
        tracks += device_row(drawing, y, index % 2 == 1, name, strips, x_main, rings, reach)
    well_bottom = row_ys[-1] - 2.4 - 0.205 - 0.5
    drawing.box(NWELL, RING_LEFT - 0.5, well_bottom, RING_RIGHT + 0.5, row_ys[0] + 4.5)

    # floor pair, a row above and below the column
    vss, vdd = [], [(VDD_RAIL[0], -75.0, VDD_RAIL[1], 75.0)]
    floor_width = island_width(len(FLOOR_STRIPS) - 1, 1.0)
    x_floor = MIRROR_X + (island_width(len(BIAS_STRIPS) - 1, 0.5) - floor_width) / 2
    for offset, flip, edge in ((FLOOR_OFFSETS[0], True, 75.0), (FLOOR_OFFSETS[1], False, -75.0)):
        row = device_row(drawing, TOP_ROW_Y - offset, flip, "floor", FLOOR_STRIPS, x_floor, rings,
                         {"nd": RISER_X["nd"]})
        tracks += row
        rail = [y for net, y, _, _ in row if net == "vss"][0]
        x = x_floor + floor_width / 2
        vss.append((x - 0.6, min(rail, edge), x + 0.6, max(rail, edge)))

    # bias reference
    left, y_ref = REFERENCE
    dummy_width = island_width(1, 4.0)
    width = island_width(len(REF_STRIPS) - 1, 4.0)
    x_main = left + 2 * ISLAND_GAP + dummy_width
    right = x_main + width + 2 * ISLAND_GAP + dummy_width
    reference = device_row(drawing, y_ref, False, "ref", REF_STRIPS, x_main, (left, right),
                           {"pb": RISER_X["pb"], "ib": RISER_X["ib"]})
    tracks += reference
    rail = [y for net, y, _, _ in reference if net == "vss"][0]
    x = x_main + width / 2
    vss.append((x - 0.6, -75.0, x + 0.6, rail))
    ib = [y for net, y, _, _ in reference if net == "ib"]
    drawing.box(MET2, RISER_X["ib"], max(ib) - 0.2, EDGE - 0.2, max(ib) + 0.2)
    drawing.label(MET2, "ib", EDGE - 0.5, max(ib))

    # V-to-I pair, gates facing across their rails
    left, x_main, y_n, y_p = V_TO_I
    head_x = RESISTOR_END + 1.0
    width = island_width(len(V_TO_I_STRIPS) - 1, 1.0)
    right = x_main + width + 2 * ISLAND_GAP + island_width(2, 1.0)
    xnv = device_row(drawing, y_n, True, "xnv", V_TO_I_STRIPS, x_main, (left, right),
                     {"pt": RISER_X["pt"], "vctrl": RISER_X["vctrl"],
                      "snv": RESISTOR_END - 34.0 - 1.0})
    xpv = device_row(drawing, y_p, False, "xpv", V_TO_I_STRIPS, x_main, (left, right),
                     {"nd": RISER_X["nd"], "vctrl": RISER_X["vctrl"],
                      "spv": RESISTOR_END - 53.3 - 1.0})
    tracks += xnv + xpv
    drawing.box(NWELL, left - 0.5, y_p - 3.3 - 0.205 - 0.5, right + 0.5, y_p + 4.5)
    rails = {net: y for net, y, _, _ in xnv + xpv if net in ("vss", "vdd")}
    vss.append((right, rails["vss"] - 0.5, EDGE, rails["vss"] + 0.5))
    vdd.append((right, rails["vdd"] - 0.5, EDGE, rails["vdd"] + 0.5))
    centre = (y_n + y_p) / 2
    drawing.box(MET3, RISER_X["vctrl"] - 0.3, centre - 0.3, EDGE - 0.1, centre + 0.3)
    drawing.label(MET3, "vctrl", EDGE - 0.5, centre)

    # degeneration resistors, rail heads dropped onto the V-to-I tap rails
    snv_head, vss_head = resistor(drawing, RESISTOR_END - 34.0, RESISTOR_Y["xrn"], 1.41, 34.0,
                                  across=True)
    spv_head, vdd_head = resistor(drawing, RESISTOR_END - 53.3, RESISTOR_Y["xrp"], 1.41, 53.3,
                                  across=True)
    for head in (snv_head, vss_head, spv_head, vdd_head):
        head_via(drawing, *head)
    snv = [y for net, y, _, _ in xnv if net == "snv"][0]
    spv = [y for net, y, _, _ in xpv if net == "spv"][0]
    drawing.box(MET2, snv_head[0] - 0.3, snv_head[1], snv_head[0] + 0.3, snv + 0.2)
    drawing.box(MET2, spv_head[0] - 0.3, spv - 0.2, spv_head[0] + 0.3, spv_head[1])
    drawing.box(MET2, head_x - 0.5, vss_head[1], head_x + 0.5, rails["vss"])
    vdd.append((head_x - 0.6, rails["vdd"], head_x + 0.6, 75.0))

    # risers
    for net, x in RISER_X.items():
        riser(drawing, x, sorted({y for name, y, _, _ in tracks if name == net}))

    # vring spine and one metal 3 strap per vring track
    straps = {}
    for net, y, x1, x2 in tracks:
        if net == "vring":
            low, high = straps.get(round(y, 3), (x1, x2))
            straps[round(y, 3)] = (min(low, x1), max(high, x2))
    drawing.box(MET3, SPINE[0], min(straps) - 0.4, SPINE[1], max(straps) + 0.4)
    for y, (x1, x2) in straps.items():
        drawing.box(MET3, SPINE[0], y - 0.4, x2, y + 0.4)
        for index in range(int((x2 - x1 - 0.6) / 1.0) + 1):
            drawing.via2(x1 + 0.3 + index * 1.0, y)

    for box in vdd + vss:
        drawing.box(MET2, *box)
    return {"vdd": vdd, "vss": vss}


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
CAP_SIDE   = 4.0
END_SIDE   = 3.3               # the end phases of each half carry 8 fF more bus wiring
CAP_SIDES  = [CAP_SIDE, END_SIDE, CAP_SIDE, CAP_SIDE, END_SIDE, CAP_SIDE]   # in CAP_X order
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


class Mirrored(Canvas):
    """The drawing seen upside down when sign is -1."""

    def __init__(self, drawing, sign):
        self.drawing = drawing
        self.sign = sign

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, x1, self.sign * y1, x2, self.sign * y2)

    def label(self, layer, text, x, y):
        self.drawing.label(layer, text, x, self.sign * y)


def lo_riser(view, x, y, lowest):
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
    for x, side in zip(CAP_X, CAP_SIDES):
        mim(view, x, CAP_Y, side, side)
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
        lo_riser(view, x, ARRIVAL_Y, 2)
        lo_riser(view, x, PULL_UP_Y[index + 1], 1)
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
# Cell rails
# ----------------------------------------------------------------------------

# A p tap ring carries vss on metal 1 and 2 round the cell, and
# a metal 4 ring inside it carries vdd. Each part's straps are carried out
# to them on metal 2, vdd through a via stack at its end.
VSS_FRAME = (-46.0, -120.0, 165.0, 120.0)
VDD_FRAME = (-43.0, -117.5, 162.0, 117.5)
VDD_WIDTH = 2.0
PART_EDGES = (RING_REGION[0], CONTROL_REGION[2])   # the left and right edges that parts' straps reach
STACK_Y = 115.6                   # vdd stacks of vertical straps, below the LO vss rail
DOGLEG_Y = (CONTROL_REGION[1] - LO_REGION[1]) / 2   # between the control path and the lower LO region


def vdd_stack(drawing, x, y):
    drawing.box(MET2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    drawing.via2(x, y)
    drawing.box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    drawing.via3(x, y)
    drawing.box(MET4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def frames(drawing):
    x1, y1, x2, y2 = VSS_FRAME
    tap_ring(drawing, x1, y1, x2, y2)
    half = RING / 2
    for box in [(x1 - half, y1 - half, x2 + half, y1 + half), (x1 - half, y2 - half, x2 + half, y2 + half),
                (x1 - half, y1 - half, x1 + half, y2 + half), (x2 - half, y1 - half, x2 + half, y2 + half)]:
        drawing.box(MET2, *box)
    for index in range(int((x2 - x1 - 2.0) / 2.0)):
        for y in (y1, y2):
            drawing.via1(x1 + 1.0 + 2.0 * index, y)
    for index in range(int((y2 - y1 - 2.0) / 2.0)):
        for x in (x1, x2):
            drawing.via1(x, y1 + 1.0 + 2.0 * index)
    drawing.label(MET2, "vss", x1, 0.0)

    x1, y1, x2, y2 = VDD_FRAME
    half = VDD_WIDTH / 2
    for box in [(x1 - half, y1 - half, x2 + half, y1 + half), (x1 - half, y2 - half, x2 + half, y2 + half),
                (x1 - half, y1 - half, x1 + half, y2 + half), (x2 - half, y1 - half, x2 + half, y2 + half)]:
        drawing.box(MET4, *box)
    drawing.label(MET4, "vdd", x1, 0.0)


def carry(drawing, net, box):
    """A part's strap out to its rail."""
    x1, y1, x2, y2 = box
    middle = (y1 + y2) / 2
    if x1 <= PART_EDGES[0] or x2 >= PART_EDGES[1]:
        ends = [side for side, reached in ((0, x1 <= PART_EDGES[0]), (1, x2 >= PART_EDGES[1])) if reached]
        for side in ends:
            if net == "vss":
                target = VSS_FRAME[0 if side == 0 else 2]
            else:
                target = VDD_FRAME[0 if side == 0 else 2]
                vdd_stack(drawing, target, middle)
            drawing.box(MET2, min(target, x1), y1, max(target, x2), y2)
        return
    centre = (x1 + x2) / 2
    for sign, end in ((1, y2), (-1, y1)):
        if abs(end) < CONTROL_REGION[3] - 1e-6 or sign * end < 0:
            continue
        if net == "vss":
            drawing.box(MET2, x1, end, x2, sign * VSS_FRAME[3])
        else:
            drawing.box(MET2, x1, end, x2, sign * STACK_Y)
            vdd_stack(drawing, centre, sign * STACK_Y)
            drawing.box(MET4, centre - 0.4, sign * STACK_Y, centre + 0.4, sign * VDD_FRAME[3])


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw():
    drawing = Drawing("vco")
    rings, path, chain = ring(drawing), control(drawing), lo_chain(drawing)
    frames(drawing)

    for net in ("vdd", "vss"):
        for box in rings[net] + chain[net]:
            carry(drawing, net, box)

    # the control path's straps: the xrp head strap is joined through the
    # xpv rail, and the reference row's vss turns right below the control
    # path because an LO pull-up lies under its way down
    for box in path["vdd"]:
        if box[0] > 150.0 and box[2] < PART_EDGES[1]:
            continue
        carry(drawing, "vdd", box)
    for box in path["vss"]:
        if 90.0 < box[0] < 110.0:
            drawing.box(MET2, box[0], DOGLEG_Y - 0.6, box[2], box[1])
            drawing.box(MET2, box[0], DOGLEG_Y - 0.6, VSS_FRAME[2], DOGLEG_Y + 0.6)
            continue
        carry(drawing, "vss", box)
    return drawing


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: vco.py OUTPUT.gds")
    draw().save(sys.argv[1])
