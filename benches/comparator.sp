Comparator bench: input-referred noise, offset and offset under supply ripple
.param vid=0
.param vhold={vdd-0.25}
.param tedge=50n
.param tripple=1
.param level_before=0
.param level_after=0
.param ripple_read=0
.csparam vsupply={vdd}
.csparam reading_ripple={ripple_read}

* supply through its package and wiring resistance, with one ripple edge at tripple
Vsup vdd_s 0 pwl(0 {vdd+level_before} {tripple} {vdd+level_before} {tripple+5n} {vdd+level_after})
Rdd vdd_s vdd 0.5
Vss vss 0 0
Vrst rst_n 0 pwl(0 0 10n 0 15n {vdd})

* top plates charged from vcm
Vsrcp srcp 0 {vcm+vid/2}
Vsrcn srcn 0 {vcm-vid/2}
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k
Ctopp inp 0 0.5p
Ctopn inn 0 0.5p

* comparator clock from the controller through its output buffer, as in the converter
Vclk clksrc 0 pwl(0 0 {tedge} 0 {tedge+1n} {vdd})
Xbclk clk clksrc vdd vss sg13g2_buf_1
Cwclk clk vss 3f

* comparator under test with its loads
Xdut inp inn clk rst_n outp outn vdd vss comparator
Xbufp bufp outp vdd vss sg13g2_buf_1
Xbufn bufn outn vdd vss sg13g2_buf_1

* noise copy frozen in integration, in the circuit for the noise analysis only
* The control section sets noise_copy to 0 after the noise analysis, and every later transient starts with a reset,
* which drops the copy's 51 devices from the offset searches.
.param noise_copy = 1
.if (noise_copy == 1)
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
* The done latch is held high as well, because it has two states when the clock is held high.
Vnhold xnoise.hold 0 {vdd}
.endif

.control
set num_threads=1
save v(clk) v(outp) v(xdut.latp) v(xdut.latn)
let tedge = 50e-9
let tafter = 80e-9

* measure the integration time
let tstop = tedge + tafter
tran 0.1n $&tstop 0 0.1n
let finish = time[length(time)-1]
if finish < tstop - 1e-12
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
setplot const
alterparam noise_copy = 0
save v(outp) v(xdut.latp) v(xdut.latn)

* trip point without ripple, by bisection to 10 uV in 12 steps from +-40 mV, then with ripple in 5 steps
* from +-1.25 mV about it, which is 1.6 times the ripple shift allowed
* The ripple phases run only with ripple_read set, because each costs a lead-in at 0.1 ns steps and the
* ripple row reads them on the mismatch samples alone.
* Every comparison starts from a fresh operating point with the outputs reset, and ends 80 ns after the
* clock edge. Steps are capped at 0.1 ns, because near the trip point the latch edges otherwise stop the
* run with "timestep too small" at ss with bcs passives. A comparison counts only when a latch node
* fell, so a missed decision stops the deck. A latch node may ring below vss as the comparator resets itself,
* so a node that was not measured reads 99 V, not a negative level.
let ripple = 0.015
let period = 1e-6
let offsets = vector(7)
let m = 0

* ripple phases at the clock edge, the centres of six equal parts of the period, none near a supply edge
foreach phase none 0.0833333 0.25 0.4166667 0.5833333 0.75 0.9166667
  if m = 1 and reading_ripple = 0
    break
  end
  if m = 0
    set low = -40e-3
    set high = 40e-3
    let steps = 12
    alterparam tedge = 50n
    alterparam tripple = 1
  else
    * The supply steps to its level at the clock edge, a time before the edge set by the phase, from
    * the other level. Phases under one half meet the high level at the edge.
    let lag = $phase*period
    let after = ripple
    if $phase > 0.5
      let lag = ($phase - 0.5)*period
      let after = -ripple
    end
    let before = -after
    let edge = 20e-9 + lag
    alterparam tripple = 20n
    alterparam tedge = $&edge
    alterparam level_before = $&before
    alterparam level_after = $&after
    let low_start = offsets[0] - 1.25e-3
    let high_start = offsets[0] + 1.25e-3
    set low = "$&low_start"
    set high = "$&high_start"
    let steps = 5
    let tedge = edge
  end
  let tstop = tedge + tafter
  let count = 0
  while count < steps
    let mid = ($low + $high)/2
    set middle = "$&mid"
    alterparam vid = $middle
    reset
    tran 0.5n $&tstop 0 0.1n
    let finish = time[length(time)-1]
    if finish < tstop - 1e-12
      echo error: transient stopped at vid $middle, ripple phase $phase
      quit 1
    end
    let latch_low = 99
    meas tran latch_low min v(xdut.latp) from=$&tedge to=$&tstop > /dev/null
    let latch_low_n = 99
    meas tran latch_low_n min v(xdut.latn) from=$&tedge to=$&tstop > /dev/null
    if latch_low_n < latch_low
      let latch_low = latch_low_n
    end
    if latch_low > 0.5*vsupply
      echo error: no decision at vid $middle, ripple phase $phase
      quit 1
    end
    let decision = v(outp)[length(time)-1]/vsupply
    if decision > 0.8
      set high = $middle
    else
      if decision < 0.2
        set low = $middle
      else
        echo error: no logic level at vid $middle, ripple phase $phase
        quit 1
      end
    end
    let count = count + 1
  end
  let trip = ($low + $high)/2
  let offsets[m] = trip
  set trip = "$&trip"
  echo ripple phase $phase trip point $trip V
  if m = 0
    if abs(trip) > 39e-3
      echo error: trip point outside the search range
      quit 1
    end
  else
    if abs(trip - offsets[0]) > 1.2e-3
      echo error: trip point with ripple outside the search range
      quit 1
    end
  end
  let m = m + 1
end

* offset, and its shift under ripple as the mean over the six phases
let offset_mv = 1e3*offsets[0]
print offset_mv
if reading_ripple > 0
  let ripple_mean = mean(offsets[1,6])
  let ripple_shift_mv = 1e3*(ripple_mean - offsets[0])
  print ripple_shift_mv
end
.endc
.end
