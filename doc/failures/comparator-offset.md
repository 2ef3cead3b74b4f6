# Comparator offset spread

## What failed

With a 2 um / 0.5 um input pair and minimum-length latch NMOS, the offset sigma was 7.7 mV over three
mismatch samples (`signoff sim signoff/adc.toml comparator --corner typical --samples 3`), which is too
not well below the 10 mV that the design must stay under.

## Cause

The input pair had only 1 um2 of gate area, about 3.9 mV of threshold sigma per device. The latch NMOS at
0.13 um length added about 1.1 mV of input-referred offset for each 10 mV of their own threshold shift.

## Fix

The input pair became 2 um / 0.7 um and the latch NMOS 1 um / 0.3 um. Threshold sensitivities measured
with a 10 mV gate shift per device give an expected sigma of 4.9 mV (input pair 4.7 mV, latch NMOS 1.2 mV,
precharge switches 0.8 mV). The sign-off measured 5.9 mV over ten samples. The input capacitance rose from
3.6 fF to 8 fF in evaluation. A larger pair lowers the offset further at the cost of top-plate loading.
