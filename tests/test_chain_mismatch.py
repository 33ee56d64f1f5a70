"""Chain mismatch record: reading a bench's printed figures."""

import pytest

from jorwen.chain_mismatch import read_figures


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
