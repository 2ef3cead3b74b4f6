CDAC bit weights and bridge error

* kit models, typical corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/sampler.spice
.include ../../cells/cdac.spice
.param vdd=1.2
.temp 27
.param t3=0 t2=0 t1=0 t0=0
.options method=gear reltol=1e-4

* supply and references through 1 kOhm
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 1.0
vrefn_src vrefn_s 0 0.2
vcm_src vcm_s 0 0.6
rrefp vrefp_s vrefp 1k
rrefn vrefn_s vrefn 1k
rvcm vcm_s vcm 1k
rinp vcm_s vinp 1k
rinn vcm_s vinn 1k

* control sources: reset until 300 ns, then one move a slot of 400 ns
v_s_outer c_s_outer 0 0
v_s_inner c_s_inner 0 pulse({vdd} 0 300n 5n 5n 1 2)
v_rst_cm c_rst_cm 0 pulse({vdd} 0 300n 5n 5n 1 2)
v_rst_hi c_rst_hi 0 0
v_rst_lo c_rst_lo 0 0
v_nhold c_nhold 0 0
v_t3 c_t3 0 {t3*vdd}
v_t2 c_t2 0 {t2*vdd}
v_t1 c_t1 0 {t1*vdd}
v_t0 c_t0 0 {t0*vdd}
v_hi9 c_hi9 0 pulse(0 {vdd} 500n 5n 5n 195n 1)
v_hi8 c_hi8 0 pulse(0 {vdd} 900n 5n 5n 195n 1)
v_hi7 c_hi7 0 pulse(0 {vdd} 1300n 5n 5n 195n 1)
v_hi6 c_hi6 0 pulse(0 {vdd} 1700n 5n 5n 195n 1)
v_hi5 c_hi5 0 pulse(0 {vdd} 2100n 5n 5n 195n 1)
v_hi4 c_hi4 0 pulse(0 {vdd} 2500n 5n 5n 195n 1)
v_hi3 c_hi3 0 pulse(0 {vdd} 2900n 5n 5n 195n 1)
v_hi2 c_hi2 0 pulse(0 {vdd} 3300n 5n 5n 195n 1)
v_hi1 c_hi1 0 pulse(0 {vdd} 3700n 5n 5n 195n 1)
v_hi0 c_hi0 0 pulse(0 {vdd} 4100n 5n 5n 195n 1)
v_lo0 c_lo0 0 pulse(0 {vdd} 4900n 5n 5n 195n 1)
v_lo1 c_lo1 0 pulse(0 {vdd} 4900n 5n 5n 195n 1)
v_lo2 c_lo2 0 pulse(0 {vdd} 4900n 5n 5n 195n 1)
v_lo3 c_lo3 0 pulse(0 {vdd} 4900n 5n 5n 195n 1)
v_lo4 c_lo4 0 pulse(0 {vdd} 4900n 5n 5n 195n 1)
v_lo5 c_lo5 0 pulse(0 {vdd} 4500n 5n 5n 195n 1)
v_lo6 c_lo6 0 0
v_lo7 c_lo7 0 0
v_lo8 c_lo8 0 0
v_lo9 c_lo9 0 0

* control buffers
xb_s_outer s_outer c_s_outer vdd 0 sg13g2_buf_1
xb_s_inner s_inner c_s_inner vdd 0 sg13g2_buf_1
xb_rst_hi rst_hi c_rst_hi vdd 0 sg13g2_buf_1
xb_rst_lo rst_lo c_rst_lo vdd 0 sg13g2_buf_1
xb_rst_cm rst_cm c_rst_cm vdd 0 sg13g2_buf_1
xb_nhold nhold c_nhold vdd 0 sg13g2_buf_1
xb_t3 t3 c_t3 vdd 0 sg13g2_buf_1
xb_t2 t2 c_t2 vdd 0 sg13g2_buf_1
xb_t1 t1 c_t1 vdd 0 sg13g2_buf_1
xb_t0 t0 c_t0 vdd 0 sg13g2_buf_1
xb_hi9 hi9 c_hi9 vdd 0 sg13g2_buf_1
xb_hi8 hi8 c_hi8 vdd 0 sg13g2_buf_1
xb_hi7 hi7 c_hi7 vdd 0 sg13g2_buf_1
xb_hi6 hi6 c_hi6 vdd 0 sg13g2_buf_1
xb_hi5 hi5 c_hi5 vdd 0 sg13g2_buf_1
xb_hi4 hi4 c_hi4 vdd 0 sg13g2_buf_1
xb_hi3 hi3 c_hi3 vdd 0 sg13g2_buf_1
xb_hi2 hi2 c_hi2 vdd 0 sg13g2_buf_1
xb_hi1 hi1 c_hi1 vdd 0 sg13g2_buf_1
xb_hi0 hi0 c_hi0 vdd 0 sg13g2_buf_1
xb_lo9 lo9 c_lo9 vdd 0 sg13g2_buf_1
xb_lo8 lo8 c_lo8 vdd 0 sg13g2_buf_1
xb_lo7 lo7 c_lo7 vdd 0 sg13g2_buf_1
xb_lo6 lo6 c_lo6 vdd 0 sg13g2_buf_1
xb_lo5 lo5 c_lo5 vdd 0 sg13g2_buf_1
xb_lo4 lo4 c_lo4 vdd 0 sg13g2_buf_1
xb_lo3 lo3 c_lo3 vdd 0 sg13g2_buf_1
xb_lo2 lo2 c_lo2 vdd 0 sg13g2_buf_1
xb_lo1 lo1 c_lo1 vdd 0 sg13g2_buf_1
xb_lo0 lo0 c_lo0 vdd 0 sg13g2_buf_1

* device under test, comparator input and wiring as 8 fF a side
xsampler vinp vinn topp topn s_outer s_inner vcm vdd 0 sampler
xcdac topp topn hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ nhold rst_hi rst_lo rst_cm t3 t2 t1 t0 vrefp vrefn vcm vdd 0 cdac
ccmp_p topp 0 8f
ccmp_n topn 0 8f
bdiff diff 0 v=v(topp)-v(topn)

.control
set num_threads=1
save diff topp
let lsb = 1.5625e-3

* trim code 0
echo "running trim code 0"
alterparam t3=0
alterparam t2=0
alterparam t1=0
alterparam t0=0
reset
tran 5n 5300n 0 5n
meas tran hi9_a find v(diff) at=490n
meas tran hi9_b find v(diff) at=690n
let d_hi9 = hi9_b - hi9_a
meas tran hi8_a find v(diff) at=890n
meas tran hi8_b find v(diff) at=1090n
let d_hi8 = hi8_b - hi8_a
meas tran hi7_a find v(diff) at=1290n
meas tran hi7_b find v(diff) at=1490n
let d_hi7 = hi7_b - hi7_a
meas tran hi6_a find v(diff) at=1690n
meas tran hi6_b find v(diff) at=1890n
let d_hi6 = hi6_b - hi6_a
meas tran hi5_a find v(diff) at=2090n
meas tran hi5_b find v(diff) at=2290n
let d_hi5 = hi5_b - hi5_a
meas tran hi4_a find v(diff) at=2490n
meas tran hi4_b find v(diff) at=2690n
let d_hi4 = hi4_b - hi4_a
meas tran hi3_a find v(diff) at=2890n
meas tran hi3_b find v(diff) at=3090n
let d_hi3 = hi3_b - hi3_a
meas tran hi2_a find v(diff) at=3290n
meas tran hi2_b find v(diff) at=3490n
let d_hi2 = hi2_b - hi2_a
meas tran hi1_a find v(diff) at=3690n
meas tran hi1_b find v(diff) at=3890n
let d_hi1 = hi1_b - hi1_a
meas tran hi0_a find v(diff) at=4090n
meas tran hi0_b find v(diff) at=4290n
let d_hi0 = hi0_b - hi0_a
meas tran lo5_a find v(diff) at=4490n
meas tran lo5_b find v(diff) at=4690n
let d_lo5 = lo5_b - lo5_a
meas tran lo_lsb_a find v(diff) at=4890n
meas tran lo_lsb_b find v(diff) at=5090n
let d_lo_lsb = lo_lsb_b - lo_lsb_a
meas tran s9_a find v(topp) at=490n
meas tran s9_b find v(topp) at=690n
let unit = d_hi5 / 16
let w9_c0 = d_hi9 / unit
let w8_c0 = d_hi8 / unit
let w7_c0 = d_hi7 / unit
let w6_c0 = d_hi6 / unit
let w5_c0 = d_hi5 / unit
let w4_c0 = d_hi4 / unit
let w3_c0 = d_hi3 / unit
let w2_c0 = d_hi2 / unit
let w1_c0 = d_hi1 / unit
let w0_c0 = d_hi0 / unit
let lsbside_c0 = 16 * d_lo_lsb / d_lo5
let e_c0 = 16 - lsbside_c0
let e_sum_c0 = 16 - (d_hi4 + d_hi3 + d_hi2 + d_hi1 + d_hi0) / unit
let step9_lsb_c0 = d_hi9 / lsb
let step8_lsb_c0 = d_hi8 / lsb
let step7_lsb_c0 = d_hi7 / lsb
let step6_lsb_c0 = d_hi6 / lsb
let step5_lsb_c0 = d_hi5 / lsb
let step4_lsb_c0 = d_hi4 / lsb
let step3_lsb_c0 = d_hi3 / lsb
let step2_lsb_c0 = d_hi2 / lsb
let step1_lsb_c0 = d_hi1 / lsb
let step0_lsb_c0 = d_hi0 / lsb
let span_c0 = (s9_b - s9_a) / 0.2
print w9_c0 w8_c0 w7_c0 w6_c0 w5_c0 w4_c0 w3_c0 w2_c0 w1_c0 w0_c0
print step9_lsb_c0 step8_lsb_c0 step7_lsb_c0 step6_lsb_c0 step5_lsb_c0 step4_lsb_c0 step3_lsb_c0 step2_lsb_c0 step1_lsb_c0 step0_lsb_c0
print span_c0
print e_c0 e_sum_c0

* trim code 8
echo "running trim code 8"
alterparam t3=1
alterparam t2=0
alterparam t1=0
alterparam t0=0
reset
tran 5n 5300n 0 5n
meas tran hi9_a find v(diff) at=490n
meas tran hi9_b find v(diff) at=690n
let d_hi9 = hi9_b - hi9_a
meas tran hi8_a find v(diff) at=890n
meas tran hi8_b find v(diff) at=1090n
let d_hi8 = hi8_b - hi8_a
meas tran hi7_a find v(diff) at=1290n
meas tran hi7_b find v(diff) at=1490n
let d_hi7 = hi7_b - hi7_a
meas tran hi6_a find v(diff) at=1690n
meas tran hi6_b find v(diff) at=1890n
let d_hi6 = hi6_b - hi6_a
meas tran hi5_a find v(diff) at=2090n
meas tran hi5_b find v(diff) at=2290n
let d_hi5 = hi5_b - hi5_a
meas tran hi4_a find v(diff) at=2490n
meas tran hi4_b find v(diff) at=2690n
let d_hi4 = hi4_b - hi4_a
meas tran hi3_a find v(diff) at=2890n
meas tran hi3_b find v(diff) at=3090n
let d_hi3 = hi3_b - hi3_a
meas tran hi2_a find v(diff) at=3290n
meas tran hi2_b find v(diff) at=3490n
let d_hi2 = hi2_b - hi2_a
meas tran hi1_a find v(diff) at=3690n
meas tran hi1_b find v(diff) at=3890n
let d_hi1 = hi1_b - hi1_a
meas tran hi0_a find v(diff) at=4090n
meas tran hi0_b find v(diff) at=4290n
let d_hi0 = hi0_b - hi0_a
meas tran lo5_a find v(diff) at=4490n
meas tran lo5_b find v(diff) at=4690n
let d_lo5 = lo5_b - lo5_a
meas tran lo_lsb_a find v(diff) at=4890n
meas tran lo_lsb_b find v(diff) at=5090n
let d_lo_lsb = lo_lsb_b - lo_lsb_a
meas tran s9_a find v(topp) at=490n
meas tran s9_b find v(topp) at=690n
let unit = d_hi5 / 16
let w9_c8 = d_hi9 / unit
let w8_c8 = d_hi8 / unit
let w7_c8 = d_hi7 / unit
let w6_c8 = d_hi6 / unit
let w5_c8 = d_hi5 / unit
let w4_c8 = d_hi4 / unit
let w3_c8 = d_hi3 / unit
let w2_c8 = d_hi2 / unit
let w1_c8 = d_hi1 / unit
let w0_c8 = d_hi0 / unit
let lsbside_c8 = 16 * d_lo_lsb / d_lo5
let e_c8 = 16 - lsbside_c8
let e_sum_c8 = 16 - (d_hi4 + d_hi3 + d_hi2 + d_hi1 + d_hi0) / unit
let step9_lsb_c8 = d_hi9 / lsb
let step8_lsb_c8 = d_hi8 / lsb
let step7_lsb_c8 = d_hi7 / lsb
let step6_lsb_c8 = d_hi6 / lsb
let step5_lsb_c8 = d_hi5 / lsb
let step4_lsb_c8 = d_hi4 / lsb
let step3_lsb_c8 = d_hi3 / lsb
let step2_lsb_c8 = d_hi2 / lsb
let step1_lsb_c8 = d_hi1 / lsb
let step0_lsb_c8 = d_hi0 / lsb
let span_c8 = (s9_b - s9_a) / 0.2
print w9_c8 w8_c8 w7_c8 w6_c8 w5_c8 w4_c8 w3_c8 w2_c8 w1_c8 w0_c8
print step9_lsb_c8 step8_lsb_c8 step7_lsb_c8 step6_lsb_c8 step5_lsb_c8 step4_lsb_c8 step3_lsb_c8 step2_lsb_c8 step1_lsb_c8 step0_lsb_c8
print span_c8
print e_c8 e_sum_c8

* trim code 15
echo "running trim code 15"
alterparam t3=1
alterparam t2=1
alterparam t1=1
alterparam t0=1
reset
tran 5n 5300n 0 5n
meas tran hi9_a find v(diff) at=490n
meas tran hi9_b find v(diff) at=690n
let d_hi9 = hi9_b - hi9_a
meas tran hi8_a find v(diff) at=890n
meas tran hi8_b find v(diff) at=1090n
let d_hi8 = hi8_b - hi8_a
meas tran hi7_a find v(diff) at=1290n
meas tran hi7_b find v(diff) at=1490n
let d_hi7 = hi7_b - hi7_a
meas tran hi6_a find v(diff) at=1690n
meas tran hi6_b find v(diff) at=1890n
let d_hi6 = hi6_b - hi6_a
meas tran hi5_a find v(diff) at=2090n
meas tran hi5_b find v(diff) at=2290n
let d_hi5 = hi5_b - hi5_a
meas tran hi4_a find v(diff) at=2490n
meas tran hi4_b find v(diff) at=2690n
let d_hi4 = hi4_b - hi4_a
meas tran hi3_a find v(diff) at=2890n
meas tran hi3_b find v(diff) at=3090n
let d_hi3 = hi3_b - hi3_a
meas tran hi2_a find v(diff) at=3290n
meas tran hi2_b find v(diff) at=3490n
let d_hi2 = hi2_b - hi2_a
meas tran hi1_a find v(diff) at=3690n
meas tran hi1_b find v(diff) at=3890n
let d_hi1 = hi1_b - hi1_a
meas tran hi0_a find v(diff) at=4090n
meas tran hi0_b find v(diff) at=4290n
let d_hi0 = hi0_b - hi0_a
meas tran lo5_a find v(diff) at=4490n
meas tran lo5_b find v(diff) at=4690n
let d_lo5 = lo5_b - lo5_a
meas tran lo_lsb_a find v(diff) at=4890n
meas tran lo_lsb_b find v(diff) at=5090n
let d_lo_lsb = lo_lsb_b - lo_lsb_a
meas tran s9_a find v(topp) at=490n
meas tran s9_b find v(topp) at=690n
let unit = d_hi5 / 16
let w9_c15 = d_hi9 / unit
let w8_c15 = d_hi8 / unit
let w7_c15 = d_hi7 / unit
let w6_c15 = d_hi6 / unit
let w5_c15 = d_hi5 / unit
let w4_c15 = d_hi4 / unit
let w3_c15 = d_hi3 / unit
let w2_c15 = d_hi2 / unit
let w1_c15 = d_hi1 / unit
let w0_c15 = d_hi0 / unit
let lsbside_c15 = 16 * d_lo_lsb / d_lo5
let e_c15 = 16 - lsbside_c15
let e_sum_c15 = 16 - (d_hi4 + d_hi3 + d_hi2 + d_hi1 + d_hi0) / unit
let step9_lsb_c15 = d_hi9 / lsb
let step8_lsb_c15 = d_hi8 / lsb
let step7_lsb_c15 = d_hi7 / lsb
let step6_lsb_c15 = d_hi6 / lsb
let step5_lsb_c15 = d_hi5 / lsb
let step4_lsb_c15 = d_hi4 / lsb
let step3_lsb_c15 = d_hi3 / lsb
let step2_lsb_c15 = d_hi2 / lsb
let step1_lsb_c15 = d_hi1 / lsb
let step0_lsb_c15 = d_hi0 / lsb
let span_c15 = (s9_b - s9_a) / 0.2
print w9_c15 w8_c15 w7_c15 w6_c15 w5_c15 w4_c15 w3_c15 w2_c15 w1_c15 w0_c15
print step9_lsb_c15 step8_lsb_c15 step7_lsb_c15 step6_lsb_c15 step5_lsb_c15 step4_lsb_c15 step3_lsb_c15 step2_lsb_c15 step1_lsb_c15 step0_lsb_c15
print span_c15
print e_c15 e_sum_c15

* report
echo "bridge error e (LSB) at codes 0, 8, 15"
print e_c0 e_c8 e_c15
print span_c8
.endc

.end
