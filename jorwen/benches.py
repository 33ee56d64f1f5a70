"""Command benches: chain, threshold and bias, each trimming its die first."""

import math
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from jorwen import bits
from jorwen.die import NgspiceDie, die_deck
from jorwen.trim import (BIAS_START, STEP_MV, TARGET_MV, TRIM_SUPPLY, TRIM_TEMPERATURE, Tester,
                         TrimError, write_table)

PORT_EMF_PEAK = 6.32e-3  # -40 dBm available from 50 ohm
PORT_OHMS = 50.0
CHAIN_DBM = -40.0
NOMINAL_THR_CODE = 19
UNTRIMMED_WINDOW_MV = 1.6
UNTRIMMED_RESOLUTION_MV = 0.025
DRIFT_WINDOW_MV = 0.6
HYSTERESIS_WINDOW_MV = 1.0
CHAIN_LEAD = 1e-6
CHAIN_STEP = 20e-9
CHAIN_TRTOL = 3
WAVE_SPACING = 10e-9


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temperature": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "?"),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as error:
        raise SystemExit(f"not run by signoff: {error} is not set")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def open_die(setting, saves=()):
    log = (setting["folder"] / "ngspice.log").open("w")
    deck = die_deck([f".include {setting['header']}"], setting["netlist"], saves=saves)
    if setting["netlist"] is not None and not Path(setting["netlist"]).exists():
        raise TrimError(f"netlist {setting['netlist']} not found")
    (setting["folder"] / "die.sp").write_text("\n".join(deck) + "\n")
    started = clock.time()
    return NgspiceDie(deck, log=log,
                      progress=lambda text: report(f"  transient {text} after {clock.time() - started:.0f} s"))


def die_name(setting):
    return setting["corner"] + (f"_sample{setting['seed']}" if setting["seed"] else "")


def report(text):
    print(text, flush=True)


def move_to_corner(tester, setting):
    """Hold the trimmed codes and set the row's temperature and supply."""
    tester.set_conditions(setting["temperature"], setting["vdd"])
    report(f"codes held, now at {setting['temperature']} C and {setting['vdd']} V")


def threshold(setting):
    started = clock.time()
    die = open_die(setting)
    tester = Tester(die, report=report, probe_gates=True)
    name = die_name(setting)

    # untrimmed trip at the nominal codes
    tester.set_conditions(TRIM_TEMPERATURE, TRIM_SUPPLY)
    die.set_pin("en", 1)
    die.set_pin("test_en", 1)
    tester.set_bias_code(BIAS_START)
    tester.set_thr_code(NOMINAL_THR_CODE)
    untrimmed = tester.measure_rising_trip(TARGET_MV, UNTRIMMED_WINDOW_MV, UNTRIMMED_RESOLUTION_MV)
    report(f"untrimmed trip at codes {NOMINAL_THR_CODE}/{BIAS_START}: {tester.describe(untrimmed)}")

    # trim, with the code search starting where the untrimmed trip points
    hint = NOMINAL_THR_CODE + math.ceil((untrimmed.level_mv - TARGET_MV) / STEP_MV)
    result = tester.trim(name, thr_hint=hint)
    write_table(setting["folder"] / "trim_table.csv", [result])

    # trip at the row's temperature and supply
    move_to_corner(tester, setting)
    trip = tester.measure_rising_trip(result.threshold_mv, DRIFT_WINDOW_MV)
    report(f"trip at the corner {tester.describe(trip)}")

    figure("thr_code", result.thr_code)
    figure("bias_code", result.bias_code)
    figure("trimmed_mv", result.threshold_mv)
    figure("trimmed_gate_mv", result.threshold_gate_mv)
    figure("trip_mv", trip.level_mv)
    figure("gate_mv", trip.gate_mv)
    figure("untrimmed_mv", abs(untrimmed.level_mv - TARGET_MV))
    figure("error_mv", abs(trip.level_mv - TARGET_MV))
    figure("trials", tester.trials)
    figure("seconds", clock.time() - started)


def trimmed_die(setting, saves=()):
    """Trim a die at 27 C and 1.8 V, write its table, then move it to the row's corner."""
    die = open_die(setting, saves)
    tester = Tester(die, report=report, probe_gates=True)
    result = tester.trim(die_name(setting))
    write_table(setting["folder"] / "trim_table.csv", [result])
    move_to_corner(tester, setting)
    return die, tester, result


def bias(setting):
    die, tester, result = trimmed_die(setting)
    current = tester.current_trial()
    figure("bias_code", result.bias_code)
    figure("current_ua", current)
    figure("error_pct", abs(current - 10.0) / 10.0 * 100)


def chain_input():
    """Available input power in dBm and the port's peak EMF in volts."""
    text = os.environ.get("JORWEN_CHAIN_DBM")
    # Keep the rounded EMF when the variable is unset, so the CI run stays as it was.
    if text is None:
        return CHAIN_DBM, PORT_EMF_PEAK
    try:
        dbm = float(text)
    except ValueError:
        dbm = math.nan
    if not math.isfinite(dbm):
        raise TrimError(f"JORWEN_CHAIN_DBM={text!r} is not a power in dBm")
    return dbm, math.sqrt(8 * PORT_OHMS * 1e-3 * 10 ** (dbm / 10))


def write_wave(path, time, carrier, difference, dout):
    """Envelope, ref - det and dout for plotting, at most one row per WAVE_SPACING."""
    kept = bits.decimate(time, WAVE_SPACING)
    moments, levels = zip(*carrier)
    columns = np.column_stack([time[kept] * 1e6, np.interp(time[kept], moments, levels),
                               difference[kept] * 1e3, dout[kept]])
    np.savetxt(path, columns, fmt=["%.6f", "%.4f", "%.6g", "%.6g"], delimiter=",",
               header="time_us,envelope,ref_minus_det_mv,dout_v", comments="")


def chain(setting):
    started = clock.time()
    dbm, emf_peak = chain_input()
    die, tester, result = trimmed_die(setting)
    rising = tester.measure_rising_trip(result.threshold_mv, DRIFT_WINDOW_MV)
    falling = tester.measure_falling_trip(rising, HYSTERESIS_WINDOW_MV)
    report(f"trip points at the corner: rising {tester.describe(rising)}, "
           f"falling {tester.describe(falling)}")

    die.set_pin("test_en", 0)
    sent = bits.sent_bits()
    carrier = bits.envelope(sent, CHAIN_LEAD)
    die.set_carrier(emf_peak, carrier)
    stop = CHAIN_LEAD + len(sent) * bits.BIT_PERIOD
    report(f"pattern {''.join(map(str, sent))} at {dbm:g} dBm, {stop * 1e6:.0f} us of transient")
    # Let the truncation error set the step, so the carrier-off bits cost almost nothing.
    # trtol=3 takes about 10 points a carrier cycle and reads the detected amplitude of a 1.3 us
    # burst 6.6 to 6.9 % low against a fixed step of 1/48 of the cycle (make step-check), which is
    # on the safe side for bit errors.
    die.set_option(f"trtol={CHAIN_TRTOL}")
    sim_start = clock.time()
    trial = die.tran(stop, step=CHAIN_STEP, max_step=CHAIN_STEP, report_progress=True)
    if not trial.ok or len(trial.time) < 2 or trial.time[-1] < stop * (1 - 1e-6):
        raise TrimError(f"chain transient failed: {' | '.join(trial.errors)[:300]}")
    if abs(trial.temperature - setting["temperature"]) > 0.01:
        raise TrimError(f"chain ran at {trial.temperature} C, not {setting['temperature']} C")
    report(f"transient: {len(trial.time)} points in {clock.time() - sim_start:.0f} s")
    mosfets = die.mosfets()
    if mosfets <= 0:
        raise TrimError("the chain's inventory counts no MOSFET")

    time = trial.time
    write_wave(setting["folder"] / "chain_wave.csv", time, carrier, trial.vectors["gate_diff"],
               trial.vectors["dout"])
    decision = bits.decide(time, trial.vectors["dout"], setting["vdd"], CHAIN_LEAD, sent)
    report("sent     " + "".join(map(str, sent)))
    report("received " + "".join("x" if bit is None else str(bit) for bit in decision.received))
    # The eye is taken at the gates, so it is held against the trip points read there.
    margin = bits.eye_margin(time, trial.vectors["gate_diff"], CHAIN_LEAD, sent,
                             rising.gate_mv * 1e-3, falling.gate_mv * 1e-3)
    window = time >= CHAIN_LEAD
    supply_w = -np.trapezoid(trial.vectors["supply"][window] * setting["vdd"], time[window]) \
        / (time[-1] - CHAIN_LEAD)
    idle = (time >= CHAIN_LEAD * 0.5) & (time < CHAIN_LEAD + bits.IDLE_BEFORE * bits.BIT_PERIOD)
    lna = float(np.mean(trial.vectors["load_coil"][idle]))
    detected = bits.detected_level(time, trial.vectors["gate_diff"], CHAIN_LEAD, sent)
    carrier_current = bits.carrier_supply(time, trial.vectors["supply"], carrier)

    figure("input_dbm", dbm)
    figure("thr_code", result.thr_code)
    figure("bias_code", result.bias_code)
    figure("bit_errors", decision.errors)
    if math.isfinite(decision.rise_s) and math.isfinite(decision.fall_s):
        figure("rise_us", decision.rise_s * 1e6)
        figure("fall_us", decision.fall_s * 1e6)
    else:
        report("rise_us and fall_us: no carrier edge reached dout")
    figure("eye_margin_mv", margin * 1e3)
    figure("supply_uw", supply_w * 1e6)
    figure("lna_ua", lna * 1e6)
    figure("detected_mv", detected * 1e3)
    figure("carrier_supply_ua", carrier_current * 1e6)
    figure("time_points", len(time))
    figure("mosfets", mosfets)
    figure("mosfet_points", len(time) * mosfets)
    figure("chain_seconds", clock.time() - started)


BENCHES = {"chain": chain, "threshold": threshold, "bias": bias}


def run(name, setting):
    """Run one bench in its folder; a failed simulation or trim gives a non-zero status."""
    os.chdir(setting["folder"])
    try:
        BENCHES[name](setting)
    except TrimError as error:
        print(f"{name}: FAILED: {error}", flush=True)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m jorwen.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return run(argv[0], environment())


if __name__ == "__main__":
    sys.exit(main())
