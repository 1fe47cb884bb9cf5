herzlock cp: pump currents over the tuning window, up/down mismatch, leakage, Icp x R1
vdd vdd 0 dc {vdd}
vcc vcc 0 dc {vcc}
vss vss 0 dc 0
* BIAS LOADS
.subckt bload ivco idiv0 idiv1 idiv2 idiv3 ibuf icml vss
xq1 ivco ivco vss vss npn13G2 Nx=1     ; the destinations' diodes (one Vbe each)
xq2 idiv0 idiv0 vss vss npn13G2 Nx=1
xq3 idiv1 idiv1 vss vss npn13G2 Nx=1
xq4 idiv2 idiv2 vss vss npn13G2 Nx=1
xq5 idiv3 idiv3 vss vss npn13G2 Nx=1
xq6 ibuf ibuf vss vss npn13G2 Nx=1
xq7 icml icml vss vss npn13G2 Nx=1
.ends bload
* OUTPUT LEVEL
* Every pump's output sits on vo through its own 0 V ammeter.
vo vo 0 dc 0.6
vmid vmid 0 dc 0.6

* STEERING INPUTS THROUGH PFD-SIZED INVERTERS
vhi hi 0 dc {vdd}
vlo lo 0 dc 0
.subckt drv in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; a PFD-sized output inverter
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; P/N = 2
.ends drv
* on = inverter of lo (high), off = inverter of hi (low)
xd_on lo on vdd vss drv
xd_off hi off vdd vss drv

* PUMPS AT ICP = 3, HOLD LOW, EACH WITH ITS OWN BIAS CELL
* up on
xbu on iru bu1 bu2 bu3 bu4 bu5 bu6 bu7 bmidu bvaru vdd vcc vss bias
xlu bu1 bu2 bu3 bu4 bu5 bu6 bu7 vss bload
xpu on off off on oup vo off vmid on on off iru vdd vss cp
vmu oup vo dc 0
* dn on
xbd on ird bd1 bd2 bd3 bd4 bd5 bd6 bd7 bmidd bvard vdd vcc vss bias
xld bd1 bd2 bd3 bd4 bd5 bd6 bd7 vss bload
xpd off on on off odn vo off vmid on on off ird vdd vss cp
vmd odn vo dc 0
* both off, on its own supply for the power at rest (iref's 30 uA is the bias cell's)
vddo vddo 0 dc {vdd}
xbo on iro bo1 bo2 bo3 bo4 bo5 bo6 bo7 bmido bvaro vdd vcc vss bias
xlo bo1 bo2 bo3 bo4 bo5 bo6 bo7 vss bload
xpo off on off on oof vo off vmid on on off iro vddo vss cp
vmo oof vo dc 0

* R1 AT THIS CORNER
* The filter sits between two levels, so that R1 = 0.1 V / I (DR-5).
xf fin fout fc1 vss lpf
vfin fin 0 dc 0.6
vfc1 fc1 0 dc 0.5

.control
dc vo 0.3 0.9 0.01
let iup = i(vmu)
let idn = -i(vmd)
let ileak = abs(i(vmo))
let mis = 200 * abs(iup - idn) / (iup + idn)
let icp_up_ua = iup[30] * 1e6
let icp_dn_ua = idn[30] * 1e6
let mismatch_pct = vecmax(mis)
let mismatch_mid_pct = mis[30]
let leak_na = vecmax(ileak) * 1e9
let vsweep = v(vo)
let r1 = 0.1 / abs(i(vfin)[30])
let icp_r1_v = (iup[30] + idn[30]) / 2 * r1
let r1_kohm = r1 / 1e3
let cp_power_mw = -i(vddo)[30] * v(vddo)[30] * 1e3
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "mismatch_mid_pct = $&mismatch_mid_pct"
echo "leak_na = $&leak_na"
echo "r1_kohm = $&r1_kohm"
echo "icp_r1_v = $&icp_r1_v"
echo "cp_power_mw = $&cp_power_mw"
.endc
.end
