.subckt pfd ref fb hold up upb dn dnb vdd vss
* ---- INPUT BUFFERS
xbr1p refa ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 3 um of gate on the port, under the 3.8 um of the flip-flop's own clock input
xbr1n refa ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; P/N = 2 puts the switching point near vdd/2 (doc/sizing.md)
xbr2p refi refa vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; as refbuf's last stage, for a 20 ps edge into the flip-flop's clock
xbr2n refi refa vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  ; P/N = 2, as xbr2p
xbrdp refd refa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; dummy with its output open, so that ref's first stage is as slow as fb's. Resize it whenever the divider's output stage or the fb wire changes.
xbrdn refd refa vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; P/N = 2, as xbrdp
xbf1p fba fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xbr1p, the same path for fb
xbf1n fba fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xbr1n
xbf2p fbi fba vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; as xbr2p
xbf2n fbi fba vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  ; as xbr2n

* ---- FLIP-FLOPS
xhu refi rst yu uu up upb vdd vss pfd_half
xhd fbi rst yd ud dn dnb vdd vss pfd_half

* ---- RESET PATH
xpiu ru yu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; buffer, keeps the reset gate's changing load off yu
xniu ru yu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; P/N = 2
xpid rd yd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xpiu
xnid rd yd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as xniu
xp8a r0 ru vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND pull-ups in parallel
xp8b r0 rd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xp8a
xn8a r0 ru n8a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND pull-down of two NMOS in series, in two mirrored halves so that ru and rd see the same load
xn8b n8a rd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xn8a
xn8c r0 rd n8b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xn8a, the mirrored half
xn8d n8b ru vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xn8a, the mirrored half
xp9a rst r0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; rst = nand(r0, holdb), its rising edge drives rst's four gates
xp9b rst holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; hold's pull-up, static and small
xn9a rst r0 n9 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pull-down of two NMOS in series, ends the reset
xn9b n9 holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xn9a
xp10 holdb hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; hold is static, so small
xn10 holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as xp10

* ---- WIRE LOADS
cwrefa refa vss 0.3f ; wire: about 3 um metal 1
cwrefi refi vss 1f ; wire: about 10 um metal 1 to the up flip-flop
cwfba fba vss 0.3f ; wire: as cwrefa
cwfbi fbi vss 1f ; wire: as cwrefi
cwrst rst vss 2f ; wire: about 20 um metal 2 to both halves
.ends pfd

.subckt pfd_half clk rst y u out outb vdd vss
* ---- FLIP-FLOP
xp1 a1 rst vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; precharge of x, two PMOS in series that charge x within the clock's low half (1 ns)
xp2 x clk a1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as xp1, gated by the clock
xn1 x rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; pulls x low on reset, in the reset loop
xp3 y x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; pulls y high on reset, in the reset loop
xn2 y clk m vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; the clock edge pulls y low through two NMOS in series, 3 um each for a 30 ps edge
xn3 m x vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; as xn2
xk1 y u vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak keeper, at L = 0.5 um about 1/8 of the ID/W at L = 0.13 um (doc/sizing.md)
xk2 y u vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak keeper, as xk1
xp4 u y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; u = not y, drives both output paths (about 4 um of gate) and the keeper
xn4 u y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; P/N = 2 from the ratio of ID/W at equal VGS (doc/sizing.md)

* ---- OUTPUT PAIR
xp12 u2 u vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; first inverter of the out path, whose delay matches the transmission gate's at both edges
xn12 u2 u vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; with xp12, sets the rise and fall of u2 to those of u3
xn13 u vdd u3 vss sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u  ; always-on transmission gate, the outb path's match of xp12 and xn12 (crossings within 7 ps at every corner)
xp13 u vss u3 vdd sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u  ; as xn13
xp14 u3 u2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; alignment pair at L = 1 um, about 1/20 of the current at L = 0.13 um (doc/sizing.md), so it loses every fight
xn14 u3 u2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xp14
xp15 u2 u3 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xp14
xn15 u2 u3 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as xp14
xp16 out u2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; drives a pump steering gate (about 5 um of gate) and 30 um of wire
xn16 out u2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u  ; P/N = 2
xp17 outb u3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; as xp16
xn17 outb u3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u  ; as xn16

* ---- WIRE LOADS
cwx x vss 0.5f ; wire: about 5 um metal 1
cwy y vss 1f ; wire: about 10 um metal 1 to the reset gate
cwu u vss 0.5f ; wire: about 5 um metal 1
cwo out vss 3f ; wire: about 30 um metal 2 to the pump
cwob outb vss 3f ; wire: about 30 um metal 2 to the pump
.ends pfd_half
