"""Jorwen production trim."""

import argparse
import csv
import dataclasses
import math
import sys
import time as clock
from pathlib import Path

import numpy as np

TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8

TARGET_MV = 2.5
DROP_MV = 2.0
STEP_MV = 0.2
THRESHOLD_LIMIT_MV = 0.5
SEARCH_WINDOW_MV = 8.0
RESOLUTION_MV = 0.01

CURRENT_TARGET_UA = 10.0
CURRENT_LIMIT_PCT = 5.0
MONITOR_RANGE_UA = (5.0, 20.0)

THR_CODES = 64
BIAS_CODES = 16
BIAS_START = 10

# trial timing, s
HOLD_LOW = 2e-6
RAMP = 1e-6
SETTLE = 5e-6
CURRENT_STOP = 3e-6

TABLE_FIELDS = ["die", "thr_code", "bias_code", "threshold_mv", "current_ua", "status"]


class TrimError(RuntimeError):
    """The die fails the trim and gets no table."""


@dataclasses.dataclass
class TrimResult:
    die: str
    thr_code: int
    bias_code: int
    threshold_mv: float
    current_ua: float
    status: str
    first_thr_code: int
    trials: int
    trip_before_bias_mv: float = math.nan
    trip_after_bias_mv: float = math.nan


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


class Tester:
    __test__ = False
    """The trim procedure on one die, through the die's bench sources."""

    def __init__(self, die, report=print):
        self.die = die
        self.report = report
        self.temperature = TRIM_TEMPERATURE
        self.plots = set()
        self.trials = 0
        self.thr_code = 0
        self.bias_code = BIAS_START

    # trial validity

    def run(self, stop):
        self.trials += 1
        trial = self.die.tran(stop)
        if not trial.ok:
            raise TrimError(f"trial {self.trials}: simulation failed: {' | '.join(trial.errors)[:300]}")
        if not math.isfinite(trial.temperature) or abs(trial.temperature - self.temperature) > 0.01:
            raise TrimError(f"trial {self.trials}: analysis ran at {trial.temperature} C, "
                            f"not {self.temperature} C")
        if not trial.plot or trial.plot in self.plots:
            raise TrimError(f"trial {self.trials}: no new plot (stale {trial.plot or 'none'})")
        self.plots.add(trial.plot)
        if len(trial.time) < 2 or trial.time[-1] < stop * (1 - 1e-6):
            end = trial.time[-1] if len(trial.time) else 0.0
            raise TrimError(f"trial {self.trials}: time vector ends at {end:.3e} s, before {stop:.3e} s")
        return trial

    def vector(self, trial, name):
        values = trial.vectors.get(name)
        if values is None or len(values) != len(trial.time):
            raise TrimError(f"trial {self.trials}: no {name} measurement")
        return values

    def read_dout(self, trial):
        value = float(self.vector(trial, "dout")[-1])
        vdd = self.die.vdd
        if not math.isfinite(value):
            raise TrimError(f"trial {self.trials}: dout is not a number")
        if value < 0.1 * vdd:
            return 0
        if value > 0.9 * vdd:
            return 1
        raise TrimError(f"trial {self.trials}: dout at {value:.3f} V is neither 0 nor 1")

    # codes

    def set_thr_code(self, code):
        self.thr_code = code
        for bit, level in enumerate(bits(code, 6)):
            self.die.set_pin(f"thr{bit}", level)

    def set_bias_code(self, code):
        self.bias_code = code
        for bit, level in enumerate(bits(code, 4)):
            self.die.set_pin(f"bias{bit}", level)

    # trials

    def rising_trial(self, level_mv):
        """Approach the level from below and read dout; returns (dout, gate difference in mV)."""
        low = (level_mv - DROP_MV) * 1e-3
        stop = HOLD_LOW + RAMP + SETTLE
        self.die.set_test_input([(0.0, low), (HOLD_LOW, low), (HOLD_LOW + RAMP, level_mv * 1e-3),
                                 (stop, level_mv * 1e-3)])
        trial = self.run(stop)
        return self.read_dout(trial), float(self.vector(trial, "gate_diff")[-1]) * 1e3

    def falling_trial(self, level_mv, start_mv):
        """Approach the level from above, starting at start_mv; returns (dout, gate difference)."""
        stop = HOLD_LOW + RAMP + SETTLE
        self.die.set_test_input([(0.0, start_mv * 1e-3), (HOLD_LOW, start_mv * 1e-3),
                                 (HOLD_LOW + RAMP, level_mv * 1e-3), (stop, level_mv * 1e-3)])
        trial = self.run(stop)
        return self.read_dout(trial), float(self.vector(trial, "gate_diff")[-1]) * 1e3

    def current_trial(self):
        trial = self.run(CURRENT_STOP)
        samples = self.vector(trial, "monitor")[len(trial.time) // 2:]
        current = float(np.mean(samples)) * 1e6
        low, high = MONITOR_RANGE_UA
        if not math.isfinite(current):
            raise TrimError(f"trial {self.trials}: monitor current is not a number")
        if not low <= current <= high:
            raise TrimError(f"trial {self.trials}: monitor current {current:.3f} uA outside "
                            f"{low} to {high} uA")
        return current

    # searches

    def search_threshold_code(self):
        """Smallest code whose rising trip is at or below the target."""
        def trips(code):
            self.set_thr_code(code)
            return self.rising_trial(TARGET_MV)[0]

        if not trips(THR_CODES - 1):
            raise TrimError("the lowest threshold (code 63) is still above the target")
        low, high = -1, THR_CODES - 1
        while high - low > 1:
            middle = (low + high) // 2
            if trips(middle):
                high = middle
            else:
                low = middle
        if high == 0:
            self.set_thr_code(0)
            if self.rising_trial(TARGET_MV - STEP_MV)[0]:
                raise TrimError("the highest threshold (code 0) is more than a step below the target")
        self.set_thr_code(high)
        return high

    def search_bias_code(self):
        """Code whose monitor current is nearest the target."""
        measured = {}

        def current(code):
            if code not in measured:
                self.set_bias_code(code)
                measured[code] = self.current_trial()
                self.report(f"  bias code {code:2d}: {measured[code]:.3f} uA")
            return measured[code]

        low, high = -1, BIAS_CODES
        while high - low > 1:
            middle = (low + high) // 2
            if current(middle) >= CURRENT_TARGET_UA:
                high = middle
            else:
                low = middle
        if high == BIAS_CODES:
            best = BIAS_CODES - 1
        elif high == 0:
            best = 0
        else:
            best = min((low, high), key=lambda code: abs(current(code) - CURRENT_TARGET_UA))
        error = abs(current(best) - CURRENT_TARGET_UA) / CURRENT_TARGET_UA * 100
        if error > CURRENT_LIMIT_PCT:
            raise TrimError(f"bias code {best} is the end of the range and leaves {error:.1f} % error")
        self.set_bias_code(best)
        return best

    def measure_rising_trip(self, centre_mv=TARGET_MV, window_mv=SEARCH_WINDOW_MV):
        """Rising trip point at the baseband gates by bisection on the level, codes held."""
        low, high = centre_mv - window_mv, centre_mv + window_mv
        dout_low, gate_low = self.rising_trial(low)
        dout_high, gate_high = self.rising_trial(high)
        if dout_low or not dout_high:
            raise TrimError(f"rising trip outside {low:.2f} to {high:.2f} mV")
        while high - low > RESOLUTION_MV:
            middle = 0.5 * (low + high)
            dout, gate = self.rising_trial(middle)
            if dout:
                high, gate_high = middle, gate
            else:
                low, gate_low = middle, gate
        return 0.5 * (gate_low + gate_high)

    def measure_falling_trip(self, rising_mv, window_mv=3.0):
        """Falling trip point at the baseband gates, each trial starting above the rising trip."""
        start = rising_mv + DROP_MV
        low, high = rising_mv - window_mv, rising_mv
        dout_low, gate_low = self.falling_trial(low, start)
        if dout_low:
            raise TrimError(f"falling trip below {low:.2f} mV")
        gate_high = rising_mv
        while high - low > RESOLUTION_MV:
            middle = 0.5 * (low + high)
            dout, gate = self.falling_trial(middle, start)
            if dout:
                high, gate_high = middle, gate
            else:
                low, gate_low = middle, gate
        return 0.5 * (gate_low + gate_high)

    # procedure

    def trim(self, die_name="die", record_bias_shift=False):
        started = clock.time()
        self.die.set_temperature(TRIM_TEMPERATURE)
        self.die.set_supply(TRIM_SUPPLY)
        self.die.set_pin("en", 1)
        self.die.set_pin("test_en", 1)
        self.set_bias_code(BIAS_START)

        self.report(f"{die_name}: threshold search at {TARGET_MV} mV, bias code {BIAS_START}")
        first = self.search_threshold_code()
        self.report(f"  threshold code {first}")
        before = after = math.nan
        if record_bias_shift:
            before = self.measure_rising_trip()
            self.report(f"  trip before the bias trim {before:.3f} mV")

        self.report(f"{die_name}: bias search at {CURRENT_TARGET_UA} uA into ibias_mon at 0.9 V")
        bias = self.search_bias_code()
        self.report(f"  bias code {bias}")
        if record_bias_shift:
            after = self.measure_rising_trip()
            self.report(f"  trip after the bias trim {after:.3f} mV")

        self.report(f"{die_name}: threshold search again with bias code {bias}")
        code = self.search_threshold_code()
        self.report(f"  threshold code {code}")

        self.report(f"{die_name}: verify")
        threshold = self.measure_rising_trip()
        current = self.current_trial()
        self.report(f"  threshold {threshold:.3f} mV, current {current:.3f} uA, "
                    f"{self.trials} trials, {clock.time() - started:.1f} s")
        if abs(threshold - TARGET_MV) > THRESHOLD_LIMIT_MV:
            raise TrimError(f"verified threshold {threshold:.3f} mV is more than "
                            f"{THRESHOLD_LIMIT_MV} mV from {TARGET_MV} mV")
        error_pct = abs(current - CURRENT_TARGET_UA) / CURRENT_TARGET_UA * 100
        if error_pct > CURRENT_LIMIT_PCT:
            raise TrimError(f"verified current {current:.3f} uA is {error_pct:.1f} % from target")
        return TrimResult(die_name, code, bias, threshold, current, "pass", first, self.trials,
                          before, after)


def write_table(path, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=TABLE_FIELDS)
        writer.writeheader()
        for result in results:
            writer.writerow({
                "die": result.die,
                "thr_code": result.thr_code,
                "bias_code": result.bias_code,
                "threshold_mv": f"{result.threshold_mv:.4f}",
                "current_ua": f"{result.current_ua:.4f}",
                "status": result.status,
            })
    return path


def trim_to_table(die, name, folder, report=print):
    """Trim one die and write its table; a failed die gets none. Returns the exit status."""
    table = Path(folder) / "trim_table.csv"
    if table.exists():
        table.unlink()
    try:
        result = Tester(die, report=report).trim(name)
    except TrimError as error:
        report(f"{name}: FAILED: {error}")
        return 1, None
    write_table(table, [result])
    report(f"{name}: thr_code {result.thr_code}, bias_code {result.bias_code}, table {table}")
    return 0, result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorwen.trim",
                                     description="Trim one simulated Jorwen die.")
    parser.add_argument("--corner", default="tt", help="kit corner (tt, ss, ff, sf, fs)")
    parser.add_argument("--seed", type=int, default=None, help="mismatch seed; none for no mismatch")
    parser.add_argument("--out", default="build/trim", help="run folder for the table and log")
    arguments = parser.parse_args(argv)

    from jorwen.die import NgspiceDie, die_deck, kit_header

    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    name = arguments.corner + (f"_seed{arguments.seed}" if arguments.seed is not None else "")
    print(f"loading die {name}", flush=True)
    with (folder / "ngspice.log").open("w") as log:
        die = NgspiceDie(die_deck(kit_header(arguments.corner, arguments.seed)), log=log)
        status, _ = trim_to_table(die, name, folder, report=lambda text: print(text, flush=True))
    return status


if __name__ == "__main__":
    sys.exit(main())
