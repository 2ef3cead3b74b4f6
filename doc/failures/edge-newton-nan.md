# Whole-converter runs stopped at clock edges with NaN

## What failed
After the drivers were split from the array, the convert run at slow_cold stopped at 30.39 us with "Timestep too
small ... cause unrecorded" on the sign-off options of the time (gear, reltol 1e-4, abstol 1e-11, vntol 1e-5,
TMAX 10 ns). Settings with fewer time points stopped in the same way at other edges: trtol 7 at typical
(117.19 us), trtol 7 with TMAX 50 ns at slow_cold (121.54 us), trtol 7 with TMAX 50 ns and 5 ns bridge edges at
typical (88.55 us) and slow_cold (38.21 us), and, on the extracted array, chgtol 1e-15 with trtol 7 and TMAX 50 ns
in the ripple run at typical (52.09 us). Each stop came 5 to 7 ns after a clock edge began, while a control line
ramped into its kit buffer or the comparator regenerated. The transient iteration limit (itl4 of 3 or 100) did not
move the stop at all.

## Cause
With `set ngdebug`, ngspice reports every node as NaN at the failing point. One Newton attempt on a long step
through a switching latch or buffer diverged, and the kit's transistors are OSDI models that start each retry
from the last iterate, so every shorter retry began from NaN until the step fell below its minimum. How long a
step these nodes take is set by their truncation tolerance, trtol x reltol x max(|q|, chgtol). The default chgtol
of 10 fC is more than the whole charge of a latch or buffer node of a few fF, so their own charge never limited
the step. ngspice also lowers trtol from 7 to 1 wherever XSPICE devices are present, which tightens the large
nodes that do not need it and leaves the small ones loose.

## Fix
The sign-off runs every deck with chgtol = 1e-15, so the small nodes' own charge limits their step, and with
`set xtrtol=7`, so the rest of the circuit keeps ngspice's usual trtol. The cost is that of the setting before.
With it the convert run finished at slow_cold, where it had stopped, and at typical, and on the extracted
array at slow_cold, with the same codes and figures. TMAX stays at 10 ns, because every setting with 50 ns stopped
at least once. Step control only moves the failing edge, so this fix lowers the odds of a stop and does not rule
one out.
