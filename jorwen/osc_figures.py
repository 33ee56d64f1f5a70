"""Oscillator trim figures."""

import os
import re
import sys
from pathlib import Path

CODES = 32
MIDDLE_CODE = 16
TARGET_MHZ = 2.0
PERIODS = 8

EDGE_LINE = re.compile(r"^osc_edges\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class FigureError(ValueError):
    pass


def read_edges(text):
    """Frequency in MHz at every code, from the deck's osc_edges lines."""
    frequencies = {}
    for line in text.splitlines():
        if not line.startswith("osc_edges"):
            continue
        match = EDGE_LINE.match(line.strip())
        if not match:
            raise FigureError(f"unreadable edge line: {line.strip()!r}")
        try:
            code = int(float(match.group(1)))
            first = float(match.group(2))
            last = float(match.group(3))
        except ValueError as error:
            raise FigureError(f"unreadable edge line: {line.strip()!r}") from error
        if code in frequencies:
            raise FigureError(f"code {code} timed twice")
        if not last > first:
            raise FigureError(f"code {code}: last edge {last} not after first edge {first}")
        frequencies[code] = PERIODS / (last - first) / 1e6
    missing = [code for code in range(CODES) if code not in frequencies]
    if missing:
        raise FigureError(f"no edge times for codes {missing}")
    return [frequencies[code] for code in range(CODES)]


def figures(frequencies, middle=MIDDLE_CODE, target=TARGET_MHZ):
    """Trim figures from the frequency at every code."""
    if len(frequencies) != CODES:
        raise FigureError(f"{len(frequencies)} frequencies, not {CODES}")
    if min(frequencies) <= 0:
        raise FigureError("a frequency is not positive")
    steps = [(frequencies[code + 1] / frequencies[code] - 1) * 100 for code in range(CODES - 1)]
    nominal = min(range(CODES), key=lambda code: abs(frequencies[code] - target))
    return {
        "freq_mhz": frequencies[middle],
        "code_nominal": nominal,
        "nominal_mhz": frequencies[nominal],
        "step_max_pct": max(steps),
        "step_min_pct": min(steps),
        "range_low_pct": (frequencies[0] / frequencies[middle] - 1) * 100,
        "range_high_pct": (frequencies[CODES - 1] / frequencies[middle] - 1) * 100,
        "freq_low_mhz": frequencies[0],
        "freq_high_mhz": frequencies[CODES - 1],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    log = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(folder or ".") / "run.log"
    if not log.exists():
        print(f"osc_figures: no log {log}", file=sys.stderr)
        return 1
    try:
        values = figures(read_edges(log.read_text(errors="replace")))
    except FigureError as error:
        print(f"osc_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
