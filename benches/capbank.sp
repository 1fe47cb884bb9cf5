herzlock capbank: differential C and Q at 16 GHz, per bit and for the unit cell, by AC
.param code=0 ubit=0
vdd vdd 0 dc {vdd}
vcc vcc 0 dc {vcc}

* ---- BANK
rtp vcc tp 1meg   ; holds the tank node at vcc (the coil's centre tap), nothing at 16 GHz
rtn vcc tn 1meg   ; as rtp
ip vcc tp dc 0 ac 1
in vcc tn dc 0 ac -1
vb0 b0 0 dc {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 dc {vdd*(floor(code/32)-2*floor(code/64))}
xbank tp tn b0 b1 b2 b3 b4 b5 vdd 0 capbank

* ---- ONE UNIT CELL
rup vcc up 1meg
run vcc un 1meg
iup vcc up dc 0 ac 1
iun vcc un dc 0 ac -1
vub ub 0 dc {vdd*ubit}
xunit up un ub vdd 0 capbank_bit units=1
.control

* ---- CODES 0, EACH BIT ALONE, 63
let cdiff = vector(8)
let qdiff = vector(8)
let codes = vector(8)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 32
let codes[7] = 63
set pl = $curplot
let k = 0
while k < 8
  let cc = codes[k]
  alterparam code = $&cc
  reset
  ac lin 1 16g 16g
  let y = 1 / (v(tp) - v(tn))
  let cx = imag(y) / (2 * pi * 16e9) * 1e15
  let qx = imag(y) / real(y)
  let tmpc = cx
  let tmpq = qx
  set tc = "$&tmpc"
  set tq = "$&tmpq"
  setplot $pl
  let cdiff[k] = $tc
  let qdiff[k] = $tq
  let k = k + 1
end

* ---- BANK FIGURES
let cb_c_off_ff = cdiff[0]
let cb_c_on_ff = cdiff[7]
let cb_q_off = qdiff[0]
let cb_q_on = qdiff[7]
let cb_dc_total_ff = cdiff[7] - cdiff[0]
let cb_ratio_switched = cdiff[7] / cdiff[0]
echo "cb_c_off_ff = $&cb_c_off_ff"
echo "cb_c_on_ff = $&cb_c_on_ff"
echo "cb_dc_total_ff = $&cb_dc_total_ff"
echo "cb_q_off = $&cb_q_off"
echo "cb_q_on = $&cb_q_on"
let lsb = cdiff[1] - cdiff[0]
let cb_dc_b0_ff = lsb
echo "cb_dc_b0_ff = $&cb_dc_b0_ff"
let worst = 0
let cb_dc_b1_ff = cdiff[2] - cdiff[0]
let cb_err_b1_pct = (cb_dc_b1_ff / (lsb * 2) - 1) * 100
echo "cb_dc_b1_ff = $&cb_dc_b1_ff"
echo "cb_err_b1_pct = $&cb_err_b1_pct"
if abs(cb_err_b1_pct) > worst
  let worst = abs(cb_err_b1_pct)
end
let cb_dc_b2_ff = cdiff[3] - cdiff[0]
let cb_err_b2_pct = (cb_dc_b2_ff / (lsb * 4) - 1) * 100
echo "cb_dc_b2_ff = $&cb_dc_b2_ff"
echo "cb_err_b2_pct = $&cb_err_b2_pct"
if abs(cb_err_b2_pct) > worst
  let worst = abs(cb_err_b2_pct)
end
let cb_dc_b3_ff = cdiff[4] - cdiff[0]
let cb_err_b3_pct = (cb_dc_b3_ff / (lsb * 8) - 1) * 100
echo "cb_dc_b3_ff = $&cb_dc_b3_ff"
echo "cb_err_b3_pct = $&cb_err_b3_pct"
if abs(cb_err_b3_pct) > worst
  let worst = abs(cb_err_b3_pct)
end
let cb_dc_b4_ff = cdiff[5] - cdiff[0]
let cb_err_b4_pct = (cb_dc_b4_ff / (lsb * 16) - 1) * 100
echo "cb_dc_b4_ff = $&cb_dc_b4_ff"
echo "cb_err_b4_pct = $&cb_err_b4_pct"
if abs(cb_err_b4_pct) > worst
  let worst = abs(cb_err_b4_pct)
end
let cb_dc_b5_ff = cdiff[6] - cdiff[0]
let cb_err_b5_pct = (cb_dc_b5_ff / (lsb * 32) - 1) * 100
echo "cb_dc_b5_ff = $&cb_dc_b5_ff"
echo "cb_err_b5_pct = $&cb_err_b5_pct"
if abs(cb_err_b5_pct) > worst
  let worst = abs(cb_err_b5_pct)
end

* The bits add linearly, so the step into a code whose lowest set bit is t is dC_t less the
* sum of the bits below it.
let dcb = vector(6)
let dcb[0] = lsb
let dcb[1] = cb_dc_b1_ff
let dcb[2] = cb_dc_b2_ff
let dcb[3] = cb_dc_b3_ff
let dcb[4] = cb_dc_b4_ff
let dcb[5] = cb_dc_b5_ff
let below = 0
let smin = 1e9
let t = 0
while t < 6
  let st = dcb[t] - below
  if st < smin
    let smin = st
  end
  let below = below + dcb[t]
  let t = t + 1
end
let cb_step_min_ff = smin
let cb_step_min_lsb = smin / lsb
echo "cb_step_min_ff = $&cb_step_min_ff"
echo "cb_step_min_lsb = $&cb_step_min_lsb"
let cb_bit_err_max_pct = worst
echo "cb_bit_err_max_pct = $&cb_bit_err_max_pct"

* ---- UNIT CELL OFF AND ON
alterparam ubit = 0
reset
ac lin 1 16g 16g
let yu = 1 / (v(up) - v(un))
let cu = imag(yu) / (2 * pi * 16e9) * 1e15
let qu = imag(yu) / real(yu)
set tc = "$&cu"
set tq = "$&qu"
setplot $pl
let cb_unit_c_off_ff = $tc
let cb_unit_q_off = $tq
alterparam ubit = 1
reset
ac lin 1 16g 16g
let yu = 1 / (v(up) - v(un))
let cu = imag(yu) / (2 * pi * 16e9) * 1e15
let qu = imag(yu) / real(yu)
set tc = "$&cu"
set tq = "$&qu"
setplot $pl
let cb_unit_c_on_ff = $tc
let cb_unit_q_on = $tq
let cb_unit_ratio = cb_unit_c_on_ff / cb_unit_c_off_ff
echo "cb_unit_c_on_ff = $&cb_unit_c_on_ff"
echo "cb_unit_c_off_ff = $&cb_unit_c_off_ff"
echo "cb_unit_ratio = $&cb_unit_ratio"
echo "cb_unit_q_on = $&cb_unit_q_on"
echo "cb_unit_q_off = $&cb_unit_q_off"
.endc
.end
