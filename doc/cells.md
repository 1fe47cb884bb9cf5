# herzlock cell contract

What each leaf cell in `cells/` takes and gives, so that every block can be designed and benched
alone and then dropped into the levels (`levels/vco.sp`, `levels/divider.sp`,
`levels/herzlock.sp`). Ports are in the order of the architecture's block table.

## Supplies and parameters
- `vcc` (parameter `{vcc}`): 1.5 V domain, oscillator, CML dividers, output buffer. 1.425 to 1.575 V.
- `vdd` (parameter `{vdd}`): 1.2 V domain, pump, detector, CMOS logic. 1.14 to 1.26 V.
- Every bench feeds its supplies from `{vdd}` and `{vcc}`, never from a number, so that the
  corners reach the circuit. Junction range −40 to 105 °C.
- No sg13_lv device sees more than 1.32 V between any two terminals in operation.

## Kit devices and how they are written
    xm1 d g s b sg13_lv_nmos w=2u l=0.13u ng=2 as=.. ad=.. ps=.. pd=..   ; reason for the size
    xm2 d g s b sg13_lv_pmos w=4u l=0.13u ng=2 as=.. ad=.. ps=.. pd=..
    xq1 c b e vss npn13G2 Nx=4                                             ; le = 0.96 um per emitter
    xc1 plus minus cap_cmim w=5u l=5u                                      ; 1.5 fF/um^2 typical
    xr1 a b vss rppd w=0.5u l=5u b=0                                       ; 260 ohm/sq typical
- MOS junction areas and perimeters are written out (`as ad ps pd`), from the finger width and
  the kit's diffusion ends (0.34 um at an outer end, 0.38 um shared between fingers).
- Estimated wire loads are plain capacitors named `cw...`, with a `* wire:` comment giving the
  length and layer they stand for. They go when the block is drawn.
- Each device carries its reason for its size in a comment beside it, citing the project's sizing
  tables (`doc/sizing.md`, made by `make sizing`): gm/ID of sg13_lv_nmos and sg13_lv_pmos, fT/IC of
  npn13G2.
- A stacked 1.5 V cell states its stack budget (load drop, data pair, clock pair, tail) at typical
  and at slow-cold (vcc 1.425 V, −40 °C, Vbe ≈ 1.0 V) in its header comment.

## Bias currents (DR-5)
The bias cell sources every reference current into the destination cell, which sinks it in a
diode-connected device to `vss` and mirrors it. Nominal values at typical:

| port (bias) | port (cell) | reference | use in the cell |
|---|---|---|---|
| ivco | vco_core itail | 100 uA, from vcc | tail 3.6 mA (×36); see Oscillator for the start-up gain |
| ibuf | outbuf ibias | 100 uA, from vcc | ≈ 6 mA in all |
| idiv0 | cml_div2 ibias (stage 1, 16 GHz) | 150 uA, from vcc | ×20 in the cell: 3 mA |
| idiv1 | cml_div2 ibias (stage 2) | 100 uA, from vcc | 2 mA |
| idiv2 | cml_div2 ibias (stage 3) | 75 uA, from vcc | 1.5 mA |
| idiv3 | cml_div2 ibias (stage 4) | 75 uA, from vcc | 1.5 mA |
| icml | cml2cmos ibias | 50 uA, from vcc | 1 GHz CML to CMOS |
| iref_cp | cp iref | 30 uA, from vdd, = a vdd fraction over an rppd matched to R1 | Icp = (1 + icp[2:0]) × 60 uA; 240 uA at icp = 3 |

`en` (bias_en, 1.2 V logic): low turns every output off; a start-up circuit makes the
constant-gm core leave its zero state when `en` rises.

## Oscillator (coil, vco_core)
The coil is a pi model of a centre-tapped turn on TopMetal2: 0.40 nH differential and Q = 10
at 16 GHz at 27 °C. Its winding loss follows the metal's sheet-resistance temperature
coefficient, TC1RSTM2 = 3800 ppm/K about 27 °C (SG13G2 Process Specification Rev. 1.2, section
2.13, Resistances, Line Width Deltas, Temperature Coefficients). The kit's corner libraries
leave metal resistance at its typical value, so the coil has no process corner, although the
same table allows 7.5 to 14.5 mΩ/sq for TopMetal2.

| corner | coil Q at 16 GHz | coil Q at 14 GHz |
|---|---|---|
| slow, 105 °C | 7.79 | 6.97 |
| tt, 27 °C | 10.01 | 8.98 |
| fast, −40 °C | 13.23 | 11.95 |

*Coil bench, schematic, `signoff sim signoff/herzlock.toml coil --corner C`.*

The core's bench runs the vco level at code 63 and vtune = 0.30 V, with itail, vvar and the
loads' currents from the bias cell. With the core as drawn (×36 tail, 200 fF coupling), it
prints the following.

| corner | startup_gain | itail (uA) | core current (mA) | core power (mW) | swing (V, diff. peak) | Vbc max (V) | f (GHz) |
|---|---|---|---|---|---|---|---|
| slow, 105 °C | 2.36 | 92.6 | 3.13 | 4.46 | 0.40 | 0.11 | 13.98 |
| tt, 27 °C | 4.53 | 100.2 | 3.68 | 5.52 | 0.73 | 0.46 | 14.72 |
| fast, −40 °C | 8.62 | 108.3 | 4.40 | 6.93 | 1.23 | 0.85 | 15.32 |

*vco_core bench, schematic, `signoff sim signoff/herzlock.toml vco_core --corner C`.*

The start-up gain at slow is below the 3 that DR-7 asks for (row startup_gain, pending). Two
things took it from the earlier 3.04: the coil's loss at 105 °C and the bias cell's tail
reference, 7 % low at slow (and 19 % low at slow, −40 °C: 81.5 uA). The tail's power at
typical is over its 4.5 mW budget already. A tail or coupling large enough for a gain of 3 at
slow drives the pair into saturation at −40 °C, where the coil's Q is 13. The frequency of a
frozen code then falls at −40 °C, and its drift from −40 to 105 °C goes from −61 to +286 MHz at
fast (×45 tail, 0.73 pF coupling, code 52). The coil's temperature coefficient alone moves that
drift at slow from −99 to −154 MHz (code 30). Both come from the vco_core bench's deck run at
vtune = 0.60 V at −40 and 105 °C (schematic, frequency over 2.5 to 4.2 ns, or over 18 to 19 ns
where the core settles slowly).

## Tuning voltages (DR-1, DR-4, DR-6)
- `vmid`: the hold level of vtune, ≈ 0.60 V, the middle of the window 0.30 to 0.90 V.
- `vvar`: the varactor's gate bias = vmid + Vgs of one diode-connected sg13_lv_nmos replica
  (l = 0.25 um, the varactor's length, at 20 uA/um: vvar ≈ vmid + 0.58 V at typical), so that
  the varactor's staggered C-V steps sit about vtune ≈ vmid at every corner and temperature. The varactor may draw at most 2 uA from vvar; bias holds vvar
  within 5 mV under that load.
- The varactor's gates are AC-coupled to the tank through cap_cmim and biased from vvar through
  rppd; vtune drives sources and drains, so capacitance falls and f rises with vtune.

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
switch's charge at release, falls as the zero squared over the crossover; see the lpf cell),
C2 = 0.45 pF drawn (about 0.6 pF with the pump, wire and varactor), R3 = 0.5 kΩ with the
varactor's own vtune capacitance as C3; the measured Kvco at the lock point is 460 to
492 MHz/V at typical (codes 41 and 40, vco bench).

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
charge. That offset does not follow the reset pulse. In bench variants at tt, with an earlier
6.8 um / 3.4 um dummy and 8 or 20 fF added on rst (pulses of 203 and 234 ps), it read 18.0 and
17.9 ps against 17.7 ps at 180 ps. The error is therefore a fixed charge at the pump's switching
edges, not a current mismatch while both sides conduct, which is DR-16's finding.

The buffers do not remove the alternation of fb's period. Its source is the counter's first
TSPC, whose clock load changes with its state on the fb node itself, ahead of any buffer in
this cell. The first inverter also turns the alternating slope of fb's edge into delay, which
doubles it. Clocking that TSPC from fbb (the first TSPC's qb) in place of fb takes its load off
fb. In a bench variant at tt the alternation then read 0.22 ps after the buffer and 0.02 ps at
fb. fb's edge also becomes faster, so the dummy must shrink to about 4 um / 2 um (with
5.2 um / 2.6 um the skew read −4.7 ps).
