Sampler settling and top-plate reset

* kit models, typical corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/sampler.spice
.include ../../cells/cdac.spice
.param vdd=1.2
.temp 27
.param tclk=1.7361u
.options method=gear reltol=1e-4

* supply and references through 1 kOhm
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 1.0
vrefn_src vrefn_s 0 0.2
vcm_src vcm_s 0 0.6
rrefp vrefp_s vrefp 1k
rrefn vrefn_s vrefn 1k
rvcm vcm_s vcm 1k

* input steps between 0.98 V and 0.22 V through 1 kOhm, half a clock into each hold
vinp_src vinp_s 0 pulse(0.98 0.22 {2.5*tclk} 5n 5n {3*tclk} {6*tclk} 1)
vinn_src vinn_s 0 pulse(0.22 0.98 {2.5*tclk} 5n 5n {3*tclk} {6*tclk} 1)
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* sample two clocks, hold one, three times, then reset the top plates through the inner gate
v_s_outer c_s_outer 0 pulse({vdd} 0 {2*tclk} 5n 5n {tclk-10n} {3*tclk} 3)
v_s_inner c_s_inner 0 pulse({vdd} 0 {2*tclk} 5n 5n {tclk-10n} {3*tclk} 2)
v_rst_cm c_rst_cm 0 {vdd}
v_zero c_zero 0 0

* control buffers
xb_s_outer s_outer c_s_outer vdd 0 sg13g2_buf_1
xb_s_inner s_inner c_s_inner vdd 0 sg13g2_buf_1
xb_rst_cm rst_cm c_rst_cm vdd 0 sg13g2_buf_1
xb_zero zero c_zero vdd 0 sg13g2_buf_1

* device under test, bottom plates at vcm, comparator input and wiring as 8 fF a side
xsampler vinp vinn topp topn s_outer s_inner vcm vdd 0 sampler
xcdac topp topn zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero rst_cm zero zero zero zero vrefp vrefn vcm vdd 0 cdac
ccmp_p topp 0 8f
ccmp_n topn 0 8f

.control
set num_threads=1
save topp topn
let lsb = 1.5625e-3
let tclk = 1.7361e-6
tran 5n 17.3u 0 5n

* settling error at the end of the second and third sample
let t1 = 5*tclk - 10n
let t2 = 8*tclk - 10n
meas tran p1 find v(topp) at=$&t1
meas tran n1 find v(topn) at=$&t1
meas tran p2 find v(topp) at=$&t2
meas tran n2 find v(topn) at=$&t2
let settle_low_lsb = (p1 - 0.22) / lsb
let settle_high_lsb = (n1 - 0.98) / lsb
let settle_diff1_lsb = ((p1 - n1) - (0.22 - 0.98)) / lsb
let settle_high2_lsb = (p2 - 0.98) / lsb
let settle_low2_lsb = (n2 - 0.22) / lsb
let settle_diff2_lsb = ((p2 - n2) - (0.98 - 0.22)) / lsb
print settle_low_lsb settle_high_lsb settle_diff1_lsb
print settle_high2_lsb settle_low2_lsb settle_diff2_lsb

* time to settle within 0.25 LSB after the second sample opens
let t0 = 3*tclk
let lvl_low = 0.22 + 0.25*lsb
let lvl_high = 0.98 - 0.25*lsb
meas tran tx_low when v(topp)=$&lvl_low cross=1 from=$&t0
meas tran tx_high when v(topn)=$&lvl_high cross=1 from=$&t0
let settle_time_low_ns = (tx_low - t0) * 1e9
let settle_time_high_ns = (tx_high - t0) * 1e9
print settle_time_low_ns settle_time_high_ns

* top-plate reset, one clock from 0.98 V and 0.22 V
let t3 = 9*tclk - 10n
meas tran p3 find v(topp) at=$&t3
meas tran n3 find v(topn) at=$&t3
let reset_p_lsb = (p3 - 0.6) / lsb
let reset_n_lsb = (n3 - 0.6) / lsb
let reset_diff_lsb = (p3 - n3) / lsb
print reset_p_lsb reset_n_lsb reset_diff_lsb
.endc

.end
