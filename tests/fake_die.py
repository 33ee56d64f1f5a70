"""Simulated die for the trim tests."""

import math

import numpy as np

from jorwen.die import Trial


class FakeDie:
    def __init__(self, offset_mv=0.0, step_mv=0.2, offset_per_bias=0.0, current_ua=10.0,
                 current_per_bias=0.06, hysteresis_mv=0.3, gate_gain=1.0, gate_offset_mv=0.0,
                 drift_per_c=0.0, fault=None, fault_after=3, **_):
        self.offset_mv = offset_mv
        self.step_mv = step_mv
        self.offset_per_bias = offset_per_bias
        self.current_ua = current_ua
        self.current_per_bias = current_per_bias
        self.hysteresis_mv = hysteresis_mv
        self.gate_gain = gate_gain
        self.gate_offset_mv = gate_offset_mv
        self.drift_per_c = drift_per_c
        self.fault = fault
        self.fault_after = fault_after
        self.vdd = 1.8
        self.temperature = 27.0
        self.levels = {}
        self.points = [(0.0, 0.0), (1.0, 0.0)]
        self.count = 0

    def set_supply(self, volts):
        self.vdd = volts

    def set_temperature(self, celsius):
        self.temperature = celsius

    def set_pin(self, pin, level):
        self.levels[pin] = level

    def set_test_input(self, points):
        self.points = list(points)

    def code(self, prefix, width):
        return sum(self.levels.get(f"{prefix}{bit}", 0) << bit for bit in range(width))

    def rising_trip_mv(self):
        bias = self.code("bias", 4)
        offset = self.offset_mv * (1 + self.offset_per_bias * (bias - 8))
        drift = self.drift_per_c * (self.temperature - 27.0)
        return offset + drift + (31.5 - self.code("thr", 6)) * self.step_mv

    def monitor_ua(self):
        return self.current_ua * (1 + self.current_per_bias * (self.code("bias", 4) - 8))

    def tran(self, stop, step=None, max_step=None):
        self.count += 1
        faulty = self.count > self.fault_after
        time = np.linspace(0.0, stop, 50)
        start_mv, final_mv = self.points[0][1] * 1e3, self.points[-1][1] * 1e3
        rising = self.rising_trip_mv()
        if start_mv < final_mv:
            high = final_mv >= rising
        else:
            high = final_mv > rising - self.hysteresis_mv
        dout = np.full(50, self.vdd if high else 0.0)
        monitor = np.full(50, self.monitor_ua() * 1e-6)
        gate_mv = final_mv * self.gate_gain + self.gate_offset_mv
        vectors = {"dout": dout, "monitor": monitor, "gate_diff": np.full(50, gate_mv * 1e-3)}
        plot = f"tran{self.count}"
        temperature = self.temperature
        ok, errors = True, []
        transient_op = False
        if self.fault == "transient_op":
            # the comparator's hold timer keeps dout low for 20 us, and the monitor at zero
            transient_op = True
            hold = self.points[1][0] if len(self.points) > 2 else 0.0
            if stop < 20e-6 or hold < 20e-6:
                vectors["dout"] = np.zeros(50)
            vectors["monitor"] = np.where(time < 20e-6, 0.0, vectors["monitor"])
        if faulty and self.fault == "missing_dout":
            del vectors["dout"]
        elif faulty and self.fault == "missing_monitor":
            del vectors["monitor"]
        elif faulty and self.fault == "stale_plot":
            plot = f"tran{self.fault_after}"
        elif faulty and self.fault == "missing_gates":
            del vectors["gate_diff"]
        elif faulty and self.fault == "nan_gates":
            vectors["gate_diff"] = np.full(50, math.nan)
        elif faulty and self.fault == "dout_mid":
            vectors["dout"] = np.full(50, self.vdd / 2)
        elif self.fault == "slow_toggle" and abs(final_mv - rising) < 0.05 and stop < 5e-6:
            vectors["dout"] = np.full(50, self.vdd / 2)
        elif faulty and self.fault == "nan_current":
            vectors["monitor"] = np.full(50, math.nan)
        elif faulty and self.fault == "temperature":
            temperature = 70.0
        elif faulty and self.fault == "short_time":
            time = time * 0.5
        elif faulty and self.fault == "aborted":
            ok, errors = False, ["tran simulation(s) aborted"]
        return Trial(ok, errors, temperature, plot, time, vectors, transient_op)
