herzlock vco_core: start-up loop gain with the bank all on, frequency, amplitude, current
.include levels/vco.sp
.param code=63 tcode=15 vt=0.3 ion=1
vcc vcc 0 dc {vcc}
vccl vccl 0 dc {vcc}
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
* hold high as at start-up: the tail filter's fast-start switch closed
vhold holdr 0 dc {vdd}
xrhold holdr hold 0 rppd w=0.5u l=3.85u b=0

* ---- BAND CODE
vb0 b0 0 dc {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 dc {vdd*(floor(code/32)-2*floor(code/64))}

* ---- TAIL CODE
vt0 t0r 0 dc {vdd*(floor(tcode/1)-2*floor(tcode/2))}
vt1 t1r 0 dc {vdd*(floor(tcode/2)-2*floor(tcode/4))}
vt2 t2r 0 dc {vdd*(floor(tcode/4)-2*floor(tcode/8))}
vt3 t3r 0 dc {vdd*(floor(tcode/8)-2*floor(tcode/16))}
xrt0 t0r t0 0 rppd w=0.5u l=3.85u b=0
xrt1 t1r t1 0 rppd w=0.5u l=3.85u b=0
xrt2 t2r t2 0 rppd w=0.5u l=3.85u b=0
xrt3 t3r t3 0 rppd w=0.5u l=3.85u b=0

* ---- BIAS CELL
xbias en iref_cp ivco idiv0 idiv1 idiv2 idiv3 ibuf icml vmid vvar vdd vccl 0 bias
xqd1 idiv1 idiv1 0 0 npn13G2 Nx=1
xqd2 idiv2 idiv2 0 0 npn13G2 Nx=1
xqd3 idiv3 idiv3 0 0 npn13G2 Nx=1
xqcm icml icml 0 0 npn13G2 Nx=1
xmcp iref_cp iref_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmi ivco itail dc 0
roff itail 0 {1 / (ion * 1e-12 + (1 - ion))}   ; ion = 0 shorts the core's reference and leaves the bias cell and the loads as they are

* ---- OSCILLATOR
vtune vtune 0 dc {vt}
xvco tp tn vtune vvar b0 b1 b2 b3 b4 b5 itail hold t0 t1 t2 t3 en amp_hi vcc vdd 0 vco

* ---- LOADS
xdiv tp tn dop don idiv0 vccl 0 cml_div2
xld1 dop 0 cap_cmim w=2.6u l=2.6u   ; estimated input of the second divider stage, 10 fF
xld2 don 0 cap_cmim w=2.6u l=2.6u   ; as xld1
xbuf tp tn bop bon ibuf vccl 0 outbuf
xlb1 bop 0 cap_cmim w=5.77u l=5.77u  ; the serializer's input, 50 fF a side
xlb2 bon 0 cap_cmim w=5.77u l=5.77u  ; as xlb1

* ---- START-UP KICK AND TEST CURRENT
ikick tp tn dc 0 ac 1 pwl(0 0 10p 50u 30p 50u 40p 0)
.control
set num_threads=1

* ---- OPERATING POINT
op
let vco_emitter_v = v(xvco.xcore.e)
let vco_vb_v = v(xvco.xcore.vb)
let vco_vvar_v = v(vvar)
let vco_vtune_v = v(vtune)
let vco_itail_ua = i(vmi) * 1e6
echo "vco_emitter_v = $&vco_emitter_v"
echo "vco_vb_v = $&vco_vb_v"
echo "vco_vvar_v = $&vco_vvar_v"
echo "vco_vtune_v = $&vco_vtune_v"
echo "vco_itail_ua = $&vco_itail_ua"

* ---- START-UP LOOP GAIN
ac lin 201 12g 22g
set plon = $curplot
let yon = 1 / (v(tn) - v(tp))
alterparam ion = 0
reset
ac lin 201 12g 22g
let yoff = 1 / (v(tn) - v(tp))
let yon = {$plon}.yon
let gl = 1 - real(yon) / real(yoff)
let bim = abs(imag(yon))
let kbest = 0
let k = 0
while k < 201
  if bim[k] < bim[kbest]
    let kbest = k
  end
  let k = k + 1
end
let startup_gain = gl[kbest]
let vco_startup_f_ghz = frequency[kbest] / 1e9
let vco_tank_ohm = 1 / real(yoff[kbest])
* A start-up frequency on the sweep's edge is no root of Im(Y_on), so no figure is printed and
* the row fails.
let inside = (kbest gt 0) * (kbest lt 200)
if inside
  echo "startup_gain = $&startup_gain"
  echo "vco_startup_f_ghz = $&vco_startup_f_ghz"
else
  echo "no start-up frequency inside 12 to 22 GHz, startup_gain not printed"
end
echo "vco_tank_ohm = $&vco_tank_ohm"

* ---- OSCILLATION
alterparam ion = 1
reset
tran 1.25p 4.2n 0 1.25p
let vd = v(tp) - v(tn)
meas tran vco_t20_s trig vd val=0 td=2.5n rise=1 targ vd val=0 td=2.5n rise=21
let vco_f_ghz = 20 / vco_t20_s / 1e9
echo "vco_f_ghz = $&vco_f_ghz"
meas tran vco_vpp_diff_v pp vd from=3n to=4.2n
let vco_amp_diff_v = vco_vpp_diff_v / 2
echo "vco_amp_diff_v = $&vco_amp_diff_v"
let icore = i(vmi) - i(vcc)
meas tran vco_icc_a avg icore from=3n to=4.2n
let pcore = icore * v(vcc)
meas tran pcore_w avg pcore from=3n to=4.2n > /dev/null
let vco_icc_ma = vco_icc_a * 1e3
let vco_mw = pcore_w * 1e3
echo "vco_icc_ma = $&vco_icc_ma"
echo "vco_mw = $&vco_mw"
let vbc1 = v(xvco.xcore.b1) - v(tp)
meas tran vco_vbc_max_v max vbc1 from=3n to=4.2n
meas tran vco_emitter_min_v min v(xvco.xcore.e) from=3n to=4.2n
let vce1 = v(tp) - v(xvco.xcore.e)
meas tran vco_vce_max_v max vce1 from=3n to=4.2n
.endc
.end
