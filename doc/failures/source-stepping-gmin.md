# Held top plates drift after source stepping

## What failed
With a comparator whose input sources were parted outside the evaluation, `benches/blocks/sampler_droop.sp`
read 0.5 to 0.9 LSB of droop at every corner, against 0.165 LSB in a run of the same circuit at fast_hot
(`signoff sim signoff/adc.toml sampler_droop --corner fast_hot`, 2026-12-25). The plate at 0.98 V fell by
about 78 V/s and the plate at 0.22 V lost its usual rise. Each such run's log shows "Dynamic gmin stepping
failed", followed by "Source stepping completed" or by a transient operating point.

## Cause
After source stepping, ngspice leaves the diagonal gmin (1e-12 S) on every node for the transient that follows.
Every `cap_cmim` has an internal node behind its 55 mOhm series resistor, so each top plate carries 33 such
shunts, about 32 pA to ground at 0.98 V and 7 pA at 0.22 V. No probe on the plate sees this current, because
it flows inside the array's capacitor models. With both comparator inputs moved to ideal sources, the plate at
0.98 V still fell by 1.33 mV, while the comparator's own gate current was 1.7 pA.

## Fix
A bench that measures pA on a high-impedance node holds only when its operating point converges by gmin
stepping. Check the log for "Source stepping" or "Transient op" before you trust such a figure. The comparator
whose operating point triggered it was withdrawn (see `comparator-gate-current-attempts.md`).
