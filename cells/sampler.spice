* T-switch sampler

* transmission gate, on while en = 1
.subckt sampler_tg a b en en_b vdd vss wn=1u wp=1u lp=0.13u
xn a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp a en_b b vdd sg13_lv_pmos w={wp} l={lp} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* logic inverter
.subckt sampler_inv out in vdd vss l=0.13u
xn out in vss vss sg13_lv_nmos w=0.3u l={l} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum width, l sets the delay
xp out in vdd vdd sg13_lv_pmos w=0.6u l={l} ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice n for a balanced trip point
.ends

* two-input NAND
.subckt sampler_nand out a b vdd vss
xna out a mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series stack, only the start of sampling waits on it
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series stack, only the start of sampling waits on it
xpa out a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum logic
xpb out b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum logic
.ends

.subckt sampler vinp vinn topp topn s_outer s_inner vcm vdd vss

* inner gate complement
xinv_inner s_inner_b s_inner vdd vss sampler_inv

* outer gate enable, s_outer and s_inner delayed
* The inner gate alone sets the sampling instant, and the outer gate and the tie move only after the delay,
* so the tie never pulls the midpoint while the inner gate closes. This needs s_outer to fall no more than the
* delay ahead of s_inner, as it does when the controller moves both on one edge.
xnand outer_off s_outer s_inner vdd vss sampler_nand
xdelay1 delay_on outer_off vdd vss sampler_inv l=1u ; long channels give 0.48 to 0.94 ns of order over the corners
xdelay2 delay_off delay_on vdd vss sampler_inv l=1u ; long channels give 0.48 to 0.94 ns of order over the corners
xinv_outer outer_on delay_off vdd vss sampler_inv ; minimum, sharp edges on the outer and tie gates
xinv_outer_b outer_on_b outer_on vdd vss sampler_inv ; minimum, sharp edges on the outer and tie gates

* p side
xouterp vinp midp outer_on outer_on_b vdd vss sampler_tg wn=1u wp=1u ; 80 kOhm at worst near 0.55 V in slow_cold
xtiep midp vcm outer_on_b outer_on vdd vss sampler_tg wn=0.5u wp=1u ; holds the midpoint against the outer gate's leakage
xinnerp midp topp s_inner s_inner_b vdd vss sampler_tg wn=0.6u wp=0.6u lp=0.5u ; long p device cuts leakage at 1.08 V, narrow gate halves the hold step, 112 kOhm worst

* n side
xoutern vinn midn outer_on outer_on_b vdd vss sampler_tg wn=1u wp=1u ; 80 kOhm at worst near 0.55 V in slow_cold
xtien midn vcm outer_on_b outer_on vdd vss sampler_tg wn=0.5u wp=1u ; holds the midpoint against the outer gate's leakage
xinnern midn topn s_inner s_inner_b vdd vss sampler_tg wn=0.6u wp=0.6u lp=0.5u ; long p device cuts leakage at 1.08 V, narrow gate halves the hold step, 112 kOhm worst

* estimated wire loads
cw_topp topp vss 1f ; estimated wire load, sampler to array
cw_topn topn vss 1f ; estimated wire load, sampler to array
.ends
