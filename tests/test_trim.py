"""Trim procedure against simulated dies."""

import math
import tomllib
from pathlib import Path

import pytest

from fake_die import FakeDie
from jorwen.die import NgspiceDie
from jorwen.trim import RESOLUTION_MV, STEP_MV, TARGET_MV, Tester, TrimError, trim_to_table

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
    assert abs(result.threshold_mv - TARGET_MV) <= STEP_MV + RESOLUTION_MV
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
    rising = tester.measure_rising_trip(TARGET_MV, 0.6)
    assert rising.level_mv == pytest.approx(0.4 + 11.5 * 0.2, abs=RESOLUTION_MV / 2)
    falling = tester.measure_falling_trip(rising)
    assert falling.level_mv == pytest.approx(rising.level_mv - 0.3, abs=RESOLUTION_MV)


@pytest.mark.parametrize("trip_mv", [-4.3, 0.25, 2.45, 4.95, 9.8])
def test_window_widens_to_the_trip(trip_mv):
    die = FakeDie(offset_mv=trip_mv - 6.3)
    tester = Tester(die, report=lambda text: None)
    tester.set_thr_code(0)
    trip = tester.measure_rising_trip(TARGET_MV - 0.2, 0.2)
    assert die.rising_trip_mv() == pytest.approx(trip_mv)
    assert trip.level_mv == pytest.approx(trip_mv, abs=RESOLUTION_MV / 2)
    assert tester.trials <= 14


@pytest.mark.parametrize("trip_mv, says", [(-5.6, "rising trip below -5.50 mV"),
                                           (10.6, "rising trip above 10.50 mV")])
def test_trip_beyond_the_range_fails(trip_mv, says):
    die = FakeDie(offset_mv=trip_mv - 6.3)
    tester = Tester(die, report=lambda text: None)
    tester.set_thr_code(0)
    with pytest.raises(TrimError, match=says):
        tester.measure_rising_trip(TARGET_MV, 0.6)


def test_falling_trip_window_widens():
    die = FakeDie(offset_mv=0.4, hysteresis_mv=1.7)
    tester = Tester(die, report=lambda text: None)
    tester.set_thr_code(20)
    rising = tester.measure_rising_trip(TARGET_MV, 0.6)
    falling = tester.measure_falling_trip(rising, window_mv=0.5)
    assert falling.level_mv == pytest.approx(rising.level_mv - 1.7, abs=RESOLUTION_MV)


@pytest.mark.parametrize("gate_gain, gate_offset_mv", [(1.0, 0.8), (1.0, -0.8), (2.0, 0.0),
                                                      (0.5, 0.3)])
def test_trim_reads_the_pin_level_not_the_gates(gate_gain, gate_offset_mv):
    die = FakeDie(offset_mv=1.3, gate_gain=gate_gain, gate_offset_mv=gate_offset_mv)
    result = Tester(die, report=lambda text: None, probe_gates=True).trim("gates")
    assert result.thr_code == 26
    assert result.threshold_mv == pytest.approx(2.4, abs=RESOLUTION_MV / 2)
    expected_gate = 2.4 * gate_gain + gate_offset_mv
    assert result.threshold_gate_mv == pytest.approx(expected_gate, abs=RESOLUTION_MV * gate_gain)


def test_table_holds_the_pin_level(tmp_path):
    die = FakeDie(offset_mv=1.3, gate_offset_mv=0.8)
    status, result = trim_to_table(die, "table", tmp_path, report=lambda text: None)
    assert status == 0
    row = (tmp_path / "trim_table.csv").read_text().splitlines()[1].split(",")
    assert float(row[3]) == pytest.approx(2.4, abs=RESOLUTION_MV / 2)


def test_trim_needs_no_inner_node():
    die = FakeDie(offset_mv=1.3, fault="missing_gates", fault_after=0)
    result = Tester(die, report=lambda text: None).trim("pins_only")
    assert result.thr_code == 26
    assert math.isnan(result.threshold_gate_mv)


@pytest.mark.parametrize("fault, says", [("missing_gates", "no gate_diff measurement"),
                                         ("nan_gates", "ref - det is not a number")])
def test_probed_gates_missing_or_garbled_fail(fault, says):
    die = FakeDie(offset_mv=1.3, fault=fault, fault_after=5)
    with pytest.raises(TrimError, match=says):
        Tester(die, report=lambda text: None, probe_gates=True).trim("probed")


@pytest.mark.parametrize("offset_mv", [-3.85, -1.1, 0.0, 0.37, 1.3, 5.0, 8.7])
def test_hinted_search_finds_the_bisection_code(offset_mv):
    plain = Tester(FakeDie(offset_mv=offset_mv), report=lambda text: None)
    code = plain.search_threshold_code()
    for hint in [-4, 0, 5, 19, code - 1, code, code + 1, 40, 63, 80]:
        die = FakeDie(offset_mv=offset_mv)
        tester = Tester(die, report=lambda text: None)
        assert tester.search_threshold_code(hint) == code, f"hint {hint}"
        if hint == code and 0 < code:
            assert tester.trials == 2


@pytest.mark.parametrize("offset_mv, says", [(-5.0, "code 0"), (9.5, "code 63")])
@pytest.mark.parametrize("hint", [0, 19, 63])
def test_hinted_search_fails_past_either_end(offset_mv, says, hint):
    tester = Tester(FakeDie(offset_mv=offset_mv), report=lambda text: None)
    with pytest.raises(TrimError, match=says):
        tester.search_threshold_code(hint)


def test_repeated_trial_is_not_simulated_again():
    die = FakeDie(offset_mv=0.4)
    tester = Tester(die, report=lambda text: None)
    tester.set_thr_code(20)
    first = tester.rising_trial(2.0)
    assert tester.rising_trial(2.0) == first
    assert die.count == 1
    tester.set_thr_code(21)
    tester.rising_trial(2.0)
    tester.set_conditions(70.0, 1.9)
    tester.set_thr_code(20)
    tester.rising_trial(2.0)
    assert die.count == 3


def test_trim_trial_count():
    die = FakeDie(offset_mv=1.3, offset_per_bias=0.05, current_ua=9.2)
    tester = Tester(die, report=lambda text: None)
    result = tester.trim("count", thr_hint=26)
    print(f"{result.trials} trials with a close hint")
    assert result.trials <= 20


def test_missing_vector_in_current_trial():
    die = FakeDie(fault="missing_monitor", fault_after=0)
    with pytest.raises(TrimError, match="no monitor measurement"):
        Tester(die, report=lambda text: None).current_trial()
class RecordingSession:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return []


def test_test_input_drives_half_the_level_on_each_pin():
    die = NgspiceDie.__new__(NgspiceDie)
    die.session = RecordingSession()
    die.set_test_input([(0.0, 0.5e-3), (1e-6, 2.5e-3)])
    driven = {}
    for text in die.session.commands:
        source, values = text.split("[pwl] = [")
        numbers = [float(value) for value in values.strip(" ]").split()]
        driven[source.split("@")[1]] = numbers[1::2]
    assert driven["vtp"] == pytest.approx([0.55025, 0.55125], abs=1e-9)
    assert driven["vtn"] == pytest.approx([0.54975, 0.54875], abs=1e-9)


def test_unsettled_trial_runs_again_with_longer_settling():
    die = FakeDie(offset_mv=0.4, fault="slow_toggle")
    tester = Tester(die, report=lambda text: None)
    tester.set_thr_code(20)
    trip = tester.measure_rising_trip(TARGET_MV, 0.6)
    assert trip.level_mv == pytest.approx(0.4 + 11.5 * 0.2, abs=0.011)
    assert tester.trials > len(tester.known)


def test_unsettled_twice_fails():
    die = FakeDie(offset_mv=0.4, fault="dout_mid", fault_after=0)
    tester = Tester(die, report=lambda text: None)
    with pytest.raises(TrimError, match="neither 0 nor 1"):
        tester.rising_trial(TARGET_MV)
    assert tester.trials == 2


def test_transient_operating_point_runs_again_after_the_hold():
    steady = Tester(FakeDie(offset_mv=0.4), report=lambda text: None).trim("steady")
    die = FakeDie(offset_mv=0.4, fault="transient_op")
    lines = []
    tester = Tester(die, report=lines.append)
    result = tester.trim("fallback")
    assert (result.thr_code, result.bias_code) == (steady.thr_code, steady.bias_code)
    assert result.threshold_mv == pytest.approx(steady.threshold_mv, abs=1e-9)
    assert result.current_ua == pytest.approx(steady.current_ua, rel=1e-9)
    assert any("transient one" in line for line in lines)
    assert tester.trials > steady.trials


def test_transient_operating_point_with_a_short_hold_reads_dout_held():
    die = FakeDie(offset_mv=0.4, fault="transient_op")
    die.set_test_input([(0.0, 0.0), (0.5e-6, 0.0), (1.5e-6, 0.01), (3.5e-6, 0.01)])
    assert die.tran(3.5e-6).transient_op
    assert die.tran(3.5e-6).vectors["dout"][-1] == 0.0
