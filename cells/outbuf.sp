* outbuf: CML output buffer from the tank to the serializer's clock input, 1.5 V (vcc)
* Ports: ip in op on ibias vcc vss
*
* One npn13G2 differential pair with rppd loads to vcc and an sg13_lv_nmos current source tail,
* loaded by 50 fF per side. The inputs come from the tank (common mode about vcc, about +-0.3 to
* +-0.5 V per side): AC-coupled through cap_cmim and biased through rppd from nbo, which is
* Vbe of a replica npn13G2 (xqr) plus 0.3 V across an rppd (xrm). So the pair's emitters sit
* about 0.25 V above vss at the crossing at every corner, and the pair's level never depends on
* the tank's common mode. The coupling cap against the base's capacitance passes about 0.45 of
* the tank's swing; the pair needs only +-0.1 V to switch fully, and the bases stay low enough
* that Vbc of the on device stays under +0.4 V.
* The circuit is symmetric, so the duty cycle at the differential crossing is 50 % up to
* mismatch; the pair is switched hard (the input is 10 times the 4 kT/q it needs), which makes
* the crossing insensitive to the pair's offset.
*
* Stack budget (5 mA tail; Vbe of npn13G2 Nx=4 at 2.5 mA, doc/sizing.md):
*                         typical (1.5 V, 27 C)     slow-cold (1.425 V, -40 C)
*   load drop I*R         0.33 V                    0.35 V (rppd wcs)
*   pair Vce (on side)    0.50 V                    0.40 V
*   base level nbo        1.13 V                    1.20 V
*   tail Vds (crossing)   0.26 V                    0.25 V
* Vbc of the on device = nbo + base swing - (vcc - I*R): +0.2 V typical, +0.35 V slow-cold.
*
* Bias: ibias (ibuf, 100 uA from the bias cell) is sunk in xmref and mirrored x50 into the tail.
* Power at typical: 5.0 mA tail + 0.06 mA replica + the switching surges of the tail node:
* 7.9 mW from vcc (outbuf bench); the 100 uA reference adds 0.15 mW in the bias cell.
.subckt outbuf ip in op on ibias vcc vss
* ---- bias: tail mirror reference and the bases' level
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 100 uA at 25 uA/um: gm/ID = 9.5 at L = 0.13 um, saturated from 0.2 V (doc/sizing.md)
xmt tail ibias vss vss sg13_lv_nmos w=200u l=0.13u ng=20 as=41p ad=38p ps=228u pd=208u  ; tail: 50 x xmref = 5 mA at the same density; L = 0.13 um keeps its drain capacitance small, which the emitters' 32 GHz ripple would charge
xrb vcc nbo vss rppd w=0.5u l=11u b=0  ; about 5.9 kohm: 60 uA into the replica at (vcc - nbo) = 0.36 V
xqr nbo nbo nrm vss npn13G2 Nx=1  ; replica: 60 uA in one emitter; Vbe 64 mV under the pair's at 0.63 mA an emitter (26 mV x ln 10.5; doc/sizing.md)
xrm nrm vss vss rppd w=0.5u l=9.5u b=0  ; about 5.1 kohm: 0.31 V under the replica = 0.25 V of tail headroom + the 64 mV density offset
* ---- inputs: AC coupling and bias
xcp ip bp cap_cmim w=4.5u l=4.5u  ; 30 fF: about 0.45 of the tank's swing reaches the base (the base's own capacitance is about 40 fF on average)
xcn in bn cap_cmim w=4.5u l=4.5u  ; as xcp
xrgp nbo bp vss rppd w=0.5u l=11u b=0  ; about 5.9 kohm: bias corner 0.3 GHz with 100 fF, far under 14 GHz; 8 uA of base current drops 50 mV
xrgn nbo bn vss rppd w=0.5u l=11u b=0  ; as xrgp
* ---- the pair
xq1 on bp tail vss npn13G2 Nx=4  ; 2.5 mA at the crossing, 5 mA on: fT 214 GHz at Nx = 4 (doc/sizing.md), 13 times 16 GHz
xq2 op bn tail vss npn13G2 Nx=4  ; as xq1
xr1 vcc op vss rppd w=6u l=1.27u b=0  ; 66 ohm: 0.33 V swing per side at 5 mA; RC with 60 fF = 4 ps; w = 6 um carries 5 mA
xr2 vcc on vss rppd w=6u l=1.27u b=0  ; as xr1
* ---- estimated wire loads (until the block is drawn)
cwbp bp vss 2f
* wire: bp, about 15 um metal 2 from the coupling cap to the base
cwbn bn vss 2f
* wire: bn, as cwbp
cwop op vss 4f
* wire: op, about 30 um metal 3 from the collector to the cell's output pin
cwon on vss 4f
* wire: on, as cwop
cwt tail vss 2f
* wire: tail, about 15 um metal 1 from the emitters to the tail
.ends outbuf
