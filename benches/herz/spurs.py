from __future__ import annotations

import math

import numpy as np

from .measure import MeasureError

POLY_DEGREE = 2          # slow part of vtune over the window
FM_POINTS = 4096         # samples of one period of exp(j phase)


def _series(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError("time and vtune must be one-dimensional and of one length")
    if len(t) < 2:
        raise MeasureError("fewer than two points of vtune")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a time or vtune value is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    return t, v


def ripple(t, v, f0: float, t_from: float, periods: int, harmonics: int,
           step: float | None = None) -> np.ndarray:
    """Complex amplitude of each harmonic 1..harmonics of f0 in v over `periods` whole periods
    from t_from: v = slow + Re(sum c_k exp(j 2 pi k f0 (t - t_from))). The points are
    resampled on a uniform grid (step, default a 64th of the top harmonic's period) and fitted
    by least squares together with a polynomial of POLY_DEGREE for the slow part."""
    t, v = _series(t, v)
    if not f0 > 0 or not math.isfinite(f0):
        raise MeasureError(f"fundamental {f0!r} is not a positive frequency")
    if periods < 1 or harmonics < 1:
        raise MeasureError("at least one period and one harmonic are needed")
    t_to = t_from + periods / f0
    if t_from < t[0] or t_to > t[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {t_from * 1e9:.3f} to {t_to * 1e9:.3f} ns is not inside "
                           f"the waveform ({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    step = step or 1 / (64 * harmonics * f0)
    n = int(round(periods / f0 / step))
    grid = t_from + np.arange(n) * (periods / f0 / n)
    if np.count_nonzero((t >= t_from) & (t <= t_to)) < 4 * harmonics * periods:
        raise MeasureError("too few simulated points in the window for the harmonics asked")
    x = np.interp(grid, t, v)
    u = (grid - t_from) * f0 / periods * 2 - 1
    cols = [u ** d for d in range(POLY_DEGREE + 1)]
    phase = 2 * math.pi * f0 * (grid - t_from)
    for k in range(1, harmonics + 1):
        cols += [np.cos(k * phase), np.sin(k * phase)]
    sol = np.linalg.lstsq(np.stack(cols, axis=1), x, rcond=None)[0]
    a = sol[POLY_DEGREE + 1::2]
    b = sol[POLY_DEGREE + 2::2]
    return a - 1j * b


def fm_sidebands(amps, f0: float, kvco: float, orders) -> dict[int, tuple[float, float]]:
    """Sidebands (dBc) at k f0 below and above the carrier, for each k in orders, of an
    oscillator of gain kvco (Hz/V) whose vtune carries the harmonics amps (from ripple()): the
    lines of exp(j phase), phase = 2 pi kvco times the ripple's integral, so that every harmonic
    enters to all orders."""
    amps = np.asarray(amps, dtype=complex)
    if amps.ndim != 1 or len(amps) == 0 or not np.all(np.isfinite(amps)):
        raise MeasureError("ripple amplitudes must be a non-empty list of finite numbers")
    if not kvco > 0 or not math.isfinite(kvco):
        raise MeasureError(f"oscillator gain {kvco!r} is not positive")
    if not f0 > 0 or not math.isfinite(f0):
        raise MeasureError(f"fundamental {f0!r} is not a positive frequency")
    orders = [int(k) for k in orders]
    if not orders or min(orders) < 1 or max(orders) >= FM_POINTS // 2:
        raise MeasureError(f"sideband orders {orders} are not 1 .. {FM_POINTS // 2 - 1}")
    x = np.arange(FM_POINTS) / FM_POINTS
    phase = np.zeros(FM_POINTS)
    for k, c in enumerate(amps, start=1):
        # integral of Re(c exp(j 2 pi k x)) over time, in cycles of the tank, times 2 pi
        phase += kvco / (k * f0) * np.real(-1j * c * np.exp(2j * math.pi * k * x))
    lines = np.fft.fft(np.exp(1j * phase)) / FM_POINTS
    carrier = abs(lines[0])
    if not carrier > 0:
        raise MeasureError("the carrier vanishes: the ripple is far beyond narrowband")
    out = {}
    for k in orders:
        lower, upper = abs(lines[-k]), abs(lines[k])
        out[k] = (20 * math.log10(max(lower, 1e-300) / carrier),
                  20 * math.log10(max(upper, 1e-300) / carrier))
    return out


def worst_side(lower: float, upper: float) -> tuple[str, float]:
    """The larger of the two sidebands (dBc) and its side."""
    for name, val in (("lower", lower), ("upper", upper)):
        if not isinstance(val, (int, float)) or not math.isfinite(val):
            raise MeasureError(f"{name} sideband {val!r} is not a finite number")
    return ("upper", upper) if upper > lower else ("lower", lower)


def narrowband_dbc(kvco: float, amplitude: float, f: float) -> float:
    """Sideband of a sinusoidal ripple of this amplitude at f: 20 log10(Kvco V / (2 f))."""
    if not (kvco > 0 and amplitude > 0 and f > 0):
        raise MeasureError("gain, amplitude and frequency must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * f))


def lock_point(v_lo: float, f_lo: float, v_hi: float, f_hi: float, f_target: float,
               reach: float) -> tuple[float, float]:
    """(vtune at f_target, gain there in Hz/V) from two oscillator runs, on the tank equation
    with L C linear in vtune between them (as osc_div interpolates); the lock point may lie at
    most `reach` volts outside the pair."""
    vals = (v_lo, f_lo, v_hi, f_hi, f_target, reach)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in vals):
        raise MeasureError(f"a vtune or frequency is not a finite number: {vals}")
    if not (f_lo > 0 and f_hi > 0 and f_target > 0):
        raise MeasureError("frequencies must be positive")
    if not v_hi > v_lo:
        raise MeasureError(f"the two runs' vtune must rise ({v_lo} then {v_hi} V)")
    lc_lo, lc_hi, lc_t = (1 / (2 * math.pi * f) ** 2 for f in (f_lo, f_hi, f_target))
    if not lc_hi < lc_lo:
        raise MeasureError(f"the oscillator's gain is not positive ({f_lo / 1e9:.4f} GHz at "
                           f"{v_lo:.3f} V, {f_hi / 1e9:.4f} GHz at {v_hi:.3f} V)")
    v_lock = v_lo + (lc_t - lc_lo) / (lc_hi - lc_lo) * (v_hi - v_lo)
    kvco = f_target / (2 * lc_t) * (lc_lo - lc_hi) / (v_hi - v_lo)
    if not v_lo - reach <= v_lock <= v_hi + reach:
        raise MeasureError(f"the lock point ({v_lock:.3f} V) lies more than {reach * 1e3:.0f} mV "
                           f"outside the runs at {v_lo:.3f} and {v_hi:.3f} V")
    return v_lock, kvco
