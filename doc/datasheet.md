# herzlock datasheet

herzlock is a 16.0 GHz integer-N LC PLL for IHP SG13G2: the transmit clock of a 32 Gb/s
half-rate NRZ serializer. A 500 MHz reference is multiplied by 32. A 6-bit binary
switched-capacitor bank sets the band; a counter-based binary search in the logic picks it
(adaptive frequency calibration); the loop then locks on a staggered MOS varactor. Every figure
here is a simulation: schematic (ngspice, the kit's models), extracted (the drawn bank after
Magic's extraction) or the C++ event model fitted at the corner, and each names its run.

## Pins

### Analog level (levels/herzlock.sp)

| pin | dir | domain | function |
|---|---|---|---|
| ref | in | 1.2 V | 500 MHz reference, after its source impedance (50 ohm in the benches), into refbuf |
| op, on | out | 1.5 V CML | 16 GHz output, differential, 50 fF a side |
| fb | out | 1.2 V | 500 MHz feedback (the detector's input), for test |
| cnt_clk | out | 1.2 V | f/128 = 125 MHz, to the logic's counter |
| clk | out | 1.2 V | 125 MHz logic clock, the reference divided by 4 |
| vtune | out | analog | the tuning voltage, for test only (no load) |
| b0..b5 | in | 1.2 V | band code from the logic (1 = capacitance added, f lower) |
| icp0..icp2 | in | 1.2 V | pump current code, Icp = (1 + icp) x 60 uA |
| hold | in | 1.2 V | ties vtune to vmid through the pump's hold switch (band search) and bypasses the oscillator tail's filter for start-up |
| t0..t3 | in | 1.2 V | oscillator tail code (t0 the LSB): 12 + 3 x code emitter units of the tail, 15 the largest |
| amp_en | in | 1.2 V | peak detector enable: on for the trims, off in lock (amp_hi then low) |
| amp_hi | out | 1.2 V | peak detector's comparator: high while the tank's differential swing is above its trip (about 0.5 V peak) |
| en | in | 1.2 V | bias enable |
| rstb | in | 1.2 V | divider reset, active low |
| vcc, vdd, vss | supply | | 1.5 V (oscillator, CML dividers, output buffer), 1.2 V (pump, detector, CMOS), ground |

### Logic (rtl/herzlock_ctrl.sv, 125 MHz)

| port | dir | function |
|---|---|---|
| clk, rst_n | in | logic clock; asynchronous reset, active low |
| cnt_clk | in | f/128 from the divider, asynchronous, may be dead |
| reg_we, reg_addr[3:0], reg_wdata[15:0] | in | register write, clk domain |
| reg_rdata[15:0] | out | read data, registered: valid one clock after the address |
| amp_hi | in | from the analog level's peak detector, asynchronous (synchronised inside) |
| bias_en, amp_en, hold, band[5:0], icp[2:0], tail[3:0] | out | to the analog level (en, amp_en, hold, b0..b5, icp0..icp2, t0..t3) |
| cal_done, cal_fail, locked, lol | out | status |

## Registers

| addr | name | bits (reset value) | notes |
|---|---|---|---|
| 0 | BAND | [5:0] override code (0), [8] override enable (0) | taken once, when the start-up settle ends; the search is skipped |
| 1 | ICP | [2:0] pump code (3) | Icp = (1 + icp) x 60 uA |
| 2 | P | [15:0] count window, clock cycles (1024) | held for a whole search, and for each lock window |
| 3 | THR | [7:0] search threshold, counts (4) | held for a whole search, restart included |
| 4 | LOCK | [7:0] lock tolerance, counts (2); [11:8] windows K (4) | held for each lock window; K = 0 acts as 1 |
| 5 | TAIL | [3:0] tail code (15), [8] override enable (0); read: [15:12] live tail code, [8], [3:0] as written (0xF00F after reset) | taken once, when the start-up settle ends: with the override the tail follows [3:0] from bias_en and both trims and the check are skipped |
| 8 | STATUS (read only) | [0] cal_done [1] cal_fail [2] restarted [3] locked [4] lol [5] search busy [6] last window timed out; [13:8] band code | lol is sticky until reset |
| 9 | COUNT (read only) | [15:0] last count M | 0 after a time-out |

## Modes

- **Start-up.** After reset the sequencer raises bias_en, waits 250 clock cycles (2 us) for
  the bias and the oscillator, then raises hold.
- **Band search (default).** With hold high, vtune sits at vmid. For each trial code the
  counter counts M edges of f/128 in P = 1024 clock cycles (f = 16 GHz x M / P, 15.6 MHz a
  count); a binary search over the six bits keeps the code of least error (the lower code on a
  tie). If the best error exceeds THR the search restarts once; if the target lies outside the
  bank it ends in cal_fail, with hold left high. Start-up runs at the largest tail code (15),
  and the search runs two tail codes above the coarse trim's code (at most 15).
- **Amplitude trim.** The tail code steps down one code every 8 clock cycles (64 ns) while
  amp_hi is high; at the first code where amp_hi is low, one code back up is kept (15 if amp_hi
  is low at 15, 0 if it is still high at 0). A coarse trim at band code 0 runs before the
  search, and a fine trim from 15 again at the searched code after it sets the code that is
  kept. One count window then confirms the searched code at the kept tail code. A miss reruns
  the search with the tail code kept; a second miss ends in cal_fail. Otherwise the bank gets
  32 clock cycles (256 ns) to settle, then hold falls and cal_done rises, with both codes
  frozen. A dead oscillator is judged by the count's time-out, never by amp_hi. The peak
  detector is enabled (amp_en) from bias_en until the fine trim ends, and is off in the check,
  in lock, on cal_fail and with the tail override, so that in lock it neither draws its 0.1 mA
  nor disturbs the tank.
- **Band override.** With BAND[8] set, the sequencer skips the coarse trim and the search,
  applies BAND[5:0], runs the fine trim there (a check miss still releases, as there is no
  search to rerun) and releases hold after the same 32 cycles. With TAIL[8] set, the tail
  follows TAIL[3:0] from bias_en, with no trims and no check.
- **Lock watch.** After cal_done the counter keeps counting: locked rises after K windows
  within LOCK[7:0] counts of P; a window outside it raises lol, which stays high until reset.

## Results

<!-- results: generated by doc/results.py; do not edit by hand -->
Sign-off run of commit 194dec2 (`signoff run` on each configuration, as CI runs it). Worst figure a corner over its temperatures and samples; margin is the least distance inside the limit, negative outside it.

| row | limit | tt | slow | fast | margin | made by |
|---|---|---|---|---|---|---|
| bank_step | ≥ 40 MHz | 41 |  |  | 1 | extracted (bank) |
| osc_low_end | ≤ 15.6 GHz | 14.41 | 13.84 | 15.04 | 0.5609 | schematic, capbank extracted (vco) |
| osc_high_end | ≥ 16.4 GHz | 18.33 | 17.79 | 18.93 | 1.388 | schematic, capbank extracted (vco) |
| osc_band_overlap | ≥ 30 % | 70.48 | 67.69 | 72.61 | 37.69 | schematic, capbank extracted (vco) |
| osc_band_step | ≥ 40 MHz | 39.27 |  |  | -0.7332 | schematic, capbank extracted (vco) |
| divider_follows | ≤ 0 | 0 | 0 | 0 | 0 | schematic, capbank extracted (vco) |
| search_lock_time | ≤ 80 us | 72.67 | 73.61 | 73.21 | 6.385 | schematic, capbank extracted; event model fitted at the corner (model) |
| search_no_restart | ≤ 0 | 0 | 0 | 0 | 0 | schematic, capbank extracted; event model fitted at the corner (model) |
| loop_bandwidth | 4 to 12 MHz | 6.622 | 6.351 | 6.948 | 2.351 | schematic, capbank extracted; event model fitted at the corner (model) |
| loop_peaking | ≤ 1.5 dB | 0.3737 | 0.3279 | 0.4258 | 1.074 | schematic, capbank extracted; event model fitted at the corner (model) |
| jitter | ≤ 1.2 ps |  | 0.5221 |  | 0.6779 | schematic, capbank extracted; estimate from sensitivities and device noise, fitted loop (model) |
| ref_spur | ≤ -40 dBc | -77.83 | -75.09 | -71.48 | 31.48 | schematic, capbank extracted (spur) |
| ref_spur_mismatch | ≤ -40 dBc | -65.55 |  |  | 25.55 | schematic, capbank extracted (spur) |
| duty_cycle | 47 to 53 % | 50.26 | 50.28 | 50.23 | 2.722 | schematic, capbank extracted (buf) |
| duty_cycle_mismatch | 47 to 53 % | 48.35 |  |  | 1.352 | schematic, capbank extracted (buf) |
| lock_typical | ≤ 20 ppm | 7.44 |  |  | 12.56 | schematic, capbank extracted; two-run form (loop) |
| lock_corners | ≤ 20 ppm | 7.44 | 5.556 | 10.57 | 9.426 | schematic, capbank extracted; two-run form (loop) |
| lock_phase_step | ≥ 100 ps | 115.7 | 116.9 | 116.7 | 15.7 | schematic, capbank extracted; two-run form (loop) |
| power | ≤ 55 mW | 26.98 |  |  | 28.02 | schematic, capbank extracted; two-run form (loop) |
| model_agreement | ≤ 20 % | 10.75 | 14.76 | 12.76 | 5.242 | schematic, capbank extracted; two-run form (loop) |
| logic_bench | ≤ 0 | 0 |  |  | 0 | RTL (logic) |
| logic_cannot_calibrate | ≥ 1 | 4 |  |  | 3 | RTL (logic) |
| logic_reset | ≤ 0 | 0 |  |  | 0 | RTL (logic) |
| logic_routed | ≤ 0 | 0 |  |  | 0 | OpenROAD flow (flow) |
| logic_setup_slack | ≥ 0 ns | 1.499 |  |  | 1.499 | OpenROAD flow (flow) |
| logic_hold_slack | ≥ 0 ns | 0.0554 |  |  | 0.0554 | OpenROAD flow (flow) |
| logic_derate | ≥ 5 % | 5 |  |  | 0 | OpenROAD flow (flow) |
| lock_across_temperature | ≥ 0 MHz | -104.3 | -108.2 | -91.86 | -108.2 | schematic, capbank extracted; oscillator runs (drift) |
| kvco_positive | ≥ 1 MHz/V | 333 | 289.8 | 365.1 | 288.8 | schematic, capbank extracted (vco) |
| reach_up | ≥ 73 MHz | 125.1 | 130.5 | 123.4 | 50.38 | schematic, capbank extracted (vco) |
| reach_down | ≥ 73 MHz | 124.9 | 123.3 | 123.8 | 50.3 | schematic, capbank extracted (vco) |
| kvco_flatness | ≤ 1.3 | 1.253 |  |  | 0.04711 | schematic, capbank extracted (vco) |
| swing | 0.4 to 0.65 V | 0.5886 | 0.5108 | 0.562 | 0.06138 | schematic, capbank extracted (vco) |
| pair_saturation | ≥ -0.4 V | -0.3541 | -0.2901 | -0.3214 | 0.0459 | schematic, capbank extracted (vco) |
| tail_rule | ≤ 0 | 0 | 0 | 0 | 0 | schematic, capbank extracted (vco) |
| startup_gain | ≥ 3 |  | 3.326 |  | 0.326 | schematic, capbank extracted (vco_core) |
| tail_start | ≤ 2 us | 0.3354 | 0.5195 | 0.2086 | 1.481 | schematic (tail_start) |
| hold_deviation | ≤ 5 mV | 0.4682 | 0.3599 | 0.6096 | 4.39 | schematic (hold) |
| counter_ratio_low | ≥ 127.9 | 128 | 128 | 128 | 0.1003 | schematic (divider) |
| counter_ratio_high | ≤ 128.1 | 128 | 128 | 128 | 0.07623 | schematic (divider) |
| icp_r1 | 2 to 4 V | 2.664 | 2.493 | 2.834 | 0.4935 | schematic (cp) |
| static_offset | ≤ 10 ps | 13.39 | 18.53 | 13.94 | -8.528 | schematic (pfd) |
| filter_c1 | -5 to 5 % | 0.006788 | 0.0218 | 0.005388 | 4.978 | schematic (lpf) |
| filter_r1 | -5 to 5 % | 0.02884 | 0.01877 | 0.03722 | 4.963 | schematic (lpf) |
| lock_hold | ≤ 20 ppm | 7.696 | 7.282 | 12.56 | 7.443 | schematic, capbank extracted; two-run form (loop) |
| no_slip | ≤ 0 | 0 | 0 | 0 | 0 | schematic, capbank extracted; two-run form (loop) |
| correction | ≥ 1 | 1 | 1 | 1 | 0 | schematic, capbank extracted; two-run form (loop) |
| spur_250m | ≤ -40 dBc | -70.41 | -73.07 | -65.57 | 25.57 | schematic, capbank extracted (spur) |
| spur_125m | ≤ -40 dBc | -81.52 | -78.03 | -73.66 | 33.66 | schematic, capbank extracted (spur) |
| osc_phase_noise | ≤ -100 dBc |  | -93.04 |  | -6.958 | schematic, capbank extracted; estimate from sensitivities and device noise (model) |
| tail_conversion | -2 to 2 dB |  | -0.6137 |  | 1.386 | schematic, capbank extracted; estimate against two oscillator transients (model) |
<!-- end of results -->

## Power

The loop's power in lock comes from the loop bench's 40-cycle transistor run of the whole level
(schematic with the drawn bank extracted, CI run of 194dec2), averaged over its last 20
reference cycles.

| corner | vcc (1.5 V domain) | vdd (1.2 V domain) | total |
|---|---|---|---|
| tt | 25.1 mW | 1.9 mW | 27.0 mW |
| slow | 21.8 mW | 1.5 mW | 23.3 mW |
| fast | 28.4 mW | 2.2 mW | 30.6 mW |

Blocks measured on their own:

| block | power | run |
|---|---|---|
| outbuf, 50 fF a side | 7.7 mW at tt, 5.9 at slow, 9.3 at fast | buf bench, CI run of 194dec2 |
| oscillator core (vcc), tail code 15, code 63 | 8.1 mW at slow | vco_core bench at slow, CI run of 194dec2 |
| peak detector | about 0.1 mA at every corner, amp_en high; off in lock | peakdet bench, `signoff sim` at each corner |
| first cml_div2 stage | 4.0 mW at slow | cml_div2 bench at slow, `signoff sim` at ad49388 |
| cml2cmos | 0.44 mW at slow | cml2cmos bench at slow, `signoff sim` at ad49388 |
| refbuf | 0.11 mW at slow | refbuf bench at slow, `signoff sim` at ad49388 |
| one tspc_div2 | 0.04 mW at slow | tspc_div2 bench at slow, `signoff sim` at ad49388 |
| logic (herzlock_ctrl, own supply) | 4.8 mW at slow, 7.4 at fast | flow bench at 05c14f2, OpenSTA's vectorless estimate |

The logic's figure is not in the loop's total, because the logic runs from supply pins of its
own (Integration notes).

## Plots

![tuning curves](tuning.png)

*Frequency against vtune for all 64 codes at tt, 27 C (vco bench, schematic with the drawn
bank extracted, the tail table's codes, CI run of 194dec2).*

![lock transient](lock.png)

*vtune and the phase error in the 40-cycle transistor run at tt, reference 120 ps ahead
(loop bench, schematic with the drawn bank extracted, the tail table's codes, CI run of 194dec2).*

![phase noise by source at slow](phase_noise.png)

*Phase noise by source at slow, estimated from simulated sensitivities and device noise with
the drawn bank extracted (jitter bench on the benches and cells of fa06070, 0.485 ps, the pump
89 % of it; the model bench gave the same in that CI run, and 0.522 ps in the CI run of 194dec2,
with the tail DAC and the peak detector, for which the plot has not been remade).*

![drawn bank](capbank_layout.png)

*The drawn bank (layout/capbank.py at ecf0741).*

## Integration notes

- **Supplies.** vcc 1.5 V ± 5 % and vdd 1.2 V ± 5 %, each through its own bond wires. The
  logic (herzlock_ctrl) needs supply pins of its own: its current drawn from vdd's bond wires
  rings vdd near 250 MHz, and the spur bench then read the 125 and 250 MHz spurs 3 to 8 dB over
  their −40 dBc (doc/failures.md, spur bench).
- **Reference.** 500 MHz, 0.8 V swing with 100 ps edges from a 50 ohm source in the benches;
  the loop compares rising edges only.
- **Output load.** outbuf drives 50 fF a side (the serializer's clock input and its wire);
  more load slows the edges and moves the duty.
- **Start-up and reset.** Hold rst_n low until both supplies are up; the divider's rstb goes
  with it. Search and lock take search_lock_time (Results); read STATUS until cal_done or
  cal_fail.
- **Test pins.** vtune and fb carry no load in the benches: probe them only through a high
  impedance.
