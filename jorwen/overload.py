"""Chain at strong inputs."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import subprocess
import sys
import textwrap
import time as clock
from pathlib import Path

from jorwen.figures import read_figures

CORNERS = ["tt", "ss_cold", "ff_hot"]
STRONG_DBM = [-10, -20, -30]
REFERENCE = ("tt", -40)
MAX_JOBS = 4
FIGURES = ["bit_errors", "rise_us", "fall_us", "carrier_supply_ua", "supply_uw", "detected_mv",
           "eye_margin_mv", "thr_code", "bias_code", "chain_seconds"]
RECORD = Path("doc/overload.rst")
FOLDER = Path("build/overload")


@dataclasses.dataclass
class Run:
    corner: str
    dbm: int
    reference: bool = False
    figures: dict = dataclasses.field(default_factory=dict)
    failure: str = ""

    @property
    def name(self):
        return f"{self.corner} at {self.dbm:g} dBm"

    @property
    def stem(self):
        sign = "minus" if self.dbm < 0 else "plus"
        return f"overload_{self.corner}_{sign}{abs(self.dbm):g}dbm"

    @property
    def log(self):
        return Path(f"build/signoff/{self.stem}.sim.chain/spec/chain/{self.corner}/command.log")

    @property
    def passed(self):
        return not self.failure


def all_runs():
    """The strongest inputs first, so a fault in the bench shows early."""
    runs = [Run(corner, dbm) for dbm in STRONG_DBM for corner in CORNERS]
    return runs + [Run(*REFERENCE, reference=True)]


def parse_run(text):
    """Run names such as ss_cold:-20 from a comma-separated list."""
    known = {(run.corner, run.dbm): run for run in all_runs()}
    chosen = []
    for part in text.split(","):
        corner, colon, dbm = part.strip().partition(":")
        try:
            key = (corner, int(dbm))
        except ValueError:
            key = None
        if not colon or key not in known:
            raise ValueError(f"no run {part.strip()!r}; runs are "
                             + ", ".join(f"{run.corner}:{run.dbm}" for run in known.values()))
        chosen.append(key)
    return chosen


def simulate(run):
    """One signoff sim of the chain from its own configuration, so runs can go in parallel."""
    config = FOLDER / f"{run.stem}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text('include = "signoff/jorwen.toml"\n')

    # Leave the variable out of the reference row, so it is the bench exactly as CI runs it.
    environment = dict(os.environ)
    environment.pop("JORWEN_CHAIN_DBM", None)
    if not run.reference:
        environment["JORWEN_CHAIN_DBM"] = f"{run.dbm:g}"

    command = ["signoff", "sim", "-j", "1", str(config), "chain", "--corner", run.corner]
    print(f"start {run.name}: {' '.join(command)}", flush=True)
    started = clock.time()
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    seconds = clock.time() - started
    (FOLDER / f"{run.stem}.log").write_text(
        f"$ {' '.join(command)}\n{result.stdout}{result.stderr}\nexit status {result.returncode}\n")
    print(f"done {run.name}: exit status {result.returncode} after {seconds:.0f} s", flush=True)


def judge(text, dbm):
    """Figures of one run's command log and the reason it failed, empty if it passed."""
    if text is None:
        return {}, "no run log"
    try:
        figures = read_figures(text)
    except ValueError as error:
        return {}, str(error)

    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if any(line.startswith("Traceback") for line in lines):
        return figures, f"crashed: {lines[-1][:200]}"
    failed = [line for line in lines if "FAILED" in line]
    if failed:
        return figures, failed[-1][:200]

    missing = [name for name in FIGURES + ["input_dbm"] if name not in figures]
    if missing:
        return figures, "missing " + ", ".join(missing)
    if abs(figures["input_dbm"] - dbm) > 1e-6:
        return figures, f"ran at {figures['input_dbm']:g} dBm"
    if figures["bit_errors"] != 0:
        return figures, f"{figures['bit_errors']:.0f} bit errors"
    return figures, ""


def collect(run):
    text = run.log.read_text() if run.log.exists() else None
    run.figures, run.failure = judge(text, run.dbm)
    if text is None:
        run.failure = f"no run log ({run.log})"
    print(f"{run.name}: {'FAIL, ' + run.failure if run.failure else 'pass'}", flush=True)
    return run


def strongest(runs):
    """The strongest input with no bit errors, or None, and the weaker inputs that failed."""
    best = max((run.dbm for run in runs if run.passed), default=None)
    weaker = sorted(run.dbm for run in runs if not run.passed and (best is None or run.dbm < best))
    return best, weaker


def spoken(values):
    words = [f"{value:g}" for value in sorted(values)]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def summary(corner, runs):
    best, weaker = strongest(runs)
    tried = spoken(run.dbm for run in runs)
    if best is None:
        return f"At {corner} no input was received without bit errors (runs at {tried} dBm)."
    sentence = f"At {corner} the strongest input received with no bit errors is {best:g} dBm"
    if best == max(run.dbm for run in runs):
        sentence += ", the strongest that was run"
    sentence += f" (runs at {tried} dBm)"
    if weaker:
        sentence += f", although the weaker {spoken(weaker)} dBm failed"
    return sentence + "."


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), width=96) + [""]


def cell(run, name):
    value = run.figures.get(name)
    if value is None or not math.isfinite(value):
        return "none"
    return f"{value:.0f}" if name in ("bit_errors", "thr_code", "bias_code") else f"{value:.4g}"


def render(runs):
    order = {corner: index for index, corner in enumerate(CORNERS)}
    runs = sorted(runs, key=lambda run: (order[run.corner], run.dbm))
    lines = [".. Generated by make overload (python3 -m jorwen.overload). Run it again rather than "
             "editing.", ""]
    lines += ["Chain at strong inputs", "======================", ""]
    lines += paragraph("""
        The chain bench trims the die at 27 C and 1.8 V as the production trim does, moves it to
        the corner with its codes held, and sends the 16-bit pattern from the 50 ohm port. Here
        it receives the pattern at -30, -20 and -10 dBm of available power at tt, ss_cold and
        ff_hot, with the drawn cells extracted as signoff/jorwen.toml gives them. The bench reads
        the power from JORWEN_CHAIN_DBM and drives the port with a peak EMF of
        sqrt(8 x 50 ohm x P). The -40 dBm row at tt is the reference, run with the variable
        unset exactly as CI runs the bench (6.32 mV peak EMF).""")
    lines += paragraph("""
        A row passes when the pattern is received with no bit errors. A run without a log, a
        crash or a missing figure is a failed row.""")
    lines += [line for corner in CORNERS
              for line in paragraph(summary(corner, [run for run in runs if run.corner == corner]))]

    lines += [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Corner", "     - Input (dBm)"] + [f"     - {name}" for name in FIGURES]
    lines.append("     - Result")
    for run in runs:
        lines += [f"   * - {run.corner}", f"     - {run.dbm:g}"]
        lines += [f"     - {cell(run, name)}" for name in FIGURES]
        lines.append(f"     - {'pass' if run.passed else 'FAIL'}")
    lines.append("")
    for run in runs:
        if not run.passed:
            lines += paragraph(f"{run.name} failed: {run.failure}.")

    lines += paragraph("""
        rise_us and fall_us are the mean delays from carrier on and carrier off to dout crossing
        half the supply. carrier_supply_ua is the mean supply current while the carrier is on,
        and supply_uw the mean supply power over the whole pattern. detected_mv is ref - det at
        the baseband gates, averaged over the last 1 us of the pattern's first four 1s.
        eye_margin_mv is the least distance of ref - det at a bit centre from the trip point it
        must pass.""")
    lines += paragraph("""
        Each row is one run of `signoff sim CONFIG chain --corner CORNER`, where CONFIG is the
        row's own copy build/overload/overload_CORNER_minusNdbm.toml. You find its printed figures
        in build/signoff/overload_CORNER_minusNdbm.sim.chain/spec/chain/CORNER/command.log and
        its waveform, decimated to 10 ns, in chain_wave.csv beside that log.""")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorwen.overload",
                                     description="Run the chain at strong inputs and record it.")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS,
                        help=f"runs at a time, 1 to {MAX_JOBS}")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already under build/signoff instead of simulating")
    parser.add_argument("--only", default="",
                        help="simulate only these runs, for example ff_hot:-10,tt:-20, and read "
                             "the others as they are")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    if arguments.reuse and arguments.only:
        parser.error("--reuse and --only exclude each other")
    try:
        chosen = parse_run(arguments.only) if arguments.only else None
    except ValueError as error:
        parser.error(str(error))

    runs = all_runs()
    if not arguments.reuse:
        pending = [run for run in runs if chosen is None or (run.corner, run.dbm) in chosen]
        print(f"overload: {len(pending)} chain runs, {arguments.jobs} at a time", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(simulate, pending))

    runs = [collect(run) for run in runs]
    RECORD.write_text(render(runs))
    failures = sum(1 for run in runs if not run.passed)
    print(f"overload: record written to {RECORD}, {failures} of {len(runs)} runs failed",
          flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
