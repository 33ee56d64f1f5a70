"""Oscillator at a coarse time step."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

STOP_S = 40e-6
SETTLE_S = 3e-6
MAX_EDGES = 120

CORNERS = {
    "tt": ("tt", "typical", "typical", 1.8, 27),
    "ss": ("ss", "high", "high", 1.7, 0),
    "ff": ("ff", "low", "low", 1.9, 70),
}

EDGE_LINE = re.compile(r"^edge\s+(\S+)\s+(\S+)\s*$")
POINTS_LINE = re.compile(r"^points\s+(\S+)\s*$")
ITERATIONS_LINE = re.compile(r"^Transient iterations\s*=\s*(\S+)")

BENCH = """\
* supply through an ammeter
vsup vdd 0 {vdd}
vmeter vdd vdd_osc 0

* reference sunk through a copy of bias_gen's sink mirror
isf 0 ngs pwl(0 2u 1 2u)
xmsn ngs ngs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmosc ib_osc ngs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
cw_ib_osc ib_osc 0 40f

* corr_en rises at 0.5 us, code 16
vcorr corr_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
rcorr corr_src corr_en 1k
vosc0 osc0 0 dc 0
vosc1 osc1 0 dc 0
vosc2 osc2 0 dc 0
vosc3 osc3 0 dc 0
vosc4 osc4 0 dc {vdd}
xdut ib_osc osc0 osc1 osc2 osc3 osc4 corr_en clk vdd_osc 0 osc
cclk clk 0 20f
"""


class CoarseError(ValueError):
    pass


def deck(schematic, corner, step, trtol):
    """Deck text for one corner and step."""
    process, res, cap, vdd, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice"
    return "\n".join([
        "Oscillator at a coarse step",
        ".param mc_mm_switch=0",
        ".param mc_pr_switch=0",
        f'.include "{models}/corners/{process}.spice"',
        f'.include "{models}/r+c/res_{res}__cap_{cap}.spice"',
        f'.include "{models}/r+c/res_{res}__cap_{cap}__lin.spice"',
        f'.include "{models}/corners/{process}/specialized_cells.spice"',
        f'.include "{Path(schematic).resolve()}"',
        f".param vdd={vdd}",
        f".temp {temp}",
        f".options trtol={trtol}",
        BENCH,
        ".control",
        "set num_threads=1",
        "save v(clk)",
        f"tran {step} {STOP_S} 0 {step}",
        f"let half = {vdd / 2}",
        "let n = 1",
        f"while n <= {MAX_EDGES}",
        f"  meas tran rise_time when v(clk)=$&half rise=$&n td={SETTLE_S}",
        "  echo edge $&n $&rise_time",
        "  let n = n + 1",
        "end",
        "let points = length(time)",
        "echo points $&points",
        "rusage traniter",
        ".endc",
        ".end",
        "",
    ])


def read_run(text):
    """Rising clk edges, accepted points and Newton iterations from a run's output."""
    edges = []
    points = None
    iterations = None
    for line in text.splitlines():
        line = line.strip()
        try:
            if line.startswith("edge"):
                match = EDGE_LINE.match(line)
                if not match:
                    raise CoarseError(f"unreadable edge line: {line!r}")
                edges.append(float(match.group(2)))
            elif line.startswith("points"):
                match = POINTS_LINE.match(line)
                if not match:
                    raise CoarseError(f"unreadable points line: {line!r}")
                points = float(match.group(1))
            elif ITERATIONS_LINE.match(line):
                iterations = float(ITERATIONS_LINE.match(line).group(1))
        except ValueError as error:
            raise CoarseError(f"unreadable line: {line!r}") from error
    if points is None or iterations is None:
        raise CoarseError("no point or iteration count")

    # Drop repeats, since a failed meas keeps its old value
    distinct = []
    for edge in edges:
        if not distinct or edge > distinct[-1]:
            distinct.append(edge)
        elif edge != distinct[-1]:
            raise CoarseError(f"edge at {edge} before {distinct[-1]}")
    return distinct, points, iterations


def figures(edges, points, iterations, stop=STOP_S):
    """Period spread about the mean, points per microsecond and iterations per point."""
    if len(edges) < 3:
        raise CoarseError(f"{len(edges)} edges, too few to time")
    if points <= 0:
        raise CoarseError("no accepted points")
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    mean = sum(periods) / len(periods)
    return {
        "periods": len(periods),
        "period_ns": mean * 1e9,
        "spread_low_pct": (min(periods) / mean - 1) * 100,
        "spread_high_pct": (max(periods) / mean - 1) * 100,
        "points_per_us": points / (stop * 1e6),
        "iterations_per_point": iterations / points,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", nargs="?", default="spice/osc.spice")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--step", default="20n")
    parser.add_argument("--trtol", type=float, default=7)
    parser.add_argument("--out", default="build/osc_coarse")
    args = parser.parse_args(argv)

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for corner in args.corner or ["tt", "ss", "ff"]:
        print(f"osc_coarse: {corner} at {args.step}, trtol {args.trtol:g}", flush=True)
        path = folder / f"{corner}_{args.step}.sp"
        path.write_text(deck(args.schematic, corner, args.step, args.trtol))
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
        (folder / f"{corner}_{args.step}.log").write_text(run.stdout + run.stderr)
        try:
            if run.returncode != 0:
                raise CoarseError(f"ngspice exited with {run.returncode}")
            values = figures(*read_run(run.stdout))
        except CoarseError as error:
            print(f"osc_coarse: {corner}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{corner}: {values['periods']} periods of {values['period_ns']:.1f} ns, "
              f"spread {values['spread_low_pct']:+.2f} to {values['spread_high_pct']:+.2f} %, "
              f"{values['points_per_us']:.1f} points/us, "
              f"{values['iterations_per_point']:.2f} iterations/point", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
