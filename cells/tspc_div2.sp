.subckt tspc_div2 clk q qb rstb vdd vss
* ---- STAGE 1
xm1 a1 x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; data pull-up, two PMOS in series at 1.5 um each
xm2 n1 clk a1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; clock pull-up, as xm1
xm3 n1 x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; data pull-down, one NMOS of 0.5 um that pulls n1 low within a quarter cycle

* ---- STAGE 2
xm4 n2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge of n2 within the clk-low half
xm5 n2 n1 b2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; evaluate, two NMOS in series at 1 um each
xm6 b2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clock foot, as xm5

* ---- STAGE 3 AND RESET
xm7 x n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; pull-up of x, drives stage 1 and the output inverter
xm8 x clk b3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; pull-down of x, three NMOS in series at 1.5 um each
xm9 b3 n2 c3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as xm8
xmrn c3 rstb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; reset, opens the pull-down while rstb is low
xmrp x rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reset, holds x high while rstb is low. Small, because xmrn leaves nothing to fight it.

* ---- OUTPUT INVERTERS
xm10 q x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; q drives the next stage's clk (about 7 um of gate) or the PFD
xm11 q x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; P/N = 2 for a mid-rail switching point
xm12 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; qb is a light output
xm13 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xm12

* ---- WIRE LOADS
cwx x vss 1f ; wire: about 8 um metal 1 from stage 3 to stage 1 and the buffer
cwn1 n1 vss 0.5f ; wire: about 4 um metal 1
cwn2 n2 vss 0.5f ; wire: about 4 um metal 1
cwq q vss 2f ; wire: about 20 um metal 2 to the next stage
cwqb qb vss 2f ; wire: about 20 um metal 2
.ends tspc_div2
