* Three-level bottom-plate drivers

* logic inverter
.subckt drivers_inv out in vdd vss
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic, drives two gates
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice n for a balanced trip point
.ends

* two-input NOR
.subckt drivers_nor out a b vdd vss
xna out a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic
xnb out b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum logic
xpa out a mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series stack, speed is not critical
xpb mid b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series stack, speed is not critical
.ends

* hold gating, out = in and not hold
.subckt drivers_gate out in hold vdd vss
xinv in_b in vdd vss drivers_inv
xnor out in_b hold vdd vss drivers_nor
.ends

* three-level bottom-plate driver, up to vrefp, dn to vrefn, neither to vcm
.subckt drivers_drive out up dn vrefp vrefn vcm vdd vss
xinv_up up_b up vdd vss drivers_inv
xnor mid_on up dn vdd vss drivers_nor
xinv_mid mid_off mid_on vdd vss drivers_inv
xpref out up_b vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 16 Cu settles in a few ns, junction kept small
xnref out dn vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; full gate drive at 0.2 V, minimum is enough
xnmid out mid_on vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; vcm gate, under 110 kOhm at 0.6 V in slow_cold
xpmid out mid_off vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; vcm gate, p side carries most of 0.6 V
.ends

.subckt drivers bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 nhold vrefp vrefn vcm vdd vss

* bottom-plate drivers, p side
xdp9 bp9 hi9 lo9 vrefp vrefn vcm vdd vss drivers_drive
xdp8 bp8 hi8 lo8 vrefp vrefn vcm vdd vss drivers_drive
xdp7 bp7 hi7 lo7 vrefp vrefn vcm vdd vss drivers_drive
xdp6 bp6 hi6 lo6 vrefp vrefn vcm vdd vss drivers_drive
xdp5 bp5 hi5 lo5 vrefp vrefn vcm vdd vss drivers_drive
xdp4 bp4 hi4 lo4 vrefp vrefn vcm vdd vss drivers_drive
xdp3 bp3 hi3 lo3 vrefp vrefn vcm vdd vss drivers_drive
xdp2 bp2 hi2 lo2 vrefp vrefn vcm vdd vss drivers_drive
xdp1 bp1 hi1 lo1 vrefp vrefn vcm vdd vss drivers_drive
xdp0 bp0 hi0 lo0 vrefp vrefn vcm vdd vss drivers_drive

* hold gating of the single-sided calibration moves
xgu6 lo6_n lo6 nhold vdd vss drivers_gate
xgd6 hi6_n hi6 nhold vdd vss drivers_gate
xgu5 lo5_n lo5 nhold vdd vss drivers_gate
xgd5 hi5_n hi5 nhold vdd vss drivers_gate
xgu1 lo1_n lo1 nhold vdd vss drivers_gate
xgd1 hi1_n hi1 nhold vdd vss drivers_gate

* bottom-plate drivers, n side mirrored
xdn9 bn9 lo9 hi9 vrefp vrefn vcm vdd vss drivers_drive
xdn8 bn8 lo8 hi8 vrefp vrefn vcm vdd vss drivers_drive
xdn7 bn7 lo7 hi7 vrefp vrefn vcm vdd vss drivers_drive
xdn6 bn6 lo6_n hi6_n vrefp vrefn vcm vdd vss drivers_drive
xdn5 bn5 lo5_n hi5_n vrefp vrefn vcm vdd vss drivers_drive
xdn4 bn4 lo4 hi4 vrefp vrefn vcm vdd vss drivers_drive
xdn3 bn3 lo3 hi3 vrefp vrefn vcm vdd vss drivers_drive
xdn2 bn2 lo2 hi2 vrefp vrefn vcm vdd vss drivers_drive
xdn1 bn1 lo1_n hi1_n vrefp vrefn vcm vdd vss drivers_drive
xdn0 bn0 lo0 hi0 vrefp vrefn vcm vdd vss drivers_drive
.ends
