"""Figures printed as name = number."""

import math
import re

# ngspice pads meas results with spaces, so the equals sign may have any spacing.
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def read_figures(text):
    """Every 'name = number' line, the last value of each name; a garbled or infinite number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"unreadable figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise ValueError(f"unreadable figure: {line.strip()}")
        figures[match.group(1)] = value
    return figures
