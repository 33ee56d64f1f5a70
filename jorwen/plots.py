"""Datasheet plots from recorded runs."""

import argparse
import glob
import math
import re
import sys
from pathlib import Path

from jorwen.model import CURVE_DBM

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
PLOTS = ["s11", "threshold", "ber", "detected", "chain"]

S11_LIMIT_DB = -7
CARRIER_GHZ = 2.45
THRESHOLD_CORNER = "tt"
THRESHOLD_TEMPERATURES = [27, 0, 70]
THRESHOLD_SAMPLES = 20
TRIMMED_LIMIT_MV = 0.5
TEMPERATURE_LIMIT_MV = 1.0
BER_LIMIT = 1e-3
BER_FLOOR = 1e-12
INPUT_DBM = -40
MODEL_HEADER = ["power_dbm", "drain_mv", "detected_mv", "ber"]
MODEL_POWERS = CURVE_DBM
WAVE_HEADER = ["time_us", "envelope", "ref_minus_det_mv", "dout_v"]

S11_FOLDER = "build/signoff/jorwen.sim.s11/spec/s11"
THRESHOLD_FOLDER = "build/signoff/jorwen.sim.threshold/spec/threshold"
MODEL_FOLDERS = ["build/signoff/jorwen.sim.model/spec/model", "build/signoff/jorwen/spec/model"]
OVERLOAD_LOGS = "build/signoff/overload_*.sim.chain/spec/chain/*/command.log"
WAVE_FILES = ["build/signoff/jorwen.sim.chain/spec/chain/tt/chain_wave.csv",
              "build/signoff/jorwen/spec/chain/tt/chain_wave.csv"]

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
WIDTH_IN, DPI = 6.0, 100


class PlotInputError(Exception):
    """A plot's input file is missing or cannot be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"{path}: not found")
    return path.read_text(errors="replace")


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise PlotInputError(f"{path}, line {line_number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotInputError(f"{path}, line {line_number}: {text!r} is not a finite number")
    return value


def read_table(path, header):
    """Columns of a comma-separated file with the given header; leading '#' lines are skipped."""
    lines = [(index + 1, line.strip()) for index, line in enumerate(read_text(path).splitlines())]
    lines = [(index, line) for index, line in lines if line]
    while lines and lines[0][1].startswith("#"):
        lines.pop(0)
    if not lines or [word.strip() for word in lines[0][1].split(",")] != header:
        raise PlotInputError(f"{path}: the header is not {','.join(header)}")
    columns = {name: [] for name in header}
    for index, line in lines[1:]:
        words = line.split(",")
        if len(words) != len(header):
            raise PlotInputError(f"{path}, line {index}: {len(words)} columns, not {len(header)}")
        for name, word in zip(header, words):
            columns[name].append(number(word.strip(), path, index))
    if len(columns[header[0]]) < 2:
        raise PlotInputError(f"{path}: fewer than two rows")
    return columns


def increasing(values, path, name):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise PlotInputError(f"{path}: {name} does not increase")


def read_s11_sweep(path):
    """Frequency (GHz) and S11 (dB) from the s11 bench's wrdata file."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "s11_sweep_db"]:
        raise PlotInputError(f"{path}: the header is not 'frequency s11_sweep_db'")
    frequency, s11 = [], []
    for index, words in enumerate(lines[1:], start=2):
        if len(words) != 2:
            raise PlotInputError(f"{path}, line {index}: {len(words)} columns, not 2")
        frequency.append(number(words[0], path, index) / 1e9)
        s11.append(number(words[1], path, index))
    if len(frequency) < 2:
        raise PlotInputError(f"{path}: fewer than two points")
    increasing(frequency, path, "frequency")
    return frequency, s11


def read_figures(path):
    """Every 'name = number' line of a bench's log, the last value of each name."""
    figures = {}
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), path, index)
    return figures


def read_figure(path, name):
    figures = read_figures(path)
    if name not in figures:
        raise PlotInputError(f"{path}: no {name} figure")
    return figures[name]


def read_threshold(folder, corner=THRESHOLD_CORNER, temperatures=THRESHOLD_TEMPERATURES,
                   samples=THRESHOLD_SAMPLES):
    """Trimmed threshold error (mV) of each sample, by temperature."""
    errors = {}
    for temperature in temperatures:
        errors[temperature] = [
            read_figure(Path(folder) / f"{corner}_temp_{float(temperature):.1f}_sample_{sample}"
                        / "command.log", "error_mv")
            for sample in range(1, samples + 1)]
    return errors


def read_model_curve(path):
    """The model's curve, one row for each dBm of the model's range."""
    columns = read_table(path, MODEL_HEADER)
    if columns["power_dbm"] != [float(power) for power in MODEL_POWERS]:
        raise PlotInputError(f"{path}: power_dbm is not {MODEL_POWERS[0]} to {MODEL_POWERS[-1]} "
                             "in steps of 1")
    if any(ber < 0 or ber > 1 for ber in columns["ber"]):
        raise PlotInputError(f"{path}: a ber outside 0 to 1")
    return columns


def model_folder(candidates, corner):
    """The first model run folder of a corner that holds model_curve.csv."""
    tried = [Path(folder) / corner / "model_curve.csv" for folder in candidates]
    for path in tried:
        if path.is_file():
            return path.parent
    raise PlotInputError(" and ".join(str(path) for path in tried) + ": not found")


def read_overload(pattern):
    """Input power and detected amplitude of each strong-input chain run, by corner."""
    logs = sorted(glob.glob(pattern))
    if not logs:
        raise PlotInputError(f"{pattern}: no chain log found")
    points = {}
    for log in logs:
        corner = Path(log).parent.name
        figures = read_figures(log)
        for name in ("input_dbm", "detected_mv"):
            if name not in figures:
                raise PlotInputError(f"{log}: no {name} figure")
        points.setdefault(corner, []).append((figures["input_dbm"], figures["detected_mv"]))
    return {corner: sorted(pairs) for corner, pairs in points.items()}


def read_chain_wave(path):
    columns = read_table(path, WAVE_HEADER)
    increasing(columns["time_us"], path, "time_us")
    return columns


def first_file(candidates):
    for path in candidates:
        if Path(path).is_file():
            return Path(path)
    raise PlotInputError(" and ".join(map(str, candidates)) + ": not found")


def figure(rows=1, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot.subplots(rows, 1, figsize=(WIDTH_IN, height), sharex=True, squeeze=False)


def save(fig, path):
    from matplotlib import pyplot
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(fig)
    print(f"{path}: written, {Path(path).stat().st_size / 1024:.0f} kB", flush=True)


def plot_s11(folder, out):
    sweeps = {corner: read_s11_sweep(Path(folder) / corner / "s11_sweep.txt") for corner in CORNERS}
    fig, axes = figure()
    axis = axes[0][0]
    for corner, (frequency, s11) in sweeps.items():
        axis.plot(frequency, s11, color=COLOURS[corner], label=corner)
    axis.axhline(S11_LIMIT_DB, color="black", linestyle="--", linewidth=1, label="limit -7 dB")
    axis.axvline(CARRIER_GHZ, color="grey", linestyle=":", linewidth=1, label="2.45 GHz")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title("Input reflection, s11 bench, drawn cells extracted")
    axis.legend(loc="lower left", fontsize=8)
    save(fig, out / "plot_s11.png")


def plot_threshold(folder, out):
    errors = read_threshold(folder)
    fig, axes = figure()
    axis = axes[0][0]
    markers = {27: "o", 0: "v", 70: "^"}
    for temperature, values in errors.items():
        axis.plot(range(1, len(values) + 1), values, linestyle="none",
                  marker=markers.get(temperature, "s"), label=f"{temperature} C")
    axis.axhline(TRIMMED_LIMIT_MV, color="black", linestyle="--", linewidth=1,
                 label="limit at 27 C, 0.5 mV")
    axis.axhline(TEMPERATURE_LIMIT_MV, color="black", linestyle=":", linewidth=1,
                 label="limit at 0 and 70 C, 1.0 mV")
    axis.set_xlabel("Mismatch sample")
    axis.set_ylabel("Threshold error (mV)")
    axis.set_xticks(range(1, THRESHOLD_SAMPLES + 1))
    axis.set_ylim(0, TEMPERATURE_LIMIT_MV * 1.15)
    axis.set_title("Trimmed threshold error at tt, 20 mismatch samples, threshold bench")
    axis.legend(loc="upper right", fontsize=8, ncol=2)
    save(fig, out / "plot_threshold.png")


def plot_ber(folders, out):
    curves = {corner: read_model_curve(model_folder(folders, corner) / "model_curve.csv")
              for corner in CORNERS}
    fig, axes = figure()
    axis = axes[0][0]
    for corner, curve in curves.items():
        axis.semilogy(curve["power_dbm"], curve["ber"], color=COLOURS[corner], marker=".",
                      label=corner, nonpositive="mask")
    axis.axhline(BER_LIMIT, color="black", linestyle="--", linewidth=1, label="limit 1e-3")
    axis.axvline(INPUT_DBM, color="grey", linestyle=":", linewidth=1, label="-40 dBm")
    axis.set_ylim(BER_FLOOR, 1)
    axis.set_xlabel("Input power (dBm)")
    axis.set_ylabel("Bit error rate")
    axis.set_title("Bit error rate, model (below 1e-12 not drawn)")
    axis.legend(loc="lower left", fontsize=8)
    save(fig, out / "plot_ber.png")


def plot_detected(folders, pattern, out):
    curves, transistor = {}, {}
    for corner in CORNERS:
        folder = model_folder(folders, corner)
        curves[corner] = read_model_curve(folder / "model_curve.csv")
        transistor[corner] = read_figure(folder / "command.log", "cw_detected_mv")
    chain = read_overload(pattern)
    fig, axes = figure(height=3.8)
    axis = axes[0][0]
    for corner in CORNERS:
        axis.plot(curves[corner]["power_dbm"], curves[corner]["detected_mv"],
                  color=COLOURS[corner], label=f"model, {corner}")
        axis.plot([INPUT_DBM], [transistor[corner]], color=COLOURS[corner], marker="o",
                  linestyle="none")
    for corner, points in chain.items():
        axis.plot([power for power, _ in points], [amplitude for _, amplitude in points],
                  color=COLOURS.get(corner, "black"), marker="s", linestyle="none")
    axis.plot([], [], color="grey", marker="o", linestyle="none", label="transistors, CW at -40 dBm")
    axis.plot([], [], color="grey", marker="s", linestyle="none",
              label="chain transient (its step reads about 6.6 % low)")
    axis.set_yscale("log", nonpositive="mask")
    axis.set_xlabel("Input power (dBm)")
    axis.set_ylabel("ref - det (mV)")
    axis.set_title("Detected amplitude")
    axis.legend(loc="lower right", fontsize=7)
    save(fig, out / "plot_detected.png")


def plot_chain(path, out):
    wave = read_chain_wave(path)
    fig, axes = figure(rows=3, height=4.2)
    rows = [("envelope", "Sent bits"), ("ref_minus_det_mv", "ref - det (mV)"),
            ("dout_v", "dout (V)")]
    for axis, (name, label) in zip(axes[:, 0], rows):
        axis.plot(wave["time_us"], wave[name], linewidth=0.8)
        axis.set_ylabel(label)
    axes[0][0].set_yticks([0, 1])
    axes[-1][0].set_xlabel("Time (us)")
    axes[0][0].set_title("Chain at tt, -40 dBm")
    save(fig, out / "plot_chain.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorwen.plots",
                                     description="Draw the datasheet plots from recorded runs.")
    parser.add_argument("--only", default=",".join(PLOTS),
                        help="plots to make, with commas between them: " + ", ".join(PLOTS))
    parser.add_argument("--s11", default=S11_FOLDER, help="s11 runs, a folder for each corner")
    parser.add_argument("--threshold", default=THRESHOLD_FOLDER, help="threshold runs")
    parser.add_argument("--model", action="append",
                        help="model runs, a folder for each corner (default: " +
                        " or ".join(MODEL_FOLDERS) + ")")
    parser.add_argument("--overload", default=OVERLOAD_LOGS,
                        help="command logs of the strong-input chain runs (a glob)")
    parser.add_argument("--chain-wave", help="chain_wave.csv (default: " +
                        " or ".join(WAVE_FILES) + ")")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    chosen = [name for name in arguments.only.split(",") if name]
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        parser.error("unknown plot " + ", ".join(unknown))
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    models = arguments.model or MODEL_FOLDERS

    makers = {
        "s11": lambda: plot_s11(arguments.s11, out),
        "threshold": lambda: plot_threshold(arguments.threshold, out),
        "ber": lambda: plot_ber(models, out),
        "detected": lambda: plot_detected(models, arguments.overload, out),
        "chain": lambda: plot_chain(arguments.chain_wave or first_file(WAVE_FILES), out),
    }
    failed = []
    for name in chosen:
        print(f"plot_{name}.png: reading", flush=True)
        try:
            makers[name]()
        except PlotInputError as error:
            print(f"plot_{name}.png: NOT MADE: {error}", flush=True)
            failed.append(name)
    if failed:
        print(f"plots not made: {', '.join(failed)}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
