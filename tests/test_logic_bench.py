"""Reading the correlator testbench's result."""

import pytest

from jorwen.logic_bench import BenchError, read_result

CLOSING = ("sampling at error 7.5 %, stretch 1.2 us\n"
           "411 cases, 290 of them with a match\n"
           "failures = 3\n"
           "unknown = 12\n"
           "tests/rtl/correlator_tb.sv:492: $finish called at 86553880290 (1ps)\n")


def test_reads_failures_and_unknown():
    assert read_result(CLOSING) == {"failures": 3, "unknown": 12}


def test_missing_line_fails():
    with pytest.raises(BenchError, match="no 'failures ='"):
        read_result(CLOSING.replace("failures = 3\n", ""))
    with pytest.raises(BenchError, match="no 'unknown ='"):
        read_result(CLOSING.replace("unknown = 12\n", ""))
    with pytest.raises(BenchError):
        read_result("")


def test_garbled_count_fails():
    for garbled in ("failures = x", "failures = -1", "failures = 2.5"):
        with pytest.raises(BenchError, match="unreadable"):
            read_result(CLOSING.replace("failures = 3", garbled))


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="twice"):
        read_result(CLOSING + "failures = 0\n")
