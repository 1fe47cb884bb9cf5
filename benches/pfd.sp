herzlock pfd: static phase offset, gain, reset pulse and skew of the detector in the loop
.param lev = 0.535
.param dly = 0
.param tck = 0.165n
vdd vdd 0 dc {vdd}
vcc vcc 0 dc {vcc}
vdut vddd 0 dc {vdd}

* ---- LOGIC LEVELS THROUGH KIT INVERTERS
vhi hi 0 dc {vdd}
vlo lo 0 dc 0
.subckt drv in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; a logic output
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; P/N = 2
.ends drv
xd_on lo on vdd 0 drv
xd_off hi off vdd 0 drv
vrs rs 0 pwl(0 {vdd} 1.8n {vdd} 1.84n 0)
xd_rst rs rstb vdd 0 drv
* hold falls while both clocks are low, so that the detector starts from its reset state
vhs hs 0 pwl(0 0 3.75n 0 3.79n {vdd})
xd_hold hs hold vdd 0 drv

* ---- BIAS CELL
xb on irefb ivco idiv0 idiv1 idiv2 idiv3 ibuf icml vmidb vvar vdd vcc 0 bias
vir irefb iref dc 0   ; ammeter on the pump's reference
xq1 ivco ivco 0 0 npn13G2 Nx=1
xq2 idiv0 idiv0 0 0 npn13G2 Nx=1
xq3 idiv1 idiv1 0 0 npn13G2 Nx=1
xq4 idiv2 idiv2 0 0 npn13G2 Nx=1
xq5 idiv3 idiv3 0 0 npn13G2 Nx=1
xq6 ibuf ibuf 0 0 npn13G2 Nx=1
xq7 icml icml 0 0 npn13G2 Nx=1

* ---- REFERENCE, 50 OHM AND 100 PS EDGES
* The wave starts at its mean, so that the operating point charges refbuf's coupling capacitor as
* a running reference would.
vref rsrc 0 pwl(0 0.4 0.2n 0.4 0.3n 0.8 1.2n 0.8 1.3n 0 2.2n 0 2.3n 0.8 r=0.3n)
rref rsrc refp 50
xref refp refo vdd 0 refbuf
cwref refo 0 10f
xlck1 refo c250 c250b rstb vdd 0 tspc_div2   ; the logic clock divider
xlck2 c250 clk clkb rstb vdd 0 tspc_div2

* ---- FEEDBACK
vck csrc 0 pulse(0 {vdd} {tck+dly} 40p 40p 460p 1n)
rck csrc c0 50
xc1p c1 c0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; cml2cmos's two output inverters
xc1n c1 c0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2p ck1 c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xc2n ck1 c1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwck1 ck1 0 2f
xt1 ck1 fb fbb rstb vdd 0 tspc_div2   ; the divider's three tspc_div2 as levels/divider.sp has them
xt2 fb q2 q2b rstb vdd 0 tspc_div2
xt3 q2 cnt q3b rstb vdd 0 tspc_div2
cwq2 q2 0 2f
rwfb fb fbl 60   ; loop_core's wire to the detector
cwfb fbl 0 15f

* ---- DETECTOR, PUMP AND FILTER AS IN LOOP_CORE
vlev vlev 0 dc {lev}
xdut refo fbl hold up upb dn dnb vddd 0 pfd
xcp up upb dn dnb cpo cf1 hold vlev on on off iref vdd 0 cp   ; vtune starts at lev through the hold switch
vq cpo cpf dc 0   ; ammeter on the pump's charge into the filter
cwcp cpf 0 5f
xlpf cpf vtune cf1 0 lpf
cwvt vtune 0 20f
xvar vcc vcc vtune vvar 0 varactor

.control
set num_threads=1

* ---- FOUR RUNS
* Runs 1 and 2 at 0.535 V, at least 10 ps apart about the zero of the pump's charge, give the
* offset and the gain. Runs 3 and 4 sit at that offset and correct for their own charge with
* that gain. The window of four reference cycles lies between quiet points.
set altfb = 0
set altnode = 0
set altref = 0
foreach run 1 2 3 4
  if $run = 1
    alterparam lev = 0.535
    alterparam dly = 0
  end
  if $run = 2
    alterparam dly = $d2
  end
  if $run = 3
    alterparam lev = 0.30
    alterparam dly = $dz
  end
  if $run = 4
    alterparam lev = 0.90
    alterparam dly = $dz
  end
  reset
  tran 5p 16n 0 5p
  let vh = v(vdd)[0] / 2
  meas tran qwin integ i(vq) from=7.75n to=15.75n > /dev/null
  meas tran irefm avg i(vir) from=7.75n to=15.75n > /dev/null
  meas tran iddm avg i(vdut) from=7.75n to=15.75n > /dev/null
  meas tran vtm avg v(vtune) from=7.75n to=15.75n > /dev/null

  * ---- EDGES
  * The alternation of a period is the third difference of its edge times.
  let pe = 0
  let rst = 0
  let skw = 0
  let lead = 0
  let afb = 0
  let anode = 0
  let aref = 0
  foreach k 0 1 2 3
    let tk = 7.75e-9 + 2e-9 * $k
    meas tran tr when v(refo)=$&vh rise=1 from=$&tk > /dev/null
    meas tran tf when v(fb)=$&vh rise=1 from=$&tk > /dev/null
    meas tran tfi when v(xdut.fbi)=$&vh rise=1 from=$&tk > /dev/null
    meas tran tri when v(xdut.refi)=$&vh rise=1 from=$&tk > /dev/null
    meas tran tur when v(up)=$&vh rise=1 from=$&tk > /dev/null
    meas tran tdr when v(dn)=$&vh rise=1 from=$&tk > /dev/null
    meas tran tuf when v(up)=$&vh fall=1 from=$&tk > /dev/null
    meas tran tdf when v(dn)=$&vh fall=1 from=$&tk > /dev/null
    let pe = pe + (tf - tr) / 4
    let rst = rst + ((tuf + tdf) / 2 - max(tur, tdr)) / 4
    let skw = skw + ((tdr - tf) - (tur - tr)) / 4
    let lead = lead + (tdr - tur) / 4
    let w = -0.5
    if $k = 1
      let w = 1.5
    end
    if $k = 2
      let w = -1.5
    end
    if $k = 3
      let w = 0.5
    end
    let afb = afb + w * tfi
    let anode = anode + w * tf
    let aref = aref + w * tri
  end
  let qc = qwin / 4
  let icpi = 8 * irefm
  let afb = abs(afb) * 1e12
  let anode = abs(anode) * 1e12
  let aref = abs(aref) * 1e12
  if afb gt $altfb
    set altfb = $&afb
  end
  if anode gt $altnode
    set altnode = $&anode
  end
  if aref gt $altref
    set altref = $&aref
  end
  echo "run $run: vtune $&vtm V, fb - refo $&pe s, pump charge $&qc C a cycle, ideal Icp $&icpi A"

  * ---- SOLVE
  if $run = 1
    let dp = -qc / icpi
    let sg = 2 * (dp ge 0) - 1
    let d2 = dp + 10e-12 * sg * (abs(dp) lt 10e-12)
    set d2 = $&d2
    set pe1 = $&pe
    set q1 = $&qc
    set rst1 = $&rst
    set skw1 = $&skw
    set lead1 = $&lead
    set icp = $&icpi
    let pw = -iddm * v(vdd)[0]
    set pw = $&pw
  end
  if $run = 2
    let sl = (qc - $q1) / (pe - $pe1)
    let off = $pe1 - $q1 / sl
    let dz = off - $pe1
    set dz = $&dz
    set slope = $&sl
    set off0535 = $&off
    let rsta = ($rst1 + rst) / 2
    let skwa = ($skw1 + skw) / 2
    set rsta = $&rsta
    set skwa = $&skwa
    let pz = ($lead1 + lead) / 2 + off - ($pe1 + pe) / 2
    set pump0535 = $&pz
  end
  if $run = 3
    let off = pe - qc / $slope
    set off030 = $&off
    let pz = lead + off - pe
    set pump030 = $&pz
  end
  if $run = 4
    let off = pe - qc / $slope
    set off090 = $&off
    let pz = lead + off - pe
    set pump090 = $&pz
  end
end

* ---- FIGURES
let static_offset_030_ps = $off030 * 1e12
let static_offset_0535_ps = $off0535 * 1e12
let static_offset_090_ps = $off090 * 1e12
let static_offset_ps = max(abs(static_offset_030_ps), max(abs(static_offset_0535_ps), abs(static_offset_090_ps)))
let pump_offset_030_ps = $pump030 * 1e12
let pump_offset_0535_ps = $pump0535 * 1e12
let pump_offset_090_ps = $pump090 * 1e12
let pfd_gain_ua_per_rad = $slope / (2 * pi) * 1e6
let pfd_gain_ratio = $slope / $icp
let pfd_reset_ps = $rsta * 1e12
let pfd_skew_ps = $skwa * 1e12
let fb_period_alternation_ps = $altfb
let fb_node_alternation_ps = $altnode
let ref_period_alternation_ps = $altref
let power_uw = $pw * 1e6
print static_offset_ps
print static_offset_030_ps
print static_offset_0535_ps
print static_offset_090_ps
print pump_offset_030_ps
print pump_offset_0535_ps
print pump_offset_090_ps
print pfd_gain_ua_per_rad
print pfd_gain_ratio
print pfd_reset_ps
print pfd_skew_ps
print fb_period_alternation_ps
print fb_node_alternation_ps
print ref_period_alternation_ps
print power_uw
.endc
.end
