herzlock vtune_step: the tank's frequency cycle by cycle across a 25 mV vtune step at code 24
.include levels/vco.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=24 vt0=0.600 vt1=0.625 tstep=6n tcode=5
vcc vcc 0 dc {vcc}
vccl vccl 0 dc {vcc}
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
* hold low as in lock: the tail filter's fast-start switch open
vhold holdr 0 dc 0
xrhold holdr hold 0 rppd w=0.5u l=3.85u b=0   ; 2 kohm, the logic driver's output as in the vco_core bench

* ---- BAND CODE
vb0 b0 0 dc {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 dc {vdd*(floor(code/32)-2*floor(code/64))}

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

* ---- TUNING PATH
* The step moves the filter's input node, where the pump acts, with a 20 ps edge, and vtune follows
* through R3 (0.5 kohm) as in the loop. With --at vt1=0.600 the run has no step, and its figures
* are the oscillator's own settling from the start, to be taken off.
vstep vtin 0 pwl(0 {vt0} {tstep} {vt0} {tstep+20p} {vt1})
xlpf vtin vtune c1 0 lpf

* ---- OSCILLATOR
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
* gmin as in the oscillator bench: the oscillator level's operating point needs it at fast
.option method=trap klu gmin=1e-9
.save v(tp) v(tn)
.control
set num_threads=1
tran 1.25p 20n 0 1.25p
let vd = v(tp) - v(tn)

* ---- CROSSINGS FROM 2 NS
* Rising zero crossings by linear interpolation between time points, kept in double precision
* (a meas result keeps 7 digits, 10 fs at 16 ns, which is 2.7 MHz on one cycle).
let nt = length(time)
let tx = vector(500)
let ncyc = 0
let i = 1
while i < nt
  if time[i] gt 2e-9
    if vd[i - 1] lt 0
      if vd[i] ge 0
        if ncyc lt 500
          let tx[ncyc] = time[i - 1] - vd[i - 1] * (time[i] - time[i - 1]) / (vd[i] - vd[i - 1])
        end
        let ncyc = ncyc + 1
      end
    end
  end
  let i = i + 1
end

* ---- PER-CYCLE FREQUENCY
let nbad = (ncyc lt 200) + (ncyc gt 500)
let np = ncyc - 1 - (ncyc - 500) * (ncyc gt 500)
let fc = vector(np)
let tc = vector(np)
let k = 0
while k < np
  let fc[k] = 1 / (tx[k + 1] - tx[k])
  let tc[k] = (tx[k + 1] + tx[k]) / 2
  let k = k + 1
end

* ---- WINDOW MEANS
* Mean of the cycles whose midpoints fall in each 0.5 ns window: before the step (5.0 to
* 5.5 ns, with 3.0 to 3.5 ns for the drift before it) and centred 1, 5.5, 10 and 13 ns after it.
let wa = vector(6)
let wa[0] = 3e-9
let wa[1] = 5e-9
let wa[2] = 6.75e-9
let wa[3] = 11.25e-9
let wa[4] = 15.75e-9
let wa[5] = 18.75e-9
let fw = vector(6)
let j = 0
while j < 6
  let fsum = 0
  let nsum = 0
  let k = 0
  while k < np
    if tc[k] ge wa[j]
      if tc[k] lt wa[j] + 0.5e-9
        let fsum = fsum + fc[k]
        let nsum = nsum + 1
      end
    end
    let k = k + 1
  end
  let fw[j] = fsum / (nsum + (nsum eq 0))
  if nsum lt 6
    let nbad = nbad + 1
  end
  let j = j + 1
end
if nbad eq 0
  let vtune_f0_ghz = fw[1] / 1e9
  let vtune_drift_mhz = (fw[1] - fw[0]) / 1e6
  let vtune_df_1ns_mhz = (fw[2] - fw[1]) / 1e6
  let vtune_df_5ns_mhz = (fw[3] - fw[1]) / 1e6
  let vtune_df_10ns_mhz = (fw[4] - fw[1]) / 1e6
  let vtune_df_13ns_mhz = (fw[5] - fw[1]) / 1e6
  let vtune_lag_pct = 100 * (1 - vtune_df_1ns_mhz / vtune_df_10ns_mhz)
  echo "vtune_f0_ghz = $&vtune_f0_ghz"
  echo "vtune_drift_mhz = $&vtune_drift_mhz"
  echo "vtune_df_1ns_mhz = $&vtune_df_1ns_mhz"
  echo "vtune_df_5ns_mhz = $&vtune_df_5ns_mhz"
  echo "vtune_df_10ns_mhz = $&vtune_df_10ns_mhz"
  echo "vtune_df_13ns_mhz = $&vtune_df_13ns_mhz"
  echo "vtune_lag_pct = $&vtune_lag_pct"
else
  echo "$&nbad cycles or windows without crossings, no figures printed"
end
.endc
.end
