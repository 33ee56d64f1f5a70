"""Oscillator trim figures on known edge times."""

import pytest

from jorwen.osc_figures import CODES, FigureError, figures, read_edges


def edge_lines(frequencies_mhz, start=2e-6):
    return "\n".join(f"osc_edges {code} {start:.6e} {start + 8 / (f * 1e6):.6e}"
                     for code, f in enumerate(frequencies_mhz))


def geometric(step=0.025, middle_mhz=2.0):
    return [middle_mhz * (1 + step) ** (code - 16) for code in range(CODES)]


def test_eight_periods_give_the_frequency():
    print("reading 32 codes at 2.5 % steps", flush=True)
    frequencies = read_edges(edge_lines(geometric()))
    assert frequencies[16] == pytest.approx(2.0, rel=1e-5)
    assert frequencies[0] == pytest.approx(2.0 / 1.025 ** 16, rel=1e-5)


def test_known_figures():
    values = figures(geometric())
    assert values["freq_mhz"] == pytest.approx(2.0)
    assert values["code_nominal"] == 16
    assert values["step_max_pct"] == pytest.approx(2.5)
    assert values["range_low_pct"] == pytest.approx((1.025 ** -16 - 1) * 100)
    assert values["range_high_pct"] == pytest.approx((1.025 ** 15 - 1) * 100)
    assert values["range_low_pct"] < 0 < values["range_high_pct"]


def test_largest_step_found_in_either_half():
    print("one 4 % step low, then high", flush=True)
    low = geometric(0.02)
    low[:5] = [f / 1.02 for f in low[:5]]
    high = geometric(0.02)
    high[27:] = [f * 1.02 for f in high[27:]]
    assert figures(low)["step_max_pct"] == pytest.approx(4.04, abs=0.01)
    assert figures(high)["step_max_pct"] == pytest.approx(4.04, abs=0.01)


def test_step_down_is_negative():
    frequencies = geometric()
    frequencies[15], frequencies[16] = frequencies[16], frequencies[15]
    values = figures(frequencies)
    assert values["step_min_pct"] == pytest.approx(-2.44, abs=0.01)


def test_nominal_code_nearest_either_side():
    below = geometric()
    below[20] = 1.99
    above = geometric()
    above[20] = 2.01
    below[16] = above[16] = 1.95
    assert figures(below)["code_nominal"] == 20
    assert figures(above)["code_nominal"] == 20


def test_missing_code_fails():
    text = edge_lines(geometric()).splitlines()
    del text[7]
    with pytest.raises(FigureError, match="codes \\[7\\]"):
        read_edges("\n".join(text))


def test_garbled_line_fails():
    text = edge_lines(geometric()).replace("osc_edges 3 ", "osc_edges 3 x", 1)
    with pytest.raises(FigureError, match="unreadable"):
        read_edges(text)


def test_swapped_edges_fail():
    lines = edge_lines(geometric()).splitlines()
    code, first, last = lines[5].split()[1:]
    lines[5] = f"osc_edges {code} {last} {first}"
    with pytest.raises(FigureError, match="not after"):
        read_edges("\n".join(lines))


def test_empty_log_fails():
    with pytest.raises(FigureError, match="no edge times"):
        read_edges("")
