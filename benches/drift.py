#!/usr/bin/env python3
"""Bench `drift`: lock across the junction range with the band code frozen.

Second review of the plan, case 1, with the codes as DR-21 asks. At the corner's process and
supplies, at each end of the junction range (-40 and 105 C), the two codes that bracket
16 GHz with vtune on vmid (the herzlock level in hold, as the search sees it) are found: the
last code above 16 GHz and the next, at or below it (f falls as the code rises). The search
counts in steps of 15.6 MHz and may end on either. Each of the two is frozen and run at the
other end with vtune at the tuning window's ends (0.30 and 0.90 V, through the loop filter).
A code's margin is how far 16 GHz lies inside that window's frequency range there:
min(16 GHz - f(0.30 V), f(0.90 V) - 16 GHz). A negative margin means the loop loses lock as
the part warms or cools.

The bracket is found on a line through 1/f^2 (the tank's capacitance grows with the code):
codes 16 and 48 first, then the codes next to where the line reaches 16 GHz, stepped through
in one run (benches/vco.py measure_codes), and further out until both sides are seen. Both
ends of the range search at once, and every frozen code runs in stepped runs at the other end.

The bench sets the junction temperature itself (a .temp line after the corner's header), since
the case is the crossing of both ends. Prints margin_mhz (the worst of the four codes, row
lock_across_temperature); for each direction the worse margin, and for each code its place
(above or below 16 GHz), the code, the frequency at vmid before and after, both window ends
and its margin; and the bench's CPU (ngspice's own counts) and wall time.
"""
from __future__ import annotations

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import vco  # noqa: E402
from benches.herz import measure, spice  # noqa: E402

F_TARGET = 16e9
ENDS = (-40.0, 105.0)
PROBES = (16, 48)
ROUNDS = 8


def bracket(seen: dict[int, float], f_target: float = F_TARGET) -> dict[str, int] | None:
    """{'above': c, 'below': c + 1} when both are measured with f(c) > f_target >= f(c + 1);
    only 'below': 0 or 'above': 63 when the target lies outside the bank; None when the
    measured codes do not show it yet."""
    for c in sorted(seen):
        if c + 1 in seen and seen[c] > f_target >= seen[c + 1]:
            return {"above": c, "below": c + 1}
    if 0 in seen and seen[0] <= f_target:
        return {"below": 0}
    if 63 in seen and seen[63] > f_target:
        return {"above": 63}
    return None


def next_codes(seen: dict[int, float], f_target: float = F_TARGET, width: int = 4) -> list[int]:
    """The codes to measure next ([] once bracket() finds the pair): the probes first, then up
    to `width` unmeasured codes, in the gap between the nearest measured codes on each side,
    nearest the code where the line through 1/f^2 of those two reaches f_target."""
    if bracket(seen, f_target) is not None:
        return []
    if not seen:
        return list(PROBES)
    above = [c for c, f in seen.items() if f > f_target]
    below = [c for c, f in seen.items() if f <= f_target]
    lo = max(above) if above else -1
    hi = min(below) if below else 64
    if lo >= hi:
        raise measure.MeasureError(f"f does not fall with the code: {lo} is above "
                                   f"{f_target / 1e9:g} GHz, {hi} at or below it")
    gap = [c for c in range(max(lo, 0), min(hi, 63) + 1) if c not in seen]
    ends = [c for c in (lo, hi) if c in seen]
    if len(ends) == 2:
        pts = ends
    else:
        side = sorted(seen, key=lambda c: abs(seen[c] - f_target))[:2]
        pts = side if len(side) == 2 else ends
    if len(pts) == 2 and pts[0] != pts[1]:
        x = np.array(pts, dtype=float)
        y = np.array([seen[c] ** -2.0 for c in pts])
        slope = (y[1] - y[0]) / (x[1] - x[0])
        guess = x[0] + (f_target ** -2.0 - y[0]) / slope if slope > 0 else 0.5 * (lo + hi)
    else:
        guess = 0.5 * (lo + hi)
    if not gap:
        gap = [c for c in range(64) if c not in seen]
    gap.sort(key=lambda c: (abs(c + 0.5 - guess), c))
    return sorted(gap[:width])


def main() -> int:
    t0 = time.time()
    env = spice.environment()
    work = Path(env["dir"])
    cpu = 0.0

    # the bracket at vmid at both ends of the range, searched side by side
    seen: dict[float, dict[int, float]] = {t: {} for t in ENDS}
    for n in range(ROUNDS):
        wants = {t: next_codes(seen[t]) for t in ENDS}
        if not any(wants.values()):
            break
        jobs, spans = [], {}
        for t, codes in wants.items():
            if codes:
                pieces = len(codes) if n == 0 else 1
                more, _ = vco.code_jobs(env, work / f"t{t:+.0f}_r{n}", codes, None, temp=t,
                                        pieces=pieces, divider=False)
                spans[t] = (len(jobs), len(jobs) + len(more))
                jobs += more
        done = spice.run_many(jobs)
        for t, (a, b) in spans.items():
            res = vco.collect(done[a:b])
            cpu += res["cpu_s"]
            seen[t].update(res["f"])
    frozen = {t: bracket(seen[t]) for t in ENDS}
    for t, pair in frozen.items():
        if pair is None:
            raise measure.MeasureError(f"no bracket of {F_TARGET / 1e9:g} GHz at {t:g} C "
                                       f"after {ROUNDS} rounds")

    # each frozen code at the other end: both window ends and vmid
    directions = {"cold_to_hot": ENDS, "hot_to_cold": ENDS[::-1]}
    jobs, spans = [], {}
    for name, (t_cal, t_run) in directions.items():
        codes = sorted(frozen[t_cal].values())
        for where, vt in (("lo", vco.V_LO), ("hi", vco.V_HI), ("mid", None)):
            more, _ = vco.code_jobs(env, work / f"{name}_{where}", codes, vt, temp=t_run,
                                    pieces=1, divider=False)
            spans[(name, where)] = (len(jobs), len(jobs) + len(more))
            jobs += more
    done = spice.run_many(jobs)
    runs = {}
    for key, (a, b) in spans.items():
        runs[key] = vco.collect(done[a:b])
        cpu += runs[key]["cpu_s"]

    worst_all = {}
    for name, (t_cal, _) in directions.items():
        margins = {}
        for side, code in sorted(frozen[t_cal].items()):
            f_lo = runs[(name, "lo")]["f"][code]
            f_hi = runs[(name, "hi")]["f"][code]
            margins[side] = min(F_TARGET - f_lo, f_hi - F_TARGET) / 1e6
            print(spice.figure(f"{name}_{side}_code", code))
            print(spice.figure(f"{name}_{side}_f_cal_ghz", seen[t_cal][code] / 1e9))
            print(spice.figure(f"{name}_{side}_f_mid_after_ghz",
                               runs[(name, "mid")]["f"][code] / 1e9))
            print(spice.figure(f"{name}_{side}_f_lo_ghz", f_lo / 1e9))
            print(spice.figure(f"{name}_{side}_f_hi_ghz", f_hi / 1e9))
            print(spice.figure(f"{name}_{side}_margin_mhz", margins[side]))
        _, worst_all[name] = measure.worst(margins, largest=False)
        print(spice.figure(f"{name}_margin_mhz", worst_all[name]))
    _, worst = measure.worst(worst_all, largest=False)
    print(spice.figure("margin_mhz", worst))
    if not np.isfinite(cpu):
        raise measure.MeasureError("a run printed no CPU time")
    print(spice.figure("cpu_core_min", cpu / 60))
    print(spice.figure("wall_min", (time.time() - t0) / 60))
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "drift")
