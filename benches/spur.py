#!/usr/bin/env python3
from __future__ import annotations

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import loop  # noqa: E402
from benches.herz import decks, fits, measure, osc_level, pushing, settle, spice, spurs  # noqa: E402

F_REF = 500e6
N_DIV = 32
F_TARGET = N_DIV * F_REF
F0 = F_REF / 4             # the logic clock and the counter's second stage, so every ripple
                           # in lock repeats each 8 ns
HARMONICS = 24             # of F0, up to 3 GHz, above which R3 and C3 leave under 2 %
ORDERS = {"spur_125m_dbc": 1, "spur_250m_dbc": 2, "ref_spur_dbc": 4, "ref_spur_2_dbc": 8,
          "ref_spur_3_dbc": 12}
ICP_CODE = decks.ICP_CODE
KVCO_SPAN = 0.050          # V, the gain from runs 25 mV either side of the lock point (DR-4)
WINDOW = (0.30, 0.90)      # V, tuning window
T_FIRST = 0.45e-9          # first rising reference edge (centre of its 100 ps edge), early
                           # enough that the feedback's last falling edge comes before t = 0,
                           # so that the detector starts with both clocks low
# The ripple is read over MEASURE_CYCLES reference cycles (two periods of F0) after
# SETTLE_CYCLES, from the lock voltage with the feedback placed at the lock's phase. Against the
# same window after 60 cycles, the reference spur then reads within 0.3 dB at tt and 1.2 dB at
# fast, the 250 MHz spur within 1.9 dB (low at tt) and the 125 MHz spur up to 18 dB high. Each
# cycle more costs about 0.25 core-minutes over the bench's 13 runs.
SETTLE_CYCLES = 1
MEASURE_CYCLES = 8
T_MAX = 10e-12             # largest time step, since at 25 ps the 250 MHz spur read 10 dB low

# ---- PACKAGE
# One bond wire of about 1 mm with its package lead a supply, and one for its ground. The
# ground's wire is folded into the supply's side, since every return on the die is node 0.
L_WIRE = 1.0e-9            # H a wire
R_WIRE = 0.1               # ohm a wire

# ---- AT EACH CORNER
# The drawn bank's extraction and the other cells' schematics, with code, vtune, kvco and step on
# the cells of 88510cf (the tail at the tail table's code) and t_align and c3 on those of 2740f29.
# - code, vtune and kvco are the code the loop bench's band search picks on the oscillator in
#   hold, the vtune where it meets 16 GHz and the gain there (spur_table bench).
# - t_align is osc_div's feedback edge after the reference source's edge in lock, read as fb's
#   edge at the end of a run of this bench with 60 settling cycles, less fb's 23 to 24 ps
#   behind osc_div's edge (read at the run's first edge).
# - step is the bank's step about the table's code at vmid (the spur_table bench's search runs).
#   Near a carry it is far from the plan's 50 MHz, and a plan value sent the bench to the next
#   code although the search keeps this one.
# - c3 is the varactor's capacitance on vtune from the model fit's filter run (fits.fit_filter),
#   less loop_core's 20 fF of wire on vtune, which the deck holds.
TABLE = {
    "tt": {"code": 32, "vtune": 0.577, "kvco": 533e6, "step": 62e6, "t_align": 120e-12,
           "c3": 74e-15},
    "slow": {"code": 21, "vtune": 0.532, "kvco": 527e6, "step": 64e6, "t_align": 185e-12,
             "c3": 55e-15},
    "fast": {"code": 45, "vtune": 0.659, "kvco": 535e6, "step": 49e6, "t_align": 80e-12,
             "c3": 74e-15},
}


# ---- DECK

def deck(env: dict, code: int, osc: dict, ph0: float, t_stop: float, a_start: float,
         max_step: float = T_MAX) -> str:
    """loop_core in lock with osc_div_supplied, which follows the die's vdd and vcc with the
    pushing in osc (Hz/V), the supplies through the package, the clock dividers as loads.
    a_start: refbuf's input node at the start, as it sits in the reference's low half."""
    vdd, vcc = env["vdd"], env["vcc"]
    txt = (f"* spur bench, code {code} ({env['corner']}, vdd {vdd} V, vcc {vcc} V, "
           f"{env['temp']} C)\n"
           f".include {env['header']}\n.include {env['netlist']}\n.include {decks.STDCELL}\n"
           ".include levels/loop_core.sp\n.include behav/osc_div.sp\n")
    txt += ("* PACKAGE: board supplies, each behind its bond wire and its ground's "
            f"({L_WIRE * 1e9:g} nH, {R_WIRE:g} ohm a wire),\n"
            "* the IP's decoupling on the die; osc_div_supplied draws nothing, so only the bias\n"
            "* cell's currents pass the vcc wire here\n"
            "vvdd vddp 0 {vdd}\n"
            f"lpkd vddp vddw {2 * L_WIRE:.4g}\nrpkd vddw vdd {2 * R_WIRE:.4g}\n"
            "vvcc vccp 0 {vcc}\n"
            f"lpkc vccp vccw {2 * L_WIRE:.4g}\nrpkc vccw vcc {2 * R_WIRE:.4g}\n"
            "xdecap vdd vcc 0 decap\n"
            "* the logic's own supply pins: its clock inputs load clk and cnt_clk, and its\n"
            "* current stays off vdd (doc/failures.md, spur bench)\n"
            "vvdig vdig 0 {vdd}\n")
    txt += decks.logic_bit("en", 1) + decks.logic_bit("rstb", pwl=[(0, 0), (0.3e-9, 1)])
    txt += decks.icp_bits(ICP_CODE) + decks.logic_bit("hold", 0)
    txt += ("* REFERENCE: 500 MHz, 0.8 V, 100 ps edges, from a 50 ohm source\n"
            f"vref rsrc 0 PULSE(0 0.8 {T_FIRST - 50e-12:.6g} 100p 100p 900p 2n)\n"
            "rref rsrc ref 50\n")
    txt += ("xcore ref refo fb vtune vmid vvar ivco idiv0 idiv1 idiv2 idiv3 ibuf icml "
            "icp0 icp1 icp2 hold en vcc vdd 0 loop_core\n")
    table = " ".join(f"v{i}={v:.6g} x{i}={x:.10g}" for i, (v, x) in
                     enumerate(settle.table_slots(osc), start=1))
    txt += (f"xosc vtune fb fdev vdd vcc 0 osc_div_supplied lcc={osc['osc_lc0']:.12g} "
            f"fref={F_REF:.10g} ndiv={N_DIV} tdel=0 ph0={ph0:.10f} c3={osc['c3']:.6g}\n"
            f"+ kvdd={osc['kvdd']:.6g} kvcc={osc['kvcc']:.6g} vdd0={vdd:.6g} vcc0={vcc:.6g}\n"
            f"+ {table}\n")
    txt += ("* LOADS: the logic clock's dividers on refo and the counter's on fb, as in the\n"
            "* herzlock and divider levels, each ending in the logic's clock input\n"
            "xlck1 refo c250 c250b rstb vdd 0 tspc_div2\n"
            "xlck2 c250 clk clkb rstb vdd 0 tspc_div2\n"
            "xt2 fb q2 q2b rstb vdd 0 tspc_div2\n"
            "xt3 q2 cnt_clk q3b rstb vdd 0 tspc_div2\n"
            "cwq2 q2 0 2f        ; wire: as in the divider level\n"
            "cwclk clk 0 20f     ; wire: about 200 um of metal 3 to the logic\n"
            "cwcnt cnt_clk 0 20f ; wire: as cwclk\n"
            "xlgclk lgclk clk vdig 0 sg13g2_buf_2\n"
            "xlgcnt lgcnt cnt_clk vdig 0 sg13g2_buf_2\n"
            "* the bias cell's vcc outputs each into a one-Vbe diode, as at their destinations\n")
    for k, node in enumerate(("ivco", "idiv0", "idiv1", "idiv2", "idiv3", "ibuf", "icml")):
        txt += f"xqb{k} {node} {node} 0 0 npn13G2 Nx=1\n"
    v_lock = osc["v_lock"]
    txt += ("* START: in lock, the filter at the lock voltage, both detector halves idle\n"
            f".ic v(xcore.c1)={v_lock:.5f} v(xcore.cpo)={v_lock:.5f} v(vtune)={v_lock:.5f}\n"
            f".ic v(xcore.xpfd.yu)={vdd:.4f} v(xcore.xpfd.yd)={vdd:.4f}\n")
    txt += decks.refbuf_start("xcore.xref", a_start)
    saves = "v(vtune) v(refo) v(fb) v(vdd) v(vcc) v(xcore.c1) v(fdev)"
    txt += (".option method=trap\n"
            f".save {saves}\n"
            ".control\n"
            f"tran 10p {t_stop:.6g} 0 {max_step:.3g}\n"
            "set wr_singlescale\nset wr_vecnames\n"
            f"wrdata wave.txt {saves}\n"
            "rusage time totiter\n"
            "quit\n.endc\n.end\n")
    return txt


# ---- OSCILLATOR AT THE CORNER

def osc_run(env: dict, work: Path, code: int, v: float) -> tuple[float, float, float]:
    """(vtune, frequency, the bias cell's vmid) of one oscillator run."""
    run = osc_level.measure_run(env, work / f"osc_c{code:02d}_{v:.4f}", code, v)
    return v, run["f"], run["vmid"]


def oscillator(env: dict, entry: dict, work: Path) -> dict:
    """The code, the lock point and the gain there, as osc_div takes them (L C linear in vtune
    between two runs KVCO_SPAN apart about the lock point).

    A first run at the table's code and lock point, with the table's gain, says where 16 GHz
    lies. Under mismatch the tank moves by up to 130 MHz at tt, more than a step of the bank:
    when another code is then nearer 16 GHz at vmid, the search would pick it, and so does the
    bench (by the step, not by a search). When the code stays and the lock point lies within
    1.5 spans of the first run, one more run past it completes the pair (at most 100 mV wide:
    a chord that reads the gain within about 10 % where the varactor's slope bends most);
    else two runs are made about it."""
    code = entry["code"]
    v_a, f_a, vmid = osc_run(env, work, code, entry["vtune"])
    f_vmid = f_a + entry["kvco"] * (vmid - v_a)
    shift = round((f_vmid - F_TARGET) / entry["step"])
    code += shift
    v_est = vmid + (F_TARGET - (f_vmid - shift * entry["step"])) / entry["kvco"]
    if not 0 <= code <= 63:
        raise measure.MeasureError(f"no band code meets 16 GHz (code {code} asked)")
    reach = abs(v_est - v_a)
    if shift == 0 and reach <= 1.5 * KVCO_SPAN:
        # one more run, past the lock point by half the span (at least a whole span from v_a)
        v_b = round(v_a + math.copysign(max(KVCO_SPAN, reach + KVCO_SPAN / 2), v_est - v_a), 4)
        pair, runs = sorted([(v_a, f_a), osc_run(env, work, code, v_b)[:2]]), 2
    else:
        volts = [round(v_est + d, 4) for d in (-KVCO_SPAN / 2, KVCO_SPAN / 2)]
        pair = [r[:2] for r in spice.run_many([lambda v=v: osc_run(env, work, code, v)
                                               for v in volts], workers=2)]
        runs = 3
    (v_lo, f_lo), (v_hi, f_hi) = pair
    v_near, _ = spurs.lock_point(v_lo, f_lo, v_hi, f_hi, F_TARGET, WINDOW[1] - WINDOW[0])
    if not v_lo - KVCO_SPAN / 4 <= v_near <= v_hi + KVCO_SPAN / 4:
        # The estimate missed, because a step of the bank under mismatch is not the table's
        # step. One more run past the pair's own lock point is paired with the nearer run.
        near = pair[0] if v_near < v_lo else pair[1]
        v_c = round(v_near + math.copysign(KVCO_SPAN / 2, v_near - near[0]), 4)
        pair = sorted([near, osc_run(env, work, code, v_c)[:2]])
        runs += 1
    (v_lo, f_lo), (v_hi, f_hi) = pair
    v_lock, kvco = spurs.lock_point(v_lo, f_lo, v_hi, f_hi, F_TARGET, KVCO_SPAN / 4)
    if not WINDOW[0] <= v_lock <= WINDOW[1]:
        raise measure.MeasureError(f"code {code} meets 16 GHz at {v_lock:.3f} V, outside the "
                                   "tuning window: rerun the table (spur_table)")
    # without mismatch the table must still hold, or the search may now pick another code
    nominal = "mismatch" not in Path(env["header"]).read_text()
    if nominal and (shift or abs(v_lock - entry["vtune"]) > KVCO_SPAN / 2):
        raise measure.MeasureError(f"code {code} meets 16 GHz at {v_lock:.3f} V, not near the "
                                   f"table's code {entry['code']} at {entry['vtune']:.3f} V: the "
                                   "oscillator has changed since the table was made; rerun it "
                                   "(spur_table)")
    lc_lo, lc_hi = fits.lc_of(f_lo), fits.lc_of(f_hi)
    return {"code": code, "v_lock": v_lock, "kvco": kvco, "runs": runs, "osc_lc0": lc_lo,
            "osc_ldc": [0.0] * 6, "osc_v": [v_lo, v_hi], "osc_lcv": [0.0, lc_hi - lc_lo],
            "c3": entry["c3"]}


def place(t_align: float) -> float:
    """osc_div's ph0 for a feedback edge t_align after each reference edge (tdel = 0)."""
    return -((T_FIRST + t_align) * F_REF) % 1.0


# ---- BENCH

def bench_spur(env: dict, work: Path, settle_cycles: int, max_step: float) -> None:
    entry = TABLE.get(env["corner"])
    if entry is None:
        raise measure.MeasureError(f"no band code in the table for corner {env['corner']}")
    osc = oscillator(env, entry, work)
    code = osc["code"]
    ph0 = place(entry["t_align"])
    push = osc_level.supply_pushing(env, work, code, osc["v_lock"])
    osc["kvdd"], osc["kvcc"] = push["vdd"], push["vcc"]

    a_low = decks.refbuf_low(env, work / "refbuf")
    t_from = T_FIRST + (settle_cycles - 0.5) / F_REF
    t_stop = t_from + MEASURE_CYCLES / F_REF + 0.05e-9
    log = spice.run(deck(env, code, osc, ph0, t_stop, a_low, max_step), work / "lock",
                    ["wave.txt"])
    data = measure.read_wrdata(work / "lock" / "wave.txt")
    t = data["time"]

    # ---- SPURS
    # the oscillator's frequency less 16 GHz (fdev, MHz: vtune and both supplies), its harmonics
    # of 125 MHz, worst side of each sideband; fdev is in Hz here, so the gain is 1 Hz/Hz
    periods = MEASURE_CYCLES // 4
    amps_f = spurs.ripple(t, data["v(fdev)"] * 1e6, F0, t_from, periods, HARMONICS)
    sides = spurs.fm_sidebands(amps_f, F0, 1.0, ORDERS.values())
    for name, k in ORDERS.items():
        print(spice.figure(name, spurs.worst_side(*sides[k])[1]))
    # vtune's part alone, as the bench read it before the oscillator followed the supplies
    amps = spurs.ripple(t, data["v(vtune)"], F0, t_from, periods, HARMONICS)
    sides = spurs.fm_sidebands(amps, F0, osc["kvco"], ORDERS.values())
    for name in ("ref_spur_dbc", "spur_250m_dbc", "spur_125m_dbc"):
        print(spice.figure(name.replace("_dbc", "_vtune_dbc"),
                           spurs.worst_side(*sides[ORDERS[name]])[1]))
    for k, name in ((4, "ripple_500m_mv"), (2, "ripple_250m_mv"), (1, "ripple_125m_mv")):
        print(spice.figure(name, abs(amps[k - 1]) * 1e3))
    for node in ("vdd", "vcc"):
        amps_s = spurs.ripple(t, data[f"v({node})"], F0, t_from, periods, HARMONICS)
        for k, name in ((2, "250m"), (1, "125m")):
            print(spice.figure(f"{node}_{name}_mv", abs(amps_s[k - 1]) * 1e3))

    # ---- LOCK
    # phase at the detector's inputs, and how much it still moves over the window
    ref = measure.crossings(t, data["v(refo)"], env["vdd"] / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], env["vdd"] / 2, "rise")
    errors = measure.phase_errors(ref, fb[(fb >= t_from) & (fb <= t_stop)])
    if len(errors) < MEASURE_CYCLES - 1:
        raise measure.MeasureError(f"{len(errors)} feedback edges in the window, where "
                                   f"{MEASURE_CYCLES} were due")
    print(spice.figure("phase_offset_ps", float(np.mean(errors)) * 1e12))
    print(spice.figure("phase_drift_ps", float(errors[-1] - errors[0]) * 1e12))
    sel = t >= t_from
    for node in ("vdd", "vcc"):
        v = data[f"v({node})"][sel]
        print(spice.figure(f"{node}_ripple_mv", (v.max() - v.min()) * 1e3))
    print(spice.figure("code", code))
    print(spice.figure("vtune_lock_v", osc["v_lock"]))
    print(spice.figure("kvco_mhz_per_v", osc["kvco"] / 1e6))
    for supply in pushing.SUPPLIES:
        print(spice.figure(f"pushing_{supply}_mhz_per_v", push[supply] / 1e6))
    print(spice.figure("osc_runs", osc["runs"]))
    print(spice.figure("lock_cpu_s", spice.cpu_seconds(log)))


def bench_table(env: dict, work: Path) -> None:
    """The code the loop bench's band search picks at this corner, where it meets 16 GHz and the
    gain there."""
    code, freqs, v_mid = loop.searched_code(env, work)
    f_mid = freqs[code]
    v_guess = v_mid + (F_TARGET - f_mid) / 450e6
    volts = [round(v_guess + d, 4) for d in (-KVCO_SPAN / 2, KVCO_SPAN / 2)]
    (v_lo, f_lo, _), (v_hi, f_hi, _) = spice.run_many(
        [lambda v=v: osc_run(env, work, code, v) for v in volts], workers=2)
    v_lock, kvco = spurs.lock_point(v_lo, f_lo, v_hi, f_hi, F_TARGET, KVCO_SPAN)
    print(spice.figure("code", code))
    print(spice.figure("f_code_vmid_ghz", f_mid / 1e9))
    print(spice.figure("vmid_v", v_mid))
    print(spice.figure("vtune_lock_v", v_lock))
    print(spice.figure("kvco_mhz_per_v", kvco / 1e6))


def main() -> int:
    parser = argparse.ArgumentParser(description="reference spur in lock")
    parser.add_argument("mode", nargs="?", default="spur", choices=("spur", "table"))
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES,
                        help="reference cycles before the ripple is read (a check of settling)")
    parser.add_argument("--max-step-ps", type=float, default=T_MAX * 1e12,
                        help="largest time step of the run in lock (a check of its accuracy)")
    args = parser.parse_args()
    env = spice.environment()
    work = Path(env["dir"])
    t0, cpu0 = time.time(), os.times()
    if args.mode == "table":
        bench_table(env, work)
    else:
        bench_spur(env, work, args.settle_cycles, args.max_step_ps * 1e-12)
    spice.print_cost(t0, cpu0)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "spur")
