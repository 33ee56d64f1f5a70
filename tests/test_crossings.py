"""Crossing record: reading the deck's log and signoff sim's rows, judging budgets."""

import pytest

from jorwen.crossings import judge_budget, parse_figures, parse_rows

DECK_LOG = """\
t_out               =  2.515620e-05
idd_avg             =  -4.661581e-05 from=  1.100000e-05 to=  1.208140e-05
latency_us = 1.5620000000e-01
hyst_mv = 3.3577000000e-01
Note: Simulation executed from .control section
"""

SIM_OUTPUT = """\
bias_loop ss_1v9_0c: imon_ua=10.953, loop_gain_db=-8.5815, loop_dc_db=-8.5816
row bias_loop, met: -8.581474 dB (at most -3) at ss_1v9_0c
row s11, met on the schematic: -15.41458 dB (at most -7) at ss_1v9_0c
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.bias_loop/spec
"""


def test_figures_from_the_deck_log():
    figures = parse_figures("cmp_dc", DECK_LOG)
    assert figures["cmp_dc.latency_us"] == pytest.approx(0.1562)
    assert figures["cmp_dc.hyst_mv"] == pytest.approx(0.33577)
    assert figures["cmp_dc.idd_avg"] == pytest.approx(-4.661581e-05)


def test_last_value_of_a_name_wins():
    figures = parse_figures("cmp_dc", "hold_us = 1.0\nhold_us = 2.0\n")
    assert figures["cmp_dc.hold_us"] == 2.0


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="unreadable"):
        parse_figures("cmp_dc", "hyst_mv = abc\n")


def test_rows_met_and_missed():
    rows = parse_rows(SIM_OUTPUT)
    assert rows["bias_loop"][0] is True
    assert rows["s11"][0] is True
    rows = parse_rows(SIM_OUTPUT.replace("row bias_loop, met:", "row bias_loop, missed:"))
    assert rows["bias_loop"][0] is False


def test_budget_edges_both_ways():
    assert judge_budget("cmp_dc.hyst_mv", 0.3) is True
    assert judge_budget("cmp_dc.hyst_mv", 0.45) is False
    assert judge_budget("cmp_dc.hyst_mv", 0.15) is False
    assert judge_budget("det_cw.decay_us", 0.29) is True
    assert judge_budget("det_cw.decay_us", 0.31) is False
    assert judge_budget("cmp_dc.trip_code63_mv", -6.1) is True
    assert judge_budget("cmp_dc.trip_code63_mv", 6.1) is False
    assert judge_budget("bb_ac.idd_ua", 20.0) is None


def test_hysteresis_and_edge_budgets():
    assert judge_budget("cmp_dc.hyst_mv", 0.36) is False
    assert judge_budget("cmp_dc.hyst_min_mv", 0.25) is True
    assert judge_budget("cmp_dc.hyst_min_mv", 0.19) is False
    assert judge_budget("cmp_dc.hyst_max_mv", 0.34) is True
    assert judge_budget("cmp_dc.hyst_max_mv", 0.36) is False
    assert judge_budget("cmp_dc.edges_max", 1) is True
    assert judge_budget("cmp_dc.edges_max", 3) is False
    assert judge_budget("cmp_dc.edges_min", 1) is True
    assert judge_budget("cmp_dc.edges_min", 0) is False


def test_edge_counts_from_the_deck_log():
    figures = parse_figures("cmp_dc", "edges_rise_code63 = 1\nedges_fall_code63 = 5\n"
                            "edges_max = 5.0000000000e+00\nedges_min = 1.0000000000e+00\n")
    assert figures["cmp_dc.edges_fall_code63"] == 5
    assert figures["cmp_dc.edges_rise_code63"] == 1
    assert figures["cmp_dc.edges_max"] == 5
    assert figures["cmp_dc.edges_min"] == 1
