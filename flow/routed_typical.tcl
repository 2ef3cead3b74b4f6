# Routed controller at typical, with its parasitics and constraints

set results $::env(FLOW_RESULTS)

read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
