# Tail-width slip no longer caught by the noise row

## What failed
The planted fault comparator_tail_width enters the comparator's tail 5 um wide in place of 0.5 um. On the first
comparator bench, whose clock came through 100 Ohm with 5 ns edges, it shrank the integration window from
1.35 ns to 0.09 ns and raised the .noise estimate from 0.28 to 0.71 mV rms at typical, so the row
comparator_noise caught it. The comparator bench now drives the clock through the controller's output buffer
(sg13g2_buf_1), as the converter does, and ends each offset step 80 ns after the edge. In the CI run of commit
9546964 the slip raised the estimate only from 0.334 to 0.354 mV rms at typical, from 0.280 to 0.299 mV at
slow_cold and from 0.407 to 0.423 mV at fast_hot, and the sign-off's fault check reported that no item of
comparator_noise went from pass to fail.

## Cause
The window is measured from the clock's crossing of vdd/2 at the comparator, and the buffer's sharp edge
starts the tail at full drive. The 0.5 um tail already reaches the pair's current limit within the window, so a
tail ten times wider shortens the window by only a third to a half, and the noise estimate moves by a few
percent, because the wider bandwidth and the pair's higher transconductance nearly cancel. With the comparator
that ends its evaluation once decided, the window went from 1.04 to 0.65 ns at typical and from 0.80 to 0.52 ns
at fast_hot, and the estimate fell from 0.326 to 0.312 mV rms at typical, from 0.273 to 0.266 mV at slow_cold and
from 0.398 to 0.370 mV at fast_hot (`signoff sim signoff/adc.toml comparator --corner C --samples 0` on a patched
copy, 2026-12-26).

## Fix
None that keeps the bench as the converter drives the comparator. The fault stays in the configuration and in
the list of open items as a miss. A comparator whose pair rather than its tail limits the current (attempt 5 in
"Comparator gate current: attempts") showed the same insensitivity, and there a slip of the integration
capacitor's side was caught in its place.
