# Comparator gate current: three attempts

## What failed
The comparator in `cells/comparator.spice` is unchanged. Its input pair draws gate tunnelling current from the
held top plates in two ways. While the clock is high, the device on the higher plate keeps a full channel at
0 V for the whole half clock (row comparator_residual). While the comparator is idle, the device on the lower
plate sees its drain at vdd and its source near the higher gate (rows sampler_droop and
sampler_droop_low_supply). The figures below come from `signoff sim signoff/adc.toml BENCH --corner CORNER`
on 2026-12-25, with the extracted array.

| Row | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| comparator_residual (LSB) | 0.206 | 0.041 | 1.078 | 0.25 |
| sampler_droop (LSB) | 0.038 | 0.0039 | 0.349 | 0.25 |
| sampler_droop_low_supply (LSB) | | | 0.337 | 0.25 |
| comparator_noise (mV rms) | 0.283 | 0.233 | 0.314 | 0.5 |
| comparator_decision (ns) | 4.31 | 7.19 | 3.60 | 868 |
| comparator_offset (mV, sigma of 10 samples) | 5.93 | | | reported |

## Budget at low supply
With the comparator replaced by 8 fF on each plate, the held difference still changes by 0.225 LSB at ff,
1.08 V, 70 C, and by 0.115 LSB at fast_hot (the droop deck on the schematic array through a copy of the sign-off
configuration, 2026-12-25). One pA on a top plate moves the difference by about 0.025 LSB over the ten clocks,
so the comparator may add about 1 pA at low supply. DC sweeps of the pair at ff and 70 C give 5.1 pA in its
present idle state at 1.08 V, and 2.2 pA at best with every source and drain of the pair at 0.8 V. The row
therefore needs the source and drain of each input device near its own gate, or a much narrower pair.

## Attempts
1. An end-of-evaluation latch, set once a set signal and the SR latch agreed and cleared while clk_cmp is low,
   gated the tail and the precharge, and NMOS cascodes with their gates at vdd sat between the pair and the
   integration nodes. This attempt ran on the schematic array. At fast_hot the residual fell to 0.0015 LSB, but
   the droop stayed at 0.355 LSB (0.350 LSB at 1.08 V), because a cascode that carries only leakage holds the
   drain within 0.17 V of vdd. The decision bench missed a 0.2 mV decision, and the noise copy settled with the
   latch set and read 4477 mV.
2. The set signals were buffered, the pair's sources were parted by two switches outside the evaluation, 4 um
   leakers pulled the cascoded drains down, and the integration capacitors grew to 3.8 um squares (about 22 fF),
   because the tail now turns on with a sharp edge and the window fell from 1.25 ns to 0.78 ns. At fast_hot the
   residual was 0.0004 LSB, the droop 0.204 LSB and the noise 0.322 mV. The low-supply droop read 0.871 LSB, an
   artefact of the operating point (see `source-stepping-gmin.md`). Decisions of 0.2 mV were turned over by the
   decision bench's 2 ns steps (see `comparator-bench-timestep.md`).
3. The common source node was held at vss outside the evaluation, and the latch was set by either set signal
   alone. The figures are in the table below. Every run whose operating point needed source stepping or a
   transient operating point read 0.5 to 0.8 LSB of droop.

| Row, attempt 3 | typical | slow_cold | fast_hot |
|---|---|---|---|
| comparator_residual (LSB) | 0.0050 | 0.00045 | 0.0014 |
| sampler_droop (LSB) | 0.582 | 0.516 | 0.822 (0.165 at 0.68 V differential, where the operating point converged) |
| sampler_droop_low_supply (LSB) | | | 0.255 |
| comparator_noise (mV rms) | 0.246 | 0.196 | 0.320 |
| comparator_decision (ns) | 6.29 | 11.15 | 4.48 |
| comparator_offset (mV, sigma of 10 samples) | 5.78 | | |

## Cause
The self-timed end of evaluation removes the residual at every corner. The droop at fast_hot falls below the
limit only with the sources parted, and the low-gate source is then held by two devices that are both off.
That node leaves the operating point to source stepping, which corrupts the held plates. At low supply the
parted sources still leave about 1.2 pA on the plates (0.255 LSB in the run that converged).

## Fix
Not mended, and attempt 3 was withdrawn, because it turns the sampler_droop rows at typical and slow_cold into
misses through the operating point. A narrower pair of the same area cuts the idle current in proportion to its
width, but a 1 um by 1.4 um pair with a 4 um integration capacitor read 0.42 mV of noise at fast_hot (the
comparator bench through a copy of the sign-off configuration, 2026-12-25). A design that keeps the parted
sources needs a defined path for the low-gate source outside the evaluation.
