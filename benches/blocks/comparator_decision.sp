Comparator decision time, power and reset

* kit models, typical corner; run_corner.sh rewrites these lines for the other corners
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/comparator.spice
.options method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vcm=0.6

.param half=0.1m
.csparam vsupply={vdd}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddbuf vddbuf 0 {vdd}
Vrst rst_n 0 pwl(0 0 3600n 0 3605n {vdd})

* top plates charged from vcm, input sign changing in every precharge
Vsrcp srcp 0 pwl(0 {vcm+half} 5676n {vcm+half} 5681n {vcm-half} 7412n {vcm-half} 7417n {vcm+half}
+ 9148n {vcm+half} 9153n {vcm-half} 10884n {vcm-half} 10889n {vcm+half})
Vsrcn srcn 0 pwl(0 {vcm-half} 5676n {vcm-half} 5681n {vcm+half} 7412n {vcm+half} 7417n {vcm-half}
+ 9148n {vcm-half} 9153n {vcm+half} 10884n {vcm+half} 10889n {vcm-half})
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k
Ctopp inp 0 0.5p
Ctopn inn 0 0.5p

* clock
Vclk clksrc 0 pulse(0 {vdd} 868n 5n 5n 863.05n 1736.1n)
Rclk clksrc clk 100

* comparator and its loads
Xdut inp inn clk rst_n outp outn vdd vss comparator
Xbufp bufp outp vddbuf vss sg13g2_buf_1
Xbufn bufn outn vddbuf vss sg13g2_buf_1

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd)
foreach common 0.45 0.6 0.75
  alterparam vcm = $common
  reset
  echo common mode $common V
  tran 0.5n 12.3u 0 2n

  * check the reset state while rst_n is low
  let outp_reset = -1
  let outn_reset = -1
  meas tran outp_reset max v(outp) from=0 to=3500n > /dev/null
  meas tran outn_reset min v(outn) from=0 to=3500n > /dev/null
  if outp_reset < 0 or outn_reset < 0
    echo error: reset levels not measured
  end
  if outp_reset > 0.1*vsupply or outn_reset < 0.9*vsupply
    echo error: outputs not held while rst_n is low
  end

  * time each decision of a 0.2 mV input
  let d0 = -1
  let d1 = -1
  let d2 = -1
  let d3 = -1
  let d4 = -1
  meas tran d0 trig v(clk) val={vsupply/2} rise=3 targ v(outp) val={vsupply/2} rise=1 > /dev/null
  meas tran d1 trig v(clk) val={vsupply/2} rise=4 targ v(outp) val={vsupply/2} fall=1 > /dev/null
  meas tran d2 trig v(clk) val={vsupply/2} rise=5 targ v(outp) val={vsupply/2} rise=2 > /dev/null
  meas tran d3 trig v(clk) val={vsupply/2} rise=6 targ v(outp) val={vsupply/2} fall=2 > /dev/null
  meas tran d4 trig v(clk) val={vsupply/2} rise=7 targ v(outp) val={vsupply/2} rise=3 > /dev/null
  if d0 < 0 or d1 < 0 or d2 < 0 or d3 < 0 or d4 < 0
    echo error: a decision was missed
  end
  let decision_ns = 1e9*d0
  if d1 > d0
    let decision_ns = 1e9*d1
  end
  if 1e9*d2 > decision_ns
    let decision_ns = 1e9*d2
  end
  if 1e9*d3 > decision_ns
    let decision_ns = 1e9*d3
  end
  if 1e9*d4 > decision_ns
    let decision_ns = 1e9*d4
  end
  print decision_ns

  * average supply power over four decisions
  let current = 1
  meas tran current avg i(vdd) from=5208.25n to=12152.65n > /dev/null
  if current > 0
    echo error: supply current not measured
  end
  let power_nw = -1e9*current*vsupply
  print power_nw

  * top-plate kickback in the first decision
  let inp_low = -1
  let inn_low = -1
  meas tran inp_low min v(inp) from=4340n to=4400n > /dev/null
  meas tran inn_low min v(inn) from=4340n to=4400n > /dev/null
  if inp_low < 0 or inn_low < 0
    echo error: kickback not measured
  end
  let kick_mv = 1e3*($common - inp_low)
  if inn_low < inp_low
    let kick_mv = 1e3*($common - inn_low)
  end
  print kick_mv
end
.endc
.end
