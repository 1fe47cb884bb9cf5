* lpf: third-order passive loop filter, kit rppd and cap_cmim only
* Ports: in out c1 vss
*   in  : the charge pump's output (cp out)
*   out : vtune, to the varactor's sources and drains
*   c1  : C1's top plate, read by the pump's matching amplifier (no current)
*
*   in --R1--C1-- vss      zero fz = 1/(2 pi R1 C1) = 0.27 MHz, crossover/17 at 375 MHz/V
*   in --C2------ vss      second pole: C2 with the pump's output capacitance
*   in --R3-- out          third pole: R3 with the varactor's vtune capacitance (C3)
*
* Values are those of the linear loop model's design point (doc/loop_numbers.md): R1 = 11 kohm,
* C1 = 54 pF, C2 = 0.6 pF (0.45 pF drawn, the rest the pump's output, wire and varactor),
* R3 = 0.5 kohm; C3 is the varactor's vtune node alone: planned at 0.2 pF, fitted at about
* 75 fF (slow) to 94 fF (tt, fast) with vtune's 20 fF wire (model bench's filter fit).
* Why C1 is 54 pF and not the budget's 27 pF: with the zero at crossover/8 the loop's slow
* integral tail (time constant R1 C1 = 0.3 us) after a 120 ps phase step, or after the hold
* switch's charge at release, still held the transistor loop 31 ppm off after 0.4 us (lock_typical
* attempt 1, doc/failures.md). The tail's frequency error scales as fz^2 / crossover: doubling
* C1 quarters it, and the linear model then settles to 20 ppm (20-cycle mean) in 0.15 us instead
* of 0.26 to 0.37 us, with more phase margin (69 to 72 deg) and less peaking (0.3 to 0.4 dB),
* at the cost of 0.018 mm^2 more MIM.
* Why C2 and C3 are small: below the third pole every capacitance at in and out sits in
* parallel with C2 and sets the second pole; a kit C3 on top of the varactor's own vtune
* capacitance costs about 4 deg of margin per 0.3 pF, so C3 is the varactor's alone.
* R3 with C3: 1/(2 pi R3 C3) = 1.6 GHz at the planned 0.2 pF, about 3.4 GHz at the fitted
* 94 fF; |Z| at 500 MHz = 386 ohm (linear model, planned C3).
* Noise of R3 at 10 MHz: 4kT R3 = (2.9 nV)^2/Hz; L = (375 MHz/V x 2.9 nV / 10 MHz)^2 / 2 =
*   -142 dBc/Hz, 22 dB under the oscillator's -120 dBc/Hz at 10 MHz.
* Sizes: rppd at w = 2 um: 129.2 ohm/um of length plus 35 ohm of heads; cap_cmim 1.50 fF/um^2
* (both simulated at typical). R1's width, 2 um, is that of the bias cell's Rref, across which
* Icp is made, so that Icp R1 does not follow the sheet (DR-5).
.subckt lpf in out c1 vss
xr1 in c1 vss rppd w=2u l=84.85u b=0   ; R1 = 11.0 kohm: Icp R1 Kvco sets the crossover, 4.5 MHz
xc1a c1 vss cap_cmim w=67u l=67u        ; C1 = 8 x 6.74 pF = 53.9 pF: zero at 0.27 MHz; tail a quarter of 27 pF's (see above)
xc1b c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1c c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1d c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1e c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1f c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1g c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1h c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc2 in vss cap_cmim w=17.3u l=17.3u     ; C2 = 0.45 pF (0.6 pF with the pump, wire and varactor): each pump pulse moves the pump output by about 50 mV, not 0.2 V, so the pump's steering stays balanced
xr3 in out vss rppd w=2u l=3.6u b=0     ; R3 = 0.5 kohm: keeps 500 MHz off vtune (|Z| 386 ohm there); noise -142 dBc/Hz at 10 MHz
* wire: in, 30 um of metal 3 from the pump; c1, 40 um of metal 3 inside the C1 array
cwin in vss 4f
cwc1 c1 vss 6f
.ends lpf
