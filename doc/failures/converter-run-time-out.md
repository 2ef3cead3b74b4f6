# Whole-converter runs past the sign-off's time-out

## What failed
The CI run of a913fcb on a clean clone ended with SIGNOFF FAIL: the track run, the ripple runs at typical and
with no ripple, and the converter run of the model bench at typical stopped at the sign-off's 30-minute time-out
and gave no value. The same benches had finished in the CI run of 2c03833 on another machine.

## Cause
The machine of the second run was slower: the 96-clock convert run took 865 s at typical there, where the
README's cost table gives about 5 s a clock. The track run has 204 clocks and the ripple run 192, so
at 9 s a clock they need about 31 and 29 minutes, with eight runs sharing the cores.

## Fix
`signoff/adc.toml` sets `patience = 3`, the sign-off's setting that multiplies every tool's time-out. No bench,
record length or limit changed.
