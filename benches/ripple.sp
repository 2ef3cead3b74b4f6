* ripple: supply square wave against a mid-scale input

.include harness.spice

* input at the centre of code 512
vinp vinp_s 0 {vcm + 0.78125m / 2}
vinn vinn_s 0 {vcm - 0.78125m / 2}

* supply with 30 mV peak-to-peak at 1 MHz from the middle of the second conversion on
.param ripple_pp = 0.03
.param tripple = {tcal + 18 * tclk}
vdd vdd_mid 0 pwl(0 0 1u {vdd})
vripple vdd_s vdd_step pulse(0 {ripple_pp} {tripple} 5n 5n {0.5u - 5n} 1u)
vcentre vdd_step vdd_mid pwl(0 0 {tripple} 0 {tripple + 5n} {-ripple_pp / 2})

* start from zero with every source ramping up, because the controller's outputs are unknown at the operating point
.tran 20n {tcal + 96.5 * tclk} 0 10n uic
.save v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(vdd_s)

.control
set num_threads=1
run
linearize
wrdata ripple.txt v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1)
+ v(data0) v(vdd_s)
.endc
.end
