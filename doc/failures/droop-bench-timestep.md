# Droop bench stopped at ss with bcs passives

## What failed
At ss, 1.2 V, 27 C with bcs passives, the clocked run of `benches/blocks/sampler_droop.sp` stopped with
"timestep too small" at 11.29 us, at the start of the fifth decision, and the bench quit without figures. The
comparator bench (`benches/comparator.sp`) stopped the same way at 0.87 us in the second step of its offset search
at that corner.

## Cause
The latch edges of the comparator, which decides a 0.76 V input in a few hundred picoseconds, met a step of 10 ns
at most. The two other corners of the crossings and the three of the sign-off ran.

## Fix
The clocked run of the droop bench takes steps of 2 ns at most, which ran at every corner. Lowering gmin to 1e-15 S
also ran, but it would have set the droop bench apart from the others in its options. The comparator bench is not
mended here.
