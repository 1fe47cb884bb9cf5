herzlock bank_settle: band 23 to 24 at a logic edge, tank frequency and swing over 300 ns (DR-38)
.include levels/vco.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vlock=0.60 tstep=10n tcode=5
vcc vcc 0 dc {vcc}
vccl vccl 0 dc {vcc}
vdd vdd 0 dc {vdd}

* ---- BIAS ENABLE AND BAND CODE, EACH BEHIND THE LOGIC'S OUTPUT DRIVER
* 23 = b4 b2 b1 b0, 24 = b4 b3: b0 to b2 turn off and b3 on at tstep, 50 ps edges
vlgen lg_en 0 dc {vdd}
xlgen en lg_en vdd 0 sg13g2_buf_2
vlg0 lg_b0 0 pwl(0 {vdd} {tstep} {vdd} {tstep+50p} 0)
xlg0 b0 lg_b0 vdd 0 sg13g2_buf_2
vlg1 lg_b1 0 pwl(0 {vdd} {tstep} {vdd} {tstep+50p} 0)
xlg1 b1 lg_b1 vdd 0 sg13g2_buf_2
vlg2 lg_b2 0 pwl(0 {vdd} {tstep} {vdd} {tstep+50p} 0)
xlg2 b2 lg_b2 vdd 0 sg13g2_buf_2
vlg3 lg_b3 0 pwl(0 0 {tstep} 0 {tstep+50p} {vdd})
xlg3 b3 lg_b3 vdd 0 sg13g2_buf_2
vlg4 lg_b4 0 dc {vdd}
xlg4 b4 lg_b4 vdd 0 sg13g2_buf_2
vlg5 lg_b5 0 dc 0
xlg5 b5 lg_b5 vdd 0 sg13g2_buf_2

* ---- TAIL CODE, THE TAIL TABLE'S AT SLOW, 105 C, THROUGH 2 KOHM AS THE LOGIC'S DRIVERS
vt0 t0r 0 dc {vdd*(floor(tcode/1)-2*floor(tcode/2))}
xrt0 t0r t0 0 rppd w=0.5u l=3.85u b=0
vt1 t1r 0 dc {vdd*(floor(tcode/2)-2*floor(tcode/4))}
xrt1 t1r t1 0 rppd w=0.5u l=3.85u b=0
vt2 t2r 0 dc {vdd*(floor(tcode/4)-2*floor(tcode/8))}
xrt2 t2r t2 0 rppd w=0.5u l=3.85u b=0
vt3 t3r 0 dc {vdd*(floor(tcode/8)-2*floor(tcode/16))}
xrt3 t3r t3 0 rppd w=0.5u l=3.85u b=0

* ---- BIAS CELL
xbias en iref_cp ivco idiv0 idiv1 idiv2 idiv3 ibuf icml vmid vvar vdd vccl 0 bias
xqd1 idiv1 idiv1 0 0 npn13G2 Nx=1
xqd2 idiv2 idiv2 0 0 npn13G2 Nx=1
xqd3 idiv3 idiv3 0 0 npn13G2 Nx=1
xqcm icml icml 0 0 npn13G2 Nx=1
xmcp iref_cp iref_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- TUNING: 0.60 V through the loop filter, the point of DR-30 and DR-33 at slow, code 24
vvt vtin 0 dc {vlock}
xlpf vtin vtune c1 0 lpf

* ---- OSCILLATOR: hold low through 5 kohm, its switch open as in lock
xrhold hold 0 0 rppd w=0.5u l=9.6u b=0
* the peak detector off, as in lock, behind the logic's output driver
vlgae lg_amp_en 0 dc 0
xlgae amp_en lg_amp_en vdd 0 sg13g2_buf_2
xvco tp tn vtune vvar b0 b1 b2 b3 b4 b5 ivco hold t0 t1 t2 t3 amp_en amp_hi vcc vdd 0 vco
xldamp ldamp amp_hi vdd 0 sg13g2_inv_1   ; the logic's synchroniser input

* ---- LOADS
xdiv tp tn dop don idiv0 vccl 0 cml_div2
xld1 dop 0 cap_cmim w=2.6u l=2.6u   ; estimated input of the second divider stage, 10 fF
xld2 don 0 cap_cmim w=2.6u l=2.6u   ; as xld1
xbuf tp tn bop bon ibuf vccl 0 outbuf
xlb1 bop 0 cap_cmim w=5.77u l=5.77u  ; the serializer's input, 50 fF a side
xlb2 bon 0 cap_cmim w=5.77u l=5.77u  ; as xlb1

* ---- START-UP KICK
.ic v(tp)={vcc+0.05} v(tn)={vcc-0.05}
.option method=trap klu gmin=1e-9
.save v(tp) v(tn)
.control
set num_threads=1
tran 1.25p 310n 0 1.25p
let vd = v(tp) - v(tn)
meas tran settle_f0_t20 trig vd val=0 td=7n rise=1 targ vd val=0 td=7n rise=21
meas tran settle_f1_t20 trig vd val=0 td=300n rise=1 targ vd val=0 td=300n rise=21
let settle_f_before_ghz = 20 / settle_f0_t20 / 1e9
let settle_f_end_ghz = 20 / settle_f1_t20 / 1e9
echo "settle_f_before_ghz = $&settle_f_before_ghz"
echo "settle_f_end_ghz = $&settle_f_end_ghz"
set wr_singlescale
set wr_vecnames
wrdata bank_settle.txt vd
rusage time
.endc
.end
