#!/usr/bin/env python3
from __future__ import annotations

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import drift  # noqa: E402
from benches.herz import bands, osc_level, pushing, spice, tail  # noqa: E402
from benches.herz.osc_level import V_HI, V_LO, VMID, measure_run, supply_pushing  # noqa: E402

T_GAIN = 3.5e-9         # gain sweep at the 16 GHz code: frequency over 2.5..3.5 ns
GAIN_STEP = 0.05        # V between the gain sweep's points
F_TARGET = 16e9
# Away from the typical corner at 27 C, the table holds the bank's ends and each carry of the
# code where it first occurs (0 -> 1, 1 -> 2, 3 -> 4, ... 31 -> 32): every pattern of bits that
# one step of the code turns over, at the highest frequencies, where a step is largest (it goes
# as f^3). The overlap, a share of the band's own span, which goes as f^3 too, is set by the
# pattern, not by where it lies.
CARRY_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63)
# The whole CML chain divides at the highest and the lowest input frequency of the tuning plane.
CHAIN_POINTS = ((0, V_HI), (63, V_LO))
MID_SPREAD = 1          # codes run at vmid: the one nearest 16 GHz and one either side


def full_table(env: dict) -> bool:
    """Every code and the gain sweep run inside the junction range only (the typical corner at
    27 C); at its ends (-40 and 105 C) the table holds CARRY_CODES."""
    return -40.0 < env["temp"] < 105.0


def amplitude(env: dict, work: Path, prio: int) -> None:
    found = tail.entry(env)
    band, kept = found["band"], found["tail"]
    segs = osc_level.trim_run(env, work / f"rule_c{band:02d}_t{kept:02d}", band,
                              osc_level.rule_steps(kept), prio=prio)
    at = next(s for s in segs if s["code"] == kept)
    print(spice.figure("tail_code", kept))
    print(spice.figure("tail_band_code", band))
    print(spice.figure("swing_v", at["swing"]))
    print(spice.figure("vcb_min_v", -at["vbc"]))
    print(spice.figure("swing_top_v", segs[0]["swing"]))
    print(spice.figure("f_tail_ghz", at["f"] / 1e9))
    print(spice.figure("tail_rule_errors", osc_level.rule_errors(kept, segs)))


def tail_table() -> int:
    """The tail table's entries at this corner, at each junction temperature of the rows (and
    27 C at typical), as the sequencer finds them: the whole coarse trim at band 0 from the top
    tail code, the band nearest 16 GHz at vmid with the search's tail code (tail.search_code),
    and the whole fine trim there from the top code. Prints the entries to paste into benches/herz/tail.py."""
    env = spice.environment()
    work = Path(env["dir"])
    t0, cpu0 = time.time(), os.times()
    temps = (-40.0, 27.0, 105.0) if env["corner"] == "tt" else (-40.0, 105.0)
    ladder = list(range(tail.TOP - 1, -1, -1))

    def trim(temp: float, band: int) -> tuple[int, list[dict]]:
        segs = osc_level.trim_run(env, work / f"trim_t{temp:+.0f}_c{band:02d}", band, ladder,
                                  temp=temp)
        return tail.kept([s["high"] for s in segs]), segs

    def search(temp: float, code: int) -> int:
        pair = drift.bracket(env, work, temp, code)
        return min(pair, key=lambda c: abs(pair[c] - F_TARGET))

    def one(temp: float) -> dict:
        coarse, segs0 = trim(temp, 0)
        band = search(temp, tail.search_code(coarse))
        kept, segs = trim(temp, band)
        return {"coarse": coarse, "band": band, "tail": kept, "segs0": segs0, "segs": segs}

    for t, r in zip(temps, spice.run_many([lambda t=t: one(t) for t in temps])):
        for b, k, segs in ((0, r["coarse"], r["segs0"]), (r["band"], r["tail"], r["segs"])):
            at = next(s for s in segs if s["code"] == k)
            tag = f"t{t:+.0f}_c{b:02d}"
            print(spice.figure(f"{tag}_tail_code", k))
            print(spice.figure(f"{tag}_swing_v", at["swing"]))
            print(spice.figure(f"{tag}_vbc_max_v", at["vbc"]))
            print(spice.figure(f"{tag}_f_ghz", at["f"] / 1e9))
            print(spice.figure(f"{tag}_swing_top_v", segs[0]["swing"]))
            print(spice.figure(f"{tag}_f_top_ghz", segs[0]["f"] / 1e9))
            for s in segs:
                print(f"# {tag} code {s['code']:2d}: swing {s['swing']:.3f} V, vbc "
                      f"{s['vbc']:.3f} V, amp_hi {int(s['high'])}, f {s['f'] / 1e9:.4f} GHz")
        print(f"# tail.CODE[{env['corner']!r}][{t}] = "
              f"{{'coarse': {r['coarse']}, 'band': {r['band']}, 'tail': {r['tail']}}}")
    spice.print_cost(t0, cpu0)
    return 0


def main() -> int:
    env = spice.environment()
    work = Path(env["dir"])
    t0, cpu0 = time.time(), os.times()
    full = full_table(env)
    codes = list(bands.CODES) if full else list(CARRY_CODES)
    ends = [(c, n, v) for c in codes for n, v in (("lo", V_LO), ("hi", V_HI))]
    bulk = spice.FIRST    # ahead of other benches' runs (spice.core_slot)
    chain_jobs = [lambda c=c, v=v: measure_run(env, work / f"chain_c{c:02d}_{v:.2f}", c, v, True,
                                               prio=bulk)
                  for c, v in CHAIN_POINTS]
    jobs = [lambda c=c, n=n, v=v: measure_run(env, work / f"c{c:02d}_{n}", c, v, prio=bulk)
            for c, n, v in ends]
    found = spice.run_many(chain_jobs + jobs)
    chain, table_runs = found[:len(chain_jobs)], found[len(chain_jobs):]
    lo = {c: r["f"] for (c, n, _), r in zip(ends, table_runs) if n == "lo"}
    hi = {c: r["f"] for (c, n, _), r in zip(ends, table_runs) if n == "hi"}
    # vmid at the codes about 16 GHz, with both window ends where the table has none
    mid_codes = bands.mid_candidates(lo, hi, F_TARGET, MID_SPREAD)
    extra = [(c, n, v) for c in mid_codes if c not in lo
             for n, v in (("lo", V_LO), ("hi", V_HI))]
    jobs = [lambda c=c: measure_run(env, work / f"c{c:02d}_mid", c, VMID, prio=bulk)
            for c in mid_codes]
    jobs += [lambda c=c, n=n, v=v: measure_run(env, work / f"c{c:02d}_{n}", c, v, prio=bulk)
             for c, n, v in extra]
    found = spice.run_many(jobs)
    mid_runs = found[:len(mid_codes)]
    for (c, n, _), r in zip(extra, found[len(mid_codes):]):
        (lo if n == "lo" else hi)[c] = r["f"]
    vmid = round(mid_runs[0]["vmid"], 4)
    table = {(c, V_LO): f for c, f in lo.items()}
    table.update({(c, V_HI): f for c, f in hi.items()})
    table.update({(c, vmid): r["f"] for c, r in zip(mid_codes, mid_runs)})
    fig = bands.figures(table, V_LO, vmid, V_HI, F_TARGET, all_mid=False, codes=sorted(lo))
    div_errors = sum(1 for r in chain if not r["div_ok"])

    with open(work / "vco_table.csv", "w") as fh:
        fh.write("code,vtune_v,f_ghz\n")
        for (c, vt), f in sorted(table.items()):
            fh.write(f"{c},{vt:.4f},{f / 1e9:.6f}\n")
    for name in ("f_low_ghz", "f_high_ghz", "overlap_min_pct"):
        print(spice.figure(name, fig[name]))
    if full:
        print(spice.figure("step_min_mhz", fig["step_min_mhz"]))
    print(spice.figure("divider_errors", div_errors))
    print(spice.figure("codes_run", len(lo)))
    names = ["overlap_min_code", "kvco_min_mhz_per_v", "code_16g", "f_mid_16g_ghz",
             "reach_up_mhz", "reach_down_mhz"]
    if full:
        names.insert(1, "step_min_code")
    for name in names:
        print(spice.figure(name, fig[name]))
    for (c, v), r in zip(CHAIN_POINTS, chain):
        print(spice.figure(f"chain_c{c:02d}_{v:.2f}_ghz", r["f"] / 1e9))
    if full:
        code = fig["code_16g"]
        sweep = np.round(np.arange(V_LO, V_HI + 1e-9, GAIN_STEP), 4)
        jobs = [lambda v=v: measure_run(env, work / f"k{code:02d}_{v:.3f}", code, v, False, T_GAIN,
                                        prio=bulk)
                for v in sweep]
        gain = bands.gain_at_lock(sweep, [r["f"] for r in spice.run_many(jobs)], F_TARGET)
        for name in ("kvco_lock_mhz_per_v", "kvco_mean_mhz_per_v", "kvco_peak_over_mean",
                     "vtune_lock_v"):
            print(spice.figure(name, gain[name]))
    print(spice.figure("vmid_v", vmid))

    # ---- SWING
    # The tail table's band and tail code at this corner and temperature, run as the trim runs
    # them: the detector must be high at the kept code and low one below (tail_rule_errors), and
    # the swing and the pair's forward bias there are the rows'.
    amplitude(env, work, bulk)

    # ---- PUSHING
    # at the code nearest 16 GHz, vtune at vmid's value from a fixed source: the bias cell's
    # vmid follows the supplies itself, while in lock the filter holds vtune
    push = supply_pushing(env, work, fig["code_16g"], vmid, prio=bulk)
    for supply in pushing.SUPPLIES:
        print(spice.figure(f"pushing_{supply}_mhz_per_v", push[supply] / 1e6))
    spice.print_cost(t0, cpu0)
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["tail"]:
        spice.bench_main(tail_table, "tail_table")
    else:
        spice.bench_main(main, "vco")
