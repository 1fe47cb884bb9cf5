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
| ivco | vco_core itail | 100 uA, from vcc | tail 3.6 mA (×36: start-up gain ≥ 3 at slow with the bank all on) |
| ibuf | outbuf ibias | 100 uA, from vcc | ≈ 6 mA in all |
| idiv0 | cml_div2 ibias (stage 1, 16 GHz) | 150 uA, from vcc | ×20 in the cell: 3 mA |
| idiv1 | cml_div2 ibias (stage 2) | 100 uA, from vcc | 2 mA |
| idiv2 | cml_div2 ibias (stage 3) | 75 uA, from vcc | 1.5 mA |
| idiv3 | cml_div2 ibias (stage 4) | 75 uA, from vcc | 1.5 mA |
| icml | cml2cmos ibias | 50 uA, from vcc | 1 GHz CML to CMOS |
| iref_cp | cp iref | 30 uA, from vdd, = a vdd fraction over an rppd matched to R1 | Icp = (1 + icp[2:0]) × 60 uA; 240 uA at icp = 3 |

`en` (bias_en, 1.2 V logic): low turns every output off; a start-up circuit makes the
constant-gm core leave its zero state when `en` rises.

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
