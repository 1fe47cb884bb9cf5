* lpf: third-order passive loop filter, kit rppd and cap_cmim only
* Ports: in out vss
*   in  : the charge pump's output (cp out)
*   out : vtune, to the varactor's sources and drains
*
*   in --R1--C1-- vss      zero fz = 1/(2 pi R1 C1) = 0.54 MHz = crossover/8
*   in --C2------ vss      second pole: C2 with the pump's output capacitance
*   in --R3-- out          third pole: R3 with the varactor's vtune capacitance (C3)
*
* Values are those of the linear loop model (doc/loop_numbers.md, chosen filter): R1 = 11 kohm,
* C1 = 27 pF, C2 = 0.1 pF, R3 = 0.5 kohm, C3 = 1 pF; phase margin 66.7 / 64.3 / 60.2 deg and
* peaking 1.06 / 0.84 / 0.71 dB at Icp R1 Kvco x0.7 / x1 / x1.4 (Icp = 240 uA, 375 MHz/V, N = 32).
* Why C2 and C3 are small: below the third pole every capacitance at in and out sits in
* parallel with C2 and sets the second pole. The varactor alone puts about 1 pF on vtune, so
* C1/C2 = 60 with C2 = 0.45 pF and a kit C3 large against the varactor (5 pF, R3 = 1.2 kohm for
* 27 MHz) gives 29 deg of margin and 6 dB of peaking; a 27 MHz pole of R3 = 5.9 kohm on the
* varactor alone still costs 10 deg (54 deg at x1, 49 at x1.4). So C3 is the varactor's own
* capacitance (no kit capacitor: a kit C3 on top of 1 pF of varactor costs 4 deg per 0.3 pF),
* and C2's 0.1 pF is made of the pump's output (about 45 fF: switch drains, hold gate,
* amplifier inputs), the wire, and a 0.05 pF kit capacitor.
* R3 with 1 pF: 1/(2 pi R3 C3) = 318 MHz; |Z| at 500 MHz = 276 ohm (linear model).
* Noise of R3 at 10 MHz: 4kT R3 = (2.9 nV)^2/Hz; L = (375 MHz/V x 2.9 nV / 10 MHz)^2 / 2 =
*   -142 dBc/Hz, 22 dB under the oscillator's -120 dBc/Hz at 10 MHz.
* Sizes: rppd at w = 2 um: 129.2 ohm/um of length plus 35 ohm of heads; cap_cmim 1.50 fF/um^2
* (both simulated at typical). R1's width, 2 um, is that of the bias cell's Rref, across which
* Icp is made, so that Icp R1 does not follow the sheet (DR-5).
.subckt lpf in out vss
xr1 in n1 vss rppd w=2u l=84.85u b=0   ; R1 = 11.0 kohm: Icp R1 Kvco sets the crossover, 4.5 MHz
xc1a n1 vss cap_cmim w=67u l=67u        ; C1 = 4 x 6.74 pF = 27.0 pF: zero at 0.54 MHz = crossover/8
xc1b n1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1c n1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1d n1 vss cap_cmim w=67u l=67u        ; as xc1a
xc2 in vss cap_cmim w=17.3u l=17.3u     ; C2 = 0.45 pF (0.6 pF with the pump, wire and varactor): each pump pulse moves the pump output by about 50 mV, not 0.2 V, so the pump's steering stays balanced; margin 67 to 69 deg (model/loop_linear)
xr3 in out vss rppd w=2u l=3.6u b=0     ; R3 = 0.5 kohm: keeps 500 MHz off vtune (276 ohm there); noise -142 dBc/Hz at 10 MHz
* wire: in, 30 um of metal 3 from the pump; n1, 20 um of metal 3 inside the C1 array
cwin in vss 4f
cwn1 n1 vss 3f
.ends lpf
