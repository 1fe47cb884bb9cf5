"""Measurements on ngspice waveforms: crossings, periods, duty, lock error, phase step, power.

Every function raises MeasureError, with a message that says what was missing, rather than
return a figure it could not measure. Waveforms come from ngspice's `wrdata` with
`set wr_singlescale` and `set wr_vecnames`: one header line of names, then rows of numbers.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A figure could not be measured: missing or garbled input, or too few edges."""


def read_wrdata(path: str | Path) -> dict[str, np.ndarray]:
    """Read an ngspice wrdata file (single scale, vector names in the first line).

    Returns a dict from vector name (as ngspice wrote it, e.g. 'time', 'v(fb)') to column.
    Fails on a missing file, a missing header, a short row, a non-number or a time column
    that does not rise.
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
    """Mean power drawn from supplies over [t_from, t_to].

    currents: the current through each supply's source as ngspice reports it (positive into
    the source's + node, so a source delivering power shows a negative current); volts: its
    voltage. The time average uses the trapezoid rule on the simulator's own time points."""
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
