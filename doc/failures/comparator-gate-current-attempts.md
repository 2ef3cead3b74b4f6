# Comparator gate current: attempts

## What failed
The input pair of the first comparator drew gate tunnelling current from the held top plates in two ways.
While the clock was high, the device on the higher plate kept a full channel at 0 V for the whole half clock
(row comparator_residual). While the comparator was idle, the device on the lower plate saw its drain at vdd
and its source near the higher gate (rows sampler_droop and sampler_droop_low_supply). The figures below come
from `signoff sim signoff/adc.toml BENCH --corner CORNER` on 2026-12-25, with the extracted array.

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
so the comparator may take about 1 pA from the held difference at low supply.

## Gate current at idle
A DC deck (`benches/blocks/comparator_gate_dc.sp` of commit 963bfb9, which probes the park node of attempt 5 and
left the project with that cell) holds the plates at 0.98 V and 0.22 V (then 0.94 V and 0.26 V) on an
idle comparator and prints the current into each plate, then sweeps bare input devices with source and drain
tied together. It runs through `signoff sim crossings/adc.toml comparator_gate_dc --corner fast_hot_low`
(ff, 70 C, 1.08 V), with `--at vdd=1.32` for the high supply. A positive current charges the plate, so the held
difference shrinks by the low plate's current less the high plate's.

| Source and drain (V) | 2 um x 0.7 um, gate 0.98 V (pA) | gate 0.22 V (pA) | 0.4 um x 3.5 um, gate 0.98 V (pA) | gate 0.22 V (pA) |
|---|---|---|---|---|
| 0 | -1119 | -1.42 | -1356 | -3.24 |
| 0.6 | -10.1 | 0.69 | -17.8 | 0.16 |
| 0.7 | -1.92 | 1.23 | -4.71 | 0.27 |
| 0.8 | -0.18 | 2.05 | -0.54 | 0.44 |
| 0.85 | -0.07 | 2.60 | -0.13 | 0.55 |
| 0.9 | -0.03 | 3.27 | -0.03 | 0.69 |
| 1.0 | 0.006 | 5.05 | 0.002 | 1.06 |
| 1.1 | 0.06 | 7.60 | 0.015 | 1.59 |
| 1.3 | 0.46 | 16.1 | 0.10 | 3.35 |

The channel current of the device on the high plate falls steeply once its source and drain are within a
threshold of its gate, while the edge current of the device on the low plate grows with its source and drain
voltage and scales with the width. The first comparator lost 5.10 pA at 1.08 V in its idle state (drains at
vdd), nearly all of it into the low plate. The best single level for every source and drain of the 2 um pair
still loses about 2.2 pA, so the pair must also be narrower.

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
   artefact of the operating point (see "Held top plates drift after source stepping"). Decisions of 0.2 mV
   were turned over by the decision bench's 2 ns steps (see "Comparator benches with 2 ns steps").
3. The common source node was held at vss outside the evaluation, and the latch was set by either set signal
   alone. At fast_hot the residual was 0.0014 LSB and the noise 0.320 mV, but the sampler_droop runs at typical,
   slow_cold and fast_hot read 0.58, 0.52 and 0.82 LSB, every one of them after source stepping or a transient
   operating point. The low-gate source was held by two devices that were both off. Withdrawn.
4. The evaluation enable (clk_cmp and a done latch) drives the tail, the precharge and two cascodes, and three
   PMOS switches join both drains and the common source to a park node while idle. A 0.7 um x 2 um pair, a
   0.5 um x 1 um tail and 3 um integration capacitors were used, and the park node was tapped two diodes below
   vdd on a stack of twelve or fourteen. The stack's tap sagged to 0.73 to 0.74 V under the tail's leakage, so
   the high plate still lost 1.2 to 1.6 pA and the difference 1.8 pA at 1.08 V. The noise read 0.497 mV at
   fast_hot (window 1.84 ns), with 6.76 mV of offset sigma over ten samples there. Not kept.
5. A 0.4 um x 3.5 um pair (the same 1.4 um2), a 0.3 um x 2 um tail, 4 um
   integration capacitors (about 25 fF), and the park node one diode below vdd on a stack of eight
   (0.882 V at 1.08 V and 1.087 V at 1.32 V, ff and 70 C). Its figures follow.

| Attempt 5 | Figure | Corner | Command |
|---|---|---|---|
| idle difference loss | 0.685 pA (0.637 into the low plate, 0.048 out of the high) | fast_hot_low | `signoff sim crossings/adc.toml comparator_gate_dc --corner fast_hot_low` |
| idle difference loss | 1.50 pA | fast_hot_low at 1.32 V | the same with `--at vdd=1.32` |
| sampler_droop | 0.147 LSB | fast_hot | `signoff sim signoff/adc.toml sampler_droop --corner fast_hot` |
| sampler_droop_low_supply | 0.234 LSB | fast_hot at 1.08 V | the same |
| comparator_residual | 0.0011 LSB | fast_hot | the same |
| sampler_droop | 0.0136 LSB | typical | `signoff sim signoff/adc.toml sampler_droop --corner typical` |
| comparator_residual | 0.0008 LSB | typical | the same |
| comparator_noise | 0.452 mV rms (window 6.6 ns) | fast_hot | `signoff sim signoff/adc.toml comparator --corner fast_hot --samples 0` |
| comparator_noise | 0.357 mV rms | typical | `signoff sim signoff/adc.toml comparator --corner typical --samples 0` |
| comparator_decision | 61.9 ns (at 0.45 V common mode) | slow_cold | `signoff sim signoff/adc.toml comparator_decision --corner slow_cold` |

6. Attempt 5 in the converter. The convert bench stopped with "Timestep too small" at 71.2 us at typical
   (first sampler, TMAX 10 ns), 18 to 19 ns after a rising edge of clk_cmp, on a decision near zero (see
   "Converter run stops at a slow comparator decision"). The bridge from cmp to the controller was then given the
   input levels of a kit cell (0.4 and 0.6 of vdd) in place of one threshold at vdd/2. With the bootstrapped
   sampler and TMAX 50 ns the convert bench still stopped, at 100.71 us at typical and at 36.48 us at slow_cold,
   again about 19 ns after a rising edge of clk_cmp (`signoff sim signoff/adc.toml convert --corner C`,
   2026-12-25). Every whole-converter row depends on that run, so the cell of attempt 5 was withdrawn and the
   first comparator is in `cells/comparator.spice` again. Attempt 5 stays in the history at commit 963bfb9.

## Cause
The first comparator held its clock high for the whole half clock and left the pair's drains at vdd while idle.
Attempt 4 failed on the level of the park node, which a stack of weakly biased diodes cannot hold against the
tail's leakage, and on a pair still too wide.

## Fix
The channel under a held plate is mended in the converter. The comparator keeps the first one's StrongARM stage,
input pair and idle state, and ends its evaluation once the output latch holds the decision, through a done latch
on a second tail device and a second set of precharge switches ("Codes 511 and 512 missing at fast_hot"). That
meets comparator_residual at every corner. The idle state is the first comparator's, with the pair's drains at
vdd, so sampler_droop still misses at fast_hot with 0.294 LSB and stands in the list of open items. Parking a
narrow pair one diode below vdd (attempt 5) is the remedy found for it, and its output stage stopped the
whole-converter runs.
