* pfd: tri-state phase-frequency detector, held in reset by hold (1.2 V, sg13_lv)
* Ports: ref fb hold up upb dn dnb vdd vss
*
* Two identical halves (pfd_half: a resettable flip-flop with D = 1 and its complementary
* output pair), one clocked by ref (up, upb), one by fb (dn, dnb), and one reset path.
* Flip-flop (dynamic, two stages, with a weak static keeper):
*   x: precharged high through xp1, xp2 while rst and the clock are low; pulled low by rst
*      (xn1), and then held low until the clock falls, so that a reset, once it has pulled x
*      low, completes whatever rst does next.
*   y (active low): pulled low on the clock's rising edge while x is high (xn2, xn3), pulled
*      high when x falls (xp3). A weak inverter (xk1, xk2) from u back to y keeps y static.
*   u = not y (up polarity) feeds the output pair only.
* Reset path (the delay the reset needs, built of inverting stages): ru = not yu, rd = not yd
* (one inverter a side, so that the AND gate's load, which changes with the other input's
* state, stays off y and u); r0 = nand(ru, rd); rst = nand(r0, holdb) = (both set) or hold.
* The reset pulse at up and dn is about 180 ps at typical (130 fast, 250 slow). A shorter pulse
* (130 ps, with the AND gate on y directly) was not linear: the gate's load on y changes with
* the other input's state, and the pump's switches had too little time; the pump's charge
* against phase offset had a slope of 1.75 near zero. At 180 ps the detector's outputs have a
* slope of 1.10 and the pump's charge 1.13 (doc/failures.md).
* With hold high, rst stays high: x low, y high, up and dn low whatever ref and fb do.
* A clock edge inside the reset pulse is lost (x is held low): the blind zone is near 2 pi only.
* Outputs: up = two inverters from u; upb = a transmission gate (always on, matching the first
* inverter's delay) and one inverter. A weak cross-coupled pair between the two middle nodes
* aligns the crossings of up and upb.
* Sizes: L = 0.13 um on every signal path (the highest fT in doc/sizing.md: 177 GHz
* NMOS, 102 GHz PMOS at 100 uA/um, its top row); P/N = 2 from the ratio of ID/W at equal VGS in those
* tables. Keepers at L = 0.5 um and the alignment pair at L = 1 um carry about 1/8 and 1/20 of
* the current of an L = 0.13 um device of the same width at the same bias (ID/W columns of
* doc/sizing.md), so they lose every fight.
* Typical power at 500 MHz, aligned inputs, driving the pump: about 0.2 mW.
* Both halves and the AND gate's two stacks are mirrored, so up and dn see the same delays.
.subckt pfd_half clk rst y u out outb vdd vss
xp1 a1 rst vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; precharge of x, two PMOS in series: x is charged within the clock's low half (1 ns)
xp2 x clk a1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as xp1, gated by the clock
xn1 x rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; pulls x low on reset: in the reset loop
xp3 y x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; pulls y high on reset: in the reset loop
xn2 y clk m vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; the clock edge pulls y low: two NMOS in series, 3 um each for a 30 ps edge
xn3 m x vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; as xn2
xk1 y u vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; keeper, weak: L = 0.5 um
xk2 y u vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; keeper, weak: L = 0.5 um
xp4 u y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; u = not y: drives both output paths (about 4 um of gate) and the keeper
xn4 u y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; P/N = 2
xp12 u2 u vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; first inverter of the out path: its delay, with xn12's, matches the transmission gate's at both edges
xn12 u2 u vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; P/N = 2
xn13 u vdd u3 vss sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u  ; transmission gate, always on: the outb path's match of xp12, xn12 (crossings within 7 ps at every corner)
xp13 u vss u3 vdd sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u  ; as xn13
xp14 u3 u2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak cross-coupled pair at L = 1 um: aligns u2 and u3
xn14 u3 u2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xp14
xp15 u2 u3 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xp14
xn15 u2 u3 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xp14
xp16 out u2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; drives a pump steering gate (about 5 um of gate) and 30 um of wire
xn16 out u2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u  ; P/N = 2
xp17 outb u3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; as xp16
xn17 outb u3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u  ; as xn16
* wire: estimated loads inside the half, metal 1
cwx x vss 0.5f
* wire: x, about 5 um metal 1
cwy y vss 1f
* wire: y, about 10 um metal 1 (to the reset gate)
cwu u vss 0.5f
* wire: u, about 5 um metal 1
cwo out vss 3f
* wire: out, about 30 um metal 2 to the pump
cwob outb vss 3f
* wire: outb, about 30 um metal 2 to the pump
.ends pfd_half
.subckt pfd ref fb hold up upb dn dnb vdd vss
xhu ref rst yu uu up upb vdd vss pfd_half
xhd fb rst yd ud dn dnb vdd vss pfd_half
* reset path, isolated from y by one inverter a side: r0 = nand(ru, rd), rst = nand(r0, holdb)
xpiu ru yu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; buffer: keeps the reset gate's changing load off yu
xniu ru yu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; P/N = 2
xpid rd yd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xpiu
xnid rd yd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xniu
xp8a r0 ru vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND pull-ups in parallel
xp8b r0 rd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xp8a
xn8a r0 ru n8a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND pull-down, two NMOS in series, in two mirrored halves: ru and rd see the same load
xn8b n8a rd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xn8a
xn8c r0 rd n8b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xn8a, the mirrored half
xn8d n8b ru vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xn8a, the mirrored half
xp9a rst r0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; rst = nand(r0, holdb): its rising edge (r0 low) drives rst's four gates
xp9b rst holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; hold's pull-up: static, small
xn9a rst r0 n9 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pull-down, two NMOS in series; ends the reset
xn9b n9 holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xn9a
xp10 holdb hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; hold is static: small
xn10 holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xp10
cwrst rst vss 2f
* wire: rst, about 20 um metal 2 to both halves
.ends pfd
