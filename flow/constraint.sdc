# Correlator constraints

# The oscillator runs at 2.0 MHz, and the wake bench moves it by +7.5 %. The clock is
# constrained at 4 MHz, which also covers the highest codes that the trim search visits
# before the oscillator is trimmed.
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 2 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 [all_outputs]

# Asynchronous and static inputs
# dout is asynchronous and enters a two-flop synchroniser. en and corr_en assert the reset at
# once and are released through the reset synchroniser. The pattern, error and test pins are
# static while corr_en is high.
set quiet_inputs [get_ports {dout en corr_en test_en pat[*] err[*]}]
set_input_delay 0 -clock clk $quiet_inputs
set_false_path -from $quiet_inputs

# Outputs read asynchronously
# The host takes wake as a level, and the tester times clk_mon's edges against its own clock.
set_output_delay 0 -clock clk [all_outputs]
set_false_path -to [all_outputs]
