* herzlock behavioural loop at typical (behav/loop_behav.sp)
*
* NOT PRODUCT CIRCUITRY. A behavioural model of the loop that settles the loop numbers before
* the transistor blocks replace it: an ideal phase-integrating oscillator, an ideal divide-by-32
* of that phase, an XSPICE tri-state detector, an ideal 240 uA pump, and the filter as ideal
* R and C. It includes no kit models and runs with plain ngspice:
*     ngspice -b behav/loop_behav.sp
* It prints, for a reference edge 100 ps ahead of and behind the feedback edge, and for vtune
* preset to vmid and to the lock voltage, the time until the feedback period over 20 reference
* cycles is within 20 ppm of 2 ns and stays so (settle_*), and the final error (final_*).
*
* Loop numbers: the chosen filter of doc/loop_numbers.md (model/loop_main.cpp, design()).
* Four runs of 2 us, about 17 s in all on one thread. In lock the 20-cycle period error stays
* within about +-3 ppm: the detector's bridges place each edge on a time step (4 ps at most).

.param fref  = 500e6      $ reference, Hz
.param fnom  = 16e9       $ N * fref
.param ndiv  = 32
.param kvco  = 375e6      $ Hz/V, oscillator gain (architecture, Loop budget)
.param vmid  = 0.60       $ hold level of vtune
.param foff  = 30e6       $ oscillator offset at vmid: half a band step, fast
.param icp   = 240e-6     $ pump current
.param r1v   = 11.0e3
.param c1v   = 54e-12
.param c2v   = 0.6e-12
.param r3v   = 500
.param c3v   = 0.2e-12
.param tref0 = 0.5e-9     $ first reference edge (50 % point); ref and fb start low
.param tstep = 100e-12    $ reference ahead of feedback by this (negative: behind)
.param vpre  = 0.60       $ vtune (and every filter node) at t = 0
.param tedge = 20e-12     $ 0-100 % edge of the reference; the feedback edge is about as fast

* ---- reference: 500 MHz, 20 ps edges, 50 ohm source into the detector's 50 fF input ---------
Vref refs 0 PULSE(0 1.2 {tref0 - tedge/2} {tedge} {tedge} {1/(2*fref) - tedge} {1/fref})
Rref refs ref 50
Cref ref 0 50f

* ---- oscillator as a phase integrator: v(phv) = output phase less fnom*t, in cycles ---------
*   d(phase)/dt = f - fnom = foff + kvco (vtune - vmid)          (1 F integrates 1 A as 1 V/s)
Bvco 0 phv I = {foff} + {kvco} * (v(vtune) - {vmid})
Cvco phv 0 1 ic=0
Rvco phv 0 1e15

* ---- divider by 32 as a phase division: v(phfb) = feedback phase less fref*t, in cycles -------
Bdiv phfb 0 V = v(phv) / {ndiv}

* ---- feedback clock: rises when the feedback phase passes a whole cycle; first edge at
*      tref0 + tstep; tanh gives edges of about 20 ps
Bfb fb 0 V = 0.6 + 0.6 * tanh(30 * sin(2 * pi * ({fref} * (time - {tref0} - {tstep}) + v(phfb))))

* ---- tri-state PFD: two D flip-flops, AND of both outputs resets them after about 100 ps ------
Aadc [ref fb] [refd fbd] adc1
.model adc1 adc_bridge(in_low = 0.599 in_high = 0.601 rise_delay = 1e-12 fall_delay = 1e-12)
Ahi hi pullup1
.model pullup1 d_pullup
Aup hi refd null rst up upb dff1
Adn hi fbd null rst dn dnb dff1
.model dff1 d_dff(clk_delay = 10e-12 set_delay = 10e-12 reset_delay = 10e-12 rise_delay = 1e-12 fall_delay = 1e-12)
Arst [up dn] rst and1
.model and1 d_and(rise_delay = 80e-12 fall_delay = 10e-12)
Adac [up dn] [upa dna] dac1
.model dac1 dac_bridge(out_low = 0 out_high = 1.2 t_rise = 10e-12 t_fall = 10e-12)

* ---- pump: icp up into cp, icp down out of cp ---------------------------------------------
Bcp 0 cp I = {icp} * (v(upa) - v(dna)) / 1.2

* ---- filter: R1 + C1 and C2 at the pump node, R3 to vtune, C3 (the varactor) at vtune --------
R1 cp c1n {r1v}
C1 c1n 0 {c1v} ic={vpre}
C2 cp 0 {c2v} ic={vpre}
R3 cp vtune {r3v}
C3 vtune 0 {c3v} ic={vpre}

.options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=trap

.control
set num_threads=1
set noaskquit
let vlock = 0.6 - 30e6 / 375e6
* runs: (tstep, vpre) = (+100 ps, vmid) (-100 ps, vmid) (+100 ps, vlock) (-100 ps, vlock)
let steps = vector(4)
let steps[0] = 100e-12
let steps[1] = -100e-12
let steps[2] = 100e-12
let steps[3] = -100e-12
let pres = vector(4)
let pres[0] = 0.6
let pres[1] = 0.6
let pres[2] = vlock
let pres[3] = vlock
let run = 0
while run < 4
  let st = steps[run]
  let vp = pres[run]
  alterparam tstep = $&st
  alterparam vpre = $&vp
  reset
  tran 2p 2u 0 4p uic
  * feedback rising edges at 0.6 V, each as its offset from the nominal edge tref0 + k / fref:
  * meas returns its result with 7 digits, so absolute edge times would be quantised to 1 ps
  * near 2 us (25 ppm of a 40 ns window); offsets of a few ps keep full resolution.
  let nmax = 999
  let offs = vector(nmax)
  let k = 0
  while k < nmax
    let tn = 0.5e-9 + k * 2e-9
    let tfrom = tn - 1e-9
    if tfrom < 0
      let tfrom = 0
    end
    let dk = 1
    meas tran dk trig at=$&tn targ v(fb) val=0.6 rise=1 td=$&tfrom
    if abs(dk) > 0.999e-9
      break
    end
    let offs[k] = dk
    let k = k + 1
  end
  * period over 20 reference cycles in ppm of 2 ns: (offs[i] - offs[i - 20]) / 40 ns;
  * settle = nominal end of the last window outside 20 ppm
  let i = 20
  let tsettle = 0
  let err = 0
  while i < k
    let err = (offs[i] - offs[i - 20]) / 40e-9 * 1e6
    if abs(err) > 20
      let tsettle = 0.5e-9 + i * 2e-9
    end
    let i = i + 1
  end
  let ferr = abs(err)
  let vend = v(vtune)[length(v(vtune)) - 1]
  if run = 0
    set tag = lead_vmid
  end
  if run = 1
    set tag = lag_vmid
  end
  if run = 2
    set tag = lead_vlock
  end
  if run = 3
    set tag = lag_vlock
  end
  let tsus = tsettle * 1e6
  let vendmv = vend * 1e3
  echo "edges_$tag = $&k"
  echo "settle_$tag = $&tsus us"
  echo "final_$tag = $&ferr ppm"
  echo "vtune_end_$tag = $&vendmv mV"
  let run = run + 1
end
rusage totaltime
.endc
.end
