# Sampler droop at the fast corner with the low supply

## What failed
With a minimum-length p device in the inner gate, a top plate held at 0.98 V drooped by 2.06 LSB over ten clocks
at ff, 1.08 V, 70 C (`benches/blocks/sampler_droop.sp`), and the differential droop was 2.18 LSB at full scale and
0.83 LSB at 0.68 V differential. At fast_hot (1.32 V) the same cell drooped by only 0.04 LSB.

## Cause
The gate of the inner p device is at vdd, and at 1.08 V this is only 0.1 V above a top plate at 0.98 V. The device
is then barely off, with the 0.38 V between the top plate and the midpoint (held at vcm) across it. An operating
point of the device alone gave 87 pA at 1 um / 0.13 um.

## Fix
The inner p device is now 1 um / 0.5 um. The longer channel has far less drain-induced barrier lowering, and its
off current in the same test is 6.2 pA. Its on resistance near 0.55 V at slow_cold is lower than before (63 kOhm
against 81 kOhm for the whole gate), because the long p device has the lower threshold.
