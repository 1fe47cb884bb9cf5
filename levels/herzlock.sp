* herzlock: the whole IP, every analog block as transistors (a level: .included by benches,
* never listed as a cell, after levels/vco.sp, levels/divider.sp and levels/loop_core.sp).
*   ref      500 MHz reference after its source impedance, into refbuf
*   op on    output buffer, 16 GHz CML, to the serializer (50 fF per side in the benches)
*   fb       500 MHz feedback; cnt_clk = f/128 to the logic's counter
*   clk      125 MHz logic clock = refbuf output / 4
*   b0..b5 icp0..icp2 hold en rstb: from the logic (herzlock_ctrl), 1.2 V CMOS
.subckt herzlock ref op on fb cnt_clk clk vtune b0 b1 b2 b3 b4 b5 icp0 icp1 icp2 hold en rstb
+ vcc vdd vss
xcore ref refo fb vtune vmid vvar ivco idiv0 idiv1 idiv2 idiv3 ibuf icml icp0 icp1 icp2 hold en
+ vcc vdd vss loop_core
xvco tp tn vtune vvar b0 b1 b2 b3 b4 b5 ivco vcc vdd vss vco
xbuf tp tn op on ibuf vcc vss outbuf
xdiv tp tn fb cnt_clk rstb idiv0 idiv1 idiv2 idiv3 icml vcc vdd vss divider
* logic clock: two tspc_div2, 500 -> 250 -> 125 MHz
xlck1 refo c250 c250b rstb vdd vss tspc_div2
xlck2 c250 clk clkb rstb vdd vss tspc_div2
.ends herzlock
