# herzlock review table

Each finding of the plan's design review (DR-1 to DR-12), the test or run in this project that
shows it cannot happen, and its result, or why it is still open. Figures name their run; all
are from schematics (no block is drawn yet).

| id | finding | test or run here | result |
|---|---|---|---|
| DR-1 | oscillator gain of the wrong sign | `vco` bench prints `kvco_min_mhz_per_v`, the least gain over every code and both halves of the window; `loop` bench locks from a reference 150 ps ahead and 150 ps behind (`lock_lead_ppm`, `lock_lag_ppm`) | RESULT_DR1 |
| DR-2 | divider clock inputs at the tank's common mode | every cml_div2 input AC-coupled (cap_cmim) and biased through rppd from a Vbe-referenced level inside the cell; `divider` bench at typical and at the slow-cold crossing prints division and the pairs' operating points | RESULT_DR2 |
| DR-3 | filter sized from crossover | linear loop (model/loop_linear, doc/loop_numbers.md) over ×0.7 to ×1.4; rows loop_bandwidth and loop_peaking wait for the model bench | RESULT_DR3 |
| DR-4 | lock on the varactor's steepest slope | varactor in staggered sections (cells/varactor.sp); `vco` bench prints `kvco_lock_mhz_per_v` and `kvco_peak_over_mean` from 25 mV steps at the code nearest 16 GHz | RESULT_DR4 |
| DR-5 | Icp·R1 following mobility | Icp reference = vdd/2 across an rppd of R1's width (cells/bias.sp); `bias` bench prints Icp·R1 at each corner and both temperature ends; `cp` bench prints `icp_r1_v` | RESULT_DR5 |
| DR-6 | reach short of the search error; hold level not tracking the C-V step | vmid and vvar from one sg13_lv_nmos replica (cells/bias.sp); `vco` bench prints `reach_up_mhz` and `reach_down_mhz` at the code nearest 16 GHz, at every corner and both temperature ends | RESULT_DR6 |
| DR-7 | ≥ 40 MHz LSB against a short range | range 14.8 to 18.2 GHz at typical; row osc_band_step; `vco_core` bench at slow with the bank all on (start-up) | RESULT_DR7 |
| DR-8 | pump injecting during the search | hold steers both pump currents into the replica branch, holds the PFD in reset and ties vtune to vmid; `hold` bench with the PFD driven 6 % off prints `hold_dev_mv` | RESULT_DR8 |
| DR-9 | counter counting f/64 | cnt_clk = fb ÷ 4 = f/128 (levels/divider.sp); `divider` bench prints `cnt_ratio`; the logic bench has M = P = 1024 at 16.000 GHz | RESULT_DR9 |
| DR-10 | final code never measured; one-sided cal_fail | 7th window on the final code (rtl/band_search.sv); logic bench cases with the target in bands 000000 and 111111 and just outside the bank | RESULT_DR10 |
| DR-11 | dead counter clock hangs calibration | counter domain reset asynchronously, 2P timeout records M = 0 (rtl/freq_count.sv); logic bench cases with cnt_clk dead at every code and above code 47 | RESULT_DR11 |
| DR-12 | first divider failing at the top of the range | `vco` bench counts `divider_errors` at both window ends of every code, at every corner and both temperature ends (row divider_follows); `cml_div2` bench prints its dividing range | RESULT_DR12 |
