.subckt refbuf in out vdd vss
xcc in a cap_cmim w=26u l=26u                                 ; 1.0 pF at 1.5 fF/um^2, a 3 % divider loss against about 30 fF at a
xrf b a vss rppd w=0.5u l=19u b=1                             ; about 20 kohm, large enough that the square wave fed back moves a by only 11 mV

* ---- SELF-BIASED GAIN STAGE
xm1 b a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; P/N = 2 puts the switching point near vdd/2, wide for noise, 11.5 uA/um for gm/ID = 9.6 (doc/sizing.md)
xm2 b a vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u  ; 138 uA at the bias point (a = 0.61 V), 23 uA/um for gm/ID = 9.7 (doc/sizing.md)

* ---- SECOND GAIN STAGE
xm3 c b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; as xm1 at half the width, because stage 1's gain divides its input noise
xm4 c b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; as xm2, half as wide

* ---- SQUARING AND DRIVE
xm5 d c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; as xm1 for the same switching point, drives stage 4
xm6 d c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u  ; as xm2
xm7 out d vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; drives about 10 um of gate and the wire with 30 ps edges
xm8 out d vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  ; P/N = 2, as xm7

* ---- WIRE LOADS
cwa a vss 2f ; wire: about 15 um metal 2 from the capacitor to the first inverter and the resistor
cwb b vss 1f ; wire: about 8 um metal 1
cwout out vss 10f ; wire: about 100 um metal 3 to the PFD and the logic clock divider
.ends refbuf
