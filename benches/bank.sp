herzlock bank: the extracted capbank in the oscillator's tank, frequency at every code
.param code=0
vdd vdd 0 dc {vdd}
vcc vcc 0 dc {vcc}

* ---- COIL AS CELLS/COIL.SP
ls1 tp a1 129.3p
ls2 a2 tn 129.3p
k12 ls1 ls2 0.5
rs1 a1 vcc 1.80
rs2 a2 vcc 1.80
cpn tp tn 3f
cox1 tp s1 12f
rsub1 s1 vcc 150
cox2 tn s2 12f
rsub2 s2 vcc 150

* ---- REST OF THE TANK
crest tp tn 77f   ; core, varactor at 0.30 V, loads, xcfix and bus, set so that code 63 of the schematic bank sits at 14.72 GHz at tt

* ---- BAND CODE
vb0 b0 0 dc {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 dc {vdd*(floor(code/32)-2*floor(code/64))}
xbank tp tn b0 b1 b2 b3 b4 b5 vdd 0 capbank
iin tn tp dc 0 ac 1

.control
set num_threads=1

* ---- RESONANCE AT EVERY CODE
let f = vector(64)
let k = 0
while k < 64
  alterparam code = $&k
  reset
  ac lin 451 12g 21g
  let zi = imag(v(tp) - v(tn))
  meas ac fres when zi=0 fall=1
  let found = fres
  set fx = "$&found"
  setplot const
  let f[k] = $fx
  destroy all
  let k = k + 1
end

* ---- STEPS AND ENDS
let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = (f[k] - f[k + 1]) / 1e6
  let k = k + 1
end
let step_min_mhz = minimum(steps)
let f_code0_ghz = f[0] / 1e9
let f_code63_ghz = f[63] / 1e9
echo "step_min_mhz = $&step_min_mhz"
echo "f_code0_ghz = $&f_code0_ghz"
echo "f_code63_ghz = $&f_code63_ghz"
.endc
.end
