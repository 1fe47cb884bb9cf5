.subckt varactor tp tn vtune vvar vss
xs1 tp tn vtune vvar vss varactor_section nf=5 cw=7u     ; gates at vvar for the step at the top of the window, the largest so that the gain holds up there
xs2 tp tn vtune lv2 vss varactor_section nf=1 cw=3.2u    ; gates at 0.88 vvar for the step near vmid, the smallest because the other steps overlap there
xs3 tp tn vtune lv3 vss varactor_section nf=2 cw=4.5u    ; gates at 0.76 vvar for the step below vmid
xs4 tp tn vtune lv4 vss varactor_section nf=2 cw=4.5u    ; gates at 0.64 vvar for the step at the bottom of the window

* ---- LEVEL DIVIDER
xrd1 vvar lv2 vss rppd w=0.4u l=22u b=4     ; 72 kohm, lv2 = 0.88 vvar
xrd2 lv2 lv3 vss rppd w=0.4u l=22u b=4      ; 72 kohm, lv3 = 0.76 vvar
xrd3 lv3 lv4 vss rppd w=0.4u l=22u b=4      ; 72 kohm, lv4 = 0.64 vvar
xrd4 lv4 vss vss rppd w=0.4u l=60u b=9      ; 384 kohm foot, 600 kohm in all for the 2 uA allowed from vvar

* ---- DECOUPLING
* A vtune step couples onto the gates, and their charge went back through the 20 kohm into the
* bare taps, which held part of the step back for 10 ns and more.
xdv vvar vss cap_cmim w=51.6u l=51.6u       ; 4 pF: xs1's 50 fF of gate moves vvar by about 1 % of a vtune step, and with the replica's diode it filters vvar's noise
xd2 lv2 vss cap_cmim w=12.9u l=12.9u        ; 0.25 pF: xs2's 10 fF of gate moves lv2 by 3 % of the step, back over its 63 kohm in about 20 ns
xd3 lv3 vss cap_cmim w=18.3u l=18.3u        ; 0.5 pF: 3 % for xs3's 20 fF, about 60 ns over 109 kohm
xd4 lv4 vss cap_cmim w=18.3u l=18.3u        ; 0.5 pF: 3 % for xs4's 20 fF, about 80 ns over 138 kohm; four times as much would leave the divider 10 to 20 mV short 2 us after vvar rises
.ends varactor

* ---- ONE SECTION
.subckt varactor_section tp tn vtune lv vss
.param nf=3 cw=5.5u
xca tp gp cap_cmim w={cw} l={cw}   ; coupling at 15 fF a finger, three times the device's 5 fF inverted, so that the section keeps 0.75 of its C swing
xcb tn gn cap_cmim w={cw} l={cw}   ; as xca
xmp vtune gp vtune vss sg13_lv_nmos w=1u l=0.25u ng=1 m={nf} as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
+ rfmode=1   ; nf copies of a 1 um finger (5 fF inverted, 1.7 fF depleted), L = 0.25 um to track the bias cell's replica
xmn vtune gn vtune vss sg13_lv_nmos w=1u l=0.25u ng=1 m={nf} as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
+ rfmode=1   ; as xmp
xrp lv gp vss rppd w=0.4u l=15u b=1   ; 20 kohm gate bias, its loss under 0.5 % of the tank's conductance for the four sections
xrn lv gn vss rppd w=0.4u l=15u b=1   ; as xrp
cwg gp vss 0.5f   ; wire: gate feed from the coupling capacitor, 10 um of Metal2
cwn gn vss 0.5f   ; wire: as cwg
.ends varactor_section
