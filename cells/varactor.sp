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
