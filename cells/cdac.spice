* Split capacitor DAC with trimmed bridge

* logic inverter
.subckt cdac_inv out in vdd vss
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic, drives two gates
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice n for a balanced trip point
.ends

.subckt cdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ rst_hi rst_lo rst_cm t3 t2 t1 t0 vrefp vrefn vcm vdd vss

* p array, MSB side on topp
xcp9_0 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_1 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_2 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_3 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_4 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_5 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_6 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_7 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_8 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_9 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_10 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_11 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_12 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_13 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_14 topp bp9 cap_cmim w=3.1u l=3.1u
xcp9_15 topp bp9 cap_cmim w=3.1u l=3.1u
xcp8_0 topp bp8 cap_cmim w=3.1u l=3.1u
xcp8_1 topp bp8 cap_cmim w=3.1u l=3.1u
xcp8_2 topp bp8 cap_cmim w=3.1u l=3.1u
xcp8_3 topp bp8 cap_cmim w=3.1u l=3.1u
xcp8_4 topp bp8 cap_cmim w=3.1u l=3.1u
xcp8_5 topp bp8 cap_cmim w=3.1u l=3.1u
xcp8_6 topp bp8 cap_cmim w=3.1u l=3.1u
xcp8_7 topp bp8 cap_cmim w=3.1u l=3.1u
xcp7_0 topp bp7 cap_cmim w=3.1u l=3.1u
xcp7_1 topp bp7 cap_cmim w=3.1u l=3.1u
xcp7_2 topp bp7 cap_cmim w=3.1u l=3.1u
xcp7_3 topp bp7 cap_cmim w=3.1u l=3.1u
xcp6_0 topp bp6 cap_cmim w=3.1u l=3.1u
xcp6_1 topp bp6 cap_cmim w=3.1u l=3.1u
xcp5_0 topp bp5 cap_cmim w=3.1u l=3.1u

* p array, LSB side on lsbp (capacitor 0 is the calibration dummy)
xcp4_0 lsbp bp4 cap_cmim w=3.1u l=3.1u
xcp4_1 lsbp bp4 cap_cmim w=3.1u l=3.1u
xcp4_2 lsbp bp4 cap_cmim w=3.1u l=3.1u
xcp4_3 lsbp bp4 cap_cmim w=3.1u l=3.1u
xcp4_4 lsbp bp4 cap_cmim w=3.1u l=3.1u
xcp4_5 lsbp bp4 cap_cmim w=3.1u l=3.1u
xcp4_6 lsbp bp4 cap_cmim w=3.1u l=3.1u
xcp4_7 lsbp bp4 cap_cmim w=3.1u l=3.1u
xcp3_0 lsbp bp3 cap_cmim w=3.1u l=3.1u
xcp3_1 lsbp bp3 cap_cmim w=3.1u l=3.1u
xcp3_2 lsbp bp3 cap_cmim w=3.1u l=3.1u
xcp3_3 lsbp bp3 cap_cmim w=3.1u l=3.1u
xcp2_0 lsbp bp2 cap_cmim w=3.1u l=3.1u
xcp2_1 lsbp bp2 cap_cmim w=3.1u l=3.1u
xcp1_0 lsbp bp1 cap_cmim w=3.1u l=3.1u
xcp0_0 lsbp bp0 cap_cmim w=3.1u l=3.1u

* p bridge
xcbp topp lsbp cap_cmim w=3.95u l=3.95u ; sized for zero bridge error at trim code 8 on the extracted array

* p trim load, Ct about 0.75 Cu a unit
* The gate sits on the lsbp side and an idle unit is parked at vcm behind it, so no junction
* is forward biased when lsbp swings and the operating point is defined.
xctp3_0 ttp3 vss cap_cmim w=2.7u l=2.7u
xctp3_1 ttp3 vss cap_cmim w=2.7u l=2.7u
xctp3_2 ttp3 vss cap_cmim w=2.7u l=2.7u
xctp3_3 ttp3 vss cap_cmim w=2.7u l=2.7u
xctp3_4 ttp3 vss cap_cmim w=2.7u l=2.7u
xctp3_5 ttp3 vss cap_cmim w=2.7u l=2.7u
xctp3_6 ttp3 vss cap_cmim w=2.7u l=2.7u
xctp3_7 ttp3 vss cap_cmim w=2.7u l=2.7u
xtnp3 ttp3 t3 lsbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, every junction adds to the LSB side
xtpp3 ttp3 t3_b lsbp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; passes the upper half of the LSB-side range
xtkp3 ttp3 t3_b vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; parks an idle unit at vcm, slow is fine
xctp2_0 ttp2 vss cap_cmim w=2.7u l=2.7u
xctp2_1 ttp2 vss cap_cmim w=2.7u l=2.7u
xctp2_2 ttp2 vss cap_cmim w=2.7u l=2.7u
xctp2_3 ttp2 vss cap_cmim w=2.7u l=2.7u
xtnp2 ttp2 t2 lsbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, every junction adds to the LSB side
xtpp2 ttp2 t2_b lsbp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; passes the upper half of the LSB-side range
xtkp2 ttp2 t2_b vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; parks an idle unit at vcm, slow is fine
xctp1_0 ttp1 vss cap_cmim w=2.7u l=2.7u
xctp1_1 ttp1 vss cap_cmim w=2.7u l=2.7u
xtnp1 ttp1 t1 lsbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, every junction adds to the LSB side
xtpp1 ttp1 t1_b lsbp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; passes the upper half of the LSB-side range
xtkp1 ttp1 t1_b vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; parks an idle unit at vcm, slow is fine
xctp0_0 ttp0 vss cap_cmim w=2.7u l=2.7u
xtnp0 ttp0 t0 lsbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, every junction adds to the LSB side
xtpp0 ttp0 t0_b lsbp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; passes the upper half of the LSB-side range
xtkp0 ttp0 t0_b vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; parks an idle unit at vcm, slow is fine

* n array, MSB side on topn
xcn9_0 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_1 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_2 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_3 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_4 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_5 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_6 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_7 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_8 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_9 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_10 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_11 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_12 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_13 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_14 topn bn9 cap_cmim w=3.1u l=3.1u
xcn9_15 topn bn9 cap_cmim w=3.1u l=3.1u
xcn8_0 topn bn8 cap_cmim w=3.1u l=3.1u
xcn8_1 topn bn8 cap_cmim w=3.1u l=3.1u
xcn8_2 topn bn8 cap_cmim w=3.1u l=3.1u
xcn8_3 topn bn8 cap_cmim w=3.1u l=3.1u
xcn8_4 topn bn8 cap_cmim w=3.1u l=3.1u
xcn8_5 topn bn8 cap_cmim w=3.1u l=3.1u
xcn8_6 topn bn8 cap_cmim w=3.1u l=3.1u
xcn8_7 topn bn8 cap_cmim w=3.1u l=3.1u
xcn7_0 topn bn7 cap_cmim w=3.1u l=3.1u
xcn7_1 topn bn7 cap_cmim w=3.1u l=3.1u
xcn7_2 topn bn7 cap_cmim w=3.1u l=3.1u
xcn7_3 topn bn7 cap_cmim w=3.1u l=3.1u
xcn6_0 topn bn6 cap_cmim w=3.1u l=3.1u
xcn6_1 topn bn6 cap_cmim w=3.1u l=3.1u
xcn5_0 topn bn5 cap_cmim w=3.1u l=3.1u

* n array, LSB side on lsbn (capacitor 0 is the calibration dummy)
xcn4_0 lsbn bn4 cap_cmim w=3.1u l=3.1u
xcn4_1 lsbn bn4 cap_cmim w=3.1u l=3.1u
xcn4_2 lsbn bn4 cap_cmim w=3.1u l=3.1u
xcn4_3 lsbn bn4 cap_cmim w=3.1u l=3.1u
xcn4_4 lsbn bn4 cap_cmim w=3.1u l=3.1u
xcn4_5 lsbn bn4 cap_cmim w=3.1u l=3.1u
xcn4_6 lsbn bn4 cap_cmim w=3.1u l=3.1u
xcn4_7 lsbn bn4 cap_cmim w=3.1u l=3.1u
xcn3_0 lsbn bn3 cap_cmim w=3.1u l=3.1u
xcn3_1 lsbn bn3 cap_cmim w=3.1u l=3.1u
xcn3_2 lsbn bn3 cap_cmim w=3.1u l=3.1u
xcn3_3 lsbn bn3 cap_cmim w=3.1u l=3.1u
xcn2_0 lsbn bn2 cap_cmim w=3.1u l=3.1u
xcn2_1 lsbn bn2 cap_cmim w=3.1u l=3.1u
xcn1_0 lsbn bn1 cap_cmim w=3.1u l=3.1u
xcn0_0 lsbn bn0 cap_cmim w=3.1u l=3.1u

* n bridge
xcbn topn lsbn cap_cmim w=3.95u l=3.95u ; sized for zero bridge error at trim code 8 on the extracted array

* n trim load, Ct about 0.75 Cu a unit
* The gate sits on the lsbn side and an idle unit is parked at vcm behind it, so no junction
* is forward biased when lsbn swings and the operating point is defined.
xctn3_0 ttn3 vss cap_cmim w=2.7u l=2.7u
xctn3_1 ttn3 vss cap_cmim w=2.7u l=2.7u
xctn3_2 ttn3 vss cap_cmim w=2.7u l=2.7u
xctn3_3 ttn3 vss cap_cmim w=2.7u l=2.7u
xctn3_4 ttn3 vss cap_cmim w=2.7u l=2.7u
xctn3_5 ttn3 vss cap_cmim w=2.7u l=2.7u
xctn3_6 ttn3 vss cap_cmim w=2.7u l=2.7u
xctn3_7 ttn3 vss cap_cmim w=2.7u l=2.7u
xtnn3 ttn3 t3 lsbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, every junction adds to the LSB side
xtpn3 ttn3 t3_b lsbn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; passes the upper half of the LSB-side range
xtkn3 ttn3 t3_b vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; parks an idle unit at vcm, slow is fine
xctn2_0 ttn2 vss cap_cmim w=2.7u l=2.7u
xctn2_1 ttn2 vss cap_cmim w=2.7u l=2.7u
xctn2_2 ttn2 vss cap_cmim w=2.7u l=2.7u
xctn2_3 ttn2 vss cap_cmim w=2.7u l=2.7u
xtnn2 ttn2 t2 lsbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, every junction adds to the LSB side
xtpn2 ttn2 t2_b lsbn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; passes the upper half of the LSB-side range
xtkn2 ttn2 t2_b vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; parks an idle unit at vcm, slow is fine
xctn1_0 ttn1 vss cap_cmim w=2.7u l=2.7u
xctn1_1 ttn1 vss cap_cmim w=2.7u l=2.7u
xtnn1 ttn1 t1 lsbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, every junction adds to the LSB side
xtpn1 ttn1 t1_b lsbn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; passes the upper half of the LSB-side range
xtkn1 ttn1 t1_b vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; parks an idle unit at vcm, slow is fine
xctn0_0 ttn0 vss cap_cmim w=2.7u l=2.7u
xtnn0 ttn0 t0 lsbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, every junction adds to the LSB side
xtpn0 ttn0 t0_b lsbn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; passes the upper half of the LSB-side range
xtkn0 ttn0 t0_b vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; parks an idle unit at vcm, slow is fine

* trim complements
xinv_t3 t3_b t3 vdd vss cdac_inv
xinv_t2 t2_b t2 vdd vss cdac_inv
xinv_t1 t1_b t1 vdd vss cdac_inv
xinv_t0 t0_b t0 vdd vss cdac_inv

* LSB-side node reset
xinv_hi rst_hi_b rst_hi vdd vss cdac_inv
xinv_lo rst_lo_b rst_lo vdd vss cdac_inv
xinv_cm rst_cm_b rst_cm vdd vss cdac_inv
xrph lsbp rst_hi_b vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, every junction adds to the LSB side
xrpl lsbp rst_lo vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xrpcn lsbp rst_cm vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xrpcp lsbp rst_cm_b vcm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; p side of the vcm gate carries 0.6 V
xrnh lsbn rst_hi vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xrnl lsbn rst_lo_b vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xrncn lsbn rst_cm vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xrncp lsbn rst_cm_b vcm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; p side of the vcm gate carries 0.6 V

.ends
