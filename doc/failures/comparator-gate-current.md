# Top-plate charge taken by each decision

## What failed
With the comparator clocked as in a conversion, a top plate held at 0.98 V lost 11.4 LSB over ten decisions at
fast_hot (2.2 LSB at typical, 0.6 LSB at slow_cold), while the plate at 0.22 V hardly moved. Less the idle droop,
each decision took 1.13 LSB at fast_hot, 0.21 LSB at typical and 0.044 LSB at slow_cold from the held difference,
against the 0.25 LSB that the budget allows for residual kickback after the comparator reset.

## Cause
The loss grows with the time the comparator clock is high. With the clock high for 217 ns in place of 858 ns, the
loss over ten decisions at typical fell from 2.25 LSB to 0.57 LSB. It is gate current of the input transistor whose
gate is at 0.98 V while its source and drain sit near ground after the decision (the kit's PSP models include gate
tunnelling). The comparator clock stays high for the whole low half of the system clock, long after the latch has
decided.

## Fix
The comparator now ends its evaluation once the output latch holds the decision, so the channel lasts a few ns
instead of the half clock. The droop bench reads 0.00012 LSB a decision at fast_hot, 0.0000064 LSB at typical
and 0.00056 LSB at slow_cold (`signoff sim signoff/adc.toml sampler_droop --corner C`, 2026-12-26). The
attempts are in "Comparator gate current: attempts" and "Codes 511 and 512 missing at fast_hot".
