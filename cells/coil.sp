* coil: centre-tapped differential coil of the herzlock oscillator tank, as a pi model.
* The kit has no inductor model, so the coil stays plain L, R and C outside the drawn bank
* (architecture, Oscillator band plan). Target: L = 0.40 nH differential, Q = 10 at 16 GHz
* (benches/coil.sp prints both). Each half is one turn-half of a symmetric octagon, top metal,
* coupled to the other half with k = 0.5 (typical of a symmetric centre-tapped turn); the
* differential inductance is 2 * La * (1 + k).
* Ports: p n ct (ct = centre tap, tied to vcc by the vco level). The cell has no vss port: the
* substrate network returns to ct, which is the tank's AC ground in operation (vcc is bypassed
* to vss); the differential figures do not see the difference.
.subckt coil p n ct
ls1 p  a1 129.3p        ; half winding: 2 * 129.3 pH * (1 + 0.5) = 0.39 nH, 0.40 nH with the capacitances
ls2 a2 n  129.3p        ; half winding, written ct-side first so that the differential mode adds M
k12 ls1 ls2 0.5         ; coupling of the two halves of a symmetric centre-tapped turn
rs1 a1 ct 1.80          ; series loss of a half winding, set so that Q = 10 at 16 GHz with the
rs2 a2 ct 1.80          ; substrate and winding capacitances below (benches/coil.sp)
cpn p n 3f              ; inter-winding capacitance between the two ends (underpass crossing)
cox1 p s1 12f           ; oxide capacitance of half the winding area to the substrate
rsub1 s1 ct 150         ; substrate spreading resistance under half the winding
cox2 n s2 12f           ; as cox1, the other end
rsub2 s2 ct 150         ; as rsub1
.ends coil
