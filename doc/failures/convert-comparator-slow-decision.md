# Converter run stops at a slow comparator decision

## What failed
With the comparator that ends its evaluation by itself and parks its narrow input pair, the convert bench
stopped during the calibration with "Timestep too small" (`signoff sim signoff/adc.toml convert --corner typical`,
2026-12-25). The run stopped at 71.198 us, and at 72.935 us with the steps capped at 2 ns in place of 10 ns
(a copy of the deck under `build/`). With the done latch bypassed, so that the evaluation lasted the whole half
clock, it stopped at 97.24 us. Every stop fell 18 to 19 ns after a rising edge of clk_cmp, where the comparator
decides a residue near zero. The first comparator converts on the same deck in the same setup (codes 88, 343,
586 and 955).

## Cause
The new comparator integrates for about 10 ns at typical and decides a 0.2 mV input in 17.5 ns at 0.6 V common
mode, against about 4 ns for the first one. A residue near zero then leaves the output latch and its buffer near
mid-supply for a while, and the bench's adc_bridge towards the controller switches at exactly vdd/2 with no
hysteresis. With its thresholds moved to 0.4 and 0.6 of vdd in a copy of the harness, the same comparator ran
through the calibration and the four inputs and gave codes 89, 344, 585 and 954, 45.25 clocks of calibration and
0.19 LSB of linearity at typical. This points at the slow crossing of the bridge threshold, although the exact
failing step was not traced.

## Fix
The comparator in the converter keeps the first comparator's StrongARM stage, which decides a 0.2 mV input in
3.9 to 7.9 ns, and ends its evaluation with a done latch that acts only after the output latch holds the
decision. The harness keeps its single threshold at vdd/2. With that comparator the convert and midscale benches
finished at every corner ("Codes 511 and 512 missing at fast_hot"), where two forms of the done latch with an
enable gate had stopped at slow_cold at a falling clock edge.
