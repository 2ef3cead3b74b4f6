CDAC LSB-side node range in the calibration pattern

* kit models, typical corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/sampler.spice
.include ../../cells/cdac.spice
.param vdd=1.2
.temp 27
.param tcode=0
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

* preset until 500 ns, release, all to vcm at 700 ns,
* residue moves of capacitors 4, 3, 2, 0 up at 1000 ns and down at 1600 ns
v_s_outer c_s_outer 0 0
v_s_inner c_s_inner 0 pulse({vdd} 0 500n 5n 5n 1 2 1)
v_rst_hi c_rst_hi 0 pulse({vdd} 0 500n 5n 5n 1 2 1)
v_rst_lo c_rst_lo 0 0
v_rst_cm c_rst_cm 0 0
v_nhold c_nhold 0 {vdd}
v_t3 c_t3 0 {tcode*vdd}
v_t2 c_t2 0 {tcode*vdd}
v_t1 c_t1 0 {tcode*vdd}
v_t0 c_t0 0 {tcode*vdd}
v_hi9 c_hi9 0 0
v_hi8 c_hi8 0 0
v_hi7 c_hi7 0 0
v_hi6 c_hi6 0 0
v_hi5 c_hi5 0 0
v_hi4a c_hi4 m_hi4 pulse({vdd} 0 700n 5n 5n 1 2 1)
v_hi4b m_hi4 0 pulse(0 {vdd} 1000n 5n 5n 300n 1 1)
v_hi3a c_hi3 m_hi3 pulse({vdd} 0 700n 5n 5n 1 2 1)
v_hi3b m_hi3 0 pulse(0 {vdd} 1000n 5n 5n 300n 1 1)
v_hi2a c_hi2 m_hi2 pulse({vdd} 0 700n 5n 5n 1 2 1)
v_hi2b m_hi2 0 pulse(0 {vdd} 1000n 5n 5n 300n 1 1)
v_hi1 c_hi1 0 pulse({vdd} 0 700n 5n 5n 1 2 1)
v_hi0a c_hi0 m_hi0 pulse({vdd} 0 700n 5n 5n 1 2 1)
v_hi0b m_hi0 0 pulse(0 {vdd} 1000n 5n 5n 300n 1 1)
v_lo9 c_lo9 0 0
v_lo8 c_lo8 0 0
v_lo7 c_lo7 0 0
v_lo6 c_lo6 0 0
v_lo5 c_lo5 0 pulse({vdd} 0 700n 5n 5n 1 2 1)
v_lo4 c_lo4 0 pulse(0 {vdd} 1600n 5n 5n 300n 1 1)
v_lo3 c_lo3 0 pulse(0 {vdd} 1600n 5n 5n 300n 1 1)
v_lo2 c_lo2 0 pulse(0 {vdd} 1600n 5n 5n 300n 1 1)
v_lo1 c_lo1 0 0
v_lo0 c_lo0 0 pulse(0 {vdd} 1600n 5n 5n 300n 1 1)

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

.control
set num_threads=1
save xcdac.lsbp xcdac.lsbn topp topn

* trim code 0, then 15
foreach code 0 15
  echo "running trim code $code"
  if $code = 0
    alterparam tcode=0
  else
    alterparam tcode=1
  end
  reset
  tran 5n 2100n 0 5n
  meas tran lsbp_peak_min min v(xcdac.lsbp) from=500n to=2100n
  meas tran lsbp_peak_max max v(xcdac.lsbp) from=500n to=2100n
  meas tran lsbn_peak_min min v(xcdac.lsbn) from=500n to=2100n
  meas tran lsbn_peak_max max v(xcdac.lsbn) from=500n to=2100n
  print lsbp_peak_min lsbp_peak_max lsbn_peak_min lsbn_peak_max

  * settled levels at the end of each phase
  let lsbp_set = vector(5)
  let lsbn_set = vector(5)
  let k = 0
  foreach tp 690n 990n 1290n 1590n 1890n
    meas tran p_at find v(xcdac.lsbp) at=$tp
    meas tran n_at find v(xcdac.lsbn) at=$tp
    let lsbp_set[k] = p_at
    let lsbn_set[k] = n_at
    echo "t = $tp  lsbp = $&p_at  lsbn = $&n_at"
    let k = k + 1
  end
  let lsbp_min = minimum(lsbp_set)
  let lsbp_max = maximum(lsbp_set)
  let lsbn_min = minimum(lsbn_set)
  let lsbn_max = maximum(lsbn_set)
  print lsbp_min lsbp_max lsbn_min lsbn_max
end
.endc

.end
