.subckt herzlock ref op on fb cnt_clk clk vtune b0 b1 b2 b3 b4 b5 icp0 icp1 icp2 hold t0 t1 t2 t3
+ amp_en amp_hi en rstb vcc vdd vss
xcore ref refo fb vtune vmid vvar ivco idiv0 idiv1 idiv2 idiv3 ibuf icml icp0 icp1 icp2 hold en
+ vcc vdd vss loop_core
xvco tp tn vtune vvar b0 b1 b2 b3 b4 b5 ivco hold t0 t1 t2 t3 amp_en amp_hi vcc vdd vss vco
xbuf tp tn op on ibuf vcc vss outbuf
xdiv tp tn fb cnt_clk rstb idiv0 idiv1 idiv2 idiv3 icml vcc vdd vss divider

* ---- LOGIC CLOCK DIVIDER
xlck1 refo c250 c250b rstb vdd vss tspc_div2 ; 500 to 250 MHz
xlck2 c250 clk clkb rstb vdd vss tspc_div2 ; 250 to 125 MHz
.ends herzlock
