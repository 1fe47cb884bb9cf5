#!/usr/bin/env python3
from __future__ import annotations

import fcntl
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.herz import bands, decks, fits, jitter, measure, osc_level, settle, spice, tail  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build/model/herzlock_model"
F_REF = 500e6
T_REF = 1 / F_REF
STEP = 120e-12          # phase error at the first comparison after hold; the row asks >= 100 ps
T_FIRST = 10e-9         # first comparison after this: the divider's level converter settles with
                        # about 4 ns from the tank's start (cml2cmos's input and squaring
                        # couplings), and from a first comparison at 5.3 ns fb moved 9.7 ps later
                        # over the next 25 ns, held at slow (30 ns of the level in hold on
                        # 579cb0a); from 11 ns it moves 1.7 ps
T_PRE = T_FIRST + 3.0e-9   # pre-run in hold, to place the reference against the feedback's edges
T_TANK = 2.5e-9            # and to read the tank's frequency in hold over its last 2.5 ns (fb's
                           # edges there still carry the dividers' settling: they read 25 MHz
                           # low at tt in a `signoff sim` of this bench on 46e1670)
CYCLES_LONG = 40        # transistor runs of the two-run form: 40 cycles for the reference
CYCLES_SHORT = 10       # ahead, 10 for it behind (DR-19, DR-26)
CYCLES_POWER = 20       # power over the last 20 reference cycles of the long run
KVCO_EST = 450e6        # Hz/V: the transistor runs' start, vmid + (16 GHz - f(vmid)) / KVCO_EST,
                        # lies within about 0.02 V of the fitted lock voltage for a code within
                        # half a step (25 MHz) of 16 GHz and a gain between 350 and 550 MHz/V
ICP_CODE = decks.ICP_CODE
T_FIRST_SETTLE = settle.T_FIRST  # settling runs from the lock voltage: first comparison


# ---- MODEL

def build_model() -> None:
    # Benches of every corner start side by side; one make at a time builds the shared model.
    lock = ROOT / "build/model.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        proc = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if proc.returncode != 0 or not MODEL.is_file():
        raise measure.MeasureError(f"the C++ model did not build: {proc.stderr.strip()[-600:]}")


def run_model(params: Path, mode: str, *args: str, out: Path | None = None,
              allow_fail: bool = False) -> dict:
    """One call of the C++ model; its `name = number` lines as a dict. Exit 2 (bad input) always
    fails; exit 1 (no lock, cal_fail) fails unless allow_fail, which keeps the figures."""
    cmd = [str(MODEL), str(params), mode, *args]
    if out is not None:
        cmd += ["--out", str(out)]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    log = params.parent / f"model_{mode}.log"
    with open(log, "a") as fh:
        fh.write(" ".join(cmd) + "\n" + proc.stdout + proc.stderr)
    if proc.returncode == 2 or (proc.returncode != 0 and not allow_fail):
        raise measure.MeasureError(f"model {mode} exited {proc.returncode}: "
                                   f"{proc.stderr.strip()[:300]}")
    figs = {}
    for line in proc.stdout.splitlines():
        key, sep, val = line.partition("=")
        if not sep:
            continue
        try:
            figs[key.strip()] = float(val)
        except ValueError:
            raise measure.MeasureError(f"model printed a garbled line: {line!r}") from None
    if not figs:
        raise measure.MeasureError(f"model {mode} printed no figure")
    figs["exit"] = proc.returncode
    return figs


def need(figs: dict, *names: str) -> list[float]:
    missing = [n for n in names if n not in figs]
    if missing:
        raise measure.MeasureError(f"the model printed no {', '.join(missing)}")
    return [figs[n] for n in names]


def replay(params: Path, code: int, c1: float, start: dict, cycles: int, out: Path,
           f_scale: float = 1.0) -> dict:
    return run_model(params, "replay", "--code", str(code), "--c1", f"{c1:.6f}",
                     "--t-release", f"{start['t_release']:.9e}", "--fb0", f"{start['fb0']:.9e}",
                     "--ref0", f"{start['ref0']:.9e}", "--cycles", str(cycles),
                     "--f-scale", f"{f_scale:.9f}", out=out)


def level_scale(params: dict, code: int, pre: dict) -> float:
    """The fitted f(code, vtune) against the whole level's own tank in hold (the pre-run's last
    T_TANK, at its mean vtune there): the replay's oscillator is scaled to it, so that it starts
    from the transistor run's own frequency (the code's offset at vmid, DR-26). The fit's short
    oscillator runs read a few MHz off the level in a long run."""
    scale = pre["f_hold"] / fits.model_frequency(params, code, pre["v_hold"])
    if not abs(scale - 1) < 0.005:
        raise measure.MeasureError(f"the level in hold runs {(scale - 1) * 1e6:+.0f} ppm off the "
                                   "fitted oscillator, more than 0.5 %")
    return scale


def read_replay(path: Path) -> tuple[np.ndarray, np.ndarray]:
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            t, e = (float(x) for x in line.split())
        except ValueError:
            raise measure.MeasureError(f"{path}:{n}: garbled replay line {line!r}") from None
        rows.append((t, e))
    if not rows:
        raise measure.MeasureError(f"{path}: the model wrote no phase error")
    arr = np.asarray(rows)
    return arr[:, 0], arr[:, 1]


def agreement(t_ref: np.ndarray, errors: np.ndarray, model_path: Path, cycles: int) -> float:
    """model_error_pct on the first `cycles` reference edges after the release, the model's
    record taken at the transistor run's own reference edges."""
    t_mod, e_mod = read_replay(model_path)
    if len(t_ref) < cycles or len(t_mod) < cycles:
        raise measure.MeasureError(f"fewer than {cycles} cycles to compare with the model")
    t_ref, errors = t_ref[:cycles], errors[:cycles]
    idx = np.searchsorted(t_mod, t_ref - 0.25 * T_REF)
    if np.any(idx >= len(t_mod)) or np.any(np.abs(t_mod[np.clip(idx, 0, len(t_mod) - 1)] - t_ref)
                                            > 0.25 * T_REF):
        raise measure.MeasureError("the model's reference edges do not meet the transistor run's")
    return measure.model_error_pct(t_ref, errors, e_mod[idx], span=4, min_cycles=cycles)


# ---- FITS

def fitted(env: dict, work: Path, code: int | None = None, bank: bool = True,
           report: dict | None = None) -> tuple[dict, Path]:
    params = fits.fit_all(env, work / "fit", code=code, report=report, bank=bank)
    path = work / "model_params.txt"
    fits.write_params(path, params)
    return params, path


# ---- TRANSISTOR SEARCH

def searched_code(env: dict, work: Path) -> tuple[int, dict, float]:
    """The code that the band search of rtl/ (tb/tb_band_search.sv in Icarus) picks on the
    oscillator as it runs in hold at this corner with the tail at the search's code (from the
    tail table's coarse code), each code simulated when the search asks."""
    exe = compile_search(work)
    freqs: dict[int, float] = {}
    vmids: dict[int, float] = {}
    path = work / "band_table.txt"
    for _ in range(65):
        bands.write_table(path, freqs, f"loop bench: the codes the search visited, vtune on vmid "
                          f"(hold), corner {env['corner']}, {env['temp']} C (schematic)",
                          complete=False)
        key, val = run_search(exe, path, work)
        if key == "code":
            if val not in freqs:
                raise measure.MeasureError(f"band search ended on code {val}, never simulated")
            return val, freqs, vmids[val]
        if val in freqs:
            raise measure.MeasureError(f"band search asked again for code {val}")
        # the search runs at its own tail code; the fine trim comes after it
        run = osc_level.measure_run(env, work / f"band_c{val:02d}", val, osc_level.VMID,
                                    critical=True,
                                    tail_code=tail.search_code(tail.entry(env)["coarse"]))
        freqs[val], vmids[val] = run["f"], run["vmid"]
    raise measure.MeasureError("band search asked for more than 64 codes")


def compile_search(work: Path) -> Path:
    exe = work / "tb_band_search.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(exe), "-s", "tb_band_search",
           *sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")), str(ROOT / "tb/tb_band_search.sv")]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise measure.MeasureError(f"band search failed to compile: {proc.stderr.strip()[:400]}")
    return exe


def run_search(exe: Path, table: Path, work: Path) -> tuple[str, int]:
    """One run of the search bench on a partial table: ("need", N) when it asks for code N,
    ("code", N) when it ended in cal_done on N with none of the bench's own checks failed.
    cal_fail, a failed check, a failed run or output it does not end with raise."""
    proc = subprocess.run(["vvp", "-n", str(exe), f"+table={table}", "+partial", "+quiet"],
                          capture_output=True, text=True, timeout=600)
    with open(work / "search.log", "a") as fh:
        fh.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise measure.MeasureError(f"band search run failed; see {work / 'search.log'}")
    found = {}
    for line in proc.stdout.splitlines():
        key, sep, val = line.partition("=")
        if sep and key.strip() in ("need", "failures", "code", "cal_fail"):
            try:
                found[key.strip()] = int(val)
            except ValueError:
                raise measure.MeasureError(f"band search printed a garbled line: {line!r}") from None
    if "need" in found:
        if not 0 <= found["need"] <= 63:
            raise measure.MeasureError(f"band search asked for code {found['need']}")
        return "need", found["need"]
    if "code" not in found or "cal_fail" not in found or "failures" not in found:
        raise measure.MeasureError("band search printed no failures, code or cal_fail")
    if found["failures"]:
        raise measure.MeasureError(f"band search: {found['failures']} of the bench's checks failed "
                                   f"on the simulated codes; see {work / 'search.log'}")
    if found["cal_fail"]:
        raise measure.MeasureError("band search ended in cal_fail on the simulated codes")
    return "code", found["code"]


# ---- TRANSISTOR RUNS

def loop_deck(env: dict, code: int, v_preset: float, a_low: float, ref_delay: float,
              t_release: float, t_stop: float, tank: bool = False) -> str:
    """The herzlock level in hold until t_release, C1 at v_preset, refbuf's coupling settled
    (a_low: decks.refbuf_low); tank saves the tank's nodes too."""
    hold = decks.logic_bit("hold", pwl=[(0, 1), (t_release, 0)])
    txt = decks.herzlock_level(env, f"loop bench, code {code}", code, ICP_CODE, hold, ref_delay)
    # C1 alone: hold's tie sets C2 and vtune at vmid from the operating point. With C2 held at
    # the preset as well, the tie drew 54 uA from vmid there, and the bias cell's vmid and vvar
    # came out of it 17 to 21 mV high and settled for over 100 ns, which moved the oscillator
    txt += ("* C1 starts at the lock voltage, C2 and vtune at vmid through hold's tie\n"
            f".ic v(xh.xcore.c1)={v_preset:.4f}\n")
    txt += decks.refbuf_start("xh.xcore.xref", a_low)
    saves = "v(xh.refo) v(fb) v(vtune) v(xh.xcore.c1) i(vvcc) i(vvdd)"
    if tank:
        saves += " v(xh.tp) v(xh.tn)"
    txt += (".option method=trap interp klu gmin=1e-10\n"
            f".save {saves}\n"
            ".control\n"
            f"tran 5p {t_stop:.6g} 0 1.25p\n"
            "set wr_singlescale\nset wr_vecnames\n"
            f"wrdata wave.txt {saves}\n"
            "rusage time totiter\n"
            "quit\n.endc\n.end\n")
    return txt


def edges(data: dict, name: str, vdd: float) -> np.ndarray:
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


def transistor_start(env: dict, work: Path, code: int, v_preset: float) -> dict:
    """Pre-run in hold: the first feedback edge after T_FIRST and the reference edge nearest it,
    from which each run places its reference edges; refbuf's settled input (a_low) for all."""
    a_low = decks.refbuf_low(env, work / "refbuf")
    log = spice.run(loop_deck(env, code, v_preset, a_low, 0.0, 1.0, T_PRE, tank=True),
                    work / "pre", ["wave.txt"], critical=True)
    data = measure.read_wrdata(work / "pre" / "wave.txt")
    fb = edges(data, "v(fb)", env["vdd"])
    ref = edges(data, "v(xh.refo)", env["vdd"])
    after = fb[fb >= T_FIRST]
    if len(after) == 0 or len(ref) == 0:
        raise measure.MeasureError("pre-run: no feedback or reference edge to place the step on")
    t_fb = float(after[0])
    t = data["time"]
    inside = t >= T_PRE - T_TANK
    f_hold = measure.frequency(t, data["v(xh.tp)"] - data["v(xh.tn)"], 0.0, t_from=T_PRE - T_TANK,
                               min_cycles=30)
    return {"t_fb": t_fb, "t_ref0": float(ref[np.argmin(np.abs(ref - t_fb))]),
            "a_low": a_low, "f_hold": f_hold, "v_hold": float(np.mean(data["v(vtune)"][inside])),
            "cpu_s": spice.cpu_seconds(log)}


def transistor_run(env: dict, folder: Path, code: int, v_preset: float, pre: dict, step: float,
                   cycles: int, critical: bool = False) -> dict:
    """Whole transistor level from the lock voltage: hold released 1 ns before the first
    feedback edge after T_FIRST, the reference `step` ahead of it (positive: reference leads),
    then `cycles` reference cycles."""
    delay = (pre["t_fb"] - step - pre["t_ref0"]) % T_REF
    t_release = pre["t_fb"] - 1e-9
    t_stop = t_release + (cycles + 0.6) * T_REF
    log = spice.run(loop_deck(env, code, v_preset, pre["a_low"], delay, t_release, t_stop),
                    folder, ["wave.txt"], timeout_s=7200, critical=critical)
    data = measure.read_wrdata(folder / "wave.txt")
    fb = edges(data, "v(fb)", env["vdd"])
    ref = edges(data, "v(xh.refo)", env["vdd"])
    fb = fb[fb >= t_release]
    ref = ref[ref >= t_release - 0.5 * T_REF]
    errors = measure.paired_errors(ref, fb)
    first = int(np.argmin(np.abs(ref - fb[0])))
    t_ref = ref[first:first + len(errors)]
    return {"t_release": t_release, "t_stop": t_stop, "fb0": float(fb[0]),
            "ref0": float(t_ref[0] - round((t_ref[0] - pre["t_ref0"]) / T_REF) * T_REF),
            "t_ref": t_ref, "errors": errors, "slips": measure.slips(ref, fb),
            "step": measure.first_phase_step(ref, fb, t_release),
            "corrected": measure.corrected(errors, CYCLES_SHORT),
            "data": data, "cpu_s": spice.cpu_seconds(log)}


def power_w(env: dict, data: dict, cycles: int, supplies=("vcc", "vdd")) -> float:
    """Mean power over the run's last `cycles` reference cycles, from the supplies named."""
    t = data["time"]
    return measure.mean_power_w(t, {s: data[f"i(v{s})"] for s in supplies},
                                {s: env[s] for s in supplies}, t[-1] - cycles * T_REF, t[-1])


# ---- SETTLING RUNS, OSCILLATOR AND DIVIDERS BEHAVIOURAL

def settle_runs(env: dict, work: Path, params: dict, params_path: Path, code: int,
                preset: float | None, t_first: float, tag: str = "settle") -> dict:
    """The settling run of each sign, oscillator and dividers behavioural. preset: C1, C2 and
    vtune start there (None: at vmid, as the search leaves the loop). Each run lasts the
    model's settle time for its own start plus 60 reference cycles and 40 ns (DR-25)."""
    pre = settle.prerun(env, params, code, work / f"{tag}_pre", t_first, preset)
    c1 = params["vmid"] if preset is None else preset
    lengths = {}
    for name, step in (("lead", STEP), ("lag", -STEP)):
        _, t_release = settle.place(pre, step)
        start = {"t_release": t_release, "fb0": pre["ref"] + step,
                 "ref0": pre["ref"] - 20 * T_REF}
        figs = replay(params_path, code, c1, start, 60, work / f"{tag}_plan_{name}.txt")
        lengths[name] = measure.settle_run_length(need(figs, "settle_ns")[0] * 1e-9, F_REF)
    runs = spice.run_many([lambda n=n, s=s: settle.settling_run(
        env, params, code, s, lengths[n], work / f"{tag}_{n}", pre, preset=preset)
        for n, s in (("lead", STEP), ("lag", -STEP))], workers=2)
    return {"lead": runs[0], "lag": runs[1], "lengths": lengths, "pre_cpu_s": pre["cpu_s"]}


def settle_figures(run: dict) -> dict:
    fb = run["fb"][run["fb"] >= run["t_release"]]
    ref = run["ref"][run["ref"] >= run["t_release"] - 0.5 * T_REF]
    return {"lock_ppm": abs(measure.lock_error_ppm(fb, F_REF, 20)),
            "lock_hold_ppm": measure.lock_hold_ppm(fb, F_REF),
            "step": run["step"], "slips": measure.slips(ref, fb),
            "settle": settle.settle_time(run, F_REF)}


# ---- BENCHES

def bench_model(env: dict, work: Path) -> int:
    """Fits every block at the corner, runs the model from reset through the search to lock."""
    report: dict = {}
    params, path = fitted(env, work, report=report)
    figs = run_model(path, "search", allow_fail=True)
    for name in ("lock_time_us", "restarts", "bandwidth_mhz", "peaking_db", "crossover_mhz",
                 "margin_deg", "kvco_lock_mhz_per_v", "icp_ua", "vtune_lock_v", "code",
                 "bandwidth_step_mhz", "cal_done", "cal_fail", "locked", "lol", "tail"):
        if name in figs:
            print(spice.figure(name, figs[name]))
    need(figs, "lock_time_us", "restarts", "bandwidth_mhz", "peaking_db")
    for name in ("fit_error_mhz", "fit_error_code", "fit_flagged", "pfd_offset_ps",
                 "pump_gain_up", "pump_gain_dn", "pump_switch_ff", "dump_pf", "dump_us",
                 "fit_cpu_s"):
        print(spice.figure(name, need(report, name)[0]))
    if env["corner"] == "slow":
        # jitter at slow alone: an estimate from simulated sensitivities and device noise
        code = int(need(report, "code")[0])
        result = jitter.estimate(env, params, code, work / "jitter")
        noise = dict(result["figures"])
        noise["jitter_core_min"] = noise.pop("cpu_core_min")
        # the tail's conversion checked against a tone in transients (DR-28)
        noise.update(jitter.tail_check(env, params, code, work / "jitter" / "tail",
                                       result["cycle"]))
        for name, val in noise.items():
            print(spice.figure(name, val))
    return 0


def bench_loop(env: dict, work: Path) -> int:
    """The two-run form at this corner, with the model's agreement.

    The transistor runs start from a lock voltage estimated from the searched code's frequency
    at vmid, so that they run beside the fit, and the settling runs from the fitted model's
    (from the estimate, 11 to 17 mV off, the reference-ahead run at fast needed 585 ns, in a
    run of this bench at fast before this change)."""
    code, freqs, vmid = searched_code(env, work)
    print(spice.figure("code", code))
    # the transistor runs take the tail table's code, which the trim keeps at the table's band
    if code != tail.entry(env)["band"]:
        raise measure.MeasureError(f"the search picked code {code}, the tail table's band is "
                                   f"{tail.entry(env)['band']}: renew the tail table")
    print(spice.figure("tail_code", tail.code_at(env)))
    print(spice.figure("f_code_vmid_ghz", freqs[code] / 1e9))
    v_pre = round(vmid + (fits.F_TARGET - freqs[code]) / KVCO_EST, 4)
    print(spice.figure("vtune_preset_v", v_pre))

    with ThreadPoolExecutor(max_workers=3) as pool:
        fit = pool.submit(fitted, env, work, code, False)
        pre = transistor_start(env, work, code, v_pre)
        long_run = pool.submit(transistor_run, env, work / "lead", code, v_pre, pre, STEP,
                               CYCLES_LONG, True)
        short_run = pool.submit(transistor_run, env, work / "lag", code, v_pre, pre, -STEP,
                                CYCLES_SHORT)
        params, path = fit.result()
        lin = run_model(path, "linear", "--code", str(code))
        v_fit = round(need(lin, "vtune_lock_v")[0], 4)
        print(spice.figure("vtune_lock_fit_v", v_fit))
        sett = settle_runs(env, work, params, path, code, v_fit, T_FIRST_SETTLE)
        long = long_run.result()
        short = short_run.result()
    v_lock = v_pre

    trans = {"lead": long, "lag": short}
    figs_s = {k: settle_figures(sett[k]) for k in ("lead", "lag")}
    _, lock_ppm = measure.worst({k: v["lock_ppm"] for k, v in figs_s.items()})
    _, hold_ppm = measure.worst({k: v["lock_hold_ppm"] for k, v in figs_s.items()})
    steps = {f"settle_{k}": abs(v["step"]) for k, v in figs_s.items()}
    steps.update({f"transistor_{k}": abs(v["step"]) for k, v in trans.items()})
    _, step = measure.worst(steps, largest=False)
    slips = sum(v["slips"] for v in figs_s.values()) + sum(v["slips"] for v in trans.values())
    correction = min(int(v["corrected"]) for v in trans.values())

    out = work / "replay_lead.txt"
    f_scale = level_scale(params, code, pre)
    replay(path, code, v_lock, long, CYCLES_LONG, out, f_scale)
    error_pct = agreement(long["t_ref"], long["errors"], out, CYCLES_LONG)

    print(spice.figure("lock_ppm", lock_ppm))
    print(spice.figure("lock_hold_ppm", hold_ppm))
    print(spice.figure("step_ps", step * 1e12))
    print(spice.figure("slips", slips))
    print(spice.figure("correction_ok", correction))
    print(spice.figure("power_mw", power_w(env, long["data"], CYCLES_POWER) * 1e3))
    for supply in ("vcc", "vdd"):
        print(spice.figure(f"power_{supply}_mw",
                           power_w(env, long["data"], CYCLES_POWER, (supply,)) * 1e3))
    print(spice.figure("model_error_pct", error_pct))
    print(spice.figure("replay_f_offset_mhz", (pre["f_hold"] - pre["f_hold"] / f_scale) / 1e6))
    for k, v in figs_s.items():
        print(spice.figure(f"settle_{k}_lock_ppm", v["lock_ppm"]))
        print(spice.figure(f"settle_{k}_hold_ppm", v["lock_hold_ppm"]))
        print(spice.figure(f"settle_{k}_step_ps", v["step"] * 1e12))
        if math.isfinite(v["settle"]):
            print(spice.figure(f"settle_{k}_ns", v["settle"] * 1e9))
        print(spice.figure(f"settle_{k}_length_ns", sett["lengths"][k] * 1e9))
        print(spice.figure(f"settle_{k}_vtune_end_v", sett[k]["vtune_end"]))
    for k, v in trans.items():
        n = len(v["errors"]) - 1
        print(spice.figure(f"transistor_{k}_start_ps", v["errors"][0] * 1e12))
        print(spice.figure(f"transistor_{k}_after{CYCLES_SHORT}_ps", v["errors"][CYCLES_SHORT] * 1e12))
        print(spice.figure(f"transistor_{k}_end_ps", v["errors"][n] * 1e12))
    cpu = {"settle": sum(sett[k]["cpu_s"] for k in ("lead", "lag")) + sett["pre_cpu_s"],
           "transistor": long["cpu_s"] + short["cpu_s"] + pre["cpu_s"]}
    print(spice.figure("settle_cpu_s_per_ns", sett["lead"]["cpu_s"] / (sett["lead"]["t_stop"] * 1e9)))
    print(spice.figure("transistor_cpu_s_per_ns", long["cpu_s"] / (long["t_stop"] * 1e9)))
    for k, v in cpu.items():
        print(spice.figure(f"{k}_core_min", v / 60))
    return 0


def bench_full(env: dict, work: Path) -> int:
    """The whole transistor settling run from the searched code, each sign, and beside it the
    behavioural settling runs from vmid (about 35 core-minutes each, too long for CI)."""
    code, freqs, _ = searched_code(env, work)
    params, path = fitted(env, work, code, bank=False)
    v_lock = need(run_model(path, "linear", "--code", str(code)), "vtune_lock_v")[0]
    pre = transistor_start(env, work, code, v_lock)
    lengths = {}
    for name, step in (("lead", STEP), ("lag", -STEP)):
        start = {"t_release": pre["t_fb"] - 1e-9, "fb0": pre["t_fb"], "ref0": pre["t_fb"] - step}
        figs = replay(path, code, v_lock, start, 60, work / f"plan_{name}.txt")
        lengths[name] = measure.settle_run_length(need(figs, "settle_ns")[0] * 1e-9, F_REF)
    with ThreadPoolExecutor(max_workers=1) as pool:
        vmid_runs = pool.submit(settle_runs, env, work, params, path, code, None, settle.T_FIRST,
                                "vmid")
        runs = spice.run_many([lambda n=n, s=s: transistor_run(
            env, work / n, code, v_lock, pre, s, int(lengths[n] / T_REF)) for n, s in
            (("lead", STEP), ("lag", -STEP))], workers=2)
        sett = vmid_runs.result()
    # the settling run from vmid, as the search leaves the loop
    for name in ("lead", "lag"):
        fig = settle_figures(sett[name])
        print(spice.figure(f"vmid_{name}_lock_ppm", fig["lock_ppm"]))
        print(spice.figure(f"vmid_{name}_hold_ppm", fig["lock_hold_ppm"]))
        print(spice.figure(f"vmid_{name}_step_ps", fig["step"] * 1e12))
        print(spice.figure(f"vmid_{name}_slips", fig["slips"]))
        if math.isfinite(fig["settle"]):
            print(spice.figure(f"vmid_{name}_settle_ns", fig["settle"] * 1e9))
    lock, hold = {}, {}
    for name, run in zip(("lead", "lag"), runs):
        fb = edges(run["data"], "v(fb)", env["vdd"])
        fb = fb[fb >= run["t_release"]]
        lock[name] = abs(measure.lock_error_ppm(fb, F_REF, 20))
        hold[name] = measure.lock_hold_ppm(fb, F_REF)
        print(spice.figure(f"lock_{name}_ppm", lock[name]))
        print(spice.figure(f"lock_hold_{name}_ppm", hold[name]))
        print(spice.figure(f"step_{name}_ps", run["step"] * 1e12))
        print(spice.figure(f"length_{name}_ns", lengths[name] * 1e9))
    print(spice.figure("code", code))
    print(spice.figure("lock_ppm", measure.worst(lock)[1]))
    print(spice.figure("lock_hold_ppm", measure.worst(hold)[1]))
    print(spice.figure("step_ps", min(abs(r["step"]) for r in runs) * 1e12))
    print(spice.figure("power_mw", power_w(env, runs[0]["data"], 20) * 1e3))
    print(spice.figure("cpu_s_per_ns", max(r["cpu_s"] / (r["t_stop"] * 1e9) for r in runs)))
    return 0


def main() -> int:
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    benches = {"model": bench_model, "loop": bench_loop, "full": bench_full}
    if mode not in benches:
        raise measure.MeasureError(f"usage: loop.py {'|'.join(benches)}")
    env = spice.environment()
    work = Path(env["dir"])
    t0 = time.time()
    cpu0 = os.times()
    build_model()
    code = benches[mode](env, work)
    spice.print_cost(t0, cpu0)
    return code


if __name__ == "__main__":
    spice.bench_main(main, "loop")
