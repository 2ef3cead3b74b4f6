* convert: calibration, then four DC inputs

.include harness.spice

* supply, ramped up from zero at power-up
vdd vdd_s 0 pwl(0 0 1u {vdd})

* input steps mid-conversion, so each input has settled before its sampling clocks
.param vd0 = -0.63
.param vd1 = -0.25
.param vd2 = 0.11
.param vd3 = 0.66
.param tstep1 = {tcal + 6 * tclk}
.param tstep2 = {tcal + 18 * tclk}
.param tstep3 = {tcal + 30 * tclk}
vinp vinp_s 0 pwl(0 {vcm + vd0 / 2} {tstep1} {vcm + vd0 / 2} {tstep1 + 50n} {vcm + vd1 / 2}
+ {tstep2} {vcm + vd1 / 2} {tstep2 + 50n} {vcm + vd2 / 2} {tstep3} {vcm + vd2 / 2} {tstep3 + 50n} {vcm + vd3 / 2})
vinn vinn_s 0 pwl(0 {vcm - vd0 / 2} {tstep1} {vcm - vd0 / 2} {tstep1 + 50n} {vcm - vd1 / 2}
+ {tstep2} {vcm - vd1 / 2} {tstep2 + 50n} {vcm - vd2 / 2} {tstep3} {vcm - vd2 / 2} {tstep3 + 50n} {vcm - vd3 / 2})

* start from zero with every source ramping up, because the controller's outputs are unknown at the operating point
.tran 20n {tcal + 48.5 * tclk} 0 50n uic
.save v(rst_n) v(cal_done) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2)
+ v(data1) v(data0) v(vinp_s) v(vinn_s)

.control
set num_threads=1
run
linearize
wrdata convert.txt v(rst_n) v(cal_done) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3)
+ v(data2) v(data1) v(data0) v(vinp_s) v(vinn_s)
.endc
.end
