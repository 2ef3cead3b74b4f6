* power: analog blocks and reference charge over whole conversions

.include harness.spice

* supply, ramped up from zero at power-up
vdd vdd_s 0 pwl(0 0 1u {vdd})

* DC input a quarter of the span above mid-scale
vinp vinp_s 0 {vcm + 0.1}
vinn vinn_s 0 {vcm - 0.1}

* windows: three whole conversions after the first one, and the reset after the supply ramp
.csparam window_start = {tcal + 12 * tclk}
.csparam window_end = {tcal + 48 * tclk}
.csparam reset_start = {0.6 * tclk}
.csparam reset_end = {2 * tclk}

* start from zero with every source ramping up, because the controller's outputs are unknown at the operating point
.tran 20n {tcal + 48.5 * tclk} 0 50n uic
.save i(vdd) i(vrefp) i(vrefn) i(vvcm) v(vdd_s) v(vrefp_s) v(vrefn_s) v(vcm_s) v(xdut.outp) v(xdut.outn)

.control
set num_threads=1
run

* delivered power of each source, references counted whichever way their current flows
let supply_power = -v(vdd_s) * i(vdd)
let refp_power = -v(vrefp_s) * i(vrefp)
let refn_power = -v(vrefn_s) * i(vrefn)
let cm_power = -v(vcm_s) * i(vvcm)
meas tran supply_average avg supply_power from=$&window_start to=$&window_end > /dev/null
meas tran refp_average avg refp_power from=$&window_start to=$&window_end > /dev/null
meas tran refn_average avg refn_power from=$&window_start to=$&window_end > /dev/null
meas tran cm_average avg cm_power from=$&window_start to=$&window_end > /dev/null
meas tran reset_average avg i(vdd) from=$&reset_start to=$&reset_end > /dev/null
meas tran latch_p find v(xdut.outp) at=$&reset_end > /dev/null
meas tran latch_n find v(xdut.outn) at=$&reset_end > /dev/null

let supply_uw = supply_average * 1e6
let reference_uw = (abs(refp_average) + abs(refn_average) + abs(cm_average)) * 1e6
let analog_uw = supply_uw + reference_uw
let reset_current_ua = -reset_average * 1e6
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"
echo "analog_uw = $&analog_uw"
echo "reset_current_ua = $&reset_current_ua"
echo "latch_p_reset_v = $&latch_p"
echo "latch_n_reset_v = $&latch_n"
.endc
.end
