# Power of the routed correlator at 2.0 MHz

set results $env(RESULTS)

# Read the routed design at the typical corner
read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc

# Clock at 2.0 MHz, not the constraint's 4 MHz
create_clock -name clk -period 500 [get_ports clk]
set_propagated_clock [all_clocks]

# Take the activity from a gate-level run of the testbench's sampling cases at 2.0 MHz
read_vcd -scope correlator_tb/dut $env(ACTIVITY)
report_power
