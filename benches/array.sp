* array: static bridge error at every trim code and the weight of every group

* cells that load the array in the converter
.include ../cells/drivers.spice
.include ../cells/sampler.spice
.include ../cells/comparator.spice

* One segment a trim code: preset pattern A with the top plates and LSB-side nodes held, release them, return
* every unit to vcm, then pulse each group up and back, MSB first.
.param tseg = 2.8u
.param tedge = 5n
.param trelease = 300n
.param treturn = 500n
.param tgroup = 700n
.param tslot = 200n
.param twidth = 100n

* supply, references and common mode through their source impedances
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
vcm_src vcm_s 0 {vcm}
rrefp vrefp_s vrefp 1k
rrefn vrefn_s vrefn 1k
rvcm vcm_s vcm 1k
rinp vcm_s vinp 1k
rinn vcm_s vinn 1k

* trim code counts up by one each segment
v_t0 c_t0 0 pulse(0 {vdd} {tseg} {tedge} {tedge} {tseg - tedge} {2 * tseg})
v_t1 c_t1 0 pulse(0 {vdd} {2 * tseg} {tedge} {tedge} {2 * tseg - tedge} {4 * tseg})
v_t2 c_t2 0 pulse(0 {vdd} {4 * tseg} {tedge} {tedge} {4 * tseg - tedge} {8 * tseg})
v_t3 c_t3 0 pulse(0 {vdd} {8 * tseg} {tedge} {tedge} {8 * tseg - tedge} {16 * tseg})

* top plates held at vcm through the inner gate, LSB-side nodes at their preset level, until the release
v_s_outer c_s_outer 0 0
v_s_inner c_s_inner 0 pulse({vdd} 0 {trelease} {tedge} {tedge} {tseg - trelease - tedge} {tseg})
v_rst_hi c_rst_hi 0 pulse({vdd} 0 {trelease} {tedge} {tedge} {tseg - trelease - tedge} {tseg})
v_rst_lo c_rst_lo 0 0
v_rst_cm c_rst_cm 0 0
v_nhold c_nhold 0 0

* pattern A: p-side 1 Cu unit at vrefn, p-side LSB units with the dummy at vrefp, n side mirrored
v_lo5 c_lo5 0 pulse({vdd} 0 {treturn} {tedge} {tedge} {tseg - treturn - tedge} {tseg})
v_pre c_pre 0 pulse({vdd} 0 {treturn} {tedge} {tedge} {tseg - treturn - tedge} {tseg})

* one differential move of each group, MSB first, every unit back at vcm in between
* Only the segments of trim codes 5 to 10, around the code nearest zero error, move every group, because each
* move costs its edges. The other segments move only the 1 Cu group, which scales their bridge error.
v_window window 0 pwl(0 0 {5 * tseg} 0 {5 * tseg + tedge} 1 {11 * tseg} 1 {11 * tseg + tedge} 0)
v_all9 c_all9 0 pulse(0 {vdd} {tgroup + 0 * tslot} {tedge} {tedge} {twidth} {tseg})
v_all8 c_all8 0 pulse(0 {vdd} {tgroup + 1 * tslot} {tedge} {tedge} {twidth} {tseg})
v_all7 c_all7 0 pulse(0 {vdd} {tgroup + 2 * tslot} {tedge} {tedge} {twidth} {tseg})
v_all6 c_all6 0 pulse(0 {vdd} {tgroup + 3 * tslot} {tedge} {tedge} {twidth} {tseg})
v_hi5 c_hi5 0 pulse(0 {vdd} {tgroup + 4 * tslot} {tedge} {tedge} {twidth} {tseg})
v_all4 c_all4 0 pulse(0 {vdd} {tgroup + 5 * tslot} {tedge} {tedge} {twidth} {tseg})
v_all3 c_all3 0 pulse(0 {vdd} {tgroup + 6 * tslot} {tedge} {tedge} {twidth} {tseg})
v_all2 c_all2 0 pulse(0 {vdd} {tgroup + 7 * tslot} {tedge} {tedge} {twidth} {tseg})
v_all1 c_all1 0 pulse(0 {vdd} {tgroup + 8 * tslot} {tedge} {tedge} {twidth} {tseg})
v_all0 c_all0 0 pulse(0 {vdd} {tgroup + 9 * tslot} {tedge} {tedge} {twidth} {tseg})
b_hi9 c_hi9 0 v = v(c_all9) * v(window)
b_hi8 c_hi8 0 v = v(c_all8) * v(window)
b_hi7 c_hi7 0 v = v(c_all7) * v(window)
b_hi6 c_hi6 0 v = v(c_all6) * v(window)
b_hi4 c_hi4 0 v = v(c_all4) * v(window)
b_hi3 c_hi3 0 v = v(c_all3) * v(window)
b_hi2 c_hi2 0 v = v(c_all2) * v(window)
b_hi1 c_hi1 0 v = v(c_all1) * v(window)
b_hi0 c_hi0 0 v = v(c_all0) * v(window)

* preset of the LSB units rides on the up lines through OR gates in the kit's cells
xor4 c_hi4_or c_hi4 c_pre vdd 0 sg13g2_or2_1
xor3 c_hi3_or c_hi3 c_pre vdd 0 sg13g2_or2_1
xor2 c_hi2_or c_hi2 c_pre vdd 0 sg13g2_or2_1
xor1 c_hi1_or c_hi1 c_pre vdd 0 sg13g2_or2_1
xor0 c_hi0_or c_hi0 c_pre vdd 0 sg13g2_or2_1

* controller output drivers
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
xb_hi4 hi4 c_hi4_or vdd 0 sg13g2_buf_1
xb_hi3 hi3 c_hi3_or vdd 0 sg13g2_buf_1
xb_hi2 hi2 c_hi2_or vdd 0 sg13g2_buf_1
xb_hi1 hi1 c_hi1_or vdd 0 sg13g2_buf_1
xb_hi0 hi0 c_hi0_or vdd 0 sg13g2_buf_1
xb_lo5 lo5 c_lo5 vdd 0 sg13g2_buf_1
xb_zero zero 0 vdd 0 sg13g2_buf_1

* drivers, array, sampler and comparator as in the analog top
xdrivers bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 zero zero zero zero lo5 zero zero zero zero zero nhold
+ vrefp vrefn vcm vdd 0 drivers
xcdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ rst_hi rst_lo rst_cm t3 t2 t1 t0 vrefp vrefn vcm vdd 0 cdac
xsampler vinp vinn topp topn s_outer s_inner vcm vdd 0 sampler
xcomp topp topn zero vdd outp outn vdd 0 comparator

* estimated wire loads of the analog top
cw_topp topp 0 2f
cw_topn topn 0 2f
cw_bp9 bp9 0 3f
cw_bp8 bp8 0 2f
cw_bp7 bp7 0 1f
cw_bp6 bp6 0 0.5f
cw_bp5 bp5 0 0.5f
cw_bp4 bp4 0 0.5f
cw_bp3 bp3 0 0.5f
cw_bp2 bp2 0 0.5f
cw_bp1 bp1 0 0.5f
cw_bp0 bp0 0 0.5f
cw_bn9 bn9 0 3f
cw_bn8 bn8 0 2f
cw_bn7 bn7 0 1f
cw_bn6 bn6 0 0.5f
cw_bn5 bn5 0 0.5f
cw_bn4 bn4 0 0.5f
cw_bn3 bn3 0 0.5f
cw_bn2 bn2 0 0.5f
cw_bn1 bn1 0 0.5f
cw_bn0 bn0 0 0.5f

.tran 5n {16 * tseg} 0 20n
.save v(topp) v(topn) v(xcdac.lsbp) v(xcdac.lsbn) v(t3) v(t2) v(t1) v(t0) v(s_inner) v(lo5)
+ v(hi9) v(hi8) v(hi7) v(hi6) v(hi5) v(c_hi4) v(c_hi3) v(c_hi2) v(c_hi1) v(c_hi0)

.control
set num_threads=1
run
linearize
wrdata array.txt v(topp) v(topn) v(xcdac.lsbp) v(xcdac.lsbn) v(t3) v(t2) v(t1) v(t0) v(s_inner) v(lo5)
+ v(hi9) v(hi8) v(hi7) v(hi6) v(hi5) v(c_hi4) v(c_hi3) v(c_hi2) v(c_hi1) v(c_hi0)
.endc
.end
