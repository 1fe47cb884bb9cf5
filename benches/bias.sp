* bias bench: start-up from en, every output into its destination's load, vmid under hold,
* vvar under the varactor's load, the pump reference Icp*R1
*
* Loads: each vcc current into a diode-connected npn13G2 (Nx = 1, the destinations' input
* device), iref_cp into a diode-connected sg13_lv_nmos (the pump's, w = 4 um, l = 0.5 um).
* en rises at 20 ns through 2 kohm with 100 ps edges. At 2 us a 54 pF cap_cmim (the filter's
* C1) precharged to 0.30 V is switched onto vmid through a transmission gate (the pump's hold
* switch), at 4.6 us again from 0.90 V. At 6.5 us the varactor's bias resistors take 2 uA
* from vvar; at 8.5 us vmid takes +5 uA, at 9.2 us -5 uA (pump leakage during hold).
* R1 is the filter's own rppd, 11.0 kohm (w = 2 um, l = 84.85 um), simulated at the corner.

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
ven enr 0 pulse(0 {vdd} 20n 100p 100p 1 2)
ren enr en 2k
cen en 0 5f

xb en iref_cp ivco idiv0 idiv1 idiv2 idiv3 ibuf icml vmid vvar vdd vcc 0 bias

* destinations' input devices, with 0 V meters
vm1 ivco l1 0
xq1 l1 l1 0 0 npn13G2 Nx=1
vm2 ibuf l2 0
xq2 l2 l2 0 0 npn13G2 Nx=1
vm3 idiv0 l3 0
xq3 l3 l3 0 0 npn13G2 Nx=1
vm4 idiv1 l4 0
xq4 l4 l4 0 0 npn13G2 Nx=1
vm5 idiv2 l5 0
xq5 l5 l5 0 0 npn13G2 Nx=1
vm6 idiv3 l6 0
xq6 l6 l6 0 0 npn13G2 Nx=1
vm7 icml l7 0
xq7 l7 l7 0 0 npn13G2 Nx=1
vm8 iref_cp l8 0
xn8 l8 l8 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold: 54 pF (two 27 pF cap_cmim) precharged from vp through a pre switch, then switched onto vmid
vp vp 0 pwl(0 0.3 3.5u 0.3 3.55u 0.9)
vpre pre 0 pwl(0 {vdd} 1.9u {vdd} 1.9001u 0 3.6u 0 3.6001u {vdd} 4.5u {vdd} 4.5001u 0)
vpreb preb 0 pwl(0 0 1.9u 0 1.9001u {vdd} 3.6u {vdd} 3.6001u 0 4.5u 0 4.5001u {vdd})
vhold hold 0 pwl(0 0 2u 0 2.0001u {vdd} 3.5u {vdd} 3.5001u 0 4.6u 0 4.6001u {vdd})
vholdb holdb 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0 3.5u 0 3.5001u {vdd} 4.6u {vdd} 4.6001u 0)
xsp1 ch pre vp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp2 ch preb vp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsh1 ch hold vmid 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsh2 ch holdb vmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1 ch 0 cap_cmim w=134.2u l=134.2u
xc1b ch 0 cap_cmim w=134.2u l=134.2u

* varactor bias load and pump leakage
ivar vvar 0 pwl(0 0 6.5u 0 6.51u 2u)
xcvar vvar 0 cap_cmim w=51.6u l=51.6u   ; the varactor cell's 4 pF on vvar
ilk 0 vmid pwl(0 0 8.5u 0 8.51u 5u 9.2u 5u 9.21u -5u)

* R1 of the filter, measured at the corner
vr1a r1a 0 0.6
vr1b r1b 0 0.1
xr1 r1a r1b 0 rppd w=2u l=84.85u b=0

.control
tran 1n 10u
let iout_vcc = i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7)
let pbias = -i(vvcc) * v(vcc) - i(vvdd) * v(vdd) - iout_vcc * v(vcc) - i(vm8) * v(vdd)
let r1_ohm_t = 0.5 / abs(i(vr1b))
* operating point 1.9 us after en rose (intermediate measures print nothing)
meas tran ivco_a find i(vm1) at=1.9u > /dev/null
meas tran ibuf_a find i(vm2) at=1.9u > /dev/null
meas tran idiv0_a find i(vm3) at=1.9u > /dev/null
meas tran idiv1_a find i(vm4) at=1.9u > /dev/null
meas tran idiv2_a find i(vm5) at=1.9u > /dev/null
meas tran idiv3_a find i(vm6) at=1.9u > /dev/null
meas tran icml_a find i(vm7) at=1.9u > /dev/null
meas tran iref_a find i(vm8) at=1.9u > /dev/null
meas tran vmid_op find v(vmid) at=1.9u > /dev/null
meas tran vvar_op find v(vvar) at=1.9u > /dev/null
meas tran pbias_w find pbias at=1.9u > /dev/null
meas tran r1_a find r1_ohm_t at=1.9u > /dev/null
let ivco_ua = ivco_a * 1e6
let ibuf_ua = ibuf_a * 1e6
let idiv0_ua = idiv0_a * 1e6
let idiv1_ua = idiv1_a * 1e6
let idiv2_ua = idiv2_a * 1e6
let idiv3_ua = idiv3_a * 1e6
let icml_ua = icml_a * 1e6
let iref_cp_ua = iref_a * 1e6
let vmid_v = vmid_op
let vvar_v = vvar_op
let vrep_gs_v = vvar_op - vmid_op
let bias_mw = pbias_w * 1e3
let r1_kohm = r1_a / 1e3
let icp_ref_times_r1_v = iref_a * 8 * r1_a
print ivco_ua ibuf_ua idiv0_ua idiv1_ua idiv2_ua idiv3_ua icml_ua iref_cp_ua
print vmid_v vvar_v vrep_gs_v bias_mw r1_kohm icp_ref_times_r1_v
* off state (en low, 15 ns) and start-up: last time ivco is more than 2 % from its final value
meas tran ioff_vco_a find i(vm1) at=15n > /dev/null
meas tran ioff_ref_a find i(vm8) at=15n > /dev/null
let ioff_max_na = max(abs(ioff_vco_a), abs(ioff_ref_a)) * 1e9
let out_on = (abs(i(vm1) - ivco_a) gt (0.02 * ivco_a)) * (time le 1.9u)
let startup_ns = (vecmax(time * out_on) - 20n) * 1e9
print ioff_max_na startup_ns
* hold onto vmid: worst excursion and the last time it is more than 5 mV from its level
let off5 = abs(v(vmid) - vmid_op) gt 5m
let win_lo = (time ge 2u) * (time le 3.5u)
let win_hi = (time ge 4.6u) * (time le 6.4u)
let hold_dip_mv = (vmid_op - vecmin(v(vmid) + 10 * (1 - win_lo))) * 1e3
let hold_peak_mv = (vecmax(v(vmid) * win_hi) - vmid_op) * 1e3
let hold_settle_lo_ns = (vecmax(time * off5 * win_lo) - 2u) * 1e9
let hold_settle_hi_ns = (vecmax(time * off5 * win_hi) - 4.6u) * 1e9
print hold_dip_mv hold_peak_mv hold_settle_lo_ns hold_settle_hi_ns
* vvar under the varactor's 2 uA, vmid under +-5 uA (both with the filter held on vmid)
meas tran vvar_u find v(vvar) at=6.4u > /dev/null
meas tran vvar_l find v(vvar) at=8.4u > /dev/null
meas tran vmid_p find v(vmid) at=9.1u > /dev/null
meas tran vmid_n find v(vmid) at=9.9u > /dev/null
let vvar_load_shift_mv = (vvar_u - vvar_l) * 1e3
let vmid_load_shift_mv = (vmid_p - vmid_n) * 1e3
print vvar_load_shift_mv vmid_load_shift_mv
.endc
.end
