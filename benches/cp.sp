herzlock cp: pump currents, mismatch, leakage, Icp x R1, output admittance and charge offset over the tuning window
vdd vdd 0 dc {vdd}
vcc vcc 0 dc {vcc}
vss vss 0 dc 0
vmid vmid 0 dc 0.6
* one pump at icp = 3; each analysis sets its drive (ulo, uhi, dlo, dhi: the up and dn sources'
* two levels over vdd) and its output level (lev) by alterparam
.param lev = 0.6
.param ulo = 0
.param uhi = 0
.param dlo = 0
.param dhi = 0

* BIAS: the pump's iref from its bias cell, the other outputs into their destinations' diodes
vhi hi 0 dc {vdd}
xb hi iref b1 b2 b3 b4 b5 b6 b7 bmid bvar vdd vcc vss bias
xq1 b1 b1 vss vss npn13G2 Nx=1
xq2 b2 b2 vss vss npn13G2 Nx=1
xq3 b3 b3 vss vss npn13G2 Nx=1
xq4 b4 b4 vss vss npn13G2 Nx=1
xq5 b5 b5 vss vss npn13G2 Nx=1
xq6 b6 b6 vss vss npn13G2 Nx=1
xq7 b7 b7 vss vss npn13G2 Nx=1

* DRIVE: up and dn each from a source behind 50 ohm through two shaping inverters and a copy of
* the detector's output stage; static on or off, or equal pulses of the detector's reset width
.subckt pfdout in out outb vdd vss
xs1p s1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; shaping inverters, as the flip-flop's y and u
xs1n s1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2p u s1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xs2n u s1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp12 u2 u vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; the detector's output stage (pfd_half)
xn12 u2 u vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xn13 u vdd u3 vss sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u
xp13 u vss u3 vdd sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xp14 u3 u2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn14 u3 u2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp15 u2 u3 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn15 u2 u3 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp16 out u2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xn16 out u2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
xp17 outb u3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xn17 outb u3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
cwo out vss 3f
cwob outb vss 3f
.ends pfdout
vpu pus 0 pulse({ulo*vdd} {uhi*vdd} 0.5n 30p 30p 150p 2n)
rpu pus pu 50
xdu pu up upb vdd vss pfdout
vpd pds 0 pulse({dlo*vdd} {dhi*vdd} 0.5n 30p 30p 150p 2n)
rpd pds pd 50
xdd pd dn dnb vdd vss pfdout

* PUMP AND FILTER: out on the level q (lev, 1 V AC for the admittance) through the ammeter vq;
* the filter on q with sense on its C1, as in the loop; the pump's own supply vddp for its power
vddp vddp 0 dc {vdd}
xcp up upb dn dnb o c1 vss vmid hi hi vss iref vddp vss cp
vq o q dc 0
vsq q 0 dc {lev} ac 1
xf q fo c1 vss lpf

* R1 AT THIS CORNER: a second filter between two levels, R1 = 0.1 V / I (DR-5)
xfr fin fout fc1 vss lpf
vfin fin 0 dc 0.6
vfc1 fc1 0 dc 0.5

.control
* ---- currents over the window: up held on (dc1), dn held on (dc2), both off (dc3); i(vq) flows
* out of the pump
alterparam ulo = 1
alterparam uhi = 1
reset
dc vsq 0.3 0.9 0.01
let iup = i(vq)
let r1 = 0.1 / abs(i(vfin)[30])
alterparam ulo = 0
alterparam uhi = 0
alterparam dlo = 1
alterparam dhi = 1
reset
dc vsq 0.3 0.9 0.01
let idn = -i(vq)
alterparam dlo = 0
alterparam dhi = 0
reset
dc vsq 0.3 0.9 0.01
let ileak = abs(i(vq))
let iup = dc1.iup
let idn = dc2.idn
let mis = 200 * abs(iup - idn) / (iup + idn)
let icp_up_ua = iup[30] * 1e6
let icp_dn_ua = idn[30] * 1e6
let mismatch_pct = vecmax(mis)
let mismatch_mid_pct = mis[30]
let leak_na = vecmax(ileak) * 1e9
let r1 = dc1.r1
let r1_kohm = r1 / 1e3
let icp = (iup[30] + idn[30]) / 2
let icp_r1_v = icp * r1
let cp_power_mw = -i(vddp)[30] * v(vddp)[30] * 1e3
set s_icp = "$&icp"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "mismatch_mid_pct = $&mismatch_mid_pct"
echo "leak_na = $&leak_na"
echo "r1_kohm = $&r1_kohm"
echo "icp_r1_v = $&icp_r1_v"
echo "cp_power_mw = $&cp_power_mw"
* ---- output admittance with both sources steered to out (the detector's reset overlap, held):
* Y = i(vq) / v(q) into the pump, 1 kHz to 1 GHz; least C = Im(Y) / w and least G = Re(Y)
alterparam ulo = 1
alterparam uhi = 1
alterparam dlo = 1
alterparam dhi = 1
set s_cmin = 1e9
set s_gmin = 1e9
foreach v 30 535 90
  alterparam lev = 0.$v
  reset
  ac dec 20 1e3 1e9
  let cpf = -imag(i(vq)) / (2 * pi * real(frequency)) * 1e15
  let gus = -real(i(vq)) * 1e6
  let cmin = vecmin(cpf)
  let gmin = vecmin(gus)
  if cmin lt $s_cmin
    set s_cmin = "$&cmin"
  end
  if gmin lt $s_gmin
    set s_gmin = "$&gmin"
  end
end
let cout_min_ff = $s_cmin
let gout_min_us = $s_gmin
echo "cout_min_ff = $&cout_min_ff"
echo "gout_min_us = $&gout_min_us"
* ---- charge offset: equal pulses, net charge a cycle over Icp in ps (positive: up gives more),
* mean of the last three of six cycles
alterparam ulo = 0
alterparam dlo = 0
set s_omax = 0
foreach v 30 535 90
  alterparam lev = 0.$v
  reset
  tran 2p 12.5n 0 2p
  let n = length(time)
  let dt = time[1,n-1] - time[0,n-2]
  let tm = time[0,n-2]
  let win = (tm ge 6.5n) * (tm lt 12.5n)
  let ofs = mean(dt * win * i(vq)[0,n-2]) * length(dt) / 3 / $s_icp * 1e12
  let aofs = abs(ofs)
  if aofs gt $s_omax
    set s_omax = "$&aofs"
  end
  set s_o$v = "$&ofs"
end
let offset_030_ps = $s_o30
let offset_0535_ps = $s_o535
let offset_090_ps = $s_o90
let offset_max_ps = $s_omax
echo "offset_030_ps = $&offset_030_ps"
echo "offset_0535_ps = $&offset_0535_ps"
echo "offset_090_ps = $&offset_090_ps"
echo "offset_max_ps = $&offset_max_ps"
.endc
.end
