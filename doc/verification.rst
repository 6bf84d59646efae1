.. ---------------------------------------------------------------------------
.. verification.rst    test path, crossings, offsets and VCO range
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

2.2 Test Sequence
-----------------

The follower offset between pk_out and pk_ref spreads by about 16 mV
(1 sigma) with mismatch, against a signal of 1.8 to 4.4 mV at -40 dBm.
Every detector figure is therefore a reading with the tone less a reading
taken with no tone, after a reset of its own. The production test must read
the detector the same way. The testbench interleaves the detector passes
with the mux selects, in the sequence below. Each reading is the mean over
seven VCO periods, and the times given are those of the tt run.

=====  ============  ================================================
Step   Time (ns)     Action
=====  ============  ================================================
1      6             pk_en asserted
2      10 to 55      every select low, atest_idle_mv
3      62 to 457     bb_ip selected, read 407 to 434
4      300 to 320    pk_rst pulse, no tone
5      407 to 434    zero reading, pk_zero_mv
6      462 to 577    bb_in selected, read 525 to 552
7      582 to 667    bb_qp selected, read 628 to 655
8      672 to 757    bb_qn selected, read 715 to 742
9      762 to 857    mix_ip selected, read 807 to 833
10     860           -40 dBm tone applied
11     862 to 1257   vctrl selected, read 1205 to 1232
12     870 to 890    pk_rst pulse
13     976 to 1001   -40 dBm reading, pk_low_mv
14     1030          -25 dBm tone applied
15     1040 to 1060  pk_rst pulse
16     1149 to 1175  -25 dBm reading, pk_high_mv
17     1262 to 1517  pk_out selected, read 1468 to 1495
18     1522 to 1637  pk_ref selected, read 1587 to 1614
=====  ============  ================================================

pk_low_mv and pk_high_mv are printed after the zero is taken away, and
atest_error_mv is the worst difference between atest and the selected node
over steps 3 to 18. The bb_ip, vctrl and pk_out selects are long because
the 10 pF pin load pulls the selected node, which recovers only through its
own source. The sequence was shortened to this form from one of 2010 ns
(Receive Front End Design Notes, section 4.8), and one run takes 54 to
80 s of CPU.

2.3 Results at the Sign-off Corners
-----------------------------------

The testpath bench gave the figures below with the wire loads of every
block, from ``signoff sim signoff/rxfe.toml testpath --corner CORNER
--samples 0``. Every row was met. The last column is the CPU time of the
run on one thread.

=========  ===============  ===============  ===========  ==========  ===========  ========
Corner     atest_error_mv   atest_idle_mv    pk_zero_mv   pk_low_mv   pk_high_mv   CPU
=========  ===============  ===============  ===========  ==========  ===========  ========
Limit      at most 10       at most 5                     at least 1  at least 30
tt         1.442            0.06781          0.0001459    3.174       70.36        66 s
ss_hot     2.668            0.04925          0.0001168    3.421       75.61        56 s
ss_cold    5.564            0.04794          0.0003004    4.282       87.75        66 s
ff_cold    1.156            0.09295          0.0002831    2.630       59.33        80 s
ff_hot     1.505            0.03740          0.0001697    1.805       45.44        54 s
=========  ===============  ===============  ===========  ==========  ===========  ========

The worst atest_error_mv, at ss_cold, is the vctrl select. The 10 pF pin
load lifts vctrl by about 0.25 V when it is selected, and vctrl then
recovers through its 10 kohm feed, which atest follows with a lag of about
12 ns.

2.4 Mismatch
------------

Ten fixed-seed mismatch samples at tt were run with ``signoff sim
signoff/rxfe.toml testpath --corner tt --samples 10 -j 2``, on the sequence
and wire loads of sections 2.2 and 2.3. They are held by the rows
peak_low_mismatch and peak_high_mismatch, and every sample met both. The
spread is given below. The 11 runs took 691 s of CPU, 63 s a run.

==============  ==========  =========  ========  =======
Figure          Least       Greatest   Mean      Sigma
==============  ==========  =========  ========  =======
pk_zero_mv      -42.57      21.19      -4.06     16.63
pk_low_mv       2.927       3.430      3.125     0.156
pk_high_mv      65.54       74.08      69.17     2.67
atest_error_mv  1.248       1.935      1.471     0.235
==============  ==========  =========  ========  =======

3 Crossings
===========

3.1 Runs
--------

``make crossings`` runs benches/crossings.py, which makes a fresh scratch
copy of the project in build/crossings/tree, adds eight crossing corners to
its copy of signoff/rxfe.limits.toml and builds the drawn core there. The
crossings are slow transistors with low passives and fast transistors with
high passives, at 0 C and 70 C, at both supply ends (1.71 V and 1.89 V,
the second with the suffix _1v89). It then runs the command below for each
bench and crossing, seven at a time with one thread each, from the copy's
root.

::

   signoff sim signoff/rxfe.toml BENCH --corner CORNER --samples 0 -j 1
       --out build/crossings/runs/CORNER/BENCH

The receiver bench adds ``--at channel_mhz=434``. Every figure, with its
row, limit, verdict and command, is collected in build/crossings/figures.csv,
and ``python3 benches/crossings.py --tables`` prints the tables below from
it. The script exits non-zero when a run fails or a row is missed. The copy
was taken from the circuits and benches of commit 018370e (the VCO of
section 2.14 of the design notes, with the wire loads of every schematic
block), all 32 runs ended with exit 0, and every row was met at all eight
crossings. The VCO figures come from the schematic VCO and the extracted
core.

3.2 LNA
-------

The lna bench gave the figures below.

At 1.71 V:

================  =============  ===========  ============  =============  =============  ==============
Figure            Row            Limit        ss_lowrc_hot  ss_lowrc_cold  ff_highrc_hot  ff_highrc_cold
================  =============  ===========  ============  =============  =============  ==============
s11_db            s11            at most -8   -20.54        -17.43         -22.4          -27.15
phase_margin_deg  lna_stability  at least 45  125.5         117.3          128.5          123.4
gain_db           lna_gain       at least 16  18.04         19.16          19.96          21.32
idd_ma                                        1.508         1.475          1.474          1.435
================  =============  ===========  ============  =============  =============  ==============

At 1.89 V:

================  =============  ===========  =================  ==================  ==================  ===================
Figure            Row            Limit        ss_lowrc_hot_1v89  ss_lowrc_cold_1v89  ff_highrc_hot_1v89  ff_highrc_cold_1v89
================  =============  ===========  =================  ==================  ==================  ===================
s11_db            s11            at most -8   -20.14             -16.45              -24.7               -24.53
phase_margin_deg  lna_stability  at least 45  123.9              114.4               128                 121.2
gain_db           lna_gain       at least 16  18.39              19.54               20.28               21.66
idd_ma                                        1.565              1.541               1.526               1.493
================  =============  ===========  =================  ==================  ==================  ===================

3.3 VCO
-------

The vco bench gave the figures below. The mismatch samples of the VCO's
own configuration are in section 5.

At 1.71 V:

===========  ===========  ============  ============  =============  =============  ==============
Figure       Row          Limit         ss_lowrc_hot  ss_lowrc_cold  ff_highrc_hot  ff_highrc_cold
===========  ===========  ============  ============  =============  =============  ==============
f_min_mhz    vco_low      at most 201   164.2         147.6          178            149.8
f_max_mhz    vco_high     at least 217  243.9         237.2          289.7          270.8
start_ns     vco_startup  at most 500   17.37         18.53          18.07          20.38
lo_top_deg   lo_top       at most 60    40.94         42.03          50.14          44.86
lo_edge_deg  lo_edge      at least 90   101.7         93.41          109.4          105.9
lo_high_v    lo_high      at least 1.1  1.371         1.38           1.132          1.139
idd_ma       vco_current  at most 1     0.6433        0.6216         0.6158         0.5773
===========  ===========  ============  ============  =============  =============  ==============

At 1.89 V:

===========  ===========  ============  =================  ==================  ==================  ===================
Figure       Row          Limit         ss_lowrc_hot_1v89  ss_lowrc_cold_1v89  ff_highrc_hot_1v89  ff_highrc_cold_1v89
===========  ===========  ============  =================  ==================  ==================  ===================
f_min_mhz    vco_low      at most 201   175.7              160.8               188                 161.2
f_max_mhz    vco_high     at least 217  301.3              308.8               318.4               316.8
start_ns     vco_startup  at most 500   15.62              15.64               16.48               17.93
lo_top_deg   lo_top       at most 60    41.25              39.64               50.96               46.82
lo_edge_deg  lo_edge      at least 90   102.8              97.16               109.4               107
lo_high_v    lo_high      at least 1.1  1.406              1.392               1.166               1.16
idd_ma       vco_current  at most 1     0.7851             0.7788              0.6835              0.6686
===========  ===========  ============  =================  ==================  ==================  ===================

3.4 Test Path
-------------

The testpath bench gave the figures below.

At 1.71 V:

==============  =============  ===========  ============  =============  =============  ==============
Figure          Row            Limit        ss_lowrc_hot  ss_lowrc_cold  ff_highrc_hot  ff_highrc_cold
==============  =============  ===========  ============  =============  =============  ==============
atest_error_mv  test_mux_path  at most 10   3.267         6.132          1.416          1.702
atest_idle_mv   test_mux_idle  at most 5    0.04929       0.04802        0.0373         0.0362
pk_zero_mv                                  9.574e-05     0.0002391      5.531e-05      0.0001883
pk_low_mv       peak_low       at least 1   1.786         2.259          3.364          4.526
pk_high_mv      peak_high      at least 30  45.31         53.96          74.18          89.51
==============  =============  ===========  ============  =============  =============  ==============

At 1.89 V:

==============  =============  ===========  =================  ==================  ==================  ===================
Figure          Row            Limit        ss_lowrc_hot_1v89  ss_lowrc_cold_1v89  ff_highrc_hot_1v89  ff_highrc_cold_1v89
==============  =============  ===========  =================  ==================  ==================  ===================
atest_error_mv  test_mux_path  at most 10   1.289              1.474               1.053               1.17
atest_idle_mv   test_mux_idle  at most 5    0.1313             0.1301              0.09363             0.09288
pk_zero_mv                                  8.461e-05          0.0002306           5.001e-05           0.0001634
pk_low_mv       peak_low       at least 1   1.895              2.404               3.584               4.821
pk_high_mv      peak_high      at least 30  47.57              56.77               77.76               93.78
==============  =============  ===========  =================  ==================  ==================  ===================

3.5 Receiver
------------

The receiver bench at 434 MHz gave the figures below. The power row belongs
to tt and is shown against its limit for reference.

At 1.71 V:

====================  ===============  =======================  ============  =============  =============  ==============
Figure                Row              Limit                    ss_lowrc_hot  ss_lowrc_cold  ff_highrc_hot  ff_highrc_cold
====================  ===============  =======================  ============  =============  =============  ==============
vctrl_v                                                         0.833         0.9267         0.6156         0.7946
f_lo_mhz                                                        217           217            217            217
kvco_mhz_per_v                                                  81.06         84.37          118.2          133.4
settled_runs                                                    1             1              1              1
corrections                                                     0             0              0              0
lo_leak_dbm           lo_leakage       at most -70              -105.8        -105.8         -107.3         -107.7
power_mw              power            at most 8.5              4.721         4.642          4.497          4.42
gm_margin_v           gm_saturation    at least 0               0.2645        0.2759         0.06391        0.08187
tail_margin_v         tail_saturation  at least 0               0.04837       0.05684        0.08687        0.09334
cg_db                 conversion_gain  at least 28              45.04         48.41          49.86          53.94
cg_whole_db           receive          at least 28              45.12         48.46          49.99          53.97
iq_phase_deg          iq_phase         at least 85, at most 95  90.17         90.32          89.87          90.01
offset_i_mv                                                     0.005946      0.08852        -0.1386        -0.05976
swing_left_i_mv                                                 483.3         474.9          613.1          600.7
offset_q_mv                                                     0.4514        0.5496         0.6321         0.8126
swing_left_q_mv                                                 482.9         474.5          612.6          599.9
fixture_margin_v                                                0.0499        0.05852        0.06815        0.09585
port_ratio                                                      0.5068        0.4683         0.5403         0.4922
nf_dsb_db             noise_figure     at most 15               10.55         8.548          9.352          7.18
noise_rf_share                                                  6.915         4.455          4.991          3.172
noise_baseband_share                                            2.659         1.4            1.497          0.6898
noise_switch_share                                              0.7868        0.304          1.128          0.3626
====================  ===============  =======================  ============  =============  =============  ==============

At 1.89 V:

====================  ===============  =======================  =================  ==================  ==================  ===================
Figure                Row              Limit                    ss_lowrc_hot_1v89  ss_lowrc_cold_1v89  ff_highrc_hot_1v89  ff_highrc_cold_1v89
====================  ===============  =======================  =================  ==================  ==================  ===================
vctrl_v                                                         0.6506             0.7215              0.5233              0.6896
f_lo_mhz                                                        217                217                 217                 217
kvco_mhz_per_v                                                  123                142.2               125.1               144.4
settled_runs                                                    1                  1                   1                   1
corrections                                                     0                  0                   0                   0
lo_leak_dbm           lo_leakage       at most -70              -105.5             -105.6              -107.6              -108
power_mw              power            at most 8.5              5.38               5.317               5.123               5.055
gm_margin_v           gm_saturation    at least 0               0.2852             0.2962              0.07998             0.09753
tail_margin_v         tail_saturation  at least 0               0.05208            0.061               0.09224             0.09912
cg_db                 conversion_gain  at least 28              45.97              49.39               50.94               54.97
cg_whole_db           receive          at least 28              46.04              49.43               51.05               54.98
iq_phase_deg          iq_phase         at least 85, at most 95  90.18              90.31               89.89               90.01
offset_i_mv                                                     0.03525            0.1336              -0.1169             -0.02911
swing_left_i_mv                                                 491.5              483.1               625.4               612.4
offset_q_mv                                                     0.4893             0.6019              0.6486              0.8255
swing_left_q_mv                                                 491.1              482.7               624.9               611.6
fixture_margin_v                                                0.05371            0.06287             0.08605             0.1019
port_ratio                                                      0.497              0.4579              0.5308              0.482
nf_dsb_db             noise_figure     at most 15               10.27              8.291               9.044               6.956
noise_rf_share                                                  6.597              4.241               4.781               3.039
noise_baseband_share                                            2.339              1.23                1.279               0.5996
noise_switch_share                                              0.6975             0.2752              0.9642              0.3223
====================  ===============  =======================  =================  ==================  ==================  ===================

3.6 Findings
------------

Every row was met at the eight crossings. The thin margins are listed
below.

- lo_edge reads 93.41 degrees at ss_lowrc_cold against 90 degrees, at
  vctrl = 0.3 V, where the ring is slowest and the LO edge shortest.
- lo_high reads 1.132 V at ff_highrc_hot and 1.139 V at ff_highrc_cold
  against 1.1 V.
- vco_low reads 188.0 MHz at ff_highrc_hot_1v89 against 201 MHz, the
  highest bottom of the range, which the mismatch row of rxfe_vco holds
  at that crossing.
- vco_high reads 237.2 MHz at ss_lowrc_cold against 217 MHz.
- test_mux_path reads 6.1 mV at ss_lowrc_cold against 10 mV.
- peak_low reads 1.8 mV at ss_lowrc_hot against 1 mV, about as at ff_hot.
- tail_saturation leaves 48 mV at ss_lowrc_hot and gm_saturation 64 mV at
  ff_highrc_hot.

The 1.89 V crossings are no harder than the 1.71 V ones for any row except
the bottom of the VCO range, which the configuration rxfe_vco holds at
ff_highrc_hot_1v89 in CI. Of the 1.71 V crossings, ss_lowrc_hot,
ss_lowrc_cold and ff_highrc_cold are corners of rxfe_vco as well.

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
core, gave the table below (clean-clone sign-off of commit e74d26b, receiver
bench). The swing column is the swing left plus the size of the offset.

======  ==============  ==============  ===============  =================  =================
Sample  offset_i_mv     offset_q_mv     Swing, I (mV)    swing_left_i_mv    swing_left_q_mv
======  ==============  ==============  ===============  =================  =================
1       -25.5           -76.9           508              483                431
2       30.9            42.2            524              493                482
3       36.1            -22.6           535              499                513
4       -58.6           -44.9           550              491                505
5       37.7            -50.1           553              516                503
6       67.7            15.3            546              478                531
7       -26.2           24.9            555              529                530
8       -93.8           -33.7           556              462                522
9       15.8            -15.1           534              519                519
10      20.9            -6.6            557              536                550
======  ==============  ==============  ===============  =================  =================

The offsets spread by 47 mV (I) and 35 mV (Q) at one sigma, and the largest
is 94 mV. At least 431 mV of swing is left in every sample, so the
baseband amplifier keeps more than 80 % of its linear range without offset
trim. Without mismatch the same sign-off read -0.15 to 0.22 mV on I and
0.47 to 0.79 mV on Q over the five corners and both channels, from the
small asymmetry of the drawn Q outputs.

5 VCO Range
===========

The runs of this section were made on the VCO whose control input fed a
divider to an offset reference (commit 0b25af9). The gate-only control input
that replaced it is recorded in section 7.

The VCO is signed off alone in signoff/rxfe_vco.toml. Until it is drawn,
its rows run on the schematic with the estimated wire loads of
circuits/vco.spice, and in every run below the VCO drives mixer_bias, the
capacitance extraction of the drawn core, mixer_load and 12 fF on each LO
line. The tuning bench ramps the supply from zero in 10 ns at vctrl = 0.3 V
and at 1.5 V, behind the 10 kohm control source, and takes the frequency,
start time and LO shape over the last 60 ns of each 110 ns run. With
``--at sweep=1`` it adds a run with vctrl stepped from 0.3 to 1.5 V by
0.1 V every 30 ns and prints kvco_mhz_per_v, the steepest step that
crosses 201 to 217 MHz. The vco bench of signoff/rxfe.toml makes the same
two runs and adds four starts from the latched patterns.

5.1 Runs and CPU Time
---------------------

The runs below were made on the design of section 2.14 of the design
notes, one ngspice thread each. CPU time is user time from
``/usr/bin/time``.

.. list-table::
   :header-rows: 1

   * - Command
     - Corners
     - CPU a run
   * - ``signoff sim signoff/rxfe_vco.toml tuning --samples 0``
     - the five of rxfe_vco
     - 28.2 to 29.7 s
   * - ``signoff sim signoff/rxfe_vco.toml tuning --samples 0 --at sweep=1``
     - the five of rxfe_vco and, on a scratch configuration, the four others of rxfe
     - 82.8 to 91.3 s
   * - ``signoff sim signoff/rxfe_vco.toml tuning`` (ten samples)
     - ff_highrc_hot_1v89, ss_lowrc_hot
     - 30 s
   * - ``signoff sim signoff/rxfe.toml vco --samples 0``
     - the five of rxfe
     - 74.4 to 84.2 s
   * - ``signoff sim signoff/rxfe.toml receiver --samples 0 --at channel_mhz=N``
     - tt, ss_hot, ff_cold
     - 172 to 183 s

The vco bench ran 250 ns supply ramps and 150 ns latched starts at 10 ps
before it was shortened to 110 ns and 90 ns at 20 ps. Its old deck took
214.7 s of CPU on the same netlist at tt in plain ngspice, against 81.4 s
for the new one under ``signoff sim``. The shortened run reads the
frequencies 0.8 to 1.1 MHz lower, the LO top 3.2 degrees wider and the
edge 1.9 degrees shorter at tt, so its shape figures err towards the
limits. The rxfe_vco samples ran at 331.5 and 333.7 s of CPU for the
nominal run and ten samples.

5.2 Corners of rxfe_vco
-----------------------

The tuning bench gave the figures below (``signoff sim
signoff/rxfe_vco.toml tuning --corner CORNER --samples 0 --at sweep=1``).
Every row was met on the schematic.

==============  ============  ======  ============  =============  ==============  ==================
Figure          Limit         tt      ss_lowrc_hot  ss_lowrc_cold  ff_highrc_cold  ff_highrc_hot_1v89
==============  ============  ======  ============  =============  ==============  ==================
f_min_mhz       at most 201   162.71  164.18        147.60         149.81          188.00
f_max_mhz       at least 217  296.60  243.90        237.24         270.82          318.41
start_ns        at most 500   17.68   17.36         18.51          20.37           16.47
lo_top_deg      at most 60    43.52   40.96         42.02          44.83           50.97
lo_edge_deg     at least 90   104.95  101.58        93.40          105.82          109.46
lo_high_v       at least 1.1  1.2509  1.3708        1.3803         1.1390          1.1659
idd_ma                        0.682   0.643         0.622          0.577           0.683
kvco_mhz_per_v                134.0   97.2          108.6          139.3           120.7
==============  ============  ======  ============  =============  ==============  ==================

5.3 Corners of rxfe
-------------------

The vco bench gave the figures below (``signoff sim signoff/rxfe.toml vco
--corner CORNER --samples 0``). The gain comes from the tuning bench with
``--at sweep=1`` on a scratch configuration whose limits file adds the
four corners of rxfe, because rxfe_vco does not hold them. Every row was
met on the schematic.

==============  ============  =======  =======  =======  =======  =======
Figure          Limit         tt       ss_hot   ss_cold  ff_cold  ff_hot
==============  ============  =======  =======  =======  =======  =======
f_min_mhz       at most 201   162.71   161.19   136.34   169.59   178.02
f_max_mhz       at least 217  296.60   256.48   240.47   337.25   284.68
start_ns        at most 500   17.68    19.30    21.49    15.33    16.32
lo_top_deg      at most 60    43.52    46.92    42.65    40.61    42.15
lo_edge_deg     at least 90   104.95   108.14   102.83   100.64   103.73
lo_high_v       at least 1.1  1.2509   1.1969   1.2035   1.3157   1.2918
idd_ma          at most 1     0.682    0.584    0.550    0.796    0.693
kvco_mhz_per_v                134.0    108.2    113.6    151.1    123.3
==============  ============  =======  =======  =======  =======  =======

The gain stays at or below 140 MHz/V at every corner but ff_cold, where
the low passives give the V-to-I 15 % more current for each volt and the
gain reaches 151.1 MHz/V.

5.4 Mismatch
------------

The two mismatch rows ran ten fixed-seed samples each (``signoff sim
signoff/rxfe_vco.toml tuning --corner CORNER``), and every sample met both
rows and every LO shape row. The spread is given below.

=========  ===================  ======  =========  ======  =====
Figure     Corner               Least   Greatest   Mean    Sigma
=========  ===================  ======  =========  ======  =====
f_min_mhz  ff_highrc_hot_1v89   183.87  192.98     189.06  3.51
f_max_mhz  ss_lowrc_hot         242.42  245.93     244.35  1.24
=========  ===================  ======  =========  ======  =====

5.5 Margins
-----------

The least margin of the range is at its bottom, in sample 4 at
ff_highrc_hot_1v89 (192.98 MHz, 4.0 % below 201 MHz). Without mismatch
the bottom keeps 6.5 % (188.00 MHz at ff_highrc_hot_1v89) and the top
9.3 % (237.24 MHz at ss_lowrc_cold). The 5 % target is therefore held at
every corner and missed in four of the ten samples at
ff_highrc_hot_1v89, for the reason given in section 2.15 of the design
notes. The thinnest LO shape margins are lo_edge at ss_lowrc_cold
(93.40 degrees, 3.8 %) and lo_high at ff_highrc_cold (1.139 V, 3.5 %).
The clean-clone sign-off of commit e74d26b (section 6) gave the same
frequencies at every corner and sample of rxfe_vco and rxfe, to the
printed digits.

5.6 Receiver
------------

The receiver bench was run with the new VCO at three channels
(``signoff sim signoff/rxfe.toml receiver --corner CORNER --samples 0
--at channel_mhz=N``), and every receiver row was met.

====================  =======  ========  ========
Figure                tt 418   ss_hot    ff_cold
                               434       402
====================  =======  ========  ========
vctrl_v               0.6545   0.8067    0.5278
f_lo_mhz              209.34   217.21    201.25
cg_db                 51.47    50.51     49.65
nf_dsb_db             8.21     9.29      8.05
iq_phase_deg          90.09    89.90     90.27
lo_leak_dbm           -107.05  -107.64   -105.72
power_mw              4.860    4.611     5.108
gm_margin_v           0.1744   0.0796    0.2880
tail_margin_v         0.0753   0.0847    0.0624
====================  =======  ========  ========

6 CI Time
=========

The clean-clone CI of commit 30fbfa6, with the VCO drawn (``git clone``
into an empty folder, ``bash .ci/run`` with an empty HOME on eight cores,
nothing else running), took 1240 s of wall time, of which 1233 s were the
three sign-offs running at the same time. All three gave SIGNOFF PASS, and
329 tests passed.

==============  ===========  =============  ============
Configuration   Wall (s)     CPU (min)      Verdict
==============  ===========  =============  ============
rxfe            1182         117.1          PASS
rxfe_core       1233         21.7           PASS
rxfe_vco        1196         19.9           PASS
Total                        158.7
==============  ===========  =============  ============

The run times of that CI, from ``python3 doc/run_times.py`` (spans from
file times, which the lower priority of rxfe_core and rxfe_vco stretches):

=================================  ====  ===========  =========  ==============
Bench                              Runs  Longest run  Sum        Budget
                                         (min)        (min)      (CPU min)
=================================  ====  ===========  =========  ==============
rxfe receiver                      20    3.56         62.5       80
rxfe model                         5     5.23         25.2       50, with model_fit
rxfe model_fit                     5     1.69         7.8
rxfe testpath                      15    1.03         14.6       23
rxfe vco                           5     1.40         6.8        19, with lna, logic and flow
rxfe lna                           5     0.04         0.2
rxfe logic                         1     0.01         0.0
rxfe flow                          1     1.53         1.5
rxfe fault bb_amp_diode_width      5     1.79         7.9        15, every fault
rxfe fault lna_feedback_length     5     0.03         0.2
rxfe fault test_ctrl_step_level    1     0.01         0.0
rxfe_core core                     50    4.87         61.0       18
rxfe_vco tuning                    35    6.13         59.1       23
=================================  ====  ===========  =========  ==============

The clean-clone CI of commit f5b8760, which only moved shared code of the
layout scripts and the netlist edits (the same GDS and netlists), took
1207 s (rxfe 115.0, rxfe_core 20.2 and rxfe_vco 18.2 CPU minutes), gave
the same verdicts and 329 passed tests, and printed every receiver and
tuning figure as that of 30fbfa6.

The clean-clone CI of commit 08fd2c4, the first with the VCO drawn and
3.5 um end capacitors, took 1158 s (rxfe 110.5, rxfe_core 19.3 and
rxfe_vco 17.5 CPU minutes) with the same verdicts.

The VCO is simulated with its extracted fingers merged (Receive Front End
Design Notes, section 9.4). With every finger a device of its own the
receiver took 7.0 minutes at tt against 2.8 minutes merged.

The earlier runs below are kept for comparison.

The clean-clone CI of commit 0ddecc0 (``git clone`` into an empty folder,
``bash .ci/run`` with an empty HOME on eight cores, nothing else running)
took 1461 s of wall time, of which 1456 s were the three sign-offs running
at the same time: rxfe SIGNOFF PASS, rxfe_core SIGNOFF PASS and rxfe_vco
SIGNOFF OPEN with only the undrawn VCO's rows open.

==============  ===========  =============  ============
Configuration   Wall (s)     CPU (min)      Verdict
==============  ===========  =============  ============
rxfe            1400         141.7          PASS
rxfe_core       1456         23.7           PASS
rxfe_vco        1411         21.4           OPEN
Total                        186.8
==============  ===========  =============  ============

The run times of that CI, from ``python3 doc/run_times.py`` (spans from
file times; the runs of rxfe_core and rxfe_vco are slowed by their lower
priority, so their spans are several times their CPU time):

=================================  ====  ===========  =========  ==============
Bench                              Runs  Longest run  Sum        Budget
                                         (min)        (min)      (CPU min)
=================================  ====  ===========  =========  ==============
rxfe receiver                      20    5.12         80.1       80
rxfe model                         5     6.17         29.2       50, with model_fit
rxfe model_fit                     5     1.80         8.7
rxfe testpath                      15    1.33         15.9       23
rxfe vco                           5     2.02         9.5        19, with lna, logic and flow
rxfe lna                           5     0.05         0.2
rxfe logic                         1     0.02         0.0
rxfe flow                          1     1.80         1.8
rxfe fault bb_amp_diode_width      5     1.89         8.0        15, every fault
rxfe fault lna_feedback_length     5     0.03         0.1
rxfe fault test_ctrl_step_level    1     0.01         0.0
rxfe_core core                     50    6.46         72.0       18
rxfe_vco tuning                    35    7.62         69.8       23
=================================  ====  ===========  =========  ==============

The clean-clone CI of commit fa3f72e took 82 minutes (4913 s) and failed:
its control searches at ff_cold fell back to ngspice's transient operating
point (Receive Front End Design Notes, section 2.19), and a receiver sample
at tt and the model at ff_cold ran past their 30 minutes. That run also
shared the machine with runs outside CI for part of its time. The ring's
start was changed to a current kick in commit cdd939a.

The earlier runs below are kept for comparison.

The clean-clone CI of commit e74d26b (``git clone`` into an empty folder,
``bash .ci/run`` with an empty HOME on eight cores) took 1356 s of wall
time, of which 1351 s were the three sign-offs running at the same time.
rxfe ran with eight jobs, and rxfe_core and rxfe_vco with three jobs each at
nice 10, so that they take the cores that rxfe leaves idle. The CPU time of
each sign-off below is the user and system time of every process it waited
for, as .ci/run prints it.

==============  ===========  =============  ============
Configuration   Wall (s)     CPU (min)      Verdict
==============  ===========  =============  ============
rxfe            1294         134.6          PASS
rxfe_core       1351         20.8           PASS
rxfe_vco        1227         13.8           OPEN
Total                        169.2
==============  ===========  =============  ============

The clean-clone runs of commit 8d15158 took 37.4 to 40.5 minutes and about
271 CPU minutes, with the configurations run one after another. The table
below gives each bench's runs from the same CI run, timed by
``python3 doc/run_times.py`` from the first and last file times of each run
folder, beside the budget of architecture section 5. A run of rxfe takes
one core at normal priority, so its span is close to its CPU time (the
spans of rxfe add up to 146 minutes against its 134.6 CPU minutes). The runs
of rxfe_core and rxfe_vco were slowed by their lower priority, so their
spans are several times their CPU time, which the table above gives.

=================================  ====  ===========  =========  ==============
Bench                              Runs  Longest run  Sum        Budget
                                         (min)        (min)      (CPU min)
=================================  ====  ===========  =========  ==============
rxfe receiver                      20    4.71         78.1       80
rxfe model                         5     5.68         27.6       50, with model_fit
rxfe model_fit                     5     1.90         8.7
rxfe testpath                      15    1.24         14.8       23
rxfe vco                           5     1.67         7.9        19, with lna, logic and flow
rxfe lna                           5     0.05         0.2
rxfe logic                         1     0.01         0.0
rxfe flow                          1     1.70         1.7
rxfe fault bb_amp_diode_width      5     1.46         6.8        15, every fault
rxfe fault lna_feedback_length     5     0.03         0.1
rxfe fault test_ctrl_step_level    1     0.01         0.0
rxfe_core core                     50    6.17         67.0       18
rxfe_vco tuning                    25    7.86         60.3       17
=================================  ====  ===========  =========  ==============

The clean-clone CI of commit 2421801, which changed only documents, the
results script and its tests, took 1405 s (rxfe 135.8, rxfe_core 23.1 and
rxfe_vco 15.8 CPU minutes) and gave README and datasheet tables identical
to those of e74d26b.

The receiver needed no secant correction in any of its 20 runs, and six of
the ten mismatch samples took a second settled run. The budget's 8 CPU
minutes for the low-gain receiver runs belong to a mode that is not built
yet. The layout fault of rxfe_core is judged by LVS alone and runs no bench.

7 VCO Control Input
===================

The control input drives the gates of a complementary V-to-I only (Receive
Front End Design Notes, sections 2.17 and 2.18). Every figure of this
section comes from the schematic VCO with its wire loads, driving the
capacitance extraction of the drawn core, unless a run says otherwise.

7.1 Pin Current
---------------

The tuning bench sweeps the control source to 0.3, 0.9 and 1.5 V at the
full supply ahead of its transients and prints the largest magnitude of the
pin current. The clean-clone sign-offs of commits fa3f72e and 0ddecc0 give
the same figures, below.

==================  ==============
Corner              Pin current
==================  ==============
tt                  1.36e-11 nA
ss_lowrc_hot        1.36e-11 nA
ss_lowrc_cold       1.36e-11 nA
ff_highrc_cold      1.36e-11 nA
ff_highrc_hot_1v89  1.36e-11 nA
==================  ==============

The figure is the same at every corner because it is the simulator's floor
for a node that drives gates only. The previous input drew 2818 nA at tt
and 3505 nA at ss_lowrc_cold in the same sweep.

7.2 Control Path Bandwidth
--------------------------

``make phase_noise`` replaces the four ring stages by a source at the
ring's running mean rail voltage and runs an .ac from the control source
(through its 10 kohm) to the rail current. At tt, at the control that puts
the VCO at 209 MHz, the rail current falls by 3 dB at 48.6 MHz, and its
phase lags by 45 degrees at 27.6 MHz, a lower bound on the lowest pole.
``make phase_noise`` on commit cdd939a (the same VCO as fa3f72e) gave at
every corner of rxfe_vco:

==================  =========  =============  ============
Corner              vctrl (V)  -3 dB (MHz)    45 degree
                                              lag (MHz)
==================  =========  =============  ============
tt                  0.7485     48.63          27.60
ss_lowrc_hot        0.8989     58.23          41.70
ss_lowrc_cold       0.9859     94.19          54.24
ff_highrc_cold      0.6650     34.21          19.39
ff_highrc_hot_1v89  0.5697     30.98          28.11
==================  =========  =============  ============

No pole lies below 5 MHz at any of them; the lowest bound is 19.4 MHz at
ff_highrc_cold.

7.3 Phase Noise Estimate
------------------------

The estimate of ``make phase_noise`` adds two shares. The control path's
share is the .noise of the rail current with the ring replaced as above,
converted with the tuning gain per unit of rail current measured on the
same netlist. The ring's share combines the impulse sensitivity of the
ring nodes, from charge impulses at 32 phases of a settled transient, with
the devices' .noise densities at the same phases. Both are estimates,
because ngspice has no periodic noise analysis. The figures below are in
dBc/Hz at the VCO, and the doubled LO is 6 dB higher.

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

``make phase_noise`` on commit cdd939a then ran every corner of rxfe_vco
(27.5 minutes of wall time on two threads). tt repeated the figures above to
every digit. The sum at 1 MHz, in dBc/Hz at the VCO:

==================  ==========  ============  =======  ======  ========
Corner              Rail noise  Control path  Ring     Sum     FOM (dB)
==================  ==========  ============  =======  ======  ========
tt                  74.9 pA     -89.48        -106.62  -89.40  136.24
ss_lowrc_hot        72.3 pA     -91.86        -107.60  -91.74  138.48
ss_lowrc_cold       70.1 pA     -91.33        -107.70  -91.24  137.89
ff_highrc_cold      73.0 pA     -88.45        -105.83  -88.37  135.84
ff_highrc_hot_1v89  79.0 pA     -88.43        -105.89  -88.36  135.05
==================  ==========  ============  =======  ======  ========

The worst corner is ff_highrc_hot_1v89, -88.36 dBc/Hz at 1 MHz (-82.34 at
the doubled LO), -76.29 at 300 kHz and -64.32 at 100 kHz, where the tuning
gain per rail current is highest (0.678 MHz/uA) after ff_highrc_cold
(0.732 MHz/uA). The control path is 16 to 18 dB above the ring at every
corner.

7.4 Room for the Drawing
------------------------

Scratch copies of the tuning bench's netlist with 10 fF on each ring node,
run with signoff's ngspice settings and the control sweep, gave the
figures below at the four crossings of rxfe_vco, without mismatch. Every
row of rxfe_vco is met in them, and the thinnest margins are the top of the
range and lo_edge at ss_lowrc_cold.

==================  ========  ========  =======  =======  =======  ========
Corner              f_min     f_max     lo_top   lo_edge  lo_high  start
==================  ========  ========  =======  =======  =======  ========
ss_lowrc_hot        150.8     228.6     42.24    98.82    1.397    16.1 ns
ss_lowrc_cold       147.2     226.8     42.39    93.34    1.405    17.4 ns
ff_highrc_cold      165.4     263.8     44.27    106.8    1.162    18.6 ns
ff_highrc_hot_1v89  172.5     285.9     48.66    108.4    1.187    15.4 ns
==================  ========  ========  =======  =======  =======  ========

Frequencies are in MHz, angles in degrees and lo_high in V.

``make vco_allowance`` on commit cdd939a (the same VCO as fa3f72e) then ran
the tuning bench with 10 fF on each ring node at tt and at the four
crossings, with ten mismatch samples at each crossing (11 minutes of wall
time on two threads). Every row of rxfe_vco was met at every corner and in
every sample. The crossings without mismatch gave the figures of the table
above within one unit of their last digit, and tt gave f_min 156.2 MHz, f_max 266.0 MHz,
lo_edge 104.3 degrees and lo_high 1.280 V. The figures nearest their limits
over the samples were:

==========================  ==================  ========  ======  =========
Row                         Corner              Worst     Sample  Limit
==========================  ==================  ========  ======  =========
vco_drawn_low_mismatch      ff_highrc_hot_1v89  176.25    10      201 max
vco_drawn_high_mismatch     ss_lowrc_cold       225.21    8       217 min
lo_edge_mismatch            ss_lowrc_cold       92.214    6       90 min
lo_edge                     ss_lowrc_cold       93.339            90 min
lo_high                     ff_highrc_cold      1.1617            1.1 min
==========================  ==================  ========  ======  =========

7.5 Mismatch in the Sign-off
----------------------------

The clean-clone sign-off of commit 0ddecc0 ran the ten samples of each
mismatch row of rxfe_vco, and every sample met its row. At
ff_highrc_hot_1v89 f_min spread from 183.2 to 191.6 MHz (4.7 % below
201 MHz at worst, sample 10), at ss_lowrc_hot f_max from 245.6 to
248.7 MHz, and at ss_lowrc_cold lo_edge from 94.92 to 96.78 degrees
(lo_edge_mismatch, sample 8 lowest). The sign-off of commit fa3f72e gave the
same f_min and f_max spreads and the same first two lo_edge samples.

7.6 Receiver at Two Crossings
-----------------------------

``make receiver_crossings`` on commit cdd939a ran the receiver bench at 402
and 434 MHz at ff_highrc_hot_1v89 and ss_lowrc_cold, without mismatch
(7 minutes of wall time on two threads). Every receiver row was met at the
four points.

==================  =======  ======  =====  ======  =======  ======  =======
Corner              Channel  vctrl   kvco   cg_db   iq       NF      gm
                    (MHz)    (V)     MHz/V  (dB)    (deg)    (dB)    margin
==================  =======  ======  =====  ======  =======  ======  =======
ff_highrc_hot_1v89  402      0.4727  87.05  51.38   89.92    8.90    0.084 V
ff_highrc_hot_1v89  434      0.6183  129.5  50.94   89.90    9.04    0.080 V
ss_lowrc_cold       402      0.9078  97.90  48.60   90.33    8.51    0.283 V
ss_lowrc_cold       434      1.0700  97.91  48.41   90.32    8.55    0.276 V
==================  =======  ======  =====  ======  =======  ======  =======

LO leakage was -105.8 dBm or lower and the tail margin 57 mV or more.

7.7 Thirty Mismatch Samples
---------------------------

``make vco_mismatch`` on commit cdd939a ran thirty samples of the tuning
bench at the two crossings of architecture section 4 (17 minutes of wall
time on two threads). Every sample met every row.

==================  ==========  =======  ======  =====  ======  ======  ==========
Corner              Figure      Nominal  Mean    Sigma  Min     Max     Mean
                                                                        -/+ 3 sigma
==================  ==========  =======  ======  =====  ======  ======  ==========
ff_highrc_hot_1v89  f_min, MHz  187.64   187.35  3.63   178.13  192.87  198.23
ff_highrc_hot_1v89  f_max, MHz  309.15   309.27  2.54   303.25  314.42  301.65
ff_highrc_hot_1v89  lo_edge     109.25   109.17  0.266  108.46  109.67  108.38
ss_lowrc_cold       f_min, MHz  156.43   156.22  2.83   149.07  160.49  164.69
ss_lowrc_cold       f_max, MHz  245.27   245.24  1.81   240.81  248.62  239.82
ss_lowrc_cold       lo_edge     96.087   95.885  0.893  93.708  97.376  93.208
==================  ==========  =======  ======  =====  ======  ======  ==========

The last column is the mean plus three sigma for f_min and the mean minus
three sigma for f_max and lo_edge (degrees). Both ends of the range hold
the sample mean plus or minus three sigma inside 201 and 217 MHz. The
spread of f_min (3.63 MHz) is a little below that of the previous input
(3.96 MHz), and that of lo_edge at ss_lowrc_cold is about the same (0.893
against 0.948 degrees) about a mean 2.6 degrees higher.

7.8 Crossings at Both Supply Ends
---------------------------------

``make crossings`` on commit cdd939a ran the receiver at 434 MHz and the
vco, lna and testpath benches at the eight crossings (slow devices with low
passives and fast devices with high passives, at 0 and 70 C, at 1.71 and
1.89 V) on a scratch copy, without mismatch (8.6 minutes of wall time on
seven threads). Every row that those benches judge was met at every
crossing. The vco bench gave:

===================  ========  ========  =======  =======  ========
Crossing             f_min     f_max     lo_edge  lo_high  idd
                     (MHz)     (MHz)     (deg)    (V)      (mA)
===================  ========  ========  =======  =======  ========
ss_lowrc_hot         160.26    246.67    101.08   1.371    0.656
ss_lowrc_cold        156.43    245.27    96.09    1.377    0.647
ff_highrc_hot        191.39    293.32    109.90   1.133    0.623
ff_highrc_cold       179.94    286.81    108.09   1.135    0.606
ss_lowrc_hot_1v89    156.61    277.39    100.05   1.404    0.733
ss_lowrc_cold_1v89   152.85    281.01    94.78    1.399    0.730
ff_highrc_hot_1v89   187.64    309.15    109.25   1.164    0.662
ff_highrc_cold_1v89  176.19    308.84    107.93   1.161    0.655
===================  ========  ========  =======  =======  ========

The bottom of the range is highest at ff_highrc_hot (1.71 V), 191.39 MHz,
0.44 MHz above the 190.95 MHz that 5 percent below 201 MHz asks for, so the
range target of architecture section 4 is missed there by 0.2 percent. The
top is lowest at ss_lowrc_cold, 245.27 MHz, 13 percent above 217 MHz. The
lowest LO high level is 1.133 V at ff_highrc_hot.


8 Drawn VCO
===========

The VCO is drawn by layout/vco.py (Receive Front End Design Notes, section
9). Every figure of this section comes from both drawn blocks: the
capacitance extraction of the core and that of the VCO with its fingers
merged (layout/fingers.py), unless a run says otherwise. The sign-off
figures come from the clean-clone CI of commit 30fbfa6 (section 6), whose
three configurations all gave SIGNOFF PASS.

8.1 Layout Checks
-----------------

The VCO measures 211.9 by 240.9 um (51,024 um2). In that CI it gave no
marker in the kit's KLayout deck (one thread) or in Magic's full rules,
matched its schematic in LVS (68 devices and 12 ports after parallel
fingers were merged), and the merged netlist held the same wiring
capacitance as Magic's own extraction of 389 devices. The extracted
rounding resistors, LO capacitors and pull-ups have the lengths and sides
of the schematic (51 um, 4 and 3.3 um, 108 um), checked in the extracted
netlist because LVS compares no resistor length.

8.2 Wiring Capacitance
----------------------

The tables below are written by ``make parasitics`` from Magic's
extractions of both blocks. Every ring node carries 13.3 to 13.6 fF,
3.3 to 3.6 fF above the 10 fF that the schematic was held with, and the
rounding chain was changed to give the range back (design notes 9.2).
The eight nodes lie within 2.2 percent of each other, and each couples
0.7 to 1.0 fF to each neighbouring phase. In the core every phase couples
9.1 to 9.4 fF to the others and 3.6 to 3.9 fF to each neighbour (design
review F2). In the VCO's LO bus every phase couples 10.5 to 10.9 fF to
each neighbour, and the end phases of each half carry about 7 fF more
to vss, which their smaller capacitors balance (design notes 9.3).

.. include:: parasitics.rst

8.3 Corners of rxfe_vco
-----------------------

The tuning bench of the CI run gave the figures below, each at its corner
without mismatch. Every row of rxfe_vco was met.

==================  ============  ======  ============  =============  ==============  ==================
Figure              Limit         tt      ss_lowrc_hot  ss_lowrc_cold  ff_highrc_cold  ff_highrc_hot_1v89
==================  ============  ======  ============  =============  ==============  ==================
f_min_mhz           at most 201   159.42  152.74        148.72         168.17          174.54
f_max_mhz           at least 217  263.77  229.81        228.62         258.51          278.58
start_ns            at most 500   16.19   16.12         16.59          18.25           15.22
lo_top_deg          at most 60    46.60   47.05         48.02          48.56           53.55
lo_edge_deg         at least 90   102.75  99.68         97.37          105.14          106.27
lo_high_v           at least 1.1  1.2504  1.3448        1.3495         1.1483          1.1805
idd_ma                            0.666   0.649         0.641          0.602           0.660
vctrl_current_na    at most 1     1e-11   1e-11         1e-11          1e-11           1e-11
==================  ============  ======  ============  =============  ==============  ==================

The ten fixed-seed samples of each mismatch row spread as below, and
every sample met every row.

===========  ==================  ======  ========  ======  =====
Figure       Corner              Least   Greatest  Mean    Sigma
===========  ==================  ======  ========  ======  =====
f_min_mhz    ff_highrc_hot_1v89  171.84  178.94    175.40  1.98
f_max_mhz    ss_lowrc_hot        227.97  231.05    230.05  0.96
lo_edge_deg  ss_lowrc_cold       97.02   98.30     97.43   0.40
===========  ==================  ======  ========  ======  =====

8.4 Corners of rxfe
-------------------

The vco bench of the CI run gave the figures below. Every row was met.

==============  ============  =======  =======  =======  =======  =======
Figure          Limit         tt       ss_hot   ss_cold  ff_cold  ff_hot
==============  ============  =======  =======  =======  =======  =======
f_min_mhz       at most 201   159.42   169.93   163.04   147.00   158.38
f_max_mhz       at least 217  263.77   241.32   238.87   277.64   257.80
start_ns        at most 500   16.19    17.82    18.91    13.97    15.41
lo_top_deg      at most 60    46.60    50.82    46.68    46.38    46.22
lo_edge_deg     at least 90   102.75   106.61   104.03   97.75    100.78
lo_high_v       at least 1.1  1.2504   1.2081   1.2084   1.3056   1.2712
idd_ma          at most 1     0.666    0.599    0.588    0.732    0.680
==============  ============  =======  =======  =======  =======  =======

8.5 Receiver on Both Drawn Blocks
---------------------------------

The receiver of the CI run gave the figures below at both band edges of
every corner. Every receiver row was met, no run needed a secant
correction, and seven of the ten samples took a second settled run.

=========  =======  =======  ==============  =======  ============  ===========
Corner     Channel  vctrl    kvco_mhz_per_v  cg_db    iq_phase_deg  lo_leak_dbm
=========  =======  =======  ==============  =======  ============  ===========
tt         402      0.7884   112.25          51.25    90.15         -109.05
tt         434      0.9411   95.28           50.94    90.13         -108.99
ss_hot     402      0.7585   84.83           50.55    90.04         -105.34
ss_hot     434      0.9722   65.75           50.12    90.01         -105.41
ss_cold    402      0.8755   78.84           54.34    90.13         -104.70
ss_cold    434      1.0793   77.16           53.95    90.11         -104.61
ff_cold    402      0.8349   140.15          49.40    90.22         -105.75
ff_cold    434      0.9568   120.14          49.22    90.22         -105.32
ff_hot     402      0.7830   113.31          44.98    90.14         -105.33
ff_hot     434      0.9358   94.97           44.71    90.13         -104.93
=========  =======  =======  ==============  =======  ============  ===========

With mismatch at tt and 418 MHz (ten samples) the I/Q phase spread from
89.79 to 90.39 degrees and the LO leakage from -111.49 to -104.34 dBm. The
VCO gain at the channel's control is 140.15 MHz/V at most (ff_cold,
402 MHz, at a control of 0.835 V), within the 150 MHz/V target, against
159.6 MHz/V on the schematic VCO. The LO leakage is -104.61 dBm at worst
without mismatch, within the -100 dBm target. The clean-clone CI of
08fd2c4, with 3.5 um end capacitors, read -97.92 dBm at ff_hot and 434 MHz
and is recorded in design notes 9.3.

8.6 Receiver at Two Crossings
-----------------------------

``make receiver_crossings`` ran the receiver on both drawn blocks at 402
and 434 MHz at ff_highrc_hot_1v89 and ss_lowrc_cold on a scratch copy of
commit 30fbfa6 (364 s of wall time on two threads, beside two other runs
outside CI). Every row was met, with no correction and one settled run
each.

==============  ======================  ======================  =================  =================
Figure          ff_highrc_hot_1v89 402  ff_highrc_hot_1v89 434  ss_lowrc_cold 402  ss_lowrc_cold 434
==============  ======================  ======================  =================  =================
vctrl_v         0.6339                  0.7736                  1.028              1.223
kvco_mhz_per_v  111.6                   115.8                   88.61              74.02
cg_db           51.12                   50.68                   48.42              48.21
nf_dsb_db       9.146                   9.318                   8.626              8.679
iq_phase_deg    90.03                   90.01                   90.26              90.24
lo_leak_dbm     -105.0                  -105.0                  -105.8             -105.4
power_mw        5.136                   5.170                   4.593              4.678
==============  ======================  ======================  =================  =================

8.7 Crossings at Both Supply Ends
---------------------------------

``make crossings`` ran the lna, vco, testpath and receiver (434 MHz)
benches at the eight crossings of passives against transistors at 1.71
and 1.89 V on a scratch copy of commit 30fbfa6, without mismatch (535 s of
wall time on seven threads, beside ``make phase_noise`` and ``make
vco_mismatch``). Every row was met at every crossing. The vco bench gave
the figures below, and the receiver read an I/Q phase of 89.99 to 90.25
degrees and an LO leakage of -104.17 to -105.39 dBm.

===================  =========  =========  ========  ==========  ===========  =========
Crossing             f_min_mhz  f_max_mhz  start_ns  lo_top_deg  lo_edge_deg  lo_high_v
===================  =========  =========  ========  ==========  ===========  =========
ss_lowrc_hot         152.74     229.81     16.12     47.05       99.68        1.3448
ss_lowrc_cold        148.72     228.62     16.59     48.02       97.37        1.3495
ff_highrc_hot        178.02     264.58     16.89     53.65       106.89       1.1456
ff_highrc_cold       168.17     258.51     18.25     48.56       105.14       1.1483
ss_lowrc_hot_1v89    149.02     258.17     14.52     46.44       98.98        1.3827
ss_lowrc_cold_1v89   145.11     261.22     14.38     47.61       96.31        1.3762
ff_highrc_hot_1v89   174.54     278.58     15.22     53.55       106.27       1.1805
ff_highrc_cold_1v89  164.66     277.48     16.31     48.85       104.61       1.1782
===================  =========  =========  ========  ==========  ===========  =========

8.8 Thirty Mismatch Samples
---------------------------

``make vco_mismatch`` ran thirty fixed-seed samples of the tuning bench at
ff_highrc_hot_1v89 and ss_lowrc_cold on commit 30fbfa6 (1090 s of wall
time on two threads, beside the other runs of this section). Every sample
met every row.

===========  ==================  =======  ======  =====  ======  ======  ================
Figure       Corner              Nominal  Mean    Sigma  Least   Most    Mean -/+ 3 sigma
===========  ==================  =======  ======  =====  ======  ======  ================
f_min_mhz    ff_highrc_hot_1v89  174.54   175.21  2.95   169.75  181.53  184.04
f_max_mhz    ss_lowrc_cold       228.62   228.73  1.55   225.81  231.53  224.10
lo_edge_deg  ss_lowrc_cold       97.37    97.40   0.53   96.60   98.33   95.81
===========  ==================  =======  ======  =====  ======  ======  ================

The last column is the mean plus three sigma for f_min_mhz and the mean
less three sigma for the others.

8.9 Margins of the Range
------------------------

Over every corner of both configurations, the eight crossings and every
sample above, the bottom of the range is highest in sample 11 of the
thirty at ff_highrc_hot_1v89 (181.53 MHz, 9.7 percent below 201 MHz), and
the top is lowest in sample 1 at ss_lowrc_cold (225.81 MHz, 4.1 percent
above 217 MHz), the same seed as sample 1 of the lo_edge_mismatch row in
CI. Without mismatch the bottom keeps 11.4 percent (178.02 MHz at
ff_highrc_hot) and the top 5.4 percent (228.62 MHz at ss_lowrc_cold), so
the 5 percent target of architecture section 4 is met at every corner and
crossing, and the sample mean plus or minus three sigma lies inside 201
and 217 MHz (184.04 and 224.10 MHz). The thinnest LO shape margins are
lo_edge at ss_lowrc_cold_1v89 (96.31 degrees, 7.0 percent) and lo_high at
ff_highrc_hot (1.146 V, 4.1 percent).

8.10 Phase Noise Estimate
-------------------------

``make phase_noise`` ran on the drawn VCO at every corner of rxfe_vco on
commit 30fbfa6 (1525 s of wall time on two threads, beside the other runs
of this section), with the method of section 7.3. The replaced ring
reproduced the running rail current within 0.03 percent at every corner.
The table gives the estimate at 209 MHz in dBc/Hz at the VCO.

==================  =======  ===========  =======  ========  ========  =========  =======
Corner              vctrl    Kf           Control  Ring      Sum       Lowest     FOM
                    (V)      (MHz/uA)     1 MHz    1 MHz     1 MHz     pole MHz   (dB)
==================  =======  ===========  =======  ========  ========  =========  =======
tt                  0.8702   0.5429       -90.88   -107.82   -90.80    32.68      137.46
ss_lowrc_hot        1.0552   0.4464       -93.07   -108.63   -92.95    48.25      139.43
ss_lowrc_cold       1.1233   0.4976       -92.36   -108.69   -92.26    54.80      138.66
ff_highrc_cold      0.8372   0.6061       -90.16   -107.41   -90.08    34.45      137.29
ff_highrc_hot_1v89  0.7191   0.5522       -90.28   -107.45   -90.20    29.98      136.77
==================  =======  ===========  =======  ========  ========  =========  =======

The control path sets the sum at every corner and lies 15.6 to 17.3 dB
above the ring's own share, as on the schematic, so the -102 dBc/Hz target
stays open (signoff/pending). The worst corner is ff_highrc_cold at
-90.08 dBc/Hz, -84.06 dBc/Hz at the doubled LO, against -88.36 dBc/Hz on
the schematic VCO at ff_highrc_hot_1v89.
