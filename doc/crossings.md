# Block benches and crossings

Each analog block has a short bench of its own under `benches/blocks/`. A bench loads its block with the blocks next
to it (the sampler with the array through its drivers and the idle comparator, the array with its drivers, the
comparator with 0.5 pF top plates and its output buffers), takes references and inputs through 1 kOhm and controls
through the kit buffers that stand for the controller's outputs. Every bench is a `[[bench]]` of
`signoff/adc.toml`, so CI runs it at typical, slow_cold and fast_hot, and its figures are judged by the rows below.
The sign-off supplies the models, corner, supply and references. You can run one bench at one corner with

```
signoff sim signoff/adc.toml sampler_hold --corner typical --out build/blocks
```

and a case of a row such as the low supply at fast_hot with `--at vdd=1.08`.

## Sampling order

The sampler has an outer and an inner transmission gate on each side with a tie from the midpoint to Vcm. The inner
gate follows s_inner alone, so it sets the sampling instant. The outer gate's enable is s_outer AND s_inner, delayed
by a NAND and two inverters with 1 um channels, and the tie is on while that enable is low. At the end of sampling
the inner gate therefore closes first, and the outer gate and the tie follow 0.48 to 0.94 ns later over every corner
that was run. The combinations that the controller drives are unchanged:

| s_outer | s_inner | Inner gate | Outer gate | Tie | Use |
|---|---|---|---|---|---|
| 1 | 1 | on | on | off | sampling |
| 0 | 1 | on | off | on | top-plate reset to Vcm in the calibration |
| 0 | 0 | off | off | on | hold |

The bench `sampler_hold` ends sampling with one controller edge at -0.68, 0 and +0.68 V differential and reads the
held top-plate difference 200 ns later against the input difference. The parameter `outer_lead` moves the s_outer
edge ahead of s_inner to show how much the held step depends on the skew of the two controls.

Held step (held difference less input difference) with the two controls on one edge, from
`signoff sim signoff/adc.toml sampler_hold --corner C` on 2026-12-25. The sampler before is the one of commits
14f421e to 212a858, with the bench probing the tie's control on s_outer. Gate order is the time from the inner
gate's last control edge to the tie's first one, both at vdd/2.

| Corner | Sampler | -0.68 V | 0 V | +0.68 V | Gain | Gate order |
|---|---|---|---|---|---|---|
| typical | before | -1.802 mV (-1.153 LSB) | 0 | +1.802 mV (+1.153 LSB) | 1.0027 | -0.045 ns |
| typical | after | -1.832 mV (-1.172 LSB) | 0 | +1.832 mV (+1.172 LSB) | 1.0027 | 0.636 ns |
| slow_cold | before | -1.210 mV (-0.775 LSB) | 0 | +1.210 mV (+0.775 LSB) | 1.0018 | -0.073 ns |
| slow_cold | after | -1.469 mV (-0.940 LSB) | 0 | +1.469 mV (+0.940 LSB) | 1.0022 | 0.799 ns |
| fast_hot | before | -2.704 mV (-1.731 LSB) | 0 | +2.704 mV (+1.731 LSB) | 1.0040 | -0.029 ns |
| fast_hot | after | -2.398 mV (-1.535 LSB) | 0 | +2.398 mV (+1.535 LSB) | 1.0035 | 0.582 ns |

Held step at +0.68 V at typical with the s_outer edge ahead (`--at outer_lead=...`):

| s_outer ahead | Before | After |
|---|---|---|
| 0 | +1.802 mV | +1.832 mV |
| 0.1 ns | +1.916 mV | +1.828 mV |
| 0.3 ns | -11.33 mV (-7.25 LSB) | +1.827 mV |
| 0.5 ns | not run | +1.827 mV |

Without skew the two samplers differ by less than 0.3 mV at full scale, because the held step is mostly the inner
gate's own channel charge. It grows in proportion to the input (finding D1 of the design review gives +0.88 mV at
+0.33 V), so it reads as a sampling gain of 1.002 to 1.004 rather than as a linearity error. What the change removes
is the dependence on the skew: before it, a control edge 0.3 ns early moved the held step by 13 mV, and after it the
step moves by less than 0.01 mV up to 0.5 ns.

The whole converter runs with the new sampler. `signoff sim signoff/adc.toml convert --corner typical` on the same
day calibrated in 45.25 clocks and converted the four DC inputs to codes 94, 346, 584 and 949 (linearity 0.37 LSB,
gain error 3.5%). The working tree of that run also held a bridge of 3.92 um in place of 3.82 um, so the codes are
not a comparison with earlier runs.

## Rows of the block benches

The figures below come from the CI run of commit c033eac (2026-12-27), with the bootstrapped sampler and the
comparator that ends its evaluation once decided.

| Row | Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| sampler_gate_order | sampler_hold.gate_order_ns | at least 0 ns | 1.634 | 1.860 | 1.627 |
| sampler_gate_order_lead | the same with s_outer 0.75 ns ahead | at least 0 ns | 0.936 | 1.183 | 0.913 |
| sampler_inner_latency | sampler_hold.inner_latency_ns | reported | 0.301 | 0.461 | 0.225 |
| sampler_gain | sampler_hold.hold_gain | reported | 1.0002 | 0.99997 | 1.0006 |
| sampler_track | sampler_track.error_lsb | at most 0.25 LSB | 0.0197 | 0.0129 | 0.0116 |
| sampler_track_delay | sampler_track.delay_ns | reported | 3.60 | 10.84 | 2.31 |
| sampler_track_delay_curve | sampler_track.delay_curve_ns_per_v2 | reported | -0.136 | -0.137 | +0.010 |
| sampler_droop | sampler_droop.droop_lsb | at most 0.25 LSB | 0.032 | 0.0012 | 0.294, missed |
| sampler_droop_low_supply | the same at vdd = 1.08 V | at most 0.25 LSB | | | 0.249 |
| comparator_residual | sampler_droop.decision_loss_lsb | at most 0.25 LSB | 0.0000064 | 0.00056 | 0.00012 |
| sampler_settle | sampler_settle.settle_lsb | at most 0.25 LSB | 0.00006 | 0 | 0.0026 |
| sampler_reset | sampler_settle.reset_lsb | at most 0.25 LSB | 0 | 0 | 0 |
| sampler_stress | sampler_settle.stress_v | at most 1.32 V | | | 1.409, missed |
| comparator_decision | comparator_decision.decision_ns | at most 868 ns | 4.72 | 7.90 | 3.90 |
| comparator_ripple | comparator.ripple_shift_mv, 10 samples | within 0.78 mV | -0.039 to +0.039 | | |
| cdac_lsb_low | cdac_lsb_range.lsb_low_v | at least 0.2 V | 0.1953, missed | 0.1953, missed | 0.1952, missed |
| cdac_lsb_high | cdac_lsb_range.lsb_high_v | at most 1.0 V | 1.0048, missed | 1.0047, missed | 1.0049, missed |
| drivers_settle | drivers_settle.settle_lsb | at most 0.1 LSB | 0.0024 | 0.0010 | 0.0159 |

The limits are the lines of the plan's budget: top-plate droop at full scale 0.25 LSB, residual kickback 0.25 LSB,
sampling settled to 0.25 LSB, tracking of a 20 kHz full-scale sine to 0.25 LSB after the best-fit gain and delay,
reference settling at the falling edge 0.1 LSB, and each decision within half a clock. The droop is held for ten
clocks at 0.76 V and 0.68 V differential with the comparator idle. The residual is the top-plate difference that
each of ten decisions at 0.76 V takes, after the comparator reset, less the idle droop, and a second clocked run at
0.40 V gives the model how that loss falls with the held difference. The LSB-side range is read with every
residue move of the calibration one way, in both polarities, at trim codes 0 and 15. The bootstrapped switches'
largest terminal voltage is read over the settling run.

The rows missed at fast_hot stand in the list of open items. sampler_droop comes from the gate current of the idle
comparator's input pair, whose idle state is still the first comparator's, and a comparator with a pair parked one
diode below vdd that met it on this bench stopped the whole-converter runs ("Comparator gate current: attempts").
comparator_residual is met since the comparator ends its evaluation once the decision is held. sampler_stress is a
spike of well under 0.1 ns when tracking starts onto a plate that still holds the previous sample ("Sampler tracking
and the bootstrapped switches"). cdac_lsb_low and cdac_lsb_high miss at every corner once every residue move is
driven ("LSB-side nodes leave the reference band with every residue move").

## Crossings

The crossings run each block's shortest bench at the corners between those of the sign-off, and the whole
converter's convert bench, for its ten inputs about zero, at the two fast ones. They are set in
`crossings/adc.toml`, which holds the same cells, [spice] options and references as `signoff/adc.toml`, its own
rows with the limits above and the comparator's noise limit, and is kept out of `signoff/` so that CI does not run
it. The array bench runs there on the extracted array, as in `signoff/cdac.toml`.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| slow_hot | ss | 1.08 V | 70 C | typical |
| fast_hot_low | ff | 1.08 V | 70 C | typical |
| fast_cold_high | ff | 1.32 V | 0 C | typical |
| slow_bcs | ss | 1.2 V | 27 C | bcs |
| fast_wcs | ff | 1.2 V | 27 C | wcs |

Run them with

```
make -j3 crossings
```

which runs `signoff sim crossings/adc.toml BENCH --corner C --out build/crossings/BENCH/C/run` for every bench and
corner, three at once, keeps each result in `build/crossings/BENCH/C/result.txt`, prints every row and fails if a
row is missed or a run stops.

The convert bench ran at fast_cold_high and fast_hot_low on 2026-12-27, with the cells and decks of commit 3c636d4
but for a comment in the droop deck and the comparator bench's noise copy, which then stayed in its offset searches
(the CI run of c033eac gives the same comparator figures with it gone), as the targets
`build/crossings/convert/C/result.txt` of `make crossings`. Its ten inputs about zero gave codes 510, 510, 511, 511,
511, 512, 512, 512, 513 and 513 at both crossings, the codes of every corner of the sign-off, so
midscale_missing_codes reads 0 there. The four inputs across the span gave 89, 344, 586, 954 at fast_cold_high and
89, 344, 585, 954 at fast_hot_low, after 45.251 clocks of calibration at both.

Results of the block benches at the crossings on 2026-12-27, with the same cells and decks (the comparator that ends
its evaluation once decided), as the targets `build/crossings/BENCH/C/result.txt` of `make crossings`, five at once,
with nothing else of the project's running but the two convert runs at the crossings. Every run finished, and the
cdac_lsb_range targets ended with status 1 because their rows missed.

| Row | Limit | slow_hot | fast_hot_low | fast_cold_high | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|
| sampler_gate_order | at least 0 ns | 2.341 | 1.973 | 1.275 | 1.770 | 1.530 |
| sampler_gate_order_lead (s_outer 0.75 ns ahead) | at least 0 ns | 1.663 | 1.272 | 0.559 | 1.082 | 0.821 |
| sampler_gain | reported | 1.00003 | 1.00041 | 1.00050 | 1.00003 | 1.00041 |
| sampler_track | at most 0.25 LSB | 0.0124 | 0.0247 | 0.0168 | 0.0233 | 0.0119 |
| sampler_droop | at most 0.25 LSB | 0.014 | 0.233 | 0.133 | 0.013 | 0.122 |
| comparator_residual | at most 0.25 LSB | 0.0008 | 0.0009 | 0.0001 | 0.0001 | 0.0009 |
| sampler_settle | at most 0.25 LSB | 0.00006 | 0.0027 | 0.0001 | 0 | 0.0004 |
| sampler_reset | at most 0.25 LSB | 0 | 0.00006 | 0 | 0 | 0 |
| sampler_settle.stress_v (against the corner's supply) | reported | 1.241 (1.08) | 1.176 (1.08) | 1.420 (1.32) | 1.360 (1.2) | 1.302 (1.2) |
| comparator_decision | at most 868 ns | 6.92 | 4.03 | 3.65 | 6.36 | 3.86 |
| comparator_noise | at most 0.5 mV rms | 0.350 | 0.387 | 0.314 | 0.318 | 0.333 |
| comparator_offset | reported | 0.0098 mV | -0.0098 mV | -0.0098 mV | 0.0098 mV | -0.0098 mV |
| cdac_lsb_low | at least 0.2 V | 0.1954, missed | 0.1957, missed | 0.1951, missed | 0.1953, missed | 0.1953, missed |
| cdac_lsb_high | at most 1.0 V | 1.0047, missed | 1.0038, missed | 1.0048, missed | 1.0047, missed | 1.0048, missed |
| drivers_settle | at most 0.1 LSB | 0.0017 | 0.0083 | 0.0071 | 0.0019 | 0.0058 |
| array_weights | within 1 LSB | 0.164 | 0.167 | 0.169 | 0.184 | 0.154 |
| trim code nearest zero (array bench) | reported | 8 | 8 | 8 | 7 | 8 |

comparator_residual is now met at every crossing, a thousandth of an LSB at most, where the first comparator missed
it at the three fast ones. The comparator decides 0.3 to 0.6 ns later than the first one, its noise estimate is
0.007 to 0.009 mV lower, and its offset search ends one step of 0.0098 mV either side of zero. The sampler rows are
those of the first comparator's runs below to the last digit but for sampler_gate_order_lead, sampler_track and
sampler_settle.stress_v, which moved by at most 0.001 ns, 0.0002 LSB and 0.001 V. The same two rows miss as before, each already listed:

- cdac_lsb_low and cdac_lsb_high miss by about 5 mV at every crossing, as at every corner of the sign-off.
- The bootstrapped switches reach 1.420 V at fast_cold_high, against its 1.32 V supply, and 1.360 V at slow_bcs
  and 1.302 V at fast_wcs, against 1.2 V. The row sampler_stress judges fast_hot only, and the excess at these
  crossings has the cause given for it.

The earlier results below are kept for comparison.

Results of the crossing runs on 2026-12-26 at commit 9319426 (the bootstrapped sampler, the first comparator with
its reworked bench, the array bench that moves every group at trim codes 5 to 10, and cdac_lsb_range with every
move). They ran as the targets `build/crossings/BENCH/C/result.txt` of `make crossings`, seven at once, after a
first `make -j3 crossings` had finished the sampler_hold runs and was stopped to free the machine. No run needed
source stepping or a transient operating point.

| Row | Limit | slow_hot | fast_hot_low | fast_cold_high | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|
| sampler_gate_order | at least 0 ns | 2.341 | 1.973 | 1.275 | 1.770 | 1.530 |
| sampler_gate_order_lead (s_outer 0.75 ns ahead) | at least 0 ns | 1.662 | 1.272 | 0.560 | 1.082 | 0.821 |
| sampler_gain | reported | 1.00003 | 1.00041 | 1.00050 | 1.00003 | 1.00041 |
| sampler_track | at most 0.25 LSB | 0.0124 | 0.0247 | 0.0167 | 0.0231 | 0.0119 |
| sampler_droop | at most 0.25 LSB | 0.014 | 0.233 | 0.133 | 0.013 | 0.122 |
| comparator_residual | at most 0.25 LSB | 0.068 | 0.991, missed | 0.622, missed | 0.058 | 0.701, missed |
| sampler_settle | at most 0.25 LSB | 0.00006 | 0.0027 | 0.0001 | 0 | 0.0004 |
| sampler_reset | at most 0.25 LSB | 0 | 0.00006 | 0 | 0 | 0 |
| sampler_settle.stress_v (against the corner's supply) | reported | 1.241 (1.08) | 1.177 (1.08) | 1.420 (1.32) | 1.359 (1.2) | 1.302 (1.2) |
| comparator_decision | at most 868 ns | 6.31 | 3.68 | 3.34 | 5.81 | 3.54 |
| comparator_noise | at most 0.5 mV rms | 0.358 | 0.396 | 0.321 | 0.326 | 0.341 |
| comparator_offset | reported | 0.0098 mV | 0.0098 mV | 0.0098 mV | 0.0098 mV | 0.0098 mV |
| cdac_lsb_low | at least 0.2 V | 0.1954, missed | 0.1957, missed | 0.1951, missed | 0.1953, missed | 0.1953, missed |
| cdac_lsb_high | at most 1.0 V | 1.0047, missed | 1.0038, missed | 1.0048, missed | 1.0047, missed | 1.0048, missed |
| drivers_settle | at most 0.1 LSB | 0.0017 | 0.0083 | 0.0072 | 0.0020 | 0.0058 |
| array_weights | within 1 LSB | 0.165 | 0.167 | 0.169 | 0.184 | 0.154 |
| trim code nearest zero (array bench) | reported | 8 | 8 | 8 | 7 | 8 |

The sampler holds and tracks at every crossing, and its droop meets the row at fast_hot_low (0.233 LSB), where
the run on 00b3636 read 0.313 LSB. The comparator bench, which stopped at slow_bcs before, finishes at every
crossing. Three rows miss, each already listed:

- comparator_residual misses at every fast crossing, as at fast_hot, from the first comparator's gate current.
- cdac_lsb_low and cdac_lsb_high miss by about 5 mV at every crossing, as at every corner of the sign-off.
- The bootstrapped switches reach 1.420 V at fast_cold_high, against its 1.32 V supply, and 1.359 V at slow_bcs
  and 1.302 V at fast_wcs, against 1.2 V. The row sampler_stress judges fast_hot only, and the excess at these
  crossings has the cause given for it.

The earlier results below are kept for comparison.

Results of `make -j3 crossings` on 2026-12-25 at commit 212a858 with working-tree changes (the sampler, the block
benches and the configurations described here). The sampler_droop bench was run again at every crossing after its
clocked run was given a smaller time step, and those figures are shown.

These runs used the simulator options of that commit (gear, reltol 1e-4, abstol 1e-11, vntol 1e-5). The
configuration now carries chgtol 1e-15 and xtrtol 3 as the sign-off does, and the crossings have not been run
again with them.

| Row | Limit | slow_hot | fast_hot_low | fast_cold_high | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|
| sampler_gate_order | at least 0 ns | 0.942 | 0.727 | 0.478 | 0.715 | 0.572 |
| sampler_gain | reported | 1.0025 | 1.0032 | 1.0031 | 1.0026 | 1.0028 |
| sampler_droop | at most 0.25 LSB | 0.032 | 0.328, missed | 0.162 | 0.015 | 0.148 |
| comparator_residual | at most 0.25 LSB | 0.071 | 1.040, missed | 0.654, missed | 0.062 | 0.734, missed |
| sampler_settle | at most 0.25 LSB | 0.00006 | 0.0005 | 0.0003 | 0 | 0.0003 |
| sampler_reset | at most 0.25 LSB | 0 | 0.0004 | 0 | 0 | 0 |
| comparator_decision | at most 868 ns | 6.25 | 3.64 | 3.33 | 5.79 | 3.50 |
| comparator_noise | at most 0.5 mV rms | 0.306 | 0.322 | 0.261 | stopped | 0.280 |
| comparator_offset | reported | 0.013 mV | 0.0003 mV | 0.012 mV | stopped | 0.009 mV |
| cdac_lsb_low | at least 0.2 V | 0.2124 | 0.2126 | 0.2122 | 0.2122 | 0.2124 |
| cdac_lsb_high | at most 1.0 V | 0.9875 | 0.9874 | 0.9876 | 0.9876 | 0.9875 |
| drivers_settle | at most 0.1 LSB | 0.0022 | 0.0117 | 0.0090 | 0.0019 | 0.0079 |

The array bench joined the crossings after the array was drawn with its 3.95 um bridge, and ran on the extracted
array at every crossing on 2026-12-25 at commit 1e9d93c with working-tree changes (the configuration's `cdac`
layout key and the bench itself), through `make build/crossings/array/C/result.txt` and the same `signoff sim`
command.

| Figure | slow_hot | fast_hot_low | fast_cold_high | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| array_weights (within 1 LSB) | 0.190 | 0.181 | 0.217 | 0.182 | 0.214 |
| bridge error at trim code 0 | -5.360 | -5.367 | -5.383 | -5.161 | -5.549 |
| bridge error at trim code 8 | +0.044 | +0.031 | +0.030 | +0.187 | -0.094 |
| bridge error at trim code 15 | +2.964 | +2.946 | +2.952 | +3.081 | +2.848 |
| trim code nearest zero | 8 | 8 | 8 | 7 | 8 |

The array, the drivers and the comparator's decision work at every crossing. Three blocks miss or stop:

- The sampler's droop misses at fast_hot_low (ff, 1.08 V, 70 C), the case of finding R5 of the design review, with
  0.328 LSB. It has the cause given above and is kept as the row sampler_droop_low_supply, at fast_hot with
  vdd = 1.08 V.
- The comparator's residual misses at every fast crossing, as it does at fast_hot. The row comparator_residual at
  fast_hot already covers it.
- The comparator bench (`benches/comparator.sp`) stops with "timestep too small" at slow_bcs in the second step of
  its offset search, so it gives no noise or offset there. Its search goes on after the failed transient and reads
  the last point, so the sign-off's refusal of the run is what keeps a wrong offset out. It is not mended.

The droop bench also stopped at slow_bcs in its first crossings run, in the clocked case at the start of a decision.
Its clocked run now takes steps of 2 ns at most and runs at every corner.
