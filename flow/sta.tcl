# Sign-off timing of the routed correlator

set results $env(RESULTS)
set corner $env(CORNER)
set libraries {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}

# Read the routed design at one corner
# Each corner runs in a session of its own, as sign-off reads it, because a session with both
# corners loaded mixes their clock latencies.
read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# Derate by 5 % either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators
puts "setup $corner [format %.4f [sta::worst_slack -max]]"
puts "hold $corner [format %.4f [sta::worst_slack -min]]"
