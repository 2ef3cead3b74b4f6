* SAR controller d_cosim smoke test

* clock, reset released at 4 periods
vclk clk_a 0 pulse(0 1.2 0.8680u 5n 5n 0.8630u 1.7361u)
vrst rstn_a 0 pwl(0 0 6.9444u 0 6.9494u 1.2)
* Hold cmp high for D5 and D6 of pass 1A, which moves trim from 8 to 5, and for D9 and D7 of the
* first conversion, which gives data 640.
vcmp cmp_a 0 pwl(0 0 24.7394u 0 24.7444u 1.2 27.3436u 1.2 27.3486u 0 90.7112u 0 90.7162u 1.2
+ 91.5793u 1.2 91.5843u 0 94.1834u 0 94.1884u 1.2 95.0515u 1.2 95.0565u 0)

* controller, its library path relative to the project root
abridge [cmp_a rstn_a clk_a] [cmp_d rstn_d clk_d] adc
adut [cmp_d rstn_d clk_d] [dst15 dst14 dst13 dst12 dst11 dst10 dst9 dst8 dst7 dst6 dst5 dst4 dst3
+ dst2 dst1 dst0 ddr30 ddr29 ddr28 ddr27 ddr26 ddr25 ddr24 ddr23 ddr22 ddr21 ddr20 ddr19 ddr18 ddr17
+ ddr16 ddr15 ddr14 ddr13 ddr12 ddr11 ddr10 ddr9 ddr8 ddr7 ddr6 ddr5 ddr4 ddr3 ddr2 ddr1 ddr0] ctrl
adac [dst15 dst14 dst13 dst12 dst11 dst10 dst9 dst8 dst7 dst6 dst5 dst4 dst3 dst2 dst1 dst0 ddr30
+ ddr29 ddr28 ddr27 ddr26 ddr25 ddr24 ddr23 ddr22 ddr21 ddr20 ddr19 ddr18 ddr17 ddr16 ddr15 ddr14
+ ddr13 ddr12 ddr11 ddr10 ddr9 ddr8 ddr7 ddr6 ddr5 ddr4 ddr3 ddr2 ddr1 ddr0] [st15 st14 st13 st12
+ st11 st10 st9 st8 st7 st6 st5 st4 st3 st2 st1 st0 dr30 dr29 dr28 dr27 dr26 dr25 dr24 dr23 dr22
+ dr21 dr20 dr19 dr18 dr17 dr16 dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1
+ dr0] dac
.model adc adc_bridge(in_low=0.3 in_high=0.9 rise_delay=1n fall_delay=1n)
.model dac dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model ctrl d_cosim simulation="build/cosim/sar_controller_cosim.so"

.options noinit

.control
set num_threads=1
tran 20n 130.2075u 0 20n

* count periods from the first edge that samples rst_n high to cal_done
let cal_time = 0
meas tran cal_time when v(st11)=0.5 rise=1
let cal_clocks = cal_time / 1.7361u - 4.5
echo cal_done after $&cal_clocks clocks
set cal_ok = 0
if abs(cal_clocks - 45) < 0.1
  set cal_ok = 1
end

* decode the fields
let ctl = v(dr0) + 2*v(dr1) + 4*v(dr2) + 8*v(dr3) + 16*v(dr4) + 32*v(dr5) + 64*v(dr30)
let hi = 512*v(dr19) + 256*v(dr18) + 128*v(dr17) + 64*v(dr16) + 32*v(dr15) + 16*v(dr14) + 8*v(dr13) + 4*v(dr12) + 2*v(dr11) + 1*v(dr10)
let lo = 512*v(dr29) + 256*v(dr28) + 128*v(dr27) + 64*v(dr26) + 32*v(dr25) + 16*v(dr24) + 8*v(dr23) + 4*v(dr22) + 2*v(dr21) + 1*v(dr20)
let trim_st = 8*v(st15) + 4*v(st14) + 2*v(st13) + v(st12)
let trim_dr = 8*v(dr9) + 4*v(dr8) + 2*v(dr7) + v(dr6)
let flags = v(st10) + 2*v(st11)
let data = 512*v(st9) + 256*v(st8) + 128*v(st7) + 64*v(st6) + 32*v(st5) + 16*v(st4) + 8*v(st3) + 4*v(st2) + 2*v(st1) + 1*v(st0)
* sample every field at every check time
linearize ctl hi lo trim_st trim_dr flags data

* check times in clock periods and the expected fields, 9999 where not checked
let period = 1.7361u
compose at values 3.75 6.75 7.75 8.75 9.25 9.75 10.75 14.75 15.75 16.75 19.75 26.75 49.25 49.75 51.75 52.25 52.75 53.75 54.75 61.75 62.75 73.75
compose want_ctl values 35 10 0 0 4 64 64 64 64 18 64 10 0 35 0 4 0 0 0 35 35 9999
compose want_hi values 0 31 31 0 0 64 96 124 124 32 64 31 0 0 0 9999 0 256 256 0 0 9999
compose want_lo values 0 32 32 0 0 0 0 1 3 31 0 32 0 0 0 9999 512 512 640 0 0 9999
compose want_trim_st values 8 8 9999 9999 9999 9999 9999 9999 9999 8 9999 5 5 5 9999 9999 9999 9999 9999 5 9999 5
compose want_trim_dr values 8 8 9999 9999 9999 9999 9999 9999 9999 8 9999 5 5 5 9999 9999 9999 9999 9999 5 9999 5
compose want_flags values 0 0 9999 9999 9999 9999 9999 9999 9999 9999 9999 0 0 2 9999 9999 9999 9999 9999 3 2 3
compose want_data values 0 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 0 9999 9999 9999 9999 9999 640 640 0

* compare
let passed = $cal_ok
let failed = 1 - $cal_ok
let i = 0
while i < length(at)
  let clock = at[i]
  let k = floor(clock * period / 20n + 0.5)
  foreach field ctl hi lo trim_st trim_dr flags data
    let want = want_$field
    let got = $field
    let expected = want[i]
    let value = got[k]
    if expected < 9999
      if abs(value - expected) < 0.25
        let passed = passed + 1
      else
        let failed = failed + 1
        echo FAIL $field at $&clock clocks: $&value where $&expected was expected
      end
    end
  end
  echo checked $&clock clocks
  let i = i + 1
end
echo "$&passed passed, $&failed failed"
if failed > 0
  quit 1
end
quit 0
.endc

.end
