Sampler droop over ten held clocks

* kit models, typical corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/sampler.spice
.include ../../cells/cdac.spice
.param vdd=1.2
.temp 27
.param tclk=1.7361u
.param vhi=0.98 vlo=0.22
.options method=gear reltol=1e-4

* supply and references through 1 kOhm
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 1.0
vrefn_src vrefn_s 0 0.2
vcm_src vcm_s 0 0.6
rrefp vrefp_s vrefp 1k
rrefn vrefn_s vrefn 1k
rvcm vcm_s vcm 1k

* inputs swap to the other extreme just after the sample is taken
vinp_src vinp_s 0 pulse({vhi} {vlo} {2*tclk+50n} 5n 5n 1 2 1)
vinn_src vinn_s 0 pulse({vlo} {vhi} {2*tclk+50n} 5n 5n 1 2 1)
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* sample two clocks, then hold
v_s_outer c_s_outer 0 pulse({vdd} 0 {2*tclk} 5n 5n 1 2 1)
v_s_inner c_s_inner 0 pulse({vdd} 0 {2*tclk} 5n 5n 1 2 1)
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
let ta = 2*tclk + 100n
let tb = 12*tclk + 100n

* full-scale pair, 0.98 V and 0.22 V
echo "running hold at 0.98 V and 0.22 V"
tran 10n 21u 0 10n
meas tran pa find v(topp) at=$&ta
meas tran pb find v(topp) at=$&tb
meas tran na find v(topn) at=$&ta
meas tran nb find v(topn) at=$&tb
let droop_098_lsb = (pb - pa) / lsb
let droop_022_lsb = (nb - na) / lsb
let droop_diff_fs_lsb = ((pb - nb) - (pa - na)) / lsb
print droop_098_lsb droop_022_lsb droop_diff_fs_lsb
let hold_step_098_mv = (pa - 0.98) * 1e3
let hold_step_022_mv = (na - 0.22) * 1e3
print hold_step_098_mv hold_step_022_mv

* pair at 0.68 V differential
echo "running hold at +-0.68 V differential"
alterparam vhi=0.94
alterparam vlo=0.26
reset
tran 10n 21u 0 10n
meas tran pa find v(topp) at=$&ta
meas tran pb find v(topp) at=$&tb
meas tran na find v(topn) at=$&ta
meas tran nb find v(topn) at=$&tb
let droop_diff_068_lsb = ((pb - nb) - (pa - na)) / lsb
print droop_diff_068_lsb
.endc

.end
