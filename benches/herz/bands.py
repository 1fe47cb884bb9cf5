from __future__ import annotations

import numpy as np

from .measure import MeasureError

# A band table maps (code, vtune) to the oscillator's frequency in Hz. A higher code normally
# gives a lower frequency, which nothing here assumes, so a step that is not positive fails row
# osc_band_step by its own number.
CODES = range(64)


def _need(table: dict, code: int, vt: float) -> float:
    key = (code, round(vt, 4))
    if key not in table:
        raise MeasureError(f"band table has no frequency for code {code} at vtune {vt:.3f} V")
    f = table[key]
    if not np.isfinite(f) or f <= 0:
        raise MeasureError(f"band table: code {code} at {vt:.3f} V has no valid frequency ({f})")
    return f


def normalise(table: dict) -> dict:
    """Round vtune keys so that lookups by float agree."""
    return {(int(c), round(float(v), 4)): float(f) for (c, v), f in table.items()}


def figures(table: dict, v_lo: float, v_mid: float, v_hi: float, f_target: float = 16e9,
            all_mid: bool = True, codes=None) -> dict:
    """Rows osc_low_end, osc_high_end, osc_band_overlap and osc_band_step, the gain at every
    code (DR-1) and the reach each side of vmid (DR-6), in GHz, MHz, MHz/V and %.

    Every code run needs a frequency at v_lo and v_hi, and at v_mid too with all_mid (else only
    mid_candidates' codes do). codes (all 64 by default) must hold 0 and 63. Raises
    MeasureError on a missing or invalid frequency."""
    if not v_lo < v_mid < v_hi:
        raise MeasureError(f"tuning points must rise: {v_lo}, {v_mid}, {v_hi}")
    t = normalise(table)
    run = part_codes(codes)
    lo = {c: _need(t, c, v_lo) for c in run}
    hi = {c: _need(t, c, v_hi) for c in run}
    pairs = [c for c in run if c + 1 in lo]
    if not pairs:
        raise MeasureError("the codes run hold no two adjacent codes")
    if all_mid:
        mid = {c: _need(t, c, v_mid) for c in run}
    else:
        mid = {c: _need(t, c, v_mid) for c in run if (c, round(v_mid, 4)) in t}
        if not mid:
            raise MeasureError(f"band table has no frequency at vtune {v_mid:.3f} V")
    out = {
        "f_low_ghz": min(min(lo.values()), min(hi.values())) / 1e9,
        "f_high_ghz": max(max(lo.values()), max(hi.values())) / 1e9,
    }
    overlaps = []
    for c in pairs:
        top = min(hi[c], hi[c + 1])
        bottom = max(lo[c], lo[c + 1])
        span = max(hi[c] - lo[c], hi[c + 1] - lo[c + 1])
        if span <= 0:
            overlaps.append(-100.0)
        else:
            overlaps.append(100.0 * (top - bottom) / span)
    out["overlap_min_pct"] = min(overlaps)
    out["overlap_min_code"] = pairs[int(np.argmin(overlaps))]
    # The step between adjacent codes is the lesser of the two window ends. It goes as f^3, so
    # the step at vmid lies between them.
    steps = [min(lo[c] - lo[c + 1], hi[c] - hi[c + 1]) / 1e6 for c in pairs]
    out["step_min_mhz"] = min(steps)
    out["step_min_code"] = pairs[int(np.argmin(steps))]
    gains = [(hi[c] - lo[c]) / (v_hi - v_lo) / 1e6 for c in run]
    for c, f in mid.items():
        gains.append((f - lo[c]) / (v_mid - v_lo) / 1e6)
        gains.append((hi[c] - f) / (v_hi - v_mid) / 1e6)
    out["kvco_min_mhz_per_v"] = min(gains)
    chosen = min(mid, key=lambda c: abs(mid[c] - f_target))
    if not all_mid:
        missing = [n for n in (chosen - 1, chosen + 1) if n in run and n not in mid]
        if missing:
            raise MeasureError(f"code {chosen} is nearest {f_target / 1e9:g} GHz among the codes "
                               f"run at vmid, but its neighbour {missing[0]} was not run")
    out["code_16g"] = chosen
    out["reach_up_mhz"] = (hi[chosen] - mid[chosen]) / 1e6
    out["reach_down_mhz"] = (mid[chosen] - lo[chosen]) / 1e6
    out["f_mid_16g_ghz"] = mid[chosen] / 1e9
    return out


def part_codes(codes=None) -> list[int]:
    """The codes of a band table, sorted: all 64 by default; a part must hold both of the bank's
    ends (0 and 63), where the lowest and highest frequencies lie."""
    run = sorted(set(CODES if codes is None else codes))
    if any(c not in CODES for c in run):
        raise MeasureError(f"band table: codes must lie in 0..63, not {run}")
    if 0 not in run or 63 not in run:
        raise MeasureError("a part of the band table must hold codes 0 and 63")
    return run


def mid_candidates(lo: dict, hi: dict, f_target: float = 16e9, spread: int = 2) -> list[int]:
    """The code whose window middle (f(v_lo) + f(v_hi)) / 2 lies nearest f_target, and
    `spread` codes either side of it, to run at vmid."""
    if set(lo) != set(hi):
        raise MeasureError("the window's two ends hold different codes")
    run = part_codes(lo)
    for name, d in (("low end", lo), ("high end", hi)):
        bad = [c for c in run if not np.isfinite(d[c]) or d[c] <= 0]
        if bad:
            raise MeasureError(f"no valid frequency at the window's {name} for code {bad[0]}")
    middle = {c: 0.5 * (lo[c] + hi[c]) for c in run}
    if len(run) == len(CODES):
        centre = min(run, key=lambda c: abs(middle[c] - f_target))
    else:
        if any(middle[a] <= middle[b] for a, b in zip(run, run[1:])):
            raise MeasureError("the window middle does not fall as the code rises")
        codes = np.arange(64)
        line = np.interp(codes, run, [middle[c] for c in run])
        centre = int(np.argmin(np.abs(line - f_target)))
    return [c for c in range(centre - spread, centre + spread + 1) if c in CODES]


def gain_at_lock(vtunes, freqs, f_target: float = 16e9) -> dict:
    """Gain (MHz/V) where a fine vtune sweep at one code crosses f_target, the sweep's mean
    gain, and peak/mean of its local slopes (DR-4)."""
    v = np.asarray(vtunes, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if len(v) < 3 or len(v) != len(f):
        raise MeasureError("a gain sweep needs three or more (vtune, f) points")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("vtune must rise through the gain sweep")
    slopes = np.diff(f) / np.diff(v) / 1e6
    centres = 0.5 * (v[1:] + v[:-1])
    mean = (f[-1] - f[0]) / (v[-1] - v[0]) / 1e6
    if mean <= 0:
        raise MeasureError(f"mean gain is not positive ({mean:.4g} MHz/V)")
    out = {"kvco_mean_mhz_per_v": mean, "kvco_peak_over_mean": float(np.max(slopes)) / mean,
           "kvco_min_local_mhz_per_v": float(np.min(slopes))}
    above = np.nonzero((f[:-1] - f_target) * (f[1:] - f_target) <= 0)[0]
    if len(above) == 0:
        raise MeasureError("the sweep does not cross the target frequency")
    i = int(above[0])
    v_lock = v[i] + (f_target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i])
    out["vtune_lock_v"] = float(v_lock)
    out["kvco_lock_mhz_per_v"] = float(np.interp(v_lock, centres, slopes))
    return out


def write_table(path, mid_freqs: dict, note: str, complete: bool = True) -> None:
    """Band table for the search bench: '# note' then `code f_ghz`, for codes 0..63 or, when
    not complete, for the codes given (the bench's +partial mode asks for the others)."""
    lines = [f"# {note}"]
    for c in mid_freqs:
        if c not in CODES:
            raise MeasureError(f"band table: code {c} is not 0..63")
    for c in CODES:
        if c not in mid_freqs:
            if complete:
                raise MeasureError(f"band table for the search has no code {c}")
            continue
        f = mid_freqs[c]
        if not np.isfinite(f) or f < 0:
            raise MeasureError(f"band table: code {c} has no valid frequency ({f})")
        lines.append(f"{c} {f / 1e9:.6f}")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
