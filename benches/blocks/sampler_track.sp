Sampler tracking of a full-scale sine
.param tclk={1/576k}
.param fin={3/(80*tclk)}
.param amplitude=0.4

* supply and references through 1 kOhm
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
vcm_src vcm_s 0 {vcm}
rrefp vrefp_s vrefp 1k
rrefn vrefn_s vrefn 1k
rvcm vcm_s vcm 1k

* full-scale differential sine through 1 kOhm a side, 3 cycles in 16 samples
vinp_src vinp_s 0 sin({vcm} {amplitude} {fin} 0 0 10)
vinn_src vinn_s 0 sin({vcm} {-amplitude} {fin} 0 0 10)
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* track two clocks and hold three, 17 times
* The first sample is taken before any hold has charged the bootstraps, so the script drops it.
v_sample c_sample 0 pulse({vdd} 0 {2*tclk} 2n 2n {3*tclk-2n} {5*tclk})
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

* comparator input, idle with its latch reset
xcomp topp topn 0 vdd outp outn vdd 0 comparator
xb_outp bufp outp vdd 0 sg13g2_buf_1
xb_outn bufn outn vdd 0 sg13g2_buf_1

* operating point guess for the bootstrapped switches, solved in tracking
* The boosted nodes have only off devices to the rails at the operating point, and without a guess the
* operating point at slow_cold needed source stepping or failed.
.nodeset v(xsampler.xouterp.gate)={vdd} v(xsampler.xouterp.boost)={vdd} v(xsampler.xouterp.bottom)={vcm}
+ v(xsampler.xoutern.gate)={vdd} v(xsampler.xoutern.boost)={vdd} v(xsampler.xoutern.bottom)={vcm}
+ v(xsampler.xinnerp.gate)={vdd} v(xsampler.xinnerp.boost)={vdd} v(xsampler.xinnerp.bottom)={vcm}
+ v(xsampler.xinnern.gate)={vdd} v(xsampler.xinnern.boost)={vdd} v(xsampler.xinnern.bottom)={vcm}

.control
set num_threads=1
save c_sample vinp_s vinn_s topp topn

* 85 clocks
tran 5n 147.6u 0 10n
wrdata sampler_track.txt v(c_sample) v(vinp_s) v(vinn_s) v(topp) v(topn)
.endc

.end
