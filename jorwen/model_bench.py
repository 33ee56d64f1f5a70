"""Model bench: block figures at the row's corner, then the model's error rate."""

import csv
import math
import os
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from jorwen import bits, model
from jorwen.benches import (DRIFT_WINDOW_MV, HYSTERESIS_WINDOW_MV, environment, figure, report,
                            trimmed_die)
from jorwen.die import CARRIER_HZ, ROOT
from jorwen.figures import read_figures
from jorwen.trim import TrimError

SAVES = ["xdut.xdet.d_rf", "rf_load", "xdut.outp", "xdut.outn", "xdut.ib_det", "xdut.ib_cm", "xdut.ib_bb"]
BIAS_LINES = ["ib_det", "ib_cm", "ib_bb"]

# detector staircase, as fractions of the -40 dBm carrier at rf_load
STAIRCASE = [0.4, 0.8, 1.6]
LEAD = 0.1e-6
DWELL = 0.9e-6
DECAY = 0.8e-6
AVERAGE = 0.05e-6
# two windows after the carrier stops, for the decay's time constant
DECAY_WINDOWS = {"decay_early": (0.10e-6, 0.15e-6), "decay_late": (0.70e-6, 0.75e-6)}

# CW transient of the whole macro
CW_STOP = 0.9e-6
CW_WINDOW = 0.1e-6
CYCLE_STEPS = 24

# small-signal sweeps
BASEBAND_SWEEP = "dec 20 1k 100meg"
NOISE_SWEEP = "dec 20 1k 100meg"

def read_printed(text, names):
    """The named figures that an ngspice run printed; each one must be there."""
    try:
        found = read_figures(text)
    except ValueError as error:
        raise TrimError(str(error)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError("ngspice printed no " + ", ".join(missing))
    return {name: found[name] for name in names}


# Macro die: trim, trips, small signal, CW, noise

def small_signal(die, text):
    outcome = die.session.run_analysis(text)
    if not outcome["ok"]:
        raise TrimError(f"'{text}' failed: {' | '.join(outcome['errors'])[:300]}")
    return outcome


def rf_gains(die):
    """Port EMF to the detector's drain and to rf_load at the carrier."""
    die.session.command("alter @vrfac[acmag] = 1")
    small_signal(die, f"ac lin 1 {CARRIER_HZ:.6e} {CARRIER_HZ:.6e}")
    drain = abs(die.session.complex_vector("xdut.xdet.d_rf")[0])
    load = abs(die.session.complex_vector("rf_load")[0])
    die.session.command("alter @vrfac[acmag] = 0")
    return drain, load


def baseband_response(die):
    """Gain from the pair's gates to the outputs, driven through the test pins."""
    die.set_pin("test_en", 1)
    for source, phase in (("vtp", 0), ("vtn", 180)):
        die.session.command(f"alter @{source}[acmag] = 0.5")
        die.session.command(f"alter @{source}[acphase] = {phase}")
    small_signal(die, f"ac {BASEBAND_SWEEP}")
    frequency = np.real(die.session.complex_vector("frequency"))
    gates = die.session.complex_vector("xdut.ref") - die.session.complex_vector("xdut.det")
    outputs = die.session.complex_vector("xdut.outp") - die.session.complex_vector("xdut.outn")
    for source in ("vtp", "vtn"):
        die.session.command(f"alter @{source}[acmag] = 0")
    die.set_pin("test_en", 0)
    return pole_of(frequency, np.abs(outputs / gates))


def pole_of(frequency, gain):
    """Low-frequency gain and the -3 dB frequency, interpolated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(frequency) < 2 or not np.all(np.isfinite(gain)) or gain[0] <= 0:
        raise TrimError("no baseband gain to read")
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise TrimError("the baseband gain has no -3 dB point in the sweep")
    index = below[0]
    level = math.log(gain[0] / math.sqrt(2))
    fraction = (level - math.log(gain[index - 1])) / (math.log(gain[index]) - math.log(gain[index - 1]))
    pole = math.exp(math.log(frequency[index - 1])
                    + fraction * (math.log(frequency[index]) - math.log(frequency[index - 1])))
    return float(gain[0]), pole


def cw_detected(die, emf_peak, temperature):
    """ref - det of the whole macro at a fixed step, averaged over the end of a CW burst."""
    die.set_carrier(emf_peak, [(0.0, 0.0), (1e-9, 1.0), (1.0, 1.0)])
    step = 1 / CARRIER_HZ / CYCLE_STEPS
    started = clock.time()
    trial = die.tran(CW_STOP, step=step, max_step=step)
    if not trial.ok or len(trial.time) < 2 or trial.time[-1] < CW_STOP * (1 - 1e-6):
        raise TrimError(f"CW transient failed: {' | '.join(trial.errors)[:300]}")
    if abs(trial.temperature - temperature) > 0.01:
        raise TrimError(f"CW transient ran at {trial.temperature} C, not {temperature} C")
    report(f"CW transient: {len(trial.time)} points in {clock.time() - started:.0f} s")
    die.set_carrier(0.0, [(0.0, 0.0), (1.0, 0.0)])
    return bits.window_mean(trial.time, trial.vectors["gate_diff"], CW_STOP - CW_WINDOW, CW_STOP) \
        - float(trial.vectors["gate_diff"][0])


def bias_levels(die):
    """The bias lines that the detector bench takes from the trimmed die, in volts."""
    small_signal(die, "op")
    levels = {}
    for line in BIAS_LINES:
        values = die.session.vector(f"xdut.{line}")
        if len(values) != 1 or not math.isfinite(values[0]):
            raise TrimError(f"no operating point for {line}")
        levels[line] = float(values[0])
    return levels


def noise_estimate(die):
    """Output noise of the baseband, 1 kHz to 100 MHz, at the operating point with no carrier.

    ngspice runs no noise analysis on KLU and saves no noise data under the die's save list, so
    the solver and the list are changed first, and the noise runs last on the die.
    """
    die.session.command("option sparse")
    die.session.command("save all")
    die.session.command("alter @vrfac[acmag] = 1")
    small_signal(die, f"noise v(xdut.outp, xdut.outn) vrfac {NOISE_SWEEP}")
    values = die.session.command("print onoise_total")
    return read_printed("\n".join(line.removeprefix("stdout ") for line in values),
                        ["onoise_total"])["onoise_total"]


# Detector bench

def detector_deck(setting, load_amplitude, levels):
    step = 1 / CARRIER_HZ / CYCLE_STEPS
    points = ["0 0", f"{LEAD:.4e} 0"]
    moment = LEAD
    for fraction in STAIRCASE:
        points.append(f"{moment + 1e-9:.4e} {fraction * load_amplitude:.6e}")
        moment += DWELL
        points.append(f"{moment:.4e} {fraction * load_amplitude:.6e}")
    points.append(f"{moment + 1e-9:.4e} 0")
    stop = moment + DECAY
    measures = [f"meas tran base avg vd from={LEAD - AVERAGE:.4e} to={LEAD:.4e}"]
    for index in range(len(STAIRCASE)):
        end = LEAD + (index + 1) * DWELL
        measures.append(f"meas tran level{index} avg vd from={end - AVERAGE:.4e} to={end:.4e}")
    for name, (start, end) in DECAY_WINDOWS.items():
        measures.append(f"meas tran {name} avg vd from={moment + start:.4e} to={moment + end:.4e}")
    prints = " ".join([f"level{index}" for index in range(len(STAIRCASE))] + ["base"]
                      + list(DECAY_WINDOWS))
    return [
        "* Detector on its baseband load, for the model",
        f".include {setting['header']}",
        f".include {setting['netlist']}",
        f".include {ROOT / 'spice' / 'detector.spice'}",
        f".include {ROOT / 'spice' / 'bb_amp.spice'}",
        "",
        "* bias lines held where the bias generator holds them on the trimmed die",
        f"vbias_det ib_det 0 dc {levels['ib_det']:.6f}",
        f"vbias_cm ib_cm 0 dc {levels['ib_cm']:.6f}",
        f"vbias_bb ib_bb 0 dc {levels['ib_bb']:.6f}",
        "",
        "xdet rf_load det ref ib_det ib_cm en test_en vdd 0 detector",
        "xbb ref det test_p test_n outp outn ib_bb en test_en vdd 0 bb_amp",
        "coutp outp 0 30f",
        "coutn outn 0 30f",
        "",
        f"vdd vdd 0 dc {setting['vdd']}",
        f"ven en_d 0 dc {setting['vdd']}",
        "ren en_d en 1k",
        "vtest test_d 0 dc 0",
        "rtest test_d test_en 1k",
        "vtp test_p 0 dc 0.55",
        "vtn test_n 0 dc 0.55",
        "",
        "* tank stand-in at rf_load",
        f"vload rf_load_d 0 dc {setting['vdd']} ac 1",
        f"bload rf_load 0 v = v(rf_load_d) + v(amp) * sin({2 * math.pi * CARRIER_HZ:.10e} * time)",
        f"vamp amp 0 pwl({' '.join(points)})",
        ".options klu",
        "",
        ".control",
        f"ac lin 1 {CARRIER_HZ:.6e} {CARRIER_HZ:.6e}",
        "let coupling = mag(v(xdet.d_rf))",
        "print coupling",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "let vd = v(ref) - v(det)",
        *measures,
        f"print {prints}",
        ".endc",
        ".end",
    ]


def decay_constant(early, late):
    """Time constant of a single-pole decay from its means over the two decay windows."""
    (early_start, early_end), (late_start, late_end) = DECAY_WINDOWS.values()
    if not (early > late > 0):
        raise TrimError(f"ref - det does not decay after the carrier ({early:.4g} V, then {late:.4g} V)")
    spacing = 0.5 * (late_start + late_end) - 0.5 * (early_start + early_end)
    return spacing / math.log(early / late)


def detector_curve(setting, load_amplitude, levels):
    """Fit the detector's curve against the drain amplitude, and its time constant."""
    # Give the batch run the settings that the die's session uses.
    (setting["folder"] / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n")
    deck = setting["folder"] / "detector.sp"
    deck.write_text("\n".join(detector_deck(setting, load_amplitude, levels)) + "\n")
    started = clock.time()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=setting["folder"],
                            capture_output=True, text=True)
    (setting["folder"] / "detector.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrimError(f"detector bench failed with status {result.returncode}")
    names = ["coupling", "base"] + list(DECAY_WINDOWS) + [f"level{index}" for index in range(len(STAIRCASE))]
    printed = read_printed(result.stdout, names)
    report(f"detector bench: {clock.time() - started:.0f} s")
    tau = decay_constant(printed["decay_early"] - printed["base"], printed["decay_late"] - printed["base"])
    ends = [printed[f"level{index}"] - printed["base"] for index in range(len(STAIRCASE))]
    levels = model.settled_levels(ends, DWELL, tau)
    drains = [printed["coupling"] * fraction * load_amplitude for fraction in STAIRCASE]
    k2, k4 = model.fit_detector(drains, levels)
    for drain, level in zip(drains, levels):
        report(f"  drain {drain * 1e3:.2f} mV: ref - det settles at {level * 1e3:.3f} mV")
    return k2, k4, tau, printed["coupling"]


# Bench

def write_curve(path, blocks):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["power_dbm", "drain_mv", "detected_mv", "ber"])
        for power in model.CURVE_DBM:
            drain = model.drain_amplitude(blocks, power)
            outcome = model.bit_error_rate(blocks, power)
            writer.writerow([power, f"{drain * 1e3:.4f}", f"{outcome.level * 1e3:.4f}",
                             f"{outcome.ber:.4e}"])


def run(setting):
    started = clock.time()

    # trimmed die and its trips at the corner
    die, tester, result = trimmed_die(setting, SAVES)
    rising = tester.measure_rising_trip(result.threshold_mv, DRIFT_WINDOW_MV)
    falling = tester.measure_falling_trip(rising, HYSTERESIS_WINDOW_MV)
    report(f"trips at the corner: rising {tester.describe(rising)}, falling {tester.describe(falling)}")
    die.set_pin("test_en", 0)

    # RF stage and baseband
    drain_gain, load_gain = rf_gains(die)
    bb_gain, bb_pole = baseband_response(die)
    levels = bias_levels(die)
    report(f"RF gain {20 * math.log10(drain_gain):.2f} dB to the drain, baseband "
           f"{20 * math.log10(bb_gain):.2f} dB with its pole at {bb_pole / 1e3:.0f} kHz")

    # transistors at -40 dBm, then the noise
    emf = model.port_emf(-40.0)
    transistor_v = cw_detected(die, emf, setting["temperature"])
    noise_out = noise_estimate(die)

    # detector on its own bench
    k2, k4, tau, coupling = detector_curve(setting, load_gain * emf, levels)

    blocks = model.Blocks(rf_gain=drain_gain, k2=k2, k4=k4, tau_det=tau, bb_gain=bb_gain,
                          bb_pole=bb_pole, noise=noise_out / bb_gain, rising=rising.gate_mv * 1e-3,
                          hysteresis=(rising.gate_mv - falling.gate_mv) * 1e-3)
    drain = model.drain_amplitude(blocks, -40.0)
    settled = model.detector_output(blocks, drain)
    model_v = model.burst_mean(settled, tau, CW_STOP - CW_WINDOW, CW_STOP)
    agreement = abs(20 * math.log10(model_v / transistor_v)) if transistor_v > 0 else math.inf
    at40 = model.bit_error_rate(blocks, -40.0)
    at45 = model.bit_error_rate(blocks, -45.0)
    sensitivity = model.sensitivity(blocks)
    write_curve(Path("model_curve.csv"), blocks)

    figure("thr_code", result.thr_code)
    figure("bias_code", result.bias_code)
    figure("rising_mv", rising.gate_mv)
    figure("hysteresis_mv", blocks.hysteresis * 1e3)
    figure("gate_line_v", levels["ib_det"])
    figure("vcm_v", levels["ib_cm"])
    figure("rf_gain_db", 20 * math.log10(drain_gain))
    figure("drain_mv", drain * 1e3)
    figure("coupling", coupling)
    figure("det_k2_per_v", k2)
    figure("det_k4_per_v3", k4)
    figure("decay_us", tau * 1e6)
    figure("bb_gain_db", 20 * math.log10(bb_gain))
    figure("bb_pole_khz", bb_pole / 1e3)
    report("noise_uv is an estimate from .noise, which sees no carrier")
    figure("noise_uv", blocks.noise * 1e6)
    figure("model_settled_mv", settled * 1e3)
    figure("model_detected_mv", model_v * 1e3)
    figure("cw_detected_mv", transistor_v * 1e3)
    figure("agreement_db", agreement)
    figure("worst_rising_mv", at40.rising * 1e3)
    figure("one_margin_sigma", at40.one_margin / blocks.noise)
    figure("zero_margin_sigma", at40.zero_margin / blocks.noise)
    figure("ber", at40.ber)
    figure("ber_45dbm", at45.ber)
    if sensitivity is None:
        report(f"sensitivity: the error rate exceeds {model.SENSITIVITY_BER} up to "
               f"{model.SENSITIVITY_RANGE_DBM[1]} dBm")
    else:
        figure("sensitivity_dbm", sensitivity)
    figure("model_seconds", clock.time() - started)


def main():
    setting = environment()
    os.chdir(setting["folder"])
    try:
        run(setting)
    # A block figure that a measurement or the model cannot read is a ValueError.
    except (TrimError, ValueError) as error:
        print(f"model: FAILED: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
