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

The RF stage moved onto its package, the detector and baseband pairs were redrawn and the
comparator changed after the tables further below were made. The clean-clone `.ci/run` of
commit 6b264ca (empty HOME, shared documents beside it) gave these figures for that design,
drawn cells extracted. It took 43 minutes of wall time and 226 core-minutes of user CPU time
(`/usr/bin/time`, 13548 s) on 8 cores, against a budget of 240. It failed three rows:
threshold_temperature (1.60 mV on one mismatch sample at ss_cold and 70 °C, since traced to the
comparator's steering dummies, which were removed in commit e199ba1), and chain_cost and
dac_step, which are listed in `signoff/pending`. The clean-clone run of commit e199ba1, with
the dummies removed, met threshold_temperature and every other row that it measured, but the
chain at tt and ss_cold passed the bench's 40-minute limit while a crossings run shared the
machine (45.6 minutes of wall time, 236 core-minutes). The chain's limit is now 55 minutes a
corner, and the design as submitted has not had a whole clean-clone run.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| ook_typical, ook_corners: `chain.bit_errors` | 0 | 0 | 0 | 0 | 0 |
| power: `chain.supply_uw` (µW) | 519 | 458 | 564 | 585 | 900 at tt |
| chain_cost: `chain.mosfet_points` (206 MOSFETs) | 2.28e8 | 2.37e8 | 2.26e8 | 2.17e8 | at most 2.2e8 (own row, listed) |
| `chain.chain_seconds` (s, one thread) | 2209 | 2284 | 2142 | 1980 | recorded |
| s11: `s11.s11_db` (dB) | -17.6 | -13.9 | -13.9 | -18.8 | at most -7 |
| `s11.supply_ua`, idle at bias code 10 (µA) | 285.7 | 240.8 | 297.0 | 351.1 | (plan 330 at tt) |
| det_offset, bb_offset, bb_offset_20 (cells' own rows, mV) | 1.583, 0.327, 0.238 | | | | 1.67, 0.5, 0.5 |

Every other row of `signoff/jorwen.toml` was met in that run. The tables below are those of
commit 740afd5, the design before these changes.

The figures below come from `.ci/run` (`make test`) in a clean clone of commit 740afd5 on
2026-12-22, with an empty HOME and a copy of the shared documents beside it. `signoff run
signoff/jorwen.toml` ended SIGNOFF PASS, with every row met and both planted faults caught.
rf_fet ended SIGNOFF PASS, and det_pair and bb_pair SIGNOFF OPEN on their listed rows. Each figure is the worst
value of its run, from the bench named in the last column. The three drawn cells (rf_fet,
det_pair and bb_pair) are simulated from their extracted netlists, with capacitance only, and
the rest of the macro from its schematic with junction areas and estimated wire loads between
blocks. The limits are the specification's. The four chain runs shared 8 cores with the 180
threshold runs. `s11` runs at the nominal bias code 10 without a trim, so its stage current
follows the corner (197 to 347 µA), while `chain` trims first. The threshold and bias rows run at
tt, ss_cold and ff_hot only, as the locked rows say.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Run |
|---|---|---|---|---|---|---|
| ook_typical, ook_corners: `chain.bit_errors` | 0 | 0 | 0 | 0 | 0 | `chain` |
| power: `chain.supply_uw` (µW) | 686 | 571 | 683 | 858 | 900 at tt | `chain` |
| `chain.rise_us`, `chain.fall_us` (µs) | 0.24, 0.80 | 0.26, 0.94 | 0.26, 0.85 | 0.23, 0.66 | (budget 2) | `chain` |
| `chain.eye_margin_mv` (mV) | 1.97 | 1.88 | 1.98 | 2.02 | | `chain` |
| `chain.lna_ua` (µA, trimmed bias) | 250 | 220 | 262 | 301 | (design 250 at 27 °C) | `chain` |
| `chain.detected_mv`, end of the first four 1s (mV) | 8.87 | 9.54 | 8.86 | 7.97 | | `chain` |
| `chain.chain_seconds` (s, one thread) | 1652 | 1637 | 1593 | 1566 | (budget 1620, listed) | `chain` |
| s11: `s11.s11_db` (dB) | -20.0 | -15.6 | -15.4 | -20.0 | at most -7 | `s11` |
| rf_stability: `rf_stab.mu_min` | 1.031 | 1.027 | 1.026 | 1.036 | at least 1 | `rf_stab` |
| bias_loop: `bias_loop.loop_gain_db` (dB) | -8.80 | -8.82 | -8.91 | -8.73 | at most -3 | `bias_loop` |
| startup_supply: `startup.supply_us` (µs) | 0 | 0.33 | 0 | 0 | at most 10 | `startup` |
| startup_enable: `startup.enable_us` (µs) | 2.34 | 2.77 | 2.42 | 1.93 | at most 10 | `startup` |
| startup_dout: `startup.dout_peak_v` (V) | 5e-7 | 3e-7 | 7e-7 | 4e-5 | under 0.17 (own row) | `startup` |
| `startup.dout_ramp_peak_v` (V, during the ramp) | 0.051 | 0.004 | 0.034 | 0.291 | recorded | `startup` |
| threshold_trimmed: `threshold.error_mv` at 27 °C, worst of 20 | 0.18 | 0.15 | | 0.19 | at most 0.5 | `threshold` |
| threshold_temperature: `threshold.error_mv` at 0 and 70 °C, worst of 40 | 0.21 | 0.23 | | 0.27 | at most 1.0 | `threshold` |
| threshold_untrimmed: `threshold.untrimmed_mv`, worst of 20 | 1.36 | 1.39 | | 1.31 | recorded | `threshold` |
| bias_trimmed: `bias.error_pct` (%) | 0.13 | 2.66 | | 1.80 | at most 5 | `bias` |

The cells' own configurations judge one row each on the drawn cell alone, from its extracted
netlist at tt (a mismatch row) or at the four corners.

| Row | Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|---|
| rf_fet: pair_gm | `rf_fet_gm.gm_ms` (mS) | 3.51 | 3.81 | 3.43 | 3.24 | at least 2.7 |
| det_pair: det_offset | `det_match.offset_mv`, sigma of 100 samples (mV) | 2.71 | | | | at most 1.67 (missed, listed) |
| bb_pair: bb_offset | `bb_offset.offset_mv`, sigma of 100 samples (mV) | 0.451 | | | | at most 0.5 |
| bb_pair: bb_offset_20 | the same on 20 samples (mV) | 0.511 | | | | at most 0.5 (missed, listed) |

The whole `.ci/run` took 31 minutes of wall time and 171 core-minutes of user CPU time on 8
cores (`/usr/bin/time`, 10235 s), against a budget of 180 core-minutes. The chain runs took
107 of those, the 180 threshold runs 35, and the model bench about 10 at the four corners and
as much again under its planted fault. The same work has run at different speeds on this
machine: the clean-clone runs of commits 371627f and cac8572 gave the same figures in 153 and
149 core-minutes, with the chain at 1538 to 1666 s and 1319 to 1441 s a corner. A machine of 2
cores was not tried. From the CPU time of the slowest run it should take about 90 minutes
there, within CI's 120.

Capacitance is the only parasitic extracted. With resistance extracted as well (a private run
at tt, not in CI), the gain from the matched port voltage to rf_load fell from 23.1 to 21.9 dB,
1.1 dB of it in the 12 µm poly gates of rf_fet, so the detector sees about 1.2 dB less carrier
than the rows assume.

Rows that are not met or not built yet are listed in `signoff/pending`.

## Model

The Python model (`jorwen/model.py`) follows the carrier through the blocks with the symbols
of the datasheet, and the `model` bench (`python3 -m jorwen.model_bench`) takes every block
figure at the row's corner from the same netlists that the rows judge, drawn cells extracted.
On one trimmed die it measures the rising trip and the hysteresis at the corner, the RF gain
from the port EMF to the detector's drain (AC, with the off-core network), the baseband gain and
pole (AC through the test pins), the noise at the baseband outputs (`.noise` at the operating
point with no carrier, an estimate) and ref − det of the whole macro after a CW burst at
-40 dBm with a fixed step of 1/24 of the carrier cycle. A second deck fits the detector's curve
and its decay on the detector's own baseband load. The error rate is taken over the 19 bits of
the pattern with the residue of the bits before each one, at the worst of both edges of the
trimmed window (2.5 ± 1.0 mV) and the measured trip.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| ber: `model.ber` at -40 dBm | 1.8e-211 | 6.5e-253 | 3.8e-204 | 3.6e-173 | at most 1e-3 |
| ber_45dbm: `model.ber_45dbm` (stretch) | 0.158 | 1.1e-19 | 0.157 | 0.474 | 1e-3, gates nothing |
| model_agreement: `model.agreement_db` (dB) | 0.032 | 0.011 | 0.007 | 0.078 | at most 1.5 |
| `model.sensitivity_dbm` at a rate of 1e-3 (dBm) | -44.74 | -45.26 | -44.84 | -44.12 | |
| `model.noise_uv` at the baseband input (µV rms, estimate) | 37.5 | 34.4 | 38.5 | 41.1 | |
| `model.zero_margin_sigma`, `model.one_margin_sigma` | 31.0, 236 | 33.9, 291 | 30.4, 239 | 28.0, 184 | |
| `model.decay_us` (µs) | 0.41 | 0.44 | 0.41 | 0.38 | |

These come from the same clean-clone run, and `signoff sim signoff/jorwen.toml model` at each
corner on commit b464a87 gave the same figures. The
planted fault `tests/faults/det_bias_diode_wide.patch` draws the detector's gate-bias diode ten
times too wide; on the patched copy the decay grew from 0.41 to 2.5 µs at tt and `model.ber`
read 0.16 to 0.21 at the four corners (`signoff run --only faults` in a clean clone, stopped
after its patched runs). The clean-clone run caught it. The -45 dBm row lacks 0.88 dB of input power at ff_hot, 0.26 dB at tt
and 0.16 dB at ss_hot: the model's ref − det there is 2.96, 3.40 and 3.48 mV against the
window's upper edge of 3.5 mV.

With BSIM4's transient non-quasi-static mode set on MD and MR, `det_cw` reads 4.6 to 6.9 dB more
detected amplitude ([doc/nqs_check.rst](doc/nqs_check.rst)). Every row uses the quasi-static
figure, the lower one, and the datasheet gives the difference as the model's uncertainty.

## Layout

The core cells are drawn by the Magic scripts in `layout/` from the kit's device generators, and
`make layout` writes them to `build/layout/`. Every cell is DRC clean in the kit's KLayout deck
and in Magic's full rules, and matches its schematic in LVS (Magic and netgen), in its own
configuration `signoff/CELL.toml`. The figures come from the same clean-clone run.

| Cell | Size (µm) | Extracted devices | Wiring capacitance (fF) | Picture |
|---|---|---|---|---|
| rf_fet | 6.54 × 13.99 | 8 | 22.6 | [doc/layout_rf_fet.png](doc/layout_rf_fet.png) |
| det_pair | 18.22 × 9.62 | 6 | 17.9 | [doc/layout_det_pair.png](doc/layout_det_pair.png) |
| bb_pair | 17.93 × 299.73 | 20 | 1312.4 | [doc/layout_bb_pair.png](doc/layout_bb_pair.png) (centre of the array) |

![rf_fet](doc/layout_rf_fet.png) ![det_pair](doc/layout_det_pair.png) ![bb_pair, centre of the array](doc/layout_bb_pair.png)

rf_fet holds M1 as 4 fingers of 12/0.15 µm and M2 as 4 fingers of 6/0.15 µm, each device in
its own substrate ring, with the gates contacted at both ends. det_pair interdigitates MD and MR
(2 fingers of 7.2/1.8 µm each) as D R R D about one centroid, with a grounded dummy at each end.
bb_pair is a two-dimensional common-centroid array, ABBAABBA over BAABBAAB, of 144/0.5 µm
fingers with their gates strapped at both ends, a dummy at each row end and an n-tap guard ring
on the pair's well. Its outline is 16.7 to 1. A 4 to 1 outline of the same gate area would need
about 19 fingers a side, 22 more devices in the extracted chain, which the chain's budget of
2.2e8 MOSFET-points does not allow.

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

After en rises or the supply ramps, dout is held low until the bias generator reports its
current settled and for about 16 µs after that, while the detector and baseband settle.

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
| `make test` | what CI runs: the unit tests, then `signoff run` on each configuration in `signoff/`, then `signoff/pending` |
| `signoff sim signoff/jorwen.toml BENCH --corner tt` | one bench at one corner while designing |
| `make layout` | draws rf_fet, det_pair and bb_pair with Magic into `build/layout/` (`make test` does this first) |
| `make pictures` | redraws the layout pictures `doc/layout_*.png` with KLayout |
| `make step-check` | compares the chain's time-step setting with fixed steps and writes [doc/step_check.rst](doc/step_check.rst) (about 7 minutes) |
| `make crossings` | runs each block's bench at the crossings of the supply, temperature and passive ranges and writes [doc/crossings.rst](doc/crossings.rst) |
| `make chain-mismatch` | runs the chain on three fixed mismatch seeds at tt and at ss_cold and writes [doc/chain_mismatch.rst](doc/chain_mismatch.rst) (about 30 minutes on 8 cores) |
| `make bias-shift` | records the trip before and after the bias trim on the 20 samples at ss_cold and ff_hot in [doc/bias_shift.rst](doc/bias_shift.rst) |
| `make overload` | runs the chain at -30, -20 and -10 dBm at tt, ss_cold and ff_hot, and at -40 dBm at tt, and writes [doc/overload.rst](doc/overload.rst) (about 100 minutes on 4 cores) |
| `make block-currents` | reads every block's supply current at tt and ff_hot and writes [doc/block_currents.rst](doc/block_currents.rst) |
| `make nqs-check` | records `det_cw` with and without the transient non-quasi-static mode on the detector pair in [doc/nqs_check.rst](doc/nqs_check.rst) |
| `make plots` | draws the datasheet's curves `doc/plot_*.png` from the runs under `build/` (installs matplotlib) |

The records made by `make step-check`, `crossings`, `chain-mismatch`, `bias-shift`, `overload`,
`nqs-check` and `block-currents` are generated, committed, and never run in CI.

The benches are in `benches/`. The plain decks `s11`, `rf_gain` and `startup` instantiate the
macro from `benches/macro.inc`. The others (`rf_stab`, `bias_loop`, `bias_dc`, `bb_ac`, `cmp_dc`
and `det_cw`) hold one block, with bench currents in place of the bias generator. The command benches `chain`,
`threshold` and `bias` are `python3 -m jorwen.benches NAME`; each trims its die first, then
holds the codes and moves to the corner's supply and temperature. The `model` bench does the
same before it measures its block figures. The decks `rf_fet_gm`,
`det_match` and `bb_offset` hold one drawn cell each for its own configuration.

Further documents: [doc/datasheet.rst](doc/datasheet.rst) (the user guide, with the
electrical characteristics and curves), [doc/design_review.rst](doc/design_review.rst) (the review of the plan and
what covers each case) and [doc/design_notes.rst](doc/design_notes.rst) (failures met while
building and their fixes).
