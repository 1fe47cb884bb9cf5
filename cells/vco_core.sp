.subckt vco_core tp tn itail hold t0 t1 t2 t3 vcc vss
* ---- CROSS-COUPLED PAIR
xq1 tp b1 e vss npn13G2 Nx=6   ; at tail code 15, 2.7 mA at rest, 5.4 mA at the swing's peak: JC = 3.9 to 7.8 mA/um^2, fT about 215 to 225 GHz, at most the peak's 7 to 9 mA/um^2 (npn13G2 fT/IC table: doc/sizing.md); Nx = 6 rather than 4 for its lower base resistance (0.07 more start-up loop gain at slow, code 63)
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
xpt vss gf vbt vbt sg13_lv_pmos w=14u l=0.5u ng=2 m=57 as=4.76p ad=2.66p ps=29.4u pd=14.8u   ; base follower, 57 units of xpr, one a tail unit at code 15: 245 uA, gm = 5 mS, so that the tail's base sees 0.2 kohm, and its density matches xpr's at the start-up code, where the tail's base current is largest; its gate draws no base current through xrf
xrut vcc vbt vss rhigh w=0.5u l=55u b=0 m=57      ; 2.8 kohm: the follower's 245 uA plus the tail's base current
xcb vbt vss cap_cmim w=52u l=52u                  ; 4 pF: the tail's base at AC ground for the pair's 2f0 and the follower's noise above 200 MHz
xqt e vbt et vss npn13G2 Nx=6 m=2                 ; fixed tail: 12 emitters at the reference's current density (x12), 1.2 mA; tail code 0 gives start-up gain 1.1 at slow, code 63, and 0.45 V of differential peak at the 16 GHz code at fast, -40 C, under the trim's trip
xret et vss vss rppd w=2u l=3.7u b=0 m=12         ; 42 ohm, 12 units of xrer: 50 mV halves the tail's gain from its base noise

* ---- TAIL DAC
xqt0 e vbt et0 vss npn13G2 Nx=3                   ; t0 segment: 3 emitters, 0.3 mA, the trim's step at the 16 GHz code
xret0 et0 es0 vss rppd w=2u l=3.7u b=0 m=3        ; 3 units of xrer
xst0 es0 t0 vss vss sg13_lv_nmos w=30u l=0.13u ng=4 m=3 as=7.95p ad=5.7p ps=47.1u pd=31.5u   ; 30 um a tail unit: 28 ohm a unit at slow, 105 C, 6 % of xrer's 0.5 kohm, so a segment's unit carries 0.94 (slow) to 0.97 (fast) of a fixed unit's current; gate straight from the bit (vdd), 1.3 pF on t3
xqt1 e vbt et1 vss npn13G2 Nx=6                   ; t1 segment: 6 emitters
xret1 et1 es1 vss rppd w=2u l=3.7u b=0 m=6        ; 6 units of xrer
xst1 es1 t1 vss vss sg13_lv_nmos w=30u l=0.13u ng=4 m=6 as=7.95p ad=5.7p ps=47.1u pd=31.5u   ; as xst0, 6 units
xqt2 e vbt et2 vss npn13G2 Nx=6 m=2               ; t2 segment: 12 emitters
xret2 et2 es2 vss rppd w=2u l=3.7u b=0 m=12       ; 12 units of xrer
xst2 es2 t2 vss vss sg13_lv_nmos w=30u l=0.13u ng=4 m=12 as=7.95p ad=5.7p ps=47.1u pd=31.5u  ; as xst0, 12 units
xqt3 e vbt et3 vss npn13G2 Nx=6 m=4               ; t3 segment: 24 emitters; code 15 gives 57 in all, 5.2 mA at slow, for a start-up gain of 3.35 at slow, 105 C, code 63; the emitters then sit at 0.32 V at slow, 105 C (floor 0.3 V)
xret3 et3 es3 vss rppd w=2u l=3.7u b=0 m=24       ; 24 units of xrer
xst3 es3 t3 vss vss sg13_lv_nmos w=30u l=0.13u ng=4 m=24 as=7.95p ad=5.7p ps=47.1u pd=31.5u  ; as xst0, 24 units: 1.2 ohm at slow, 105 C, 3 mV at 2.4 mA
cwt0 es0 vss 30f  ; wire: t0 segment to its switch, 150 um of Metal2 and vias
cwt1 es1 vss 30f  ; wire: t1 segment to its switch, as cwt0
cwt2 es2 vss 30f  ; wire: t2 segment to its switch, as cwt0
cwt3 es3 vss 30f  ; wire: t3 segment to its switch, as cwt0
cwb vbt vss 5f   ; wire: follower to the tail's base, 50 um of Metal2
cwe e vss 5f    ; wire: emitter node, pair to tail, 40 um of Metal2 pair at 0.1 fF/um plus vias
cwc1 tp vss 3f  ; wire: collector of xq1 to the tank bus, 30 um of TopMetal1
cwc2 tn vss 3f  ; wire: collector of xq2 to the tank bus, 30 um of TopMetal1
.ends vco_core
