.subckt peakdet tp tn en amp_hi vcc vdd vss

* ---- ENABLE INVERTER
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; logic inverter, drives six small gates
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; logic inverter

* ---- PTAT CORE
xp1 a pg vcc vcc sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u     ; 10 uA at 1 uA/um and L = 1 um for gm/ID = 11.5 and gm*ro = 157 (doc/sizing.md)
xp2 pg pg vcc vcc sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; the mirror's diode, as xp1
xq1 a a vss vss npn13G2 Nx=1 m=4                                                        ; 10 uA in four emitters, 2.5 uA each: the unit of every copy below
xq2 pg a nr vss npn13G2 Nx=1 m=32                                                       ; 8 x the emitters of xq1 for kT/q ln 8 = 54 mV of delta VBE
xrc1 nr nc vss rsil w=0.5u l=313.6u b=0                                                 ; 4.2 kohm of Rc: rsil, whose +3100 ppm/K takes out most of kT/q in I Rh
xrc2 nc vss vss rppd w=0.5u l=1.75u b=0                                                 ; 1.0 kohm of Rc: rppd, so that Rc follows Rh's sheet over the res corners; 5.2 kohm in all for 10 uA
xnao a enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the core's base line at vss when en is low: the core and every copy off
xcpg pg vcc cap_cmim w=11.5u l=11.5u                                                    ; 0.2 pF holds pg against its loads' drain kicks, small enough for a fast start

* ---- START-UP
xpsu s enb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; pull-up of the start-up gate, about 2 uA, well under xns's 5 uA
xnse s enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; holds the start-up off when en is low
xns s nd vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u         ; as xnd, 5 uA with the core running (far above xpsu), so s rises only when the core is off
xnsu y s vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; pulls pg down by tens of uA while s is high; L = 1 um keeps its off leakage into pg low
xncs pg vdd y vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; cascode with its gate at vdd, so that xnsu never sees vcc

* ---- NMOS BIAS
xp3 nd pg vcc vcc sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u        ; half of xp2: 5 uA
xnd nd nd vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u        ; 5 uA at 1 uA/um and L = 1 um, gm/ID = 18 and VGS = 0.29 V (doc/sizing.md)
xndo nd enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds nd at vss when en is low

* ---- PEAK FOLLOWERS AND OFFSET
* pk holds the higher of the two sides' peaks less one VBE at the 5 uA bleed, and Rh carries
* that bleed, so that ps sits I Rh below pk. Rh is a third rhigh (-2300 ppm/K) and Rc a fifth
* rppd: I Rh then rises over temperature by as much as the followers' excess over the peak
* grows (below), and Rh / Rc holds over the res corners.
xqf1 vcc tp pk vss npn13G2 Nx=1              ; follower on tp: one emitter, 2.5 uA mean and about 20 uA at the peak, fT about 24 GHz there (doc/sizing.md)
xqf2 vcc tn pk vss npn13G2 Nx=1              ; follower on tn, as xqf1
xch pk vss cap_cmim w=8.2u l=8.2u            ; 0.1 pF hold: C kT/q / I = 0.5 ns to settle, 1.6 mV of droop a half cycle at 5 uA
xrh1 pk rh vss rppd w=0.5u l=62.5u b=0       ; 32 kohm of Rh
xrh2 rh ps vss rhigh w=0.5u l=5.3u b=0       ; 17 kohm of Rh: 49 kohm in all, I Rh = 0.26 V at typical
xqh ps a vss vss npn13G2 Nx=1 m=2            ; offset current and the followers' bleed, two units: 5 uA
xpdl ps enb vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; bleeds 3 to 9 uA while en is low, so that ps, xn1's gate, stays below 1.32 V with the tank at 1.2 V

* ---- REPLICA
* The replica runs at 4 x the bleed in one emitter against the followers' two, 8 x their
* density at rest. That leaves pk - rep within a few mV of the swing A a side at 0.25 V:
* kT/q (ln 8 - ln sqrt(2 pi A q/kT)) is -2 mV at -40 C and +5 mV at 105 C.
xqrep vcc vcc rep vss npn13G2 Nx=1           ; replica follower at the tank's centre tap
xqr rep a vss vss npn13G2 Nx=1 m=8           ; replica current, 8 units: 20 uA
xqy hy a vss vss npn13G2 Nx=1 m=2            ; hysteresis leg, two units: 5 uA, a quarter of the replica's
xsh rep amp_hi hy vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; leg into the replica while amp_hi is high: rep falls kT/q ln 1.25, 6 mV at 27 C
xsl vdd ob hy vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; leg into vdd otherwise, so that xqy never saturates

* ---- COMPARATOR
* Three stages of modest gain keep every high-gain node small: the pair into a PMOS mirror
* (o1), a PMOS at the mirror's density into an NMOS diode (o2), and a 4 x NMOS copy against a
* PMOS copy of xpm1 (o3). o3 turns over where o1 sits at the first stage's balance.
xnt t nd vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u       ; tail 20 uA: 4 x xnd
xn1 d1 ps t vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; input pair, 10 uA at 5 uA/um: gm/ID = 14.5, VGS = 0.41 V at L = 0.25 um (doc/sizing.md); small, since its gate and Rh set how fast ps follows pk
xn2 o1 rep t vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; as xn1
xpm1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u   ; mirror load, 10 uA at 2.5 uA/um: |VGS| = 0.48 V at L = 0.25 um, leaving xn1 about 0.2 V at slow (doc/sizing.md); 1 um fingers, the unit of xps and xpl
xpm2 o1 d1 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u   ; as xpm1
xps x2 o1 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; second stage, one finger of xpm2: 2.5 uA at balance
xpsl o2 d1 x2 vdd sg13_lv_pmos w=4u l=0.25u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  ; as xpm1 on d1: limits xps to I1, 10 uA, while o1 is low, and sits in triode (about 20 mV) at balance
xnm o2 o2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; its diode load, 2.5 uA at 5 uA/um and L = 1 um: gm/ID about 9 (doc/sizing.md), under xps's 12, so that stage 2 gains; no Miller gain on o1
xnc o3 o2 vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u      ; third stage, 4 fingers of xnm: 10 uA at balance; L = 1 um for gm*ro = 32 (doc/sizing.md)
xpl o3 d1 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u    ; its load, a copy of xpm1: 10 uA at balance
xpdo d1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the mirror's gates at vdd when en is low
xpo1 o1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds o1 at vdd when en is low, so that xps draws nothing
xno3 o3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds o3 low when en is low, so that amp_hi is low

* ---- OUTPUT
xi1n ob o3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; inverter, minimum size, so that o3 stays small; ob steers the hysteresis leg
xi1p ob o3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; as xi1n, P/N = 2
xon amp_hi ob vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; output inverter, the size of sg13g2_inv_1, drives one cell input and 30 um of wire
xop amp_hi ob vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; as xon

cwtp tp vss 2f      ; wire: tp to xqf1, 20 um of TopMetal1 from the tank bus
cwtn tn vss 2f      ; wire: tn to xqf2, as cwtp
cwpk pk vss 1f      ; wire: followers to the hold capacitor, 10 um of Metal2
cwo amp_hi vss 3f   ; wire: to the logic, 30 um of Metal2
.ends peakdet
