"""Oscillator coarse-step figures on known edge times."""

import pytest

from jorwen.osc_coarse import CoarseError, figures, read_run


def run_text(edges, points=2000, iterations=6000):
    lines = [f"edge {number + 1} {edge:.6e}" for number, edge in enumerate(edges)]
    return "\n".join(lines + [f"points {points}", f"Transient iterations = {iterations}"])


def test_known_spread():
    print("periods of 500, 490 and 510 ns", flush=True)
    edges, points, iterations = read_run(run_text([3e-6, 3.5e-6, 3.99e-6, 4.5e-6]))
    values = figures(edges, points, iterations)
    assert values["period_ns"] == pytest.approx(500)
    assert values["spread_low_pct"] == pytest.approx(-2.0)
    assert values["spread_high_pct"] == pytest.approx(2.0)
    assert values["points_per_us"] == pytest.approx(50)
    assert values["iterations_per_point"] == pytest.approx(3)


def test_spread_in_either_order():
    print("long period first, then last", flush=True)
    first = figures([0, 600e-9, 1100e-9, 1600e-9], 100, 300)
    last = figures([0, 500e-9, 1000e-9, 1600e-9], 100, 300)
    assert first["spread_high_pct"] == pytest.approx(last["spread_high_pct"])
    assert first["spread_high_pct"] == pytest.approx((600 / (1600 / 3) - 1) * 100)
    assert first["spread_low_pct"] < 0 < first["spread_high_pct"]


def test_repeated_edge_dropped():
    print("a failed meas repeats the last edge", flush=True)
    edges, _, _ = read_run(run_text([1e-6, 1.5e-6, 2e-6, 2e-6, 2e-6]))
    assert edges == [1e-6, 1.5e-6, 2e-6]


@pytest.mark.parametrize("text", [
    run_text([1e-6, 1.5e-6]).replace("points 2000", ""),
    run_text([1e-6, 1.5e-6]).replace("Transient iterations = 6000", ""),
    run_text([1e-6, 1.5e-6]).replace("edge 2 1.500000e-06", "edge 2 garbled"),
    run_text([1e-6, 1.5e-6, 1.2e-6]),
])
def test_bad_output_fails(text):
    print("missing or garbled output", flush=True)
    with pytest.raises(CoarseError):
        read_run(text)


def test_too_few_edges_fail():
    with pytest.raises(CoarseError):
        figures([1e-6, 1.5e-6], 100, 300)
    with pytest.raises(CoarseError):
        figures([1e-6, 1.5e-6, 2e-6], 0, 300)
