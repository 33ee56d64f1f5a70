Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a
second reading of the plan added three cases (S1 to S3). The first cut of the whole chain
was reviewed again by reading its netlists, benches and trim, which added C1 to C5, and the
landed design with its drawn core was reviewed once more, which added D1 to D6. The margins
work was reviewed from its clean-clone run, which added T1 to T4, and the plan for drawing
the whole macro was reviewed, which added A1 to A5. The plan of the wake-pattern mode added
P3 to P5. Each
row gives the failing case, its severity, the fix built into the design and what covers
it. "Pending" means the covering test does not exist yet or has not been run, and the
reason is given. Figures of R and S rows come from the schematic, and figures of C and D
rows name their netlist, in the bench or record that the row names. D4 (the threshold
target), T3 (the gain at ff_hot), A2 (the budget of the drawn macro) and A4 (the top's LVS
netlist) belong to work that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 50 ohm port and Lm pull the RF gate bias to ground, so M1 is off and every 1 is lost.
     - High
     - Series MIM capacitor Cb on the core between rf_in and the gate, part of the match.
     - ``chain`` and ``s11`` print ``lna_ua`` with the port attached (250.9 uA at tt in ``s11``,
       design value 250 uA).
   * - R2
     - A slow detector decay and a 300 kHz pole stretch each run of 1s, so the lone 0 after four
       1s is read as 1.
     - High
     - Detector channel at U_T over twice the 0.2 uA gate-bias current (decay near 0.25 us),
       baseband pole 0.7 to 1.1 MHz, samples at the bit centre plus the mean of the two
       latencies, pattern 1111 0111 1000 0100.
     - ``chain`` prints ``rise_us`` and ``fall_us`` (fall 0.66 to 0.94 us over the corners in
       the clean-clone run of commit 1755c37); ``det_cw`` gives a decay of 0.30 us at ss_cold
       and 0.34 us at ff_hot. ``make overload`` (doc/overload.rst, drawn cells extracted)
       received the pattern with no error at -30, -20 and -10 dBm at tt, ss_cold and ff_hot,
       with the carrier-off delay growing to 2.23 us at ss_cold and -10 dBm.
   * - R3
     - A plain common-source stage is not unconditionally stable to 10 GHz at the gain budget.
     - High
     - Common-gate cascode M2 with its gate decoupled on the core, and an on-core damping
       resistor on rf_load.
     - ``rf_stab`` at every corner with rf_fet extracted (mu_min 1.026 to 1.036 in the
       clean-clone run).
   * - R4
     - The bias trim changes the baseband gain and so moves the comparator's share of the
       threshold after the threshold code was found.
     - Medium
     - The threshold search is repeated with the bias code held, then verified. DAC step
       0.19 to 0.20 mV.
     - ``make bias-shift`` records the trip before and after the bias trim on the 20 samples
       at ss_cold and ff_hot (doc/bias_shift.rst, schematic: shifts up to 0.081 mV, every die
       within 0.184 mV after the second search); unit test ``offset_follows_bias`` ends within
       one step.
   * - R5
     - The bit error rate had no margin and ignored the residue of the preceding bits.
     - Medium
     - Target 2.5 mV, hysteresis 0.2 to 0.4 mV at every corner (0.29 to 0.37 mV in ``cmp_dc``),
       noise stated at 70 C.
     - Unit tests ``two_pole_step_residue``, ``residue_of_a_preceding_one_at_the_sample``,
       ``margins_use_the_trip_of_the_previous_bit`` and ``slow_detector_leaves_errors``. The
       ``model`` bench takes the error rate over every bit of the pattern with the fitted
       detector decay and baseband pole, and prints ``one_margin_sigma`` and
       ``zero_margin_sigma`` at every corner beside ``chain.eye_margin_mv`` (``signoff sim`` of
       ``model`` at the four corners, drawn cells extracted: the 0 margin is 28 to 34 sigma
       and the 1 margin 184 to 291 sigma at -40 dBm). The planted fault
       ``det_bias_diode_wide`` slows the decay from 0.41 to 2.5 us at tt and gives a rate of
       0.16.
   * - R6
     - A reset re-reads the header's temperature, so a trim meant for 27 C runs at the row's
       temperature.
     - Medium
     - Code pins are bench sources changed with alter, with no reset. The trim and the check at
       the row's temperature run in one session, and every trial checks the logged temperature.
     - Unit tests ``wrong_temperature`` and ``trim_runs_at_27_whatever_the_deck_says``; the
       ``threshold`` runs at 0, 27 and 70 C find the same codes for each seed at tt.
   * - R7
     - An aborted or stale trial, dout at mid-rail or a NaN current is read as valid.
     - Medium
     - A trial counts only with no simulator error, the trim temperature, a new plot and a full
       time vector; dout is 0 below 10 % and 1 above 90 % of vdd; the current must be finite
       and in range; a failed die gets no table.
     - Unit tests ``stale_plot``, ``dout_mid_rail``, ``nan_current``, ``aborted_analysis``,
       ``short_time_vector``, ``missing_dout`` and ``verified_error_0.6mV``.
   * - R8
     - dout is undefined while the bias starts and is high with low code pins.
     - Medium
     - Code 0 gives the highest threshold, and dout is held low until ready and a hold time
       after it.
     - ``startup`` prints ``dout_peak_v`` with the nominal codes, with the detector pair shifted
       by 5 and 9 mV either way and with every pin low; the project's row holds it under 0.17 V.
       The window starts at the comparator's release (C3). During the ramp dout reaches 0.29 V
       at ff_hot with vdd near 0.53 V, which is printed apart as ``dout_ramp_peak_v``.
   * - R9
     - The simulation budget was set on the schematic and ignored the extracted devices.
     - Medium
     - The chain lets the truncation error set the step, so the carrier-off bits cost little.
     - ``chain`` prints ``chain_seconds``: 1566 to 1652 s a corner with the core extracted in
       the clean-clone run of commit 740afd5, two corners over the budget (now 27 minutes, C1),
       so ``chain_time`` stays pending. The same work took 1319 to 1441 s (commit cac8572) and
       1538 to 1666 s (commit 371627f), and earlier runs up to 1874 s. The faults are aimed at the short ``startup``
       and ``model`` benches and at det_pair's LVS.
   * - R10
     - A strong input drives the detector to the negative peak and needs about 5 us to recover.
     - Noted
     - The cascode protects M1.
     - ``make overload``: no bit error up to -10 dBm, the strongest input run, at tt, ss_cold
       and ff_hot. The carrier-off delay reached 2.23 us and the eye margin 0.35 mV at ss_cold
       and -10 dBm, and the supply power 1187 to 1457 uW at -10 dBm.
   * - S1
     - In test mode the detectors draw current through the test switches, so the trim cancels
       an error that is gone in normal mode.
     - Medium
     - test_en pulls the detector gate line to vss, so MD and MR are off and load no test input.
       The trim reads the trip point at the baseband pair's gates.
     - ``threshold`` and the trim measure ``ref - det`` at the pair's gates.
   * - S2
     - dout is released before a mismatched detector pair has settled, and wakes the host.
     - Medium
     - The comparator holds dout low for about 16 us after ready.
     - ``startup`` with the detector pair shifted by +5 and -5 mV. With the first hold of 8 us
       the -5 mV case gave dout at 1.9 V after the supply ramp at tt.
   * - S3
     - Each bench trimmed at the supply where it measured, so supply drift after trim was
       never tested.
     - Medium
     - Every bench trims at 1.8 V and 27 C, holds the codes, and then sets the corner's supply
       and temperature.
     - ``chain``, ``threshold`` and ``bias`` (``move_to_corner`` in ``jorwen/benches.py``).
   * - C1
     - Every drawn finger is a device in the extracted netlist, so the cells drawn with their
       schematic fingers (bb_pair 384, rf_fet 48) make the chain about 3.2 times slower and
       time out.
     - High
     - rf_fet is drawn as 4 + 4 fingers, det_pair as 2 + 2 with two dummies and bb_pair as
       4 + 4 with four dummies (8, 6 and 12 extracted devices). Ten devices that stood only for
       mismatch or length elsewhere were merged. The bias copy of M1 keeps the finger width
       and carries 59.4 uA.
     - ``chain`` prints ``chain_seconds`` at every corner on the extracted cells (1566 to
       1652 s in the clean-clone run of commit 740afd5, two corners over the 1620 s budget, so
       ``chain_time`` stays pending, and 1319 to 1441 s for the same work in the run of commit
       cac8572); the README gives each cell's extracted device count.
   * - C2
     - CI used about 195 core-minutes, most of it in the 176 threshold runs of 71 trials and the
       four chains.
     - High
     - The threshold trial is 0.5 us low, a 1 us ramp and 2 us of settling at a 0.2 us step,
       with a narrower verify window, no repeat of a known trial and the search started from
       the untrimmed trip. The record of the trip before and after the bias trim moved to
       ``make bias-shift``.
     - The clean-clone ``.ci/run`` with its user CPU time in the README (171 core-minutes for
       commit 740afd5, the model bench and its fault included, and 149 to 153 for the same work
       in two earlier runs; threshold runs of 31 to 38 trials and 11.6 s a die on average).
   * - C3
     - The start-up row read dout in fixed windows, which missed the comparator's release or
       saw only a few microseconds after it.
     - Medium
     - dout is read from the last rise of the comparator's release node to 20 us after it,
       after the ramp and after en rises, in a 170 us transient. A case with no release, or
       too little time after it, gives vdd and fails the row.
     - ``startup`` at every corner with MD shifted by 5 mV and by 9 mV (3 sigma of the drawn
       pair) either way and with every pin low: ``dout_peak_v`` at most 4e-5 V, release 9 to 36 us
       after the start of each phase.
   * - C4
     - The trim decided on ref - det at the baseband pair's gates, which a tester cannot reach.
     - Medium
     - The trip point is the differential level that the tester drives across test_p and
       test_n when dout toggles. The benches print ref - det beside it as a cross-check.
     - Unit tests ``trim_reads_the_pin_level_not_the_gates``, ``table_holds_the_pin_level`` and
       ``trim_needs_no_inner_node``; ``threshold`` prints ``trip_mv`` and ``gate_mv``, which
       agree within about 20 uV.
   * - C5
     - The chain's step control reads the detected amplitude low, and its comment claimed 2 %.
     - Medium
     - The comment beside the setting gives the measured error, 6.6 to 6.9 % low against a
       fixed step of 1/48 of the carrier cycle, which is on the safe side for bit errors.
     - ``make step-check`` (doc/step_check.rst, schematic with the drawn finger counts at tt:
       -6.85 % for the chain's setting, -0.59 % for a step of 1/24 cycle; -6.60 % and -0.57 %
       on the schematic before the fingers changed). The ``model`` bench compares the model
       with a CW transient of the whole macro at a fixed step of 1/24 cycle, and its detector
       bench runs at the same step (``agreement_db`` 0.007 to 0.08 dB at the four corners in
       ``signoff sim``, drawn cells extracted).
   * - D1
     - The comparator's steering switches swing rail to rail onto its inputs, and each dout
       edge kicks the input by 0.1 to 0.4 mV against the decision, so dout chatters at the
       trips (5 edges in 82 ns at tt, code 19) and code 63 has no hysteresis at ff, 1.9 V,
       0 C.
     - High
     - 0.42/0.15 um steering switches, and a hysteresis sink of 1/210 of the tail, so the
       hysteresis stays under 0.35 mV when hot. Half-size dummies across the inputs were
       tried and removed, because they moved one mismatch sample's trip by 1.7 mV at 70 C.
     - ``cmp_dc`` counts dout edges at each crossing of both trips at a 10 ns step at codes 0,
       12, 13, 21, 23, 28, 31 and 63, held by the rows ``cmp_edges_max`` and ``cmp_edges_min``
       at every corner and at ff, 1.9 V and 0 C: exactly one edge everywhere, and at the five
       crossings (``doc/crossings.rst``). Hysteresis 0.25 to 0.29 mV at every code (rows
       ``cmp_hyst_min`` and ``cmp_hyst_max``). The old comparator on the same bench gave 13
       edges at one crossing at tt.
   * - D2
     - The RF stage is stable only on an ideal ground. With the package's 0.5 nH ground bond
       its least mu falls to 0.82 to 0.89 at 5 to 6 GHz, and damping it on the shared ground
       cost about 3.3 dB of gain in the band.
     - High
     - The off-core model holds the package (1 nH bonds on rf_in, rf_load and vdd, 0.5 nH on
       each ground), and every bench of the macro sits behind it. The RF stage returns its
       signal current on a ground pin and bond of its own, vss_rf, with the rf_in pad shielded
       to it. No damping is in the band. Ld, Lm and Rg are retuned for the package and the
       larger detector pair.
     - ``rf_stab`` with the stage behind its package at every corner: ``mu_min`` 1.018 to
       1.026 from 0.1 to 10 GHz and ``mu_min_20ghz`` the same to 20 GHz. ``s11`` -13.9 to
       -18.8 dB. ``rf_gain`` 41 to 44 mV at the detector's drain (``signoff sim``).
   * - D3
     - The RF stage takes 84 % of the supply (378.6 uA at tt), with a 1:4 bias copy of
       59.6 uA and a comparator that spends 15 uA to make a 5 uA tail.
     - Medium
     - A 1:8 bias copy (23.5 uA), a 4.1 kOhm load resistor, a stage of 204 uA, and a
       comparator tail fed from a sourced 1 uA, so the comparator draws 5.9 uA.
     - ``chain.supply_uw`` at tt within 594 uW and at ff_hot within 750 uW, and
       ``make block-currents`` (``doc/block_currents.rst``): 285.7 uA at tt. The RF stage
       with its copy and cascode diodes is 232 uA at tt, 2 uA over its block budget.
   * - D5
     - The detector pair's offset sigma (2.71 mV) misses its 1.67 mV row, and its decay's
       tail (0.41 to 0.44 us) is over budget.
     - Medium
     - MD, MR and the gate-bias diode as 2 x 7.2/1.8 um a side (3.2 times the gate area),
       D R R D between dummies. The gate bias is 0.6 uA, three whole mirror units, and Cc is
       390 fF. ``det_cw`` loads the detector with the baseband amplifier and fits the decay's
       tail from 60 % to 10 % of the level, with MD shifted by 3 sigma either way.
     - ``det_offset`` 1.58 mV on the extracted pair (``signoff run signoff/det_pair.toml``).
       Row ``det_decay`` on ``det_cw`` at every corner: at most 0.3 us. The model's own
       two-window decay on the whole chain's bias is 0.25 to 0.30 us.
   * - D6
     - The baseband pair is an 11.5 x 488 um column with about 1.9 kOhm of gate poly fed from
       one end, and ``bb_offset_20`` misses (0.511 mV).
     - Medium
     - Two rows of eight 144/0.5 um fingers, ABBAABBA over BAABBAAB, gates strapped at both
       ends, 20 % more gate area, and a 0.8 pF pole capacitor. The cell is 17.9 x 299.7 um;
       a 4 to 1 outline at this area would need about 19 fingers a side, which the chain's
       MOSFET-point budget does not allow.
     - ``bb_offset`` 0.327 mV and ``bb_offset_20`` 0.238 mV (``signoff run
       signoff/bb_pair.toml``). The model's baseband pole is 648 kHz or more at every corner.
   * - T1
     - The baseband pair leaves saturation at ss and 70 C: at high passives and 1.9 V one
       mismatch sample is off by 2.91 mV, and threshold_temperature reads 0.980 mV.
     - High
     - A common-mode bleed on the loads' taps clamps the outputs near 1 V when hot, and the
       test switches are single 32/0.5 um nfets. ``bb_ac`` runs on the trimmed bias
       generator and prints the pair's least drain-source voltage.
     - ``bb_ac.vds_min_v`` at least 0.277 V at every crossing (``make crossings``, budget
       0.15 V). Row ``threshold_ss_1v9_70c`` on 20 samples at ss, 1.9 V, 70 C: 0.177 mV.
       threshold_temperature had read 0.689 mV on one sample at tt and 70 C, where a trial
       started from ngspice's transient operating point. The trim now reruns such a trial past
       the comparator's hold, and the clean-clone run gives the figure in the README.
   * - T2
     - The planted wide gate-bias diode slows the detector's decay from 0.28 to 1.12 us, but
       it was declared only against ``ber``, which it no longer moves at 0.6 uA of gate bias.
     - Low
     - The ``ber`` entry stays as a listed miss, and the same patch is declared a second time
       against ``det_decay``, the row that guards this slip.
     - The faults check of ``signoff run signoff/jorwen.toml`` in CI, fault
       ``det_bias_diode_wide_decay``.
   * - T4
     - Extracted shorted dummies and separate fingers (about 28 devices of the core cells)
       hold the chain at 2.15e8 to 2.34e8 MOSFET-points against its 2.2e8 row.
     - Medium
     - The core cells are simulated from a merged extraction of the project's own
       (``make extract``, ``jorwen/extract.py``), one device for each group of parallel
       fingers with ``m`` and ``mult`` set to the finger count, and shorted dummies dropped.
     - ``chain.mosfets`` and ``chain_cost`` at every corner in CI (see the README's results).
   * - A1
     - vss_rf and vss are one net through the p-substrate, so the RF stage's own ground pin
       isolates nothing on the die: joined through 0.01 and 10 ohm, ``rf_stab`` gives a mu of
       0.70 and 0.86 at ss_hot.
     - High
     - rf_fet is drawn in an isolated p-well inside a deep n-well (9.35 x 16.8 um) tied to
       vdd through a new pin, and the devices of rf_stage that return on vss_rf have their
       bodies there. The benches join the two grounds through the kit's p-well to deep
       n-well and deep n-well to substrate diodes on the drawn areas, with 60 ohm or 6.7 kOhm
       of substrate to vss's taps (``die_ground`` in ``spice/offcore.spice``).
     - LVS of rf_fet keeps vss a net of its own (``signoff run signoff/rf_fet.toml``).
       ``rf_stab`` at every corner at both estimates, rows ``rf_stability`` (low estimate)
       and ``rf_stability_high``: mu at least 1.010 (ss_hot, high estimate, clean-clone run of
       commit 8fd6b6c), and at least 1.0106 at the six crossings (``make crossings``). s11 and the gain budget hold with the path.
   * - A3
     - The benches probe MD's fingers by the names that signoff's per-finger extraction
       gives (x0 and x5), which a merged extraction does not keep.
     - Medium
     - ``make extract`` writes a map from each schematic device to its merged device, and an
       ngspice include of the names, ``build/extract/probes.inc``, from which ``startup`` and
       ``det_cw`` take MD.
     - ``startup`` and ``det_cw`` at every corner on the merged netlists in CI. ``det_cw``
       fails its row with a decay of 99 us when the shift misses MD.
   * - A5
     - Magic's merged netlist writes one device with M = n, no mult and only the first
       finger's junction areas, and the kit's netgen setup drops both before it compares, so
       a merged bb_pair without mult would simulate an offset sigma about 2.8 times too large.
     - Medium
     - The extraction step sets ``mult`` to the finger count and the summed junction areas
       of each end, shared over the fingers, from Magic's per-finger netlist.
     - ``tests/test_extract.py`` compares the merged netlist with the per-finger one group
       by group (width, count, mult, areas and perimeters), on hand-written cases and on the
       three drawn cells, and fails on a missing or garbled netlist. ``bb_offset`` on 100
       samples of the merged bb_pair reads 0.372 mV against 0.327 mV per finger.
   * - P3
     - The sampler ignored the pulse stretch, so a fast clock took a fifth sample from a run
       of four 1s lengthened by s and the register slipped.
     - High
     - The first sample comes 5 clocks after a rising edge of the synchronised dout and 2
       after a falling one, and later ones 8 clocks apart (``rtl/correlator.sv``).
     - The correlator's Icarus testbench at clock errors of -7.5, 0 and +7.5 % and stretches
       of 0.4, 0.8 and 1.2 us (``logic`` bench, row ``logic_failures``, and the flow's
       gate-level netlist, row ``gate_failures``). Pending: the ``wake`` bench on the
       transistor macro, because the mode is not in the macro yet.
   * - P4
     - A fixed or supply-following ramp threshold passes the reference's 14 to 22 % rise from
       27 to 70 C on to the clock.
     - High
     - The ramp threshold is a mirrored current times a string of res_high_po, the
       reference's own resistor kind, and 5 trim bits (``spice/osc.spice``).
     - The ``osc`` bench at every corner, and the held-code crossings in the design notes
       (worst -1.84 % at tt, 70 C, 1.7 V). Pending: the steps at ff_hot (``osc_step``,
       ``osc_monotonic``) and the row on the trimmed macro, because the mode is not in the
       macro yet.
   * - P5
     - The count of MOSFET-points could not hold the chain with the oscillator.
     - Medium
     - A budget of 2.2e8 MOSFET-points and few devices on static code levels; the oscillator
       has 17 MOSFETs and bias_gen one more for its reference.
     - Pending: a trial of the macro with the oscillator running needs a step of about 2 ns
       to hold its period, which the chain's count cannot take yet (design notes, "The
       oscillator in the macro's transient").
