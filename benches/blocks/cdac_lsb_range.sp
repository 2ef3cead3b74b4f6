Array LSB-side node range in the calibration pattern
.param trim=0
.csparam vsupply={vdd}

* supply and references through 1 kOhm
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
vcm_src vcm_s 0 {vcm}
rrefp vrefp_s vrefp 1k
rrefn vrefn_s vrefn 1k
rvcm vcm_s vcm 1k
rinp vcm_s vinp 1k
rinn vcm_s vinn 1k

* preset of polarity A (pol = 0) or B (pol = 1) until 500 ns, release, every unit to vcm at 700 ns, then every
* residue move of the calibration up at 1000 ns and down at 1600 ns
* nhold rises with the first move and stays high, as in the controller, so groups 6, 5 and 1 move the p side only.
.param pol=0
v_s_outer c_s_outer 0 0
v_s_inner c_s_inner 0 pulse({vdd} 0 500n 5n 5n 1 2 1)
v_rst_hi c_rst_hi 0 pulse({vdd*(1-pol)} 0 500n 5n 5n 1 2 1)
v_rst_lo c_rst_lo 0 pulse({vdd*pol} 0 500n 5n 5n 1 2 1)
v_nhold c_nhold 0 pulse(0 {vdd} 1000n 5n 5n 1 2 1)
v_trim c_trim 0 {trim/15*vdd}
v_preset_a c_preset_a 0 pulse({vdd*(1-pol)} 0 700n 5n 5n 1 2 1)
v_preset_b c_preset_b 0 pulse({vdd*pol} 0 700n 5n 5n 1 2 1)
v_up c_up 0 pulse(0 {vdd} 1000n 5n 5n 300n 1 1)
v_down c_down 0 pulse(0 {vdd} 1600n 5n 5n 300n 1 1)
v_zero c_zero 0 0

* controller output drivers, each group an OR of its preset and its move
* Polarity A presets the MSB unit (group 5) low and the LSB side (groups 4 to 0) high, B the other way.
xb_s_outer s_outer c_s_outer vdd 0 sg13g2_buf_1
xb_s_inner s_inner c_s_inner vdd 0 sg13g2_buf_1
xb_rst_hi rst_hi c_rst_hi vdd 0 sg13g2_buf_1
xb_rst_lo rst_lo c_rst_lo vdd 0 sg13g2_buf_1
xb_nhold nhold c_nhold vdd 0 sg13g2_buf_1
xb_t3 t3 c_trim vdd 0 sg13g2_buf_1
xb_t2 t2 c_trim vdd 0 sg13g2_buf_1
xb_t1 t1 c_trim vdd 0 sg13g2_buf_1
xb_t0 t0 c_trim vdd 0 sg13g2_buf_1
xb_zero zero c_zero vdd 0 sg13g2_buf_1
xb_hi6 hi6 c_up vdd 0 sg13g2_buf_1
xb_lo6 lo6 c_down vdd 0 sg13g2_buf_1
xor_hi5 hi5 c_preset_b c_up vdd 0 sg13g2_or2_1
xor_lo5 lo5 c_preset_a c_down vdd 0 sg13g2_or2_1
xor_hi4 hi4 c_preset_a c_up vdd 0 sg13g2_or2_1
xor_lo4 lo4 c_preset_b c_down vdd 0 sg13g2_or2_1
xor_hi3 hi3 c_preset_a c_up vdd 0 sg13g2_or2_1
xor_lo3 lo3 c_preset_b c_down vdd 0 sg13g2_or2_1
xor_hi2 hi2 c_preset_a c_up vdd 0 sg13g2_or2_1
xor_lo2 lo2 c_preset_b c_down vdd 0 sg13g2_or2_1
xor_hi1 hi1 c_preset_a c_up vdd 0 sg13g2_or2_1
xor_lo1 lo1 c_preset_b c_down vdd 0 sg13g2_or2_1
xor_hi0 hi0 c_preset_a c_up vdd 0 sg13g2_or2_1
xor_lo0 lo0 c_preset_b c_down vdd 0 sg13g2_or2_1

* sampler, drivers and array
xsampler vinp vinn topp topn s_outer s_inner vcm vdd 0 sampler
xdrivers bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ zero zero zero hi6 hi5 hi4 hi3 hi2 hi1 hi0 zero zero zero lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ nhold vrefp vrefn vcm vdd 0 drivers
xcdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ rst_hi rst_lo zero t3 t2 t1 t0 vrefp vrefn vcm vdd 0 cdac
cw_topp topp 0 2f
cw_topn topn 0 2f

* comparator input, idle with its latch reset
xcomp topp topn 0 vdd outp outn vdd 0 comparator
xb_outp bufp outp vdd 0 sg13g2_buf_1
xb_outn bufn outn vdd 0 sg13g2_buf_1

.control
set num_threads=1
save xcdac.lsbp xcdac.lsbn
let lows = vector(4)
let highs = vector(4)
let k = 0

* both polarities at trim codes 0 and 15, from the return to vcm to the end of the residue moves
foreach polarity 0 1
foreach code 0 15
  alterparam pol = $polarity
  alterparam trim = $code
  reset
  echo running polarity $polarity at trim code $code
  tran 5n 2100n 0 5n
  let p_low = -10
  let p_high = -10
  let n_low = -10
  let n_high = -10
  meas tran p_low min v(xcdac.lsbp) from=750n to=2100n > /dev/null
  meas tran p_high max v(xcdac.lsbp) from=750n to=2100n > /dev/null
  meas tran n_low min v(xcdac.lsbn) from=750n to=2100n > /dev/null
  meas tran n_high max v(xcdac.lsbn) from=750n to=2100n > /dev/null
  if p_low < -1 or p_high < -1 or n_low < -1 or n_high < -1
    echo error: LSB-side node peaks not measured
    quit 1
  end
  set p_low = "$&p_low"
  set p_high = "$&p_high"
  set n_low = "$&n_low"
  set n_high = "$&n_high"
  echo peaks of lsbp from $p_low V to $p_high V and of lsbn from $n_low V to $n_high V

  * settled levels at the end of each phase
  let levels = vector(10)
  let j = 0
  foreach t_probe 990n 1290n 1590n 1890n 2090n
    let p_at = -10
    let n_at = -10
    meas tran p_at find v(xcdac.lsbp) at=$t_probe > /dev/null
    meas tran n_at find v(xcdac.lsbn) at=$t_probe > /dev/null
    if p_at < -1 or n_at < -1
      echo error: LSB-side nodes not measured at $t_probe
      quit 1
    end
    set p_at = "$&p_at"
    set n_at = "$&n_at"
    echo at $t_probe lsbp is $p_at V and lsbn is $n_at V
    let levels[j] = p_at
    let j = j + 1
    let levels[j] = n_at
    let j = j + 1
  end
  let lows[k] = minimum(levels)
  let highs[k] = maximum(levels)
  let k = k + 1
end
end

* extremes over both polarities and codes
let lsb_low_v = minimum(lows)
let lsb_high_v = maximum(highs)
print lsb_low_v lsb_high_v
.endc

.end
