# Comparator benches with 2 ns steps

## What failed
At ss with bcs passives, the offset search of `benches/comparator.sp` stopped in its second step with "timestep
too small", and the search read the last point of the stopped run as a decision. With a changed comparator,
`benches/blocks/comparator_decision.sp` turned 0.2 mV decisions over at fast_hot, while the same circuit with
steps of 0.1 ns decided every one of them correctly.

## Cause
Both decks let ngspice take steps of up to 2 ns. Near the trip point the latch edges then end a run early, and
the integration error of a step is as large as the 0.2 mV input of the decision bench.

## Fix
Both decks cap their steps at 0.1 ns in the runs that decide, and a search run that ends before 1.3 us stops the
deck with an error. The search then finishes at slow_bcs (0.282 mV of noise, nominal offset 0.0003 mV,
`signoff sim crossings/adc.toml comparator --corner slow_bcs`, 2026-12-25). The unchanged comparator reads
0.314 mV of noise at fast_hot, 0.283 mV at typical with 5.93 mV of offset sigma over ten samples, and decides
within 3.60, 4.31 and 7.19 ns at fast_hot, typical and slow_cold.
