# CDAC trim load forward-biased its own junction

## What failed
The first trim array switched the bottom plate of each trim capacitor to vss through an NMOS. At trim code 0 the
LSB side lost charge whenever lsbp swung low, so the bridge error depended on the direction of the move. In
`benches/blocks/cdac_weights.sp` at typical, the sum of the single upward LSB-side moves gave e = -5.64 LSB while
the simultaneous downward move gave e = -4.36 LSB, and the top plates drifted by 70 uV after the move of capacitor 4.

## Cause
An idle trim capacitor floated on the drain of its off NMOS at 0 V. When lsbp fell by about 0.35 V, the floating
bottom plate followed it below vss, so the drain junction and the channel of the off NMOS conducted and took charge
from the LSB side.

## Fix
The switch now sits between lsbp and the trim capacitor as a transmission gate, and the capacitor bottom plate is
tied to vss. An idle unit stays behind the open gate, so a swing of lsbp reaches no junction. After the change the
two ways of measuring e agree within 0.01 LSB at every trim code and corner.
