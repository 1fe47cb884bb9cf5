herzlock lpf: transimpedance of the loop filter by AC; zero, poles, element values, loop margin

* ---- FILTER WITH THE LOOP MODEL'S LOAD
iin 0 in dc 0 ac 1
xf in out c1 vss lpf
vss vss 0 dc 0
vdd vdd 0 dc {vdd}
vcc vcc 0 dc {vcc}
xcvar out vss cap_cmim w=25.8u l=25.8u   ; 1 pF, the varactor as the loop model takes it (doc/loop_numbers.md)

* ---- BARE FILTER, C1'S PLATE DRIVEN
xf0 fi0 fo0 fc0 vss lpf
vfi0 fi0 0 dc 0.6
vfo0 fo0 0 dc 0.6
vfc0 fc0 0 dc 0.6 ac 1

* ---- FILTER WITH THE VARACTOR
* The varactor's vtune capacitance is not a plain capacitor (its gates sit on high-ohm rppd),
* so only the crossover and margin are read from this chain.
iin2 0 in2 dc 0 ac 1
xf2 in2 out2 c12 vss lpf
xvar vcc vcc out2 vvar2 vss varactor

* ---- DC LEVEL OF IN
vin_dc vbias 0 dc 0.6
rin_dc vbias in 1g   ; sets the operating point, nothing at AC
rin_dc2 vbias in2 1g

* ---- PUMPS AT REST AND THEIR BIAS CELLS
vhi hi 0 dc {vdd}
vlo lo 0 dc 0
xb hi iref b1 b2 b3 b4 b5 b6 b7 vmid vvar vdd vcc vss bias
xq1 b1 b1 vss vss npn13G2 Nx=1     ; the bias outputs' destinations, one Vbe each
xq2 b2 b2 vss vss npn13G2 Nx=1
xq3 b3 b3 vss vss npn13G2 Nx=1
xq4 b4 b4 vss vss npn13G2 Nx=1
xq5 b5 b5 vss vss npn13G2 Nx=1
xq6 b6 b6 vss vss npn13G2 Nx=1
xq7 b7 b7 vss vss npn13G2 Nx=1
xcp lo hi lo hi in c1 lo vmid hi hi lo iref vdd vss cp   ; icp = 3, up, dn and hold low
xb2 hi iref2 d1 d2 d3 d4 d5 d6 d7 vmid2 vvar2 vdd vcc vss bias
xr1 d1 d1 vss vss npn13G2 Nx=1
xr2 d2 d2 vss vss npn13G2 Nx=1
xr3 d3 d3 vss vss npn13G2 Nx=1
xr4 d4 d4 vss vss npn13G2 Nx=1
xr5 d5 d5 vss vss npn13G2 Nx=1
xr6 d6 d6 vss vss npn13G2 Nx=1
xr7 d7 d7 vss vss npn13G2 Nx=1
xcp2 lo hi lo hi in2 c12 lo vmid2 hi hi lo iref2 vdd vss cp
.control

* ---- TOTAL CAPACITANCE AND DRAWN R1, C1 AT 1 KHZ
ac lin 1 1e3 1e3
let ctot = 1 / (2 * pi * 1e3 * mag(v(out)))
set s_ctot = "$&ctot"
let c1_drawn = -imag(i(vfc0)) / (2 * pi * 1e3)
let r1_drawn = -1 / real(i(vfc0))
set s_c1_drawn = "$&c1_drawn"
set s_r1_drawn = "$&r1_drawn"

* ---- ELEMENT VALUES AT 200 MHZ
* The denominator Ctot + s (C2' t3 + C2' tz + C3' tz + C1 t3) + s^2 C2' t3 tz, read near the
* third pole where C2' and C3' differ, gives C2' and then C1 and C3'.
ac lin 1 200e6 200e6
let w = 2 * pi * 200e6
let ctot = $s_ctot
let tz = imag((v(in) - v(c1)) / v(c1)) / w
let t3 = imag((v(in) - v(out)) / v(out)) / w
let fd = (1 + j(w * tz)) / (j(w) * ctot * v(out))
let qa = (1 - real(fd)) / (w * w)
let qb = imag(fd) / w
let c2 = qa * ctot / (t3 * tz)
let rest = qb * ctot - c2 * (t3 + tz)
let c1 = (rest - (ctot - c2) * tz) / (t3 - tz)
let c3 = ctot - c2 - c1
let r1 = tz / c1
let r3 = t3 / c3
let disc = sqrt(qb * qb - 4 * qa)
let fp2 = 1 / (2 * pi * (qb + disc) / 2)
let fp3 = 1 / (2 * pi * (qb - disc) / 2)
let fz = 1 / (2 * pi * tz)
let fz_mhz = fz / 1e6
let fp2_mhz = fp2 / 1e6
let fp3_mhz = fp3 / 1e6
let f3rc_mhz = 1 / (2 * pi * t3) / 1e6
let c1_over_c2 = c1 / c2
let r1_kohm = r1 / 1e3
let r3_kohm = r3 / 1e3
let c1_pf = c1 * 1e12
let c2_pf = c2 * 1e12
let c3_pf = c3 * 1e12
echo "fz_mhz = $&fz_mhz"
echo "fp2_mhz = $&fp2_mhz"
echo "fp3_mhz = $&fp3_mhz"
echo "f3rc_mhz = $&f3rc_mhz"
echo "c1_over_c2 = $&c1_over_c2"
echo "r1_kohm = $&r1_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "r3_kohm = $&r3_kohm"
echo "c3_pf = $&c3_pf"
let c1_err_pct = 100 * (c1 / $s_c1_drawn - 1)
let r1_err_pct = 100 * (r1 / $s_r1_drawn - 1)
let c1_drawn_pf = $s_c1_drawn * 1e12
let r1_drawn_kohm = $s_r1_drawn / 1e3
echo "c1_drawn_pf = $&c1_drawn_pf"
echo "r1_drawn_kohm = $&r1_drawn_kohm"
echo "c1_err_pct = $&c1_err_pct"
echo "r1_err_pct = $&r1_err_pct"

* ---- CROSSOVER AND MARGIN, 1 PF LOAD
ac dec 200 1e5 1e9
let g = 240e-6 * v(out) * 375e6 / (j(2 * pi * frequency) * 32)
let gm = mag(g)
let nabove = mean(gm gt 1) * length(gm)
let i0 = nabove - 1
let f0 = real(frequency[i0])
let f1 = real(frequency[nabove])
let m0 = gm[i0]
let m1 = gm[nabove]
let fc = f0 * exp(ln(f1 / f0) * ln(m0) / ln(m0 / m1))
let ph0 = 180 + cph(g[i0]) * 180 / pi
let ph1 = 180 + cph(g[nabove]) * 180 / pi
let pm_deg = ph0 + (ph1 - ph0) * ln(fc / f0) / ln(f1 / f0)
let fc_mhz = fc / 1e6
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"

* ---- CROSSOVER AND MARGIN, VARACTOR LOAD
let g = 240e-6 * v(out2) * 375e6 / (j(2 * pi * frequency) * 32)
let gm = mag(g)
let nabove = mean(gm gt 1) * length(gm)
let i0 = nabove - 1
let f0 = real(frequency[i0])
let f1 = real(frequency[nabove])
let m0 = gm[i0]
let m1 = gm[nabove]
let fc = f0 * exp(ln(f1 / f0) * ln(m0) / ln(m0 / m1))
let ph0 = 180 + cph(g[i0]) * 180 / pi
let ph1 = 180 + cph(g[nabove]) * 180 / pi
let pm_var_deg = ph0 + (ph1 - ph0) * ln(fc / f0) / ln(f1 / f0)
let fc_var_mhz = fc / 1e6
echo "fc_var_mhz = $&fc_var_mhz"
echo "pm_var_deg = $&pm_var_deg"
.endc
.end
