# herzlock cell contract

What each leaf cell in `cells/` takes and gives, so that every block can be designed and benched
alone and then dropped into the levels (`levels/vco.sp`, `levels/divider.sp`,
`levels/loop_core.sp`, `levels/herzlock.sp`). Ports are in the order of the architecture's
block table.

## Supplies and parameters
- `vcc` (parameter `{vcc}`): 1.5 V domain, oscillator, CML dividers, output buffer. 1.425 to 1.575 V.
- `vdd` (parameter `{vdd}`): 1.2 V domain, pump, detector, CMOS logic. 1.14 to 1.26 V.
- Every bench feeds its supplies from `{vdd}` and `{vcc}`, never from a number, so that the
  corners reach the circuit. Junction range −40 to 105 °C.
- With the tank running, sg13_lv devices on the tank see more than 1.32 V between two
  terminals (below). The bias cell's own limits are under Bias, Voltage limits.

The swing rides on the varactor's gates and on the bank's switch nodes. The varactor's gates
pass 1.32 V to the substrate at every corner, in lock as well. Their gate to source/drain
voltage reaches 1.10 V in lock, and 1.20 V at the start-up tail code with vtune at vmid, where
hold keeps it (1.52 V if vtune sat at 0.30 V). At the start-up tail code at band 0, which the
sequencer holds from bias_en into the coarse trim, the bank's off switches pass 1.32 V at tt
(−40 and 27 °C) and at fast, from drain to gate and from source and drain to the substrate.

| corner, junction | varactor gate to substrate, lock / start-up (V) | bank switch, largest pair, lock / start-up (V) |
|---|---|---|
| tt, 27 °C | 1.44 / 1.84 | 1.22 / 1.34 |
| tt, −40 °C | 1.47 / 1.91 | 1.22 / 1.38 |
| tt, 105 °C | 1.41 / 1.75 | 1.22 / 1.29 |
| slow, −40 °C | 1.44 / 1.86 | 1.16 / 1.30 |
| slow, 105 °C | 1.41 / 1.68 | 1.16 / 1.20 |
| fast, −40 °C | 1.44 / 1.95 | 1.28 / 1.46 |
| fast, 105 °C | 1.40 / 1.82 | 1.28 / 1.39 |

*Run by hand on the cells of a81b3f3, schematic with the drawn bank extracted: the vco bench's
oscillator deck (benches/herz/osc_level.py: bias cell, outbuf with 50 fF a side and the first
two cml_div2 stages on the tank, tail code and hold behind kit buffer cells) with the
varactor's and the bank's nodes saved, 6 ns a run, peaks over the last 3 ns. Lock is the tail
table's band and kept tail code with hold low, the worst of vtune 0.30, 0.60 and 0.90 V
through the filter. Start-up is band 0 and tail code 15 with hold and amp_en high and vtune
at vmid.*

## Kit devices and how they are written
    xm1 d g s b sg13_lv_nmos w=2u l=0.13u ng=2 as=.. ad=.. ps=.. pd=..   ; reason for the size
    xm2 d g s b sg13_lv_pmos w=4u l=0.13u ng=2 as=.. ad=.. ps=.. pd=..
    xq1 c b e vss npn13G2 Nx=4                                             ; le = 0.96 um per emitter
    xc1 plus minus cap_cmim w=5u l=5u                                      ; 1.5 fF/um^2 typical
    xr1 a b vss rppd w=0.5u l=5u b=0                                       ; 260 ohm/sq typical
- MOS junction areas and perimeters are written out (`as ad ps pd`), from the finger width and
  the kit's diffusion ends (0.34 um at an outer end, 0.38 um shared between fingers).
- Estimated wire loads are plain capacitors named `cw...`, with a `wire:` comment beside them
  giving the length and layer they stand for. They go when the block is drawn.
- Each device carries its reason for its size in a comment beside it, citing the project's sizing
  tables (`doc/sizing.md`, made by `make sizing`): gm/ID of sg13_lv_nmos and sg13_lv_pmos, fT/IC of
  npn13G2.
- A cell opens on its `.subckt` line. Its ports and design notes are in its section below, and
  the section of a stacked 1.5 V cell gives its stack budget (load drop, data pair, clock device,
  tail) at typical and at slow-cold (vcc 1.425 V, −40 °C, Vbe ≈ 1.0 V).

## Bias currents (DR-5)
The bias cell sources every reference current into the destination cell, which sinks it in a
diode-connected device to `vss` and mirrors it. Nominal values at typical:

| port (bias) | port (cell) | reference | use in the cell |
|---|---|---|---|
| ivco | vco_core itail | 100 uA, from vcc | tail 1.2 to 5.7 mA (×12 to ×57, tail code 0 to 15); see Oscillator for the start-up gain |
| ibuf | outbuf ibias | 100 uA, from vcc | tail 5 mA (×50) |
| idiv0 | cml_div2 ibias (stage 1, 16 GHz) | 150 uA, from vcc | ×20 in the cell: 3 mA |
| idiv1 | cml_div2 ibias (stage 2) | 100 uA, from vcc | 2 mA |
| idiv2 | cml_div2 ibias (stage 3) | 75 uA, from vcc | 1.5 mA |
| idiv3 | cml_div2 ibias (stage 4) | 75 uA, from vcc | 1.5 mA |
| icml | cml2cmos ibias | 50 uA, from vcc | 1 GHz CML to CMOS |
| iref_cp | cp iref | 30 uA, from vdd, = a vdd fraction over an rppd matched to R1 | Icp = (1 + icp[2:0]) × 60 uA; 240 uA at icp = 3 |

## Bias cell (bias)
The bias cell makes every reference current of the IP, the pump's reference iref_cp, the hold
level vmid and the varactor's gate bias vvar from one ΔVBE core.

| port | direction | domain | connection |
|---|---|---|---|
| en | in | vdd | bias_en from the logic, high runs the cell |
| iref_cp | out | vdd | 30 uA into the pump's NMOS diode |
| ivco, idiv0 to idiv3, ibuf, icml | out | vcc | reference currents (table above) |
| vmid | out | vdd | hold level of vtune, vdd/2, to the pump |
| vvar | out | vcc | the varactor's gate bias, vmid plus one VGS |
| vdd, vcc, vss | supply | | |

### Core, outputs and start-up
The core is a self-biased ΔVBE beta multiplier. Q1 (one emitter) and Q2 (eight emitters in
parallel) carry equal currents, set by the PMOS mirror P1:P2 = 1:1, so
I = (kT/q) ln 8 / Rc = 25 uA. Rc is 85 % rsil (+3100 ppm/K, close to 1/T) and 15 % rppd
(+170 ppm/K). The rsil part cancels most of kT/q, so the tails move by about ±8 % over process
and −40 to 105 °C instead of the ±25 % of a pure PTAT current. The mix balances the temperature
slope against the sheet spread at the slow and fast corners. The gm of an HBT tail then moves
nearly as 1/T, which the tails' budgets allow.

Every vcc output is a number of units of P2 (sg13_lv_pmos, W = 12 um, L = 1 um, 25 uA) on the
gate line pg: four each for ivco and ibuf, six for idiv0, four for idiv1, three each for idiv2
and idiv3, two for icml and two for the vvar replica. A 4 pF capacitor from pg to vcc filters
the line below about 20 MHz against the tails' noise.

The start-up senses a copy of the core current. Q3 carries Q1's 25 uA into the vdd domain's
PMOS diode Pb, Pt passes a fifth of it into Nt, and Ns mirrors Nt against the weak pull-up Psu.
Below about 2 uA of core current, s is high and Nsu pulls pg down through the cascode Ncs, so
the core leaves its zero state when en rises. An earlier start-up that sensed VBE did not
(doc/failures.md).

With en low the emitter foot Nf opens, no current flows in the core, pg rises to vcc and every
vcc output stops. en low also holds the start-up off, pulls the vdd-domain gate lines to their
off rails (iref_cp off) and opens the foot of the reference string. vmid and vvar then float.
The foot is two devices in series, because a single one leaked enough at fast-hot to keep the
core weakly running (doc/failures.md).

### Pump reference
iref_cp = (vdd/2) / Rref. A string of four equal rppd units from vdd makes vrm = vdd/2, and
the amplifier Ai with Pm1 forces vrm across Rref (rppd, 20 kΩ, 2 um wide like the filter's R1).
Pm2 copies Pm1 into the pump's NMOS diode. At icp = 3 the pump's current is 8 iref_cp, so
Icp R1 = 4 vdd (R1/Rref) tracks vdd only (±5 % over the supply corners), because the rppd
sheet, its temperature coefficient and the mobility cancel in R1/Rref (DR-5).

Ai has a PMOS input pair from vcc in its own well. Its inputs at 0.57 to 0.63 V leave a PMOS
tail 0.3 V at vcc = 1.425 V and −40 °C, where an NMOS pair would leave its tail none
(doc/failures.md). Its load is an NMOS mirror, and 2 pF at its output sets the dominant pole
of the Rref loop.

### vmid and vvar
vmid = vrm = vdd/2, buffered by the amplifier Am (built as Ai) and the sink Nout, with 4 pF of
Miller compensation. Am's NMOS load runs at the density of Nout, so its output rests where Nout
needs it and the buffer has no systematic offset. Nout sinks the replica's 50 uA and the
pull-up Pup's 50 uA, so vmid can take the 54 pF filter capacitor and a few uA either way during
hold (DR-8).

vvar = vmid + VGS of Nrep, one diode-connected sg13_lv_nmos (W = 2.5 um, L = 0.25 um as in the
varactor) fed 50 uA from vcc, which is 20 uA/um. At that density the varactor's C-V steps sit
about vmid (see Varactor, DR-6).

### Voltage limits
In operation every vcc PMOS has its source at vcc and its drain at the destination's diode
(one Vbe of 0.75 to 1.0 V in vco_core, one VGS in the CML cells), at pg (0.9 to 1.0 V), at vvar
(0.95 to 1.17 V) or at an amplifier tail (about 1.1 V). The amplifiers' input pairs sit in
their own wells at their tails. Only two devices join vcc to the rest. Ncs has its gate at vdd,
which keeps Nsu's drain below vdd − Vth and its own drain-gate voltage below 0.4 V. Q3 (npn)
carries the core current into the vdd domain. Everything else stays within vdd. The cell's
operating points at tt, slow and fast, at −40 and 105 °C (schematic), gave 1.26 V at most
between two terminals, at the fast corner. No bench prints this figure.

With en low the inner nodes float, and Prep, Ncs, Pmt and Nrep see up to 1.52 V between two
terminals at fast-hot. An off-state clamp of vvar and pg is not designed yet.

### Results
| figure | tt |
|---|---|
| ivco, ibuf, idiv0, idiv1, idiv2, idiv3, icml (uA) | 100.2, 100.2, 150.2, 100.2, 75.2, 75.2, 50.2 |
| iref_cp_ua | 30.04 |
| vmid_v | 0.598 |
| vvar_v (vrep_gs_v above vmid) | 1.184 (0.585) |
| vvar_load_shift_mv, under the varactor's 2 uA | 4.3 |
| vmid_load_shift_mv, under ±5 uA | 0.30 |
| startup_ns, after en rises | 304 |
| ioff_max_na, the largest output current with en low | 2.0 |
| bias_mw, the cell's own power | 0.30 |
| icp_ref_times_r1_v, with the bench's R1 of 10.5 kΩ | 2.51 |

*Bias bench, schematic, `signoff sim` of benches/bias.sp at tt on the circuit of commit
3bd9630.*

The bench's R1 is the planned 10.5 kΩ, so with the built 11.0 kΩ of the filter Icp R1 is about
5 % higher than it prints.

## Oscillator (coil, vco_core)
The coil is a pi model of a centre-tapped turn on TopMetal2 (the kit has no inductor model),
with 0.40 nH differential and Q = 10 at 16 GHz at 27 °C. Its winding loss follows the metal's
sheet-resistance temperature coefficient, TC1RSTM2 = 3800 ppm/K about 27 °C (SG13G2 Process
Specification Rev. 1.2, section 2.13, Resistances, Line Width Deltas, Temperature
Coefficients). The kit's corner libraries leave metal resistance at its typical value, so the
coil has no process corner, although the same table allows 7.5 to 14.5 mΩ/sq for TopMetal2.

| port | connection |
|---|---|
| p, n | the tank (tp, tn) |
| ct | centre tap, to vcc |

Each half winding is 129.3 pH with 1.80 Ω of series loss, and the halves are coupled by
k = 0.5, which gives 2 × 129.3 pH × 1.5 = 0.39 nH and 0.40 nH with the capacitances. The second
half is written from the centre-tap side, so that the differential mode adds the mutual
inductance (doc/failures.md). The oxide and substrate network returns to ct, the tank's AC
ground in operation (vcc is bypassed to vss), so the cell has no vss port.

| corner | coil Q at 16 GHz | coil Q at 14 GHz |
|---|---|---|
| slow, 105 °C | 7.79 | 6.97 |
| tt, 27 °C | 10.01 | 8.98 |
| fast, −40 °C | 13.23 | 11.95 |

*Coil bench, schematic, `signoff sim signoff/herzlock.toml coil --corner C`.*

The vco level holds the coil, the core, the bank, the varactor and xcfix, with the tank bus's
wire. Loads go on tp and tn.

| port | connection |
|---|---|
| tp, tn | the tank, differential, at a common mode of vcc through the coil's centre tap |
| vtune | tuning voltage, window 0.30 to 0.90 V, frequency rises with vtune (DR-1) |
| vvar | the varactor's gate bias from the bias cell (vmid plus a replica VGS), at most 2 uA |
| b0 to b5 | band code, 1.2 V CMOS, a 1 adds capacitance and lowers the frequency |
| itail | 100 uA sourced by the bias cell; the core's tail is 12 to 57 times it |
| hold | 1.2 V logic, high closes the tail filter's fast-start switch (from bias_en until calibration ends) |
| t0 to t3 | tail code, 1.2 V logic (t0 the LSB), 15 at start-up, trimmed by the amplitude step |
| en, amp_hi | the peak detector's enable and output (peakdet, not placed yet; unconnected inside) |
| vcc, vdd, vss | 1.5 V for the coil's tap and the core, 1.2 V for the bank's drivers |

The core's collectors sit on the tank. Each base is AC-coupled from the opposite collector and
biased at vb below vcc, so that the collector-base junction forward-biases only near the
swing's peak (vco_vbc_max_v). At rest, vb is 1.31 V at typical and 1.27 V at slow, -40 °C, the
pair's Vbe 0.84 and 0.91 V, and the emitters 0.47 and 0.36 V (floor 0.3 V; vco_core bench's
vco_vb_v and vco_emitter_v). In oscillation the emitters ride up with the higher base, and
vco_emitter_min_v is the lowest point.

The tail mirrors itail through an 8 kHz filter (DR-28), ×12 to ×57 by the tail code. The
reference xqr and every tail transistor are degenerated by 50 mV (xrer, and one xrer unit an
emitter in xret to xret3). A PMOS source follower xpr drives the reference's
base from itail, and its 57-times copy xpt drives the tail's base from the filtered node gf
(xrf, 1 MΩ rhigh, and xcf, 20 pF), so the filter carries no base current and the followers'
offsets match at equal density. The itail node then sits near 0.45 V, so the bias cell's PMOS
output keeps its headroom at slow, −40 °C. xsw shorts xrf while hold is high, so the tail
starts within the sequencer's settle (DR-37), and opens when calibration ends.

The tail is a current DAC after the filter, so that a code change does not wait for it (DR-37).
A fixed part xqt of 12 emitters runs always, and four binary segments xqt0 to xqt3 of 3, 6, 12
and 24 emitters share the filtered base vbt, each with its own degeneration and an NMOS switch
(xst0 to xst3, 30 um a unit) between its degeneration and vss, gated straight from its bit.
Code 15 (57 units) gives the start-up loop gain at slow, 105 °C, code 63. The fixed part sets
the smallest swing at the 16 GHz code at fast, −40 °C, which the trim must reach below the peak
detector's trip. The switch adds 28 Ω a unit at slow, 105 °C, 6 % of a unit's degeneration, so
a segment's unit carries 0.94 (slow) to 0.97 (fast) of a fixed unit's current. xpt and xrut
are scaled to 57 units, so that the follower's density matches xpr's at the start-up code,
where the tail's base current is largest; at code 0 vbt sits 3.7 mV higher at slow.

| tail code | 0 | 1 | 7 | 8 | 15 |
|---|---|---|---|---|---|
| units | 12 | 15 | 33 | 36 | 57 |
| tail current at slow (mA) | 1.172 | 1.453 | 3.104 | 3.374 | 5.219 |
| tail current at tt (mA) | 1.240 | 1.541 | 3.332 | 3.629 | 5.688 |
| tail current at fast (mA) | 1.329 | 1.652 | 3.588 | 3.911 | 6.160 |

*Operating points of the tail_start bench's circuit (collectors on vcc, bias_en high) at each
code, schematic, on 1050b1e's cells.* The current rises by 0.26 to 0.28 mA a code at slow and by 0.32 mA at fast.
At code 0 the core starts with a loop gain of 1.11 at slow, 105 °C, code 63, and at fast,
−40 °C, code 44 (16.06 GHz at vtune 0.60 V) it swings 0.45 V differential peak, against 0.68 V
at code 2 (vco_core bench's deck, schematic with the drawn bank extracted, run to 12 ns, the
swing over 10.5 to 12 ns). A code step of 15 to 7, with the bits through 2 kΩ and 100 ps
edges, settles within 2 % in 4.3 ns at slow and 3.9 ns at fast, mostly t3's gate (1.3 pF) on
its 2 kΩ driver.

| figure | slow | tt | fast |
|---|---|---|---|
| tail_start_us, bias_en to 98 % of the tail current, code 15 | 0.52 | 0.34 | 0.21 |
| tail_ma, code 15 | 5.22 | 5.69 | 6.16 |
| tail_hold_step_pct, the tail's step as the switch opens | −0.26 | −0.38 | −0.52 |
| tail_noise_1mhz_na, the tail's collector current noise at 1 MHz (nA/√Hz), code 15 | 0.180 | 0.181 | 0.179 |
| tail_step_settle_ns, code 15 to 7, within 2 % | 4.3 | 4.1 | 3.9 |

*tail_start bench, schematic, `signoff sim` at each corner on 1050b1e's cells. The first cut's
tail carried 1.84 nA/√Hz at slow and 3.16 at fast, and the ×36 tail without the DAC 0.143 and
0.136 (a .noise of the same circuit, not committed, and the bench on 579cb0a's cells).*

The core's bench runs the vco level at code 63 and vtune = 0.30 V, with itail, vvar and the
loads' currents from the bias cell, and hold high (the switch closed, as at start-up). With the
first cut's core (×36 tail, 200 fF coupling) it printed the following.

| corner | startup_gain | itail (uA) | core current (mA) | core power (mW) | swing (V, diff. peak) | Vbc max (V) | f (GHz) |
|---|---|---|---|---|---|---|---|
| slow, 105 °C | 2.36 | 92.6 | 3.13 | 4.46 | 0.40 | 0.11 | 13.98 |
| tt, 27 °C | 4.53 | 100.2 | 3.68 | 5.52 | 0.73 | 0.46 | 14.72 |
| fast, −40 °C | 8.62 | 108.3 | 4.40 | 6.93 | 1.23 | 0.85 | 15.32 |

*vco_core bench, schematic, `signoff sim signoff/herzlock.toml vco_core --corner C`.*

With the quiet tail (579cb0a) the same bench gives a start-up gain of 2.63 at slow (3.70 mA,
5.28 mW), 8.91 at fast and 5.35 at slow, −40 °C, where the tail keeps 0.32 V. The first cut's
mirror gave ×31 at slow, the new one ×36.0 at every corner, so the tail's current rose by 16 %
at slow and 5 % at fast.

With the tail DAC the bench runs at tail code 15 (its parameter tcode), the start-up code.

| corner | startup_gain | core current (mA) | core power (mW) | swing (V, diff. peak) | Vbc max (V) | emitters at rest (V) | f (GHz) |
|---|---|---|---|---|---|---|---|
| slow, 105 °C | 3.35 | 5.64 | 8.03 | 0.80 | 0.40 | 0.323 | 13.89 |
| slow, −40 °C | 6.60 | 5.05 | 7.19 | 1.16 | 0.82 | 0.340 | 13.94 |
| tt, 27 °C | 6.00 | 6.16 | 9.23 | 1.18 | 0.77 | 0.428 | 14.48 |
| fast, −40 °C | 11.07 | 6.65 | 10.48 | 1.51 | 0.93 | 0.486 | 14.91 |

*vco_core bench, schematic with the drawn bank extracted, `signoff sim signoff/herzlock.toml
vco_core --corner C` on 1050b1e's cells, before the peak detector joined the level; slow, −40 °C is
the same deck with `.temp -40`. With the detector the CI run of 194dec2 reads 3.33 at slow.* At code 15 the pair's
collector-base junctions forward-bias by 0.77 to 0.93 V except at slow, 105 °C, so the pair
saturates there, as a start-up code may. The trim then lowers the tail at the searched band
code. The emitters sit 74 mV lower at slow, 105 °C than with the ×36
tail (0.397 V), since the pair's base current through xrb1 and xrb2 and its Vbe both rise.

Before the DAC the start-up gain at slow was below the 3 that DR-7 asks for. Two
things took it from the earlier 3.04: the coil's loss at 105 °C and the bias cell's tail
reference, 7 % low at slow (and 19 % low at slow, −40 °C: 81.5 uA). The tail's power at
typical is over its 4.5 mW budget already. A tail or coupling large enough for a gain of 3 at
slow drives the pair into saturation at −40 °C, where the coil's Q is 13. The frequency of a
frozen code then falls at −40 °C, and its drift from −40 to 105 °C goes from −61 to +286 MHz at
fast (×45 tail, 0.73 pF coupling, code 52). The coil's temperature coefficient alone moves that
drift at slow from −99 to −154 MHz (code 30). Both come from the vco_core bench's deck run at
vtune = 0.60 V at −40 and 105 °C (schematic, frequency over 2.5 to 4.2 ns, or over 18 to 19 ns
where the core settles slowly).

## Peak detector (peakdet)

peakdet tells the logic whether the tank's differential swing is above about 0.5 V peak
(amp_hi, a 1.2 V logic level). The logic trims the tail's code down until amp_hi falls and
keeps one code above, so that the pair stays out of saturation (DR-34, DR-36).

- Two npn13G2 followers on tp and tn charge a 0.1 pF hold node (pk) to the higher side's peak
  less one VBE. A 5 uA copy of a PTAT core bleeds pk through Rh (32 kohm rppd and 17 kohm
  rhigh), so the comparator's input ps sits I Rh, about 0.26 V, below pk.
- A replica follower with its base on vcc runs at 8 times the followers' current density, so
  pk less the replica follows the swing a side to within a few mV over temperature.
- The trip is about delta-VBE Rh / Rc (Rc 4.2 kohm rsil and 1.0 kohm rppd), about 10.7 mV a
  kohm of Rh; both Rh pieces scale together to keep the corners and temperatures balanced.
- The comparator has three stages of modest gain and two inverters, the last the size of
  sg13g2_inv_1. A 5 uA leg into the replica while amp_hi is high gives kT/q ln 1.25 of
  hysteresis (2 to 4 %).
- en low holds amp_hi low and the core off; a bleed of 3 to 9 uA keeps ps, xn1's gate, below
  1.32 V with the tank running.

The bench (benches/peakdet.sp) drives tp and tn with a 16 GHz sine through 150 ohm a side and
finds each trip by six halvings of fixed-swing runs (1.9 mV). `signoff sim signoff/herzlock.toml
peakdet --corner C` on f12b137's cell, schematic:

| figure | tt | slow | fast |
|---|---|---|---|
| falling trip, V (differential peak) | 0.509 | 0.498 | 0.492 |
| rising trip, V | 0.522 | 0.517 | 0.502 |
| hysteresis, % | 2.6 | 3.8 | 1.9 |
| supply, uA (amp_hi high) | 92 | 86 | 101 |
| settling after a 10 % swing step, falling / rising, ns | 4.0 / 3.2 | 4.9 / 3.9 | 3.2 / 2.7 |
| load on each tank side, fF (2 fF of wire included) | 6.5 | 7.0 | 5.9 |

At the temperature ends (same bench, `--at temp=-40,105`) the falling trip is 0.503 / 0.502 V
at tt, 0.507 / 0.498 V at slow and 0.492 / 0.505 V at fast (-40 / 105 C); at 14.5 and 19 GHz
(tt) it is 0.509 and 0.511 V. Mismatch has not been run.

## Capacitor bank (capbank)
The bank is a 6-bit binary switched-capacitor bank across the oscillator's tank.

| port | direction | connection |
|---|---|---|
| tp, tn | inout | the tank |
| b0 to b5 | in | band code, 1.2 V CMOS, 1 = bit on = capacitance added = f lower |
| vdd, vss | supply | 1.2 V for the drivers and the bias |

A unit cell is a capacitor Cu from tp to node a, an sg13_lv_nmos switch from a to b, and Cu
from b to tn. Bit k is 2^k unit cells in parallel (m = 2^k on each device of the subcircuit
capbank_bit) with one driver and one bias network a bit. The bit drives two local inverters:
nb (the inverted bit) feeds the bias, and g (the bit again) the switches' gates.
- Bit on: the gate is at vdd and a and b are pulled to vss, so the switch is on and Cu/2 lies
  across the tank.
- Bit off: the gate is at vss and a and b are pulled to 0.75 vdd = 0.9 V by an rppd divider from
  nb. The off junctions then stay reverse-biased by 0.9 V less the coupled swing (about
  0.15 V in lock), which also lowers their capacitance. In lock an off switch sees at most
  1.09 V, and the largest pair in the bank is an on switch's gate at vdd. The start-up tail
  code at band 0 swings the tank harder (0.34 to 0.51 V coupled), and there the off switches
  pass 1.32 V at tt and fast (figures and run under Supplies and parameters).

a and b each return through one rppd to the bit's bias node nbias. Since a and b swing in
antiphase, nbias is a differential AC ground and the divider below it loads nothing.
The off level reaches nbias through a filter (xrf, one to three pieces of 16 kΩ, and xcf,
0.36 pF drawn over the bit's resistors), so that vdd at 125 MHz reaches a and b 27 (bit 0) to
38 dB (bit 5) down at slow (DR-30). An nmos (xnf) pulls nbias to vss with the gate line, so an
on bit never waits for the filter, and a follower (xsf) lifts nbias to about 0.4 V within 5 ns
as the bit turns off and then cuts off. Band 23 to 24 settles within 1 MHz in 66 ns and bit 5
turning off in 185 ns at slow, inside the search's 256 ns idle (DR-38; bank_settle deck,
extracted bank, 3fd7fda's cells). That
per-bit resistor (1.3 fF to substrate) is a fixed load that the small bits feel more than the
large ones. The small bits therefore get slightly larger Cu, trimmed so that the capacitance
step per unit rises slowly from bit 0 to bit 5 (by 2 % in all), and every step, carries
included, is then at least one LSB. The step in frequency goes as f^3, so the smallest one lies
at the bottom of the range.

The switch is sized for Q rather than for its on/off ratio. Its extra off capacitance replaces
fixed capacitance that the tank would need anyway.

| figure | tt |
|---|---|
| cb_dc_b0_ff, the LSB step (differential) | 1.81 fF |
| cb_step_min_lsb, the smallest step with carries | 1 |
| cb_bit_err_max_pct, the worst bit against binary | 5.98 % |
| cb_dc_total_ff, switched capacitance | 120.3 fF |
| cb_c_off_ff, cb_c_on_ff, the bank all off and all on | 92.8 fF, 213.1 fF |
| cb_q_off, cb_q_on, at 16 GHz | 99.3, 33.8 |
| cb_unit_ratio, a unit's on/off ratio | 2.00 |

*Capbank bench, schematic, `signoff sim` of benches/capbank.sp at tt on the circuit of commit
3bd9630.*

## Tuning voltages (DR-1, DR-4, DR-6)
- `vmid`: the hold level of vtune, ≈ 0.60 V, the middle of the window 0.30 to 0.90 V.
- `vvar`: the varactor's gate bias, vmid plus the VGS of one diode-connected sg13_lv_nmos
  replica at the varactor's length (0.25 um) and 20 uA/um, about vmid + 0.58 V at typical. The
  varactor's staggered C-V steps then sit about vtune ≈ vmid at every corner and temperature.
  The varactor may draw at most 2 uA from vvar, and the bias cell holds vvar within 5 mV under
  that load.

## Varactor (varactor)
The varactor is a MOS varactor linearised by staggered gate bias.

| port | direction | connection |
|---|---|---|
| tp, tn | inout | the tank |
| vtune | in | the filter's output |
| vvar | in | gate bias from the bias cell |
| vss | supply | bulk |

It has four sections. In each, an sg13_lv_nmos (rfmode=1, L = 0.25 um like the bias cell's
replica) on each tank side has its gate AC-coupled to the tank through cap_cmim and biased
through rppd from one of four levels, with its source and drain on vtune and its bulk at vss.
Raising vtune lowers every gate's VGS, so the capacitance falls and f rises (Kvco > 0, DR-1).

The levels are vvar and 0.88, 0.76 and 0.64 vvar from one rppd divider of 600 kΩ, which keeps
its current under the 2 uA allowed from vvar. With vvar about 0.58 V above vmid, the four C-V
steps sit at vtune of about 0.75, 0.6, 0.45 and 0.3 V, and the tank's swing on the gates (about
±0.35 V) smears them into one slope over the window (DR-4). The end sections are the larger
(5, 1, 2 and 2 fingers from the top level down) to lift the gain at the window's ends. The
section at 0.88 vvar is the smallest, because the other steps overlap near vmid and the gain
would otherwise peak there.

The gates of a section swing in antiphase, so each level node is a differential AC ground.
For a vtune step, which moves every gate the same way, the taps and vvar carry kit MIM
decoupling (0.25, 0.5, 0.5 and 4 pF), so that each gate recovers through its own 20 kΩ alone
(DR-33): a 25 mV step at slow then leaves 6.4 % of its frequency change to come after 1 ns, with
a time constant of about 2.2 ns, against 7.7 % and 3.7 ns before (vtune_step deck, bank
schematic).
Each section device is m parallel copies of one 1 um finger, because the rf model carries a
fixed gate contact resistance per device, which m divides (doc/failures.md). A finger gives
5 fF inverted and 1.7 fF depleted, and its coupling capacitor is three times the inverted
value, so that a section keeps 0.75 of its capacitance swing.

| figure | tt |
|---|---|
| var_c_0v3_ff, var_c_0v6_ff, var_c_0v9_ff, at vtune 0.3, 0.6, 0.9 V | 19.7, 15.2, 10.5 fF |
| var_dc_window_ff, the span over the window | 9.25 fF |
| var_q_min_window, at 16 GHz | 6.8 |
| var_slope_peak_over_mean, small signal | 1.87 |
| var_ivvar_ua, drawn from vvar | 1.96 |

*Varactor bench, schematic, `signoff sim` of benches/varactor.sp at tt on the circuit of commit
3bd9630.* The bench makes vvar with its own replica (1.17 V), and its figures are small-signal,
so the gain and its flatness in the oscillator come from the vco bench (Loop numbers).

## Output buffer (outbuf)
The output buffer takes the tank to the serializer's clock input as CML.

| port | direction | connection |
|---|---|---|
| ip, in | in | the tank (tp, tn) |
| op, on | out | CML to the serializer's clock input, 50 fF a side |
| ibias | in | ibuf, 100 uA from the bias cell |
| vcc, vss | supply | |

It is one npn13G2 differential pair (Nx = 4) with rppd loads to vcc and an sg13_lv_nmos tail of
5 mA, 50 times the reference sunk in xmref. The inputs come from the tank, whose common mode is
about vcc and whose swing is about ±0.3 to ±0.5 V a side. They are AC-coupled through cap_cmim
and biased through rppd from nbo, which is the Vbe of a replica npn13G2 (xqr) plus 0.3 V across
an rppd (xrm). The pair's emitters therefore sit about 0.25 V above vss at the crossing at every
corner, and the pair's level never depends on the tank's common mode. The coupling capacitor
against the base's capacitance passes about 0.45 of the tank's swing. The pair needs only
±0.1 V to switch fully, and the bases stay low enough that Vbc of the on device stays under
+0.4 V.

The circuit is symmetric, so the duty cycle at the differential crossing is 50 % up to
mismatch. The pair is switched hard (the input is ten times the 4 kT/q it needs), which makes
the crossing insensitive to the pair's offset. The tail is at L = 0.13 um, because an earlier
L = 0.25 um tail's drain capacitance drew surges from the emitters' 32 GHz ripple
(doc/failures.md).

Stack budget with the 5 mA tail (Vbe of npn13G2 Nx = 4 at 2.5 mA from doc/sizing.md):

| | typical (1.5 V, 27 °C) | slow-cold (1.425 V, −40 °C) |
|---|---|---|
| load drop I R | 0.33 V | 0.35 V (rppd wcs) |
| pair Vce, on side | 0.50 V | 0.40 V |
| base level nbo | 1.13 V | 1.20 V |
| tail Vds at the crossing | 0.26 V | 0.25 V |

Vbc of the on device is nbo + base swing − (vcc − I R), +0.2 V at typical and +0.35 V at
slow-cold.

| figure | tt |
|---|---|
| duty_pct | 50.0 |
| swing_mv, differential, peak to peak | 824 |
| outbuf_mw, from vcc | 7.93 |
| vbc_max_mv | 180 |
| vds_tail_min_mv | 220 |

*Outbuf bench, schematic, `signoff sim` of benches/outbuf.sp at tt on the circuit of commit
3bd9630.* The 100 uA reference adds 0.15 mW from vcc in the bias cell.

## Divider (divider level, cml_div2, cml2cmos, tspc_div2)
The divider level (levels/divider.sp) takes the tank's 16 GHz down to fb = f/32 = 500 MHz and
cnt_clk = f/128 = 125 MHz (DR-9). Four cml_div2 halve it to 8, 4, 2 and 1 GHz, each AC-coupled
inside to the one before (DR-2), with references idiv0 to idiv3 of 150, 100, 75 and 75 uA.
cml2cmos turns the 1 GHz CML into a 1.2 V CMOS clock, one tspc_div2 gives fb, and two more on fb
give cnt_clk. fbb and the unused complements carry only their own wire.

| port | direction | connection |
|---|---|---|
| ip, in | in | the tank (tp, tn) |
| fb | out | 500 MHz, to the detector |
| cnt_clk | out | f/128, to the logic's counter |
| rstb | in | TSPC reset, active low |
| idiv0 to idiv3 | in | the four stages' references from the bias cell |
| icml | in | cml2cmos's reference |
| vcc, vdd, vss | supply | |

The level includes no cells, since signoff's netlist supplies cml_div2, cml2cmos and
tspc_div2. Its wire loads are estimates of the routes between the cells, each side of a
differential pair alike, until the level is drawn.

| figure | tt |
|---|---|
| fb_mhz, cnt_clk_mhz | 500.06, 124.99 |
| divider_mw, the level's vcc and vdd | 13.2 |
| sK_vce_min, stages 1 to 4 (V) | 0.112, 0.385, 0.497, 0.515 |
| sK_vbc_max, stages 1 to 4 (V) | 0.373, 0.271, 0.221, 0.225 |
| sK_clk_vbc_max, stages 1 to 4 (V) | 0.353, 0.174, 0.115, 0.093 |
| sK_tail_vds_min, stages 1 to 4 (V) | 0.542, 0.624, 0.646, 0.644 |

*Divider bench, schematic, `signoff sim signoff/herzlock.toml divider --corner tt` on the
circuit of commit 3bd9630.*

### CML divide-by-2 (cml_div2)
| port | direction | connection |
|---|---|---|
| ip, in | in | clock, CML, AC-coupled inside |
| op, on | out | the slave's collectors |
| ibias | in | idiv0 to idiv3 from the bias cell |
| vcc, vss | supply | |

The cell is an HBT master-slave divide-by-2 in current-mode logic on one HBT level. Two D
latches sit in a ring, with the slave's output fed back inverted to the master's input. Each
latch has an npn13G2 data pair and an npn13G2 cross-coupled hold pair on rppd loads to vcc,
each pair with its own sg13_lv_nmos tail. The clock does not sit under the pairs. It drives two
npn13G2 stealers per latch, collectors at vcc and emitters on the pairs' common emitters. A
stealer whose base rises above vcc takes its pair's whole tail current into vcc and turns the
pair off, and below vcc the stealer is off. vcc is the level of the pair's higher base, since one output of
a latch is always at vcc. The master tracks while ip is high and the slave while in is high.
op and on are the slave's collectors, with a common mode of vcc − I R/2 and no followers.

We use one level because two HBT levels do not fit at slow-cold. The data pair's emitters sit
one Vbe under vcc (1.425 − 0.95 = 0.47 V), and an HBT clock pair there would need its emitters
at −0.15 V. A MOS clock pair fits, but it needs ±0.15 V at its gates to steer the current, and
the chain stopped at stage 2 with one (doc/failures.md). An HBT stealer steers with ±0.1 V
(3 kT/q at 105 °C for 95 %), and its tail has 0.45 V.

The clock inputs are AC-coupled (cap_cmim) to the stealers' bases and biased through rppd from
vcc, which is the level the stealers must cross. The higher base of each pair is at vcc, because
the load of the off side carries no current. The stealers therefore switch at vcc ± a few kT/q
at every corner and temperature, whatever the previous stage's common mode (DR-2). Vbe cancels
between stealer and pair, and nothing here depends on its value.

ibias is sunk in xmref and mirrored ×5 into each of the four tails, ×20 in the cell, which
gives 3.0, 2.0, 1.5 and 1.5 mA for stages 1 to 4. Each pair conducts half the time, so stage 1's
0.75 mA a tail gives a swing of 0.45 V on 600 Ω. One cell serves every stage, and the swing
scales with the stage's current: 0.45, 0.3, 0.22 and 0.22 V single-ended. Stage 4 needs ±0.1 V
at its stealers at 105 °C. With 450 Ω loads, stage 3's ±0.08 V let stage 4 pass its clock
through at 105 °C (fb = f/16, doc/failures.md).

Stack budget at stage 1 (0.75 mA a tail, with the Vbe of npn13G2 Nx = 1 from doc/sizing.md,
which shifts by about −1.3 mV/K):

| | typical (1.5 V, 27 °C) | slow-cold (1.425 V, −40 °C) |
|---|---|---|
| load drop I R | 0.45 V | 0.47 V (rppd wcs) |
| pair Vce, on side | Vbe − I R = 0.41 V | 0.94 − 0.47 = 0.47 V |
| stealer Vce (collector at vcc) | Vbe = 0.86 V | Vbe = 0.94 V |
| tail Vds | 1.5 − 0.86 = 0.64 V | 1.425 − 0.94 = 0.48 V |

There is no clock pair in the stack. The on-side pair device has its base at vcc and its
collector at vcc − I R, so Vbc = +I R, which is 0.45 V at stage 1 and 0.22 V at stages 3 and 4.
That is soft saturation, which the divider bench's operating points and stage 1's range at
105 °C show the cell tolerates. The Vbc of a stealer is its base swing above vcc, +0.4 V at
most with the tank's ±0.5 V.

| figure | tt |
|---|---|
| f_low_ghz to f_high_ghz, dividing at 0.3 V a side | 12 to 20 GHz |
| range_low_ghz to range_high_ghz, coarse grid | 4 to 32 GHz |
| fso_ghz, self-oscillation referred to the input | 19.3 GHz |
| sens_mv_f8, _f12, _f16, _f20, _f24, least input a side | 70, 50, 20, 10, 50 mV |
| div1_mw, stage 1 at 16 GHz | 4.63 mW |
| swing_mv, stage 1's differential output, peak to peak | 743 mV |
| vds_tail_min | 0.549 V |

*cml_div2 bench, schematic, `signoff sim` of benches/cml_div2.sp at tt on the circuit of
commit 3bd9630.* The 150 uA reference of stage 1 adds 0.23 mW from vcc in the bias cell.

### CML to CMOS (cml2cmos)
| port | direction | connection |
|---|---|---|
| ip, in | in | stage 4's op, on |
| out | out | 1.2 V CMOS clock, to the first tspc_div2 |
| ibias | in | icml, 50 uA from the bias cell |
| vcc | supply | brings only the input (no device connects to it) |
| vdd, vss | supply | |

The CML input (stage 4 of the divider, ±0.11 V a side around vcc − 0.11 V) is AC-coupled through
cap_cmim to an sg13_lv_nmos differential pair in the vdd domain, so no 1.5 V level reaches a
1.2 V device. The gates are biased through rppd from nbc, which is the VGS of a replica of one
pair device at the pair's density (xmpr, fed from vdd through xrb) plus 0.22 V across an rppd
(xrm) for the tail's headroom.

Stage A, with rppd loads and a gain of 3.8, lifts ±0.09 V at the gates to ±0.3 V, enough to
switch stage B fully. Stage B, loaded by an sg13_lv_pmos mirror, turns the signal single-ended
at node a, which rises on xm4's 200 uA and falls on xm10's 200 uA, the same slope both ways. a is
AC-coupled to the first of two inverters, whose input a replica inverter (input tied to output)
holds at its own switching point through rppd, so that it switches where a crosses its mean.
The two inverters square a and drive the TSPC divider's clock input. out is in phase with ip.

The duty cycle shaped the cell (doc/failures.md). One mirror-loaded pair alone gave 67 %,
because ±0.055 V at its gates steered only part of the tail, so a moved slowly and
asymmetrically through the inverter's switching point. With stage A in front, a swung 0.3 to
1.2 V, but its middle and the inverter's switching point (0.5 V) still differed by 0.25 V, which
gave 64 %. The inverter therefore sees a through a capacitor, centred on its own switching point
by the replica.

Headroom at slow (vdd 1.14 V): stage A has 0.3 V of load drop, 0.35 V of pair Vds and 0.22 V of
tail Vds, and stage B a mirror Vsg of 0.6 V, 0.2 V of pair Vds and 0.25 V of tail Vds. ibias is
sunk in xmref and mirrored ×4 into each tail. From vdd the cell draws 0.4 mA of tails, 20 uA for
the gate replica and 25 uA for the replica inverter, plus the inverters' switching at 1 GHz. The
50 uA reference adds 75 uW from vcc in the bias cell.

| figure | tt |
|---|---|
| duty_pct | 52.7 |
| cml2cmos_mw, from vdd | 0.53 |
| out_low_mv, out_high_mv | −26, 1232 |
| ftspc_mhz, the TSPC load's output | 499.9 |

*cml2cmos bench, schematic, `signoff sim` of benches/cml2cmos.sp at tt on the circuit of
commit 3bd9630.*

### TSPC divide-by-2 (tspc_div2)
| port | direction | connection |
|---|---|---|
| clk | in | 1.2 V CMOS clock |
| q | out | the divided clock, to the next stage's clk or the detector |
| qb | out | q inverted, a light output |
| rstb | in | reset, active low |
| vdd, vss | supply | |

The cell is a Yuan-Svensson TSPC flip-flop on the rising edge, whose inverted output x is fed
back to its input, so that x toggles on every rising clk edge. Stage 1 makes n1 = not x while clk
is low. Stage 2 precharges n2 high while clk is low and samples x into it while clk is high.
Stage 3 makes x = not n2 while clk is high.

rstb low turns on xmrp, which holds x high, and opens xmrn in series with stage 3's pull-down,
so nothing fights xmrp. x high gives q = 0 and qb = 1 with the clock running or stopped, and the
first rising edge after rstb rises sets q = 1. q = not x through one inverter and qb = not q,
so qb lags q by one inverter (about 15 ps). The divider's users (the next stage's clk and the
detector's fb) take q. The dynamic nodes n1, n2 and x hold for at most half a clock period at
250 MHz (2 ns), in which leakage at 105 °C moves them by a few mV.

Every device is at L = 0.13 um for speed, where doc/sizing.md has the highest fT (177 GHz NMOS
and 102 GHz PMOS at 100 uA/um, the top of its table, which a switch at VGS = vdd runs beyond).
P/N = 2, because at equal |VGS| the PMOS carries about half the NMOS's ID/W in those tables.
The widths give a 1.5 GHz toggle at slow (1.14 V, 105 °C) with twice the margin.

| figure | tt |
|---|---|
| fmax_ghz, the highest input it divides | 3.0 |
| fdiv_mhz, duty_pct, at 1 GHz in | 499.9, 52.6 |
| power_uw at 1 GHz in | 46 |
| reset_q_mv, q during reset | 4.4 |
| first_edge_ps, clk edge to q after reset | 99 |

*tspc_div2 bench, schematic, `signoff sim` of benches/tspc_div2.sp at tt on the circuit of
commit 3bd9630.* The same bench divided up to 3.0 GHz at slow and 3.25 GHz at fast when the
cell was sized. Those corners were not rerun for this note.

## Signals between blocks
- Tank `tp tn`: common mode ≈ vcc (centre tap of the coil at vcc).
- CML outputs (`op on`): differential, common mode below vcc by half the swing; every
  `cml_div2` input is AC-coupled inside the cell (cap_cmim) and biased through rppd from a
  Vbe-referenced level (DR-2).
- `band[5:0]` (capbank `b0..b5`): 1.2 V CMOS, 1 = bit on = capacitance added = f lower.
- `hold`: 1.2 V CMOS, high during calibration: the pump steers both currents into its replica
  branch, the PFD is held in reset, and vtune is tied to vmid (DR-8).
- `icp0..2`: 1.2 V CMOS, pump current code.
- `rstb`: TSPC reset, active low.
- `ref`: the 500 MHz reference enters `refbuf` through its source impedance; `refbuf out` feeds
  the PFD and the logic clock divider.
- `fb`: 500 MHz from the first TSPC ÷2; `cnt_clk` = fb ÷ 4 = f/128 (DR-9).

## Loop numbers (architecture, Loop budget)
Planned: Kvco ≈ 375 MHz/V, Icp = 240 uA, N = 32, R1 ≈ 10.5 kΩ rppd, C1 ≈ 27 pF cap_cmim,
C2 ≈ 0.45 pF, third pole ≈ 27 MHz (R3, C3). Built (doc/loop_numbers.md, cells/lpf.sp): R1 =
11 kΩ, C1 = 54 pF (twice the plan's: the integral tail after a phase step, or after the hold
switch's charge at release, falls as the zero squared over the crossover; see Loop filter),
C2 = 0.45 pF drawn (about 0.6 pF with the pump, wire and varactor), R3 = 0.5 kΩ with the
varactor's own vtune capacitance as C3; the measured Kvco at the lock point is 460 to
492 MHz/V at typical (codes 41 and 40, vco bench).

## Reference buffer (refbuf)
| port | direction | connection |
|---|---|---|
| in | in | the reference from the pad, behind the source's 50 Ω |
| out | out | rail-to-rail, to the detector's ref and the logic clock divider's first tspc_div2 |
| vdd, vss | supply | |

The input is a 500 MHz sine or a slow square at any DC level, 0.3 to 1.2 V peak-to-peak. xcc
couples it into node a. The first inverter (xm1, xm2) is self-biased at its own switching point
through the rppd feedback resistor xrf, so the input swings symmetrically about the point where
it switches, whatever its DC level, and the duty cycle stays near 50 %. The second inverter has
the same P/N ratio and so the same switching point, so it sits at that bias too and adds gain. The
third and fourth square the edges and drive out (about 10 um of gate with wire).

The high-pass corner is set by xcc (1.0 pF) against the feedback resistor seen at a,
xrf / (1 + A) with the first inverter's gain A of about 5, which is about 3.3 kΩ and 50 MHz. At
500 MHz xcc is 320 Ω, so the source dominates a, and the square wave fed back through xrf moves a
by about 11 mV. With a large input the first inverter saturates, and a settles to a new mean (a
change of DC level or duty) with xrf × xcc = 20 ns. A reference that appears at full swing
therefore lifts a by up to its amplitude above the bias for that time.

The first two stages set the added jitter, which is the white noise of the self-biased inverters
sampled at the crossing. It falls as 1/sqrt(W) of those stages and as the input's slope rises,
and it sits near a floor of −141 dBc/Hz at 500 MHz with the smallest input (0.3 V peak-to-peak,
a slope of π f Vpp = 0.47 V/ns at a). xrf's noise lands at a through xcc's impedance and is about
15 dB below that (estimate). The first two inverters, with a gain of about 5 each, bring the
input's slope to rail-to-rail slopes, and stages 3 and 4 set the edges.

The self-biased stages carry a through current, the price of a fast small-signal input. Their
lengths are 0.13 um, where doc/sizing.md gives the highest fT at the switching bias (|VGS| near
vdd/2, 23 uA/um NMOS and 11.5 uA/um PMOS at typical).

| figure | tt |
|---|---|
| duty_pct, duty_big_pct, duty_square_pct (small sine, large sine, square) | 48.8, 49.3, 49.7 % |
| rise_ps, fall_ps, 20 to 80 % | 24.0, 24.0 |
| jitter_fs, added jitter an edge with the small sine (estimate) | 607 |
| power_uw, with the small sine | 167 |

*refbuf bench, schematic, `signoff sim` of benches/refbuf.sp at tt on the circuit of commit
3bd9630.* Most of the power is the through current of stages 1 and 2.

## Detector (pfd)
The detector is a tri-state PFD of two dynamic flip-flops and one reset path, sg13_lv at
L = 0.13 um on every signal path. A rising edge of ref sets up, one of fb sets dn, and once both
are set the reset clears them again. hold high keeps the reset asserted, so that up and dn stay
low whatever the clocks do (DR-8).

| port | direction | connection |
|---|---|---|
| ref | in | refbuf's output (refo), shared with the logic clock divider |
| fb | in | the divider's fb after 150 um of Metal3 (loop_core's rwfb, cwfb) |
| hold | in | 1.2 V CMOS from the logic, high during calibration |
| up, upb | out | the pump's up steering pair |
| dn, dnb | out | the pump's down steering pair |
| vdd, vss | supply | 1.2 V domain |

### Input buffers (DR-15)
Each input goes through two inverters, 2 um / 1 um and then 8 um / 4 um (refbuf's last stage),
so that both flip-flops are clocked by edges of about 20 ps. The two inputs do not arrive alike.
refo rises in about 30 ps (20 to 80 %), while fb, driven by the divider's 2 um / 1 um TSPC output
into the counter's next TSPC, the wire and this cell, takes about 105 ps at typical. The first
inverter then spends about 30 ps longer on fb than on ref. A dummy inverter (6 um / 3 um, output
open) on ref's first stage costs ref the same time, so that the detector's up/down skew
measured from refo and from the divider's fb stays within 2 ps at every corner (table below).
The balance holds for the divider output and wire of levels/divider.sp and levels/loop_core.sp
and must be redone if either changes.

### Flip-flops, reset and outputs
Each half precharges x while rst and its clock are low. The clock's rising edge pulls y low
through two series NMOS, and u = not y sets the output. rst pulls x low and x pulls y high again.
x then stays low until the clock falls, so a reset that has begun always completes, and a clock
edge inside the reset pulse is lost (the blind zone, near 2 pi only). A weak keeper at
L = 0.5 um holds y static.

The reset path takes one inverter from each y (so that the NAND's load, which changes with the
other input's state, stays off y), then r0 = nand(ru, rd) and rst = nand(r0, holdb). The pulse
at up and dn is 130 to 250 ps after the later edge (fast to slow). A shorter pulse with the
NAND on y directly was not linear (doc/failures.md), and the pulse's width does not set the
static offset (see below).

out is two inverters from u; outb is an always-on transmission gate (matching the first
inverter's delay) and one inverter. A weak cross-coupled pair at L = 1 um aligns the two
crossings. Both halves and the NAND's two series stacks are mirrored, so up and dn see the same
delays.

### Bench (benches/pfd.sp)
The bench holds the detector as the loop does. ref comes through refbuf from a 500 MHz, 0.8 V
source with 100 ps edges behind 50 ohm, with the logic clock divider's two TSPC on refo. fb
comes from a tspc_div2 clocked at 1 GHz through 50 ohm and two inverters of cml2cmos's output
size, with the counter's two TSPC on fb as levels/divider.sp has them, and loop_core's wire to
the detector. The pump (icp = 3, iref from the bias cell), the filter and the varactor follow,
and vtune starts at 0.30, 0.535 or 0.90 V through the pump's hold switch. The pump's charge
into the filter is read through a 0 V ammeter over four reference cycles.

The phase error is the fb edge minus the refo edge at vdd/2, the loop's own convention. Two runs
at 0.535 V about the zero of the pump's charge give the static offset (the phase error at zero
net charge a reference cycle) and the gain. One run at each window end sits at that offset and
corrects for its own small charge with the same gain.

| figure | meaning |
|---|---|
| static_offset_ps | worst of the three below, absolute (row static_offset, at most 10 ps) |
| static_offset_030_ps, _0535_ps, _090_ps | phase error at zero net pump charge, at each vtune |
| pump_offset_030_ps, _0535_ps, _090_ps | how far up must lead dn at the detector's outputs for zero net charge (positive: the pump's down side gives more) |
| pfd_gain_ua_per_rad | slope of the pump's mean current against phase near zero, over 2 pi |
| pfd_gain_ratio | that slope against the ideal Icp / 2 pi, Icp = 8 iref as measured |
| pfd_reset_ps | mean of up's and dn's fall after the later rise (the model's pfd_reset) |
| pfd_skew_ps | dn's delay from fb minus up's delay from refo (the model's pfd_skew) |
| fb_period_alternation_ps | difference of consecutive periods of the edge the flip-flop sees (after the buffer) |
| fb_node_alternation_ps | the same at the divider's fb node |
| ref_period_alternation_ps | the same for ref after its buffer |
| power_uw | the detector's own supply at 500 MHz near zero phase |

The static offset is the pump's offset less the detector's skew, so pump_offset and pfd_skew
together show which block sets it.

### Results
Schematic, `signoff sim signoff/herzlock.toml pfd` at each corner, with cells/cp.sp and
cells/lpf.sp as of commit 6370e04 (the pump's matching amplifier on C1).

| figure | tt | slow | fast |
|---|---:|---:|---:|
| static offset at 0.30 / 0.535 / 0.90 V (ps) | 11.2 / 13.4 / 11.8 | 15.2 / 16.3 / 18.5 | 12.9 / 13.9 / 9.3 |
| pump offset at 0.30 / 0.535 / 0.90 V (ps) | 13.1 / 15.2 / 13.6 | 16.3 / 17.3 / 19.5 | 12.7 / 13.7 / 9.1 |
| pfd_skew_ps | 1.8 | 1.0 | −0.2 |
| pfd_reset_ps | 180 | 246 | 130 |
| pfd_gain_ua_per_rad (ratio to Icp / 2 pi) | 35.1 (0.91) | 28.2 (0.87) | 41.4 (0.91) |
| fb period alternation, after the buffer / at the divider's fb (ps) | 8.4 / 4.0 | 10.4 / 4.9 | 6.6 / 3.2 |
| ref period alternation after the buffer (ps) | 1.6 | 1.8 | 1.4 |
| power (uW) | 284 | 247 | 328 |

The bench takes about 3.5 minutes of CPU at each corner.

The static offset misses its 10 ps row at every corner, and the pump sets it. The detector's
own skew stays within 2 ps, while the pump needs up to lead dn by 9 to 20 ps for zero net
charge. That offset does not follow the reset pulse: in bench variants at tt with pulses of 203
and 234 ps it read 18.0 and 17.9 ps against 17.7 ps at 180 ps, so it is a fixed charge at the
pump's switching edges, not a current mismatch while both sides conduct (DR-16). A pump with
two-stage steering drivers (commit 4d1d889) met the row, at 3.0, 4.1 and 6.0 ps, but it lowered
the detector and pump's gain by a fifth and the loop's settling no longer fitted its run at
slow, so it was taken back (doc/failures.md, pump and filter).

The buffers do not remove the alternation of fb's period. Its source is the counter's first
TSPC, whose clock load changes with its state on the fb node itself, ahead of any buffer in
this cell. The first inverter also turns the alternating slope of fb's edge into delay, which
doubles it. Clocking that TSPC from fbb (the first TSPC's qb) in place of fb takes its load off
fb. In a bench variant at tt the alternation then read 0.22 ps after the buffer and 0.02 ps at
fb. fb's edge also becomes faster, so the dummy must shrink to about 4 um / 2 um (with
5.2 um / 2.6 um the skew read −4.7 ps).

## Charge pump (cp)
The pump steers two current sources, and each of them always flows. A source's pair sends it to
the output or to a dump node, and a unity-gain amplifier holds the dump node at the output's
voltage. A source therefore sees the same drain voltage whichever way it is steered, so no
charge is shared when its pair switches. The amplifier only supplies the mismatch. During a
one-sided pulse the other source runs on the 2 pF at dump (a 100 ps pulse of 240 uA moves it
12 mV).

| port | direction | connection |
|---|---|---|
| up, upb, dn, dnb | in | the detector's steering pairs |
| out | out | the filter's input (cpo) |
| sense | in | the filter's C1 top plate, for the matching loop |
| hold | in | 1.2 V CMOS, high during calibration |
| vmid | in | the bias cell's hold level |
| icp0..icp2 | in | 1.2 V CMOS, static, pump current code |
| iref | in | 30 uA from the bias cell (iref_cp) |
| vdd, vss | supply | 1.2 V domain |

Icp is (1 + icp) x 60 uA, which gives 240 uA at icp = 3. iref is sunk in a diode-connected
NMOS under a cascode, so that the reference and every leg see the same drain voltage. The bias
branches are not cascoded, because vcn then always starts (see doc/failures.md). The down legs
are NMOS of 60, 60, 120 and 240 uA (L = 1 um) on one cascode, and the up legs are PMOS of the
same currents (L = 0.5 um). Each leg is switched at its gate, to its bias or to the rail. Every
device of a mirror has 5 um fingers, because PSP moves the current of a wider finger by up to
30 % at the same bias.

The unity-gain amplifier is an NMOS-input and a PMOS-input transconductor in parallel, so that
its input range covers the 0.30 to 0.90 V window. A quarter-scale replica of both sources and
their switches is always on, and its two halves meet at node r. The matching amplifier drives
vbp, the gates of every up leg, until v(r) equals v(sense), the voltage on the filter's C1. Up
then equals down at the output's mean level, where the down source's finite ro and the up
source's approach to triode at the top of the window cancel. sense reads C1 and not out, so
the matching follows the output's level and not its pulses (DR-14). Read from out directly, the
loop made a rising out draw more up current, a negative capacitance that made the PLL ring.

Each switching edge puts a spike of about 100 uA of the opposite sign on out, so in steady
cycles the pump delivers less than its DC current times the phase. The fits read 0.69, 0.60
and 0.63 of Iup and 0.77, 0.77 and 0.81 of Idn at tt, slow and fast (model bench, CI run of
571e07f), and the loop's model carries those gains. The same edges set the pump's static
offset (DR-16).

With hold high both pairs steer into dump, so no charge reaches out, and a transmission gate
ties out to vmid (DR-8). The steering gates are single NAND and NOR stages of up, upb, dn, dnb
and hold, so that both sides of each pair see one gate delay.

The headroom is least at vdd = 1.14 V. out = 0.90 V leaves 0.24 V for the up source (Vdsat
about 0.14 V) and its switch, and out = 0.30 V leaves 0.30 V for the switch, cascode and down
source (Vdsat about 0.11 V each). At icp = 3 the cell draws 240 uA through the pump (up into
dump and dn out of it, at rest), 30 uA in the PMOS reference, 15 uA of cascode bias, 20 uA in
the unity-gain amplifier, 60 uA in the replica and 30 uA in the matching amplifier. That is
about 0.5 mW at 1.2 V.

## Loop filter (lpf)
The loop filter is third order and passive, kit rppd and cap_cmim only.

| port | direction | connection |
|---|---|---|
| in | in | the charge pump's output (cp out) |
| out | out | vtune, to the varactor's sources and drains |
| c1 | out | C1's top plate, read by the pump's matching amplifier (no current) |
| vss | supply | |

| branch | element | sets |
|---|---|---|
| in, R1, C1 to vss | R1 = 11.0 kΩ, C1 = 53.9 pF | the zero fz = 1/(2π R1 C1) = 0.27 MHz, crossover/17 at 375 MHz/V |
| in, C2 to vss | C2 = 0.45 pF drawn, about 0.6 pF with the pump, wire and varactor | the second pole, with the pump's output capacitance |
| in, R3 to out | R3 = 0.5 kΩ | the third pole, with the varactor's vtune capacitance as C3 |

The values are those of the linear loop model's design point (doc/loop_numbers.md). C3 is the
varactor's vtune node alone, planned at 0.2 pF and fitted at about 75 fF (slow) to 94 fF (tt,
fast) with vtune's 20 fF wire (the model bench's filter fit).

C1 is 54 pF rather than the budget's 27 pF. With the zero at crossover/8, the loop's slow
integral tail (time constant R1 C1 = 0.3 us) after a 120 ps phase step, or after the hold
switch's charge at release, still held the transistor loop 31 ppm off after 0.4 us (lock_typical,
attempt 1, doc/failures.md). The tail's frequency error scales as fz² / crossover, so doubling
C1 quarters it. The linear model then settles to 20 ppm (20-cycle mean) in 0.15 us instead of
0.26 to 0.37 us, with more phase margin (69 to 72°) and less peaking (0.3 to 0.4 dB), at the cost
of 0.018 mm² more MIM.

C2 and C3 are small because below the third pole every capacitance at in and out sits in
parallel with C2 and sets the second pole. A kit C3 on top of the varactor's own vtune
capacitance costs about 4° of margin per 0.3 pF, so C3 is the varactor's alone. With C2 at
0.6 pF each pump pulse moves the pump's output by about 50 mV rather than 0.2 V, so the pump's
steering stays balanced.

R3 with C3 puts the third pole at 1/(2π R3 C3) = 1.6 GHz at the planned 0.2 pF and about 3.4 GHz
at the fitted 94 fF. |Z| at 500 MHz is 386 Ω (linear model, planned C3). R3's noise at 10 MHz is
4kT R3 = (2.9 nV)²/Hz, which gives L = (375 MHz/V × 2.9 nV / 10 MHz)² / 2 = −142 dBc/Hz, 22 dB
under the oscillator's −120 dBc/Hz at 10 MHz.

rppd at w = 2 um gives 129.2 Ω per um of length plus 35 Ω of heads, and cap_cmim gives
1.50 fF/um² (both simulated at typical). R1 is 2 um wide like the bias cell's Rref, across which
Icp is made, so that Icp R1 does not follow the sheet (DR-5).

| figure | tt |
|---|---|
| fz_mhz | 0.268 |
| r1_kohm, c1_pf (drawn: r1_drawn_kohm, c1_drawn_pf) | 11.0, 53.97 (11.0, 53.97) |
| fc_mhz, pm_deg, with the loop model's 1 pF for the varactor | 4.37, 61.9° |
| fc_var_mhz, pm_var_deg, with the varactor itself | 4.80, 76.0° |

*Lpf bench, schematic, `signoff sim` of benches/lpf.sp at tt on the circuit of commit 3bd9630.*

## Supply decoupling (decap)
| port | connection |
|---|---|
| vdd, vcc | the two supplies, each behind the package |
| vss | ground |

Against the package's 2 nH and 0.2 Ω a supply (bond wire and ground wire, as the spur bench
models them), a bare 100 pF would ring at 356 MHz with a Q of about 22, beside the 375 MHz
harmonic of the 125 MHz logic clock. Each supply therefore has a direct bank of seven units
(51 pF) and a bank three times larger (five legs of four units, 147 pF) behind a damping
resistor of 0.63 sqrt(L / C) of the direct bank, five rsil legs of 19.7 Ω (3.9 Ω together). The
two supplies take 54 units of 70 um (0.26 mm² of MIM, which can lie over the other blocks).

With the package, the supply's impedance then peaks at 6.3 Ω near 300 MHz, with 2.0 Ω at
125 MHz, 5.7 Ω at 250 MHz and 4.4 Ω at 500 MHz, and a step of its current rings out within about
two cycles. These impedances come from an AC run of the cell behind that package at typical
(schematic). No bench of the project prints them.

## Levels (loop_core, herzlock)
The levels hold cells and wire only. Benches include them, and they are never listed as cells.

loop_core holds the bias cell, the reference buffer, the detector, the pump and the filter,
with estimated wire between them (fb from the divider is 150 um of Metal3, 60 Ω and 15 fF). The
whole IP (levels/herzlock.sp) holds it, and so does the two-run form's settling run, with the
oscillator and dividers behavioural.

| port | direction | connection |
|---|---|---|
| ref | in | the reference after its source impedance, into refbuf |
| refo | out | refbuf's output, to the logic clock divider |
| fb | in | the divider's fb |
| vtune | out | the filter's output, to the varactor |
| vmid, vvar | out | from the bias cell |
| ivco, idiv0 to idiv3, ibuf, icml | out | reference currents from the bias cell |
| icp0 to icp2, hold, en | in | from the logic, 1.2 V CMOS |
| vcc, vdd, vss | supply | |

herzlock is the whole IP with every analog block as transistors: loop_core, the vco level,
outbuf, the divider level and the logic clock divider, two tspc_div2 that take refbuf's
500 MHz to 250 and then 125 MHz. Benches include it after levels/vco.sp, levels/divider.sp
and levels/loop_core.sp. Its pins are those of the datasheet's analog level.
