* osc_div: behavioural oscillator and feedback divider for the two-run form's settling run and
* the spur bench only
*
* NOT PRODUCT CIRCUITRY. It stands for the vco and divider levels, fitted at the corner, so that
* the run has no 16 GHz node and the detector's edges set the time step. The frequency is the
* model's f = 1 / (2 pi sqrt(L C)): lcc is L C at the searched code and vmid, and (v1, x1) ..
* (v33, x33) the varactor's table of L Cv(vtune) relative to vmid, interpolated linearly and
* extended along its end segments (pwl does both). The caller pads a shorter table with points
* on its last segment, which leaves the function as it was. osc_div_supplied adds pushing:
* kvdd and kvcc (Hz/V) of the supplies' departure from vdd0 and vcc0; osc_div has none.
.subckt osc_div_supplied vtune fb fdev vdd vcc vss lcc=9.85e-23 fref=500e6 ndiv=32 tdel=200p
+ ph0=0 c3=0.2p tedge=100p rout=1k kvdd=0 kvcc=0 vdd0=0 vcc0=0
+ v1=0.300 x1=0 v2=0.325 x2=0 v3=0.350 x3=0 v4=0.375 x4=0 v5=0.400 x5=0 v6=0.425 x6=0
+ v7=0.450 x7=0 v8=0.475 x8=0 v9=0.500 x9=0 v10=0.525 x10=0 v11=0.550 x11=0 v12=0.575 x12=0
+ v13=0.600 x13=0 v14=0.625 x14=0 v15=0.650 x15=0 v16=0.675 x16=0 v17=0.700 x17=0
+ v18=0.725 x18=0 v19=0.750 x19=0 v20=0.775 x20=0 v21=0.800 x21=0 v22=0.825 x22=0
+ v23=0.850 x23=0 v24=0.875 x24=0 v25=0.900 x25=0 v26=0.925 x26=0 v27=0.950 x27=0
+ v28=0.975 x28=0 v29=1.000 x29=0 v30=1.025 x30=0 v31=1.050 x31=0 v32=1.075 x32=0
+ v33=1.100 x33=0
.param fnom = {fref * ndiv}
.param sharp = {log(9) / (6.283185307179586 * fref * tedge)}       $ tanh gives 10-90 % in tedge
.param c3w = {(sqrt(2.56e-32 + 6e-15 * c3) - 1.6e-16) / 3e-15}   $ um: 1.5 fF/um^2 and 0.04 fF/um of edge

* frequency less fnom, in MHz
* L C is kept above lcc / 4: Newton's trial points at the operating point reach vtune far
* outside the table, where the extended segments would take it below zero.
bf fdev vss V = (1 / (2 * pi * sqrt(max({lcc} + pwl(v(vtune, vss), {v1}, {x1}, {v2}, {x2}, {v3},
+ {x3}, {v4}, {x4}, {v5}, {x5}, {v6}, {x6}, {v7}, {x7}, {v8}, {x8}, {v9}, {x9}, {v10}, {x10},
+ {v11}, {x11}, {v12}, {x12}, {v13}, {x13}, {v14}, {x14}, {v15}, {x15}, {v16}, {x16}, {v17},
+ {x17}, {v18}, {x18}, {v19}, {x19}, {v20}, {x20}, {v21}, {x21}, {v22}, {x22}, {v23}, {x23},
+ {v24}, {x24}, {v25}, {x25}, {v26}, {x26}, {v27}, {x27}, {v28}, {x28}, {v29}, {x29}, {v30},
+ {x30}, {v31}, {x31}, {v32}, {x32}, {v33}, {x33}), {lcc / 4}))) - {fnom}
+ + {kvdd} * (v(vdd, vss) - {vdd0}) + {kvcc} * (v(vcc, vss) - {vcc0})) * 1e-6

* phase integrator: v(ph) = tank phase less fnom t, in cycles (1 F takes 1 A as 1 V/s)
* The source is off at the operating point, where it would drive the 1e15 ohm to 1e22 V.
bph vss ph I = v(fdev) * 1e6 * (time > 0 ? 1 : 0)
cph ph vss 1
rph ph vss 1e15

* divider: fb rises when the tank phase tdel earlier passes a multiple of ndiv (to first order
* in tdel, which is a tenth of a reference period); ph0 (fb cycles) places the edges
bfb fbi vss V = v(vdd, vss) / 2 * (1 + tanh({sharp} * sin(2 * pi * ({fref} * (time - {tdel})
+ + (v(ph) - {tdel} * 1e6 * v(fdev)) / {ndiv} + {ph0}))))
* tedge and rout: with its loads (the counter's first stage, the wire and the detector's input)
* fb's edge is 130 ps (10-90 %), as the TSPC's q with the same loads (140 ps up, 120 down, tt)
rfb fbi fb {rout}
xc3 vtune vss cap_cmim w={c3w * 1e-6} l={c3w * 1e-6}   ; the varactor's vtune capacitance (C3)
.ends osc_div_supplied

* fdev is brought out to this level, so that v(xosc.fdev) stays the frequency's node
.subckt osc_div vtune fb vdd vss lcc=9.85e-23 fref=500e6 ndiv=32 tdel=200p ph0=0 c3=0.2p
+ tedge=100p rout=1k
+ v1=0.300 x1=0 v2=0.325 x2=0 v3=0.350 x3=0 v4=0.375 x4=0 v5=0.400 x5=0 v6=0.425 x6=0
+ v7=0.450 x7=0 v8=0.475 x8=0 v9=0.500 x9=0 v10=0.525 x10=0 v11=0.550 x11=0 v12=0.575 x12=0
+ v13=0.600 x13=0 v14=0.625 x14=0 v15=0.650 x15=0 v16=0.675 x16=0 v17=0.700 x17=0
+ v18=0.725 x18=0 v19=0.750 x19=0 v20=0.775 x20=0 v21=0.800 x21=0 v22=0.825 x22=0
+ v23=0.850 x23=0 v24=0.875 x24=0 v25=0.900 x25=0 v26=0.925 x26=0 v27=0.950 x27=0
+ v28=0.975 x28=0 v29=1.000 x29=0 v30=1.025 x30=0 v31=1.050 x31=0 v32=1.075 x32=0
+ v33=1.100 x33=0
xsup vtune fb fdev vdd vdd vss osc_div_supplied lcc={lcc} fref={fref} ndiv={ndiv} tdel={tdel}
+ ph0={ph0} c3={c3} tedge={tedge} rout={rout}
+ v1={v1} x1={x1} v2={v2} x2={x2} v3={v3} x3={x3} v4={v4} x4={x4} v5={v5} x5={x5} v6={v6} x6={x6}
+ v7={v7} x7={x7} v8={v8} x8={x8} v9={v9} x9={x9} v10={v10} x10={x10} v11={v11} x11={x11}
+ v12={v12} x12={x12} v13={v13} x13={x13} v14={v14} x14={x14} v15={v15} x15={x15}
+ v16={v16} x16={x16} v17={v17} x17={x17} v18={v18} x18={x18} v19={v19} x19={x19}
+ v20={v20} x20={x20} v21={v21} x21={x21} v22={v22} x22={x22} v23={v23} x23={x23}
+ v24={v24} x24={x24} v25={v25} x25={x25} v26={v26} x26={x26} v27={v27} x27={x27}
+ v28={v28} x28={x28} v29={v29} x29={x29} v30={v30} x30={x30} v31={v31} x31={x31}
+ v32={v32} x32={x32} v33={v33} x33={x33}
.ends osc_div
