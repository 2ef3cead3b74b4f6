# Power bench figures missing

## What failed
The first power run at typical ended with `RHS "-supply_avg * 1e6 * v(vdd_s)[0]" invalid`, so no power was printed.

## Cause
The `.meas` results of the netlist were not available as vectors in the control block, and `v(vdd_s)[0]` reads the
supply at time zero, where the ramped supply is still 0 V.

## Fix
The control block multiplies each source's voltage and current into a power vector, averages it with `meas` over
the window, and prints only the figures.
