herzlock design review table
============================

Every finding of the reviews (DR-1 to DR-12 on the plan, DR-13 to DR-22 at the first loop,
DR-23 to DR-27 on the extended plan, DR-28 to DR-35 on the built loop, DR-36 to DR-40 on its
second cut) and the second review's case, with the failing case, its
severity, the fix or the reason for none, the test or run that shows it, and the result. All
figures are schematic simulations or the event model; since commit b5410fb every herzlock
bench that holds the bank simulates the drawn bank's extraction, and figures of earlier runs
are of its schematic. "CI run" is the
whole ``.ci/run`` on a clean clone of the commit named in the README; a cell bench's figures
come from ``signoff sim signoff/herzlock.toml BENCH --corner C``.

Severity: *lock* (the loop would not lock or would lock wrong), *row* (a specification row
would fail or pass falsely), *margin* (a budget is thinner than planned).

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - DR-1
     - MOS varactor gaining capacitance as vtune rises: the loop runs to a rail
     - lock
     - gates AC-coupled and biased at vvar, vtune on sources and drains
     - vco bench ``kvco_min_mhz_per_v`` (row ``kvco_positive``, every corner, both temperature
       ends); loop bench from both signs of phase error
     - met: least gain 304 to 374 MHz/V over every code run and both halves, every corner and both temperature ends (CI run of 88cd4a5)
   * - DR-2
     - divider clock inputs at the tank's 1.5 V common mode: nothing divides
     - lock
     - every cml_div2 input AC-coupled and biased from a Vbe-referenced level
     - divider bench at every corner (row ``counter_ratio_low`` / ``_high`` runs it)
     - met: cnt_clk / f = 128.00 to 128.02 at every corner (divider bench, CI run of 88cd4a5)
   * - DR-3
     - filter sized from crossover: 45 to 49 deg, 1.9 to 2.4 dB
     - row
     - crossover about 5 MHz, zero far below, C1/C2 about 90, third pole from R3 and the varactor
     - model bench ``bandwidth_mhz`` and ``peaking_db`` (rows ``loop_bandwidth``,
       ``loop_peaking``) at every corner
     - met: 9.0 / 9.3 / 7.0 MHz and 0.30 / 0.25 / 0.42 dB at tt / slow / fast (model bench, CI run of 88cd4a5)
   * - DR-4
     - lock on the varactor's steepest slope, hidden by a 3-point Kvco table
     - row
     - four staggered sections; the model fits Kvco at the lock point from 25 mV steps
     - vco bench ``kvco_peak_over_mean`` (row ``kvco_flatness``, tt); model bench
       ``kvco_lock_mhz_per_v``
     - met: peak/mean 1.25 at tt, 27 C; 503 / 535 / 393 MHz/V at the lock point (vco and model benches, CI run of 88cd4a5)
   * - DR-5
     - Icp R1 following mobility: 0.75 to 1.35 over corners
     - margin
     - Icp from a voltage across an rppd matched to R1
     - cp bench ``icp_r1_v`` at every corner and both temperature ends (row ``icp_r1``, 2 to 4 V)
     - met: 2.49 to 3.05 V over every corner and both temperature ends (cp bench, CI run of 88cd4a5)
   * - DR-6
     - reach short of the search error; vmid not tracking the C-V step
     - lock
     - window span of at least 225 MHz; vmid and vvar from one replica
     - vco bench ``reach_up_mhz``, ``reach_down_mhz`` (rows ``reach_up``, ``reach_down``,
       at least 73 MHz)
     - met: at least 84.7 MHz up (fast, -40 C) and 122.1 MHz down (tt, -40 C; vco bench, CI run of 88cd4a5)
   * - DR-7
     - a 40 MHz step against a short range; start-up at slow with the bank all on
     - row
     - range 14.8 to 18.2 GHz at tt; start-up gain of at least 3 at slow
     - row ``osc_band_step``; vco_core bench (row ``startup_gain``)
     - step 41.2 MHz at tt met (code 62 to 63 at 14.44 GHz, drawn bank extracted); start-up gain 2.29 at slow missed, open in signoff/pending (CI run of 5ee6a0c)
   * - DR-8
     - pump injecting during the search: 25 to 50 MHz of band error
     - lock
     - hold steers the pump into its replica, holds the detector in reset, ties vtune to vmid
     - hold bench ``dev_mv`` (row ``hold_deviation``, under 5 mV)
     - met: 0.48 / 0.36 / 0.64 mV at tt / slow / fast (hold bench, CI run of 88cd4a5)
   * - DR-9
     - counter counting f/64: cal_fail at every corner
     - lock
     - cnt_clk = fb / 4 = f/128
     - divider bench ``cnt_ratio`` (rows ``counter_ratio_low`` and ``_high``); logic bench
       M = P = 1024 at 16.000 GHz
     - met: 128.00 to 128.02 (divider bench, CI run of 88cd4a5); the logic bench passes
   * - DR-10
     - final code never measured; one-sided cal_fail
     - lock
     - a 7th window on the final code; cal_fail on the best error of all windows
     - logic bench cases on codes 0, 41 and 63, at and one over the threshold above and below
       the bank
     - every case passes (logic bench, CI run); the Icarus search bench's ``top``, ``bottom``,
       ``atthr`` and ``overthr`` tables pass too
   * - DR-11
     - a dead counter clock hangs calibration
     - lock
     - counter domain reset asynchronously; every window times out at 2P with M = 0
     - logic bench cases ``dead_cnt_clk`` and ``dead_cnt_clk_upper_half``; randomised counter
       bench (tb/tb_freq_count.sv)
     - cal_fail at 235 us with 14 timed-out windows; cal_fail on code 31 with the upper half
       dead; counter bench: 0 failures over seeds 1 to 60
   * - DR-12
     - first divider failing at the top of the range
     - row
     - first cml_div2 divides over the oscillator's whole range
     - row ``divider_follows`` at every corner and both temperature ends
     - met: with the drawn bank extracted and xcfix kept, code 0 at 0.90 V runs at 18.06 GHz at slow, -40 C, where the first stage divides up to about 18.45 GHz, and the chain divides at every corner and temperature end, up to 18.98 GHz at fast, 105 C (vco bench, CI run of 5ee6a0c). With the bank's schematic it failed at 18.79 GHz there (CI run of 88cd4a5)
   * - DR-13
     - the review's own checks never ran in CI
     - row
     - a row of the project's own for each figure the review relies on
     - the rows ``kvco_positive``, ``reach_up``, ``reach_down``, ``kvco_flatness``,
       ``startup_gain``, ``hold_deviation``, ``counter_ratio_low``, ``counter_ratio_high``,
       ``icp_r1``, ``static_offset``, ``filter_c1``, ``filter_r1``, ``lock_hold``, ``no_slip``,
       ``correction`` in signoff/herzlock.toml
     - each is judged in the CI run; the ones missed stand in signoff/pending with their figures
   * - DR-14
     - the pump's matching amplifier hung 10 pF on the filter (C1 read 64 pF)
     - row
     - the amplifier reads C1's top plate through the new ``sense`` port; its low-pass is gone
     - lpf bench ``c1_err_pct``, ``r1_err_pct`` with the pump attached (rows ``filter_c1``,
       ``filter_r1``, within 5 %)
     - met: C1 within 0.03 % and R1 within 0.04 % at every corner (lpf bench, CI run of 88cd4a5)
   * - DR-15
     - fb's weak edge and state-dependent load: lock 22 to 30 ps off
     - row
     - a buffer for each detector input inside the pfd cell, sized like refbuf's last stage, with
       a dummy load balancing fb's slower edge
     - pfd bench with refbuf and a loaded TSPC at vtune 0.30, 0.535 and 0.90 V (row
       ``static_offset``, 10 ps)
     - detector skew +1.8 / +1.0 / -0.2 ps (tt / slow / fast); the static offset stays at
       13.4 / 18.5 / 13.9 ps, set by the pump (DR-16): open. fb's period alternation after the
       buffer is 8.4 ps at tt (the counter's TSPC loads fb): open
   * - DR-16
     - the pump's switches not driven to VGS = vdd: its offset moves with vtune
     - row
     - open: the pump's offset is 13 to 20 ps at the three vtune points. Two-stage steering
       drivers that switch make-before-break (commit 4d1d889) brought the static offset to
       3.0 / 4.1 / 6.0 ps but cost a fifth of the pump's gain, and at slow the loop's settling
       ran past its run (lock_hold 37.8 ppm, CI run of 9ecd516); taken back
     - pfd bench ``pump_offset`` at 0.30, 0.535 and 0.90 V
     - tt 13.1 / 15.2 / 13.6 ps, slow 16.3 / 17.3 / 19.5, fast 12.7 / 13.7 / 9.1 (pfd bench):
       open, in signoff/pending under ``static_offset``. The same switching edges cost gain: in
       steady cycles the pump delivers 0.60 to 0.69 of Iup and 0.77 to 0.81 of Idn per unit of
       phase (model bench's fit, CI run of 571e07f), which the model now carries
   * - DR-17
     - start-up margin at slow-hot resting on a lossless coil and an ideal tail
     - margin
     - the coil's loss follows TopMetal2's temperature coefficient; vco_core's bench is fed by the
       bias cell; the core's resizing is open (see doc/failures.md, oscillator)
     - vco_core bench at slow, code 63 (row ``startup_gain``)
     - 2.37 at slow, code 63, with the coil's loss at 105 C and the bias cell's tail (vco_core bench, CI run of 88cd4a5): under 3, open (signoff/pending lists the attempts)
   * - DR-18
     - one quiet 40 ns window passed lock; the preset was a guess
     - row
     - ``lock_hold_ppm`` over the last 60 cycles; the preset is the lock voltage of the fitted
       model at the searched code
     - loop bench ``lock_hold_ppm`` (row ``lock_hold``) at every corner
     - met: 11.2 / 7.0 / 19.3 ppm at tt / slow / fast (loop bench, CI run of 88cd4a5)
   * - DR-19
     - the ten-cycle checks could not fail
     - row
     - slips counted on the unwrapped phase; correction when the error after ten cycles is at most
       0.9 of the start with the same sign
     - measurement tests with a full slip and a constant error (tests/test_measure_lock.py); loop
       bench ``slips`` and ``correction_ok`` (rows ``no_slip``, ``correction``)
     - met: no slip in any run, and every transistor run corrects (loop bench, CI run of 88cd4a5); the measurement tests fail a slip and a constant error
   * - DR-20
     - the band search's own rules checked by nothing
     - row
     - a reference model of the search in the Icarus bench and in the logic bench; tables with a
       tie, an error at the threshold and one over
     - logic bench; planted tie-rule slip (fault ``logic_tie_rule``)
     - met: the logic bench passes and the planted tie-rule slip is caught (CI run of 88cd4a5)
   * - DR-21
     - the drift row froze the ideal code, not the searched one
     - row
     - both codes that bracket 16 GHz at vmid are frozen; the worse margin is printed
     - drift bench ``margin_mhz`` (row ``lock_across_temperature``)
     - missed: -79.1 MHz at slow, -0.5 at tt, +23.7 at fast (drift bench, drawn bank extracted, CI run of 5ee6a0c), open in signoff/pending with the drift's split by source
   * - DR-22
     - every deck feeds vdd and vcc from ideal sources
     - row
     - the spur bench feeds vdd and vcc through a package model (1 nH and 0.1 ohm a wire) with the
       decap cell of kit MIM capacitors
     - spur bench ``ref_spur_dbc``, ``spur_250m_dbc``, ``spur_125m_dbc`` (rows ``ref_spur``,
       ``ref_spur_mismatch``, ``spur_250m``, ``spur_125m``)
     - met: -68.1 / -68.1 / -70.5 dBc at tt / slow / fast, -63.0 dBc at worst over 10 samples;
       the 250 and 125 MHz spurs at -71.3 dBc and below (CI run of 88cd4a5)
   * - DR-23
     - the settling run would cost more than the loop it stands in for
     - margin
     - behavioural oscillator and dividers with no 16 GHz node; cost measured
     - settling run at tt: 1.16 to 1.26 s of CPU a ns of loop at a 10 ps largest step, about
       35 core-minutes for a run from vmid
     - from vmid too long for CI: CI's settling runs start from the lock voltage, the runs from
       vmid are in the main job (``make loop``)
   * - DR-24
     - CI bound by total CPU and its longest chain
     - margin
     - budgets a bench; the two-run form at every corner; faults on short rows
     - CI run's CPU and wall time a bench (README)
     - CI took 97.5 minutes on 8 cores, over the 45 aimed at: the loop's 40-cycle transistor runs, the oscillator bench on the extracted bank and the pump fault's reruns of the model bench set it (README, CI's time; CI run of 571e07f, on a machine 10 to 15 % slower than for the 85 minutes of 5ee6a0c)
   * - DR-25
     - judging lock over 60 cycles fails a loop that settles late in its run
     - row
     - each settling run lasts the model's settle time for its own start, plus 60 cycles and 40 ns
     - loop bench ``settle_*_length_ns`` and ``lock_hold_ppm``
     - met: lock_hold 7.0 / 6.2 / 15.2 ppm at tt / slow / fast (loop bench, CI run of 571e07f), with the
       runs' hold start mended and the model's pump gain, which lengthens the runs to the loop's
       own settling
   * - DR-26
     - model agreement blind to loop gain, dominated by the start
     - row
     - the change of phase error over 4 cycles, over 40 cycles, with the model replaying the
       hold release
     - measurement test with 0.75 and 1.25 times the gain (22.0 and 20.5 %); loop bench
       ``model_error_pct`` (row ``model_agreement``)
     - met: 11.5 / 12.8 / 14.7 % at tt / slow / fast (loop bench, drawn bank extracted, CI run
       of fa06070; 36.0 % at slow in the CI run of 571e07f). The transistor runs' first
       comparison waits 10 ns for the divider's level converter, and the model's pump carries
       its dump node (doc/failures.md); the varactor's gate lag proved too small to see
   * - DR-27
     - a write of P during an open window hangs the search
     - lock
     - P and the thresholds latched at each start; the window ends on timer >= P - 1 with a
       time-out
     - logic bench cases ``writes_mid_window``, ``writes_mid_search``, ``writes_in_lock_watch``;
       Icarus case ``writes``
     - every case passes (logic bench, CI run)
   * - DR-28
     - the oscillator's tail bias puts its resistor and mirror noise into the tail: L(1 MHz)
       -89.8 dBc/Hz at slow against -100
     - row
     - the tail's base driven through an 8 kHz filter behind PMOS followers, with 50 mV of
       degeneration; the estimate's tail conversion checked against a direct run
     - tail_start bench (``tail_noise_1mhz_na``); model bench at slow: ``osc_l1mhz_dbc`` (row
       ``osc_phase_noise``) and ``tail_check_db`` (row ``tail_conversion``)
     - tail noise at 1 MHz 0.14 nA/rtHz at slow (1.84 before). tail_conversion met at -0.29 dB
       once the estimate takes the tail through its own node's impulse sensitivity (+27.5 dB
       before). osc_phase_noise missed at -93.5 dBc/Hz, now led by the varactor's gate levels,
       open in signoff/pending after three attempts (model bench at slow, drawn bank extracted,
       CI run of fa06070)
   * - DR-29
     - loop bandwidth at fast on its floor, judged at one lock point
     - row
     - (issue "The loop centred over its whole window")
     - model bench at the window's gain extremes
     - open
   * - DR-30
     - supply pushing modelled nowhere
     - row
     - the bank's off level through an RC; pushing measured at the 16 GHz code and followed by
       the spur bench's oscillator, which fits it itself; the logic on its own supply pins
     - vco bench ``pushing_vdd_mhz_per_v``, ``pushing_vcc_mhz_per_v`` at every corner; spur
       bench (rows ``spur_125m``, ``spur_250m``)
     - vdd at 125 MHz reaches the off switches 27 to 38 dB down at slow (2 to 24 dB before).
       Pushing from vdd -127 to -252 MHz/V over the corners and temperature ends; the spur rows
       with it: 250 MHz -71.0 / -72.5 / -68.1 dBc and 125 MHz -81.9 / -77.2 / -76.6 dBc at tt /
       slow / fast (CI run of fa06070). With the logic's current drawn from vdd the spur rows
       missed by 3 to 8 dB at every corner (doc/failures.md), so the logic keeps its own supply
       pins
   * - DR-31
     - the spur bench's reading window starts from a stale placement
     - margin
     - (issue "The loop centred over its whole window")
     - spur bench at every corner with 60 settling cycles
     - open
   * - DR-32
     - register values inside their fields break the search and the lock watch
     - lock
     - (issue "The loop centred over its whole window")
     - logic bench cases at P = 1, 8,192 and 65,535
     - open
   * - DR-33
     - the varactor's gate bias lags the tuning voltage
     - row
     - kit MIM decoupling on the divider's taps and vvar, so that each gate recovers through its
       own 20 kohm
     - vtune_step deck at slow, before and after; loop bench ``model_error_pct`` at slow
     - a 25 mV step leaves 6.4 % of its change to come after 1 ns with tau 2.2 ns (7.7 % and
       3.7 ns before; vtune_step deck, bank schematic); model_agreement met at every corner
       (DR-26)
   * - DR-34
     - no amplitude control, so start-up and drift pull against each other
     - row
     - a tail DAC in vco_core (12 fixed emitter units and switched segments of 3, 6, 12 and 24
       after the tail's filter) and a peak detector (peakdet, falling trip 0.49 to 0.51 V);
       the logic trims the tail at the searched band until amp_hi falls and keeps one code
       above
     - vco_core bench at slow, code 63, tail code 15 (row ``startup_gain``); vco bench at every
       corner and temperature end (rows ``swing``, ``pair_saturation``, ``tail_rule``); drift
       bench at every corner with both codes frozen (row ``lock_across_temperature``)
     - start-up gain 3.33 at slow (vco_core bench, capbank extracted, CI run of 194dec2);
       swing 0.51 to 0.59 V at the 16 GHz code at every corner and temperature end, at most 0.35 V of collector-base forward bias, and the table's codes confirmed by the level's own detector (vco bench, same run); lock_across_temperature still missed, now of one sign at every corner
       (-104.3 / -108.2 / -91.9 MHz at tt / slow / fast, drift bench, same run): with the tail code frozen the swing moves about 37 % over the junction
       range, and the tank's own drift exceeds the reach (signoff/pending)
   * - DR-35
     - the lock watch cannot tell phase lock from a limit cycle
     - lock
     - (issue "The loop centred over its whole window")
     - logic bench with a sign-inverted loop
     - open
   * - DR-36
     - an amplitude step before the search trims the tail at the wrong band
     - row
     - a coarse trim at band 0 before the search, the search two tail codes above its code
       (COARSE_LIFT), then the fine trim from the top code at the searched band and one
       confirming window; every bench takes its tail code from the tail table, which the vco
       bench checks against the level's own detector
     - tail_table bench at every corner and temperature end: the rule's code at band 0 and at
       the 16 GHz band, with the swing of each; logic bench cases for each path
     - at fast, -40 C: 0 at band 0 (0.64 V) and 1 at band 45 (0.56 V), where code 0 would
       give 0.44 V; at slow, 105 C: 3 at band 0 (0.51 V) and 5 at band 21 (0.53 V), where the
       coarse code would give 0.40 V, 0.8 of the trip (tail_table bench and its scratch rerun,
       schematic, capbank extracted, on 14edb4d and a7b71af); the logic bench's amplitude cases
       pass (CI run of 194dec2)
   * - DR-37
     - a tail filter below 100 kHz does not settle in the sequencer's 2 us
     - lock
     - a fast-start switch across the filter's resistor while hold is high
     - tail_start bench at every corner (row ``tail_start``, at most 2 us)
     - met: 0.52 / 0.34 / 0.21 us at slow / tt / fast with the tail DAC at its top code (tail_start
       bench, schematic, CI run of 194dec2); a tail code step settles within 2 % in 3.9 to
       4.3 ns, and the trim waits 64 ns a step (TAIL_SETTLE)
   * - DR-38
     - the bank's bias settles over longer than the logic waits, and hold falls on the final
       code change
     - lock
     - the off level filtered and the on level driven directly; hold falls IDLE cycles (256 ns)
       after the last band change, on the override path too
     - bank_settle deck at slow; logic bench: every case checks that hold falls at least IDLE
       cycles after the band's last change
     - band 23 to 24 within 1 MHz in 66 ns and bit 5 off in 185 ns at slow (extracted bank);
       the logic bench passes all 24 cases, and a sequencer that releases hold with the code
       fails it, hold falling 0 cycles after the code's change (run by hand on 3d91587)
   * - DR-39
     - THR and the lock tolerance scaled with P round to zero
     - lock
     - (issue "The loop centred over its whole window")
     - logic bench at P = 128 and 256
     - open
   * - DR-40
     - a pump code keyed on the band breaks the loop at a crossing
     - row
     - (issue "The loop centred over its whole window")
     - model bench at every corner and the crossings
     - open
   * - case 1
     - a code picked at one temperature end and frozen loses 16 GHz at the other
     - lock
     - the built window's reach covers the drift
     - drift bench (row ``lock_across_temperature``)
     - missed: see DR-21 (drift bench, CI run of 88cd4a5)

Case 1 in detail
----------------

The reach of the tuning window about vmid (at least 73 MHz a side) was sized as half a band
step plus 1.5 counts plus 20 MHz of drift. A part calibrated at one end of the junction range
and then taken to the other keeps its code, so the whole frequency drift of the tank over
145 K must fit in what is left of the reach. About 40 % of the tank capacitance is neither
bank nor varactor, and a drift of 100 ppm/K there alone moves the frequency by about 46 MHz,
more than the 20 MHz budget. The lock detector flags loss of lock and does not recalibrate,
so this is a requirement on the oscillator's drift against its reach: a code picked at either
temperature end, frozen, must leave 16 GHz inside the tuning window at the other end.

The drift bench finds the two codes that bracket 16 GHz at vmid at each end (the herzlock
level in hold, by bisection over the monotonic bank), since the search may end on either
(DR-21), freezes each, and runs the oscillator at the other end with vtune at 0.30 and 0.90 V
through the loop filter. It prints the least distance of 16 GHz inside that range as
``margin_mhz``.
