.subckt coil p n ct
* ---- HALF WINDINGS
ls1 p  a1 129.3p        ; half of a symmetric octagon turn, 2 x 129.3 pH x (1 + 0.5) = 0.39 nH and 0.40 nH with the capacitances
ls2 a2 n  129.3p        ; the other half, written ct-side first so that the differential mode adds M
k12 ls1 ls2 0.5         ; coupling of the two halves of a symmetric centre-tapped turn

* ---- SERIES LOSS
rs1 a1 ct 1.80 tc1=3.8e-3   ; half winding at 27 C for Q = 10 at 16 GHz, tc1 the TopMetal2 sheet's 3800 ppm/K
rs2 a2 ct 1.80 tc1=3.8e-3   ; as rs1

* ---- WINDING AND SUBSTRATE
cpn p n 3f              ; inter-winding capacitance between the two ends (underpass crossing)
cox1 p s1 12f           ; oxide capacitance of half the winding area to the substrate
rsub1 s1 ct 150         ; substrate spreading resistance under half the winding
cox2 n s2 12f           ; as cox1, the other end
rsub2 s2 ct 150         ; as rsub1
.ends coil
