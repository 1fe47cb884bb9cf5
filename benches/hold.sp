herzlock hold: vtune held at vmid while the detector sees a reference 6 % off (DR-8)
vdd vdd 0 dc {vdd}
vcc vcc 0 dc {vcc}
vss vss 0 dc 0

* ---- CLOCKS, 50 OHM AND 40 PS EDGES
vref refs 0 pulse(0 {vdd} 0.3n 40p 40p 0.96n 2n)
rref refs refp 50
xrb refp ref vdd vss refbuf
vfb fbs 0 pulse(0 {vdd} 0.5n 40p 40p 0.9016n 1.8832n)   ; 531 MHz, a trial band 1 GHz off
rfb fbs fbp 50
xfb fbp fb vdd vss refbuf   ; stands for fb's tspc_div2, whose edges are of the same kind

* ---- CONTROL LEVELS THROUGH KIT INVERTERS
vhi hi 0 dc {vdd}
vlo lo 0 dc 0
.subckt drv in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; a logic output
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; P/N = 2
.ends drv
xd_on lo on vdd vss drv
xd_off hi off vdd vss drv

* ---- BIAS CELL
* The outputs this bench does not use go into diode-connected npn13G2, as in their destinations.
xb on iref b1 b2 b3 b4 b5 b6 b7 vmid vvar vdd vcc vss bias
xq1 b1 b1 vss vss npn13G2 Nx=1
xq2 b2 b2 vss vss npn13G2 Nx=1
xq3 b3 b3 vss vss npn13G2 Nx=1
xq4 b4 b4 vss vss npn13G2 Nx=1
xq5 b5 b5 vss vss npn13G2 Nx=1
xq6 b6 b6 vss vss npn13G2 Nx=1
xq7 b7 b7 vss vss npn13G2 Nx=1

* ---- DETECTOR, PUMP, FILTER, VARACTOR
xpfd ref fb on up upb dn dnb vdd vss pfd
xcp up upb dn dnb cpo cf1 on vmid on on off iref vdd vss cp
xf cpo vtune cf1 vss lpf
xvar vcc vcc vtune vvar vss varactor

* ---- SECOND CHAIN, PUMP HELD AND DETECTOR RUNNING
* The detector's hold falls at 5 ns, so that the run starts from its reset state. The chain has
* its own bias cell, so that the two chains share no node.
vh2 h2i 0 pwl(0 0 5n 0 5.04n {vdd})
xd_h2 h2i h2 vdd vss drv
xpfd2 ref fb h2 up2 upb2 dn2 dnb2 vdd vss pfd
xcp2 up2 upb2 dn2 dnb2 cpo2 cf2 on vmid2 on on off iref2 vdd vss cp
xf2 cpo2 vtune2 cf2 vss lpf
xvar2 vcc vcc vtune2 vvar2 vss varactor
xb2 on iref2 c1 c2 c3 c4 c5 c6 c7 vmid2 vvar2 vdd vcc vss bias
xr1 c1 c1 vss vss npn13G2 Nx=1
xr2 c2 c2 vss vss npn13G2 Nx=1
xr3 c3 c3 vss vss npn13G2 Nx=1
xr4 c4 c4 vss vss npn13G2 Nx=1
xr5 c5 c5 vss vss npn13G2 Nx=1
xr6 c6 c6 vss vss npn13G2 Nx=1
xr7 c7 c7 vss vss npn13G2 Nx=1

* The deviation reaches its 220 ns value within 2 % by 60 ns, and a 10 ps largest step reads
* it 1 % under a 5 ps one for 40 % less CPU (this deck at tt on the cells of 3bd9630, run by hand).
.control
tran 5p 120n 0 10p
let win = time ge 20e-9
let hold_dev_mv = vecmax(abs(v(vtune) - v(vmid)) * win) * 1e3
let hold_dev_pump_mv = vecmax(abs(v(vtune2) - v(vmid2)) * win) * 1e3
let up2_max_v = vecmax(v(up2) * win)
let dev_mv = hold_dev_mv
if hold_dev_pump_mv gt dev_mv
  let dev_mv = hold_dev_pump_mv
end
echo "hold_dev_mv = $&hold_dev_mv"
echo "hold_dev_pump_mv = $&hold_dev_pump_mv"
echo "dev_mv = $&dev_mv"
echo "up2 peak (detector running), V: $&up2_max_v"
.endc
.end
