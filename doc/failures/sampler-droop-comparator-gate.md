# Top-plate droop at fast_hot

## What failed
`benches/blocks/sampler_droop.sp` holds 0.98 V and 0.22 V on the top plates for ten clocks with the comparator idle.
At fast_hot the held difference changed by 0.367 LSB, and by 0.355 LSB at ff, 1.08 V, 70 C, against the 0.25 LSB
of the droop budget. Nearly all of it is on topn, the plate at 0.22 V, which rose by 0.36 LSB. At typical the droop
is 0.039 LSB and at slow_cold 0.003 LSB.

## Cause
With the comparator replaced by 8 fF on each plate, the droop at fast_hot fell to 0.114 LSB. The other 0.25 LSB is
gate current of the comparator's input transistor on topn, whose gate sits at 0.22 V while its drain is precharged
to vdd. An inner NMOS of 0.5 um length in place of 0.13 um raised the droop to 0.414 LSB, because the longer channel
has the lower threshold, so that size was not kept.

## Fix
Partly mended. The bootstrapped sampler halves its own share (0.054 LSB at fast_hot and 0.126 LSB at ff, 1.08 V,
70 C with 8 fF in place of the comparator). A narrower input pair parked one diode below vdd took the droop to
0.147 LSB at fast_hot and stopped the whole-converter runs, so it was withdrawn (attempts 5 and 6 in
"Comparator gate current: attempts"). With the first comparator the droop at fast_hot stays above its limit, and
the row sampler_droop stands in the list of open items.
