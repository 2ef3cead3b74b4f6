* calibration: trim search and the static read of the bridge error

.include harness.spice

* supply
vdd vdd_s 0 {vdd}

* input held at mid-scale, the sampler is open during the calibration
.param ncal = 47
.param tcal = {(ncal + 0.5) * tclk}
vinp vinp_s 0 {vcm}
vinn vinn_s 0 {vcm}

* start from the power-up state, because the controller's outputs are unknown at the operating point
.tran 20n {tcal + 0.5 * tclk} 0 10n uic
.save v(rst_n) v(cal_done) v(cmp) v(c_rst_hi) v(c_rst_lo) v(c_nhold) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xdut.topp) v(xdut.topn) v(xdut.xcdac.lsbp) v(xdut.xcdac.lsbn)

.control
set num_threads=1
run
linearize
wrdata calibration.txt v(rst_n) v(cal_done) v(cmp) v(c_rst_hi) v(c_rst_lo) v(c_nhold) v(trim3) v(trim2)
+ v(trim1) v(trim0) v(xdut.topp) v(xdut.topn) v(xdut.xcdac.lsbp) v(xdut.xcdac.lsbn)
.endc
.end
