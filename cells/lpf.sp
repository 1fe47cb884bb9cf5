* lpf: third-order passive loop filter, kit rppd and cap_cmim only
* Ports: in out vss
*   in  : the charge pump's output (cp out)
*   out : vtune, to the varactor's sources and drains
*
*   in --R1--C1-- vss      zero fz = 1/(2 pi R1 C1) = 0.56 MHz = crossover/8
*   in --C2------ vss      second pole with C2 and every other capacitance on in and out
*   in --R3-- out --C3-- vss   third pole with C3 and the varactor's vtune capacitance
*
* Loop numbers (architecture, Loop budget): Icp = 240 uA, Kvco = 375 MHz/V, N = 32:
*   crossover = Icp R1 Kvco / (2 pi N) = 240 uA x 10.5 kohm x 375 MHz/V / (2 pi x 32) = 4.7 MHz.
* Shunt capacitance: below the third pole, C2, C3 and the varactor's vtune capacitance (about
* 1 pF, taken from the block's brief until the varactor is simulated) all sit in parallel at in,
* so it is their sum, not C2 alone, that sets the second pole. With 1 pF of varactor no value of
* C2 reaches C1/C2 = 60; the kit's C2 and C3 are therefore kept small and R3 makes the third
* pole with C3 plus the varactor:
*   C1 / (C2 + C3 + Cvar) = 27 / 1.5 = 18; third pole 1/(2 pi R3 (C3 + 1 pF)) = 27 MHz.
*   Linear loop at Icp R1 Kvco x0.7, x1, x1.4: phase margin 64, 57, 50 deg, peaking <= 1.7 dB.
*   (C1/C2 = 60 with 0.45 pF and a C3 of 5 pF, large against the varactor, would give 29 deg
*   and 6 dB of peaking: see doc/failures.md.)
* Noise of R3 at 10 MHz: 4kT R3 = (8.6 nV)^2/Hz; times Kvco / f gives
*   L = (375 MHz/V x 8.6 nV / 10 MHz)^2 / 2 = -132 dBc/Hz, 12 dB under the oscillator's
*   -120 dBc/Hz at 10 MHz (-100 dBc/Hz at 1 MHz, 20 dB a decade).
* Sizes: rppd at w = 1 um: 257 ohm/um of length + 70 ohm of heads (simulated at typical);
* cap_cmim: 1.50 fF/um^2 (simulated at typical, 67 um square = 6.74 pF).
* R1's width (1 um) is the width that the bias cell's Icp resistor matches (DR-5).
.subckt lpf in out vss
xr1 in n1 vss rppd w=1u l=40.6u b=0     ; R1 = 10.5 kohm: Icp R1 Kvco sets the crossover, 4.7 MHz
xc1a n1 vss cap_cmim w=67u l=67u        ; C1 = 4 x 6.74 pF = 27.0 pF: zero at 0.56 MHz = crossover/8
xc1b n1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1c n1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1d n1 vss cap_cmim w=67u l=67u        ; as xc1a
xc2 in vss cap_cmim w=11.5u l=11.5u     ; C2 = 0.2 pF: with the pump's 0.05 pF, C3 and the varactor, second pole at 10 MHz
xr3 in out vss rppd w=1u l=17.25u b=0   ; R3 = 4.5 kohm: 27 MHz with C3 + 1 pF of varactor; noise -132 dBc/Hz at 10 MHz
xc3 out vss cap_cmim w=14.1u l=14.1u    ; C3 = 0.3 pF: keeps a floor under the third pole if the varactor is smaller
* wire: in, 30 um of metal 3 from the pump; n1, 20 um of metal 3 inside the C1 array
cwin in vss 4f
cwn1 n1 vss 3f
.ends lpf
