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
  Measured: counter_ratio_low/high (divider bench), the oscillator divided by 128 at every
  corner; the logic bench's tables (logic bench) with a tie, an error at the threshold and one
  count over.

## 2. Tuning range from 50 % to 5 %

- **Was:** 3.05 to 5.17 GHz from a 7-bit array (bits 6 to 1 switched capacitors, bit 0 a PMOS
  varactor), to cover five standards from one oscillator.
- **Why:** one line rate needs 16.0 GHz at every corner and temperature, plus margin: 15.6 to
  16.4 GHz (the specification's window). A narrow range gives a small step and a low Kvco for
  the same bits.
- **Effect:** six bits of kit MIM capacitors with sg13_lv switches, a least step of at least
  40 MHz (osc_band_step), and a four-section MOS varactor for the fine tuning (Kvco a few
  hundred MHz/V, kvco_positive and kvco_flatness). The band search needs six trials, one a bit;
  with the threshold test and a possible restart the search and lock take search_lock_time
  (model bench). The drawn bank (signoff/capbank.toml) keeps its least step at the row's
  40 MHz after extraction.

## 3. Complementary CMOS core to HBTs

- **Was:** two cross-coupled MOS pairs (NMOS and PMOS) with no tail source, the tail's
  second-harmonic filter made by inductors resonating with the parasitics (section 3.1).
- **Why:** at 16 GHz the kit's npn13G2 gives the negative resistance with far less parasitic
  capacitance on the tank than a complementary MOS pair, and a current-source tail sets the
  swing over corners; the 1.5 V vcc holds one Vbe and the tail under the swing.
- **Effect:** one npn13G2 pair with AC-coupled bases biased below vcc, a tail from the bias
  cell. Measured: start-up gain at code 63 at slow (startup_gain, vco_core bench), which stays
  under its row's 3 (signoff/pending gives the attempts); the oscillator's power at each corner
  (vco_core bench).

## 4. Phase-switching prescaler to CML dividers

- **Was:** a phase-switching dual-modulus prescaler and an asynchronous P/S counter.
- **Why:** no dual modulus is needed (change 1), and a 16 GHz input needs current-mode logic:
  four HBT CML divide-by-2 stages bring it to 1 GHz, where TSPC takes over.
- **Effect:** each CML stage AC-coupled at its clock input (DR-2). Measured: divider_follows
  (vco bench), the chain dividing by 16 at the highest and lowest input frequency of the
  tuning plane at every corner and temperature end.
