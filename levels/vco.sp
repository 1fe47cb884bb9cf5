.subckt vco tp tn vtune vvar b0 b1 b2 b3 b4 b5 itail hold t0 t1 t2 t3 amp_en amp_hi vcc vdd vss
* ---- TANK
xcoil tp tn vcc coil
xcore tp tn itail hold t0 t1 t2 t3 vcc vss vco_core
xbank tp tn b0 b1 b2 b3 b4 b5 vdd vss capbank
xvar tp tn vtune vvar vss varactor
xpd tp tn amp_en amp_hi vcc vdd vss peakdet
xcfix tp tn cap_cmim w=3.1u l=3.1u   ; 14 fF holds code 0 under the first divider's reach at slow, -40 C (18.5 GHz)

* ---- WIRE
cwtp tp vss 6f   ; wire: tank bus tp, coil to core, bank and varactor, 150 um of TopMetal2 at 0.04 fF/um
cwtn tn vss 6f   ; wire: tank bus tn, as cwtp
.ends vco
