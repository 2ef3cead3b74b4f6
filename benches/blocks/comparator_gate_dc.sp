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

* bare input devices, old and new size, with source and drain tied to one node
Vsd sd 0 0.8
Vgh2 gh2 0 {vhigh}
Vgl2 gl2 0 {vlow}
Vgh04 gh04 0 {vhigh}
Vgl04 gl04 0 {vlow}
XMh2 sd gh2 sd 0 sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl2 sd gl2 sd 0 sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh04 sd gh04 sd 0 sg13_lv_nmos w=0.4u l=3.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMl04 sd gl04 sd 0 sg13_lv_nmos w=0.4u l=3.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

.control
set num_threads=1

* idle cell, current into each plate in pA, at 0.76 and 0.68 V differential
* A positive current charges the plate. The held difference shrinks by the low plate's current less the
* high plate's.
let idle_loss_pa = -1e3
foreach high 0.98 0.94
  let low = 1.2 - $high
  set low = "$&low"
  alterparam vhigh = $high
  alterparam vlow = $low
  reset
  op
  let high_pa = 1e12*i(vinp)
  let low_pa = 1e12*i(vinn)
  let park_v = v(xdut.park)
  let loss_pa = low_pa - high_pa
  set high_pa = "$&high_pa"
  set low_pa = "$&low_pa"
  set park_v = "$&park_v"
  if loss_pa > idle_loss_pa
    let idle_loss_pa = loss_pa
  end
  set loss_pa = "$&loss_pa"
  echo plates $high and $low V: $high_pa pA into the high plate, $low_pa pA into the low plate, park $park_v V
  echo plates $high and $low V: difference lost at $loss_pa pA
end
print idle_loss_pa

* bare devices at 0.98 and 0.22 V, source and drain swept together
alterparam vhigh = 0.98
alterparam vlow = 0.22
reset
echo source and drain, then pA into the gates at 0.98 and 0.22 V, 2 um by 0.7 um, then 0.4 um by 3.5 um
foreach level 0 0.2 0.4 0.5 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3
  if $level < vsupply + 1e-3
    alter vsd dc = $level
    op
    let h2 = 1e12*i(vgh2)
    let l2 = 1e12*i(vgl2)
    let h04 = 1e12*i(vgh04)
    let l04 = 1e12*i(vgl04)
    set h2 = "$&h2"
    set l2 = "$&l2"
    set h04 = "$&h04"
    set l04 = "$&l04"
    echo sweep $level V: $h2 $l2 $h04 $l04
  end
end
.endc
.end
