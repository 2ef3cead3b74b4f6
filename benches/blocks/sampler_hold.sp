Sampler held step at the end of sampling
.param vid=0
.param tedge=1.5u
.param outer_lead=0
.csparam vsupply={vdd}

* supply and references through 1 kOhm
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
vcm_src vcm_s 0 {vcm}
rrefp vrefp_s vrefp 1k
rrefn vrefn_s vrefn 1k
rvcm vcm_s vcm 1k

* differential input through 1 kOhm a side
vinp_src vinp_s 0 {vcm+vid/2}
vinn_src vinn_s 0 {vcm-vid/2}
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* one hold charges the bootstraps, then one controller edge ends sampling and the LSB-node reset
* outer_lead moves the last s_outer edge earlier, to show how the held step depends on control skew.
v_inner c_inner 0 pwl(0 {vdd} 0.1u {vdd} 0.102u 0 0.5u 0 0.502u {vdd} {tedge} {vdd} {tedge+2n} 0)
v_outer c_outer 0 pwl(0 {vdd} 0.1u {vdd} 0.102u 0 0.5u 0 0.502u {vdd} {tedge-outer_lead} {vdd} {tedge-outer_lead+2n} 0)
v_trim c_trim 0 {vdd}

* controller output drivers and control wiring
xb_s_outer s_outer c_outer vdd 0 sg13g2_buf_1
xb_s_inner s_inner c_inner vdd 0 sg13g2_buf_1
xb_rst_cm rst_cm c_inner vdd 0 sg13g2_buf_1
xb_t3 t3 c_trim vdd 0 sg13g2_buf_1
cw_s_outer s_outer 0 3f
cw_s_inner s_inner 0 3f

* sampler on the array at trim code 8, bottom plates at vcm through their drivers
xsampler vinp vinn topp topn s_outer s_inner vcm vdd 0 sampler
xdrivers bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd 0 drivers
xcdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ 0 0 rst_cm t3 0 0 0 vrefp vrefn vcm vdd 0 cdac
cw_topp topp 0 2f
cw_topn topn 0 2f

* comparator input, idle with its latch reset
xcomp topp topn 0 vdd outp outn vdd 0 comparator
xb_outp bufp outp vdd 0 sg13g2_buf_1
xb_outn bufn outn vdd 0 sg13g2_buf_1

.control
set num_threads=1
save topp topn vinp vinn s_inner xsampler.xinnerp.gate xsampler.xinnern.gate xsampler.outer_on
let lsb = 1.5625e-3
let tedge = 1.5e-6
let t_from = tedge - 50e-9
let t_in = tedge - 5e-9
let t_held = tedge + 200e-9
let half = vsupply/2
let closed = vsupply/10

* held step at three inputs
let held = vector(3)
let input = vector(3)
let order = vector(3)
let latency = vector(3)
let k = 0
foreach vin -0.68 0 0.68
  alterparam vid = $vin
  reset
  echo running the sampling edge at $vin V differential
  tran 2n 1.75u 0 2n
  let in_p = -10
  let in_n = -10
  let held_p = -10
  let held_n = -10
  meas tran in_p find v(vinp) at=$&t_in > /dev/null
  meas tran in_n find v(vinn) at=$&t_in > /dev/null
  meas tran held_p find v(topp) at=$&t_held > /dev/null
  meas tran held_n find v(topn) at=$&t_held > /dev/null
  if in_p < -1 or in_n < -1 or held_p < -1 or held_n < -1
    echo error: held levels not measured at $vin V
    quit 1
  end
  let input[k] = in_p - in_n
  let held[k] = held_p - held_n
  let step_mv = 1e3*(held[k] - input[k])
  let step_lsb = (held[k] - input[k])/lsb
  set step_mv = "$&step_mv"
  set step_lsb = "$&step_lsb"
  echo held step at $vin V is $step_mv mV or $step_lsb LSB

  * time from the inner gates' close to the first control edge of the tie
  * A boosted gate below a tenth of vdd is below every terminal of its switch, so that switch is closed.
  let inner_start = -1
  let inner_p = -1
  let inner_n = -1
  let tie_on = -1
  meas tran inner_start when v(s_inner)=$&half fall=1 from=$&t_from > /dev/null
  meas tran inner_p when v(xsampler.xinnerp.gate)=$&closed fall=1 from=$&t_from > /dev/null
  meas tran inner_n when v(xsampler.xinnern.gate)=$&closed fall=1 from=$&t_from > /dev/null
  meas tran tie_on when v(xsampler.outer_on)=$&half fall=1 from=$&t_from > /dev/null
  if inner_start < 0 or inner_p < 0 or inner_n < 0 or tie_on < 0
    echo error: gate edges not found at $vin V
    quit 1
  end
  let inner_off = inner_p
  if inner_n > inner_p
    let inner_off = inner_n
  end
  let order_now = 1e9*(tie_on - inner_off)
  let latency_now = 1e9*(inner_off - inner_start)
  let order[k] = order_now
  let latency[k] = latency_now
  set order_ns = "$&order_now"
  set latency_ns = "$&latency_now"
  echo inner gates close $latency_ns ns after s_inner falls, and the tie moves $order_ns ns later
  let k = k + 1
end

* sampling gain and the worst gate order
let hold_gain = (held[2] - held[0])/(input[2] - input[0])
let gate_order_ns = minimum(order)
let inner_latency_ns = maximum(latency)
print hold_gain gate_order_ns inner_latency_ns
.endc

.end
