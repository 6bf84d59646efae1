.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and their cover
.. ---------------------------------------------------------------------------

=====================================
Receive Front End Design Review
=====================================

1 Findings on the plan
======================

The plan was reviewed before design work by working concrete cases through it
at the worst corner. The table below keeps each failing case, its severity,
the fix and the test or run that covers it. Severity is high where a row of
the specification would fail and medium or low where a figure would be
misread.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - D1
     - Switch flicker at 100 kHz puts the noise figure near 25 to 31 dB when
       every switch carries its share of the gm current.
     - high
     - PMOS bleed sources carry 75 % of the pair's current, switch L is
       0.3 um, the estimate leaves switch and gm-pair flicker out of S_bb
       and adds the commutated term S_sw.
     - ``receiver.nf_dsb_db`` (noise_figure) at every corner, and the S_sw
       record at two bleed currents in the design notes
   * - D2
     - The .noise and baseband .ac runs at the ring's DC point put the gm
       pair in triode.
     - high
     - The fixture holds the switch gates at levels read from the
       transient and prints the saturation margins.
     - ``receiver.fixture_margin_v``, whose run fails on a negative
       margin, and the transient margins ``receiver.gm_margin_v`` and
       ``receiver.tail_margin_v`` (project rows, minimum 0 V)
   * - D3
     - The RF-path noise counted the switches, and the budget after the
       LNA was low.
     - high
     - S_rf is taken with one switch fully on per node, the gm pair runs at
       gm/Id of 15 and the baseband pair is 200 um2 a device.
     - ``receiver.nf_dsb_db`` (noise_figure), with the RF, baseband and
       switch shares of F - 1 printed by the receiver bench. A per-device
       table from the .noise summary is not in the datasheet yet.
   * - D4
     - The ring can power up latched with each p node equal to its n node.
     - high
     - The latch is sized against the latched state, start-up gets a
       seeded kick and is judged on lo0 minus lo4.
     - ``vco.start_ns`` (vco_startup) from the supply ramp and from both
       latched patterns, at both control ends
   * - D5
     - No bench reached the LNA's loop-break port, and the baseband .ac had
       no drive.
     - high
     - The lna bench and the receiver fixture use the leaf cells with their
       real neighbours.
     - ``lna.phase_margin_deg`` (lna_stability), the fixture's .ac in the
       receiver bench
   * - D6
     - A latched ring holds each phase near its top for 90 degrees or more,
       which cuts the conversion factor from 0.45 to 0.29 or less.
     - high
     - The budget uses 0.29, the baseband gain is 18 dB, and the LO shape
       is held by project rows.
     - ``vco.lo_top_deg``, ``vco.lo_edge_deg``, ``vco.lo_high_v`` and
       ``receiver.cg_db`` (conversion_gain)
   * - D7
     - The baseband offset tail leaks into the 5 MHz bin and moves the I/Q
       angle.
     - medium
     - The angle is read at the mixer outputs with a fitted baseline, plus
       the baseband amplifiers' phase from .ac.
     - ``receiver.iq_phase_deg`` (iq_phase, iq_phase_mismatch) and
       ``tests/test_spectral.py::test_decaying_tail_removed``
   * - D8
     - The vctrl search could print figures for a channel it never reached.
     - medium
     - Every search step must oscillate, a target outside the tuning curve
       fails, and the final check fails at a range limit or a miss of more
       than 1 MHz.
     - ``tests/test_search.py::test_unreachable_channel_fails``,
       ``test_dead_step_fails`` and ``test_channel_check``
   * - D9
     - The CI budget left out the faults, the drawn core and the search.
     - medium
     - One stepped transient serves the search, and the direct 100 kHz run
       is a make target.
     - ``.ci/run`` prints the elapsed time of each step. The LNA fault
       reruns only the short lna bench, the layout fault only LVS, the
       model fault only model_fit (no chain run) and the controller fault
       only the Icarus logic bench. The direct run is ``make direct_gain``,
       recorded in the datasheet.
   * - D10
     - The noise source was taken at the corner temperature.
     - low
     - The source resistor's instance temperature is 16.85 C in the noise
       runs, and S_src is taken at 290 K.
     - ``tests/test_noise.py::test_source_at_290_kelvin``
   * - D11
     - The S11 target of -12 dB is out of reach.
     - low
     - The target is -10 dB with the DC block's bottom plate on the gate
       side.
     - ``lna.s11_db`` (s11) at every corner

2 Cases from a second review
============================

A second reading of the plan and the specification gave five more cases.
The table below gives each, with the simulation or rule that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A weak latch lets the ring sit in the latched state (p equal to n,
       alternating along the ring) with the supply up, and no bench starts
       from there.
     - high
     - The vco bench also starts from both latched patterns with the supply
       up, at both control ends, reports the longest start, and fails when
       the ring never starts.
     - ``vco.start_ns`` (vco_startup) at every corner
   * - R2
     - Folding the I/Q angle into 0 to 180 degrees hides a reversed LO order
       or crossed Q outputs.
     - medium
     - The angle is Q minus I, wrapped to +-180 degrees and not folded, for
       a tone above the channel. The convention is +90 degrees.
     - ``receiver.iq_phase_deg`` (iq_phase), ``tests/test_spectral.py::test_wrap_keeps_sign``,
       and for the model ``tests/test_model.py::test_q_leads_i_above_the_channel``
       and ``test_q_lags_i_below_the_channel``
   * - R3
     - The peak detector and the test mux are never operated, so a dead
       detector or a wrong select meets every row.
     - medium
     - A short transistor bench selects each mux input on rxfe and reads the
       detector at two port levels.
     - ``testpath`` bench rows at every corner. The model holds the
       detector, mux and atest, and the logic bench checks atest against
       the selected node at every check (logic_bench), with
       ``tests/test_model.py::test_atest_follows_the_selected_node``.
   * - R4
     - The model's IIP3 leaves out the mixer's switch cut-off and the
       baseband input pair, which limit it.
     - medium
     - Compression terms for the mixer and the baseband pair, fitted from
       large-signal block runs at each corner.
     - ``model.iip3_dbm`` (iip3, stretch) with the intercept of each stage
       printed, ``tests/test_intermod.py``. The baseband pair limits it at
       every corner. ``make iip3_trials`` runs three linearity trials
       outside CI (Receive Front End Design Notes, section 8.5).
   * - R5
     - The test controller never enables the detector, and its step
       handshake has two readings.
     - medium
     - pk_en follows test_en, only a rising edge of step outside the wait is
       taken and clears ready, and test_en low clears every select, ready
       and done.
     - ``logic.failures`` (logic_bench): a tester holding step high until
       ready, steps during the pulse and the wait, test_en falling mid-check,
       and pk_en at every check. The planted fault test_ctrl_step_level
       takes the level of step and is caught.

3 Cases from the review of the first circuit
============================================

A review of the landed netlists, benches and logs, with the receiver run at
tt and 434 MHz and 40 peak-detector copies with mismatch, gave four more
cases. The table below gives each, with its fix and the row, test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - Mismatch of the two 2/0.15 um followers spreads pk_out minus pk_ref
       by 14 mV (1 sigma) with no signal, against about 2 mV to read at
       -40 dBm at ff_hot, and the testpath rows run no samples.
     - high
     - The testpath bench resets the detector and reads it with no tone
       before the two tone readings, and the figures are the readings less
       that zero, which cancels the follower offset.
     - ``testpath.pk_low_mv`` and ``testpath.pk_high_mv`` (peak_low,
       peak_high at every corner, and peak_low_mismatch,
       peak_high_mismatch with 10 samples at tt), and
       ``tests/test_detector.py``
   * - C2
     - High-poly resistors at w = 1 and 2 um and MIM plates of 32 to 80 um,
       which the kit cannot draw.
     - medium
     - Every resistor is at a kit width (1.41 or 2.85 um, the 0.35 um
       resistors kept) with its length recomputed for the
       same value from the kit's model, heads included, and every large
       capacitor is repeated units of 30 um or less.
     - ``tests/test_kit_sizes.py`` on every file in circuits/, and the lna,
       vco and receiver benches rerun at tt
   * - C3
     - The RF noise term is referred to the EMF but the baseband and switch
       terms to the port, so they read 4.3 times low, and the switch
       flicker is taken on half the switch and one phase's slope.
     - medium
     - Every term is referred to the EMF through the measured port ratio,
       v_n is taken on the switch as drawn and S is the slope of the gates'
       difference. nf_dsb_db rose from 7.86 to 8.14 dB at tt and from 9.77
       to 10.15 dB at ff_hot (434 MHz, schematic core).
     - ``receiver.nf_dsb_db`` (noise_figure),
       ``tests/test_noise.py::test_matched_port_refers_output_to_the_emf``
       and ``tests/test_search.py::test_adjacent_crossing_level_and_slope``
   * - C4
     - gm_saturation is read in fixture states the mixer never sits in, and
       prints 0.139 V where the transient minimum is 0.116 V.
     - medium
     - The margins of the gm pair and the tail are the transient minima
       over the tone window, from the devices found by their gate nets in
       the schematic or the extraction. The fixture's margin only guards
       the .noise runs.
     - ``receiver.gm_margin_v`` and ``receiver.tail_margin_v``
       (gm_saturation, tail_saturation), ``tests/test_netlist.py``

4 Cases from the review of the model and controller
===================================================

A review of the real-number model, the controller, its testbench and the
test sequence, with the detector and mux simulated under the controller's
timing at ff_hot and tt and the controller's cases run in Icarus, gave
seven cases. The table below gives each, with its fix and the row, test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - Past the peak of each stage's cubic the model's gain term was
       clamped at zero, so the baseband output fell from 131.6 mV at 3 mV
       to zero at 200 mV at the port.
     - medium
     - Each stage holds its output at the cubic's peak beyond it.
     - ``tests/test_model.py::test_compression_never_falls``
   * - M2
     - The detector law was fitted from readings still rising 13 to 17
       percent in their last 50 ns, so the model read about 20 percent low
       under the controller's timing (1.385 against 1.742 mV at ff_hot and
       -40 dBm).
     - medium
     - Longer levels, and the settled value and time constant fitted to the
       approach, which fails on a window shorter than 1.5 time constants.
     - ``tests/test_modelfit.py`` approach cases, model_fit at every corner
   * - M3
     - The VCO quadratic was used far outside its fit (508.4 against
       308.3 MHz at 1.5 V, tt).
     - low
     - The model holds the search's 13 points, interpolated and held at
       the ends.
     - ``tests/test_model.py::test_vco_follows_its_table_and_holds_at_the_ends``,
       ``model.lo_error_mhz``
   * - M4
     - With step and test_en high, a reset mid-check started check 0 with
       no new step edge.
     - low
     - The step synchroniser resets high.
     - ``logic.failures`` (logic_bench), reset with step held high
   * - M5
     - A step rising 1 ns before a clock edge, with test_en 1 ns after it,
       was lost and the tester waited forever.
     - low
     - While test_en is low the edge detector follows only a falling step,
       so a step raised ahead of test_en is taken once test_en arrives.
     - ``logic.failures`` (logic_bench), step ahead of test_en
   * - M6
     - The testbench passed a controller that leaves pk_rst high when
       test_en falls inside the pulse.
     - low
     - A case with test_en falling inside the pk_rst pulse.
     - ``logic.failures`` (logic_bench), shown on that controller copy
   * - M7
     - The mixer pole cancels out of cg_error_db, so a pole fitted at
       6 MHz in place of 26.7 MHz would pass and raise the model's gain at
       100 kHz by 2.1 dB.
     - low
     - The model prints its 100 kHz gain, and the fit fails for a pole
       outside 5 to 100 MHz.
     - ``model.cg_spot_db`` against the direct run in the datasheet,
       ``tests/test_modelfit.py`` pole cases

5 Cases from the review of the drawn core and the VCO plan
==========================================================

A review of the drawn core, with the vco bench rerun at the slow, low-passive
crossing, and of the plan for the VCO range and the CI time, gave the cases
below. The model's cases and the gain step are taken up with the parts
they concern. The table gives each case with its fix and the row, test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - No schematic carried wiring inside its own blocks. With 3 fF on each
       ring node the VCO's top fell from 219.4 to 211.2 MHz at ss, 1.71 V,
       70 C, low res and cap, below the 217 MHz that 434 MHz needs.
     - high
     - Estimated wire loads inside every schematic leaf, and a VCO
       redesigned for 5 percent beyond each end of the band.
     - rxfe_vco rows (vco_drawn_low, vco_drawn_high and their mismatch
       rows), vco_low and vco_high, ``make crossings`` at both supply ends
   * - F2
     - The core's LO bus ran vss, lo0 to lo7, vss, so lo0 and lo7 coupled
       about 5.0 fF to the other phases against 8.2 to 8.3 fF for lo1 to
       lo6.
     - medium
     - Half a line of lo7 beside lo0 and half a line of lo0 beside lo7,
       each joined to its phase at a bus end (design notes 6.6). Every phase
       couples 9.1 to 9.4 fF to the others.
     - the per-phase coupling tables of ``make parasitics`` (Receive Front
       End Verification, section 8), core_iq_phase
   * - F3
     - The README and datasheet results named a sign-off run older than
       the benches that landed.
     - low
     - The results are regenerated from the clean-clone sign-off of the
       landing commit and name it.
     - the run line of the README results and the datasheet tables
   * - P1
     - The control search read the LO 1.04 MHz high at ss_cold, and a
       mismatch sample at tt interpolated 9.4 MHz off the channel, because
       the search deck draws its own mismatch.
     - medium
     - The search ends with a short settled run on the rxfe netlist itself,
       and the secant corrections stay and are counted.
     - receiver rows at every corner and sample, ``receiver.corrections``,
       the CPU time table of the verification record
   * - P2
     - The CI budget put about 250 CPU minutes against the 240 of
       30 minutes on eight cores, before DRC, LVS, extraction and tests,
       with the configurations run one after another.
     - medium
     - Measured per-run times, the longest benches shortened, and the
       three configurations run together with the drawn blocks filling the
       cores that the front end leaves idle.
     - the step times that CI prints, the CPU time table of the
       verification record
   * - P6
     - The VCO's own configuration left out the crossing where lo_high
       read 1.096 V (ff, 1.71 V, 0 C, high res and cap) before the first
       repair.
     - medium
     - That crossing is a corner of rxfe_vco, with the LO shape rows at
       every corner of it.
     - lo_top, lo_edge and lo_high in rxfe_vco

6 Cases from the review of the redesigned VCO
=============================================

A review of the VCO with its range widened read its control path and its
room for layout, and ran the pin current, the control-path noise, 8 and
12 fF on each ring node and thirty mismatch samples on scratch copies. The
table gives each case with its fix and the row, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - G1
     - The control path alone gave about -89 dBc/Hz at 1 MHz at tt
       (79 pA/sqrt(Hz) on the rail current), against -102 dBc/Hz for the
       reference ring VCO.
     - high
     - The divider and its offset reference were removed, the reference
       mirror was lengthened and the V-to-I degenerated. The control path
       gives -89.5 dBc/Hz at tt, no better than before, because the larger bias
       needed for range is mirrored 43 times. The kilohertz filter on the bias part
       was tried and dropped, because it could not settle within the
       benches' start (design notes 2.17). The target stays open.
     - ``make phase_noise`` (both shares printed), the
       vco_phase_noise_target entry of the pending list
   * - G2
     - vctrl was a 400 kohm leak to an internal reference, 2.88 uA at
       0.3 V at tt, which a charge-pump loop filter cannot supply.
     - high
     - vctrl drives the gates of a complementary V-to-I only.
     - vctrl_current at every corner of rxfe_vco (1 nA or less), the
       control path bandwidth of ``make phase_noise``
   * - G3
     - With 12 fF on each ring node the top fell to 214.0 MHz and lo_edge
       to 89.96 degrees at ss_lowrc_cold, and lo_edge had no mismatch run.
     - high
     - Every rxfe_vco row is held with 10 fF on each ring node, and
       lo_edge is judged on ten samples at ss_lowrc_cold. The drawn ring
       nodes came to 13.3 to 13.6 fF, and longer rounding resistors with
       smaller LO capacitors gave the top of the range back (design notes
       9.2).
     - ``make vco_allowance`` on cdd939a before the drawing, the ring node
       table of ``make parasitics``, every rxfe_vco row on the extracted
       VCO, lo_edge_mismatch
