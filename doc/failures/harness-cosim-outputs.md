# Controller outputs read as inouts

## What failed
The first convert run at typical stopped with "mismatched XSPICE/co-simulator output counts: 16/47" and
"inout counts: 31/0", and the operating point then failed.

## Cause
The d_cosim instance in `benches/harness.spice` listed `status` and `drive` in two bracketed groups. d_cosim takes
its groups as inputs, outputs and inouts, so the second group was read as inouts.

## Fix
Both vectors stand in one output group, status first, in the order that `make cosim` checks in the generated
Verilator header.
