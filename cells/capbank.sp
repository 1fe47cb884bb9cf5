* capbank: 6-bit binary switched-capacitor bank of the herzlock oscillator tank.
* A unit cell is
*     tp -- Cu -- a --[switch]-- b -- Cu -- tn
* and bit k is 2^k unit cells in parallel (m = 2^k on each unit device) with one driver and
* one bias network a bit. The bit (1.2 V CMOS) drives two local inverters: nb (inverted bit)
* feeds the bias, g (the bit again) the switches' gates.
*   b_k = 1: gate at vdd, a and b pulled to vss: switch on, Cu/2 across the tank, f lower.
*   b_k = 0: gate at vss, a and b pulled to 0.75 vdd = 0.9 V (an rppd divider from nb): the
*            off junctions stay reverse-biased by 0.9 V less the coupled swing (<= 0.35 V), which
*            also lowers their capacitance, and no terminal pair of the switch sees more than
*            1.25 V (gate to drain at the swing's top).
* a and b each return through one rppd to the bit's bias node nbias; a and b swing in
* antiphase, so nbias is a differential AC ground and the divider below it loads nothing.
* That per-bit resistor (1.3 fF to substrate) is a fixed load that the small bits feel more
* than the large ones; the small bits therefore get slightly larger Cu, trimmed so that the dC
* per unit rises slowly from bit 0 to bit 5 (by 2 % in all). Then every step, carries
* included, is at least one LSB (benches/capbank.sp: cb_step_min_lsb = 1).
* Figures (benches/capbank.sp, tt): LSB dC(diff) = 1.84 fF (45 MHz at 14.73 GHz, the smallest
* step, since the step goes as f^3); switched dC 118 fF; bank 98 fF off, 216 fF on; Q 35 all on,
* 110 all off at 16 GHz. The switch is sized for Q rather than on/off ratio (2.2): its extra
* off capacitance replaces fixed capacitance that the tank would need anyway.
* Ports: tp tn b0 b1 b2 b3 b4 b5 vdd vss.
.subckt capbank tp tn b0 b1 b2 b3 b4 b5 vdd vss
xb0 tp tn b0 vdd vss capbank_bit units=1  cw=2.130u   ; LSB: Cu trimmed up for the fixed bias load
xb1 tp tn b1 vdd vss capbank_bit units=2  cw=2.095u   ; trimmed as xb0
xb2 tp tn b2 vdd vss capbank_bit units=4  cw=2.080u   ; trimmed as xb0
xb3 tp tn b3 vdd vss capbank_bit units=8  cw=2.075u   ; binary weight; Cu trimmed less as the bit grows, since the fixed bias load is shared by more units
xb4 tp tn b4 vdd vss capbank_bit units=16 cw=2.070u   ; binary weight; Cu trimmed less as the bit grows, since the fixed bias load is shared by more units
xb5 tp tn b5 vdd vss capbank_bit units=32 cw=2.070u   ; binary weight; Cu trimmed less as the bit grows, since the fixed bias load is shared by more units
.ends capbank

* One bit of the bank: `units` unit cells in parallel, Cu = cw x cw of cap_cmim.
.subckt capbank_bit tp tn bit vdd vss
.param units=1 cw=2.1u wsw=7u
xca tp a cap_cmim w={cw} l={cw} m={units}   ; Cu = 6.4 fF a side (1.5 fF/um^2): against the off switch's 5.5 fF a side, dC(diff) = 1.84 fF a unit, the LSB step
xcb tn b cap_cmim w={cw} l={cw} m={units}   ; Cu, the tn side of the unit
xsw a g b vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m={units} as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
+ rfmode=1   ; 7 um: Ron = 90 ohm (630 ohm um at vgs = 1.2 V), so an on unit has Q = 1/(w Ron/2 Cu) = 32 at 16 GHz; off 0.78 fF/um a side; L = 0.13 um, the least, for the least Ron * Coff; one finger (two fingers gave more C for the same Ron)
xra a nbias vss rppd w=0.5u l=37.5u b=0   ; 19 kohm: loss k^2/R of a node under 0.4 % of the tank's conductance; 0.5 um, the least width that rule Rppd.a allows
xrb b nbias vss rppd w=0.5u l=37.5u b=0   ; as xra, for b
xrt nb nbias vss rppd w=0.5u l=30u b=0    ; 16 kohm: with xrd sets nbias = 0.75 vdd when the bit is off, 19 uA from vdd
xrd nbias vss vss rppd w=0.5u l=90u b=0   ; 47 kohm to vss: 0.9 V off, 0 V on
* drivers, one pair a bit
xn1 nb bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6   ; drives the 100 kohm bias divider only: a small width
xp1 nb bit vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6     ; 2x the nmos for mobility
xn2 g nb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68e-12 ad=0.38e-12 ps=5.36e-6 pd=2.38e-6       ; gate of the MSB (32 x 7 um, 0.35 pF) in about 0.5 ns; the gate is a differential AC ground
xp2 g nb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36e-12 ad=0.76e-12 ps=8.68e-6 pd=4.76e-6       ; 2x the nmos for mobility
.ends capbank_bit
