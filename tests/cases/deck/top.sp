Title of a test deck
.include harness.spice
.include block.spice
vdd vdd 0 {vdd}
.control
run
.endc
.end
