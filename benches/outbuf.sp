* outbuf bench: duty cycle at the differential crossing, swing and power at 16 GHz
.param fin = 16e9
.param amp = 0.4
vsup vcc 0 {vcc}
vdut vccd 0 {vcc}

* ---- TANK SWING, 50 OHM A SIDE
vsp sp 0 sin({vcc} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcc} {amp} {fin} 0 0 180)
rsp sp ip 50
rsn sn in 50

* ---- BIAS CELL ON ITS OWN SUPPLIES
vbvc vccb 0 {vcc}
vbvd vddb 0 {vdd}
xbias vddb iref_cp ivco idiv0 idiv1 idiv2 idiv3 ib icml vmid vvar vddb vccb 0 bias

* ---- BUFFER AND ITS LOAD
xdut ip in op on ib vccd 0 outbuf
xclp op 0 cap_cmim w=5.77u l=5.77u   ; the serializer's clock input, 50 fF
xcln on 0 cap_cmim w=5.77u l=5.77u   ; as xclp
.options method=trap
.control
set num_threads=1
tran 1.25p 4.2n 0 1.25p
let vd = v(op) - v(on)

* ---- DUTY, ONE CYCLE AFTER 3 NS
meas tran tr1 when vd=0 rise=1 from=3n > /dev/null
meas tran tf1 when vd=0 fall=1 from=$&tr1 > /dev/null
meas tran tr2 when vd=0 rise=1 from=$&tf1 > /dev/null
let duty_pct = 100 * (tf1 - tr1) / (tr2 - tr1)

* ---- SWING, POWER AND HEADROOM OVER 3 TO 4 NS
let w = (time ge 3e-9) * (time le 4e-9)
let big = 10 * (1 - w)
let swing_mv = 1000 * (maximum(vd * w) - minimum(vd * w))
meas tran iavg avg i(vdut) from=3n to=4n > /dev/null
let outbuf_mw = -iavg * v(vccd)[0] * 1000
let vbc1 = maximum(v(xdut.bp) - v(on) - big)
let vbc2 = maximum(v(xdut.bn) - v(op) - big)
let vbc_max_mv = 1000 * vbc1
if vbc2 gt vbc1
  let vbc_max_mv = 1000 * vbc2
end
let vds_tail_min_mv = 1000 * minimum(v(xdut.tail) + big)
print duty_pct
print swing_mv
print outbuf_mw
print vbc_max_mv
print vds_tail_min_mv
.endc
.end
