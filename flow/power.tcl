# Routed controller power at typical, from simulated activity

source [file join [file dirname [info script]] routed_typical.tcl]

# activity of the conversions' window
read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
report_activity_annotation -report_unannotated

# Count the register pins that kept the tool's default activity, which would void the report.
# A clock pin on an ungated clock takes its activity from the clock itself, which is exact.
set defaulted 0
foreach pin [all_registers -output_pins] {
    if {[lindex [get_property $pin activity] 2] ne "vcd"} {
        puts "not annotated: [get_full_name $pin]"
        incr defaulted
    }
}
foreach pin [all_registers -clock_pins] {
    if {[lindex [get_property $pin activity] 2] ni {vcd clock}} {
        puts "not annotated: [get_full_name $pin]"
        incr defaulted
    }
}
puts "figure register_pins [llength [concat [all_registers -output_pins] [all_registers -clock_pins]]]"
puts "figure register_pins_without_activity $defaulted"

report_power -digits 6
