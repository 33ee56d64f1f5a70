Blocks
======

Each block is one SPICE subcircuit in ``spice/``. The leaf cells are listed in
``signoff/jorwen.toml``. The parents (``rf_stage``, ``detector``, ``bb_amp`` and
the top ``jorwen``) are included by the benches and never include a leaf file.
Every block takes ``vdd`` and ``vss`` as its last two pins.

Bias currents
-------------

The bias generator delivers every block's current on its own pin. A current
marked "sourced" flows out of ``bias_gen`` into the block, and a current marked
"sunk" flows out of the block into ``bias_gen``. The values are for the trimmed
10.0 µA reference at 27 °C.

======== ========= ======= =========================================
Pin      Direction Current Consumer
======== ========= ======= =========================================
ib_rf    sourced   59.4 µA rf_stage, gate-bias copy of one M1 finger
ib_det   sourced   0.2 µA  detector, gate-bias diode of MD and MR
ib_cm    sourced   1 µA    detector, v_cm generator
ib_bb    sunk      10 µA   bb_amp, tail mirror of the input pair
ib_dac   sunk      1 µA    thr_dac, unit current mirror
ib_cmp   sunk      5 µA    comparator, tail and output bias
======== ========= ======= =========================================

Pins
----

============ ==================================================================
Cell         Pins, in order
============ ==================================================================
rf_fet       d g cg vss
rf_stage     rf_in rf_load ib en vdd vss
det_pair     d_rf d_ref det ref gate vss
detector     rf_load det ref ib_det ib_cm en test_en vdd vss
bb_pair      inp inn outp outn tail well
bb_amp       inp inn test_p test_n outp outn ib en test_en vdd vss
thr_dac      thr0 thr1 thr2 thr3 thr4 thr5 outp outn ib en vdd vss
comparator   inp inn dout ib en ready vdd vss
bias_gen     bias0 bias1 bias2 bias3 ibias_mon ready ib_rf ib_det ib_cm ib_bb
             ib_dac ib_cmp en test_en vdd vss
offcore      port rf_in rf_load vdd vss
jorwen       vdd vss rf_in rf_load en test_en test_p test_n thr0 thr1 thr2 thr3
             thr4 thr5 bias0 bias1 bias2 bias3 ibias_mon dout
============ ==================================================================

Drawn cells
-----------

The three core cells are drawn by the Magic scripts in ``layout/`` and their schematics
follow the drawn fingers exactly. Every drawn finger is one device in the extracted
netlist and costs about 0.6 % of the chain's simulation time, so each cell has as few
fingers as its matching allows.

========== ================================================ ===================
Cell       Fingers                                          Matching
========== ================================================ ===================
rf_fet     M1 4 x 12/0.15 um, M2 4 x 6/0.15 um              none needed
det_pair   MD and MR 2 x 4/1 um each, one dummy at each end D R R D, mirrored
bb_pair    4 x 240/0.5 um a side, one dummy at each row end ABBA over BAAB,
                                                            n-tap guard ring
========== ================================================ ===================

Signal levels
-------------

``v_cm`` is made in the detector and sits at 0.56 V at tt, 0.59 V at ss_cold and 0.51 V at
ff_hot (``det_cw``, schematic). The baseband
inputs ``inp`` (``ref``) and ``inn`` (``det``) rest at ``v_cm``, and the
amplifier must work for a common mode from 0.4 to 0.75 V. The detected amplitude
``ref - det`` is positive while the carrier is on. The baseband outputs satisfy
``outp - outn = A (inp - inn)``, and ``dout`` is high while ``outp - outn``
is above the comparator's trip point. Logic pins are 1.8 V CMOS and active high.
