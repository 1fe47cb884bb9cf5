herzlock tail_start: the oscillator's tail from bias_en with the fast-start switch closed, its step when hold falls, its current noise, its current at each tail code and its settling after a code step
* bias_en and hold rise at 0 through 2 kohm with 100 ps edges, hold falls at 3 us, and the tail
* code is 15 throughout. The tail's collectors sit on vcc through a meter (no tank), and the bias
* cell's other outputs go into their destinations' input devices. The noise runs at the operating
* point with bias_en high and hold low (the sources' dc values), from the meter's current through
* a 1 V/A transresistance. The code step's run starts from the operating point with bias_en and
* hold high and steps the code from tcode to tcode2 at tstep.
.param en0=0 tcode=15 tcode2=15 tstep=1

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* ---- LOGIC
ven enr 0 dc {vdd} pwl(0 {vdd*en0} 100p {vdd})
xren enr en 0 rppd w=0.5u l=3.85u b=0
vhold holdr 0 dc 0 pwl(0 {vdd*en0} 100p {vdd} 3u {vdd} 3.0001u 0)
xrhold holdr hold 0 rppd w=0.5u l=3.85u b=0

* ---- TAIL CODE
vt0 t0r 0 dc {vdd*(floor(tcode/1)-2*floor(tcode/2))} pwl(0 {vdd*(floor(tcode/1)-2*floor(tcode/2))} {tstep} {vdd*(floor(tcode/1)-2*floor(tcode/2))} {tstep+100p} {vdd*(floor(tcode2/1)-2*floor(tcode2/2))})
vt1 t1r 0 dc {vdd*(floor(tcode/2)-2*floor(tcode/4))} pwl(0 {vdd*(floor(tcode/2)-2*floor(tcode/4))} {tstep} {vdd*(floor(tcode/2)-2*floor(tcode/4))} {tstep+100p} {vdd*(floor(tcode2/2)-2*floor(tcode2/4))})
vt2 t2r 0 dc {vdd*(floor(tcode/4)-2*floor(tcode/8))} pwl(0 {vdd*(floor(tcode/4)-2*floor(tcode/8))} {tstep} {vdd*(floor(tcode/4)-2*floor(tcode/8))} {tstep+100p} {vdd*(floor(tcode2/4)-2*floor(tcode2/8))})
vt3 t3r 0 dc {vdd*(floor(tcode/8)-2*floor(tcode/16))} pwl(0 {vdd*(floor(tcode/8)-2*floor(tcode/16))} {tstep} {vdd*(floor(tcode/8)-2*floor(tcode/16))} {tstep+100p} {vdd*(floor(tcode2/8)-2*floor(tcode2/16))})
xrt0 t0r t0 0 rppd w=0.5u l=3.85u b=0
xrt1 t1r t1 0 rppd w=0.5u l=3.85u b=0
xrt2 t2r t2 0 rppd w=0.5u l=3.85u b=0
xrt3 t3r t3 0 rppd w=0.5u l=3.85u b=0

* ---- BIAS CELL AND ITS LOADS
xb en iref_cp ivco idiv0 idiv1 idiv2 idiv3 ibuf icml vmid vvar vdd vcc 0 bias
xq2 ibuf ibuf 0 0 npn13G2 Nx=1
xq3 idiv0 idiv0 0 0 npn13G2 Nx=1
xq4 idiv1 idiv1 0 0 npn13G2 Nx=1
xq5 idiv2 idiv2 0 0 npn13G2 Nx=1
xq6 idiv3 idiv3 0 0 npn13G2 Nx=1
xq7 icml icml 0 0 npn13G2 Nx=1
xn8 iref_cp iref_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- TAIL
xcore col col ivco hold t0 t1 t2 t3 vcc 0 vco_core
vcol vcc col dc 0 ac 1
hn nout 0 vcol 1

.control
tran 5n 120u 0 5n
let it = i(vcol)
meas tran ten when v(en)=0.5*v(vdd) rise=1 > /dev/null
meas tran ifin find it at=120u > /dev/null
meas tran iclosed find it at=2.99u > /dev/null
meas tran iopen find it at=3.2u > /dev/null
let late = abs(it - ifin) gt (0.02 * ifin)
let tail_start_us = (vecmax(time * late * (time lt 3u)) - ten) * 1e6
let tail_ma = ifin * 1e3
let tail_hold_step_pct = (iopen - iclosed) / ifin * 100
let moving = abs(it - ifin) gt (0.001 * ifin)
let tail_hold_settle_us = (vecmax(time * moving * (time gt 3u)) - 3u) * 1e6
print tail_start_us tail_ma tail_hold_step_pct tail_hold_settle_us

noise v(nout) vcol dec 10 100k 100meg
setplot noise1
* points 10 and 20 of the sweep are 1 and 10 MHz
let tail_noise_1mhz_na = onoise_spectrum[10] * 1e9
let tail_noise_10mhz_na = onoise_spectrum[20] * 1e9
print tail_noise_1mhz_na tail_noise_10mhz_na

* ---- TAIL CODES
alterparam tcode = 0
reset
op
let tail_code0_ma = i(vcol) * 1e3
print tail_code0_ma
alterparam tcode = 7
reset
op
let tail_code7_ma = i(vcol) * 1e3
print tail_code7_ma
alterparam tcode = 8
reset
op
let tail_code8_ma = i(vcol) * 1e3
print tail_code8_ma

* ---- CODE STEP
* 15 to 7 at 2 ns, the largest current step of the trim, with hold high as while it runs
alterparam en0 = 1
alterparam tcode = 15
alterparam tcode2 = 7
alterparam tstep = 2n
reset
tran 10p 30n 0 10p
let it = i(vcol)
meas tran istep find it at=30n > /dev/null
let off = abs(it - istep) gt (0.02 * abs(istep))
let tail_step_settle_ns = (vecmax(time * off) - 2n) * 1e9
print tail_step_settle_ns
.endc
.end
