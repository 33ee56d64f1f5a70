Blocks
======

Each block is one file in ``spice/`` whose main subcircuit carries the file's name.
``bias_gen.spice`` also holds the subcircuits of its trim resistors and core, and
``offcore.spice`` the package that ``offcore`` places. The leaf cells are listed in
``signoff/jorwen.toml``. The parents (``rf_stage``, ``detector``, ``bb_amp`` and
the top ``jorwen``) are included by the benches and never include a leaf file. The pin
order of every cell is given below.

Bias currents
-------------

The bias generator delivers every block's current on its own pin. A current
marked "sourced" flows out of ``bias_gen`` into the block, and a current marked
"sunk" flows out of the block into ``bias_gen``. The values are those of ``bias_dc``
at tt with the 10.0 µA reference at bias code 10, each pin held at its nominal level.

======== ========= ======== ================================================
Pin      Direction Current  Consumer
======== ========= ======== ================================================
ib_rf    sourced   23.5 µA  rf_stage, gate-bias copy of half an M1 finger
ib_det   sourced   0.60 µA  detector, gate-bias diode of MD and MR
ib_cm    sourced   1.0 µA   detector, v_cm generator
ib_bb    sunk      10.1 µA  bb_amp, tail mirror of the input pair
ib_dac   sunk      1.05 µA  thr_dac, unit current mirror
ib_cmp   sourced   1.0 µA   comparator, nfet diode of its tail and hysteresis sink
ib_osc   sunk      1.01 µA  osc, pfet diode of its threshold and ramp mirrors
======== ========= ======== ================================================

Supply current
--------------

``make block-currents`` reads each block's supply current from a 0 V source in its own
vdd line, with the macro enabled and idle at its nominal codes, and writes
`block_currents.rst <block_currents.rst>`_. A current sourced by the bias generator is
counted with the block that it feeds, and the RF stage's drain current through the
off-core load coil with the RF stage. The budgets are those of the plan at 1.8 V, typical.
The table is that of the design before the baseband's common-mode bleed and nfet test
switches, the steering pfets and the deep n-well, and was not rerun on them. The chain of the
clean-clone run of commit 8fd6b6c drew 519 µW at tt and 585 µW at ff_hot while receiving.

=============================================== ========= ========= ==========
Block                                           tt (µA)   ff_hot    Budget (µA)
=============================================== ========= ========= ==========
RF stage, with its bias copy and cascode diodes 232.0     280.2     230
Detector gate bias and v_cm                     1.6       2.1       5
Baseband amplifier                              29.7      39.2      40
Threshold DAC                                   2.2       3.0       10
Comparator and output                           5.9       7.9       15
Bias core, start-up and mirror overhead         14.2      18.7      25
Whole macro, receiving                          285.7     351.1     330
=============================================== ========= ========= ==========

At 1.8 V the macro idles at 514 µW at tt, and at 1.9 V at ff_hot at 667 µW, against the
plan's 594 and 750 µW. The RF stage is 2 µA over its block budget, 1.5 µA of it the DC
current of the load resistor. The stage is kept at 204 µA because the drawn pair's
transconductance has about 1 % to spare at ff_hot at that current.

Pins
----

============ ==================================================================
Cell         Pins, in order
============ ==================================================================
rf_fet       d g cg vss dnw
rf_stage     rf_in rf_load ib en vdd vss vss_rf
det_pair     d_rf d_ref det ref gate vss
detector     rf_load det ref ib_det ib_cm en test_en vdd vss
bb_pair      inp inn outp outn tail well
bb_amp       inp inn test_p test_n outp outn ib en test_en vdd vss
thr_dac      thr0 thr1 thr2 thr3 thr4 thr5 outp outn ib en vdd vss
comparator   inp inn dout ib en ready vdd vss
bias_gen     bias0 bias1 bias2 bias3 ibias_mon ready ib_rf ib_det ib_cm ib_bb
             ib_dac ib_cmp en test_en vdd vss ib_osc
osc          ib_osc osc0 osc1 osc2 osc3 osc4 corr_en clk vdd vss
package      rf_in_pin rf_load_pin supply ground rf_in rf_load vdd vss vss_rf
offcore      port coil supply ground rf_in rf_load vdd vss vss_rf
jorwen       vdd vss vss_rf rf_in rf_load en test_en test_p test_n thr0 thr1 thr2
             thr3 thr4 thr5 bias0 bias1 bias2 bias3 ibias_mon dout
============ ==================================================================

The RF stage returns its signal current on ``vss_rf``, a ground pin and bond of its own.
M1's source, the shunt match capacitor, the gate-bias copy, the cascode gate's diodes and
decoupling, the pull-downs and the shield of the rf_in pad sit on it, and so do the bodies of
M1, M2, the gate-bias copy, the cascode diodes and the pull-downs. rf_fet is drawn in a p-well
isolated by a deep n-well, whose n-well ring is its pin ``dnw``, tied to vdd in rf_stage, so
``vss_rf`` is a net of its own on the die. The other bodies, the rf_load pad's shield and the
stage's supply decoupling sit on ``vss``. On one shared ground bond of 0.5 nH the stage's
stability factor fell to 0.82 at 6 GHz.

The benches join the two grounds on the die as the layout leaves them (``die_ground`` in
``offcore.spice``): the kit's p-well to deep n-well diode from ``vss_rf`` to vdd and its deep
n-well to substrate diode, on the drawn areas, with the substrate's resistance to the taps of
``vss`` at a low estimate of 60 Ω and a high one of 6.7 kΩ. ``ground_estimate`` selects the
estimate, and every bench but ``rf_stab``, which runs both, takes the low one.

Oscillator
----------

``osc`` is a relaxation oscillator that gives the correlator its 2.0 MHz clock in the
wake-pattern mode. A mirror of the 1 µA that ``bias_gen`` sinks from ``ib_osc`` charges a MIM
capacitor, and the ramp is reset when it reaches the voltage that a second 1 µA mirror drops
across a string of res_high_po, the kind of the reference's own resistor. The ramp time is
then set by R·C and the mirror ratio alone, so the reference's drift with temperature cancels.
The ramp current flows through the comparing nfet, whose gate stands a diode drop above the
string. The diode and the comparing nfet see the same source voltage at the trip, so their
body effect cancels. The diode is 16 times wider, and the Vgs difference that this leaves grows
with temperature and cancels the resistor's +0.05 %/K.

A trip sets a keeper latch and drives clk low at once. The reset follows clk through an RC of
the same passive kinds, so clk stays low for about 70 ns at tt (57 ns at ff_hot, ``osc`` bench on
the schematic, clean-clone run of commit fa2568b) and the added
time tracks the passive corners. osc0 to osc3 short binary segments of the string's 15 units,
and osc4 removes 0.44 pF of the 1.12 pF timing capacitor, a capacitance ratio of about 1.6
that joins the two halves of the code range. With the fixed delays the frequency ratio between
codes 16 and 0 is 1.46 at tt. A higher code always gives a higher frequency.

With corr_en low, the series nfet opens the reference input, every mirror turns off, and the
keeper holds clk low with the ramp reset. The oscillator lands in the same state when
``bias_gen`` stops sinking with en low, whatever corr_en is. The cell has 17 MOSFETs, since the
chain's simulation cost counts every device, and the code switches are driven by the pins
directly.

========================= ============================== ===========================================
Devices                   Size                           Reason
========================= ============================== ===========================================
xm1, reference diode      pfet 2/4 µm, m=5               0.2 µA units, as in bias_gen's mirrors
xmen, input switch        nfet 0.42/4 µm                 its leakage sets the off current 3 times over
xmt, xmo, mirrors         pfet 2/4 µm, m=5 each          1 µA into the string and 1 µA into the ramp
xmd, threshold diode      nfet 4/2 µm, m=16              16 times xmc, for the temperature compensation
xmc, comparing nfet       nfet 4/2 µm                    cuts the ramp current off at the threshold
xmk, keeper               pfet 0.42/4 µm                 weak, so xmc overrides it after the reset
xi1p, xi1n, clk driver    pfet 1/0.5, nfet 1/0.5 µm      drives 20 fF, long against leakage at 0.35 V
xrd, xcd, reset delay     res_high_po 0.35/565 µm, 67 fF about 45 ns, sets the low clk phase
xi2p, xi2n, delay buffer  pfet 0.42/4, nfet 1/1 µm       trips near 0.35 vdd, small crossing current
xmr, ramp reset           nfet 1/0.15 µm                 empties 1.12 pF within the reset
xc1, xc2, timing          MIM 0.68 pF and 0.44 pF        0.44 pF switched by osc4
xs4, osc4 switch          pfet 2/0.15 µm                 returns xc2 to vdd, gate on osc4 directly
xrmin, string             res_high_po 0.69/874 µm        about 411 kΩ fixed part
xu*, 15 trim units        res_high_po 0.69/26 µm         about 12.2 kΩ each
xs0 to xs3, code shorts   nfet 2/0.15 µm                 at the grounded end, full gate drive
========================= ============================== ===========================================

Drawn cells
-----------

The three core cells are drawn by the Magic scripts in ``layout/`` and their schematics
follow the drawn fingers exactly. The macro's benches simulate them from a merged extraction
(``make extract``, into ``build/extract/``): Magic's capacitance-only extraction with each
group of parallel fingers written as one device with ``m`` and ``mult`` equal to the finger
count, the summed junction areas of each end shared over the fingers, and shorted dummies
dropped. ``mult`` keeps the kit's mismatch that of the whole group. The step also writes a map
from each schematic device to its merged device, and ``build/extract/probes.inc``, from which
the benches take the names of the devices that they shift. The cells' own configurations
judge signoff's per-finger extraction.

========== ================================================== ===================
Cell       Fingers                                            Matching
========== ================================================== ===================
rf_fet     M1 4 x 12/0.15 um, M2 4 x 6/0.15 um, deep n-well   none needed
det_pair   MD and MR 2 x 7.2/1.8 um each, one dummy at each   D R R D, mirrored
           end
bb_pair    2 rows of 8 x 144/0.5 um, 8 a side, one dummy at   ABBAABBA over
           each row end                                       BAABBAAB, n-tap
                                                              guard ring
========== ================================================== ===================

Signal levels
-------------

``v_cm`` is made in the detector and sits at 0.56 V at tt, 0.59 V at ss_cold and 0.51 V at
ff_hot (``det_cw``, schematic). The baseband
inputs ``inp`` (``ref``) and ``inn`` (``det``) rest at ``v_cm``, and the
amplifier must work for a common mode from 0.4 to 0.75 V. The detected amplitude
``ref - det`` is positive while the carrier is on. The baseband outputs satisfy
``outp - outn = A (inp - inn)``, and ``dout`` is high while ``outp - outn``
is above the comparator's trip point. Logic pins are 1.8 V CMOS and active high.

Correlator
----------

The wake-pattern correlator is synthesisable SystemVerilog (``rtl/correlator.sv``), built by
the kit's stock OpenROAD flow on sky130_fd_sc_hd (``flow/run_flow.sh``). It samples ``dout``
once a bit, shifts the samples into a 16-bit register and compares the register with the
pattern pins after every sample. ``wake`` rises on the first sample, from the 16th after the
reset on, after which at most ``err0 + 2·err1`` bits differ, and it stays high until the
reset.

========= ========= ===========================================================
Pin       Direction Function
========= ========= ===========================================================
clk       input     2.0 MHz clock from the oscillator, 8 clocks a bit
en        input     receiver enable; low asserts the reset at once
corr_en   input     wake-pattern mode; low asserts the reset at once
test_en   input     test mode; with corr_en high, clk_mon runs
dout      input     comparator output, asynchronous to clk
pat[15:0] input     pattern, pat[15] sent first; static while corr_en is high
err[1:0]  input     number of bits that may differ; static while corr_en is high
wake      output    pattern found, held until the reset
clk_mon   output    clk divided by 16 while test_en is high, else low
========= ========= ===========================================================

The reset is released through two flip-flops, and ``dout`` passes a two-flop synchroniser.
The sampler restarts its count at every edge of the synchronised ``dout``. The first sample
is taken 5 clocks after a rising edge and 2 clocks after a falling edge, because the falling
edge lags by the detector's pulse stretch of 0.4 to 1.2 µs. Later samples follow every 8
clocks, and with no edge the sampler free-runs. An edge on the clock of a due sample restarts
the count and the sample is not taken. This samples the pattern's runs of up to four bits
correctly for a clock error of ±7.5 %.

The flow constrains ``clk`` at 4 MHz. ``dout``, the enables and the static pins are false
paths, and so are both outputs, which are read asynchronously. Timing is signed off on the
routed design at ss, 100 °C, 1.60 V and at ff, −40 °C, 1.95 V, each loaded alone, with a
5 % derate.

The results below come from the ``flow`` bench (``signoff sim signoff/jorwen.toml flow``, and
the worst slacks, power and counts again from the clean-clone run of commit fa2568b).

================================ ==================
Result (flow bench)              Value
================================ ==================
Cells, physical-only cells aside 164
Cell area                        2176 µm²
Worst setup slack, slow / fast   240.2 / 245.8 ns
Worst hold slack, slow / fast    0.186 / 0.103 ns
Power at 2.0 MHz, tt             5.69 µW
DRC and routing violations       0 and 0
Gate-level testbench             0 failures, 0 unknown
================================ ==================

The power is read with the activity of a gate-level run of the testbench's sampling cases at
the nominal clock. The flow also writes ``6_final_pwr.v``, the netlist with power pins that
the macro's LVS takes.

You run the RTL testbench with ``make logic`` and the flow with its gate-level testbench with
``make flow``. In the analog benches the correlator is the subcircuit ``correlator`` of
``spice/correlator_cosim.spice``, which runs the RTL in ngspice's d_cosim under Icarus.
``make cosim`` compiles it into ``build/cosim/``, and ``make cosim-check`` runs
``benches/cosim_check.sp``, in which ``wake`` rises at 86.51 µs, 2.51 µs after the start of
the pattern's last bit, and stays low with the complement on the pattern pins. Note that
ngspice sets trtol to 1 for a deck with XSPICE devices unless ``.options xtrtol`` is given.
