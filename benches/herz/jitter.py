#!/usr/bin/env python3
from __future__ import annotations

import argparse
import math
import re
import resource
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.herz import decks, fits, measure, osc_level, spice, spurs  # noqa: E402
from benches.herz.measure import MeasureError  # noqa: E402

F_REF = fits.F_REF
F_OUT = fits.F_TARGET
BAND = (1e5, 1e8)          # Hz: the row's integration band
GRID_POINTS = 301          # integration grid over BAND, logarithmic
REF_DBC = -150.0           # dBc/Hz: the reference's floor at 500 MHz

# ---- IMPULSE SENSITIVITY RUN
# Kicks of charge between tn and tp, one every KICK_GAP cycles, each at another phase of the
# cycle. 2 fC is about 1 % of the tank's charge swing (0.25 pF differential, 0.8 V), so the
# phase moves by 10 mrad at most, far above the run's numerical phase error.
STEPS = 200                # time steps a cycle
T_SETTLE = 1.5e-9          # the tank's amplitude settles in about 1 ns after its kick
KICKS = 24
KICK_GAP = 8               # cycles: the amplitude disturbance dies within 3 cycles (Q = 10)
KICK_STRIDE = 7            # phase order of the kicks (coprime with KICKS), so phase and time differ
KICK_Q = 2e-15             # C
KICK_STEPS = 8             # triangle width in time steps (2.5 ps)
FIT_BEFORE = 4             # cycles of crossings fitted before each kick
FIT_SKIP = 3               # cycles after a kick left out while the amplitude settles
ISF_ORDER = 5              # harmonics of the fitted sensitivity

# Kicks of charge into the pair's common emitters, in a transient of their own, for the
# sensitivity of the phase to a current at that node (the tail's path into the tank). Such a
# kick moves the amplitude and the tail's base, and the phase follows them for about 8 cycles
# before it settles, so each kick is read from 8 to 16 cycles after it. The first kick waits
# one gap more than the tank's, because over so long a window the oscillator's own start
# still bends the crossings' line at T_SETTLE.
TAIL_NODE = "xvco.xcore.e"
TAIL_KICKS = 20
TAIL_KICK_Q = 2e-15        # C: 1 % of the tail's charge in a cycle
TAIL_KICK_GAP = 16         # cycles
TAIL_FIT_BEFORE = 8        # cycles, 8 to 16 after the kick before
TAIL_FIT_SKIP = 8          # cycles

# ---- BIAS POINTS OF THE CYCLE
# Every node of the deck is held at its transient value through a choke (a DC source behind
# 100 H, a short at DC and over 60 Mohm from 100 kHz up), so that .noise linearises every
# device where the transient had it at that instant.
BIAS_POINTS = 12
HARMONICS = 3              # upconversion from n f0, n = 1..3
CHOKE_H = 100.0
BASE_PER_DEC = 4           # .noise points a decade over BAND
EDGE_SWEEP = (1e5, 1e11, 5)  # .noise of the edge stages: start, stop, points a decade

# The tail, its reference and filter, and the bias cell feeding them reach the tank only as a
# current into the pair's common emitters. Their noise is referred to that node (a current into
# TAIL_NODE) and goes through the phase's sensitivity to charge there, because the pair's
# quasi-static current split at a frozen bias point misses part of the path (the pair's charge
# and the amplitude's response to the tail) and is the small remainder of two large terms.
TAIL_PATH = re.compile(r"^xvco\.xcore\.(xqt\d?|xqr|xrer|xpr|xrur|xrf|xcf|xsw|xpt|xrut|xcb|xret\d?"
                       r"|xst\d)\."
                       r"|^xbias\.")
# The base bias reaches the tank through the pair's imbalance and changes the sign of its
# transfer as the pair switches. .noise gives magnitudes only, so these take the sign of the
# pair's base voltage difference at the bias point. Every other device keeps one sign over the
# cycle.
COMMON_MODE = re.compile(r"^xvco\.xcore\.(xrv1|xrv2|xqd|xcvb)\.")

OSC_SOURCES = (
    ("osc_tail", re.compile(r"^xvco\.xcore\.(xqt\d?|xqr|xrer|xpr|xrur|xrf|xcf|xsw|xpt|xrut|xcb"
                            r"|xret\d?|xst\d)\.")),
    ("osc_pair", re.compile(r"^xvco\.xcore\.")),
    ("osc_peakdet", re.compile(r"^xvco\.xpd\.")),
    ("osc_tank", re.compile(r"^xvco\.")),
    ("osc_loads", re.compile(r"^(xbuf|xd1|xd2|xcload_p|xcload_n|xqidiv2|xqidiv3|xqicml)\.")),
    ("osc_bias", re.compile(r"^xbias\.")),
)
# The filter and the pump's reference diode of the oscillator's deck are not part of the locked
# loop's oscillator, because the loop's own filter noise is counted through the oscillator's gain.
OSC_LEFT_OUT = re.compile(r"^(xlpf|xmcpref)\.")

LOOP_SOURCES = (
    ("pump", re.compile(r"^xcp\.")),
    ("bias", re.compile(r"^(xbias|xq(ivco|idiv[0-3]|ibuf|icml))\.")),
    ("r1", re.compile(r"^xlpf\.xr1\.")),
    ("r3", re.compile(r"^xlpf\.xr3\.")),
    ("varactor", re.compile(r"^xvar\.")),
)

EDGE_STAGES = (
    # name, output (p, n or None), level (None: vdd / 2), the stage's own devices
    ("divider", ("xdiv.d1p", "xdiv.d1n"), 0.0, r"^xdiv\.xd1\."),
    ("divider", ("xdiv.d2p", "xdiv.d2n"), 0.0, r"^xdiv\.xd2\."),
    ("divider", ("xdiv.d3p", "xdiv.d3n"), 0.0, r"^xdiv\.xd3\."),
    ("divider", ("xdiv.d4p", "xdiv.d4n"), 0.0, r"^xdiv\.xd4\."),
    ("cml2cmos", ("xdiv.ck1", None), None, r"^xdiv\.xc2c\."),
    ("tspc", ("fb", None), None, r"^xdiv\.xt1\."),
)
T_CHAIN = 3.0e-9           # divider run: fb's first edges come 0.5 to 1.5 ns after the reset
T_CHAIN_SAVE = 1.0e-9
STAGE_CYCLES = 50          # chain run: time steps a tank cycle

SOURCE_ORDER = ("osc_pair", "osc_tail", "osc_peakdet", "osc_tank", "osc_loads", "osc_bias", "osc_other",
                "varactor_bias", "pump", "bias",
                "r1", "r3", "varactor", "divider", "cml2cmos", "tspc", "refbuf", "pfd",
                "reference")


# ---- RAW FILES

def read_raw(path) -> tuple[dict[str, np.ndarray], list[str], np.ndarray]:
    """An ngspice binary raw file of real vectors: a dict name -> column (a repeated name keeps
    its last column), the names in order and the data (points x vectors). Fails on a missing
    file, a header without its counts, or short or non-finite data."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file (did the simulation run?)")
    data = path.read_bytes()
    cut = data.find(b"Binary:\n")
    if cut < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    head = data[:cut].decode(errors="replace").splitlines()
    try:
        nvar = int(next(ln for ln in head if ln.startswith("No. Variables")).split(":")[1])
        npts = int(next(ln for ln in head if ln.startswith("No. Points")).split(":")[1])
        flags = next(ln for ln in head if ln.startswith("Flags")).split(":")[1].split()
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: raw header lacks its variable or point count") from None
    if "complex" in flags:
        raise MeasureError(f"{path}: complex raw data where real vectors were written")
    names = [ln.split()[1] for ln in head if ln.startswith("\t") and len(ln.split()) >= 3]
    if len(names) != nvar or npts < 1:
        raise MeasureError(f"{path}: {len(names)} variables named where {nvar} are counted")
    body = data[cut + 8:]
    if len(body) < 8 * nvar * npts:
        raise MeasureError(f"{path}: {len(body)} bytes of data where {8 * nvar * npts} are due")
    arr = np.frombuffer(body, dtype="<f8", count=nvar * npts).reshape(npts, nvar)
    if not np.all(np.isfinite(arr)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: arr[:, k] for k, name in enumerate(names)}, names, arr


def noise_devices(path) -> tuple[np.ndarray, dict[str, tuple[np.ndarray, np.ndarray]]]:
    """The frequencies of a .noise plot written with its contributions (points per summary 1)
    and each device's output noise (V^2/Hz) as (white, flicker), flicker being every generator
    whose name holds 'flicker' or '1overf'. The devices must add up to onoise_spectrum within
    1 %, or the file is taken as garbled."""
    _, names, arr = read_raw(path)
    cols: dict[str, list[int]] = {}
    for k, name in enumerate(names):
        cols.setdefault(name, []).append(k)
    if "frequency" not in cols or "onoise_spectrum" not in cols:
        raise MeasureError(f"{path}: no frequency or onoise_spectrum: not a .noise plot")
    freq = arr[:, cols["frequency"][0]]
    total = arr[:, cols["onoise_spectrum"][0]] ** 2
    found = {n[7:] for n in cols if n.startswith("onoise_") and n != "onoise_spectrum"}
    if not found:
        raise MeasureError(f"{path}: no device contributions (points per summary not given)")

    def parent(name: str) -> str | None:
        for k in range(len(name) - 1, 0, -1):
            if name[k] == "_" and name[:k] in found:
                return name[:k]
        return None

    devices: dict[str, list[np.ndarray]] = {}
    for name in found:
        owner = parent(name)
        power = sum(arr[:, k] ** 2 for k in cols["onoise_" + name])
        if owner is None:
            devices.setdefault(name, [np.zeros_like(freq), np.zeros_like(freq)])[0] += power
        elif "flicker" in name[len(owner):] or "1overf" in name[len(owner):]:
            devices.setdefault(owner, [np.zeros_like(freq), np.zeros_like(freq)])[1] += power
    out = {}
    for name, (whole, flicker) in devices.items():
        out[instance_path(name)] = (np.maximum(whole - flicker, 0.0), np.minimum(flicker, whole))
    added = sum(w + f for w, f in out.values())
    if np.any(np.abs(added - total) > 0.01 * total + 1e-40):
        raise MeasureError(f"{path}: the devices' noise does not add up to onoise_spectrum")
    return freq, out


def instance_path(name: str) -> str:
    """'q.xvco.xcore.xq1.qnpn13g2' -> 'xvco.xcore.xq1.qnpn13g2': the path from the deck's top."""
    head, sep, rest = name.partition(".")
    return rest if sep and len(head) == 1 else name


def group(devices: dict, sources, left_out=None) -> dict[str, list[str]]:
    out: dict[str, list[str]] = {}
    for name in devices:
        if left_out is not None and left_out.search(name):
            continue
        for src, pattern in sources:
            if pattern.search(name):
                out.setdefault(src, []).append(name)
                break
        else:
            out.setdefault("other", []).append(name)
    return out


# ---- FROZEN BIAS POINTS

def held_nodes(deck: str) -> set[str]:
    """Nodes that a voltage source of the deck's top level drives: never frozen (a choke there
    would close a loop of sources at DC). A floating source leaves its first node free."""
    held = {"0", "gnd"}
    for line in deck.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0][0] in "vV" and not line.startswith(" "):
            a, b = words[1].lower(), words[2].lower()
            held.add(b)
            if b in ("0", "gnd"):
                held.add(a)
    return held


# the coil's inner nodes sit between two inductors' ends and a frozen tank node
NEVER_FROZEN = re.compile(r"\.xcoil\.a[12]$")


def snapshot(data: dict, t: float, held: set[str]) -> dict[str, float]:
    """Every node voltage of a saved run at t (linear between time points)."""
    time = data["time"]
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"bias point at {t * 1e9:.4f} ns lies outside the saved run")
    out = {}
    for name, col in data.items():
        m = re.fullmatch(r"v\(([^#()]+)\)", name)
        if not m:
            continue
        node = m.group(1).lower()
        if node in held or NEVER_FROZEN.search(node):
            continue
        out[node] = float(np.interp(t, time, col))
    if len(out) < 10:
        raise MeasureError("the saved run holds fewer than ten nodes to freeze")
    return out


def frozen_deck(circuit: str, voltages: dict[str, float]) -> str:
    """The circuit with every node of `voltages` held at DC through a choke."""
    if re.search(r"^\s*\.option.*\bklu\b", circuit, re.M | re.I):
        raise MeasureError("a .noise deck must not use KLU")
    lines = ["* bias point: each node held at its value in the transient, through a choke"]
    for k, (node, v) in enumerate(sorted(voltages.items())):
        lines.append(f"vfz{k} fz{k} 0 {v:.9g}")
        lines.append(f"lfz{k} fz{k} {node} {CHOKE_H:g}")
    return circuit + "\n".join(lines) + "\n"


def circuit_of(deck: str, marker: str) -> str:
    """The deck up to its first line starting with marker (its initial conditions, options
    and control block are the caller's)."""
    m = re.search(rf"^{re.escape(marker)}", deck, re.M)
    if not m:
        raise MeasureError(f"the imported deck has no line starting with {marker!r}")
    return deck[:m.start()]


def without_ic(circuit: str) -> str:
    return re.sub(r"^\.ic .*\n", "", circuit, flags=re.M)


# ---- OSCILLATOR IMPULSE SENSITIVITY

def kick_plan(t0: float, period: float, gap: int = KICK_GAP, charge: float = KICK_Q,
              kicks: int = KICKS) -> list[tuple[float, float]]:
    """(time, charge) of each kick: one every `gap` cycles after t0, at phases spread over
    the cycle in the order of KICK_STRIDE, alternating in sign."""
    if math.gcd(kicks, KICK_STRIDE) != 1 or kicks % 2:
        raise MeasureError(f"{kicks} kicks do not take every phase in alternating signs")
    plan = []
    for j in range(kicks):
        phase = ((j * KICK_STRIDE) % kicks) / kicks
        plan.append((t0 + (j * gap + phase) * period, charge * (1 if j % 2 == 0 else -1)))
    return plan


def kick_source(plan, width: float, into: str = "tp", source: str = "tn") -> str:
    points = ["0 0"]
    for t, q in plan:
        peak = 2 * q / width
        points += [f"{t - width / 2:.9e} 0", f"{t:.9e} {peak:.6e}", f"{t + width / 2:.9e} 0"]
    return (f"* charge kicks from {source} into {into} (the impulse sensitivity function's test "
            "source)\n"
            f"ikick {source} {into} PWL({' '.join(points)})\n")


def tank_run(base: str, step: float, t_stop: float, t_from: float, out: str) -> str:
    """The oscillator deck's start (.ic lines) and a transient that writes the tank's voltage
    from t_from to `out`, at a fixed step."""
    return (base[base.index(".ic "):base.index(".option")] +
            ".option method=trap klu gmin=1e-9\n"
            ".save v(tp) v(tn)\n"
            ".control\n"
            f"tran {step:.6g} {t_stop:.6g} {t_from:.6g} {step:.6g}\n"
            "let tank = v(tp)-v(tn)\n"
            "set wr_singlescale\nset wr_vecnames\n"
            f"wrdata {out} tank\n"
            "rusage time totiter\nquit\n.endc\n.end\n")


def isf_deck(env: dict, code: int, vtune: float, period: float,
             tail: bool = False) -> tuple[str, list]:
    """The kick run: between tn and tp, or with tail from ground into TAIL_NODE."""
    step = period / STEPS
    gap = TAIL_KICK_GAP if tail else KICK_GAP
    plan = (kick_plan(T_SETTLE + gap * period, period, gap, TAIL_KICK_Q, TAIL_KICKS) if tail
            else kick_plan(T_SETTLE, period))
    t_stop = plan[-1][0] + (gap + 1) * period
    base = osc_level.deck(env, code, vtune, t_stop)
    ends = (TAIL_NODE, "0") if tail else ("tp", "tn")
    ahead = TAIL_FIT_BEFORE + 2 if tail else 6         # cycles saved before the first kick
    deck = circuit_of(base, ".ic ") + kick_source(plan, KICK_STEPS * step, *ends)
    deck += tank_run(base, step, t_stop, plan[0][0] - ahead * period, "isf.txt")
    return deck, plan


def kick_response(t_rise, t_fall, plan, before: int = FIT_BEFORE, skip: int = FIT_SKIP,
                  gap: int = KICK_GAP) -> tuple[np.ndarray, np.ndarray]:
    """Phase of each kick in the cycle (rad, from the tank's rising crossing) and its
    sensitivity (rad of phase advance per coulomb), from the crossings about it: one line
    through the crossings `before` cycles before and from `skip` to `gap` cycles after, with a
    step at the kick, an offset between rising and falling crossings and one period."""
    t_rise = np.asarray(t_rise, dtype=float)
    t_fall = np.asarray(t_fall, dtype=float)
    if not 0 < skip < gap or before < 2:
        raise MeasureError(f"a kick's fit cannot read from {skip} to {gap} cycles after it")
    if len(t_rise) < 2 * before:
        raise MeasureError("too few tank crossings to measure the kicks")
    period = float(np.median(np.diff(t_rise)))
    times = np.concatenate([t_rise, t_fall])
    fall = np.concatenate([np.zeros(len(t_rise)), np.ones(len(t_fall))])
    order = np.argsort(times)
    times, fall = times[order], fall[order]
    if np.any(np.diff(fall) == 0):
        raise MeasureError("the tank's rising and falling crossings do not alternate")
    phases, sens = [], []
    for j, (tk, q) in enumerate(plan):
        stop = plan[j + 1][0] if j + 1 < len(plan) else times[-1] + 1
        ahead = (times > tk - before * period) & (times < tk)
        after = (times > tk + skip * period) & (times < min(stop, tk + gap * period))
        if ahead.sum() < 4 or after.sum() < 4:
            raise MeasureError(f"kick {j} at {tk * 1e9:.4f} ns has too few crossings about it")
        pick = ahead | after
        index = np.arange(len(times))[pick].astype(float)
        a = np.stack([np.ones(pick.sum()), index, fall[pick], after[pick].astype(float)], axis=1)
        coef = np.linalg.lstsq(a, times[pick], rcond=None)[0]
        rises = t_rise[t_rise <= tk]
        if len(rises) == 0:
            raise MeasureError(f"kick {j} comes before the first rising crossing")
        phases.append(2 * math.pi * ((tk - rises[-1]) / period % 1.0))
        sens.append(-2 * math.pi * coef[3] / period / q)
    return np.asarray(phases), np.asarray(sens)


def fourier_fit(x, y, order: int = ISF_ORDER) -> np.ndarray:
    """Complex coefficients c_n, n = -order..order, of the least-squares Fourier series
    y(x) = sum c_n exp(i n x) through the samples."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 * order + 2:
        raise MeasureError(f"{len(x)} samples cannot set {2 * order + 1} Fourier terms")
    cols = [np.ones_like(x)]
    for n in range(1, order + 1):
        cols += [np.cos(n * x), np.sin(n * x)]
    sol = np.linalg.lstsq(np.stack(cols, axis=1), y, rcond=None)[0]
    c = np.zeros(2 * order + 1, dtype=complex)
    c[order] = sol[0]
    for n in range(1, order + 1):
        a, b = sol[2 * n - 1], sol[2 * n]
        c[order + n] = (a - 1j * b) / 2
        c[order - n] = (a + 1j * b) / 2
    return c


def fourier_eval(c: np.ndarray, x) -> np.ndarray:
    order = (len(c) - 1) // 2
    x = np.asarray(x, dtype=float)
    return np.real(sum(c[order + n] * np.exp(1j * n * x) for n in range(-order, order + 1)))


# ---- OSCILLATOR PHASE NOISE

def oscillator_phase_noise(isf, phases, signs, base_f, base_s, harm_s, f0: float, f):
    """One-sided phase noise S_phi(f) (rad^2/Hz) of one source.

    isf: sensitivity (rad/C) at the bias points' phases; signs: +-1 at each bias point;
    base_s[k, i]: the source's tank-referred current noise (A^2/Hz) at bias point k and base_f[i];
    harm_s[k, n-1]: the same at n f0. Cyclostationary noise i(t) = alpha(x) i_s(t) with the
    effective sensitivity g(x) = isf(x) alpha(x), sampled at the bias points:
      S_phi(f) = ( |g_0(f)|^2 + 2 sum_n |g_n(n f0)|^2 ) / (2 pi f)^2,
    g_n the n-th complex Fourier coefficient of g."""
    isf = np.asarray(isf, dtype=float)
    phases = np.asarray(phases, dtype=float)
    signs = np.asarray(signs, dtype=float)
    base = np.sqrt(np.asarray(base_s, dtype=float)) * (isf * signs)[:, None]
    g0 = np.mean(base, axis=0)
    harm = np.sqrt(np.asarray(harm_s, dtype=float)) * (isf * signs)[:, None]
    upper = 0.0
    for n in range(1, harm.shape[1] + 1):
        gn = np.mean(harm[:, n - 1] * np.exp(-1j * n * phases))
        upper += 2 * abs(gn) ** 2
    low = loglog_interp(base_f, g0 ** 2, f)
    return (low + upper) / (2 * math.pi * np.asarray(f)) ** 2


def loglog_interp(x, y, xi):
    """y at xi, linear in log-log between the points, held at the ends."""
    x = np.asarray(x, dtype=float)
    y = np.maximum(np.asarray(y, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(xi), np.log(x), np.log(y)))


# ---- EDGE NOISE

def powerlaw_integral(f, s) -> float:
    """Integral of s over f with s a power law between the points (exact for white noise and
    for 1/f^n segments)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise MeasureError("an integral needs two or more rising, positive frequencies")
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        k = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(k + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (k + 1) * ((f2 / f1) ** (k + 1) - 1)
    return total


def edge_timing_psd(freq, s_out, slew: float, swing: float, rate: float, f):
    """One-sided timing noise (s^2/Hz) at f of an edge sampled once every 1/rate, from its
    stage's output noise at the switching point (V^2/Hz over freq), the output's slew rate
    (V/s) and swing (V): S(f) + (2 / rate) x the integral of S above rate / 2, over slew^2
    (the samples' spectrum, its aliases folded flat into the band).

    Noise slower than the edge itself (f below f_e = slew / (2 pi swing)) does not add up over
    the edge as the frozen network has it: there a high-impedance node (a TSPC stage's dynamic
    node, held alone by its choke) integrates its current noise over its own time constant, far
    longer than the edge. Below f_e the spectrum is held at its value at f_e."""
    if not slew > 0 or not swing > 0:
        raise MeasureError(f"an edge needs a positive slew rate and swing, not {slew}, {swing}")
    freq = np.asarray(freq, dtype=float)
    s_out = np.asarray(s_out, dtype=float)
    f = np.asarray(f, dtype=float)
    f_e = slew / (2 * math.pi * swing)
    half = rate / 2
    if not freq[0] < half < f_e < freq[-1]:
        raise MeasureError(f"the edge's .noise sweep ({freq[0]:.3g} to {freq[-1]:.3g} Hz) does "
                           f"not span half the edge rate and the edge's own frequency "
                           f"({f_e:.3g} Hz)")
    held = float(loglog_interp(freq, s_out, [f_e])[0])
    above = freq > f_e
    folded = 2 * (held * (f_e - half) +
                  powerlaw_integral(np.concatenate([[f_e], freq[above]]),
                                    np.concatenate([[held], s_out[above]]))) / rate
    return (folded + held) / slew ** 2 * np.ones_like(f)


# ---- LOOP

def loop_point(params: dict, code: int) -> dict:
    """Pump current, oscillator gain and lock vtune at the code, as the C++ model takes them
    (lock_point.cpp): the mean of the currents each source delivers at the lock vtune, the
    slope of f over 25 mV."""
    v_lock = fits.lock_vtune(params, code)
    scale = (1 + decks.ICP_CODE) / (1 + params["cp_code"])
    i_up = params["pump_gain_up"] * float(np.interp(v_lock, params["cp_v"], params["cp_iup"]))
    i_dn = params["pump_gain_dn"] * float(np.interp(v_lock, params["cp_v"], params["cp_idn"]))
    return {"vtune": v_lock, "icp": 0.5 * (i_up + i_dn) * scale,
            "kvco": fits.model_gain(params, code, v_lock)}


def loop_transfers(params: dict, icp: float, kvco: float, f):
    """Open loop G and closed loop H = N G / (1 + G) at f, equations (3) to (5) of the linear
    model (loop_linear.hpp), computed here from the same fitted values."""
    r1, c1, c2, r3, c3 = (params[k] for k in ("r1", "c1", "c2", "r3", "c3"))
    n = params["n_div"]
    s = 2j * math.pi * np.asarray(f, dtype=float)
    t2 = r1 * c1
    a0 = c1 + c2 + c3
    a1 = r1 * c1 * (c2 + c3) + r3 * c3 * (c1 + c2)
    a2 = r1 * r3 * c1 * c2 * c3
    z = (1 + s * t2) / (s * (a0 + a1 * s + a2 * s * s))
    g = icp * kvco * z / (n * s)
    return g, n * g / (1 + g)


def bandwidth_hz(params: dict, icp: float, kvco: float) -> float:
    """Where |H / N| falls through -3 dB, interpolated in log frequency as the linear model
    does."""
    f = np.logspace(4, 10, 6001)
    _, h = loop_transfers(params, icp, kvco, f)
    db = 20 * np.log10(np.abs(h) / params["n_div"])
    minus3 = 20 * math.log10(1 / math.sqrt(2))
    below = np.nonzero((db[:-1] >= minus3) & (db[1:] < minus3))[0]
    if len(below) == 0:
        raise MeasureError("the closed loop does not fall 3 dB below 10 GHz")
    k = int(below[0])
    x = (db[k] - minus3) / (db[k] - db[k + 1])
    return float(10 ** (math.log10(f[k]) + x * math.log10(f[k + 1] / f[k])))


def integrate_jitter(f, s_phi) -> float:
    """rms jitter (s) at the output from one-sided phase noise (rad^2/Hz) over f."""
    return math.sqrt(powerlaw_integral(f, s_phi)) / (2 * math.pi * F_OUT)


# ---- RUNS

class Counter:
    """Runs and time or frequency points, the bench's cost by count."""

    def __init__(self):
        self.runs = 0
        self.points = 0
        self.lock = threading.Lock()

    def tran(self, t_stop: float, step: float) -> None:
        with self.lock:
            self.runs += 1
            self.points += int(round(t_stop / step))

    def noise(self, points: int) -> None:
        with self.lock:
            self.runs += 1
            self.points += points


def run_isf(env, folder, code, vtune, period, count, tail: bool = False):
    """The impulse sensitivity function of the tank (kicks between tn and tp) or, with tail, of
    the pair's common emitters (kicks into TAIL_NODE)."""
    deck, plan = isf_deck(env, code, vtune, period, tail)
    gap = TAIL_KICK_GAP if tail else KICK_GAP
    count.tran(plan[-1][0] + (gap + 1) * period, period / STEPS)
    spice.run(deck, folder, ["isf.txt"])
    data = measure.read_wrdata(folder / "isf.txt")
    rise = measure.crossings(data["time"], data["tank"], 0.0, "rise")
    fall = measure.crossings(data["time"], data["tank"], 0.0, "fall")
    if tail:
        phases, sens = kick_response(rise, fall, plan, TAIL_FIT_BEFORE, TAIL_FIT_SKIP, gap)
    else:
        phases, sens = kick_response(rise, fall, plan)
    return {"phases": phases, "sens": sens, "coef": fourier_fit(phases, sens),
            "period": float(np.median(np.diff(rise)))}


def run_snapshot(env, folder, base: str, t_stop: float, t_save: float, step: float, count):
    deck = circuit_of(base, ".option") + (
        ".option method=trap klu gmin=1e-9\n"
        ".save all\n"
        ".control\n"
        f"tran {step:.6g} {t_stop:.6g} {t_save:.6g} {step:.6g}\n"
        "write snap.raw\n"
        "rusage time totiter\nquit\n.endc\n.end\n")
    count.tran(t_stop, step)
    spice.run(deck, folder, ["snap.raw"])
    data, _, _ = read_raw(folder / "snap.raw")
    return data


def osc_point_deck(circuit: str, voltages: dict, f0: float, gates: bool) -> str:
    """.noise of v(tp,tn) over the band and at f0..HARMONICS f0 with the tank's impedance at
    the same frequencies, then the same at TAIL_NODE with its own impedance (ebase, eharm);
    with gates, also the noise of the varactor's mean gate level."""
    f_lo, f_hi = BAND
    zcols = {"fr": "real(frequency)", "zre": "real(v(tp)-v(tn))", "zim": "imag(v(tp)-v(tn))"}
    ecols = {"fr": "real(frequency)", "zre": f"real(v({TAIL_NODE}))",
             "zim": f"imag(v({TAIL_NODE}))"}
    probe = ""
    gate_noise = ""
    if gates:
        # Both gates of a section count: each has its own bias resistor, whose noise moves
        # only that gate's device.
        mean = " + ".join(f"v(xvco.xvar.xs{k}.{side})"
                          for k in range(1, 5) for side in ("gp", "gn"))
        probe = ("* probe: the four sections' mean gate level, both sides (a noiseless "
                 "behavioural sum that loads no node)\n"
                 f"bgate gmean 0 v = ({mean}) / 8\n")
        gate_noise = (f"noise v(gmean) izt dec {BASE_PER_DEC} {f_lo:g} {f_hi:g} 1\n"
                      "setplot previous\nwrite gate.raw\n")
    return frozen_deck(circuit, voltages) + probe + (
        "izt tn tp dc 0 ac 1\n"
        f"ize 0 {TAIL_NODE} dc 0 ac 0\n"
        ".option gmin=1e-9\n"
        ".control\n"
        "op\n"
        f"noise v(tp,tn) izt dec {BASE_PER_DEC} {f_lo:g} {f_hi:g} 1\n"
        "setplot previous\nwrite base.raw\n"
        f"noise v(tp,tn) izt lin {HARMONICS} {f0:.6g} {HARMONICS * f0:.6g} 1\n"
        "setplot previous\nwrite harm.raw\n"
        f"ac dec {BASE_PER_DEC} {f_lo:g} {f_hi:g}\n" + fits.write_block(zcols, "zbase.txt") +
        f"ac lin {HARMONICS} {f0:.6g} {HARMONICS * f0:.6g}\n" +
        fits.write_block(zcols, "zharm.txt") + gate_noise +
        "alter izt acmag = 0\nalter ize acmag = 1\n"
        f"noise v({TAIL_NODE}) ize dec {BASE_PER_DEC} {f_lo:g} {f_hi:g} 1\n"
        "setplot previous\nwrite ebase.raw\n"
        f"noise v({TAIL_NODE}) ize lin {HARMONICS} {f0:.6g} {HARMONICS * f0:.6g} 1\n"
        "setplot previous\nwrite eharm.raw\n"
        f"ac dec {BASE_PER_DEC} {f_lo:g} {f_hi:g}\n" + fits.write_block(ecols, "zebase.txt") +
        f"ac lin {HARMONICS} {f0:.6g} {HARMONICS * f0:.6g}\n" +
        fits.write_block(ecols, "zeharm.txt") + "quit\n.endc\n.end\n")


def tank_referred(folder: Path, kind: str):
    """Frequencies and each device's noise as a differential current into the tank (A^2/Hz):
    its .noise contribution to v(tp,tn) over |Z|^2, Z the tank's impedance at that point. For
    ebase and eharm, the same as a current into TAIL_NODE over that node's own impedance."""
    freq, devices = noise_devices(folder / f"{kind}.raw")
    z = fits.read_columns(folder / f"z{kind}.txt")
    if len(z["fr"]) != len(freq) or np.any(np.abs(z["fr"] / freq - 1) > 1e-6):
        raise MeasureError(f"{folder}: the AC and noise frequencies of {kind} differ")
    mag2 = z["zre"] ** 2 + z["zim"] ** 2
    if np.any(mag2 <= 0):
        raise MeasureError(f"{folder}: the tank's impedance is zero")
    return freq, {name: (w + fl) / mag2 for name, (w, fl) in devices.items()}


def oscillator_cycle(env, work: Path, code: int, vtune: float, period_guess: float,
                     count) -> dict:
    """The impulse sensitivity runs of the tank and of the tail's node, and one saved cycle of
    the settled oscillator, with the bias points' times and phases in it and the common-mode
    sign at each."""
    step = period_guess / STEPS
    t_snap = T_SETTLE + period_guess * 1.3
    base = osc_level.deck(env, code, vtune, t_snap)
    jobs = [lambda: run_isf(env, work / "isf_tail", code, vtune, period_guess, count, True),
            lambda: run_isf(env, work / "isf", code, vtune, period_guess, count),
            lambda: run_snapshot(env, work / "osc_snap", base, t_snap, T_SETTLE - period_guess,
                                 step, count)]
    isf_tail, isf, snap = spice.run_many(jobs)
    cycle = bias_points(snap, BIAS_POINTS)
    cycle.update({"isf": isf, "isf_tail": isf_tail, "snap": snap,
                  "circuit": circuit_of(base, ".ic "), "code": code, "vtune": vtune})
    return cycle


def bias_points(snap: dict, points: int) -> dict:
    """Times and phases of `points` bias points over the saved run's last whole tank cycle,
    from its rising crossing, and the sign of the pair's base voltage difference at each."""
    tank = snap["v(tp)"] - snap["v(tn)"]
    rises = measure.crossings(snap["time"], tank, 0.0, "rise")
    if len(rises) < 2:
        raise MeasureError("the snapshot run holds no whole tank cycle")
    t0, period = rises[-2], rises[-1] - rises[-2]
    times = t0 + np.arange(points) * period / points
    phases = 2 * math.pi * np.arange(points) / points
    imbalance = snap["v(xvco.xcore.b1)"] - snap["v(xvco.xcore.b2)"]
    signs = np.where(np.interp(times, snap["time"], imbalance) >= 0, 1.0, -1.0)
    return {"times": times, "phases": phases, "signs": signs, "period": period}


def oscillator(env, work: Path, code: int, vtune: float, kvco: float, period_guess: float,
               count) -> dict:
    """The oscillator's free-running phase noise by source (rad^2/Hz on the grid): each
    device through the tank's impulse sensitivity function, and the varactor's gate level
    through the oscillator's gain (varactor_bias)."""
    cycle = oscillator_cycle(env, work, code, vtune, period_guess, count)
    isf, snap, times, phases, signs, circuit = (cycle[k] for k in (
        "isf", "snap", "times", "phases", "signs", "circuit"))
    held = held_nodes(circuit)
    f0 = 1 / cycle["period"]

    def point(k):
        folder = work / f"osc_point{k:02d}"
        deck = osc_point_deck(circuit, snapshot(snap, times[k], held), f0, k == 0)
        count.noise(4 * (3 * BASE_PER_DEC + 1 + HARMONICS) + (3 * BASE_PER_DEC + 1) * (k == 0))
        outputs = ["base.raw", "harm.raw", "zbase.txt", "zharm.txt", "ebase.raw", "eharm.raw",
                   "zebase.txt", "zeharm.txt"]
        spice.run(deck, folder, outputs + (["gate.raw"] if k == 0 else []))
        gate = noise_devices(folder / "gate.raw") if k == 0 else None
        return (tank_referred(folder, "base"), tank_referred(folder, "harm"), gate,
                tank_referred(folder, "ebase"), tank_referred(folder, "eharm"))

    points = spice.run_many([lambda k=k: point(k) for k in range(BIAS_POINTS)])
    base_f = points[0][0][0]
    names = set(points[0][0][1])
    for (_, b), (_, h), _, (ef, eb), (_, eh) in points:
        if any(set(d) != names for d in (b, h, eb, eh)) or np.any(ef != base_f):
            raise MeasureError("the bias points' .noise runs list different devices")
    sens = fourier_eval(isf["coef"], phases)
    sens_tail = fourier_eval(cycle["isf_tail"]["coef"], phases)
    grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), GRID_POINTS)
    by_device = {}
    for name in names:
        if TAIL_PATH.search(name):
            # a current into the pair's common emitters, through that node's own sensitivity
            base_s = np.array([p[3][1][name] for p in points])
            harm_s = np.array([p[4][1][name] for p in points])
            by_device[name] = oscillator_phase_noise(sens_tail, phases, np.ones(BIAS_POINTS),
                                                     base_f, base_s, harm_s, f0, grid)
            continue
        sign = signs if COMMON_MODE.search(name) else np.ones(BIAS_POINTS)
        base_s = np.array([p[0][1][name] for p in points])
        harm_s = np.array([p[1][1][name] for p in points])
        by_device[name] = oscillator_phase_noise(sens, phases, sign, base_f, base_s, harm_s, f0,
                                                 grid)
    sources = {}
    for src, members in group(by_device, OSC_SOURCES, OSC_LEFT_OUT).items():
        sources[src if src != "other" else "osc_other"] = sum(by_device[m] for m in members)
    gate_f, gate = points[0][2]
    kept = [w + fl for name, (w, fl) in gate.items() if not OSC_LEFT_OUT.search(name)]
    sources["varactor_bias"] = (kvco / grid) ** 2 * loglog_interp(gate_f, sum(kept), grid)
    return {"grid": grid, "sources": sources, "isf": isf, "f0": f0,
            "isf_rms": float(np.sqrt(np.mean(sens ** 2))),
            "isf_tail_mean": float(np.mean(sens_tail)),
            "isf_tail_rms": float(np.sqrt(np.mean(sens_tail ** 2))), "cycle": cycle}


def pump_deck(env: dict, v_lock: float, on: bool) -> str:
    """Bias, pump and filter as in the loop, up and dn both on (the detector's reset pulse in
    lock) or both off, the pump node held at the lock voltage through a choke; .noise at vtune."""
    f_lo, f_hi = BAND
    txt = decks.preamble(env, f"jitter: pump and filter noise, pump {'on' if on else 'off'}", [])
    txt += decks.logic_bit("en", 1) + decks.logic_bit("hold", 0) + decks.icp_bits(decks.ICP_CODE)
    txt += fits.bias_block()
    txt += fits.pfd_inverter("ion", "0", "on") + fits.pfd_inverter("ioff", "vdd", "off")
    sig = ("on", "off", "on", "off") if on else ("off", "on", "off", "on")
    txt += fits.pump(env, "xcp", "cpo", "n1", "iref", "vmid", *sig)
    txt += fits.instance(env, "xlpf", "lpf", {"in": "cpo", "out": "vtune", "c1": "n1", "vss": "0"})
    txt += ("cwcp cpo 0 5f   ; wire: as in the loop core\n"
            "cwvt vtune 0 20f  ; wire: as in the loop core\n"
            "xvar vcc vcc vtune vvar 0 varactor\n"
            "* test fixture: the pump node at the lock voltage at DC, free from 100 kHz up\n"
            f"vhl hl 0 dc {v_lock:.4f} ac 1\n"
            f"lhl hl cpo {CHOKE_H:g}\n")
    txt += (".control\n"
            f"noise v(vtune) vhl dec {BASE_PER_DEC} {f_lo:g} {f_hi:g} 1\n"
            "setplot previous\nwrite pump.raw\n"
            "quit\n.endc\n.end\n")
    return txt


def loop_noise(env, work: Path, v_lock: float, duty: float, count) -> tuple:
    """Open-loop vtune noise (V^2/Hz over BAND) by source: each device weighted by the time the
    pump is on (duty) or off; a windowed white noise keeps duty of its density, a slow (flicker)
    one duty^2."""
    def job(on):
        folder = work / f"pump_{'on' if on else 'off'}"
        count.noise(3 * BASE_PER_DEC + 1)
        spice.run(pump_deck(env, v_lock, on), folder, ["pump.raw"])
        return noise_devices(folder / "pump.raw")

    (f_on, on), (f_off, off) = spice.run_many([lambda: job(True), lambda: job(False)], workers=2)
    if len(f_on) != len(f_off) or set(on) != set(off):
        raise MeasureError("the pump's on and off .noise runs differ in frequency or devices")
    total = {}
    for name in on:
        total[name] = (duty * on[name][0] + duty ** 2 * on[name][1] +
                       (1 - duty) * off[name][0] + (1 - duty) ** 2 * off[name][1])
    sources = {}
    for src, members in group(total, LOOP_SOURCES).items():
        sources[src if src != "other" else "loop_other"] = sum(total[m] for m in members)
    return f_on, sources


def edge_point_deck(circuit: str, voltages: dict, out: tuple) -> str:
    p, n = out
    f_lo, f_hi, per_dec = EDGE_SWEEP
    probe = f"v({p},{n})" if n else f"v({p})"
    return frozen_deck(circuit, voltages) + (
        f"* .noise's input: a test current into the output, no load at DC\niin 0 {p} dc 0 ac 1\n"
        ".option gmin=1e-9\n"
        ".control\n"
        "op\n"
        f"noise {probe} iin dec {per_dec} {f_lo:g} {f_hi:g} 1\n"
        "setplot previous\nwrite edge.raw\n"
        "quit\n.endc\n.end\n")


def edge_noise(data: dict, circuit: str, stages, work: Path, vdd: float, count, tag: str):
    """Timing noise (s^2/Hz over the grid) of each stage's output edge: .noise at the bias point
    where its output crosses, its own devices alone, over the output's slew rate there."""
    held = held_nodes(circuit)
    grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), GRID_POINTS)
    t = data["time"]
    plans = []
    for k, (name, (p, n), level, own) in enumerate(stages):
        v = data[f"v({p})"] - (data[f"v({n})"] if n else 0.0)
        level = vdd / 2 if level is None else level
        edges = measure.crossings(t, v, level, "rise")
        if len(edges) == 0:
            raise MeasureError(f"{p}: no rising edge in the {tag} run to freeze")
        te = float(edges[-1])
        slew = float(np.interp(te, t[1:], np.diff(v) / np.diff(t)))
        swing = vdd if n is None else 2 * float(np.max(np.abs(v[t > te - 2e-9])))
        plans.append((k, name, (p, n), own, te, slew, swing))

    def point(k, name, out, own, te, slew, swing):
        folder = work / f"{tag}_edge{k}"
        count.noise(int(math.log10(EDGE_SWEEP[1] / EDGE_SWEEP[0]) * EDGE_SWEEP[2]) + 1)
        spice.run(edge_point_deck(circuit, snapshot(data, te, held), out), folder, ["edge.raw"])
        freq, devices = noise_devices(folder / "edge.raw")
        mine = [d for d in devices if re.search(own, d)]
        if not mine:
            raise MeasureError(f"{folder}: no device of the stage ({own}) in its .noise output")
        total = sum(devices[d][0] + devices[d][1] for d in mine)
        return name, edge_timing_psd(freq, total, slew, swing, F_REF, grid), slew

    found = spice.run_many([lambda p=p: point(*p) for p in plans])
    out: dict[str, np.ndarray] = {}
    for name, psd, _ in found:
        out[name] = out.get(name, 0.0) + psd
    return out


def chain_edges(env, work, code, vtune, count):
    step = 1 / (F_OUT * STAGE_CYCLES)
    base = osc_level.deck(env, code, vtune, T_CHAIN, chain=True)
    data = run_snapshot(env, work / "chain_snap", base, T_CHAIN, T_CHAIN_SAVE, step, count)
    circuit = without_ic(circuit_of(base, ".option"))
    return edge_noise(data, circuit, EDGE_STAGES, work, env["vdd"], count, "chain")


def reference_edges(env, work, count):
    """refbuf and the detector's up edge, from the fits' detector deck (reference through
    50 ohm, refbuf, detector, pump and filter as in the loop), frozen at the first reference
    edge after hold."""
    a_low = decks.refbuf_low(env, work / "refbuf")
    base, _ = fits.pfd_deck(env, fits.PHASES, fits.FB_LEAD, a_low)
    t_stop = fits.T_REF0 + 0.8e-9     # up rises about 0.55 ns after the source edge at slow
    data = run_snapshot(env, work / "ref_snap", base, t_stop, fits.T_REF0 - 0.3e-9, 1e-12, count)
    stages = (("refbuf", ("refo", None), None, r"^xref\."),
              ("pfd", ("up", None), None, r"^xpfd\."))
    circuit = without_ic(circuit_of(base, ".option"))
    return edge_noise(data, circuit, stages, work, env["vdd"], count, "ref")


def child_cpu() -> float:
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


# ---- ESTIMATE

def estimate(env: dict, params: dict, code: int, work) -> dict:
    """Every source's phase noise at the output (rad^2/Hz on the grid) and the figures:
    integrated jitter (ps, 100 kHz to 100 MHz) with each source's share (%) and own jitter
    (ps), and the children's CPU in core-minutes (cpu_core_min). The oscillator's saved cycle
    and impulse sensitivity come back as cycle, for the tail check."""
    work = Path(work)
    cpu0 = child_cpu()
    count = Counter()
    lock = loop_point(params, code)
    period = 1 / fits.model_frequency(params, code, lock["vtune"])
    duty = params["pfd_reset"] * F_REF
    if not 0 < duty < 0.5:
        raise MeasureError(f"the detector's reset pulse ({params['pfd_reset']:.3g} s) is not a "
                           "short part of the reference cycle")

    osc = oscillator(env, work, code, lock["vtune"], lock["kvco"], period, count)
    grid = osc["grid"]
    f_base, vtune_noise = loop_noise(env, work, lock["vtune"], duty, count)
    edges = chain_edges(env, work, code, lock["vtune"], count)
    edges.update(reference_edges(env, work, count))

    g, h = loop_transfers(params, lock["icp"], lock["kvco"], grid)
    high = np.abs(1 / (1 + g)) ** 2
    low = np.abs(h) ** 2
    out = {}
    for src, s in osc["sources"].items():
        out[src] = s * high
    for src, s in vtune_noise.items():
        out[src] = (lock["kvco"] / grid) ** 2 * loglog_interp(f_base, s, grid) * high
    for src, s in edges.items():
        out[src] = (2 * math.pi * F_REF) ** 2 * s * low
    out["reference"] = 2 * 10 ** (REF_DBC / 10) * low * np.ones_like(grid)

    var = {src: powerlaw_integral(grid, s) for src, s in out.items()}
    total = sum(var.values())
    scale = 1e12 / (2 * math.pi * F_OUT)
    figs = {"jitter_ps": math.sqrt(total) * scale}
    for src in sorted(var, key=lambda s: SOURCE_ORDER.index(s) if s in SOURCE_ORDER else 99):
        figs[f"jitter_{src}_pct"] = 100 * var[src] / total
        figs[f"jitter_{src}_ps"] = math.sqrt(var[src]) * scale
    free = sum(osc["sources"].values())
    figs["osc_l1mhz_dbc"] = 10 * math.log10(float(np.interp(6.0, np.log10(grid), free)) / 2)
    figs["osc_l10mhz_dbc"] = 10 * math.log10(float(np.interp(7.0, np.log10(grid), free)) / 2)
    figs["isf_rms_rad_per_fc"] = osc["isf_rms"] * 1e-15
    figs["isf_tail_mean_rad_per_fc"] = osc["isf_tail_mean"] * 1e-15
    figs["isf_tail_rms_rad_per_fc"] = osc["isf_tail_rms"] * 1e-15
    figs["jitter_loop_bw_mhz"] = bandwidth_hz(params, lock["icp"], lock["kvco"]) / 1e6
    figs["jitter_kvco_mhz_per_v"] = lock["kvco"] / 1e6
    figs["jitter_icp_ua"] = lock["icp"] * 1e6
    figs["jitter_code"] = code
    figs["jitter_runs"] = count.runs
    figs["jitter_points"] = count.points
    figs["cpu_core_min"] = (child_cpu() - cpu0) / 60
    free_sources = dict(osc["sources"])
    free_sources.update({src: (lock["kvco"] / grid) ** 2 * loglog_interp(f_base, s, grid)
                         for src, s in vtune_noise.items()})
    return {"figures": figs, "grid": grid, "output": out, "free": free_sources,
            "isf": osc["isf"], "cycle": osc["cycle"]}


# ---- TAIL CONVERSION CHECK
# A tone of current from the pair's common emitters (the tail's collector) to ground, in
# oscillator transients, read as FM and set against what the estimate's own machinery predicts
# for the same current. 4 uA is 0.1 % of the tail, so the pair stays small-signal, and its
# sidebands at 20 MHz (near -44 dBc at slow) stay far above the runs' numerical phase error.
# Two runs of opposite tone sign are taken, and their odd part, because the settling after the
# start leaks into one run's fit at about -15 dB of the tone.
TAIL_NODE = "xvco.xcore.e"
TONE_A = 4e-6
TONE_HZ = 20e6
TONE_STEPS = 50            # time steps a cycle, as for frequency
TONE_SKIP = 5e-9           # after the tone starts, before the fit (the bias nodes settle)
TONE_PERIODS = 1           # tone periods fitted
TONE_FLOOR = 10.0          # the odd part of the deviation over its standard error, at least


def tone_deviation(t_rise, t_fall, f_tone: float, t_on: float, t_from: float,
                   t_to: float) -> tuple[complex, float]:
    """Frequency deviation of an oscillator at the tone, from its zero crossings in
    [t_from, t_to]: the complex amplitude d (Hz) of df(t) = Re(d exp(j 2 pi f_tone (t - t_on)))
    and its standard error (Hz). The crossings are fitted by one line through the half cycles,
    an offset between rising and falling ones, and a sinusoid at f_tone for the timing
    deviation, which is -phase / (2 pi f0)."""
    t_rise = np.asarray(t_rise, dtype=float)
    t_fall = np.asarray(t_fall, dtype=float)
    if t_rise.ndim != 1 or t_fall.ndim != 1:
        raise MeasureError("crossing times must be one-dimensional")
    if not (np.all(np.isfinite(t_rise)) and np.all(np.isfinite(t_fall))):
        raise MeasureError("a crossing time is not finite")
    if not (f_tone > 0 and math.isfinite(f_tone)):
        raise MeasureError(f"tone frequency {f_tone!r} is not positive")
    if not t_to - t_from >= 0.9 * TONE_PERIODS / f_tone:
        raise MeasureError("the fitted window is shorter than the tone's periods")
    times = np.concatenate([t_rise, t_fall])
    fall = np.concatenate([np.zeros(len(t_rise)), np.ones(len(t_fall))])
    pick = (times >= t_from) & (times <= t_to)
    times, fall = times[pick], fall[pick]
    order = np.argsort(times)
    times, fall = times[order], fall[order]
    if len(times) < 40:
        raise MeasureError(f"{len(times)} tank crossings in the window, where 40 are needed")
    if np.any(np.diff(fall) == 0):
        raise MeasureError("the tank's rising and falling crossings do not alternate")
    if times[0] - t_from > 0.05 * (t_to - t_from) or t_to - times[-1] > 0.05 * (t_to - t_from):
        raise MeasureError("the crossings do not reach the window's ends")
    theta = 2 * math.pi * f_tone * (times - t_on)
    index = np.arange(len(times), dtype=float)
    a = np.stack([np.ones_like(index), index, fall, np.cos(theta), np.sin(theta)], axis=1)
    coef, *_ = np.linalg.lstsq(a, times, rcond=None)
    resid = times - a @ coef
    f0 = 1 / (2 * coef[1])
    # timing deviation Re(e exp(j theta)), e = p - j q; phase -2 pi f0 e; df = j f_tone phase
    e = coef[3] - 1j * coef[4]
    d = -1j * 2 * math.pi * f0 * f_tone * e
    cov = np.linalg.pinv(a.T @ a) * float(np.sum(resid ** 2)) / max(len(times) - 5, 1)
    sigma = 2 * math.pi * f0 * f_tone * math.sqrt(max(cov[3, 3] + cov[4, 4], 0.0))
    return complex(d), sigma


def tone_deck(env: dict, code: int, vtune: float, period: float, amplitude: float) -> str:
    step = period / TONE_STEPS
    t_stop = T_SETTLE + TONE_SKIP + TONE_PERIODS / TONE_HZ + 2 * period
    base = osc_level.deck(env, code, vtune, t_stop)
    deck = circuit_of(base, ".ic ") + (
        "* test source: a tone of current from the tail's collector to ground, from T_SETTLE\n"
        f"itone {TAIL_NODE} 0 SIN(0 {amplitude:.6g} {TONE_HZ:.6g} {T_SETTLE:.6g})\n")
    deck += tank_run(base, step, t_stop, T_SETTLE, "tone.txt")
    return deck


def tone_point_deck(circuit: str, voltages: dict) -> str:
    """AC runs at the tone at one bias point: the tank's impedance (izt), TAIL_NODE's own
    (ize), then the tone's source at the tail's collector alone."""
    freqs = f"lin 3 {TONE_HZ:.6g} {2 * TONE_HZ:.6g}"    # lin 2 gives one point in ngspice 45
    cols = {"fr": "real(frequency)", "zre": "real(v(tp)-v(tn))", "zim": "imag(v(tp)-v(tn))",
            "ere": f"real(v({TAIL_NODE}))", "eim": f"imag(v({TAIL_NODE}))"}
    return frozen_deck(circuit, voltages) + (
        "izt tn tp dc 0 ac 1\n"
        f"ize 0 {TAIL_NODE} dc 0 ac 0\n"
        f"itone {TAIL_NODE} 0 dc 0 ac 0\n"
        ".option gmin=1e-9\n"
        ".control\n"
        "op\n"
        f"ac {freqs}\n" + fits.write_block(cols, "ztone.txt") +
        "alter izt acmag = 0\nalter ize acmag = 1\n"
        f"ac {freqs}\n" + fits.write_block(cols, "zetone.txt") +
        "alter ize acmag = 0\nalter itone acmag = 1\n"
        f"ac {freqs}\n" + fits.write_block(cols, "htone.txt") +
        "quit\n.endc\n.end\n")


def tone_transfers(cycle: dict, work: Path, points: int = BIAS_POINTS) -> dict:
    """At each of `points` bias points of the saved cycle, the tone referred as tank_referred
    refers a device (A per A, complex): as a differential current into tp, v(tp,tn) over the
    tank's impedance (transfer), and as a current into TAIL_NODE, v(TAIL_NODE) over that
    node's impedance (transfer_tail)."""
    circuit = cycle["circuit"]
    held = held_nodes(circuit)
    where = bias_points(cycle["snap"], points)

    def point(k):
        folder = work / f"tone_point{k:02d}"
        spice.run(tone_point_deck(circuit, snapshot(cycle["snap"], where["times"][k], held)),
                  folder, ["ztone.txt", "zetone.txt", "htone.txt"])
        z, ze, h = (fits.read_columns(folder / f"{name}.txt")
                    for name in ("ztone", "zetone", "htone"))
        if any(abs(c["fr"][0] / TONE_HZ - 1) > 1e-6 for c in (z, ze, h)):
            raise MeasureError(f"{folder}: the AC runs are not at the tone")
        zt = complex(z["zre"][0], z["zim"][0])
        zte = complex(ze["ere"][0], ze["eim"][0])
        if zt == 0 or zte == 0:
            raise MeasureError(f"{folder}: the tank's or the tail node's impedance is zero")
        return (complex(h["zre"][0], h["zim"][0]) / zt,
                complex(h["ere"][0], h["eim"][0]) / zte)

    found = spice.run_many([lambda k=k: point(k) for k in range(points)])
    where["transfer"] = np.array([f[0] for f in found])
    where["transfer_tail"] = np.array([f[1] for f in found])
    return where


def tone_prediction(cycle: dict, where: dict, amplitude: float) -> dict:
    """Frequency deviation (Hz, complex as in tone_deviation, the tone Re(-j A exp(j theta)))
    that the estimate gives the tone: the baseband term of oscillator_phase_noise for a device
    of TAIL_PATH, the mean over the bias points of the tail node's sensitivity times the
    current the tone puts into that node, by magnitude as .noise gives it (estimate; the
    referral's common sign, which no noise power depends on, from the AC runs) or with the AC
    runs' own phase (linear). split is the former path, the tank's sensitivity times the
    tank-referred current with the common-mode sign. A tone at f_tone alone has nothing at
    n f0 +- f_tone, so the harmonic terms add nothing."""
    sens_tail = fourier_eval(cycle["isf_tail"]["coef"], where["phases"])
    into = where["transfer_tail"]
    sign = 1.0 if np.mean(into.real) >= 0 else -1.0
    g_est = sign * float(np.mean(sens_tail * np.abs(into)))
    g_lin = complex(np.mean(sens_tail * into))
    sens = fourier_eval(cycle["isf"]["coef"], where["phases"])
    g_split = float(np.mean(sens * where["signs"] * np.abs(where["transfer"])))
    tone = -1j * amplitude / (2 * math.pi)
    return {"estimate": g_est * tone, "linear": g_lin * tone, "split": g_split * tone}


def tail_conversion(env: dict, work: Path, cycle: dict, period: float) -> dict:
    """Figures of the tail check: the tone's FM sidebands (dBc) measured in two transients of
    opposite tone sign (their odd part), the estimate's prediction, their difference (dB), and
    the pushing (MHz/mA) each implies."""
    work = Path(work)
    code, vtune = cycle["code"], cycle["vtune"]
    t_from = T_SETTLE + TONE_SKIP
    t_to = t_from + TONE_PERIODS / TONE_HZ

    def transient(sign):
        folder = work / f"tone_{'plus' if sign > 0 else 'minus'}"
        spice.run(tone_deck(env, code, vtune, period, sign * TONE_A), folder, ["tone.txt"])
        data = measure.read_wrdata(folder / "tone.txt")
        rise = measure.crossings(data["time"], data["tank"], 0.0, "rise")
        fall = measure.crossings(data["time"], data["tank"], 0.0, "fall")
        return tone_deviation(rise, fall, TONE_HZ, T_SETTLE, t_from, t_to)

    cpu0 = child_cpu()
    plus, minus = spice.run_many([lambda: transient(1), lambda: transient(-1)], workers=2)
    odd = (plus[0] - minus[0]) / 2
    even = (plus[0] + minus[0]) / 2
    sigma = math.hypot(plus[1], minus[1]) / 2
    if not abs(odd) >= TONE_FLOOR * sigma:
        raise MeasureError(f"the tone's deviation ({abs(odd):.4g} Hz) is not {TONE_FLOOR:g} "
                           f"times its standard error ({sigma:.3g} Hz)")
    tran_cpu = child_cpu() - cpu0

    where = tone_transfers(cycle, work)
    pred = tone_prediction(cycle, where, TONE_A)
    measured = spurs.worst_side(*spurs.fm_sidebands([odd], TONE_HZ, 1.0, [1])[1])[1]
    predicted = spurs.worst_side(*spurs.fm_sidebands([abs(pred["estimate"])], TONE_HZ, 1.0,
                                                     [1])[1])[1]
    linear = spurs.worst_side(*spurs.fm_sidebands([abs(pred["linear"])], TONE_HZ, 1.0,
                                                  [1])[1])[1]
    split = spurs.worst_side(*spurs.fm_sidebands([abs(pred["split"])], TONE_HZ, 1.0, [1])[1])[1]
    per_ma = 1e-6 / (1e3 * TONE_A)         # Hz per amplitude -> MHz/mA
    return {"tail_measured_dbc": measured,
            "tail_predicted_dbc": predicted,
            "tail_check_db": measured - predicted,
            "tail_linear_dbc": linear,
            "tail_split_dbc": split,
            "tail_pushing_mhz_per_ma": (1j * odd).real * per_ma,
            "tail_pushing_quad_mhz_per_ma": (1j * odd).imag * per_ma,
            "tail_pushing_pred_mhz_per_ma": (1j * pred["estimate"]).real * per_ma,
            "tail_pushing_lin_mhz_per_ma": (1j * pred["linear"]).real * per_ma,
            "tail_pushing_split_mhz_per_ma": (1j * pred["split"]).real * per_ma,
            "tail_even_db": 20 * math.log10(max(abs(even), 1e-300) / abs(odd)),
            "tail_tone_core_min": tran_cpu / 60}


def tail_check(env: dict, params: dict, code: int, work, cycle: dict | None = None) -> dict:
    """The tail check at the estimate's code and lock vtune, on the estimate's own impulse
    sensitivity and saved cycle when given (else run here)."""
    work = Path(work)
    lock = loop_point(params, code)
    period = 1 / fits.model_frequency(params, code, lock["vtune"])
    if cycle is None:
        cycle = oscillator_cycle(env, work, code, lock["vtune"], period, Counter())
    elif cycle["code"] != code or cycle["vtune"] != lock["vtune"]:
        raise MeasureError("the estimate's cycle was run at another code or vtune")
    return tail_conversion(env, work, cycle, period)


# ---- PLOT

def plot(result: dict, path: Path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = result["grid"]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    total = sum(result["output"].values())
    ax.semilogx(grid, 10 * np.log10(total / 2), "k", lw=2, label="locked output, all sources")
    ranked = sorted(result["output"].items(), key=lambda kv: -powerlaw_integral(grid, kv[1]))
    for src, s in ranked[:8]:
        ax.semilogx(grid, 10 * np.log10(np.maximum(s, 1e-30) / 2), lw=1, label=src)
    free = sum(v for k, v in result["free"].items() if k.startswith("osc") or k == "varactor_bias")
    ax.semilogx(grid, 10 * np.log10(free / 2), "k--", lw=1, label="oscillator free-running")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-170, -60)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower left")
    ax.set_title(title, fontsize=8)
    fig.text(0.01, 0.005, "generated by benches/herz/jitter.py --plot (an estimate from "
             ".noise and the impulse sensitivity function)", fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(path)
    plt.close(fig)


# ---- COMMAND BENCH

def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path, help="write the phase noise by source to this PNG")
    parser.add_argument("--tail-check", action="store_true",
                        help="the fits and the tail check alone, without the estimate")
    args = parser.parse_args()
    env = spice.environment()
    work = Path(env["dir"])
    cpu0 = child_cpu()
    report: dict = {}
    params = fits.fit_all(env, work / "fit", report=report)
    fit_cpu = child_cpu() - cpu0
    code = int(report["code"])
    if args.tail_check:
        figs = tail_check(env, params, code, work / "jitter" / "tail")
        for name, val in figs.items():
            print(spice.figure(name, val))
        print(spice.figure("fit_core_min", fit_cpu / 60))
        print(spice.figure("cpu_core_min", (child_cpu() - cpu0) / 60))
        return 0
    result = estimate(env, params, code, work / "jitter")
    figs = dict(result["figures"])
    jitter_cpu = figs.pop("cpu_core_min")
    cpu1 = child_cpu()
    figs.update(tail_check(env, params, code, work / "jitter" / "tail", result["cycle"]))
    tail_cpu = (child_cpu() - cpu1) / 60
    for name, val in figs.items():
        print(spice.figure(name, val))
    print(spice.figure("jitter_core_min", jitter_cpu))
    print(spice.figure("tail_check_core_min", tail_cpu))
    print(spice.figure("fit_core_min", fit_cpu / 60))
    print(spice.figure("cpu_core_min", jitter_cpu + tail_cpu + fit_cpu / 60))
    if args.plot:
        plot(result, args.plot, f"herzlock phase noise by source, {env['corner']} corner, "
             f"{env['temp']:g} C, code {code} (schematic)\njitter 100 kHz to 100 MHz: "
             f"{figs['jitter_ps']:.3f} ps rms (estimate)")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "jitter")
