.. ---------------------------------------------------------------------------
.. verification.rst    test path, crossings and offset records
.. ---------------------------------------------------------------------------

=====================================
Receive Front End Verification
=====================================

1 Corners
=========

The front end is signed off at five corners, and each block's shortest
bench is also run at four crossings of passives against transistors, outside
CI. Every corner is listed below. The crossings are run at the low supply
and at both temperatures, because the harder temperature differs from block
to block.

==============  =======  ======  ====  =====  =====  ==============
Corner          Process  vdd     temp  res    cap    Run
==============  =======  ======  ====  =====  =====  ==============
tt              tt       1.80 V  27    nom    nom    sign-off
ss_hot          ss       1.71 V  70    high   high   sign-off
ss_cold         ss       1.71 V  0     high   high   sign-off
ff_cold         ff       1.89 V  0     low    low    sign-off
ff_hot          ff       1.71 V  70    low    low    sign-off
ss_lowrc_hot    ss       1.71 V  70    low    low    crossing
ss_lowrc_cold   ss       1.71 V  0     low    low    crossing
ff_highrc_hot   ff       1.71 V  70    high   high   crossing
ff_highrc_cold  ff       1.71 V  0     high   high   crossing
==============  =======  ======  ====  =====  =====  ==============

In every run recorded here the mixer core was simulated from the
capacitance extraction of the drawn core, and every other block from its
schematic.

2 Test Path
===========

2.1 Mux
-------

Each of the eight mux inputs reaches atest through a T-switch, two
transmission gates in series with an NMOS that grounds the node between them
while the select is low. The outer gate of an unselected input therefore has
no drain-source voltage, whatever the input level. A single transmission
gate had put 8.3 mV on atest at ff_hot, because its PMOS leaked from mix_ip
at 1.51 V. Each gate of the pair is 16/64 um (NMOS/PMOS), twice the width
that one gate alone would need, so the pair has the on resistance of one
8/32 um gate.

2.2 Peak Detector Reading
-------------------------

The follower offset between pk_out and pk_ref spreads by about 16 mV
(1 sigma) with mismatch, against a signal of 1.8 to 4.4 mV at -40 dBm.
Every detector figure is therefore a reading with the tone less a reading
taken with no tone, after a reset of its own. The testbench follows the
sequence below, which the production test must also follow.

=====  ============  ======================================
Step   Time (ns)     Action
=====  ============  ======================================
1      6             pk_en asserted
2      1160 to 1180  pk_rst pulse, no tone
3      1269 to 1297  zero reading, pk_zero_mv
4      1320          -40 dBm tone applied
5      1330 to 1350  pk_rst pulse
6      1438 to 1466  -40 dBm reading, pk_low_mv
7      1490          -25 dBm tone applied
8      1500 to 1520  pk_rst pulse
9      1607 to 1636  -25 dBm reading, pk_high_mv
=====  ============  ======================================

Each reading is the mean of pk_out minus pk_ref over seven VCO periods (the
times given are at tt), and
pk_low_mv and pk_high_mv are printed after the zero is taken away.

2.3 Results at the Sign-off Corners
-----------------------------------

The testpath bench gave the figures below, from ``signoff sim
signoff/rxfe.toml testpath -j 1 --corner CORNER --samples 0 --out
build/crossings_work/tp6_CORNER``. Every row was met.

=========  ===============  ===============  ===========  ==========  ==========
Corner     atest_error_mv   atest_idle_mv    pk_zero_mv   pk_low_mv   pk_high_mv
=========  ===============  ===============  ===========  ==========  ==========
Limit      at most 10       at most 5                     at least 1  at least 30
tt         1.422            0.06781          0.0002238    3.223       70.98
ss_hot     2.646            0.04926          0.0001294    3.458       76.15
ss_cold    5.703            0.04795          0.0003961    4.364       88.33
ff_cold    1.089            0.09295          0.0004355    2.675       60.04
ff_hot     1.517            0.03741          0.0001929    1.857       46.03
=========  ===============  ===============  ===========  ==========  ==========

The worst atest_error_mv, at ss_cold, is the vctrl select, where atest
settles from mix_ip near 1.23 V to vctrl near 0.91 V through gates close to
threshold.

2.4 Mismatch
------------

Ten fixed-seed mismatch samples at tt were run with ``signoff sim
signoff/rxfe.toml testpath -j 3 --corner tt --samples 10 --out
build/crossings_work/tp_mc``. They are held by the rows peak_low_mismatch
and peak_high_mismatch, and every sample met both. The spread is given
below.

===========  ==========  =========  ========  =======
Figure       Least       Greatest   Mean      Sigma
===========  ==========  =========  ========  =======
pk_zero_mv   -42.57      21.19      -4.06     16.63
pk_low_mv    2.960       3.451      3.164     0.153
pk_high_mv   66.11       74.71      69.78     2.68
===========  ==========  =========  ========  =======

3 Crossings
===========

3.1 Runs
--------

``make crossings`` runs benches/crossings.py, which makes a fresh scratch
copy of the project in build/crossings/tree, adds the four crossing corners
to its copy of signoff/rxfe.limits.toml and builds the drawn core there. It
then runs the command below for each bench and crossing, three at a time
with one thread each, from the copy's root.

::

   signoff sim signoff/rxfe.toml BENCH --corner CORNER --samples 0 -j 1
       --out build/crossings/runs/CORNER/BENCH

The receiver bench adds ``--at channel_mhz=434``. Every figure, with its
row, limit, verdict and command, is collected in build/crossings/figures.csv.
The script exits non-zero when a run fails or a row is missed. The copy was
taken from commit d15ce0e with the test path of section 2.

3.2 LNA
-------

The lna bench gave the figures below.

================  =============  ===========  ============  =============  =============  ==============
Figure            Row            Limit        ss_lowrc_hot  ss_lowrc_cold  ff_highrc_hot  ff_highrc_cold
================  =============  ===========  ============  =============  =============  ==============
s11_db            s11            at most -8   -19.9         -17            -23.07         -25.42
phase_margin_deg  lna_stability  at least 45  126.2         117.8          129.3          123.9
gain_db           lna_gain       at least 16  18.05         19.16          20.01          21.36
idd_ma                                        1.508         1.475          1.474          1.435
================  =============  ===========  ============  =============  =============  ==============

3.3 VCO
-------

The vco bench gave the figures below. lo_high was missed at ff_highrc_cold.

===========  ===========  ============  ============  =============  =============  ==============
Figure       Row          Limit         ss_lowrc_hot  ss_lowrc_cold  ff_highrc_hot  ff_highrc_cold
===========  ===========  ============  ============  =============  =============  ==============
f_min_mhz    vco_low      at most 201   135.6         127.7          162.1          145.8
f_max_mhz    vco_high     at least 217  220.2         224.9          287.3          296.5
start_ns     vco_startup  at most 500   14.83         21.31          13.64          18.92
lo_top_deg   lo_top       at most 60    35.18         36.01          43.35          40.31
lo_edge_deg  lo_edge      at least 90   98.35         91.03          110.6          108.5
lo_high_v    lo_high      at least 1.1  1.375         1.373          1.109          1.096 missed
idd_ma       vco_current  at most 1     0.631         0.6217         0.6545         0.6457
===========  ===========  ============  ============  =============  =============  ==============

3.4 Test Path
-------------

The testpath bench gave the figures below.

==============  =============  ===========  ============  =============  =============  ==============
Figure          Row            Limit        ss_lowrc_hot  ss_lowrc_cold  ff_highrc_hot  ff_highrc_cold
==============  =============  ===========  ============  =============  =============  ==============
atest_error_mv  test_mux_path  at most 10   2.921         8.032          1.363          1.705
atest_idle_mv   test_mux_idle  at most 5    0.04933       0.04795        0.03732        0.03623
pk_zero_mv                                  0.000233      0.0004605      9.176e-05      0.0003482
pk_low_mv       peak_low       at least 1   1.815         2.302          3.395          4.558
pk_high_mv      peak_high      at least 30  45.89         54.69          74.81          90.02
==============  =============  ===========  ============  =============  =============  ==============

3.5 Receiver
------------

The receiver bench at 434 MHz gave the figures below. The rows power and
receive_typical belong to tt and are shown against their limits for
reference.

====================  ========================  =======================  ============  =============  =============  ==============
Figure                Row                       Limit                    ss_lowrc_hot  ss_lowrc_cold  ff_highrc_hot  ff_highrc_cold
====================  ========================  =======================  ============  =============  =============  ==============
vctrl_v                                                                  1.238         1.147          0.7105         0.7861
f_lo_mhz                                                                 217.4         217            217.4          217.4
lo_leak_dbm           lo_leakage                at most -70              -104.7        -105           -104.8         -105.3
power_mw              power                     at most 8.5              4.774         4.65           4.459          4.368
gm_margin_v           gm_saturation             at least 0               0.2539        0.2548         0.02832        0.03911
tail_margin_v         tail_saturation           at least 0               0.04821       0.05648        0.0848         0.09124
cg_db                 conversion_gain           at least 28              45.37         48.61          49.44          53.45
cg_whole_db           receive, receive_typical  at least 28              45.42         48.66          49.52          53.45
iq_phase_deg          iq_phase                  at least 85, at most 95  90.2          90.34          89.84          89.95
offset_i_mv                                                              -0.008167     0.0782         -0.1784        -0.0827
swing_left_i_mv                                                          483.4         475            613.2          600.8
offset_q_mv                                                              0.5183        0.6135         0.7844         0.9835
swing_left_q_mv                                                          482.8         474.5          612.6          599.9
fixture_margin_v                                                         0.04982       0.05828        0.03593        0.0574
port_ratio                                                               0.5056        0.4676         0.5385         0.491
nf_dsb_db             noise_figure              at most 15               10.39         8.462          9.405          7.247
noise_rf_share                                                           6.904         4.45           5.03           3.185
noise_baseband_share                                                     2.474         1.34           1.655          0.7726
noise_switch_share                                                       0.5652        0.2284         1.035          0.3479
====================  ========================  =======================  ============  =============  =============  ==============

3.6 Findings
------------

One row was missed and several were met with a thin margin. They are listed
below.

- lo_high reads 1.096 V at ff_highrc_cold against 1.1 V, and 1.109 V at
  ff_highrc_hot. The low level is at vctrl = 1.5 V, where the ring runs at
  297 MHz and the per-phase RC, with its resistor high, takes the most off
  the swing (lo7 1.096 V, the other phases 1.101 to 1.102 V). At
  vctrl = 0.3 V every phase reaches 1.19 V or more. No signed-off corner
  joins fast transistors with high resistance. The miss remains open.
- vco_high reads 220.2 MHz at ss_lowrc_hot, 1.5 % above its 217 MHz limit,
  and 224.9 MHz at ss_lowrc_cold.
- lo_edge reads 91.0 degrees at ss_lowrc_cold against 90 degrees.
- gm_saturation leaves 28 mV at ff_highrc_hot and 39 mV at ff_highrc_cold,
  and tail_saturation 48 mV at ss_lowrc_hot.
- test_mux_path reads 8.0 mV at ss_lowrc_cold against 10 mV. The vctrl
  select settles from mix_ip at 1.37 V there, 0.45 V away.
- peak_low reads 1.8 mV at ss_lowrc_hot against 1 mV, about as at ff_hot.

4 Baseband Offset with Mismatch
===============================

The receiver bench prints the DC offset at each baseband output pair and
the output swing left before the baseband amplifier reaches 1 dB of
compression. The offset is the mixer's DC difference over the leakage
window, which settles within the mixer's pole, times the amplifier's DC
gain, plus the amplifier's own offset at the fixture's operating point. The
swing is the smaller side of a DC sweep of one amplifier about the mixer
output level, and the swing left is that swing less the offset. The ten
fixed-seed samples of the mismatch rows at tt and 418 MHz, on the extracted
core, gave the table below (``signoff sim signoff/rxfe.toml receiver
--corner tt -j 4 --out build/lead/rx_tt_mc2``).

======  ==============  ==============  ===============  =================  =================
Sample  offset_i_mv     offset_q_mv     Swing, I (mV)    swing_left_i_mv    swing_left_q_mv
======  ==============  ==============  ===============  =================  =================
1       -26.0           -77.2           508              482                431
2       31.4            42.6            524              493                482
3       35.9            -23.1           535              499                512
4       -59.4           -44.8           550              491                505
5       37.7            -50.2           553              516                503
6       67.9            15.2            546              478                531
7       -26.1           25.0            555              529                530
8       -94.4           -33.5           556              462                523
9       15.6            -15.2           535              519                519
10      20.8            -6.7            557              536                550
======  ==============  ==============  ===============  =================  =================

The offsets spread by 48 mV (I) and 35 mV (Q) at one sigma, and the largest
is 94 mV. At least 431 mV of swing is left in every sample, so the
baseband amplifier keeps more than 80 % of its linear range without offset
trim. Without mismatch the
extracted core reads 0.03 to 0.2 mV on I and 0.55 to 1.06 mV on Q over the
five corners, from the small asymmetry of the drawn Q outputs.
