from __future__ import annotations

import math

from . import spice
from .measure import MeasureError

STEP = 0.025             # V either side of the corner's supply
SUPPLIES = ("vdd", "vcc")
# Run lengths: the frequency over the last ns, with the start's drift of the varactor's gate bias
# (vco bench) mostly gone; what is left of it is nearly the same in both runs of a pair. Read
# one ns earlier in the same runs, df/dvdd moved by up to 6 % and df/dvcc by up to 6 MHz/V (tt,
# slow and fast); over 1.0..2.0 ns df/dvcc moved by up to 25 MHz/V.
T_RUN = 3.5e-9
T_RUN_COLD = 4.0e-9      # below 0 C, where that drift is slower


def run_length(temp: float) -> float:
    return T_RUN_COLD if temp < 0 else T_RUN


def points(step: float = STEP) -> list[tuple[str, float]]:
    """The four runs, as (supply, offset in V)."""
    return [(supply, sign * step) for supply in SUPPLIES for sign in (-1, 1)]


def measure(run, step: float = STEP, workers: int | None = None) -> dict[str, float]:
    """df/dvdd and df/dvcc (Hz/V) of an oscillator from four runs. run(supply, offset) makes one
    run with that supply moved by offset (V) from the corner's, the deck otherwise as at the
    corner, and returns its frequency (Hz)."""
    runs = points(step)
    freqs = spice.run_many([lambda s=s, d=d: run(s, d) for s, d in runs], workers)
    return slopes(dict(zip(runs, freqs)), step)


def slopes(freqs: dict, step: float = STEP) -> dict[str, float]:
    """Central difference of each supply's two runs, {supply: Hz/V}; freqs maps (supply,
    offset) to the run's frequency (Hz), for offsets of -step and +step."""
    if not (isinstance(step, (int, float)) and math.isfinite(step) and step > 0):
        raise MeasureError(f"supply step {step!r} is not a positive voltage")
    found = {(s, round(d, 6)): f for (s, d), f in freqs.items()}
    out = {}
    for supply in SUPPLIES:
        pair = []
        for offset in (-step, step):
            key = (supply, round(offset, 6))
            if key not in found:
                raise MeasureError(f"no oscillator run with {supply} {offset * 1e3:+.0f} mV")
            f = found[key]
            if not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
                raise MeasureError(f"the run with {supply} {offset * 1e3:+.0f} mV has no valid "
                                   f"frequency ({f!r})")
            pair.append(f)
        out[supply] = (pair[1] - pair[0]) / (2 * step)
    return out
