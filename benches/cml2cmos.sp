* cml2cmos bench: 1 GHz CML to 1.2 V CMOS, duty cycle and power
.param fin = 2e9
.param amp = 0.11
.param tedge = 40p
vsup vcc 0 {vcc}
vlog vdd 0 {vdd}
vdvd vddd 0 {vdd}
vdvc vccd 0 {vcc}

* ---- STAGE 3'S OUTPUT
* Stage 4 is clocked with stage 3's own 40 ps edges behind its 600 ohm loads, because a 2 GHz
* sine this small left its latches half on long enough to ring (doc/failures.md).
vsp sp 0 pulse({vcc-2*amp} {vcc} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vsn sn 0 pulse({vcc} {vcc-2*amp} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rsp sp cp 600
rsn sn cn 600

* ---- BIAS CELL
xbias vdd iref_cp ivco idiv0 idiv1 idiv2 i4 ibuf ic vmid vvar vdd vcc 0 bias

* ---- STAGE 4, THE 1 GHZ SOURCE
xs4 cp cn d4p d4n i4 vcc 0 cml_div2
cwd4p d4p 0 4f   ; wire: about 40 um metal 3 from stage 4 to cml2cmos, as in the divider level
cwd4n d4n 0 4f   ; wire: as cwd4p

* ---- CELL AND ITS LOAD
xdut d4p d4n ck ic vccd vddd 0 cml2cmos
cwck ck 0 2f   ; wire: about 20 um metal 2 to the tspc_div2
vrst rstb 0 {vdd}
xload ck q qb rstb vdd 0 tspc_div2
.options method=trap
.control
set num_threads=1
tran 1.25p 12.2n 0 1.25p
let vh = v(vddd)[0] / 2

* ---- DUTY OVER TWO CYCLES AFTER 8 NS
meas tran tr1 when v(ck)=vh rise=1 from=8n > /dev/null
meas tran tf1 when v(ck)=vh fall=1 from=$&tr1 > /dev/null
meas tran tr2 when v(ck)=vh rise=1 from=$&tf1 > /dev/null
meas tran tf2 when v(ck)=vh fall=1 from=$&tr2 > /dev/null
meas tran tr3 when v(ck)=vh rise=1 from=$&tf2 > /dev/null
let duty_pct = 100 * ((tf1 - tr1) + (tf2 - tr2)) / (tr3 - tr1)

* ---- POWER, LEVELS, LOAD FREQUENCY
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
