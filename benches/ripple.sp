* ripple: supply square wave against inputs spread over one LSB at mid-scale

.include harness.spice

* six inputs a sixth of an LSB apart across the LSB above the 511/512 transition, once without ripple, once with it
* Each step comes mid-conversion, so the input has settled before its sampling clocks.
.param lsb = {1.6 / 1024}
.param vo0 = {lsb / 12}
.param vo1 = {vo0 + lsb / 6}
.param vo2 = {vo0 + 2 * lsb / 6}
.param vo3 = {vo0 + 3 * lsb / 6}
.param vo4 = {vo0 + 4 * lsb / 6}
.param vo5 = {vo0 + 5 * lsb / 6}
vstair stair 0 pwl(0 {vo0}
+ {tcal + 6 * tclk} {vo0} {tcal + 6 * tclk + 50n} {vo1} {tcal + 18 * tclk} {vo1} {tcal + 18 * tclk + 50n} {vo2}
+ {tcal + 30 * tclk} {vo2} {tcal + 30 * tclk + 50n} {vo3} {tcal + 42 * tclk} {vo3} {tcal + 42 * tclk + 50n} {vo4}
+ {tcal + 54 * tclk} {vo4} {tcal + 54 * tclk + 50n} {vo5} {tcal + 66 * tclk} {vo5} {tcal + 66 * tclk + 50n} {vo0}
+ {tcal + 78 * tclk} {vo0} {tcal + 78 * tclk + 50n} {vo1} {tcal + 90 * tclk} {vo1} {tcal + 90 * tclk + 50n} {vo2}
+ {tcal + 102 * tclk} {vo2} {tcal + 102 * tclk + 50n} {vo3} {tcal + 114 * tclk} {vo3} {tcal + 114 * tclk + 50n} {vo4}
+ {tcal + 126 * tclk} {vo4} {tcal + 126 * tclk + 50n} {vo5})

* split the staircase about the common mode
vincm incm 0 {vcm}
evinp vinp_s incm stair 0 0.5
evinn vinn_s incm stair 0 -0.5

* supply with 30 mV peak-to-peak at 1 MHz from 226 ns after the sixth conversion ends
* The onset lies 3.25 ripple periods before the seventh sampling edge, so the six sampling edges with ripple fall
* at phases 0.250, 0.083, 0.917, 0.750, 0.583 and 0.417, none within 75 ns of a supply edge.
.param ripple_pp = 0.03
.param tripple = {tcal + 74 * tclk - 3.25u}
vdd vdd_mid 0 pwl(0 0 1u {vdd})
vripple vdd_s vdd_step pulse(0 {ripple_pp} {tripple} 5n 5n {0.5u - 5n} 1u)
vcentre vdd_step vdd_mid pwl(0 0 {tripple} 0 {tripple + 5n} {-ripple_pp / 2})

* start from zero with every source ramping up, because the controller's outputs are unknown at the operating point
.tran 20n {tcal + 144.5 * tclk} 0 50n uic
.save v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(vdd_s) v(vinp_s) v(vinn_s)

.control
set num_threads=1
run
linearize
wrdata ripple.txt v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1)
+ v(data0) v(vdd_s) v(vinp_s) v(vinn_s)
.endc
.end
