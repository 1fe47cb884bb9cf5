#!/usr/bin/env python3
"""Bench `vco`: the oscillator at every code, at the tuning window's ends and middle.

Run by signoff as a command bench at each corner and temperature. Every run holds the whole
oscillator level (coil, core, bank, varactor) with its real loads: the output buffer (50 fF
per side) and the divider level (four cml_div2, cml2cmos, TSPC), all biased by the bias cell.
The ends of the window, 0.30 and 0.90 V, are set on vtune through the loop filter (the pump's
place). The middle is vmid itself, as the band search sees it: those runs are the whole
herzlock level in hold (the pump's hold switch ties vtune to the bias cell's vmid through the
filter, the detector is held in reset, the reference runs), with every logic input behind its
logic driver.

The codes are stepped through inside each run (measure_codes): the band bits move behind
their logic drivers from code to code in Gray order, one segment a code, each long enough
for the frequency to settle after the change; the frequency is read over the segment's last
T_STEP, and the divide-by-16 check runs on the segment alone. Each window end is cut into
PIECES_END runs, which go in parallel.

At every run: each code at both window ends (rows osc_low_end, osc_high_end, osc_band_overlap
and divider_follows, the gain across the window at every code, DR-1), and vmid at the codes
around 16 GHz (the reach on each side of vmid at the code nearest 16 GHz, DR-6).
Inside the junction range (the typical corner at 27 C, where row osc_band_step is judged) also
every code at vmid (osc_band_step, the gain of each half of the window, the band table for the
search) and the gain at the lock point from 50 mV steps with its peak/mean (DR-4). At the
range's ends (-40 and 105 C) those are left out: no row is judged from them there.
Writes vco_table.csv with every run's frequency, and band_table.txt (code, f at vmid) where
every code ran at vmid; prints the bench's CPU (ngspice's own counts) and wall time. Exits
non-zero when any run fails.
"""
from __future__ import annotations

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.herz import bands, decks, measure, spice, steps  # noqa: E402

V_LO, V_HI = 0.30, 0.90
# Single runs (measure_run). The oscillator starts from a 0.1 V kick. With the core's bases
# AC-coupled through 0.73 pF and biased through 10 kohm (a 7 ns time constant), the frequency
# moves for tens of ns after the start: at tt, 27 C, vtune 0.30 V, code 1 reads 80 MHz below
# its value at 23 ns over 2..3 ns, and still 1.7 MHz below at 17 ns; codes 41, 44 and 46 read
# 1 to 5 MHz above their values at 39 ns (runs of 24 and 40 ns, schematic).
T_SHORT = 2.5e-9        # mid-window runs: frequency over 1.5..2.5 ns
T_LONG = 3.0e-9         # window ends: frequency over 2.0..3.0 ns, divide-by-16 over 1.0..3.0 ns
                        # (at 2.5 ns the window caught the chain's short first period at the
                        # lowest bands at 105 C: 12 tank periods, not 16)
T_GAIN = 3.5e-9         # gain sweep at the 16 GHz code: frequency over 2.5..3.5 ns
T_MEAS = 1.0e-9
GAIN_STEP = 0.05        # V between the gain sweep's points
F_TARGET = 16e9

# Stepped runs (steps.plan), for a frequency within about 1 MHz of its settled value. After a
# code change the bank's switch nodes of each changed bit return through their bias resistors,
# slower the larger the bit, and the swing's change moves the core's base bias: at tt, 27 C,
# with each of bits 0 to 3 turned on and off in 8 ns segments, a change of bit 0 settled within
# 1 MHz in 4 to 5 ns; bit 1 turned off left up to 2 MHz after 8 ns, bit 2 3 to 7 MHz, bit 3
# 10 to 23 MHz (vtune 0.30 V and the herzlock level in hold, schematic).
T_FIRST = 30e-9         # the first code, from the kick
T_STEP = 0.5e-9         # frequency over a segment's last T_STEP
SETTLE = (5e-9, 11e-9, 16e-9, 30e-9, 60e-9, 120e-9)   # after a change whose top bit is b0..b5
T_DIV = 2e-9            # divide-by-16 over a segment's last 2 ns (not before its start)
T_DIV_MIN = 1.8e-9      # least segment: a whole period of the divided output, from rising or
                        # from falling edges, at 13 GHz
PIECES_END = 8          # runs a window end: 8 codes each, bits 3 to 5 set at the operating point
PIECES_MID = 8          # at vmid, where every code runs
PIECES_NEAR = 2         # at vmid, the codes around 16 GHz

# The CML chain's divide-by-16 output inside the divider level (4th cml_div2, differential).
DIV16_P = "v(xdiv.d4p)"
DIV16_N = "v(xdiv.d4n)"


def deck(env: dict, code: int, vtune: float | None, t_stop: float,
         temp: float | None = None, shift: float = 0.0, direct: bool = False,
         bits: str | None = None) -> str:
    """One oscillator run: vtune = None runs the herzlock level in hold (hold_deck); temp
    overrides the corner's; shift moves the divider's reset release (a breakpoint) later by
    that many seconds; direct sets vtune on its source with no filter between (the loop
    bench's preset runs); bits, the band bits behind their logic drivers for a stepped run
    (steps.bit_drivers), in place of static levels at `code`."""
    if vtune is None:
        return hold_deck(env, code, t_stop, temp, shift, bits)
    kick = 0.05
    title = f"vco bench, code {code}" if bits is None else f"vco bench, stepped from code {code}"
    txt = decks.preamble(env, title, ["vco", "divider"])
    if temp is not None:
        txt += f"* junction temperature set by the bench, after the corner's header\n.temp {temp:g}\n"
    txt += ("* the bench's stimulus: band code and bias enable; the divider's reset low at the\n"
            "* operating point (its TSPC stages are bistable there), released at 0.3 ns\n")
    t_r = 0.3e-9 + shift
    txt += f"ven en 0 {{vdd}}\nvrstb rstb 0 PWL(0 0 {t_r:.6g} 0 {t_r + 50e-12:.6g} {{vdd}})\n"
    if bits is None:
        txt += "".join(f"vb{k} b{k} 0 {{{'vdd' if (code >> k) & 1 else '0'}}}\n" for k in range(6))
    else:
        txt += bits
    txt += ("xbias en iref_cp ivco idiv0 idiv1 idiv2 idiv3 ibuf icml vmid vvar vdd vcc 0 bias\n"
            "* the pump's reference input, as a diode-connected nmos (the pump is not in this bench)\n"
            "xmcpref iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1\n")
    if direct:
        txt += f"vvt vtune 0 {vtune:.4f}\n"
    else:
        txt += ("* vtune set through the loop filter (the lpf cell), which is its source impedance in\n"
                "* the loop: the filter's R3 keeps the tank's 32 GHz ripple on the varactor's node\n"
                f"vvt vtin 0 {vtune:.4f}\nxlpf vtin vtune c1 0 lpf\n")
    txt += ("xvco tp tn vtune vvar b0 b1 b2 b3 b4 b5 ivco vcc vdd 0 vco\n"
            "xbuf tp tn op on ibuf vcc 0 outbuf\n" + decks.output_load() +
            "xdiv tp tn fb cnt_clk rstb idiv0 idiv1 idiv2 idiv3 icml vcc vdd 0 divider\n")
    vcc = env["vcc"]
    txt += f".ic v(tp)={vcc + kick:.4f} v(tn)={vcc - kick:.4f}\n"
    # gmin 1e-9 S (1e-12 by default): the operating point of the oscillator level failed at fast,
    # 105 C, with vtune at 0.90 V at 1e-12, and with the filter in vtune's path (and in every
    # run of the herzlock level in hold) at 1e-10 (doc/failures.md); 1 nA a volt is far below
    # every bias current here, and 0.04 % of the varactor's 384 kohm bias foot.
    txt += (".option method=trap klu gmin=1e-9\n"
            f".save v(tp) v(tn) {DIV16_P} {DIV16_N} v(vmid)\n"
            ".control\n"
            f"tran 1.25p {t_stop:.4g} 0 1.25p\n"
            "set wr_singlescale\nset wr_vecnames\n"
            "let tank = v(tp)-v(tn)\n"
            f"let div16 = {DIV16_P}-{DIV16_N}\n"
            "let vmid_v = v(vmid)\n"
            "wrdata wave.txt tank div16 vmid_v\n"
            "rusage time totiter\n"
            "quit\n.endc\n.end\n")
    return txt


def hold_deck(env: dict, code: int, t_stop: float, temp: float | None = None,
              shift: float = 0.0, bits: str | None = None) -> str:
    """The herzlock level in hold at band `code`: vtune at vmid through the pump's hold switch
    and the filter, as during the band search. The operating point sets the filter at vmid.
    bits: as in deck()."""
    hold = decks.logic_bit("hold", 1)
    txt = decks.herzlock_level(env, f"vco bench, code {code}, herzlock level in hold", code,
                               decks.ICP_CODE, hold, 0.0, temp, 0.3e-9 + shift)
    if bits is not None:
        static = decks.band_bits(code)
        if txt.count(static) != 1:
            raise measure.MeasureError("the herzlock level's band drivers were not found once")
        txt = txt.replace(static, bits)
    # gmin as in deck(): at 1e-10 every run of the level in hold failed its operating point at
    # fast, 105 C
    txt += (".option method=trap klu gmin=1e-9\n"
            ".save v(xh.tp) v(xh.tn) v(xh.xdiv.d4p) v(xh.xdiv.d4n) v(xh.vmid)\n"
            ".control\n"
            f"tran 1.25p {t_stop:.4g} 0 1.25p\n"
            "set wr_singlescale\nset wr_vecnames\n"
            "let tank = v(xh.tp)-v(xh.tn)\n"
            "let div16 = v(xh.xdiv.d4p)-v(xh.xdiv.d4n)\n"
            "let vmid_v = v(xh.vmid)\n"
            "wrdata wave.txt tank div16 vmid_v\n"
            "rusage time totiter\n"
            "quit\n.endc\n.end\n")
    return txt


def measure_run(env: dict, folder: Path, code: int, vtune: float | None, long: bool,
                t_stop: float | None = None, temp: float | None = None, nice: int = 10,
                direct: bool = False) -> dict:
    """Frequency of one run (Hz) over its last T_MEAS; with long, also whether the CML chain's
    output has the period of 16 tank cycles (its last whole period over 2 ns); and ngspice's
    own count of the run's CPU in s (cpu_s, with a failed first run's where it printed one).
    nice: the run's priority; 10 leaves the cores to the loop bench, whose runs are on its
    critical path. direct: vtune on its source, no filter (deck())."""
    t_stop = t_stop or (T_LONG if long else T_SHORT)
    cpu_first = 0.0
    try:
        log = spice.run(deck(env, code, vtune, t_stop, temp, direct=direct), folder, ["wave.txt"],
                        nice=nice)
    except spice.SpiceError as err:
        # ngspice can stop with "timestep too small" on a breakpoint while the kicked tank
        # starts (seen at fast: at t = tstop once in 192 runs at 105 C, at the divider's
        # reset release in 3 of 192 at -40 C); the same run with both breakpoints moved by a
        # few ps goes through. Any other failure, or a second one, stands.
        if "imestep too small" not in str(err):
            raise
        t_stop += 5e-12
        cpu_first = np.nan_to_num(spice.cpu_seconds((folder / "run.log").read_text()))
        (folder / "retry.txt").write_text(f"first run failed: {err}\nrerun to {t_stop:.4g} s "
                                          "with the reset released 7 ps later\n")
        log = spice.run(deck(env, code, vtune, t_stop, temp, shift=7e-12, direct=direct),
                        folder, ["wave.txt"], nice=nice)
    data = measure.read_wrdata(folder / "wave.txt")
    t = data["time"]
    tank, div = data["tank"], data["div16"]
    f = measure.frequency(t, tank, 0.0, t_from=t_stop - T_MEAS, min_cycles=10)
    out = {"f": f, "div_ok": None, "cpu_s": spice.cpu_seconds(log) + cpu_first}
    if long:
        out["div_ok"] = divides_by(t, tank, div, 16, t_stop - 2.0e-9)
    return out


def divides_by(t, tank, div, n: int, t_from: float) -> bool:
    """True when the divided signal's last whole period after t_from, from rising edges and
    from falling edges (each where two lie in the window; at least one), holds n tank periods:
    the ratio of that period to the tank's mean period in it rounds to n. A slip gives n - 1 or
    n + 1; the dividers' delay, which still drifts by some ps while their AC couplings settle
    in the first ns, moves the ratio by a few hundredths only."""
    ct = measure.crossings(t, tank, 0.0, "rise")
    periods = []
    for edge in ("rise", "fall"):
        e = measure.crossings(t, div, 0.0, edge)
        e = e[e >= t_from]
        if len(e) >= 2:
            periods.append((e[-2], e[-1]))
    if not periods:
        return False
    for a, b in periods:
        c = ct[(ct >= a) & (ct <= b)]
        if len(c) < 2:
            return False
        t_tank = (c[-1] - c[0]) / (len(c) - 1)
        if abs((b - a) / t_tank - n) >= 0.5:
            return False
    return True


def stepped_run(env: dict, folder: Path, path: list[int], vtune: float | None,
                temp: float | None = None, divider: bool = True, nice: int = 10,
                direct: bool = False) -> dict:
    """One stepped run through the codes of `path` in that order (steps.plan with SETTLE):
    vtune as in deck() (None: the herzlock level in hold). Returns the segments' results
    (steps.measure_segments; with divider, each segment's divide-by-16 verdict) and ngspice's
    own count of CPU (s). Writes segments.csv beside the run."""
    segments = steps.plan(path, SETTLE, T_FIRST, T_STEP, T_DIV_MIN)
    cpu_first = 0.0
    try:
        log = spice.run(deck(env, path[0], vtune, segments[-1].t_end, temp, direct=direct,
                             bits=steps.bit_drivers(segments)),
                        folder, ["wave.txt"], nice=nice)
    except spice.SpiceError as err:
        # as in measure_run: one rerun with every breakpoint a few ps later
        if "imestep too small" not in str(err):
            raise
        cpu_first = np.nan_to_num(spice.cpu_seconds((folder / "run.log").read_text()))
        segments = steps.plan(path, SETTLE, T_FIRST, T_STEP, T_DIV_MIN, shift=7e-12)
        (folder / "retry.txt").write_text(f"first run failed: {err}\nrerun with every code "
                                          "change and the reset 7 ps later\n")
        log = spice.run(deck(env, path[0], vtune, segments[-1].t_end, temp, shift=7e-12,
                             direct=direct, bits=steps.bit_drivers(segments)),
                        folder, ["wave.txt"], nice=nice)
    data = measure.read_wrdata(folder / "wave.txt")
    for name in ("tank", "div16"):
        if name not in data:
            raise measure.MeasureError(f"{folder}: the run saved no {name}")
    judge = (lambda t, tank, div, t_from: divides_by(t, tank, div, 16, t_from)) if divider else None
    res = steps.measure_segments(data["time"], data["tank"], data["div16"], segments, T_STEP,
                                 judge, T_DIV)
    with open(folder / "segments.csv", "w") as fh:
        fh.write("code,t_start_ns,t_end_ns,f_ghz,drift_mhz,div_ok\n")
        for seg, r in zip(segments, res):
            fh.write(f"{seg.code},{seg.t_start * 1e9:.4f},{seg.t_end * 1e9:.4f},"
                     f"{r['f'] / 1e9:.6f},{r['drift'] / 1e6:.3f},{r['div_ok']}\n")
    return {"segments": res, "cpu_s": spice.cpu_seconds(log) + cpu_first}


def code_jobs(env: dict, folder: Path, codes, vtune: float | None, temp: float | None = None,
              pieces: int | None = None, divider: bool = True, nice: int = 10,
              direct: bool = False) -> tuple[list, list[Path]]:
    """The stepped runs that measure `codes` at one vtune: the codes in an order of least
    settling (steps.order), cut into `pieces` runs at the slowest changes. By default the
    order is cut at every change that settles no faster than a fresh start, and into at least
    as many runs as there are workers (HERZ_WORKERS). Returns the runs as callables for
    spice.run_many, and their folders."""
    path = steps.order(codes, SETTLE)
    if pieces is None:
        slow = [a for a, b in zip(path[:-1], path[1:])
                if steps.settle_time(a, b, SETTLE) >= T_FIRST]
        workers = int(os.environ.get("HERZ_WORKERS", max(2, (os.cpu_count() or 2) // 2)))
        pieces = max(1 + len(slow), workers)
    runs = steps.split(path, SETTLE, pieces)
    folders = [folder / f"run{i}" for i in range(len(runs))]
    jobs = [lambda f=f, r=r: stepped_run(env, f, r, vtune, temp, divider, nice, direct)
            for f, r in zip(folders, runs)]
    return jobs, folders


def collect(results: list[dict]) -> dict:
    """Join stepped runs' results: f, drift and div_ok a code, and the CPU of all (s)."""
    out = {"f": {}, "drift": {}, "div_ok": {}, "cpu_s": 0.0}
    for run in results:
        out["cpu_s"] += run["cpu_s"]
        for r in run["segments"]:
            if r["code"] in out["f"]:
                raise measure.MeasureError(f"code {r['code']} was measured twice")
            out["f"][r["code"]] = r["f"]
            out["drift"][r["code"]] = r["drift"]
            out["div_ok"][r["code"]] = r["div_ok"]
    return out


def measure_codes(env: dict, folder: Path, codes, vtune: float | None,
                  temp: float | None = None, pieces: int | None = None, divider: bool = True,
                  nice: int = 10, direct: bool = False) -> dict:
    """Frequencies of `codes` at one vtune (V; None: the herzlock level in hold, at vmid), in
    stepped runs run in parallel (HERZ_WORKERS). Returns f {code: Hz}, div_ok {code: bool, or
    None without divider}, drift {code: Hz, the change over the segment's last two windows},
    cpu_s (ngspice's own count, all runs) and, in hold, vmid (V)."""
    codes = list(codes)
    jobs, folders = code_jobs(env, folder, codes, vtune, temp, pieces, divider, nice, direct)
    out = collect(spice.run_many(jobs))
    missing = [c for c in codes if c not in out["f"]]
    if missing:
        raise measure.MeasureError(f"code {missing[0]} has no frequency from the stepped runs")
    if vtune is None:
        out["vmid"] = read_vmid(folders[0])
    return out


def full_table(env: dict) -> bool:
    """Every code at vmid and the gain sweep run inside the junction range only (the typical
    corner at 27 C); at its ends (-40 and 105 C) no row is judged from them."""
    return -40.0 < env["temp"] < 105.0


def main() -> int:
    t0 = time.time()
    env = spice.environment()
    work = Path(env["dir"])
    full = full_table(env)
    cpu = 0.0

    # every code at both window ends, and at full every code at vmid, in one pool of runs
    groups = [("lo", V_LO, range(64), PIECES_END, True), ("hi", V_HI, range(64), PIECES_END, True)]
    if full:
        groups.append(("mid", None, range(64), PIECES_MID, False))
    jobs, spans, folders = [], {}, {}
    for name, vt, codes, pieces, divider in groups:
        more, folders[name] = code_jobs(env, work / name, codes, vt, pieces=pieces, divider=divider)
        spans[name] = (len(jobs), len(jobs) + len(more))
        jobs += more
    done = spice.run_many(jobs)
    res = {name: collect(done[a:b]) for name, (a, b) in spans.items()}
    if not full:
        mid_codes = bands.mid_candidates(res["lo"]["f"], res["hi"]["f"], F_TARGET)
        more, folders["mid"] = code_jobs(env, work / "mid", mid_codes, None, pieces=PIECES_NEAR,
                                         divider=False)
        res["mid"] = collect(spice.run_many(more))
    for name in res:
        cpu += res[name]["cpu_s"]
    lo, hi, mid = res["lo"]["f"], res["hi"]["f"], res["mid"]["f"]
    vmid = read_vmid(folders["mid"][0])
    table = {(c, V_LO): lo[c] for c in range(64)}
    table.update({(c, V_HI): hi[c] for c in range(64)})
    table.update({(c, vmid): f for c, f in mid.items()})
    fig = bands.figures(table, V_LO, vmid, V_HI, F_TARGET, all_mid=full)
    div_errors = sum(1 for name in ("lo", "hi") for ok in res[name]["div_ok"].values() if not ok)
    drift = max(abs(d) for r in res.values() for d in r["drift"].values())

    with open(work / "vco_table.csv", "w") as fh:
        fh.write("code,vtune_v,f_ghz\n")
        for (c, vt), f in sorted(table.items()):
            fh.write(f"{c},{vt:.4f},{f / 1e9:.6f}\n")
    for name in ("f_low_ghz", "f_high_ghz", "overlap_min_pct"):
        print(spice.figure(name, fig[name]))
    if full:
        print(spice.figure("step_min_mhz", fig["step_min_mhz"]))
    print(spice.figure("divider_errors", div_errors))
    names = ["overlap_min_code", "kvco_min_mhz_per_v", "code_16g", "f_mid_16g_ghz",
             "reach_up_mhz", "reach_down_mhz"]
    if full:
        names.insert(1, "step_min_code")
    for name in names:
        print(spice.figure(name, fig[name]))
    if full:
        code = fig["code_16g"]
        sweep = np.round(np.arange(V_LO, V_HI + 1e-9, GAIN_STEP), 4)
        jobs = [lambda v=v: measure_run(env, work / f"k{code:02d}_{v:.3f}", code, v, False, T_GAIN)
                for v in sweep]
        runs = spice.run_many(jobs)
        cpu += sum(r["cpu_s"] for r in runs)
        gain = bands.gain_at_lock(sweep, [r["f"] for r in runs], F_TARGET)
        bands.write_table(work / "band_table.txt", mid,
                          f"vco bench band table at vtune = vmid = {vmid:.4f} V, corner "
                          f"{env['corner']}, {env['temp']} C (schematic)")
        for name in ("kvco_lock_mhz_per_v", "kvco_mean_mhz_per_v", "kvco_peak_over_mean",
                     "vtune_lock_v"):
            print(spice.figure(name, gain[name]))
    print(spice.figure("vmid_v", vmid))
    print(spice.figure("step_drift_max_mhz", drift / 1e6))
    if not np.isfinite(cpu):
        raise measure.MeasureError("a run printed no CPU time")
    print(spice.figure("cpu_core_min", cpu / 60))
    print(spice.figure("wall_min", (time.time() - t0) / 60))
    return 0


def read_vmid(folder: Path) -> float:
    """vmid as the bias cell gave it in one mid-window run, averaged over the run."""
    data = measure.read_wrdata(folder / "wave.txt")
    if "vmid_v" not in data:
        raise measure.MeasureError(f"{folder}: the run saved no vmid_v")
    return float(np.mean(data["vmid_v"]))


if __name__ == "__main__":
    spice.bench_main(main, "vco")
