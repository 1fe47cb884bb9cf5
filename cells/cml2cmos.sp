.subckt cml2cmos ip in out ibias vcc vdd vss
* ---- BIAS AND GATE LEVEL
xmref ibias ibias vss vss sg13_lv_nmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 50 uA at 10 uA/um and L = 0.25 um for gm/ID = 12 (doc/sizing.md)
xmt tail ibias vss vss sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u  ; stage A's tail, 4 x xmref = 200 uA
xrb vdd nbc vss rppd w=0.5u l=46u b=0  ; about 24 kohm for 20 uA into the replica across 0.48 V
xmpr nbc nbc nrm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; replica of a pair device at a fifth of its width and the same 10 uA/um
xrm nrm vss vss rppd w=0.5u l=21u b=0  ; about 11 kohm, 0.22 V under the replica for the tail's headroom

* ---- INPUT COUPLING
xcp ip gp cap_cmim w=5.8u l=5.8u  ; 50 fF against the gate's 12 fF, so 80 % of the input reaches the gate
xcn in gn cap_cmim w=5.8u l=5.8u  ; as xcp
xrgp nbc gp vss rppd w=0.5u l=38u b=0  ; about 20 kohm, bias corner 130 MHz with 60 fF
xrgn nbc gn vss rppd w=0.5u l=38u b=0  ; as xrgp

* ---- STAGE A PRE-AMPLIFIER
xm1 an gp tail vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  ; 100 uA at the crossing, 10 uA/um at L = 0.13 um for gm/ID = 12.7 and fT = 66 GHz (doc/sizing.md)
xm2 ap gn tail vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  ; as xm1
xra vdd ap vss rppd w=0.5u l=5.6u b=0  ; 3 kohm for a gain of 3.8 with 1.27 mS, output common mode vdd - 0.3 V
xrb2 vdd an vss rppd w=0.5u l=5.6u b=0  ; as xra

* ---- STAGE B TO SINGLE-ENDED
xm9 d1 ap tailb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  ; as xm1, its gate at vdd - 0.3 V leaves its tail 0.25 V
xm10 a an tailb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  ; as xm9
xmtb tailb ibias vss vss sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u  ; stage B's tail, 4 x xmref = 200 uA
xm3 d1 d1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  ; mirror diode at 10 uA/um for gm/ID = 10 (doc/sizing.md), its pole at 6 GHz
xm4 a d1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  ; as xm3, so a rises and falls on the same 200 uA

* ---- SQUARING
xcs a x cap_cmim w=5.8u l=5.8u  ; 50 fF against the inverter's 3 fF of gate, so 94 % of a reaches x
xmrp vm vm vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; replica of xm5, which with xmrn sits at the inverter's switching point (about 25 uA)
xmrn vm vm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; replica of xm6
xrs vm x vss rppd w=0.5u l=77u b=0  ; about 40 kohm, coupling corner 72 MHz with 55 fF
xm5 b x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; first inverter, small for 3 fF on x, P/N = 1.5
xm6 b x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xm5
xm7 out b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; drives the TSPC clock (about 6 fF of gate) and 20 um of wire in 20 ps
xm8 out b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; P/N = 2 for the mobility (doc/sizing.md)

* ---- WIRE LOADS
cwgp gp vss 1f ; wire: about 10 um metal 2 from the coupling cap to the gate
cwgn gn vss 1f ; wire: as cwgp
cwap ap vss 1f ; wire: about 8 um metal 1 from stage A to stage B
cwan an vss 1f ; wire: as cwap
cwa a vss 1f ; wire: about 10 um metal 1 from the mirror to the first inverter
cwx x vss 1f ; wire: about 8 um metal 1
cwb b vss 1f ; wire: about 8 um metal 1
.ends cml2cmos
