# Codes 511 and 512 missing at fast_hot

## What failed
After the calibration, DC inputs about zero never gave codes 511 and 512 at fast_hot. The midscale bench converts
ten inputs between -1.25 and +1.25 LSB in one run, and with the comparator of commit a01ec85 it gave codes 509,
510, 510, 510, 510, 513, 513, 513, 513 and 514, so its row read 2 missing codes
(`signoff sim signoff/adc.toml midscale --corner fast_hot`, 2026-12-26). No bench of that commit could see it. The
convert bench's four inputs lie far from mid-scale, and its best-fit line through four codes cannot show one step.
The ripple bench's six inputs all lie in the LSB above the 511/512 transition. The model's DNL came from a decision
loss that compressed its codes without losing one.

## Cause
The comparator clock stayed high for the whole low half of the clock, 868 ns, while the latch decides within a few
ns. For the rest of that half clock the input device under the higher plate kept a channel at 0 V, and its gate
tunnelling current took 1.07 LSB a decision from a 0.76 V held difference at fast_hot (row comparator_residual).
The loss is proportional to the residue. About zero input every residue after the first decision has the same sign
on one side of zero, so the nine losses add up and turn the last decisions away from 511 and 512.

## Attempts
Each attempt keeps the first comparator's StrongARM stage, output inverters and SR-NOR latch, and ends the
evaluation once the SR-NOR latch holds the new decision (a set signal high while the matching output is high). All
runs are `signoff sim signoff/adc.toml BENCH --corner C` on 2026-12-26.

1. The done latch of attempt 5 in "Comparator gate current: attempts" (a NOR pair cleared by the inverted clock)
   and an enable gate, clk_cmp and not done, driving the tail and the four precharge switches. The droop bench at
   fast_hot read 0.00014 LSB a decision. The droop bench at slow_cold found no operating point (gmin and source
   stepping and the transient operating point all failed), and the decision bench at fast_hot stopped with
   "timestep too small" at the release of rst_n until 0.5 fF wire loads were put on the new logic's outputs.
2. The done latch as a node set high while the clock is low and pulled low by the decision, with a weak keeper,
   set from a copy of the clock delayed by two inverters so that it could not rise while the enable gate still saw
   the clock high. The droop bench read 2.6e-5, 5.6e-4 and 4.5e-5 LSB a decision at fast_hot, typical and
   slow_cold, the noise 0.387, 0.317 and 0.265 mV rms, the decision 3.25, 4.38 and 7.65 ns. The convert bench
   finished at every corner, and the midscale bench read 0 missing codes at typical and fast_hot. The midscale run
   at slow_cold stopped with "timestep too small ... cause unrecorded" at 154.52 us, 2.5 ns after a falling clock
   edge and before clk_cmp had moved, and sampler_hold found no operating point at slow_cold.
3. The same latch set straight from clk_cmp through a long p device (0.15 um by 1 um), so that it rose only after
   the clock had left the enable gate. sampler_hold found its operating point at slow_cold only with the DC
   iteration limit itl1 raised from 100 to 1000, and the convert run at slow_cold stopped in the same way at
   119.80 us, again at a falling clock edge.
4. No enable gate. The tail takes a second device in series, gated by the done latch, and each precharge switch a
   second one in parallel, gated by it too. The clock edge therefore drives the same gates as in the first
   comparator, and the done latch acts a few ns later.

## Fix
Attempt 4 is the comparator now in `cells/comparator.spice`, with itl1 at 1000 in every configuration. Its figures
from single runs with xtrtol 7 on the extracted array, before any CI run (the README gives those of the CI run):

| Row | typical | slow_cold | fast_hot |
|---|---|---|---|
| midscale_missing_codes (codes) | 0 | 0 | 0 |
| codes of the midscale bench | 510 510 511 511 511 512 512 512 513 513 | the same | the same |
| comparator_residual (LSB a decision) | 0.0000064 | 0.00056 | 0.00012 |
| sampler_droop (LSB) | 0.032 | 0.0012 | 0.294, still missed |
| comparator_noise (mV rms) | 0.326 | 0.273 | 0.398 |
| comparator_decision (ns) | 4.72 | 7.90 | 3.90 |
| convert codes at -630, -250, +110 and +660 mV | 89, 344, 585, 954 | 90, 344, 585, 953 | 87, 343, 586, 956 |
| linearity (LSB) | 0.189 | 0.139 | 0.364 |

The idle droop is unchanged, because the idle state is the first comparator's. Once decided, the evaluation ends
within a few hundred ps, and the pair's drains return to vdd, as in the idle state. The inputs place each of the
codes 511 and 512 between 0.33 and 0.83 LSB wide at every corner.

The stops of attempts 2 and 3 fell at falling clock edges in whole-converter runs, the failure of "Whole-converter
runs stopped at clock edges with NaN", whose odds the step control only lowers. Attempt 4 finished the convert
and midscale runs at every corner, but in its first CI run the ripple run at slow_cold and the calibration run of
mismatch sample 8 stopped in the same way. The configurations then set xtrtol to 3 in place of 7, which that note
describes with a later attempt to keep 7.

The ten inputs about zero ran in a deck of their own, which repeated the convert deck's calibration, until a CI run on
2026-12-26, of a commit that did not land, passed the landing's two hours. They now follow the convert deck's four
inputs in the same run, and the row reads the convert bench's figure ("CI past the landing's two hours").