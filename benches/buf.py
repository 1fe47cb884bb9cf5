#!/usr/bin/env python3
from __future__ import annotations

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.herz import measure, osc_level, spice  # noqa: E402
from benches.herz.measure import MeasureError  # noqa: E402

F_TARGET = 16e9
# Band code nearest 16 GHz with vtune held at vmid, by corner, from the settled frequency (as
# the band search counts it). Made by `buf.py codes` at each corner on the cells and levels of
# commit 88510cf with the drawn bank's extraction, the tail at the tail table's code.
CODE_16G = {"tt": 32, "slow": 21, "fast": 45}
T_SETTLED = 6.0e-9      # codes() lengthens the vco bench's run at vmid and reads f over its last ns
STEP_HZ = 55e6          # band step near 16 GHz, for codes() to aim with
# The table's code must run within F_NOMINAL of 16 GHz in the window, which is half a step and
# the 70 MHz that the window's frequency lies under the settled one at fast. A sample keeps the
# nominal code, which mismatch moved by up to 125 MHz at tt in 20 samples.
F_NOMINAL = 110e6
F_SAMPLE = 250e6
# The tank's swing settles with the oscillator core's base bias after the kick. In 6 ns runs
# at each corner's code the worst cycle from 1.0 ns on lies within 0.15 % of the duty at
# 5.5 ns, and with one load resistor at twice its length (tt) it lies 0.1 % beyond it.
T_START = 1.0e-9
CYCLES = 20             # whole output cycles in the window
T_STOP = T_START + (CYCLES + 2) / F_TARGET
GROWN = 0.9             # tank swing in the window's first cycles against its last ones, at least
DRIFT_PCT = 0.5         # duty of the window's two halves, apart by at most


# ---- MEASUREMENT

def cycle_duties(t, p, n, t_from: float, cycles: int = CYCLES) -> np.ndarray:
    """Duty of each of the first `cycles` whole cycles after t_from at the differential
    crossing: the share of each period, rising crossing of p - n to the next, that p is
    above n, in percent."""
    d = np.asarray(p, dtype=float) - np.asarray(n, dtype=float)
    rise = measure.crossings(t, d, 0.0, "rise")
    fall = measure.crossings(t, d, 0.0, "fall")
    rise = rise[rise >= t_from]
    if len(rise) < cycles + 1:
        raise MeasureError(f"only {len(rise)} rising differential crossings after "
                           f"{t_from:.4g} s where {cycles + 1} are needed")
    out = []
    for r0, r1 in zip(rise[:cycles], rise[1:cycles + 1]):
        f = fall[(fall > r0) & (fall < r1)]
        if len(f) != 1:
            raise MeasureError(f"{len(f)} falling differential crossings in the cycle at "
                               f"{r0:.4g} s")
        out.append(100.0 * (f[0] - r0) / (r1 - r0))
    return np.asarray(out)


def worst_duty(duties) -> float:
    """The duty farthest from 50 %; of two equally far, the higher."""
    duties = [float(x) for x in duties]
    if not duties or not all(np.isfinite(duties)):
        raise MeasureError("no finite duty to pick a worst from")
    return max(duties, key=lambda x: (abs(x - 50.0), x))


def output_figures(path, t_from: float, vcc: float, cycles: int = CYCLES) -> dict:
    """Duty (worst cycle and mean), frequency, swing and outbuf's power over `cycles` whole
    output cycles after t_from.

    Raises MeasureError on a missing or garbled file or column, too few cycles, a tank still
    growing in the window, or a duty that moves between the window's halves."""
    data = measure.read_wrdata(path)
    for name in ("outp", "outn", "tank", "ibuf"):
        if name not in data:
            raise MeasureError(f"{path}: no column {name}")
    t = data["time"]
    duties = cycle_duties(t, data["outp"], data["outn"], t_from, cycles)
    diff = data["outp"] - data["outn"]
    rise = measure.crossings(t, diff, 0.0, "rise")
    rise = rise[rise >= t_from][:cycles + 1]
    t0, t1 = rise[0], rise[-1]
    sel = (t >= t0) & (t <= t1)
    span = (t1 - t0) / cycles
    tank = data["tank"]
    first = np.ptp(tank[sel & (t < t0 + 3 * span)])
    last = np.ptp(tank[sel & (t > t1 - 3 * span)])
    if not first >= GROWN * last:
        raise MeasureError(f"tank swing grew from {first:.4g} to {last:.4g} V over the window: "
                           "the oscillator was still starting")
    half = cycles // 2
    drift = abs(float(np.mean(duties[:half])) - float(np.mean(duties[half:])))
    if drift > DRIFT_PCT:
        raise MeasureError(f"duty moved {drift:.3g} % between the window's halves: the run had "
                           "not settled")
    power = measure.mean_power_w(t, {"vcc": data["ibuf"]}, {"vcc": vcc}, t0, t1)
    return {"duty_pct": worst_duty(duties), "duty_mean_pct": float(np.mean(duties)),
            "f_out_ghz": cycles / (t1 - t0) / 1e9, "swing_mv": 1000 * float(np.ptp(diff[sel])),
            "tank_swing_mv": 1000 * last, "outbuf_mw": 1000 * power}


# ---- DECK

def deck(env: dict, code: int) -> str:
    """The oscillator level as the vco bench runs it (vtune at vmid through the filter, the
    divider's first two stages, outbuf with its 50 fF a side), with outbuf on a supply source
    of its own for its power."""
    text = osc_level.deck(env, code, osc_level.VMID, T_STOP)
    line = "xbuf tp tn op on ibuf vcc 0 outbuf\n"
    if text.count(line) != 1 or text.count("\n.save ") != 1:
        raise MeasureError("the vco bench's deck no longer holds outbuf's line or one .save: "
                           "the buffer bench needs its hook")
    text = text.replace(line, "* outbuf on a supply source of its own, for its power\n"
                              "vvccbuf vccbuf 0 {vcc}\n" + line.replace(" vcc ", " vccbuf "))
    head = text[:text.index("\n.save ") + 1]
    return head + (".save v(tp) v(tn) v(op) v(on) i(vvccbuf)\n"
                   ".control\n"
                   f"tran 1.25p {T_STOP:.4g} 0 1.25p\n"
                   "set wr_singlescale\nset wr_vecnames\n"
                   "let outp = v(op)\nlet outn = v(on)\nlet tank = v(tp)-v(tn)\n"
                   "let ibuf = i(vvccbuf)\n"
                   "wrdata wave.txt outp outn tank ibuf\n"
                   "rusage time totiter\n"
                   "quit\n.endc\n.end\n")


# ---- BENCH

def code_for(env: dict) -> int:
    if env["corner"] not in CODE_16G:
        raise MeasureError(f"no band code for corner {env['corner']}")
    return CODE_16G[env["corner"]]


def on_target(f_ghz: float, code: int, sample: bool) -> None:
    bound = F_SAMPLE if sample else F_NOMINAL
    if not abs(f_ghz * 1e9 - F_TARGET) <= bound:
        raise MeasureError(f"code {code} runs at {f_ghz:.4f} GHz, more than {bound / 1e6:g} MHz "
                           "from 16 GHz: renew CODE_16G (buf.py codes)")


def main() -> int:
    env = spice.environment()
    work = Path(env["dir"])
    t0, cpu0 = time.time(), os.times()
    code = code_for(env)
    spice.run(deck(env, code), work / "buf", ["wave.txt"])
    fig = output_figures(work / "buf" / "wave.txt", T_START, env["vcc"])
    on_target(fig["f_out_ghz"], code, bool(os.environ.get("SIGNOFF_SEED")))
    print(spice.figure("code", code))
    for name in ("duty_pct", "duty_mean_pct", "f_out_ghz", "swing_mv", "tank_swing_mv",
                 "outbuf_mw"):
        print(spice.figure(name, fig[name]))
    spice.print_cost(t0, cpu0)
    return 0


def codes() -> int:
    """The code nearest 16 GHz at vmid at the corner, from the settled frequency: the vco
    bench's runs at vmid lengthened to T_SETTLED, at the table's code, at the code that its
    frequency points to and its neighbours, and further out until the nearest is bracketed."""
    env = spice.environment()
    work = Path(env["dir"])
    found = {}

    def run(batch):
        batch = [c for c in batch if 0 <= c <= 63 and c not in found]
        jobs = [lambda c=c: osc_level.measure_run(env, work / f"c{c:02d}_mid", c, osc_level.VMID,
                                            t_stop=T_SETTLED) for c in batch]
        found.update({c: r["f"] for c, r in zip(batch, spice.run_many(jobs))})

    first = code_for(env)
    run([first])
    centre = first + int(round((found[first] - F_TARGET) / STEP_HZ))
    run([centre - 1, centre, centre + 1])
    while True:
        best = min(found, key=lambda c: abs(found[c] - F_TARGET))
        missing = [c for c in (best - 1, best + 1) if 0 <= c <= 63 and c not in found]
        if not missing:
            break
        run(missing)
    for c in sorted(found):
        print(spice.figure(f"f_c{c:02d}_ghz", found[c] / 1e9))
    print(spice.figure("code_16g", best))
    return 0


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["codes"]):
        sys.exit("usage: buf.py [codes]")
    spice.bench_main(codes if sys.argv[1:] == ["codes"] else main, "buf")
