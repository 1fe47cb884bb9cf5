herzlock peakdet: amp_hi's rising and falling trips against the tank's swing, hysteresis, supply current, settling, tank load, off state
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fr=16e9 amp=0.5 amp0=0.5 tstep=4n
vdd vdd 0 dc {vdd}
vccd vccd 0 dc {vcc}
vddd vddd 0 dc {vdd}
vfr frn 0 dc {fr}

* ---- TANK, 150 OHM A SIDE
* env is the differential peak swing: amp0 until tstep, then amp.
venv env 0 pwl(0 {amp0} {tstep} {amp0} {tstep+20p} {amp} 100n {amp})
bsp sp 0 v = {vcc} + 0.5 * v(env) * sin(2 * pi * {fr} * time)
bsn sn 0 v = {vcc} - 0.5 * v(env) * sin(2 * pi * {fr} * time)
xrsp sp tpm 0 rppd w=4u l=2.04u b=0
xrsn sn tn 0 rppd w=4u l=2.04u b=0
vmtp tpm tp dc 0

* ---- ENABLE THROUGH A LOGIC OUTPUT
.param enable=1
ven enl 0 dc {enable * vdd}
xen en enl vdd 0 sg13g2_buf_1

* ---- DETECTOR, LOADED BY ONE CELL INPUT
xpd tp tn en amp_hi vccd vddd 0 peakdet
xld amp_hi_b amp_hi vdd 0 sg13g2_inv_1

.control
set num_threads=1
op
let half = v(vdd) / 2
set half = "$&half"
let freq = v(frn)
set freq = "$&freq"
destroy all

* Rising trip: each run starts from rest and holds one swing for 16 ns; six halvings of 0.45
* to 0.57 V leave 1.9 mV.
set lo = 0.45
set hi = 0.57
repeat 6
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam amp = $mid
  alterparam amp0 = $mid
  reset
  tran 4p 16n 0 4p
  meas tran ahi find v(amp_hi) at=16n > /dev/null
  if ahi > $half
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let peakdet_trip_up_v = ($lo + $hi) / 2
set trip_up = "$&peakdet_trip_up_v"

* Falling trip: 4 ns at 0.60 V sets amp_hi, then the swing under test for 16 ns.
set lo = 0.45
set hi = 0.57
repeat 6
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam amp0 = 0.60
  alterparam amp = $mid
  reset
  tran 4p 20n 0 4p
  meas tran ahi find v(amp_hi) at=20n > /dev/null
  if ahi > $half
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let peakdet_trip_down_v = ($lo + $hi) / 2
set trip_down = "$&peakdet_trip_down_v"
let hyst = ($trip_up - $trip_down) / $trip_down * 100
set hyst = "$&hyst"

* Settling: the swing steps at 10 ns from 10 % above the falling trip to 10 % below it, and
* from 10 % below the rising trip to 10 % above it. Supply and tank load are read just before
* the falling step (amp_hi high), and supply again 10 ns after it (amp_hi low).
let a0 = 1.1 * $trip_down
let a1 = 0.9 * $trip_down
set a0 = "$&a0"
set a1 = "$&a1"
alterparam tstep = 10n
alterparam amp0 = $a0
alterparam amp = $a1
reset
tran 4p 22n 0 4p
meas tran tfall when v(amp_hi)=$half fall=1 td=10n > /dev/null
meas tran icc avg i(vccd) from=8n to=10n > /dev/null
meas tran idd avg i(vddd) from=8n to=10n > /dev/null
meas tran icl avg i(vccd) from=20n to=22n > /dev/null
meas tran idl avg i(vddd) from=20n to=22n > /dev/null
let ic = i(vmtp) * cos(2 * pi * $freq * time)
meas tran icq avg ic from=8n to=10n > /dev/null
let settle = (tfall - 10n) * 1e9
let ivcc = -icc * 1e6
let ivdd = -idd * 1e6
let isup = ivcc + ivdd
let isupl = -(icl + idl) * 1e6
let cload = 2 * icq / (2 * pi * $freq * 0.5 * $a0) * 1e15
set settle = "$&settle"
set ivcc = "$&ivcc"
set ivdd = "$&ivdd"
set isup = "$&isup"
set isupl = "$&isupl"
set cload = "$&cload"
destroy all

let a0 = 0.9 * $trip_up
let a1 = 1.1 * $trip_up
set a0 = "$&a0"
set a1 = "$&a1"
alterparam amp0 = $a0
alterparam amp = $a1
reset
tran 4p 20n 0 4p
meas tran trise when v(amp_hi)=$half rise=1 td=10n > /dev/null
let settle_up = (trise - 10n) * 1e9
set settle_up = "$&settle_up"
destroy all

* Off: en low with the largest swing, 1.2 V.
alterparam enable = 0
alterparam tstep = 4n
alterparam amp0 = 1.2
alterparam amp = 1.2
reset
tran 4p 6n 0 4p
meas tran vahi max v(amp_hi) from=3n to=6n > /dev/null
meas tran vps max v(xpd.ps) from=3n to=6n > /dev/null
meas tran ioff avg i(vccd) from=4n to=6n > /dev/null
meas tran iofd avg i(vddd) from=4n to=6n > /dev/null
let ioff = -(ioff + iofd) * 1e6

echo "peakdet_trip_up_v = $trip_up"
echo "peakdet_trip_down_v = $trip_down"
echo "peakdet_hyst_pct = $hyst"
echo "peakdet_supply_ua = $isup"
echo "peakdet_supply_low_ua = $isupl"
echo "peakdet_vcc_ua = $ivcc"
echo "peakdet_vdd_ua = $ivdd"
echo "peakdet_settle_ns = $settle"
echo "peakdet_settle_up_ns = $settle_up"
echo "peakdet_tank_load_ff = $cload"
echo "peakdet_off_v = $&vahi"
echo "peakdet_off_ps_v = $&vps"
echo "peakdet_off_ua = $&ioff"
.endc
.end
