Sampler settling and top-plate reset
.param tclk=1.7361u
.csparam vcm_level={vcm}

* supply and references through 1 kOhm
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
vcm_src vcm_s 0 {vcm}
rrefp vrefp_s vrefp 1k
rrefn vrefn_s vrefn 1k
rvcm vcm_s vcm 1k

* input swaps between 0.98 V and 0.22 V through 1 kOhm, half a clock into each hold, from vcm at the operating point
vinp_src vinp_s 0 pwl(0 {vcm} 20n {vcm} 25n 0.98 {2.5*tclk} 0.98 {2.5*tclk+5n} 0.22 {5.5*tclk+5n} 0.22 {5.5*tclk+10n} 0.98)
vinn_src vinn_s 0 pwl(0 {vcm} 20n {vcm} 25n 0.22 {2.5*tclk} 0.22 {2.5*tclk+5n} 0.98 {5.5*tclk+5n} 0.98 {5.5*tclk+10n} 0.22)
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* sample two clocks and hold one, three times, then reset the top plates through the inner gate
v_outer c_outer 0 pulse({vdd} 0 {2*tclk} 5n 5n {tclk-10n} {3*tclk} 3)
v_inner c_inner 0 pulse({vdd} 0 {2*tclk} 5n 5n {tclk-10n} {3*tclk} 2)
v_trim c_trim 0 {vdd}

* controller output drivers and control wiring
xb_s_outer s_outer c_outer vdd 0 sg13g2_buf_1
xb_s_inner s_inner c_inner vdd 0 sg13g2_buf_1
xb_t3 t3 c_trim vdd 0 sg13g2_buf_1
cw_s_outer s_outer 0 3f
cw_s_inner s_inner 0 3f

* sampler on the array at trim code 8, bottom plates and LSB-side nodes at vcm
xsampler vinp vinn topp topn s_outer s_inner vcm vdd 0 sampler
xdrivers bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd 0 drivers
xcdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ 0 0 vdd t3 0 0 0 vrefp vrefn vcm vdd 0 cdac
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
save vdd vinp vinn topp topn s_inner xsampler.midp xsampler.midn xsampler.s_inner_b xsampler.outer_on xsampler.outer_on_b xsampler.xouterp.gate xsampler.xouterp.boost xsampler.xouterp.bottom xsampler.xouterp.pgate xsampler.xouterp.middle xsampler.xouterp.en_late_b xsampler.xouterp.discharge xsampler.xouterp.xoff.mid xsampler.xinnerp.gate xsampler.xinnerp.boost xsampler.xinnerp.bottom xsampler.xinnerp.pgate xsampler.xinnerp.middle xsampler.xinnerp.en_late_b xsampler.xinnerp.discharge xsampler.xinnerp.xoff.mid xsampler.xoutern.gate xsampler.xoutern.boost xsampler.xoutern.bottom xsampler.xoutern.pgate xsampler.xoutern.middle xsampler.xoutern.en_late_b xsampler.xoutern.discharge xsampler.xoutern.xoff.mid xsampler.xinnern.gate xsampler.xinnern.boost xsampler.xinnern.bottom xsampler.xinnern.pgate xsampler.xinnern.middle xsampler.xinnern.en_late_b xsampler.xinnern.discharge xsampler.xinnern.xoff.mid
let lsb = 1.5625e-3
let tclk = 1.7361e-6
tran 5n 17.3u 0 5n

* bootstrapped switch terminals for the stress figure
wrdata sampler_stress.txt v(vdd) v(vinp) v(vinn) v(topp) v(topn) v(s_inner) v(xsampler.midp) v(xsampler.midn) v(xsampler.s_inner_b) v(xsampler.outer_on) v(xsampler.outer_on_b) v(xsampler.xouterp.gate) v(xsampler.xouterp.boost) v(xsampler.xouterp.bottom) v(xsampler.xouterp.pgate) v(xsampler.xouterp.middle) v(xsampler.xouterp.en_late_b) v(xsampler.xouterp.discharge) v(xsampler.xouterp.xoff.mid) v(xsampler.xinnerp.gate) v(xsampler.xinnerp.boost) v(xsampler.xinnerp.bottom) v(xsampler.xinnerp.pgate) v(xsampler.xinnerp.middle) v(xsampler.xinnerp.en_late_b) v(xsampler.xinnerp.discharge) v(xsampler.xinnerp.xoff.mid) v(xsampler.xoutern.gate) v(xsampler.xoutern.boost) v(xsampler.xoutern.bottom) v(xsampler.xoutern.pgate) v(xsampler.xoutern.middle) v(xsampler.xoutern.en_late_b) v(xsampler.xoutern.discharge) v(xsampler.xoutern.xoff.mid) v(xsampler.xinnern.gate) v(xsampler.xinnern.boost) v(xsampler.xinnern.bottom) v(xsampler.xinnern.pgate) v(xsampler.xinnern.middle) v(xsampler.xinnern.en_late_b) v(xsampler.xinnern.discharge) v(xsampler.xinnern.xoff.mid)

* settling error at the end of the second and third sample, each after a full-scale swap
let t1 = 5*tclk - 10n
let t2 = 8*tclk - 10n
let p1 = -10
let n1 = -10
let p2 = -10
let n2 = -10
meas tran p1 find v(topp) at=$&t1 > /dev/null
meas tran n1 find v(topn) at=$&t1 > /dev/null
meas tran p2 find v(topp) at=$&t2 > /dev/null
meas tran n2 find v(topn) at=$&t2 > /dev/null
if p1 < -1 or n1 < -1 or p2 < -1 or n2 < -1
  echo error: sampled levels not measured
  quit 1
end
let error1 = ((p1 - n1) - (0.22 - 0.98))/lsb
let error2 = ((p2 - n2) - (0.98 - 0.22))/lsb
set error1 = "$&error1"
set error2 = "$&error2"
echo differential settling error after the swap down is $error1 LSB and after the swap up $error2 LSB
let settle_lsb = abs(error1)
if abs(error2) > settle_lsb
  let settle_lsb = abs(error2)
end

* time to settle within 0.25 LSB after the second sample opens
let t0 = 3*tclk
let level_low = 0.22 + 0.25*lsb
let level_high = 0.98 - 0.25*lsb
let cross_low = -1
let cross_high = -1
meas tran cross_low when v(topp)=$&level_low cross=1 from=$&t0 > /dev/null
meas tran cross_high when v(topn)=$&level_high cross=1 from=$&t0 > /dev/null
if cross_low < 0 or cross_high < 0
  echo error: top plates never came within 0.25 LSB of the input
  quit 1
end
let time_low = 1e9*(cross_low - t0)
let time_high = 1e9*(cross_high - t0)
set time_low = "$&time_low"
set time_high = "$&time_high"
echo topp settles within 0.25 LSB in $time_low ns and topn in $time_high ns

* top-plate reset through the inner gate, one clock from 0.98 V and 0.22 V
let t3 = 9*tclk - 10n
let p3 = -10
let n3 = -10
meas tran p3 find v(topp) at=$&t3 > /dev/null
meas tran n3 find v(topn) at=$&t3 > /dev/null
if p3 < -1 or n3 < -1
  echo error: reset levels not measured
  quit 1
end
let reset_p = (p3 - vcm_level)/lsb
let reset_n = (n3 - vcm_level)/lsb
set reset_p = "$&reset_p"
set reset_n = "$&reset_n"
echo top plates after the reset are $reset_p LSB and $reset_n LSB from vcm
let reset_lsb = abs(p3 - n3)/lsb
print settle_lsb reset_lsb
.endc

.end
