# herzlock review table

Each finding of the plan's design review (DR-1 to DR-12), the test or run in this project that
shows it cannot happen, and its result, or why it is still open. Figures name their run; all
are from schematics (no block is drawn yet).

| id | finding | test or run here | result |
|---|---|---|---|
| DR-1 | oscillator gain of the wrong sign | `vco` bench prints `kvco_min_mhz_per_v`, the least gain over every code and both halves of the window; `loop` bench locks from a reference 120 ps ahead and 120 ps behind (`lock_lead_ppm`, `lock_lag_ppm`) | least gain over every code and both halves of the window: 329 MHz/V at tt 27 C. At the temperature ends the bench runs vmid at the five codes near 16 GHz only; over the whole window at every code and both halves at those five the least gain is 317 MHz/V (slow, 105 C), 318 (fast, −40 C), 356 / 337 at tt −40 / 105 C (vco, CI run). Loop at tt (C1 54 pF, hold released 6 ns in, preset from 6 ns runs): with the reference 122 ps ahead it locks to 8.9 ppm (within 20 ppm from 119 ns), with it 118 ps behind to 4.5 ppm (from 221 ns), over the last 20 reference cycles of 260 ns (loop, CI run). |
| DR-2 | divider clock inputs at the tank's common mode | every cml_div2 input AC-coupled (cap_cmim) and biased through rppd from a Vbe-referenced level inside the cell; `divider` bench at typical and at the slow-cold crossing prints division and the pairs' operating points | divides by 128 at tt, slow and fast, each at -40 and 105 C; stage 1's clock pair Vbc at most 0.26 V (slow, -40 C) to 0.48 V (fast, 105 C), tail 0.48 to 0.64 V (divider bench). The first cut with an nmos clock pair failed here and was replaced (doc/failures.md) |
| DR-3 | filter sized from crossover | linear loop (model/loop_linear, doc/loop_numbers.md) over ×0.7 to ×1.4; rows loop_bandwidth and loop_peaking wait for the model bench | the plan's own values, with the varactor's vtune capacitance counted, give 49 to 58 deg of margin (doc/loop_numbers.md); the built filter (R1 11 kohm, C1 54 pF, twice the plan's for the settling tail, C2 0.45 pF drawn, R3 0.5 kohm) gives 69 to 72 deg and 0.32 to 0.40 dB at 375 to 492 MHz/V (linear model). The model bench is not built: rows loop_bandwidth and loop_peaking are pending |
| DR-4 | lock on the varactor's steepest slope | varactor in staggered sections (cells/varactor.sp); `vco` bench prints `kvco_lock_mhz_per_v` and `kvco_peak_over_mean` from 25 mV steps at the code nearest 16 GHz | four staggered sections; at tt, 460 MHz/V at the lock point (vtune 0.636 V, code 41, the code nearest 16 GHz at vmid), peak/mean 1.25 from 50 mV steps (vco, CI run). The model's 25 mV fit waits for the model bench |
| DR-5 | Icp·R1 following mobility | Icp reference = vdd/2 across an rppd of R1's width (cells/bias.sp); `bias` bench prints Icp·R1 at each corner and both temperature ends; `cp` bench prints `icp_r1_v` | Icp·R1 2.49 to 3.05 V (1.22:1) over tt, slow, fast at -40 and 105 C (cp bench); bias bench: 2.36 to 2.67 V for Icp/8·R1 over the same |
| DR-6 | reach short of the search error; hold level not tracking the C-V step | vmid and vvar from one sg13_lv_nmos replica (cells/bias.sp); `vco` bench prints `reach_up_mhz` and `reach_down_mhz` at the code nearest 16 GHz, at every corner and both temperature ends | at the code nearest 16 GHz, tt: 115 MHz up, 126 MHz down at 27 C (code 41); 117 / 120 MHz at 105 C. Least over every corner and both temperature ends: 103 MHz up (fast, 105 C), 109 MHz down (fast, −40 C) (vco, CI run; window ends through the loop filter, vmid as the herzlock level in hold). vmid 0.567 (slow) to 0.629 V (fast), vvar − vmid following the replica (bias) |
| DR-7 | ≥ 40 MHz LSB against a short range | range 14.8 to 18.2 GHz at typical; row osc_band_step; `vco_core` bench at slow with the bank all on (start-up) | tt: 14.72 to 19.03 GHz, least step 46.5 MHz (vco); start-up loop gain 3.04 at slow with the bank all on (vco_core), a thin margin over 3 |
| DR-8 | pump injecting during the search | hold steers both pump currents into the replica branch, holds the PFD in reset and ties vtune to vmid; `hold` bench with the PFD driven 6 % off prints `hold_dev_mv` | hold_dev_mv 0.057 / 0.047 / 0.066 mV at tt / slow / fast (hold, with the 54 pF filter) |
| DR-9 | counter counting f/64 | cnt_clk = fb ÷ 4 = f/128 (levels/divider.sp); `divider` bench prints `cnt_ratio`; the logic bench has M = P = 1024 at 16.000 GHz | cnt_ratio 128.01 at tt and 128 at every corner and temperature end (divider); M = P = 1024 at 16.000 GHz in the logic bench's exact case |
| DR-10 | final code never measured; one-sided cal_fail | 7th window on the final code (rtl/band_search.sv); logic bench cases with the target in bands 000000 and 111111 and just outside the bank | cases top (code 000000) and bottom (111111) end in cal_done with those codes; just above and just below the bank end in cal_fail after one restart (logic bench, Icarus; make test) |
| DR-11 | dead counter clock hangs calibration | counter domain reset asynchronously, 2P timeout records M = 0 (rtl/freq_count.sv); logic bench cases with cnt_clk dead at every code and above code 47 | every code dead: cal_fail at 235 us; codes from 48 up dead: cal_done with code 36 (logic bench, Icarus; make test). The full logic bench around the model is pending |
| DR-12 | first divider failing at the top of the range | `vco` bench counts `divider_errors` at both window ends of every code, at every corner and both temperature ends (row divider_follows); `cml_div2` bench prints its dividing range | 0 divider errors at tt 27 and 105 C over both window ends of all 64 codes (vco); stage 1 divides 12 to 20 GHz at every corner and temperature end (cml_div2). At slow and fast, both temperature ends: 0 errors (vco, with the check of the rounded ratio; doc/failures.md) |
