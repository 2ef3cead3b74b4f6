* convert: calibration, four DC inputs across the span, then ten about zero

.include harness.spice

* supply, ramped up from zero at power-up
vdd vdd_s 0 pwl(0 0 1u {vdd})

* four inputs across the span, for the codes and the best-fit line
.param vd0 = -0.63
.param vd1 = -0.25
.param vd2 = 0.11
.param vd3 = 0.66
* then ten inputs in LSB about zero, a sixth of an LSB apart within +-5/12 LSB and at +-0.75 and +-1.25 LSB, for the
* codes that no input produced
.param lsb = {1.6 / 1024}
.param vo0 = {-1.25 * lsb}
.param vo1 = {-0.75 * lsb}
.param vo2 = {-5 * lsb / 12}
.param vo3 = {-3 * lsb / 12}
.param vo4 = {-1 * lsb / 12}
.param vo5 = {1 * lsb / 12}
.param vo6 = {3 * lsb / 12}
.param vo7 = {5 * lsb / 12}
.param vo8 = {0.75 * lsb}
.param vo9 = {1.25 * lsb}
* conversions simulated: the model bench sets 4 to stop after the inputs across the span
.param nconv = 14

* Each input steps in mid-conversion, 6 clocks before its own conversion starts, so it has settled before its
* sampling clocks.
vstair stair 0 pwl(0 {vd0}
+ {tcal + 6 * tclk} {vd0} {tcal + 6 * tclk + 50n} {vd1} {tcal + 18 * tclk} {vd1} {tcal + 18 * tclk + 50n} {vd2}
+ {tcal + 30 * tclk} {vd2} {tcal + 30 * tclk + 50n} {vd3} {tcal + 42 * tclk} {vd3} {tcal + 42 * tclk + 50n} {vo0}
+ {tcal + 54 * tclk} {vo0} {tcal + 54 * tclk + 50n} {vo1} {tcal + 66 * tclk} {vo1} {tcal + 66 * tclk + 50n} {vo2}
+ {tcal + 78 * tclk} {vo2} {tcal + 78 * tclk + 50n} {vo3} {tcal + 90 * tclk} {vo3} {tcal + 90 * tclk + 50n} {vo4}
+ {tcal + 102 * tclk} {vo4} {tcal + 102 * tclk + 50n} {vo5} {tcal + 114 * tclk} {vo5} {tcal + 114 * tclk + 50n} {vo6}
+ {tcal + 126 * tclk} {vo6} {tcal + 126 * tclk + 50n} {vo7} {tcal + 138 * tclk} {vo7} {tcal + 138 * tclk + 50n} {vo8}
+ {tcal + 150 * tclk} {vo8} {tcal + 150 * tclk + 50n} {vo9})

* split the staircase about the common mode
vincm incm 0 {vcm}
evinp vinp_s incm stair 0 0.5
evinn vinn_s incm stair 0 -0.5

* start from zero with every source ramping up, because the controller's outputs are unknown at the operating point
.tran 20n {tcal + (12 * nconv + 0.5) * tclk} 0 50n uic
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
