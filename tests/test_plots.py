"""Plot inputs: the readers of the recorded runs."""

import shutil
from pathlib import Path

import pytest

from jorwen import plots
from jorwen.plots import PlotInputError

CASES = Path(__file__).resolve().parent / "cases"

SWEEP = """\
 frequency       s11_sweep_db   
 1.50000000e+09 -1.80318610e+00 
 2.45000000e+09 -2.00000000e+01 
 3.50000000e+09 -5.35463218e+00 
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_s11_sweep_in_ghz_and_db(tmp_path):
    frequency, s11 = plots.read_s11_sweep(write(tmp_path / "s11_sweep.txt", SWEEP))
    assert frequency == pytest.approx([1.5, 2.45, 3.5])
    assert s11 == pytest.approx([-1.8031861, -20.0, -5.35463218])


@pytest.mark.parametrize("text, message", [
    (SWEEP.replace("s11_sweep_db", "s21_db"), "header"),
    (SWEEP.replace("-2.00000000e+01", "-2.0e+0l"), "not a number"),
    (SWEEP.replace(" -5.35463218e+00", ""), "columns"),
    (SWEEP.replace("3.50000000e+09", "2.00000000e+09"), "does not increase"),
    (" frequency       s11_sweep_db\n 1.5e9 -3\n", "fewer than two"),
])
def test_garbled_s11_sweep_fails(tmp_path, text, message):
    path = write(tmp_path / "s11_sweep.txt", text)
    with pytest.raises(PlotInputError, match=message) as error:
        plots.read_s11_sweep(path)
    assert str(path) in str(error.value)


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "tt" / "s11_sweep.txt"
    with pytest.raises(PlotInputError, match="not found") as error:
        plots.read_s11_sweep(path)
    assert str(path) in str(error.value)


def threshold_runs(folder, skip=None, garble=None):
    for temperature in (27, 0, 70):
        for sample in (1, 2):
            run = f"tt_temp_{temperature:.1f}_sample_{sample}"
            value = f"{temperature / 100 + sample / 1000:.4f}"
            if run == garble:
                value = "0.1x"
            if run != skip:
                write(folder / run / "command.log",
                      f"codes held, now at {temperature}.0 C and 1.8 V\n"
                      f"trip_mv = 2.4\nerror_mv = {value}\nseconds = 9\n")


def test_threshold_errors_by_temperature_and_sample(tmp_path):
    threshold_runs(tmp_path)
    errors = plots.read_threshold(tmp_path, samples=2)
    assert list(errors) == [27, 0, 70]
    assert errors[27] == pytest.approx([0.271, 0.272])
    assert errors[0] == pytest.approx([0.001, 0.002])
    assert errors[70] == pytest.approx([0.701, 0.702])


def test_threshold_missing_or_garbled_run_fails(tmp_path):
    threshold_runs(tmp_path, skip="tt_temp_70.0_sample_2")
    with pytest.raises(PlotInputError, match="tt_temp_70.0_sample_2.*not found"):
        plots.read_threshold(tmp_path, samples=2)
    shutil.rmtree(tmp_path)
    threshold_runs(tmp_path, garble="tt_temp_0.0_sample_1")
    with pytest.raises(PlotInputError, match="tt_temp_0.0_sample_1.*not a number"):
        plots.read_threshold(tmp_path, samples=2)


def test_threshold_run_without_the_figure_fails(tmp_path):
    threshold_runs(tmp_path)
    write(tmp_path / "tt_temp_27.0_sample_1" / "command.log", "threshold: FAILED: trial 3\n")
    with pytest.raises(PlotInputError, match="tt_temp_27.0_sample_1.*no error_mv"):
        plots.read_threshold(tmp_path, samples=2)


def test_model_curve_from_the_case():
    curve = plots.read_model_curve(CASES / "model_curve.csv")
    assert curve["power_dbm"][0] == -50 and curve["power_dbm"][-1] == -36
    assert len(curve["ber"]) == 15
    row = curve["power_dbm"].index(-40)
    assert curve["detected_mv"][row] == pytest.approx(3.922)
    assert curve["drain_mv"][row] == pytest.approx(6.0)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [lines[0], "power_dbm,detected_mv,drain_mv,ber"] + lines[2:], "header"),
    (lambda lines: lines[:5] + lines[6:], "-50 to -36"),
    (lambda lines: lines[:-1] + ["-36,18.97,33.33,1.5"], "outside 0 to 1"),
    (lambda lines: lines[:-1] + ["-36,18.97,33.33"], "columns"),
    (lambda lines: lines[:-1] + ["-36,18.97,nan,0"], "not a finite number"),
])
def test_garbled_model_curve_fails(tmp_path, change, message):
    lines = (CASES / "model_curve.csv").read_text().splitlines()
    path = write(tmp_path / "model_curve.csv", "\n".join(change(lines)) + "\n")
    with pytest.raises(PlotInputError, match=message):
        plots.read_model_curve(path)


def test_model_folder_takes_the_first_that_exists(tmp_path):
    first, second = tmp_path / "sim", tmp_path / "run"
    write(second / "tt" / "model_curve.csv", "")
    assert plots.model_folder([first, second], "tt") == second / "tt"
    write(first / "tt" / "model_curve.csv", "")
    assert plots.model_folder([first, second], "tt") == first / "tt"
    with pytest.raises(PlotInputError, match="ss_cold.*not found"):
        plots.model_folder([first, second], "ss_cold")


def test_overload_points_by_corner(tmp_path):
    for name, corner, power, amplitude in [("overload_tt_minus10dbm", "tt", -10, 95.0),
                                           ("overload_tt_minus20dbm", "tt", -20, 41.0),
                                           ("overload_ff_hot_minus10dbm", "ff_hot", -10, 80.0)]:
        write(tmp_path / f"{name}.sim.chain/spec/chain/{corner}/command.log",
              f"bit_errors = 0\ninput_dbm = {power}\ndetected_mv = {amplitude}\n")
    pattern = str(tmp_path / "overload_*.sim.chain/spec/chain/*/command.log")
    points = plots.read_overload(pattern)
    assert points == {"tt": [(-20.0, 41.0), (-10.0, 95.0)], "ff_hot": [(-10.0, 80.0)]}


def test_overload_without_logs_or_figures_fails(tmp_path):
    pattern = str(tmp_path / "overload_*.sim.chain/spec/chain/*/command.log")
    with pytest.raises(PlotInputError, match="no chain log"):
        plots.read_overload(pattern)
    write(tmp_path / "overload_tt_minus10dbm.sim.chain/spec/chain/tt/command.log",
          "chain: FAILED: chain transient failed\ninput_dbm = -10\n")
    with pytest.raises(PlotInputError, match="overload_tt_minus10dbm.*no detected_mv"):
        plots.read_overload(pattern)


def test_chain_wave_from_the_case():
    wave = plots.read_chain_wave(CASES / "chain_wave.csv")
    assert wave["time_us"][:3] == pytest.approx([0.0, 0.1, 0.2])
    assert set(wave["envelope"]) == {0.0, 1.0}
    assert max(wave["dout_v"]) == pytest.approx(1.8)


def test_garbled_chain_wave_fails(tmp_path):
    lines = (CASES / "chain_wave.csv").read_text().splitlines()
    path = write(tmp_path / "chain_wave.csv", "\n".join(lines[:5] + [lines[3]]) + "\n")
    with pytest.raises(PlotInputError, match="time_us does not increase"):
        plots.read_chain_wave(path)
    path = write(tmp_path / "chain_wave.csv", "\n".join(lines[1:2] + ["0,1,x,0"] * 2) + "\n")
    with pytest.raises(PlotInputError, match="not a number"):
        plots.read_chain_wave(path)


def test_missing_input_makes_no_plot(tmp_path, capsys):
    status = plots.main(["--only", "s11,threshold", "--s11", str(tmp_path / "none"),
                         "--threshold", str(tmp_path / "none"), "--out", str(tmp_path / "doc")])
    assert status == 1
    printed = capsys.readouterr().out
    assert "plot_s11.png: NOT MADE" in printed and str(tmp_path / "none") in printed
    assert "plot_threshold.png: NOT MADE" in printed
    assert not list((tmp_path / "doc").glob("*.png"))
