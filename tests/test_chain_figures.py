"""Chain figures: input power, detected level, carrier-on supply and the waveform file."""

import math

import numpy as np
import pytest

from jorwen import benches, bits
from jorwen.die import Trial
from jorwen.figures import read_figures

START = 1e-6
SENT = bits.sent_bits()
STOP = START + len(SENT) * bits.BIT_PERIOD


def uneven_time(stop=STOP):
    """Dense steps while the carrier is on and sparse ones while it is off, as trtol gives."""
    time, moment = [0.0], 0.0
    levels = np.array([level for _, level in bits.envelope(SENT, START)])
    moments = np.array([moment for moment, _ in bits.envelope(SENT, START)])
    while moment < stop:
        moment = min(stop, moment + (0.4e-9 if np.interp(moment, moments, levels) > 0 else 50e-9))
        time.append(moment)
    return np.array(time)


def test_window_mean_weights_by_time():
    time = np.array([0.0, 1.0, 1.001, 1.002, 1.003, 2.0])
    values = np.array([0.0, 0.0, 10.0, 10.0, 0.0, 0.0])
    assert bits.window_mean(time, values, 0.0, 2.0) == pytest.approx(0.01, rel=1e-6)
    assert bits.window_mean(time, np.full(6, 3.0), 0.25, 1.75) == pytest.approx(3.0)


def test_window_mean_interpolates_the_ends():
    time = np.array([0.0, 10.0])
    assert bits.window_mean(time, np.array([0.0, 10.0]), 2.0, 4.0) == pytest.approx(3.0)


@pytest.mark.parametrize("first, last", [(-1.0, 1.0), (1.0, 11.0), (5.0, 5.0), (6.0, 5.0)])
def test_window_outside_the_waveform_fails(first, last):
    with pytest.raises(ValueError):
        bits.window_mean(np.array([0.0, 10.0]), np.array([1.0, 1.0]), first, last)


def test_first_run_of_four():
    assert bits.first_run_end(SENT, 4) == 6
    assert bits.first_run_end([0, 1, 1, 0, 1, 1, 1, 1, 1, 0], 4) == 9
    with pytest.raises(ValueError, match="no run"):
        bits.first_run_end([1, 1, 1, 0, 1, 1, 1], 4)


def test_detected_level_takes_the_end_of_the_first_run():
    # ref - det steps to 4 mV in the last microsecond of the first run and 9 mV in the second
    time = uneven_time()
    end_first = START + 6 * bits.BIT_PERIOD
    end_second = START + 11 * bits.BIT_PERIOD
    difference = np.where((time >= end_first - 1e-6) & (time < end_first), 4e-3, 1e-3)
    difference = np.where((time >= end_second - 1e-6) & (time < end_second), 9e-3, difference)
    level = bits.detected_level(time, difference, START, SENT)
    assert level == pytest.approx(4e-3, rel=0.01)


def test_detected_level_keeps_its_sign():
    time = uneven_time()
    level = bits.detected_level(time, np.full_like(time, -2.5e-3), START, SENT)
    assert level == pytest.approx(-2.5e-3)


def test_detected_level_fails_on_a_short_or_garbled_waveform():
    time = uneven_time()
    short = time < START + 5.5 * bits.BIT_PERIOD
    with pytest.raises(ValueError):
        bits.detected_level(time[short], np.zeros(short.sum()), START, SENT)
    garbled = np.zeros_like(time)
    garbled[10] = math.nan
    with pytest.raises(ValueError):
        bits.detected_level(time, garbled, START, SENT)


def test_carrier_spans_follow_the_envelope():
    spans = bits.carrier_spans(bits.envelope(SENT, START))
    ones = [index for index, bit in enumerate(SENT) if bit]
    assert len(spans) == 3
    assert sum(last - first for first, last in spans) == pytest.approx(len(ones) * bits.BIT_PERIOD)
    assert spans[0][0] == pytest.approx(START + 2 * bits.BIT_PERIOD + 5e-9)
    assert spans[0][1] == pytest.approx(START + 6 * bits.BIT_PERIOD + 5e-9)


def test_carrier_supply_known_answer():
    # 420 uA drawn while the carrier is on, 300 uA while it is off, in the source's sign
    time = uneven_time()
    carrier = bits.envelope(SENT, START)
    moments, levels = zip(*carrier)
    on = np.interp(time, moments, levels) > 0.5
    supply = np.where(on, -420e-6, -300e-6)
    assert bits.carrier_supply(time, supply, carrier) == pytest.approx(420e-6, rel=2e-3)
    assert bits.carrier_supply(time, -supply, carrier) == pytest.approx(-420e-6, rel=2e-3)


def test_carrier_supply_needs_a_carrier():
    time = uneven_time()
    with pytest.raises(ValueError, match="never on"):
        bits.carrier_supply(time, np.full_like(time, -3e-4), bits.envelope([0] * 19, START))
    with pytest.raises(ValueError):
        bits.carrier_supply(time, np.full_like(time, -3e-4), [])
    with pytest.raises(ValueError):
        bits.carrier_supply(time[:-1], np.full_like(time, -3e-4), bits.envelope(SENT, START))


def test_decimate_keeps_one_point_per_slot():
    time = np.concatenate([np.linspace(0, 10e-9, 1000, endpoint=False), [15e-9, 17e-9, 95e-9]])
    kept = bits.decimate(time, 10e-9)
    assert list(kept) == [0, 1000, 1002]
    with pytest.raises(ValueError):
        bits.decimate(time, 0.0)


@pytest.mark.parametrize("text, dbm", [(None, -40.0), ("-40", -40.0), ("-10", -10.0),
                                       (" -20.5 ", -20.5)])
def test_chain_input(monkeypatch, text, dbm):
    if text is None:
        monkeypatch.delenv("JORWEN_CHAIN_DBM", raising=False)
    else:
        monkeypatch.setenv("JORWEN_CHAIN_DBM", text)
    got_dbm, emf = benches.chain_input()
    assert got_dbm == dbm
    if text is None:
        assert emf == benches.PORT_EMF_PEAK
    else:
        assert emf == pytest.approx(math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10)), rel=1e-12)
    assert emf == pytest.approx(6.3246e-3 * 10 ** ((dbm + 40) / 20), rel=1e-3)


@pytest.mark.parametrize("text", ["", "minus ten", "nan", "inf", "-10dBm"])
def test_chain_input_refuses_a_bad_value(monkeypatch, text):
    monkeypatch.setenv("JORWEN_CHAIN_DBM", text)
    with pytest.raises(benches.TrimError, match="JORWEN_CHAIN_DBM"):
        benches.chain_input()


class Trip:
    def __init__(self, gate_mv):
        self.gate_mv = gate_mv


class StubTester:
    def measure_rising_trip(self, level_mv, window_mv):
        return Trip(2.6)

    def measure_falling_trip(self, rising, window_mv):
        return Trip(2.3)

    def describe(self, trip):
        return f"{trip.gate_mv} mV"


class StubDie:
    """A chain whose ref - det follows the carrier with a 0.2 us lag, and dout the same."""

    def __init__(self, temperature):
        self.temperature = temperature
        self.emf = None
        self.carrier = None

    def set_pin(self, pin, level):
        pass

    def set_option(self, text):
        pass

    def set_carrier(self, emf, carrier):
        self.emf, self.carrier = emf, carrier

    def mosfets(self):
        return 210

    def tran(self, stop, step=None, max_step=None, report_progress=False):
        time = uneven_time(stop)
        moments, levels = zip(*self.carrier)
        on = np.interp(time - 0.2e-6, moments, levels)
        vectors = {"dout": 1.8 * on, "gate_diff": 5e-3 * on, "supply": -300e-6 - 100e-6 * on,
                   "load_coil": np.full_like(time, -250e-6)}
        return Trial(True, [], self.temperature, "tran1", time, vectors)


class StubResult:
    thr_code, bias_code, threshold_mv = 21, 9, 2.5


def run_chain(monkeypatch, capsys, tmp_path, text):
    die = StubDie(27.0)
    monkeypatch.setattr(benches, "trimmed_die", lambda setting: (die, StubTester(), StubResult()))
    if text is None:
        monkeypatch.delenv("JORWEN_CHAIN_DBM", raising=False)
    else:
        monkeypatch.setenv("JORWEN_CHAIN_DBM", text)
    monkeypatch.chdir(tmp_path)
    setting = {"header": "", "netlist": None, "folder": tmp_path, "vdd": 1.8,
               "temperature": 27.0, "corner": "tt", "seed": ""}
    status = benches.run("chain", setting)
    output = capsys.readouterr().out
    print(output)
    figures = read_figures(output)
    return status, figures, die, output


def test_chain_prints_the_new_figures(monkeypatch, capsys, tmp_path):
    status, figures, die, output = run_chain(monkeypatch, capsys, tmp_path, None)
    assert status == 0
    assert die.emf == benches.PORT_EMF_PEAK
    assert "at -40 dBm," in output
    assert figures["input_dbm"] == -40
    assert figures["bit_errors"] == 0
    assert figures["detected_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["carrier_supply_ua"] == pytest.approx(400.0, rel=0.01)
    points = len(uneven_time(benches.CHAIN_LEAD + len(SENT) * bits.BIT_PERIOD))
    assert figures["time_points"] == points
    assert figures["mosfets"] == 210
    assert figures["mosfet_points"] == pytest.approx(210 * points, rel=1e-5)

    wave = np.loadtxt(tmp_path / "chain_wave.csv", delimiter=",", skiprows=1)
    header = (tmp_path / "chain_wave.csv").read_text().splitlines()[0]
    assert header == "time_us,envelope,ref_minus_det_mv,dout_v"
    slots = np.floor(wave[:, 0] * 1e3 / 10 + 1e-6)
    assert len(np.unique(slots)) == len(slots)
    assert wave[-1, 0] == pytest.approx(STOP * 1e6, abs=0.06)
    centre = np.argmin(abs(wave[:, 0] - (START + 3.5 * bits.BIT_PERIOD) * 1e6))
    assert wave[centre, 1:] == pytest.approx([1.0, 5.0, 1.8])


def test_chain_at_a_set_power(monkeypatch, capsys, tmp_path):
    status, figures, die, output = run_chain(monkeypatch, capsys, tmp_path, "-10")
    assert status == 0
    assert figures["input_dbm"] == -10
    assert die.emf == pytest.approx(0.2, rel=1e-9)
    assert "at -10 dBm," in output


def test_chain_refuses_a_bad_power(monkeypatch, capsys, tmp_path):
    status, figures, die, output = run_chain(monkeypatch, capsys, tmp_path, "loud")
    assert status == 1
    assert "bit_errors" not in figures
    assert die.emf is None


def test_mosfet_count_adds_every_mosfet_model():
    from jorwen.die import count_mosfets
    lines = ["stdout Circuit Inventory", "stdout ASRC: 1", "stdout BSIM4v5: 184",
             "stdout Capacitor: 122", "stdout Mos1: 3", "stdout Resistor: 111"]
    assert count_mosfets(lines) == 187
    assert count_mosfets(["stdout Circuit Inventory", "stdout Resistor: 4"]) == 0


def test_mosfet_count_reads_the_last_inventory():
    from jorwen.die import count_mosfets
    lines = ["stdout Circuit Inventory", "stdout BSIM4v5: 12",
             "stdout Circuit Inventory", "stdout BSIM4v5: 200"]
    assert count_mosfets(lines) == 200


@pytest.mark.parametrize("lines", [
    [],
    ["stdout BSIM4v5: 184"],
    ["stdout Circuit Inventory"],
    ["stdout Circuit Inventory", "stdout BSIM4v5: many"],
    ["stdout Circuit Inventory", "stderr Error: no circuit loaded"],
])
def test_mosfet_count_rejects_a_missing_or_garbled_inventory(lines):
    from jorwen.die import count_mosfets
    from jorwen.ngspice import NgspiceError
    with pytest.raises(NgspiceError):
        count_mosfets(lines)
