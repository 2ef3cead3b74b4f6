# Slow-corner runs stopped at clock edges

## What failed
The ripple run at slow_cold stopped at 171.9 us with "Timestep too small ... cause unrecorded", at a falling clock
edge. Hand runs of the same deck failed at other clock edges: with 10 ns ripple edges at 218.8 us, with reltol 1e-3
at 151.9 us, with the trapezoidal method at 172.7 us, with TMAX 5 ns at 37.3 us and with TMAX 20 ns at 42.5 us. The
convert run at slow_cold finished, so the failure depends on where the time points fall.

## Cause
No device was named, which points at the mixed-signal edges: the clock crosses the controller's input bridge, the
controller answers through the output bridges within a few nanoseconds, and the kit buffers then switch every
control line together. The default absolute tolerances (1 pA and 1 uV) are far below anything the converter
resolves, and at the slow corner they drove the step to 1e-20 s on such an edge.

## Fix
The sign-off runs every deck with abstol = 1e-11 and vntol = 1e-5. With them the ripple deck ran to the end at
slow_cold. Both stay far below the 1.56 mV LSB and the picoampere leakage that a held top plate can see over a
clock (10 pA for 1.7 us is 34 nV on 0.5 pF).
