# Whole-converter runs without an operating point

## What failed
With every source at its full value from the start, the operating point of the whole converter failed at typical
(gmin and source stepping both failed). Skipping it with `uic` ran at typical and slow_cold, but the convert run at
fast_hot then stopped at the first time point with "Timestep too small".

## Cause
At the operating point the controller's outputs are still unknown, so the bridges drive every control to half
the supply and the switches, latches and floating top plates have no well-defined solution. Starting from zero
node voltages with the supply and references already at 1.32 V and 1.0 V asks the first time step to charge every
node at once.

## Fix
Every bench starts from zero (`uic`) and ramps the supply, the references and Vcm up from zero over 1 us, while
rst_n is held low for 2.25 clocks. The controller is in reset by its first clock edge, so the run starts from the
defined reset state at every corner.
