.subckt lpf in out c1 vss
xr1 in c1 vss rppd w=2u l=84.85u b=0   ; R1 = 11.0 kohm, with Icp and Kvco sets the 4.5 MHz crossover
xc1a c1 vss cap_cmim w=67u l=67u        ; C1 = 8 x 6.74 pF = 53.9 pF, zero at 0.27 MHz. Twice the first 27 pF, which left a slow integral tail after a phase step.
xc1b c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1c c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1d c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1e c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1f c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1g c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc1h c1 vss cap_cmim w=67u l=67u        ; as xc1a
xc2 in vss cap_cmim w=17.3u l=17.3u     ; C2 = 0.45 pF (0.6 pF with the pump, wire and varactor), so that a pump pulse moves the pump output by only 50 mV and the steering stays balanced
xr3 in out vss rppd w=2u l=3.6u b=0     ; R3 = 0.5 kohm keeps 500 MHz off vtune, its noise -142 dBc/Hz at 10 MHz
cwin in vss 4f ; wire: 30 um of metal 3 from the pump
cwc1 c1 vss 6f ; wire: 40 um of metal 3 inside the C1 array
.ends lpf
