#!/usr/bin/env python3
from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop as loop_bench  # noqa: E402
from benches.herz import measure  # noqa: E402

VCO_RUN = ROOT / "build/signoff/herzlock.sim.vco/spec/vco/tt"
LOOP_RUN = ROOT / "build/signoff/herzlock.sim.loop/spec/loop/tt"


def run_temp(folder: Path) -> str:
    """The junction temperature of a run, from the header signoff wrote for it."""
    header = folder / "header.spice"
    if not header.is_file():
        raise measure.MeasureError(f"{header}: no header; not a signoff run folder")
    for line in header.read_text().splitlines():
        if line.startswith(".temp"):
            return f"{float(line.split()[1]):g} C"
    raise measure.MeasureError(f"{header}: no .temp line")


def tuning(out: Path, run: Path = VCO_RUN) -> None:
    """Frequency against vtune for every code, from the vco bench's run at typical."""
    table = run / "vco_table.csv"
    if not table.is_file():
        raise measure.MeasureError(f"{table}: run `make vco` first")
    rows = np.genfromtxt(table, delimiter=",", names=True)
    fig, ax = plt.subplots(figsize=(6, 4.2), dpi=110)
    for code in range(64):
        sel = rows["code"] == code
        order = np.argsort(rows["vtune_v"][sel])
        ax.plot(rows["vtune_v"][sel][order], rows["f_ghz"][sel][order],
                color=plt.cm.viridis(code / 63), lw=0.9)
    ax.axhline(16.0, color="k", lw=0.6, ls="--")
    ax.axhspan(15.6, 16.4, color="0.9", zorder=0)
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"herzlock oscillator, 64 codes, typical, {run_temp(run)} (schematic, vco bench)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def lock(out: Path, run: Path = LOOP_RUN) -> None:
    """vtune and the feedback's phase error in the loop bench's run with the reference leading."""
    wave = run / "lead" / "wave.txt"
    data = measure.read_wrdata(wave)
    t = data["time"]
    fb = measure.crossings(t, data["v(fb)"], 0.6, "rise")
    ref = measure.crossings(t, data["v(xh.refo)"], 0.6, "rise")
    fb = fb[fb >= loop_bench.T_FIRST]          # from the first comparison after hold's release
    err = measure.phase_errors(ref, fb)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=110, sharex=True)
    step = max(1, len(t) // 4000)
    a1.plot(t[::step] * 1e9, data["v(vtune)"][::step], lw=0.5)
    a1.set_ylabel("vtune (V)")
    a2.plot(fb * 1e9, err * 1e12, ".", ms=2)
    a2.axhline(0, color="k", lw=0.5)
    a2.set_ylabel("fb - ref (ps)")
    a2.set_xlabel("time (ns)")
    a1.set_title("herzlock transistor loop, typical, reference 120 ps ahead (schematic, loop bench)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def main() -> int:
    """doc/plots.py [VCO_RUN_FOLDER [LOOP_RUN_FOLDER]], by default the folders that `make vco`
    and `make loop` leave. Returns 1 with a message when a run's output is missing."""
    args = [Path(a) for a in sys.argv[1:]]
    try:
        tuning(ROOT / "doc/tuning.png", args[0] if args else VCO_RUN)
        lock(ROOT / "doc/lock.png", args[1] if len(args) > 1 else LOOP_RUN)
    except measure.MeasureError as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
