# Jorwen

Jorwen is a 2.45 GHz on-off-keyed wake-up receiver macro for SKY130. A sensor-node
microcontroller sleeps until Jorwen recovers a neighbour's 250 kb/s call at -40 dBm from a
50 Ω port, within 900 µW from a 1.7 to 1.9 V supply over 0 to 70 °C. Its detector is a cold
FET: the carrier drives the drain of an nfet_01v8_lvt that has no drain bias, with its gate
held near threshold at nanoamps, and a matched replica sets the reference. A production
procedure in Python trims the comparator threshold and the bias current through pins.

```
 port ─ Lm ─ rf_in ─ Cb ─ M1/M2 cascode ─ rf_load ─ Ld ─ vdd          (Lm, Ld off-core, Q 8)
                           (own ground pin vss_rf)
                                            │ Cc
                                  v_cm ─ Rd ─ MD ─ det ─┐
                                  v_cm ─ Rd ─ MR ─ ref ─┤  test_p, test_n (test mode)
                                                        ▼
                                      bb_amp (pfet pair, poly loads, pole)
                                                        │ outp, outn ◄── thr_dac (thr0..thr5)
                                           comparator (hysteresis, hold) ─► dout
            bias_gen (beta multiplier, start-up, bias0..bias3, ready) feeds every block
```

The blocks, their pins, bias currents and supply currents are described in
[doc/blocks.rst](doc/blocks.rst). Every block is one file in `spice/`, on the kit's devices
only. The benches place the macro behind a package model (1 nH bonds on rf_in, rf_load and
vdd, 0.5 nH on each of the two ground pins) with the off-core coils Lm (11.5 nH) and Ld
(15.5 nH), all in `spice/offcore.spice`.

## Results

The figures below come from `.ci/run` (`make test`) in a clean clone of commit 1a6a265 on
2026-12-23, with an empty HOME and a copy of the shared documents beside it, on a machine with
no other work. It exited 0 in 44 minutes of wall time and 217 core-minutes of user CPU time
(`/usr/bin/time`, 13003 s) on 8 cores, against a budget of 60 minutes and 300 core-minutes,
with the four configurations run side by side. The run before it, of commit fa2568b (the same
circuits and benches, with other simulations sharing the machine), took 53 minutes and 251
core-minutes and gave the same figures as rounded here, but for the chain's seconds. `signoff run signoff/jorwen.toml`
met 51 of its 53 rows and ended SIGNOFF OPEN on three listed misses: the oscillator's largest
and smallest code steps at ff_hot, and the planted wide gate-bias diode against `ber`; the same
patch against `det_decay` and the planted logic fault were caught. rf_fet, det_pair and bb_pair ended SIGNOFF PASS. The three drawn cells are simulated
from their merged extraction, with capacitance only, and thr_dac, the comparator and bias_gen
from their schematics with junction areas and estimated wire loads, so signoff labels the
macro's rows "on the schematic". Each figure is the worst of its run, from the bench in the
first column. The limits are the specification's, or the project's own where marked.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| ook_typical, ook_corners: `chain.bit_errors` | 0 | 0 | 0 | 0 | 0 |
| power: `chain.supply_uw` (µW) | 519 | 458 | 564 | 585 | 900 at tt |
| `chain.rise_us`, `chain.fall_us` (µs) | 0.18, 0.54 | 0.17, 0.67 | 0.18, 0.68 | 0.19, 0.39 | (budget 2) |
| `chain.eye_margin_mv` (mV) | 2.16 | 2.15 | 2.21 | 2.18 | |
| `chain.lna_ua` (µA, trimmed bias) | 203.6 | 194.2 | 241.3 | 210.6 | |
| chain_cost: `chain.mosfet_points` (174 MOSFETs) | 1.92e8 | 2.00e8 | 1.90e8 | 1.84e8 | at most 2.2e8 (own row) |
| `chain.time_points` | 1.106e6 | 1.150e6 | 1.091e6 | 1.055e6 | |
| `chain.chain_seconds` (s, one thread) | 1891 | 1953 | 1803 | 1791 | recorded |
| s11: `s11.s11_db` (dB) | -17.5 | -13.9 | -13.9 | -18.8 | at most -7 |
| rf_stability: `rf_stab.mu_min`, 60 Ω of substrate | 1.023 | 1.013 | 1.011 | 1.026 | at least 1 |
| rf_stability_high: `rf_stab.mu_min_high`, 6.7 kΩ of substrate | 1.023 | 1.011 | 1.010 | 1.026 | at least 1 (own row) |
| bias_loop: `bias_loop.loop_gain_db` (dB) | -8.80 | -8.82 | -8.91 | -8.73 | at most -3 |
| startup_supply: `startup.supply_us` (µs) | 0 | 0 | 0 | 0 | at most 10 |
| startup_enable: `startup.enable_us` (µs) | 1.56 | 1.85 | 1.52 | 1.30 | at most 10 |
| startup_dout: `startup.dout_peak_v` (V) | 1.6e-6 | 2.8e-7 | 6.6e-7 | 3.7e-5 | at most 0.17 (own row) |
| standby_current: `startup.standby_ua` (µA) | 0.007 | 0.004 | 0.010 | 0.350 | at most 1 (own row) |
| det_decay: `det_cw.decay_us` (µs) | 0.245 | 0.261 | 0.290 | 0.230 | at most 0.3 (own row) |
| dac_step: `cmp_dc.step_mv` (mV) | 0.1952 | 0.1945 | 0.1982 | 0.1947 | at most 0.2 (own row) |
| dac_low, dac_high: `cmp_dc.dac_low_mv`, `dac_high_mv` (mV) | -6.16, 6.14 | -6.13, 6.12 | -6.26, 6.23 | -6.15, 6.12 | beyond ±6 (own rows) |
| cmp_hyst_min, cmp_hyst_max: `cmp_dc.hyst_*_mv` (mV) | 0.259, 0.260 | 0.246, 0.247 | 0.254, 0.255 | 0.268, 0.269 | 0.2 to 0.35 (own rows) |
| cmp_edges_min, cmp_edges_max: `cmp_dc.edges_*` | 1, 1 | 1, 1 | 1, 1 | 1, 1 | exactly 1 (own rows) |
| threshold_trimmed: `threshold.error_mv` at 27 °C, worst of 20 (mV) | 0.198 | 0.202 | | 0.205 | at most 0.5 |
| threshold_temperature: `threshold.error_mv` at 0 and 70 °C, worst of 40 (mV) | 0.255 | 0.267 | | 0.239 | at most 1.0 |
| threshold_untrimmed: `threshold.untrimmed_mv`, worst of 20 (mV) | 0.93 | 0.96 | | 0.89 | recorded |
| threshold_ss_1v9_70c: `threshold.error_mv` at 1.9 V and 70 °C, worst of 20 (mV) | | | 0.177 | | at most 0.5 (own row) |
| bias_trimmed: `bias.error_pct` (%) | 0.13 | 2.66 | | 1.80 | at most 5 |

At ff and 1.9 V and 0 °C, cmp_dc gives one edge at each crossing, a hysteresis of 0.265 to
0.266 mV and a DAC range of -6.04 to 6.02 mV, and at ss there a range of -6.08 to 6.05 mV. The
threshold rows run at tt, ss_cold and ff_hot only, as the locked rows say. Every reading of
threshold_temperature is within the plan's drift budget of 0.35 mV. The sample that read
0.689 mV at tt and 70 °C in earlier runs had a trim trial start from ngspice's transient
operating point, and now reads 0.142 mV, because the trim runs such a trial again past the
comparator's hold (see the design notes).
Before the drawn cells were merged, the chain had 206 MOSFETs and cost 2.17e8 to 2.37e8
MOSFET-points (clean-clone run of commit 6b264ca).

bias_gen's one new device, the oscillator's reference sink, makes the chain's 174 MOSFETs. The
oscillator is not yet placed in the macro, so the chain does not run it.

### Wake-pattern blocks

The oscillator (`spice/osc.spice`) and the correlator (`rtl/correlator.sv`) are built and
checked as blocks. Neither is instantiated in the macro yet, so the wake-pattern mode has no
row on the transistor macro. The `osc` bench runs the oscillator alone at the four corners on
a copy of bias_gen's 1 µA sink, with clk into 20 fF, and times 8 periods at every code. The
`logic` and `flow` benches have no corners and print their figures at tt. All figures come
from the same clean-clone run, the oscillator's on its schematic, with junction areas and no
extraction, and the correlator's from its RTL and its routed gate-level netlist.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit (own rows) |
|---|---|---|---|---|---|
| `osc.freq_mhz` at code 16 (MHz) | 1.988 | 1.581 | 1.574 | 2.554 | |
| `osc.code_nominal`, the code nearest 2.0 MHz | 16 | 27 | 27 | 6 | |
| osc_step: `osc.step_max_pct` (%) | 2.95 | 2.87 | 2.94 | 3.03 | at most 3 (listed) |
| osc_monotonic: `osc.step_min_pct` (%) | 1.12 | 1.78 | 1.76 | -0.89 | at least 0 (listed) |
| `osc.range_low_pct`, `osc.range_high_pct` (%) | -31.7, +40.5 | -31.9, +38.8 | -32.0, +39.4 | -31.0, +41.1 | beyond ±25 |
| `osc.current_ua` (µA), worst | | | | 3.73 | at most 5 |
| `osc.off_current_ua` (µA), worst | | | | 0.0015 | at most 0.01 |
| `osc.startup_us` (µs), worst | | | 1.05 | | at most 2 |

| Correlator figure (`logic`, `flow`) | Value | Limit (own rows) |
|---|---|---|
| RTL testbench failures and unknown outputs | 0, 0 | 0 |
| DRC and routing violations | 0, 0 | 0 |
| worst setup and hold slack, slow and fast libraries, 5 % derate, 4 MHz clock (ns) | 240.2, 0.103 | at least 0 |
| power at 2.0 MHz, typical library (µW) | 5.69 | at most 10 |
| standard cells (without taps and fill) | 164 | |
| gate-level testbench failures and unknown outputs | 0, 0 | 0 |

The planted fault `tests/faults/correlator_distance_lt.patch` (the distance compared with `<`
where `<=` is meant) fails 138 cases of the testbench and was caught.

The cells' own configurations judge one row each on the drawn cell alone, from signoff's
per-finger extraction, at tt (a mismatch row) or at the four corners, in the same run.

| Row | Figure | Worst | Where | Limit |
|---|---|---|---|---|
| rf_fet: pair_gm | `rf_fet_gm.gm_ms` (mS) | 2.732 | ff_hot | at least 2.7 |
| det_pair: det_offset | `det_match.offset_mv`, sigma of 100 samples (mV) | 1.583 | tt | at most 1.67 |
| bb_pair: bb_offset | `bb_offset.offset_mv`, sigma of 100 samples (mV) | 0.327 | tt | at most 0.5 |
| bb_pair: bb_offset_20 | the same on 20 samples (mV) | 0.238 | tt | at most 0.5 |

On the merged bb_pair, the same bench gave 0.372 mV on 100 samples and 0.477 mV on 20 (a
copy of `signoff/bb_pair.toml` that names the merged netlist, outside CI).

Capacitance is the only parasitic extracted. With resistance extracted as well (a private run
at tt on an earlier design, not in CI), the gain from the matched port voltage to rf_load fell
from 23.1 to 21.9 dB, 1.1 dB of it in the 12 µm poly gates of rf_fet.

Rows that are not met or not built yet are listed in `signoff/pending`.

## Model

The Python model (`jorwen/model.py`) follows the carrier through the blocks with the symbols
of the datasheet, and the `model` bench (`python3 -m jorwen.model_bench`) takes every block
figure at the row's corner from the same netlists that the rows judge, drawn cells merged.
On one trimmed die it measures the rising trip and the hysteresis at the corner, the RF gain
from the port EMF to the detector's drain (AC, with the off-core network), the baseband gain and
pole (AC through the test pins), the noise at the baseband outputs (`.noise` at the operating
point with no carrier, an estimate) and ref − det of the whole macro after a CW burst at
-40 dBm with a fixed step of 1/24 of the carrier cycle. A second deck fits the detector's curve
and its decay on the detector's own baseband load. The error rate is taken over the 19 bits of
the pattern with the residue of the bits before each one, at the worst of both edges of the
trimmed window (2.5 ± 1.0 mV) and the measured trip. The figures come from the same
clean-clone run.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| ber: `model.ber` at -40 dBm | below 1e-12 | below 1e-12 | below 1e-12 | below 1e-12 | at most 1e-3 |
| ber_45dbm: `model.ber_45dbm` (stretch) | 0.43 | below 1e-12 | below 1e-12 | 0.47 | 1e-3, gates nothing |
| model_agreement: `model.agreement_db` (dB) | 0.20 | 0.03 | 0.12 | 0.40 | at most 1.5 |
| `model.sensitivity_dbm` at a rate of 1e-3 (dBm) | -44.53 | -45.46 | -45.34 | -43.15 | |
| `model.noise_uv` at the baseband input (µV rms, estimate) | 31.5 | 28.6 | 32.0 | 35.1 | |
| `model.zero_margin_sigma`, `model.one_margin_sigma` | 39.7, 263 | 44.1, 365 | 38.8, 319 | 35.5, 164 | |
| `model.decay_us` (µs) | 0.27 | 0.29 | 0.31 | 0.24 | |
| `model.bb_gain_db`, `model.bb_pole_khz` | 22.8, 764 | 22.9, 661 | 24.1, 648 | 22.5, 902 | |

The planted fault `tests/faults/det_coupling_cap_short.patch` moves `model.ber`, and the
clean-clone run caught it. The wide gate-bias diode of `tests/faults/det_bias_diode_wide.patch`
no longer moves `ber` at 0.6 µA of gate bias and is a listed miss there, and the same patch is
caught by `det_decay`. The -45 dBm row misses at tt and ff_hot, where the model's ref − det is
under the 2.5 ± 1.0 mV window's upper edge.

With BSIM4's transient non-quasi-static mode set on MD and MR, `det_cw` reads 4.6 to 6.9 dB more
detected amplitude ([doc/nqs_check.rst](doc/nqs_check.rst)). Every row uses the quasi-static
figure, the lower one, and the datasheet gives the difference as the model's uncertainty.

## Layout

The core cells are drawn by the Magic scripts in `layout/` from the kit's device generators, and
`make layout` writes them to `build/layout/`. Every cell is DRC clean in the kit's KLayout deck
and in Magic's full rules, and matches its schematic in LVS (Magic and netgen), in its own
configuration `signoff/CELL.toml`, which simulates signoff's per-finger extraction. The macro's
benches simulate the merged extraction that `make extract` writes to `build/extract/`: each
group of parallel fingers is one device with `m` and `mult` equal to its finger count and the
summed junction areas, and shorted dummies are dropped. The figures come from the clean-clone
run of commit 8fd6b6c.

| Cell | Size (µm) | Area (µm²) | Devices per finger | Devices merged | Wiring capacitance (fF) | Picture |
|---|---|---|---|---|---|---|
| rf_fet | 10.15 × 17.6 | 178.6 | 8 | 2 | 61.1 | [doc/layout_rf_fet.png](doc/layout_rf_fet.png) |
| det_pair | 18.22 × 9.62 | 175.3 | 6 | 2 | 17.9 | [doc/layout_det_pair.png](doc/layout_det_pair.png) |
| bb_pair | 17.93 × 299.73 | 5374.2 | 20 | 2 | 1312.4 | [doc/layout_bb_pair.png](doc/layout_bb_pair.png) (centre of the array) |

![rf_fet](doc/layout_rf_fet.png) ![det_pair](doc/layout_det_pair.png) ![bb_pair, centre of the array](doc/layout_bb_pair.png)

rf_fet holds M1 as 4 fingers of 12/0.15 µm and M2 as 4 fingers of 6/0.15 µm, each device in
its own ring, with the gates contacted at both ends, all in a p-well isolated by a 9.35 × 16.8 µm
deep n-well whose n-well ring is the pin dnw (tied to vdd in rf_stage). Its p-well is tapped to
vss_rf, so LVS keeps vss_rf a net apart from the substrate. det_pair interdigitates MD and MR
(2 fingers of 7.2/1.8 µm each) as D R R D about one centroid, with a grounded dummy at each end.
bb_pair is a two-dimensional common-centroid array, ABBAABBA over BAABBAAB, of 144/0.5 µm
fingers with their gates strapped at both ends, a dummy at each row end and an n-tap guard ring
on the pair's well. Its outline is 16.7 to 1, chosen when every drawn finger was a device in
the chain. With the merged extraction a finger no longer costs simulation time, so the array
can be redrawn nearer square.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V and ground |
| vss_rf | supply | ground of the RF stage, on a bond of its own; tie it to vss on the board, not on the die |
| rf_in | analog input | RF input from the off-core L-match, DC-blocked on the core |
| rf_load | analog | cascode drain of the RF stage, to the off-core load coil |
| en | digital input | 1 turns the receiver on; 0 turns every block off and holds dout low |
| test_en | digital input | 1 connects the baseband inputs to test_p and test_n, turns the detectors off and enables ibias_mon |
| test_p, test_n | analog input | DC test input, driven by the tester about the nominal v_cm of 0.55 V |
| thr0 to thr5 | digital input | threshold code, thr5 most significant; a higher code gives a lower threshold |
| bias0 to bias3 | digital input | bias trim code, bias3 most significant; a higher code gives more current |
| ibias_mon | analog output | 10 µA copy of the reference current in test mode, into a pin held at 0.9 V |
| dout | digital output | recovered data, high while the carrier is on |

After en rises, or after a 10 µs supply ramp with en high, dout is held low until the bias
generator reports its current settled and for a hold time after that, while the detector and
baseband settle. On a 1 ms supply ramp with en high, dout went high with no carrier while vdd
was still below 1.7 V (a transient of the macro outside CI at tt, ss_hot and ff_hot), so raise
en only once vdd is within 1.7 to 1.9 V.

## Production trim

The trim runs at 27 °C and 1.8 V, in one shared-library ngspice session for each die. Code pins
are bench sources changed with `alter`, so the die keeps its mismatch between trials.

1. With no RF and test_en high, the tester drives the 2.5 mV target across the test pins and
   finds the threshold code by bisection. Each trial starts 2 mV below the target and ramps up.
2. The tester holds ibias_mon at 0.9 V and keeps the bias code nearest 10.0 µA.
3. The threshold search is repeated with the bias code held.
4. The trimmed threshold and current are measured with both codes held, and a trim table
   `trim_table.csv` is written with the codes, the measured values and the status.

The tester reads only dout, the level that it drives across test_p and test_n, and the current
into ibias_mon. The threshold is the driven differential level at which dout toggles, taken as
the middle of the last bisection bracket of 0.01 mV. The benches also print ref − det at the
baseband pair's gates beside it as a cross-check (`threshold.gate_mv`), which agreed with the
pin level within about 20 µV in the threshold runs.

A trial counts only when ngspice reports no error, the analysis ran at 27 °C, a new plot was
made and its time vector reaches the stop time. dout reads 0 below 10 % of vdd and 1 above
90 %. A die whose verified threshold is more than 0.5 mV or whose current is more than 5 % off
target fails, and gets no table.

    python3 -m jorwen.trim --corner tt --out build/trim

## Using the repository

You need the `signoff` command, the project's sign-off tool, on the PATH, with ngspice 45 and
its shared library, and the SKY130 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, trims one die and runs the chain at typical, and prints the codes and the recovered bits (about 30 minutes) |
| `make test` | what CI runs: the unit tests, then `signoff run` on every configuration in `signoff/` side by side (each log in `build/runs/`), then `signoff/pending` |
| `signoff sim signoff/jorwen.toml BENCH --corner tt` | one bench at one corner while designing |
| `make layout` | draws rf_fet, det_pair and bb_pair with Magic into `build/layout/` (`make test` does this first) |
| `make extract` | extracts the drawn cells with Magic, merges their parallel fingers into `build/extract/CELL.spice`, checks them against the per-finger netlist, and writes the device map and `probes.inc` that the benches read |
| `make pictures` | redraws the layout pictures `doc/layout_*.png` with KLayout |
| `make step-check` | compares the chain's time-step setting with fixed steps and writes [doc/step_check.rst](doc/step_check.rst) (about 7 minutes) |
| `make crossings` | runs each block's bench at the crossings of the supply, temperature and passive ranges, four at a time by default (`CROSSINGS_JOBS`), and writes [doc/crossings.rst](doc/crossings.rst) (about 20 minutes with `CROSSINGS_JOBS=5`) |
| `make chain-mismatch` | runs the chain on three fixed mismatch seeds at tt and at ss_cold and writes [doc/chain_mismatch.rst](doc/chain_mismatch.rst) (about 30 minutes on 8 cores) |
| `make bias-shift` | records the trip before and after the bias trim on the 20 samples at ss_cold and ff_hot in [doc/bias_shift.rst](doc/bias_shift.rst) |
| `make overload` | runs the chain at -30, -20 and -10 dBm at tt, ss_cold and ff_hot, and at -40 dBm at tt, and writes [doc/overload.rst](doc/overload.rst) (about 100 minutes on 4 cores) |
| `make block-currents` | reads every block's supply current at tt and ff_hot and writes [doc/block_currents.rst](doc/block_currents.rst) |
| `make nqs-check` | records `det_cw` with and without the transient non-quasi-static mode on the detector pair in [doc/nqs_check.rst](doc/nqs_check.rst) |
| `make plots` | draws the datasheet's curves `doc/plot_*.png` from the runs under `build/` (installs matplotlib) |
| `make cosim` | compiles the correlator and its d_cosim shim with Icarus into `build/cosim/` (`make test` does this first) |
| `make cosim-check` | drives the d_cosim wrapper of the correlator with the chain's pattern in ngspice and prints when wake rose |
| `make logic` | runs the correlator's self-checking testbench and reset test under Icarus |
| `make flow` | takes the correlator through the OpenROAD flow into `build/flow/`, with its timing, power and gate-level testbench |

The records made by `make step-check`, `crossings`, `chain-mismatch`, `bias-shift`, `overload`,
`nqs-check` and `block-currents` are generated, committed, and never run in CI.

The benches are in `benches/`. The plain decks `s11`, `rf_gain` and `startup` instantiate the
macro from `benches/macro.inc`. The others (`rf_stab`, `bias_loop`, `bias_dc`, `bb_ac`, `cmp_dc`
and `det_cw`) hold one block, with bench currents in place of the bias generator. The command benches `chain`,
`threshold` and `bias` are `python3 -m jorwen.benches NAME`; each trims its die first, then
holds the codes and moves to the corner's supply and temperature. The `model` bench does the
same before it measures its block figures. The decks `rf_fet_gm`,
`det_match` and `bb_offset` hold one drawn cell each for its own configuration. The `osc` deck
holds the oscillator alone on a copy of bias_gen's sink. The command benches `logic` and `flow`
have no corners and hold the correlator's RTL and its routed netlist.

Further documents: [doc/datasheet.rst](doc/datasheet.rst) (the user guide, with the
electrical characteristics and curves), [doc/design_review.rst](doc/design_review.rst) (the review of the plan and
what covers each case) and [doc/design_notes.rst](doc/design_notes.rst) (failures met while
building and their fixes).
