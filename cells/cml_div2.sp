.subckt cml_div2 ip in op on ibias vcc vss
* ---- TAIL REFERENCE
xmref ibias ibias vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u  ; 150 uA at 25 uA/um and L = 0.13 um for gm/ID = 9.5 (doc/sizing.md), its 0.6 V close to the tails' Vds

* ---- CLOCK COUPLING
xcp ip ckp cap_cmim w=8.2u l=8.2u  ; 100 fF against the stealer bases' 15 to 30 fF, so 80 to 87 % of the input reaches them
xcn in ckn cap_cmim w=8.2u l=8.2u  ; as xcp
xrgp vcc ckp vss rppd w=0.5u l=19u b=0  ; about 10 kohm from vcc, bias corner 130 MHz with 120 fF, 10 mV drop at 1 uA of base current
xrgn vcc ckn vss rppd w=0.5u l=19u b=0  ; as xrgp

* ---- MASTER LATCH
xr1 vcc mp vss rppd w=1u l=2.05u b=0  ; 600 ohm, 0.45 V swing at stage 1 and 0.22 V at stages 3 and 4, which stage 4 needs at 105 C
xr2 vcc mn vss rppd w=1u l=2.05u b=0  ; as xr1
xq1 mn on em vss npn13G2 Nx=1  ; data pair, 0.75 mA at stage 1 near the fT peak of 240 GHz (doc/sizing.md)
xq2 mp op em vss npn13G2 Nx=1  ; as xq1
xq3 mn mp hm vss npn13G2 Nx=1  ; hold pair as xq1, loop gain 8.7 at stage 1
xq4 mp mn hm vss npn13G2 Nx=1  ; as xq3
xq9 vcc ckn em vss npn13G2 Nx=1  ; stealer with one emitter as the pair's, takes the data pair's tail while ckn is high
xq10 vcc ckp hm vss npn13G2 Nx=1  ; stealer, takes the hold pair's tail while ckp is high
xmt1 em ibias vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u  ; tail, 5 x xmref, at the least L to keep the emitter node's capacitance small
xmt2 hm ibias vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u  ; as xmt1

* ---- SLAVE LATCH
xr3 vcc op vss rppd w=1u l=2.05u b=0  ; as xr1
xr4 vcc on vss rppd w=1u l=2.05u b=0  ; as xr1
xq5 on mp es vss npn13G2 Nx=1  ; as xq1
xq6 op mn es vss npn13G2 Nx=1  ; as xq1
xq7 on op hs vss npn13G2 Nx=1  ; as xq3
xq8 op on hs vss npn13G2 Nx=1  ; as xq3
xq11 vcc ckp es vss npn13G2 Nx=1  ; stealer, takes the data pair's tail while ckp is high
xq12 vcc ckn hs vss npn13G2 Nx=1  ; stealer, takes the hold pair's tail while ckn is high
xmt3 es ibias vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u  ; as xmt1
xmt4 hs ibias vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u  ; as xmt1

* ---- WIRE LOADS
cwmp mp vss 3f ; wire: about 25 um metal 2 from the master's collectors to the slave's data bases and the hold pair
cwmn mn vss 3f ; wire: as cwmp
cwop op vss 3f ; wire: about 25 um metal 2 from the slave's collectors back to the master's data bases
cwon on vss 3f ; wire: as cwop
cwckp ckp vss 2f ; wire: about 20 um metal 3 from the coupling cap to both latches' stealers
cwckn ckn vss 2f ; wire: as cwckp
cwem em vss 1f ; wire: about 10 um metal 1 from the emitters to the tail
cwhm hm vss 1f ; wire: as cwem
cwes es vss 1f ; wire: as cwem
cwhs hs vss 1f ; wire: as cwem
.ends cml_div2
