#!/usr/bin/env python3
from __future__ import annotations

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.herz import bands, decks, measure, spice  # noqa: E402

V_LO, V_HI = 0.30, 0.90
# Run lengths. The oscillator starts from a 0.1 V kick; its frequency is within about 3 MHz of
# its final value after 1.5 ns (the varactor's gate bias settles from the rectified swing).
T_SHORT = 2.5e-9        # mid-window runs: frequency over 1.5..2.5 ns
T_LONG = 3.0e-9         # window ends: frequency over 2.0..3.0 ns, divide-by-16 over 1.0..3.0 ns
                        # (at 2.5 ns the window caught the chain's short first period at the
                        # lowest bands at 105 C: 12 tank periods, not 16)
T_GAIN = 3.5e-9         # gain sweep at the 16 GHz code: frequency over 2.5..3.5 ns
T_MEAS = 1.0e-9
GAIN_STEP = 0.05        # V between the gain sweep's points
F_TARGET = 16e9

# The CML chain's divide-by-16 output inside the divider level (4th cml_div2, differential).
DIV16_P = "v(xdiv.d4p)"
DIV16_N = "v(xdiv.d4n)"


def deck(env: dict, code: int, vtune: float | None, t_stop: float,
         temp: float | None = None, shift: float = 0.0, direct: bool = False) -> str:
    """One oscillator run: vtune = None runs the herzlock level in hold (hold_deck); temp
    overrides the corner's; shift moves the divider's reset release (a breakpoint) later by
    that many seconds; direct sets vtune on its source with no filter between (the loop
    bench's preset runs)."""
    if vtune is None:
        return hold_deck(env, code, t_stop, temp, shift)
    kick = 0.05
    txt = decks.preamble(env, f"vco bench, code {code}", ["vco", "divider"])
    if temp is not None:
        txt += f"* junction temperature set by the bench, after the corner's header\n.temp {temp:g}\n"
    txt += ("* the bench's stimulus: band code and bias enable as static levels; the divider's\n"
            "* reset low at the operating point (its TSPC stages are bistable there), released\n"
            "* at 0.3 ns\n")
    t_r = 0.3e-9 + shift
    txt += f"ven en 0 {{vdd}}\nvrstb rstb 0 PWL(0 0 {t_r:.6g} 0 {t_r + 50e-12:.6g} {{vdd}})\n"
    txt += "".join(f"vb{k} b{k} 0 {{{'vdd' if (code >> k) & 1 else '0'}}}\n" for k in range(6))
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
              shift: float = 0.0) -> str:
    """The herzlock level in hold at band `code`: vtune at vmid through the pump's hold switch
    and the filter, as during the band search. The operating point sets the filter at vmid."""
    hold = decks.logic_bit("hold", 1)
    txt = decks.herzlock_level(env, f"vco bench, code {code}, herzlock level in hold", code,
                               decks.ICP_CODE, hold, 0.0, temp, 0.3e-9 + shift)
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
                t_stop: float | None = None, temp: float | None = None, nice: int = 0,
                direct: bool = False) -> dict:
    """Frequency of one run (Hz) over its last T_MEAS; with long, also whether the CML chain's
    output has the period of 16 tank cycles (its last whole period over 2 ns). nice: the run's
    priority (0 by default: signoff holds the oscillator's seven jobs in seven of its eight slots, and
    a niced bench there would keep the rest waiting).
    direct: vtune on its source, no filter (deck())."""
    t_stop = t_stop or (T_LONG if long else T_SHORT)
    try:
        spice.run(deck(env, code, vtune, t_stop, temp, direct=direct), folder, ["wave.txt"],
                  nice=nice)
    except spice.SpiceError as err:
        # ngspice can stop with "timestep too small" on a breakpoint while the kicked tank
        # starts (seen at fast: at t = tstop once in 192 runs at 105 C, at the divider's
        # reset release in 3 of 192 at -40 C); the same run with both breakpoints moved by a
        # few ps goes through. Any other failure, or a second one, stands.
        if "imestep too small" not in str(err):
            raise
        t_stop += 5e-12
        (folder / "retry.txt").write_text(f"first run failed: {err}\nrerun to {t_stop:.4g} s "
                                          "with the reset released 7 ps later\n")
        spice.run(deck(env, code, vtune, t_stop, temp, shift=7e-12, direct=direct), folder,
                  ["wave.txt"], nice=nice)
    data = measure.read_wrdata(folder / "wave.txt")
    t = data["time"]
    tank, div = data["tank"], data["div16"]
    f = measure.frequency(t, tank, 0.0, t_from=t_stop - T_MEAS, min_cycles=10)
    out = {"f": f, "div_ok": None}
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


def full_table(env: dict) -> bool:
    """The gain sweep runs inside the junction range only (the typical corner at 27 C); at its
    ends (-40 and 105 C) no row is judged from it."""
    return -40.0 < env["temp"] < 105.0


def main() -> int:
    env = spice.environment()
    work = Path(env["dir"])
    t0, cpu0 = time.time(), os.times()
    full = full_table(env)
    ends = [(code, name, vt) for code in range(64) for name, vt in (("lo", V_LO), ("hi", V_HI))]
    jobs = [lambda c=c, n=n, v=v: measure_run(env, work / f"c{c:02d}_{n}", c, v, True)
            for c, n, v in ends]
    results = {(c, n): r for (c, n, _), r in zip(ends, spice.run_many(jobs))}
    lo = {c: results[(c, "lo")]["f"] for c in range(64)}
    hi = {c: results[(c, "hi")]["f"] for c in range(64)}
    mid_codes = bands.mid_candidates(lo, hi, F_TARGET)
    jobs = [lambda c=c: measure_run(env, work / f"c{c:02d}_mid", c, None, False) for c in mid_codes]
    mid = {c: r["f"] for c, r in zip(mid_codes, spice.run_many(jobs))}
    vmid = read_vmid(work / f"c{mid_codes[0]:02d}_mid")
    table = {(c, V_LO): lo[c] for c in range(64)}
    table.update({(c, V_HI): hi[c] for c in range(64)})
    table.update({(c, vmid): f for c, f in mid.items()})
    fig = bands.figures(table, V_LO, vmid, V_HI, F_TARGET, all_mid=False)
    div_errors = sum(1 for r in results.values() if not r["div_ok"])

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
        gain = bands.gain_at_lock(sweep, [r["f"] for r in spice.run_many(jobs)], F_TARGET)
        for name in ("kvco_lock_mhz_per_v", "kvco_mean_mhz_per_v", "kvco_peak_over_mean",
                     "vtune_lock_v"):
            print(spice.figure(name, gain[name]))
    print(spice.figure("vmid_v", vmid))
    cpu1 = os.times()
    print(spice.figure("cpu_core_min", (cpu1.children_user + cpu1.children_system
                                        - cpu0.children_user - cpu0.children_system) / 60))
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
