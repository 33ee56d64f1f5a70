Jorwen datasheet
================

Jorwen is a 2.45 GHz on-off-keyed wake-up receiver macro for SKY130. It lets a sensor-node
microcontroller sleep until a neighbour calls, and recovers the neighbour's 250 kb/s data at
-40 dBm from a 50 ohm port within 900 uW. The detector is a cold FET. The carrier drives the
drain of an nfet_01v8_lvt (MD) that has no drain bias, with its gate held near threshold at
nanoamps, and a matched replica (MR) sets the reference. The comparator threshold and the bias
current are trimmed in production through pins.

Design and normal operation
---------------------------

::

    port ─ Lm ─ rf_in ─ Cb ─ M1/M2 cascode ─ rf_load ─ Ld ─ vdd        (Lm, Ld off-core, Q 8)
                              (own ground pin vss_rf)
                                               │ Cc
                                     v_cm ─ Rd ─ MD ─ det ─┐
                                     v_cm ─ Rd ─ MR ─ ref ─┤  test_p, test_n (test mode)
                                                           ▼
                                         bb_amp (pfet pair, poly loads, pole)
                                                           │ outp, outn ◄── thr_dac (thr0..thr5)
                                              comparator (hysteresis, hold) ─► dout
               bias_gen (beta multiplier, start-up, bias0..bias3, ready) feeds every block

In normal operation you hold en high and test_en low, with the codes from the production trim on
the code pins. The off-core coil Lm and the on-core capacitors match the 50 ohm port to the gate
of M1. M1 and its cascode M2 amplify the carrier into the tuned load at rf_load, and the coupling
capacitor Cc brings it to the drain of MD. The channel of MD rectifies the carrier, so det falls
while MR holds ref at rest. The baseband amplifier takes ref on its positive input and det on its
negative input, so the detected amplitude ref - det is positive while the carrier is on. The
threshold DAC moves the comparator's trip point, which is trimmed to 2.5 mV referred to the
baseband input. dout is high while the carrier is on and low while it is off.

Every block is one SPICE subcircuit in ``spice/``, built on the kit's devices only. Blocks,
bias currents and signal levels are described in ``doc/blocks.rst``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V and ground
   * - vss_rf
     - supply
     - ground of the RF stage, on a bond of its own, joined to vss on the board
   * - rf_in
     - analog input
     - RF input from the off-core series coil Lm, DC-blocked on the core by Cb
   * - rf_load
     - analog
     - cascode drain of the RF stage, returned to vdd by the off-core load coil Ld
   * - en
     - digital input
     - 1 turns the receiver on, and 0 turns every block off and holds dout low. Raise en once
       vdd is within 1.7 to 1.9 V.
   * - test_en
     - digital input
     - 1 connects the baseband inputs to test_p and test_n, turns the detectors off and enables
       ibias_mon
   * - test_p, test_n
     - analog input
     - DC test input, driven by the tester about the nominal v_cm of 0.55 V
   * - thr0 to thr5
     - digital input
     - threshold code, thr5 most significant
   * - bias0 to bias3
     - digital input
     - bias trim code, bias3 most significant
   * - ibias_mon
     - analog output
     - 10 uA copy of the reference current in test mode, into a pin that the tester holds at
       0.9 V, and off in normal mode
   * - dout
     - digital output
     - recovered data, high while the carrier is on

Logic pins are 1.8 V CMOS and active high.

The threshold code is thr0 + 2 thr1 + 4 thr2 + 8 thr3 + 16 thr4 + 32 thr5. Code 0 gives the
highest threshold and code 63 the lowest. The DAC step hardly moves with the bias code, because
it is set by a current ratio and the thermal voltage. The figures below come from ``cmp_dc``, which
holds the baseband amplifier, the DAC and the comparator with bench bias currents, in the
crossing record made at commit 775604e (``make crossings``, ``doc/crossings.rst``, drawn
cells extracted). They are referred to the baseband input.

.. list-table::
   :header-rows: 1

   * - Threshold code figure
     - At the six crossings
   * - rising trip at code 0
     - +6.02 to +6.18 mV
   * - rising trip at code 31
     - +0.075 to +0.097 mV
   * - rising trip at code 63
     - -6.04 to -6.22 mV
   * - step
     - 0.191 to 0.197 mV
   * - hysteresis at code 31
     - 0.241 to 0.279 mV

At the corners, the clean-clone CI run of commit 1a6a265 gave a step of 0.1945 to 0.1982 mV and
a hysteresis of 0.246 to 0.269 mV (``cmp_dc``, drawn cells extracted). The benches use code 19 where they need an
untrimmed code.

The bias code is bias0 + 2 bias1 + 4 bias2 + 8 bias3, and a higher code gives more current. The
nominal code is 10, where the trim starts. At the six crossings ``bias_dc`` gives 5.47 to
8.54 uA into ibias_mon at code 0 and 10.99 to 17.20 uA at code 15 (crossing record, schematic
bias generator).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply (vdd)
     - 1.7 to 1.9 V
   * - Temperature
     - 0 to 70 C
   * - RF input
     - 2.45 GHz carrier, on-off keyed at 250 kb/s, from a 50 ohm port through Lm
   * - Input level
     - -40 dBm available from the port (6.32 mV peak EMF, 3.16 mV matched port voltage)
   * - Data pattern
     - 16-bit pattern 1111 0111 1000 0100 with two idle bits ahead and one behind, so runs of
       at most four equal bits, carrier edges of 10 ns
   * - dout load
     - 0.5 pF
   * - Logic and test pins
     - driven through 1 kohm in the benches, test_p and test_n resting at 0.55 V
   * - ibias_mon
     - held at 0.9 V by the tester in test mode

The electrical characteristics are taken at four corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.7
     - 0
     - high
   * - ss_hot
     - ss
     - 1.7
     - 70
     - high
   * - ff_hot
     - ff
     - 1.9
     - 70
     - low

The shortest benches of each block were also run at six crossings of the ranges (slow and
cold, fast and hot at low supply, passives against transistors) in ``doc/crossings.rst``, at
commit 775604e. Every row and budget is met there.

Electrical characteristics
--------------------------

Each transistor figure comes from the clean-clone CI run of commit 1a6a265 (``.ci/run``, on
2026-12-23), which the Run column writes as "CI 1a6a265" beside the bench that printed it. Least
and greatest are taken over the corners that the row runs at, and typical is tt. The threshold
and bias rows run at tt, ss_cold and ff_hot only, the 1.9 V threshold row on ss at 1.9 V and
70 C only, and the cells' offset rows at tt only. rf_fet's transconductance is given at its
worst corner (ff_hot), the only figure of that row recorded from the run. In the Source column,
"extracted" means that rf_fet, det_pair and bb_pair are simulated from their merged extraction
(capacitance only) and the rest of the macro from its schematic, with junction areas and
estimated wire loads between blocks. "Schematic" means the bench holds no drawn cell, and
"model" means the Python model. A limit is the specification's unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 6 14 14 12

   * - Characteristic
     - Least
     - Typical
     - Greatest
     - Unit
     - Limit
     - Run
     - Source
   * - Bit errors in the 16-bit pattern at -40 dBm and 250 kb/s, trimmed codes
     - 0
     - 0
     - 0
     - bits
     - 0 at tt and at every corner
     - CI 1a6a265, ``chain``
     - extracted
   * - Supply power while receiving
     - 458
     - 519
     - 585
     - uW
     - at most 900 at tt
     - CI 1a6a265, ``chain``
     - extracted
   * - Latency, carrier on to dout at half vdd, mean over the pattern's edges
     - 0.17
     - 0.18
     - 0.19
     - us
     - none
     - CI 1a6a265, ``chain``
     - extracted
   * - Latency, carrier off to dout at half vdd, mean over the pattern's edges
     - 0.39
     - 0.54
     - 0.68
     - us
     - none
     - CI 1a6a265, ``chain``
     - extracted
   * - Eye margin, least distance of ref - det from the trip point at the bit centres
     - 2.15
     - 2.16
     - 2.21
     - mV
     - none
     - CI 1a6a265, ``chain``
     - extracted
   * - RF stage current with the port attached, trimmed bias
     - 194.2
     - 203.6
     - 241.3
     - uA
     - none
     - CI 1a6a265, ``chain``
     - extracted
   * - S11 at 2.45 GHz through Lm, bias code 10 untrimmed
     - -18.8
     - -17.5
     - -13.9
     - dB
     - at most -7
     - CI 1a6a265, ``s11``
     - extracted
   * - Least Edwards-Sinsky mu of the RF stage, 0.1 to 10 GHz, 60 ohm of substrate between the grounds
     - 1.011
     - 1.023
     - 1.026
     -
     - at least 1
     - CI 1a6a265, ``rf_stab``
     - extracted
   * - The same with 6.7 kohm of substrate
     - 1.010
     - 1.023
     - 1.026
     -
     - at least 1, the project's own row
     - CI 1a6a265, ``rf_stab``
     - extracted
   * - Peak loop gain of the bias reference loop
     - -8.91
     - -8.80
     - -8.73
     - dB
     - at most -3
     - CI 1a6a265, ``bias_loop``
     - schematic
   * - Threshold error after trim at 27 C, worst of 20 samples
     - 0.198
     - 0.198
     - 0.205
     - mV
     - at most 0.5
     - CI 1a6a265, ``threshold``
     - extracted, mismatch run
   * - Threshold error at 0 and 70 C with the 27 C codes held, worst of 40
     - 0.239
     - 0.255
     - 0.267
     - mV
     - at most 1.0
     - CI 1a6a265, ``threshold``
     - extracted, mismatch run
   * - Threshold error at 1.9 V and 70 C on ss with the 27 C codes held, worst of 20
     -
     -
     - 0.177
     - mV
     - at most 0.5, the project's own row
     - CI 1a6a265, ``threshold``
     - extracted, mismatch run
   * - Threshold error before trim, worst of 20 samples
     - 0.89
     - 0.93
     - 0.96
     - mV
     - recorded only
     - CI 1a6a265, ``threshold``
     - extracted, mismatch run
   * - Bias current error after trim at 27 C
     - 0.13
     - 0.13
     - 2.66
     - %
     - at most 5
     - CI 1a6a265, ``bias``
     - extracted
   * - Bias settled after the end of a 10 us supply ramp
     - 0
     - 0
     - 0
     - us
     - at most 10
     - CI 1a6a265, ``startup``
     - extracted
   * - Bias settled after en rises
     - 1.30
     - 1.56
     - 1.85
     - us
     - at most 10
     - CI 1a6a265, ``startup``
     - extracted
   * - Highest dout from its release to 20 us after, no RF, 10 us supply ramp
     - 2.8e-7
     - 1.6e-6
     - 3.7e-5
     - V
     - at most 0.17, the project's own row
     - CI 1a6a265, ``startup``
     - extracted
   * - Supply current with en low
     - 0.004
     - 0.007
     - 0.350
     - uA
     - at most 1, the project's own row
     - CI 1a6a265, ``startup``
     - extracted
   * - Detector decay after the carrier stops, detector on its baseband load
     - 0.230
     - 0.245
     - 0.290
     - us
     - at most 0.3, the project's own row
     - CI 1a6a265, ``det_cw``
     - extracted
   * - rf_fet transconductance into its drain at 2.45 GHz and 204 uA
     - 2.732
     -
     -
     - mS
     - at least 2.7, the cell's own row
     - CI 1a6a265, ``rf_fet_gm``
     - extracted cell alone
   * - det_pair offset, sigma of 100 samples at tt
     -
     - 1.583
     -
     - mV
     - at most 1.67, the cell's own row
     - CI 1a6a265, ``det_match``
     - extracted cell alone
   * - bb_pair offset, sigma of 100 samples at tt
     -
     - 0.327
     -
     - mV
     - at most 0.5, the cell's own row
     - CI 1a6a265, ``bb_offset``
     - extracted cell alone
   * - bb_pair offset, sigma of 20 samples at tt
     -
     - 0.238
     -
     - mV
     - at most 0.5, the cell's own row
     - CI 1a6a265, ``bb_offset``
     - extracted cell alone
   * - Bit error rate at -40 dBm, with the noise estimate and the worst trimmed threshold
     - below 1e-12
     - below 1e-12
     - below 1e-12
     -
     - at most 1e-3
     - CI 1a6a265, ``model``
     - model
   * - Bit error rate at -45 dBm, with the noise estimate
     - below 1e-12
     - 0.43
     - 0.47
     -
     - 1e-3, stretch, gates nothing
     - CI 1a6a265, ``model``
     - model
   * - Model against transistors on ref - det at -40 dBm, CW
     - 0.03
     - 0.20
     - 0.40
     - dB
     - at most 1.5
     - CI 1a6a265, ``model``
     - model
   * - Detector time constant, fitted to the decay after the carrier
     - 0.24
     - 0.27
     - 0.31
     - us
     - none
     - CI 1a6a265, ``model``
     - model
   * - Baseband gain
     - 22.5
     - 22.8
     - 24.1
     - dB
     - none
     - CI 1a6a265, ``model``
     - model
   * - Baseband pole
     - 648
     - 764
     - 902
     - kHz
     - none
     - CI 1a6a265, ``model``
     - model
   * - Noise at the baseband input, estimate from .noise without carrier
     - 28.6
     - 31.5
     - 35.1
     - uV rms
     - none
     - CI 1a6a265, ``model``
     - model, estimate
   * - Margin of a 0 against the falling trip, in noise sigma (estimate)
     - 35.5
     - 39.7
     - 44.1
     - sigma
     - none
     - CI 1a6a265, ``model``
     - model, estimate
   * - Margin of a 1 against the rising trip, in noise sigma (estimate)
     - 164
     - 263
     - 365
     - sigma
     - none
     - CI 1a6a265, ``model``
     - model, estimate
   * - Sensitivity, input power at a bit error rate of 1e-3
     - -45.46
     - -44.53
     - -43.15
     - dBm
     - none
     - CI 1a6a265, ``model``
     - model

The model's figures come from the ``model`` bench in the same clean-clone run (CI 1a6a265),
with the drawn cells extracted. The noise is an estimate because ngspice's .noise
analysis runs at the operating point without a carrier, and its devices are silent in a
transient.

The model follows the carrier through the blocks with the symbols below, all taken at the
row's corner from benches of the same netlists. The port EMF for an available power P is
E = sqrt(8 R0 P) with R0 = 50 ohm, and the drain amplitude is A_d = A_rf E, with A_rf from an AC
analysis of the whole macro with the off-core network. The detector's settled output is
V_det = k2 A_d^2 + k4 A_d^4, fitted to a transient of the detector on its baseband load at three
carrier levels (0.4, 0.8 and 1.6 times the -40 dBm drain amplitude), with its bias lines held at
the trimmed die's levels. The detector pole tau_det is fitted to the decay after the carrier, and
the baseband pole f_bb comes from an AC analysis through the test pins. ref - det then follows
both poles, so each bit's sample holds the residue of the bits before it. A bit after a 0 is held
against the rising trip V_rise and a bit after a 1 against V_rise - V_hys, where V_hys is the
hysteresis measured on the trimmed die. With the noise estimate sigma_n, the error rate is the
mean of Q(m_k / sigma_n) over the margins m_k of the 19 bits, sampled at the bit centres plus the
mean of the carrier-on and carrier-off delays. The bench reports the worst rate over
V_rise = 1.5 mV and 3.5 mV (the trimmed window, target 2.5 mV plus or minus 1.0 mV) and the trip
measured on its own trimmed die.

The sensitivity is the least input power at which that worst rate is 1e-3. The window's upper
edge, not the noise, sets it, because the noise estimate is about 1 % of the 3.5 mV edge. The
-45 dBm stretch row is met at ss_cold and ss_hot, and missed at tt and ff_hot because the model's
ref - det at -45 dBm lies under the window's upper edge there. The chain received the pattern
with no bit error at -40 dBm at every corner, and, on an earlier design, at the stronger inputs
of the section on strong inputs.

The detector's conversion is stated as quasi-static, which is how the kit's BSIM4 model runs in
every bench and row above.

The detector's channel runs far above its quasi-static limit at 2.45 GHz, so its conversion
depends on the channel model. The comparison below was made on the design of commit 740afd5,
with the smaller detector pair, and has not been rerun. With BSIM4's transient non-quasi-static mode (trnqsmod) set on MD
and MR, ``det_cw`` reads 4.6 to 6.9 dB more ref - det at 25 and 50 mV of carrier at tt, ss_cold
and ff_hot, and a decay about 9 % faster (``make nqs-check``, ``doc/nqs_check.rst``, det_pair
extracted). Neither mode has been compared with a measured device. Every row above uses the
quasi-static figure, which is the lower one, and you should read the difference as the model's
uncertainty on the detected amplitude, the sensitivity and the strong-input behaviour.

Three points bear on the transistor figures.

* The chain lets the truncation error set its time step. On the schematic of an earlier design
  at tt (``make step-check``, ``doc/step_check.rst``, recorded at commit 44b5ede), this read
  the detected amplitude 6.85 % low against a fixed step of 1/48 of the carrier cycle, which
  errs on the safe side for bit errors.
* Only capacitance is extracted. With resistance extracted as well, in a private run at tt on
  an earlier design, outside CI, the gain from the matched port voltage to rf_load fell from
  23.1 to 21.9 dB, 1.1 dB of it in the 12 um poly gates of rf_fet, and S11 improved to -30 dB.
  The detector then saw about 1.2 dB less carrier than that design's rows assumed.
* The chain runs one die without mismatch at each corner. On the design of commit 740afd5,
  with three fixed mismatch seeds at tt and at ss_cold, every die received the pattern without
  error, with eye margins of 1.95 to 2.10 mV (``make chain-mismatch``,
  ``doc/chain_mismatch.rst``, drawn cells extracted).

Production trim
---------------

The trim runs on the tester at 27 C and 1.8 V with no RF, en high and test_en high. In test mode
the detectors are off and the baseband inputs follow test_p and test_n. The tester drives the
differential level across test_p and test_n about 0.55 V, drives the code pins, and holds
ibias_mon at 0.9 V. It reads only dout and the current into ibias_mon. The threshold is the
driven level at which dout toggles, so no node inside the macro is needed.

The steps run in this order, starting at bias code 10.

1. The threshold code is found by bisection over codes 0 to 63. Each trial holds the test level
   2 mV below the 2.5 mV target for 0.5 us, ramps it to the target in 1 us, waits 2 us and reads
   dout. The smallest code whose dout reads 1 at the target is kept, so the rising trip lies
   within one step below the target.
2. The current into ibias_mon is measured for bias codes chosen by bisection, and the code
   nearest 10.0 uA is kept.
3. The threshold search is repeated with the bias code held, starting from the first code,
   because the bias trim moves the comparator's share of the threshold.
4. With both codes held, the rising trip is measured by bisection on the test level down to a
   bracket of 0.01 mV, and its middle is the threshold. The current is measured again, and the
   trim table is written.

The shift that step 3 takes out is recorded in ``doc/bias_shift.rst`` (``make bias-shift``,
schematic of an earlier design, recorded at commit a58de2d). It reached 0.081 mV there, and
every die ended within 0.184 mV of the target.

The die fails, and gets no table, in any of these cases.

* A trial counts only if ngspice reports no error, the analysis ran at 27 C, a new plot was made
  and its time vector reaches the stop time. Warnings and notes from ngspice do not fail a trial.
* dout reads 0 below 10 % of vdd and 1 above 90 %. A trial that ends between the two is run once
  more with 8 us of settling, and fails the die if dout is still between them.
* The ibias_mon current must be a finite number between 5 and 20 uA.
* Even code 63 leaves the trip above the target, or code 0 already trips more than one step
  (0.2 mV) below it.
* The bias code at the end of its range leaves the current more than 5 % from 10.0 uA.
* The verified threshold is more than 0.5 mV from 2.5 mV, or the verified current more than 5 %
  from 10.0 uA.

A table left from an earlier die is deleted before the trim starts, so a failed die never leaves
one behind. ``trim_table.csv`` holds one row for each die in the columns below.

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - die
     - name of the die
   * - thr_code
     - threshold code, 0 to 63
   * - bias_code
     - bias code, 0 to 15
   * - threshold_mv
     - verified rising trip at the test pins, in mV, four decimals
   * - current_ua
     - verified current into ibias_mon, in uA, four decimals
   * - status
     - pass

The file begins with this header line.

::

    die,thr_code,bias_code,threshold_mv,current_ua,status

The trim of one simulated die is run with ``python3 -m jorwen.trim --corner tt --out build/trim``.

Off-core network and package
----------------------------

Two coils are placed off the core, on the board or in the package. Each is modelled with a
series resistance that gives a Q of 8 at 2.45 GHz. The package is modelled with lossless bond
wires, 1 nH on rf_in, rf_load and vdd and 0.5 nH on each of vss and vss_rf, and each RF pad
carries an estimated 0.15 pF (``spice/offcore.spice``). Every bench of the whole macro places
it behind this package.

.. list-table::
   :header-rows: 1

   * - Part
     - Between
     - Value
     - Series resistance for Q 8
   * - Lm, match coil
     - antenna port and the rf_in bond
     - 11.5 nH
     - 22.1 ohm
   * - Ld, load coil
     - vdd and the rf_load bond
     - 15.5 nH
     - 29.8 ohm
   * - bond of rf_in, rf_load and vdd
     - board and pad
     - 1 nH each
     -
   * - bond of vss and of vss_rf
     - pad and board ground
     - 0.5 nH each
     -
   * - pad of rf_in
     - rf_in and vss_rf
     - 0.15 pF (estimate)
     -
   * - pad of rf_load
     - rf_load and vss
     - 0.15 pF (estimate)
     -

Lm forms an L-match with the on-core shunt capacitor and gate network. Cb on the core blocks DC
at rf_in, so the antenna side may sit at ground for DC, as the 50 ohm port does in every bench.
Ld tunes the load of the RF stage and carries its DC current. Its far end goes to the board's
vdd. The RF stage returns its signal current on vss_rf, which must have a bond of its own. On
one shared ground bond of 0.5 nH the stage's least stability factor fell to 0.82 at 6 GHz. The
rf_in pad must be shielded to vss_rf and the rf_load pad to vss, because a pad on the other
port's ground couples the ports through that ground's bond.

No run has varied either coil or the bonds over their tolerances, so the tolerance and the least
Q that keep S11 and the gain in their rows are not known.

A switched-oscillator OOK transmitter is planned to share the antenna port later. rf_in must then
sit behind a switch, whose resistance and capacitance become part of the match. No switch is in
the macro or in any bench.

Start-up and mode changes
-------------------------

The ``startup`` bench ramps vdd from 0 to the corner's supply in 10 us with en high and no RF,
then takes en low and high again. The table gives the time that the reference current takes to
come within 2 % of its settled value after each.

The bias generator raises its internal ready signal once its current reaches about half the
settled value. The comparator holds dout low while en or ready is low and for a hold time after
ready rises, while the detector pair and the baseband amplifier settle from a cold start. A
mismatched pair reads as a carrier until it has settled. In ``cmp_dc`` at the crossings the hold
lasts 13.7 to 21.7 us. If ready drops, dout falls within 6.1 to 11.6 ns and is held again for
the same time (crossing record).

At the crossings the release of dout came 9.2 to 34.2 us after the end of the supply ramp and
11.7 to 36.3 us after en rose (``startup``, ``doc/crossings.rst``). The latest release in each
case is with every pin low, which includes bias code 0 and so the least current. A carrier that
arrives before the release is not passed to dout. On the 10 us ramp, after the release, with no
RF, dout stays below 4e-5 V at every corner with the nominal codes, with MD shifted by 5 mV and
by 9 mV either way, and with every pin low (CI 1a6a265, ``startup``). On a 1 ms supply ramp with
en high, dout went high with no carrier while vdd was still below 1.7 V (a transient of the
macro outside CI at tt, ss_hot and ff_hot), so raise en only once vdd is within 1.7 to 1.9 V. During the ramp itself the logic has no defined levels, and at the
crossings dout reached 0.29 V during the 10 us ramp (ff, 1.7 V, 70 C).

With en low the macro draws at most 1 uA from vdd at every corner (row ``standby_current``),
read from the ``startup`` transient over the 5 us before en rises again (see the table).

test_en high turns the detectors off, connects test_p and test_n to the baseband inputs and
turns on the ibias_mon copy. The benches start each run in normal mode from its own operating
point, so the settling of the detector and baseband after test_en falls has not been simulated.

The code pins are static levels. With code 0 the threshold is at its highest, so pins that are
still low after reset keep dout low. Codes above 31 put the rising trip below zero (code 31
trips at +0.075 to +0.097 mV at the crossings), and with such a code dout can be high with no
carrier. No bench changes a code while en is high in normal mode, so what dout does during a code
change there is not known. You should load the codes while en is low, so that the hold after en
rises covers the change.

Layout
------

The three core cells are drawn by the Magic scripts in ``layout/`` from the kit's device
generators, and ``make layout`` writes them to ``build/layout/``. Every cell is DRC clean in the
kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS (Magic and netgen)
in its own configuration ``signoff/CELL.toml``, which ended SIGNOFF PASS for each cell in the
clean-clone CI run of commit 1a6a265. The macro's benches simulate the merged extraction that
``make extract`` writes, in which each group of parallel fingers is one device. The figures below
come from the clean-clone CI run of commit 8fd6b6c, and no cell has been redrawn since.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Devices per finger
     - Devices merged
     - Wiring capacitance (fF)
     - Picture
   * - rf_fet
     - 10.15 x 17.6
     - 8
     - 2
     - 61.1
     - ``doc/layout_rf_fet.png``
   * - det_pair
     - 18.22 x 9.62
     - 6
     - 2
     - 17.9
     - ``doc/layout_det_pair.png``
   * - bb_pair
     - 17.93 x 299.73
     - 20
     - 2
     - 1312.4
     - ``doc/layout_bb_pair.png`` (centre of the array)

rf_fet holds M1 as 4 fingers of 12/0.15 um and M2 as 4 fingers of 6/0.15 um, each device in its
own ring, with the gates contacted at both ends, all in a p-well isolated by a 9.35 x 16.8 um
deep n-well whose n-well ring is the pin dnw (tied to vdd in rf_stage). Its p-well is tapped to
vss_rf, so LVS keeps vss_rf a net apart from the substrate. det_pair interdigitates MD and MR
(2 fingers of 7.2/1.8 um each) as D R R D about one centroid, with a grounded dummy at each end.
bb_pair is a two-dimensional common-centroid array, ABBAABBA over BAABBAAB, of 144/0.5 um fingers
with their gates strapped at both ends, a dummy at each row end and an n-tap guard ring on the
pair's well.

.. image:: layout_rf_fet.png
   :alt: rf_fet layout

.. image:: layout_det_pair.png
   :alt: det_pair layout

.. image:: layout_bb_pair.png
   :alt: bb_pair layout, centre of the array

The rest of the macro stays schematic. This covers thr_dac, the comparator and bias_gen, and
the devices that the parent cells hold around the drawn cells. In rf_stage these are Cb, the gate
network, the gate-bias mirror, the cascode bias with its decoupling, the damping resistor and the
enable pull-downs. In the detector they are Cc, Rd, the gate-bias diode and the v_cm generator,
and in bb_amp the tail mirror, the poly loads, the pole capacitor and the test switches. These
are simulated with junction areas, and the wiring between blocks with estimated loads of about
0.1 fF/um over the expected route (``spice/jorwen.spice``). No layout of the whole macro, its
pads or its supply grid exists yet.

Strong inputs
-------------

This record was made on the design of commit 740afd5, before the RF stage moved onto its
package, the detector and baseband pairs were redrawn and the comparator changed. It has not
been rerun on the present design.

The chain was run, trimmed as in production, at -30, -20 and -10 dBm at tt, ss_cold and ff_hot
(``make overload``, ``doc/overload.rst``, drawn cells extracted). Every run received the pattern
with no bit error, so the strongest input received without errors is -10 dBm at each of those
corners. -10 dBm is also the strongest input that was run, so where reception fails above it is
not known.

.. list-table::
   :header-rows: 1

   * - Figure
     - -30 dBm
     - -20 dBm
     - -10 dBm
   * - Bit errors
     - 0
     - 0
     - 0
   * - Carrier-off delay (us)
     - 1.35 to 1.89
     - 1.40 to 2.10
     - 0.62 to 2.23
   * - Supply current while the carrier is on (uA)
     - 348 to 463
     - 439 to 539
     - 1103 to 1143
   * - Supply power over the pattern (uW)
     - 579 to 867
     - 652 to 935
     - 1187 to 1457
   * - ref - det, end of the first four 1s (mV)
     - 57.6 to 62.6
     - 195 to 203
     - 545 to 569
   * - Eye margin (mV)
     - 1.22 to 1.80
     - 0.92 to 1.76
     - 0.35 to 1.90

A strong carrier drives the detector far past its square law and takes longer to recover when it
stops, so the carrier-off delay grows. At ss_cold and -10 dBm it reaches 2.23 us and the eye
margin falls to 0.35 mV, so that corner is the first to fail as the input rises further. The
supply current while the carrier is on rises to about 1.1 mA at -10 dBm, and the supply power
over the pattern exceeds the 900 uW of the specification at -10 dBm at every corner and at
-20 dBm at ff_hot. The specification states the power at -40 dBm only.

Curves
------

The curves were drawn from runs on the design of commit 740afd5 and have not been redrawn for
the present design.

.. figure:: plot_ber.png
   :alt: model bit error rate against input power

   Bit error rate of the model against input power at each corner, with the noise estimate.
   The runs are ``signoff sim`` of ``model`` at each corner on commit b464a87.

.. figure:: plot_detected.png
   :alt: detected amplitude against input power

   Detected amplitude ref - det against input power, from the model and from the transistors.
   The model's curves and the CW points come from those ``model`` runs (commit b464a87), and
   the chain's points from ``make overload`` (``doc/overload.rst``, commit ab08564).

.. figure:: plot_threshold.png
   :alt: trimmed threshold error over the mismatch run

   Trimmed threshold error over the mismatch run at 27, 0 and 70 C.
   The run is ``signoff sim signoff/jorwen.toml threshold --corner tt --samples 20 --at temp=27,0,70``
   on commit 073d3ff, drawn cells extracted. Its worst errors are 0.180 mV at 27 C and 0.217 mV
   at 0 and 70 C.

.. figure:: plot_s11.png
   :alt: S11 against frequency

   S11 at the port against frequency.
   The run is ``signoff sim signoff/jorwen.toml s11`` at the four corners on commit 073d3ff,
   drawn cells extracted, at the nominal bias code 10.

.. figure:: plot_chain.png
   :alt: chain waveform at tt

   One waveform of the chain at tt.
   The run is the -40 dBm row at tt of ``make overload`` (``doc/overload.rst``, commit ab08564,
   drawn cells extracted), received with no bit error.

What is still open
------------------

These items are on ``signoff/pending``.

* The wake-pattern mode is not in the macro. Its oscillator and correlator are built and
  checked as blocks, but neither is placed in the macro yet, the trim has no oscillator step,
  and the chain does not run with the correlator enabled.
* Only rf_fet, det_pair and bb_pair are drawn. rf_stage, the detector, bb_amp, thr_dac, the
  comparator, bias_gen and the oscillator are not, and are simulated from their schematics with
  estimated wire loads.
* The assembled macro is not built: its top cell, LEF, DRC, LVS and row, and the views that an
  integrator needs (GDS, LEF, netlists, a behavioural model and its bench).
* The oscillator's largest code step is 3.03 % at ff_hot (from code 11 to 12) against the
  project's own limit of 3 % (CI 1a6a265, ``osc``, schematic).
* The oscillator's code is not monotonic at ff_hot, where code 15 to 16 steps by -0.89 %.
  Both oscillator misses come from the join of the code's two halves (CI 1a6a265, ``osc``,
  schematic).
* The planted wide gate-bias diode on the detector no longer moves the model's bit error rate,
  so that fault is not caught by the ``ber`` row. The same fault is caught by the detector
  decay row.
