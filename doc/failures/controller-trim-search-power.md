# Controller power from the trim search

## What failed
The first power run of the routed controller with the nearest-code trim search gave 11.25 uW of logic power
at typical, of which 7.80 uW was combinational, so the converter's total was over its 8 uW limit.

## Cause
The search takes `residue_next`, which follows `cmp` and `step` in every clock, and the search is the larger
part of the synthesised controller (about 1,650 cells against about 770 before it). The search therefore
switched with every conversion decision, although its result is only stored in the calibration.

## Fix
`residue_next` holds the stored residue outside the CAL phase, so the adder and the search stand still during
conversions. Every register that reads `residue_next` is written only in CAL, so the ports behave as before,
and the bench's gate-level codes still match the RTL.

The search itself was then rewritten to count the midpoints between neighbouring table entries that lie below the
target, fifteen comparisons against constants in place of sixteen distances and a running minimum. It picks the
same code, the lower one on a tie, and the routed controller's power fell to 4.31 uW at typical
(`signoff sim signoff/adc.toml power --corner typical`).
