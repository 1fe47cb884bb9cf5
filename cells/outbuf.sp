.subckt outbuf ip in op on ibias vcc vss
* ---- BIAS AND BASE LEVEL
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 100 uA at 25 uA/um and L = 0.13 um for gm/ID = 9.5 (doc/sizing.md)
xmt tail ibias vss vss sg13_lv_nmos w=200u l=0.13u ng=20 as=41p ad=38p ps=228u pd=208u  ; tail, 50 x xmref = 5 mA, at the least L because the emitters' 32 GHz ripple charges its drain capacitance
xrb vcc nbo vss rppd w=0.5u l=11u b=0  ; about 5.9 kohm for 60 uA into the replica across 0.36 V
xqr nbo nbo nrm vss npn13G2 Nx=1  ; replica, 60 uA in one emitter, its Vbe 64 mV under the pair's 0.63 mA an emitter (doc/sizing.md)
xrm nrm vss vss rppd w=0.5u l=9.5u b=0  ; about 5.1 kohm, 0.31 V under the replica for 0.25 V of tail headroom and the 64 mV density offset

* ---- INPUT COUPLING
xcp ip bp cap_cmim w=4.5u l=4.5u  ; 30 fF against the base's 40 fF or so passes about 0.45 of the tank's swing
xcn in bn cap_cmim w=4.5u l=4.5u  ; as xcp
xrgp nbo bp vss rppd w=0.5u l=11u b=0  ; about 5.9 kohm, bias corner 0.3 GHz with 100 fF, 50 mV drop at 8 uA of base current
xrgn nbo bn vss rppd w=0.5u l=11u b=0  ; as xrgp

* ---- PAIR AND LOADS
xq1 on bp tail vss npn13G2 Nx=4  ; 2.5 mA at the crossing and 5 mA on, fT 214 GHz at Nx = 4 (doc/sizing.md)
xq2 op bn tail vss npn13G2 Nx=4  ; as xq1
xr1 vcc op vss rppd w=6u l=1.27u b=0  ; 66 ohm for 0.33 V a side at 5 mA, 6 um wide to carry the 5 mA
xr2 vcc on vss rppd w=6u l=1.27u b=0  ; as xr1

* ---- WIRE LOADS
cwbp bp vss 2f ; wire: about 15 um metal 2 from the coupling cap to the base
cwbn bn vss 2f ; wire: as cwbp
cwop op vss 4f ; wire: about 30 um metal 3 from the collector to the cell's output pin
cwon on vss 4f ; wire: as cwop
cwt tail vss 2f ; wire: about 15 um metal 1 from the emitters to the tail
.ends outbuf
