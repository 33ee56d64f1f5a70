"""Bit decision on the recovered data."""

import dataclasses
import math

import numpy as np

PATTERN = [1, 1, 1, 1, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 0, 0]
IDLE_BEFORE = 2
IDLE_AFTER = 1
BIT_PERIOD = 4e-6


def sent_bits(pattern=PATTERN):
    return [0] * IDLE_BEFORE + list(pattern) + [0] * IDLE_AFTER


@dataclasses.dataclass
class Decision:
    received: list
    errors: int
    rise_s: float
    fall_s: float
    sample_times: list


def crossings(time, values, level):
    """Times where values cross level, with their direction (+1 rising, -1 falling)."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for k in index:
        fraction = (level - values[k]) / (values[k + 1] - values[k])
        result.append((time[k] + fraction * (time[k + 1] - time[k]), 1 if above[k + 1] else -1))
    return result


def check_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or len(time) < 2:
        raise ValueError("time and dout must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, values


def edge_delays(edges, sent, start, period=BIT_PERIOD):
    """Mean carrier-on and carrier-off delays of the output's first toggles after each edge.

    edges are (time, +1 rising or -1 falling); a kind of edge with no toggle gives nan.
    """
    rises, falls = [], []
    for index in range(1, len(sent)):
        if sent[index] == sent[index - 1]:
            continue
        edge_time = start + index * period
        direction = 1 if sent[index] else -1
        following = [t for t, d in edges if d == direction and edge_time <= t < edge_time + period]
        if following:
            (rises if direction > 0 else falls).append(following[0] - edge_time)
    rise = float(np.mean(rises)) if rises else math.nan
    fall = float(np.mean(falls)) if falls else math.nan
    return rise, fall


def decide(time, dout, vdd, start, sent, period=BIT_PERIOD):
    """Sample dout at each bit centre delayed by the mean carrier-on and carrier-off delays.

    A sample between 10 % and 90 % of vdd, or past the end of the waveform, is an error.
    """
    time, dout = check_waveform(time, dout)
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    rise, fall = edge_delays(crossings(time, dout, 0.5 * vdd), sent, start, period)
    delay = 0.5 * (rise + fall) if math.isfinite(rise) and math.isfinite(fall) else 0.0

    received, sample_times = [], []
    for index in range(len(sent)):
        instant = start + (index + 0.5) * period + delay
        sample_times.append(instant)
        if instant > time[-1]:
            received.append(None)
            continue
        value = float(np.interp(instant, time, dout))
        if value < 0.1 * vdd:
            received.append(0)
        elif value > 0.9 * vdd:
            received.append(1)
        else:
            received.append(None)
    errors = sum(1 for got, want in zip(received, sent) if got != want)
    return Decision(received, errors, rise, fall, sample_times)


def eye_margin(time, difference, start, sent, rising, falling, period=BIT_PERIOD):
    """Least distance of the baseband input at the bit centres from the trip point it must pass.

    A 1 is measured against the rising trip and a 0 against the falling trip, all in volts.
    """
    time, difference = check_waveform(time, difference)
    margins = []
    for index, bit in enumerate(sent):
        instant = start + (index + 0.5) * period
        if instant > time[-1]:
            raise ValueError("waveform ends before the last bit centre")
        value = float(np.interp(instant, time, difference))
        margins.append(value - rising if bit else falling - value)
    return min(margins)


def envelope(sent, start, period=BIT_PERIOD, edge=10e-9):
    """Carrier envelope points (s, 0..1) with real edges."""
    points = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(sent):
        if bit != level:
            moment = start + index * period
            points.append((moment, level))
            points.append((moment + edge, bit))
            level = bit
    points.append((start + len(sent) * period, level))
    return points


def window_mean(time, values, first, last):
    """Time-weighted mean of values from first to last, with the ends interpolated."""
    time, values = check_waveform(time, values)
    if not time[0] <= first < last <= time[-1]:
        raise ValueError(f"window {first:.4g} to {last:.4g} s lies outside the waveform")
    inside = (time > first) & (time < last)
    points = np.concatenate(([first], time[inside], [last]))
    levels = np.concatenate(([np.interp(first, time, values)], values[inside],
                             [np.interp(last, time, values)]))
    return float(np.trapezoid(levels, points) / (last - first))


def first_run_end(sent, length):
    """Index just past the first run of at least length ones."""
    count = 0
    for index, bit in enumerate(sent):
        count = count + 1 if bit else 0
        if count == length:
            end = index + 1
            while end < len(sent) and sent[end]:
                end += 1
            return end
    raise ValueError(f"no run of {length} ones in the pattern")


def detected_level(time, difference, start, sent, window=1e-6, run=4, period=BIT_PERIOD):
    """Mean baseband input over the last window of the first run of ones, in volts."""
    end = start + first_run_end(sent, run) * period
    return window_mean(time, difference, end - window, end)


def carrier_spans(points, level=0.5):
    """(start, end) spans in which the envelope points lie above level."""
    if len(points) < 2:
        raise ValueError("the envelope needs two or more points")
    times, levels = check_waveform([point[0] for point in points], [point[1] for point in points])
    spans = []
    opening = times[0] if levels[0] > level else None
    for moment, direction in crossings(times, levels, level):
        if direction > 0:
            opening = moment
        else:
            spans.append((opening, moment))
            opening = None
    if opening is not None:
        spans.append((opening, times[-1]))
    if not spans:
        raise ValueError("the carrier is never on")
    return spans


def carrier_supply(time, supply, points):
    """Mean current drawn while the carrier is on, positive in amperes.

    supply is the supply source's branch current, which is negative while the macro draws.
    """
    spans = carrier_spans(points)
    charge = sum(window_mean(time, supply, first, last) * (last - first) for first, last in spans)
    return -charge / sum(last - first for first, last in spans)


def decimate(time, spacing):
    """Indices of the first point in each slot of the given spacing."""
    if not spacing > 0:
        raise ValueError("spacing must be positive")
    slots = np.floor(np.asarray(time, dtype=float) / spacing).astype(np.int64)
    return np.unique(slots, return_index=True)[1]
