.subckt vco_core tp tn itail vcc vss
* Collectors on the tank (common mode vcc through the coil's centre tap). Each base is
* AC-coupled from the opposite collector and biased at vb below vcc, so that the
* collector-base junction forward-biases only near the swing's peak (vco_vbc_max_v).
* Stack budget at rest (benches/vco_core.sp: vco_vb_v, vco_emitter_v):
*   typical   (1.5 V, 27 C):    vb 1.31 V; pair Vbe 0.84 V; emitters 0.47 V (tail Vbc +0.32 V)
*   slow-cold (1.425 V, -40 C): vb 1.27 V; pair Vbe 0.91 V; emitters 0.36 V (floor 0.3 V)
* In oscillation the emitters ride up with the higher base; vco_emitter_min_v is the lowest point.

* cross-coupled pair
xq1 tp b1 e vss npn13G2 Nx=6   ; 1.8 mA at rest, 3.6 mA at the swing's peak: JC = 2.6 to 5.2 mA/um^2, fT about 190 to 220 GHz, under the peak's 7 to 9 mA/um^2 (npn13G2 fT/IC table: doc/sizing.md); Nx = 6 rather than 4 for its lower base resistance (0.07 more start-up loop gain at slow, code 63)
xq2 tn b2 e vss npn13G2 Nx=6   ; the mirror of xq1
xcc1 tn b1 cap_cmim w=11.5u l=11.5u   ; 200 fF: against the base's 75 fF (Cpi = gm/(2 pi fT) = 70 mS/(2 pi 200 GHz) plus Cje) the base takes about 0.73 of the swing; larger, with 10 kohm, the base bias settles too slowly after a start or a code change
xcc2 tp b2 cap_cmim w=11.5u l=11.5u   ; as xcc1
xrb1 vb b1 vss rppd w=0.5u l=19u b=0   ; 10 kohm: 50 x the base node's 200 ohm at 16 GHz, so its loss is small; 2 uA of base current drops 20 mV
xrb2 vb b2 vss rppd w=0.5u l=19u b=0   ; as xrb1

* base bias vb = Vbe + 0.75 (vcc - Vbe)
xrv1 vcc vb vss rppd w=0.5u l=3.4u b=0    ; 1.9 kohm: top of the divider, 0.25 of (vcc - Vbe)
xrv2 vb nvd vss rppd w=0.5u l=10.4u b=0   ; 5.6 kohm: bottom of the divider, 0.75 of (vcc - Vbe); 90 uA at typical
xqd nvd nvd vss vss npn13G2 Nx=1          ; Vbe reference of the base bias: 90 uA in one emitter, 0.79 V (doc/sizing.md, Nx = 1 at 100 uA)
xcvb vb vss cap_cmim w=18u l=18u          ; 0.5 pF: holds vb as the bases' common AC ground (the bases' 2f0 common mode)

* tail
xqr itail vbr vss vss npn13G2 Nx=1        ; reference: 100 uA in one emitter, JC = 0.87 mA/um^2, VBE = 0.79 V (doc/sizing.md, Nx = 1 at 100 uA)
xrr itail vbr vss rppd w=0.5u l=70u b=0   ; 36 kohm: 36 x xrf, so the reference's base current drops what the tail's does
xrf itail vbt vss rppd w=0.5u l=1.8u b=0  ; 1 kohm: with xcf a 320 MHz filter on the tail's base
xcf vbt vss cap_cmim w=18u l=18u          ; 0.5 pF, the filter's capacitor
xqt e vbt vss vss npn13G2 Nx=9 m=4        ; tail: 36 emitters, 3.6 mA at the reference's current density (x36): start-up loop gain 2.36 at slow, code 63, with the coil's loss at 105 C and the bias cell's tail, under the 3 of DR-7 (open)
cwe e vss 5f    ; wire: emitter node, pair to tail, 40 um of Metal2 pair at 0.1 fF/um plus vias
cwc1 tp vss 3f  ; wire: collector of xq1 to the tank bus, 30 um of TopMetal1
cwc2 tn vss 3f  ; wire: collector of xq2 to the tank bus, 30 um of TopMetal1
.ends vco_core
