# herzlock

herzlock is a 16.0 GHz integer-N LC PLL on IHP SG13G2, the transmit clock of a 32 Gb/s
half-rate NRZ serializer. A 500 MHz reference is multiplied by 32. The band is set by a 6-bit
binary switched-capacitor bank that a counter-based binary search picks (adaptive frequency
calibration, ported from a 0.13 um CMOS synthesizer to HBTs); the loop then locks on a
staggered MOS varactor. Every analog block is a hand-written ngspice subcircuit of the kit's
devices; the logic is SystemVerilog; the loop's linear model is C++.

## Block diagram

```
           1.2 V domain                                     1.5 V domain (vcc)
ref 500M ─► refbuf ─┬────────► pfd ─up/dn─► cp ─► lpf ─vtune─► varactor ◄─ vvar
                    │           ▲            ▲hold ▲vmid        capbank  ◄─ band[5:0]
                    │           │ fb 500M    │                  vco_core    coil (pi model, Q = 10)
                    │           │            │                  tank ══► outbuf ══► 50 fF per side
                    │           │            │                   ║
                    │           │            │                   ╚══► cml_div2 ×4, 16 → 1 GHz
                    │           │            │                        (AC-coupled inputs)
                    │           └─ tspc_div2 ◄── cml2cmos ◄═══════════════╝
                    │                │ 500M
                    │                └► tspc_div2 ×2 ─► cnt_clk 125M ──┐
                    └► tspc_div2 ×2 ─► clk 125M ─► ctrl (SV) ◄──────────┘
                                       sequencer, band search, counter
                                       ─► hold (pfd, cp), icp[2:0], band[5:0], bias_en
bias: constant-gm core with start-up for the tails; Icp from vdd/2 over an rppd matched to R1;
vmid and vvar from one sg13_lv_nmos replica.
```

## Results

Every figure below is from a schematic simulation in ngspice (no block is drawn or extracted
yet) or from the linear loop model, and names the run that made it. "CI run" is `.ci/run` (the
whole `signoff run`) on a clean clone of this version, run here before landing, with the bench
that printed the figure; the other rows come from `signoff sim signoff/herzlock.toml BENCH
--corner C` of the bench named, on the same cells.

| figure | limit | result | run |
|---|---|---|---|
| lock error, transistor loop, typical (lock_typical) | ≤ 20 ppm | 8.9 ppm with the reference 122 ps ahead, 4.5 ppm with it 118 ps behind, over the last 20 reference cycles of 260 ns | CI run, loop, tt |
| phase error the loop starts from (lock_phase_step) | ≥ 100 ps | tt 118.3 ps (+121.7 ahead, −118.3 behind); slow 118.1; fast 115.0 | CI run, loop |
| ten reference cycles on transistors at slow / fast (transistor half of the two-run form) | | one feedback edge a reference edge at both; phase error +126.8 → +55.5 / −118.1 → −108.1 ps (slow, code 30), +125.0 → +54.7 / −115.0 → −106.2 ps (fast, code 52): right sign at both | CI run, loop, slow and fast |
| power in lock, both supplies (power) | ≤ 55 mW | 29.0 mW | CI run, loop, tt |
| settling to 20 ppm (20-cycle mean), reference ahead / behind | | 119 ns / 221 ns after the release of hold; in lock the feedback sits 22 to 30 ps ahead of the reference (static offset; the detector and pump alone give about −20 ps in the pfd bench) | CI run, loop, tt |
| band search and preset | | the search (rtl/, Icarus) against the herzlock level in hold visits codes 0, 32, 48, 40, 44, 42, 41 and ends on 40 (16.036 GHz at vmid): code 41 (15.979 GHz) lies nearer, but both count 2 from P and a tie keeps the lower code, as the search's rule says; the bench's own checks (one count of the nearest) pass. Preset 0.560 V | CI run, loop, tt |
| lowest band at 0.30 V (osc_low_end) | ≤ 15.6 GHz | tt 14.75 / 14.69 GHz (−40 / 105 C), 14.73 at 27 C; slow 14.15 / 14.08; fast 15.40 / 15.36 | CI run, vco |
| highest band at 0.90 V (osc_high_end) | ≥ 16.4 GHz | tt 19.08 / 18.97 GHz (−40 / 105 C); slow 18.67 / 18.52; fast 19.48 / 19.41 | CI run, vco |
| least overlap of adjacent bands (osc_band_overlap) | ≥ 30 % | 69.7 % (slow, 105 C) at worst; tt 72.1 / 71.2 %, slow 70.5 / 69.7 %, fast 73.4 / 72.8 % | CI run, vco |
| least step between adjacent codes (osc_band_step) | ≥ 40 MHz | 46.6 MHz (codes 62 → 63) | CI run, vco, tt |
| divider errors at the window's ends (divider_follows) | 0 | 0 at tt, slow and fast, each at −40 and 105 C | CI run, vco |
| oscillator gain, least over every code (DR-1) | > 0 | 329 MHz/V at tt, 27 C (both halves of the window at every code); 317 MHz/V (slow, 105 C) at worst over the temperature ends (whole window at every code, both halves at five codes) | CI run, vco |
| gain at the lock point, peak/mean (DR-4) | ≤ 1.3 | 460 MHz/V at 0.636 V (code 41), 1.25 | CI run, vco, tt |
| reach above / below vmid at the 16 GHz code (DR-6) | ≥ 73 MHz | tt 115 / 126 MHz (27 C, code 41); least 103 MHz up (fast, 105 C), 109 MHz down (fast, −40 C) | CI run, vco |
| code picked at one temperature end, frozen: 16 GHz inside the window at the other (project row lock_across_temperature) | ≥ 0 MHz | tt 43.4, slow 31.2, fast 79.5 MHz | CI run, drift |
| pump current up / down, mismatch 0.3 to 0.9 V | | 243.9 / 244.1 uA, 0.10 % at tt, 27 C; at most 1.28 % (fast, 105 C) | cp, tt/slow/fast at 27, −40 and 105 C |
| Icp·R1 over corners and both temperature ends (DR-5) | within 2:1 | 2.49 to 3.05 V (1.22:1) | cp, tt/slow/fast at −40 and 105 C |
| vtune off vmid with hold high, detector driven 6 % off (DR-8) | < 5 mV | 0.057 mV at tt; 0.047 (slow), 0.066 (fast) | hold, tt/slow/fast (filter with C1 = 54 pF) |
| cnt_clk = f/128 (DR-9) | 128 | 128.01 | divider, tt (128 at every corner and temperature end) |
| first divider's input range | 14 to 19.5 GHz | 12 to 20 GHz at tt, slow, fast and both temperature ends | cml_div2 |
| output buffer duty at the crossing, 50 fF per side | 47 to 53 % | 50.0 % (nominal; no mismatch run yet) | outbuf, tt |
| oscillator start-up loop gain, bank all on (DR-7) | ≥ 3 | 3.04 at slow | vco_core, slow, code 63 |
| loop: crossover, margin, bandwidth, peaking | 4 to 12 MHz, ≤ 1.5 dB | 4.7 MHz, 72 deg, 6.6 MHz, 0.40 dB at Kvco 375 MHz/V; 6.05 MHz, 69 deg, 9.0 MHz, 0.32 dB at 492 MHz/V | model/loop_linear (linear model, nominal values: R1 11 kΩ, C1 54 pF, C2 0.6 pF with the pump and varactor) |
| simulation cost of the whole transistor loop | | 8.8 s a ns of loop (ngspice's own count); 44 min for the bench at tt (its two 266 ns runs side by side) | CI run, loop, tt |

Still open (signoff/pending holds each with its reason): lock at slow and fast (lock_corners:
those corners run the transistor half of the two-run form only; its settling half needs the
model), the model bench (lock time, no restart, bandwidth, peaking, jitter), the spur and buffer
benches, the logic's full bench and flow, the drawn bank, the four faults and the datasheet.

![tuning curves](doc/tuning.png)

*Oscillator frequency against vtune (0.30, vmid, 0.90 V) for all 64 codes, typical, 27 C:
schematic, the CI run's vco bench at tt, 27 C (window ends through the loop filter, vmid as the
herzlock level in hold); the grey band is the 15.6 to 16.4 GHz that every corner must reach.
Made by doc/plots.py from that run.*

![lock transient](doc/lock.png)

*vtune and the feedback's phase error in the whole transistor loop at typical, reference 122 ps
ahead at the first comparison after hold's release: schematic, the CI run's loop bench at tt
(`make loop` repeats it). The phase settles
on a static offset (about −30 ps in this run; the detector and pump alone give about −20 ps
in the pfd bench) within 100 ns; the frequency
error over 20 reference cycles is within 20 ppm from 119 ns and 8.9 ppm at the end. The vtune
band is the oscillator's 32 GHz ripple at the varactor's sources and drains. Made by
doc/plots.py from that run.*

## Set-up and the two commands

On a fresh machine of this project's kind (Debian with ngspice, Icarus Verilog, Yosys, g++ and
the `signoff` command), from a clone:

    make loop     # the main job: the band search against the oscillator in hold, then the
                  # whole transistor loop at typical from the code it picks, printing its
                  # lock figures (about 45 minutes)
    make test     # the project's tests: measurements, the loop model, the band search bench

Each installs what it needs first (`make deps`: the Python packages of requirements.txt) and
fails with a clear message if a tool is missing. `.ci/run` runs `make test`, then `signoff run`
whole on each configuration in signoff/, and prints the pending list. On 8 cores the whole of it took
63 minutes here, over the 30 that CI aims at: the whole transistor loop at typical is 44 of
them (two 266 ns runs at about 8.8 s a ns by ngspice's own count, side by side), and the
oscillator bench's seven runs (every code at the window's ends at every corner and temperature
end) share the rest of the machine. The specification's two-run form, once the model is built,
would take the loop's settling off the transistors.

## Sign-off

The project's sign-off is the machine's `signoff` command (`signoff help`), which the project
needs and does not contain. Its last line is the verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which
holds every row of the specification not yet met and every cell, bench and fault not yet
built, each with its reason.

- `signoff/herzlock.toml`: the configuration (cells, benches) including
  `signoff/herzlock.limits.toml`, an equal copy of the locked limits.
- `signoff sim signoff/herzlock.toml BENCH --corner tt` runs one bench while designing.

## Layout of the project

| folder | what |
|---|---|
| cells/ | one hand-written subcircuit a leaf cell (coil, vco_core, capbank, varactor, outbuf, cml_div2, cml2cmos, tspc_div2, refbuf, pfd, cp, lpf, bias) |
| levels/ | the levels above the cells: vco, divider, herzlock |
| benches/ | one ngspice deck a cell; the command benches vco and loop (Python); sizing sweeps |
| benches/herz/ | measurement code (crossings, frequency, duty, lock error, band figures) |
| rtl/, tb/ | the logic (band search, frequency counter, sequencer) and its Icarus bench |
| model/ | the C++ linear loop model |
| behav/ | the behavioural loop used to settle the loop's numbers (not product circuitry) |
| doc/ | cell contract, sizing tables, loop numbers, review table, design failures, plots |
| tests/ | unit tests; tests/cases/ (self-written inputs) |
