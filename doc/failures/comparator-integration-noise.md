# Comparator noise near its limit

## What failed

The first comparator had a 1 um / 0.13 um tail and no capacitance on the integration nodes beyond the
junctions. Its input-referred noise estimate was 0.46 mV rms at typical against the 0.5 mV limit
(`signoff sim signoff/adc.toml comparator --corner typical`), with no margin left for fast_hot.

## Cause

The integration window was only 0.21 ns, and the input pair ran in strong inversion at 42 uA a side.
The integrated noise scales with 1/(gm T), which for a StrongARM stage is set by the overdrive and by the
capacitance that the pair discharges, not by the current.

## Fix

The tail was made long and weak (0.5 um / 1 um, 12.7 uA a side at typical) so the pair runs near weak
inversion, and a 3 um square MIM capacitor (about 14 fF) was placed on each integration node. The window
grew to 1.3 ns and the estimate fell to 0.28 mV at typical and 0.32 mV at fast_hot, for about 40 fJ more
per decision.
