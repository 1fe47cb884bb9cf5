* tspc_div2 bench: division at 1 GHz, duty, reset, and the highest input frequency that divides
.param fin = 1e9
.param tper = {1/fin}
.param tedge = 40p
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}

* ---- CLOCK, 50 OHM AND CML2CMOS'S TWO INVERTERS
vsrc src 0 pulse(0 {vdd} 0.1n {tedge} {tedge} {tper/2-tedge} {tper})
rsrc src g0 50
xd1p g1 g0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xd1n g1 g0 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xd2p clk g1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xd2n clk g1 0 0 sg13_lv_nmos w=4u l=0.13u ng=4

* ---- RESET FROM THE LOGIC
vrst rsrc 0 pwl(0 0 3n 0 3.05n {vdd})
rrst rsrc rstb 1k

* ---- CELL, NEXT STAGE AND DETECTOR INPUT
xdut clk q qb rstb vddd 0 tspc_div2
xnext q q2 q2b rstb vdd 0 tspc_div2
xlp ql q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; the detector's fb input
xln ql q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xlbp qbl qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; the same inverter on qb
xlbn qbl qb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
set num_threads=1

* ---- 1 GHZ IN
tran 1.25p 20n 0 1.25p
let vs = v(vdd)[0]
let vh = vs/2
meas tran reset_q_max max v(q) from=0.5n to=2.9n > /dev/null
let reset_q_mv = reset_q_max * 1000
* rise=4 is the first clk edge after rstb rises (clk rises at 0.1 ns + k ns + 20 ps)
meas tran t_clk1 when v(clk)=vh rise=4 > /dev/null
meas tran t_q1 when v(q)=vh rise=1 > /dev/null
let first_edge_ps = (t_q1 - t_clk1) * 1e12
meas tran tq_r5 when v(q)=vh rise=5 > /dev/null
meas tran tq_f5 when v(q)=vh fall=5 > /dev/null
meas tran tq_r6 when v(q)=vh rise=6 > /dev/null
meas tran tq_r3 when v(q)=vh rise=3 > /dev/null
meas tran tq_r8 when v(q)=vh rise=8 > /dev/null
let fdiv_mhz = 5e-6 / (tq_r8 - tq_r3)
let duty_pct = 100 * (tq_f5 - tq_r5) / (tq_r6 - tq_r5)
meas tran iavg avg i(vdut) from=8n to=20n > /dev/null
let power_uw = -iavg * vs * 1e6
print reset_q_mv
print first_edge_ps
print fdiv_mhz
print duty_pct
print power_uw

* ---- HIGHEST DIVIDING FREQUENCY
* Edges are counted over the last 16 of 24 input cycles with vector operations, so that a
* missing edge cannot fail a measure.
set fmax = 0
set alive = 1
foreach fr 1.0e9 1.25e9 1.5e9 1.75e9 2.0e9 2.25e9 2.5e9 2.75e9 3.0e9 3.25e9 3.5e9 3.75e9 4.0e9
  alterparam fin = $fr
  reset
  let tstop = 24/$fr + 0.1e-9
  tran 1.25p $&tstop 0 1.25p
  let vs = v(vdd)[0]
  let vh = vs/2
  let w = time ge (8/$fr + 0.1e-9)
  let ck = v(clk) gt vh
  let qq = v(q) gt vh
  let n = length(time)
  let dck = ck[1,n-1] - ck[0,n-2]
  let dq = qq[1,n-1] - qq[0,n-2]
  let ww = w[1,n-1]
  let eck = (dck gt 0.5) * ww
  let nck = mean(eck) * length(eck)
  let edq = (dq gt 0.5) * ww
  let nq = mean(edq) * length(edq)
  let qmax = maximum(v(q) * w)
  let qmin = minimum(v(q) * w + vs * (1 - w))
  let ok = (abs(2 * nq - nck) le 1) * (qmax gt 0.9 * vs) * (qmin lt 0.1 * vs) * (nck ge 15)
  if ok * $alive gt 0.5
    set fmax = $fr
  else
    set alive = 0
  end
end
let fmax_ghz = $fmax / 1e9
print fmax_ghz
.endc
.end
