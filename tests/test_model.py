"""Receiver model: known answers and failures."""

import math

import numpy as np
import pytest

from jorwen import model
from jorwen.model_bench import DECAY_WINDOWS, decay_constant, pole_of, read_printed
from jorwen.trim import TrimError

TYPICAL = dict(rf_gain=6.13, k2=6.78, k4=-221.6, tau_det=0.255e-6, bb_gain=13.9, bb_pole=716e3,
               noise=37.5e-6, rising=2.345e-3, hysteresis=0.308e-3)


def blocks(**changes):
    return model.Blocks(**{**TYPICAL, **changes})


def test_port_emf_at_minus_40_dbm():
    assert model.port_emf(-40.0) == pytest.approx(6.325e-3, rel=1e-3)
    assert model.port_emf(-46.0) == pytest.approx(6.325e-3 / 2, rel=4e-3)


def test_two_pole_step_residue():
    # 1 - (1 us e^-2 - 0.5 us e^-4) / 0.5 us at 2 us
    value = model.step_response([2e-6], 1e-6, 0.5e-6)[0]
    assert value == pytest.approx(0.747645, abs=1e-5)
    # swapping the poles gives the same response
    assert model.step_response([2e-6], 0.5e-6, 1e-6)[0] == pytest.approx(value, abs=1e-12)
    assert model.step_response([-1e-6], 1e-6, 0.5e-6)[0] == 0.0


def test_equal_poles_step():
    value = model.step_response([1e-6], 1e-6, 1e-6)[0]
    assert value == pytest.approx(1 - 2 * math.exp(-1), abs=1e-9)


def test_residue_of_a_preceding_one_at_the_sample():
    # a lone 0 after four 1s, sampled at its centre: what is left of the 1s
    sent = [1, 1, 1, 1, 0]
    time = np.array([4.5 * 4e-6])
    signal = model.baseband_input(time, sent, 1.0, 1e-6, 0.5e-6)
    up = model.step_response(time, 1e-6, 0.5e-6)[0]
    down = model.step_response(time - 16e-6, 1e-6, 0.5e-6)[0]
    assert signal[0] == pytest.approx(up - down, abs=1e-12)
    assert signal[0] == pytest.approx(1 - model.step_response([2e-6], 1e-6, 0.5e-6)[0], rel=1e-6)


def test_error_rate_matches_q_function():
    assert model.q_function(3.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.error_rate([3e-3, 3e-3], 1e-3) == pytest.approx(1.3499e-3, rel=1e-3)
    # one bad bit of two halves the rate, and a negative margin reads as likely wrong
    assert model.error_rate([3e-3, 100e-3], 1e-3) == pytest.approx(1.3499e-3 / 2, rel=1e-3)
    assert model.error_rate([-3e-3], 1e-3) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_worst_outcome_in_both_orders():
    low = model.Outcome(ber=1e-9, rising=1.5e-3, falling=1.2e-3, one_margin=1, zero_margin=1, level=1)
    high = model.Outcome(ber=2e-4, rising=3.5e-3, falling=3.2e-3, one_margin=1, zero_margin=1, level=1)
    assert model.worst_outcome([low, high]) is high
    assert model.worst_outcome([high, low]) is high


def test_margins_use_the_trip_of_the_previous_bit():
    time = np.linspace(0, 4 * 4e-6, 1601)
    signal = np.array([0.0 if t < 4e-6 else 2e-3 if t < 8e-6 else 1.5e-3 if t < 12e-6 else 0.0
                       for t in time])
    result = model.margins(time, signal, [0, 1, 1, 0], 2.5e-3, 1.0e-3, 0.0)
    # a 1 after a 0 against the rising trip, a 1 after a 1 and a 0 after a 1 against the falling
    assert result == pytest.approx([2.5e-3, -0.5e-3, 0.5e-3, 1.0e-3], abs=1e-9)


def test_window_edge_with_the_highest_rate_is_taken():
    weak = model.bit_error_rate(blocks(), -44.5)
    assert weak.rising == pytest.approx(3.5e-3)
    strong = model.bit_error_rate(blocks(), -40.0)
    assert strong.rising == pytest.approx(1.5e-3)
    assert strong.ber < 1e-3 < weak.ber


def test_slow_detector_leaves_errors():
    assert model.bit_error_rate(blocks(), -40.0).ber < 1e-12
    assert model.bit_error_rate(blocks(tau_det=2.6e-6), -40.0).ber > 0.1


def test_detector_fit_recovers_its_curve():
    drains = np.array([15e-3, 30e-3, 60e-3])
    outputs = 6.0 * drains ** 2 - 200.0 * drains ** 4
    k2, k4 = model.fit_detector(drains, outputs)
    assert (k2, k4) == (pytest.approx(6.0, rel=1e-6), pytest.approx(-200.0, rel=1e-6))


def test_staircase_settling():
    tau, dwell = 0.3e-6, 0.9e-6
    decay = math.exp(-dwell / tau)
    first = 2e-3 * (1 - decay)
    second = 8e-3 + (first - 8e-3) * decay
    assert model.settled_levels([first, second], dwell, tau) == pytest.approx([2e-3, 8e-3], rel=1e-9)


def test_burst_mean_of_a_settled_pole():
    # the mean of 1 - exp(-t / tau) over [tau, 2 tau]
    expected = 1 - (math.exp(-1) - math.exp(-2))
    assert model.burst_mean(1.0, 1e-6, 1e-6, 2e-6) == pytest.approx(expected, rel=1e-9)


def test_sensitivity_lies_between_known_powers():
    level = model.sensitivity(blocks())
    assert -45.0 < level < -44.0
    assert model.bit_error_rate(blocks(), level).ber <= model.SENSITIVITY_BER


@pytest.mark.parametrize("name, value", [("noise", math.nan), ("tau_det", 0.0), ("rf_gain", None),
                                         ("bb_pole", "716e3"), ("hysteresis", -1e-4)])
def test_missing_or_garbled_block_figure_fails(name, value):
    with pytest.raises(model.ModelError):
        blocks(**{name: value})


def test_printed_figures_are_read_and_checked():
    text = "Note: something\ncoupling = 8.7e-01\nbase = -1.5e-12\n"
    assert read_printed(text, ["coupling", "base"]) == {"coupling": 0.87, "base": -1.5e-12}
    with pytest.raises(TrimError, match="printed no"):
        read_printed(text, ["coupling", "decay_s"])
    with pytest.raises(TrimError, match="unreadable"):
        read_printed("decay_s = failed\n", ["decay_s"])
    with pytest.raises(TrimError, match="unreadable"):
        read_printed("decay_s = nan\n", ["decay_s"])


def test_pole_of_a_first_order_response():
    frequency = np.logspace(3, 8, 101)
    gain = 14.0 / np.sqrt(1 + (frequency / 700e3) ** 2)
    level, pole = pole_of(frequency, gain)
    assert level == pytest.approx(14.0, rel=1e-3)
    assert pole == pytest.approx(700e3, rel=0.02)
    with pytest.raises(TrimError):
        pole_of(frequency[:10], gain[:10])


def test_decay_constant_from_two_windows():
    tau = 0.3e-6
    (early_start, early_end), (late_start, late_end) = DECAY_WINDOWS.values()
    early = math.exp(-0.5 * (early_start + early_end) / tau)
    late = math.exp(-0.5 * (late_start + late_end) / tau)
    assert decay_constant(5e-3 * early, 5e-3 * late) == pytest.approx(tau, rel=1e-3)
    # a slow decay stays readable
    slow = 3e-6
    assert decay_constant(math.exp(-0.125e-6 / slow), math.exp(-0.725e-6 / slow)) == pytest.approx(slow, rel=1e-3)
    with pytest.raises(TrimError):
        decay_constant(late, early)
    with pytest.raises(TrimError):
        decay_constant(1e-3, -1e-4)
