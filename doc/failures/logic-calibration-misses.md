# Calibration misses on the model

## What failed
The logic bench calibrates the model against a bridge error at code 8 of -3.5, 0, +3.5, +10 and -10 LSB, each at comparator offsets of -40, 0 and +40 mV, and accepts a trim code only if its bridge error is within 0.1 LSB of the least that any code leaves. The trim law of the bench has a step of 0.785 LSB from code 0 to 1, falling by 0.03 LSB a code to 0.365 LSB at code 15 (range -5.44 to +3.19 LSB about code 8). Four cases miss.

| Bridge error at code 8 | Offset | Residues, pass 1 (rA, rB) | Residues, pass 2 | Trim code | Error left | Accepted codes |
|---|---|---|---|---|---|---|
| +3.5 LSB | -40 mV | -21.75, -30.75 LSB | -27.25, -23.75 LSB | 4 | +1.02 LSB | 2 (-0.40) or 3 (+0.33) |
| +3.5 LSB | 0 | +2.25, -6.75 LSB | -2.75, +0.75 LSB | 4 | +1.02 LSB | 2 or 3 |
| +3.5 LSB | +40 mV | +30.75, +21.75 LSB | +23.75, +27.25 LSB | 4 | +1.02 LSB | 2 or 3 |
| +10 LSB | -40 mV | -23.75, -23.75 LSB | -23.75, -23.75 LSB | 8 | +10 LSB | 0 (+4.56) |

The residues are the controller's `residue_a` and `residue` at the end of each polarity, in units of 0.25 LSB converted to LSB.

## Cause
With +3.5 LSB, pass 1 reads rA - rB as 9 LSB instead of 7, because the LSB-side moves of the residue search carry the same factor (1 - e/16) as the bridge error, and the update of 9 codes is clamped at code 0 (-1.94 LSB). Pass 2 reads -3.5 LSB, so the update is 3.5 codes at the nominal 0.5 LSB a code and rounds up to 4. Near code 0 the real step is 0.72 to 0.79 LSB, so 3 codes were enough. Two passes at a fixed nominal step do not absorb a step that is 1.5 times the nominal one.

With +10 LSB and -40 mV, both polarities reach the negative end of the residue range (-95, that is -23.75 LSB), so the update is zero and the code stays at 8. The single-sided moves of the search are those of groups 6 and 5 (16 and 8 LSB), which gives a nominal range of 39.5 LSB rather than the 63 LSB of the architecture. At e = +10 LSB the LSB side weighs 6/16 of its nominal value, so only 5.8 LSB remain after the two single-sided moves, less than the 7.6 LSB left in polarity A. Polarity B repeats the first two moves of A, so its remainder differs from A's by 2e and saturates for errors beyond about 4 LSB, depending on the offset.

## Fix
Three changes to the controller were tried against the logic bench, each on all 316 of its checks.

1. The trim update now moves to the code whose nominal bridge error lies nearest the present one less the measured error, from a table of the drawn array's law at typical (eighths of an LSB above code 0, read from the array bench). The fixed step of 0.5 LSB a code is gone, so the update no longer overshoots at the low codes. The three +3.5 LSB cases end at code 3 (+0.33 LSB). The +10 LSB case at -40 mV still kept code 8.
2. Single-sided moves of groups 7 and 6 (32 and 16 LSB), as the architecture first planned, widen the range to 63 LSB but drop the redundancy of the 8 LSB step that the LSB side repeats. With the LSB side 22% light at +3.5 LSB, the search then ran off its fine range, and three cases failed (+3.5 LSB at 0 mV, +10 LSB at 0 and +40 mV). This change was taken back, and the drivers keep the hold gating of groups 6, 5 and 1.
3. Polarity B repeats A's first two moves only while A's read stayed inside its range. Where every LSB-side decision of A came out alike, B searches on its own, so the difference rA - rB still carries the sign of the error. The +10 LSB case at -40 mV now reaches code 0.

With changes 1 and 3 the bench reports no failure. The controller's own testbench (55 checks), the d_cosim smoke test and the synthesis check still pass. The calibration bench was run again on transistors at typical for the two skewed-bridge rows (`signoff sim signoff/adc.toml calibration --corner typical --samples 0` with the row's bridge_skew and offset_mv). With the bridge 15% large and +40 mV the codes after the passes are 12 and 12 and the bridge error left is -0.239 LSB (before: 12, 13 and +0.308 LSB). With the bridge 15% small and -40 mV they are 4 and 3 and -0.192 LSB (before: 3, 4 and +0.210 LSB).
