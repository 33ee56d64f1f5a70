"""Crossing record: reading signoff sim's output and judging budgets."""

import pytest

from jorwen.crossings import judge_budget, parse_output

OUTPUT = """\
bias_loop ss_1v9_0c: imon_ua=10.953, loop_gain_db=-8.5815, loop_dc_db=-8.5816
row bias_loop, met: -8.581474 dB (at most -3) at ss_1v9_0c
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.bias_loop/spec
"""


def test_figures_and_rows():
    figures, rows = parse_output("bias_loop", "ss_1v9_0c", OUTPUT)
    assert figures == {"bias_loop.imon_ua": 10.953, "bias_loop.loop_gain_db": -8.5815,
                       "bias_loop.loop_dc_db": -8.5816}
    assert rows["bias_loop"][0] is True


def test_missed_row_is_not_met():
    text = OUTPUT.replace("row bias_loop, met:", "row bias_loop, missed:")
    _, rows = parse_output("bias_loop", "ss_1v9_0c", text)
    assert rows["bias_loop"][0] is False


def test_other_corner_is_ignored():
    figures, _ = parse_output("bias_loop", "ff_1v9_0c", OUTPUT)
    assert figures == {}


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        parse_output("bias_loop", "ss_1v9_0c", "bias_loop ss_1v9_0c: imon_ua=abc")
    with pytest.raises(ValueError, match="unreadable"):
        parse_output("bias_loop", "ss_1v9_0c", "bias_loop ss_1v9_0c: imon_ua")


def test_budget_edges_both_ways():
    assert judge_budget("cmp_dc.hyst_mv", 0.3) is True
    assert judge_budget("cmp_dc.hyst_mv", 0.45) is False
    assert judge_budget("cmp_dc.hyst_mv", 0.15) is False
    assert judge_budget("det_cw.decay_us", 0.39) is True
    assert judge_budget("det_cw.decay_us", 0.41) is False
    assert judge_budget("cmp_dc.trip_code63_mv", -6.1) is True
    assert judge_budget("cmp_dc.trip_code63_mv", 6.1) is False
    assert judge_budget("bb_ac.idd_ua", 20.0) is None
