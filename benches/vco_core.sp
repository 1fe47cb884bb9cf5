herzlock vco_core: the oscillator level at one band code, start-up, frequency, amplitude, current
* levels/vco.sp (coil, core, bank, varactor) with its real loads: the first cml_div2 (biased
* by a 150 uA bench current, its outputs loaded by an estimated next stage of 10 fF a side)
* and the outbuf (biased by a 100 uA bench current, 50 fF a side on its outputs).
* itail is a 100 uA bench current from vcc; vvar comes from a bench replica (a diode-connected
* sg13_lv_nmos, W = 0.3 um, L = 0.25 um, fed 6 uA on top of vmid = vdd/2: vvar = vmid + 0.57 V) until the bias cell
* exists. A 20 ps, 50 uA current kick across the tank starts the oscillation. Frequency from
* 20 rising zero crossings of v(tp) - v(tn) after 2.5 ns, when the bias networks have
* settled to within 10 MHz; amplitude and current over 3 to 4.2 ns.
* Small-signal loop gain (DR-7): the kick source also carries a 1 A AC test current; at the
* quiescent point Y_on = 1/(v(tp) - v(tn)) is the tank and the core together, and with the tail
* off (ion = 0) Y_off is the tank and the idle core. Loop gain = -G_core/G_tank =
* 1 - Re(Y_on)/Re(Y_off) at the frequency where Im(Y_on) = 0 (the start-up frequency).
* Figures: vco_loop_gain, vco_f_ghz, vco_amp_diff_v (differential peak), vco_icc_ma (core and its bias from
* vcc), operating points of the core, the pair's largest forward collector-base voltage over
* the cycle (vco_vbc_max_v: soft saturation only) and the emitters' lowest point (tail headroom).
.include levels/vco.sp
.param code=32 vt=0.6 ion=1
vcc vcc 0 dc {vcc}
vccl vccl 0 dc {vcc}
vdd vdd 0 dc {vdd}
vtune vtune 0 dc {vt}
vb0 b0 0 dc {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 dc {vdd*(floor(code/32)-2*floor(code/64))}
* bias (bench stand-ins for the bias cell)
itail vcc itail dc {100u*ion}
vmid vmid 0 dc {vdd/2}
irep vdd vvar dc 6u
xrep vvar vvar vmid 0 sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6
* the oscillator
xvco tp tn vtune vvar b0 b1 b2 b3 b4 b5 itail vcc vdd 0 vco
* loads: first divider stage and the output buffer's estimate
idiv vccl idiv dc 150u
xdiv tp tn dop don idiv vccl 0 cml_div2
xld1 dop 0 cap_cmim w=2.6u l=2.6u   ; estimate: the second divider stage's input, 10 fF
xld2 don 0 cap_cmim w=2.6u l=2.6u   ; estimate: as xld1
ibuf vccl ibuf dc 100u
xbuf tp tn bop bon ibuf vccl 0 outbuf
xlb1 bop 0 cap_cmim w=5.77u l=5.77u  ; the serializer's input, 50 fF a side (architecture)
xlb2 bon 0 cap_cmim w=5.77u l=5.77u  ; as xlb1
* start-up kick
ikick tp tn dc 0 ac 1 pwl(0 0 10p 50u 30p 50u 40p 0)
.control
set num_threads=1
op
let vco_emitter_v = v(xvco.xcore.e)
let vco_vb_v = v(xvco.xcore.vb)
let vco_vvar_v = v(vvar)
echo "vco_emitter_v = $&vco_emitter_v"
echo "vco_vb_v = $&vco_vb_v"
echo "vco_vvar_v = $&vco_vvar_v"
* small-signal loop gain
set pl0 = $curplot
ac lin 201 12g 22g
set plon = $curplot
let yon = 1 / (v(tn) - v(tp))
alterparam ion = 0
reset
ac lin 201 12g 22g
set ploff = $curplot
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
let vco_loop_gain = gl[kbest]
let vco_startup_f_ghz = frequency[kbest] / 1e9
echo "vco_loop_gain = $&vco_loop_gain"
echo "vco_startup_f_ghz = $&vco_startup_f_ghz"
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
meas tran vco_icc_a avg i(vcc) from=3n to=4.2n
let vco_icc_ma = -vco_icc_a * 1e3
echo "vco_icc_ma = $&vco_icc_ma"
let vbc1 = v(xvco.xcore.b1) - v(tp)
meas tran vco_vbc_max_v max vbc1 from=3n to=4.2n
meas tran vco_emitter_min_v min v(xvco.xcore.e) from=3n to=4.2n
.endc
.end
