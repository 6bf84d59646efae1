# ----------------------------------------------------------------------------
# mixer_core.py    drawn mixer core, klayout.db script
# ----------------------------------------------------------------------------

import sys

from kit import (BAR, ENDCAP, LI, LICON, MET1, MET2, MET3, NEAR, PAD, PITCH, PSDM, RING, TAP,
                 TRACK, Drawing, Row, island_width, tap_ring)

# ----------------------------------------------------------------------------
# Dimensions, um
# ----------------------------------------------------------------------------

FINGER     = 5.0     # finger width of every device
FAR        = FINGER + 0.8   # first track beyond the drains
AXIS_GAP   = 1.60    # between the sp and sn halves of a switch row
ISLAND_GAP = 0.99    # between switch islands
DROP       = 0.91    # LO drop offset, spaces all 16 drops evenly
BUS_PITCH  = 0.80
GAP        = 0.60    # between the track stacks of two rows
RISER_X    = 19.5
RING_X     = 22.0
TAIL_LENGTH = 0.5     # tail and its diode, for a low vdsat at the 0.16 V tail node


# ----------------------------------------------------------------------------
# Tail and diode
# ----------------------------------------------------------------------------

def tail_row(drawing, y_ref, fingers, length):
    """Sources to vss below, gates to the tail track, drains to a far track."""
    row = Row(drawing, y_ref)
    width = island_width(fingers, length)
    strips, gates = row.island(-width / 2, fingers, length)
    row.gate_bar(gates[0][0], gates[-1][1])
    for index, x in enumerate(strips):
        if index % 2:
            row.strip_to(x, row.track_y(0))
            row.gate_to(x, row.track_y(0, far=False))
        else:
            row.strip_to(x, row.track_y(1, far=False))
    row.implant()
    tracks = {
        "drain": row.track(0, -width / 2, width / 2),
        "gate": row.track(0, -width / 2, width / 2, far=False),
        "vss": row.track(1, -RING_X - RING / 2, RING_X + RING / 2, far=False),
    }
    for side in (-1, 1):
        drawing.via1(side * RING_X, tracks["vss"])
    return tracks


# ----------------------------------------------------------------------------
# gm pair, common centroid ABBA with a dummy at each end
# ----------------------------------------------------------------------------

GM_UNITS = "ABBAABBAABBA"   # A is xgp (gp, sp), B is xgn (gn, sn), two fingers a unit


def gm_row(drawing, y_ref):
    row = Row(drawing, y_ref)
    length = 0.3
    fingers = 2 * len(GM_UNITS)
    width = island_width(fingers, length)
    strips, gates = row.island(-width / 2, fingers, length)
    for unit, kind in enumerate(GM_UNITS):
        drain = strips[2 * unit + 1]
        track = "AB".index(kind)
        row.gate_bar(gates[2 * unit][0], gates[2 * unit + 1][1])
        row.gate_to(drain, row.track_y(track, far=False))
        row.strip_to(drain, row.track_y(track))
    for x in strips[::2]:
        row.strip_to(x, row.track_y(2, far=False))
    dummy_width = island_width(2, length)
    for side in (-1, 1):
        x_left = width / 2 + 0.6 if side > 0 else -width / 2 - 0.6 - dummy_width
        row.dummy(x_left, 2, length, side * RING_X)
    row.implant()
    return {
        "sp": row.track(0, -RISER_X - 0.3, width / 2),
        "sn": row.track(1, -width / 2, RISER_X + 0.3),
        "gp": row.track(0, -width / 2, width / 2, far=False),
        "gn": row.track(1, -width / 2, width / 2, far=False),
        "cs": row.track(2, -width / 2, width / 2, far=False),
    }


# ----------------------------------------------------------------------------
# Switch rows, sp half mirrored by the sn half about x = 0
# ----------------------------------------------------------------------------

# From the axis outward: (gate phase, drain on the sp side, drain on the sn side)
I_SWITCHES = [(6, "mix_in", "mix_ip"), (4, "mix_ip", "mix_in"),
              (2, "mix_in", "mix_ip"), (0, "mix_ip", "mix_in")]
Q_SWITCHES = [(7, "mix_qn", "mix_qp"), (5, "mix_qp", "mix_qn"),
              (3, "mix_qn", "mix_qp"), (1, "mix_qp", "mix_qn")]


def switch_centre(slot):
    return AXIS_GAP / 2 + island_width(4, 0.3) / 2 + slot * (island_width(4, 0.3) + ISLAND_GAP)


def switch_row(drawing, y_ref, switches, outputs, drop_offset, flip):
    """Returns the metal 2 drop of every gate as (phase, x, y at the pad)."""
    row = Row(drawing, y_ref, flip)
    width = island_width(4, 0.3)
    drops = []
    for side in (-1, 1):
        for slot, (phase, drain_sp, drain_sn) in enumerate(switches):
            centre = side * switch_centre(slot)
            strips, gates = row.island(centre - width / 2, 4, 0.3)
            row.gate_bar(gates[0][0] - 0.2, gates[-1][1] + 0.2)
            drain = drain_sp if side < 0 else drain_sn
            for index, x in enumerate(strips):
                row.strip_to(x, row.track_y(0 if index % 2 == 0 else 1 + outputs.index(drain)))
            x = centre + side * drop_offset
            row.gate_contact(x)
            drawing.via1(x, row.y(PAD))
            drops.append((phase, x, row.y(PAD)))
        centre = side * switch_centre(len(switches))
        row.dummy(centre - width / 2, 4, 0.3, side * RING_X)
    row.implant()
    inner = switch_centre(len(switches) - 1) + width / 2 + 0.2
    tracks = {
        "sp": row.track(0, -RISER_X - 0.3, -AXIS_GAP / 2 + 0.3),
        "sn": row.track(0, AXIS_GAP / 2 - 0.3, RISER_X + 0.3),
    }
    for index, net in enumerate(outputs):
        tracks[net] = row.track(1 + index, -inner, inner)
    return drops, tracks


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def guard_ring(drawing, y1, y2):
    tap_ring(drawing, -RING_X, y1, RING_X, y2)
    drawing.label(MET1, "vss", -RING_X, (y1 + y2) / 2)


def tap_strip(drawing, y):
    """Contacted p tap across the core, joined to the ring, for the 15 um
    latch-up reach."""
    drawing.box(TAP, -RING_X, y - 0.205, RING_X, y + 0.205)
    drawing.box(PSDM, -RING_X, y - 0.33, RING_X, y + 0.33)
    drawing.box(LI, -RING_X, y - 0.165, RING_X, y + 0.165)
    for index in range(int((2 * RING_X - 1.0) / 0.5)):
        drawing.square(LICON, -RING_X + 0.75 + 0.5 * index, y, 0.17)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def draw():
    drawing = Drawing("mixer_core")
    below = TRACK / 2 - (NEAR - PITCH)     # a tail row reaches this far under its diffusion
    above = FAR + TRACK / 2
    row_pitch = below + above + GAP

    # tail mirror, diode in the middle of the tail rows
    tail_tracks = []
    for index, kind in enumerate(["tail", "tail", "diode", "tail", "tail"]):
        y_ref = below + index * row_pitch
        if kind == "tail":
            tail_tracks.append(tail_row(drawing, y_ref, 22, TAIL_LENGTH))
        else:
            diode = tail_row(drawing, y_ref, 4, TAIL_LENGTH)
        tap_strip(drawing, y_ref + (row_pitch + FINGER + ENDCAP + BAR[0]) / 2)
    top_of_tail = below + 4 * row_pitch + above

    gm_ref = top_of_tail + GAP + TRACK / 2 - (NEAR - 2 * PITCH)
    gm = gm_row(drawing, gm_ref)

    # switch rows face each other across the LO bus
    # the wider gap keeps mix_qn as far from the gm drain tracks as mix_in is from the ring
    q_ref = gm_ref + FAR + PITCH + TRACK / 2 + 2.0 + FAR + 2 * PITCH + TRACK / 2
    tap_strip(drawing, (gm_ref + q_ref) / 2)
    outputs_q = ["mix_qp", "mix_qn"]
    q_drops, q_tracks = switch_row(drawing, q_ref, Q_SWITCHES, outputs_q, -DROP, flip=True)
    bus_bottom = q_ref - BAR[0] + 1.0
    # Half a line of lo7 beside lo0 and half a line of lo0 beside lo7 give the
    # end phases the same LO coupling as the others; a shield fills each half.
    bus_lines = ["vss", "lo7"] + [f"lo{phase}" for phase in range(8)] + ["lo0", "vss"]
    bus_top = bus_bottom + (len(bus_lines) - 1) * BUS_PITCH + TRACK
    i_ref = bus_top + 1.0 - BAR[0]
    outputs_i = ["mix_ip", "mix_in"]
    i_drops, i_tracks = switch_row(drawing, i_ref, I_SWITCHES, outputs_i, DROP, flip=False)

    # LO bus on metal 3, shields at both ends; every drop crosses the whole bus
    line_y = {}
    reach = switch_centre(3) + DROP + 1.8
    shield = RING_X + RING / 2
    for index, net in enumerate(bus_lines):
        y = bus_top - TRACK / 2 - index * BUS_PITCH
        if net == "vss":
            drawing.box(MET3, -shield, y - TRACK / 2, shield, y + TRACK / 2)
        elif index in (1, len(bus_lines) - 2):
            side = -1 if index == 1 else 1
            drawing.box(MET3, side * reach, y - TRACK / 2, side * 0.2, y + TRACK / 2)
            drawing.box(MET3, -side * shield, y - TRACK / 2, -side * 0.2, y + TRACK / 2)
        else:
            drawing.box(MET3, -reach, y - TRACK / 2, reach, y + TRACK / 2)
            line_y[net] = y
            drawing.label(MET3, net, (-reach + 1.4) * (-1) ** index, y)
        if net == "vss" or index in (1, len(bus_lines) - 2):
            for side in (-1, 1):
                if net != "vss" and side == (-1 if index == 1 else 1):
                    continue
                drawing.via2(side * RING_X, y)
                drawing.box(MET2, side * RING_X - 0.2, y - 0.2, side * RING_X + 0.2, y + 0.2)
                drawing.via1(side * RING_X, y)

    # the half lines join their phases at the bus ends, lo7 left and lo0 right
    for side, dummy, net in ((-1, 1, "lo7"), (1, len(bus_lines) - 2, "lo0")):
        x = side * (reach - 0.2)
        y_dummy = bus_top - TRACK / 2 - dummy * BUS_PITCH
        low, high = sorted((y_dummy, line_y[net]))
        drawing.box(MET2, x - TRACK / 2, low - 0.2, x + TRACK / 2, high + 0.2)
        drawing.via2(x, y_dummy)
        drawing.via2(x, line_y[net])

    for drops, end, away in ((i_drops, bus_bottom - 0.3, 0.2), (q_drops, bus_top + 0.3, -0.2)):
        for phase, x, y_pad in drops:
            drawing.box(MET2, x - TRACK / 2, y_pad + away, x + TRACK / 2, end)
            drawing.via2(x, line_y[f"lo{phase}"])

    # sp and sn risers, mirror images
    for side, net in ((-1, "sp"), (1, "sn")):
        x = side * RISER_X
        drawing.box(MET2, x - 0.3, gm["sp"] - TRACK / 2, x + 0.3, i_tracks[net] + TRACK / 2)
        drawing.label(MET2, net, x, (q_tracks[net] + i_tracks[net]) / 2)

    # cs and tail spines on metal 3
    cs_rows = [tracks["drain"] for tracks in tail_tracks]
    for x in (-7.0, 7.0):
        drawing.box(MET3, x - 0.3, cs_rows[0] - 0.3, x + 0.3, gm["cs"] + 0.3)
        for y in cs_rows + [gm["cs"]]:
            drawing.via2(x, y)
    tail_ys = sorted([tracks["gate"] for tracks in tail_tracks] + [diode["gate"], diode["drain"]])
    drawing.box(MET3, -0.3, tail_ys[0] - 0.3, 0.3, tail_ys[-1] + 0.3)
    for y in tail_ys:
        drawing.via2(0, y)
    drawing.label(MET3, "tail", 0, (tail_ys[1] + tail_ys[2]) / 2)

    # port labels, staggered to stay legible in the plot
    for side, net in zip((-1, 1), ("gp", "gn")):
        drawing.label(MET2, net, 3 * side, gm[net])
    for side, net in zip((-1, 1), outputs_i):
        drawing.label(MET2, net, 6 * side, i_tracks[net])
    for side, net in zip((-1, 1), outputs_q):
        drawing.label(MET2, net, 6 * side, q_tracks[net])

    ring_top = i_ref + FAR + 2 * PITCH + TRACK / 2 + 2.0
    guard_ring(drawing, -1.5, ring_top)
    return drawing


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: mixer_core.py OUTPUT.gds")
    draw().save(sys.argv[1])
