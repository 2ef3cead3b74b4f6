Comparator decision time, power and reset
.param common={vcm}
.param half=0.1m
.csparam vsupply={vdd}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddbuf vddbuf 0 {vdd}
Vrst rst_n 0 pwl(0 0 3600n 0 3605n {vdd})

* top plates charged from the common mode, input sign changing in every precharge
Vsrcp srcp 0 pwl(0 {common+half} 5676n {common+half} 5681n {common-half} 7412n {common-half} 7417n {common+half}
+ 9148n {common+half} 9153n {common-half} 10884n {common-half} 10889n {common+half})
Vsrcn srcn 0 pwl(0 {common-half} 5676n {common-half} 5681n {common+half} 7412n {common+half} 7417n {common-half}
+ 9148n {common-half} 9153n {common+half} 10884n {common+half} 10889n {common-half})
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k
Ctopp inp 0 0.5p
Ctopn inn 0 0.5p

* clock, evaluating in the low half of the system clock
Vclk clksrc 0 pulse(0 {vdd} 868n 5n 5n 863.05n 1736.1n)
Rclk clksrc clk 100

* comparator and its loads
Xdut inp inn clk rst_n outp outn vdd vss comparator
Xbufp bufp outp vddbuf vss sg13g2_buf_1
Xbufn bufn outn vddbuf vss sg13g2_buf_1

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd)
let half = vsupply/2
let slowest = vector(3)
let k = 0
foreach level 0.45 0.6 0.75
  alterparam common = $level
  reset
  echo running at $level V common mode

  * Steps are capped at 0.1 ns, because with steps of up to 2 ns the integration error of the latch
  * edges is as large as the 0.2 mV input and turns some decisions over.
  tran 0.1n 12.3u 0 0.1n

  * check the reset state while rst_n is low
  let outp_reset = -1
  let outn_reset = -1
  meas tran outp_reset max v(outp) from=0 to=3500n > /dev/null
  meas tran outn_reset min v(outn) from=0 to=3500n > /dev/null
  if outp_reset < 0 or outn_reset < 0
    echo error: reset levels not measured
    quit 1
  end
  if outp_reset > 0.1*vsupply or outn_reset < 0.9*vsupply
    echo error: outputs not held while rst_n is low
    quit 1
  end

  * time each decision of a 0.2 mV input from the clock edge
  let d0 = -1
  let d1 = -1
  let d2 = -1
  let d3 = -1
  let d4 = -1
  meas tran d0 trig v(clk) val=$&half rise=3 targ v(outp) val=$&half rise=1 > /dev/null
  meas tran d1 trig v(clk) val=$&half rise=4 targ v(outp) val=$&half fall=1 > /dev/null
  meas tran d2 trig v(clk) val=$&half rise=5 targ v(outp) val=$&half rise=2 > /dev/null
  meas tran d3 trig v(clk) val=$&half rise=6 targ v(outp) val=$&half fall=2 > /dev/null
  meas tran d4 trig v(clk) val=$&half rise=7 targ v(outp) val=$&half rise=3 > /dev/null
  if d0 < 0 or d1 < 0 or d2 < 0 or d3 < 0 or d4 < 0
    echo error: a decision was missed
    quit 1
  end
  let times = 1e9*vector(5)
  let times[0] = 1e9*d0
  let times[1] = 1e9*d1
  let times[2] = 1e9*d2
  let times[3] = 1e9*d3
  let times[4] = 1e9*d4
  let slowest[k] = maximum(times)
  let worst = slowest[k]
  set worst = "$&worst"
  echo slowest decision $worst ns

  * average supply power over four decisions
  let current = 1
  meas tran current avg i(vdd) from=5208.25n to=12152.65n > /dev/null
  if current > 0
    echo error: supply current not measured
    quit 1
  end
  let power = -1e9*current*vsupply
  set power = "$&power"
  echo comparator power $power nW

  * top-plate kickback in the first decision
  let inp_low = -1
  let inn_low = -1
  meas tran inp_low min v(inp) from=4340n to=4400n > /dev/null
  meas tran inn_low min v(inn) from=4340n to=4400n > /dev/null
  if inp_low < 0 or inn_low < 0
    echo error: kickback not measured
    quit 1
  end
  let kick = 1e3*($level - inp_low)
  if inn_low < inp_low
    let kick = 1e3*($level - inn_low)
  end
  set kick = "$&kick"
  echo top-plate kickback $kick mV
  let k = k + 1
end

* slowest decision over the common modes
let decision_ns = maximum(slowest)
print decision_ns
.endc
.end
