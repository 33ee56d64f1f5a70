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
SEARCH_RANGE_MV = 8.0
RESOLUTION_MV = 0.01

CURRENT_TARGET_UA = 10.0
CURRENT_LIMIT_PCT = 5.0
MONITOR_RANGE_UA = (5.0, 20.0)

THR_CODES = 64
BIAS_CODES = 16
BIAS_START = 10

# trial timing, s
# A trial starts from its own operating point, so a short hold is enough. The settling covers
# the baseband pole and the comparator's slow toggle just past its trip, which reads the trip
# 3 to 5 uV high. A trial has no carrier, so its step follows the 1 us ramp.
HOLD_LOW = 0.5e-6
RAMP = 1e-6
SETTLE = 2e-6
TRIAL_STOP = HOLD_LOW + RAMP + SETTLE
# A level within microvolts of the trip can leave dout between the logic levels after the short
# settling, so such a trial is run once more with this settling before it fails the die.
LONG_SETTLE = 8e-6
# When ngspice's operating point fails it falls back to a transient one, which starts the die as
# from power-up with the comparator's hold timer charged and dout held low for up to 20 us. Such a
# trial is run again holding its start level this long, so dout is released before the ramp.
POWER_UP_SETTLE = 30e-6
TRIAL_STEP = 0.2e-6
CURRENT_STOP = 1e-6

TABLE_FIELDS = ["die", "thr_code", "bias_code", "threshold_mv", "current_ua", "status"]


class TrimError(RuntimeError):
    """The die fails the trim and gets no table."""


class UnsettledError(TrimError):
    """dout ended the trial between the logic levels."""


class OperatingPointError(TrimError):
    """The trial started from ngspice's transient operating point."""


@dataclasses.dataclass
class Trip:
    """A trip point: the tester's differential level at the toggle, and ref - det beside it."""
    level_mv: float
    gate_mv: float = math.nan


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
    threshold_gate_mv: float = math.nan
    trip_before_bias_mv: float = math.nan
    trip_after_bias_mv: float = math.nan


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


class Tester:
    """The trim procedure on one die, through the die's bench sources.

    The tester reads only dout, the level that it drives across test_p and test_n, and the
    current into ibias_mon. With probe_gates set, a bench also reads ref - det at the baseband
    pair's gates beside each trip, as a cross-check that decides nothing.
    """
    __test__ = False

    def __init__(self, die, report=print, probe_gates=False):
        self.die = die
        self.report = report
        self.probe_gates = probe_gates
        self.temperature = TRIM_TEMPERATURE
        self.plots = set()
        self.trials = 0
        self.thr_code = 0
        self.bias_code = BIAS_START
        self.known = {}
        self.shift = {}

    # trial validity

    def run(self, stop, step, power_up=False):
        """Run one trial; power_up accepts a start from ngspice's transient operating point."""
        self.trials += 1
        trial = self.die.tran(stop, step=step, max_step=step)
        if not trial.ok:
            raise TrimError(f"trial {self.trials}: simulation failed: {' | '.join(trial.errors)[:300]}")
        if trial.transient_op and not power_up:
            raise OperatingPointError(f"trial {self.trials}: the operating point fell back to a "
                                      "transient one")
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
        raise UnsettledError(f"trial {self.trials}: dout at {value:.3f} V is neither 0 nor 1")

    def read_gates(self, trial):
        if not self.probe_gates:
            return math.nan
        value = float(self.vector(trial, "gate_diff")[-1]) * 1e3
        if not math.isfinite(value):
            raise TrimError(f"trial {self.trials}: ref - det is not a number")
        return value

    # conditions and codes

    def set_conditions(self, temperature, supply):
        self.temperature = temperature
        self.die.set_temperature(temperature)
        self.die.set_supply(supply)

    def set_thr_code(self, code):
        self.thr_code = code
        for bit, level in enumerate(bits(code, 6)):
            self.die.set_pin(f"thr{bit}", level)

    def set_bias_code(self, code):
        self.bias_code = code
        for bit, level in enumerate(bits(code, 4)):
            self.die.set_pin(f"bias{bit}", level)

    def state(self):
        """Everything besides the test input that decides a trial's outcome."""
        return (self.temperature, self.die.vdd, tuple(sorted(self.die.levels.items())))

    # trials

    def input_trial(self, start_mv, level_mv):
        """Hold start_mv, ramp to level_mv and read dout there; returns (dout, ref - det in mV).

        A trial starts from its own operating point and leaves nothing behind, so its outcome
        is kept and a repeat under the same pins, supply and temperature is not simulated again.
        """
        key = (round(start_mv, 6), round(level_mv, 6), self.state())
        if key not in self.known:
            try:
                self.known[key] = self.settled_trial(start_mv, level_mv, SETTLE)
            except OperatingPointError as error:
                self.report(f"  {error}; running it again holding the start level for "
                            f"{POWER_UP_SETTLE * 1e6:.0f} us")
                self.known[key] = self.settled_trial(start_mv, level_mv, SETTLE, POWER_UP_SETTLE)
            except UnsettledError as error:
                self.report(f"  {error}; running it again with {LONG_SETTLE * 1e6:.0f} us of settling")
                self.known[key] = self.settled_trial(start_mv, level_mv, LONG_SETTLE)
        return self.known[key]

    def settled_trial(self, start_mv, level_mv, settle, hold=None):
        """One trial; a hold given accepts a start from the transient operating point."""
        start, level = start_mv * 1e-3, level_mv * 1e-3
        power_up = hold is not None
        hold = hold if power_up else HOLD_LOW
        stop = hold + RAMP + settle
        self.die.set_test_input([(0.0, start), (hold, start), (hold + RAMP, level),
                                 (stop, level)])
        trial = self.run(stop, TRIAL_STEP, power_up=power_up)
        return self.read_dout(trial), self.read_gates(trial)

    def rising_trial(self, level_mv):
        """Approach the level from DROP_MV below."""
        return self.input_trial(level_mv - DROP_MV, level_mv)

    def falling_trial(self, level_mv, start_mv):
        """Approach the level from above, starting at start_mv."""
        return self.input_trial(start_mv, level_mv)

    def current_trial(self):
        try:
            trial = self.run(CURRENT_STOP, TRIAL_STEP)
            start = 0.5 * CURRENT_STOP
        except OperatingPointError as error:
            self.report(f"  {error}; running it again for {POWER_UP_SETTLE * 1e6:.0f} us more")
            trial = self.run(POWER_UP_SETTLE + CURRENT_STOP, TRIAL_STEP, power_up=True)
            start = POWER_UP_SETTLE + 0.5 * CURRENT_STOP
        samples = self.vector(trial, "monitor")[trial.time >= start]
        current = float(np.mean(samples)) * 1e6
        low, high = MONITOR_RANGE_UA
        if not math.isfinite(current):
            raise TrimError(f"trial {self.trials}: monitor current is not a number")
        if not low <= current <= high:
            raise TrimError(f"trial {self.trials}: monitor current {current:.3f} uA outside "
                            f"{low} to {high} uA")
        return current

    # trip points

    def bracket(self, trial, name, low, high, resolution_mv):
        """Bisect on the level for the toggle of trial(level), which reads 1 above it.

        A window whose low edge already reads 1, or whose high edge still reads 0, is moved
        past that edge and doubled until it holds the toggle, within SEARCH_RANGE_MV of the
        target.
        """
        lowest, highest = TARGET_MV - SEARCH_RANGE_MV, TARGET_MV + SEARCH_RANGE_MV
        low, high = max(low, lowest), min(high, highest)
        width = high - low

        # widen below
        while trial(low)[0]:
            if low <= lowest:
                raise TrimError(f"{name} trip below {lowest:.2f} mV")
            high, width = low, 2 * width
            low = max(high - width, lowest)

        # widen above
        while not trial(high)[0]:
            if high >= highest:
                raise TrimError(f"{name} trip above {highest:.2f} mV")
            low, width = high, 2 * width
            high = min(low + width, highest)

        # bisect
        while high - low > resolution_mv:
            middle = 0.5 * (low + high)
            if trial(middle)[0]:
                high = middle
            else:
                low = middle
        return Trip(0.5 * (low + high), 0.5 * (trial(low)[1] + trial(high)[1]))

    def measure_rising_trip(self, centre_mv, half_width_mv, resolution_mv=RESOLUTION_MV):
        """Rising trip point with the codes held, from a window about centre_mv."""
        return self.bracket(self.rising_trial, "rising", centre_mv - half_width_mv,
                            centre_mv + half_width_mv, resolution_mv)

    def measure_falling_trip(self, rising, window_mv=1.0, resolution_mv=RESOLUTION_MV):
        """Falling trip point, each trial starting DROP_MV above the rising trip."""
        start = rising.level_mv + DROP_MV
        return self.bracket(lambda level: self.falling_trial(level, start), "falling",
                            rising.level_mv - window_mv, rising.level_mv, resolution_mv)

    # searches

    def search_threshold_code(self, hint=None):
        """Smallest code whose rising trip is at or below the target.

        Without a hint the search bisects the whole range. With one it steps out from the
        hinted code in doubling strides until the answer is bracketed, then bisects, which
        gives the same code in two or three trials when the hint is close.
        """
        def trips(code):
            self.set_thr_code(code)
            return self.rising_trial(TARGET_MV)[0]

        top = THR_CODES - 1
        if hint is None:
            if not trips(top):
                raise TrimError("the lowest threshold (code 63) is still above the target")
            low, high = -1, top
        else:
            code, stride = min(max(int(hint), 0), top), 1
            if trips(code):
                high, low = code, code - 1
                while low >= 0 and trips(low):
                    high, stride = low, 2 * stride
                    low = max(high - stride, -1)
            else:
                low, high = code, min(code + 1, top)
                while not trips(high):
                    if high == top:
                        raise TrimError("the lowest threshold (code 63) is still above the target")
                    low, stride = high, 2 * stride
                    high = min(low + stride, top)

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

    # procedure

    def describe(self, trip):
        text = f"{trip.level_mv:.3f} mV"
        if self.probe_gates:
            text += f" (ref - det {trip.gate_mv:.3f} mV)"
        return text

    def verify_window(self):
        """The trimmed trip lies within a step below the target; the window allows two."""
        return TARGET_MV - STEP_MV, STEP_MV

    def trim(self, die_name="die", record_bias_shift=False, thr_hint=None):
        started = clock.time()
        self.set_conditions(TRIM_TEMPERATURE, TRIM_SUPPLY)
        self.die.set_pin("en", 1)
        self.die.set_pin("test_en", 1)
        self.set_bias_code(BIAS_START)

        self.report(f"{die_name}: threshold search at {TARGET_MV} mV, bias code {BIAS_START}")
        first = self.search_threshold_code(thr_hint)
        self.report(f"  threshold code {first}")
        self.shift = {"first_thr_code": first}
        before = after = Trip(math.nan)
        if record_bias_shift:
            before = self.measure_rising_trip(*self.verify_window())
            self.shift["before_mv"] = before.level_mv
            self.report(f"  trip before the bias trim {self.describe(before)}")

        self.report(f"{die_name}: bias search at {CURRENT_TARGET_UA} uA into ibias_mon at 0.9 V")
        bias = self.search_bias_code()
        self.report(f"  bias code {bias}")
        self.shift["bias_code"] = bias
        if record_bias_shift:
            after = self.measure_rising_trip(*self.verify_window())
            self.shift["after_mv"] = after.level_mv
            self.report(f"  trip after the bias trim {self.describe(after)}")

        self.report(f"{die_name}: threshold search again with bias code {bias}")
        code = self.search_threshold_code(first)
        self.report(f"  threshold code {code}")

        self.report(f"{die_name}: verify")
        threshold = self.measure_rising_trip(*self.verify_window())
        current = self.current_trial()
        self.report(f"  threshold {self.describe(threshold)}, current {current:.3f} uA, "
                    f"{self.trials} trials, {clock.time() - started:.1f} s")
        if abs(threshold.level_mv - TARGET_MV) > THRESHOLD_LIMIT_MV:
            raise TrimError(f"verified threshold {threshold.level_mv:.3f} mV is more than "
                            f"{THRESHOLD_LIMIT_MV} mV from {TARGET_MV} mV")
        error_pct = abs(current - CURRENT_TARGET_UA) / CURRENT_TARGET_UA * 100
        if error_pct > CURRENT_LIMIT_PCT:
            raise TrimError(f"verified current {current:.3f} uA is {error_pct:.1f} % from target")
        return TrimResult(die_name, code, bias, threshold.level_mv, current, "pass", first,
                          self.trials, threshold.gate_mv, before.level_mv, after.level_mv)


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
