* track: calibration, then 13 conversions of a sine at -1 dB of the span

.include harness.spice

* supply, ramped up from zero at power-up
vdd vdd_s 0 pwl(0 0 1u {vdd})

* sine of 0.677 V peak differential, -1 dB of a 0.76 V span, 3 cycles in 13 conversions
.param vpeak = 0.677
.param fin = {3 / 13 * 48k}
vinp vinp_s 0 sin({vcm} {vpeak / 2} {fin})
vinn vinn_s 0 sin({vcm} {-vpeak / 2} {fin})

* start from zero with every source ramping up, because the controller's outputs are unknown at the operating point
.tran 20n {tcal + 156.5 * tclk} 0 50n uic
.save v(cal_done) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2)
+ v(data1) v(data0) v(vinp_s) v(vinn_s)

.control
set num_threads=1
run
linearize
wrdata track.txt v(cal_done) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2)
+ v(data1) v(data0) v(vinp_s) v(vinn_s)
.endc
.end
