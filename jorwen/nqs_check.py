"""Detector response with transient NQS on MD and MR."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from jorwen.figures import read_figures

CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURES = ["det25_mv", "det50_mv", "decay_us"]
BENCH = "det_cw"
VARIANT = "det_cw_nqs"
SOURCE_DECK = Path("benches/det_cw.sp")
FOLDER = Path("build/nqs")
CONFIG = FOLDER / "nqs_check.toml"
DECK = FOLDER / f"{VARIANT}.sp"
RECORD = Path("doc/nqs_check.rst")

# The gate-bias diode shares the model, so it shows that only the named devices were switched.
DIODE = "m.xdet.xmb.msky130_fd_pr__nfet_01v8_lvt"
PAIR_PATH = "m.xdet.xpair"
ROLES = {"MD": {"d_rf", "det"}, "MR": {"d_ref", "ref"}}

MODE_LINE = re.compile(r"^nqs_mode (\S+) (\S+)$")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


def read_modes(text):
    """The trnqsmod that each named device read back after the transient."""
    modes = {}
    for line in text.splitlines():
        match = MODE_LINE.match(line.strip())
        if not match:
            continue
        try:
            modes[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"unreadable mode: {line.strip()}") from None
    return modes


def ratio_db(quasi_static, non_quasi_static):
    """Non-quasi-static amplitude over quasi-static, in dB."""
    for value in (quasi_static, non_quasi_static):
        if value is None or not math.isfinite(value) or value <= 0:
            raise ValueError(f"amplitude {value} has no ratio in dB")
    return 20 * math.log10(non_quasi_static / quasi_static)


def pair_devices(netlist):
    """MD and MR fingers of det_pair, by the nets on their channel ends."""
    inside, found = False, False
    devices = {role: [] for role in ROLES}
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == "det_pair":
            inside, found = True, True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(words) < 6:
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        if not model.startswith("sky130_fd_pr__nfet") or gate != "gate":
            continue
        for role, ends in ROLES.items():
            if {drain, source} == ends:
                devices[role].append(f"{PAIR_PATH}.{keyword}.m{model}")
    if not found:
        raise ValueError("no det_pair subcircuit in the netlist")
    for role, names in devices.items():
        if not names:
            raise ValueError(f"no {role} finger in det_pair")
    return devices


def variant_deck(source, devices):
    """det_cw with trnqsmod set on the given devices before its transient."""
    lines = source.splitlines()
    if lines.count("run") != 1 or ".control" not in lines:
        raise ValueError(f"{SOURCE_DECK} has no single run in its control block")
    names = [name for role in ROLES for name in devices[role]]
    setting = ["* transient NQS on MD and MR only, set before the circuit is built"]
    setting += [f"alter @{name}[trnqsmod] = 1" for name in names]
    readback = ["* read the mode back from every switched device and from the bias diode"]
    for index, name in enumerate(names + [DIODE]):
        readback += [f"let nqs_mode_{index} = @{name}[trnqsmod]",
                     f"echo nqs_mode {name} $&nqs_mode_{index}"]
    control = lines.index(".control")
    run = lines.index("run")
    if run < control:
        raise ValueError(f"{SOURCE_DECK} runs outside its control block")
    title = [lines[0] + ", transient NQS on MD and MR"]
    body = lines[1:run] + setting + ["run"] + readback + lines[run + 1:]
    return "\n".join(title + body) + "\n"


def write_config(with_variant):
    FOLDER.mkdir(parents=True, exist_ok=True)
    lines = ['include = "signoff/jorwen.toml"', ""]
    if with_variant:
        lines += ["[[bench]]", f'name = "{VARIANT}"', f'deck = "{DECK}"', ""]
    CONFIG.write_text("\n".join(lines))


def run_folder(bench):
    return Path(f"build/signoff/{CONFIG.stem}.sim.{bench}")


def simulate(bench, corners, jobs):
    print(f"{bench} at {', '.join(corners)}, {jobs} at a time", flush=True)
    result = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", ",".join(corners),
                             "-j", str(jobs)], capture_output=True, text=True)
    (FOLDER / f"{bench}.log").write_text(result.stdout + result.stderr)
    print(f"{bench}: signoff sim exit {result.returncode}", flush=True)


def read_run(bench, corner):
    """Figures, read-back modes and a failure reason for one run."""
    log = run_folder(bench) / "spec" / bench / corner / "run.log"
    run = {"figures": {}, "modes": {}, "failure": "", "log": log}
    if not log.exists():
        run["failure"] = f"no run log {log}"
        return run
    text = log.read_text(errors="replace")
    try:
        run["figures"], run["modes"] = read_figures(text), read_modes(text)
    except ValueError as error:
        run["failure"] = str(error)
        return run
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]
    missing = [name for name in FIGURES if name not in run["figures"]]
    if errors:
        run["failure"] = f"ngspice error: {errors[0][:120]}"
    elif missing:
        run["failure"] = "no " + ", ".join(missing)
    return run


def judge_variant(quasi_static, variant, devices):
    """Why the NQS run does not show the mode in effect, or an empty string."""
    if variant["failure"]:
        return variant["failure"]
    switched = [name for role in ROLES for name in devices[role]]
    wrong = [name for name in switched if variant["modes"].get(name) != 1]
    if wrong:
        return "trnqsmod not 1 on " + ", ".join(wrong)
    if variant["modes"].get(DIODE) != 0:
        return f"trnqsmod of the bias diode read {variant['modes'].get(DIODE)}, not 0"
    if quasi_static["failure"]:
        return "no quasi-static run to compare"
    if all(quasi_static["figures"][name] == variant["figures"][name] for name in FIGURES):
        return "no figure changed"
    return ""


def table_rows(corners, devices):
    rows = []
    for corner in corners:
        quasi_static, variant = read_run(BENCH, corner), read_run(VARIANT, corner)
        variant["failure"] = judge_variant(quasi_static, variant, devices) if devices \
            else variant["failure"] or "no device list"
        row = {"corner": corner, "qs": quasi_static, "nqs": variant}
        for name in ("det25_mv", "det50_mv"):
            try:
                row[name + "_db"] = ratio_db(quasi_static["figures"].get(name),
                                             variant["figures"].get(name))
            except ValueError:
                row[name + "_db"] = None
        rows.append(row)
    return rows


def cell(value, digits=4):
    return "none" if value is None else f"{value:.{digits}g}"


def verdict(run):
    return "pass" if not run["failure"] else f"FAIL: {run['failure']}"


def write_record(rows, devices):
    lines = [
        ".. Generated by `make nqs-check` (python3 -m jorwen.nqs_check); do not edit.",
        "",
        "Detector with non-quasi-static channels",
        "=======================================",
        "",
        "MD and MR sit at the gate voltage of a 4/1 um diode that carries 0.2 uA, so the",
        "quasi-static limit of their channels lies far below the 2.45 GHz carrier. The det_cw",
        "bench was run with `signoff sim` at each corner on the cells as signoff/jorwen.toml",
        "gives them, with det_pair extracted, once as it stands and once from a variant deck",
        f"({DECK}, made from {SOURCE_DECK}). The variant sets BSIM4's transient",
        "non-quasi-static mode (trnqsmod = 1) with ``alter`` on the kit's device inside each",
        "finger's subcircuit before the transient, so the mode is in place when the circuit is",
        "built. After the transient it reads the mode back from every switched device and from",
        "the gate-bias diode (xmb), which must stay quasi-static.",
        "",
    ]
    if devices:
        lines += ["Switched devices:", ""]
        lines += [f"* {role}: " + ", ".join(f"``{name}``" for name in devices[role])
                  for role in ROLES]
        lines.append("")
    lines += [
        "The amplitudes are ref - det over the baseline for carriers of 25 and 50 mV peak, and",
        "the ratio is the non-quasi-static amplitude over the quasi-static one.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - det25_mv QS",
        "     - det25_mv NQS",
        "     - det25 ratio (dB)",
        "     - det50_mv QS",
        "     - det50_mv NQS",
        "     - det50 ratio (dB)",
        "     - decay_us QS",
        "     - decay_us NQS",
        "     - QS run",
        "     - NQS run",
    ]
    failures = 0
    for row in rows:
        qs, nqs = row["qs"]["figures"], row["nqs"]["figures"]
        failures += bool(row["qs"]["failure"]) + bool(row["nqs"]["failure"])
        lines += [
            f"   * - {row['corner']}",
            f"     - {cell(qs.get('det25_mv'))}",
            f"     - {cell(nqs.get('det25_mv'))}",
            f"     - {cell(row['det25_mv_db'], 3)}",
            f"     - {cell(qs.get('det50_mv'))}",
            f"     - {cell(nqs.get('det50_mv'))}",
            f"     - {cell(row['det50_mv_db'], 3)}",
            f"     - {cell(qs.get('decay_us'), 3)}",
            f"     - {cell(nqs.get('decay_us'), 3)}",
            f"     - {verdict(row['qs'])}",
            f"     - {verdict(row['nqs'])}",
        ]
    ratios = [row[name] for row in rows for name in ("det25_mv_db", "det50_mv_db")]
    if rows and None not in ratios:
        lines += ["", f"With the mode on, the detected amplitudes change by {min(ratios):+.1f} to "
                  f"{max(ratios):+.1f} dB.",
                  "Note that the mode is BSIM4's single relaxation-time model of the channel",
                  "charge, which was not checked against measurement here."]
    lines += ["", "Modes read back after the transient:", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Device",
              "     - trnqsmod"]
    for row in rows:
        for name, mode in row["nqs"]["modes"].items():
            lines += [f"   * - {row['corner']}", f"     - ``{name}``", f"     - {mode:g}"]
    lines += ["", f"The runs are in build/signoff/{CONFIG.stem}.sim.{BENCH}/spec/{BENCH}/ and",
              f"build/signoff/{CONFIG.stem}.sim.{VARIANT}/spec/{VARIANT}/, a folder for each corner.",
              "", f"Failed runs: {failures} of {2 * len(rows)}.", ""]
    RECORD.write_text("\n".join(lines))
    print(f"record written to {RECORD}, {failures} failed runs", flush=True)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorwen.nqs_check",
                                     description="Run det_cw with and without transient NQS.")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already under build/signoff instead of simulating")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")

    # quasi-static runs, which also extract det_pair
    if not arguments.reuse:
        write_config(with_variant=False)
        simulate(BENCH, corners, arguments.jobs)

    # name the fingers from the extracted netlist
    netlist = run_folder(BENCH) / "netlists" / "det_pair.spice"
    devices = None
    try:
        devices = pair_devices(netlist.read_text())
        for role in ROLES:
            print(f"{role}: {', '.join(devices[role])}", flush=True)
    except (OSError, ValueError) as error:
        print(f"no device list from {netlist}: {error}", flush=True)

    # non-quasi-static runs
    if devices and not arguments.reuse:
        DECK.write_text(variant_deck(SOURCE_DECK.read_text(), devices))
        write_config(with_variant=True)
        simulate(VARIANT, corners, arguments.jobs)

    failures = write_record(table_rows(corners, devices), devices)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
