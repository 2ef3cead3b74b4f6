# Gate-level activity simulation of the routed controller

## What failed
The first gate-level run of `benches/power_activity_tb.sv` on `6_final.v` gave other codes than the RTL from
the first conversion on. Compiling the kit's cell models with `-gspecify`, to take routed delays, stopped
with "ifnone with an edge-sensitive path is not supported".

## Cause
Without delays every gate switches in zero time, and the clock reaches the output register through the clock
gate and more buffers than it reaches the decision register. In zero-delay simulation the decision register
had already changed when the output register sampled it. Icarus cannot compile the `ifnone` lines of the
cell models, and the SDF's interconnect delays need `-ginterconnect`. A later run still converted otherwise,
because `write_sdf` leaves the typical entry of each triple empty, and Icarus annotates that entry, so every
delay was again zero.

## Fix
The bench writes an SDF of the routed design at typical with `-include_typ`, compiles a copy of the cell
models without the `ifnone` lines, and runs Icarus with `-gspecify -ginterconnect` and `$sdf_annotate`. The
codes of the routed netlist are compared with those of the RTL under the same seed, and the bench fails on
any difference. The testbench reads each code half a clock after `valid`, because the gated output register
settles after `valid` in the routed netlist.
