* SAR ADC analog top

.subckt sar_adc vinp vinn vrefp vrefn vcm rst_n cmp
+ c_s_outer c_s_inner c_clk_cmp c_rst_hi c_rst_lo c_rst_cm c_t3 c_t2 c_t1 c_t0
+ c_hi9 c_hi8 c_hi7 c_hi6 c_hi5 c_hi4 c_hi3 c_hi2 c_hi1 c_hi0
+ c_lo9 c_lo8 c_lo7 c_lo6 c_lo5 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_nhold vdd vss

* controller output drivers
xb_s_outer s_outer c_s_outer vdd vss sg13g2_buf_1
xb_s_inner s_inner c_s_inner vdd vss sg13g2_buf_1
xb_clk_cmp clk_cmp c_clk_cmp vdd vss sg13g2_buf_1
xb_rst_hi rst_hi c_rst_hi vdd vss sg13g2_buf_1
xb_rst_lo rst_lo c_rst_lo vdd vss sg13g2_buf_1
xb_rst_cm rst_cm c_rst_cm vdd vss sg13g2_buf_1
xb_t3 t3 c_t3 vdd vss sg13g2_buf_1
xb_t2 t2 c_t2 vdd vss sg13g2_buf_1
xb_t1 t1 c_t1 vdd vss sg13g2_buf_1
xb_t0 t0 c_t0 vdd vss sg13g2_buf_1
xb_hi9 hi9 c_hi9 vdd vss sg13g2_buf_1
xb_hi8 hi8 c_hi8 vdd vss sg13g2_buf_1
xb_hi7 hi7 c_hi7 vdd vss sg13g2_buf_1
xb_hi6 hi6 c_hi6 vdd vss sg13g2_buf_1
xb_hi5 hi5 c_hi5 vdd vss sg13g2_buf_1
xb_hi4 hi4 c_hi4 vdd vss sg13g2_buf_1
xb_hi3 hi3 c_hi3 vdd vss sg13g2_buf_1
xb_hi2 hi2 c_hi2 vdd vss sg13g2_buf_1
xb_hi1 hi1 c_hi1 vdd vss sg13g2_buf_1
xb_hi0 hi0 c_hi0 vdd vss sg13g2_buf_1
xb_lo9 lo9 c_lo9 vdd vss sg13g2_buf_1
xb_lo8 lo8 c_lo8 vdd vss sg13g2_buf_1
xb_lo7 lo7 c_lo7 vdd vss sg13g2_buf_1
xb_lo6 lo6 c_lo6 vdd vss sg13g2_buf_1
xb_lo5 lo5 c_lo5 vdd vss sg13g2_buf_1
xb_lo4 lo4 c_lo4 vdd vss sg13g2_buf_1
xb_lo3 lo3 c_lo3 vdd vss sg13g2_buf_1
xb_lo2 lo2 c_lo2 vdd vss sg13g2_buf_1
xb_lo1 lo1 c_lo1 vdd vss sg13g2_buf_1
xb_lo0 lo0 c_lo0 vdd vss sg13g2_buf_1
xb_nhold nhold c_nhold vdd vss sg13g2_buf_1

* estimated wire loads of the control routing, about 20 um each
cw_s_outer s_outer vss 3f
cw_s_inner s_inner vss 3f
cw_clk_cmp clk_cmp vss 3f

* blocks
xsampler vinp vinn topp topn s_outer s_inner vcm vdd vss sampler
xdrivers bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 nhold vrefp vrefn vcm vdd vss drivers
xcdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ rst_hi rst_lo rst_cm t3 t2 t1 t0 vrefp vrefn vcm vdd vss cdac
xcomp topp topn clk_cmp rst_n outp outn vdd vss comparator

* estimated wire loads of the top plates between the blocks
cw_topp topp vss 2f
cw_topn topn vss 2f

* estimated wire loads of the bottom-plate lines from the drivers to the array's bottom edge
cw_bp9 bp9 vss 3f
cw_bp8 bp8 vss 2f
cw_bp7 bp7 vss 1f
cw_bp6 bp6 vss 0.5f
cw_bp5 bp5 vss 0.5f
cw_bp4 bp4 vss 0.5f
cw_bp3 bp3 vss 0.5f
cw_bp2 bp2 vss 0.5f
cw_bp1 bp1 vss 0.5f
cw_bp0 bp0 vss 0.5f
cw_bn9 bn9 vss 3f
cw_bn8 bn8 vss 2f
cw_bn7 bn7 vss 1f
cw_bn6 bn6 vss 0.5f
cw_bn5 bn5 vss 0.5f
cw_bn4 bn4 vss 0.5f
cw_bn3 bn3 vss 0.5f
cw_bn2 bn2 vss 0.5f
cw_bn1 bn1 vss 0.5f
cw_bn0 bn0 vss 0.5f

* decision towards the controller, with a matched dummy load on outn
xb_cmp cmp outp vdd vss sg13g2_buf_1
xb_cmp_dummy cmp_dummy outn vdd vss sg13g2_buf_1
.ends
