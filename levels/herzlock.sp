* herzlock: the whole IP, every analog block as transistors (a level: .included by benches,
* never listed as a cell). It includes no cells; signoff's netlist and levels/vco.sp and
* levels/divider.sp give them.
*
* ref      500 MHz reference after its source impedance, into refbuf
* op on    output buffer, 16 GHz CML, to the serializer (50 fF per side in the benches)
* fb       500 MHz feedback (divider level) ; cnt_clk = f/128 to the logic's counter
* clk      125 MHz logic clock = refbuf output / 4 (two tspc_div2)
* vtune    loop filter output (probe)
* b0..b5 icp0..icp2 hold en rstb: from the logic (herzlock_ctrl), 1.2 V CMOS
.subckt herzlock ref op on fb cnt_clk clk vtune b0 b1 b2 b3 b4 b5 icp0 icp1 icp2 hold en rstb
+ vcc vdd vss
* bias: constant-gm currents, Icp reference over an rppd matched to R1, vmid and vvar (DR-5, DR-6)
xbias en iref_cp ivco idiv0 idiv1 idiv2 idiv3 ibuf icml vmid vvar vdd vcc vss bias
* oscillator level: coil, core, bank, varactor
xvco tp tn vtune vvar b0 b1 b2 b3 b4 b5 ivco vcc vdd vss vco
* output buffer on the tank
xbuf tp tn op on ibuf vcc vss outbuf
* divider level on the tank: four cml_div2, cml2cmos, tspc_div2 to fb and cnt_clk
xdiv tp tn fb cnt_clk rstb idiv0 idiv1 idiv2 idiv3 icml vcc vdd vss divider
* reference path: refbuf, then the logic clock (two tspc_div2: 500 -> 250 -> 125 MHz)
xref ref refo vdd vss refbuf
xlck1 refo c250 c250b rstb vdd vss tspc_div2
xlck2 c250 clk clkb rstb vdd vss tspc_div2
* detector, pump, filter
xpfd refo fbl hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb cpo hold vmid icp0 icp1 icp2 iref_cp vdd vss cp
xlpf cpo vtune vss lpf
* wire: fb from the divider to the detector, 150 um of Metal3 at about 0.1 fF/um, with 60 ohm
rwfb fb fbl 60
cwfb fbl vss 15f
* wire: refbuf to detector and logic-clock divider, 100 um of Metal3
cwref refo vss 10f
* wire: pump output to filter, 50 um; filter output to the varactor's vtune, 200 um of Metal3
cwcp cpo vss 5f
cwvt vtune vss 20f
* wire: bias lines to the 1.5 V blocks, 200 um each of Metal2
cwivco ivco vss 20f
cwvvar vvar vss 20f
cwvmid vmid vss 20f
.ends herzlock
