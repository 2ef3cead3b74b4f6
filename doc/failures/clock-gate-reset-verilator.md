# Gated registers missed their reset in Verilator

## What failed
After the calibration and output registers were moved behind clock gates, `make cosim-smoke` read trim 0
where 8 was expected from the first clock on, while `make rtl-test` in Icarus passed.

## Cause
Verilator starts every signal at 0, so `rst_sync_n` is low from time zero and never has the falling edge that
the asynchronous reset waits for. The other registers still took their reset values on the clock edges during
reset, but the gates were closed in IDLE, so the gated registers saw no edge at all.

## Fix
Both gates are enabled while `rst_sync_n` is low. The gated registers then take their reset values on a clock
edge, as before, and the change costs nothing after reset.
