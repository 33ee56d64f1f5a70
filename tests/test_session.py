"""Trim on the real macro in a shared-library ngspice session, tt, no mismatch."""

import csv
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jorwen.die import NgspiceDie, die_deck, kit_header
from jorwen.trim import Tester

ROOT = Path(__file__).resolve().parent.parent


def test_trim_logs_27_in_a_70_deck(tmp_path):
    """The deck says 70 C, as signoff's header does for a hot row; every trial must run at 27 C."""
    log_path = tmp_path / "ngspice.log"
    print("trimming a tt die whose deck sets .temp 70", flush=True)
    with log_path.open("w") as log:
        die = NgspiceDie(die_deck(kit_header("tt") + [".temp 70"]), log=log)
        tester = Tester(die, report=lambda text: print(text, flush=True))
        hot = tester.trim("tt_deck_70")
    temperatures = re.findall(r"Doing analysis at TEMP = ([-0-9.]+)", log_path.read_text())
    assert len(temperatures) == hot.trials
    assert {float(value) for value in temperatures} == {27.0}

    print("trimming the same die from a 27 C deck in its own process", flush=True)
    folder = tmp_path / "plain"
    subprocess.run([sys.executable, "-m", "jorwen.trim", "--corner", "tt", "--out", str(folder)],
                   cwd=ROOT, check=True)
    with (folder / "trim_table.csv").open() as handle:
        row = next(csv.DictReader(handle))
    assert (int(row["thr_code"]), int(row["bias_code"])) == (hot.thr_code, hot.bias_code)
    assert float(row["threshold_mv"]) == pytest.approx(hot.threshold_mv, abs=0.02)
