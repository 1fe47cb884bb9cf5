* tspc_div2: true single-phase clock divide-by-2 with active-low reset (1.2 V, sg13_lv)
* Ports: clk q qb rstb vdd vss
*
* Yuan-Svensson TSPC flip-flop, rising edge, its inverted output x fed back to its input, so
* that x toggles on every rising clk edge:
*   stage 1 (clk low: n1 = not x), stage 2 (clk low: n2 precharged high; clk high: n2 = x
*   sampled), stage 3 (clk high: x = not n2).
* Reset: rstb low turns on mrp, which holds x high, and opens mrn in series with stage 3's
* pull-down, so nothing fights mrp; x high gives q = 0, qb = 1, with the clock running or
* stopped. The first rising edge after rstb rises sets q = 1.
* q = not x through one inverter; qb = not q. qb lags q by one inverter (about 15 ps); the
* divider's users (the next stage's clk, the PFD's fb) take q.
* Dynamic nodes n1, n2 and x hold for at most half a clock period at 250 MHz (2 ns), in which
* leakage at 105 C moves them by a few mV.
* Sizes: L = 0.13 um everywhere for speed: doc/sizing.md has the highest fT there (177 GHz
* NMOS, 102 GHz PMOS at 100 uA/um, the top of its table; a switch at Vgs = vdd runs beyond
* it). P/N = 2: at equal |VGS| the PMOS carries about half the NMOS's ID/W in those tables.
* Widths give a 1.5 GHz toggle at slow (ss, 1.14 V, 105 C) with twice the margin: the
* bench divides up to 3.0 GHz at slow and typical, 3.25 GHz at fast.
* Power at 1 GHz in, typical: 46 uW with its next stage as load.
.subckt tspc_div2 clk q qb rstb vdd vss
* stage 1: n1 = not x while clk is low
xm1 a1 x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; data pull-up, two PMOS in series: 1.5 um each
xm2 n1 clk a1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; clock pull-up, as xm1
xm3 n1 x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; data pull-down, one NMOS: 0.5 um does it in 1/4 cycle
* stage 2: precharge while clk is low, evaluate n1 while clk is high
xm4 n2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge of n2 within the clk-low half
xm5 n2 n1 b2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; evaluate, two NMOS in series: 1 um each
xm6 b2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clock foot, as xm5
* stage 3: x = not n2 while clk is high; reset holds x high
xm7 x n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; pull-up of x, drives stage 1 and the output inverter
xm8 x clk b3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; three NMOS in series: 1.5 um each
xm9 b3 n2 c3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as xm8
xmrn c3 rstb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; reset: opens the pull-down while rstb is low
xmrp x rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reset: holds x high while rstb is low; small, nothing fights it
* output buffer: q = not x, qb = not q
xm10 q x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; q drives the next stage's clk (about 7 um of gate) or the PFD
xm11 q x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; P/N = 2 for a mid-rail switching point
xm12 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; qb is a light output
xm13 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xm12
* wire: estimated loads, metal 1 and 2 inside the cell; q, qb run about 20 um to the next cell
cwx x vss 1f
* wire: x, about 8 um metal 1 (stage 3 to stage 1 and the buffer)
cwn1 n1 vss 0.5f
* wire: n1, about 4 um metal 1
cwn2 n2 vss 0.5f
* wire: n2, about 4 um metal 1
cwq q vss 2f
* wire: q, about 20 um metal 2 to the next stage
cwqb qb vss 2f
* wire: qb, about 20 um metal 2
.ends tspc_div2
