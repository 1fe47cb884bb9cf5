#!/usr/bin/env python3
from __future__ import annotations

import fcntl
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.herz import spice  # noqa: E402
from benches.herz.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build/model/logic_bench"
RESET_TB = ROOT / "tb/tb_reset.sv"
RESET_VVP = ROOT / "build/logic/tb_reset.vvp"
TOOLS = ("make", "verilator", "iverilog", "vvp")
RESET_RELEASES = 2      # tb_reset releases reset twice, once in the middle of a search

CASE_RE = re.compile(r"^case (\S+): (pass|FAIL)\b[^=]*$")
FIGURE_RE = re.compile(r"^(\w+) = (\d+)$")


# ---- BUILD

def check_tools() -> None:
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        raise MeasureError(f"missing tool: {', '.join(missing)}")


def build_bench() -> None:
    # Benches of every corner start side by side; one make at a time builds the shared model.
    lock = ROOT / "build/model.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        proc = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if proc.returncode != 0 or not BENCH.is_file():
        raise MeasureError(f"the logic bench did not build: {proc.stderr.strip()[-600:]}")


# ---- LOGIC BENCH AROUND THE MODEL

def parse_bench(text: str, returncode: int) -> dict:
    """The logic bench's output: one line a case, then cases, failures and unreachable_flagged,
    each once. Any other line, a count that disagrees with the case lines, or an exit code that
    disagrees with the failures raises MeasureError."""
    cases: dict[str, bool] = {}
    figures: dict[str, int] = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = CASE_RE.match(line)
        if m:
            if m.group(1) in cases:
                raise MeasureError(f"logic bench printed case {m.group(1)} twice")
            cases[m.group(1)] = m.group(2) == "pass"
            continue
        m = FIGURE_RE.match(line)
        if m and m.group(1) in ("cases", "failures", "unreachable_flagged"):
            if m.group(1) in figures:
                raise MeasureError(f"logic bench printed {m.group(1)} twice")
            figures[m.group(1)] = int(m.group(2))
            continue
        raise MeasureError(f"logic bench printed a garbled line: {line!r}")
    missing = [k for k in ("cases", "failures", "unreachable_flagged") if k not in figures]
    if missing:
        raise MeasureError(f"logic bench printed no {', '.join(missing)}")
    if not cases or figures["cases"] != len(cases):
        raise MeasureError(f"logic bench counted {figures['cases']} cases and printed {len(cases)}")
    failed = sum(1 for ok in cases.values() if not ok)
    if figures["failures"] != failed:
        raise MeasureError(f"logic bench counted {figures['failures']} failures and printed {failed} FAIL lines")
    if figures["unreachable_flagged"] > len(cases):
        raise MeasureError("logic bench flagged more cases than it ran")
    if returncode != (1 if failed else 0):
        raise MeasureError(f"logic bench exited {returncode} with {failed} failures")
    return figures


def run_bench(work: Path) -> tuple[dict, str]:
    params = sorted(ROOT.glob("tests/cases/model_params_*.txt"))
    if not params:
        raise MeasureError("no tests/cases/model_params_*.txt")
    try:
        proc = subprocess.run([str(BENCH), *map(str, params)], cwd=ROOT, capture_output=True, text=True,
                              timeout=1800)
    except subprocess.TimeoutExpired:
        raise MeasureError("logic bench ran past 30 minutes") from None
    (work / "logic_bench.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode not in (0, 1):
        raise MeasureError(f"logic bench exited {proc.returncode}: {proc.stderr.strip()[-400:]}")
    return parse_bench(proc.stdout, proc.returncode), proc.stdout


# ---- RESET TEST IN ICARUS

def parse_reset(text: str) -> tuple[int, int]:
    """reset_unknowns and reset_cal_done from tb_reset's output, each once and whole."""
    found: dict[str, int] = {}
    for line in text.splitlines():
        key, sep, val = line.partition("=")
        key = key.strip()
        if not sep or key not in ("reset_unknowns", "reset_cal_done"):
            continue
        if key in found:
            raise MeasureError(f"reset test printed {key} twice")
        m = re.fullmatch(r"\s*(\d+)\s*", val)
        if not m:
            raise MeasureError(f"reset test printed a garbled line: {line!r}")
        found[key] = int(m.group(1))
    missing = [k for k in ("reset_unknowns", "reset_cal_done") if k not in found]
    if missing:
        raise MeasureError(f"reset test printed no {', '.join(missing)}")
    return found["reset_unknowns"], found["reset_cal_done"]


def run_reset(work: Path) -> tuple[int, int]:
    if not RESET_TB.is_file():
        raise MeasureError(f"no {RESET_TB.relative_to(ROOT)}")
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    RESET_VVP.parent.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(RESET_VVP), "-s", "tb_reset", *rtl, str(RESET_TB)],
                          cwd=ROOT, capture_output=True, text=True)
    if proc.returncode != 0:
        raise MeasureError(f"reset test did not compile: {proc.stderr.strip()[:400]}")
    try:
        proc = subprocess.run(["vvp", "-n", str(RESET_VVP)], cwd=ROOT, capture_output=True, text=True,
                              timeout=900)
    except subprocess.TimeoutExpired:
        raise MeasureError("reset test ran past 15 minutes") from None
    (work / "reset.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise MeasureError(f"reset test exited {proc.returncode}")
    return parse_reset(proc.stdout)


def main() -> int:
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    cpu0 = os.times()
    check_tools()
    build_bench()
    figures, text = run_bench(work)
    for line in text.splitlines():
        if CASE_RE.match(line):
            print(line)

    failures = figures["failures"]
    unknowns = None
    try:
        unknowns, releases = run_reset(work)
        if releases != RESET_RELEASES:
            print(f"reset test: {releases} of {RESET_RELEASES} releases reached cal_done", file=sys.stderr)
            failures += 1
    except MeasureError as err:
        print(f"reset test did not run: {err}", file=sys.stderr)
        failures += 1

    cpu1 = os.times()
    children = (cpu1.children_user + cpu1.children_system) - (cpu0.children_user + cpu0.children_system)
    print(spice.figure("cases", figures["cases"] + 1))
    print(spice.figure("failures", failures))
    print(spice.figure("unreachable_flagged", figures["unreachable_flagged"]))
    if unknowns is not None:
        print(spice.figure("reset_unknowns", unknowns))
    print(spice.figure("cpu_core_min", children / 60))
    print(spice.figure("wall_min", (time.time() - t0) / 60))
    return 0 if unknowns is not None else 1


if __name__ == "__main__":
    spice.bench_main(main, "logic")
