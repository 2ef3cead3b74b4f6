# Ripple bench resolved only whole codes

## What failed
The first ripple bench converted one input, at the centre of code 512, twice without ripple and six times with it,
and took the mean code shift. Every conversion read the same code unless the ripple moved the decision by more
than half an LSB, so a true mean shift of 0.4 LSB read 0 and one of 1.4 LSB read 1. The 1 LSB limit of
supply_ripple was met by rounding, not by measurement. The ripple also started six clocks into the second quiet
conversion, so its last decisions already saw the ripple.

## Cause
A mean of whole codes at one input only resolves a shift where it crosses a code transition. Reading the
top-plate residue beside the code does not help: the residue after the last decision tracks the sampled input
whatever the comparator decided, so a flipped first decision gives one code less and one LSB more residue, and
the sum hides the flip.

## Fix
The bench converts six inputs a sixth of an LSB apart across one LSB, once without ripple and once with it, and
the figure stays the mean code shift. A constant shift then moves as many of the six codes as it passes inputs,
so the mean resolves a sixth of an LSB wherever the transition lies. The ripple starts after the sixth conversion
ends, and the six conversions with ripple sample at six evenly spread ripple phases. The figure script checks that
both sets hold the same inputs, evenly spaced, and that the ripple starts between the two sets.
