# Jorwen

Jorwen is a 2.45 GHz on-off-keyed wake-up receiver macro for SKY130. A sensor-node
microcontroller sleeps until Jorwen recovers a neighbour's 250 kb/s call at -40 dBm from a
50 Ω port, within 900 µW from a 1.7 to 1.9 V supply over 0 to 70 °C. Its detector is a cold
FET: the carrier drives the drain of an nfet_01v8_lvt that has no drain bias, with its gate
held near threshold at nanoamps, and a matched replica sets the reference. A production
procedure in Python trims the comparator threshold and the bias current through pins.

```
 port ─ Lm ─ rf_in ─ Cb ─ M1/M2 cascode ─ rf_load ─ Ld ─ vdd          (Lm, Ld off-core, Q 8)
                                            │ Cc
                                  v_cm ─ Rd ─ MD ─ det ─┐
                                  v_cm ─ Rd ─ MR ─ ref ─┤  test_p, test_n (test mode)
                                                        ▼
                                      bb_amp (pfet pair, poly loads, pole)
                                                        │ outp, outn ◄── thr_dac (thr0..thr5)
                                           comparator (hysteresis, hold) ─► dout
            bias_gen (beta multiplier, start-up, bias0..bias3, ready) feeds every block
```

The blocks, their pins and bias currents are described in [doc/blocks.rst](doc/blocks.rst).
Every block is one SPICE subcircuit in `spice/`, on the kit's devices only.

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads,
because no layout has been drawn yet. The figures come from `make test` (`signoff run
signoff/jorwen.toml`, which ended SIGNOFF OPEN) in a clean clone on 2026-12-21, with the bench
named in the last column, and each is the worst value of its run. The limits are the
specification's. The four chain runs shared 8 cores with the 180 threshold samples, so their
times are upper bounds. `s11` runs at the nominal bias code 10 without a trim, so its stage
current follows the corner (201 to 332 µA), while `chain` trims first. The threshold and bias
rows run at tt, ss_cold and ff_hot only, as the locked rows say.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Run |
|---|---|---|---|---|---|---|
| ook_typical, ook_corners: `chain.bit_errors` | 0 | 0 | 0 | 0 | 0 | `chain` |
| power: `chain.supply_uw` (µW) | 599 | 501 | 600 | 725 | 900 at tt | `chain` |
| `chain.rise_us`, `chain.fall_us` (µs) | 0.19, 0.71 | 0.21, 0.80 | 0.22, 0.71 | 0.19, 0.58 | (budget 2) | `chain` |
| `chain.eye_margin_mv` (mV) | 2.04 | 2.00 | 2.09 | 2.06 | | `chain` |
| `chain.lna_ua` (µA, trimmed bias) | 251 | 223 | 267 | 287 | (design 250 at 27 °C) | `chain` |
| `chain.chain_seconds` (s, one thread) | 1518 | 1488 | 1530 | 1403 | (budget 600) | `chain` |
| s11: `s11.s11_db` (dB) | -19.7 | -16.1 | -15.9 | -18.7 | at most -7 | `s11` |
| rf_stability: `rf_stab.mu_min` | 1.031 | 1.028 | 1.027 | 1.036 | at least 1 | `rf_stab` |
| bias_loop: `bias_loop.loop_gain_db` (dB) | -8.80 | -8.82 | -8.91 | -8.73 | at most -3 | `bias_loop` |
| startup_supply: `startup.supply_us` (µs) | 0 | 0.01 | 0 | 0 | at most 10 | `startup` |
| startup_enable: `startup.enable_us` (µs) | 1.21 | 1.50 | 1.06 | 1.00 | at most 10 | `startup` |
| startup_dout: `startup.dout_peak_v` (V) | 2e-5 | 1e-5 | 1e-5 | 5e-5 | under 0.17 (own row) | `startup` |
| `startup.dout_ramp_peak_v` (V, during the ramp) | 0.051 | 0.004 | 0.034 | 0.291 | recorded | `startup` |
| threshold_trimmed: `threshold.error_mv` at 27 °C, worst of 20 | 0.28 | 0.27 | | 0.29 | at most 0.5 | `threshold` |
| threshold_temperature: `threshold.error_mv` at 0 and 70 °C, worst of 40 | 0.37 | 0.48 | | 0.38 | at most 1.0 | `threshold` |
| threshold_untrimmed: `threshold.untrimmed_mv`, worst of 20 | 0.96 | 1.00 | | 1.00 | recorded | `threshold` |
| bias_trimmed: `bias.error_pct` (%) | 0.13 | 2.66 | | 1.80 | at most 5 | `bias` |

Rows that are not met or not built yet are listed in `signoff/pending`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V and ground |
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

The records made by the last five targets are generated, committed, and never run in CI.

The benches are in `benches/`. The plain decks `s11`, `rf_gain` and `startup` instantiate the
macro from `benches/macro.inc`. The others (`rf_stab`, `bias_loop`, `bias_dc`, `bb_ac`, `cmp_dc`
and `det_cw`) hold one block, with bench currents in place of the bias generator. The command benches `chain`,
`threshold` and `bias` are `python3 -m jorwen.benches NAME`; each trims its die first, then
holds the codes and moves to the corner's supply and temperature.

Further documents: [doc/design_review.rst](doc/design_review.rst) (the review of the plan and
what covers each case) and [doc/design_notes.rst](doc/design_notes.rst) (failures met while
building and their fixes).
