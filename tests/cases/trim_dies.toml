# Simulated dies for the trim tests
# The rising trip is offset_mv * (1 + offset_per_bias * (bias - 8)) + (31.5 - code) * step_mv,
# and the monitor current is current_ua * (1 + current_per_bias * (bias - 8)).
# The trip is at the test pins; ref - det reads gate_gain times the pin level plus gate_offset_mv.

[[die]]
name = "known_offset"
offset_mv = 1.3
expect = "pass"
thr_code = 26

[[die]]
name = "needs_code_0"
offset_mv = -3.85
expect = "pass"
thr_code = 0

[[die]]
name = "needs_code_63"
offset_mv = 8.7
expect = "pass"
thr_code = 63

[[die]]
name = "beyond_code_0"
offset_mv = -5.0
expect = "fail"
says = "code 0"

[[die]]
name = "beyond_code_63"
offset_mv = 9.5
expect = "fail"
says = "code 63"

[[die]]
name = "missing_dout"
offset_mv = 0.0
fault = "missing_dout"
expect = "fail"
says = "no dout measurement"

[[die]]
name = "missing_current"
offset_mv = 0.0
fault = "missing_monitor"
expect = "fail"
says = "no monitor measurement"

[[die]]
name = "stale_plot"
offset_mv = 0.0
fault = "stale_plot"
expect = "fail"
says = "no new plot"

[[die]]
name = "dout_mid_rail"
offset_mv = 0.0
fault = "dout_mid"
expect = "fail"
says = "neither 0 nor 1"

[[die]]
name = "nan_current"
offset_mv = 0.0
fault = "nan_current"
expect = "fail"
says = "not a number"

[[die]]
name = "wrong_temperature"
offset_mv = 0.0
fault = "temperature"
expect = "fail"
says = "not 27.0 C"

[[die]]
name = "short_time_vector"
offset_mv = 0.0
fault = "short_time"
expect = "fail"
says = "time vector ends"

[[die]]
name = "aborted_analysis"
offset_mv = 0.0
fault = "aborted"
expect = "fail"
says = "simulation failed"

[[die]]
name = "verified_error_0.6mV"
offset_mv = 1.3
step_mv = 1.2
expect = "fail"
says = "verified threshold"

[[die]]
name = "offset_follows_bias"
offset_mv = 2.0
offset_per_bias = 0.15
current_ua = 8.0
expect = "pass"
within_step = true

[[die]]
name = "current_low_end"
offset_mv = 0.0
current_ua = 5.5
expect = "fail"
says = "end of the range"

[[die]]
name = "current_high_end"
offset_mv = 0.0
current_ua = 14.5
current_per_bias = 0.02
expect = "fail"
says = "end of the range"
