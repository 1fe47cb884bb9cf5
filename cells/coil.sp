.subckt coil p n ct
* Pi model of the centre-tapped tank coil on TopMetal2 (the kit has no inductor model):
* L = 0.40 nH differential and Q = 10 at 16 GHz at 27 C (benches/coil.sp). The substrate
* network returns to ct, the tank's AC ground in operation (vcc is bypassed to vss), so the
* cell has no vss port.

* half windings
ls1 p  a1 129.3p        ; half of a symmetric octagon turn: 2 x 129.3 pH x (1 + 0.5) = 0.39 nH, 0.40 nH with the capacitances
ls2 a2 n  129.3p        ; the other half, written ct-side first so that the differential mode adds M
k12 ls1 ls2 0.5         ; coupling of the two halves of a symmetric centre-tapped turn

* series loss
* The metal's resistance follows the junction temperature: TC1RSTM2 = 3800 ppm/K about 27 C
* (SG13G2 Process Specification Rev. 1.2, section 2.13), so Q is 7.8 at 105 C and 13.2 at -40 C.
rs1 a1 ct 1.80 tc1=3.8e-3   ; half winding at 27 C, set so that Q = 10 at 16 GHz with the capacitances below
rs2 a2 ct 1.80 tc1=3.8e-3   ; as rs1

* winding and substrate capacitances
cpn p n 3f              ; inter-winding capacitance between the two ends (underpass crossing)
cox1 p s1 12f           ; oxide capacitance of half the winding area to the substrate
rsub1 s1 ct 150         ; substrate spreading resistance under half the winding
cox2 n s2 12f           ; as cox1, the other end
rsub2 s2 ct 150         ; as rsub1
.ends coil
