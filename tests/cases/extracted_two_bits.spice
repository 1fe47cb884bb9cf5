* two bits of a switched bank, as Magic writes them flat (hand-written test case)
.subckt bank tp tn b0 b1 vdd vss
X0 tp xb1_a cap_cmim l=2.07u w=2.07u
X1 xb1_a xb1_g xb1_b vss sg13_lv_nmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=0.13u
X2 tn xb1_b cap_cmim l=2.07u w=2.07u
X3 tp xb1_a cap_cmim l=2.07u w=2.07u
X4 xb1_b xb1_g xb1_a vss sg13_lv_nmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=0.13u
X5 tn xb1_b cap_cmim l=2.07u w=2.07u
X6 tp xb0_a cap_cmim l=2.13u w=2.13u
X7 tn xb0_b cap_cmim l=2.13u w=2.13u
X8 xb1_g b1 vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X9 tp xb1_a cap_cmim l=2.07u w=2.07u
X10 tn xb1_b cap_cmim l=2.07u w=2.07u
Cw0 tp vss 1.2e-15
Cw1 tn vss 1.2e-15
Cw2 b0 b1 3e-18
.ends bank
