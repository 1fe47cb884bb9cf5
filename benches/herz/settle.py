#!/usr/bin/env python3
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.herz import decks, measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
TABLE_SLOTS = 33         # (v, x) pairs of osc_div's varactor table
VT_WIRE = 20e-15         # levels/loop_core.sp, cwvt: the filter's output wire on vtune
T_FIRST = 10e-9          # first comparison after this: refbuf's input coupling starts settled
                         # (decks.refbuf_start), as it is when the search ends; 80 ns before it
                         # did, when at 6 ns refbuf's edge still moved 27 ps in the next 35 ns
T_LEAD = 1e-9            # hold released this long before the first comparison
T_MAX = 10e-12           # largest time step: at 50 ps the pump's pulses came out 8 to 16 ps long
                         # and vtune dipped by 5 mV wherever the edges crossed the step pattern;
                         # 10 ps gives the phase error of 5 ps steps within 0.1 ps
T_MAX_PRE = 50e-12       # the pre-run only places the edges, to a few ps
ICP_CODE = decks.ICP_CODE

# The project's own numbers until the model bench's fit at the corner exists: code 40 at
# 16.036 GHz at vmid (loop bench at tt, the searched code), 57 MHz a code there, 460 MHz/V at
# the lock point and about 300 MHz/V at the window's ends (vco bench at tt), a divider delay
# estimated from the stages' delays, the filter as drawn (cells/lpf.sp).
OWN_TT = {
    "f_ref": 500e6, "n_div": 32, "vmid": 0.600,
    "f_code": (40, 16.036e9), "lsb_hz": 57e6, "kvco": (300e6, 460e6, 460e6, 300e6),
    "div_delay": 200e-12, "c3": 0.2e-12,
}


# ---- PARAMETERS

LIST_KEYS = {"osc_ldc", "osc_v", "osc_lcv", "cp_v", "cp_iup", "cp_idn"}


def load_params(path: Path) -> dict:
    """A model parameter file: `key = value` a line, `#` comments, lists space-separated."""
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no model parameter file")
    params = {}
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        key, sep, val = text.partition("=")
        key = key.strip()
        if not sep or not key or not val.strip():
            raise measure.MeasureError(f"{path}:{n}: not `key = value`: {line!r}")
        try:
            nums = [float(x) for x in val.split()]
        except ValueError:
            raise measure.MeasureError(f"{path}:{n}: garbled number in {line!r}") from None
        if not all(math.isfinite(x) for x in nums):
            raise measure.MeasureError(f"{path}:{n}: a value is not finite")
        params[key] = nums if key in LIST_KEYS else (nums[0] if len(nums) == 1 else None)
        if params[key] is None:
            raise measure.MeasureError(f"{path}:{n}: {key} takes one number")
    check_params(params, str(path))
    return params


def check_params(params: dict, where: str) -> None:
    need = ["f_ref", "n_div", "osc_lc0", "osc_ldc", "osc_v", "osc_lcv", "div_delay", "c3"]
    missing = [k for k in need if k not in params]
    if missing:
        raise measure.MeasureError(f"{where}: missing {', '.join(missing)}")
    if len(params["osc_ldc"]) != 6:
        raise measure.MeasureError(f"{where}: osc_ldc needs 6 values, one a bank bit")
    if len(params["osc_v"]) != len(params["osc_lcv"]) or len(params["osc_v"]) < 2:
        raise measure.MeasureError(f"{where}: osc_v and osc_lcv are unequal or too short")
    if len(params["osc_v"]) > TABLE_SLOTS:
        raise measure.MeasureError(f"{where}: more than {TABLE_SLOTS} varactor points")
    if np.any(np.diff(params["osc_v"]) <= 0):
        raise measure.MeasureError(f"{where}: osc_v does not rise")


def own_params() -> dict:
    """OWN_TT as a parameter dict of the model's form (osc_v 0.30 to 0.90 V in 0.15 V steps)."""
    o = OWN_TT
    code, f_code = o["f_code"]
    lc_code = 1 / (2 * math.pi * f_code) ** 2
    lc_lsb = 2 * lc_code * o["lsb_hz"] / f_code           # d(LC) = 2 LC df / f
    volts = [0.30, 0.45, 0.60, 0.75, 0.90]
    lcv, acc = [0.0], 0.0
    for kvco in reversed(o["kvco"][:2]):                 # from vmid downwards
        acc += 2 * lc_code * kvco / f_code * 0.15
        lcv.insert(0, acc)
    acc = 0.0
    for kvco in o["kvco"][2:]:
        acc -= 2 * lc_code * kvco / f_code * 0.15
        lcv.append(acc)
    ldc = [lc_lsb * 2 ** k for k in range(6)]
    return {"f_ref": o["f_ref"], "n_div": o["n_div"], "vmid": o["vmid"],
            "osc_lc0": lc_code - code * lc_lsb, "osc_ldc": ldc, "osc_v": volts, "osc_lcv": lcv,
            "div_delay": o["div_delay"], "c3": o["c3"]}


def lc_at_code(params: dict, code: int) -> float:
    if not 0 <= code <= 63:
        raise measure.MeasureError(f"band code {code} is not 0..63")
    return params["osc_lc0"] + sum(d for k, d in enumerate(params["osc_ldc"]) if code >> k & 1)


def frequency(params: dict, code: int, vtune: float) -> float:
    """The model's f(code, vtune), as osc_div computes it inside the table."""
    lcv = float(np.interp(vtune, params["osc_v"], params["osc_lcv"]))
    return 1 / (2 * math.pi * math.sqrt(lc_at_code(params, code) + lcv))


def table_slots(params: dict) -> list[tuple[float, float]]:
    """The varactor table padded to TABLE_SLOTS points along its last segment."""
    v, x = list(params["osc_v"]), list(params["osc_lcv"])
    slope = (x[-1] - x[-2]) / (v[-1] - v[-2])
    while len(v) < TABLE_SLOTS:
        v.append(v[-1] + 0.1)
        x.append(x[-1] + slope * 0.1)
    return list(zip(v, x))


# ---- DECK

def deck(env: dict, params: dict, code: int, ph0: float, t_release: float, t_stop: float,
         a_low: float, max_step: float = T_MAX, preset: float | None = None) -> str:
    """loop_core with osc_div at `code`; hold falls at t_release (stimulus time). preset: C1
    starts at this voltage (None: at vmid), C2 and vtune at vmid through hold's tie; a_low:
    refbuf's settled input (decks.refbuf_low)."""
    txt = decks.preamble(env, f"settling run, code {code}, behavioural oscillator and dividers",
                         ["loop_core"])
    txt += ".include behav/osc_div.sp\n"
    txt += decks.logic_bit("en", 1) + decks.logic_bit("rstb", pwl=[(0, 0), (0.3e-9, 1)])
    txt += decks.icp_bits(ICP_CODE)
    txt += decks.logic_bit("hold", pwl=[(0, 1), (t_release, 0)])
    txt += ("* reference: 500 MHz, 0.8 V, 100 ps edges, from a 50 ohm source\n"
            "vref rsrc 0 PULSE(0 0.8 0 100p 100p 900p 2n)\n"
            "rref rsrc ref 50\n")
    txt += ("xcore ref refo fb vtune vmid vvar ivco idiv0 idiv1 idiv2 idiv3 ibuf icml "
            "icp0 icp1 icp2 hold en vcc vdd 0 loop_core\n")
    table = " ".join(f"v{i}={v:.6g} x{i}={x:.10g}" for i, (v, x) in
                     enumerate(table_slots(params), start=1))
    # the fitted C3 holds loop_core's own wire on vtune, which loop_core already carries
    c3 = params["c3"] - VT_WIRE
    if c3 <= 0:
        raise measure.MeasureError(f"fitted C3 ({params['c3']:.3g} F) is under vtune's wire")
    txt += (f"xosc vtune fb vdd 0 osc_div lcc={lc_at_code(params, code):.12g} "
            f"fref={params['f_ref']:.10g} ndiv={int(params['n_div'])} "
            f"tdel={params['div_delay']:.6g} ph0={ph0:.10f} c3={c3:.6g}\n+ {table}\n")
    txt += ("* loads: the counter's first stage on fb, the logic clock's on refo; the bias cell's\n"
            "* vcc outputs each into a one-Vbe diode, as at their destinations\n"
            "xcnt fb cnt1 cnt1b rstb vdd 0 tspc_div2\n"
            "xlck refo lck1 lck1b rstb vdd 0 tspc_div2\n")
    for k, node in enumerate(("ivco", "idiv0", "idiv1", "idiv2", "idiv3", "ibuf", "icml")):
        txt += f"xqb{k} {node} {node} 0 0 npn13G2 Nx=1\n"
    # hold's tie from the operating point sets C2 and vtune at vmid, and C1 too with no preset;
    # an .ic on C2 as well would draw tens of uA from vmid there and upset the bias cell's vmid
    # and vvar for over 100 ns
    if preset is not None:
        txt += f".ic v(xcore.c1)={preset:.5f}\n"
    txt += decks.refbuf_start("xcore.xref", a_low)
    txt += (".option method=trap klu\n"
            ".save v(refo) v(fb) v(vtune) v(xosc.fdev)\n"
            ".control\n"
            f"tran 10p {t_stop:.6g} 0 {max_step:.3g}\n"
            "set wr_singlescale\nset wr_vecnames\n"
            "wrdata wave.txt v(refo) v(fb) v(vtune) v(xosc.fdev)\n"
            "rusage time totiter\n"
            "quit\n.endc\n.end\n")
    return txt


def edges(data: dict, name: str, vdd: float) -> np.ndarray:
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


# ---- RUNS

def prerun(env: dict, params: dict, code: int, folder: Path, t_first: float = T_FIRST,
           preset: float | None = None) -> dict:
    """Hold high throughout: the edges from which each run's start is placed, the first
    comparison at the first reference edge after t_first. preset: as the runs it places start
    (their filter's start moves vtune, and so the feedback's phase, while hold is high)."""
    t_pre = t_first + 6e-9
    a_low = decks.refbuf_low(env, folder / "refbuf")
    log = spice.run(deck(env, params, code, 0.0, 2 * t_pre, t_pre, a_low, T_MAX_PRE, preset),
                    folder, ["wave.txt"])
    data = measure.read_wrdata(folder / "wave.txt")
    ref = edges(data, "v(refo)", env["vdd"])
    fb = edges(data, "v(fb)", env["vdd"])
    ref_first = ref[ref >= t_first]
    fb_hold = fb[fb >= t_first - 4e-9]
    if len(ref_first) == 0 or len(fb_hold) < 3:
        raise measure.MeasureError("pre-run: too few reference or feedback edges")
    vtune = float(data["v(vtune)"][-1])
    return {"ref": float(ref_first[0]), "fb": fb_hold, "vtune": vtune,
            "f_fb": frequency(params, code, vtune) / params["n_div"], "a_low": a_low,
            "cpu_s": spice.cpu_seconds(log)}


def place(pre: dict, step_s: float) -> tuple[float, float]:
    """(ph0, t_release) for a first comparison at pre['ref'] with the feedback step_s late."""
    target = pre["ref"] + step_s
    nearest = pre["fb"][np.argmin(np.abs(pre["fb"] - target))]
    return -(target - nearest) * pre["f_fb"], pre["ref"] - T_LEAD


def settling_run(env: dict, params: dict, code: int, step_s: float, length_s: float,
                 folder: Path, pre: dict, timeout_s: float = 7200, max_step: float = T_MAX,
                 preset: float | None = None) -> dict:
    """One settling run, the feedback step_s late at the first comparison (positive when the
    reference leads), then length_s more.

    Returns the refbuf output's and the feedback's edges, the start as the model's replay takes
    it (t_release, fb0, ref0, vtune at the release) and ngspice's CPU count."""
    ph0, t_release = place(pre, step_s)
    t_stop = t_release + length_s
    log = spice.run(deck(env, params, code, ph0, t_release, t_stop, pre["a_low"], max_step,
                         preset), folder, ["wave.txt"], timeout_s=timeout_s)
    data = measure.read_wrdata(folder / "wave.txt")
    ref = edges(data, "v(refo)", env["vdd"])
    fb = edges(data, "v(fb)", env["vdd"])
    fb_after = fb[fb >= t_release]
    if len(fb_after) == 0:
        raise measure.MeasureError(f"{folder}: no feedback edge after the release of hold")
    i0 = int(np.argmin(np.abs(ref - fb_after[0])))
    return {"ref": ref, "fb": fb, "t_release": t_release, "t_stop": t_stop,
            "fb0": float(fb_after[0]), "ref0": float(ref[i0] - i0 / params["f_ref"]),
            "v_release": float(np.interp(t_release, data["time"], data["v(vtune)"])),
            "step": measure.first_phase_step(ref, fb, t_release),
            "vtune_end": float(data["v(vtune)"][-1]),
            "cpu_s": spice.cpu_seconds(log), "ph0": ph0}


def settle_time(run: dict, f_ref: float, bound_ppm: float = 20.0) -> float:
    """Time after the release from which every later 20-cycle window stays within bound_ppm;
    NaN when the last window does not."""
    fb = run["fb"][run["fb"] >= run["t_release"]]
    errs = [measure.lock_error_ppm(fb[:k + 1], f_ref, 20) for k in range(20, len(fb))]
    try:
        return measure.settle_time(fb[20:], errs, bound_ppm) - run["t_release"]
    except measure.MeasureError:
        return float("nan")


# ---- BENCH

def main() -> int:
    parser = argparse.ArgumentParser(description="settling run of the two-run form")
    parser.add_argument("--params", type=Path, help="model parameter file (contract section 2); "
                        "default tests/cases/model_params_CORNER.txt")
    parser.add_argument("--own-params", action="store_true",
                        help="the project's own numbers at tt (OWN_TT) instead of a file")
    parser.add_argument("--code", type=int, default=40)
    parser.add_argument("--length-ns", type=float, default=1500.0,
                        help="run length after the release of hold")
    parser.add_argument("--steps-ps", default="120,-120", help="phase errors at the first comparison")
    parser.add_argument("--max-step-ps", type=float, default=T_MAX * 1e12,
                        help="largest time step of the runs (a check of their accuracy)")
    args = parser.parse_args()
    env = spice.environment()
    work = Path(env["dir"])
    t0 = time.time()

    if args.own_params:
        if env["corner"] != "tt":
            raise measure.MeasureError("the project's own numbers hold at tt only")
        params, source = own_params(), "own numbers at tt"
    else:
        path = args.params or ROOT / f"tests/cases/model_params_{env['corner']}.txt"
        params, source = load_params(path), str(path)
    print(f"# parameters: {source}")
    f_ref, code = params["f_ref"], args.code
    vmid = params.get("vmid", 0.6)
    print(spice.figure("f_code_vmid_ghz", frequency(params, code, vmid) / 1e9))

    pre = prerun(env, params, code, work / "pre")
    print(spice.figure("vtune_hold_v", pre["vtune"]))
    print(spice.figure("f_hold_ghz", pre["f_fb"] * params["n_div"] / 1e9))
    print(spice.figure("cpu_pre_s", pre["cpu_s"]))

    steps = [float(s) * 1e-12 for s in args.steps_ps.split(",")]
    names = ["lead" if s > 0 else "lag" for s in steps]
    if len(set(names)) < len(names):
        names = [f"{name}{k}" for k, name in enumerate(names)]
    length = args.length_ns * 1e-9
    max_step = args.max_step_ps * 1e-12
    runs = spice.run_many([lambda s=s, n=n: settling_run(env, params, code, s, length, work / n, pre,
                                                         max_step=max_step)
                           for s, n in zip(steps, names)], workers=2)
    for name, run in zip(names, runs):
        fb = run["fb"][run["fb"] >= run["t_release"]]
        ref = run["ref"][run["ref"] >= run["t_release"] - 0.5 / f_ref]
        sim_ns = run["t_stop"] * 1e9
        print(spice.figure(f"step_{name}_ps", run["step"] * 1e12))
        print(spice.figure(f"cpu_{name}_s", run["cpu_s"]))
        print(spice.figure(f"cpu_{name}_s_per_ns", run["cpu_s"] / sim_ns))
        print(spice.figure(f"slips_{name}", measure.slips(ref, fb)))
        if len(fb) > 60:
            print(spice.figure(f"lock_{name}_ppm", measure.lock_error_ppm(fb, f_ref, 20)))
            print(spice.figure(f"lock_hold_{name}_ppm", measure.lock_hold_ppm(fb, f_ref)))
            settle = settle_time(run, f_ref)
            if math.isfinite(settle):
                print(spice.figure(f"settle_{name}_ns", settle * 1e9))
        print(spice.figure(f"vtune_end_{name}_v", run["vtune_end"]))
        print(f"# replay {name}: --code {code} --c1 {run['v_release']:.5f} "
              f"--t-release {run['t_release']:.6e} --fb0 {run['fb0']:.6e} --ref0 {run['ref0']:.6e}")
        with open(work / f"edges_{name}.txt", "w") as fh:
            fh.write("# settling run: reference (refbuf output) and feedback rising edges, s\n")
            fh.write("ref " + " ".join(f"{t:.9e}" for t in run["ref"]) + "\n")
            fh.write("fb " + " ".join(f"{t:.9e}" for t in run["fb"]) + "\n")
    print(spice.figure("bench_wall_s", time.time() - t0))
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "settle")
