.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures, their causes and fixes
.. ---------------------------------------------------------------------------

=====================================
Receive Front End Design Notes
=====================================

Each note below records a first cut that failed in simulation, why it
failed, and what was changed. The opening paragraph of each section names
the runs its figures came from. Sections 1 to 5.2 predate the drawn core
and come from the schematic, and from section 5.3 on the mixer core is its
capacitance extraction unless a note says schematic.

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

2 VCO
=====

These figures come from the vco bench at the corners (``signoff sim
signoff/rxfe.toml vco --corner CORNER``), from scratch transients of the
same circuit with vctrl stepped by 0.1 V (sections 2.5 and 2.8), and from
the crossing corners (section 2.9).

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
