.subckt loop_core ref refo fb vtune vmid vvar ivco idiv0 idiv1 idiv2 idiv3 ibuf icml icp0 icp1
+ icp2 hold en vcc vdd vss
xbias en iref_cp ivco idiv0 idiv1 idiv2 idiv3 ibuf icml vmid vvar vdd vcc vss bias
xref ref refo vdd vss refbuf
xpfd refo fbl hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb cpo c1 hold vmid icp0 icp1 icp2 iref_cp vdd vss cp
xlpf cpo vtune c1 vss lpf

* ---- WIRE LOADS
rwfb fb fbl 60    ; wire: fb from the divider to the detector, 150 um of Metal3, 60 ohm
cwfb fbl vss 15f  ; wire: as rwfb, at about 0.1 fF/um
cwref refo vss 10f  ; wire: refbuf to detector and logic-clock divider, 100 um of Metal3
cwcp cpo vss 5f   ; wire: pump output to filter, 50 um of Metal3
cwvt vtune vss 20f  ; wire: filter output to the varactor's vtune, 200 um of Metal3
cwivco ivco vss 20f  ; wire: bias line to the oscillator, 200 um of Metal2
cwvvar vvar vss 20f  ; wire: as cwivco
cwvmid vmid vss 20f  ; wire: as cwivco
.ends loop_core
