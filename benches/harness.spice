* Bench harness: references, clock, reset, controller and converter

.param tclk = {1 / 576k}
.param trel = {2.25 * tclk}

* cal_done rises at clock edge ncal, 45 clocks after the first edge that sees rst_n high
.param ncal = 47
.param tcal = {(ncal + 0.5) * tclk}

* supply through its package and wiring resistance
rdd vdd_s vdd 0.5

* references and common mode through their source impedances, ramped up with the supply
vrefp vrefp_s 0 pwl(0 0 1u {vrefp})
vrefn vrefn_s 0 pwl(0 0 1u {vrefn})
vvcm vcm_s 0 pwl(0 0 1u {vcm})
rrefp vrefp_s vrefp 1k
rrefn vrefn_s vrefn 1k
rvcm vcm_s vcm 1k

* differential input through 1 kOhm a side
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* clock and reset, first rising edge at half a period
vclk clk_s 0 pulse(0 {vdd} {tclk / 2} 5n 5n {tclk / 2 - 5n} {tclk})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 {trel} 0 {trel + 5n} {vdd})
rrst rst_s rst_n 100

* controller input buffers
xb_clk clk_buf clk vdd 0 sg13g2_buf_1
xb_rst rst_n_buf rst_n vdd 0 sg13g2_buf_1

* controller in Verilator through d_cosim
ato_digital [clk_buf rst_n_buf cmp] [clk_d rst_n_d cmp_d] to_digital
.model to_digital adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1n fall_delay = 1n)
acontroller [cmp_d rst_n_d clk_d] [ trim3_d trim2_d trim1_d trim0_d cal_done_d valid_d data9_d data8_d data7_d
+ data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ c_nhold_d c_lo9_d c_lo8_d c_lo7_d c_lo6_d c_lo5_d
+ c_lo4_d c_lo3_d c_lo2_d c_lo1_d c_lo0_d c_hi9_d c_hi8_d c_hi7_d c_hi6_d c_hi5_d c_hi4_d c_hi3_d c_hi2_d
+ c_hi1_d c_hi0_d c_t3_d c_t2_d c_t1_d c_t0_d c_rst_cm_d c_rst_lo_d c_rst_hi_d c_clk_cmp_d c_s_inner_d
+ c_s_outer_d ] controller
.model controller d_cosim simulation = "$ROOT/build/cosim/sar_controller_cosim.so"
ato_analog [ trim3_d trim2_d trim1_d trim0_d cal_done_d valid_d data9_d data8_d data7_d data6_d data5_d data4_d
+ data3_d data2_d data1_d data0_d c_nhold_d c_lo9_d c_lo8_d c_lo7_d c_lo6_d c_lo5_d c_lo4_d c_lo3_d c_lo2_d
+ c_lo1_d c_lo0_d c_hi9_d c_hi8_d c_hi7_d c_hi6_d c_hi5_d c_hi4_d c_hi3_d c_hi2_d c_hi1_d c_hi0_d c_t3_d c_t2_d
+ c_t1_d c_t0_d c_rst_cm_d c_rst_lo_d c_rst_hi_d c_clk_cmp_d c_s_inner_d c_s_outer_d ] [ trim3 trim2 trim1
+ trim0 cal_done valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 c_nhold c_lo9 c_lo8 c_lo7
+ c_lo6 c_lo5 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_hi9 c_hi8 c_hi7 c_hi6 c_hi5 c_hi4 c_hi3 c_hi2 c_hi1 c_hi0 c_t3
+ c_t2 c_t1 c_t0 c_rst_cm c_rst_lo c_rst_hi c_clk_cmp c_s_inner c_s_outer ] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 2n t_fall = 2n)

* converter
xdut vinp vinn vrefp vrefn vcm rst_n cmp
+ c_s_outer c_s_inner c_clk_cmp c_rst_hi c_rst_lo c_rst_cm c_t3 c_t2 c_t1 c_t0
+ c_hi9 c_hi8 c_hi7 c_hi6 c_hi5 c_hi4 c_hi3 c_hi2 c_hi1 c_hi0
+ c_lo9 c_lo8 c_lo7 c_lo6 c_lo5 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_nhold vdd 0 sar_adc
.include ../cells/sar_adc.spice
