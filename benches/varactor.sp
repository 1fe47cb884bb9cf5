herzlock varactor: differential C and Q at 16 GHz against vtune 0 to 1.2 V (small signal)
* The varactor with its four staggered sections, tank nodes held at vcc through 1 Mohm bench
* resistors, a differential AC test current (the bench's stimulus) across tp and tn.
* vvar from a bench replica (a diode-connected sg13_lv_nmos, W = 0.3 um, L = 0.25 um, 6 uA on
* top of vmid = vdd/2) until the bias cell exists. vtune from 0 to 1.2 V in 50 mV steps;
* C = Im(Y)/w and Q = Im(Y)/Re(Y) at 16 GHz. Small-signal only: in the oscillator the tank's
* swing on the gates smears the sections' steps into one slope (Kvco comes from the vco runs).
* Figures: var_c_ff at 0.3, 0.6, 0.9 V, the span over the window, the least Q there, the peak
* over mean of -dC/dV over the window, the current drawn from vvar and the levels.
.param vt=0.6
vdd vdd 0 dc {vdd}
vcc vcc 0 dc {vcc}
rtp vcc tp 1meg
rtn vcc tn 1meg
ip vcc tp dc 0 ac 1
in vcc tn dc 0 ac -1
vtune vtune 0 dc {vt}
vmid vmid 0 dc {vdd/2}
irep vdd vvarr dc 6u
xrep vvarr vvarr vmid 0 sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6
vivar vvarr vvar dc 0
xvar tp tn vtune vvar 0 varactor
.control
op
let var_vvar_v = v(vvar)
let var_ivvar_ua = i(vivar) * 1e6
let var_lv2_v = v(xvar.lv2)
let var_lv3_v = v(xvar.lv3)
let var_lv4_v = v(xvar.lv4)
echo "var_vvar_v = $&var_vvar_v"
echo "var_ivvar_ua = $&var_ivvar_ua"
echo "var_lv2_v = $&var_lv2_v"
echo "var_lv3_v = $&var_lv3_v"
echo "var_lv4_v = $&var_lv4_v"
set pl = $curplot
let cv = vector(25)
let qv = vector(25)
let k = 0
while k < 25
  let vx = k * 0.05
  set vxs = "$&vx"
  alterparam vt = $vxs
  reset
  ac lin 1 16g 16g
  let y = 1 / (v(tp) - v(tn))
  let cx = imag(y) / (2 * pi * 16e9) * 1e15
  let qx = imag(y) / real(y)
  set tc = "$&cx"
  set tq = "$&qx"
  setplot $pl
  let cv[k] = $tc
  let qv[k] = $tq
  let k = k + 1
end
* window 0.30 to 0.90 V: points 6 to 18
let var_c_0v3_ff = cv[6]
let var_c_0v6_ff = cv[12]
let var_c_0v9_ff = cv[18]
let var_dc_window_ff = cv[6] - cv[18]
echo "var_c_0v3_ff = $&var_c_0v3_ff"
echo "var_c_0v6_ff = $&var_c_0v6_ff"
echo "var_c_0v9_ff = $&var_c_0v9_ff"
echo "var_dc_window_ff = $&var_dc_window_ff"
let qmin = 1e9
let smax = 0
let k = 6
while k < 18
  let sk = (cv[k] - cv[k + 1]) / 0.05
  if sk > smax
    let smax = sk
  end
  if qv[k] < qmin
    let qmin = qv[k]
  end
  let k = k + 1
end
let var_q_min_window = qmin
let var_slope_peak_over_mean = smax / (var_dc_window_ff / 0.6)
echo "var_q_min_window = $&var_q_min_window"
echo "var_slope_peak_over_mean = $&var_slope_peak_over_mean"
let var_c_0v_ff = cv[0]
let var_c_1v2_ff = cv[24]
echo "var_c_0v_ff = $&var_c_0v_ff"
echo "var_c_1v2_ff = $&var_c_1v2_ff"
.endc
.end
