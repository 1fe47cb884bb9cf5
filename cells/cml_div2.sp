* cml_div2: HBT master-slave divide-by-2, current-mode logic on one HBT level, 1.5 V (vcc)
* Ports: ip in op on ibias vcc vss
*
* Two D latches in a ring, the slave's output fed back inverted to the master's input. Each
* latch: an npn13G2 data pair and an npn13G2 cross-coupled hold pair on rppd loads to vcc, each
* pair with its own sg13_lv_nmos current source tail. The clock does not sit under the pairs: it
* drives two npn13G2 "stealers", collectors at vcc, emitters on the pairs' common emitters. A
* stealer whose base rises above vcc (the level of the pair's higher base, since one output of a
* latch is always at vcc) takes its pair's whole tail current into vcc and turns the pair off;
* below vcc it is off. The master tracks while ip is high, the slave while in is high. op/on are
* the slave's collectors: common mode vcc - I*R/2, no followers (cells.md, CML outputs).
*
* Why one level (design failure: MOS clock pair, see the report): two HBT levels do not fit at
* slow-cold (the data pair's emitters sit one Vbe under vcc, 1.425 - 0.95 = 0.47 V; an HBT clock
* pair there would need its emitters at -0.15 V). A MOS clock pair fits, but needs +-0.15 V at
* its gates to steer the current, while stage 3 gave stage 4 +-0.07 V: the chain stopped at
* stage 2. An HBT stealer steers with +-0.1 V (3 kT/q at 105 C: 95 %), and its tail has 0.45 V.
*
* Clock inputs: ip, in are AC-coupled (cap_cmim) to the stealers' bases and biased through rppd
* from vcc, which is the level the stealers must cross: the higher base of each pair is at vcc
* (the load of the off side carries no current), so the stealers switch at vcc +- a few kT/q at
* every corner and temperature, whatever the previous stage's common mode (DR-2). Vbe cancels
* between stealer and pair; nothing here depends on its value.
*
* Bias: ibias (from the bias cell, 150/100/75/75 uA for stages 1 to 4) is sunk in xmref and
* mirrored x5 into each of the four tails, x20 in the cell: 3.0/2.0/1.5/1.5 mA. Each pair
* conducts half the time, so a pair's 0.75 mA (stage 1) gives a swing of 0.45 V on 600 ohm.
* One cell for all stages: the swing scales with the stage's current, 0.45/0.3/0.22/0.22 V
* single-ended. Stage 4 needs +-0.1 V at its stealers at 105 C (design failure: with 450 ohm,
* stage 3's +-0.08 V let stage 4 pass its clock through at 105 C, fb = f/16).
*
* Stack budget (stage 1, 0.75 mA a tail; Vbe of npn13G2 Nx=1, doc/sizing.md, and its shift of
* about -1.3 mV/K):
*                         typical (1.5 V, 27 C)     slow-cold (1.425 V, -40 C)
*   load drop I*R         0.45 V                    0.47 V (rppd wcs)
*   pair, on side: Vce    Vbe - I*R = 0.41 V        0.94 - 0.47 = 0.47 V
*   clock (stealer) Vce   Vbe = 0.86 V              Vbe = 0.94 V (collector at vcc)
*   tail Vds              1.5 - 0.86 = 0.64 V       1.425 - 0.94 = 0.48 V
* (no clock pair in the stack). The on-side pair device has its base at vcc and its collector at
* vcc - I*R, so Vbc = +I*R = 0.45 V at stage 1 (0.22 V at stages 3, 4): soft saturation, which the
* divider bench's operating points and stage 1's range at 105 C show it tolerates. Vbc of a
* stealer = its base swing above vcc, +0.4 V at most with the tank's +-0.5 V.
*
* Power at typical from vcc: stage 1 (150 uA) 3.0 mA of tails, 4.6 mW (cml_div2 bench, with the
* tail surges at 16 GHz); stages 2 to 4 about 3.0, 2.3 and 2.3 mW. The reference (150 uA, 0.23 mW)
* is drawn in the bias cell.
.subckt cml_div2 ip in op on ibias vcc vss
* ---- bias: tail mirror reference
xmref ibias ibias vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u  ; 150 uA at 25 uA/um: gm/ID = 9.5 at L = 0.13 um, saturated from 0.2 V (doc/sizing.md); its Vds (Vgs, 0.6 V) is near the tails' (0.5 to 0.65 V)
* ---- clock inputs: AC coupling and bias at vcc
xcp ip ckp cap_cmim w=8.2u l=8.2u  ; 100 fF against the two stealer bases' 15 to 30 fF: 80 to 87 % of the input reaches them
xcn in ckn cap_cmim w=8.2u l=8.2u  ; as xcp
xrgp vcc ckp vss rppd w=0.5u l=19u b=0  ; about 10 kohm: bias corner 130 MHz with 120 fF, under stage 4's 2 GHz; 1 uA of base current drops 10 mV
xrgn vcc ckn vss rppd w=0.5u l=19u b=0  ; as xrgp
* ---- master latch: tracks while ckp is high; d = slave output inverted, q = (mp, mn)
xr1 vcc mp vss rppd w=1u l=2.05u b=0  ; 600 ohm: 0.45 V swing at 0.75 mA (stage 1), 0.22 V at 0.375 mA (stages 3, 4), which stage 4 needs at 105 C; RC with 30 fF = 18 ps
xr2 vcc mn vss rppd w=1u l=2.05u b=0  ; as xr1
xq1 mn on em vss npn13G2 Nx=1  ; data pair: 0.75 mA at stage 1, fT 240 GHz near its peak at Nx = 1 (doc/sizing.md)
xq2 mp op em vss npn13G2 Nx=1  ; as xq1
xq3 mn mp hm vss npn13G2 Nx=1  ; hold pair, as xq1: loop gain gm*R = 600 ohm * 0.75 mA / 2 / 26 mV = 8.7
xq4 mp mn hm vss npn13G2 Nx=1  ; as xq3
xq9 vcc ckn em vss npn13G2 Nx=1  ; stealer: takes the data pair's tail while ckn is high (master holds); one emitter as the pair's
xq10 vcc ckp hm vss npn13G2 Nx=1  ; stealer: takes the hold pair's tail while ckp is high (master tracks)
xmt1 em ibias vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u  ; tail: 5 x xmref, 0.75 mA at stage 1; L = 0.13 um keeps the emitter node's capacitance small
xmt2 hm ibias vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u  ; as xmt1
* ---- slave latch: tracks while ckn is high; d = (mp, mn), q = (op, on)
xr3 vcc op vss rppd w=1u l=2.05u b=0  ; as xr1
xr4 vcc on vss rppd w=1u l=2.05u b=0  ; as xr1
xq5 on mp es vss npn13G2 Nx=1  ; as xq1
xq6 op mn es vss npn13G2 Nx=1  ; as xq1
xq7 on op hs vss npn13G2 Nx=1  ; as xq3
xq8 op on hs vss npn13G2 Nx=1  ; as xq3
xq11 vcc ckp es vss npn13G2 Nx=1  ; stealer: takes the slave's data pair tail while ckp is high (slave holds)
xq12 vcc ckn hs vss npn13G2 Nx=1  ; stealer: takes the slave's hold pair tail while ckn is high (slave tracks)
xmt3 es ibias vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u  ; as xmt1
xmt4 hs ibias vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u  ; as xmt1
* ---- estimated wire loads (until the block is drawn)
cwmp mp vss 3f
* wire: mp, about 25 um metal 2 (master collectors to the slave's data bases and the hold pair)
cwmn mn vss 3f
* wire: mn, as cwmp
cwop op vss 3f
* wire: op, about 25 um metal 2 (slave collectors back to the master's data bases)
cwon on vss 3f
* wire: on, as cwop
cwckp ckp vss 2f
* wire: ckp, about 20 um metal 3 from the coupling cap to both latches' stealers
cwckn ckn vss 2f
* wire: ckn, as cwckp
cwem em vss 1f
* wire: em, about 10 um metal 1 (emitters to the tail); hm, es, hs alike
cwhm hm vss 1f
* wire: hm, as cwem
cwes es vss 1f
* wire: es, as cwem
cwhs hs vss 1f
* wire: hs, as cwem
.ends cml_div2
