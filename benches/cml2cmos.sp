* cml2cmos bench: 1 GHz CML to 1.2 V CMOS, duty cycle and power
* Source: a real CML output, stage 4 of the divider: a cml_div2 on its 75 uA reference, clocked
* at 2 GHz by stage 3's output as it is in the chain: vcc to vcc - 0.22 V per side, in
* antiphase, with 40 ps edges (stage 3's: 2.2 RC, RC = 18 ps), behind 600 ohm per side
* (stage 3's load resistors, its source impedance). A sine this small would leave stage 4's
* latches half on for a quarter of each cycle, long enough for them to ring (design failure:
* the bench's 2 GHz sine made stage 4 pass its clock at 105 C); stage 3's edges do not.
* Load: a tspc_div2 clock input (the divider's next cell), with 20 um of wire. References from
* the bias cell.
* Figures:
*   duty_pct       share of the period that out > vdd/2, over two cycles after 8 ns
*   cml2cmos_mw    the cell's vdd supply, 8 to 12 ns (its 75 uW reference is the bias cell's)
*   out_low_mv, out_high_mv   lowest and highest out over 8 to 12 ns (rail to rail)
*   ftspc_mhz      the tspc_div2 load's output frequency (it divides the clock: 500 MHz)
.param fin = 2e9
.param amp = 0.11
.param tedge = 40p
vsup vcc 0 {vcc}
vlog vdd 0 {vdd}
vdvd vddd 0 {vdd}
vdvc vccd 0 {vcc}
vsp sp 0 pulse({vcc-2*amp} {vcc} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vsn sn 0 pulse({vcc} {vcc-2*amp} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rsp sp cp 600
rsn sn cn 600
* references: the bias cell (en high): idiv3 for stage 4, icml for the cell
xbias vdd iref_cp ivco idiv0 idiv1 idiv2 i4 ibuf ic vmid vvar vdd vcc 0 bias
* stage 4: the source of the 1 GHz CML signal
xs4 cp cn d4p d4n i4 vcc 0 cml_div2
cwd4p d4p 0 4f
* wire: d4p, about 40 um metal 3 from stage 4 to cml2cmos (as in the divider level)
cwd4n d4n 0 4f
* wire: d4n, as cwd4p
xdut d4p d4n ck ic vccd vddd 0 cml2cmos
cwck ck 0 2f
* wire: ck, about 20 um metal 2 to the tspc_div2
vrst rstb 0 {vdd}
xload ck q qb rstb vdd 0 tspc_div2
.options method=trap
.control
set num_threads=1
tran 1.25p 12.2n 0 1.25p
let vh = v(vddd)[0] / 2
meas tran tr1 when v(ck)=vh rise=1 from=8n > /dev/null
meas tran tf1 when v(ck)=vh fall=1 from=$&tr1 > /dev/null
meas tran tr2 when v(ck)=vh rise=1 from=$&tf1 > /dev/null
meas tran tf2 when v(ck)=vh fall=1 from=$&tr2 > /dev/null
meas tran tr3 when v(ck)=vh rise=1 from=$&tf2 > /dev/null
let duty_pct = 100 * ((tf1 - tr1) + (tf2 - tr2)) / (tr3 - tr1)
meas tran ivd avg i(vdvd) from=8n to=12n > /dev/null
let cml2cmos_mw = -ivd * v(vddd)[0] * 1000
let w = (time ge 8e-9) * (time le 12e-9)
let out_low_mv = 1000 * minimum(v(ck) * w + 10 * (1 - w))
let out_high_mv = 1000 * maximum(v(ck) * w - 10 * (1 - w))
meas tran tq1 when v(q)=vh rise=1 from=8n > /dev/null
meas tran tq2 when v(q)=vh rise=1 from=$&tq1 > /dev/null
let ftspc_mhz = 1e-6 / (tq2 - tq1)
print duty_pct
print cml2cmos_mw
print out_low_mv
print out_high_mv
print ftspc_mhz
.endc
.end
