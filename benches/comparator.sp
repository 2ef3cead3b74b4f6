Comparator bench: input-referred noise and offset
.param vid=0
.param vhold={vdd-0.25}
.csparam vsupply={vdd}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst rst_n 0 pwl(0 0 400n 0 405n {vdd})

* top plates charged from vcm
Vsrcp srcp 0 {vcm+vid/2}
Vsrcn srcn 0 {vcm-vid/2}
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k
Ctopp inp 0 0.5p
Ctopn inn 0 0.5p

* clock, evaluating in the low half of the system clock
Vclk clksrc 0 pulse(0 {vdd} 868n 5n 5n 863.05n 1736.1n)
Rclk clksrc clk 100

* comparator under test with its loads
Xdut inp inn clk rst_n outp outn vdd vss comparator
Xbufp bufp outp vdd vss sg13g2_buf_1
Xbufn bufn outn vdd vss sg13g2_buf_1

* noise copy frozen in integration
* The clock is held high and the integration nodes are held half a threshold below vdd, so the input
* pair, tail and latch sit at their integration-phase bias. The difference of the two hold currents is
* what the integration capacitors collect, and .noise refers it to the differential input.
Vddn vddn 0 {vdd}
Vnclk nclk 0 {vdd}
Vncm ncm 0 {vcm}
Vnin ninp ncm dc 0 ac 1
Enin ninn ncm ninp ncm -1
Vholdp nhold xnoise.intp 0
Vholdn nhold xnoise.intn 0
Vhold nhold 0 {vhold}
Bnout nout 0 V=(i(Vholdp)-i(Vholdn))
Xnoise ninp ninn nclk vddn noutp noutn vddn vss comparator

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(xdut.latp) v(xdut.latn)

* measure the integration time
tran 0.2n 1.4u 0 1n
let finish = time[length(time)-1]
if finish < 1.399e-6
  echo error: transient stopped before the integration time was found
  quit 1
end
let tint = -1
let tintn = -1
meas tran tint trig v(clk) val={vsupply/2} rise=1 targ v(xdut.latp) val={0.95*vsupply} fall=1 > /dev/null
meas tran tintn trig v(clk) val={vsupply/2} rise=1 targ v(xdut.latn) val={0.95*vsupply} fall=1 > /dev/null
if tint < 0 or tintn < 0
  echo error: integration time not found
  quit 1
end
if tintn < tint
  let tint = tintn
end
set window = "$&tint"
echo integration window $window s

* weight the input noise with the integration window
* An integration over the window T passes noise with the weight sinc(pi f T)^2, which is a noise
* bandwidth of 1/(2T) for white noise. T runs from the clock edge until a latch node has left vdd by 5%.
* Vnin drives half the differential input, so its referred density is doubled.
save all
noise v(nout) vnin dec 20 1k 100G
setplot noise1
let x = pi*frequency*$window
let window = (sin(x)/x)^2
let density = (2*inoise_spectrum)^2*window
let total = integ(density)
let noise_mv = 1e3*sqrt(total[length(total)-1])
print noise_mv

* find the trip point by bisection, to 10 uV in 13 steps
* Every comparison starts from a fresh operating point with the latch reset, so no decision
* carries memory into the next one. Steps are capped at 0.1 ns, because near the trip point the
* latch edges otherwise stop the run with "timestep too small" at ss with bcs passives. A run
* that stops early would leave its last point to be read as a decision, so it ends the deck.
save v(outp)
set low = -40e-3
set high = 40e-3
set count = 0
while $count < 13
  let mid = ($low + $high)/2
  set middle = "$&mid"
  alterparam vid = $middle
  reset
  tran 0.5n 1.3u 0 0.1n
  let finish = time[length(time)-1]
  if finish < 1.299e-6
    echo error: transient stopped at vid $middle
    quit 1
  end
  let decision = v(outp)[length(v(outp))-1]/vsupply
  if decision > 0.8
    set high = $middle
  else
    if decision < 0.2
      set low = $middle
    else
      echo error: no logic level at vid $middle
      quit 1
    end
  end
  let next = $count + 1
  set count = "$&next"
  echo step $count trip point between $low and $high V
end
let trip = ($low + $high)/2
if abs(trip) > 39e-3
  echo error: trip point outside the search range
  quit 1
end
let offset_mv = 1e3*trip
print offset_mv
.endc
.end
