.subckt bias en iref_cp ivco idiv0 idiv1 idiv2 idiv3 ibuf icml vmid vvar vdd vcc vss

* ---- ENABLE INVERTER
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; logic inverter, drives six small gates
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; logic inverter

* ---- BETA MULTIPLIER CORE
xp1 a pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u     ; 25 uA at 2.1 uA/um and L = 1 um for gm/ID = 9 and gm*ro = 130 (doc/sizing.md)
xp2 pg pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u    ; the unit of every vcc output, same size as P1 (doc/sizing.md)
xq1 a a f vss npn13G2 Nx=1                                                              ; 25 uA at 0.22 mA/um^2, VBE = 0.75 V (doc/sizing.md)
xq2 pg a nr vss npn13G2 Nx=1 m=8                                                        ; 8 emitters for kT/q ln 8 = 54 mV of ΔVBE (doc/sizing.md)
xrc1 nr nm vss rsil w=0.5u l=140u b=0                                                   ; 1.94 kohm, the 85 % of Rc whose +3100 ppm/K cancels most of kT/q
xrc2 nm f vss rppd w=2u l=2.4u b=0                                                      ; 0.34 kohm, the 15 % of Rc in rppd (+170 ppm/K) that balances the sheet spread
xq3 pbd a f vss npn13G2 Nx=1                                                            ; copy of Q1 (25 uA) into the vdd domain's PMOS diode Pb
xnf f en f2 vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u     ; emitter foot, 4 mV in triode at 75 uA, open when en is low
xnf2 f2 en vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u    ; second foot in series, because one foot's off leakage runs the core weakly at fast-hot
xcpg pg vcc cap_cmim w=52u l=52u                                                        ; 4 pF filters pg below about 20 MHz against the tails' noise
cwpg pg vss 60f ; wire: pg to the ten output units, 400 um metal 2

* ---- START-UP
xpsu s enb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up of the start-up gate, under 1 uA
xnse s enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; holds the start-up off when en is low
xns s ntd vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u          ; same as Nt, 5 uA with the core running (far above Psu), so s rises only below 2 uA of core current
xnsu y s vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; pulls pg down by tens of uA while s is high; long, to keep its off leakage into pg low
xncs pg vdd y vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; cascode with its gate at vdd, so that Nsu never sees vcc

* ---- VCC OUTPUTS
xpvco ivco pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=4 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; 100 uA
xpbuf ibuf pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=4 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; 100 uA
xpd0 idiv0 pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=6 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; 150 uA
xpd1 idiv1 pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=4 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; 100 uA
xpd2 idiv2 pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=3 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; 75 uA
xpd3 idiv3 pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=3 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; 75 uA
xpcml icml pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u ; 50 uA
xprep vvar pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u ; 50 uA into the replica, VSD 0.3 to 0.5 V
cwo1 ivco vss 100f ; wire: to vco_core, 600 um metal 3
cwo2 ibuf vss 100f ; wire: to outbuf, 600 um metal 3
cwo3 idiv0 vss 80f ; wire: to the first cml_div2, 500 um metal 3
cwo4 idiv1 vss 80f ; wire: to the second cml_div2, 500 um metal 3
cwo5 idiv2 vss 80f ; wire: to the third cml_div2, 500 um metal 3
cwo6 idiv3 vss 80f ; wire: to the fourth cml_div2, 500 um metal 3
cwo7 icml vss 80f ; wire: to cml2cmos, 500 um metal 3

* ---- VDD REFERENCE
xpb pbd pbd vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u      ; 25 uA from Q3 at gm/ID = 9 (doc/sizing.md), Q3's collector at vdd - 0.56 V
xpbo pbd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pulls pbd to vdd when en is low
xpt ntd pbd vdd vdd sg13_lv_pmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u   ; 5 uA, a fifth of Pb, into Nt for the start-up's sense of the core
xnt ntd ntd vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u          ; 5 uA at 1 uA/um and L = 1 um for gm/ID = 18 (doc/sizing.md)
xnto ntd enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls Nt's gate line to vss when en is low

* ---- HALF-SUPPLY STRING
xrd1 vdd s3 vss rppd w=0.5u l=115u b=0                                                  ; 60 kohm, one of four equal units for the ratio, 5 uA in all
xrd2 s3 vrm vss rppd w=0.5u l=115u b=0  ; as xrd1
xrd3 vrm s1 vss rppd w=0.5u l=115u b=0  ; as xrd1
xrd4 s1 sf vss rppd w=0.5u l=115u b=0  ; as xrd1
xnsf sf en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; string foot, under 1 mV in triode at 5 uA, open when en is low
xcvr vrm vss cap_cmim w=20u l=20u                                                       ; 0.6 pF, with 60 kohm filters the string's noise above 4 MHz

* ---- PUMP REFERENCE CURRENT
xpit ti pg vcc vcc sg13_lv_pmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u     ; tail 5 uA, a fifth of the core unit at the same density (doc/sizing.md)
xpi1 di1 z ti ti sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u           ; 2.5 uA at 0.5 uA/um and L = 0.5 um for gm/ID = 18 (doc/sizing.md), in its own well at ti
xpi2 oi vrm ti ti sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; matched half of xpi1
xni1 di1 di1 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; mirror load, 2.5 uA/um at L = 1 um for gm*ro = 33 (doc/sizing.md)
xni2 oi di1 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched half of xni1
xpio oi en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pulls the Pm gates to vdd when en is low, iref_cp off
xcci oi vdd cap_cmim w=37u l=37u                                                        ; 2 pF, the dominant pole of the Rref loop
xpm1 z oi vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u         ; 30 uA at 3 uA/um and L = 1 um for gm/ID = 7 (doc/sizing.md)
xpm2 iref_cp oi vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u   ; copy of Pm1 into the pump's diode, within 1 % over its 0.45 to 0.6 V drain
xrref z vss vss rppd w=2u l=158u b=0                                                    ; Rref = 20 kohm, 2 um wide like the filter's R1 so that Icp R1 does not follow the sheet
cwir iref_cp vss 80f ; wire: to cp, 500 um metal 3

* ---- VMID BUFFER AND REPLICA
xpmt tm pg vcc vcc sg13_lv_pmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u     ; tail 5 uA, as xpit (doc/sizing.md)
xpm1a dm1 vmid tm tm sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u        ; as xpi1, gm = 45 uS (doc/sizing.md)
xpm2a om vrm tm tm sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; matched half of xpm1a
xnl1 dm1 dm1 vss vss sg13_lv_nmos w=0.4u l=0.25u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; mirror load at 6.25 uA/um, the density of Nout, so that om rests where Nout needs it
xnl2 om dm1 vss vss sg13_lv_nmos w=0.4u l=0.25u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; matched half of xnl1
xnmo om enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns Nout off when en is low
xnout vmid om vss vss sg13_lv_nmos w=16u l=0.25u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u ; 100 uA at 6.25 uA/um and L = 0.25 um, gm/ID = 13 and gm = 1.3 mS (doc/sizing.md)
xccm om vmid cap_cmim w=52u l=52u                                                       ; 4 pF Miller for a GBW of 1.8 MHz, below gm(Nout)/29 pF = 7 MHz with the filter capacitor on
xpup vmid pbd vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u ; 50 uA pull-up (2 x Pb), so that vmid with the replica sources 100 uA into a held filter
xnrep vvar vvar vmid vss sg13_lv_nmos w=2.5u l=0.25u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; replica at 20 uA/um and L = 0.25 um as in the varactor, which places its C-V steps about vmid (doc/sizing.md)
cwvm vmid vss 80f ; wire: to cp, 500 um metal 3
cwvv vvar vss 80f ; wire: to varactor, 500 um metal 3
.ends bias
