.subckt capbank tp tn b0 b1 b2 b3 b4 b5 vdd vss
xb0 tp tn b0 vdd vss capbank_bit units=1  cw=2.130u   ; LSB, Cu trimmed up for the fixed load of the bias resistors
xb1 tp tn b1 vdd vss capbank_bit units=2  cw=2.095u   ; trimmed as xb0
xb2 tp tn b2 vdd vss capbank_bit units=4  cw=2.080u   ; trimmed as xb0
xb3 tp tn b3 vdd vss capbank_bit units=8  cw=2.075u   ; trimmed less as the bit grows, because more units share the fixed load
xb4 tp tn b4 vdd vss capbank_bit units=16 cw=2.070u   ; as xb3
xb5 tp tn b5 vdd vss capbank_bit units=32 cw=2.070u   ; as xb3
.ends capbank

* ---- ONE BIT OF THE BANK
.subckt capbank_bit tp tn bit vdd vss
.param units=1 cw=2.1u wsw=7u

* ---- UNIT CAPACITORS AND SWITCH
xca tp a cap_cmim w={cw} l={cw} m={units}   ; Cu = 6.4 fF a side (1.5 fF/um^2), against the off switch's 5.5 fF a side for an LSB step near 1.8 fF
xcb tn b cap_cmim w={cw} l={cw} m={units}   ; Cu on the tn side
xsw a g b vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m={units} as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
+ rfmode=1   ; 7 um for Ron = 90 ohm, so an on unit has Q = 32 at 16 GHz. One finger at the least L has the least Ron Coff (two fingers gave more C for the same Ron).

* ---- BIAS NETWORK
xra a nbias vss rppd w=0.5u l=37.5u b=0   ; 19 kohm keeps a node's loss under 0.4 % of the tank's conductance, at the least width that rule Rppd.a allows
xrb b nbias vss rppd w=0.5u l=37.5u b=0   ; as xra, for b
xrt nb nbias vss rppd w=0.5u l=30u b=0    ; 16 kohm, with xrd sets nbias to 0.75 vdd when the bit is off (19 uA)
xrd nbias vss vss rppd w=0.5u l=90u b=0   ; 47 kohm, so nbias is 0.9 V with the bit off and 0 V with it on

* ---- DRIVERS
xn1 nb bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6   ; drives the 100 kohm bias divider only
xp1 nb bit vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6     ; P/N = 2 for the mobility
xn2 g nb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68e-12 ad=0.38e-12 ps=5.36e-6 pd=2.38e-6       ; charges the MSB's 0.35 pF of switch gate (32 x 7 um) in about 0.5 ns
xp2 g nb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36e-12 ad=0.76e-12 ps=8.68e-6 pd=4.76e-6       ; P/N = 2 for the mobility
.ends capbank_bit
