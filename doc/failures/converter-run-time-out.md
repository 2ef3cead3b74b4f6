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

In a CI run on 2026-12-26, of a commit that did not land, an array run of the fault drivers_unmirrored at slow_cold
passed the 30-minute time-out of `signoff/cdac.toml`, so that configuration failed. Up to 16 ngspice runs then shared
8 cores, because each model bench starts three decks under its one core of the sign-off, and that run had been reniced
for about 25 minutes so that the ripple runs would finish within their own time-out. Run again alone in the same
clone, the configuration passed in 1176 s. `signoff/cdac.toml` now sets `patience = 3`. The model bench no longer runs
the block decks, whose terms it reads from `model/terms/` ("CI past the landing's two hours"), and in the CI run of
c033eac every run finished within its time-out.