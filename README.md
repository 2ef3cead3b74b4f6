# pucsarcal

pucsarcal is a 10-bit, 48 kS/s, fully differential successive-approximation ADC for IHP SG13G2. It digitises the
microphone channel of a wearable auscultation patch. It runs from one 1.2 V supply on sg13_lv devices, takes a
576 kHz clock and spends 12 clocks on each conversion. Its split capacitor array is joined by a bridge capacitor
that the converter calibrates itself at power-up: the controller weighs the LSB side against one MSB unit in both
polarities, which cancels the comparator offset, and sets a 4-bit trim array on the LSB-side node from the
difference. The datasheet, with the electrical table of the last CI run and the main curves, is
`doc/datasheet.md`.

```
 vinp --[sampler]--+-- topp --[MSB 16 8 4 2 1]--[Cb]--lsbp--[LSB 8 4 2 1 d]--[trim 8 4 2 1]
                   |            |  bottom plates: three-level drivers (Vrefp/Vcm/Vrefn)
                   +--> comparator (StrongARM -> inverters -> SR-NOR) --> cmp --+
                   |            |                                              |
 vinn --[sampler]--+-- topn --[mirror array, same trim code]                   |
                                                                               v
 clk, rst_n ------------------------------------------> controller (SystemVerilog)
 vrefp vrefn vcm (through source impedances)            data[9:0] valid cal_done trim[3:0]
```

## Results

The figures below come from the CI run of commit c033eac on 2026-12-27 (`bash .ci/run` in a clean clone with
an empty HOME, which ran `signoff run` on `signoff/adc.toml` and `signoff/cdac.toml`). In every bench of the
converter the array is the netlist extracted from the drawn `cdac`, and the sampler, drivers and comparator are
transistor schematics with estimated wire loads. The sign-off's table calls such a row "on the schematic", because
those blocks are not drawn. The array's own row is judged on the extracted array alone with its loads. The model's
rows come from the real-number model, with terms that `make model-terms` measured on the block benches at each
corner (`model/terms/`) and the corner's own values.
`doc/datasheet.md` has every row at every corner with its margin.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| conversion_typical (error against the best-fit sine) | at most 2 LSB | 0.71 LSB | typical | extracted array |
| conversion (four conversions complete, in order, none saturated) | 1 | 1 | every corner | extracted array |
| linearity (worst distance from the best-fit line) | at most 2 LSB | 0.36 LSB | fast_hot (typical 0.19, slow_cold 0.14) | extracted array |
| gain_error | reported | 4.5 to 5.3 % | every corner | extracted array |
| offset_error | reported | -0.10 to +0.03 LSB | every corner | extracted array |
| calibration_time | at most 48 clocks | 45.25 clocks | every corner | extracted array |
| bridge_error (10 mismatch samples) | within 1 LSB | -0.030 to +0.117 LSB | typical | extracted array |
| supply_ripple (mean code shift, inputs spread over one LSB) | at most 1 LSB | 0 LSB | every corner | extracted array |
| comparator_noise | at most 0.5 mV rms | 0.40 mV rms | fast_hot (typical 0.33, slow_cold 0.27) | schematic, .noise estimate |
| comparator_offset (sigma of 10 samples) | reported | 4.6 mV | typical | schematic |
| power | at most 8 uW | 3.76 uW | typical | extracted array and routed controller |
| power_stretch | at most 4 uW (stretch) | 3.76 uW | typical | extracted array and routed controller |
| model_agreement (largest code difference on the four inputs) | at most 1 LSB | 1 LSB | slow_cold and fast_hot (typical 0) | every corner | model and extracted array |
| model_sndr (sine of 401 cycles of 4096 at -0.5 dB of the span) | at least 57 dB (stretch) | 57.25 dB | fast_hot (typical 58.32, slow_cold 57.38) | model |
| model_dnl, model_inl | reported | 0.31 to 0.73 LSB, 0.63 to 0.89 LSB | every corner | model |
| logic_bench (failed checks of the model's logic bench) | 0 | 0 of 316 | typical | model and RTL |
| logic_reset (X or Z after 24 seeded resets in Icarus) | 0 | 0 | typical | model and RTL |
| flow_violations | 0 | 0 | slow and fast | routed controller |
| flow_setup_slack, flow_hold_slack (5% derate) | at least 0 ns | 18.32 ns, 0.102 ns | slow and fast | routed controller |
| array_weights (worst group weight error at the best trim code) | within 1 LSB | 0.24 LSB | slow_cold (typical 0.17, fast_hot 0.19) | extracted array |

The rows of the project's own, from the block benches, the trim loop and the model, came out as follows in the
same run.

| Row | Limit | Result | Where |
|---|---|---|---|
| midscale_missing_codes (ten DC inputs within 1.25 LSB of zero, after calibration and the four inputs of the convert bench) | 0 | 0, codes 510 to 513 | every corner |
| bridge_error_skewed_large (bridge 15% large, +40 mV) | within 1 LSB | -0.239 LSB | typical |
| bridge_error_skewed_small (bridge 15% small, -40 mV) | within 1 LSB | -0.193 LSB | typical |
| model_sndr_20k (sine of 1709 cycles of 4096, 20.03 kHz) | reported | 57.47 dB | fast_hot and slow_cold (typical 58.30) |
| sampler_track (held error of a 21.6 kHz full-scale sine after the best-fit gain and delay) | at most 0.25 LSB | 0.020 LSB | typical (slow_cold 0.013, fast_hot 0.012) |
| sampler_track_delay, sampler_track_delay_curve | reported | 3.6, 10.8 and 2.3 ns; -0.14, -0.14 and +0.01 ns/V^2 | typical, slow_cold, fast_hot |
| sampler_gate_order | at least 0 ns | 1.63 ns | fast_hot (slow_cold 1.86) |
| sampler_gate_order_lead (s_outer 0.75 ns ahead) | at least 0 ns | 0.91 ns | fast_hot (slow_cold 1.18) |
| sampler_inner_latency | reported | 0.23 to 0.46 ns | every corner |
| sampler_gain | reported | 0.99997 to 1.0006 | every corner |
| sampler_droop | at most 0.25 LSB | missed: 0.294 LSB | fast_hot (typical 0.032, slow_cold 0.001) |
| sampler_droop_low_supply | at most 0.25 LSB | 0.249 LSB | fast_hot at 1.08 V |
| comparator_residual | at most 0.25 LSB | 0.00056 LSB | slow_cold (typical 0.0000064, fast_hot 0.00012) |
| sampler_settle | at most 0.25 LSB | 0.0026 LSB | fast_hot |
| sampler_reset | at most 0.25 LSB | 0 LSB | every corner |
| sampler_stress | at most 1.32 V | missed: 1.409 V | fast_hot |
| sampler_stress_bulk | reported | 2.10 V | fast_hot |
| comparator_ripple (offset shift under 30 mV of supply ripple, 10 samples) | within 0.78 mV | -0.039 to +0.039 mV | typical |
| comparator_decision | at most 868 ns | 7.9 ns | slow_cold (typical 4.7, fast_hot 3.9) |
| cdac_lsb_low, cdac_lsb_high (every residue move one way) | 0.2 to 1.0 V | missed: 0.1952 and 1.0049 V | fast_hot (every corner misses by about 5 mV) |
| drivers_settle | at most 0.1 LSB | 0.016 LSB | fast_hot |

The ripple checks outside CI gave no code shift: `make ripple-zero` read 0 LSB at typical, and `make
ripple-mismatch` read 0 LSB on mismatch samples 1 and 2 at typical (codes 505/506 and 509/510 with and without
ripple). Both ran on 2026-12-25 with the first sampler, before the bootstrapped one was merged, and were not run
again.

The sampler now bootstraps both series switches, so its resistance no longer follows the signal. The tracking
error of a full-scale 21.6 kHz sine fell from 2.5 LSB at slow_cold with the transmission gates to a few hundredths
of an LSB at every corner. A bootstrapped device sees up to 1.409 V between two terminals for well under 0.1 ns
at fast_hot, when tracking starts onto a plate that still holds the previous sample, which misses the row
sampler_stress. The failure note "Sampler tracking and the bootstrapped switches" gives every attempt.

The comparator ends its evaluation once its output latch holds the decision. A done latch, set while the clock is
low and pulled low by the decision, turns off a second device in series with the tail and turns on a second set of
precharge switches, so the input pair's drains return to vdd within a few hundred ps of the decision and the device
under the higher plate keeps no channel for the rest of the half clock. The loss that each decision takes from the
held plates fell from 1.07 LSB to 0.00012 LSB at fast_hot (comparator_residual), and the ten inputs about zero of
the convert bench gave codes 510, 510, 511, 511, 511, 512, 512, 512, 513 and 513 at every corner, with no code
missing. With the comparator of commit a01ec85 the same inputs, in a deck of their own after the calibration, had
given 509, 510, 510, 510, 510, 513, 513, 513, 513 and 514 at fast_hot (`signoff sim`, 2026-12-26). The failure note "Codes 511 and 512 missing at fast_hot" gives the four attempts. The idle state
is the first comparator's, so the droop at fast_hot is still 0.294 LSB, and sampler_droop stands in
`signoff/pending` with six recorded attempts (`doc/failures/comparator-gate-current-attempts.md`). The bootstrapped
sampler halved its own share of the droop, which brings sampler_droop_low_supply within its limit by 0.001 LSB.

cdac_lsb_range now drives every residue move of the calibration one way, including the single-sided group 1 move
and the held groups 6 and 5. The LSB-side node then leaves the 0.2 to 1.0 V range by about 5 mV at trim code 0
in both polarities, at every corner. No design change has been tried for it, and both rows stand in
`signoff/pending` (`doc/failures/calibration-node-range-every-move.md`).

The four DC inputs of the convert bench (-630, -250, +110 and +660 mV) gave codes 89, 344, 585 and 954 at typical,
90, 344, 585 and 953 at slow_cold and 87, 343, 586 and 956 at fast_hot. The model without its noise gave the same
codes at typical, 90, 345, 585 and 953 at slow_cold and 88, 343, 586 and 956 at fast_hot, one code apart at most,
which the row allows. The model samples one tracking delay late and loses charge from the held plates, idle and in
each decision, with both terms measured on the block benches at the corner (`model/README.md`). With the present
comparator the loss a decision is a few ppm of the held difference, so the one-code differences at slow_cold and
fast_hot do not come from it, and their cause has not been looked for ("Model compresses the outer codes at
fast_hot"). The model's SNDR is 57.25 dB at fast_hot and higher at the other corners, and the 20.03 kHz sine gives
the same SNDR as the 4.70 kHz one within 0.22 dB at every corner, because the bootstrapped sampler's delay hardly
follows the signal.

`signoff run signoff/adc.toml` took 2775 s of wall time and 18,774 s of CPU, and `signoff run signoff/cdac.toml`
on two cores took 1891 s and 2,745 s of CPU, side by side. The whole CI run took 2799 s (47 minutes) of wall time
and 21,543 s (5.98 hours) of CPU time. That is within a landing's two hours on this machine, but over the aim of 30
minutes and the limit of 4 hours of CPU, so CI would not finish in two hours on a machine of 2 cores. The
whole-converter runs took 84% of the converter configuration's run time: the three convert runs of 216 clocks (up
to 1772 s each), the three ripple runs (up to 1570 s), the twelve calibration runs (up to 372 s), the track run
(1673 s), the model bench's three converter runs (about 600 s of ngspice and 170 s of Icarus each) and the power
bench's run (807 s beside a 276 s flow). The machine's speed varies about twofold from day to day: the CI run of the
try before, with the same converter runs, took 6910 s and 51,254 s of CPU here, and the landing machine stopped it at
7200 s. The failure note "CI past the landing's two hours" gives what was done twice before, and how it was removed.
The CI runs of d02da46 (model bench and terms on one deck runner) and bdc9c05 (one sampling instant in
`measure.py`, terms guarded by the scripts that read them) took 2866 s and 22,082 s, and 2929 s and 22,602 s of CPU,
on the same day, and gave every figure of the table again.

Everything not yet met is listed, with its reason, in `signoff/pending`.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its `vlnggen` script, Verilator,
Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen, KLayout,
Python 3 with pytest and numpy, a Python with the `klayout` module named by `$PYTHON_EXE`, and `signoff`, the
sign-off tool that the project needs. Only a
`signoff run` whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures
that are all on the list of open items in `signoff/pending`, so it is not signed off.

The main job converts four DC inputs across the span and ten about zero at the typical corner after the
calibration and prints the codes:

```
make run
```

The test command runs the tests of the measurement scripts, the controller testbench, the synthesis check, the
d_cosim smoke test, and `signoff run` on each configuration in `signoff/`:

```
make check
```

The two configurations run side by side, each with its log in `build/check/`, the array's on a quarter of the
cores, rounded up, and the converter's on all of them. Once both have ended the target
prints both logs and each one's verdict with its wall and CPU time, and it fails if either configuration fails.
`.ci/run` also prints the wall and CPU time of the whole run. CPU time is user plus system time of every process
that was waited for, which covers each ngspice run of the sign-off.

Two checks of the ripple bench stay out of CI, because each takes a whole-converter run of 192 clocks a sample.
`make ripple-zero` runs it with no ripple, which must read no code shift. `make ripple-mismatch` runs it with
30 mV of ripple on mismatch samples 1 and 2 (the sign-off takes no fewer than two), so that the comparator and
the array are not symmetric; `RIPPLE_CORES=1` runs the samples one after the other. Each target writes its
result under `build/` and fails when its row is missed, and their last results are recorded under "Results".

`make datasheet RUN_FOLDER=build/signoff RUN_NAME="..."` writes `doc/datasheet.md` from `doc/datasheet.in.md`
and the values of a finished `signoff run`, and draws its curves, which needs matplotlib.

## Design

| Block | File | Contents |
|---|---|---|
| sampler | cells/sampler.spice | per side a T-switch of two bootstrapped NMOS switches (a 75 fF cap_cmim each holds the gate at the input plus about 0.85 vdd while tracking) with a midpoint tie to Vcm; the inner switch sets the sampling instant, and the outer switch and the tie follow it after about 1.6 ns, which covers the bootstrap's turn-off and a lead of s_outer |
| drivers | cells/drivers.spice | three-level bottom-plate drivers (Vrefp, Vcm, Vrefn), one per capacitor group and side, with the hold gating of the single-sided calibration moves |
| cdac | cells/cdac.spice, layout/cdac.py | the drawn core: per side the split cap_cmim array (MSB 16 8 4 2 1 Cu, LSB 8 4 2 1 Cu and a dummy), the 3.95 um bridge, the 4-bit trim array with its switches and complements, and the three-level LSB-node reset |
| comparator | cells/comparator.spice | StrongARM latch, output inverters, an SR-NOR latch held in a defined state during reset, and a done latch that ends the evaluation once the SR-NOR latch holds the decision |
| sar_adc | cells/sar_adc.spice | analog top with the kit buffers that stand for the controller's output drivers |
| sar_controller | rtl/sar_controller.sv, flow/ | calibration and SAR sequence, with the calibration registers and the output register clock-gated through the kit's sg13g2_lgcp_1; hardened by the stock ORFS flow for ihp-sg13g2 |
| model | model/sar_adc_model.sv | real-number model of the sampler, array and comparator around the unchanged controller |

The controller runs inside ngspice through d_cosim with Verilator. ngspice's `vlnggen` shim sets each output bit
with a 32-bit shift, so the wrapper `sim/sar_controller_cosim.sv` gives the 47 output bits as two vectors
(`status[15:0]` and `drive[30:0]`), and `make cosim` checks the order in which Verilator lists them.

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | differential input, common mode at Vcm |
| vrefp, vrefn, vcm | analog in | 1.0 V, 0.2 V and 0.6 V through their source impedances |
| clk | in | 576 kHz, 50% duty |
| rst_n | in | asynchronous assertion, released synchronously |
| data[9:0] | out | offset-binary code, updated once a conversion |
| valid | out | one clock high after every conversion |
| cal_done | out | high after the calibration, until reset |
| trim[3:0] | out | the trim code in use |
| vdd, vss | supply | 1.2 V, ground |

### Layout of the array

`layout/cdac.py` draws `cdac` with the kit's cap_cmim and MOS PCells and draws every wire itself. `make
build/gds/cdac.gds` runs it with `$PYTHON_EXE`, and `make check` builds it before the sign-off. Each side has a 7 by
5 MSB block in common-centroid order, with the 1 Cu unit at its centre and dummies in the free corners, that carries
only its top plate on TopMetal1, and a separate 4 by 4 common-centroid block of the LSB-side units beside the bridge
and the trim loads. The two sides are mirrored about the array's vertical axis, a ring of dummy units with both
plates on vss closes the blocks in, and the trim switches, trim complements and LSB-node reset sit in one row along
the bottom edge, where the bottom-plate lines leave the array. The array is 174 um by 52 um.

![Layout of the array](doc/cdac_layout.png)

Every top-plate joint on TopMetal1 crosses the Metal5 margin of a unit and couples about 0.1 fF to its bottom plate,
so four inner joints are left open and every group has three joints a unit (`doc/failures/cdac-top-plate-joints.md`).
The script also writes `build/gds/cdac_bridge.spice` with the drawn bridge's side, which the calibration bench
scales for its skewed-bridge cases.

`signoff run signoff/cdac.toml` runs the kit's DRC deck, LVS, capacitance-only extraction and the array bench on
the extracted netlist at the three corners, and the extracted netlist stands for `cdac` in every bench of
`signoff/adc.toml`. Two rules of the kit, LU.b (every N+ active within 20 um of a substrate tie) and the spacing
beside wide Metal1 to Metal5 lines, are met by construction: the switch row carries its own substrate ties, and the
script spaces each line by the rule for its width. No script of the project measures either rule, because the
sign-off's DRC runs both from the kit's main deck and the project writes no check that the sign-off makes.

### Calibration

After the two-clock reset synchroniser, the controller runs two passes of two polarities each. A polarity presets
the MSB 1 Cu unit at one reference and the whole LSB side with its dummy at the other, with the top plates held at
Vcm through the sampler's inner gate and each LSB-side node held at the level of its units. It then releases the top
plates and returns every unit to Vcm, which leaves the bridge error plus the comparator offset on the top plates.
Eight decisions digitise that residue with moves of 16 and 8 LSB on the MSB side (single-sided) and 8, 4, 2, 1 and
0.5 LSB on the LSB side. Polarity B repeats polarity A's MSB-side moves, so the difference of the two residues is
read by LSB-side units alone, unless every LSB-side decision of A came out alike. A's read then ran off its range,
and B searches on its own so that the difference keeps the sign of the error. After each pass the trim code moves
to the code whose nominal bridge error is nearest the present one less the measured error. The nominal law is a
table of the drawn array's bridge error at typical, because the trim step falls from about 1 LSB at code 0 to
0.3 LSB at code 15. A three-clock verify hold repeats pattern A with the final code so that the bridge error can
be read statically. The calibration takes 45 clocks from reset release.

### Conversion

| Clock | Action |
|---|---|
| 0, 1 | sample, every bottom plate at Vcm, LSB-side nodes at Vcm |
| 2 | sampler opens, first decision |
| 3 to 11 | one capacitor pair switches by the previous decision (256 to 1 LSB), then one decision |
| 12 = next 0 | data and valid updated, sampling restarts |

## Verification

Every bench is a plain ngspice deck under `benches/` that includes `benches/harness.spice`: references and Vcm
through 1 kOhm, the input through 1 kOhm a side, the clock through 100 Ohm with 5 ns edges, the controller through
d_cosim with its outputs buffered by kit cells, and the converter. The scripts in `scripts/` read each run's
record and print the figures. Their tests are in `tests/`.

| Bench | What it runs |
|---|---|
| convert | calibration, four unevenly spaced DC inputs between -0.63 V and +0.66 V (codes, best-fit line), then ten DC inputs about zero, a sixth of an LSB apart within +-5/12 LSB and at +-0.75 and +-1.25 LSB, and the number of codes between the lowest and the highest of those ten that no input produced |
| track | calibration and 13 conversions of a sine at -1 dB of the span, error against the best-fit sine |
| calibration | calibration with the residues, codes and LSB-side node range printed, and the static read of the bridge error |
| ripple | calibration, then six inputs a sixth of an LSB apart across the LSB above the 511/512 transition, converted once without and once with 30 mV of supply ripple at 1 MHz (six ripple phases), and the mean code shift between the two sets |
| comparator | .noise estimate and offset search on the comparator with its loads; with `ripple_read` set, which the row comparator_ripple does on the ten mismatch samples at typical, also the offset under 30 mV of square supply ripple at six phases of the 1 MHz period |
| power (command) | supply and reference power over three whole conversions after cal_done and the supply current in reset, beside the routed controller's power report from OpenROAD with the activity of a gate-level simulation with routed delays through the calibration and 20 conversions |
| model (command) | the convert deck on transistors up to its fourth conversion, the model's parameter file from the terms of `model/terms/CORNER.txt` and the corner, then the model in Icarus on the same four inputs (agreement without noise), sines of 4096 samples at -0.5 dB of its span at 4.70 kHz and 20.03 kHz (SNDR) and a ramp of 64 conversions a code (histogram DNL, end-point INL); the model and its equations are described in `model/README.md` |
| logic (command, no corners) | self-checking testbench of the controller in the model: 15 calibrations over bridge errors and offsets, the transfer against a reference computed from the weights, resets in calibration and conversion, saturation at +/-0.9 V, and 24 seeded resets in Icarus with every output checked for X and Z |
| flow (command, no corners) | the controller through the stock ORFS flow with CORNERS = slow fast, then OpenSTA on the routed result with one corner loaded at a time and a 5% derate |
| array (`signoff/cdac.toml`) | the extracted array with its drivers, the sampler and the comparator as loads: the bridge error read statically at each of the 16 trim codes, then every group's step at the code nearest zero error against its binary share of the 16 Cu group's step |

Each block also has a short bench of its own under `benches/blocks/`, which loads it with its neighbours and runs
at every corner of the sign-off. You can run one at one corner with
`signoff sim signoff/adc.toml BENCH --corner typical --out build/NAME`. `make -j3 crossings` runs the shortest
bench of each block at the corners between those of the sign-off, and the convert bench for its inputs about zero at
the two fast ones, from `crossings/adc.toml`, which CI does not run.
The benches, their rows and the last results are described in `doc/crossings.md`.

| Bench | What it runs |
|---|---|
| sampler_hold | end of sampling at -0.68, 0 and +0.68 V, held step, sampling gain and the order of the gates |
| sampler_droop | 0.76 V and 0.68 V held for ten clocks with the comparator idle, then 0.76 V and 0.40 V with it deciding |
| sampler_track | a 21.6 kHz full-scale differential sine sampled on 16 coherent phases through the controller's buffers, held error after the best-fit gain, delay and offset, and the delay's growth with the input for the model |
| sampler_settle | full-scale input swaps sampled for two clocks, then one clock of top-plate reset through the inner gates, and the largest voltage across any device of the bootstrapped switches |
| comparator_decision | decision time of a 0.2 mV input at 0.45, 0.6 and 0.75 V common mode, reset state, power and kickback |
| cdac_lsb_range | LSB-side nodes in both calibration polarities with every residue move one way, the single-sided ones under nhold, trim codes 0 and 15 |
| drivers_settle | moves of groups 9, 8 and 4 and the return to Vcm, error left at the comparator edge |

### Planted faults

Each planted fault is a patch under `tests/faults/` that the sign-off applies to a copy of the project. The
configuration passes only if the named row fails on that copy.

| Fault | Slip | Row that must fail | The row on the faulty copy |
|---|---|---|---|
| drivers_unmirrored | the n-side driver of the 4 Cu group takes the p side's controls, so that group moves both top plates the same way | array_weights | -63.9 to -64.0 LSB |
| bottom_plate_beside_top | the bit 8 bottom-plate line also runs as a TopMetal2 strap over its MSB block, about 1.6 fF to the top plate, and the layout stays DRC clean and LVS matched | array_weights | +1.38 to +1.88 LSB |
| comparator_tail_width | the comparator's tail transistor is entered 5 um wide in place of 0.5 um, which shortens the integration that sets the noise | comparator_noise | 0.27 to 0.37 mV rms, below the limit, so the fault escapes and stands in `signoff/pending` |
| logic_trim_update_sign | the trim update reads the residue difference with the wrong sign | logic_bench | 12 failed checks |

The rows on the faulty copies come from the CI run of c033eac. The comparator bench drives the clock through the
controller's output buffer, as the converter does. With that sharp edge, and with the evaluation ended once the
decision is held, the tail slip shortens the integration window from 1.04 to 0.65 ns at typical and moves the noise
estimate from 0.326 to 0.312 mV rms there and from 0.398 to 0.370 mV rms at fast_hot ("Tail-width slip no longer caught by the noise row"). No
circuit fault that moves a figure of the model is caught at present.

### Simulation cost

A whole-converter run spends nearly all of its time evaluating the transistors. In a convert run at typical,
loading the matrix took 424 of 469 s, factoring and solving took 30 s and the truncation-error checks 9 s, so the
cost follows the number of Newton iterations. About 440 time points fall in each clock. Some 170 of them only
fill the gaps between edges at the 10 ns limit, and most of the rest lie within 10 ns after a clock edge, where the
clock buffer, the bridges, the kit buffers and the comparator switch in steps of 10 to 100 ps. On their own,
the bridges and the controller in d_cosim take 1 s for 96 clocks, and `linearize`, `wrdata` and the figure script
take about 1.4 s a run.

The sign-off runs every deck with `method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15 itl1=1000` and
`set xtrtol=3`. Every converter deck has TMAX 50 ns. ngspice
lowers trtol from 7 to 1 wherever XSPICE devices are present, and xtrtol sets it to 3 there, and the smaller chgtol
lets the charge of the few-fF latch and buffer nodes limit their own step. The failure note "Whole-converter runs
stopped at clock edges with NaN" gives the reason, and why xtrtol 7, which the tables below used, stopped runs
with the comparator that ends its evaluation once decided. itl1 1000 gives the block decks' operating points at
slow_cold more Newton iterations in each gmin step than the default 100.

The comparator that ends its evaluation once decided costs more than the first one. Alone on the machine on
2026-12-26, the 96-clock convert deck at typical took 682 s of CPU with the first comparator at xtrtol 7 and 991 s
with the current one at xtrtol 3. Over the first 20 clocks the current one
took 29,510 Newton iterations at xtrtol 7 and 36,385 at xtrtol 3. The array deck at typical took 490 to 504 s on
the same day, where the table below gives 3.7 minutes, so the machine ran about twice as slow as on 2026-12-25.
KLU in place of Sparse 1.3 changed the iterations of those 20 clocks by 0.1% and their time by 1%, and a transient
iteration limit itl4 of 30 or 100 changed neither their iterations nor their time points.

The tables below were measured with xtrtol 7 and the first comparator. The convert run below has 96 clocks and
uses the cells of commit 5174892. Each setting ran through `signoff sim`
on a copy of `signoff/adc.toml` that differs only in its `[spice]` options and the deck's TMAX, on 2026-12-25
with other runs sharing the machine. Seconds are CPU time of one core.

| Setting | Newton iterations | Points accepted / rejected | s a clock, typical | s a clock, slow_cold |
|---|---|---|---|---|
| before: default chgtol, trtol 1 | 162,241 | 41,844 / 10,427 | 4.9 | 5.0, stopped at 30.39 us |
| after: chgtol 1e-15, xtrtol 7 | 160,578 | 41,715 / 10,306 | 4.7 | 4.9 |
| after, with TMAX 50 ns | 135,885 | 28,914 / 10,385 | 4.4 | 4.5 |
| after, with chgtol 1e-16 | 220,806 | 57,409 / 17,722 | 6.4 | 6.5 |
| before, with xtrtol 7 | 116,349 at slow_cold | 29,487 / 4,878 at slow_cold | stopped at 117.19 us | 3.4 |

To price one setting at a time, the first 17.6 clocks (power-up and the start of the calibration) ran at typical
with one change from the setting before.

| Change | Newton iterations | CPU s |
|---|---|---|
| none | 26,947 | 71 |
| every node saved, in place of the 15 that the scripts read | 26,947 | 83 |
| abstol and vntol at their defaults | 27,447 | 78 |
| trapezoidal integration | 22,475 | 58 |
| reltol 1e-3 | 19,582 | 57 |
| xtrtol 7 | 20,659 | 59 |
| chgtol 1e-15 and xtrtol 7 | 26,843 | 73 |
| chgtol 1e-15, xtrtol 7 and TMAX 50 ns | 22,240 | 54 |

xtrtol 7 alone saves a quarter of the iterations, but it stopped the convert run at typical. chgtol 1e-15 takes
the saving back on the small nodes, so the setting after costs what the setting before did. TMAX 50 ns removes the
points that only the 10 ns limit placed between edges, 16% of the iterations, but with it and xtrtol 7 the ripple
run at typical stopped at 52.09 us on the extracted array. The other converter decks finished at every corner they
run with 50 ns (table under "CPU time of CI"), and at xtrtol 3 so did the ripple deck, at all three corners with
no code shift (`signoff sim`, 2026-12-27), which now has 50 ns too. Trapezoidal integration and
reltol 1e-3 also save a fifth to a quarter and are not used. Trapezoidal integration stopped the ripple run at
slow_cold before, and reltol 1e-3 accepts a Newton solution once its iterates agree within 0.6 mV on a 0.6 V
node (0.4 LSB) and loosens every truncation tolerance tenfold. Saving every node costs 16%, so a deck saves only
what its script reads.

Every setting that finished gave the same codes and figures.

| Corner | Setting | Codes at -630, -250, +110, +660 mV | INL, gain, offset | Trim code after each pass | Bridge error |
|---|---|---|---|---|---|
| typical | before | 95, 346, 584, 948 | 0.173 LSB, 3.322 %, -0.065 LSB | 8, 8 | -0.103 LSB |
| typical | after, also with TMAX 50 ns or chgtol 1e-16 | 95, 346, 584, 948 | 0.173 LSB, 3.322 %, -0.065 LSB | 8, 8 | -0.103 LSB |
| slow_cold | before | convert stopped | | 9, 8 | -0.130 LSB |
| slow_cold | after, also with TMAX 50 ns or chgtol 1e-16 | 97, 347, 584, 946 | 0.060 LSB, 2.837 %, 0.099 LSB | 9, 8 | -0.130 LSB |

The trim codes and bridge errors come from the calibration bench, run with the setting before and with the
setting after at TMAX 50 ns, and its static reads of the top plates agreed within 0.2 uV. With the extracted
array (2026-12-25), the convert run at slow_cold finished before and after with the same figures (INL 0.139 LSB,
gain 4.537 %, offset -0.101 LSB) at 6.6 and 6.7 s a clock, and with the setting after the convert run at
fast_hot and both ripple rows at typical and slow_cold finished as well. A clock therefore still costs about
5 s at typical. The edges carry the cost, and no setting that shortened them finished every run.

To price a setting of your own, copy the deck under `build/`, add `rusage all` after `run`, and run it with
`signoff sim` on a copy of the configuration with other `[spice]` options.

#### CPU time of CI

Each price below comes from a copy of the deck under `build/` with `rusage all` after `run`, run with
`signoff sim CONFIG DECK --corner C -j 1` on 2026-12-25 while other runs shared the machine, so seconds vary by
about 10%. The converter decks ran with the first sampler and comparator.

| Deck | Corner | TMAX | Clocks | Newton iterations | Points accepted / rejected | CPU s | s a clock |
|---|---|---|---|---|---|---|---|
| convert | typical | 10 ns | 96 | 165,211 | 42,700 / 10,746 | 412 | 4.29 |
| convert | typical | 50 ns | 96 | 140,482 | 29,848 / 10,822 | 360 | 3.75 |
| convert | slow_cold | 50 ns | 96 | 139,833 | 29,778 / 10,607 | 342 | 3.56 |
| convert | fast_hot | 50 ns | 96 | 142,550 | 29,958 / 11,455 | 331 | 3.44 |
| convert | typical | 100 ns | 96 | 137,772 | 28,340 / 10,857 | 324 | 3.38 |
| track | typical | 50 ns | 204 | 301,986 | 64,249 / 23,214 | 710 | 3.48 |
| calibration, 10 samples and 2 skewed cases | typical | 50 ns | 12 x 48 | 66,115 to 69,885 a run | | 1,943 in all | 3.37 |
| power transient | typical | 50 ns | 96 | 139,986 | 29,735 / 10,779 | 346 | 3.60 |
| ripple, one mismatch sample | typical | 10 ns | 192 | | | 857 | 4.46 |

TMAX 50 ns cuts 15% of the iterations and 13% of the time, and gave the same codes and figures as 10 ns at every
corner (codes 88, 343, 586, 955 at typical, 89, 344, 585, 954 at slow_cold and 87, 343, 586, 956 at fast_hot).
TMAX 100 ns cuts only 1.9% more iterations and is not used.

The array bench moved every group at all 16 trim codes, which cost 7.5 minutes of CPU at typical. Every group
now moves only at codes 5 to 10, around the code nearest zero bridge error (8 at typical and slow_cold, 7 at
fast_hot), and the other segments move the 1 Cu group alone, which scales their bridge error. The run at typical
took 3.7 minutes and gave the same bridge errors and weights to 0.001 LSB, and the planted fault
drivers_unmirrored still read -64.0 LSB. If the code nearest zero error ever falls outside 5 to 10, the figure
script stops, because the weights were not read there. The comparator bench's offset search ends 80 ns after the
clock edge (14 s at fast_hot in place of about 100 s), and the six ripple phases run only for the row
comparator_ripple, on its ten mismatch samples at typical.

The comparator bench's copy for the noise analysis is in the circuit only until that analysis has run, because the
deck sets a parameter that drops it at the next reset, so the offset searches simulate 63 devices in place of 114.
On 2026-12-27, with other runs sharing the machine, a run with the ripple phases fell from about 200 s to 98 s at
typical and a run without them from about 57 s to 22 s, with the same trip points on mismatch samples 1 and 2. The
model in Icarus works out the array weights again only when the trim code changes or its parameters are loaded,
and takes the held difference once for each decision: 76,353 conversions at typical took 130 s in place of 272 s,
with the same codes.

The design review of the plan is in `doc/design_review.rst`, and the design failures met are in `doc/failures/`.
