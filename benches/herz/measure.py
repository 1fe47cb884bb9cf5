from __future__ import annotations

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A figure could not be measured (missing or garbled input, too few edges).

    Every function here raises it, with what was missing, rather than return a figure."""


def read_wrdata(path: str | Path) -> dict[str, np.ndarray]:
    """{vector name as ngspice wrote it ('time', 'v(fb)'): column} of a wrdata file written
    with wr_singlescale and wr_vecnames.

    Raises MeasureError on a missing file or header, a short row, a non-number or a time
    column that does not rise.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file (did the simulation run?)")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first line must name the vectors, starting with 'time'")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{n}: {len(fields)} fields where {len(names)} are named")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as err:
            raise MeasureError(f"{path}:{n}: not a number: {err}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.asarray(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name: data[:, i] for i, name in enumerate(names)}


def crossings(t: np.ndarray, v: np.ndarray, level: float, edge: str = "rise") -> np.ndarray:
    """Times where v crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value must be one-dimensional and of one length")
    below = v < 0
    if edge == "rise":
        idx = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        idx = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    frac = np.where(v1 != v0, -v0 / (v1 - v0), 0.0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, v, level=0.0, t_from=None, t_to=None, min_cycles=10) -> float:
    """Mean frequency (Hz) from rising crossings inside [t_from, t_to]."""
    c = crossings(t, v, level, "rise")
    if t_from is not None:
        c = c[c >= t_from]
    if t_to is not None:
        c = c[c <= t_to]
    if len(c) < min_cycles + 1:
        raise MeasureError(f"only {len(c)} rising crossings where {min_cycles + 1} are needed")
    return (len(c) - 1) / (c[-1] - c[0])


def peak_swing(t, v, t_from: float, t_to: float | None = None, min_cycles: int = 5) -> float:
    """Half the peak-to-peak of v inside [t_from, t_to] (V), over at least min_cycles whole
    periods of its rising crossings of its own mean."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= t_from) & (t <= (t[-1] if t_to is None else t_to))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples inside {t_from:.4g} .. {t_to} s")
    ti, vi = t[inside], v[inside]
    c = crossings(ti, vi, float(np.mean(vi)), "rise")
    if len(c) < min_cycles + 1:
        raise MeasureError(f"only {len(c)} rising crossings where {min_cycles + 1} are needed")
    return float(np.max(vi) - np.min(vi)) / 2.0


def level_at(t, v, at: float) -> float:
    """v at time `at` (linear interpolation); raises MeasureError outside the run."""
    t = np.asarray(t, dtype=float)
    # a run's last point lies on its stop time to within ngspice's rounding
    slack = 1e-6 * (t[-1] - t[0])
    if not t[0] - slack <= at <= t[-1] + slack:
        raise MeasureError(f"{at:.4g} s is outside the run ({t[0]:.4g} .. {t[-1]:.4g} s)")
    return float(np.interp(at, t, np.asarray(v, dtype=float)))


def duty_pct(t, v, level=0.0, t_from=None, min_cycles=5) -> float:
    """Share of each period that v spends above level, in percent, averaged over whole cycles."""
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    if t_from is not None:
        rise, fall = rise[rise >= t_from], fall[fall >= t_from]
    if len(rise) < min_cycles + 1:
        raise MeasureError(f"only {len(rise)} rising crossings where {min_cycles + 1} are needed")
    highs = []
    for r0, r1 in zip(rise[:-1], rise[1:]):
        f = fall[(fall > r0) & (fall < r1)]
        if len(f) != 1:
            raise MeasureError(f"{len(f)} falling crossings inside one period at {r0:.4g} s")
        highs.append(f[0] - r0)
    return 100.0 * float(np.sum(highs)) / float(rise[-1] - rise[0])


def lock_error_ppm(fb_edges: np.ndarray, f_target: float, cycles: int = 20) -> float:
    """Frequency error of the feedback over its last `cycles` periods, in ppm (signed).

    f_meas = cycles / (t_last - t_(last-cycles)); error = (f_meas / f_target - 1) * 1e6.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    if f_target <= 0:
        raise MeasureError("target frequency must be positive")
    if len(fb_edges) < cycles + 1:
        raise MeasureError(f"only {len(fb_edges)} feedback edges where {cycles + 1} are needed")
    span = fb_edges[-1] - fb_edges[-1 - cycles]
    if span <= 0:
        raise MeasureError("feedback edges do not rise in time")
    return (cycles / span / f_target - 1.0) * 1e6


def phase_errors(ref_edges: np.ndarray, fb_edges: np.ndarray) -> np.ndarray:
    """For each feedback edge, fb time minus the nearest reference edge (s).

    Positive: the feedback lags the reference (the reference leads)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise MeasureError("no reference or no feedback edges")
    idx = np.searchsorted(ref_edges, fb_edges)
    lo = np.clip(idx - 1, 0, len(ref_edges) - 1)
    hi = np.clip(idx, 0, len(ref_edges) - 1)
    d_lo = fb_edges - ref_edges[lo]
    d_hi = fb_edges - ref_edges[hi]
    return np.where(np.abs(d_lo) <= np.abs(d_hi), d_lo, d_hi)


def first_phase_step(ref_edges, fb_edges, t_release: float) -> float:
    """Phase error the loop starts from: the first feedback edge after t_release minus the
    reference edge nearest to it (s). Positive when the reference leads."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_after = fb_edges[fb_edges >= t_release]
    ref_after = ref_edges[ref_edges >= t_release - 1e-9]
    if len(fb_after) == 0 or len(ref_after) == 0:
        raise MeasureError("no reference or feedback edge after the release of hold")
    return float(phase_errors(ref_after, fb_after[:1])[0])


def settle_time(times: np.ndarray, errors: np.ndarray, bound: float) -> float:
    """Earliest time after which every |error| stays within bound; fails if the last does not."""
    times = np.asarray(times, dtype=float)
    errors = np.abs(np.asarray(errors, dtype=float))
    if len(times) == 0 or len(times) != len(errors):
        raise MeasureError("settle time needs equal, non-empty time and error lists")
    if errors[-1] > bound:
        raise MeasureError(f"the error has not settled: last {errors[-1]:.4g} > {bound:.4g}")
    outside = np.nonzero(errors > bound)[0]
    return float(times[0] if len(outside) == 0 else times[outside[-1] + 1])


def mean_power_w(t, currents: dict[str, np.ndarray], volts: dict[str, float],
                 t_from: float, t_to: float) -> float:
    """Mean power (W) drawn from the supplies over [t_from, t_to], by the trapezoid rule.

    currents are each supply source's current as ngspice reports it (negative when the source
    delivers power), volts their voltages."""
    t = np.asarray(t, dtype=float)
    if t_to <= t_from:
        raise MeasureError("power window is empty")
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("fewer than two time points in the power window")
    if set(currents) != set(volts):
        raise MeasureError("each supply needs both its current and its voltage")
    total = 0.0
    ts = t[sel]
    for name, i in currents.items():
        i = np.asarray(i, dtype=float)[sel]
        total += -volts[name] * float(np.trapezoid(i, ts)) / float(ts[-1] - ts[0])
    return total


def worst(values: dict[str, float], largest: bool = True) -> tuple[str, float]:
    """The entry of largest (or least) value; fails on an empty or non-finite input."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    for key, val in values.items():
        if not math.isfinite(val):
            raise MeasureError(f"{key}: value is not finite")
    key = max(values, key=values.get) if largest else min(values, key=values.get)
    return key, values[key]


# ---- LOCK, SLIPS AND THE MODEL'S AGREEMENT

def _edges(values, name: str) -> np.ndarray:
    arr = np.asarray(values, dtype=float)
    if arr.ndim != 1:
        raise MeasureError(f"{name} must be one list of times")
    if not np.all(np.isfinite(arr)):
        raise MeasureError(f"{name}: a value is not finite")
    if len(arr) > 1 and np.any(np.diff(arr) <= 0):
        raise MeasureError(f"{name} do not rise in time")
    return arr


def lock_hold_ppm(fb_edges, f_ref: float, cycles: int = 20, last: int = 60) -> float:
    """Worst |frequency error| (ppm) of the feedback over every window of `cycles` periods that
    lies inside its last `last` periods, so that one quiet window does not pass a loop that
    still moves."""
    fb_edges = _edges(fb_edges, "feedback edges")
    if not f_ref > 0:
        raise MeasureError("reference frequency must be positive")
    if not 0 < cycles <= last:
        raise MeasureError(f"a window of {cycles} cycles does not fit in the last {last}")
    if len(fb_edges) < last + 1:
        raise MeasureError(f"only {len(fb_edges)} feedback edges where {last + 1} are needed")
    tail = fb_edges[-(last + 1):]
    spans = tail[cycles:] - tail[:-cycles]
    errors = (cycles / spans / f_ref - 1.0) * 1e6
    return float(np.max(np.abs(errors)))


def paired_errors(ref_edges, fb_edges) -> np.ndarray:
    """Phase error of each feedback edge against its own reference edge (s), unwrapped.

    The first feedback edge is paired with its nearest reference edge and every later one with
    the reference edge as many periods on, so a slipped cycle moves the error by a whole period
    instead of folding it back into half a period."""
    ref_edges = _edges(ref_edges, "reference edges")
    fb_edges = _edges(fb_edges, "feedback edges")
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise MeasureError("at least two reference and two feedback edges are needed")
    first = int(np.argmin(np.abs(ref_edges - fb_edges[0])))
    count = min(len(fb_edges), len(ref_edges) - first)
    if count < 2:
        raise MeasureError("the feedback runs past the last reference edge")
    return fb_edges[:count] - ref_edges[first:first + count]


def slips(ref_edges, fb_edges) -> int:
    """Cycle slips: the whole reference periods that the unwrapped phase error moves through.

    Each crossing of a half-period boundary, (m + 1/2) T, counts once: the error has then left
    the reach of its own reference edge for that of the next (or the one before)."""
    errors = paired_errors(ref_edges, fb_edges)
    period = float(np.median(np.diff(_edges(ref_edges, "reference edges"))))
    return int(np.sum(np.abs(np.diff(np.round(errors / period)))))


def corrected(errors, cycles: int = 10) -> bool:
    """True when the phase error after `cycles` cycles has the start's sign and at most 0.9 of
    its size. errors: one a reference cycle, the start first (e.g. from paired_errors)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < cycles + 1:
        raise MeasureError(f"{cycles + 1} phase errors are needed, one a cycle from the start")
    if not np.all(np.isfinite(errors[:cycles + 1])):
        raise MeasureError("a phase error is not finite")
    start, after = errors[0], errors[cycles]
    if start == 0:
        raise MeasureError("the run starts with no phase error to correct")
    return bool(np.sign(after) == np.sign(start) and abs(after) <= 0.9 * abs(start))


def model_error_pct(t_ref, phase_transistor, phase_model, span: int = 4,
                    min_cycles: int = 40) -> float:
    """The model against the transistors on the change of phase error over `span` reference
    cycles: the largest difference of that change, at each reference edge, as a percentage of
    the transistor run's largest change. One phase error a reference edge in each record, on
    the same edges t_ref, at least min_cycles of them."""
    t_ref = _edges(t_ref, "reference edges")
    p_tr = np.asarray(phase_transistor, dtype=float)
    p_mo = np.asarray(phase_model, dtype=float)
    if p_tr.ndim != 1 or p_mo.ndim != 1:
        raise MeasureError("phase records must be one list each")
    if not len(t_ref) == len(p_tr) == len(p_mo):
        raise MeasureError(f"unequal records: {len(t_ref)} edges, {len(p_tr)} transistor and "
                           f"{len(p_mo)} model phase errors")
    if len(t_ref) < max(min_cycles, span + 1):
        raise MeasureError(f"only {len(t_ref)} reference cycles where {min_cycles} are needed")
    if not (np.all(np.isfinite(p_tr)) and np.all(np.isfinite(p_mo))):
        raise MeasureError("a phase error is not finite")
    d_tr = p_tr[span:] - p_tr[:-span]
    d_mo = p_mo[span:] - p_mo[:-span]
    scale = float(np.max(np.abs(d_tr)))
    if scale == 0:
        raise MeasureError("the transistor run's phase error does not move")
    return 100.0 * float(np.max(np.abs(d_mo - d_tr))) / scale


def settle_run_length(settle_s: float, f_ref: float = 500e6, cycles: int = 60,
                      margin_s: float = 40e-9) -> float:
    """Length of a settling run after the release of hold (s): the model's settle time for the
    run's own start, then `cycles` reference cycles to judge lock on, and a margin."""
    if not (math.isfinite(settle_s) and settle_s >= 0):
        raise MeasureError(f"settle time {settle_s!r} is not a time")
    if not f_ref > 0:
        raise MeasureError("reference frequency must be positive")
    return settle_s + cycles / f_ref + margin_s
