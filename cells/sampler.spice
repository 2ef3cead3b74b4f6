* T-switch sampler with bootstrapped series switches

* transmission gate, on while en = 1
.subckt sampler_tg a b en en_b vdd vss wn=1u wp=1u lp=0.13u
xn a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp a en_b b vdd sg13_lv_pmos w={wp} l={lp} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* bootstrapped NMOS switch from a (driven side) to b, on while en = 1
* In tracking the capacitor holds the gate at a + vdd, so the on-resistance does not follow the signal. Every
* device sees at most vdd between gate, drain and source. An operating point solved in tracking leaves the
* boosted pair near vdd, held by xcharge and the two off p devices, until the first hold charges the capacitor, and the weak
* p device beside the switch carries a and b until then.
.subckt sampler_boot a b en en_b vdd vss wsw=1u
xsw a gate b vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)} ; width from the instance
xdc a en_b b vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long for the hold leakage at 1.08 V, the operating point's path before the first boost

* bootstrap capacitor, charged to vdd in hold
xcboot boost bottom cap_cmim w=7u l=7u ; 75 fF against about 10 fF on the boosted pair keeps the gate above vdd at the lowest input
xbleed bottom boost boost boost sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off, a DC path across the capacitor for the operating point
xgate_bleed gate boost boost boost sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off, a DC path for the gate before the first boost
xcharge vdd gate boost boost sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long, its leakage in tracking follows a

* bottom plate follows a in tracking
* A transmission gate on en, not a boosted device, so the bottom leaves a at the edge and the bootstrap's
* charge never returns through a to the sampled node.
xfollow_n a en bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; the bottom settles within ns, so small
xfollow_p a en_b bottom vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; the bottom settles within ns, so small
xbottom bottom en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; brings the boosted pair down to vdd first

* tracking: the capacitor between bottom and the gate
xtop gate pgate boost boost sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; charges only a few fF of gates
xpgate_up pgate en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic
xpgate_start pgate en bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; starts tracking while the bottom is at vss
xpgate_high pgate en_b bottom vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; passes a high bottom before the first boost
xpgate_keep pgate gate bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; boosted gate, passes the bottom up to vdd

* gate pull-down, after the bottom and cascoded
* The gate falls only once the bottom is at vss and the capacitor holds no more than vdd, and it stops
* pulling at once when tracking starts.
xlate1 en_late_b en_b vdd vss sampler_inv
xoff discharge en en_late_b vdd vss sampler_nor
xcascode gate vdd middle vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, its leakage in tracking follows a
xdischarge middle discharge vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sets the sampling edge
xmiddle_up middle discharge vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; lifts the cascode node ahead of the boosted gate
* estimated wire loads
* Without them the boosted nodes carry only device capacitance, and whole-converter runs at slow_cold stopped
* with "timestep too small" at power-up and at a sampling edge.
cw_gate gate vss 1f
cw_boost boost vss 1f
cw_bottom bottom vss 1f
cw_pgate pgate vss 0.5f
cw_middle middle vss 0.5f
.ends

* two-input NOR
.subckt sampler_nor out a b vdd vss
xna out a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic
xnb out b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series stack, twice the inverter's width
xpb out b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series stack, twice the inverter's width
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
* so the tie never pulls the midpoint while the inner gate closes. The delay covers the inner bootstrap's
* turn-off and a lead of s_outer over s_inner.
xnand outer_off s_outer s_inner vdd vss sampler_nand
xdelay1 delay_on outer_off vdd vss sampler_inv l=2u ; long channels, the order covers the bootstrap and a lead of s_outer
xdelay2 delay_off delay_on vdd vss sampler_inv l=2u ; long channels, the order covers the bootstrap and a lead of s_outer
xinv_outer outer_on delay_off vdd vss sampler_inv ; minimum, sharp edges on the outer and tie gates
xinv_outer_b outer_on_b outer_on vdd vss sampler_inv ; minimum, sharp edges on the outer and tie gates

* p side
xouterp vinp midp outer_on outer_on_b vdd vss sampler_boot wsw=1u ; a few kOhm when boosted, twice the inner
xtiep midp vcm outer_on_b outer_on vdd vss sampler_tg wn=0.5u wp=1u ; holds the midpoint against the outer gate's leakage
xinnerp midp topp s_inner s_inner_b vdd vss sampler_boot wsw=0.5u ; narrow for the hold step and leakage, a few kOhm when boosted

* n side
xoutern vinn midn outer_on outer_on_b vdd vss sampler_boot wsw=1u ; a few kOhm when boosted, twice the inner
xtien midn vcm outer_on_b outer_on vdd vss sampler_tg wn=0.5u wp=1u ; holds the midpoint against the outer gate's leakage
xinnern midn topn s_inner s_inner_b vdd vss sampler_boot wsw=0.5u ; narrow for the hold step and leakage, a few kOhm when boosted

* estimated wire loads
cw_topp topp vss 1f ; estimated wire load, sampler to array
cw_topn topn vss 1f ; estimated wire load, sampler to array
.ends
