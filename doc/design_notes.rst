Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix. The
figures come from schematic runs of the block or macro benches with ``signoff sim``.

RF stage
--------

Bias copy did not track M1 over corners
   A single nf=25 device for M1 ran 291 uA at ss and 254 uA at ff against its one-finger bias
   copy, because the kit shifts the threshold by an amount that depends on the instance width.
   M1 and M2 are now one-finger devices counted with m, so every finger has the copy's width.

DIBL mismatch between M1 and its copy
   With 25 fingers the stage drew 264 uA at tt, because the copy of M2 runs at a Vds of about
   0.2 V while M2 runs at about 1.2 V. The bias now uses a copy of M2 under the copy of M1
   (a wide-swing mirror) and 24 fingers.

Rg did not set the match
   Without decoupling, the 6.7 kOhm of the bias diode sat in series with Rg. A 25 x 25 um MIM
   now decouples the ib node.

Cascode gate in triode
   The first diode stack put cg at 1.57 V and the bias copy of M2 in triode. The diodes were
   resized for 1.38 to 1.45 V.

Load tank detuned by the real detector
   The block benches loaded rf_load with 0.1 pF, but the detector's 200 fF coupling capacitor
   in series with d_rf presents only about 10 fF. In the macro the tank peaked at 2.82 GHz and
   gave 18 dB. Ld was raised from 15.8 to 21.3 nH and the damping resistor from 2.2 to 3.3 kOhm,
   which gives 23.5 dB from the matched port voltage to rf_load at tt with mu_min 1.03.

S-parameter bench
   ngspice's sp analysis stops with "Only one RF Port is found", so s11 has a second port on its
   own 50 ohm load. Vectors made from the transient before sp are lost once sp runs, so lna_ua is
   printed before it.

Chain time with drawn fingers
   Magic extracts one device per gate finger, so rf_fet as 24 fingers a device would have
   extracted as 48 devices and slowed the chain by about 30 %. M1 is now 4 fingers of 12 um
   and M2 4 fingers of 6 um, which extract as 8 devices. The bias copies keep those finger
   widths and so carry a quarter of the stage current, and ib_rf was raised from 10 to
   59.4 uA (297 mirror units) to keep 250 uA in the stage at tt. The block then draws about
   309 uA at tt against its 300 uA budget. Six fingers a device would have met the block
   budget at 292 uA, but with four more extracted devices. In the chain at tt, with rf_fet
   extracted, the supply rose from 599 to 686 uW, and the run took 1643 s against 1633 s for
   the narrow-finger schematic run the same day on the same machine.

Drain coupled back to the cascode node
   In the first drawing the source and drain stripes of M2 carried met1 over their whole
   length, side by side, and each met2 strap crossed the stripes of the other net. The
   extracted cell had 4.9 fF from d to s2, and mu_min at ss_hot fell from 1.027 on the
   schematic to 1.019, at 10 GHz. Each stripe of M2 now carries met1 only under its own strap,
   which leaves 2.2 fF and gives 1.026 extracted.

M2 drawn on top of M1
   The kit's transistor generator resets the box to the origin before it draws, so the second
   device landed on the first and Magic found 98 DRC errors. M2 is now drawn first and its
   paint is moved into place before M1 is drawn.

Gate contacts at one end of each finger
   For a gate length under 0.26 um the generator contacts alternate ends of the fingers only,
   which leaves the whole length of a 12 um finger in series with its gate. Poly bars across
   both ends now join every finger to both rows of contacts, and a met1 loop joins the rows.

Stage current at ff_hot
   With the wider copies, the copy of M2 sits near triode at ff_hot (0.09 V across it), and
   the drain-induced barrier lowering of M2 lifts s2 about 110 mV above the drain of the copy
   of M1. The stage runs 347 uA at ff_hot and bias code 10 in s11, against 332 uA with the
   narrow fingers. No row fails. A cascode gate lowered by about 0.1 V gave back only about
   1 %, so the cascode bias was left as it was.

Gate resistance of the wide fingers
   Sign-off extracts capacitance only, so no bench sees the poly of the 12 um gates. With
   resistance extracted as well (parasitics = "rc" in a private configuration), the gain from
   the matched port voltage to rf_load at tt fell from 23.1 to 21.9 dB, 1.1 dB of it in the
   gate poly, and s11 improved to -30 dB. Every RF row and budget still holds there
   (match gain at least 9.3 dB and gate to detector drain at least 10.9 dB over the corners),
   but the detector sees about 1.2 dB less carrier than the sign-off runs assume.

Detector
--------

Decay too slow with the real baseband pair
   The first cut had a 1 pF hold capacitor on det and ref, but the 960 um baseband pair adds
   about 3.5 pF, and the decay came to about 0.65 us against the 0.4 us budget. The hold
   capacitors were removed, MD and MR were made twice the gate-bias diode's width, and Rd was
   cut to 10 kOhm. The decay is now about 0.25 us at tt.

Gate-bias current went nowhere
   The first netlist tied the gate-bias diode's drain to an internal gate net, not to the
   ib_det pin, so the detector gate sat at 0.16 V. The gate line is now the ib_det node.

Baseband path
-------------

Headroom at ss_cold
   The input pair at L = 1 um needed a Vsg of 0.98 V at ss_cold, so a v_cm of 0.75 V did not fit
   at 1.7 V. The pair is now L = 0.5 um, W = 960 um, with its well tied to the tail.

Hysteresis from the cross-coupled ratio
   A cross-coupled ratio gives a hysteresis at the baseband input that scales as U_T squared
   over the load resistor, which by hand spreads by more than 2x over the corners. A 28 nA sink
   steered by dout between the comparator's load nodes now sets it at 2 I / g_m of the input
   pair, 0.29 to 0.37 mV at every corner.

Step against range
   The first DAC had a 0.208 mV step at ss_hot and its trip points sat 0.14 mV off centre.
   A fixed 1.5 units into outp and a 58 1/3-finger unit mirror now give 0.192 to 0.199 mV.

Hold time too short for a mismatched detector
   With an 8 us hold after ready, a detector pair mismatched by -5 mV gave dout at 1.9 V after
   the supply ramp at tt, ss_cold and ff_hot: ref - det reached 134 mV while the gate line and
   v_cm were still charging. The hold current was halved, for about 16 us, and the startup
   bench now runs the pair shifted both ways.

Kit model checks
   BSIM4 calls the pfet bin used by 1 x 8 um units fatal at ss (Pclm below zero) when model
   checks are on, and some devices with nf above 1 fail the same way or give unequal current
   per finger. Ratios are counted with m on unit devices, and the trim session sets
   ng_nomodcheck as signoff does for its own decks.

Bias generator
--------------

ready never rose on a mismatched die at ss
   The ready detector compared a 1/8 copy of the diode current with a replica that crossed it
   at 80 % of the settled current, which left only 17 % between copy and replica once settled.
   On sample 10 at ss_cold ready stayed low, so dout was held low at every code and the
   threshold search failed. The copy is now 3/16 of the diode current, so ready rises at about
   half the settled current, and the copy is 1.7 times the replica once settled.

Start-up stayed on
   A 0.42/20 pull-up beat a 5/4 sense device, so the start-up node sat at 0.76 V and added 13 %
   to the reference. The sense device is now 20/4 and the pull-up two 0.42/8 pfets in series.

False ready after en rises
   The comparison node kept its high state through en low, so ready rose at en with no current.
   The node is now pulled down while en is low.

Bench results lost between analyses
   Every op or tran in a control block makes a new plot and hides the vectors of the last one.
   Results that must survive are kept in the const plot or in shell variables.

Production trim and benches
---------------------------

Model check warnings read as failures
   The trim first treated ngspice's "Dynamic gmin stepping failed" as a failed trial, although
   ngspice then converges by true gmin stepping. Only errors, aborts and timestep failures now
   fail a trial, and warnings and notes do not.

Chain bench far over its time budget
   With a fixed step of a twelfth of a carrier cycle the chain needs about 2.3 million points,
   and at about 1.1 ms a point for the roughly 190 transistors this is about 40 minutes. The
   chain now lets the truncation error (trtol 3) set the step, which takes about 10 points a
   cycle while the carrier is on and almost none while it is off, and KLU. On a 1.3 us carrier
   burst at tt this gave the detected amplitude within 2 % of the fixed twelfth-cycle step, and
   that step was within 4 % of a 24th-cycle step.

Untrimmed threshold taken at the wrong bias code
   The threshold bench first measured the untrimmed trip at bias code 8, while the nominal code
   is 10. It now uses the trim's start code.

cmp_dc broken by the longer hold
   After the hold grew to 16 us, cmp_dc's latency step at 15 us fell inside the hold and its
   re-hold check ran past the end of the transient. The step now comes at 25 us and the ready
   drop at 30 us, in a 60 us run.

ngspice files in the project root
   The shared-library session wrote bsim4v5.out into the working folder. The command benches
   now change to their run folder first.

Detector and baseband pairs
---------------------------

Baseband drains faced tail over the whole finger
   In the first drawing of bb_pair every finger had its drain on the left, so each 240 um
   drain strip ran beside a tail strip on both sides. The extracted cell put about 200 fF
   from each output to tail and well, and ``bb_ac`` with the extracted pair gave a pole of
   609 kHz at ss_hot against the 600 kHz budget. Every other finger is now mirrored, so
   neighbours face each other on tail or on a shared drain. This gives 160 fF per output
   and 617 kHz at ss_hot. The same mirroring in det_pair keeps the d_rf strips beside the
   grounded dummies, away from ref.

Guard ring corners
   With contacts and metal 1 on all four sides of the kit's guard ring, Magic's full rules
   found mcon spacing and metal 1 width errors at the corners. The rings now carry metal 1
   on the left and right sides only, where the dummies join them.

Detector pair mismatch beyond the start-up check
   ``det_offset`` gives a sigma of 2.9 mV over 300 samples against its 1.67 mV limit, so the
   5 mV shift of the start-up bench covers only 1.7 sigma. A copy of the start-up bench
   with both MD fingers shifted by 9 mV either way held dout under 0.06 mV at all four
   corners on the schematic, and at tt with both pairs extracted. The start-up bench at
   first named MD by an instance (``xmd``) that no longer existed after the pair was split
   into fingers. It now shifts the extracted fingers ``x0`` and ``x3`` by 5 and 9 mV either
   way, 9 mV being about 3 sigma, and ``det_offset`` stays a listed miss for the pair itself.

Too few samples for the matching rows
   At 20 samples the extracted baseband pair gave 0.511 mV against the 0.5 mV limit, and
   300 samples gave 0.393 mV. A sigma from 20 samples has a standard error of about 16 %,
   so both rows now take 100 samples, for about 7 %.

Simulation cost
---------------

Chain over its time budget before any cell was drawn
   The schematic chain took 1675 s at tt (``signoff sim``, with three other workers on the
   machine), already past the 27 minutes allowed for the extracted chain, which adds a device
   for every drawn finger. Devices that were repeated only for their mismatch or their length
   now cost one device each: the ratio-8 nfet of the beta multiplier is one instance with
   ``m=32 mult=32`` (the kit's own mismatch of 32 averaged units), and the comparator's hold
   timer source is one 16 um long pfet instead of four 4 um devices in series (hold 16.5 us
   at tt and 18.8 us at ss_cold in ``cmp_dc``, from 16.3 us). A single 20 um hysteresis sink was
   also tried in place of its five 4 um fingers, but it left the model bin of the 4 um bias
   mirror and raised the hysteresis from 0.33 to 0.42 mV at tt, past the 0.4 mV budget, so the
   five fingers stay.

Gear integration for the chain
   The step-check burst (1.3 us at -40 dBm, tt) was run with ``method=gear``. At trtol=3 it read
   ref - det 39 % low against a fixed step of 1/48 cycle and took 96 s against 75 s for the
   trapezoidal rule, and at trtol=1 it read 15 % low in 145 s. The chain keeps the trapezoidal
   rule at trtol=3.

Extracted chain still over its time budget
   With the core extracted (8, 6 and 12 devices) and the ten merged devices, the chain took
   1677 to 1770 s a corner in one clean-clone run, 1771 to 1874 s in the next, which shared
   the machine with other runs, and 1538 to 1666 s in the run of commit 371627f, against
   1620 s. In the run of commit cac8572, with nothing else on the machine, it took 1319 to
   1441 s, within the budget, and in the run of commit 740afd5, again alone, 1566 to 1652 s.
   The same work varies by about 20 % from run to run here, so the chain stays on the pending
   list. The schematic chain alone had taken 1633 to 1675 s in an earlier
   CI run, so the spread from the machine's load is larger than the cost of the drawn cells.

Trim read a node that a tester cannot reach
   The trip point, the 0.5 mV pass or fail and the table's threshold were ref - det at the
   baseband pair's gates. They are now the differential level that the tester drives across
   test_p and test_n at the toggle. The benches read ref - det beside it only as a
   cross-check, and at tt the two agree within 2 uV.

Threshold bench too slow for CI
   Each die took 84 trials and about 34 s on one thread, almost all of it in an operating
   point and about 100 time points per trial. A trial now holds 0.5 us, ramps for 1 us and
   settles for 2 us at a 0.2 us step. The verify window is two DAC steps, the code search
   starts from the untrimmed trip, a repeated trial is not simulated again, and the bias-shift
   record moved to ``make bias-shift``. A die now takes 26 to 32 trials and 6 to 9 s. The
   shorter settling reads the trip 3 to 5 uV higher than an 8 us settling does.

Operating point of every trial
   Plain Newton iteration never converged on the macro, and its 100 failed iterations came
   before every gmin stepping. The trim session sets ``noopiter``, which saves about a fifth
   of each trial and gives the same operating point.

Two readings of one trip disagreed
   With a 0.02 mV bisection the verified trip and the trip measured again at the same
   temperature and supply differed by 0.009 mV. The bisection now stops at 0.01 mV, which
   costs one trial a measurement.

Start-up window ended before the release
   The start-up deck read dout for fixed windows after the ramp and after en rose, which at tt
   ended before the comparator released dout in two of six cases. It now reads from the
   release, found on the comparator's release node, to 20 us after it. With every pin low the
   release came 33 us after en rose at ss_cold, beyond a 140 us run, so the run is 170 us and
   gives each phase 45 us for the release.

Device names in the start-up deck
   The shift of the detector pair named MD's one device in three places. The deck now lists
   MD's devices once at the top of its control block and shifts each of them, so a pair
   drawn with more fingers changes that one line. A device reference built as
   ``@{$name}[delvto]`` is not expanded by ngspice, so the list holds whole references.

Unsettled dout with the short trial
   In the first clean-clone run with the 2 us settling, two of the 180 threshold dies failed
   (tt sample 15 at 27 C and ff_hot sample 14 at 70 C): a level a few microvolts from the trip
   left dout at 0.58 and 0.71 V, between the logic levels, when the trial ended. Such a trial
   now runs once more with 8 us of settling, and the die fails only if dout is still between
   the levels. Both dies then trimmed and met their rows (``signoff sim`` on 15 and 14 samples).

Crossings
---------

Crossing record read the summary line
   The first ``make crossings`` read its figures from the one-line summary that ``signoff sim``
   prints, which shortens vectors to ranges and long lists to "and 3 more", so 15 bench runs
   gave no figures. The record now reads each deck's own ngspice log, copied before the next
   crossing of the same bench empties the run folder.

DAC range at 1.9 V and 0 C
   ``cmp_dc`` gives trip points of +5.89 and -5.87 mV at codes 0 and 63 at ff, 1.9 V and 0 C,
   and +5.90 and -5.92 mV at ss there, against the plan's range of 6 mV either way. The step
   follows U_T, so it is smallest when cold, and the higher supply lowers it a little more.
   Every row holds at these crossings. The range is only used at the trim, at 1.8 V and 27 C,
   where it is -6.12 to +6.11 mV, so the DAC was not changed and the case stays on the pending
   list.


Model
-----

Noise analysis refused on the die
   The model runs its noise analysis in the same shared-library session as the trim, and
   ngspice 45 refused it twice: it runs no noise analysis with KLU, and with the die's save
   list in force it saved no noise data and aborted. The bench switches the session to the
   Sparse solver and saves every vector just before the noise analysis, which runs last on the
   die, so the transient trials keep KLU and the short save list.

Decay read from one crossing
   The detector bench first took its time constant from the time to fall to 1/e after the
   carrier, within a window of 0.8 us. With the planted wide gate-bias diode the decay took
   longer than the window, the measurement failed and the bench stopped with no figure, so the
   fault would have been caught by a crash and not by the row. The decay is now fitted from its
   means over two fixed windows after the carrier, which reads a slow decay too (2.5 us with
   the fault at tt). The fit also reads the slow tail of the normal decay, 0.38 to 0.44 us
   against 0.25 to 0.26 us for the 1/e crossing, because the channel conducts harder while det
   is still far below ref. The tail is what leaves residue at the next bit's sample.

Fault with no kit model
   The first planted fault made the detector's gate-bias mirror 40 um long for a tenth of its
   current. The kit has no pfet_01v8 model for that length, so ngspice stopped at the netlist.
   The fault now makes the gate-bias diode ten times too wide, a width the kit covers, with the
   same effect on the decay.

Model curve beyond the detector's fit
   The model's curve of error rate and detected amplitude first ran to -30 dBm. The detector
   is fitted at 0.4 to 1.6 times the -40 dBm drain amplitude, and above that the fitted
   quartic term, which is negative, gave about half the square law's output at -30 dBm. The
   curve and the sensitivity search now end at -36 dBm, inside the fit, and the strong inputs
   are taken from the chain instead (``make overload``).


Comparator and threshold DAC
----------------------------

Steering switches cancelled the hysteresis
   The 1/0.5 um switches that steer the hysteresis sink between the baseband outputs have
   dout and its complement on their gates. Each dout edge coupled charge onto both outputs
   and moved them by 0.1 to 0.4 mV referred to the baseband input, against the decision,
   before the steered current could move them through the baseband pole. On the old
   comparator at tt, ``cmp_dc`` counted 11 dout edges at the falling trip of code 19 and 5 at
   code 31, and the coarse ramp at code 63 rose and fell at the same instant. The switches are
   now 0.84/0.15 um, each with a 0.42/0.15 um dummy shorted across its input and driven in
   antiphase, which takes back the charge of every edge. ``cmp_dc`` now sees exactly one edge
   at every crossing of both trips, at eight codes, at the four corners and the five crossings.

Hysteresis over 0.35 mV when hot
   The 28 nA sink gave 0.34 to 0.36 mV at ff and 70 C, over the 0.35 mV of the budget. The sink
   is now 1/210 of the comparator's tail (six quarter fingers in series), which gives 0.25 to
   0.30 mV at every corner and crossing, flat within 2 uV over the codes. The same length as
   two 1 x 12 um devices, to save four devices in the chain, gave 23 % more current at tt and
   0.353 mV at ff, 1.9 V and 0 C, because L = 12 um falls in another model bin than the tail's
   4 um fingers, so the stack keeps the tail's finger.

Edge count placed on the chatter
   The first version of the edge count found the falling trip on its coarse ramp as the first
   fall after the first rise. On a chattering comparator that fall was the chatter itself, so
   the fine window missed the falling trip. The coarse falling trip is now the first fall
   after the ramp turns.

Comparator bias turned round twice
   The comparator took 5 uA sunk by bias_gen from a pfet diode of its own, mirrored it to an
   nfet diode and then to the tail, 15 uA for a 5 uA tail. bias_gen now sources 1 uA into the
   comparator's nfet diode, which mirrors 5:1 into the tail and feeds the hysteresis sink and
   the hold timer. The comparator draws 7.4 uA at tt (6.4 uA from its supply and the 1 uA
   sourced), against 16.3 uA before.

Hold timer charged from the supply ramp
   With the pfet diode gone, the hold timer was first discharged from vdd through an nfet
   copy of the tail bias, held at vdd by two pfets while en or ready was low. During the
   supply ramp those pfets cannot charge the 1.4 pF timer until vdd passes their threshold,
   so the release node rose and dout reached 0.72 V during the ramp at tt (0.05 V before).
   The timer is again held at vss, its state with the supply off, and charged by a pfet
   diode fed from the tail bias, about 60 nA for a 16.6 us hold at tt.

DAC range at 1.9 V and 0 C
   The step must be at most 0.2 mV and the rising trips of codes 0 and 63 at least 6 mV either
   side of zero, so 63 steps must span 12.0 to 12.6 mV. The span was 11.76 mV at ff, 1.9 V and
   0 C and 12.31 mV at ff, 1.7 V and 70 C among the crossings, and the span of the DAC as it
   now stands moves by 6.2 % from ff, 1.9 V and 0 C (12.02 mV) to ss_hot (12.76 mV), against
   the 5 % between the limits. The step falls by 1.9 % from 1.7 to 1.9 V
   because the baseband tail (L = 1 um) carries more current at the higher supply, and it
   rises by 3 to 4 % from 0 to 70 C because the pair's g_m per unit current falls when hot.
   bias_gen's DAC sink is now 2.04/8 um for 2.2 % more current, and the fixed offset into outp
   is 1.2 units instead of 1.5, which centres the range for the smaller hysteresis and the
   comparator's offset of about -0.02 mV. The range then holds at every crossing by about
   0.01 mV at ff, 1.9 V and 0 C, and the step holds at every crossing (0.1999 mV at ff, 1.7 V,
   70 C and high passives), but it is 0.2025 mV at ss_hot, which stays on the pending list.
   ``cmp_dc`` copies bias_gen's sink mirror instead of taking ideal currents, because the
   sink's width ratio moves by 0.1 % with the process. A tail that holds its current against
   the supply would bring the spread to about 4.3 %, inside the 5 %.

Redrawn detector and baseband pairs
-----------------------------------

Detector pair loads the tank
   MD, MR and the gate-bias diode went from 4/1 um to 7.2/1.8 um fingers, two a side, for a
   ``det_offset`` of 1.58 mV against 1.67 mV. The channel of MD at zero drain bias is a gate
   capacitance to an AC ground, about 2.8 fF/um2 even when the device is nearly off, so d_rf
   grew from 26 to 74 fF at 2.45 GHz. With the 200 fF coupling capacitor, ``det_cw`` lost
   29 % of its detected level, and ``rf_gain`` at tt gave 25.0 mV at d_rf against 38.7 mV,
   with the tank's peak moved from 2.40 to 2.25 GHz. Cc is now 390 fF, which gives 26.1 mV
   with the load coil unchanged. Retuning the coil for the added 30 to 40 fF (17.8 nH) gave
   33.7 mV in a trial run. The loss that remains comes from the lower tank impedance of a
   smaller coil at the same Q, so the pair's matching costs about 1.2 dB of drain amplitude.

Decay with the larger pair
   ``det_cw`` now fits a least-squares line to log(ref - det) between 60 % and 10 % of the
   level after the 50 mV carrier, which spans the same part of the decay as the model's two
   windows, and runs the pair as drawn and with both MD fingers shifted by 3 sigma either way.
   At the old 0.2 uA of gate bias the tail was 0.33 us at tt before the shift. At 0.3 uA, the
   top of the allowed range, the worst case (MD shifted up) is 0.26 to 0.29 us over the four
   corners, with ss_hot the slowest. The higher bias also lowers the detected level by about
   6 %.

Finger names in benches
   Magic numbers the redrawn det_pair's fingers in another order, so MD's fingers are now
   ``x0`` and ``x5``, and ``x3`` is a dummy. A bench that shifts a dummy runs without error,
   so ``det_cw`` checks that its shifts move the decay both ways and fails its row otherwise.

Baseband pair as a shorter array
   Two rows of eight 144 um fingers, strapped at both gate ends, replace the four 240 um
   fingers a side. The cell is 17.9 x 299.7 um. A 4 to 1 outline at this gate area would
   need about 19 fingers a side, 22 more devices in the extracted chain, which its
   MOSFET-point budget does not allow. At 128 um fingers the first 20 samples gave 0.518 mV,
   so the fingers were lengthened to 144 um, 20 % more area than before. The larger pair
   lowered the pole in ``bb_ac`` by about 4 %, and the pole capacitor went from 0.97 to
   0.8 pF to keep the macro's pole above 600 kHz.

Decay on the real baseband load
   The model bench fits the decay on the detector with the whole baseband amplifier as its
   load and with the bias lines held by ideal sources at the trimmed die's levels. It gives
   0.40 us at tt and 0.42 us at ss_cold with the redrawn pairs, against 0.41 us before, while
   ``det_cw`` gives 0.25 us at tt for the pair as drawn. Trial runs of the model's own
   detector deck at tt gave 0.28 us with the amplifier replaced by the 3.5 pF stand-in, and
   0.36 us with the amplifier kept and the bias lines fed by the bench's currents, so the
   amplifier's load slows the tail by about 1.4 times and the ideal bias lines by about
   1.1 times. The gate bias is already at its 0.3 uA limit. The 0.3 us budget is therefore met
   on ``det_cw`` only, and not in the model.

Tank detuned by the larger pair
   In the model at tt the redrawn detector gives 26.0 mV at d_rf at -40 dBm against 38.8 mV
   before, and the sensitivity at a rate of 1e-3 falls from -44.7 to -41.4 dBm. The same run
   with the load coil at 17.8 nH gave 33.6 mV and -43.6 dBm. The load coil was not changed here.

RF stage behind its package
---------------------------

Unstable through the ground bond
   With the package in the off-core model (1 nH on rf_in, rf_load and vdd, 0.5 nH in the
   ground return, 0.15 pF on each RF pad), the RF stage of the first cut fell to a mu of 0.82
   at 6.2 GHz at tt and 0.83 at 5.8 GHz at ss_hot. The ground bond alone gave 0.89. The pads,
   the gate network and the stage all return through the same bond, which couples rf_in to
   rf_load passively (S12 and S21 both near 0.3 at 5.8 GHz) while both ports are nearly
   lossless there. A resistor at the cascode gate made it worse, a ground pin of the stage's
   own (with the pads on either ground) reached only 0.85 to 0.93, and each single damping
   element moved the dip down towards the band. The stage now has a 200 ohm resistor in series
   with M1's gate, a 1.2 kOhm and 27 fF snubber from rf_load to vss, a 4.3 kOhm and 61 fF
   snubber on the gate and a damped 3.5 pF supply capacitor (17 ohm in series) between vdd
   and vss, which gave mu of 1.020 to 1.027 at the four corners to 20 GHz.

Detector drive lost to the damping
   The damping that holds mu at 1.02 with the package costs the stage about 3.3 dB in the band
   (about 2 dB in the rf_load snubber, 0.7 dB in the gate resistor and 0.6 dB in the gate
   snubber), and the stage current of 204 uA about 1.6 dB more. drain_mv in rf_gain fell from
   36.4 to 42.3 mV to 20.6 to 22.8 mV over the four corners, and the model at tt read 2.9 mV of
   ref - det at -40 dBm and a bit error rate of 0.16. This is not fixed yet. A damping network
   that is lossless in the band is needed, and no on-core element tried here (series and
   shunt RC at the gate, rf_in and rf_load, a cascode gate resistor, a separate ground pin
   and a damped supply capacitor) gave mu of 1.02 with less than about 3 dB of in-band loss.

Low-frequency mu set by the load resistor
   With the stage nearly unilateral at 0.1 GHz, mu there is 1/|S22|, about 1 + 100 ohm over
   the resistance at rf_load. The three times larger damping resistor of the power trial gave
   1.010 at ss_hot, so the resistor to vdd is held near 4.1 kOhm (1.36 times the first cut's)
   to keep mu at 1.02 at the high resistor corner.

Narrow bias copy out of ratio
   A 1:10 copy of 4.8 um fingers ran the stage at 282 uA for 20 uA, a ratio of 14, because
   that width falls in another model bin. The copy is 6 um and 3 um, half a finger of M1 and
   of M2, for a ratio of 8.7 (203 uA for 23.5 uA at tt).

Damping replaced by a ground pin of the stage's own
   Taking the bonds out of the undamped stage one at a time showed that the ground bond alone
   set the dip (mu 0.89 at 6.2 GHz with every bond, 1.02 without the ground bond), and that
   the signal and supply bonds hardly moved it. The stage now has its own ground pin, vss_rf,
   on a bond of 0.5 nH. M1's source, Cm, the gate bias copy and its decoupling, the cascode
   diodes and their decoupling, the disable pull-downs and the rf_in pad's shield return on
   vss_rf. The rf_load pad's shield and the supply decoupling stay on the macro's vss. The
   gate resistor and both snubbers are gone, so the stage has no damping in the band. mu is
   1.018 to 1.026 to 20 GHz at the four corners. Its least value lies near 0.8 GHz at tt and
   ff_hot, where the load resistor sets it, and near 4.2 GHz at the ss corners.

Which ground each pad takes
   The split works only with the pads as above. At tt and undamped, both pads on vss gave a
   mu of 0.94, both on vss_rf 0.88, and rf_in's pad on vss with rf_load's on vss_rf 0.86,
   because a pad on the other port's ground couples the ports through that ground's bond.
   The bodies of the bias devices must sit on the substrate tie, vss. With them on vss_rf as
   well, mu at ss_hot fell to 0.75 at 20 GHz (1.017 to 10 GHz), because the junction
   capacitance of those bodies is then all that couples the two ground bonds. With the layout
   as modelled and Rg at 1.8 kOhm, mu at ss_hot held 1.013 with 1 nH on vss_rf, 1.020 with
   1 nH on vss and 1.020 to 10 GHz with 2 nH on vdd.

Match and tank retuned
   Without the damping, the load coil was tuned for the larger detector pair from 17.5 to
   15.5 nH (tank peak at 2.41 to 2.45 GHz over the corners). Rg went from about 0.65 to
   3.2 kOhm so that the L-match transforms 50 ohm to a higher resistance, and Lm went from
   10.4 to 11.5 nH with Cm and Cb unchanged. A sweep of Rg, Cm and Lm at tt and ff_hot showed
   the match gain rising by about 1 dB a doubling of Rg with s11 under -13 dB near these
   values. The stage current stays at 204 uA with the 1:8 copy, so the stage and its copy
   draw 227 uA at tt and the cascode diodes 3.5 uA more.

   ============================  =======  =======  =======  =======
   Figure                        tt       ss_cold  ss_hot   ff_hot
   ============================  =======  =======  =======  =======
   ``rf_stab.mu_min``            1.023    1.019    1.018    1.026
   ``rf_stab.mu_min_20ghz``      1.023    1.019    1.018    1.025
   ``rf_gain.drain_mv`` (mV)     41.4     41.1     44.4     41.3
   ``s11.s11_db`` (dB)           -17.6    -13.9    -13.9    -18.8
   ``s11.lna_ua`` (uA)           203.6    175.6    218.1    242.4
   ============================  =======  =======  =======  =======

Start-up reading set by integration ringing
   ``startup.enable_us`` at tt read 15.7 us with Cm at 6.5 um and Lm at 12 nH, 69 us with Rg
   at 1.8 kOhm, Cm at 7.4 um and Lm at 11 nH, and 1.6 to 1.7 us with the values above and with
   two other sets. The mean of ibias_mon settles within about 1 us in every case. The reading
   is set by a ripple of 0.5 to 7 % that changes sign at every 20 ns step of the bench, the
   ringing of trapezoidal integration, and its size follows small changes of the RF network.
   A series resistance of 0.1 ohm in each bond removed it for two of three sets at tt and not
   for the third, and moved the failure between corners, so the bonds stay lossless here.
   With the values chosen the row reads 1.61, 1.97, 11.3 and 70 us at tt, ss_cold, ss_hot and
   ff_hot, against 15.8, 1.85, 1.65 and 55.8 us before the stage got its own ground, so it
   still misses at two corners. The ringing is in the integration and not in the circuit, so
   it must be removed in the bench rather than by tuning the RF network.
   The start-up bench now integrates with Gear steps, and the row reads 1.55, 1.86, 1.51 and
   1.29 us at tt, ss_cold, ss_hot and ff_hot (``signoff sim`` on commit e4d8ed5). With the
   start-up fault applied, the same bench still reads 30 us at tt and fails its row.

The macro with its new blocks
-----------------------------

Detector gate bias set by width
   The detector's gate-bias output was raised from 0.2 to 0.3 uA by widening its pfet from 2
   to 3 um, but ``bias_dc`` read 0.247 uA, because a pfet of another width falls in another
   model bin. A 4 um device gave 0.286 uA and three 2/8 um units 0.280 uA, while two and three
   copies of the 2/4 um unit give 0.400 and 0.600 uA. The output is now made of whole units.

Decay read on a stand-in load
   ``det_cw`` first loaded the detector with 3.5 pF in place of the baseband pair and read the
   fitted tail as 0.27 us at tt, while the model, which loads it with the whole amplifier,
   read 0.40 us. The input pair's gate capacitance and the feedback through it to the loaded
   outputs slow the tail by about 1.4 times. ``det_cw`` now loads the detector with bb_amp on
   bench currents. At 0.4 uA of gate bias the tail was 0.32 us at tt and 0.34 us at ss_cold,
   and halving Rd gave 0.29 and 0.31 us at a cost in the tank's loading. At 0.6 uA it is 0.25
   to 0.29 us over the corners, with about 0.7 dB less detected level than at 0.4 uA.

DAC range after the baseband pair grew
   The larger baseband pair has more g_m per unit current, which lowered the DAC step by about
   1 %. ``make crossings`` then gave a range of -5.94 to +5.95 mV at ff, 1.9 V and 0 C and
   -6.00 to +5.98 mV at ss, 1.9 V and 0 C. The DAC's sink went from 2.04 to 2.065 um, and
   ``cmp_dc`` gives -6.02 to +6.03 and -6.09 to +6.06 mV there, with the step at ss_hot at
   0.2016 mV.

Sourced comparator bias on the bias bench
   After the comparator's bias became a sourced 1 uA, ``bias_dc`` still held its pin at
   vdd - 0.7 V as a sunk output and read -1.0 uA. The bench now holds the pin near the
   comparator's diode at 0.6 V, checks its compliance from 0.45 to 0.75 V and counts it with
   the sourced outputs.

RF stage current over its block budget
   With the 1:8 bias copy the RF stage, its copy and its cascode diodes draw 232 uA at tt in
   ``make block-currents``, of which 1.5 uA is the DC current of the load resistor, against a
   block budget of 230 uA. The stage is kept at 204 uA, because the drawn pair's
   transconductance row has about 1 % to spare at ff_hot at that current, and the macro as a
   whole stays well within its own budget.

Planted model fault no longer caught
   The planted fault that draws the detector's gate-bias diode ten times too wide failed
   ``ber`` at every corner when the gate bias was 0.2 uA. At 0.6 uA, with the RF stage on
   its own ground, the patched copy decays in 1.12 us instead of 0.28 us, and ``ber`` still
   reads 6.7e-40 at tt, so the fault is kept as a listed miss. A second planted fault draws
   the coupling capacitor Cc 14 by 1.4 um for 14 by 14 um. The RF gain to the detector's
   drain then falls from 16.1 to 7.2 dB at tt, the CW level from about 10 to 1.6 mV, and
   ``ber`` reads 0.47 at tt and at ss_cold (``signoff sim`` on the patched copy).

Dummies of the hysteresis steer
   The half-size dummies that took back the steering switches' charge were nfets with drain
   and source on one comparator input and their gates on dout. In the clean-clone CI of commit
   6b264ca one mismatch sample at ss_cold (sample 13) tripped at 4.10 mV at 70 C against
   2.37 mV at 27 C, 1.60 mV off target against the specification's 1.0 mV, with its
   hysteresis still 0.24 mV. The same die with the old comparator, or with the new one
   without its dummies, moved by less than 0.1 mV. The dummies are gone, and the steering
   switches are 0.42/0.15 um, which removed the chatter on their own: ``cmp_dc`` gives one
   dout edge at every crossing at the four corners and at 1.9 V and 0 C, with a hysteresis of
   0.25 to 0.29 mV.

   A later run points to another cause. The seeded mismatch draws are taken in netlist order,
   so two more devices ahead of bias_gen give every later device another draw: with two dummy
   nfets added to the present comparator, sample 13 reads 7.031 uA at bias code 7 against
   7.710 uA without them. The "same die" was then another die, and the 1.7 mV move was most
   likely that die's baseband pair leaving saturation at 70 C (see the baseband headroom
   below), not the dummies' leakage. The exact netlist of that run was not rebuilt.

Chain time points with the package
   The package's bond wires raised the chain's accepted time points from 0.93e6 to 0.97e6 to
   1.06e6 to 1.15e6 a corner, so the chain costs 2.17e8 to 2.37e8 MOSFET-points against its
   2.2e8 row at three corners, and that row is listed as not met.

Chatter left at one crossing
   Without the dummies, ``make crossings`` on commit e199ba1 gives one dout edge at every
   crossing of every trip except at ss with low passives, 0 C and 1.9 V, where the falling trip
   gives 3 edges at every code but 12. An nfet switch turns the sink onto an input with a
   rising gate, and that edge's charge moves the baseband outputs against the decision. The
   switches are now 2/0.15 um pfets gated the other way round, which turn on with a falling
   gate and so kick with the decision, each with its well on its own input. ``cmp_dc`` gives one
   edge at every code and trip at the four corners, at 1.9 V and 0 C, at every crossing and at
   ss 1.9 V 0 C with low passives, also with the sink 30 % above and below its size
   (commit 9591c24). The record had missed that crossing, because ``make crossings`` dropped
   every figure of a run whose row at 1.9 V and 0 C failed; it now keeps them.

Steering pfets with their wells on vdd
   About 1.15 V of back bias left the switches unable to carry the sink's current, and the
   hysteresis fell to 0.094 mV at ss, 1.9 V and 0 C. The wells are on the switches' own inputs.

Low-threshold steering pfets drew other dies
   0.42/0.35 um low-threshold pfets also removed the chatter, but the threshold bench then read
   sample 13 4.16 mV off at ss_cold and 70 C. The low-threshold model takes the seeded random
   draws in another count, so every later device, bias_gen among them, drew another die
   (ibias_mon 7.014 against 7.710 uA at bias code 7). Standard pfets keep every die, and the
   trips of the 20 samples moved by at most 0.0094 mV at tt, ss_cold and ff_hot.

Chain time-out with the package
   In the clean-clone run of commit e199ba1 the chain at tt and at ss_cold passed its bench's
   40-minute limit while a crossings run shared the machine. Behind the package it took 33 to
   38 minutes a corner on an otherwise idle machine (commit 6b264ca), so the limit is now 55
   minutes, and the chain's cost stays held by its MOSFET-point row.

Merged extraction
-----------------

Trim failed on the first merged netlist
   The first merged bb_pair kept Magic's substrate node VSUBS, which in an n-well cell with
   no substrate tap holds only capacitors (0.67 pF from the well). The operating point failed
   on a singular matrix and fell back to a transient one, and the chain at tt ended with
   "the lowest threshold (code 63) is still above the target". The extraction step now ties
   VSUBS to node 0, the macro's ground, and the trim finds code 19 again.

Chain count with the merged core
   signoff's per-finger extraction gave the chain 206 MOSFETs and 2.17e8 to 2.37e8
   MOSFET-points (clean-clone CI of commit 6b264ca). With the core cells merged (rf_fet 8 to
   2 devices, det_pair 6 to 2, bb_pair 20 to 2) the chain at tt has 176 MOSFETs, 1.106e6
   accepted points and 1.95e8 MOSFET-points, with 0 bit errors and 519 uW, in 2028 s
   (``signoff sim`` on commit 658708c, before the deep n-well). bb_offset on 100 samples of
   the merged bb_pair reads 0.372 mV (0.477 mV on 20) against 0.327 mV (0.238 mV) per
   finger, in a copy of ``signoff/bb_pair.toml`` that names the merged netlist. A sigma from
   100 samples has a standard error of about 7 %.

Whole run with the merged core
   The clean-clone ``.ci/run`` of commit 8fd6b6c, with the configurations side by side, took 36
   minutes and 197 core-minutes. The chain had 173 MOSFETs and cost 1.83e8 to 1.99e8
   MOSFET-points in 1685 to 1836 s a corner, and every row of ``signoff/jorwen.toml`` was met.
   ``make crossings`` on the design of commit 8d332e0 met every row and budget at the six
   crossings.

Trailing comments on extracted capacitors
   Once rf_fet sat in a deep n-well, Magic wrote its well-to-substrate capacitor with a
   trailing ``$ **FLOATING``, which the name cleaning turned into stray tokens. Inline
   comments are now dropped before a line is read.

RF ground
---------

Bodies on vss_rf to 20 GHz
   The bias copy, the cascode diodes and the pull-downs of rf_stage now have their bodies on
   vss_rf, as they will sit in rf_fet's isolated p-well when rf_stage is drawn. With no path
   between the grounds, that gave a mu of 0.998 at 19 GHz at ss_hot (``rf_stab``), not the
   0.75 that an earlier comment gave. With the deep n-well's path in place, mu is 1.0032 or
   more to 20 GHz at every corner, and at most 0.007 lower in band than before the move. The
   lowest figure to 20 GHz falls at the end of the sweep, so mu is still falling there.

Baseband headroom
-----------------

Pair in triode when hot
   On the real bias generator the trimmed tail current rises about 12 % from 27 to 70 C, and
   the trim holds it at 10 uA even at the high resistor corner, while the supply adds only
   about 2.6 %. The loads' drop then met the pair's source, which falls as |Vth| falls when
   hot: the least drain-source voltage was 0.038 V at ff, 1.9 V, 70 C, high passives, and
   0.036 V on the worst of 20 samples at ss there (``bb_ac``, which now runs on the trimmed
   bias generator with the DAC and comparator as loads). Each load is now tapped at 0.68 of its
   length, two 1 MOhm resistors average the taps, and two degenerated nfet bleeds on that mean
   sink current from both outputs once their common mode nears 1 V when hot. They see the mean
   alone, so the differential gain loses only 0.3 dB. The least drain-source voltage is now
   0.263 V at that crossing and at least 0.244 V on the worst of 20 samples (commit d845bd0),
   and 0.277 V or more at every crossing of ``make crossings``.

Lower loads alone
   Lower loads left the gain at 20.0 dB at ss, 1.7 V, 0 C, low passives with 0.17 V of headroom,
   and the comparator's tail then had about 45 mV at the outputs' 0.67 V there.

Pair's well on vdd
   The body effect gave 60 to 120 mV more headroom but widened the DAC step's spread to 4.5 to
   5 %, so the well stays on the tail.

Bleeds too large
   Bleeds of 256 and 128 um2 slowed the sense node, and dout gave three edges at a falling trip
   at tt, 1.9 V and 0 C. The 64 um2 bleeds hold one edge there.

DAC step over the corners
   Most of the step's spread came from the 2 um test switches' on-resistance against the DAC
   bench's 100 kOhm input stand-in, about 2 %, more than from the tail's supply dependence.
   The test switches are now single 32/0.5 um nfets, since the tester holds both pins near
   0.55 V, and the pfet halves and their inverter are gone. With the unit mirror's diode at 57 1/2
   fingers the step is 0.1982 mV at ss_hot and at most 0.1970 mV elsewhere (``cmp_dc``).

Threshold drift on one sample
   On the merged design (commit 8d332e0) threshold_temperature read 0.689 mV on sample 15 at tt
   and 70 C, and at most 0.267 mV on the other 119 readings. The baseband outputs of that die
   moved by under 1 mV between 27 and 70 C at a fixed input, so the pair was not the cause. The
   log of trial 26 showed that ngspice's operating point had failed and fallen back to a
   transient one, which starts the die as from power-up. The comparator's hold timer then
   held dout low through the whole 2 us trial, and the search read a 0 above the trip. The
   tester now reads ngspice's "Transient op started" line and runs such a trial again with its
   start level held for 30 us, past the 20 us hold, before the ramp. The same holds for the
   current trial. On 20 samples at tt and 70 C the worst error is now 0.142 mV, with sample
   15's trial 26 run again that way (``signoff sim threshold --corner tt --at temp=70
   --samples 20``).


Correlator
----------

Hold repair ran out of buffers
   The first constraint set a clock uncertainty of 2 ns without naming setup, so it applied to
   hold too. After the clock tree every register-to-register path missed hold by up to 1.9 ns,
   and the flow stopped with RSZ-0060 after inserting 101 hold buffers. The uncertainty now
   applies to setup only. The flow then inserts 25 buffers for its 0.1 ns hold margin, and the
   worst hold slack is 0.103 ns at the fast corner with a 5 % derate.

Power over budget without activity
   OpenSTA's default activities gave 10.8 uW at tt and 2.0 MHz, with 4.7 uW in logic that
   toggles once a bit in the real design. The flow now records the activity of a gate-level
   run of the testbench's sampling cases at the nominal clock and reads it into the power
   report, which gives 5.69 uW at tt.

Slow edges clocked the correlator twice
   adc_bridge gives an unknown level while its input lies between the thresholds at 30 % and
   70 % of vdd, and Verilog counts both the step from 0 to x and the step from x to 1 as a
   rising edge. A clock ramp of 100 ns gave two rising edges in a small Icarus module under
   d_cosim. The shim ``correlator_cosim`` now holds the last defined level of each input.

Cosimulated module without a time scale
   A module compiled with no ```timescale`` ran under d_cosim in units of 1 s, and its
   outputs never followed its inputs within the transient. The shim sets 1 ns.

An input that never changes stayed unknown under d_cosim
   The shim took an input's level only when the input vector changed, and d_cosim hands the
   levels at time zero to Icarus before that block waits for a change. In a die with en high
   from the start, en stayed unknown in the correlator, which held its reset, and clk_mon never
   moved with the oscillator running. The shim's block is now an always_latch, which also runs at
   time zero.


Oscillator
----------

The figures below come from ``signoff sim signoff/jorwen.toml osc`` on the schematic, with the
reference sunk by a copy of bias_gen's sink mirror and clk into 20 fF.

============= ========= ========= ========= ======= ========= ========= ============ =========
Corner        Code 0    Code 16   Code 31   Nominal Step max  Step min  Current      Start-up
============= ========= ========= ========= ======= ========= ========= ============ =========
tt            1.358 MHz 1.988 MHz 2.792 MHz 16      2.95 %    1.12 %    3.43 µA      0.85 µs
ss_cold       1.076 MHz 1.581 MHz 2.194 MHz 27      2.87 %    1.78 %    3.28 µA      0.96 µs
ff_hot        1.763 MHz 2.554 MHz 3.603 MHz 6       3.03 %    -0.89 %   3.73 µA      0.77 µs
============= ========= ========= ========= ======= ========= ========= ============ =========

With corr_en low the oscillator draws 0.9 to 1.5 nA, and 1.7 to 2.3 nA once the sink stops
with corr_en high, with clk low in both cases. One low clk phase lasts 70 ns at tt, 89 ns at
ss_cold and 57 ns at ff_hot.

Crossings with the 27 °C code held
   The code nearest 2.0 MHz was found at 27 °C and 1.8 V for each process and passive corner
   and held at 0 and 70 °C and 1.7 and 1.9 V (``--at temp=0,70 --at vdd=1.7,1.9``, run once
   outside CI). The worst error is -1.84 % (tt, 70 °C, 1.7 V), against 5 % allowed.

   ============ ==== ========== ========== ========== ========== =========== ==========
   Process      Code 0 °C 1.7 V 0 °C 1.9 V 70 °C 1.7 V 70 °C 1.9 V Steps       Least clk low
   ============ ==== ========== ========== ========== ========== =========== ==========
   tt           16   -1.22 %    +0.13 %    -1.84 %    -1.45 %    0.59–3.03 % 68 ns
   ss, high RC  27   -0.73 %    +1.41 %    -0.97 %    -0.15 %    1.66–3.08 % 83 ns
   ff, low RC   5    -1.39 %    -0.61 %    -1.78 %    -1.55 %    -0.99–3.06 % 54 ns
   ============ ==== ========== ========== ========== ========== =========== ==========

Ramp tripped late
   With the threshold diode the size of the comparing nfet, the ramp ran 45 mV past the string's
   0.355 V before clk fell, because the ramp current itself passes the comparing nfet and fades
   as it nears cut-off. The frequency then fell 2.4 % from 27 to 70 °C, which is the resistor's
   +0.05 %/K and the growing overshoot. The diode is now 16 times wider, so the trip falls
   below the string's voltage by a Vgs difference that grows with temperature, and the
   frequency moved by -0.1 and -0.2 % at 0 and 70 °C at tt.

Ideal sink in the bench
   An ideal 1 µA sink pulled ib_osc below ground once corr_en opened the input switch, turned
   the switch on again and left 3.8 µA flowing. The bench now sinks through a copy of bias_gen's
   nfet mirror, which stops at 0 V as the real one does.

Off current at ff_hot
   The input switch at 1/1 µm leaked 9 nA at ff_hot, and the diode and both mirrors copied it
   into 28 nA. At 0.42/4 µm the oscillator draws 1.5 nA off there.

Trim range short at ss and 1.7 V
   Code 31 reaches 2.194 MHz at ss, high passives, 1.7 V, at both 0 and 70 °C, 0.9 % short of
   the 2.2145 MHz (2.0 MHz plus 7.5 % and 3 %) that the wake bench's move of the code needs.
   The code range is 2.04 to 2.06 to 1 over the corners, against about 2.07 to 1 from the
   passives' spread alone, because 3 % steps and a capacitor ratio joining two linear halves
   allow at most about 2.13 to 1, and the fixed reset delay of about 95 ns dilutes the ratio.
   This is not fixed yet.

Junction of the two halves
   The step from code 15 to 16 is 1.1 % at tt, 2.8 % at ss_cold and -0.9 % at ff_hot. Code 15
   is the large capacitor with the short string and code 16 the reverse, so the step depends on
   the ratio of the shortest period to the time of one string unit, and the comparator's Vgs
   offset and the logic delays, which do not follow R·C, move that ratio by about 2 units over
   the corners. A spread of 3.6 % does not fit the 3 % window, so osc_step and osc_monotonic
   stand in signoff/pending. Putting the temperature compensation in the mirror ratio instead
   of a Vgs offset, or a larger string voltage per unit, are the fixes to try next.

Bias generator
   bias_gen gained the 1 µA sink for ib_osc as the last device of bias_body. At tt,
   bias_loop read -8.804 dB before and after, bias_dc 10.013 µA at best code 10 before and
   after, and startup 1.558 µs enable settling and 7.42 nA standby before, 1.558 µs and
   7.42 nA after.

The oscillator in the macro's transient
   The macro is not yet built with the oscillator in it. A trial of the whole die at tt, with
   the oscillator added to the top cell, corr_en raised at 0.5 µs and the correlator held in
   reset, was run once outside CI to size the wake-pattern benches. At a 20 ns step and
   trtol 7 its periods ranged from 422 to 690 ns over 40 µs, and each accepted point cost
   about 24 ms against the usual 2 ms, because the keeper latch and the ramp's comparing nfet
   switch within one step and Newton iterations fail there. At a 2 ns step the periods held
   503 ± 0.5 ns, at about 510 points and 0.9 s of one thread for each microsecond. Every bench
   that runs the macro with corr_en high must therefore hold a step of about 2 ns, which adds
   about 40,000 points to the chain (about 3 %, over the chain's count of MOSFET-points at
   ss_cold) and makes a wake bench of 700 µs take about 11 minutes a corner. The oscillator's
   switching nodes, or the cases' length, must come down before the mode goes into the chain.

The oscillator at a coarse step
   ``python3 -m jorwen.osc_coarse`` runs the osc bench's circuit at code 16 directly in ngspice
   at ``tran 20n 40u 0 20n`` and trtol 7, and prints the spread of the periods about their mean,
   the accepted points per microsecond and the Newton iterations per point. On today's
   schematic the periods spread by -35 to +52 % at tt, -49 to +80 % at ss (high passives,
   1.7 V, 0 °C) and -11 to +30 % at ff (low passives, 1.9 V, 70 °C), at 63 to 86 points and
   6.0 to 9.7 iterations a point. At a 2 ns step the spread at tt is -0.13 to +0.16 % at
   2.6 iterations a point.

   Two causes were found in the saved waveforms. The reset pulse is a runt, because clk rises
   as soon as the ramp is partly discharged and dly then turns back just below the trip of the
   reset inverter, so the ramp starts each cycle anywhere from -0.29 to +0.14 V. The ramp's
   discharge through the reset switch also has a time constant of about 2 ns, and the
   trapezoidal rule at a 20 ns step carries a wrong capacitor current past the release.

   A trial, not committed, put 98 fF from cmp to dly (which holds the reset inverter's input
   low after cmp falls, so the pulse is full), 18 kΩ of res_high_po in series with the reset
   switch (a time constant of 12 to 20 ns), a 200 fF delay capacitor and a reset inverter
   with its trip near 0.65 vdd. The spread fell to -2.5 to +2.6 % at tt, -2.2 to +2.2 % at ss
   and -3.2 to +3.3 % at ff, at 4.2 to 6.2 iterations a point, which is still five times the
   ±0.5 % needed. The period also grew from 511 to 731 ns at tt, because the 1 µA ramp
   current must charge the coupling capacitor before clk falls, and that delay follows the
   reference current and vdd rather than R·C. The schematic is therefore unchanged, and
   osc_step and osc_monotonic keep their rows in signoff/pending. A topology whose reset
   does not race the comparator, such as two capacitors that charge in turn, is the next
   step to try.

   A second attempt kept the comparator and tried six reset delays, each with a res_high_po
   resistor in series with the reset switch. They were run at tt only, the first four with
   ``python3 -m jorwen.osc_coarse`` and the rest with a copy of its deck that also saved the
   ramp. The ramp column times the period at the ramp's 0.3 V crossing, where the ramp is
   linear.

   ================================================ ========== ================ ==============
   Reset delay                                      Period     Spread at clk    Spread at ramp
   ================================================ ========== ================ ==============
   10 kΩ series, 50 fF from rst back to dly         613 ns     -13.7 to +5.5 %  not saved
   second RC stage before the inverter, 10 kΩ       513 ns     -46.4 to +9.3 %  -42 to +57 %
   second RC stage, longer, 20 kΩ                   584 ns     -5.8 to +4.8 %   -7.6 to +4.8 %
   both RC stages longer, 30 kΩ                     585 ns     -8.9 to +9.0 %   not saved
   second RC stage, 30 kΩ, slow reset inverter      587 ns     -45.8 to +10.3 % -10 to +53 %
   both RC stages longer, 40 kΩ, slow inverter      656 ns     -13.5 to +10.0 % -14 to +11 %
   ================================================ ========== ================ ==============

   None comes near ±0.5 %, and the first four cost 4.7 to 6.2 iterations a point. The trials
   point to the step control rather than to the delay. At trtol 7 ngspice does not shorten the step
   ahead of the reset, so the rise of rst, the discharge, the comparator's release and the
   rise of clk all fall within one or two 20 ns steps. The step that spans the rising clk
   edge is 8 to 20 ns long, so linear interpolation alone can misplace the measured edge by up
   to half a step, about ±2 % of the period. The ramp's own crossings spread almost as much,
   so the oscillator's timing moves as well, not only its measurement. None of these resets can be
   timed to ±0.5 % at this step, because every node that sets the next edge would have to
   move over several steps, and that includes the clk edge that the correlator takes. The schematic is unchanged. Until a topology that the step control
   resolves is found, the macro's benches must hold a 2 ns step while corr_en is high.

Correlator time reversal under d_cosim
   In the same trial with the correlator under Icarus, ngspice rejected a few timesteps after
   d_cosim had run the correlator to their end, and the shim reported a time reversal of about
   1.6 ns two to five times in each run of 40 to 100 µs. d_cosim has no way to take a step
   back. In 40 µs clk_mon still counted exactly 16 clocks in each of its periods, but a bench
   that relies on the correlator's timing must count these reports and treat any lost clock as
   a failure.
