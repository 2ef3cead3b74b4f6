* calibration: trim search and the static read of the bridge error

.include harness.spice

* supply, ramped up from zero at power-up
vdd vdd_s 0 pwl(0 0 1u {vdd})

* input held at mid-scale, the sampler is open during the calibration
vinp vinp_s 0 {vcm}
vinn vinn_s 0 {vcm}

* bridge skew and comparator offset for the trim-loop cases, both zero by default
* A skew above zero puts a MIM of that share of the drawn bridge's area across each bridge. A skew below zero
* loads each LSB-side node with a MIM of 15 bridge areas per unit of skew, which gives the bridge error of a
* bridge smaller by that share. At zero skew both shrink to a few attofarads.
.include ../build/gds/cdac_bridge.spice
.param bridge_skew = 0
.param offset_mv = 0
xskew_bridge_p xdut.topp xdut.xcdac.lsbp cap_cmim w={cdac_bridge_side*sqrt(max(bridge_skew,1e-6))}
+ l={cdac_bridge_side*sqrt(max(bridge_skew,1e-6))}
xskew_bridge_n xdut.topn xdut.xcdac.lsbn cap_cmim w={cdac_bridge_side*sqrt(max(bridge_skew,1e-6))}
+ l={cdac_bridge_side*sqrt(max(bridge_skew,1e-6))}
xskew_load_p xdut.xcdac.lsbp 0 cap_cmim w={cdac_bridge_side*sqrt(max(-15*bridge_skew,1e-6))}
+ l={cdac_bridge_side*sqrt(max(-15*bridge_skew,1e-6))}
xskew_load_n xdut.xcdac.lsbn 0 cap_cmim w={cdac_bridge_side*sqrt(max(-15*bridge_skew,1e-6))}
+ l={cdac_bridge_side*sqrt(max(-15*bridge_skew,1e-6))}
.csparam offset_v = {offset_mv * 1m}

* start from zero with every source ramping up, because the controller's outputs are unknown at the operating point
.tran 20n {tcal + 0.5 * tclk} 0 50n uic
.save v(rst_n) v(cal_done) v(cmp) v(c_rst_hi) v(c_rst_lo) v(c_nhold) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xdut.topp) v(xdut.topn) v(xdut.xcdac.lsbp) v(xdut.xcdac.lsbn)

.control
set num_threads=1

* shift the threshold of the comparator's p input device to give it an offset
if offset_v <> 0
  alter @n.xdut.xcomp.xminp.nsg13_lv_nmos[delvto] = $&offset_v
end
run
linearize
wrdata calibration.txt v(rst_n) v(cal_done) v(cmp) v(c_rst_hi) v(c_rst_lo) v(c_nhold) v(trim3) v(trim2)
+ v(trim1) v(trim0) v(xdut.topp) v(xdut.topn) v(xdut.xcdac.lsbp) v(xdut.xcdac.lsbn)
.endc
.end
