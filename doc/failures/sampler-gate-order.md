# Sampler gate order at the end of sampling

## What failed
The outer gate, the midpoint tie and the inner gate all switched on one controller edge. The sampler made the
complement of s_outer with one inverter, as it did for s_inner, so the tie's NMOS turned on at the instant the inner
PMOS turned off. In `benches/blocks/sampler_hold.sp` the tie's first control edge came 29 to 73 ps before the inner
gate's last one at the three corners. With the s_outer edge moved 0.3 ns ahead of s_inner at typical, the held step
at +0.68 V went from +1.80 mV to -11.3 mV (-7.3 LSB), so the sampling instant depended on the buffer loads.

## Cause
While the inner gate still conducts, the tie pulls the midpoint to vcm and takes charge from the top plate. The
order of the two gates was left to the skew of two buffers and the delay of two equal inverters.

## Fix
The inner gate alone follows s_inner and sets the sampling instant. The outer gate's enable is s_outer AND s_inner
through a NAND and two inverters with 1 um channels, and the tie takes the complement of that enable. The tie now
moves 0.58 to 0.80 ns after the inner gate has closed at the three corners, and with s_outer up to 0.5 ns ahead the
held step at +0.68 V stays within 0.01 mV of its aligned value. The calibration's reset through the inner gate
(s_outer low, s_inner high) keeps the outer gate off and the tie on, as before.
