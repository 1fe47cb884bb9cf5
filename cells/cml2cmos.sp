* cml2cmos: 1 GHz differential CML (vcc domain) to a rail-to-rail 1.2 V CMOS clock (vdd domain)
* Ports: ip in out ibias vcc vdd vss
*
* The CML input (stage 4 of the divider: +-0.11 V per side around vcc - 0.11 V) is AC-coupled
* through cap_cmim to an sg13_lv_nmos differential pair in the vdd domain, so no 1.5 V level
* reaches a 1.2 V device. The gates are biased through rppd from nbc = Vgs of a replica of one
* pair device (xmpr, at the pair's density) plus 0.22 V across an rppd (xrm), the tail's
* headroom; the replica's current comes from vdd through xrb.
* Stage A (rppd loads, gain 3.8) lifts +-0.09 V at the gates to +-0.3 V, enough to switch
* stage B fully; stage B, loaded by an sg13_lv_pmos mirror, turns the signal single-ended at
* node a, which rises on xm4's 200 uA and falls on xm10's 200 uA: the same slope both ways.
* a is AC-coupled to the first of two inverters, whose input is biased at its own switching point
* by a replica inverter (input tied to output) through rppd: it switches where a crosses its mean.
* The two inverters square a to rail to rail and drive the TSPC divider's clock input; out is in
* phase with ip. vcc only brings the input; no device here connects to it.
*
* Duty (design failure: one mirror-loaded pair alone gave 67 %): +-0.055 V at its gates steered
* only part of the tail, so a moved slowly and asymmetrically through the inverter's switching
* point. With stage A in front, a swings 0.3 to 1.2 V but its middle and the inverter's switching
* point (0.5 V) still differed by 0.25 V: 64 %. The inverter now sees a through a capacitor,
* centred on its own switching point by the replica.
*
* Headroom in the vdd domain (vdd 1.14 V at slow): stage A: load drop 0.3 V, pair Vds 0.35 V,
* tail Vds 0.22 V; stage B: mirror Vsg 0.6 V, pair Vds 0.2 V, tail Vds 0.25 V.
*
* Bias: ibias (icml, 50 uA from the bias cell) is sunk in xmref and mirrored x4 into each tail.
* Power at typical from vdd: 0.4 mA of tails, 20 uA of gate replica, 25 uA of replica inverter
* and the inverters' switching at 1 GHz: 0.53 mW (cml2cmos bench); the 50 uA reference adds
* 75 uW from vcc in the bias cell.
.subckt cml2cmos ip in out ibias vcc vdd vss
* ---- bias: tail mirror reference and the gates' level
xmref ibias ibias vss vss sg13_lv_nmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 50 uA at 10 uA/um: gm/ID = 12 at L = 0.25 um, saturated from 0.17 V (doc/sizing.md)
xmt tail ibias vss vss sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u  ; tail of stage A: 4 x xmref = 200 uA
xrb vdd nbc vss rppd w=0.5u l=46u b=0  ; about 24 kohm: 20 uA into the replica at (vdd - nbc) = 0.48 V
xmpr nbc nbc nrm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; replica of a pair device at 1/5 width, 20 uA = the pair's 10 uA/um at the crossing
xrm nrm vss vss rppd w=0.5u l=21u b=0  ; about 11 kohm: 0.22 V under the replica, the tail's headroom
* ---- inputs: AC coupling and bias
xcp ip gp cap_cmim w=5.8u l=5.8u  ; 50 fF against the gate's 12 fF: 80 % of the input reaches the gate
xcn in gn cap_cmim w=5.8u l=5.8u  ; as xcp
xrgp nbc gp vss rppd w=0.5u l=38u b=0  ; about 20 kohm: bias corner 130 MHz with 60 fF, under 1 GHz
xrgn nbc gn vss rppd w=0.5u l=38u b=0  ; as xrgp
* ---- stage A: differential pre-amplifier, rppd loads (gain 3.5)
xm1 an gp tail vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  ; 100 uA at the crossing = 10 uA/um: gm/ID = 12.7, fT = 66 GHz at L = 0.13 um (doc/sizing.md)
xm2 ap gn tail vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  ; as xm1
xra vdd ap vss rppd w=0.5u l=5.6u b=0  ; 3 kohm: gain gm*R = 1.27 mS * 3 kohm = 3.8, so +-0.07 V in gives +-0.25 V; output common mode vdd - 0.3 V
xrb2 vdd an vss rppd w=0.5u l=5.6u b=0  ; as xra
* ---- stage B: the mirror-loaded pair, switched fully by stage A, turns the signal single-ended
xm9 d1 ap tailb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  ; as xm1; its gate at vdd - 0.3 V leaves 0.25 V across its tail
xm10 a an tailb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  ; as xm9
xmtb tailb ibias vss vss sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u  ; tail of stage B: 4 x xmref = 200 uA
xm3 d1 d1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  ; mirror diode: 10 uA/um, gm/ID = 10, Vsg 0.57 V (doc/sizing.md); pole gm/C = 1 mS / 25 fF = 6 GHz
xm4 a d1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  ; as xm3: a rises on 200 uA from xm4 and falls on 200 uA into xm10, the same slope
* ---- squaring: a is AC-coupled to the first inverter, whose input is held at its own switching
* point by a replica inverter (input tied to output), so the inverter switches where a crosses
* its mean, wherever the inverter's threshold sits against a's levels at a corner
xcs a x cap_cmim w=5.8u l=5.8u  ; 50 fF against the inverter's 3 fF of gate: 94 % of a reaches x
xmrp vm vm vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; replica of xm5: with xmrn it sits at the inverter's switching point (about 25 uA)
xmrn vm vm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; replica of xm6
xrs vm x vss rppd w=0.5u l=77u b=0  ; about 40 kohm: with 55 fF the coupling corner is 72 MHz, under 1 GHz
xm5 b x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; first inverter: small, 3 fF on x; P/N = 1.5
xm6 b x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xm5
xm7 out b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; output: drives the TSPC clock (about 6 fF of gate) and 20 um of wire in 20 ps
xm8 out b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; P/N = 2, the mobility ratio (doc/sizing.md)
* ---- estimated wire loads (until the block is drawn)
cwgp gp vss 1f
* wire: gp, about 10 um metal 2 from the coupling cap to the gate
cwgn gn vss 1f
* wire: gn, as cwgp
cwap ap vss 1f
* wire: ap, about 8 um metal 1 from stage A to stage B
cwan an vss 1f
* wire: an, as cwap
cwa a vss 1f
* wire: a, about 10 um metal 1 from the mirror to the first inverter
cwx x vss 1f
* wire: x, about 8 um metal 1
cwb b vss 1f
* wire: b, about 8 um metal 1
.ends cml2cmos
