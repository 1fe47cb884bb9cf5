#!/usr/bin/env python3
"""Bench `drift`: lock across the junction range with the band code frozen.

Second review of the plan, case 1. At the corner's process and supplies, the band code is
picked at one end of the junction range (-40 or 105 C): the code of least |f - 16 GHz| with
vtune on vmid (the herzlock level in hold, as the search sees it), found by bisection over the
monotonic bank. That is the search's aim; the search itself counts in steps of 15.6 MHz and may
end on a neighbour within one count (loop bench). The code is then frozen and the oscillator is
run at the other end with vtune at the tuning window's ends (0.30 and 0.90 V, through the loop
filter). The margin is how far 16 GHz lies inside that window's frequency range:
min(16 GHz - f(0.30 V), f(0.90 V) - 16 GHz), the worse of the two directions. A negative
margin means the loop loses lock as the part warms or cools.

The bench sets the junction temperature itself (a .temp line after the corner's header), since
the case is the crossing of both ends. Prints margin_mhz (row lock_across_temperature), and for
each direction the code, the frequency at vmid before and after, and both window ends.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import vco  # noqa: E402
from benches.herz import measure, spice  # noqa: E402

F_TARGET = 16e9
ENDS = (-40.0, 105.0)


def pick_code(env: dict, work: Path, temp: float) -> tuple[int, float]:
    """The code of least |f - 16 GHz| at vtune = vmid, by bisection (f falls as the code
    rises); every code measured on the way is a candidate, as in the search."""
    seen: dict[int, float] = {}

    def f(code: int) -> float:
        if code not in seen:
            tag = f"t{temp:+.0f}_c{code:02d}_mid"
            seen[code] = vco.measure_run(env, work / tag, code, None, False, temp=temp)["f"]
        return seen[code]

    lo, hi = 0, 63
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f(mid) > F_TARGET:
            lo = mid
        else:
            hi = mid
    f(lo), f(hi)
    best = min(seen, key=lambda c: abs(seen[c] - F_TARGET))
    return best, seen[best]


def main() -> int:
    env = spice.environment()
    work = Path(env["dir"])
    margins = {}
    for t_cal, t_run in (ENDS, ENDS[::-1]):
        code, f_cal = pick_code(env, work, t_cal)
        name = "cold_to_hot" if t_cal < t_run else "hot_to_cold"
        ends = spice.run_many([
            lambda v=v: vco.measure_run(env, work / f"{name}_{v:.2f}", code, v, False, temp=t_run)
            for v in (vco.V_LO, vco.V_HI)])
        mid = vco.measure_run(env, work / f"{name}_mid", code, None, False, temp=t_run)["f"]
        f_lo, f_hi = ends[0]["f"], ends[1]["f"]
        margins[name] = min(F_TARGET - f_lo, f_hi - F_TARGET) / 1e6
        print(spice.figure(f"{name}_code", code))
        print(spice.figure(f"{name}_f_cal_ghz", f_cal / 1e9))
        print(spice.figure(f"{name}_f_mid_after_ghz", mid / 1e9))
        print(spice.figure(f"{name}_f_lo_ghz", f_lo / 1e9))
        print(spice.figure(f"{name}_f_hi_ghz", f_hi / 1e9))
        print(spice.figure(f"{name}_margin_mhz", margins[name]))
    _, worst = measure.worst(margins, largest=False)
    print(spice.figure("margin_mhz", worst))
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "drift")
