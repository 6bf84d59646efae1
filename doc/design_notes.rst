.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures, their causes and fixes
.. ---------------------------------------------------------------------------

=====================================
Receive Front End Design Notes
=====================================

Each note below records a first cut that failed in simulation, why it
failed, and what was changed. The opening paragraph of each section names
the runs its figures came from. Sections 1 to 5.2 predate the drawn core
and come from the schematic unless a note names the extracted core, and
from section 5.3 on the mixer core is its capacitance extraction unless a
note says schematic. Sections 2.17 to 2.19 were written after the core was
drawn: their runs hold the schematic VCO and the extracted mixer core.
Section 6.6 and section 9 were written while the VCO was drawn, and their
runs hold both extracted blocks unless a note says otherwise.

1 LNA
=====

These figures come from the lna bench (``signoff sim signoff/rxfe.toml lna
--corner CORNER``) and from scratch runs of the same circuit in plain
ngspice, where a note says so.

1.1 Bias mirror noise
---------------------

The first cut fed the PMOS load gate straight from the mirror's diode node.
The mirror's noise was multiplied by the 38:1 ratio into the output and added
about 1.4 to F - 1, as much as the source itself (scratch .noise at lna_out,
tt, 418 MHz). A 49 kohm poly resistor and 1.8 pF now filter the load gate at
about 1.5 MHz, and the mirror's share is negligible.

1.2 gm at ss_hot
----------------

Four 100 um input devices gave 24.5 mS at ss_hot, short of the 25 mS that the
noise budget needs. A fifth device raised it to 25.3 mS, and S11 stays below
-15.8 dB at every corner (lna bench).

1.3 Cascode headroom
--------------------

The output rests at the Vgs of M1, about 0.74 V, because the feedback
resistor carries no DC current. A cascode gate from two stacked diodes left
M2 with no Vds. The cascode gate is now an M1 replica plus a 0.45 V resistor
drop, which leaves M1 and M2 0.33 to 0.43 V each.

1.4 Model bins in plain ngspice
-------------------------------

With the PDK's .lib flow, an nfet_01v8 instance wider than 100 um in total
finds no model bin. Wide devices are repeated instances of 100 um or less.

1.5 Wire loads
--------------

Every schematic leaf carries a capacitor to vss for each run of its own
wiring, with the run's length and metal beside it in the netlist. The runs
are costed from the nominal area and fringe capacitances of the PDK's Magic
tech file (sky130A.tech). A 0.5 um line gives 94 aF/um on metal 1, 84 aF/um
on metal 2 and 88 aF/um on metal 3, and a 1 um line of metal 4 gives
82 aF/um, so the estimates take 0.1 fF/um on metal 1, 0.09 fF/um on metals 2
and 3 and 0.08 fF/um on metal 4. Local nodes are given 5 to 20 um, nodes that
run along a row of devices 30 to 120 um, and nodes that pass a whole
capacitor array (the baseband outputs) or all eight mux gates 200 um. The top
level rxfe keeps only the runs between blocks, to which the gn and tail runs
from mixer_bias to the core were added at 5 fF each. The LNA's loads are
listed below.

=====  =====  ======  =====  ======================================
Node   Load   Run     Metal  Path
=====  =====  ======  =====  ======================================
in     5 fF   60 um   4      DC block top plates to the edge
gate   11 fF  120 um  2      DC block array along the M1 row
casc   8 fF   80 um   1      M1 drains to the M2 row
out    7 fF   80 um   2      M2 and load drains
fb     3 fF   30 um   1      feedback resistor to the output
ib     2 fF   20 um   1      bias pin to the mirror
pref   6 fF   60 um   1      mirror to the cascode bias and filter
pgate  5 fF   50 um   1      filter to the load gates
vcas   8 fF   80 um   1      along both M2 devices
vrep   1 fF   10 um   1      replica
=====  =====  ======  =====  ======================================

The lna bench gave the figures below without and with the loads of every
block (``signoff sim signoff/rxfe.toml lna --corner CORNER --samples 0``,
mixer core extracted, other blocks schematic). The margin is the distance
to the limit with the loads.

=============  ===========  =======  ==========  ==========  ==========
Row            Limit        Corner   Without     With        Margin
=============  ===========  =======  ==========  ==========  ==========
s11            at most -8   tt       -21.44 dB   -22.38 dB   14.38 dB
s11                         ff_cold  -16.08 dB   -16.47 dB   8.47 dB
s11                         ss_cold  -24.31 dB   -25.50 dB   17.50 dB
lna_stability  at least 45  tt       122.14 deg  121.61 deg  76.61 deg
lna_stability               ff_cold  117.55 deg  117.11 deg  72.11 deg
lna_stability               ss_cold  120.74 deg  120.32 deg  75.32 deg
lna_gain       at least 16  tt       20.33 dB    20.31 dB    4.31 dB
lna_gain                    ff_cold  19.38 dB    19.39 dB    3.39 dB
lna_gain                    ss_cold  21.65 dB    21.62 dB    5.62 dB
=============  ===========  =======  ==========  ==========  ==========

The receiver bench at tt and 418 MHz (``signoff sim signoff/rxfe.toml
receiver --corner tt --samples 0 --at channel_mhz=418``, mixer core
extracted, other blocks schematic) gave the figures below. Every row stays
met, and conversion gain falls by 0.06 dB.

===============  =======================  ===========  ===========  ========
Row              Limit                    Without      With         Margin
===============  =======================  ===========  ===========  ========
conversion_gain  at least 28 dB           51.64 dB     51.57 dB     23.57 dB
noise_figure     at most 15 dB            8.113 dB     8.124 dB     6.876 dB
iq_phase         85 to 95 degrees         90.178 deg   90.182 deg   4.818 deg
lo_leakage       at most -70 dBm          -104.85 dBm  -104.89 dBm  34.89 dB
power            at most 8.5 mW           4.802 mW     4.802 mW     3.698 mW
receive          at least 28 dB           51.70 dB     51.64 dB     23.64 dB
receive_typical  at least 28 dB           51.70 dB     51.64 dB     23.64 dB
gm_saturation    at least 0 V             0.1624 V     0.1625 V     0.1625 V
tail_saturation  at least 0 V             0.0751 V     0.0751 V     0.0751 V
===============  =======================  ===========  ===========  ========

With the loads the receiver was also run at 434 MHz at ff_hot and ss_hot,
where the sign-off put the lowest conversion gain and the lowest gm
saturation margin. Every row was met. ff_hot gave 45.31 dB of conversion
gain, 10.26 dB of noise figure and 0.0503 V of tail margin, and ss_hot gave
0.0730 V of gm margin.

2 VCO
=====

These figures come from the vco bench at the corners (``signoff sim
signoff/rxfe.toml vco --corner CORNER``), from scratch transients of the
same circuit with vctrl stepped by 0.1 V (sections 2.5 and 2.8), and from
the crossing corners (section 2.9). Sections 2.10 to 2.15 come from the tuning
bench of signoff/rxfe_vco.toml and from scratch copies of it, with the
extracted core and the schematic VCO carrying its estimated wire loads.

2.1 Latch alone cannot round the LO
-----------------------------------

With no RC between ring and switches, latch sizes from none to equal to the
input inverters gave 10 to 90 % edges of 40 to 50 degrees and tops of 65 to
105 degrees at tt, because a starved inverter ring slews rail to rail. A
per-phase RC (res_high_po of w = 1 um and l = 30 um, into a 25 um2 MIM
capacitor plus the switch gates and bus, near 1.2 ns) now rounds every phase
the same way.

2.2 Higher ring mode through the RC
-----------------------------------

With a large R and small ring devices the ring ran at 410 to 640 MHz with a
reduced swing, because the R isolates the load at high frequency and leaves
the loop excess gain there. Larger, longer ring devices (l = 0.6 um) fixed
it, and the vco bench now rejects a start that settles more than 10 % away
from the ramp run's frequency.

2.3 V-to-I compression
----------------------

A narrow PMOS diode pushed the V-to-I device into triode and the rail
mirror lost headroom at the top of the control range. A wide 1:8 mirror
(40 um diode, 320 um output, l = 0.5 um) now feeds the ring rail.

2.4 Latched state at ss_hot
---------------------------

With the latch at a quarter of the inverter width, both latched patterns
(each p node equal to its n node, alternating along the ring) stayed latched
at ss_hot and vctrl = 1.5 V, with about 0.1 mV of differential signal. The
latch is now half the inverter size, and every start, from the supply ramp
or from either latched pattern, takes 16 to 23 ns at all four corners in the
sign-off run.

2.5 Range lost to the stronger latch
------------------------------------

The stronger latch slowed the ring by about 20 %, which left f_max at
ss_cold at 205 MHz against the 217 MHz limit. More V-to-I current alone
(degeneration resistor l = 15 um) drove the rail mirror into triode, so the
ring's own devices set the top frequency (288 MHz at tt). The 1:8 mirror, a
wider ring PMOS (w = 12 um) and the longer RC resistor now give 314 MHz at
tt and 262 MHz at ss_cold.

2.6 Short inverters lower the LO high level
-------------------------------------------

Input inverters of l = 0.5 um reached 330 to 388 MHz at tt, but the ring
rail fell and the LO high level dropped to 1.10 V at ss. The inverters keep
l = 0.6 um and a wider PMOS instead, and the NMOS was narrowed to w = 3 um,
which raised the high level by 30 to 40 mV.

2.7 Falling edge at ff_cold
---------------------------

The 10 to 90 % falling edge at vctrl = 0.3 V read 83.5 degrees at ff_cold,
where the RC is smallest. A larger capacitor gained only 2 degrees and cost
40 mV of high level at ss_hot. The longer RC resistor and a 42.5 uA floor
current bring the edge to 98 degrees.

2.8 Steep tuning curve
----------------------

With the V-to-I degeneration at l = 12 um the curve stepped about 40 MHz per
0.1 V near 200 MHz and went flat above 1.0 V. At l = 20 um the slope is
about 30 MHz per 0.1 V across the channel range at every corner, which
suits the receiver bench's interpolated control search.

2.9 LO high level at the fast, high-RC crossing
-----------------------------------------------

The crossings run (``make crossings``, extracted core) read lo_high at
1.096 V at ff_highrc_cold (ff, 1.71 V, 0 C, high res and cap) against
1.1 V. The low phase was lo7 at vctrl = 1.5 V, where the ring runs at
297 MHz and the per-phase RC, at its largest, takes the most off the swing.
Three changes were tried on a scratch copy with the crossing corners added,
each at all nine corners of the vco bench (``signoff sim signoff/rxfe.toml
vco --corner ...``).

.. list-table::
   :header-rows: 1

   * - Change
     - lo_high at ff_highrc_cold
     - Row that failed
   * - RC resistor 11 % shorter, floor 50 uA
     - 1.140 V
     - vco_high, 208.9 MHz at ss_lowrc_hot
   * - LO capacitor 4.5 um a side
     - 1.132 V
     - lo_edge, 88.6 degrees at ss_lowrc_cold
   * - LO capacitor 4.5 um a side, floor 50 uA
     - 1.132 V
     - none

The third is kept. The higher floor lifts the low end of the tuning curve,
which widens the edge in degrees there, and the smaller capacitor lifts the
high level at the top of the range. The thinnest margins left are f_max at
ss_lowrc_hot (219.4 MHz against 217 MHz) and f_min at ff_highrc_hot
(192.4 MHz against 201 MHz). The smaller capacitor also raised the gm pair's
transient margin at ss_hot and 434 MHz from 46 to 73 mV (receiver bench,
extracted core).

2.10 Wire loads and the fast, hot crossing at 1.89 V
----------------------------------------------------

The tuning bench of signoff/rxfe_vco.toml (``signoff sim
signoff/rxfe_vco.toml tuning --corner CORNER --samples 0``) was first run
on the VCO of section 2.9, with no wire loads. It read f_min at
202.6 MHz at ff_highrc_hot_1v89 (ff, 1.89 V, 70 C, high res and cap), so
vco_drawn_low was already missed there, and f_max at 219.7 MHz at
ss_lowrc_hot. The other figures agreed with section 2.9 within 0.7 MHz.

Estimated wire loads were then added to the VCO's own nodes (4 fF on each
ring node, 20 fF on vring, 3 fF on pd, 1 fF on sv). The figures below, and
those of sections 2.11 to 2.13, come from a scratch copy of the tuning
bench's netlist (extracted core) with vctrl held at 0.3 V for 60 ns and
then stepped by 0.1 V every 25 ns up to 1.5 V, run in plain ngspice with
each corner's model files. Its low-end figures read up to 8 MHz below the
tuning bench, whose 0.3 V run is longer. The gain is the steepest 0.1 V
step that crosses 201 to 217 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 0.3 V (MHz)
     - f at 1.5 V (MHz)
     - Gain at the band (MHz/V)
   * - tt
     - 166.2
     - 289.5
     - 252
   * - ss_lowrc_hot
     - 152.3
     - 208.7
     - 34
   * - ss_lowrc_cold
     - 147.0
     - 213.8
     - 60
   * - ff_highrc_cold
     - 170.3
     - 280.9
     - 232
   * - ff_highrc_hot_1v89
     - 190.6
     - 336.1
     - 222

The loads take the top at both slow, low-RC crossings below 217 MHz. There
the rail sits at 1.64 V and the curve is flat above 1.1 V, so the ring
devices, not the control current, set the top. The V-to-I is off below
0.5 V and crosses the band between 0.6 and 0.8 V, where the gain is above
220 MHz/V at tt and with fast devices.

2.11 Faster ring (first attempt)
--------------------------------

Each change below was run at the crossings on the scratch stepped copy.

.. list-table::
   :header-rows: 1

   * - Change
     - Gain
     - Loss
   * - Inverters at l = 0.5 um
     - f_max 292.5 MHz at ss_lowrc_hot
     - lo_high 1.054 V at ff_highrc_cold, f at 0.3 V 234.7 MHz at ff_highrc_hot_1v89
   * - Rounding resistor at l = 55 um
     - f_max 230.9 MHz at ss_lowrc_hot
     - lo_high 1.057 V at ff_highrc_hot_1v89, f at 0.3 V 212.0 MHz there
   * - Mirror and floor at twice the length
     - none
     - the control node settles in over 60 ns after the supply ramp
   * - Inverter PMOS alone at l = 0.5 um, floor 40 uA
     - f_max 260.6 MHz at ss_lowrc_hot, 170.3 MHz at 0.3 V at ff_highrc_hot_1v89
     - lo_edge 88.4 degrees at ss_lowrc_cold (0.3 V), lo_high 1.085 V at ff_highrc_cold (1.5 V, 338 MHz), gain 252 to 363 MHz/V
   * - The same with 100 kohm LO pull-ups to vdd
     - lo_high 1.165 V at ff_highrc_cold
     - f at 0.3 V 197.1 MHz at ff_highrc_hot_1v89
   * - The same with the inverter NMOS at w = 2 um
     - lo_high 1.140 V at ff_highrc_cold
     - f_max 213.8 MHz at ss_lowrc_hot

The shorter PMOS is kept, because it alone restores the top at the slow
corners. The low edge and the fast high level still fail, and the gain
grows, because the whole range is still crossed by a V-to-I that starts
near 0.5 V. The pull-ups lift the LO mean by about 80 mV and are worth
their current, since the high level is the limit at the fast, high-RC
corners.

2.12 V-to-I from 0.3 V (second attempt)
---------------------------------------

A V-to-I that follows vctrl directly cannot span 0.3 to 1.5 V at 1.71 V.
A native device conducts at 0 V but its source sits above its gate, so it
runs out of drain headroom under the PMOS diode near 0.7 V (DC sweep of the
control branch at the crossings), and a standard device is off below
0.5 V. The gate is therefore fed from a 200 kohm divider between vctrl
and a reference of two stacked NMOS diodes near 1.5 V, so that it sits at
about vctrl / 2 + 0.75 V, and the source is degenerated by 15.8 kohm. With
a 32.5 uA floor and 200 kohm pull-ups the curve was straight from 0.3 to
1.5 V at every crossing, with a gain of 70 to 94 MHz/V at the band, but
f at 0.3 V read 209.8 MHz at ff_highrc_hot_1v89 and the top bent over to
230.1 MHz at ss_lowrc_cold, where the V-to-I ran out of headroom under the
mirror diode. Without the pull-ups lo_high read 1.098 V at ff_highrc_cold.

2.13 LVT mirror (third attempt)
-------------------------------

The mirror diode and rail device were made pfet_01v8_lvt to give the V-to-I
more headroom, the degeneration was cut to 11.3 kohm and the floor to
21.25 uA. The top became straight to 1.5 V (gain 57 to 115 MHz/V), but
the low end spread. At 0.3 V the supply current was 0.367 mA at
ss_lowrc_cold and 0.434 mA at ff_highrc_hot_1v89, and f was 124.9 and
193.8 MHz, a ratio of 1.55 against 1.22 with the standard mirror of
section 2.12. lo_edge then fails at the slow, cold end, because the edge
shrinks in degrees with the frequency. A wider LVT mirror (60 and 480 um)
gave 200.1 MHz at 0.3 V at ff_highrc_hot_1v89, and one at l = 1 um left the
control node unsettled after 60 ns. With the standard mirror back and
everything else kept, the ratio fell to 1.17 (142.9 MHz at ss_lowrc_cold,
166.5 MHz at ff_highrc_hot_1v89), with lo_edge at 90.6 degrees at
ss_lowrc_cold.

2.14 Adopted design
-------------------

The design of section 2.13 with the standard mirror was given 100 kohm LO
pull-ups to vdd and run on the tuning bench with the control sweep
(``signoff sim signoff/rxfe_vco.toml tuning --corner CORNER --samples 0
--at sweep=1``) at the five corners of rxfe_vco.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_min (MHz)
     - f_max (MHz)
     - lo_edge (degrees)
     - lo_high (V)
     - Gain (MHz/V)
   * - tt
     - 164.59
     - 294.10
     - 103.56
     - 1.2847
     - 126.3
   * - ss_lowrc_hot
     - 166.97
     - 242.40
     - 99.77
     - 1.4017
     - 92.1
   * - ss_lowrc_cold
     - 151.18
     - 236.74
     - 90.80
     - 1.4103
     - 103.2
   * - ff_highrc_cold
     - 150.90
     - 268.34
     - 104.30
     - 1.1716
     - 130.0
   * - ff_highrc_hot_1v89
     - 187.21
     - 315.97
     - 108.62
     - 1.1955
     - 118.7

Every row was met, but lo_edge at ss_lowrc_cold kept less than 1 % and
would be lost to the extra ring capacitance of the drawing. Three changes
were then run on scratch copies of the circuit, each at ss_lowrc_cold,
ff_highrc_cold and ff_highrc_hot_1v89 (``signoff sim`` with a scratch
configuration naming the copy, tuning bench, ``--samples 0``).

.. list-table::
   :header-rows: 1

   * - Change
     - f_min at ss_lowrc_cold
     - lo_edge at ss_lowrc_cold
     - f_min at ff_highrc_hot_1v89
     - lo_high at ff_highrc_cold
   * - Pull-ups to vring
     - 115.0 MHz
     - 77.4 degrees
     - 150.1 MHz
     - 1.164 V
   * - Pull-ups to vring, floor 22.5 uA
     - 118.5 MHz
     - 79.1 degrees
     - 156.5 MHz
     - 1.161 V
   * - LO capacitor 5 um a side
     - 147.6 MHz
     - 93.4 degrees
     - 188.0 MHz
     - 1.139 V

Pull-ups to vring take their current from the starved rail, which slows
the low end by 20 to 24 % at every corner and costs the edge. The larger
LO capacitor is kept. It trades 33 mV of the high level at the fast,
high-RC crossing, which extraction will help because it slows the ring,
for 2.6 degrees of edge at the slow, cold crossing, which extraction will
cost. Its figures at every corner are in Receive Front End Verification,
section 5, and the final sizes are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - Inverters
     - NMOS 3/0.6 um, PMOS 12/0.5 um
     - ring stage input
   * - Latch
     - NMOS 2/0.5 um, PMOS 4/0.5 um
     - ring stage load
   * - Floor
     - 17/1 um from the 8/1 um reference (21.25 uA)
     - current at vctrl = 0.3 V
   * - Offset reference
     - 20 uA into two 8/1 um NMOS diodes (near 1.5 V)
     - divider end
   * - Divider
     - two res_high_po of 0.35 by 215 um (200 kohm each)
     - gate at vctrl / 2 + 0.75 V
   * - V-to-I
     - NMOS 16/1 um, res_high_po 1.41 by 49 um (11.3 kohm)
     - control current
   * - Rail mirror
     - PMOS 40/0.5 um to 320/0.5 um
     - 1:8 onto vring
   * - LO rounding
     - res_high_po 1.41 by 42.75 um, MIM 5 by 5 um
     - per phase
   * - LO pull-up
     - res_high_po 0.35 by 108 um (100 kohm) to vdd
     - per phase

2.15 Limits of the range
------------------------

The low end is held from both sides. The 10 to 90 % edge of an LO phase
shrinks in degrees as the frequency falls, and at ss_lowrc_cold, where the
rounding RC is smallest, it reaches 90 degrees near 138 MHz. The fast, hot
crossing at 1.89 V runs 1.27 times faster at the same control (188.0
against 147.6 MHz at 0.3 V), partly because the pull-ups and the mirror
pass more current at the higher supply. A low end 5 % below 201 MHz with
three sigma of mismatch (3.5 MHz at ff_highrc_hot_1v89) would need
181 MHz there and so about 143 MHz at ss_lowrc_cold, with under 2 % of
edge margin left. The nominal corners hold 5 % at both ends, and the ten
mismatch samples at ff_highrc_hot_1v89 reach 192.98 MHz, 4.0 % below
201 MHz. The top keeps 9.3 % beyond 217 MHz at ss_lowrc_cold, so extraction can slow
the ring by several percent before the top is at risk. A longer rounding
resistor would widen the edge further, but it takes the high level at the
fast, high-RC crossing below 1.1 V (section 2.11), and the 5 um capacitor
already spends half of the high-level margin that the pull-ups won.

2.16 LO shape rows on the undrawn VCO
-------------------------------------

The first clean-clone CI with the VCO's own configuration (commit 95b1f6c)
ended with rxfe_vco at SIGNOFF FAIL, although every figure was met. The
project rows lo_top, lo_edge and lo_high are printed by the tuning bench,
which holds the vco cell, and signoff fails every row of a cell with no
layout, as it does the locked vco_drawn rows. Only those locked rows had
been listed on signoff/pending. The three LO shape rows of rxfe_vco are now
listed there too, with their schematic figures, until the VCO is drawn.

2.17 Gate-only control input and its noise
------------------------------------------

The control input fed a 200 kohm divider to an offset reference, so vctrl
sank 2.82 uA at 0.3 V at tt (tuning bench .dc), and ``make phase_noise`` put the control path at -89.0 dBc/Hz at
1 MHz against -106.4 dBc/Hz for the ring's own devices. The divider, the
reference and the floor were replaced by three parts on the ring rail: a
fixed bias mirrored from ib_vco, a rising part from a degenerated NMOS and a
falling part from a degenerated PMOS, both with vctrl on the gate alone. The
figures below come from scratch copies of the tuning bench's netlist run
with signoff's own ngspice settings, and from ``signoff sim`` where named.

The first scratch decks were run without the kit's compatibility mode
(``ngbehavior=hsa``, which signoff sets in its .spiceinit). They read
158.3 MHz at 0.3 V at ss_lowrc_cold where ``signoff sim`` of the same
netlist read 133.6 MHz, so every figure of those decks was discarded and
every later scratch run copies signoff's .spiceinit.

Three ways to lower the control path's noise were tried at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Bias gate filtered at a few kilohertz, with a fast start
     - A PMOS in triode as the filter resistor was off, because the
       bias gate sits near 0.72 V and the PMOS threshold is near 1 V. With
       eight NMOS of 0.42/20 um in triode, 10 pF of MOS capacitance to
       vdd, a bypass switch and a 17 times replica of the bias diode
       during power-on, the gate reached its level within 2 % by 40 ns at
       ff_highrc_hot_1v89 but kept a 25 ns tail, because the replica's sink
       loads the ib_vco diode. The VCO then drew 1.1 mA in the benches'
       measurement windows, and the power-on pulse had not ended by 400 ns.
   * - No filter, reference mirror at l = 4 um
     - -90.8 dBc/Hz at 1 MHz from the control path (64.3 pA/sqrt(Hz) on
       the rail current). At 1 MHz the ib_vco diode gives 59 pA, the
       bias NMOS 28.5 pA, the bias PMOS diode 24.3 pA and the rail device
       8.8 pA, while each tuning part stays below 6 pA.
   * - Adopted circuit of section 2.18
     - The estimate of Receive Front End Verification, section 7.3.

The filter cannot be made to work inside the benches' start. A pole at a
few kilohertz needs R C^2 of at least 9.4e-16 (0.67 nV/sqrt(Hz) at 1 MHz,
3 pA with the rail device's 4.5 mS), so at least 10 pF with 9 Mohm. The
bias gate moves the ring by about 2.7 MHz per mV, and it must be charged by
about 1 V within 40 ns of the supply ramp and settle to 0.1 mV, because
every bench measures from 50 ns. That needs about 4 mS of diode gm at the
bias density during start-up, and releasing a replica of that size moves
the bias by its own mismatch, which the filter then holds for about 70 us.
The bias is therefore unfiltered, and the phase-noise target stays on the
pending list. It is reached by a filter with a start-up of a few
microseconds, which needs every bench that starts the VCO to wait for it.

2.18 Range, LO edge and tuning gain
-----------------------------------

The falling part subtracts more current at a high supply and with fast
devices, so it lowers the bottom of the range at ff_highrc_hot_1v89. With
a 1:2 mirror and the bias at 368 uA, the vco bench read f_min at 129.7 MHz
and lo_edge at 88.2 degrees at ff_cold (ff, 1.89 V, 0 C, low res and cap),
where the low resistors add to the effect, and the tuning bench read f_max
at 215.9 MHz at ss_lowrc_cold (``signoff sim``). The bias was raised to
about 430 uA and the rising part's mirror was varied. The table gives the
scratch runs at the nine corners of both configurations, with 4 fF on each
ring node and, at the four crossings, with 10 fF.

.. list-table::
   :header-rows: 1

   * - Rising mirror
     - Lowest f_max, 4 fF
     - Lowest f_max, 10 fF
     - Steepest gain across the band
     - Lowest lo_edge, 10 fF
   * - 1:3
     - 254.0 MHz (ss_lowrc_hot)
     - not run
     - 283 MHz/V (ff_cold)
     - not run
   * - 1:2
     - 235.1 MHz (ss_lowrc_cold)
     - 217.8 MHz (ss_lowrc_cold)
     - 172.6 MHz/V (ff_cold)
     - 93.34 degrees (ss_lowrc_cold)
   * - 1:2.5, adopted
     - 245.3 MHz (ss_lowrc_cold)
     - 226.8 MHz (ss_lowrc_cold)
     - 221.4 MHz/V (ff_cold)
     - 93.34 degrees (ss_lowrc_cold)

The 1:2 mirror keeps only 0.4 % of the top with 10 fF on each ring node, so
the drawing would have no room. The 1:2.5 mirror is kept, and the tuning
gain target is missed. The gain is steepest near 0.75 V, where the rising
part turns on as the falling part turns off. At 4 fF the adopted circuit
keeps f_min between 155.0 MHz (ff_cold) and 187.6 MHz
(ff_highrc_hot_1v89), lo_edge at 96.1 degrees or more and lo_high at
1.135 V or more (ff_highrc_cold).

2.19 Operating point of the control search at ff_cold
------------------------------------------------------

The receiver and model benches' control search holds the supply at its full
value from the start, so ngspice first finds an operating point. With the
gate-only control input, gmin stepping and source stepping both failed at
ff_cold (ff, 1.89 V, 0 C, low res and cap), and ngspice fell back to its
transient operating point. In the clean-clone sign-off of commit fa3f72e,
run beside other jobs, each search at ff_cold took 15 to 20 minutes of CPU
against about one minute at the other corners, and CI ran for 82 minutes.

The cause was the start of the ring, not the control path. Every deck that
holds the supply at its full value started the ring with
``.ic v(lo0)={vdd} v(lo4)=0``, and ngspice holds those two nodes during the
operating point, which leaves the ring's other stages, the rail and the
falling part in a state that gmin stepping could not reach at ff_cold. Two
fixes were tried on a copy of the search deck that ``signoff sim
signoff/rxfe.toml receiver --corner ff_cold`` wrote for 402 MHz, each run in
plain ngspice with the sign-off's .spiceinit:

.. list-table::
   :header-rows: 1

   * - Start of the ring
     - Operating point at ff_cold
     - Search curve at tt against the .ic start
   * - .ic on lo0 and lo4 (as landed)
     - gmin and source stepping fail, transient operating point
     - (reference)
   * - supply ramp, 10 ns, .ic kept
     - trivial (supply at 0 V), run 42 s
     - 1.1 to 1.8 MHz off from 0.9 V up, 3.5 MHz at 0.6 V: some node has not
       settled within the 820 ns run (the mixer bias behind its gate
       resistors is the likely one; not checked)
   * - 100 uA for 1 ns from lo4 into lo0 at t = 0, no .ic
     - converges at once, run 43 s
     - within 0.02 MHz at every step

The kick is kept in the search deck, the receiver deck, the model's mixer
deck and the direct-gain bench's deck. On a copy of the receiver's settled
run (the rxfe deck ended after its LO window) at ff_cold, the operating point
needs only dynamic gmin stepping, and at tt the kick and the .ic start give
the LO at 219.856 and 219.855 MHz. ``signoff sim signoff/rxfe.toml receiver
--corner ff_cold --samples 0`` then took 3.5 minutes of wall time for both
channels (6.7 CPU minutes) and ``signoff sim signoff/rxfe.toml model
--corner ff_cold --samples 0`` 5.1 minutes, with kvco 159.5 and 153.1
MHz/V, as before the fix. The clean-clone CI of commit 0ddecc0, with the kick,
took 24.4 minutes and passed.

3 Mixer
=======

These figures come from scratch runs of the mixer design bench
(benches/mixer_check.sp) in plain ngspice at the four corners, and from
``make mixer_check`` at tt in section 3.5.

3.1 gm/Id of the pair
---------------------

The first gm pair (40/0.5 um) gave 2.65 mS at 220 uA, a gm/Id of 12. The
pair is now 60/0.3 um in 12 fingers, near 3.9 mS at 250 uA, and the gate
bias replica was resized to match.

3.2 Tail current and headroom
-----------------------------

The tail carried 446 uA instead of 500 uA with 45 mV of saturation margin,
because its node sat near 0.2 V. The mirror is now 22:1 with a 440/1 um
tail, and the replica puts the tail node near 0.16 V.

3.3 gm pair in triode with a 1.1 V LO
-------------------------------------

With the LO high level at 1.1 V the switch sources fell to 0.29 V at ss and
the gm pair went into triode (-50 mV margin, 4 dB of mixer gain). Switches
of 20/0.3 um need less gate overdrive, and with the tail fix the margin is
+39 mV at ss_hot on the mixer design bench.

3.4 Output common mode
----------------------

A 4 kohm load gives the gain, but with only about 31 uA left in each load
after the bleed it puts the output common mode at 1.67 V. One shared
resistor per channel now drops the common mode alone, and its noise cancels
in the difference.

3.5 Switch flicker through commutation
--------------------------------------

The commutated switch flicker S_sw = 8 (2 I v_n / (S T))^2 RL^2 was taken on
the mixer design bench (``make mixer_check``, schematic, tt, 1.4 V sine LO
at 210 MHz, S = 6.75e8 V/s, RL = 4.09 kohm). The bleed cuts it by a factor
near 4, as the table shows.

.. list-table::
   :header-rows: 1

   * - Bleed
     - Switch node current
     - v_n
     - S_sw at mix_i
   * - 75 %
     - 62 uA
     - 48.4 nV/rtHz
     - 21.7 nV/rtHz
   * - none
     - 239 uA
     - 46.0 nV/rtHz
     - 79.3 nV/rtHz

Scratch runs of the same bench at the four corners and LO high levels of
1.1 V and 1.7 V gave 14.6 to 33 nV/rtHz with the bleed and 57 to 117 nV/rtHz
without.

4 Test Path
===========

These figures come from the testpath bench at the four corners (``signoff
sim signoff/rxfe.toml testpath --corner CORNER``) and, in section 4.3, from
an operating point of the peak detector alone.

4.1 Mux dead zone at ss_cold
----------------------------

Transmission gates of 2 um NMOS and 4 um PMOS dropped up to 40 mV near
0.9 V into the 1 Mohm pin load at ss_cold. Gates of 8 um NMOS and 32 um PMOS
now leave about 5 mV static error (testpath bench).

4.2 Peak detector followers too weak for atest
----------------------------------------------

With 1 uA follower sinks the held level took microseconds to recharge the
10 pF pin load, and a selected pk_out read below pk_ref. The sinks are now
5 uA, and the detector draws about 30 uA when enabled.

4.3 Peak detector bias at ss_cold
---------------------------------

The bias PMOS sat in triode at ss_cold with vb at 1.565 V from a 1.71 V
supply. A wider diode stack (16/0.5 um) puts vb at 1.36 to 1.44 V and pk_ref
at 0.62 to 0.66 V, with 45 mV of margin.

4.4 Mux leakage at ff_hot
-------------------------

At ff_hot the idle level on atest read 8.3 mV against 5 mV. The testpath
bench reads it at the operating point, where mix_ip sits at 1.51 V, and the
off PMOS of that gate, with its gate only 0.2 V above its source, leaked
7.5 nA into the 1 Mohm pin load. Every gate is now a T-switch, two
transmission gates of 16/64 um in series with an NMOS that grounds the node
between them while the select is low, and the idle level reads 0.037 mV at
ff_hot (testpath bench).

4.5 Detector offset with mismatch
---------------------------------

With mismatch the two 2/0.15 um followers spread pk_out minus pk_ref by
16.3 mV (1 sigma) with no signal, and 4 of 10 samples at tt read below the
1 mV of peak_low. Larger followers would have loaded lna_out through a
larger coupling capacitor, so the detector is instead reset and read with
no tone first, and the tone readings are taken less that zero. All 10
samples now read 2.96 to 3.45 mV at -40 dBm (``signoff sim
signoff/rxfe.toml testpath --corner tt --samples 10``).

4.6 Negative readings in the testbench
--------------------------------------

ngspice's compose read a negative value after another as a subtraction, so
the detector file went unwritten and one mismatch sample failed. The bench
now sets the vector elements one at a time.

4.7 Wire loads in the test path
-------------------------------

The peak detector and the mux carry the wire loads below, costed as in
section 1.5. The detector's gate node divides the LNA signal against the
100 fF input capacitor, so its run is kept to 10 um beside the follower.

=============  ======  ======  =====  ============================================
Node           Load    Run     Metal  Path
=============  ======  ======  =====  ============================================
en             3 fF    30 um   1      enable to the inverter and the four switches
en_b           2 fF    20 um   1      inverter to the bias switch
ib             2 fF    20 um   1      bias pin to its diode and the sinks
pref           2 fF    20 um   1      follower bias mirror
nsw1, mid      0.5 fF  5 um    1      local, each
vb             4 fF    40 um   1      diode stack to the replica and input resistor
gate           1 fF    10 um   1      input capacitor to the follower
pk_out         3 fF    30 um   1      follower, sink, hold capacitor and reset
pk_ref         3 fF    30 um   1      the same on the replica side
sko, skr       0.5 fF  5 um    1      local, each
sel_b          4 fF    40 um   1      each gate, inverter to both PMOS and shunt
mux mid        2 fF    20 um   1      each gate, between the transmission gates
mux in         1 fF    10 um   1      each gate, input to the first gate
mux out        18 fF   200 um  2      past all eight gates to the pin
=============  ======  ======  =====  ============================================

The testpath bench gave the figures below without and with the loads of
every block, on the bench of before section 4.8 (``signoff sim
signoff/rxfe.toml testpath --corner CORNER --samples 0``, mixer core
extracted, other blocks schematic). peak_low at ff_hot, the row nearest its
limit, fell by 3 percent to 1.80 mV.

==============  ===========  =======  =========  =========  =========
Row             Limit        Corner   Without    With       Margin
==============  ===========  =======  =========  =========  =========
test_mux_path   at most 10   tt       1.402 mV   1.420 mV   8.580 mV
test_mux_path                ff_hot   1.516 mV   1.523 mV   8.477 mV
test_mux_idle   at most 5    tt       0.0678 mV  0.0678 mV  4.932 mV
test_mux_idle                ff_hot   0.0374 mV  0.0374 mV  4.963 mV
peak_low        at least 1   tt       3.225 mV   3.185 mV   2.185 mV
peak_low                     ff_hot   1.853 mV   1.798 mV   0.798 mV
peak_high       at least 30  tt       71.11 mV   70.35 mV   40.35 mV
peak_high                    ff_hot   46.01 mV   45.38 mV   15.38 mV
==============  ===========  =======  =========  =========  =========

4.8 Testbench run time
----------------------

With the wire loads, one run of the testpath bench took 183 s of CPU at tt
and 127 s at ff_hot, against 1.5 min in the CI budget. The ring runs through
the whole sequence and sets the timestep (about 0.05 ns on average at tt,
with 29 percent of the steps rejected and retried), so the run was shortened
by a shorter sequence and a looser truncation-error tolerance. Every step of
the sequence and every figure stays.

The sequence was changed as follows.

- The detector's zero pass, its reset and the reading with no tone, moved
  from the vctrl slot into the bb_ip slot. pk_out minus pk_ref stays within
  0.001 mV of its final value from 200 ns to the old reset at 1160 ns, at
  tt and at ss_cold, so the reading at 405 ns is settled.
- The vctrl slot moved behind mix_ip, so that it runs while the detector is
  read with the -40 dBm and -25 dBm tones. The mux stood idle during those
  passes before. The tone now starts at 860 ns instead of 1320 ns.
- bb_qp and bb_qn get 90 ns slots, read 45 ns after the select, instead of
  120 ns read at 65 ns. At tt their atest error settles within 0.1 mV by 20
  and 44 ns after the select, and their errors stay below that of the worst
  select at every corner.
- pk_ref gets 120 ns read at 65 ns, instead of 150 ns read at 95 ns. Its
  error falls by 0.003 mV/ns there at tt and stays below that of pk_out.
- The pk_out slot grew from 200 ns to 260 ns. It now follows vctrl with no
  idle gap, so atest starts about 30 mV higher (ss_cold) and must come down
  through the follower's 5 uA sink. A 200 ns slot left its error at 1.72 mV
  at ff_hot, against 1.52 mV before.
- bb_ip, bb_in, mix_ip and vctrl keep their slots. bb_in read 20 ns
  earlier gave 1.52 mV at tt, above the worst select. At ss_cold the
  atest error of bb_ip and vctrl is still falling at the reading, by 0.05
  to 0.07 mV/ns. The 10 pF on atest pulls the selected node, which then
  recovers only through its own source, the baseband amplifier's 200 kHz
  pole or the 10 kohm vctrl feed, while atest lags the node by only about
  12 ns (error over slope). These slots are set by the node, not by the mux
  near mid-rail.

The vctrl select now falls within the -40 dBm pass. It lifts vctrl by about
0.25 V (ss_cold) through the charge on atest, so the ring runs faster during
that reading (seven periods in 24.9 ns against 26.6 ns at tt). The reading
is an average over whole periods and moved by under 0.03 mV.

The tolerance was chosen from trial runs of the same deck to 400 ns at tt,
in plain ngspice on one thread. The table gives the CPU time per simulated
nanosecond and the shift of the ring period over 50 periods.

==========================  =======  ============
Setting                     CPU      Ring period
==========================  =======  ============
default (trtol 7)           86 ms    reference
trtol 10                    70 ms    +0.02 %
trtol 20                    44 ms    +0.25 %
trtol 20, tmax 0.2 ns       47 ms    +0.24 %
trtol 30                    39 ms    +0.22 %
reltol 1e-3                 32 ms    +0.37 %
method gear                 102 ms   +0.05 %
==========================  =======  ============

The trials shared the machine with other runs, so their CPU times are good
to about 15 percent. Every setting moved atest and bb_ip, averaged over 360
to 395 ns, by under 0.03 mV. mix_ip moved by up to 0.5 mV, because it
carries LO ripple and this fixed window does not span whole periods.

The bench takes trtol 40. Over the whole sequence at ss_cold, trtol 30
took 21,300 timesteps (accepted and rejected) against 27,500 at trtol 20
and changed every figure (atest errors and detector readings) by under
0.03 mV. At ff_cold, the slowest corner, trtol 40 took 23,600 timesteps and
moved every figure by under 0.04 mV against trtol 30. reltol 2e-4 with
trtol 30 took 19,500 timesteps there with the same figures, but reltol was
left at the project's 1e-4, because it also sets the Newton tolerance of
the levels that are read. A larger maximum step
gives nothing, since the truncation error sets the step. The bench already
saved only the ten vectors that its measures use, and the operating point
(dynamic gmin stepping) takes under 2 s, so neither was changed.

The figures and CPU times before and after are given below, from ``signoff
sim signoff/rxfe.toml testpath --corner CORNER --samples 0`` with the wire
loads of section 4.7 in both (mixer core extracted, other blocks
schematic).

==============  ===========  =======  =========  =========  =========
Figure          Limit        Corner   Before     After      Margin
==============  ===========  =======  =========  =========  =========
test_mux_path   at most 10   tt       1.420 mV   1.442 mV   8.558 mV
test_mux_path                ff_hot   1.523 mV   1.505 mV   8.495 mV
test_mux_idle   at most 5    tt       0.0678 mV  0.0678 mV  4.932 mV
test_mux_idle                ff_hot   0.0374 mV  0.0374 mV  4.963 mV
peak_low        at least 1   tt       3.185 mV   3.174 mV   2.174 mV
peak_low                     ff_hot   1.798 mV   1.805 mV   0.805 mV
peak_high       at least 30  tt       70.35 mV   70.36 mV   40.36 mV
peak_high                    ff_hot   45.38 mV   45.44 mV   15.44 mV
CPU time                     tt       183 s      66 s
CPU time                     ff_hot   127 s      54 s
==============  ===========  =======  =========  =========  =========

At the other corners one run took 66 s (ss_cold), 80 s (ff_cold, the
slowest) and 56 s (ss_hot), and every row was met (Receive Front End
Verification, section 2.3). Before the pk_ref slot was cut and trtol raised
from 30 to 40, ff_cold took 93 s.

5 Receiver Bench
================

These figures come from the receiver bench (``signoff sim
signoff/rxfe.toml receiver --corner CORNER``).

5.1 Search steps too short
--------------------------

With 40 ns steps and 15 ns of settling, the search found only two periods
at vctrl = 0.4 V (near 119 MHz) and failed at tt. Steps of 50 ns still left
three crossings in the window, which failed two of the ten mismatch samples,
and read the frequency before the step had settled, so twice the
interpolated frequency missed the channel by 1.3 MHz and the run needed its
correction transient. Steps are now 60 ns with 30 ns of settling, and a
step needs two whole periods.

5.2 Switch flicker load
-----------------------

The commutated switch flicker first took its load resistance from the DC
drop across the mixer load, which counts the shared common-mode resistor.
That read about 15.7 kohm in place of about 4 kohm a side and put the
noise figure at 15.0 dB at ss_hot and 434 MHz. The fixture now drives a
differential test current into the mixer outputs and takes half the
differential impedance at 100 kHz, and the same case reads 9.3 dB.

5.3 Noise terms against two references
--------------------------------------

The RF term of the noise estimate was referred to the source EMF (the
.noise run's inoise), while the baseband and switch terms were divided by
the conversion gain from the port, which carries only about half the EMF
(abs(v_ant / v_emf) reads 0.48 at tt and 0.51 at ff_hot). Those two terms read
4.3 times low. The switch's gate-referred flicker was also taken on a
10/0.3 um device, half the drawn switch, and the handover slope S was one
phase's, where the current moves with the difference of the two gates,
about twice as steep. Every term is now referred to the EMF through the
measured port ratio, v_n is taken on the switch as drawn in
circuits/mixer_core.spice, and S is the slope of the difference. The
table gives the figures before and after (receiver bench, schematic core,
kit-size resistors and capacitors, ``signoff sim signoff/rxfe.toml receiver
--corner CORNER --samples 0``).

.. list-table::
   :header-rows: 1

   * - Corner and channel
     - nf_dsb_db before
     - nf_dsb_db after
     - Baseband share, before and after
     - Switch share, before and after
   * - tt, 402 MHz
     - 7.79 dB
     - 8.09 dB
     - 0.20, 0.89
     - 0.58, 0.32
   * - tt, 434 MHz
     - 7.86 dB
     - 8.14 dB
     - 0.21, 0.93
     - 0.68, 0.37
   * - ff_hot, 402 MHz
     - 9.70 dB
     - 10.10 dB
     - 0.52, 1.97
     - 1.08, 0.52
   * - ff_hot, 434 MHz
     - 9.77 dB
     - 10.15 dB
     - 0.54, 2.04
     - 1.22, 0.58

The baseband share grows by the factor 4.3, and the switch share falls
because the drawn switch has half the flicker density of the smaller
device and the steeper slope quarters the moved current. The RF share is
unchanged (4.22 at tt, 6.73 at ff_hot). The row holds with near 5 dB of
margin.

5.4 gm pair margin from states the mixer never sits in
------------------------------------------------------

gm_saturation was read at the fixture's operating points, with every gate
at the crossing level or one gate high. In operation two switches share a
node at each handover, and the source nodes dip there. The transient
minimum of vds minus vdsat over the tone window reads 0.117 V at tt and
434 MHz against 0.140 V at the fixture. The margins of the gm pair and the
tail now come from the receiver transient, and the fixture's own margin is
printed as fixture_margin_v and fails the run only where the .noise runs
would be taken in triode.

5.5 Swing sweep on the extracted core
-------------------------------------

The baseband swing was first taken by a DC sweep of the fixture, 301 points
a channel. On the extracted core every point needed dynamic gmin stepping,
and the fixture took about 4.5 minutes in place of a second. The sweep now
runs on the two baseband amplifiers alone, at the mixer output level of the
fixture's operating point.

5.6 Channel missed at the tuning knee
-------------------------------------

With the 50 uA VCO floor of section 2.9, 418 MHz lies near the knee where
the V-to-I turns on, and the whole sign-off run (``signoff run
signoff/rxfe.toml`` on a clean clone) failed two of the ten mismatch
samples at tt. In sample 3 the search's interpolation gave 0.6735 V and
204.31 MHz, and its one correction from the search curve's slope gave
0.6933 V and 209.65 MHz, still 1.29 MHz off the channel. The bench now
makes up to two corrections, the later ones from the secant through its
last two runs, and the final check still fails the run beyond 1 MHz.

5.7 Search read against another circuit
---------------------------------------

The control search runs a small deck of the VCO, the core, mixer_bias and
mixer_load with the bias input held at 0.55 V, and its instances differ
from those of rxfe, so a mismatch sample draws another VCO there. Its
interpolated control missed the channel on the first rxfe transient at
ss_cold and 434 MHz, where 0.8349 V gave 217.861 MHz, 1.72 MHz high at the
channel, and the run needed one secant correction. A mismatch sample at tt
once came out 9.4 MHz off. The search now ends with settled runs, each the
receiver deck itself ended 2 ns after its LO window. Up to there such a run
takes the same time steps as the whole transient, and it holds the same
instances, so it draws the same mismatch and reads exactly the LO that the
transient will read at that control (0.6873 V read 209.236 MHz in both the
receiver and the model bench at tt). A settled run within 0.25 MHz of the
channel keeps its control. One within 2 MHz is corrected once by the search
curve's slope, or by the secant once there are two runs, and the receiver
transient runs there. A larger miss gets another settled run, up to three.
The receiver transient keeps its two secant corrections, and the bench
prints their count as corrections, the settled runs as settled_runs and the
search curve's slope at the channel's control as kvco_mhz_per_v (MHz/V at
the VCO).

The search points are now joined by a monotone cubic (Fritsch and Carlson)
in place of straight lines, which follows a knee or a flat end between two
points without overshoot and gives the slope at the control. Nothing in the
search depends on where the knee lies. The settled runs, not the
interpolation, take out the difference between the two circuits. At tt the
cubic gave 0.6873 V and straight lines 0.6862 V, and the receiver
transient met the channel at 0.6864 V. The search's steps still need two
whole periods in a 29 ns window, which holds down to about 100 MHz at
0.3 V.

The table gives the runs before and after (receiver bench, extracted core,
other blocks schematic, ``signoff sim signoff/rxfe.toml receiver --corner
CORNER --samples 0 --at channel_mhz=CHANNEL``). CPU time is that of the
whole run.

.. list-table::
   :header-rows: 1

   * - Corner and channel
     - CPU before
     - Corrections before
     - 2 f_lo before
     - CPU after
     - Corrections after
     - 2 f_lo after
   * - tt, 418 MHz
     - 183 s
     - 0
     - 417.82 MHz
     - 181 s
     - 0
     - 417.99 MHz
   * - ss_cold, 434 MHz
     - 302 s
     - 1
     - 433.90 MHz
     - 186 s
     - 0
     - 434.00 MHz
   * - ss_hot, 402 MHz
     - not run
     -
     -
     - 174 s
     - 0
     - 402.03 MHz

Each after run made one settled run and met the channel on its first rxfe
transient. At ss_cold the settled run read 217.408 MHz at 0.8319 V and its
correction gave 0.8292 V, and at ss_hot 201.316 MHz at 0.6576 V gave
0.6554 V. The search's slope at the channel's control read 266 MHz/V at
tt, 152 MHz/V at ss_cold and 149 MHz/V at ss_hot. Every receiver figure
moved by less than 0.02 dB, 0.01 degrees or 0.05 mV, and every row still
holds. The ss_hot run was not made before the change.

Two mismatch samples at tt and 418 MHz (``signoff sim signoff/rxfe.toml
receiver --corner tt --samples 2 --at channel_mhz=418``, the fewest samples
that the command runs) show the case that the settled runs are for. The
search's control read 9.36 MHz and 4.95 MHz high at the channel on the
receiver deck, because the search deck drew its own mismatch. A second
settled run then landed 0.16 MHz and 0.10 MHz from the channel, and the
receiver transient at that control read the same LO to the kHz (208.922
and 209.052 MHz). Both samples met the channel on their first transient
with no correction. They took 194 s and 202 s against 172 s for the nominal
run of the same command (567 s of CPU for the three), and every mismatch
row held (iq_phase_deg 89.78 to 90.00 degrees, lo_leak_dbm -110.2 to
-102.7 dBm).

5.8 Search time step
--------------------

The search took 67 s of the 183 s at tt with 20 ps steps. With 40 ps steps
it takes 37 to 42 s, and its 13 points move by at most 0.022 MHz below
0.8 V and 0.225 MHz at 1.5 V (tt), which the settled runs take out. Scratch
runs of the same deck in plain ngspice at 60 ps and 80 ps took 41 s and
43 s against 38 s at 40 ps, because the local truncation error, not the
step limit, then sets the step, so the step stays at 40 ps. The receiver
transient and the settled runs keep 20 ps.

6 Mixer Core
============

These figures come from the receiver bench on the extracted core at the
five corners (``signoff sim signoff/rxfe.toml receiver --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0``), from the core bench, and
from ``signoff run signoff/rxfe_core.toml --only drc,lvs,pex`` while the
layout was drawn.

6.1 Tail margin at ff_hot
-------------------------

With a 440/1 um tail the transient margin of the tail read 25 mV at ff_hot
and 38 mV at ff_cold after extraction, and the gm pair's 41 mV at ss_hot.
The gate bias replica sets the tail node with a poly resistor, which reads
low at the fast corners where the tail's vdsat does not fall with it. The
tail and its diode are now 0.5 um long with the same width, which lowers
vdsat by about 25 mV and the tail current by about 3 %. The extracted core
then reads 50 mV for the tail at ff_hot and 46 mV for the gm pair at
ss_hot, at a cost of 0.4 dB of conversion gain at ff_hot (45.3 dB).

6.2 Dummies left floating in LVS
--------------------------------

The first drawing's metal 1 bar meant to tie each dummy to vss touched only
one of its strips, so LVS found 29 nets against 19. The bar now spans every
strip of a dummy and runs to the guard ring.

6.3 Latch-up spacing
--------------------

With only the outer guard ring, parts of the tail and switch rows lay more
than 15 um from a contacted p tap, and Magic's full rules gave 83 LU.2
markers. Contacted tap strips now run between the rows.

6.4 Uneven LO neighbour coupling
--------------------------------

An I drop and a Q drop in the same column sat 1 um apart, and the LO lines'
coupling to their neighbours alternated between 3.79 and 3.18 fF. Spacing
all 16 drops evenly along the bus brought every neighbour pair to 3.42 to
3.46 fF. A 2 um gap between the gm row and the Q switch row also brought the
coupling of mix_qn to sn and to sp within 0.4 fF of each other.

6.5 Core bench window
---------------------

The core bench first fitted its phasors over exactly one period of the
5 MHz offset, and the sampled window came out a step short of it, so the
fit refused the run. The transient now runs to 255 ns and the fit takes
everything from 50 ns on.

6.6 End lines of the LO bus
---------------------------

The bus ran vss, lo0 to lo7, vss, so lo0 and lo7 had one LO neighbour and
a shield. The extraction gave them 4.97 and 5.06 fF to the other phases
against 8.22 to 8.31 fF for lo1 to lo6, with the same total near 12.8 fF.
Whole lines of lo7 beside lo0 and of lo0 beside lo7 doubled the lo0 to lo7
coupling to 6.66 fF, because each line adds the same pair. The bus now has
half a line of lo7 beside lo0 (left half) and half a line of lo0 beside lo7
(right half), each joined to its phase at the bus end, with a shield over
the other half. Every phase then couples 9.1 to 9.4 fF to the others and
3.6 to 3.9 fF to each neighbour, and lo0 and lo7 carry 3.9 fF more in all.
The core bench at tt and 434 MHz (``signoff sim signoff/rxfe_core.toml
core --corner tt --samples 0 --at channel_mhz=434``) read an I/Q phase of
90.014 degrees and an I/Q gain difference of 0.024 dB, against 90.149
degrees and 0.17 dB before.

7 Test-Mode Controller
======================

test_ctrl synchronises step and test_en in two stages each, shifts a one-hot
select, and counts the 16-cycle pk_rst pulse and the 256-cycle wait in one
8-bit counter.

7.1 Testbench on an older Icarus
--------------------------------

Icarus 12, the version a package manager installs, rejects ``break`` and a
``return`` from a task, both of which the first testbench used. The loops
were rewritten, and the benches now run on Icarus 12 and 13.

7.2 atest checked off channel
-----------------------------

The first run around the real-number model gave 11 failures, with atest off
by 11 mV on bb_ip and 43 mV on mix_ip. The testbench held vctrl at 0.9 V,
which put the model's LO 90 MHz off the channel, so the baseband moved
faster than atest could follow. The testbench now sets vctrl to the model's
own control voltage for the channel (VCO_CENTER_V).

7.3 Hold slack at the margin
----------------------------

With the clock uncertainty of 0.25 ns applied to hold as well as setup, the
flow added 38 hold buffers and closed at 0.0997 ns of hold slack. Tester
jitter moves only the next edge, so hold now carries 0.05 ns of uncertainty,
and the flow adds 22 buffers and closes at 0.157 ns.

7.4 Step held through a reset
-----------------------------

With test_en and step both high, a reset in the middle of a check started
check 0 again within four cycles of its release, because the synchroniser
came out of reset low and saw the held step as a rising edge. The step
synchroniser now resets high, so a held step starts nothing until it falls
and rises again.

7.5 Step just ahead of test_en
------------------------------

A step that rose 1 ns before a clock edge, with test_en 1 ns after it,
passed its synchroniser a cycle ahead of test_en and was lost, and the
tester waited for a ready that never came. While test_en is low the edge
detector now follows only a falling step, so a step raised ahead of test_en
is taken once test_en has passed its own synchroniser.

7.6 Testbench blind to a stuck pk_rst
-------------------------------------

The testbench dropped test_en only during the wait, so a controller that
left pk_rst high when test_en fell inside the pulse passed every check. A
case with test_en falling inside the pulse now catches it. An ``inside``
expression in one message stopped Icarus 13 from compiling the new
testbench and was replaced by plain comparisons.

8 Real-Number Model
===================

rxfe_model is fitted at each corner from block runs: an LNA run with its
real load and the switch gates held at the LO crossing level, a mixer run
with the VCO at the channel and a tone fed into the coupling capacitor
through the LNA's 235 ohm output resistance, a baseband .ac run with a DC
sweep of the two amplifiers alone, and a detector run at two port levels,
which model_fit leaves out (section 8.12). The model bench then compares
the model's conversion gain with one chain run of rxfe at 418 MHz.

8.1 Fit window below one period
-------------------------------

The first model_fit run at tt and the first model run at ss_cold stopped
with a window of 0.99 periods, because the search left the LO 0.2 to 1 MHz
off the channel and the offset fell below 5 MHz. The large-tone window is
now 340 ns, which holds a period down to 3 MHz, and the run fails with a
plain message below that.

8.2 Mixer cubic term moved with its window
------------------------------------------

The mixer's cubic term went from 35 to 53 when the window grew, because a
sloped baseline over less than two periods traded against the tone. The
fit now takes a constant baseline for that window and a 40 mV drive, which
compresses the gain by 0.9 dB, and the term holds near 50 per square volt.

8.3 Filter form at the 5 MHz offset
-----------------------------------

The first discrete form of the mixer pole read 0.25 dB low at 5 MHz, where
the conversion gain is taken. A bilinear one-pole filter is 0.01 dB off
there and exact at DC.

8.4 Run time
------------

The mixer run at 40 ps steps in place of 20 ps moved the gain by 0.003 dB
and cut its run from 117 s to 73 s at tt. The baseband sweep fell from 201
to 41 points (87 s to 18 s) and the detector run from 55 s to 21 s with
50 ps steps.

8.5 IIP3 below the stretch target
---------------------------------

The model gives -32 to -39 dBm of IIP3 over the corners against the
stretch target of -20 dBm. At tt the stage intercepts, referred to the
port, are -8.6 dBm for the LNA, -27.4 dBm for the mixer and -36.2 dBm for
the baseband amplifier's input pair, which compresses near 0.25 V of
differential input behind 34 dB of LNA and mixer gain.

Three trials move the two limiting stages. Each is a patch in
benches/trials, and ``make iip3_trials`` (commit 618f9b3) applied each to a
scratch copy and ran the model and receiver benches at tt. The table gives
the model's figures and the receiver's at 434 MHz. Noise shares are F - 1
in units of the source.

=================================  ======  ======  ========  ======  =====  ========  ======  ======
Trial                              IIP3    Mixer   Baseband  Model   NF     Baseband  Switch  gm
                                   (dBm)   (dBm)   (dBm)     cg_db   (dB)   share     share   margin
                                                             (dB)                             (V)
=================================  ======  ======  ========  ======  =====  ========  ======  ======
design                             -36.8   -27.4   -36.2     51.3    8.13   0.98      0.29    0.159
bb_degeneration                    -30.0   -27.5   -26.2     44.1    9.90   4.25      0.29    0.159
bb_degeneration_half_bleed         -28.1   -21.9   -26.7     44.7    10.24  4.09      1.07    0.115
strong_degeneration_quarter_bleed  -24.0   -20.9   -20.8     40.9    --     --        --      --
=================================  ======  ======  ========  ======  =====  ========  ======  ======

The first trial puts about 4 kohm between the baseband pair's sources,
with one tail a side. The baseband intercept rose 10 dB for 7.5 dB of
baseband gain, and the resistor's noise raised the baseband share fourfold. The
second also cuts the bleed from 75 to 50 percent of a gm device, so the
switches carry 1.9 times their current and cut off later. The mixer
intercept rose 5.5 dB, and the switch flicker share 3.7 times. The third
doubles the degeneration and cuts the bleed to 25 percent. The mixer
moved only 1 dB more, so past switch cut-off the gm pair itself (l = 0.3 um
at gm/Id near 15, in the drawn core) holds the mixer near -21 dBm. Its
receiver run stopped, because the baseband output no longer compressed by
1 dB within the swing sweep, so its noise figure and margins were not
measured (-- in the table).

With the LNA at -8.6 dBm, -20 dBm needs both the mixer and the baseband
near -16.7 dBm. That is 4 dB past the third trial in the mixer, which only
a more linear gm pair could give, at a cost in the RF path's noise share
that is already three quarters of F - 1. The baseband would need 4 dB more
intercept, for about 3 dB less gain and a higher noise share again. The
bleed of 75 percent and the 18 dB of baseband gain are set by the noise
budget, so the row is out of reach in this architecture and stays unmet.
No trial was adopted. The best figure, -24.0 dBm at tt, came from the
third trial, 12.8 dB above the design's.

8.6 Direct gain window
----------------------

The first launch of the direct 100 kHz run would have failed at its end,
because its fit window was exactly one period of the offset and came out
slightly short once clipped to the sample points. A 5 MHz version of the
same bench showed it. The window now ends two time steps past the period.

8.7 Detector fitted before it settled
-------------------------------------

The detector run first held each level for 200 ns, and its readings still
rose 13 to 17 percent in the last 50 ns, because the 1 pF hold capacitor
sees the 10 pF atest load through the mux and settles with a time constant
near 110 ns. Under the controller's own timing the transistors read
1.742 mV (ff_hot, -40 dBm), 44.38 mV (ff_hot, -25 dBm) and 3.034 mV (tt,
-40 dBm), and the model 20 percent less. Each level is now held for 350 ns,
and the settled value and time constant are fitted to the approach. The fit
fails when the window spans fewer than 1.5 time constants or the reading
rises without settling. The model now reads 1.741, 44.78 and 3.039 mV under
the same timing.

8.8 VCO curve outside its fit
-----------------------------

The tuning curve was a quadratic fitted within 0.25 V of the channel's
control, and at tt it gave 508 MHz at 1.5 V against the circuit's 308 MHz.
The model now holds the control search's 13 points and interpolates between
them, held at the ends. At the channel's control the circuit's LO lies
0.31 MHz below the model's at tt and 1.04 MHz below at ss_cold, the
difference between the search's 60 ns steps and the mixer run.

8.9 Output falling past compression
-----------------------------------

Each stage's cubic was clamped at zero gain, so the model's baseband output
fell past the cubic's peak and reached zero above about 20 mV at the port.
Each stage now holds its output at the cubic's peak beyond it. The gain and
the IIP3 are unchanged.

8.10 Mixer pole hidden from the agreement row
---------------------------------------------

The mixer gain is fitted at the 5 MHz offset and divided by the pole's
response there, and the model multiplies it back, so a wrong pole would not
move cg_error_db. The model now prints its gain at 100 kHz (cg_spot_db),
which the datasheet compares with the direct transistor measurement, and
the fit fails for a mixer pole outside 5 to 100 MHz.

8.11 Planted model fault that stopped its own bench
---------------------------------------------------

The first planted fault for the model_gain row halved the mixer tail
reference. At four corners model_fit read -84 to -93 dB, but at ss_hot the
mixer outputs rose to the supply, the baseband amplifier's transfer was
compressed at its centre, and the fit stopped with too few points before
compression. A run that stops catches nothing, so the fault was replaced by
a slip that leaves every operating point in range: the baseband tail mirror
diode at w = 20 um in place of 2 um. Each baseband tail then carries a
tenth of its current, and model_fit.cg_db falls by about 18 dB, to 32.8 dB
at tt and 26.7 dB at ff_hot, where the row fails.

8.12 Run time of the fit
------------------------

The planted fault of section 8.11 reruns model_fit at every corner, and
model_fit took 217 s of CPU at tt. Its runs took 66 s for the search, 78 s
for the mixer, 10 s for the LNA, 21 s for the baseband and 41 s for the
detector, and the model bench repeats every one of them before its chain
run. The following changes shorten them in both benches.

- The search takes 40 ps steps (section 5.8).
- The mixer run no longer holds an LO window of its own before the tones.
  The LO frequency, its crossing level, the mixer offsets and the common
  level are read in the small tone's window, the levels as the constant of
  a least-squares fit of the tone and a constant, so that the tone and
  ngspice's uneven steps do not weight them. The small tone starts at
  150 ns and is fitted over one whole period of the offset with a sloped
  baseline, which reads within 0.001 dB of two periods with a quadratic
  baseline on the same run. Both windows hold one period down to 3.2 MHz,
  and the run is 880 ns in place of 1100 ns.
- The baseband amplifier's DC sweep ran on the whole fixture, where each of
  its 41 points needed dynamic gmin stepping (16 s of the 21 s). It now
  runs on the receiver's swing deck, the two amplifiers alone at the mixer
  output level of the fixture's operating point, in about a second.
- model_fit leaves out the detector run and the mixer's large tone, because
  neither the detector nor the mixer's compression takes part in the gain
  at the receiver's level. The detector's parameters stay at the model's
  own defaults there, the mixer holds its small tone's gain with no cubic
  term, and its run is 525 ns. The model bench still fits both. model_fit
  reads 51.317 dB at tt against the model bench's 51.285 dB, and 45.403 dB
  at ff_hot against 45.389 dB.

The model's table joins its points by straight lines, so the mixer run and
VCO_CENTER_V keep the straight-line control of the search (section 5.7),
where the model's LO sits exactly on the channel.

Two other cuts made the runs slower and were dropped. The mixer deck at
80 ps steps took 85 s against 76 s at 40 ps, and the baseband deck with
itl1 = 500 and itl2 = 200 took 36 s against 20 s and still stepped gmin at
every point (scratch runs of the tt decks in plain ngspice).

The table gives the benches before and after (``signoff sim
signoff/rxfe.toml BENCH --corner CORNER --samples 0``, extracted core,
other blocks schematic). CPU time is that of the whole run, and it moved by
up to a quarter with the load that other jobs put on the machine, so the
rows marked paired ran the old and the new bench at the same time.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - CPU before
     - CPU after
     - cg_db before
     - cg_db after
     - cg_error_db before
     - cg_error_db after
   * - model_fit, tt
     - 217 s
     - 83 s
     - 51.283 dB
     - 51.317 dB
     -
     -
   * - model_fit, ff_hot
     - 204 s
     - 83 s
     - 45.389 dB
     - 45.403 dB
     -
     -
   * - model_fit, ss_cold, paired
     - 202 s
     - 87 s
     - 53.988 dB
     - 54.048 dB
     -
     -
   * - model, tt, paired
     - 314 s
     - 278 s
     - 51.283 dB
     - 51.285 dB
     - 0.353 dB
     - 0.354 dB
   * - model, ff_hot
     - 303 s
     - 308 s
     - 45.389 dB
     - 45.389 dB
     - 0.126 dB
     - 0.100 dB

In the paired model run at tt the search took 35 s against 63 s, the mixer
61 s against 80 s and the baseband 3 s against 24 s, while the new settled
run added 30 s, and the chain's transient and fixture took about 100 s in
both. The ff_hot run after the change ran under a heavier load than the one
before, and an earlier run of nearly the same bench took 268 s. Neither
chain run needed a correction before or after, so the model bench gains
most at the corners where the old search needed one, each of which cost a
whole transient of about 100 s.

The planted fault bb_amp_diode_width, applied to a scratch copy, still
fails model_gain at ff_hot with 26.694 dB against 28 dB (``signoff sim
signoff/rxfe.toml model_fit --corner ff_hot --samples 0``, 104 s under load).

8.13 Mixer cubic term from the shorter windows
----------------------------------------------

The mixer's cubic term at tt reads 47.1 per square volt in place of 50.6,
and 46.1 at ff_hot. The term hangs on about 0.8 dB of compression, so a
0.1 dB change in the large tone's gain moves it by about 12 percent, and
the baseline chosen for the large window moves it further. Refitting the
large tone of the final tt run with a constant baseline over the 315 ns
window, over one whole period, and over one whole period with a sloped
baseline gave 47.1, 50.1 and 39.0, and the old run's 340 ns window gave
50.6, 48.8 and 39.6 in the same way. The fit keeps the constant baseline
over the whole window, as before, and the change lies within that spread.
The mixer's stage intercept moves from -27.4 dBm to -27.1 dBm at tt and
from -24.7 dBm to -24.4 dBm at ff_hot, and iip3_dbm from -36.82 dBm to
-36.79 dBm at tt and from -32.07 dBm to -31.98 dBm at ff_hot, still limited
by the baseband amplifier, so the row stays unmet as section 8.5 records.
The baseband cubic term from the amplifiers alone reads 21.988 at tt, the
same as the fixture's sweep to five digits.

9 Drawn VCO
===========

These figures come from ``signoff run signoff/rxfe_vco.toml --only
drc,lvs,pex`` and ``signoff extract`` while the VCO was drawn, from the
tuning bench on the extracted VCO (``signoff sim signoff/rxfe_vco.toml
tuning --corner NAME --samples 0``), from the receiver at tt and 418 MHz,
and from scratch copies of the tuning deck whose extracted netlist was
edited by hand as each note says.

9.1 Implant of the narrow resistors
-----------------------------------

The first pull-up resistor, 0.35 um wide, had its high-poly implant 0.2 um
past the poly, and KLayout's deck flagged rpm.1a (1.27 um at least). The
implant is now 1.27 um wide at least for every width.

9.2 Ring nodes above the allowance
----------------------------------

The first drawn ring gave about 21 fF of wiring on each ring node. With
the drains kept on li, one crossing of the axis on metal 3 for each node
and the stage-to-stage runs between the rows of the other half, the nodes
read 13.31 to 13.60 fF, of which about 7 fF lies beside the devices (gate
poly beside the drain li, the drain li beside the source strips, the gate
contacts and the resistor head). With the schematic's rounding chain the
top of the range fell to 213.28 MHz at ss_lowrc_cold, below 217 MHz, with
the LO edge at 93.98 degrees. Scratch copies of that run gave:

- every ring node capacitor scaled to 10 fF in all: 224.07 MHz,
- the LO wiring of the drawing left out: 212.04 MHz,
- 10 percent more bias mirror fingers (154): 222.30 MHz,
- 50 um rounding resistors: 229.21 MHz, but an LO high level of 1.079 V at
  ff_highrc_cold,
- 50 um rounding resistors with 4 um capacitors: 226.90 MHz and 1.121 V.

The LO wiring costs the ring nothing, and a longer rounding resistor
isolates the ring from the LO node, while a smaller capacitor gives back
the LO level that the resistor and the drawing's LO wiring take. The
resistors are now 51 um long and the capacitors 4 um square. At 52 um the
top reached 230.88 MHz and the LO high level fell to 1.116 V, so 51 um
splits the two margins.

9.3 LO wiring of the drawing
----------------------------

The LO lines run about 140 um from the capacitors to the ports at the
cell's left edge, so each carries 32 to 40 fF of wiring, 10.5 to 11.1 fF of
it to each neighbouring phase. The half lines that close the ring of phases
at the bus ends add about 8 fF to lo0, lo3, lo4 and lo7. The I/Q phase at
tt read 89.99 degrees, but the LO leakage read -90.2 dBm against -107 dBm
with the schematic VCO. A scratch copy with the vss wiring of those four
lines lowered to that of the others gave -99.7 dBm, so the unequal LO load
set the leakage. Capacitors of 3.5 um square on lo0, lo3, lo4 and lo7,
about 8 fF less than the others, gave -100.4 dBm at tt, but the clean-clone
sign-off of 08fd2c4 read -97.92 dBm at ff_hot and 434 MHz and -98.45 dBm at
ff_cold. At ff_hot and 434 MHz, 3.7, 3.5, 3.3 and 3.2 um gave -93.83,
-97.92, -104.51 and -107.69 dBm, and 3.3 um gave -109.14 dBm at tt and
418 MHz and -105.87 dBm at ss_hot and 434 MHz. The end capacitors are now
3.3 um square, and the clean-clone sign-off of 30fbfa6 reads -104.61 dBm at
worst (ss_cold, 434 MHz) and ``make crossings`` -104.17 dBm.

9.4 Run time of the extraction
------------------------------

Magic extracts every finger as a device of its own, 389 in the VCO, and the
receiver at tt took 7.0 minutes against 2.8 minutes with the fingers merged
into multi-finger devices and the shorted dummies dropped
(layout/fingers.py). The merged netlist keeps every wiring capacitor, and
its tuning run at ss_lowrc_cold read 227.48 and 146.59 MHz at the two ends
of the range against 226.76 and 145.71 MHz with separate fingers, because
BSIM evaluates a multi-finger device as one. Both configurations simulate
the merged netlist (the cell's extracted key), and signoff's pex check
holds it to the schematic and to Magic's capacitance.

