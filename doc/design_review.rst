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
     - ``benches/blocks/sampler_droop.sp`` at ff, 1.08 V, 70 C: -0.11 LSB of differential droop over 10 clocks
       at 0.68 V input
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
     - Controller budget raised to 2.5 uW. The calibration registers are clock-gated after cal_done.
     - power report of the routed controller (open, comes with the hardened controller)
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
     - open item until the drawn cdac exists
