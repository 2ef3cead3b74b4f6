* power: analog blocks and reference charge over whole conversions

.include harness.spice

* supply
vdd vdd_s 0 {vdd}

* DC input a quarter of the span above mid-scale
.param ncal = 47
.param tcal = {(ncal + 0.5) * tclk}
vinp vinp_s 0 {vcm + 0.1}
vinn vinn_s 0 {vcm - 0.1}

* start from the power-up state, because the controller's outputs are unknown at the operating point
.tran 20n {tcal + 48.5 * tclk} 0 10n uic

* three whole conversions after the first one
.meas tran supply_avg avg i(vdd) from={tcal + 12 * tclk} to={tcal + 48 * tclk}
.meas tran refp_avg avg i(vrefp) from={tcal + 12 * tclk} to={tcal + 48 * tclk}
.meas tran refn_avg avg i(vrefn) from={tcal + 12 * tclk} to={tcal + 48 * tclk}
.meas tran cm_avg avg i(vvcm) from={tcal + 12 * tclk} to={tcal + 48 * tclk}

* supply current and latch state while rst_n is low
.meas tran reset_current_avg avg i(vdd) from={0.6 * tclk} to={2 * tclk}
.meas tran latch_p_in_reset find v(xdut.outp) at={2 * tclk}
.meas tran latch_n_in_reset find v(xdut.outn) at={2 * tclk}

.control
set num_threads=1
run
let supply_uw = -supply_avg * 1e6 * v(vdd_s)[0]
let reference_uw = (abs(refp_avg * v(vrefp_s)[0]) + abs(refn_avg * v(vrefn_s)[0]) + abs(cm_avg * v(vcm_s)[0])) * 1e6
let analog_uw = supply_uw + reference_uw
let reset_current_ua = -reset_current_avg * 1e6
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"
echo "analog_uw = $&analog_uw"
echo "reset_current_ua = $&reset_current_ua"
.endc
.end
