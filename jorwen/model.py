"""Jorwen receiver model."""

import dataclasses
import math

import numpy as np

from jorwen import bits

PORT_OHMS = 50.0
TARGET_V = 2.5e-3
WINDOW_V = 1.0e-3
CURVE_DBM = list(range(-50, -35))
SENSITIVITY_BER = 1e-3
SENSITIVITY_RANGE_DBM = (-60.0, -36.0)
SENSITIVITY_RESOLUTION_DB = 0.02


class ModelError(ValueError):
    """A block figure is missing or out of range, so the model has no answer."""


@dataclasses.dataclass
class Blocks:
    """Block figures of one corner, in SI units.

    rf_gain     A_rf, port EMF to detector drain at the carrier (V/V)
    k2, k4      detector curve, V_det = k2 A_d^2 + k4 A_d^4 (1/V, 1/V^3)
    tau_det     detector time constant (s)
    bb_gain     G_bb, baseband gain at low frequency (V/V)
    bb_pole     f_bb, baseband -3 dB frequency (Hz)
    noise       sigma_n, noise at the baseband input, an estimate from .noise (V rms)
    rising      V_rise, trimmed rising trip at the corner, at the baseband input (V)
    hysteresis  V_hys, rising less falling trip (V)
    """
    rf_gain: float
    k2: float
    k4: float
    tau_det: float
    bb_gain: float
    bb_pole: float
    noise: float
    rising: float
    hysteresis: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"block figure {field.name} is not a number: {value!r}")
        for name in ("rf_gain", "k2", "tau_det", "bb_gain", "bb_pole", "noise", "rising"):
            if getattr(self, name) <= 0:
                raise ModelError(f"block figure {name} must be positive, not {getattr(self, name)}")
        if self.hysteresis < 0:
            raise ModelError(f"hysteresis must not be negative, not {self.hysteresis}")

    @property
    def tau_bb(self):
        return 1.0 / (2 * math.pi * self.bb_pole)


# RF stage and detector

def port_emf(power_dbm):
    """Peak EMF behind the 50 ohm port for an available power."""
    return math.sqrt(8 * PORT_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def drain_amplitude(blocks, power_dbm):
    """A_d = A_rf E."""
    return blocks.rf_gain * port_emf(power_dbm)


def detector_output(blocks, drain):
    """Settled ref - det for a carrier of peak amplitude A_d at the drain."""
    return blocks.k2 * drain ** 2 + blocks.k4 * drain ** 4


def fit_detector(drains, outputs):
    """Least-squares k2 and k4 of V_det = k2 A^2 + k4 A^4 through the origin."""
    drains = np.asarray(drains, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if drains.shape != outputs.shape or len(drains) < 2:
        raise ModelError("the detector fit needs two or more amplitudes, each with an output")
    if not (np.all(np.isfinite(drains)) and np.all(np.isfinite(outputs))) or np.any(drains <= 0):
        raise ModelError("the detector fit was given an amplitude or output that is not a number")
    basis = np.column_stack([drains ** 2, drains ** 4])
    (k2, k4), *_ = np.linalg.lstsq(basis, outputs, rcond=None)
    return float(k2), float(k4)


def settled_levels(ends, dwell, tau):
    """Settled outputs of a staircase of carrier levels, each held for dwell.

    A single pole reaches V_end(i) = V(i) + (V_end(i-1) - V(i)) exp(-dwell / tau), starting at 0.
    """
    if not (dwell > 0 and tau > 0):
        raise ModelError("the staircase needs a positive dwell and time constant")
    decay = math.exp(-dwell / tau)
    settled, previous = [], 0.0
    for end in ends:
        settled.append((end - previous * decay) / (1 - decay))
        previous = end
    return settled


def burst_mean(settled, tau, start, stop):
    """Mean over [start, stop] of a single pole's response to a burst from t = 0."""
    if not 0 <= start < stop:
        raise ModelError("the averaging window is empty")
    tail = tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)
    return settled * (1 - tail)


# Baseband

def step_response(time, tau_det, tau_bb):
    """Unit step through the detector pole and the baseband pole."""
    time = np.maximum(np.asarray(time, dtype=float), 0.0)
    if math.isclose(tau_det, tau_bb, rel_tol=1e-6):
        tau = tau_det
        return 1 - (1 + time / tau) * np.exp(-time / tau)
    return 1 - (tau_det * np.exp(-time / tau_det) - tau_bb * np.exp(-time / tau_bb)) / (tau_det - tau_bb)


def baseband_input(time, sent, level, tau_det, tau_bb, start=0.0, period=bits.BIT_PERIOD):
    """ref - det through both poles, referred to the baseband input, for the sent bits.

    Each change of the envelope adds a step of the settled level, so a bit's sample holds the
    residue of the bits before it.
    """
    signal = np.zeros_like(np.asarray(time, dtype=float))
    previous = 0
    for index, bit in enumerate(sent):
        if bit != previous:
            edge = start + index * period
            signal += (bit - previous) * level * step_response(np.asarray(time) - edge, tau_det, tau_bb)
            previous = bit
    return signal


# Decision

def sample_delay(time, signal, sent, rising, falling, start=0.0, period=bits.BIT_PERIOD):
    """Mean of the carrier-on and carrier-off delays of a hysteretic decision on the signal."""
    state, toggles = 0, []
    for moment, value in zip(time, signal):
        if state == 0 and value > rising:
            state = 1
            toggles.append((moment, 1))
        elif state == 1 and value < falling:
            state = 0
            toggles.append((moment, -1))
    rise, fall = bits.edge_delays(toggles, sent, start, period)
    if not (math.isfinite(rise) and math.isfinite(fall)):
        return 0.0
    return 0.5 * (rise + fall)


def margins(time, signal, sent, rising, falling, delay, start=0.0, period=bits.BIT_PERIOD):
    """Distance of each bit's sample from the trip it must not cross, positive when right.

    A bit after a 0 is held against the rising trip and a bit after a 1 against the falling trip.
    """
    result, previous = [], 0
    for index, bit in enumerate(sent):
        instant = start + (index + 0.5) * period + delay
        if instant > time[-1]:
            raise ModelError("the signal ends before the last sample")
        value = float(np.interp(instant, time, signal))
        trip = rising if previous == 0 else falling
        result.append(value - trip if bit else trip - value)
        previous = bit
    return result


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def error_rate(bit_margins, sigma):
    """Mean over the bits of the chance that Gaussian noise of sigma crosses the margin."""
    if not sigma > 0:
        raise ModelError("noise sigma must be positive")
    return sum(q_function(margin / sigma) for margin in bit_margins) / len(bit_margins)


@dataclasses.dataclass
class Outcome:
    ber: float
    rising: float
    falling: float
    one_margin: float
    zero_margin: float
    level: float


def pattern_outcome(blocks, power_dbm, rising, sent=None, resolution=5e-9):
    """Error rate of the pattern at one input power and one rising trip."""
    sent = bits.sent_bits() if sent is None else sent
    falling = rising - blocks.hysteresis
    level = detector_output(blocks, drain_amplitude(blocks, power_dbm))
    # Run on for a bit after the pattern, since a slow detector delays the last samples past it.
    time = np.arange(0.0, (len(sent) + 1) * bits.BIT_PERIOD + resolution, resolution)
    signal = baseband_input(time, sent, level, blocks.tau_det, blocks.tau_bb)
    delay = sample_delay(time, signal, sent, rising, falling)
    bit_margins = margins(time, signal, sent, rising, falling, delay)
    ones = [m for m, bit in zip(bit_margins, sent) if bit]
    zeros = [m for m, bit in zip(bit_margins, sent) if not bit]
    return Outcome(error_rate(bit_margins, blocks.noise), rising, falling, min(ones), min(zeros), level)


def worst_outcome(outcomes):
    """The outcome of the highest error rate, the first of equals."""
    if not outcomes:
        raise ModelError("no outcome to choose from")
    worst = outcomes[0]
    for outcome in outcomes[1:]:
        if outcome.ber > worst.ber:
            worst = outcome
    return worst


def bit_error_rate(blocks, power_dbm, sent=None):
    """Worst error rate over both edges of the trimmed window and the measured trimmed trip."""
    trips = [TARGET_V - WINDOW_V, TARGET_V + WINDOW_V, blocks.rising]
    return worst_outcome([pattern_outcome(blocks, power_dbm, trip, sent) for trip in trips])


def sensitivity(blocks, sent=None):
    """Least input power whose worst error rate is within SENSITIVITY_BER, by bisection.

    None when even the top of the range misses, where the detector's fit ends.
    """
    low, high = SENSITIVITY_RANGE_DBM
    if bit_error_rate(blocks, high, sent).ber > SENSITIVITY_BER:
        return None
    if bit_error_rate(blocks, low, sent).ber <= SENSITIVITY_BER:
        return low
    while high - low > SENSITIVITY_RESOLUTION_DB:
        middle = 0.5 * (low + high)
        if bit_error_rate(blocks, middle, sent).ber <= SENSITIVITY_BER:
            high = middle
        else:
            low = middle
    return high
