# Routed controller delays at typical, for the gate-level simulation

set results $::env(FLOW_RESULTS)

read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Icarus takes the typical entry of each triple, which write_sdf leaves empty unless asked.
write_sdf -divider . -include_typ $::env(FLOW_SDF)
puts "figure sdf_written 1"
