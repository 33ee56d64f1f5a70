"""Step-check measurement on known signals."""

import numpy as np
import pytest

from jorwen.step_check import BURST, LEAD, WINDOW, detected_mv, error_pct


def test_mean_over_the_last_window_only():
    time = np.linspace(0.0, LEAD + BURST, 2001)
    end = LEAD + BURST
    gate_diff = np.where(time >= end - WINDOW, 4e-3, 9e-3)
    assert detected_mv(time, gate_diff) == pytest.approx(4.0, rel=0.02)


def test_ripple_averages_out():
    time = np.linspace(0.0, LEAD + BURST, 20001)
    gate_diff = 3e-3 + 1e-3 * np.sin(2 * np.pi * time / (WINDOW / 10))
    assert detected_mv(time, gate_diff) == pytest.approx(3.0, abs=0.01)


def test_error_sign_and_order():
    assert error_pct(0.934, 1.0) == pytest.approx(-6.6)
    assert error_pct(1.0, 0.934) == pytest.approx(7.07, abs=0.01)


def test_empty_window_fails():
    time = np.linspace(0.0, LEAD, 100)
    with pytest.raises(ValueError, match="averaging window"):
        detected_mv(time, np.zeros_like(time))


def test_zero_reference_fails():
    with pytest.raises(ValueError, match="zero"):
        error_pct(1.0, 0.0)
