* divider bench: the whole divider level at 16 GHz, fb = f/32 and cnt_clk = f/128 (DR-9)
.param fin = 16e9
.param amp = 0.4
vsup vcc 0 {vcc}
vlog vdd 0 {vdd}
vdvc vccd 0 {vcc}
vdvd vddd 0 {vdd}

* ---- TANK SWING, 50 OHM A SIDE
vsp sp 0 sin({vcc} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcc} {amp} {fin} 0 0 180)
rsp sp ip 50
rsn sn in 50

* ---- BIAS CELL ON ITS OWN VCC
vbvc vccb 0 {vcc}
xbias vdd iref_cp ivco i0 i1 i2 i3 ibuf ic vmid vvar vdd vccb 0 bias

* ---- RESET FROM THE LOGIC
vrst rsrc 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rsrc rstb 1k

* ---- DIVIDER LEVEL AND ITS LOADS
xdiv ip in fb cnt_clk rstb i0 i1 i2 i3 ic vccd vddd 0 divider
xlfp fbl fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; the detector's fb input
xlfn fbl fb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlcp ccl cnt_clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; the counter's clock input
xlcn ccl cnt_clk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.include levels/divider.sp
.options method=trap
.control
set num_threads=1

* ---- DC OPERATING POINTS (DR-2)
op
let s1_vce = v(xdiv.xd1.mn) - v(xdiv.xd1.em)
let s1_vbc = v(xdiv.d1n) - v(xdiv.xd1.mn)
let s1_clk_vce = v(vccd) - v(xdiv.xd1.em)
let s1_clk_vbc = v(xdiv.xd1.ckn) - v(vccd)
let s1_tail_vds = v(xdiv.xd1.em)
print s1_vce s1_vbc s1_clk_vce s1_clk_vbc s1_tail_vds
let s2_vce = v(xdiv.xd2.mn) - v(xdiv.xd2.em)
let s2_vbc = v(xdiv.d2n) - v(xdiv.xd2.mn)
let s2_clk_vce = v(vccd) - v(xdiv.xd2.em)
let s2_clk_vbc = v(xdiv.xd2.ckn) - v(vccd)
let s2_tail_vds = v(xdiv.xd2.em)
print s2_vce s2_vbc s2_clk_vce s2_clk_vbc s2_tail_vds
let s3_vce = v(xdiv.xd3.mn) - v(xdiv.xd3.em)
let s3_vbc = v(xdiv.d3n) - v(xdiv.xd3.mn)
let s3_clk_vce = v(vccd) - v(xdiv.xd3.em)
let s3_clk_vbc = v(xdiv.xd3.ckn) - v(vccd)
let s3_tail_vds = v(xdiv.xd3.em)
print s3_vce s3_vbc s3_clk_vce s3_clk_vbc s3_tail_vds
let s4_vce = v(xdiv.xd4.mn) - v(xdiv.xd4.em)
let s4_vbc = v(xdiv.d4n) - v(xdiv.xd4.mn)
let s4_clk_vce = v(vccd) - v(xdiv.xd4.em)
let s4_clk_vbc = v(xdiv.xd4.ckn) - v(vccd)
let s4_tail_vds = v(xdiv.xd4.em)
print s4_vce s4_vbc s4_clk_vce s4_clk_vbc s4_tail_vds

* ---- TRANSIENT, FREQUENCIES AND POWER
tran 1.25p 30n 0 1.25p
let vh = v(vdd)[0] / 2
meas tran tf1 when v(fb)=vh rise=1 from=11n > /dev/null
meas tran tf8 when v(fb)=vh rise=8 from=11n > /dev/null
meas tran tc1 when v(cnt_clk)=vh rise=1 from=5n > /dev/null
meas tran tc3 when v(cnt_clk)=vh rise=3 from=5n > /dev/null
let fb_mhz = 7 / (tf8 - tf1) / 1e6
let cnt_clk_mhz = 2 / (tc3 - tc1) / 1e6
let fb_ratio = 16e9 / (fb_mhz * 1e6)
let cnt_ratio = 16e9 / (cnt_clk_mhz * 1e6)
meas tran ivc avg i(vdvc) from=20n to=30n > /dev/null
meas tran ivd avg i(vdvd) from=20n to=30n > /dev/null
let divider_mw = -(ivc * v(vccd)[0] + ivd * v(vddd)[0]) * 1000
print fb_mhz
print cnt_clk_mhz
print fb_ratio
print cnt_ratio
print divider_mw

* ---- WORST STAGE VOLTAGES OVER 4 TO 8 NS
let w = (time ge 4e-9) * (time le 8e-9)
let big = 10 * (1 - w)
let a1 = minimum(v(xdiv.xd1.mn) - v(xdiv.xd1.em) + big)
let a2 = minimum(v(xdiv.xd1.mp) - v(xdiv.xd1.em) + big)
let b1 = maximum(v(xdiv.d1n) - v(xdiv.xd1.mn) - big)
let b2 = maximum(v(xdiv.d1p) - v(xdiv.xd1.mp) - big)
let c1 = maximum(v(xdiv.xd1.ckp) - v(vccd) - big)
let c2 = maximum(v(xdiv.xd1.ckn) - v(vccd) - big)
let e1 = minimum(v(xdiv.xd1.em) + big)
let e2 = minimum(v(xdiv.xd1.hm) + big)
let s1_vce_min = (a1 + a2 - abs(a1 - a2)) / 2
let s1_vbc_max = (b1 + b2 + abs(b1 - b2)) / 2
let s1_clk_vbc_max = (c1 + c2 + abs(c1 - c2)) / 2
let s1_tail_vds_min = (e1 + e2 - abs(e1 - e2)) / 2
print s1_vce_min s1_vbc_max s1_clk_vbc_max s1_tail_vds_min
let a1 = minimum(v(xdiv.xd2.mn) - v(xdiv.xd2.em) + big)
let a2 = minimum(v(xdiv.xd2.mp) - v(xdiv.xd2.em) + big)
let b1 = maximum(v(xdiv.d2n) - v(xdiv.xd2.mn) - big)
let b2 = maximum(v(xdiv.d2p) - v(xdiv.xd2.mp) - big)
let c1 = maximum(v(xdiv.xd2.ckp) - v(vccd) - big)
let c2 = maximum(v(xdiv.xd2.ckn) - v(vccd) - big)
let e1 = minimum(v(xdiv.xd2.em) + big)
let e2 = minimum(v(xdiv.xd2.hm) + big)
let s2_vce_min = (a1 + a2 - abs(a1 - a2)) / 2
let s2_vbc_max = (b1 + b2 + abs(b1 - b2)) / 2
let s2_clk_vbc_max = (c1 + c2 + abs(c1 - c2)) / 2
let s2_tail_vds_min = (e1 + e2 - abs(e1 - e2)) / 2
print s2_vce_min s2_vbc_max s2_clk_vbc_max s2_tail_vds_min
let a1 = minimum(v(xdiv.xd3.mn) - v(xdiv.xd3.em) + big)
let a2 = minimum(v(xdiv.xd3.mp) - v(xdiv.xd3.em) + big)
let b1 = maximum(v(xdiv.d3n) - v(xdiv.xd3.mn) - big)
let b2 = maximum(v(xdiv.d3p) - v(xdiv.xd3.mp) - big)
let c1 = maximum(v(xdiv.xd3.ckp) - v(vccd) - big)
let c2 = maximum(v(xdiv.xd3.ckn) - v(vccd) - big)
let e1 = minimum(v(xdiv.xd3.em) + big)
let e2 = minimum(v(xdiv.xd3.hm) + big)
let s3_vce_min = (a1 + a2 - abs(a1 - a2)) / 2
let s3_vbc_max = (b1 + b2 + abs(b1 - b2)) / 2
let s3_clk_vbc_max = (c1 + c2 + abs(c1 - c2)) / 2
let s3_tail_vds_min = (e1 + e2 - abs(e1 - e2)) / 2
print s3_vce_min s3_vbc_max s3_clk_vbc_max s3_tail_vds_min
let a1 = minimum(v(xdiv.xd4.mn) - v(xdiv.xd4.em) + big)
let a2 = minimum(v(xdiv.xd4.mp) - v(xdiv.xd4.em) + big)
let b1 = maximum(v(xdiv.d4n) - v(xdiv.xd4.mn) - big)
let b2 = maximum(v(xdiv.d4p) - v(xdiv.xd4.mp) - big)
let c1 = maximum(v(xdiv.xd4.ckp) - v(vccd) - big)
let c2 = maximum(v(xdiv.xd4.ckn) - v(vccd) - big)
let e1 = minimum(v(xdiv.xd4.em) + big)
let e2 = minimum(v(xdiv.xd4.hm) + big)
let s4_vce_min = (a1 + a2 - abs(a1 - a2)) / 2
let s4_vbc_max = (b1 + b2 + abs(b1 - b2)) / 2
let s4_clk_vbc_max = (c1 + c2 + abs(c1 - c2)) / 2
let s4_tail_vds_min = (e1 + e2 - abs(e1 - e2)) / 2
print s4_vce_min s4_vbc_max s4_clk_vbc_max s4_tail_vds_min
.endc
.end
