* refbuf bench: duty, edges and power at 500 MHz
.param fref = 500e6
.param ain = 0.15
.param dcin = 0.9
.param aqr = 0
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}

* ---- REFERENCE, 50 OHM SOURCE
vsin s1 0 dc {dcin} ac 1 sin({dcin} {ain} {fref})
* The square starts at its mid level, so that the operating point charges the coupling
* capacitor to the wave's mean, as a reference present long before would.
vsq s2 s1 pwl(0 0 150p {aqr} 850p {aqr} 1150p {-aqr} 1850p {-aqr} 2000p 0 r=0)
rsrc s2 in 50
cwpad in 0 50f   ; wire: pad, ESD and about 100 um of metal 3 to the cell

* ---- BUFFER AND ITS LOADS
xdut in out vddd 0 refbuf
xdiv out d1 d1b vdd vdd 0 tspc_div2   ; the logic clock divider's first stage
xpfd out 0 vdd pu pub pd pdb vdd 0 pfd   ; the detector's ref input, held in reset with fb low
.control
set num_threads=1

* ---- SMALL SINE, LARGE SINE, SQUARE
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
  * duty over the last 3 periods, time-weighted
  let n = length(time)
  let dt = time[1,n-1] - time[0,n-2]
  let tm = time[0,n-2]
  let win = (tm ge 6n) * (tm lt 12n)
  let hi = v(out)[0,n-2] gt vh
  let dpct = 100 * mean(dt * hi * win) / mean(dt * win)
  if $run = 1
    let duty_pct = dpct
    print duty_pct

    * ---- EDGES AND POWER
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

    * ---- ADDED JITTER
    * The rms noise at the second inverter's output, 1 kHz to 20 GHz at the self-biased point,
    * over that node's slope at its crossing. The operating point is where the input crosses.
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
