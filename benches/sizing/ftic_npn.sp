* ftic_npn: sizing sweep of npn13G2 (fT, beta, VBE against IC) at VCE = 0.8 V
* ---- NX = 1 AND 4, BASES THROUGH 0 V METERS
vb b 0 0.7 ac 1
vbm1 b b1 0
vbm4 b b4 0
vc1 c1 0 0.8
vc4 c4 0 0.8
xq1 c1 b1 0 0 npn13G2 Nx=1
xq4 c4 b4 0 0 npn13G2 Nx=4
.control

* ---- BASE SWEEP
dc vb 0.4 1.45 0.001
let ic_nx1 = -i(vc1)
let ic_nx4 = -i(vc4)
let ib_nx1 = i(vbm1)
let ib_nx4 = i(vbm4)
let vbe = v(b)
let icmax_nx1 = vecmax(ic_nx1)
let icmax_nx4 = vecmax(ic_nx4)
set dcplot = $curplot
let area1 = 0.1152
let ftpk1 = 0
let icpk1 = 0
let ftpk4 = 0
let icpk4 = 0

* ---- FT AT EACH COLLECTOR CURRENT
* Each current takes the sweep's nearest point at or above it (1 mV steps, within 4 %).
* fT = f / Im(1/h21) at 50 MHz is exact for a one-pole h21 and free of the low-frequency beta.
echo "ic_a jc_ma_um2 vbe_v beta ft_ghz" > ftic_npn_nx1.dat
echo "ic_a jc_ma_um2 vbe_v beta ft_ghz" > ftic_npn_nx4.dat
foreach nx 1 4
  set datfile = ftic_npn_nx{$nx}.dat
  let icsel = ic_nx$nx
  let ibsel = ib_nx$nx
  let k = -1
  while k < 34
    setplot $dcplot
    let tgt = 1e-6 * exp(k * ln(10) / 8)
    if tgt < icmax_nx$nx
      let below = icsel lt tgt
      let n = mean(below) * length(below)
      let icx = icsel[n]
      let vbx = vbe[n]
      let betax = icx / ibsel[n]
      let jcx = icx * 1e3 / (area1 * $nx)
      set tgt_s = "$&icx"
      set vbx_s = "$&vbx"
      set betax_s = "$&betax"
      set jcx_s = "$&jcx"
      alter vb dc = $vbx_s
      ac lin 1 50meg 50meg
      let h21 = i(vc$nx) / i(vbm$nx)
      let ftx = 50e6 / abs(imag(1 / h21)) / 1e9
      set ftx_s = "$&ftx"
      echo "$tgt_s $jcx_s $vbx_s $betax_s $ftx_s" >> $datfile
      set acplot = $curplot
      setplot $dcplot
      destroy $acplot
      let ftn = $ftx_s
      if ftn > ftpk$nx
        let ftpk$nx = ftn
        let icpk$nx = icx
      end
    end
    let k = k + 1
  end
end

* ---- PEAK FT
let npn_ft_peak_nx1_ghz = ftpk1
let npn_ic_peak_ft_nx1_ma = icpk1 * 1e3
let npn_ft_peak_nx4_ghz = ftpk4
let npn_ic_peak_ft_nx4_ma = icpk4 * 1e3
let npn_jc_peak_ft_nx1_ma_um2 = icpk1 * 1e3 / area1
print npn_ft_peak_nx1_ghz npn_ic_peak_ft_nx1_ma npn_ft_peak_nx4_ghz npn_ic_peak_ft_nx4_ma
print npn_jc_peak_ft_nx1_ma_um2
.endc
.end
