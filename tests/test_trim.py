"""Trim procedure against simulated dies."""

import tomllib
from pathlib import Path

import pytest

from fake_die import FakeDie
from jorwen.trim import STEP_MV, TARGET_MV, Tester, TrimError, trim_to_table

CASES = tomllib.loads((Path(__file__).parent / "cases" / "trim_dies.toml").read_text())["die"]


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_die(case, tmp_path):
    die = FakeDie(**case)
    lines = []
    status, result = trim_to_table(die, case["name"], tmp_path, report=lines.append)
    table = tmp_path / "trim_table.csv"
    print("\n".join(lines))
    if case["expect"] == "fail":
        assert status != 0
        assert result is None
        assert not table.exists()
        assert case["says"] in lines[-1]
        return
    assert status == 0
    assert table.exists()
    rows = table.read_text().splitlines()
    assert rows[0] == "die,thr_code,bias_code,threshold_mv,current_ua,status"
    assert rows[1].split(",")[0] == case["name"] and rows[1].endswith(",pass")
    if "thr_code" in case:
        assert result.thr_code == case["thr_code"]
    assert abs(result.threshold_mv - TARGET_MV) <= STEP_MV + 0.011
    assert abs(result.current_ua - 10.0) <= 0.5


def test_offset_follows_bias_needs_second_search(tmp_path):
    case = next(case for case in CASES if case["name"] == "offset_follows_bias")
    die = FakeDie(**case)
    result = Tester(die, report=lambda text: None).trim("r4")
    assert result.bias_code != 8
    assert result.thr_code != result.first_thr_code
    die.levels.update({f"thr{bit}": (result.first_thr_code >> bit) & 1 for bit in range(6)})
    assert abs(die.rising_trip_mv() - TARGET_MV) > 0.5


def test_trim_runs_at_27_whatever_the_deck_says(tmp_path):
    die = FakeDie(offset_mv=0.4)
    die.temperature = 70.0
    status, result = trim_to_table(die, "hot_deck", tmp_path, report=lambda text: None)
    assert status == 0
    assert die.temperature == 27.0
    assert die.vdd == 1.8


def test_each_trial_approaches_from_below():
    die = FakeDie(offset_mv=0.4)
    tester = Tester(die, report=lambda text: None)
    tester.rising_trial(TARGET_MV)
    levels = [volts for _, volts in die.points]
    assert levels[0] == pytest.approx((TARGET_MV - 2.0) * 1e-3)
    assert levels[-1] == pytest.approx(TARGET_MV * 1e-3)
    assert levels == sorted(levels)


def test_measured_trip_points():
    die = FakeDie(offset_mv=0.4, hysteresis_mv=0.3)
    tester = Tester(die, report=lambda text: None)
    tester.set_thr_code(20)
    rising = tester.measure_rising_trip()
    assert rising == pytest.approx(0.4 + 11.5 * 0.2, abs=0.011)
    falling = tester.measure_falling_trip(rising)
    assert falling == pytest.approx(rising - 0.3, abs=0.011)


def test_missing_vector_in_current_trial():
    die = FakeDie(fault="missing_monitor", fault_after=0)
    with pytest.raises(TrimError, match="no monitor measurement"):
        Tester(die, report=lambda text: None).current_trial()
