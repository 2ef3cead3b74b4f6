Design review
=============

The plan of the converter was reviewed before design work began, by reading and hand arithmetic against the
specification, and was changed as each finding below says. A second reading of the plan found three more cases
(S1 to S3). No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - A calibration that swaps each group from rail to rail moves it by 0.8 V, so the residue is 2e plus the
       offset and the trim loop gain is 2. With the uneven trim step (0.8 LSB at code 0, 0.35 LSB at code 15) a hand
       model left 14 of 41 parasitic cases outside 1 LSB, worst 1.56 LSB.
     - blocks bridge_error
     - The MSB unit is preset at Vrefn and the LSB side at Vrefp, and both return to Vcm with 0.4 V moves, so the
       residue is e plus the offset and every unit starts the search at Vcm. The code is clamped to 0 and 15.
     - calibration bench prints rA, rB and the code after each pass; the controller testbench runs bridge errors of
       -3.5, 0 and +3.5 LSB at offsets of -40, 0 and +40 mV
   * - R2
     - LSB-side nodes reset to Vcm while their units are preset at a rail reach -0.10 V and 1.30 V in the residue
       search at code 0, where the reset NMOS leaks about 10 nA at fast_hot (1.4 LSB of e).
     - blocks bridge_error at fast_hot
     - Three-level LSB-node reset that holds each node at the level of its preset units.
     - calibration bench withholds its figure when an LSB-side node leaves 0.2 to 1.0 V while it floats
   * - R3
     - Two verify clocks for three edges lose about 5% of a 16 LSB step, read as 0.8 LSB of bridge error.
     - costs bridge_error margin
     - Three verify clocks with the comparator idle. The read is the change in top-plate difference across the
       return edge, divided by a 16 LSB move of the same run.
     - calibration bench prints both voltages with their edge times
   * - R4
     - The LSB-side load and about 20 fF of gates and junctions make the span about 0.95 of full scale, so a sine
       at -0.2 dB clips by up to 13 LSB and a DC point at 0.78 V breaks linearity.
     - blocks conversion_typical and linearity
     - DC points within 0.68 V, the transistor sine at -1 dB of the span.
     - convert and track withhold their figures on any code of 0 or 1023
   * - R5
     - The inner gate and a separate top-plate reset gate see up to 0.4 V while holding, and at fast and hot with
       1.08 V their PMOS have 80 mV of reverse gate drive. About 1 fC leaks before the first move.
     - costs margin at the crossing
     - The top plate is reset through the inner gate with the tie on and the outer gate off. No separate gate.
     - bench sampler_droop, row sampler_droop_low_supply at fast_hot with vdd = 1.08 V (0.76 and 0.68 V held
       over ten clocks), and the same bench at ff, 1.08 V, 70 C in the crossings
   * - R6
     - At exact mid-scale the first decision is a tie, so any flip reads a whole LSB.
     - costs supply_ripple margin
     - Input at the centre of code 512, two conversions without ripple and six with it, valid after every
       conversion.
     - ripple bench prints each code and the ripple phase, and a zero-amplitude run must give exactly 0
   * - R7
     - A symmetric SR-NOR latch starts at its trip point and draws about 17 uW of crowbar current.
     - costs power_stretch margin
     - The latch is held in a defined state while rst_n is low. Power is averaged over whole conversions after
       cal_done.
     - power bench prints the latch outputs and the supply current during reset
   * - R8
     - About 100 registers at 30 fJ a clock, the clock tree and leakage come to 2.3 to 2.5 uW.
     - costs power_stretch margin
     - Controller budget raised to 2.5 uW. The calibration registers are clock-gated after cal_done, and the output
       register between updates, through the kit's sg13g2_lgcp_1.
     - power bench: routed controller 3.6 uW at typical (register internal 1.7, clock tree 0.9, combinational 0.9,
       leakage 0.15 uW), so the total of 3.73 uW meets 8 uW and the 4 uW stretch goal (CI run of 7cddf79)
   * - R9
     - ngspice caps the step at TSTEP unless TMAX is given, which would take 155 to 310 core-minutes a CI run.
     - costs the 30-minute CI aim
     - Explicit TMAX on every transient, track cut to 13 conversions, ripple to 2 and 6.
     - CI prints the wall time of each configuration
   * - S1
     - With residue moves of 32 and 16 LSB on the MSB side, a weak LSB side (13 LSB in place of 16, so e = +3)
       with no offset leaves -13 LSB after the two MSB moves, which LSB-side moves of 15.5 x 13/16 = 12.6 LSB
       cannot reach. Every later decision is low and the estimate reads +0.25 LSB for a true +3.
     - blocks bridge_error
     - MSB-side moves of 16 and 8 LSB (the 2 Cu and 1 Cu units, single-sided), then LSB-side moves of 8, 4, 2, 1
       (the dummy) and 0.5 LSB. Polarity B repeats polarity A's MSB-side moves, so only LSB-side units read the
       difference, and the estimate is e over the LSB-side scale.
     - controller testbench with e = +3.5 LSB and zero offset
   * - S2
     - Mismatch alone leaves the bridge near its centred start code, so a calibration with a frozen code or a
       wrong update sign still passes the bridge_error row.
     - hides faults in bridge_error
     - Runs with the bridge 15% small and 15% large, at comparator offsets of 0 and 40 mV of either sign. A
       capacitor across each bridge makes it larger, and a load on each LSB-side node gives the bridge error of a
       smaller one. The offset is a threshold shift of one comparator input device.
     - row bridge_error_skewed of the sign-off: calibration runs at typical with the bridge 15% small and 15%
       large at injected comparator offsets of -40, 0 and +40 mV
   * - S3
     - A stray of 1 fF from the drive wire of the 1 Cu LSB unit to the top plate doubles that unit's weight, and
       only the extracted array shows it.
     - blocks linearity and bridge_error on silicon
     - Judge convert and calibration with the extracted cdac at every corner, and take the model's weights from it.
     - every bench of the converter simulates the extracted cdac; row array_weights judges every group's weight
       on it, and the planted layout fault bottom_plate_beside_top (1.6 fF from bp8 to topp) must fail that row

Review of the first whole converter
-----------------------------------

The first whole converter was read as netlists and run again at typical with its inner nodes saved. It worked at
every corner it was run at. The findings below are weak points in the circuit and the benches, each mended as
stated. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - D1
     - s_outer and s_inner fell within 10 ps of each other at the end of sampling, so the midpoint tie turned on
       while the inner gate was still closing. The held difference stepped by +0.88 mV at +330 mV in, and a control
       edge 0.3 ns early moved the held step at +0.68 V from +1.80 mV to -11.3 mV.
     - costs linearity and gain margin
     - The inner gate follows s_inner alone. The outer gate's enable is s_outer AND s_inner through a NAND and two
       slow inverters, and the tie is on while that enable is low, so the inner gate closes 0.48 to 0.94 ns before
       the outer gate and the tie at every corner and crossing. The controller is unchanged.
     - bench sampler_hold before and after at the three corners (held step at -0.68, 0 and +0.68 V, table in
       ``doc/crossings.md``); row sampler_gate_order at every corner
   * - D2
     - The ripple bench read whole codes at the centre of a code, so a true mean shift of 0.4 LSB read 0.
     - hides faults in supply_ripple
     - Six inputs a sixth of an LSB apart span one LSB above the 511/512 transition, converted once without ripple
       and once with it at six evenly spread ripple phases. The figure stays the mean code shift, which now
       resolves a sixth of an LSB wherever the transition lies.
     - ripple bench prints each code with its input offset and ripple phase; row supply_ripple_zero stays exactly
       0; tests of the measurement with a known shift of a quarter LSB (``tests/test_measure.py``,
       ``tests/test_ripple_figures.py``)
   * - D3
     - The block benches named the kit by an absolute path, and a script of the project set their corners.
     - breaks the set-up on another machine
     - Every block bench is a bench of ``signoff/adc.toml`` (cells, models, corner and parameters from the
       sign-off), the script is deleted, and no project file names an absolute path. Block figures that guard a
       design case are rows of the project's own (sampler_gate_order, sampler_droop, sampler_droop_low_supply,
       comparator_residual, sampler_settle, sampler_reset, comparator_decision, cdac_lsb_low, cdac_lsb_high,
       drivers_settle).
     - ``signoff run signoff/adc.toml`` runs every block bench at the three corners; ``make crossings`` runs them
       at the five crossings from ``crossings/adc.toml``
   * - D4
     - The open items held a script of the project's own to measure LU.b and the wide-metal spacing, which the
       sign-off's DRC already runs from the kit's main deck.
     - a check written twice
     - No project script measures either rule. The layout script meets both by construction (substrate ties in
       the switch row within 20 um of every N+ active, Metal4 and Metal5 spacing from the rule table for the width
       of each line), and the item left the list.
     - DRC of the drawn array in ``signoff run signoff/cdac.toml``, where LU.b, M4.e and M5.e run
   * - D5
     - A whole-converter clock cost about 5.5 s of one core, and CI took 31 to 34 minutes before any extracted
       array or fault.
     - costs the 30-minute CI aim
     - A convert run was profiled at typical and slow_cold: 440 time points a clock, nearly all the time in device
       evaluation. The settings that cut iterations (TMAX 50 ns, trapezoidal integration, reltol 1e-3, xtrtol 7
       alone) each stopped a converter run or loosen accuracy near the LSB, so none is used. chgtol 1e-15 with
       xtrtol 7 made the runs finish at every corner after the drivers split, at 4.7 s a clock in place of 4.9 s.
       The cost of a clock is not cut further; the table is in the README under "Simulation cost".
     - convert at typical and slow_cold with each setting through ``signoff sim`` on copies of the configuration;
       CI prints the wall time of each configuration
   * - D6
     - The trim reached -5.5 to +3.0 LSB around the schematic's bridge, and the skewed calibration cases typed
       the 22.5 fF bridge again.
     - costs bridge_error margin on the extracted array
     - The drawn array's LSB-side wiring moved the best trim code from 8 to 6 (bridge of 3.82 um). The bridge is
       now 3.95 um, which puts code 8 nearest zero error on the extracted array at typical (+0.03 LSB) and
       slow_cold (-0.10 LSB) and code 7 at fast_hot (-0.16 LSB, code 8 at +0.18 LSB). The range is -5.4 to
       +3.0 LSB at typical. The layout script writes the drawn bridge's side beside the GDS, and the skewed cases
       scale it.
     - array bench prints the bridge error at all 16 trim codes on the extracted array at every corner; row
       bridge_error_skewed on the extracted array

Review of the changed plan
--------------------------

The changed parts of the plan (the drivers split, the layout, the sampling order, the model, the ripple read, the
array's own row and the crossings) were read once more against the specification by hand arithmetic. Each finding
changed the plan as stated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - E1
     - Code plus top-plate residue gives back the sampled input whatever the comparator decided, so six flipped
       first decisions (a 1.0 LSB mean code shift) read 0.
     - hides faults in supply_ripple
     - The row's figure stays the mean code shift, with the inputs spread over one LSB (see D2). No residue read
       is used.
     - the tests of the ripple measurement, including a quarter-LSB shift that reads as a sixth-LSB step
   * - E2
     - In one 8 by 8 grid a side, the LSB-side units and their path to the bridge cut the MSB top plate in two,
       because top plates join only through TopMetal1.
     - blocks DRC, LVS and every row on the extracted array
     - Each side has a 7 by 5 MSB block that carries only its top plate and a separate 4 by 4 LSB block beside the
       bridge and the trim loads.
     - DRC clean and LVS matched in ``signoff run signoff/cdac.toml``
   * - E3
     - A driven wire coupling 1 fF to a top plate moves that group's weight by about 1 LSB while the bridge read
       and the four DC points still pass.
     - hides layout faults
     - Row array_weights judges every group's weight at the best trim code against its binary share of the 16 Cu
       group's step, the bridge error among them.
     - array bench at every corner; the planted fault bottom_plate_beside_top must fail array_weights, and so must
       the circuit fault drivers_unmirrored
   * - E4
     - A sampling gain from the array's totals counts the attenuation twice and moves the model's outer codes by
       16 to 18 LSB.
     - blocks model_agreement
     - The model takes its sampling gain from the sampler bench, whose held difference over the input is
       printed as sampler_hold.hold_gain (1.0022 to 1.0035), and only C_top from the array.
     - model bench prints g_s and every weight; model_agreement at every corner
   * - E5
     - The time budget assumed 3 s a clock against 5.5 s measured, before the array's configuration, the flow and
       the faults.
     - costs the 30-minute CI aim
     - The cost of a clock fell only from 4.9 to 4.7 s (see D5), because every faster setting stopped a run. The
       array bench was kept short, because its faults rerun it at every corner. Four of the six skewed-bridge
       calibration cases moved to the logic bench on the model, which keeps the two where offset and bridge error
       push the residue the same way. The comparator's offset search stops at 10 uV in 13 steps, and the circuit
       fault that must move a model figure aims at the comparator bench.
     - CI prints the wall time of each configuration

Findings of the model and logic benches
---------------------------------------

The logic bench runs the controller in the real-number model through calibrations with bridge errors of -3.5, 0,
+3.5 and +/-10 LSB at code 8 and comparator offsets of -40, 0 and +40 mV. Its first run found two faults of the
controller, and the routed power report found a third in the first fix. Each was fixed in the controller and run
again as stated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - L1
     - With +3.5 LSB at code 8 the first pass moves 9 codes at the nominal 0.5 LSB a code and clamps at code 0,
       and the second moves 4 codes where the real step near code 0 is 0.72 to 0.79 LSB. The calibration ends at
       code 4 with +1.02 LSB, at every offset.
     - blocks bridge_error for a skewed bridge
     - The update moves to the code whose nominal bridge error is nearest the present one less the measured error,
       from a table of the drawn array's law at typical. The three cases end at code 3 (+0.33 LSB).
     - logic bench; bridge_error_skewed_large and bridge_error_skewed_small on transistors at typical
   * - L2
     - With +10 LSB and -40 mV both polarities run off the end of the residue range at the same value, because the
       light LSB side shrinks the fine moves to 6/16, so the update is zero and the code stays at 8.
     - costs bridge_error range
     - Polarity B repeats A's first two moves only while A's read stayed in range. Single-sided moves of 32 and
       16 LSB were tried first and taken back, because they drop the redundant 8 LSB step
       (doc/failures/logic-calibration-misses.md).
     - logic bench
   * - L3
     - The table search of L1 followed every conversion decision through the residue adder, which doubled the
       controller and raised its routed power to 11.3 uW.
     - blocks power
     - The residue holds still outside the calibration, and the search counts table midpoints below the target with
       fifteen comparisons against constants.
     - power bench; the routed netlist's codes must match the RTL's


Review of the converter with model, controller and datasheet
-------------------------------------------------------------

The landed converter was run again from a clean clone and its netlists, benches, controller and model were read
against the specification. The rows below are the findings on the front end, the model, the benches and the CI
time (G1 to G6), with the review of the changed plan for them (H1 to H4) and one later finding (K1). The controller's power, its hold margin
and the routed skew of the sampler's controls are the next findings and are not covered here. Runs named
"CI run" are the ``bash .ci/run`` of the commit that carries this table, in a clean clone with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - G1
     - The comparator clock stays high for the whole low half of the clock, so the input device on the higher
       plate keeps a full channel for about 860 ns after each decision (1.08 LSB a decision at fast_hot), and the
       idle pair with its drains at vdd adds 0.35 LSB of droop over ten clocks.
     - three rows of the project's own missed at fast_hot
     - The comparator ends its evaluation once its output latch holds the decision (K1), which meets
       comparator_residual. Its idle state is unchanged, so sampler_droop still misses at fast_hot and stands in the
       open items.
     - sampler_droop at every corner and at 1.08 V; comparator_residual; attempts 1 to 6 in
       doc/failures/comparator-gate-current-attempts.md
   * - G2
     - The model has no charge loss of the held plates, so at fast_hot it gives 86 and 957 where the transistors
       give 87 and 956, and model_agreement sits at its 1 LSB limit.
     - no margin on a locked row
     - The model takes an idle droop and a loss a decision, each (a + b v^2) v of the held difference, from the
       droop bench at the corner, which now also decides at 0.40 V. With the comparator that ends its
       evaluation once decided the loss is a few ppm a decision, yet the model gives 88 at -630 mV at fast_hot
       where the transistors give 87, and 345 at -250 mV at slow_cold against 344. The row stays at 1 LSB there.
     - model_agreement at every corner in the CI run; model bench prints every holding term
   * - G3
     - The transmission gates' resistance peaks near mid-rail, so the tracking delay follows the signal: a
       full-scale 21 kHz sine gave 2.5 LSB of held error at slow_cold and nothing measured it.
     - hides distortion near Nyquist
     - Both series switches are bootstrapped NMOS devices (75 fF cap_cmim each), and a new block bench sampler_track
       samples a 21.6 kHz full-scale sine on 16 coherent phases. The worst held error after the best-fit gain and
       delay fell to 0.02 to 0.03 LSB. The model samples g_s (vin - tau(vin) dvin/dt) with tau from that bench,
       and prints a second SNDR at 20.03 kHz.
     - sampler_track at every corner; model_sndr_20k; the test of the tracking term with a planted tau2 against
       the hand-computed third harmonic
   * - G4
     - cdac_lsb_range moved only groups 4, 3, 2 and 0, never the single-sided group 1 move or the held groups 6
       and 5, and read 0.9886 V at code 15.
     - the row may pass a case it does not run
     - The bench runs polarities A and B, returns every unit to Vcm and applies every residue move one way, with
       nhold as the controller drives it, at codes 0 and 15. With every move the LSB-side node reaches 0.1952 and
       1.0049 V at code 0, a few mV outside 0.2 to 1.0 V. No design change has been tried, and both rows stand in
       the open items.
     - cdac_lsb_low and cdac_lsb_high at every corner; doc/failures/calibration-node-range-every-move.md
   * - G5
     - With nominal matching supply ripple reaches both plates alike, so supply_ripple reads 0 by symmetry.
     - the row can hardly fail
     - The comparator bench reads its offset under 30 mV of square ripple at six phases on each of its ten
       mismatch samples (row comparator_ripple, within half an LSB), and ``make ripple-mismatch`` runs the whole
       converter with ripple on mismatch samples 1 and 2 outside CI.
     - comparator_ripple at typical over 10 samples; the recorded result of ``make ripple-mismatch`` in the README
   * - G6
     - CI took 60 minutes and 5.6 hours of CPU, more than a machine of two cores gives within a landing's two
       hours.
     - a landing on a small machine fails
     - The zero-amplitude ripple run is the make target ``ripple-zero``. Every converter deck runs with TMAX
       50 ns, the array bench moves every group only at trim codes 5 to 10, the comparator's offset search ends
       80 ns after the edge and its ripple read runs only for its own row, the model's terms are measured by
       ``make model-terms`` and committed, the inputs about zero share the convert run, the comparator bench's
       noise copy leaves the circuit after the noise analysis, the model works out its weights only when the trim
       code changes, and the two configurations run side by side, the array's on a quarter of the cores.
       ``.ci/run`` prints the wall and CPU time of each configuration and of the whole run.
     - the wall and CPU time printed by the CI run
   * - H1
     - Bootstrapping only the inner gate leaves the outer transmission gate with 80 kOhm near 0.55 V at slow_cold,
       about -60 dBc at 20 kHz.
     - the tracking row missed at slow_cold
     - Both series switches are bootstrapped, the outer one twice as wide as the inner. The bootstrap's turn-off
       latency (0.22 to 0.45 ns) is covered by a longer order delay, and sampler_hold runs with s_outer 0.75 ns
       ahead of s_inner. The switch's largest terminal voltage reaches 1.407 V for well under 0.1 ns at fast_hot,
       which stands in the open items as sampler_stress.
     - sampler_track at slow_cold; sampler_gate_order_lead; sampler_stress at fast_hot
   * - H2
     - The idle droop is overlap tunnelling of the off device on the low plate, and a PMOS pair would leave at
       least 2.2 pA and approach the decision limit at slow_cold.
     - droop row stays missed, decision row at risk
     - DC sweeps of the bare devices at ff, 70 C (in the attempts note) chose an NMOS pair of the same area,
       narrower, with its sources and drains parked near its gates while idle (0.69 pA at 1.08 V). That cell was
       withdrawn with G1.
     - DC sweep figures in doc/failures/comparator-gate-current-attempts.md; sampler_droop_low_supply
   * - H3
     - The named cuts save about 95 of the 98.5 CPU-minutes needed, and four ripple inputs sample only four of the
       six ripple phases.
     - CI stays over 4 h of CPU
     - The ripple deck keeps its six inputs, and runs at TMAX 50 ns since xtrtol 3. Each lever was priced with
       ``rusage`` on one deck at one corner (README, "Simulation cost").
     - CPU time printed by the CI run
   * - H4
     - The model bench holds each input constant over a conversion, so a delay term changes nothing, and its sine
       is 4.3 times slower than 20 kHz.
     - the model's SNDR stays optimistic
     - The model bench passes each input's level and slope at the sampling instant, and runs a second sine of 1709
       cycles of 4096 (20.03 kHz).
     - model_sndr_20k; tests/test_model_holding.py
   * - K1
     - Codes 511 and 512 missing at fast_hot, because the decision losses add up about zero input.
     - DNL of -1 LSB
     - The comparator ends its evaluation once its output latch holds the decision.
     - midscale_missing_codes at every corner and two crossings
