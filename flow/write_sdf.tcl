# Routed controller delays at typical, for the gate-level simulation

source [file join [file dirname [info script]] routed_typical.tcl]

# Icarus takes the typical entry of each triple, which write_sdf leaves empty unless asked.
write_sdf -divider . -include_typ $::env(FLOW_SDF)
puts "figure sdf_written 1"
