# Porting note: from the 3 to 5 GHz CMOS synthesizer to herzlock

The technique comes from Pan Yaohua, Mei Niansong, Chen Hu, Huang Yumei and Hong Zhiliang,
"A 3 to 5 GHz low-phase-noise fractional-N frequency synthesizer with adaptive frequency
calibration for GSM/PCS/DCS/WCDMA transceivers", Journal of Semiconductors 33(1), 2012: a
switched-capacitor array sets the band (section 3.1) and an open-loop counter calibration picks
it (section 3.2). herzlock keeps the technique and changes the rest. Each change below says what
it was, why, and its measured effect here, with the run that measured it. The published figures
are context only; none is compared with ours.

Figures marked "CI run" come from `.ci/run` (the whole `signoff run`) on a clean clone of the
commit named in the README's results; all are schematic simulations or the event model fitted
at the corner, as the datasheet's results table says row by row.

## 1. Sigma-delta fractional division dropped

- **Was:** a 3-bit third-order sigma-delta modulator (24-bit accumulator) dithering a
  phase-switching dual-modulus prescaler (7.5/8) and a P/S counter, for 200 kHz channels from
  a 26 MHz reference (section 3.3).
- **Why:** a link's reference is an integer submultiple of its line rate: 16.0 GHz is 32 times
  500 MHz, so the loop divides by a fixed 32 and has no fractional spurs or quantisation noise
  to shape.
- **Effect:** the divider is four CML divide-by-2 stages and one TSPC stage, fixed at 32, with
  two more TSPC stages for the counter clock at 128. The counter's calibration count
  (eq. 5 of the paper, N.F P / M) becomes exactly P: f = 16 GHz x M / P, with no fractional
  error term (eq. 6 and 7), so the search's resolution is one count, 15.6 MHz at P = 1024.
  Measured: cnt_clk is the oscillator divided by 128.00 to 128.02 at every corner (divider
  bench, CI run of 88cd4a5), and the logic bench passes its tables with a tie, an error at the threshold and
  one count over (CI run of 88cd4a5).

## 2. Tuning range from 50 % to 5 %

- **Was:** 3.05 to 5.17 GHz from a 7-bit array (bits 6 to 1 switched capacitors, bit 0 a PMOS
  varactor), to cover five standards from one oscillator.
- **Why:** one line rate needs 16.0 GHz at every corner and temperature, plus margin: 15.6 to
  16.4 GHz (the specification's window). A narrow range gives a small step and a low Kvco for
  the same bits.
- **Effect:** six bits of kit MIM capacitors with sg13_lv switches and a four-section MOS
  varactor for the fine tuning. Measured (CI run of 88cd4a5, schematic): the bands span 14.03 to 19.72 GHz
  over the corners and temperature ends, the least step is 45.1 MHz at tt, and the gain at the
  lock point is 393 to 535 MHz/V (peak over mean 1.25 at tt). The search takes six trials, one
  a bit, and search and lock take 62.3 to 63.2 us (model bench). The drawn bank keeps a least
  step of 41.0 MHz after extraction (bank bench, commit ecf0741).

## 3. Complementary CMOS core to HBTs

- **Was:** two cross-coupled MOS pairs (NMOS and PMOS) with no tail source, the tail's
  second-harmonic filter made by inductors resonating with the parasitics (section 3.1).
- **Why:** at 16 GHz the kit's npn13G2 gives the negative resistance with far less parasitic
  capacitance on the tank than a complementary MOS pair, and a current-source tail sets the
  swing over corners; the 1.5 V vcc holds one Vbe and the tail under the swing.
- **Effect:** one npn13G2 pair with AC-coupled bases biased below vcc, a tail from the bias
  cell switched in segments by a 4-bit code. The logic trims that code with a peak detector
  (an amplitude calibration beside the band search, which the reference design does not
  need, since its complementary core limits its own swing). Measured: the start-up gain at
  code 63 at slow is 3.35 with the largest tail code (vco_core bench, `signoff sim` at
  1050b1e), where the trimmed swing at the 16 GHz code is 0.51 to 0.59 V (vco bench, CI run of 194dec2). The free-running oscillator is estimated at -90.6 dBc/Hz at 1 MHz
  at slow, and the loop's integrated jitter at 0.455 ps there, most of it the pump's (model
  bench, CI run of 88cd4a5, an estimate from sensitivities and device noise).

## 4. Phase-switching prescaler to CML dividers

- **Was:** a phase-switching dual-modulus prescaler and an asynchronous P/S counter.
- **Why:** no dual modulus is needed (change 1), and a 16 GHz input needs current-mode logic:
  four HBT CML divide-by-2 stages bring it to 1 GHz, where TSPC takes over.
- **Effect:** each CML stage AC-coupled at its clock input (DR-2). Measured: the chain divides
  by 16 at the highest and lowest input frequency of the tuning plane at every corner and
  temperature end but one, up to 19.77 GHz at fast, 105 C; at slow, -40 C it fails at
  18.79 GHz (vco bench, CI run of 88cd4a5; signoff/pending). The first stage draws 4.0 mW at slow (cml_div2
  bench, `signoff sim` at ad49388).
