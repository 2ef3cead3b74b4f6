Bottom-plate drivers settling on the array
.param tclk=1.7361u
.param tmove=1u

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

* sample zero until 300 ns, then one move every two clocks:
* group 9 up, group 8 down, LSB-side group 4 up, and every group back to vcm
v_sample c_sample 0 pulse({vdd} 0 300n 5n 5n 1 2 1)
v_trim c_trim 0 {vdd}
v_hi9 c_hi9 0 pulse(0 {vdd} {tmove} 5n 5n {6*tclk} 1 1)
v_lo8 c_lo8 0 pulse(0 {vdd} {tmove+2*tclk} 5n 5n {4*tclk} 1 1)
v_hi4 c_hi4 0 pulse(0 {vdd} {tmove+4*tclk} 5n 5n {2*tclk} 1 1)

* controller output drivers and control wiring
xb_s_outer s_outer c_sample vdd 0 sg13g2_buf_1
xb_s_inner s_inner c_sample vdd 0 sg13g2_buf_1
xb_rst_cm rst_cm c_sample vdd 0 sg13g2_buf_1
xb_t3 t3 c_trim vdd 0 sg13g2_buf_1
xb_hi9 hi9 c_hi9 vdd 0 sg13g2_buf_1
xb_lo8 lo8 c_lo8 vdd 0 sg13g2_buf_1
xb_hi4 hi4 c_hi4 vdd 0 sg13g2_buf_1

* drivers on the array at trim code 8, with the estimated wire loads of the bottom-plate lines
xsampler vinp vinn topp topn s_outer s_inner vcm vdd 0 sampler
xdrivers bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ hi9 0 0 0 0 hi4 0 0 0 0 0 lo8 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd 0 drivers
xcdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ 0 0 rst_cm t3 0 0 0 vrefp vrefn vcm vdd 0 cdac
cw_topp topp 0 2f
cw_topn topn 0 2f
cw_bp9 bp9 0 3f
cw_bp8 bp8 0 2f
cw_bp4 bp4 0 0.5f
cw_bn9 bn9 0 3f
cw_bn8 bn8 0 2f
cw_bn4 bn4 0 0.5f

* comparator input, idle with its latch reset
xcomp topp topn 0 vdd outp outn vdd 0 comparator
xb_outp bufp outp vdd 0 sg13g2_buf_1
xb_outn bufn outn vdd 0 sg13g2_buf_1

.control
set num_threads=1
save topp topn
let lsb = 1.5625e-3
let tclk = 1.7361e-6
let tmove = 1e-6
tran 5n 15u 0 5n

* error at the comparator's edge, half a clock after each move, against the end of its slot
let errors = vector(4)
let k = 0
while k < 4
  let t_edge = tmove + 2*k*tclk + tclk/2
  let t_end = tmove + 2*(k + 1)*tclk - 20n
  let p_edge = -10
  let n_edge = -10
  let p_end = -10
  let n_end = -10
  meas tran p_edge find v(topp) at=$&t_edge > /dev/null
  meas tran n_edge find v(topn) at=$&t_edge > /dev/null
  meas tran p_end find v(topp) at=$&t_end > /dev/null
  meas tran n_end find v(topn) at=$&t_end > /dev/null
  if p_edge < -1 or n_edge < -1 or p_end < -1 or n_end < -1
    echo error: top plates not measured after move $&k
    quit 1
  end
  let errors[k] = ((p_edge - n_edge) - (p_end - n_end))/lsb
  let level = (p_end - n_end)/lsb
  let error = errors[k]
  set error = "$&error"
  set level = "$&level"
  echo move $&k settles to $level LSB with $error LSB left at the comparator edge
  let k = k + 1
end

* worst error over the moves
let settle_lsb = maximum(abs(errors))
print settle_lsb
.endc

.end
