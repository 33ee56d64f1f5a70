"""Flow bench: the correlator's layout, timing, power and gate-level testbench."""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from jorwen.logic_bench import ROOT, BenchError, simulate

FLOW_SCRIPT = ROOT / "flow" / "run_flow.sh"
RESULTS = Path("results/sky130hd/correlator/base")
REPORTS = Path("reports/sky130hd/correlator/base")
LOGS = Path("logs/sky130hd/correlator/base")
CORNERS = ("slow", "fast")

# The flow took about 2 minutes on this machine.
FLOW_TIMEOUT_S = 1800

SLACK_LINE = re.compile(r"^(setup|hold) (\w+) (\S+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")
CELL_LINE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(")


def read_file(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"unreadable line: {line}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"unreadable line: {line}")
    return value


def read_drc(text):
    """Items in KLayout's DRC report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable DRC report: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise BenchError("DRC report has no item list")
    return len(items.findall("item"))


def read_route(text):
    """Violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable route metrics: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise BenchError("route metrics have no count of violations")
    return value


def read_slacks(logs):
    """Worst setup and hold slack in ns over the corners' timing logs; every corner must report both."""
    slacks = {"setup": {}, "hold": {}}
    for text in logs:
        for line in text.splitlines():
            match = SLACK_LINE.match(line.strip())
            if match:
                kind, corner, value = match.groups()
                slacks[kind][corner] = number(value, line.strip())
    for kind in slacks:
        missing = [corner for corner in CORNERS if corner not in slacks[kind]]
        if missing:
            raise BenchError(f"no {kind} slack at {', '.join(missing)}")
    return {kind: min(values.values()) for kind, values in slacks.items()}, slacks


def read_power(text):
    """Total power in uW from OpenSTA's power report."""
    totals = [POWER_TOTAL.match(line.strip()) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise BenchError(f"{len(totals)} total lines in the power report, not 1")
    watts = number(totals[0].group(4), totals[0].group(0))
    if watts <= 0:
        raise BenchError(f"power of {watts} W")
    return watts * 1e6


def count_cells(text):
    """Standard cells in the final netlist, physical-only cells aside."""
    cells = sum(1 for line in text.splitlines() if CELL_LINE.match(line))
    if "module correlator" not in text or cells == 0:
        raise BenchError("no correlator netlist with cells")
    return cells


def read_area(text):
    try:
        value = json.loads(text).get("finish__design__instance__area__stdcell")
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable finish metrics: {error}") from None
    if not isinstance(value, (int, float)) or value <= 0:
        raise BenchError("finish metrics have no cell area")
    return float(value)


def run_flow(work):
    print(f"flow: {FLOW_SCRIPT.relative_to(ROOT)} into {work}", flush=True)
    environment = dict(os.environ, FLOW_WORK=str(work))
    try:
        done = subprocess.run(["bash", str(FLOW_SCRIPT)], cwd=ROOT, env=environment,
                              timeout=FLOW_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"flow timed out after {FLOW_TIMEOUT_S} s") from None
    if done.returncode != 0:
        raise BenchError(f"flow exited with {done.returncode}")


def measure(folder):
    work = folder / "flow"
    run_flow(work)

    # Read the flow's reports
    figures = {
        "drc_violations": read_drc(read_file(work / REPORTS / "6_drc.lyrdb")),
        "route_violations": read_route(read_file(work / LOGS / "5_2_route.json")),
    }
    worst, slacks = read_slacks(read_file(work / f"sta_{corner}.log") for corner in CORNERS)
    for kind in ("setup", "hold"):
        print(f"flow: {kind} slack " + ", ".join(f"{corner} {slacks[kind][corner]:.3f} ns"
                                                 for corner in CORNERS))
    figures["setup_slack_ns"] = worst["setup"]
    figures["hold_slack_ns"] = worst["hold"]
    figures["power_uw"] = read_power(read_file(work / "power.log"))
    netlist = work / RESULTS / "6_final.v"
    figures["cells"] = count_cells(read_file(netlist))
    figures["area_um2"] = read_area(read_file(work / LOGS / "6_report.json"))

    # Run the testbench on the final netlist
    print("flow: gate-level testbench", flush=True)
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    result = simulate([models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist],
                      folder / "gate", ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    figures["gate_failures"] = result["failures"]
    figures["gate_unknown"] = result["unknown"]
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    try:
        figures = measure(folder)
    except (BenchError, KeyError) as error:
        print(f"flow: FAILED: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
