.subckt cp up upb dn dnb out sense hold vmid icp0 icp1 icp2 iref vdd vss
* ---- REFERENCE AND BIAS
xnc0 iref vcn a0 vss sg13_lv_nmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; reference cascode, 30 uA at 3 uA/um: gm/ID = 17.6 at L = 0.25 um, doc/sizing.md
xn0 a0 iref vss vss sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  ; reference, 30 uA at 1 uA/um: gm/ID = 18, VGS = 0.29 V at L = 1 um, doc/sizing.md
xn1 vbpb iref vss vss sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  ; copy of iref into the PMOS bias diode, as xn0; no cascode, so vcn cannot hold the cell at zero current
xpd vbpb vbpb vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  ; PMOS bias diode (amplifier tails, cascode bias), 30 uA at 1 uA/um: gm/ID = 14.7, gm ro = 118 at L = 0.5 um, doc/sizing.md
xpb vcn vbpb vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u  ; 15 uA into the cascode-bias diode, as xpd
xnb vcn vcn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cascode bias diode, 15 uA at 15 uA/um: VGS = 0.55 V at L = 1 um (doc/sizing.md) = cascode VGS + 0.15 V
xcbn iref vss cap_cmim w=15u l=15u    ; 0.34 pF on vbn: keeps the legs' gate quiet when the pairs switch
xcbpb vdd vbpb cap_cmim w=15u l=15u   ; 0.34 pF on vbpb, to vdd, as xcbn
xccn vcn vss cap_cmim w=15u l=15u     ; 0.34 pF on vcn, as xcbn
* ---- CODE
xic0b icb0 icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter of icp0, static: minimum size
xic0p icb0 icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as above, P/N = 2
xtn0n gn0 icp0 iref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; gate switch to vbn, static: minimum size
xtn0p gn0 icb0 iref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; its PMOS half
xon0 gn0 icb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the leg off (gate at vss)
xtp0n gp0 icp0 vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; gate switch to vbp, static: minimum size
xtp0p gp0 icb0 vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; its PMOS half
xop0 gp0 icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds the leg off (gate at vdd)
xic1b icb1 icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter of icp1, static: minimum size
xic1p icb1 icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as above, P/N = 2
xtn1n gn1 icp1 iref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; gate switch to vbn, static: minimum size
xtn1p gn1 icb1 iref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; its PMOS half
xon1 gn1 icb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the leg off (gate at vss)
xtp1n gp1 icp1 vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; gate switch to vbp, static: minimum size
xtp1p gp1 icb1 vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; its PMOS half
xop1 gp1 icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds the leg off (gate at vdd)
xic2b icb2 icp2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter of icp2, static: minimum size
xic2p icb2 icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as above, P/N = 2
xtn2n gn2 icp2 iref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; gate switch to vbn, static: minimum size
xtn2p gn2 icb2 iref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; its PMOS half
xon2 gn2 icb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the leg off (gate at vss)
xtp2n gp2 icp2 vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; gate switch to vbp, static: minimum size
xtp2p gp2 icb2 vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; its PMOS half
xop2 gp2 icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds the leg off (gate at vdd)
* ---- DOWN LEGS
xnl0 ns iref vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; 60 uA base leg, always on: x2 of xn0 at 1 uA/um (Vdsat about 0.11 V)
xnl1 ns gn0 vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; 60 uA leg, icp0, as xnl0
xnl2 ns gn1 vss vss sg13_lv_nmos w=120u l=1u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u  ; 120 uA leg, icp1, as xnl0
xnl3 ns gn2 vss vss sg13_lv_nmos w=240u l=1u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u  ; 240 uA leg, icp2, as xnl0
xncas xn vcn ns vss sg13_lv_nmos w=80u l=0.25u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  ; cascode, 240 uA at 3 uA/um: gm/ID = 17.6, gm ro = 21 at L = 0.25 um, doc/sizing.md; x8 of xnc0
xnso out ngo xn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; down switch to out: at VGS = vdd (gm/ID about 3, doc/sizing.md) drops about 30 mV at 240 uA
xnsd dump ngd xn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; down switch to dump, as xnso
* ---- UP LEGS
xpl0 xp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; 60 uA base leg, always on: x2 of xpd at 1 uA/um (Vdsat about 0.14 V)
xpl1 xp gp0 vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; 60 uA leg, icp0, as xpl0
xpl2 xp gp1 vdd vdd sg13_lv_pmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u  ; 120 uA leg, icp1, as xpl0
xpl3 xp gp2 vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u  ; 240 uA leg, icp2, as xpl0
xpso out pgo xp vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; up switch to out: x2 of xnso for the mobility ratio in doc/sizing.md
xpsd dump pgd xp vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; up switch to dump, as xpso
* ---- STEERING GATES
xhi_n holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; hold inverter, static: minimum size
xhi_p holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as above, P/N = 2
xgpon1 pgo up gpo_m vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; NAND pull-down, two in series: 2 um each drive about 20 fF of switch gate in 20 ps
xgpon2 gpo_m holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as above
xgpop1 pgo up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; NAND pull-up, one device: 2 um, as the pull-down pair
xgpop2 pgo holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as above
xgpdp1 gpd_m upb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; NOR pull-up, two in series: 4 um each, P/N = 2 x 2
xgpdp2 pgd hold gpd_m vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as above
xgpdn1 pgd upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NOR pull-down, one device: 1 um
xgpdn2 pgd hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as above
xgnop1 gno_m dnb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; NOR pull-up, two in series: 4 um each, P/N = 2 x 2
xgnop2 ngo hold gno_m vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as above
xgnon1 ngo dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NOR pull-down, one device: 1 um
xgnon2 ngo hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as above
xgndn1 ngd dn gnd_m vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; NAND pull-down, two in series: 2 um each drive about 20 fF of switch gate in 20 ps
xgndn2 gnd_m holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as above
xgndp1 ngd dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; NAND pull-up, one device: 2 um, as the pull-down pair
xgndp2 ngd holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as above
* ---- UNITY-GAIN AMPLIFIER
* NMOS-input half (works above about 0.4 V): out on xan1 (diode side), dump on xan2 (output side)
xant tn iref vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; tail 10 uA: x1/3 of xn0
xan1 dn1 out tn vss sg13_lv_nmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; input pair, 5 uA at 0.6 uA/um: gm/ID = 25, VGS = 0.30 V at L = 0.25 um (doc/sizing.md); small, its gate loads out
xan2 dump dump tn vss sg13_lv_nmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; as xan1
xanl1 dn1 dn1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; mirror load, 5 uA at 1 uA/um: gm/ID = 14.7 at L = 0.5 um, doc/sizing.md
xanl2 dump dn1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; as xanl1
* PMOS-input half (works below about 0.7 V)
xapt tp vbpb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; tail 10 uA: x1/3 of xpd
xap1 dp1 out tp vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; input pair, 5 uA at 0.6 uA/um: gm/ID = 21, |VGS| = 0.40 V at L = 0.25 um (doc/sizing.md); small, as xan1
xap2 dump dump tp vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; as xap1
xapl1 dp1 dp1 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; mirror load, 5 uA at 1 uA/um: gm/ID = 18 at L = 1 um, doc/sizing.md
xapl2 dump dp1 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; as xapl1
xcd dump vss cap_cmim w=36.5u l=36.5u ; 2 pF: the amplifier's dominant pole, and it takes a 100 ps pulse of 240 uA with 12 mV
* ---- MATCHING LOOP
xpr rp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; replica up source, 60 uA: as xpl0 (the icp = 3 sources / 4)
xprs r vss rp vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; replica up switch, always on: xpso / 4
xnrs r vdd rn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; replica down switch, always on: xnso / 4
xnrc rn vcn rs vss sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; replica cascode: xncas / 4
xnr rs iref vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; replica down source, 60 uA: as xnl0
* amplifier: r on the diode side, sense on the output side, output vbp (rises when r is above
* sense). sense is the filter's C1 top plate: the matching follows the output's level, not its
* pulses, and hangs nothing on the filter but two gates (DR-14). Read from out directly, the loop
* made a rising out draw more up current, a negative capacitance that made the PLL ring.
xmnt mtn iref vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; tail 10 uA: x1/3 of xn0
xmn1 mn1 r mtn vss sg13_lv_nmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; input pair, as xan1
xmn2 vbp sense mtn vss sg13_lv_nmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; as xmn1
xmnl1 mn1 mn1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; mirror load, as xanl1
xmnl2 vbp mn1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; as xmnl1
xmpt mtp vbpb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; tail 10 uA, as xapt
xmp1 mp1 r mtp vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; input pair, as xap1
xmp2 mp2 sense mtp vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; as xmp1
* its currents reach vbp through mirrors (pull-down of I(xmp1), pull-up of I(xmp2)), since vbp
* (about 0.72 V) sits too close to this half's tail node (out + 0.45 V) for a direct output
xmpl1 mp1 mp1 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; mirror diode, 5 uA at 1 uA/um: gm/ID = 18 at L = 1 um, doc/sizing.md
xmpl2 vbp mp1 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; pulls vbp down by I(xmp1), as xmpl1
xmpd2 mp2 mp2 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; mirror diode of I(xmp2), as xmpl1
xmpm mq mp2 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; copy of I(xmp2), as xmpl1
xmpq mq mq vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; PMOS mirror diode, 5 uA at 1 uA/um: gm/ID = 14.7 at L = 0.5 um, doc/sizing.md
xmpq2 vbp mq vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; pushes I(xmp2) into vbp, as xmpq
* compensation: the replica's up source is an inverting stage from vbp to r (both nodes of high
* impedance); a Miller capacitor across it splits the poles: unity gain at gm(amplifier) / Cc =
* 0.23 mS / 2 pF = 18 MHz, second pole gm(xpr) / C(vbp) = 0.9 mS / 3.2 pF = 45 MHz; Rz = 1.5 kohm
* (about 1 / gm(xpr)) moves the Miller zero out of the right half-plane
xcc r rz cap_cmim w=36.5u l=36.5u   ; Cc = 2 pF
xrz rz vbp vss rppd w=1u l=5.56u b=0 ; Rz = 1.5 kohm at 257 ohm/um + 70 ohm of heads (simulated at typical)
xcbp vdd vbp cap_cmim w=36.5u l=36.5u ; 2 pF on vbp, to vdd: holds the legs' gates when their drains jump
* ---- HOLD SWITCH
xhn out hold vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; hold switch: with xhp about 0.4 kohm from 0.3 to 0.9 V
xhp out holdb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; its PMOS half, P/N = 2
* wire: out, 40 um of metal 3 to the filter; dump, xp and xn, 15 um of metal 2 each
cwout out vss 5f
cwdump dump vss 2f
cwxp xp vss 2f
cwxn xn vss 2f
.ends cp
