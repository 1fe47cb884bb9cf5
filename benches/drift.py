#!/usr/bin/env python3
from __future__ import annotations

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.herz import measure, osc_level, spice, tail  # noqa: E402

F_TARGET = 16e9
ENDS = (-40.0, 105.0)


def bracket(env: dict, work: Path, temp: float, tail_code: int) -> dict[int, float]:
    """The two adjacent codes that bracket 16 GHz at vtune = vmid with the tail at the search's
    code (tail_code), by bisection (f falls as the code rises): {code: f} of the code just
    above 16 GHz and the one just below. The search may end on either, so both are frozen
    (DR-21), each with the tail code the trim keeps at that temperature."""
    seen: dict[int, float] = {}

    def f(code: int) -> float:
        if code not in seen:
            tag = f"t{temp:+.0f}_c{code:02d}_mid"
            seen[code] = osc_level.measure_run(env, work / tag, code, osc_level.VMID, temp=temp,
                                               tail_code=tail_code)["f"]
        return seen[code]

    lo, hi = 0, 63
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f(mid) > F_TARGET:
            lo = mid
        else:
            hi = mid
    return {lo: f(lo), hi: f(hi)}


def main() -> int:
    env = spice.environment()
    work = Path(env["dir"])
    t0, cpu0 = time.time(), os.times()
    codes = dict(zip(ENDS, spice.run_many(
        [lambda t=t: bracket(env, work, t, tail.search_code(tail.entry(env, t)["coarse"]))
         for t in ENDS],
        workers=2)))
    tails = {t: tail.code_at(env, t) for t in ENDS}
    jobs, keys = [], []
    for t_cal, t_run in (ENDS, ENDS[::-1]):
        name = "cold_to_hot" if t_cal < t_run else "hot_to_cold"
        for code in codes[t_cal]:
            for v, end in ((osc_level.V_LO, "lo"), (osc_level.V_HI, "hi"), (osc_level.VMID, "mid")):
                keys.append((name, code, end))
                jobs.append(lambda n=name, c=code, v=v, e=end, tr=t_run, k=tails[t_cal]:
                            osc_level.measure_run(env, work / f"{n}_c{c:02d}_{e}", c, v, temp=tr,
                                                  tail_code=k))
    found = dict(zip(keys, spice.run_many(jobs)))
    swing = {}
    for (name, code, end), r in list(found.items()):
        if end == "mid":
            swing[(name, code)] = r
        found[(name, code, end)] = r["f"]
    margins = {}
    for t_cal, t_run in (ENDS, ENDS[::-1]):
        name = "cold_to_hot" if t_cal < t_run else "hot_to_cold"
        for code, f_cal in codes[t_cal].items():
            f_lo, f_hi = found[(name, code, "lo")], found[(name, code, "hi")]
            key = f"{name}_c{code:02d}"
            margins[key] = min(F_TARGET - f_lo, f_hi - F_TARGET) / 1e6
            print(spice.figure(f"{key}_f_cal_ghz", f_cal / 1e9))
            print(spice.figure(f"{key}_f_mid_after_ghz", found[(name, code, "mid")] / 1e9))
            print(spice.figure(f"{key}_f_lo_ghz", f_lo / 1e9))
            print(spice.figure(f"{key}_f_hi_ghz", f_hi / 1e9))
            print(spice.figure(f"{key}_margin_mhz", margins[key]))
            print(spice.figure(f"{key}_tail_code", tails[t_cal]))
            print(spice.figure(f"{key}_swing_after_v", swing[(name, code)]["swing"]))
            print(spice.figure(f"{key}_vbc_after_v", swing[(name, code)]["vbc"]))
    _, worst = measure.worst(margins, largest=False)
    print(spice.figure("margin_mhz", worst))
    spice.print_cost(t0, cpu0)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "drift")
