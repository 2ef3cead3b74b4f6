# Routed controller timing at one corner

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set libraries {slow sg13g2_stdcell_slow_1p08V_125C fast sg13g2_stdcell_fast_1p32V_m40C}
set rc_scale {slow 1.11 fast 0.89}

# load one corner
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[dict get $libraries $corner].lib
read_db $results/6_final.odb

# Extract with the flow's rules, then move to the max or min RC, which sit about 11% from them.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
set factor [dict get $rc_scale $corner]
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $results/6_final_$corner.spef
read_spef $results/6_final_$corner.spef

# constraints with 5% derates
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# report the paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Antenna rules are checked once, on the slow pass.
if {$corner eq "slow"} {
    check_antennas
}

puts "figure $corner setup_slack [format %.4f [worst_slack -max]]"
puts "figure $corner hold_slack [format %.4f [worst_slack -min]]"
