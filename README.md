# pucsarcal

pucsarcal is a 10-bit, 48 kS/s, fully differential successive-approximation ADC for IHP SG13G2. It digitises the
microphone channel of a wearable auscultation patch. It runs from one 1.2 V supply on sg13_lv devices, takes a
576 kHz clock and spends 12 clocks on each conversion. Its split capacitor array is joined by a bridge capacitor
that the converter calibrates itself at power-up: the controller weighs the LSB side against one MSB unit in both
polarities, which cancels the comparator offset, and sets a 4-bit trim array on the LSB-side node from the
difference.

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

The figures below come from the CI run of commit 80a3e78 on 2026-12-24 (`bash .ci/run` in a clean clone, which
ran `signoff run signoff/adc.toml` and ended in `SIGNOFF OPEN`). Every figure is from the schematic: the blocks
are simulated as transistors with estimated wire loads, and the controller runs in ngspice through d_cosim. No
figure comes from an extracted layout or from the model yet.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| conversion_typical (error against the best-fit sine) | at most 2 LSB | 0.36 LSB | typical | schematic |
| conversion (four conversions complete, in order, none saturated) | 1 | 1 | every corner | schematic |
| linearity (worst distance from the best-fit line) | at most 2 LSB | 0.57 LSB | slow_cold (typical 0.18, fast_hot 0.46) | schematic |
| gain_error | reported | 3.8 to 4.3 % | every corner | schematic |
| offset_error | reported | -0.14 to +0.06 LSB | every corner | schematic |
| calibration_time | at most 48 clocks | 45.25 clocks | every corner | schematic |
| bridge_error (10 mismatch samples) | within 1 LSB | -0.065 to +0.040 LSB | typical | schematic |
| bridge_error_skewed (bridge 15% small or large, offset -40, 0, +40 mV) | within 1 LSB | -0.23 to +0.33 LSB | typical | schematic |
| supply_ripple (mean code shift) | at most 1 LSB | 0 LSB | every corner | schematic |
| supply_ripple_zero (zero-amplitude check of the bench) | 0 LSB | 0 LSB | typical | schematic |
| comparator_noise | at most 0.5 mV rms | 0.32 mV rms | fast_hot (typical 0.28) | schematic, .noise estimate |
| comparator_offset (sigma of 10 samples) | reported | 5.9 mV | typical | schematic |
| power | at most 8 uW | open: analog part 0.126 uW, controller not yet routed | typical | schematic |
| model_agreement, model_sndr, model_dnl, model_inl | | open: the model is not built | | |
| logic_bench, logic_reset | | open: the model's logic bench is not built | | |
| flow_violations, flow_setup_slack, flow_hold_slack | | open: the controller is not hardened | | |

The analog power at typical is 0.113 uW from the supply and 0.013 uW from the references, over three whole
conversions after cal_done. While rst_n is low the supply draws 16 nA and the comparator's latch holds outp at 0 V
and outn at 1.2 V. The four DC inputs of the convert bench at typical (-630, -250, +110 and +660 mV) gave codes 92,
345, 585 and 951. A convert run of 96 clocks took 5.5 s a clock at slow_cold and at typical (wall time from
deck to waveform file, one thread each, with eight runs sharing the eight cores), and the whole CI run took 31
minutes, of which `signoff run` took 1846 s.

Everything not yet met or built is listed, with its reason, in `signoff/pending`.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its `vlnggen` script, Verilator,
Icarus Verilog, Yosys, Magic, Netgen, KLayout, Python 3 with pytest, a Python with the `klayout` module named by
`$PYTHON_EXE`, and `signoff`, the sign-off tool that the project needs. Only a
`signoff run` whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures
that are all on the list of open items in `signoff/pending`, so it is not signed off.

The main job converts four DC inputs at the typical corner after the calibration and prints the codes:

```
make run
```

The test command runs the tests of the measurement scripts, the controller testbench, the synthesis check, the
d_cosim smoke test, and `signoff run` on each configuration in `signoff/`:

```
make check
```

## Design

| Block | File | Contents |
|---|---|---|
| sampler | cells/sampler.spice | per side a T-switch of two CMOS transmission gates with a midpoint tie to Vcm; the inner gate sets the sampling instant, and the outer gate and the tie follow it after a delay of about 0.6 ns |
| drivers | cells/drivers.spice | three-level bottom-plate drivers (Vrefp, Vcm, Vrefn), one per capacitor group and side, with the hold gating of the single-sided calibration moves |
| cdac | cells/cdac.spice, layout/cdac.py | the drawn core: per side the split cap_cmim array (MSB 16 8 4 2 1 Cu, LSB 8 4 2 1 Cu and a dummy), the 3.95 um bridge, the 4-bit trim array with its switches and complements, and the three-level LSB-node reset |
| comparator | cells/comparator.spice | StrongARM latch, output inverters and an SR-NOR latch held in a defined state during reset |
| sar_adc | cells/sar_adc.spice | analog top with the kit buffers that stand for the controller's output drivers |
| sar_controller | rtl/sar_controller.sv | calibration and SAR sequence |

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
read by LSB-side units alone. After each pass the trim code moves by the difference over the nominal trim step,
clamped to 0 and 15. A three-clock verify hold repeats pattern A with the final code so that the bridge error can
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
| convert | calibration and four unevenly spaced DC inputs between -0.63 V and +0.66 V |
| track | calibration and 13 conversions of a sine at -1 dB of the span, error against the best-fit sine |
| calibration | calibration with the residues, codes and LSB-side node range printed, and the static read of the bridge error |
| ripple | calibration, then two conversions at the centre of code 512 without and six with 30 mV of supply ripple at 1 MHz |
| comparator | .noise estimate and offset search on the comparator with its loads |
| power | supply and reference power over three whole conversions after cal_done, and the supply current in reset |

Each block also has a short bench of its own under `benches/blocks/`, which loads it with its neighbours and runs
at every corner of the sign-off. You can run one at one corner with
`signoff sim signoff/adc.toml BENCH --corner typical --out build/NAME`. `make -j3 crossings` runs the shortest
bench of each block at the corners between those of the sign-off, from `crossings/adc.toml`, which CI does not run.
The benches, their rows and the last results are described in `doc/crossings.md`.

| Bench | What it runs |
|---|---|
| sampler_hold | end of sampling at -0.68, 0 and +0.68 V, held step, sampling gain and the order of the gates |
| sampler_droop | 0.76 V and 0.68 V held for ten clocks with the comparator idle, then 0.76 V with it deciding |
| sampler_settle | full-scale input swaps sampled for two clocks, then one clock of top-plate reset through the inner gates |
| comparator_decision | decision time of a 0.2 mV input at 0.45, 0.6 and 0.75 V common mode, reset state, power and kickback |
| cdac_lsb_range | LSB-side nodes in the calibration pattern with every residue move one way, trim codes 0 and 15 |
| drivers_settle | moves of groups 9, 8 and 4 and the return to Vcm, error left at the comparator edge |

The design review of the plan is in `doc/design_review.rst`, and the design failures met are in `doc/failures/`.
