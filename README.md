# herzlock

herzlock is a 16.0 GHz integer-N LC PLL on IHP SG13G2, the transmit clock of a 32 Gb/s
half-rate NRZ serializer. A 500 MHz reference is multiplied by 32. The band is set by a 6-bit
binary switched-capacitor bank that a counter-based binary search picks (adaptive frequency
calibration, ported from a 0.13 um CMOS synthesizer to HBTs); the loop then locks on a
staggered MOS varactor. Every analog block is a hand-written ngspice subcircuit of the kit's
devices; the logic is SystemVerilog; the loop's event model is C++ around the Verilated logic.

## Block diagram

```
           1.2 V domain                                     1.5 V domain (vcc)
ref 500M ─► refbuf ─┬──► pfd ─up/dn─► cp ─► lpf ─vtune─► varactor ◄─ vvar
                    │     ▲ (buffered   ▲hold ▲vmid ▲c1   capbank  ◄─ band[5:0]
                    │     │  inputs)    └─sense─────┘     vco_core    coil (pi model, Q = 10)
                    │     │ fb 500M                       tank ══► outbuf ══► 50 fF per side
                    │     │                                ║
                    │     │                                ╚══► cml_div2 ×4, 16 → 1 GHz
                    │     │                                     (AC-coupled inputs)
                    │     └─ tspc_div2 ◄── cml2cmos ◄══════════════╝
                    │          │ 500M
                    │          └► tspc_div2 ×2 ─► cnt_clk 125M ──┐
                    └► tspc_div2 ×2 ─► clk 125M ─► herzlock_ctrl (SV) ◄┘
                          sequencer, band search, counter, lock detect, registers
                          ─► hold (pfd, cp), icp[2:0], band[5:0], bias_en, locked, lol
bias: constant-gm core with start-up for the tails; Icp from vdd/2 over an rppd matched to R1;
vmid and vvar from one sg13_lv_nmos replica. The pump's matching amplifier reads the filter's
C1 (sense).
```

## Results

Every figure is a schematic simulation in ngspice (no block is drawn or extracted yet) or a
figure of the C++ event model fitted at the corner, and names the run that made it. "CI run"
is `.ci/run` (the whole `signoff run`) on a clean clone of commit dd194fa; the benches' own
names follow in brackets.

| row | limit | tt | slow | fast | from |
|---|---|---|---|---|---|
| band search and lock from reset (search_lock_time) | ≤ 80 us | 61.8 us | 63.0 us | 62.8 us | model fitted at the corner (model) |
| restarts (search_no_restart) | 0 | 0 | 0 | 0 | model fitted at the corner (model) |
| closed-loop bandwidth (loop_bandwidth) | 4 to 12 MHz | 8.93 MHz | 9.38 MHz | 7.00 MHz | model fitted at the corner (model) |
| peaking (loop_peaking) | ≤ 1.5 dB | 0.30 dB | 0.25 dB | 0.42 dB | model fitted at the corner (model) |
| lock error, last 20 cycles of the settling runs (lock_typical, lock_corners) | ≤ 20 ppm | 10.2 ppm | 5.4 ppm | 18.1 ppm | schematic, oscillator and dividers behavioural (loop) |
| worst 20-cycle error over the last 60 cycles (lock_hold) | ≤ 20 ppm | 15.6 ppm | 7.1 ppm | 20.0 ppm | schematic, oscillator and dividers behavioural (loop) |
| least phase error a run starts from (lock_phase_step) | ≥ 100 ps | 114 ps | 118 ps | 10 ps | schematic (loop) |
| cycle slips, every run (no_slip) | 0 | 0 | 0 | 0 | schematic (loop) |
| error after ten cycles within 0.9 of the start (correction) | 1 | 1 | 1 | 1 | schematic, whole transistor level (loop) |
| model against transistors, 40 cycles (model_agreement) | ≤ 20 % | 21.1 % | 9.6 % | 80.7 % | schematic and model (loop) |
| power in lock, both supplies (power) | ≤ 55 mW at tt | 29.1 mW | 23.6 mW | 35.1 mW | schematic, whole transistor level (loop) |
| logic bench failures / unreachable flagged / reset unknowns | 0 / ≥ 1 / 0 | 0 / 4 / 0 |  |  | Verilated logic in the model; Icarus (logic) |
| start-up loop gain, code 63 (startup_gain) | ≥ 3 at slow |  | 2.36 |  | schematic (vco_core) |
| vtune off vmid in hold (hold_deviation) | < 5 mV | 0.48 mV | 0.36 mV | 0.64 mV | schematic (hold) |
| cnt_clk over the oscillator (counter_ratio) | 128 ± 0.1 | 128.007 | 128.024 | 128.000 | schematic (divider) |
| static phase offset, worst of 0.30 / 0.535 / 0.90 V (static_offset) | ≤ 10 ps | 13.4 ps | 18.5 ps | 13.9 ps | schematic (pfd) |
| C1 seen with the pump attached (filter_c1) | ± 5 % | +0.01 % | +0.02 % | +0.01 % | schematic (lpf) |
| R1 seen with the pump attached (filter_r1) | ± 5 % | +0.03 % | +0.02 % | +0.04 % | schematic (lpf) |
| frozen code, both bracketing codes (lock_across_temperature) | ≥ 0 MHz | 63.3 MHz | -60.3 MHz | 2.4 MHz | schematic (drift) |
| Icp R1 at −40 / 105 C (icp_r1) | 2 to 4 V | 2.66 / 2.78 V | 2.49 / 2.55 V | 2.83 / 3.05 V | schematic (cp) |


The oscillator bench did not run to its end in this issue's CI run. It was stopped at minute
43, with every later bench waiting behind it; see "CI's time".
- The oscillator's rows come from the first loop's CI run, on the same core:
  - lowest band at 0.30 V: 14.08 to 15.40 GHz (limit ≤ 15.6);
  - highest band at 0.90 V: 18.52 to 19.48 GHz (≥ 16.4);
  - least overlap: 69.7 % (≥ 30);
  - least step: 46.6 MHz (≥ 40);
  - divider errors: 0;
  - least gain: 317 MHz/V;
  - reach: at least 103 MHz up and 109 MHz down;
  - gain peak/mean at tt: 1.25 (≤ 1.3).
- The coil has since gained its metal's temperature coefficient. With it, single runs at slow
  (105 C) and fast (−40 C) give:
  - code 63 at 0.30 V: 13.983 and 15.327 GHz;
  - code 0 at 0.90 V: 18.54 and 19.33 GHz;
  - the chain divided by 16 in all four runs (`signoff sim` of a probe bench, schematic).

The model's fit of the bank by the tank equation misses the held-back code 63 by
88 / 81 / 14 MHz at tt / slow / fast (the code nearest 16 GHz, which the loop uses, is fitted from its own runs). Kvco
at the lock point (25 mV steps) is 499 / 538 / 391 MHz/V and Icp at the lock voltage
244 / 207 / 289 uA at tt / slow / fast (model bench).

![tuning curves](doc/tuning.png)

*Oscillator frequency against vtune (0.30, vmid, 0.90 V) for all 64 codes, typical, 27 C:
schematic, the first loop's CI run of the vco bench at tt (before this issue's changes; the
oscillator core is the same, the coil now has its metal's temperature coefficient). Made by
doc/plots.py from that run.*

![lock transient](doc/lock.png)

*vtune and the feedback's phase error in the whole transistor loop at typical, reference 122 ps
ahead at the first comparison after hold's release: schematic, the first loop's CI run of the
whole transistor settling run (now `make loop`). Made by doc/plots.py from that run.*

## Registers

Writes are synchronous (`reg_we` in the 125 MHz clock domain); read data is registered and
valid one clock after the address. Unmapped addresses read 0.

| addr | name | bits (reset value) | notes |
|---|---|---|---|
| 0 | BAND | [5:0] override code (0), [8] override enable (0) | taken once, when the start-up settle ends; the search is skipped |
| 1 | ICP | [2:0] pump code (3) | Icp = (1 + icp) x 60 uA |
| 2 | P | [15:0] count window, clock cycles (1024) | held for a whole search, and for each lock window |
| 3 | THR | [7:0] search threshold, counts (4) | held for a whole search, restart included |
| 4 | LOCK | [7:0] lock tolerance, counts (2); [11:8] windows K (4) | held for each lock window; K = 0 acts as 1 |
| 8 | STATUS (read only) | [0] cal_done [1] cal_fail [2] restarted [3] locked [4] lol [5] search busy [6] last window timed out; [13:8] band code | lol is sticky until reset |
| 9 | COUNT (read only) | [15:0] last count M | 0 after a time-out |

## Set-up and the two commands

On a fresh machine of this project's kind (Debian with ngspice, Icarus Verilog, Verilator,
Yosys, g++ and the `signoff` command), from a clone:

    make loop     # the main job: the band search against the oscillator in hold, then the
                  # whole transistor loop at typical from the code it picks, each sign, and
                  # the settling runs with the behavioural oscillator from vmid (about 3 hours)
    make test     # the project's tests: measurements, the event model, the logic benches

Each installs what it needs first (`make deps`: the Python packages of requirements.txt) and
fails with a clear message if a tool is missing. `.ci/run` runs `make test`, then `signoff run`
whole on each configuration in signoff/, and prints the pending list. `make two-run
CORNER=slow` runs CI's loop bench at one corner.

## CI's time

CI aims at 30 minutes and must stay under 45; it does not yet. Its last whole run did not reach its end here. This issue's CI run was `.ci/run` on a clean
clone of dd194fa, on 8 cores, with other simulations on the machine for its first 45 minutes.
- `make test` took about 2 minutes.
- `signoff run` keeps 8 jobs at a time and takes them in the rows' order:
  - the seven oscillator jobs start first, and the model, loop, drift and cell benches follow
    one slot at a time;
  - the oscillator jobs run niced below the loop's runs, and had done about a fifth of their
    runs at minute 43;
  - they were then stopped by hand so that the rest could finish;
  - since then the oscillator's runs have the same priority as the rest. Niced, they kept seven
    slots busy while everything else queued behind them.
- My estimate of a whole run on this machine, from the table below: about 700 core-minutes
  (oscillator bench 350 to 450, loop 190, model 55, drift 70, cell benches 40). That is 95 to
  110 minutes on 8 cores: within CI's limit of 120, far over 45.
- The benches' limits are set to at least twice what they took here (the oscillator's to 115
  minutes).

| bench | runs (corner x temperature) | CPU, core-minutes | wall, minutes |
|---|---|---|---|
| model | 3 | 17.8 / 13.6 / 24.8 | 8.5 / 6.7 / 12.6 |
| loop | 3 | 63.8 / 61.3 | 44.3 / 40.0 |
| drift | 3 | 22.7 / 21.8 / 23.7 | 40.5 / 40.0 / 40.8 |
| logic | 1 | 0.4 | 0.6 |
| loop (fast) | | 88.1 | 61.7 |
| vco | 7 | not measured: stopped at minute 43 with about a fifth of its 931 runs done | |

The oscillator bench is the largest part: every code at both window ends at six corner and
temperature points (768 runs of 3 ns of the oscillator level with its loads) plus the typical
point. Stepping the codes inside one run was built and measured (doc/failures.md, oscillator):
it cost about four times as much, because each bank bit's switch nodes settle through the
bank's bias resistors in 5 to 120 ns. The settling run of the two-run form from vmid (about
35 core-minutes a run, 1.2 s of CPU a ns of loop) is in the main job; CI's settling runs start
from the lock voltage.

## Sign-off

The project's sign-off is the machine's `signoff` command (`signoff help`), which the project
needs and does not contain. Its last line is the verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which
holds every row of the specification not yet met and every cell, bench and fault not yet
built, each with its reason.

- `signoff/herzlock.toml`: the configuration (cells, benches, the project's own rows, faults)
  including `signoff/herzlock.limits.toml`, an equal copy of the locked limits;
  `signoff/capbank.limits.toml` waits for the drawn bank.
- `signoff sim signoff/herzlock.toml BENCH --corner tt` runs one bench while designing.

Pending (signoff/pending, as it stands):

- `herzlock:spec:lock_across_temperature`: -60.3 MHz at slow (drift bench, CI run of dd194fa), now that both codes bracketing 16 GHz are frozen (DR-21): code 32, picked at -40 C, reaches only 15.940 GHz at 105 C; tt 63.3 MHz, fast 2.4 MHz. The tank drifts about 150 MHz over the junction range at slow, more than the window's reach; open: more reach or less drift
- `herzlock:spec:lock_phase_step`: 9.8 ps at fast (loop bench, CI run of dd194fa; tt 114, slow 118 ps): the settling run places its first comparison from a pre-run in hold at vmid, but the run itself starts C1 at the lock voltage under hold for 30 ns, and at fast that moved the first comparison by about 130 ps (reference ahead -9.8 ps, behind -248.9 ps); the transistor runs at fast start at +120.2 and -119.7 ps
- `herzlock:spec:jitter`: bench model prints no jitter_ps yet: no impulse sensitivity function or .noise runs, and the bank is not drawn or extracted (next issue)
- `herzlock:spec:ref_spur`: bench spur not built yet
- `herzlock:spec:ref_spur_mismatch`: bench spur not built yet
- `herzlock:spec:duty_cycle`: bench buf not built yet (the outbuf cell bench gives 50.0 % at tt, slow and fast without mismatch)
- `herzlock:spec:duty_cycle_mismatch`: bench buf not built yet
- `herzlock:spec:model_agreement`: 21.1 % at tt, 9.6 % at slow, 80.7 % at fast (CI run of dd194fa; at fast the 40-cycle transistor run ends at +124.9 ps, back where it started, while the model settles: the lock voltage from the fit is off there; 39.5 % in a first run whose fit came from unsettled oscillator runs): the 4-cycle change of phase error is largest in the first cycles after hold's release, where the model's start (hold's tie, the pump's first pulses) differs most
- `herzlock:spec:logic_routed`: bench flow (the kit's OpenROAD flow on the logic) not built yet
- `herzlock:spec:logic_setup_slack`: bench flow not built yet
- `herzlock:spec:logic_hold_slack`: bench flow not built yet
- `herzlock:spec:logic_derate`: bench flow not built yet
- `herzlock:spec:static_offset`: 13.4 ps at tt, 18.5 at slow, 13.9 at fast (pfd bench, CI run of dd194fa): the pump's own offset (a fixed charge at its switching edges, DR-16) sets it; the detector's skew is within 2 ps. A pump with new steering drivers exists in the history (048b0d1), taken back because it had not been through the loop benches
- `herzlock:spec:startup_gain`: 2.36 at slow, code 63 (vco_core bench, CI run of dd194fa); attempts: the old core with the coil's loss at 105 C and the bias cell's tail; 200 fF coupling with a x45 tail, 2.73 at slow; 0.73 pF coupling with a x45 tail, 3.13, but its 7.3 ns base bias moved the frequency for 20 to 30 ns after every start and code change, so it was taken back
- `bench_spur`: the reference-spur bench (refbuf + pfd + cp + lpf in lock with Kvco) is not built
- `bench_buf`: the buffer bench (vco + outbuf, 50 fF per side, duty under mismatch) is not built
- `bench_flow`: the OpenROAD flow script on herzlock_ctrl is not built
- `layout_capbank`: the capbank is not drawn (gdstk), checked (DRC, LVS) or extracted; signoff/capbank.toml does not exist
- `fault_circuit_model`: the circuit fault tests/faults/pump_reference_halved.patch (the pump's reference at half width, Icp doubled) is built and caught at tt by loop_bandwidth, 14.26 MHz against at most 12 (model bench on a patched copy, run by hand); it is not a [[fault]] entry yet: a fault reruns the model bench at every corner, about 45 core-minutes, and CI is already past its time
- `fault_circuit`: the second circuit fault (spur or buffer bench) is not built
- `crossings`: the crossing runs (slow and cold, fast and hot at low supply, passives against transistors) are not run yet; doc/crossings.md is not written
- `fault_layout`: the layout fault is not built
- `doc_datasheet`: the datasheet and the porting note are not written

## Layout of the project

| folder | what |
|---|---|
| cells/ | one hand-written subcircuit a leaf cell (coil, vco_core, capbank, varactor, outbuf, cml_div2, cml2cmos, tspc_div2, refbuf, pfd, cp, lpf, bias) |
| levels/ | the levels above the cells: vco, divider, loop_core, herzlock |
| benches/ | one ngspice deck a cell; the command benches vco, drift, loop (benches model, loop and full) and logic; sizing sweeps |
| benches/herz/ | measurement code, the model's fits, the settling run of the two-run form |
| behav/ | the behavioural oscillator and dividers of the settling run; the behavioural loop that set the loop numbers |
| rtl/, tb/ | the logic (herzlock_ctrl: seq, band_search, freq_count, lock_detect, regs) and its Icarus benches |
| model/ | the C++ event model around the Verilated logic, its logic bench, and the linear loop |
| doc/ | cell contract, sizing tables, loop numbers, review table, design failures, plots |
| tests/ | unit tests; tests/cases/ (self-written inputs); tests/faults/ (planted bugs) |
