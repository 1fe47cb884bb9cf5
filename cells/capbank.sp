.subckt capbank tp tn b0 b1 b2 b3 b4 b5 vdd vss
xb0 tp tn b0 vdd vss capbank_bit units=1  cw=2.130u nrf=3   ; LSB, Cu trimmed up for the fixed load of the bias resistors
xb1 tp tn b1 vdd vss capbank_bit units=2  cw=2.095u nrf=3   ; trimmed as xb0
xb2 tp tn b2 vdd vss capbank_bit units=4  cw=2.080u nrf=3   ; trimmed as xb0
xb3 tp tn b3 vdd vss capbank_bit units=8  cw=2.075u nrf=3   ; trimmed less as the bit grows, because more units share the fixed load
xb4 tp tn b4 vdd vss capbank_bit units=16 cw=2.070u nrf=2   ; as xb3; one filter piece less, as its switch nodes add 0.4 pF to the filter
xb5 tp tn b5 vdd vss capbank_bit units=32 cw=2.070u nrf=1   ; as xb3; one filter piece, as its switch nodes add 0.8 pF
.ends capbank

* ---- ONE BIT OF THE BANK
.subckt capbank_bit tp tn bit vdd vss
.param units=1 cw=2.1u wsw=7u nrf=3

* ---- UNIT CAPACITORS AND SWITCH
xca tp a cap_cmim w={cw} l={cw} m={units}   ; Cu = 6.4 fF a side (1.5 fF/um^2), against the off switch's 5.5 fF a side for an LSB step near 1.8 fF
xcb tn b cap_cmim w={cw} l={cw} m={units}   ; Cu on the tn side
xsw a g b vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m={units} as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
+ rfmode=1   ; 7 um for Ron = 90 ohm, so an on unit has Q = 32 at 16 GHz. One finger at the least L has the least Ron Coff (two fingers gave more C for the same Ron).

* ---- BIAS NETWORK
xra a nbias vss rppd w=0.5u l=37.5u b=0   ; 19 kohm keeps a node's loss under 0.4 % of the tank's conductance, at the least width that rule Rppd.a allows
xrb b nbias vss rppd w=0.5u l=37.5u b=0   ; as xra, for b
xrt nb tap vss rppd w=0.5u l=30u b=0      ; 16 kohm, with xrd sets tap, and so nbias, to 0.75 vdd when the bit is off (19 uA)
xrd tap vss vss rppd w=0.5u l=90u b=0     ; 47 kohm, so tap is 0.9 V with the bit off and 0 V with it on
xrf tap nbias vss rppd w=0.5u l={nrf*30u} b=0   ; 16 kohm a piece, no DC current: the off level's filter R, 28 to 60 kohm with the divider's 12 kohm
xcf vss nbias cap_cmim w=8.1u l=29.8u     ; 0.36 pF over the bit's resistors: with xrf and the switch nodes tau = 23 (bit 0) to 40 ns (bit 5) at tt, five inside the search's 256 ns idle; vdd at 125 MHz reaches a and b 27 to 38 dB down at slow, against 2 to 24 dB without it (DR-30, DR-38)

* ---- DRIVERS
xn1 nb bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6   ; drives the 100 kohm bias divider only
xp1 nb bit vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6     ; P/N = 2 for the mobility
xn2 g nb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68e-12 ad=0.38e-12 ps=5.36e-6 pd=2.38e-6       ; charges the MSB's 0.35 pF of switch gate (32 x 7 um) in about 0.5 ns
xp2 g nb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36e-12 ad=0.76e-12 ps=8.68e-6 pd=4.76e-6       ; P/N = 2 for the mobility
xnf nbias g vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68e-12 ad=0.38e-12 ps=5.36e-6 pd=2.38e-6      ; on level direct: nbias under 50 mV within 2 ns of the bit turning on at slow (17 ns before), so an on switch never waits for the filter (DR-38)
xsf vdd nb nbias vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68e-12 ad=0.38e-12 ps=5.36e-6 pd=2.38e-6      ; follower: as the bit turns off, lifts nbias to 0.4 V at slow within 5 ns, then cuts off (0.2 mV at the off level) and leaves the rest to the filter
.ends capbank_bit
