# Crossings

The sign-off corners (tt, slow, fast) move the MOS process, the HBTs, the passives, both
supplies and the temperature together. A block can still fail where these pull against each
other. Before the corners count as closed, the specification asks for each block's shortest
bench to be run once, outside CI, at the crossings that its ranges allow: slow and cold, fast
and hot at low supply, and passives against transistors. This note records those runs.

The configuration is `benches/crossings/crossings.toml` (`make crossings`). It holds the
library block and the cell benches of `signoff/herzlock.toml`, four crossing corners, and rows
for each bench. CI runs `signoff/*.toml` only, so it never runs this file. The file does not
include the locked limits file, because those rows need the oscillator, loop, model, buffer,
spur, logic and flow benches, which are not part of it.

## Corners

Supplies sit at their 5 % ends (vdd 1.14 or 1.26 V, vcc 1.425 or 1.575 V). The junction
temperature is −40 or 105 °C. The kit's res, cap and hbt corners are bcs or wcs.

| corner | MOS | hbt | res | cap | vdd (V) | vcc (V) | temp (°C) | crossing |
|---|---|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | wcs | 1.14 | 1.425 | −40 | slow and cold |
| fast_hot_low | ff | bcs | bcs | bcs | 1.14 | 1.425 | 105 | fast and hot at low supply |
| rc_wcs_ff | ff | bcs | wcs | wcs | 1.26 | 1.575 | −40 | the fast corner with slow passives |
| rc_bcs_ss | ss | wcs | bcs | bcs | 1.14 | 1.425 | 105 | the slow corner with fast passives |

## Rows

The project's own rows of `signoff/herzlock.toml` for these benches hold at every crossing, at
the crossing's own temperature. They are startup_gain, hold_deviation, counter_ratio_low and
counter_ratio_high, icp_r1, static_offset, filter_c1 and filter_r1. Further rows, which belong
to this file only, show each block at work. Their limits come from the cell contract, the
cells' own budgets and the architecture.

| row | figure | limit | source of the limit |
|---|---|---|---|
| core_low_end | vco_core.vco_f_ghz | ≤ 15.6 GHz | the core oscillates at code 63 and 0.30 V, the lowest band's low end (osc_low_end) |
| core_emitters | vco_core.vco_emitter_v | ≥ 0.3 V | the tail's headroom (architecture, headroom) |
| bank_monotonic | capbank.cb_step_min_ff | ≥ 0 | every code step adds capacitance, as the search assumes |
| varactor_gain_sign | varactor.var_dc_window_ff | ≥ 0 | capacitance falls as vtune rises, Kvco > 0 (DR-1) |
| varactor_vvar_load | varactor.var_ivvar_ua | ≤ 2 uA | the current that the bias cell allows from vvar (cell contract) |
| outbuf_duty | outbuf.duty_pct | 47 to 53 % | duty_cycle's window |
| outbuf_vbc | outbuf.vbc_max_mv | ≤ 400 mV | outbuf's stack budget |
| cml2cmos_duty | cml2cmos.duty_pct | 45 to 55 % | architecture, blocks |
| cml2cmos_divides | cml2cmos.ftspc_mhz | 495 to 505 MHz | its tspc_div2 load divides the 1 GHz clock |
| tspc_divides | tspc_div2.fdiv_mhz | 495 to 505 MHz | 1 GHz divided by 2 |
| tspc_fmax | tspc_div2.fmax_ghz | ≥ 1 GHz | divides at every input frequency up to its operating one |
| refbuf_duty, refbuf_duty_big | refbuf.duty_pct, duty_big_pct | 45 to 55 % | the CMOS clocks' window, at the smallest and largest reference |
| pfd_gain_sign | pfd.pfd_gain_ratio | ≥ 0 | detector and pump correct with the right sign |
| pfd_skew | pfd.pfd_skew_ps | ±2 ps | cell contract, DR-15 |
| cp_mismatch | cp.mismatch_pct | ≤ 5 % | architecture, loop budget |
| lpf_margin | lpf.pm_var_deg | ≥ 60° | architecture, loop budget (Icp 240 uA, 375 MHz/V, the varactor on vtune) |
| bias_startup | bias.startup_ns | ≤ 1800 ns | outputs settled inside the sequencer's 2 us start-up |
| bias_vvar_load | bias.vvar_load_shift_mv | ≤ 5 mV | cell contract |
| divider_fb | divider.fb_ratio | 31.9 to 32.1 | fb = f/32 |

## Results

Every figure below is a schematic simulation, from `signoff sim
benches/crossings/crossings.toml BENCH --corner NAME`, one run for each bench and corner. The
runs were made while HEAD moved from commit 958a738 to ce6ca2e. cells/, levels/ and the bench
decks did not change over that span (they were last changed in 2a0373e). A dash marks a run
that was not made (see "What was not run").

| block | row | slow_cold | fast_hot_low | rc_wcs_ff | rc_bcs_ss |
|---|---|---|---|---|---|
| vco_core | startup_gain (≥ 3) | 5.08 | 4.03 | 6.63 | 3.08 |
| | core_low_end (≤ 15.6 GHz) | 14.23 | 15.37 | 14.37 | 15.16 |
| | core_emitters (≥ 0.3 V) | 0.374 | 0.465 | 0.513 | 0.399 |
| capbank | bank_monotonic (fF) | 2.05 | 1.56 | 2.10 | 1.53 |
| varactor | varactor_gain_sign (fF) | 9.09 | 8.80 | 10.35 | 8.26 |
| | varactor_vvar_load (≤ 2 uA) | 1.90 | 1.91 | 1.79 | **2.15, miss** |
| outbuf | outbuf_duty (%) | 50.0 | 50.0 | 50.0 | 50.0 |
| | outbuf_vbc (≤ 400 mV) | 237 | 192 | 250 | 34 |
| cml2cmos | cml2cmos_duty (%) | 52.9 | 52.2 | 52.6 | 52.2 |
| | cml2cmos_divides (MHz) | 499.5 | 500.0 | 499.9 | 499.9 |
| tspc_div2 | tspc_divides (MHz) | 499.9 | 499.9 | – | – |
| | tspc_fmax (GHz) | 3.0 | 3.0 | – | – |
| refbuf | refbuf_duty / _big (%) | 48.8 / 49.3 | 48.5 / 49.0 | 48.6 / 49.2 | 49.0 / 49.3 |
| pfd | static_offset (≤ 10 ps), pump of 8844604 | **20.5, miss** | **24.1, miss** | **14.9, miss** | **15.2, miss** |
| | static_offset, pump of 4d1d889 (taken back) | 9.5 | 7.3 | 7.7 | 5.9 |
| | pfd_skew (±2 ps) | **4.17, miss** | **−3.29, miss** | −0.20 | 1.01 |
| | pfd_gain_sign | 0.93 | 0.89 | 0.88 | 0.86 |
| cp | icp_r1 (2 to 4 V) | 2.49 | 2.73 | 2.84 | 2.54 |
| | cp_mismatch (≤ 5 %) | 0.09 | 1.43 | 0.05 | 0.46 |
| lpf | filter_c1 (±5 %) | +0.01 | +0.02 | +0.00 | +0.03 |
| | filter_r1 (±5 %) | +0.03 | +0.02 | +0.03 | +0.02 |
| | lpf_margin (≥ 60°) | 73.9 | 77.7 | 73.9 | 77.6 |
| bias | bias_startup (≤ 1800 ns) | 277 | 351 | 201 | 392 |
| | bias_vvar_load (≤ 5 mV) | 4.37 | 4.37 | 4.25 | 4.25 |
| divider | counter_ratio (128 ± 0.1) | 128.045 | 128.000 | 128.007 | 128.005 |
| | divider_fb (32 ± 0.1) | 32.002 | 31.995 | 32.004 | 31.995 |
| hold | hold_deviation (≤ 5 mV) | 0.32 | – | – | – |

Every block works at every crossing where it was run. The oscillator starts and oscillates,
the dividers divide by exactly 2, 32 and 128, the buffers square their inputs, and the
detector and pump correct with the right sign. Three rows miss. One of them (static_offset)
already misses at every sign-off corner.

Further figures from the same runs:

| figure | slow_cold | fast_hot_low | rc_wcs_ff | rc_bcs_ss |
|---|---|---|---|---|
| oscillator tail reference (uA) | 81.5 | 122.4 | 83.6 | 120.8 |
| oscillator swing, differential peak (V) | 0.71 | 0.74 | 0.79 | 0.63 |
| core power (mW) | 4.14 | 6.43 | 4.92 | 5.80 |
| bank C at code 0 / 63 (fF) | 97.8 / 233.2 | 88.5 / 192.8 | 94.5 / 233.4 | 90.6 / 192.7 |
| bank bit weight error, worst (%) | 5.2 | 6.8 | 5.6 | 6.5 |
| varactor gain peak/mean, small signal | 2.10 | 1.59 | 2.05 | 1.64 |
| outbuf swing (mV, differential) / power (mW) | 742 / 6.13 | 883 / 8.95 | 848 / 7.71 | 743 / 7.54 |
| pump offset at 0.30 / 0.535 / 0.90 V (ps) | 20.3 / 20.7 / 24.6 | 20.9 / 19.7 / 18.9 | 13.5 / 14.7 / 9.8 | 15.2 / 14.0 / 16.2 |
| detector reset pulse (ps) | 237 | 164 | 130 | 246 |
| Icp up / down at 0.6 V (uA) | 208 / 208 | 270 / 273 | 237 / 237 | 252 / 253 |
| refbuf added jitter, estimate (fs an edge) | 601 | 645 | 493 | 735 |
| divider stage 1, least Vce of the data pair (V) | 0.285 | −0.035 | 0.155 | 0.078 |
| divider stage 1, largest Vbc of the data pair (V) | 0.264 | 0.450 | 0.359 | 0.387 |
| divider power (mW) | 9.07 | 16.10 | 12.19 | 14.39 |

## Misses

- **pfd, static_offset**: 20.5 ps at slow_cold, 24.1 at fast_hot_low, 14.9 at rc_wcs_ff and
  15.2 at rc_bcs_ss, against at most 10 ps. The pump's fixed charge at its switching edges sets
  it (DR-16). A pump with steering drivers (commit 4d1d889) read 9.5, 7.3, 7.7 and 5.9 ps at
  the four crossings (pfd bench, schematic), but it was taken back for the gain it cost the loop
  (doc/failures.md), so the row still misses here and at the sign-off corners.
- **pfd, pfd_skew**: +4.17 ps at slow_cold and −3.29 ps at fast_hot_low, against ±2 ps. The
  cell contract gives 1.8, 1.0 and −0.2 ps at tt, slow and fast (pfd bench, cells as of commit
  6370e04), and the rc crossings, which keep the sign-off corners' pairing of process and
  temperature, read −0.20 and 1.01 ps. The likely cause is the balance between the two inputs.
  A fixed dummy inverter on ref's first stage makes up for fb's slower edge (the divider's
  2 um / 1 um TSPC output against refbuf's 8 um / 4 um stage). The two edges scale differently
  when process and temperature pull the MOS speed in opposite directions, and the dummy then
  over- or under-compensates. The bench does not print the two edges' rise times, so this is
  not confirmed.
- **varactor, varactor_vvar_load**: 2.15 uA at rc_bcs_ss, against at most 2 uA. The four
  gate levels come from one rppd divider of 600 kohm from vvar. At res bcs and 105 °C it reads
  about 545 kohm (vvar over the current drawn), against 650 kohm at res wcs and −40 °C. At ss,
  vvar is also high (1.17 V, against 1.04 V at fast_hot_low with the same resistance), so the
  divider draws more than it is allowed. The bias bench at the same corner moves vvar by
  4.25 mV under 2 uA, which suggests about 4.6 mV at 2.15 uA, still inside the 5 mV that the
  contract allows.

No cell was changed for these runs. Each miss stays open in signoff/pending (`crossings`) until
its block is mended or its crossing is kept as a row of its own.

## Near a limit

- vco_core's start-up gain at rc_bcs_ss is 3.08, against at least 3. Its transistors,
  supplies and temperature are the slow corner's, where the gain is 2.36 (pending). The fast
  passives give back the difference, mostly through the bias cell's rppd, which raises the
  tail reference to 120.8 uA, against 92.6 uA at the slow corner (cell contract).
- At fast_hot_low the core's lowest frequency is 15.37 GHz, against at most 15.6 GHz.
- At fast_hot_low, stage 1 of the divider is driven into full saturation for part of each
  cycle (least Vce −35 mV, Vbc up to 0.45 V). It still divides 16 GHz correctly, but its range
  up to about 19.5 GHz (row divider_follows) is judged by the oscillator bench, which was not
  run at this crossing.
- The lpf bench also prints pm_deg, the margin with a 1 pF cap_cmim standing for the varactor
  (the loop budget's value). It reads 57.4° at slow_cold and 57.5° at rc_wcs_ff (65.7° at the
  other two). The varactor on vtune is about 0.2 pF (architecture, loop budget), and with it the
  margin is 73.9 to 77.7°, which lpf_margin holds.
- bias_vvar_load reads 4.37 mV at slow_cold and fast_hot_low, against at most 5 mV. At the slow
  corner it reads 5.26 mV (bias bench, `signoff sim signoff/herzlock.toml bias --corner slow`,
  the same cells). No row of signoff/herzlock.toml holds this figure.

## What was not run

- The hold bench ran at slow_cold only. One run takes 15.3 core-minutes, and the budget of
  60 core-minutes for the whole set could not hold it at four corners. It read 0.32 mV against
  5 mV. The pump leaks most at fast_hot_low (0.52 nA, against 0.002 nA at slow_cold, cp bench),
  and hold there stays open.
- tspc_div2 did not run at the rc crossings. The cell holds no resistor, capacitor or HBT, so
  these crossings are the fast and slow sign-off corners for it, which CI runs.
- The coil, cml_div2, vco, buf, model, loop, drift and spur benches are not part of this set.
  The oscillator's band table, the divider's range, the output duty under mismatch and the
  loop were therefore not run at the crossings.

## CPU

Each run is one single-threaded ngspice process, and at most two ran at a time. CPU is user
plus system time of the run and its children, in core-minutes.

| bench | slow_cold | fast_hot_low | rc_wcs_ff | rc_bcs_ss |
|---|---|---|---|---|
| vco_core | 0.53 | 0.51 | 0.49 | 0.53 |
| capbank | 0.06 | 0.04 | 0.06 | 0.06 |
| varactor | 0.06 | 0.06 | 0.06 | 0.06 |
| outbuf | 0.15 | 0.12 | 0.14 | 0.13 |
| cml2cmos | 0.51 | 0.49 | 0.51 | 0.54 |
| tspc_div2 | 2.53 | 2.59 | – | – |
| refbuf | 1.12 | 1.19 | 1.09 | 1.01 |
| pfd | 3.28 | 3.31 | 3.61 | 3.76 |
| cp | 0.26 | 0.14 | 0.28 | 0.18 |
| lpf | 0.57 | 0.53 | 0.19 | 0.37 |
| bias | 0.19 | 0.27 | 0.22 | 0.22 |
| divider | 3.02 | 2.82 | 2.61 | 3.25 |
| hold | 15.31 | – | – | – |
| total | 27.58 | 12.06 | 9.26 | 10.12 |

The whole set took 59.0 core-minutes, and a first capbank run that tried the configuration
took 3 s more. The lpf runs at slow_cold and fast_hot_low count twice. They were run again
when lpf_margin moved from pm_deg (the 1 pF stand-in) to pm_var_deg, and gave the same
figures.
