# herzlock benches

Every cell and level is benched alone in a plain ngspice deck under `benches/`, which signoff
runs at one corner (`signoff sim signoff/herzlock.toml BENCH --corner C`). signoff puts the
corner's models, temperature, `{vdd}` and `{vcc}` and the listed cells' netlist in front of the
deck, so a deck holds only its stimulus, its loads and one analysis. Clocks come from a real
source impedance with real edges, and each block drives its next stage or that stage's input
devices. The bias cell supplies every reference current, and the outputs a bench does not use go
into their destinations' input devices (one diode-connected npn13G2 or sg13_lv_nmos each).
Benches print their figures as `name = number`.

The cells' ports, design notes and figures at tt are in doc/cells.md and are not repeated here.

## Oscillator

### coil (benches/coil.sp)
The coil alone, with its centre tap on vcc. A differential AC test current of 1 A drives p
against n, so Z = v(p) − v(n), L = Im(Z)/ω and Q = Im(Z)/Re(Z). The sweep runs from 12 to
22 GHz in 0.5 GHz steps.

| figure | meaning |
|---|---|
| coil_l_nh, coil_q, coil_rp_ohm | differential L, Q and parallel loss resistance at 16 GHz |
| coil_q_14g, coil_q_19g | Q at 14 and 19 GHz |

The winding's loss follows the corner's temperature, so Q = 10 at 16 GHz holds at 27 °C only
(corner table in doc/cells.md, Oscillator).

### vco_core (benches/vco_core.sp)
The bench runs levels/vco.sp at band code 63 and vtune = 0.30 V, the lowest band and the
window's low end, where the tank's loss is highest and the start-up margin least. The tail code
is 15, the start-up code (parameter tcode), its bits at vdd levels through 2 kΩ. The bias cell
gives itail (ivco), vvar and the currents of the tank's loads. The loads are the first cml_div2
(idiv0) with an estimated 10 fF a side for the next stage, and outbuf (ibuf) with 50 fF a side
for the serializer's input. A 20 ps, 50 uA current kick starts the tank.

We read the start-up loop gain (DR-7, DR-17) from an AC run. The kick source also carries a
1 A AC test current, so Y = 1/(v(tn) − v(tp)) is the tank with the core. Y_on is taken at the
operating point and Y_off with the core's reference shorted by roff (parameter ion = 0), while
the bias cell and the loads keep their state. Then startup_gain = 1 − Re(Y_on)/Re(Y_off) at the
frequency where Im(Y_on) = 0. When that frequency falls on an end of the 12 to 22 GHz sweep the
bench prints no startup_gain, and the row fails.

The transient takes the frequency from 20 rising crossings after 2.5 ns, when the bias networks
have settled to 10 MHz, and the amplitude, the current and the pair's extremes over 3 to 4.2 ns.

| figure | meaning |
|---|---|
| vco_emitter_v, vco_vb_v, vco_vvar_v, vco_vtune_v, vco_itail_ua | operating point |
| startup_gain, vco_startup_f_ghz, vco_tank_ohm | start-up loop gain, its frequency, the idle tank's parallel resistance |
| vco_f_ghz, vco_amp_diff_v | frequency and differential amplitude (peak) |
| vco_icc_ma, vco_mw | the vco level's current and power from vcc, with its 100 uA reference |
| vco_vbc_max_v, vco_emitter_min_v, vco_vce_max_v | the pair's extremes |

### tail_start (benches/tail_start.sp)
The bias cell and vco_core's tail, without the tank: the tail's collectors sit on vcc through a
meter, and the bias cell's other outputs go into their destinations' input devices. bias_en and
hold rise at 0 through 2 kΩ with 100 ps edges (the fast-start switch closed), and hold falls at
3 us. The tail code is 15 (the start-up code), its bits at vdd levels through 2 kΩ. A .noise
at the operating point with hold low reads the tail's collector current noise. Operating points
at codes 0, 7 and 8 give the DAC's least current and its largest carry. A second, short
transient starts from the operating point with bias_en and hold high and steps the code from 15
to 7 at 2 ns (100 ps edges). Row tail_start holds the start-up within the sequencer's 2 us
(DR-37).

| figure | meaning |
|---|---|
| tail_start_us | bias_en to the last time the tail current is more than 2 % off its value at 120 us |
| tail_hold_step_pct, tail_hold_settle_us | the tail's step as the switch opens, and its settling to 0.1 % |
| tail_noise_1mhz_na, tail_noise_10mhz_na | the collector current's noise density (nA/√Hz) |
| tail_code0_ma, tail_code7_ma, tail_code8_ma | the tail current at codes 0, 7 and 8 (7 to 8 must rise) |
| tail_step_settle_ns | from the code step to the last time the tail current is more than 2 % off its value 28 ns after the step |

### vtune_step and bank_settle (benches/vtune_step.sp, benches/bank_settle.sp)
Two long oscillator runs of the vco level at slow, with the bias cell, the first cml_div2 and
outbuf as loads, whose results are recorded in doc/failures.md; no row uses them, so CI does not
run them. vtune_step drives the filter's input from 0.600 to 0.625 V at 6 ns (code 24) and
prints the tank's frequency change 1, 5, 10 and 13 ns after the step and the share still to come
at 1 ns (vtune_lag_pct; `--at vt1=0.600` gives the run without the step, whose drift is taken
off). bank_settle steps the band from 23 to 24 through the logic's output drivers at 10 ns and
runs 300 ns, for the frequency and swing against time (DR-38).

### capbank (benches/capbank.sp)
The bank's tank nodes are held at vcc (the coil's centre tap) through 1 MΩ, and a differential
AC test current drives tp against tn. At 16 GHz, Y = 1/Z gives C = Im(Y)/ω and
Q = Im(Y)/Re(Y). The bits are DC levels at vdd or vss, as the band register holds them. The
bench runs code 0, each bit alone and code 63, and then one unit cell (capbank_bit, units = 1)
off and on.

| figure | meaning |
|---|---|
| cb_c_off_ff, cb_c_on_ff, cb_q_off, cb_q_on | the bank at code 0 and 63 |
| cb_dc_total_ff | switched capacitance |
| cb_dc_bK_ff, cb_err_bK_pct | bit K's step, and its error against 2^K LSB |
| cb_bit_err_max_pct | the worst of those errors |
| cb_step_min_ff, cb_step_min_lsb | the least step over all codes |
| cb_unit_c_on_ff, cb_unit_c_off_ff, cb_unit_ratio, cb_unit_q_on, cb_unit_q_off | one unit cell |

The least step assumes that the bits add linearly. The step into a code whose lowest set bit is
t is then bit t's step less the sum of the bits below it.

### bank (benches/bank.sp, signoff/capbank.toml)
The drawn bank's extraction sits in a tank fixture: the coil's pi model as in cells/coil.sp, with
its centre tap at vcc, and 77 fF (crest) for the rest of the tank at the low end of the tuning
window (core, varactor at 0.30 V, outbuf, the first divider, xcfix and the tank bus). crest puts
code 63 of the schematic bank at 14.72 GHz at tt, as the vco bench has it. A differential AC
current drives tp against tn, and each code's frequency is where the tank's impedance turns from
inductive to capacitive (451 points from 12 to 21 GHz, one sweep a code).

| figure | tt |
|---|---|
| step_min_mhz, the least step between adjacent codes | 41 |
| f_code0_ghz, f_code63_ghz | 18.31, 14.364 |

*Extracted bank, `signoff sim signoff/capbank.toml bank --corner tt` on commit 793ee05.*

## Output buffer

### outbuf (benches/outbuf.sp)
The source is the tank's swing, a 16 GHz sine of 0.4 V a side about vcc behind 50 Ω a side, the
sides in antiphase. Each output carries 50 fF (cap_cmim, 5.77 um square) for the serializer's
clock input. ibuf comes from a bias cell on its own supplies, so the figures hold the cell's own
power only.

| figure | meaning |
|---|---|
| duty_pct | share of a period with v(op) > v(on), one cycle after 3 ns, from interpolated crossings |
| swing_mv | differential output, peak to peak, 3 to 4 ns |
| outbuf_mw | the cell's supply, 3 to 4 ns (the 0.15 mW reference is the bias cell's) |
| vbc_max_mv | highest base-collector forward voltage of the pair |
| vds_tail_min_mv | least voltage across the tail |

## Divider

### cml_div2 (benches/cml_div2.sp)
Stage 1 of the chain. The source is the tank's swing, a sine of amp a side about vcc behind
50 Ω a side, in antiphase. The load is stage 2 (a cml_div2 on the 100 uA reference), and the
references come from a bias cell on its own supplies. A frequency divides when, over 40 input
cycles after 1.5 ns, the output has half the input's rising crossings (within 2 for the
window's ends) and at least 0.3 V of differential swing.

| figure | meaning |
|---|---|
| f_low_ghz, f_high_ghz | the range about 16 GHz that divides at amp = 0.3 V, 12 to 20 GHz in 0.5 GHz steps |
| range_low_ghz, range_high_ghz | the same range on a coarse grid, 4 to 44 GHz |
| fso_ghz | self-oscillation referred to the input (2 f_out), started by one damped 50 mV cycle |
| sens_mv_f8 to sens_mv_f24 | least amp (of 10 to 300 mV) that divides at 8 to 24 GHz |
| div1_mw, swing_mv | stage 1's power and differential swing at 16 GHz, amp = 0.4 V (the 0.23 mW reference is the bias cell's) |
| clk_vbc_max | highest Vbc of the stealers at amp = 0.5 V, the top of the tank's swing |
| vce_data_min, vbc_data_max, vce_hold_min, vbc_hold_max, vds_tail_min | stage 1's master latch at amp = 0.5 V |

vce_*_min is reached by the off device, whose emitter the stealer lifts.

### cml2cmos (benches/cml2cmos.sp)
The input is a real CML output, stage 4 of the divider, a cml_div2 on its 75 uA reference. It is
clocked at 2 GHz as stage 3 clocks it, by pulses from vcc to vcc − 0.22 V a side in antiphase
with stage 3's 40 ps edges (2.2 RC, RC = 18 ps), behind stage 3's 600 Ω loads. A sine this small
left stage 4's latches half on for a quarter of each cycle, long enough to ring, and at 105 °C
stage 4 passed its clock (doc/failures.md). The load is a tspc_div2 clock input behind 20 um of
wire, and the references come from the bias cell.

| figure | meaning |
|---|---|
| duty_pct | share of the period with out > vdd/2, two cycles after 8 ns |
| cml2cmos_mw | the cell's vdd supply, 8 to 12 ns (its 75 uW reference is the bias cell's) |
| out_low_mv, out_high_mv | lowest and highest out, 8 to 12 ns |
| ftspc_mhz | the load's output frequency, 500 MHz when it divides |

### tspc_div2 (benches/tspc_div2.sp)
The clock comes from a pulse source with 40 ps edges behind 50 Ω, through two inverters that
stand for cml2cmos's output stage. q drives the next tspc_div2, as in the chain, and an
inverter of 2 um / 1 um for the detector's fb input, and qb drives the same inverter. rstb is low
for the first 3 ns and rises in 50 ps behind 1 kΩ, the logic's drive.

| figure | meaning |
|---|---|
| fdiv_mhz, duty_pct | q's frequency and duty at 1 GHz in |
| reset_q_mv | q's highest level while rstb is low |
| first_edge_ps | clk edge to q after reset |
| power_uw | the cell's own supply at 1 GHz in |
| fmax_ghz | highest input of 1.0 to 4.0 GHz in 0.25 GHz steps at which q divides by 2 at full swing, every lower one dividing too |

For fmax_ghz each frequency is its own run. The edges of clk and q are counted over the last 16
of 24 input cycles, and q must swing above 90 % and below 10 % of vdd.

### divider (benches/divider.sp)
The whole divider level at 16 GHz (DR-9), with each cml_div2 stage's operating points (DR-2).
The source is the tank's swing, a 16 GHz sine of 0.4 V a side about vcc behind 50 Ω a side.
idiv0 to idiv3 and icml come from a bias cell on its own vcc, and the run starts from its
operating point. rstb is low until 1 ns and rises in 50 ps behind 1 kΩ. fb drives an inverter
of 2 um / 1 um for the detector's input, and cnt_clk the same inverter for the logic's counter.

| figure | meaning |
|---|---|
| fb_mhz, cnt_clk_mhz | from rising edges at vdd/2, fb over seven periods after 11 ns, cnt_clk over two after 5 ns |
| fb_ratio, cnt_ratio | f_in / f_fb (32) and f_in / f_cnt_clk (128) |
| divider_mw | the level's vcc and vdd supplies, 20 to 30 ns (the references' 0.68 mW from vcc are the bias cell's) |
| sK_vce, sK_vbc, sK_clk_vce, sK_clk_vbc, sK_tail_vds | stage K (1 to 4) at its DC operating point without input: Vce and Vbc of the master's data pair, of its stealer, and Vds of that pair's tail |
| sK_vce_min, sK_vbc_max, sK_clk_vbc_max, sK_tail_vds_min | worst values over 4 to 8 ns of the run |

## Reference path and loop core

### refbuf (benches/refbuf.sp)
The reference comes from a 50 Ω source into the pad, with 50 fF for the pad, ESD and about
100 um of wire. Three runs at 500 MHz, each its own:

| run | input |
|---|---|
| 1 | 0.3 V peak-to-peak sine at 0.9 V DC, the smallest allowed |
| 2 | 1.2 V peak-to-peak sine at 0 V DC |
| 3 | 1.2 V square with 300 ps edges at 0.6 V DC, starting at its mean |

out drives a tspc_div2 clock input (the logic clock divider) and the detector's ref input (a
pfd held in reset with fb low, whose ref load is the same).

| figure | meaning |
|---|---|
| duty_pct, duty_big_pct, duty_square_pct | duty of out in runs 1, 2 and 3, time-weighted over 6 to 12 ns |
| rise_ps, fall_ps | 20 to 80 % edges in run 1 |
| power_uw | refbuf's own supply in run 1 |
| jitter_fs | added jitter an edge in run 1, an estimate |

jitter_fs is the rms noise at the second inverter's output, from .noise at the self-biased point
(where the input crosses) from 1 kHz to 20 GHz with the source's 50 Ω, over that node's slope at
its crossing.

### pfd (benches/pfd.sp)
The bench, its four runs and its figures are described in doc/cells.md (Detector, Bench).

### lpf (benches/lpf.sp)
Two chains each take a 1 A AC current into the filter's in, where the pump also sits at rest
(icp = 3, both currents steered into its dump node, hold low), each with its own bias cell.

- xf: out carries a 1 pF cap_cmim that stands for the varactor as the loop model takes it
  (doc/loop_numbers.md). The element values, the zero, the poles and pm_deg come from it.
- xf2: out carries the varactor itself, tank nodes on vcc. Its vtune capacitance is not a plain
  capacitor (the gates sit on high-ohm rppd), so only the crossover and the margin are read
  from it (fc_var_mhz, pm_var_deg).
- xf0: a bare filter with C1's plate driven and in and out held gives the drawn R1 and C1 at
  the corner.

From Z = v(out) we take tz = R1 C1 (from v(in) and v(c1)), t3 = R3 C3' (from v(in) and v(out))
and Ctot = C1 + C2' + C3' (from Z at 1 kHz). The denominator
Ctot + s (C2' t3 + C2' tz + C3' tz + C1 t3) + s² C2' t3 tz, read at 200 MHz near the third pole
where C2' and C3' differ, gives C2' and then C1 and C3'. C2' is every shunt capacitance at in and
C3' every one at out. The loop gain is G = Icp Z Kvco / (j f N) at Icp = 240 uA,
Kvco = 375 MHz/V and N = 32.

| figure | meaning |
|---|---|
| fz_mhz, fp2_mhz, fp3_mhz, f3rc_mhz | zero, second and third pole, 1/(2π t3) |
| r1_kohm, c1_pf, c2_pf, r3_kohm, c3_pf, c1_over_c2 | fitted element values |
| c1_drawn_pf, r1_drawn_kohm | the bare filter's R1 and C1 |
| c1_err_pct, r1_err_pct | fit minus drawn, in % of drawn (signed) |
| fc_mhz, pm_deg | crossover and phase margin with the 1 pF load |
| fc_var_mhz, pm_var_deg | the same with the varactor |

c1_err_pct and r1_err_pct show what the pump and the loop's other nodes add to R1 and C1. The
pump's matching amplifier reads c1 with two gates (DR-14).

### hold (benches/hold.sp)
DR-8 asks that vtune stay within 5 mV of vmid while hold is high and the detector sees a
reference far off. refbuf, pfd, cp, lpf and the varactor run with hold high. ref is 500 MHz and
fb 531 MHz, a trial band 1 GHz off, both square waves with 40 ps edges behind 50 Ω into a refbuf
each (fb's own source, a tspc_div2, gives edges of the same kind). The bias cell feeds the
pump's iref, vmid and the varactor's vvar, and the varactor (tank nodes on vcc) is the filter's
load.

A second chain holds only the pump: its hold is high and the detector's low, so the detector
runs at the 31 MHz beat. It shows that the pump's steering into its replica branch and the hold
switch hold vtune on their own. It has its own bias cell, so that the two chains share no node.

| figure | meaning |
|---|---|
| hold_dev_mv | largest vtune − vmid, in magnitude, from 20 to 120 ns |
| hold_dev_pump_mv | the same for the second chain |
| dev_mv | the worse of the two |

The bench also prints up2's peak, which shows that the second chain's detector runs.

## Command benches (Python)
These benches are scripts that signoff runs once a corner (`command = ...` in
signoff/herzlock.toml). Each writes its own ngspice decks from `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, runs them through benches/herz/spice.py (one thread a run, every run in a
folder of its own, the machine's cores shared through one queue), and prints its figures and
its own cost (`cpu_core_min`, `wall_min`). A failed run, a run that stops short of its end time
or an output it cannot read fails the bench.

| bench | script | what it runs | figures |
|---|---|---|---|
| vco | benches/vco.py | the oscillator level with outbuf and the divider's first two stages as its load, every code at vtune 0.30 V, vmid and 0.90 V at tt and 27 °C, and the bank's ends and carries at the other corners and temperatures; the whole CML chain at code 0, 0.90 V and code 63, 0.30 V; 25 mV steps about the lock point at tt; at the code nearest 16 GHz with vtune held at vmid's value through the filter, four 3.5 ns runs (4 ns below 0 °C) with vdd and vcc each ±25 mV (benches/herz/pushing.py); at the tail table's band, vtune at vmid, the tail at 15 for 6 ns and then at the table's kept code and the code below for 10 ns each, as the fine trim runs, with the level's own peak detector (benches/herz/tail.py). Every run takes its tail code from the tail table | f_low_ghz, f_high_ghz, overlap_min_pct, step_min_mhz, divider_errors, kvco_*, reach_up_mhz, reach_down_mhz, pushing_vdd_mhz_per_v, pushing_vcc_mhz_per_v, swing_v and vcb_min_v (the differential peak swing and the pair's least collector-base voltage over the kept code's last 2 ns), tail_rule_errors (amp_hi not high at the kept code or not low one below), tail_code, swing_top_v |
| tail_table | benches/vco.py tail | by hand, after a change of the oscillator: at each temperature end (and 27 °C at typical) the coarse trim at band 0 from the top code, 10 ns a code, the bisection for the band nearest 16 GHz at vmid with the tail two codes above the coarse code (the search's), and the fine trim there | each trim's kept code, swing, forward bias and frequency; the entries of benches/herz/tail.py |
| model | benches/loop.py model | the fits of every block at the corner (benches/herz/fits.py), then the C++ event model from reset through the search to lock; at slow, also the jitter estimate and its tail check (a 4 uA, 20 MHz tone at the pair's emitters in two oscillator transients of opposite sign, against the estimate's prediction) | lock_time_us, restarts, bandwidth_mhz, peaking_db, jitter_ps, osc_l1mhz_dbc, tail_check_db |
| loop | benches/loop.py | the band search of rtl/ (Icarus) against oscillator runs in hold, the settling runs of each sign with the oscillator and dividers behavioural, 40 and 10 reference cycles of the whole transistor level from the lock voltage, and the model replaying the 40-cycle run's start | lock_ppm, lock_hold_ppm, step_ps, slips, correction_ok, power_mw, model_error_pct |
| full | benches/loop.py full | the main job (`make loop`), the whole transistor level settling from the searched code, each sign | lock_ppm, lock_hold_ppm, step_ps, power_mw |
| drift | benches/drift.py | the codes that bracket 16 GHz at vmid at one temperature end with the tail at the search's code, frozen with the fine trim's tail code of that end (the tail table's) and run at the window's ends at the other end | margin_mhz, and the swing and forward bias at the other end |
| buf | benches/buf.py | the oscillator level with outbuf and its 50 fF a side at the code nearest 16 GHz, 20 output cycles | duty_pct, outbuf_mw |
| spur | benches/spur.py | refbuf, pfd, cp, lpf and bias in lock as transistors, the oscillator and dividers behavioural at the corner's gain and at its own pushing from the die's vdd and vcc (four oscillator runs ±25 mV), supplies through the package model with the decap cell; the logic on its own supply | ref_spur_dbc, spur_250m_dbc, spur_125m_dbc (from the oscillator's whole frequency deviation), *_vtune_dbc (vtune's part alone), vdd_125m_mv, vdd_250m_mv, pushing_* |
| jitter, jitter_plot | benches/herz/jitter.py | impulse sensitivity from charge kicks across the tank and at the pair's emitters (the tail's node), and .noise at frozen bias points of the cycle, each source through the fitted loop; `--tail-check` runs the fits and the tail check alone | jitter_ps and each source's share, osc_l1mhz_dbc, tail_check_db |
| logic | benches/logic.py | the logic bench around the event model (Verilator) and the Icarus reset test | failures, unreachable_flagged, reset_unknowns |
| flow | benches/flow.py | the kit's OpenROAD flow on herzlock_ctrl (flow/) | route_violations, setup_slack_ns, hold_slack_ns, derate_pct |

Every run of the herzlock level or of loop_core starts in hold with C1 at its preset (.ic) and
C2 and vtune at vmid through hold's tie, as the model's replay starts. The transistor runs' first
comparison comes after 10 ns, when the divider's level converter has settled (from the tank's
kick it moves fb by 9.7 ps with about 4 ns at slow). refbuf's input node starts
where a running reference leaves it (decks.refbuf_low), so the reference's edges lie on a 2 ns
grid from the first cycle. The fits' detector run holds each of seven phases for three cycles,
and the pump's zero and the share of each source's DC current that it delivers (pump_gain_up,
pump_gain_dn, the steady shares) come from the last two cycles of each. The pump's switch charge
comes from the spread of charge within each group against the dump node's offset, and the dump's
capacitance and amplifier from each cycle's step (pump_switch_ff, dump_pf, dump_us). The loop bench's replay runs its oscillator
at the level's own tank frequency in hold, read over the pre-run's last 2.5 ns
(replay_f_offset_mhz).

buf_codes and spur_table renew the two tables that buf.py and spur.py keep by corner (the code
nearest 16 GHz, its lock point and gain). No row uses them, so CI does not run them; they are
run by hand after each change of the oscillator.

## Sizing sweeps (benches/sizing/)
`make sizing` runs the three sweeps at tt, and benches/sizing/tables.py writes doc/sizing.md
from the data files they leave in their run folders.

| bench | devices | sweep | file |
|---|---|---|---|
| gmid_nmos | four sg13_lv_nmos, W = 10 um, ng = 4, L = 0.13, 0.25, 0.5 and 1.0 um | VGS 0 to 1.2 V, VDS 0.6 V | gmid_nmos.dat |
| gmid_pmos | four sg13_lv_pmos as above | VGS 0 to −1.2 V, VDS −0.6 V (written as magnitudes) | gmid_pmos.dat |
| ftic_npn | npn13G2, Nx = 1 and 4 (emitters of 0.96 um × 0.12 um) | IC 0.75 uA to 13 mA a device, 8 points a decade, VCE 0.8 V | ftic_npn_nx1.dat, ftic_npn_nx4.dat |

The MOS sweeps take gm, gds and Cgg (dQg/dVg, overlaps included) from the PSP model's operating
point, with fT = gm / (2π Cgg). They print gm/ID and fT at ID/W = 10 uA/um and VGS there.

The npn sweep drives both bases through 0 V meters with emitter and substrate at ground, and
runs with self-heating on. For each collector current, the DC sweep's nearest point at or above
it (1 mV steps, so within 4 %) gives the base voltage. A one-point AC run at 50 MHz then gives
h21 = ic/ib and fT = f / Im(1/h21), exact for a one-pole h21 and free of the low-frequency beta.
50 MHz lies well below fT at every current swept. The bench prints the peak fT, the collector
current there and its current density.

## Logic testbenches (tb/)
The Icarus testbenches are built by `make logic` and run by the project's tests
(tests/test_logic.py) and the logic and loop benches.

### tb_band_search.sv
Self-checks herzlock_ctrl through start-up, band search, counter, lock watch and registers. An
oscillator model takes f(code) from a band table while hold is high, and after the release the
loop pulls it to 16 GHz within vtune's reach. A reference model of the search and the lock watch
judges every count window (DR-20).

| run (vvp -n tb_band_search.vvp ...) | what it does | last lines |
|---|---|---|
| no +table | the suite of tests/cases/band_*.txt (folder by +cases=DIR), one line a case | failures, unreachable_flagged, reset_unknowns |
| +table=FILE [+quiet] | one table | failures, code, cal_fail |
| +table=FILE +partial | a table that may lack codes | need = N when the search first sets a missing code |

A band table has one `code f_ghz` line for each code 0 to 63 (`#` starts a comment, f = 0 means
no oscillation). A missing or garbled table, or a search that never ends, stops the run with
$fatal.

### tb_freq_count.sv
A randomised bench of freq_count, 600 windows with the seed from +seed=N. Each window draws p
and one oscillator event: alive throughout at 110 to 140 MHz, dead throughout, dying between the
window's start and the end of its handshake, or starting late. p changes to a random value
halfway through every window. The bench checks that:

- the window lasts the p taken at its start, or stays shut,
- done comes within 2p + 8 cycles,
- a count is right to one edge when the oscillator ran unchanged through the window and the gap
  before it, after a window that closed normally,
- a count never exceeds the window's edges, so no two windows merge across a stop,
- a window that never saw cnt_clk reports m = 0 with timeout.

It prints failures, windows and timeouts.

### tb_reset.sv
The reset test of herzlock_ctrl, run by the logic bench (benches/logic.py). Reset is asserted
twice, at power-up and asynchronously in the middle of the band search. During each reset
cnt_clk, reg_we, reg_addr and reg_wdata are X, and clk is X first and then toggles. After each
release the inputs are clean: an oscillator model on cnt_clk and every register address read in
turn, until cal_done and a few lock windows.

| figure | meaning |
|---|---|
| reset_unknowns | output bits seen X or Z at any clock edge, or on a 1 ns grid while reset is asserted |
| reset_cal_done | releases that reached cal_done (2 when both do) |
