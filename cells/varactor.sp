* varactor: linearised MOS varactor of the herzlock oscillator tank (DR-1, DR-4, DR-6).
* Four sections; in each, an sg13_lv_nmos (rfmode=1, L = 0.25 um like the bias cell's replica)
* per tank side has its gate AC-coupled to the tank through cap_cmim and biased through rppd
* from one of four staggered levels, and its source and drain on vtune (bulk at vss). Raising
* vtune lowers every gate's VGS, so capacitance falls and f rises (Kvco > 0, DR-1). The levels
* are vvar, 0.88, 0.76 and 0.64 x vvar from one high-ohm rppd divider (under the 2 uA allowed
* from vvar; benches/varactor.sp prints it). vvar = vmid + VGS of the bias cell's replica;
* with the replica at 20 uA/um (W = 0.3 um, 6 uA: vvar = vmid + 0.57 V at tt) the four C-V
* steps sit at vtune of about 0.75, 0.6, 0.45 and 0.3 V, and the tank's swing on the gates
* (about +-0.35 V) smears them into one slope over the window (DR-4). The end sections are the
* larger (5, 1, 2, 2 fingers) to lift the window's ends: at the 16 GHz code (40, tt) Kvco runs
* 290 to 550 MHz/V, mean 417 MHz/V, W = 250 MHz, peak/mean 1.22 to 1.31 in 50 mV steps (the
* spread is the transient's frequency resolution; benches/vco_core.sp runs).
* Gate pairs of a section swing in antiphase, so each level node is a differential AC ground.
* Each section device is m parallel copies of one 1 um finger: the rf model carries a fixed
* gate contact resistance per device, which m divides (Q about 14 at full inversion, 20 depleted).
* Ports: tp tn vtune vvar vss.
.subckt varactor tp tn vtune vvar vss
xs1 tp tn vtune vvar vss varactor_section nf=5 cw=7u     ; gates at vvar: the step at the top of the window; the largest end section holds the gain up there (peak/mean 1.21, vco bench)
xs2 tp tn vtune lv2 vss varactor_section nf=1 cw=3.2u    ; gates at 0.88 vvar: the step near vmid, where the others overlap; the smallest, so the gain does not peak there (DR-4)
xs3 tp tn vtune lv3 vss varactor_section nf=2 cw=4.5u    ; gates at 0.76 vvar: the step below vmid
xs4 tp tn vtune lv4 vss varactor_section nf=2 cw=4.5u    ; gates at 0.64 vvar: the step at the bottom of the window, end section
* level divider: 3 x 72 + 384 kohm
xrd1 vvar lv2 vss rppd w=0.4u l=22u b=4     ; 72 kohm: lv2 = 0.88 vvar
xrd2 lv2 lv3 vss rppd w=0.4u l=22u b=4      ; 72 kohm: lv3 = 0.76 vvar
xrd3 lv3 lv4 vss rppd w=0.4u l=22u b=4      ; 72 kohm: lv4 = 0.64 vvar
xrd4 lv4 vss vss rppd w=0.4u l=60u b=9      ; 384 kohm: the divider's foot
.ends varactor

* One section: a varactor device on each side, gates AC-coupled and biased from lv.
.subckt varactor_section tp tn vtune lv vss
.param nf=3 cw=5.5u
xca tp gp cap_cmim w={cw} l={cw}   ; coupling, cw^2 x 1.5 fF/um^2 (15 fF a finger): 3 x the section's 5 fF a finger at full inversion, so the section keeps 0.75 of its C swing
xcb tn gn cap_cmim w={cw} l={cw}   ; as xca
xmp vtune gp vtune vss sg13_lv_nmos w=1u l=0.25u ng=1 m={nf} as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
+ rfmode=1   ; nf copies of a 1 um finger: 5 fF a finger inverted, 1.7 fF depleted (benches/varactor.sp); L = 0.25 um to track the replica
xmn vtune gn vtune vss sg13_lv_nmos w=1u l=0.25u ng=1 m={nf} as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
+ rfmode=1   ; as xmp
xrp lv gp vss rppd w=0.4u l=15u b=1   ; 20 kohm: gate bias; loss k^2/R under 0.5 % of the tank's conductance for the four sections
xrn lv gn vss rppd w=0.4u l=15u b=1   ; as xrp
cwg gp vss 0.5f   ; wire: gate feed from the coupling capacitor, 10 um of Metal2
cwn gn vss 0.5f   ; wire: as cwg
.ends varactor_section
