# LSB-side node range read wrongly

## What failed
The first calibration runs with mismatch printed a bridge error although the LSB-side node range came out as
0.1992 V to 1.0006 V, just outside the 0.2 V to 1.0 V band in which the figure must be withheld.

## Cause
The test in `scripts/calibration_figures.py` was written `not low_limit <= low and high <= high_limit`, which
Python reads as `(not low_limit <= low) and ...`. The windows also began at the release edge, where each node still
sits at the reference level of its preset units and only switch charge moves it by a millivolt.

## Fix
The band test is bracketed as a whole, the extremes come from a tested function in `scripts/measure.py`, and the
windows run from each return to Vcm to the next preset, which is where the residue search moves the nodes.
