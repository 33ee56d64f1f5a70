"""Block benches at the crossings of the supply, temperature and passive ranges."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

CONFIG = Path("build/crossings/crossings.toml")
RECORD = Path("doc/crossings.rst")

# name, process, vdd, temperature, res and cap (None keeps the kit's typical passives)
CROSSINGS = [
    ("ss_1v7_0c_rc_low", "ss", 1.7, 0, "low"),
    ("ss_1v9_0c", "ss", 1.9, 0, "high"),
    ("ff_1v7_70c_rc_high", "ff", 1.7, 70, "high"),
    ("ff_1v7_70c_rc_low", "ff", 1.7, 70, "low"),
    ("ff_1v9_0c", "ff", 1.9, 0, "low"),
    ("ss_1v9_70c_rc_high", "ss", 1.9, 70, "high"),
]

BENCHES = ["rf_stab", "s11", "rf_gain", "det_cw", "bb_ac", "cmp_dc", "bias_dc", "bias_loop", "startup"]

# Budgets of the plan, figure: (least, greatest)
BUDGETS = {
    "rf_gain.match_gain_db": (9, None),
    "rf_gain.stage_gain_db": (9, None),
    "det_cw.decay_us": (None, 0.3),
    "bb_ac.gain_db": (20, 30),
    "bb_ac.pole_khz": (600, None),
    "bb_ac.noise_uv": (None, 60),
    "bb_ac.leak_na": (None, 0.5),
    "bb_ac.vds_min_v": (0.15, None),
    "cmp_dc.step_mv": (None, 0.2),
    "cmp_dc.hyst_mv": (0.2, 0.35),
    "cmp_dc.hyst_min_mv": (0.2, None),
    "cmp_dc.hyst_max_mv": (None, 0.35),
    "cmp_dc.edges_min": (1, None),
    "cmp_dc.edges_max": (None, 1),
    "cmp_dc.trip_code0_mv": (6, None),
    "cmp_dc.trip_code63_mv": (None, -6),
    "cmp_dc.latency_us": (None, 2),
    "bias_dc.step_max_pct": (None, 7),
    "bias_dc.range_low_pct": (None, -30),
    "bias_dc.range_high_pct": (30, None),
}

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")
ROW_LINE = re.compile(r"^row (\w+), (\w+)[^:]*: (.*)$")


def parse_figures(bench, log):
    """Every figure a deck printed in its ngspice log, the last value of each name."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[f"{bench}.{match.group(1)}"] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable figure: {line.strip()}") from None
    return figures


def parse_rows(text):
    """Row verdicts that signoff sim printed."""
    rows = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            rows[match.group(1)] = (match.group(2) == "met", match.group(3))
    return rows


def judge_budget(name, value):
    """None where the plan sets no budget, else whether value lies within it."""
    if name not in BUDGETS:
        return None
    least, greatest = BUDGETS[name]
    return (least is None or value >= least) and (greatest is None or value <= greatest)


def write_config():
    lines = ['include = "signoff/jorwen.toml"', ""]
    for name, process, vdd, temperature, passives in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temperature}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append("")
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))


def simulate(bench, corner):
    print(f"running {bench} at {corner}", flush=True)
    # Give every run a folder of its own, so that runs of one bench can go side by side.
    folder = CONFIG.parent / "runs" / f"{bench}.{corner}"
    result = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", "1",
                             "--out", str(folder)], capture_output=True, text=True)
    text = result.stdout + result.stderr
    log = CONFIG.parent / f"{bench}.{corner}.log"
    log.write_text(text)
    run_log = folder / "spec" / bench / corner / "run.log"
    if not run_log.exists():
        return bench, corner, {}, {}, f"no run log {run_log}"
    deck_log = run_log.read_text(errors="replace")
    (CONFIG.parent / f"{bench}.{corner}.run.log").write_text(deck_log)
    try:
        figures, rows = parse_figures(bench, deck_log), parse_rows(text)
    except ValueError as error:
        return bench, corner, {}, {}, f"unreadable output: {error}"
    # signoff sim exits 1 on a missed row, which the record keeps as a miss with its figures.
    missed_row = any(not met for met, _ in rows.values())
    if not figures or (result.returncode != 0 and not missed_row):
        return bench, corner, figures, rows, f"run failed (exit {result.returncode}), see {log}"
    return bench, corner, figures, rows, ""


def table_lines(results):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Figure",
        "     - Value",
        "     - Held to",
        "     - Result",
    ]
    misses = 0
    for bench, corner, figures, rows, failure in results:
        if failure:
            misses += 1
            lines += [f"   * - {corner}", f"     - {bench}", "     - none", "     - run",
                      f"     - FAIL: {failure}"]
            continue
        for name, value in figures.items():
            verdict = judge_budget(name, value)
            held = "plan budget" if verdict is not None else "recorded"
            result = "" if verdict is None else ("met" if verdict else "MISSED")
            if verdict is False:
                misses += 1
            lines += [f"   * - {corner}", f"     - ``{name}``", f"     - {value:.4g}",
                      f"     - {held}", f"     - {result}"]
        for row, (met, text) in rows.items():
            if not met:
                misses += 1
            lines += [f"   * - {corner}", f"     - row ``{row}``", f"     - {text}",
                      "     - row", f"     - {'met' if met else 'MISSED'}"]
    return lines, misses


def write_record(results):
    lines, misses = table_lines(results)
    header = [
        ".. Generated by `make crossings` (python3 -m jorwen.crossings); do not edit.",
        "",
        "Crossings",
        "=========",
        "",
        "Each block bench was run once with `signoff sim` at the crossings below, on the",
        "cells as signoff/jorwen.toml gives them (drawn cells extracted). A row is judged by",
        "signoff at that crossing, and a figure with a plan budget by this script.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - Resistors and capacitors",
    ]
    for name, process, vdd, temperature, passives in CROSSINGS:
        header += [f"   * - {name}", f"     - {process}", f"     - {vdd}", f"     - {temperature}",
                   f"     - {passives or 'typical'}"]
    footer = ["", f"Misses: {misses}.", ""]
    RECORD.write_text("\n".join(header + [""] + lines + footer))
    print(f"record written to {RECORD}, {misses} misses", flush=True)
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorwen.crossings",
                                     description="Run the block benches at the crossings.")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    arguments = parser.parse_args(argv)
    write_config()
    # Start the longest bench first, so that the short ones fill in around it.
    order = sorted(BENCHES, key=lambda bench: bench != "startup")
    work = [(bench, corner[0]) for bench in order for corner in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda pair: simulate(*pair), work))
    misses = write_record(results)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
