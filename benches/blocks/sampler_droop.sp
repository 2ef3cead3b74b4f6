Sampler droop over ten held clocks
.param tclk=1.7361u
.param vhi=0.98
.param vlo={2*vcm-vhi}
.param clocked=0

* supply and references through 1 kOhm
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
vcm_src vcm_s 0 {vcm}
rrefp vrefp_s vrefp 1k
rrefn vrefn_s vrefn 1k
rvcm vcm_s vcm 1k

* inputs swap to the other extreme just after the sample is taken
vinp_src vinp_s 0 pulse({vhi} {vlo} {2*tclk+50n} 5n 5n 1 2 1)
vinn_src vinn_s 0 pulse({vlo} {vhi} {2*tclk+50n} 5n 5n 1 2 1)
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* sample two clocks, then hold
v_sample c_sample 0 pulse({vdd} 0 {2*tclk} 5n 5n 1 2 1)
v_trim c_trim 0 {vdd}

* controller output drivers and control wiring
xb_s_outer s_outer c_sample vdd 0 sg13g2_buf_1
xb_s_inner s_inner c_sample vdd 0 sg13g2_buf_1
xb_rst_cm rst_cm c_sample vdd 0 sg13g2_buf_1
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

* comparator input, idle or deciding in the low half of each held clock
v_cmp c_cmp 0 pulse(0 {clocked*vdd} {2.5*tclk} 5n 5n {tclk/2-10n} {tclk} 10)
xb_clk_cmp clk_cmp c_cmp vdd 0 sg13g2_buf_1
xcomp topp topn clk_cmp vdd outp outn vdd 0 comparator
xb_outp bufp outp vdd 0 sg13g2_buf_1
xb_outn bufn outn vdd 0 sg13g2_buf_1

.control
set num_threads=1
save topp topn
let lsb = 1.5625e-3
let tclk = 1.7361e-6
let ta = 2*tclk + 100n
let tb = 12*tclk + 100n

* hold each pair for ten clocks with the comparator idle, then the full-scale pair and a 0.4 V pair while it
* decides, the second of which gives the model how the loss falls with the held difference
let droop = vector(4)
let k = 0
foreach case 0.98 0.94 0.98 0.80
  alterparam vhi = $case
  if k >= 2
    alterparam clocked = 1
  end
  reset
  echo running the hold from $case V

  * The clocked run takes steps of 2 ns at most, because at ss with bcs passives the latch edges
  * otherwise stop it with "timestep too small".
  if k >= 2
    tran 10n 21u 0 2n
  else
    tran 10n 21u 0 10n
  end
  let pa = -10
  let pb = -10
  let na = -10
  let nb = -10
  meas tran pa find v(topp) at=$&ta > /dev/null
  meas tran pb find v(topp) at=$&tb > /dev/null
  meas tran na find v(topn) at=$&ta > /dev/null
  meas tran nb find v(topn) at=$&tb > /dev/null
  if pa < -1 or pb < -1 or na < -1 or nb < -1
    echo error: held levels not measured from $case V
    quit 1
  end
  let droop_p = (pb - pa)/lsb
  let droop_n = (nb - na)/lsb
  let droop[k] = ((pb - nb) - (pa - na))/lsb
  set droop_p = "$&droop_p"
  set droop_n = "$&droop_n"
  let droop_diff = droop[k]
  set droop_diff = "$&droop_diff"
  set held_p = "$&pa"
  set held_n = "$&na"
  echo held $held_p V on topp and $held_n V on topn
  echo change over ten clocks is $droop_p LSB on topp and $droop_n LSB on topn
  echo differential change is $droop_diff LSB
  let k = k + 1
end

* worst differential droop, and the charge that each decision takes from the top plates
* Each decision draws gate current from the held plates through the input pair until the output latch holds
* the decision and ends the evaluation. Its share is the clocked change less the idle one.
let droop_lsb = abs(droop[0])
if abs(droop[1]) > droop_lsb
  let droop_lsb = abs(droop[1])
end
let decision_loss_lsb = abs(droop[2] - droop[0])/10
print droop_lsb decision_loss_lsb
.endc

.end
