Comparator input gate current at idle
.param vhigh=0.98
.param vlow=0.22
.csparam vsupply={vdd}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst rst_n 0 {vdd}
Vclk clk 0 0

* comparator idle on two held plates
Vinp inp 0 {vhigh}
Vinn inn 0 {vlow}
Xdut inp inn clk rst_n outp outn vdd vss comparator

* bare devices with source and drain tied to one swept node
Vsd sd 0 0
Vgh2 gh2 0 {vhigh}
Vgl2 gl2 0 {vlow}
XMh2 sd gh2 sd 0 sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl2 sd gl2 sd 0 sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vgh1 gh1 0 {vhigh}
Vgl1 gl1 0 {vlow}
XMh1 sd gh1 sd 0 sg13_lv_nmos w=1u l=1.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl1 sd gl1 sd 0 sg13_lv_nmos w=1u l=1.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vgh07 gh07 0 {vhigh}
Vgl07 gl07 0 {vlow}
XMh07 sd gh07 sd 0 sg13_lv_nmos w=0.7u l=2u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u
XMl07 sd gl07 sd 0 sg13_lv_nmos w=0.7u l=2u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u
Vgh05 gh05 0 {vhigh}
Vgl05 gl05 0 {vlow}
XMh05 sd gh05 sd 0 sg13_lv_nmos w=0.5u l=2.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl05 sd gl05 sd 0 sg13_lv_nmos w=0.5u l=2.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
set num_threads=1
save all

* idle cell, current into each plate in pA
op
let idle_high_pa = 1e12*i(vinp)
let idle_low_pa = 1e12*i(vinn)
print idle_high_pa idle_low_pa
let park_v = v(xdut.park)
print park_v
print v(xdut.tail) v(xdut.dp) v(xdut.dn) v(xdut.en)

* bare devices, source and drain swept together, current into each gate source in pA
dc vsd 0 $&vsupply 0.05
let ih2 = 1e12*i(vgh2)
let il2 = 1e12*i(vgl2)
let ih1 = 1e12*i(vgh1)
let il1 = 1e12*i(vgl1)
let ih07 = 1e12*i(vgh07)
let il07 = 1e12*i(vgl07)
let ih05 = 1e12*i(vgh05)
let il05 = 1e12*i(vgl05)
print v(sd) ih2 il2 ih1 il1 ih07 il07 ih05 il05
.endc
.end
