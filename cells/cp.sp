.subckt cp up upb dn dnb out sense hold vmid icp0 icp1 icp2 iref vdd vss
* REFERENCE AND BIAS
xnc0 iref vcn a0 vss sg13_lv_nmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; cascode on the 30 uA reference, so that it sees the legs' drain voltage: 3 uA/um, gm/ID = 17.6 at L = 0.25 um (doc/sizing.md)
xn0 a0 iref vss vss sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  ; sinks iref (bias cell, over an rppd matched to R1): 1 uA/um, gm/ID = 18, VGS = 0.29 V at L = 1 um
xn1 vbpb iref vss vss sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  ; copy of iref into the PMOS bias diode, as xn0; no cascode, so that vcn cannot hold the cell at zero current
xpd vbpb vbpb vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  ; PMOS bias diode (amplifier tails, cascode bias): 1 uA/um, gm/ID = 14.7, gm ro = 118 at L = 0.5 um
xpb vcn vbpb vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u  ; 15 uA into the cascode-bias diode, as xpd
xnb vcn vcn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cascode bias diode: 15 uA/um, VGS = 0.55 V at L = 1 um, the cascodes' VGS + 0.15 V
xcbn iref vss cap_cmim w=15u l=15u    ; 0.34 pF on vbn: keeps the legs' gate quiet when the pairs switch
xcbpb vdd vbpb cap_cmim w=15u l=15u   ; 0.34 pF on vbpb, to vdd, as xcbn
xccn vcn vss cap_cmim w=15u l=15u     ; 0.34 pF on vcn, as xcbn
* CODE: LEG GATES TO THE BIAS OR TO THE RAIL
xic0b icb0 icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter of icp0, static: minimum size
xic0p icb0 icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; P/N = 2
xtn0n gn0 icp0 iref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; gate switch to vbn, static: minimum size
xtn0p gn0 icb0 iref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; its PMOS half
xon0 gn0 icb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the leg off (gate at vss)
xtp0n gp0 icp0 vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; gate switch to vbp, static: minimum size
xtp0p gp0 icb0 vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; its PMOS half
xop0 gp0 icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds the leg off (gate at vdd)
xic1b icb1 icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xic0b
xic1p icb1 icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xic0p
xtn1n gn1 icp1 iref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xtn0n
xtn1p gn1 icb1 iref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xtn0p
xon1 gn1 icb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xon0
xtp1n gp1 icp1 vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xtp0n
xtp1p gp1 icb1 vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xtp0p
xop1 gp1 icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xop0
xic2b icb2 icp2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xic0b
xic2p icb2 icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xic0p
xtn2n gn2 icp2 iref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xtn0n
xtn2p gn2 icb2 iref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xtn0p
xon2 gn2 icb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xon0
xtp2n gp2 icp2 vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xtp0n
xtp2p gp2 icb2 vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xtp0p
xop2 gp2 icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xop0
* DOWN LEGS, KEYS, CASCODE AND STEERING PAIR
* Each leg has a key in its drain, so that an off leg's subthreshold current (4 uA from 240 um
* at fast, 105 C) stays off ns; the always-on legs and the replica carry one too.
xnl0 nk0 iref vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; 60 uA base leg, always on: x2 of xn0 at 1 uA/um (Vdsat about 0.11 V); 5 um fingers, as every mirror device
xnk0 ns vdd nk0 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; key, always on: 7 mV at 60 uA with VGS near 1 V, matching the switched legs' keys
xnl1 nk1 gn0 vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; 60 uA leg, icp0, as xnl0
xnk1 ns icp0 nk1 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; key of xnl1, as xnk0
xnl2 nk2 gn1 vss vss sg13_lv_nmos w=120u l=1u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u  ; 120 uA leg, icp1, as xnl0
xnk2 ns icp1 nk2 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; key of xnl2, x2 of xnk0
xnl3 nk3 gn2 vss vss sg13_lv_nmos w=240u l=1u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u  ; 240 uA leg, icp2, as xnl0
xnk3 ns icp2 nk3 vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u  ; key of xnl3, x4 of xnk0
xncas xn vcn ns vss sg13_lv_nmos w=80u l=0.25u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  ; cascode, 240 uA at 3 uA/um: gm/ID = 17.6, gm ro = 21 at L = 0.25 um; x8 of xnc0
xnso out ngo xn vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; down switch to out, 12 um: about 10 uA/um at the pair's crossing near 1.0 V of gate, so that xn stays above the cascode's knee
xnsd dump ngd xn vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; down switch to dump, as xnso
* UP LEGS AND STEERING PAIR
xpl0 xp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; 60 uA base leg, always on: x2 of xpd at 1 uA/um (Vdsat about 0.14 V, 0.24 V of headroom at vdd 1.14 V and out 0.90 V)
xpl1 xp gp0 vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; 60 uA leg, icp0, as xpl0
xpl2 xp gp1 vdd vdd sg13_lv_pmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u  ; 120 uA leg, icp1, as xpl0
xpl3 xp gp2 vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u  ; 240 uA leg, icp2, as xpl0
xpso out pgo xp vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; up switch to out: the NMOS switch's width, so that both pairs' drivers see the same load
xpsd dump pgd xp vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; up switch to dump, as xpso
* STEERING DRIVERS
* The first stage gates hold and is balanced (a NAND and a NOR of dual sizes on each pulse's
* edges). The second stage is skewed, so that each pair switches make-before-break at every vtune
* and leaves no gap whose charge moves with vtune (DR-16).
xhi_n holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; hold inverter, static: minimum size
xhi_p holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; P/N = 2
xg1n1 pgob upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pgob = nor(upb, hold): pull-down 1 um, the NAND's series pair's strength
xg1n2 pgob hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xg1n1
xg1p1 pgob upb pgob_m vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; pull-up, two in series, the switching one at the output: 4 um each, P/N = 2 x 2
xg1p2 pgob_m hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as xg1p1
xg2n1 pgdb up pgdb_m vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pgdb = nand(up, holdb): pull-down, two in series, the switching one at the output: 2 um each
xg2n2 pgdb_m holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xg2n1
xg2p1 pgdb up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pull-up 2 um, the NOR's series pair's strength
xg2p2 pgdb holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xg2p1
xg3n1 ngob dn ngob_m vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; ngob = nand(dn, holdb), as xg2n1
xg3n2 ngob_m holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xg2n2
xg3p1 ngob dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xg2p1
xg3p2 ngob holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xg2p2
xg4n1 ngdb dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ngdb = nor(dnb, hold), as xg1n1
xg4n2 ngdb hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xg1n2
xg4p1 ngdb dnb ngdb_m vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as xg1p1
xg4p2 ngdb_m hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as xg1p2
xi1n pgo pgob vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; pgo = not(pgob): fast fall, 3 um into 12 um of switch gate
xi1p pgo pgob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; slow rise, a third of xi1n's strength: the PMOS pair crosses near 0.2 to 0.3 V, where xp stays within the up legs' headroom
xi2n pgd pgdb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; pgd = not(pgdb), as xi1n
xi2p pgd pgdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xi1p
xi3p ngo ngob vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; ngo = not(ngob): fast rise, the dual of xi1n (P/N = 2)
xi3n ngo ngob vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; slow fall, the dual of xi1p: the NMOS pair crosses near 1.0 V, where xn stays above the cascode's knee
xi4p ngd ngdb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; ngd = not(ngdb), as xi3p
xi4n ngd ngdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xi3n
* UNITY-GAIN AMPLIFIER: DUMP FOLLOWS OUT OVER 0.30 TO 0.90 V
* Each millivolt between dump and out moves the offset by about 0.45 ps, so every input and load
* device is a composite (a narrow device under a wide one, gates tied) for its higher drain resistance.
xant tn iref vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; NMOS half's tail, 10 uA: x1/3 of xn0
xan1a an1 out tn vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; input, lower: 5 uA at 2.5 uA/um, near triode under xan1b
xan1b dn1 out an1 vss sg13_lv_nmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; input, upper: 0.6 uA/um, gm/ID = 25 at L = 0.25 um; small, its gate loads out
xan2a an2 dump tn vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xan1a
xan2b dump dump an2 vss sg13_lv_nmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; as xan1b
xanl1a anl1 dn1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; mirror load, lower: 1 uA/um, gm/ID = 14.7 at L = 0.5 um
xanl1b dn1 dn1 anl1 vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; mirror load, upper: x4 of xanl1a
xanl2a anl2 dn1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; as xanl1a
xanl2b dump dn1 anl2 vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; as xanl1b
xapt tp vbpb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; PMOS half's tail, 10 uA: x1/3 of xpd
xap1a ap1 out tp vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; input, lower, as xan1a
xap1b dp1 out ap1 vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; input, upper: 0.6 uA/um, gm/ID = 21, |VGS| = 0.40 V at L = 0.25 um; small, as xan1b
xap2a ap2 dump tp vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xap1a
xap2b dump dump ap2 vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; as xap1b
xapl1a apl1 dp1 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; mirror load, lower: 1 uA/um, gm/ID = 18 at L = 1 um
xapl1b dp1 dp1 apl1 vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; mirror load, upper: x4 of xapl1a
xapl2a apl2 dp1 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; as xapl1a
xapl2b dump dp1 apl2 vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; as xapl1b
xcd dump vss cap_cmim w=36.5u l=36.5u ; 2 pF: the amplifier's dominant pole; a one-sided 100 ps pulse of 240 uA moves dump 12 mV
* MATCHING LOOP
* The replica sources meet at r, and the amplifier sets vbp until v(r) = v(sense). sense is C1's
* plate, so that the match follows the output's level and not its pulses (DR-14).
xpr rp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; replica up source, 60 uA: as xpl0 (the icp = 3 sources / 4)
xprs r vss rp vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; replica up switch, always on: xpso / 4
xnrs r vdd rn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; replica down switch, always on: xnso / 4
xnrc rn vcn rs vss sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; replica cascode: xncas / 4
xnrk rs vdd rk vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; replica key, always on: as xnk0
xnr rk iref vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; replica down source, 60 uA: as xnl0
xmnt mtn iref vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; NMOS half's tail, 10 uA: x1/3 of xn0
xmn1 mn1 r mtn vss sg13_lv_nmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; input pair, r on the diode side: 0.6 uA/um, gm/ID = 25 at L = 0.25 um
xmn2 vbp sense mtn vss sg13_lv_nmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; sense on the output side: vbp rises when r is above sense
xmnl1 mn1 mn1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; mirror load: 1 uA/um, gm/ID = 14.7 at L = 0.5 um
xmnl2 vbp mn1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; as xmnl1
xmpt mtp vbpb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; PMOS half's tail, 10 uA: x1/3 of xpd
xmp1 mp1 r mtp vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; input pair: 0.6 uA/um, gm/ID = 21 at L = 0.25 um
xmp2 mp2 sense mtp vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; as xmp1
* the PMOS half reaches vbp through mirrors: vbp (about 0.74 V) sits too close to its tail
* node (sense + 0.45 V) for a direct output at -40 C
xmpl1 mp1 mp1 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; mirror diode: 1 uA/um, gm/ID = 18 at L = 1 um
xmpl2 vbp mp1 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; pulls vbp down by I(xmp1), as xmpl1
xmpd2 mp2 mp2 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; mirror diode of I(xmp2), as xmpl1
xmpm mq mp2 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; copy of I(xmp2), as xmpl1
xmpq mq mq vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; PMOS mirror diode: 1 uA/um, gm/ID = 14.7 at L = 0.5 um
xmpq2 vbp mq vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; pushes I(xmp2) into vbp, as xmpq
* Miller compensation across the replica's up source (vbp to r, both of high impedance)
xcc r rz cap_cmim w=36.5u l=36.5u   ; Cc = 2 pF: unity gain at 0.23 mS / 2 pF = 18 MHz, second pole 0.9 mS / 3.2 pF = 45 MHz
xrz rz vbp vss rppd w=1u l=5.56u b=0 ; Rz = 1.5 kohm (about 1 / gm(xpr)) at 257 ohm/um + 70 ohm of heads: the Miller zero out of the right half-plane
xcbp vdd vbp cap_cmim w=36.5u l=36.5u ; 2 pF on vbp, to vdd: holds the legs' gates when their drains jump
* HOLD SWITCH: OUT TO VMID
xhn out hold vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; with xhp about 0.4 kohm from 0.3 to 0.9 V
xhp out holdb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; its PMOS half, P/N = 2
* wire: out, 40 um of metal 3 to the filter; dump, xp and xn, 15 um of metal 2 each
cwout out vss 5f
cwdump dump vss 2f
cwxp xp vss 2f
cwxn xn vss 2f
* wire: sense, 60 um of metal 3 to the filter's C1
cwsense sense vss 6f
.ends cp
