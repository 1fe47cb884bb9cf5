* pfd bench: reset pulse, sign, dead zone, gain near zero, hold, pair alignment, power at 500 MHz
* ref and fb come from pulse sources of 40 ps edges behind 50 ohm, each through two inverters
* of the size of the cells that drive them (1 um / 2 um, then 2 um / 4 um): real edges, the
* same path for both, so that offset 0 is a true zero. The outputs drive the real pump (cp at
* icp = 3, hold low), whose output sits on a stiff 0.6 V level (the middle of the tuning
* window) through vtune, which also measures the pump's charge. The pump's iref is a 30 uA
* bench reference and vmid a bench level, as in the cp bench, until the bias cell feeds them.
* Offset off > 0: ref leads fb by off. Widths and integrals are time-weighted over the last
* three of five reference cycles (no measure that may fail), per cycle; widths at vdd/2.
* Figures:
*   reset_ps: mean width of up and dn with ref and fb aligned
*   up_lead_ps, dn_lead_ps: ref leads by 100 ps; up_lag_ps, dn_lag_ps: ref lags by 100 ps
*   dead_zone_ps: largest of the offsets 1, 2, 5, 10, 20 ps (either sign) at which the net
*     output (up minus dn, integrated over vdd, per cycle) misses the offset by more than half
*     of it; 0 if none
*   gain_err_pct: slope of that net output between -5 and +5 ps, against 1
*   pump_gain_err_pct: slope of the pump's net charge (over 240 uA, in ps) between -5 and +5 ps,
*     against 1; pump_offset_ps: the pump's net charge with aligned inputs, in ps of 240 uA
*   pair_skew_ps: largest crossing skew of up against upb and dn against dnb, both edges
*   hold_up_mv, hold_dn_mv: highest up and dn with hold high and ref leading by 300 ps
*   power_uw: the PFD's own supply, aligned inputs
.param off = 0
.param hld = 0
.param tedge = 40p
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vrs rs 0 pulse(0 {vdd} {0.5n+max(-off,0)} {tedge} {tedge} {1n-tedge} 2n)
vfs fs 0 pulse(0 {vdd} {0.5n+max(off,0)} {tedge} {tedge} {1n-tedge} 2n)
rrs rs r0 50
rfs fs f0 50
xr1p r1 r0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xr1n r1 r0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xr2p ref r1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xr2n ref r1 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xf1p f1 f0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf1n f1 f0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xf2p fb f1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xf2n fb f1 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
* hold: a static logic level behind 1 kohm
vhs hs 0 dc {hld*vdd}
rhs hs hold 1k
xdut ref fb hold up upb dn dnb vddd 0 pfd
* load: the pump at icp = 3, its output on 0.6 V
vmid vmid 0 dc 0.6
iref vdd iref dc 30u
xcp up upb dn dnb cpo cpo 0 vmid vdd vdd 0 iref vdd 0 cp
vtune cpo 0 dc 0.6
.control
set num_threads=1
* ---------- aligned: reset pulse, pump offset, power
tran 1.25p 10n 0 1.25p
let vs = v(vdd)[0]
let vh = vs/2
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tm = time[0,n-2]
let win = (tm ge 4n) * (tm lt 10n)
let upw0 = 1e12 * mean(dt * win * (v(up)[0,n-2] gt vh)) * length(dt) / 3
let dnw0 = 1e12 * mean(dt * win * (v(dn)[0,n-2] gt vh)) * length(dt) / 3
let reset_ps = (upw0 + dnw0) / 2
print reset_ps
let pump_offset_ps = 1e12 * mean(dt * win * i(vtune)[0,n-2]) * length(dt) / 3 / 240e-6
print pump_offset_ps
meas tran iavg avg i(vdut) from=4n to=10n > /dev/null
let power_uw = -iavg * vs * 1e6
print power_uw
* ---------- ref leads by 100 ps
alterparam off = 100p
reset
tran 1.25p 10n 0 1.25p
let vs = v(vdd)[0]
let vh = vs/2
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tm = time[0,n-2]
let win = (tm ge 4n) * (tm lt 10n)
let up_lead_ps = 1e12 * mean(dt * win * (v(up)[0,n-2] gt vh)) * length(dt) / 3
let dn_lead_ps = 1e12 * mean(dt * win * (v(dn)[0,n-2] gt vh)) * length(dt) / 3
print up_lead_ps
print dn_lead_ps
* crossing skew of up against upb on the long up pulse
meas tran tu1 when v(up)=vh rise=1 td=4n > /dev/null
meas tran tu2 when v(upb)=vh fall=1 td=4n > /dev/null
meas tran tu3 when v(up)=vh fall=1 td=4n > /dev/null
meas tran tu4 when v(upb)=vh rise=1 td=4n > /dev/null
let sku = max(abs(tu1 - tu2), abs(tu3 - tu4)) * 1e12
set sku = $&sku
* ---------- ref lags by 100 ps
alterparam off = -100p
reset
tran 1.25p 10n 0 1.25p
let vs = v(vdd)[0]
let vh = vs/2
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tm = time[0,n-2]
let win = (tm ge 4n) * (tm lt 10n)
let up_lag_ps = 1e12 * mean(dt * win * (v(up)[0,n-2] gt vh)) * length(dt) / 3
let dn_lag_ps = 1e12 * mean(dt * win * (v(dn)[0,n-2] gt vh)) * length(dt) / 3
print up_lag_ps
print dn_lag_ps
meas tran td1 when v(dn)=vh rise=1 td=4n > /dev/null
meas tran td2 when v(dnb)=vh fall=1 td=4n > /dev/null
meas tran td3 when v(dn)=vh fall=1 td=4n > /dev/null
meas tran td4 when v(dnb)=vh rise=1 td=4n > /dev/null
let skd = max(abs(td1 - td2), abs(td3 - td4)) * 1e12
let pair_skew_ps = $sku
if skd gt pair_skew_ps
  let pair_skew_ps = skd
end
print pair_skew_ps
* ---------- dead zone and gain near zero
set dz = 0
foreach ofs 1 -1 2 -2 5 -5 10 -10 20 -20
  alterparam off = $ofs*1p
  reset
  tran 1.25p 10n 0 1.25p
  let vs = v(vdd)[0]
  let n = length(time)
  let dt = time[1,n-1] - time[0,n-2]
  let tm = time[0,n-2]
  let win = (tm ge 4n) * (tm lt 10n)
  let net = 1e12 * mean(dt * win * (v(up)[0,n-2] - v(dn)[0,n-2])) * length(dt) / 3 / vs
  let qnet = 1e12 * mean(dt * win * i(vtune)[0,n-2]) * length(dt) / 3 / 240e-6
  if abs(net - $ofs) gt 0.5 * abs($ofs)
    set dz = $ofs
  end
  if $ofs = 5
    set netp = $&net
    set qp = $&qnet
  end
  if $ofs = -5
    set netm = $&net
    set qm = $&qnet
  end
end
let dead_zone_ps = abs($dz)
print dead_zone_ps
let gain_err_pct = 100 * (($netp - $netm) / 10 - 1)
print gain_err_pct
let pump_gain_err_pct = 100 * (($qp - $qm) / 10 - 1)
print pump_gain_err_pct
* ---------- hold high, ref leading by 300 ps
alterparam off = 300p
alterparam hld = 1
reset
tran 1.25p 10n 0 1.25p
meas tran hupmax max v(up) from=1n to=10n > /dev/null
meas tran hdnmax max v(dn) from=1n to=10n > /dev/null
let hold_up_mv = hupmax * 1000
let hold_dn_mv = hdnmax * 1000
print hold_up_mv
print hold_dn_mv
.endc
.end
