#!/usr/bin/env python3
"""Bench `loop`: the whole transistor loop, from the searched code to lock.

Run by signoff as a command bench at each corner. In one call it
1. runs the band search (rtl/, Icarus) against the oscillator as it runs in hold at this
   corner: each code the search sets is simulated when the search first asks for it (the
   herzlock level in hold, vtune on vmid, with its real loads), and the search runs again;
2. takes the code the search ends on;
3. finds the lock voltage at that code (a line through vmid +- 0.1 V, then a line through two
   6 ns runs 15 mV either side of that estimate, vtune on a source) and presets the filter there;
4. runs the corner's whole herzlock level (levels/herzlock.sp; no behavioural block) at that
   code: hold high from the operating point while the oscillator and the dividers start (the
   pump ties vtune to vmid, the detector is held in reset), then hold released about 6 ns in,
   with the reference edge placed 120 ps ahead of the feedback edge, and in a second run 120 ps
   behind it (DR-1: lock from both signs); each run lasts until the error has settled;
5. prints lock_ppm (the worse of the two runs: frequency error of the feedback over the last
   20 reference cycles), step_ps (the smaller phase error that a run starts from), power_mw
   (both supplies, in lock, over the last 20 reference cycles) and the cost of the simulation.

Hold is kept short because its tie pulls the filter from the preset towards vmid: over 16 ns
it moved C1 by about 4 mV (120 ppm of integral error, attempt 1 of lock_typical); over 6 ns, with
C1 at 54 pF, it moves C1 by about 1 mV.
The settling runs cost about 8.8 s per ns of loop by ngspice's own count, so a corner's settling
run takes over 30 minutes. The specification's two-run form serves where a corner takes over
30 minutes: a settling run with behavioural oscillator and dividers fitted at that corner (which
needs the model, not built yet) and ten reference cycles on transistors alone. At typical this
bench runs the whole settling run (row lock_typical). At the other corners it runs the
transistor half of the two-run form only: ten reference cycles from the same start, each sign,
which show the count (one feedback edge a reference edge) and a correction of the right sign
(the phase error shrinks without changing sign); it prints no lock_ppm there, so lock_corners
stays open.
Exits non-zero when any run fails.
"""
from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import vco  # noqa: E402
from benches.herz import bands, decks, measure, spice  # noqa: E402

F_REF = 500e6
T_REF = 1 / F_REF
STEP = 120e-12          # phase error placed at the release of hold (the row asks at least 100 ps)
T_PRE = 12e-9           # pre-run: hold high, to find the feedback's edges
T_FIRST = 6e-9          # release hold before the first feedback edge after this time: the
                        # oscillator's frequency is within 3 MHz of its final value after 1.5 ns
                        # and the divider's couplings settle in about 1 ns
T_SETTLE = 260e-9       # after release; the linear loop settles a 120 ps step to 20 ppm (20-cycle
                        # mean) in 0.12 to 0.21 us over gain x0.7 to x1.4 (the loop numbers)
SETTLE_CORNERS = {"tt"}  # corners that run the whole settling run; the others run SHORT_CYCLES
SHORT_CYCLES = 10
DV_PRESET = 0.1         # vtune steps either side of vmid for the first estimate of the lock voltage
DV_FINE = 0.015         # then either side of that estimate, in runs of T_FINE
T_FINE = 6e-9           # frequency over 5..6 ns: as settled as the oscillator is at the release
ICP_CODE = decks.ICP_CODE  # 240 uA
ROOT = Path(__file__).resolve().parents[1]


def loop_deck(env: dict, code: int, v_preset: float, ref_delay: float, t_release: float,
              t_stop: float) -> str:
    hold = decks.logic_bit("hold", pwl=[(0, 1), (t_release, 0)])
    txt = decks.herzlock_level(env, f"loop bench, code {code}", code, ICP_CODE, hold, ref_delay)
    txt += ("* vtune preset: the filter's capacitors start at the lock voltage found at this code\n"
            f".ic v(xh.xcore.xlpf.n1)={v_preset:.4f} v(xh.xcore.cpo)={v_preset:.4f} v(vtune)={v_preset:.4f}\n")
    txt += (".option method=trap interp klu gmin=1e-10\n"
            ".save v(xh.refo) v(fb) v(vtune) i(vvcc) i(vvdd)\n"
            ".control\n"
            f"tran 5p {t_stop:.6g} 0 1.25p\n"
            "set wr_singlescale\nset wr_vecnames\n"
            "wrdata wave.txt v(xh.refo) v(fb) v(vtune) i(vvcc) i(vvdd)\n"
            "rusage time totiter\n"
            "quit\n.endc\n.end\n")
    return txt


def edges(data: dict, name: str, vdd: float) -> np.ndarray:
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


def searched_code(env: dict, work: Path) -> tuple[int, float, dict]:
    """The band search of rtl/ (Icarus, tb/tb_band_search.sv) on the oscillator as it runs in
    hold at this corner. The bench's +partial mode stops with `need = N` when the search first
    sets a code not simulated yet; that code is simulated (the herzlock level in hold, vco bench)
    and the search runs again, until it ends. Returns the code, vmid and the codes' frequencies."""
    exe = compile_search(work)
    freqs: dict[int, float] = {}
    path = work / "band_table.txt"
    for _ in range(65):
        bands.write_table(path, freqs, f"loop bench: the codes the search visited, vtune on vmid "
                          f"(hold), corner {env['corner']}, {env['temp']} C (schematic)",
                          complete=False)
        key, val = run_search(exe, path, work)
        if key == "code":
            if val not in freqs:
                raise measure.MeasureError(f"band search ended on code {val}, never simulated")
            first = min(freqs)
            return val, vco.read_vmid(work / f"band_c{first:02d}"), freqs
        if val in freqs:
            raise measure.MeasureError(f"band search asked again for code {val}")
        freqs[val] = vco.measure_run(env, work / f"band_c{val:02d}", val, None, False, nice=0)["f"]
    raise measure.MeasureError("band search asked for more than 64 codes")


def lock_voltage(env: dict, work: Path, code: int, vmid: float) -> tuple[float, float]:
    """The filter's preset at the searched code: a line through runs at vmid - 0.1 and
    vmid + 0.1 V gives a first estimate of the vtune for 16 GHz; a line through two runs of
    T_FINE at DV_FINE either side of it gives the preset. Returns (first estimate, preset),
    kept inside the tuning window.

    These runs set vtune on its source, with no filter between (vco.deck's direct). In lock at
    typical the loop's mean vtune (0.535 V) lies between the preset so found (0.560 V) and the
    one from runs through the filter (0.523 V); from the first the loop settled in 120 to
    220 ns, from the second it had not settled after 260 ns (failure notes: a preset under the
    lock voltage)."""
    pts = [vmid - DV_PRESET, vmid + DV_PRESET]
    res = spice.run_many([lambda v=v: vco.measure_run(env, work / f"preset_{v:.3f}", code, v, False,
                                                      nice=0, direct=True)
                          for v in pts])
    v0 = line_crossing(np.array(pts), np.array([r["f"] for r in res]), code)
    pts = [v0 - DV_FINE, v0 + DV_FINE]
    res = spice.run_many([lambda v=v: vco.measure_run(env, work / f"fine_{v:.4f}", code, v, False,
                                                      T_FINE, nice=0, direct=True) for v in pts])
    v1 = line_crossing(np.array(pts), np.array([r["f"] for r in res]), code)
    return v0, v1


def line_crossing(v: np.ndarray, f: np.ndarray, code: int) -> float:
    """Where a least-squares line through (v, f) reaches 16 GHz, kept inside the window."""
    slope, icept = np.polyfit(v, f, 1)
    if slope <= 0:
        raise measure.MeasureError(f"oscillator gain at code {code} is not positive ({slope:.4g} Hz/V)")
    return float(np.clip((16e9 - icept) / slope, vco.V_LO, vco.V_HI))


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
    cal_fail, a failed check, a failed run or output it does not end with as documented raise
    MeasureError."""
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


def main() -> int:
    env = spice.environment()
    work = Path(env["dir"])
    vdd = env["vdd"]
    t0 = time.time()
    code, vmid, freqs = searched_code(env, work)
    v_first, v_preset = lock_voltage(env, work, code, vmid)
    print(spice.figure("code", code))
    print(spice.figure("f_code_vmid_ghz", freqs[code] / 1e9))
    print(spice.figure("vtune_first_v", v_first))
    print(spice.figure("vtune_preset_v", v_preset))

    pre = work / "pre"
    spice.run(loop_deck(env, code, v_preset, 0.0, 1.0, T_PRE), pre, ["wave.txt"])
    data = measure.read_wrdata(pre / "wave.txt")
    fb_pre = edges(data, "v(fb)", vdd)
    ref_pre = edges(data, "v(xh.refo)", vdd)
    after = fb_pre[fb_pre >= T_FIRST]
    if len(after) == 0 or len(ref_pre) == 0:
        raise measure.MeasureError("pre-run: no feedback or reference edge to place the step on")
    t_fb = float(after[0])
    t_release = t_fb - 1e-9
    t_ref0 = float(ref_pre[np.argmin(np.abs(ref_pre - t_fb))])
    settling = env["corner"] in SETTLE_CORNERS
    t_stop = t_release + (T_SETTLE if settling else (SHORT_CYCLES + 0.5) * T_REF)

    runs = {}
    for sign, offset in (("lead", -STEP), ("lag", STEP)):
        delay = (t_fb + offset - t_ref0) % T_REF
        runs[sign] = (work / sign, delay)
    logs = spice.run_many([lambda f=f, d=d: spice.run(
        loop_deck(env, code, v_preset, d, t_release, t_stop), f, ["wave.txt"], timeout_s=6000)
        for f, d in runs.values()], workers=2)

    if not settling:
        return short_form(env, runs, t_release, logs, t_stop)

    lock, steps, settle = {}, {}, {}
    for sign, (folder, _) in runs.items():
        data = measure.read_wrdata(folder / "wave.txt")
        fb = edges(data, "v(fb)", vdd)
        ref = edges(data, "v(xh.refo)", vdd)
        steps[sign] = measure.first_phase_step(ref, fb, t_release)
        lock[sign] = measure.lock_error_ppm(fb, F_REF, 20)
        errs = [measure.lock_error_ppm(fb[: k + 1], F_REF, 20) for k in range(20, len(fb))]
        try:
            settle[sign] = measure.settle_time(fb[20:], errs, 20.0) - t_release
        except measure.MeasureError:
            settle[sign] = float("nan")
        if sign == "lead":
            t = data["time"]
            power = measure.mean_power_w(t, {"vcc": data["i(vvcc)"], "vdd": data["i(vvdd)"]},
                                         {"vcc": env["vcc"], "vdd": vdd},
                                         t[-1] - 20 * T_REF, t[-1])
            phase_end = measure.phase_errors(ref, fb[-1:])[0]
    worst_sign, worst_ppm = measure.worst({k: abs(v) for k, v in lock.items()})
    least_sign, least_step = measure.worst({k: abs(v) for k, v in steps.items()}, largest=False)

    print(spice.figure("lock_ppm", worst_ppm))
    print(spice.figure("step_ps", least_step * 1e12))
    print(spice.figure("power_mw", power * 1e3))
    print(spice.figure("lock_lead_ppm", lock["lead"]))
    print(spice.figure("lock_lag_ppm", lock["lag"]))
    print(spice.figure("step_lead_ps", steps["lead"] * 1e12))
    print(spice.figure("step_lag_ps", steps["lag"] * 1e12))
    for sign in ("lead", "lag"):
        if np.isfinite(settle[sign]):
            print(spice.figure(f"settle_{sign}_ns", settle[sign] * 1e9))
    print(spice.figure("phase_end_ps", phase_end * 1e12))
    sim_ns = t_stop * 1e9
    cpu = [spice.cpu_seconds(log) for log in logs]
    if all(np.isfinite(cpu)):
        print(spice.figure("cpu_s_per_ns", max(cpu) / sim_ns))
    print(spice.figure("bench_wall_s", time.time() - t0))
    return 0


def short_form(env: dict, runs: dict, t_release: float, logs: list, t_stop: float) -> int:
    """The transistor half of the two-run form: ten reference cycles from the release of hold."""
    vdd = env["vdd"]
    steps, count_ok, correct_ok = {}, {}, {}
    for sign, (folder, _) in runs.items():
        data = measure.read_wrdata(folder / "wave.txt")
        fb = edges(data, "v(fb)", vdd)
        ref = edges(data, "v(xh.refo)", vdd)
        fb, ref = fb[fb >= t_release], ref[ref >= t_release - 0.5 * T_REF]
        steps[sign] = measure.first_phase_step(ref, fb, t_release)
        errs = measure.phase_errors(ref, fb)
        count_ok[sign] = int(abs(len(fb) - len(ref)) <= 1 and np.all(np.abs(errs) < 0.5 * T_REF))
        correct_ok[sign] = int(np.sign(errs[-1]) == np.sign(errs[0]) and abs(errs[-1]) < abs(errs[0]))
        print(spice.figure(f"phase_start_{sign}_ps", errs[0] * 1e12))
        print(spice.figure(f"phase_after{SHORT_CYCLES}_{sign}_ps", errs[-1] * 1e12))
    least_sign, least_step = measure.worst({k: abs(v) for k, v in steps.items()}, largest=False)
    print(spice.figure("step_ps", least_step * 1e12))
    print(spice.figure("short_count_ok", min(count_ok.values())))
    print(spice.figure("short_correction_ok", min(correct_ok.values())))
    cpu = [spice.cpu_seconds(log) for log in logs]
    if all(np.isfinite(cpu)):
        print(spice.figure("cpu_s_per_ns", max(cpu) / (t_stop * 1e9)))
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "loop")
