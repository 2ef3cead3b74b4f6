* The cells of bench model
* cdac, extracted by Magic
.subckt cdac topp topn bp9 lsbp vss
X1 topp bp9 cap_cmim l=3.1u w=3.1u
X2 topn bp9 cap_cmim l=3.1u w=3.1u
X3 lsbp topp cap_cmim l=4u w=2u
Cw0 topp vss 2f
Cw1 topn vss 5f
Cw2 bp9 topp 1.5e-15
X4 vss vss cap_cmim l=3.1u w=3.1u
.ends
