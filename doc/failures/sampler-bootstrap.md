# Sampler tracking and the bootstrapped switches

## What failed
The sampler of two CMOS transmission gates in series had no row on tracking. A full-scale differential sine at
21.6 kHz, sampled on 16 coherent phases (`benches/blocks/sampler_track.sp`), left a worst held error of
2.50 LSB after the best-fit gain, delay and offset at slow_cold, with a delay of 63.5 ns that fell by 131.5 ns/V^2
with the differential input squared, and 0.126 LSB at fast_hot. Both gates peak in resistance near mid-rail at
1.08 V, so the tracking delay on the 0.51 pF plate follows the signal.

The sampler now bootstraps both series switches. Every attempt below ran through
`signoff sim signoff/adc.toml BENCH --corner CORNER` on 2026-12-25, the first row on a copy of the
configuration that named the previous cell.

| Attempt | Cell | Bench and corner | Result |
|---|---|---|---|
| 0 | two transmission gates | sampler_track slow_cold, fast_hot | error 2.50 LSB, 0.126 LSB |
| 1 | both switches bootstrapped, boosted pair with no DC path in tracking | sampler_track slow_cold | operating point failed: gmin and source stepping failed, transient operating point stopped with "timestep too small" |
| 2 | weak p device beside each switch (0.15 um / 2 um), bottom plate on a gate of en, 1 um off p device across the 38 fF capacitor | sampler_track slow_cold, fast_hot | 0.095 LSB, 0.290 LSB |
| 3 | 75 fF capacitor, charging device 0.15 um / 1 um, cascode 0.5 um long | sampler_track slow_cold, typical, fast_hot; sampler_settle fast_hot | 0.090, 0.143, 0.207 LSB; 1.51 V across xpgate_up and 1.50 V from gate to source of xcharge |
| 4 | gate discharged into the bottom plate, bottom pulled down after two inverters, delay inverters 2 um long | sampler_hold slow_cold, fast_hot; sampler_track slow_cold, typical, fast_hot | order 1.67 and 1.53 ns; 0.612, 0.294, 0.263 LSB |
| 5 | the p device beside each switch 0.15 um / 0.13 um | sampler_track fast_hot, slow_cold | 0.070 LSB, 0.612 LSB |
| 6 | bottom plate follows a through a gate on en only, bottom pulled down first, gate discharged after it through a NOR of en and its delayed copy | sampler_track slow_cold, fast_hot; droop bench with 8 fF in place of the comparator at ff, 1.08 V, 70 C | 0.024, 0.040 LSB; droop 0.301 LSB against 0.214 LSB for the transmission gates |
| 7 | two 0.15 um / 0.13 um p devices in series beside each switch | the same droop; sampler_settle slow_cold | 0.149 LSB; operating point failed |
| 8 | one 0.15 um / 0.26 um p device beside each switch | the same droop; sampler_settle slow_cold | 0.268 LSB; operating point failed |
| 9 | one 0.15 um / 0.5 um p device beside each switch, and an off 1 um p device from the capacitor's top to the gate | the same droop; sampler_settle, sampler_hold and sampler_track slow_cold | 0.126 LSB; operating points by gmin stepping; 0.024 LSB |

## Causes
- Attempt 1: in tracking the capacitor is open at DC, so the boosted gate and the capacitor's top had only
  subthreshold paths at ss and 0 C, and the NMOS-only switches left a mid-rail top plate with none.
- Attempt 2: the boosted gate of the switch at 0.98 V fell from 1.93 to 1.85 V in 1.8 us at fast_hot while the
  one at 0.22 V held. The short charging device and cascode leak more as the input rises, and with a 38 fF
  capacitor the boost stayed below vdd for low inputs, so the charging device fed only that side.
- Attempt 3: the gate was pulled to vss while the capacitor still held the input plus vdd, so the charging
  device and the p device between capacitor and gate saw 1.5 V, and the bottom plate was dragged to -0.19 V.
- Attempt 4: the boosted pair's own charge went through the bottom plate and the boosted follower into the
  midpoint while the inner switch was still on. How much went depended on whether the p device from capacitor
  to gate was still on, which changed near 0.7 V, so the held step had a cubic of -0.0072 V/V^3 at slow_cold.
  The held values just before the edge fitted the input within 0.007 LSB.
- Attempt 5: the 0.15 um / 2 um p device beside the inner switch opens with the edge and leaves its channel
  charge, which starts only above its threshold, on the top plate.
- Attempts 6 to 8: in hold the p device beside the inner switch has its gate at vdd, only 0.1 V above a plate at
  0.98 V at 1.08 V, as in "Sampler droop at the fast corner with the low supply". At minimum length it leaked more
  than the old 0.6 um / 0.5 um device. The series pair left its middle node without a path at a low input, and
  the boosted gate, held only through the cascode when the input was high, left the operating point at slow_cold
  to fail at random between small changes.

## Fix
The bottom plate follows the driven side only through a transmission gate on en, which opens with the edge, so
no charge of the bootstrap returns to the sampled node. The bottom is then pulled to vss, which brings the boosted
pair down to vdd, and only then is the gate discharged through the cascode, by a NOR of en and a copy delayed by
two inverters, so the pull-down stops at once when tracking starts. The capacitor is 75 fF. Off 1 um p devices
from the capacitor's top to its bottom and to the gate give the operating point a path, and the p device beside
each switch is 0.15 um / 0.5 um, long for the hold leakage at 1.08 V.

## Stress of the bootstrapped devices
The row sampler_stress is still missed at fast_hot. The settling run gave 1.407 V from drain to source of the
p device of xlate1 in the inner switches, against the 1.32 V supply (`signoff sim signoff/adc.toml
sampler_settle --corner fast_hot`, 2026-12-25), and 1.396 V from gate to source of the inner switch itself when
tracking starts. The first is the output of a plain inverter kicked 0.09 V below vss through its gate-drain
overlap by a fast input edge, for well under 0.1 ns. The second is intrinsic to a boosted switch that closes
onto a plate still holding the previous sample: the gate rises to the driven side plus about 0.85 vdd while the
far side is still up to 0.38 V away, for the few ns that the plate takes to follow. Averaged over any 1 ns the
worst pair is 1.324 V (a scratch analysis of the same record, not a figure of the project). In steady tracking
and hold every pair between gate, drain and source stays within vdd. From a terminal to its bulk the worst is
2.148 V, the boosted gate of the inner switch above the substrate, which the channel screens while the switch
conducts.

Attempts on the way, all with the same bench at fast_hot:

| Cell | Worst pair |
|---|---|
| gate pulled to vss while the capacitor still held the input plus vdd | 1.506 V, xpgate_up drain to source (bottom plate at -0.19 V) |
| gate discharged into the bottom plate | 1.355 V |
| bottom pulled to vss first, gate discharged after it | 1.406 V, xlate1 drain to source |
| the same with the 0.15 um / 0.5 um helper device | 1.407 V, xlate1 drain to source |

## Whole-converter runs at slow_cold
With the bootstrapped sampler the convert bench finished at typical and fast_hot, and stopped with "Timestep too
small" at slow_cold: at 0.37 us of the supply ramp with TMAX 50 ns, and at 162.3 us, on a sampling edge, with
TMAX 10 ns (`signoff sim signoff/adc.toml convert --corner slow_cold` on copies of the project, 2026-12-25). The
boosted gate, the capacitor's plates, the gate driver's node and the cascode's middle node carried only device
capacitance. With estimated wire loads of 1 fF on the gate, both plates of the capacitor and 0.5 fF on the other
two nodes, the run finished with either TMAX (codes 90, 344, 585 and 952 at slow_cold, linearity 0.36 LSB), and
the cell keeps those loads.

## Operating point of the block decks at slow_cold
In the CI run of 9546964 the sampler_settle and sampler_track decks found no operating point at slow_cold:
dynamic and true gmin stepping, source stepping and the transient operating point all failed, so sampler_settle,
sampler_reset, sampler_track and the model bench's tracking run gave no value there. The boosted gate and the
capacitor's top plate reach the rails at the operating point only through off devices, and runs of the same cell
had converged or failed from one variant to the next. Each of the two decks now gives `.nodeset` guesses for the
boosted nodes in tracking (gate and capacitor top at vdd, capacitor bottom at vcm), and the settle deck starts its
input at vcm for the first 20 ns. Both then found their operating point by dynamic gmin stepping at every corner
and crossing. The guess sits in the decks, not the cell, so a new deck that solves an operating point with the
sampler tracking needs the same lines; a DC path of its own for the boosted nodes would mend it in the cell.
