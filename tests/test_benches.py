"""Threshold bench against a simulated die."""

import pytest

from fake_die import FakeDie
from jorwen import benches
from jorwen.trim import RESOLUTION_MV
from jorwen.figures import read_figures

# The die trims to bias code 9 and threshold code 26, at 2.465 mV on the pins at 27 C.
DIE = dict(offset_mv=1.3, offset_per_bias=0.05, current_ua=9.2, gate_offset_mv=0.7,
           drift_per_c=0.015)


def run_bench(monkeypatch, capsys, tmp_path, die, temperature, vdd):
    monkeypatch.setattr(benches, "open_die", lambda setting: die)
    monkeypatch.chdir(tmp_path)
    setting = {"header": "", "netlist": None, "folder": tmp_path, "vdd": vdd,
               "temperature": temperature, "corner": "tt", "seed": "3"}
    status = benches.run("threshold", setting)
    output = capsys.readouterr().out
    print(output)
    figures = read_figures(output)
    return status, figures


@pytest.mark.parametrize("temperature, vdd, trip_mv", [(27.0, 1.8, 2.465), (0.0, 1.7, 2.06),
                                                       (70.0, 1.9, 3.11)])
def test_threshold_figures(monkeypatch, capsys, tmp_path, temperature, vdd, trip_mv):
    status, figures = run_bench(monkeypatch, capsys, tmp_path, FakeDie(**DIE), temperature, vdd)
    assert status == 0
    assert (figures["thr_code"], figures["bias_code"]) == (26, 9)
    assert figures["trimmed_mv"] == pytest.approx(2.465, abs=RESOLUTION_MV / 2)
    assert figures["trimmed_gate_mv"] == pytest.approx(3.165, abs=RESOLUTION_MV / 2)
    assert figures["trip_mv"] == pytest.approx(trip_mv, abs=RESOLUTION_MV / 2)
    assert figures["gate_mv"] == pytest.approx(trip_mv + 0.7, abs=RESOLUTION_MV / 2)
    assert figures["error_mv"] == pytest.approx(abs(trip_mv - 2.5), abs=RESOLUTION_MV / 2)
    assert figures["untrimmed_mv"] == pytest.approx(1.43, abs=0.026)
    assert figures["trials"] <= 40
    assert (tmp_path / "trim_table.csv").exists()


def test_threshold_bench_fails_with_the_trim(monkeypatch, capsys, tmp_path):
    die = FakeDie(**DIE, fault="dout_mid", fault_after=12)
    status, figures = run_bench(monkeypatch, capsys, tmp_path, die, 27.0, 1.8)
    assert status == 1
    assert "error_mv" not in figures
