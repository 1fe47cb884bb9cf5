* bias: reference currents, pump reference, hold level vmid and varactor bias vvar (herzlock)
*
* Core: self-biased ΔVBE beta multiplier (constant gm for the HBTs). Q1 (1 emitter) and Q2
* (8 emitters in parallel) carry equal currents set by the PMOS mirror P1:P2 = 1:1, so
* I = (kT/q) ln 8 / Rc = 25 uA. Rc is 85 % rsil (+3100 ppm/K, close to 1/T) and 15 % rppd
* (+170 ppm/K): the rsil part cancels most of kT/q, so the tails move by about ±8 % over
* process and -40..105 C instead of the ±25 % of a pure PTAT current (the mix balances the
* temperature slope against the sheet spread at the slow and fast corners); the gm of an HBT
* tail then moves nearly as 1/T, which the tails' budgets allow. A start-up (Ns senses a copy of
* the core current, Nsu pulls the PMOS gate line pg down through Ncs while that copy is below
* Psu's pull-up) leaves the zero state when en rises.
*
* en (1.2 V logic, vdd domain): high runs. Low opens the emitter foot Nf (no current in the
* core, pg rises to vcc, every vcc output stops), holds the start-up off, pulls the vdd-domain
* gate lines to their off rails (iref_cp off), and opens the divider foot. vmid and vvar float.
*
* Outputs from vcc: sg13_lv_pmos units (W = 12 um, L = 1 um) on pg, into the destination's
* diode-connected npn13G2 (one Vbe, 0.75..1.0 V): ivco 4 units 100 uA, ibuf 4 units 100 uA,
* idiv0 6 units 150 uA, idiv1 4 units, idiv2 3 units 75 uA, idiv3 3 units, icml 2 units 50 uA.
*
* iref_cp (vdd, 30 uA) = (vdd/2) / Rref: vrm = vdd/2 from an rppd string, forced across
* Rref (rppd, w = 2 um, the width of the filter's R1, 20 kohm) by the amplifier Ai and Pm1;
* Pm2 copies Pm1 into the pump's NMOS diode. Icp R1 = 8 (vdd/2) (R1/Rref) = 2.52 V: it tracks
* vdd only (±5 % over the supply corners); rppd sheet, its temperature coefficient and
* mobility cancel in R1/Rref (DR-5).
*
* vmid = vrm = vdd/2, buffered by Am and the sink Nout (Miller-compensated; it takes the 54 pF
* filter capacitor and a few uA either way during hold, DR-8). vvar = vmid + VGS of Nrep, one
* diode-connected sg13_lv_nmos of L = 0.25 um at 2.5 uA/um (near threshold, gm/ID = 19), fed
* 50 uA from vcc; 2 uA taken from vvar moves it by about 2 mV (DR-6).
*
* Voltage limits (sg13_lv, 1.32 V) in operation: every vcc PMOS has its source at vcc and its
* drain at one Vbe (0.75..1.0 V), at pg (0.9..1.0 V), at vvar (0.95..1.17 V) or at an amplifier
* tail (about 1.1 V); the amplifiers' input pairs sit in their own wells at their tails. Only
* two devices join vcc to the rest: Ncs, whose gate at vdd keeps Nsu's drain below vdd - Vth
* and its own drain-gate below 0.4 V, and Q3 (npn), which carries the core current into the
* vdd domain (Pb). Everything else stays within vdd (1.26 V at most). Simulated worst case in
* operation: 1.26 V at the fast corner (tt, slow, fast, -40 and 105 C). With en low the inner
* nodes float, and Prep, Ncs, Pmt and Nrep see up to 1.52 V between two terminals at
* fast-hot (open: an off-state clamp of vvar and pg is not yet designed).
*
* Power at typical, excluding the delivered currents: 0.30 mW (bias bench, bias_mw).
.subckt bias en iref_cp ivco idiv0 idiv1 idiv2 idiv3 ibuf icml vmid vvar vdd vcc vss

* ---- enable inverter (vdd domain) -------------------------------------------------------
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; logic inverter, drives six small gates
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; logic inverter

* ---- core (vcc domain): ΔVBE beta multiplier --------------------------------------------
xp1 a pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u     ; 25 uA at 2.1 uA/um, L = 1 um: gm/ID = 9, VSG = 0.56 V, gm*ro = 130: doc/sizing.md
xp2 pg pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u    ; the unit of every vcc output: same size as P1 (doc/sizing.md)
xq1 a a f vss npn13G2 Nx=1                                                              ; 25 uA, JC = 0.22 mA/um^2, VBE = 0.75 V, beta = 780: doc/sizing.md
xq2 pg a nr vss npn13G2 Nx=1 m=8                                                        ; 8 x 3.1 uA: ΔVBE = kT/q ln 8 = 54 mV (doc/sizing.md: VBE 60 mV/decade)
xrc1 nr nm vss rsil w=0.5u l=140u b=0                                                   ; 1.94 kohm, 85 % of Rc, +3100 ppm/K
xrc2 nm f vss rppd w=2u l=2.4u b=0                                                      ; 0.34 kohm, 15 % of Rc, +170 ppm/K
xq3 pbd a f vss npn13G2 Nx=1                                                            ; copy of Q1 (25 uA) into the vdd domain's PMOS diode Pb
xnf f en f2 vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u     ; emitter foot, two in series (75 uA in triode at VGS = vdd: 4 mV each, shared by all emitters); open when en low
xnf2 f2 en vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u    ; the stack cuts the foot's off leakage, which would otherwise run the core weakly at fast-hot
xcpg pg vcc cap_cmim w=52u l=52u                                                        ; 4 pF: pg filtered below ~20 MHz against the tails' noise
* wire: pg to the ten output units, 400 um metal 2
cwpg pg vss 60f

* ---- start-up --------------------------------------------------------------------------
xpsu s enb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up (< 1 uA) of the start-up gate when en high
xnse s enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; start-up held off when en low
xns s ntd vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u          ; senses the core: as Nt, 5 uA when running (>> Psu), s low; below Psu under 2 uA of core current
xnsu y s vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; kick: pulls pg down (tens of uA) while s is high; long, so its off leakage into pg stays low when en is low
xncs pg vdd y vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; cascode with gate at vdd: Nsu never sees vcc, its drain-gate < 0.4 V

* ---- vcc outputs (units of P2) ----------------------------------------------------------
xpvco ivco pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=4 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; 100 uA
xpbuf ibuf pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=4 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; 100 uA
xpd0 idiv0 pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=6 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; 150 uA
xpd1 idiv1 pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=4 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; 100 uA
xpd2 idiv2 pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=3 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; 75 uA
xpd3 idiv3 pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=3 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; 75 uA
xpcml icml pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u ; 50 uA
xprep vvar pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 m=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u ; 50 uA into the replica; VSD = 0.3..0.5 V (vvar 1.0..1.2 V)
* wire: to vco_core, 600 um metal 3
cwo1 ivco vss 100f
* wire: to outbuf, 600 um metal 3
cwo2 ibuf vss 100f
* wire: to the first cml_div2, 500 um metal 3
cwo3 idiv0 vss 80f
* wire: 500 um metal 3
cwo4 idiv1 vss 80f
* wire: 500 um metal 3
cwo5 idiv2 vss 80f
* wire: 500 um metal 3
cwo6 idiv3 vss 80f
* wire: to cml2cmos, 500 um metal 3
cwo7 icml vss 80f

* ---- vdd-domain reference (from Q3) ----------------------------------------------------
xpb pbd pbd vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u      ; 25 uA from Q3, gm/ID = 9 (doc/sizing.md); Q3's collector at vdd - 0.56 V
xpbo pbd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; off: pbd to vdd
xpt ntd pbd vdd vdd sg13_lv_pmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u   ; 5 uA (a fifth of Pb) into Nt, the start-up's sense of the core
xnt ntd ntd vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u          ; 5 uA at 1 uA/um, L = 1 um: gm/ID = 18, VGS = 0.29 V (doc/sizing.md)
xnto ntd enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off: Nt's gate line to vss

* ---- reference string: vrm = vdd/2 (vmid and the iref_cp reference) -----------------------
xrd1 vdd s3 vss rppd w=0.5u l=115u b=0                                                  ; 60 kohm units, four alike for the ratio; 5 uA in all
xrd2 s3 vrm vss rppd w=0.5u l=115u b=0  ; as xrd1
xrd3 vrm s1 vss rppd w=0.5u l=115u b=0  ; as xrd1
xrd4 s1 sf vss rppd w=0.5u l=115u b=0  ; as xrd1
xnsf sf en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; string foot, 5 uA in triode: < 1 mV (0.2 % of vrm); open when en low
xcvr vrm vss cap_cmim w=20u l=20u                                                       ; 0.6 pF: string noise filtered (with 60 kohm: 4 MHz)

* ---- iref_cp: vdd/2 across Rref -----------------------------------------------------------
* Amplifier Ai: PMOS pair from vcc (inputs at 0.57..0.63 V leave a PMOS tail 0.3 V at
* vcc = 1.425 V and -40 C, where an NMOS pair would leave its tail none), NMOS mirror load.
xpit ti pg vcc vcc sg13_lv_pmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u     ; tail 5 uA: a fifth of the core unit at the same density (doc/sizing.md)
xpi1 di1 z ti ti sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u           ; pair, 2.5 uA each at 0.5 uA/um, L = 0.5 um: gm/ID = 18 (doc/sizing.md); own well at ti
xpi2 oi vrm ti ti sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; as xpi1, its matched half
xni1 di1 di1 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; mirror load, 2.5 uA/um, L = 1 um: VGS = 0.35 V, gm*ro = 33 (doc/sizing.md)
xni2 oi di1 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xni1, its matched half
xpio oi en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; off: Pm gates to vdd, iref_cp off
xcci oi vdd cap_cmim w=37u l=37u                                                        ; 2 pF: dominant pole of the Rref loop
xpm1 z oi vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u         ; 30 uA at 3 uA/um, L = 1 um: gm/ID = 7, VSG = 0.61 V (doc/sizing.md)
xpm2 iref_cp oi vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u   ; copy of Pm1 into the pump's diode (0.45..0.6 V against Pm1's 0.6 V: < 1 %)
xrref z vss vss rppd w=2u l=158u b=0                                                    ; Rref = 20 kohm, w = 2 um as R1 (10.5 kohm): matched sheet, Icp R1 = 4 vdd (10.5/20)
* wire: to cp, 500 um metal 3
cwir iref_cp vss 80f

* ---- vmid buffer and vvar replica -------------------------------------------------------
* Amplifier Am as Ai; its NMOS load runs at the density of Nout, so om rests where Nout
* needs it (no systematic offset). Nout sinks the replica's 50 uA and Pup's 50 uA.
xpmt tm pg vcc vcc sg13_lv_pmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u     ; tail 5 uA (doc/sizing.md)
xpm1a dm1 vmid tm tm sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u        ; pair, 2.5 uA each, gm/ID = 18, gm = 45 uS (doc/sizing.md)
xpm2a om vrm tm tm sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; as xpm1a, its matched half
xnl1 dm1 dm1 vss vss sg13_lv_nmos w=0.4u l=0.25u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; mirror load at 6.25 uA/um, the density of Nout (1/40 of it)
xnl2 om dm1 vss vss sg13_lv_nmos w=0.4u l=0.25u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; as xnl1, its matched half
xnmo om enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off: Nout off
xnout vmid om vss vss sg13_lv_nmos w=16u l=0.25u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u ; 100 uA at 6.25 uA/um, L = 0.25 um: gm/ID = 13, gm = 1.3 mS, VGS = 0.41 V (doc/sizing.md)
xccm om vmid cap_cmim w=52u l=52u                                                       ; 4 pF Miller: GBW 1.8 MHz, below gm(Nout)/29 pF = 7 MHz with the filter capacitor on
xpup vmid pbd vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u ; 50 uA pull-up (2 x Pb): with the replica vmid sources 100 uA into a held filter
xnrep vvar vvar vmid vss sg13_lv_nmos w=2.5u l=0.25u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; replica, 50 uA at 20 uA/um, L = 0.25 um like the varactor: the density at which the varactor sections place their C-V steps about vmid (gm/ID = 9.5, doc/sizing.md)
* wire: to cp, 500 um metal 3
cwvm vmid vss 80f
* wire: to varactor, 500 um metal 3
cwvv vvar vss 80f
.ends bias
