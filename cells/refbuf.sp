* refbuf: reference input buffer, 500 MHz sine or slow square in, rail-to-rail square out (1.2 V)
* Ports: in out vdd vss
*
* in (from the pad, behind the source's 50 ohm, any DC level, 0.3 to 1.2 V peak-to-peak) is
* AC-coupled by xcc into node a. The first inverter (xm1, xm2) is self-biased at its own
* switching point through the rppd feedback resistor xrf, so the input swings symmetrically
* about the point where it switches, whatever its DC level, and the duty stays near 50 %.
* The second inverter has the same P/N ratio and so the same switching point; it sits at that
* bias too and adds gain. The third and fourth square the edges and drive out (the PFD's ref
* input and a tspc_div2 clk, about 10 um of gate with wire).
* High-pass corner: xcc (1.0 pF) against the feedback resistor seen at a, xrf / (1 + A) with
* the first inverter's gain A of about 5: about 3.3 kohm, 50 MHz; at 500 MHz xcc is 320 ohm,
* so the source dominates a and the square wave fed back through xrf moves a by ~11 mV.
* With a large input the first inverter saturates and a settles to a new mean (a change of DC
* level or duty) with xrf x xcc = 20 ns: a reference that appears at full swing lifts a by up
* to its amplitude above the bias for that time.
* Noise: the first two stages set the added jitter (white noise of the self-biased inverters,
* sampled at the crossing): 0.6 ps rms per edge at typical with the smallest input (0.3 V
* peak-to-peak, 0.47 V/ns), a floor near -141 dBc/Hz at 500 MHz; it falls as 1/sqrt(W) of
* those stages and as the input's slope rises. xrf's noise lands at a through xcc's
* impedance and is about 15 dB below that (estimate).
* Gain at 500 MHz with a 0.3 V swing: slope pi f Vpp = 0.47 V/ns at a, the first two inverters
* (about 5 each) bring it to rail-to-rail slopes; stages 3 and 4 set the edges.
* Power at typical: about 0.17 mW, mostly the through current of stages 1 and 2.
* The self-biased stages carry a through current (the price of a fast small-signal input);
* their lengths are 0.13 um, where doc/sizing.md gives the highest fT at the switching bias
* (|Vgs| near vdd/2: 23 uA/um NMOS, 11.5 uA/um PMOS at typical).
.subckt refbuf in out vdd vss
xcc in a cap_cmim w=26u l=26u                                 ; 1.0 pF at 1.5 fF/um^2: 20 MHz corner, 3 % divider loss against ~30 fF at a
xrf b a vss rppd w=0.5u l=19u b=1                             ; about 20 kohm (77 squares of 260 ohm): bias only; 30 uA of square-wave feedback moves a by ~11 mV
* stage 1: self-biased inverter, small-signal gain stage
xm1 b a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; P/N = 2 puts the switching point near vdd/2; width for noise (see above); 11.5 uA/um, gm/ID = 9.6 at L = 0.13 um: doc/sizing.md
xm2 b a vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u  ; 138 uA at the bias point (a = 0.61 V): 23 uA/um, gm/ID = 9.7 at L = 0.13 um: doc/sizing.md
* stage 2: same ratio, same switching point
xm3 c b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; as xm1, half as wide: its input noise is divided by stage 1's gain
xm4 c b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; as xm2, half as wide
* stage 3 and 4: squaring and drive
xm5 d c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; as xm1: keeps the switching point, drives stage 4
xm6 d c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u  ; as xm2
xm7 out d vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; drives ~10 um of gate plus wire with ~30 ps edges
xm8 out d vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  ; P/N = 2, as xm7
* wire: estimated loads
cwa a vss 2f
* wire: a, about 15 um metal 2 from the capacitor to the first inverter and the resistor
cwb b vss 1f
* wire: b, about 8 um metal 1
cwout out vss 10f
* wire: out, about 100 um metal 3 to the PFD and the logic clock divider
.ends refbuf
