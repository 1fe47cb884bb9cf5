* refbuf bench: duty, edges and power at 500 MHz
* The reference comes from outside through a 50 ohm source into the pad (50 fF of pad and
* wire). Three inputs, each its own run: a 0.3 V peak-to-peak sine at 0.9 V DC (the smallest
* allowed), a 1.2 V peak-to-peak sine at 0 V DC, and a 1.2 V square with 300 ps edges at
* 0.6 V DC (all at 500 MHz). out drives a tspc_div2 clock input (the logic clock divider) and
* the PFD's ref input (a pfd held in reset with fb low: its ref input load is the same).
* Figures: duty_pct, rise_ps, fall_ps (20 to 80 %), power_uw (refbuf's own supply) with the
* small sine; duty_big_pct with the large sine; duty_square_pct with the square;
* jitter_fs: added jitter per edge with the small sine, an estimate: the rms noise at the
* second inverter's output (.noise at the self-biased point, which is where the input crosses,
* 1 kHz to 20 GHz, the source's 50 ohm included) over that node's slope at its crossing.
.param fref = 500e6
.param ain = 0.15
.param dcin = 0.9
.param aqr = 0
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vsin s1 0 dc {dcin} ac 1 sin({dcin} {ain} {fref})
* square: 300 ps edges (0 to 100 %), starting at its mid level so that the operating point
* charges the coupling capacitor to the wave's mean, as a reference present long before
vsq s2 s1 pwl(0 0 150p {aqr} 850p {aqr} 1150p {-aqr} 1850p {-aqr} 2000p 0 r=0)
rsrc s2 in 50
* wire: pad, ESD and about 100 um of metal 3 to the cell
cwpad in 0 50f
xdut in out vddd 0 refbuf
* loads: the logic clock divider's first tspc_div2 and the PFD's ref input
xdiv out d1 d1b vdd vdd 0 tspc_div2
xpfd out 0 vdd pu pub pd pdb vdd 0 pfd
.control
set num_threads=1
foreach run 1 2 3
  if $run = 2
    alterparam ain = 0.6
    alterparam dcin = 0
    reset
  end
  if $run = 3
    alterparam ain = 0
    alterparam aqr = 0.6
    alterparam dcin = 0.6
    reset
  end
  tran 1.25p 12n 0 1.25p
  let vs = v(vdd)[0]
  let vh = vs/2
* duty over the last 3 periods (6 to 12 ns), time-weighted, no measure that may fail
  let n = length(time)
  let dt = time[1,n-1] - time[0,n-2]
  let tm = time[0,n-2]
  let win = (tm ge 6n) * (tm lt 12n)
  let hi = v(out)[0,n-2] gt vh
  let dpct = 100 * mean(dt * hi * win) / mean(dt * win)
  if $run = 1
    let duty_pct = dpct
    print duty_pct
    let v20 = 0.2 * vs
    let v80 = 0.8 * vs
    meas tran tr20 when v(out)=$&v20 rise=1 td=6n > /dev/null
    meas tran tr80 when v(out)=$&v80 rise=1 td=$&tr20 > /dev/null
    meas tran tf80 when v(out)=$&v80 fall=1 td=6n > /dev/null
    meas tran tf20 when v(out)=$&v20 fall=1 td=$&tf80 > /dev/null
    let rise_ps = (tr80 - tr20) * 1e12
    let fall_ps = (tf20 - tf80) * 1e12
    print rise_ps
    print fall_ps
    meas tran iavg avg i(vdut) from=6n to=12n > /dev/null
    let power_uw = -iavg * vs * 1e6
    print power_uw
    meas tran tcx when v(xdut.c)=$&vh rise=1 td=6n > /dev/null
    let slc = deriv(v(xdut.c))
    meas tran slope_c find slc at=$&tcx > /dev/null
    let slc_abs = abs(slope_c)
    set slc_v = $&slc_abs
    noise v(xdut.c) vsin dec 20 1k 20g
    setplot noise1
    let fq = real(frequency)
    let s2 = onoise_spectrum * onoise_spectrum
    let nf = length(fq)
    let seg = (s2[1,nf-1] + s2[0,nf-2]) / 2 * (fq[1,nf-1] - fq[0,nf-2])
    let jitter_fs = sqrt(mean(seg) * length(seg)) / $slc_v * 1e15
    print jitter_fs
  end
  if $run = 2
    let duty_big_pct = dpct
    print duty_big_pct
  end
  if $run = 3
    let duty_square_pct = dpct
    print duty_square_pct
  end
end
.endc
.end
