# Tail-width slip no longer caught by the noise row

## What failed
The planted fault that entered the comparator's tail ten times too wide was caught by comparator_noise in the
first comparator (0.28 to 0.71 mV rms at typical). On the comparator with the narrow input pair, a tail of 3 um
in place of 0.3 um moved the .noise estimate only from 0.452 to 0.487 mV rms at fast_hot, from 0.357 to
0.392 mV at typical and from 0.292 to 0.318 mV at slow_cold (the comparator deck without its offset search,
through a copy of the sign-off configuration on a patched copy of the project, 2026-12-25). Every figure stays
below the 0.5 mV limit.

## Cause
The 0.4 um by 3.5 um pair, not the tail, limits the integration current once the tail is strong. A ten times
wider tail only halves the integration window (6.6 ns to 4.5 ns at fast_hot), and in that range the noise
estimate changes with about the fourth root of the current. Tails of 0.15 um by 2 um to 0.15 um by 8 um with
3 um to 4 um integration capacitors gave the same picture: the ten times wider tail raised the noise by 6 to 14
percent, and the one design whose slipped tail crossed 0.5 mV (0.15 um by 2 um with 3 um capacitors, 0.551 mV)
read 0.486 mV without the slip, a weaker design than the one kept.

## Fix
The planted fault is now a slipped decimal point on the length of one integration capacitor (0.4 um in place of
4 um). The shorter window on that side raises the estimate to 0.626 mV at fast_hot and 0.521 mV at typical (the
same deck without its offset search), so the row comparator_noise catches it.
