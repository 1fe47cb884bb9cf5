* outbuf bench: duty cycle at the differential crossing, swing and power at 16 GHz
* Source: the tank's swing, a 16 GHz sine of amp = 0.4 V per side around vcc (the tank's common
* mode), behind 50 ohm per side, the two sides in antiphase. Load: 50 fF per side, a kit
* cap_cmim of 5.77 um square to vss. Reference: ibuf (100 uA) from the bias cell.
* Figures:
*   duty_pct     share of the period that v(op) > v(on), one cycle after 3 ns, from interpolated
*                crossings
*   swing_mv     differential output, peak to peak, from 3 to 4 ns
*   outbuf_mw    the cell's supply, from 3 to 4 ns (its 0.15 mW reference is the bias cell's)
*   vbc_max_mv   highest base-collector forward voltage of the pair (saturation check)
*   vds_tail_min_mv  least voltage across the tail (headroom check)
.param fin = 16e9
.param amp = 0.4
vsup vcc 0 {vcc}
vdut vccd 0 {vcc}
vsp sp 0 sin({vcc} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcc} {amp} {fin} 0 0 180)
rsp sp ip 50
rsn sn in 50
* reference: the bias cell's ibuf (en high), on its own supplies; its other outputs unused
vbvc vccb 0 {vcc}
vbvd vddb 0 {vdd}
xbias vddb iref_cp ivco idiv0 idiv1 idiv2 idiv3 ib icml vmid vvar vddb vccb 0 bias
xdut ip in op on ib vccd 0 outbuf
xclp op 0 cap_cmim w=5.77u l=5.77u
xcln on 0 cap_cmim w=5.77u l=5.77u
.options method=trap
.control
set num_threads=1
tran 1.25p 4.2n 0 1.25p
let vd = v(op) - v(on)
meas tran tr1 when vd=0 rise=1 from=3n > /dev/null
meas tran tf1 when vd=0 fall=1 from=$&tr1 > /dev/null
meas tran tr2 when vd=0 rise=1 from=$&tf1 > /dev/null
let duty_pct = 100 * (tf1 - tr1) / (tr2 - tr1)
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
