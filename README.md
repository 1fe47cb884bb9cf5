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

RESULTS_TABLE

## Set-up and the two commands

On a fresh machine of this project's kind (Debian with ngspice, Icarus Verilog, Yosys, g++ and
the `signoff` command), from a clone:

    make loop     # the main job: band table, band search and the whole transistor loop at typical
    make test     # the project's tests: measurements, the loop model, the band search bench

Each installs what it needs first (`make deps`: the Python packages of requirements.txt) and
fails with a clear message if a tool is missing. `.ci/run` runs `make test`, then `signoff run`
whole on each configuration in signoff/, and prints the pending list.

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
