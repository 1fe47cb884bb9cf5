from __future__ import annotations

from pathlib import Path

import numpy as np

from benches.herz import decks, measure, pushing, spice, tail

V_LO, V_HI = 0.30, 0.90
VMID = "vmid"           # vtune held at the bias cell's vmid through the filter, as in hold
# Run lengths. The oscillator starts from a 0.05 V kick, and its frequency then settles as the
# varactor's gate bias recovers from the start (20 kohm a gate): at 27 and 105 C its frequency
# over 1.0..2.0 ns lies within 8 MHz of that over 5.0..6.0 ns; at -40 C it rises with a time
# constant of about 0.6 ns and reads 50 to 90 MHz low over 1.0..2.0 ns, and 1 to 6 MHz off over
# 3.0..4.0 ns (tt, slow and fast; doc/failures.md). Runs of one length differ from run to run by
# about 2 MHz (the time steps ngspice takes).
T_RUN = 2.0e-9          # band table: frequency over 1.0..2.0 ns
T_RUN_COLD = 4.0e-9     # the same below 0 C: frequency over 3.0..4.0 ns
T_CHAIN = 3.0e-9        # chain runs: divide-by-16 over 1.0..3.0 ns (at 2.5 ns the window caught
                        # the chain's short first period at the lowest bands at 105 C: 12 tank
                        # periods, not 16)
T_MEAS = 1.0e-9

# The pair's collector-base voltages (forward bias toward saturation) and the detector's output.
SAT_SAVES = "v(amp_hi) v(xvco.xcore.b1) v(xvco.xcore.b2)"
SAT_LETS = ("let amp_hi = v(amp_hi)\n"
            "let vbc1 = v(xvco.xcore.b1)-v(tp)\n"
            "let vbc2 = v(xvco.xcore.b2)-v(tn)\n")

# The CML chain's divide-by-16 output inside the divider level (4th cml_div2, differential).
DIV16_P = "v(xdiv.d4p)"
DIV16_N = "v(xdiv.d4n)"


def deck(env: dict, code: int, vtune, t_stop: float, temp: float | None = None,
         shift: float = 0.0, direct: bool = False, chain: bool = False, dvdd: float = 0.0,
         dvcc: float = 0.0, klu: bool = True, tail_code: int | None = None,
         tail_steps: list[tuple[float, int]] | None = None, detector: bool = False) -> str:
    """One oscillator run at band `code`, the tank loaded by outbuf and the divider level
    (chain) or its first two cml_div2 stages, and its peak detector by a logic input.

    vtune is a voltage set through the lpf cell, or VMID for the bias cell's vmid as hold ties
    it. temp overrides the corner's, shift delays the divider's reset release (s) and direct
    sets vtune with no filter. dvdd and dvcc move the supplies from the corner's (V); the
    bench's logic levels follow vdd, as the logic that drives them runs from it. klu picks
    ngspice's KLU solver, else its default sparse solver. The tail code is tail_code, or a
    waveform tail_steps [(time, code), ...], else the tail table's at the run's temperature.
    The peak detector is on with detector (as in the trims), else off (as in lock)."""
    # The hold switch carries no DC current, so its drop is left out. Without chain, the first
    # two stages are what the tank and the first stage see of the divider, and the bias cell's
    # other divider outputs go into their stages' input diodes.
    kick = 0.05
    levels = ["vco", "divider"] if chain else ["vco"]
    txt = decks.preamble(env, f"vco bench, code {code}", levels)
    if temp is not None:
        txt += f"* junction temperature set by the bench, after the corner's header\n.temp {temp:g}\n"
    txt += "* the bench's stimulus: band code and bias enable as static levels\n"
    txt += "ven en 0 {vdd}\n"
    txt += "".join(f"vb{k} b{k} 0 {{{'vdd' if (code >> k) & 1 else '0'}}}\n" for k in range(6))
    txt += ("xbias en iref_cp ivco idiv0 idiv1 idiv2 idiv3 ibuf icml vmid vvar vdd vcc 0 bias\n"
            "* the pump's reference input, as a diode-connected nmos (the pump is not in this bench)\n"
            "xmcpref iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1\n")
    if vtune == VMID:
        txt += ("* vtune held at vmid through the filter, as hold holds it\n"
                "xlpf vmid vtune c1 0 lpf\n")
    elif direct:
        txt += f"vvt vtune 0 {vtune:.4f}\n"
    else:
        txt += ("* vtune set through the loop filter (the lpf cell), which is its source impedance in\n"
                "* the loop: the filter's R3 keeps the tank's 32 GHz ripple on the varactor's node\n"
                f"vvt vtin 0 {vtune:.4f}\nxlpf vtin vtune c1 0 lpf\n")
    # hold low, as in lock: the tail filter's fast-start switch open
    txt += decks.logic_bit("tailhold", 0)
    if tail_steps is not None:
        txt += tail.bits(pwl=tail_steps)
    else:
        txt += tail.bits(tail.code_at(env, temp) if tail_code is None else tail_code)
    txt += decks.logic_bit("amp_en", int(detector))
    txt += ("xvco tp tn vtune vvar b0 b1 b2 b3 b4 b5 ivco tailhold t0 t1 t2 t3 amp_en amp_hi vcc vdd "
            "0 vco\n" + decks.logic_load("amp_hi") +
            "xbuf tp tn op on ibuf vcc 0 outbuf\n" + decks.output_load())
    if chain:
        t_r = 0.3e-9 + shift
        txt += ("* the divider's reset low at the operating point (its TSPC stages are bistable\n"
                "* there), released at 0.3 ns\n"
                f"vrstb rstb 0 PWL(0 0 {t_r:.6g} 0 {t_r + 50e-12:.6g} {{vdd}})\n"
                "xdiv tp tn fb cnt_clk rstb idiv0 idiv1 idiv2 idiv3 icml vcc vdd 0 divider\n")
        saves = f"v(tp) v(tn) {DIV16_P} {DIV16_N} v(vmid) {SAT_SAVES}"
        lets = f"let div16 = {DIV16_P}-{DIV16_N}\n"
        cols = "tank div16 vmid_v amp_hi vbc1 vbc2"
    else:
        txt += decks.divider_front()
        saves = f"v(tp) v(tn) v(vmid) {SAT_SAVES}"
        lets = ""
        cols = "tank vmid_v amp_hi vbc1 vbc2"
    if dvdd or dvcc:
        txt = supplies_moved(txt, dvdd, dvcc)
    vcc = env["vcc"] + dvcc
    txt += f".ic v(tp)={vcc + kick:.4f} v(tn)={vcc - kick:.4f}\n"
    # gmin 1e-9 S (1e-12 by default): the operating point of the oscillator level failed at fast,
    # 105 C, with vtune at 0.90 V at 1e-12, and with the filter in vtune's path at 1e-10
    # (doc/failures.md); 1 nA a volt is far below every bias current here, and 0.04 % of the
    # varactor's 384 kohm bias foot.
    txt += (f".option method=trap{' klu' if klu else ''} gmin=1e-9\n"
            f".save {saves}\n"
            ".control\n"
            f"tran 1.25p {t_stop:.4g} 0 1.25p\n"
            "set wr_singlescale\nset wr_vecnames\n"
            "let tank = v(tp)-v(tn)\n" + lets +
            "let vmid_v = v(vmid)\n" + SAT_LETS +
            f"wrdata wave.txt {cols}\n"
            "rusage time totiter\n"
            "quit\n.endc\n.end\n")
    return txt


def measure_run(env: dict, folder: Path, code: int, vtune, chain: bool = False,
                t_stop: float | None = None, temp: float | None = None, nice: int = 0,
                direct: bool = False, critical: bool = False, prio: int = 1,
                dvdd: float = 0.0, dvcc: float = 0.0, tail_code: int | None = None,
                tail_steps: list[tuple[float, int]] | None = None, detector: bool = False) -> dict:
    """Frequency of one run (Hz) over its last T_MEAS and, with chain, whether the CML chain
    divides by 16 over its last whole period; also the differential swing (V, half its
    peak-to-peak), the pair's greatest collector-base forward bias (V) over that time and the
    detector's output at the end. vtune, dvdd, dvcc, the tail and the detector as in deck(),
    nice, critical and prio as in spice.run; with tail_steps the waveforms are returned too
    (data)."""
    # nice is 0 by default, because signoff holds the oscillator's jobs in its slots and a
    # niced bench there would keep the rest waiting.
    t_stop = t_stop or (T_CHAIN if chain else run_length(env, temp))
    try:
        spice.run(deck(env, code, vtune, t_stop, temp, direct=direct, chain=chain, dvdd=dvdd,
                       dvcc=dvcc, tail_code=tail_code, tail_steps=tail_steps, detector=detector),
                  folder, ["wave.txt"], nice=nice, critical=critical, prio=prio)
    except spice.SpiceError as err:
        # ngspice can stop with "timestep too small" on a breakpoint while the kicked tank
        # starts (seen at fast: at t = tstop once in 192 runs at 105 C, at the divider's
        # reset release in 3 of 192 at -40 C); the same run with both breakpoints moved by a
        # few ps goes through. Its operating point can also fail with KLU (fast, 105 C, vdd
        # 25 mV high, code 48), where the default sparse solver finds it. The rerun does both;
        # any other failure, or a second one, stands.
        if "imestep too small" not in str(err):
            raise
        t_stop += 5e-12
        (folder / "retry.txt").write_text(f"first run failed: {err}\nrerun to {t_stop:.4g} s "
                                          "with the reset released 7 ps later, without KLU\n")
        spice.run(deck(env, code, vtune, t_stop, temp, shift=7e-12, direct=direct, chain=chain,
                       dvdd=dvdd, dvcc=dvcc, klu=False, tail_code=tail_code,
                       tail_steps=tail_steps, detector=detector),
                  folder, ["wave.txt"], nice=nice, critical=critical, prio=prio)
    data = measure.read_wrdata(folder / "wave.txt")
    t = data["time"]
    tank = data["tank"]
    f = measure.frequency(t, tank, 0.0, t_from=t_stop - T_MEAS, min_cycles=10)
    out = {"f": f, "div_ok": None, "vmid": float(np.mean(data["vmid_v"]))}
    out.update(saturation(data, t_stop - T_MEAS, t_stop))
    out["data"] = data if tail_steps is not None else None
    if chain:
        out["div_ok"] = divides_by(t, tank, data["div16"], 16, t_stop - 2.0e-9)
    return out


def saturation(data: dict, t_from: float, t_to: float) -> dict:
    """Swing (V, half the differential peak-to-peak), the pair's greatest collector-base
    forward bias (V) and the detector's output at the end, over [t_from, t_to] of a run."""
    t = data["time"]
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no samples inside {t_from:.4g} .. {t_to:.4g} s")
    return {"swing": measure.peak_swing(t, data["tank"], t_from, t_to),
            "vbc": float(max(np.max(data["vbc1"][inside]), np.max(data["vbc2"][inside]))),
            "amp_hi": measure.level_at(t, data["amp_hi"], t_to)}


def supplies_moved(txt: str, dvdd: float, dvcc: float) -> str:
    """The deck with every {vdd} and {vcc} of its own lines (the supplies and the logic levels)
    moved by dvdd and dvcc (V); the corner's header and cells are included files and keep
    theirs."""
    for name, delta in (("vdd", dvdd), ("vcc", dvcc)):
        if f"v{name} {name} 0 {{{name}}}\n" not in txt:
            raise measure.MeasureError(f"the deck has no {name} source to move")
        if delta:
            txt = txt.replace(f"{{{name}}}", f"{{{name}{delta:+.4f}}}")
    return txt


def supply_pushing(env: dict, work: Path, code: int, vtune: float,
                   prio: int = 1) -> dict[str, float]:
    """df/dvdd and df/dvcc (Hz/V) at band `code` with vtune held at `vtune` (V) through the
    filter from a fixed source, as the loop's filter holds it at a spur's offset: four runs,
    each supply moved by pushing.STEP either side of the corner's (pushing.measure)."""
    t_stop = pushing.run_length(env["temp"])

    def one(supply: str, offset: float) -> float:
        folder = work / f"push_c{code:02d}_{supply}_{offset * 1e3:+.0f}mv"
        return measure_run(env, folder, code, round(vtune, 4), t_stop=t_stop, prio=prio,
                           **{f"d{supply}": offset})["f"]

    return pushing.measure(one)


def run_length(env: dict, temp: float | None = None) -> float:
    """A table run's length at the junction temperature of the run (temp, else the corner's)."""
    return T_RUN_COLD if (env["temp"] if temp is None else temp) < 0 else T_RUN


def divides_by(t, tank, div, n: int, t_from: float) -> bool:
    """True when the divided signal's last whole period after t_from, from rising and from
    falling edges, holds n tank periods (the ratio rounds to n)."""
    # A slip gives n - 1 or n + 1. The dividers' delay, which still drifts by some ps while their
    # AC couplings settle in the first ns, moves the ratio by a few hundredths only.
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


# ---- AMPLITUDE TRIM
# The trim as the sequencer runs it, with hold high and vtune at vmid: the tail at TOP while
# the oscillator starts, then one code a segment. The detector follows a fall in swing within
# about 7 ns (its hold capacitor's bleed), so a segment is 10 ns; the logic waits 256 ns.
T_START = 6.0e-9
T_SEG = 10.0e-9
T_READ = 2.0e-9         # swing, forward bias and frequency over a segment's last 2 ns


def trim_run(env: dict, folder: Path, code: int, codes: list[int], temp: float | None = None,
             prio: int = 1) -> list[dict]:
    """The oscillator at band `code`, vtune at vmid, the tail at tail.TOP for T_START and then
    at each of `codes` for T_SEG: for each code (TOP first) its swing, forward bias, frequency
    and whether amp_hi is high at the segment's end."""
    steps = [(0.0, tail.TOP)] + [(T_START + k * T_SEG, c) for k, c in enumerate(codes)]
    ends = [T_START] + [T_START + (k + 1) * T_SEG for k in range(len(codes))]
    run = measure_run(env, folder, code, VMID, t_stop=ends[-1], temp=temp, prio=prio,
                      tail_steps=steps, detector=True)
    data, out = run["data"], []
    vdd = env["vdd"]
    for (_, c), t_end in zip(steps, ends):
        seg = saturation(data, t_end - T_READ, t_end)
        seg["f"] = measure.frequency(data["time"], data["tank"], 0.0, t_from=t_end - T_READ,
                                     t_to=t_end, min_cycles=10)
        seg["code"] = c
        seg["high"] = seg["amp_hi"] > vdd / 2
        out.append(seg)
    return out


def rule_steps(kept: int) -> list[int]:
    """The codes after TOP that show the rule keeps `kept`: kept itself (amp_hi still high) and
    the one below (amp_hi low); at TOP, none (amp_hi already low there)."""
    if kept == tail.TOP:
        return []
    return [kept] if kept == 0 else [kept, kept - 1]


def rule_errors(kept: int, segments: list[dict]) -> int:
    """Readings of a rule_steps run that disagree with the rule keeping `kept`."""
    want = {tail.TOP: kept != tail.TOP}
    if kept < tail.TOP:
        want[kept] = True
    if 0 < kept < tail.TOP:
        want[kept - 1] = False
    seen = {s["code"]: s["high"] for s in segments}
    if set(seen) != set(want):
        raise measure.MeasureError(f"the run read codes {sorted(seen)}, the rule needs "
                                   f"{sorted(want)}")
    return sum(1 for c, high in want.items() if seen[c] != high)
