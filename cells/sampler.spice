* T-switch sampler

* transmission gate, on while en = 1
.subckt sampler_tg a b en en_b vdd vss wn=1u wp=1u lp=0.13u
xn a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp a en_b b vdd sg13_lv_pmos w={wp} l={lp} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt sampler vinp vinn topp topn s_outer s_inner vcm vdd vss

* control complements
xnio s_outer_b s_outer vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic
xpio s_outer_b s_outer vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum logic
xnii s_inner_b s_inner vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic
xpii s_inner_b s_inner vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum logic

* p side
xouterp vinp midp s_outer s_outer_b vdd vss sampler_tg wn=1u wp=1u ; 80 kOhm at worst near 0.55 V in slow_cold
xtiep midp vcm s_outer_b s_outer vdd vss sampler_tg wn=0.5u wp=1u ; holds the midpoint against the outer gate's leakage
xinnerp midp topp s_inner s_inner_b vdd vss sampler_tg wn=0.6u wp=0.6u lp=0.5u ; long p device cuts leakage at 1.08 V, narrow gate halves the hold step, 112 kOhm worst

* n side
xoutern vinn midn s_outer s_outer_b vdd vss sampler_tg wn=1u wp=1u ; 80 kOhm at worst near 0.55 V in slow_cold
xtien midn vcm s_outer_b s_outer vdd vss sampler_tg wn=0.5u wp=1u ; holds the midpoint against the outer gate's leakage
xinnern midn topn s_inner s_inner_b vdd vss sampler_tg wn=0.6u wp=0.6u lp=0.5u ; long p device cuts leakage at 1.08 V, narrow gate halves the hold step, 112 kOhm worst

* estimated wire loads
cw_topp topp vss 1f ; estimated wire load, sampler to array
cw_topn topn vss 1f ; estimated wire load, sampler to array
.ends
