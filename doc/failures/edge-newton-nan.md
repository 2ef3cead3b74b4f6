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

With the comparator that ends its evaluation once decided, xtrtol 7 stopped two runs of a CI run on 2026-12-26, of a
commit that did not land: the ripple run at slow_cold at 177.96 us, at a rising clock edge, and the calibration run of
mismatch sample 8 at 29.52 us, 8 ns after a falling clock edge. A copy of its deck with the comparator's nodes saved,
run in ngspice, stopped at the same point, in the middle of a regeneration on a residue of -0.2 mV with latp and latn
near 0.8 V. 0.5 fF of wire load on the tail's foot and on the done latch's stack node, which float for part of each
clock, let that run pass at xtrtol 7, but in the next CI run, of another commit that did not land, the track run at
typical then stopped at 52.09 us in the same way: 8 ns after a falling clock edge, regenerating on a residue near
zero, with latp and latn at 0.79 and 0.82 V and the foot and done-latch nodes at rest. The first comparator stopped
the ripple run at the same 52.09 us with TMAX 50 ns. Step control alone moves these stops, so the loads were taken out
again and the configurations set xtrtol to 3, at about 23% more Newton iterations (36,385 against 29,510 over the
first 20 clocks of the convert deck at typical). With xtrtol 3 the sample 8 run and the track run passed those points
(2026-12-26).

Copies of the stopped runs' decks also ran in ngspice beside other runs on 2026-12-26. At xtrtol 7 with cshunt 1e-17
(a 0.01 fF capacitor on every node) the track run stopped earlier, at 34.73 us, 8 ns after a falling clock edge in
the same regeneration. The sample 8 run with the same cshunt passed its stop point and reached 36 us. At xtrtol 5
the track run to 53 us and to 60 us with cshunt 1e-17, 3e-18 and 1e-18, the sample 8 run to 36 us and to 45 us with
cshunt 1e-17 and 1e-18, and the run of mismatch sample 3 to 60 us all finished. xtrtol 5 took 32,580 Newton
iterations over the first 20 clocks of the convert deck at typical, 10% fewer than xtrtol 3. No whole sign-off has
run at xtrtol 5.

On 2026-12-27 copies of the convert deck at typical, cut to its first 61 clocks (power-up, calibration and the first
conversion), ran six at a time with one setting changed each. The sign-off's setting took 331 s of CPU and 121,032
Newton iterations. xtrtol 5 took 281 s, xtrtol 7 261 s, the default chgtol of 1e-14 212 s and trapezoidal integration
255 s, and each gave the same trim code and first code, with the top-plate difference within 8 uV of the sign-off's
setting at eleven instants. reltol 1e-3 stopped with "timestep too small" at 67.71 us, in the calibration, and reltol
5e-4 at 100.70 us, in the first conversion, and reltol 5e-4 with xtrtol 7 finished in 192 s. None is used, because the
default chgtol and xtrtol 7 are the settings that stopped whole runs before, and a looser reltol stopped this one.
