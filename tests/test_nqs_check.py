"""NQS record: reading the deck's log, the ratio, the fingers and the variant deck."""

import math

import pytest

from jorwen import nqs_check
from jorwen.nqs_check import judge_variant, pair_devices, ratio_db, read_modes, variant_deck

DECK_LOG = """\
d25                 =  6.718613e-03 from=  1.150000e-05 to=  1.200000e-05
tdecay              =  1.831137e-05
nqs_mode m.xdet.xpair.x0.msky130_fd_pr__nfet_01v8_lvt 1
nqs_mode m.xdet.xmb.msky130_fd_pr__nfet_01v8_lvt 0
det25_mv = 6.7186130016e+00
det50_mv = 2.1578720002e+01
decay_us = 3.0137000000e-01
Note: Simulation executed from .control section
"""

NETLIST = """\
* det_pair, extracted by Magic
.subckt det_pair d_rf d_ref det ref gate vss
X0 det gate d_rf vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X1 d_ref gate ref vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X2 ref gate d_ref vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X3 d_rf gate det vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=4.64 ps=34.32 w=4 l=1
Cw0 d_ref d_rf 2.291e-16
.ends det_pair
"""

DECK = """\
Detector CW response
.include spice/detector.spice
.tran 34p 21u 0 34p
.control
run
let vd = v(ref) - v(det)
print det25_mv
.endc
.end
"""

MD = "m.xdet.xpair.x0.msky130_fd_pr__nfet_01v8_lvt"
MR = "m.xdet.xpair.x1.msky130_fd_pr__nfet_01v8_lvt"


def test_modes_read_back():
    modes = read_modes(DECK_LOG)
    assert modes == {MD: 1.0, "m.xdet.xmb.msky130_fd_pr__nfet_01v8_lvt": 0.0}
    with pytest.raises(ValueError, match="unreadable"):
        read_modes("nqs_mode m.xdet.xpair.x0.msky130_fd_pr__nfet_01v8_lvt one\n")


def test_ratio_in_both_orders():
    assert ratio_db(3.2156, 6.7186) == pytest.approx(6.40, abs=0.01)
    assert ratio_db(6.7186, 3.2156) == pytest.approx(-6.40, abs=0.01)
    assert ratio_db(1.0, 10.0) == pytest.approx(20.0)


@pytest.mark.parametrize("pair", [(None, 1.0), (1.0, None), (0.0, 1.0), (1.0, -2.0),
                                  (math.nan, 1.0)])
def test_ratio_of_missing_or_bad_amplitude_fails(pair):
    with pytest.raises(ValueError):
        ratio_db(*pair)


def test_fingers_from_the_extracted_pair():
    devices = pair_devices(NETLIST)
    assert devices["MD"] == [MD, "m.xdet.xpair.x3.msky130_fd_pr__nfet_01v8_lvt"]
    assert devices["MR"] == [MR, "m.xdet.xpair.x2.msky130_fd_pr__nfet_01v8_lvt"]


def test_netlist_without_the_pair_or_a_role_fails():
    with pytest.raises(ValueError, match="no det_pair"):
        pair_devices(NETLIST.replace("det_pair", "bb_pair"))
    with pytest.raises(ValueError, match="no MR"):
        pair_devices(NETLIST.replace("d_ref gate ref", "d_ref vss ref")
                     .replace("ref gate d_ref", "ref vss d_ref"))


def test_variant_sets_the_mode_before_the_run():
    devices = {"MD": [MD], "MR": [MR]}
    deck = variant_deck(DECK, devices).splitlines()
    assert deck[0] == "Detector CW response, transient NQS on MD and MR"
    run = deck.index("run")
    assert f"alter @{MD}[trnqsmod] = 1" in deck[:run]
    assert f"alter @{MR}[trnqsmod] = 1" in deck[:run]
    assert not any(nqs_check.DIODE in line and "alter" in line for line in deck)
    assert f"echo nqs_mode {nqs_check.DIODE} $&nqs_mode_2" in deck[run:]


def test_deck_without_a_single_run_fails():
    with pytest.raises(ValueError, match="single run"):
        variant_deck(DECK.replace("run\n", ""), {"MD": [MD], "MR": [MR]})


def run(figures, modes=None, failure=""):
    return {"figures": figures, "modes": modes or {}, "failure": failure}


def test_variant_judged_on_modes_and_change():
    devices = {"MD": [MD], "MR": [MR]}
    modes = {MD: 1.0, MR: 1.0, nqs_check.DIODE: 0.0}
    quasi_static = run({"det25_mv": 3.2, "det50_mv": 12.1, "decay_us": 0.33})
    changed = run({"det25_mv": 6.7, "det50_mv": 21.6, "decay_us": 0.30}, modes)
    assert judge_variant(quasi_static, changed, devices) == ""
    same = run(dict(quasi_static["figures"]), modes)
    assert judge_variant(quasi_static, same, devices) == "no figure changed"
    unset = run(changed["figures"], {MD: 1.0, MR: 0.0, nqs_check.DIODE: 0.0})
    assert MR in judge_variant(quasi_static, unset, devices)
    diode = run(changed["figures"], {MD: 1.0, MR: 1.0, nqs_check.DIODE: 1.0})
    assert "bias diode" in judge_variant(quasi_static, diode, devices)
    assert judge_variant(run({}, failure="no run log"), changed, devices) == \
        "no quasi-static run to compare"


def test_run_without_a_log_or_with_an_error_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert "no run log" in nqs_check.read_run("det_cw", "tt")["failure"]
    folder = tmp_path / "build/signoff/nqs_check.sim.det_cw/spec/det_cw/tt"
    folder.mkdir(parents=True)
    log = folder / "run.log"
    log.write_text("Error: no such vector d25\ndet25_mv = 1\ndet50_mv = 2\ndecay_us = 0.3\n")
    assert "ngspice error" in nqs_check.read_run("det_cw", "tt")["failure"]
    log.write_text("det25_mv = 1\n")
    assert nqs_check.read_run("det_cw", "tt")["failure"] == "no det50_mv, decay_us"
    log.write_text("det25_mv = 1\ndet50_mv = 2\ndecay_us = 0.3\n")
    assert nqs_check.read_run("det_cw", "tt")["failure"] == ""


def test_record_marks_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(nqs_check, "RECORD", tmp_path / "nqs_check.rst")
    quasi_static = run({"det25_mv": 3.2, "det50_mv": 12.1, "decay_us": 0.33})
    rows = [{"corner": "tt", "qs": quasi_static, "nqs": run({}, failure="no run log x"),
             "det25_mv_db": None, "det50_mv_db": None}]
    assert nqs_check.write_record(rows, {"MD": [MD], "MR": [MR]}) == 1
    text = (tmp_path / "nqs_check.rst").read_text()
    assert text.startswith(".. Generated by")
    assert "     - FAIL: no run log x" in text and "     - none" in text
    assert "With the mode on" not in text
    assert "Failed runs: 1 of 2." in text
