* vco: the herzlock oscillator level (a level: .included by benches, never listed as a cell;
* it includes no cells, signoff's netlist gives them).
*   tp tn      tank, differential, common mode vcc (coil centre tap); loads go on these
*   vtune      tuning voltage, window 0.30 to 0.90 V, f rises with vtune (Kvco > 0, DR-1)
*   vvar       varactor gate bias from the bias cell (vmid + replica VGS), <= 2 uA drawn
*   b0..b5     band code, 1.2 V CMOS, 1 = capacitance added = f lower
*   itail      100 uA sourced in by the bias cell; core tail = 30 x itail
*   vcc        1.5 V (coil centre tap, core); vdd 1.2 V (bank drivers); vss
.subckt vco tp tn vtune vvar b0 b1 b2 b3 b4 b5 itail vcc vdd vss
xcoil tp tn vcc coil
xcore tp tn itail vcc vss vco_core
xbank tp tn b0 b1 b2 b3 b4 b5 vdd vss capbank
xvar tp tn vtune vvar vss varactor
xcfix tp tn cap_cmim w=3.1u l=3.1u   ; 14 fF keeps code 0 at 0.90 V at 18.06 GHz at slow and -40 C, under the first divider's 18.5 GHz there
cwtp tp vss 6f   ; wire: tank bus tp, coil to core, bank and varactor, 150 um of TopMetal2 at 0.04 fF/um
cwtn tn vss 6f   ; wire: tank bus tn, as cwtp
.ends vco
