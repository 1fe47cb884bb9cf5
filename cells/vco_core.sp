.subckt vco_core tp tn itail vcc vss
* ---- CROSS-COUPLED PAIR
xq1 tp b1 e vss npn13G2 Nx=6   ; 1.8 mA at rest, 3.6 mA at the swing's peak: JC = 2.6 to 5.2 mA/um^2, fT about 190 to 220 GHz, under the peak's 7 to 9 mA/um^2 (npn13G2 fT/IC table: doc/sizing.md); Nx = 6 rather than 4 for its lower base resistance (0.07 more start-up loop gain at slow, code 63)
xq2 tn b2 e vss npn13G2 Nx=6   ; the mirror of xq1
xcc1 tn b1 cap_cmim w=11.5u l=11.5u   ; 200 fF: against the base's 75 fF (Cpi = gm/(2 pi fT) = 70 mS/(2 pi 200 GHz) plus Cje) the base takes about 0.73 of the swing; larger, with 10 kohm, the base bias settles too slowly after a start or a code change
xcc2 tp b2 cap_cmim w=11.5u l=11.5u   ; as xcc1
xrb1 vb b1 vss rppd w=0.5u l=19u b=0   ; 10 kohm: 50 x the base node's 200 ohm at 16 GHz, so its loss is small; 2 uA of base current drops 20 mV
xrb2 vb b2 vss rppd w=0.5u l=19u b=0   ; as xrb1

* ---- BASE BIAS
xrv1 vcc vb vss rppd w=0.5u l=3.4u b=0    ; 1.9 kohm: top of the divider, 0.25 of (vcc - Vbe)
xrv2 vb nvd vss rppd w=0.5u l=10.4u b=0   ; 5.6 kohm: bottom of the divider, 0.75 of (vcc - Vbe); 90 uA at typical
xqd nvd nvd vss vss npn13G2 Nx=1          ; Vbe reference of the base bias: 90 uA in one emitter, 0.79 V (doc/sizing.md, Nx = 1 at 100 uA)
xcvb vb vss cap_cmim w=18u l=18u          ; 0.5 pF: holds vb as the bases' common AC ground (the bases' 2f0 common mode)

* ---- TAIL
xqr itail vbr vss vss npn13G2 Nx=1        ; reference: 100 uA in one emitter, JC = 0.87 mA/um^2, VBE = 0.79 V (doc/sizing.md, Nx = 1 at 100 uA)
xrr itail vbr vss rppd w=0.5u l=70u b=0   ; 36 kohm: 36 x xrf, so the reference's base current drops what the tail's does
xrf itail vbt vss rppd w=0.5u l=1.8u b=0  ; 1 kohm: with xcf a 320 MHz filter on the tail's base
xcf vbt vss cap_cmim w=18u l=18u          ; 0.5 pF, the filter's capacitor
xqt e vbt vss vss npn13G2 Nx=9 m=4        ; tail: 36 emitters, 3.6 mA at the reference's current density (x36): start-up loop gain 2.37 at slow, code 63 (pending, doc/cells.md)
cwe e vss 5f    ; wire: emitter node, pair to tail, 40 um of Metal2 pair at 0.1 fF/um plus vias
cwc1 tp vss 3f  ; wire: collector of xq1 to the tank bus, 30 um of TopMetal1
cwc2 tn vss 3f  ; wire: collector of xq2 to the tank bus, 30 um of TopMetal1
.ends vco_core
