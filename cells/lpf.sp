.subckt lpf in out c1 vss
xr1 in c1 vss rppd w=2u l=84.85u b=0   ; R1 = 11.0 kohm at 129.2 ohm/um + 35 ohm of heads: Icp R1 Kvco sets the 4.5 MHz crossover; 2 um wide as the bias cell's Rref, so that Icp R1 does not follow the sheet (DR-5)
xc1a c1 vss cap_cmim w=67u l=67u        ; C1 = 8 x 6.74 pF = 53.9 pF at 1.50 fF/um^2: zero at 0.27 MHz, twice the budget's 27 pF for the integral tail (doc/cells.md)
xc1b c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1c c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1d c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1e c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1f c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1g c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1h c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc2 in vss cap_cmim w=17.3u l=17.3u     ; C2 = 0.45 pF (about 0.6 pF with the pump, wire and varactor): a pump pulse moves in by about 50 mV, not 0.2 V
xr3 in out vss rppd w=2u l=3.6u b=0     ; R3 = 0.5 kohm with the varactor's 0.2 pF as C3 (1.6 GHz): |Z| = 386 ohm at 500 MHz; its noise -142 dBc/Hz at 10 MHz
* wire: in, 30 um of metal 3 from the pump; c1, 40 um of metal 3 inside the C1 array
cwin in vss 4f
cwc1 c1 vss 6f
.ends lpf
