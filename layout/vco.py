# ----------------------------------------------------------------------------
# vco.py    drawn eight-phase ring VCO, klayout.db script
# ----------------------------------------------------------------------------

import sys

from kit import MET3, Drawing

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
