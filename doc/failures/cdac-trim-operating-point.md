# CDAC operating point failed with idle trim units

## What failed
With the trim switches moved to the lsbp side, every run of `benches/blocks/cdac_weights.sp` at trim codes 0 and 8
stopped before the transient. Dynamic gmin stepping, true gmin stepping, source stepping and the transient
operating point all failed. Code 15, where every trim gate is closed, ran normally. A `.nodeset` on the idle nodes
did not help, and an `.ic` did.

## Cause
An idle trim unit was a node reached only by capacitors and off transistors, so the DC solution had no defined
voltage for it.

## Fix
Each trim unit has a minimum NMOS that parks it at vcm while its trim bit is 0 (gate on the local complement of the
bit). It needs no speed, and its leakage reaches vcm, not lsbp. The operating point now converges in under one
second at every code and no bench needs an initial condition.
