* cml_div2 bench: stage 1 of the divider chain, its dividing range, sensitivity and power
.param fin = 16e9
.param amp = 0.4
.param theta = 0
vsup vcc 0 {vcc}
vdut vccd 0 {vcc}

* ---- TANK SWING, 50 OHM A SIDE
vsp sp 0 sin({vcc} {amp} {fin} 0 {theta} 0)
vsn sn 0 sin({vcc} {amp} {fin} 0 {theta} 180)
rsp sp ip 50
rsn sn in 50

* ---- BIAS CELL ON ITS OWN SUPPLIES
vbvc vccb 0 {vcc}
vbvd vddb 0 {vdd}
xbias vddb iref_cp ivco ib0 ib1 idiv2 idiv3 ibuf icml vmid vvar vddb vccb 0 bias

* ---- STAGE 1 AND STAGE 2 AS ITS LOAD
xdut ip in o1p o1n ib0 vccd 0 cml_div2
xload o1p o1n o2p o2n ib1 vcc 0 cml_div2
.options method=trap
.control
set num_threads=1

* ---- RANGE, FINE GRID
* A frequency divides when the output has half the input's rising crossings (within 2, for the
* window's ends) and at least 0.3 V of differential swing.
alterparam amp = 0.3
set flo = 0
set fhi = 0
set below = 1
foreach fr 16e9 16.5e9 17e9 17.5e9 18e9 18.5e9 19e9 19.5e9 20e9
  alterparam fin = $fr
  reset
  let tstop = 1.5e-9 + 40/$fr
  tran 1.25p $&tstop 0 1.25p
  let w = time ge 1.5e-9
  let vi = (v(ip) - v(in)) gt 0
  let vo = (v(o1p) - v(o1n)) gt 0
  let n = length(time)
  let ei = ((vi[1,n-1] - vi[0,n-2]) gt 0.5) * w[1,n-1]
  let eo = ((vo[1,n-1] - vo[0,n-2]) gt 0.5) * w[1,n-1]
  let ni = mean(ei) * length(ei)
  let no = mean(eo) * length(eo)
  let vd = (v(o1p) - v(o1n)) * w
  let sw = maximum(vd) - minimum(vd)
  let ok = (abs(ni - 2 * no) le 2) * (no ge 10) * (sw ge 0.3)
  if ok * $below gt 0.5
    set fhi = $fr
  else
    set below = 0
  end
  destroy all
end
set below = 1
foreach fr 16e9 15.5e9 15e9 14.5e9 14e9 13.5e9 13e9 12.5e9 12e9
  alterparam fin = $fr
  reset
  let tstop = 1.5e-9 + 40/$fr
  tran 1.25p $&tstop 0 1.25p
  let w = time ge 1.5e-9
  let vi = (v(ip) - v(in)) gt 0
  let vo = (v(o1p) - v(o1n)) gt 0
  let n = length(time)
  let ei = ((vi[1,n-1] - vi[0,n-2]) gt 0.5) * w[1,n-1]
  let eo = ((vo[1,n-1] - vo[0,n-2]) gt 0.5) * w[1,n-1]
  let ni = mean(ei) * length(ei)
  let no = mean(eo) * length(eo)
  let vd = (v(o1p) - v(o1n)) * w
  let sw = maximum(vd) - minimum(vd)
  let ok = (abs(ni - 2 * no) le 2) * (no ge 10) * (sw ge 0.3)
  if ok * $below gt 0.5
    set flo = $fr
  else
    set below = 0
  end
  destroy all
end
let f_low_ghz = $flo / 1e9
let f_high_ghz = $fhi / 1e9
print f_low_ghz
print f_high_ghz

* ---- RANGE, COARSE GRID
set flo = 0
set fhi = 0
set below = 1
foreach fr 20e9 24e9 28e9 32e9 36e9 40e9 44e9
  alterparam fin = $fr
  reset
  let tstop = 1.5e-9 + 40/$fr
  tran 1.25p $&tstop 0 1.25p
  let w = time ge 1.5e-9
  let vi = (v(ip) - v(in)) gt 0
  let vo = (v(o1p) - v(o1n)) gt 0
  let n = length(time)
  let ei = ((vi[1,n-1] - vi[0,n-2]) gt 0.5) * w[1,n-1]
  let eo = ((vo[1,n-1] - vo[0,n-2]) gt 0.5) * w[1,n-1]
  let ni = mean(ei) * length(ei)
  let no = mean(eo) * length(eo)
  let vd = (v(o1p) - v(o1n)) * w
  let sw = maximum(vd) - minimum(vd)
  let ok = (abs(ni - 2 * no) le 2) * (no ge 10) * (sw ge 0.3)
  if ok * $below gt 0.5
    set fhi = $fr
  else
    set below = 0
  end
  destroy all
end
set below = 1
foreach fr 12e9 10e9 8e9 6e9 4e9
  alterparam fin = $fr
  reset
  let tstop = 1.5e-9 + 40/$fr
  tran 1.25p $&tstop 0 1.25p
  let w = time ge 1.5e-9
  let vi = (v(ip) - v(in)) gt 0
  let vo = (v(o1p) - v(o1n)) gt 0
  let n = length(time)
  let ei = ((vi[1,n-1] - vi[0,n-2]) gt 0.5) * w[1,n-1]
  let eo = ((vo[1,n-1] - vo[0,n-2]) gt 0.5) * w[1,n-1]
  let ni = mean(ei) * length(ei)
  let no = mean(eo) * length(eo)
  let vd = (v(o1p) - v(o1n)) * w
  let sw = maximum(vd) - minimum(vd)
  let ok = (abs(ni - 2 * no) le 2) * (no ge 10) * (sw ge 0.3)
  if ok * $below gt 0.5
    set flo = $fr
  else
    set below = 0
  end
  destroy all
end
let range_low_ghz = $flo / 1e9
let range_high_ghz = $fhi / 1e9
print range_low_ghz
print range_high_ghz

* ---- SELF-OSCILLATION
* theta damps the input to one 50 mV cycle, which starts the ring.
alterparam amp = 0.05
alterparam theta = 5e10
alterparam fin = 16e9
reset
tran 1.25p 6n 0 1.25p
let w = time ge 3e-9
let vo = (v(o1p) - v(o1n)) gt 0
let n = length(time)
let eo = ((vo[1,n-1] - vo[0,n-2]) gt 0.5) * w[1,n-1]
let no = mean(eo) * length(eo)
let vd = (v(o1p) - v(o1n)) * w
let fso_ghz = 2 * no / 3e-9 / 1e9
print fso_ghz
destroy all
alterparam theta = 0

* ---- SENSITIVITY
foreach fr 8e9 12e9 16e9 20e9 24e9
  alterparam fin = $fr
  set smin = 0
  set alive = 1
  foreach a 0.3 0.2 0.15 0.1 0.07 0.05 0.03 0.02 0.01
    alterparam amp = $a
    reset
    let tstop = 1.5e-9 + 40/$fr
    tran 1.25p $&tstop 0 1.25p
    let w = time ge 1.5e-9
    let vi = (v(ip) - v(in)) gt 0
    let vo = (v(o1p) - v(o1n)) gt 0
    let n = length(time)
    let ei = ((vi[1,n-1] - vi[0,n-2]) gt 0.5) * w[1,n-1]
    let eo = ((vo[1,n-1] - vo[0,n-2]) gt 0.5) * w[1,n-1]
    let ni = mean(ei) * length(ei)
    let no = mean(eo) * length(eo)
    let vd = (v(o1p) - v(o1n)) * w
    let sw = maximum(vd) - minimum(vd)
    let ok = (abs(ni - 2 * no) le 2) * (no ge 10) * (sw ge 0.3)
    if ok * $alive gt 0.5
      set smin = $a
    else
      set alive = 0
    end
    destroy all
  end
  let fg = $fr / 1e9
  let smv = $smin * 1000
  echo sens_mv_f$&fg = $&smv
end

* ---- POWER AT 16 GHZ
alterparam fin = 16e9
alterparam amp = 0.4
reset
tran 1.25p 3.5n 0 1.25p
let w = time ge 1.5e-9
let vs = v(vccd)[0]
let idut = -i(vdut)
let div1_mw = vs * (mean(idut * w) / mean(w)) * 1000
let vd = (v(o1p) - v(o1n)) * w
let swing_mv = (maximum(vd) - minimum(vd)) * 1000
print div1_mw
print swing_mv
destroy all

* ---- OPERATING POINTS AT THE TOP OF THE SWING
alterparam amp = 0.5
reset
tran 1.25p 3.5n 0 1.25p
let w = time ge 1.5e-9
let big = 10 * (1 - w)
let vs = v(vccd)[0]
let c1 = maximum(v(xdut.ckp) - vs - big)
let c2 = maximum(v(xdut.ckn) - vs - big)
let clk_vbc_max = (c1 + c2 + abs(c1 - c2)) / 2
let a1 = minimum(v(xdut.mn) - v(xdut.em) + big)
let a2 = minimum(v(xdut.mp) - v(xdut.em) + big)
let vce_data_min = (a1 + a2 - abs(a1 - a2)) / 2
let b1 = maximum(v(o1n) - v(xdut.mn) - big)
let b2 = maximum(v(o1p) - v(xdut.mp) - big)
let vbc_data_max = (b1 + b2 + abs(b1 - b2)) / 2
let a1 = minimum(v(xdut.mn) - v(xdut.hm) + big)
let a2 = minimum(v(xdut.mp) - v(xdut.hm) + big)
let vce_hold_min = (a1 + a2 - abs(a1 - a2)) / 2
let vbc_hold_max = maximum(abs(v(xdut.mp) - v(xdut.mn)) - big)
let e1 = minimum(v(xdut.em) + big)
let e2 = minimum(v(xdut.hm) + big)
let vds_tail_min = (e1 + e2 - abs(e1 - e2)) / 2
print clk_vbc_max
print vce_data_min
print vbc_data_max
print vce_hold_min
print vbc_hold_max
print vds_tail_min
.endc
.end
