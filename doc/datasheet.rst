.. ---------------------------------------------------------------------------
.. datasheet.rst    receive front end datasheet
.. ---------------------------------------------------------------------------

=====================================
Receive Front End Datasheet
=====================================

1 Description
=============

The receive front end converts one channel of the 402 to 434 MHz medical
band (MICS) at a 50 ohm antenna port directly to I and Q baseband. It is
built on SKY130 at 1.8 V. A four-stage differential ring VCO runs at half
the channel frequency, and its eight phases drive frequency-doubling switch
pairs in an I/Q mixer. The I and Q switch arrays share one gm pair, and PMOS
bleed sources carry most of its current around the switches to lower their
flicker noise. No signal at the channel frequency exists outside the
switches, so LO leakage is set by mismatch alone.

A resistive-feedback cascode LNA drives one gate of the gm pair, and the
other gate is held at AC ground. Resistor loads with filter capacitors turn
the mixer currents into voltages, and one differential amplifier per channel
sets the 200 kHz pole and drives the baseband pins. A peak detector on the
LNA output and a transmission-gate mux bring test nodes to one analog pin,
under control of the test-mode controller test_ctrl.

The signal path and the test path are shown below.

::

   ant ─┬─ Cdc ─ lna ─┬─ Cc ─ gp ┐   sp, sn ─ bleed   ┌ mix_i ─ bb_amp ─ bb_ip, bb_in
   1 pF pad           │          mixer_core ──────────┤
                      │  gn ─ AC ground   ▲           └ mix_q ─ bb_amp ─ bb_qp, bb_qn
                      └─ peak_detector    │ lo0..lo7
   vctrl ─────────────────────────────── vco
   test nodes ─ test_mux ─ atest          tsel0..tsel7, pk_en, pk_rst  <─ test_ctrl

The front end contains the cells below. Each analog cell is one
hand-written SPICE subcircuit, and the mixer core and the VCO are drawn and
simulated from their extractions.

=============  ==============================================================  ====================
Cell           Contents                                                        View in sign-off
=============  ==============================================================  ====================
lna            resistive-feedback cascode common source, PMOS load, DC block   schematic
vco            four latched differential stages, V-to-I and floor current      extracted layout
mixer_core     gm pair, tail mirror, 16 doubling switches                      extracted layout
mixer_bias     gm gate bias, coupling capacitors, PMOS bleed sources           schematic
mixer_load     load and common-mode resistors, I and Q filter capacitors       schematic
bb_amp         NMOS pair, resistor loads, 200 kHz pole (two instances)         schematic
peak_detector  follower rectifier with replica, hold capacitors, reset         schematic
test_mux       eight T-switches onto atest, one-hot select                     schematic
rxfe           top level, wiring and wire-load estimates                       included by benches
test_ctrl      test-mode controller                                            RTL, stock flow
rxfe_model     real-number model of rxfe                                       model
=============  ==============================================================  ====================

2 Ports
=======

The top level rxfe has the ports below. Every bias pin sinks 10 uA into an
NMOS diode, and every digital input is a 1.8 V level.

==========================  =========  ================================================
Port                        Direction  Function
==========================  =========  ================================================
ant                         in         antenna port, 50 ohm source, 1 pF pad
vctrl                       in         VCO control, 0.3 to 1.5 V, fed through 10 kohm, gates only (1 nA or less)
bb_ip, bb_in, bb_qp, bb_qn  out        baseband outputs, 1 pF load each
atest                       inout      analog test pin, 10 pF and 1 Mohm load
ib_lna, ib_mix, ib_vco      in         bias currents, 10 uA each
ib_bb, ib_pk                in         bias currents, 10 uA each
tsel0 .. tsel7              in         one-hot test mux select, all low in receive mode
pk_en, pk_rst               in         peak detector enable and hold reset
vdd, vss                    supply     1.71 to 1.89 V
==========================  =========  ================================================

For a tone above the channel, Q leads I by 90 degrees at the baseband
outputs. A reversed LO order or crossed Q outputs would read -90 degrees.

3 Electrical Characteristics
============================

3.1 Conditions
--------------

Every figure is simulated in ngspice at the five corners below. The tone
comes from a 50 ohm source through a 1 pF pad, the baseband pins carry 1 pF
each, and the bias currents are drawn from vdd so that the supply power
counts them.

========  =======  ======  ===========  ===========
Corner    Process  vdd     Temperature  Passives
========  =======  ======  ===========  ===========
tt        tt       1.80 V  27 C         typical
ss_hot    ss       1.71 V  70 C         high
ss_cold   ss       1.71 V  0 C          high
ff_cold   ff       1.89 V  0 C          low
ff_hot    ff       1.71 V  70 C         low
========  =======  ======  ===========  ===========

The receiver rows run at 402 and 434 MHz at every corner, and at 418 MHz
with ten fixed-seed mismatch samples at tt. Wherever a bench holds
mixer_core or vco, those two are simulated from the capacitance extractions
of their layouts (the VCO's with its fingers merged) and every other block
from its schematic. The rows of the
real-number model come from the model, and the controller rows from its
RTL and the stock flow.

The VCO alone is signed off in a configuration of its own at tt and at the
four crossings below, where its range and LO shape are thinnest, with ten
fixed-seed mismatch samples at ff_highrc_hot_1v89 (bottom of the range)
and at ss_lowrc_hot (top). It drives the extracted core's switch gates and
12 fF of LO run a phase. These rows come from the VCO's extraction.

==================  =======  ======  ===========  ========
Corner              Process  vdd     Temperature  Passives
==================  =======  ======  ===========  ========
ss_lowrc_hot        ss       1.71 V  70 C         low
ss_lowrc_cold       ss       1.71 V  0 C          low
ff_highrc_cold      ff       1.71 V  0 C          high
ff_highrc_hot_1v89  ff       1.89 V  70 C         high
==================  =======  ======  ===========  ========

3.2 Sign-off Rows
-----------------

The tables below hold every row of the specification and every row that the
project adds, generated from one sign-off run that their first line names.
Conversion gain is the mixer's transient gain at a 5 MHz offset plus the
baseband amplifier's .ac gain at 100 kHz, because ngspice has no periodic
steady-state analysis. The noise figure is an estimate from .noise, whose
shares are given last.

.. include:: datasheet_tables.rst

3.3 Conversion Gain Measured at 100 kHz
---------------------------------------

The conversion gain was also measured directly at the 100 kHz offset where
the specification places it, to check the split of transient and .ac that
the sign-off uses. The tone sits at twice the measured VCO frequency plus
100 kHz, and 16.2 us of transient of the whole rxfe are run. The baseband
outputs are read over one whole period of the offset after 5.8 us of
settling, and their amplitude is divided by the amplitude at the port. The
control voltage is found as the receiver bench finds it. The run is made on
a scratch copy of the configuration by ``make direct_gain``, which runs the
command below, outside CI.

::

   signoff sim build/direct_gain/scratch/signoff/rxfe.toml receiver direct_gain
       --corner tt --samples 0 --at channel_mhz=418 -j 1 --out build/direct_gain/run

The result is compared below with the receiver bench of the same run
folder (tt, 418 MHz, mixer_core extracted, every other block from its
schematic).

.. begin direct gain result

==================  ==========  ==========================================
Figure              Value       Source
==================  ==========  ==========================================
direct_gain_i_db    51.82 dB    direct_gain bench, I outputs
direct_gain_q_db    51.69 dB    direct_gain bench, Q outputs
direct_gain_db      51.69 dB    direct_gain bench, worse of I and Q
offset_khz          100.59 kHz  direct_gain bench, tone less twice the LO
cg_db               51.64 dB    receiver bench
cg_whole_db         51.70 dB    receiver bench
==================  ==========  ==========================================

.. end direct gain result

The direct measurement reads 0.05 dB above cg_db, so the sign-off's split
of a 5 MHz transient and a 100 kHz .ac holds at tt. The real-number model's
own gain at a 100 kHz offset (cg_spot_db of the model bench at tt, sign-off
run of commit 56d7b51) is 51.44 dB, 0.25 dB below the direct measurement. Both benches found
vctrl = 0.6861 V for a 208.91 MHz LO. The whole command took 35.6 minutes
on one ngspice thread, of which the 16.2 us transient took 30.0 minutes
and the receiver bench 2.8 minutes. The run is kept in build/direct_gain/run
and was made on the circuits of commit d73a7b8, before the VCO was
redesigned and drawn.

3.4 VCO Phase Noise (Estimate)
------------------------------

The VCO's phase noise is an estimate, because ngspice has no periodic noise
analysis. ``make phase_noise`` adds the control path's share (.noise of the
ring rail current with the ring replaced by a source at its running rail
voltage, through the measured tuning gain per unit of rail current) and the
ring's own share (impulse sensitivity at 32 phases combined with the
devices' .noise densities). The table gives the estimate at tt at 209 MHz
from the schematic VCO with the extracted core, in dBc/Hz at the VCO. The
doubled LO is 6 dB higher.

=========  ===========  ============  ==========  =========
Offset     Rail noise   Control path  Ring        Sum
=========  ===========  ============  ==========  =========
100 kHz    124.2 pA     -65.08        -82.96      -65.01
300 kHz    92.1 pA      -77.23        -94.81      -77.15
1 MHz      74.9 pA      -89.48        -106.62     -89.40
=========  ===========  ============  ==========  =========

The run is ``make phase_noise PHASE_NOISE_CORNERS=tt`` on commit fa3f72e,
at vctrl = 0.7485 V (209.11 MHz), with 0.905 mW in the VCO. The replaced
ring reproduces the running rail current (354.9 uA) within 0.01 %, and the
tuning gain per rail current is 0.634 MHz/uA. The figure of merit at 1 MHz
is 136.2 dB. The control path sets the sum and lies 17 dB above the ring's
own share. On the previous control input the same command gave -89.0 dBc/Hz
from the control path and -106.4 dBc/Hz from the ring, so the gate-only
input has not lowered the control path's noise: the larger bias it needs
for range is mirrored 43 times from the ib_vco diode.

At every corner of rxfe_vco (``make phase_noise`` on commit cdd939a, the same
VCO) the sum at 1 MHz lies between -91.74 dBc/Hz (ss_lowrc_hot) and
-88.36 dBc/Hz (ff_highrc_hot_1v89, the worst, with -76.29 at 300 kHz and
-64.32 at 100 kHz), and the control path's bandwidth between 31.0 and
94.2 MHz (Receive Front End Verification, sections 7.2 and 7.3).

The drawn VCO gives the estimate below at tt and 209 MHz, from its
extraction with the extracted core (``make phase_noise`` on commit
30fbfa6, at vctrl = 0.8702 V and 209.13 MHz, with 0.943 mW in the VCO).

=========  ===========  ============  ==========  =========
Offset     Rail noise   Control path  Ring        Sum
=========  ===========  ============  ==========  =========
100 kHz    123.5 pA     -66.48        -84.05      -66.41
300 kHz    91.6 pA      -78.63        -95.96      -78.55
1 MHz      74.4 pA      -90.88        -107.82     -90.80
=========  ===========  ============  ==========  =========

The extracted estimate at 1 MHz is 1.4 dB below the schematic's at tt, and
lies between -92.95 dBc/Hz (ss_lowrc_hot) and -90.08 dBc/Hz (ff_highrc_cold,
the worst) over the corners of rxfe_vco, with the control path's lowest
pole at 30.0 MHz or above (Receive Front End Verification, section 8.10).
The figure of merit at 1 MHz is 137.5 dB at tt.

The figure of merit is FOM = -L + 20 log10(f0 / 1 MHz) - 10 log10(P / 1 mW)
at 1 MHz. The ring VCO of the reference paper gives -102 dBc/Hz at 1 MHz with
20 uW (A 402/433 MHz Low Power, Direct Conversion Medical Implant
Communication FSK Receiver Front End, Section V and Table 2), which is about 165 dB
taken at half the channel (209 MHz). The control path sets this estimate,
and its -102 dBc/Hz target is not met (Receive Front End Design Notes,
section 2.17).

4 Typical Curves
================

The curves below are drawn by ``python3 doc/plots.py RUN`` from the folder
of a sign-off run, and each title names the bench, the netlist and the run.

.. figure:: datasheet_gain_noise.png

   Conversion gain and double-sideband noise figure (estimate) across the
   band at every corner, receiver bench. Crosses are the mismatch samples
   at tt and 418 MHz, and the dashed lines are the limits.

.. figure:: datasheet_s11.png

   S11 from 402 to 434 MHz with the 1 pF pad at every corner, lna bench.

.. figure:: datasheet_vco_tuning.png

   VCO frequency against vctrl with the switch arrays as its load, from
   the receiver's control search at every corner. The band shows the 201
   to 217 MHz that the channels need.

.. figure:: datasheet_lo.png

   One LO period at the switch gates at tt, before the tone is applied,
   from the receiver transient. The rounded tops and long edges set the
   conversion factor of the doubling switches.

.. figure:: mixer_core_layout.png

   The drawn mixer core (44.9 by 91.3 um), rendered by ``make layout_png``
   from the GDS that its layout script writes. This is the layout whose
   extraction every bench above simulates.

.. figure:: vco_layout.png

   The drawn VCO (211.9 by 240.9 um), rendered by ``make layout_png`` from
   the GDS that its layout script writes. Every bench above simulates its
   extraction with the fingers merged.

5 Real-Number Model
===================

rxfe_model is a SystemVerilog model of the front end for the chip's
simulations. It takes the antenna signal as a complex envelope about the
channel and updates every output every 20 ns (50 MHz) from its own timer.
Its parameters are fitted from block runs at each corner, and its
conversion gain is held against the transistors by the model_agreement
row. The module is compiled by ``iverilog -g2012`` with
```timescale 1ns/1ps``, and has the ports below.

==========================  ===========  ==========================================================
Port                        Type         Function
==========================  ===========  ==========================================================
ant_re, ant_im              input real   complex envelope of the voltage at the ant pin about the
                                         channel, peak volts
vctrl                       input real   VCO control (V)
tsel[7:0]                   input        one-hot test mux select
pk_en, pk_rst               input        peak detector enable and hold reset
bb_ip, bb_in, bb_qp, bb_qn  output real  baseband pins (V), common mode included
atest                       output real  analog test pin (V), 10 pF and 1 Mohm load included
==========================  ===========  ==========================================================

The parameter CHANNEL_HZ (default 418e6) sets the channel, and every fitted
quantity is a real parameter whose default comes from a fit at tt made
before the present VCO (below). The test mux
nodes are module-level reals, so a testbench can read dut.pk_out,
dut.pk_ref and dut.mix_ip. The mux inputs follow the select order of
section 6.

A chip simulation instantiates rxfe_model in place of rxfe and drives
ant_re and ant_im with the voltage at the pin, not the source EMF. With a
50 ohm source the pin sees about half of the EMF (port_ratio of the
receiver bench), so a chip testbench that models its source must apply
that ratio itself. The baseband outputs follow the same Q-leads-I
convention as the transistors.

A chip testbench instantiates the model as below. The defaults come from
a fit at tt made before the present VCO, and their VCO table (VCO_CENTER_V
and VCO_HZ_0 to VCO_HZ_12) does not describe it. The present circuit takes
0.788 V for 402 MHz and 0.941 V for 434 MHz at tt (section 3.2), so an
instance with only CHANNEL_HZ set does not stand for rxfe at tt. A chip
simulation includes the parameter file that the model bench writes at its
corner.

::

   rxfe_model #(.CHANNEL_HZ(418e6)) u_rxfe (
       .ant_re(ant_re), .ant_im(ant_im), .vctrl(vctrl), .tsel(tsel),
       .pk_en(pk_en), .pk_rst(pk_rst),
       .bb_ip(bb_ip), .bb_in(bb_in), .bb_qp(bb_qp), .bb_qn(bb_qn),
       .atest(atest));

The model bench writes the parameters it fitted at its corner into
model_parameters.svh in its run folder, as defparam lines. A chip
simulation at any corner, tt included, includes that file after changing
its instance path; no such file is committed yet (model_chip_view in
signoff/pending). In the model bench's own fit at tt (``signoff sim
signoff/rxfe.toml model --corner tt`` on the circuits of commit 82779aa,
both drawn blocks extracted), VCO_CENTER_V is 0.8652 V, and at that control
the model's LO is 0.67 MHz below the circuit's (lo_error_mhz -0.67). The
chain run put the circuit's LO on 418 MHz at 0.8614 V. No row holds the
LO error until model_lo_agreement is built.

The model's equations are given below, with the envelope x at the port and
y at the mixer output. Each stage's cubic term is fitted from a large-signal
block run at the corner, and beyond the peak of its cubic each stage holds
its output at that peak.

===========================  =====================================================================
Stage                        Equation
===========================  =====================================================================
LNA                          x_lna = LNA_GAIN exp(j LNA_PHASE_DEG) (1 - LNA_CUBIC abs(x)^2) x
VCO                          f_vco linear between VCO_HZ_0 .. VCO_HZ_12 at VCO_FIRST_V + k VCO_STEP_V, held at the ends
LO error                     baseband rotated by 2 f_vco - CHANNEL_HZ
Mixer, switch cut-off        y = MIXER_GAIN (1 - MIXER_CUBIC abs(x_lna)^2) x_lna, one pole at MIXER_POLE_HZ
I and Q                      I = Re y + offset, Q = Q gain error times y turned by 90 degrees plus phase error
Baseband input pair          BASEBAND_GAIN (1 - BASEBAND_CUBIC v^2) v, one pole at BASEBAND_POLE_HZ
Peak detector                pk_out settles to DETECTOR_REF_V + DETECTOR_SLOPE a^2 / (a + DETECTOR_KNEE_V) with DETECTOR_TAU_NS
Test mux                     MUX_ON_OHM into 10 pF and 1 Mohm
===========================  =====================================================================

The defaults are listed below. They come from a model_fit run at tt
before the present VCO, so their VCO rows do not describe it.

=====================  ============  ======================================
Parameter              Value         Meaning
=====================  ============  ======================================
LNA_GAIN               10.41         V/V, port to lna_out at the channel
LNA_PHASE_DEG          171.7         degrees
LNA_CUBIC              71.6          1/V^2 on the port envelope
VCO_CENTER_V           0.6861        V, control for the channel
VCO_FIRST_V            0.3           V, first search point
VCO_STEP_V             0.1           V, search step
VCO_HZ_0 .. VCO_HZ_12  173.30e6 ..   Hz, VCO frequency at each search
                       308.29e6      point (173.30, 173.54, 176.04, 188.25,
                                     212.36, 240.03, 263.11, 278.83,
                                     289.39, 296.92, 302.54, 306.41 and
                                     308.29 MHz)
MIXER_GAIN             4.808         V/V below its pole, I
MIXER_GAIN_ERROR_DB    -0.121        dB, Q over I
MIXER_PHASE_ERROR_DEG  0.175         degrees, Q minus I less 90
MIXER_CUBIC            50.6          1/V^2 on the lna_out envelope
MIXER_OFFSET_I_V       4.7e-6        V, self-mixing
MIXER_OFFSET_Q_V       -104.7e-6     V, self-mixing
MIXER_POLE_HZ          26.73e6       Hz
MIXER_COMMON_V         1.437         V
BASEBAND_GAIN          8.776         V/V at DC
BASEBAND_POLE_HZ       210.0e3       Hz
BASEBAND_CUBIC         21.99         1/V^2 on the differential input
BASEBAND_COMMON_V      1.341         V
DETECTOR_REF_V         0.6231        V
DETECTOR_SLOPE         1.204
DETECTOR_KNEE_V        0.3620        V
DETECTOR_TAU_NS        105.3         ns
MUX_ON_OHM             156.6         ohm
=====================  ============  ======================================

The model bench of the sign-off run of commit 56d7b51 gave the figures
below at each corner. cg_db is the model's conversion gain by the definition
of receiver.cg_db, transistor cg_db that of the chain run on transistors
(mixer_core extracted, every other block from its schematic) at 418 MHz,
and cg_spot_db the model's whole gain at a 100 kHz offset. The IIP3 and the
stage intercepts, referred to the port, come from the model alone. That
run predates the drawn VCO; the model rows of section 3.2 come from the
sign-off that section names.

=======  ======  ==========  ========  ==========  =======  =======  =======  ========
Corner   cg_db   transistor  error     cg_spot_db  IIP3     LNA      mixer    baseband
         (dB)    cg_db (dB)  (dB)      (dB)        (dBm)    (dBm)    (dBm)    (dBm)
=======  ======  ==========  ========  ==========  =======  =======  =======  ========
tt       51.28   51.64       0.35      51.44       -36.8    -8.5     -27.4    -36.2
ss_hot   50.78   51.08       0.30      51.00       -35.7    -8.8     -27.4    -34.8
ss_cold  53.99   54.62       0.63      54.20       -39.1    -9.4     -29.6    -38.5
ff_cold  49.41   49.74       0.33      49.52       -36.1    -8.7     -27.5    -35.3
ff_hot   45.39   45.51       0.13      45.50       -32.1    -7.5     -24.7    -31.0
=======  ======  ==========  ========  ==========  =======  =======  =======  ========

The IIP3 is set by the baseband amplifier's input pair at every corner. The
pair compresses near 0.25 V of differential input behind 34 dB of LNA and
mixer gain, and the model gives -32 to -39 dBm against the stretch target
of -20 dBm, which is not met. The mixer's own intercept, near -27 dBm,
would limit it next. Three trials on scratch copies at tt (baseband source
degeneration, then less bleed as well) reached -24.0 dBm at best in the
model, for 10.4 dB less gain, with the gm pair then holding the mixer
near -21 dBm. These figures come from ``make iip3_trials`` at commit
618f9b3.
None was adopted, because each raises the noise that the bleed and the
baseband gain are sized against. Receive Front End Design Notes, section
8.5, gives the trials and their figures.

6 Test Mode
===========

The controller steps the production tester through eight checks, one for
each mux input, in the order below. At each step it selects the input,
pulses pk_rst for 16 cycles of the 20 ns tester clock, waits 256 cycles
and then asserts ready with the check number.

=====  ======  =======  ==========================================
Check  Select  Node     Reading
=====  ======  =======  ==========================================
0      tsel0   pk_out   detector output
1      tsel1   pk_ref   detector replica, the zero level
2      tsel2   bb_ip    baseband output, I positive
3      tsel3   bb_in    baseband output, I negative
4      tsel4   bb_qp    baseband output, Q positive
5      tsel5   bb_qn    baseband output, Q negative
6      tsel6   mix_ip   mixer output, I positive
7      tsel7   vctrl    VCO control as applied
=====  ======  =======  ==========================================

The detector offset between pk_out and pk_ref spreads by about 16 mV
(1 sigma) with mismatch, against a signal of a few millivolts at -40 dBm.
The detector is therefore read as the reading with the tone less a zero
reading taken with no tone. The tester runs checks 0 and 1 once with no
tone and once with the tone applied, and takes pk_out minus pk_ref of the
second pass less that of the first.

test_ctrl has the ports below. step and test_en come from the tester
without a timing relation to the clock and pass through two-stage
synchronisers. The reset is asynchronous.

=========  =========  =====  ============================================================
Port       Direction  Width  Function
=========  =========  =====  ============================================================
clk        in         1      tester clock, 20 ns
rst_n      in         1      reset, active low
test_en    in         1      test mode enable
step       in         1      request for the next check, taken on its rising edge
tsel       out        8      one-hot mux select, tsel[0] to tsel[7] in the order above
pk_en      out        1      peak detector enable, follows test_en
pk_rst     out        1      peak detector hold reset
ready      out        1      selected node settled, atest may be measured
done       out        1      eighth check complete
check_id   out        3      number of the current check, valid while ready is high
=========  =========  =====  ============================================================

The handshake timing below was measured in Icarus on the RTL, in cycles of
the 20 ns clock.

=============================================  ==========================
Event                                          Timing
=============================================  ==========================
step rises to tsel change, pk_rst high, ready  2 to 3 cycles
pk_rst high                                    16 cycles
pk_rst falls to ready and check_id             256 cycles
step rises to ready                            274 to 275 cycles
test_en rises to tsel change, step already up  2 to 3 cycles
test_en change to pk_en                        1 to 2 cycles
test_en falls to every output low              2 to 3 cycles
step high and low time                         2 cycles or more
=============================================  ==========================

A rising edge of step is taken only while the controller waits for its
first step or while ready is high. A step held high through the wait starts
nothing when ready rises, so the tester may hold step until ready. A step
that rises while test_en is low is taken as soon as test_en rises, provided
step is still high then, so the tester may raise step and test_en together.
A step held high through a reset starts nothing until it falls and rises
again. After done, steps are ignored and vctrl stays on atest until test_en
falls.
After reset, and whenever test_en is low, every output is low. The stock
flow on sky130hd places test_ctrl in 189 cells (31 flip-flops) on a
60 by 60 um die; its slack and routing rows are in section 3.2.

7 Verification Status
=====================

The sign-off rows above are judged by the signoff tool on every landing. The
items below were not verified by the sign-off, or were verified only in part.

- The noise figure is an estimate from .noise, because ngspice has no
  periodic noise analysis. The RF path is taken with one switch fully on per
  node and the baseband with the switch gates held at the crossing level,
  and the switches' flicker is added back through a commutation formula.
- The IIP3 row is a stretch row and comes from the real-number model, not
  from the transistors. The linearity trials were run at tt only, and the
  receiver bench gave no figures for the third of them.
- The crossings of passives against transistors (slow transistors with
  low passives, fast transistors with high passives) are run outside CI.
  Their figures are recorded in section 3 of Receive Front End
  Verification.
- The direct conversion gain at 100 kHz of section 3.3 was run at tt and
  418 MHz only, on the circuits of commit d73a7b8, and was not run again
  with the present VCO and wire loads.
- Mismatch was run with ten fixed-seed samples at tt for the front end,
  and at ff_highrc_hot_1v89 and ss_lowrc_hot for the VCO alone. The
  baseband offsets with mismatch are recorded in section 4 of Receive
  Front End Verification and are held by no row.
- Only mixer_core and vco are drawn. The other blocks carry estimated
  wire loads on their own nodes, and the runs between blocks are estimated
  in the top level.
- The testpath bench resets the detector for 20 ns and reads it about
  90 ns later. The controller's own timing (pk_rst for 320 ns, atest read
  5.12 us later, then the same for pk_ref) was simulated once outside CI,
  with the LNA, mixer bias and core, detector and mux as transistors and
  the LO gates held at their crossing level. The reading less the zero was
  1.742 mV at -40 dBm and 44.38 mV at -25 dBm at ff_hot, and 3.034 mV at
  -40 dBm at tt, and the zero at ff_hot was 0.000 mV. The other corners,
  mismatch and a running VCO were not simulated under that timing.
- Rows of the table that read not run had no value in the run that
  generated it.
- Phase noise, supply rejection, blocking, ESD and the pad beyond its 1 pF
  were not simulated.
