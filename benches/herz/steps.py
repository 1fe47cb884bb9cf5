"""Stepped oscillator runs: several band codes in one ngspice run, one segment a code."""

from __future__ import annotations

import itertools
from dataclasses import dataclass

import numpy as np

from . import decks, measure
from .measure import MeasureError

BITS = 6
CODES = range(1 << BITS)
EXACT_ORDER = 8         # sets up to this size get the path of least settling time by search


def gray(i: int) -> int:
    return i ^ (i >> 1)


GRAY_RANK = {gray(i): i for i in CODES}


def check_codes(codes) -> list[int]:
    codes = [int(c) for c in codes]
    if not codes:
        raise MeasureError("no band codes to step through")
    bad = [c for c in codes if c not in CODES]
    if bad:
        raise MeasureError(f"band code {bad[0]} is not 0..63")
    if len(set(codes)) != len(codes):
        raise MeasureError("a band code is listed twice")
    return codes


def gray_order(codes) -> list[int]:
    """The codes in the order of the 6-bit reflected Gray sequence."""
    return sorted(check_codes(codes), key=GRAY_RANK.__getitem__)


def settle_time(a: int, b: int, settle: tuple[float, ...]) -> float:
    """Settling time after the code changes from a to b: that of the largest bit changed."""
    diff = a ^ b
    if diff == 0:
        raise MeasureError(f"code {a} follows itself")
    return settle[diff.bit_length() - 1]


def path_time(path: list[int], settle: tuple[float, ...]) -> float:
    return sum(settle_time(a, b, settle) for a, b in zip(path[:-1], path[1:]))


def order(codes, settle: tuple[float, ...]) -> list[int]:
    """A visiting order of least total settling time: by search for a few codes, else Gray.
    Ties keep the Gray order, so the result does not depend on the order given."""
    ranked = gray_order(codes)
    if len(ranked) > EXACT_ORDER:
        return ranked
    best = ranked
    for perm in itertools.permutations(ranked):
        if path_time(list(perm), settle) < path_time(best, settle) - 1e-15:
            best = list(perm)
    return best


def split(path: list[int], settle: tuple[float, ...], pieces: int) -> list[list[int]]:
    """Cut a visiting order into `pieces` runs at its slowest changes (the earliest of equals),
    so each run avoids the worst settling and the runs can go in parallel."""
    path = check_codes(path)
    pieces = max(1, min(pieces, len(path)))
    steps = [(settle_time(a, b, settle), i) for i, (a, b) in enumerate(zip(path[:-1], path[1:]))]
    cuts = sorted(i + 1 for _, i in sorted(steps, key=lambda s: (-s[0], s[1]))[:pieces - 1])
    bounds = [0] + cuts + [len(path)]
    return [path[a:b] for a, b in zip(bounds[:-1], bounds[1:])]


@dataclass(frozen=True)
class Segment:
    code: int
    t_start: float      # the logic drivers' inputs start to move (0 for the first code)
    t_end: float


def plan(path: list[int], settle: tuple[float, ...], t_first: float, t_meas: float,
         t_min: float = 0.0, shift: float = 0.0) -> list[Segment]:
    """Segments of one stepped run: the first code lasts t_first from the kick, every later one
    its settling time plus t_meas, and at least t_min. shift moves every code change later (a
    rerun's breakpoints)."""
    path = check_codes(path)
    segments = [Segment(path[0], 0.0, t_first + shift)]
    for a, b in zip(path[:-1], path[1:]):
        t0 = segments[-1].t_end
        segments.append(Segment(b, t0, t0 + max(settle_time(a, b, settle) + t_meas, t_min)))
    return segments


def bit_drivers(segments: list[Segment]) -> str:
    """The band bits behind their logic drivers, each moved at the segments' starts."""
    txt = ""
    for k in range(BITS):
        points = [(0.0, (segments[0].code >> k) & 1)]
        for seg in segments[1:]:
            level = (seg.code >> k) & 1
            if level != points[-1][1]:
                points.append((seg.t_start, level))
        if len(points) == 1:
            txt += decks.logic_bit(f"b{k}", points[0][1])
        else:
            txt += decks.logic_bit(f"b{k}", pwl=points)
    return txt


def measure_segments(t, tank, div, segments: list[Segment], t_meas: float, divides=None,
                     t_div: float = 2e-9, min_cycles: int = 5) -> list[dict]:
    """Each segment's frequency over its last t_meas (Hz), the change from the t_meas before
    (drift, Hz), and, when divides is given, its verdict divides(t, tank, div, t_from) on the
    segment's last t_div (not before its start). A run that ends before its last segment,
    or a segment without enough cycles, fails."""
    t = np.asarray(t, dtype=float)
    if len(t) < 2 or t[-1] < segments[-1].t_end - 1e-13:
        end = t[-1] if len(t) else float("nan")
        raise MeasureError(f"the run ends at {end:.4g} s, before code {segments[-1].code}'s "
                           f"segment ends at {segments[-1].t_end:.4g} s")
    out = []
    for seg in segments:
        a, b = seg.t_end - t_meas, seg.t_end
        if a - t_meas < seg.t_start:
            raise MeasureError(f"code {seg.code}: segment of {b - seg.t_start:.3g} s is shorter "
                               f"than two measuring windows")
        try:
            f = measure.frequency(t, tank, 0.0, t_from=a, t_to=b, min_cycles=min_cycles)
            f_before = measure.frequency(t, tank, 0.0, t_from=a - t_meas, t_to=a,
                                         min_cycles=min_cycles)
        except MeasureError as err:
            raise MeasureError(f"code {seg.code} ({seg.t_start:.4g} to {b:.4g} s): {err}") from None
        res = {"code": seg.code, "f": f, "drift": f - f_before, "div_ok": None}
        if divides is not None:
            t_from = max(seg.t_start, b - t_div)
            keep = (t >= t_from) & (t <= b)
            res["div_ok"] = bool(divides(t[keep], tank[keep], div[keep], t_from))
        out.append(res)
    return out
