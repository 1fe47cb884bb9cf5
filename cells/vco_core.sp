.subckt vco_core tp tn itail hold vcc vss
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

* ---- TAIL REFERENCE
xqr itail vbr er vss npn13G2 Nx=1                ; reference: 100 uA in one emitter, JC = 0.87 mA/um^2, VBE = 0.79 V (doc/sizing.md, Nx = 1 at 100 uA)
xrer er vss vss rppd w=2u l=3.7u b=0             ; 0.5 kohm, one unit of the tail's degeneration: 50 mV at 100 uA
xpr vss itail vbr vbr sg13_lv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u   ; reference follower, one unit of xpt: 4.3 uA at 0.3 uA/um and L = 0.5 um, |VGS| = 0.38 V (doc/sizing.md), so that itail sits near 0.45 V and xqr keeps 0.35 V of VCE; in its own well at vbr
xrur vcc vbr vss rhigh w=0.5u l=55u b=0           ; 0.16 MOhm, one unit of xrut: the follower's current at the tail's density

* ---- TAIL FILTER
xrf itail gf vss rhigh w=0.5u l=338u b=0          ; 1 MOhm: with xcf an 8 kHz filter (tau 20 us), whose own noise at gf is 1.1 nV/rtHz at 1 MHz; it carries only xpt's gate leakage
xcf gf vss cap_cmim w=115.5u l=115.5u             ; 20 pF, the filter's capacitor
xsw itail hold gf vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u   ; fast start: shorts xrf while hold is high; itail and gf sit at 0.4 to 0.55 V, so hold's 1.14 V turns it on without an inverter, and with both ends at one level it leaks nothing when off

* ---- TAIL
xpt vss gf vbt vbt sg13_lv_pmos w=14u l=0.5u ng=2 m=36 as=4.76p ad=2.66p ps=29.4u pd=14.8u   ; base follower, 36 units of xpr: 150 uA, gm = 3.2 mS, so that the tail's base sees 0.3 kohm and the follower's noise stays near the tail's own; its gate draws no base current through xrf
xrut vcc vbt vss rhigh w=0.5u l=55u b=0 m=36      ; 4.5 kohm: the follower's 150 uA plus the tail's base current
xcb vbt vss cap_cmim w=52u l=52u                  ; 4 pF: the tail's base at AC ground for the pair's 2f0 and the follower's noise above 130 MHz
xqt e vbt et vss npn13G2 Nx=9 m=4                 ; tail: 36 emitters, 3.6 mA at the reference's current density (x36): start-up loop gain 2.53 at slow, code 63 (drawn bank extracted, CI run of fa06070; pending, doc/cells.md)
xret et vss vss rppd w=2u l=3.7u b=0 m=36         ; 14 ohm, 36 units of xrer: 50 mV halves the tail's gain from its base noise and keeps 0.32 V of VCE at slow, -40 C
cwb vbt vss 5f   ; wire: follower to the tail's base, 50 um of Metal2
cwe e vss 5f    ; wire: emitter node, pair to tail, 40 um of Metal2 pair at 0.1 fF/um plus vias
cwc1 tp vss 3f  ; wire: collector of xq1 to the tank bus, 30 um of TopMetal1
cwc2 tn vss 3f  ; wire: collector of xq2 to the tank bus, 30 um of TopMetal1
.ends vco_core
