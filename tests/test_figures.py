"""Reading the figures that a bench or deck printed."""

import pytest

from jorwen.figures import read_figures


def test_reads_figures_and_skips_progress():
    text = "codes held, now at 0 C and 1.7 V\nbit_errors = 0\neye_margin_mv = 2.04\nthr_code = 19\n"
    assert read_figures(text) == {"bit_errors": 0.0, "eye_margin_mv": 2.04, "thr_code": 19.0}


def test_garbled_number_fails():
    with pytest.raises(ValueError, match="unreadable"):
        read_figures("bit_errors = two\n")
    with pytest.raises(ValueError, match="unreadable"):
        read_figures("eye_margin_mv = nan\n")


def test_missing_figures_give_nothing():
    assert read_figures("chain: FAILED: trial 3: simulation failed\n") == {}


def test_padded_deck_output():
    log = ("d25                 =  6.718613e-03 from=  1.150000e-05 to=  1.200000e-05\n"
           "tdecay              =  1.831137e-05\n"
           "det25_mv = 6.7186130016e+00\n"
           "Note: Simulation executed from .control section\n")
    figures = read_figures(log)
    assert figures == {"tdecay": pytest.approx(1.831137e-05), "det25_mv": pytest.approx(6.718613)}


def test_last_value_of_a_name_is_kept():
    assert read_figures("base = 1.0\nbase = -2.5e-3\n") == {"base": -2.5e-3}
