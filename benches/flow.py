#!/usr/bin/env python3
from __future__ import annotations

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
SCRIPT = ROOT / "flow/run.sh"
TOOLS = ("make", "yosys", "openroad", "klayout")
STAGE = "ihp-sg13g2/herzlock_ctrl/base"
CORNERS = ("slow", "fast")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
VIOLATIONS_RE = re.compile(r"Number of violations = (\S+?)\.?$")
PATH_TYPE_RE = re.compile(r"^Path Type: (\S+)$")
CORNER_RE = re.compile(r"^Corner: (\S+)$")
SLACK_RE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)$")
DERATE_RE = re.compile(r"^set_timing_derate((?:\s+-[a-z_]+)+)\s+(\S+)$")
AREA_RE = re.compile(rf"^Design area {NUMBER} um\^2 {NUMBER}% utilization\.$")
CELLS_RE = re.compile(r"^\s*Total\s+(\S+)\s+(\S+)$")
POWER_TOTAL_RE = re.compile(r"^Total(?:\s+\S+){5}$")


def number(text: str, what: str) -> float:
    if not re.fullmatch(NUMBER, text):
        raise MeasureError(f"{what} is not a number: {text!r}")
    return float(text)


def read(path: Path) -> str:
    if not path.is_file():
        raise MeasureError(f"the flow wrote no {path.name}")
    return path.read_text(errors="replace")


# ---- REPORT PARSERS

def route_violations(log: str) -> int:
    """Violations left after detailed routing: the last count the router printed."""
    counts = []
    for line in log.splitlines():
        m = VIOLATIONS_RE.search(line)
        if m:
            counts.append(number(m.group(1), "the router's violation count"))
    if not counts:
        raise MeasureError("the routing log has no violation count")
    if "Complete detail routing" not in log:
        raise MeasureError("the routing log does not reach the end of detailed routing")
    if counts[-1] != int(counts[-1]):
        raise MeasureError(f"the router counted {counts[-1]} violations")
    return int(counts[-1])


def corner_slacks(report: str) -> dict[tuple[str, str], float]:
    """Worst slack for each (corner, max or min) over the paths of report_checks."""
    worst: dict[tuple[str, str], float] = {}
    path_type = corner = None
    for line in report.splitlines():
        if line.startswith("Startpoint:"):
            path_type = corner = None
        elif m := PATH_TYPE_RE.match(line):
            path_type = m.group(1)
        elif m := CORNER_RE.match(line):
            corner = m.group(1)
        elif "slack (" in line:
            m = SLACK_RE.match(line)
            if not m or path_type not in ("max", "min") or corner is None:
                raise MeasureError(f"garbled slack line in the corner report: {line.strip()!r}")
            slack = number(m.group(1), "a slack")
            if (slack < 0) != (m.group(2) == "VIOLATED"):
                raise MeasureError(f"slack {slack} marked {m.group(2)}")
            key = (corner, path_type)
            worst[key] = min(slack, worst.get(key, slack))
            path_type = corner = None
    missing = [f"{c} {t}" for c in CORNERS for t in ("max", "min") if (c, t) not in worst]
    if missing:
        raise MeasureError(f"the corner report has no path for {', '.join(missing)}")
    return worst


def worst_slacks(report: str) -> tuple[float, float]:
    """Worst setup and hold slack over the slow and fast corners, in ns."""
    slacks = corner_slacks(report)
    setup = min(slacks[(c, "max")] for c in CORNERS)
    hold = min(slacks[(c, "min")] for c in CORNERS)
    return setup, hold


def derate_pct(sdc: str) -> float:
    """The least early and late derate of the final SDC, on cell and net delays, in %."""
    factors: dict[tuple[str, str], float] = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        m = DERATE_RE.match(line.strip())
        if not m:
            raise MeasureError(f"garbled derate line: {line.strip()!r}")
        flags = m.group(1).split()
        sides = [f[1:] for f in flags if f in ("-early", "-late")]
        kinds = [f[1:] for f in flags if f in ("-cell_delay", "-net_delay")]
        if len(sides) != 1 or set(flags) - {"-early", "-late", "-cell_delay", "-net_delay",
                                            "-cell_check", "-rise", "-fall"}:
            raise MeasureError(f"derate line of a form the bench does not read: {line.strip()!r}")
        if "-cell_check" in flags or "-rise" in flags or "-fall" in flags:
            continue
        for kind in kinds or ["cell_delay", "net_delay"]:
            factors[(sides[0], kind)] = number(m.group(2), "a derate")
    missing = [f"{s} {k}" for s in ("early", "late") for k in ("cell_delay", "net_delay")
               if (s, k) not in factors]
    if missing:
        raise MeasureError(f"the final SDC has no derate for {', '.join(missing)}")
    pct = [100 * (1 - f) if side == "early" else 100 * (f - 1) for (side, _), f in factors.items()]
    return min(pct)


def design_area(log: str) -> float:
    """Standard-cell area in um^2 from the final report_design_area."""
    areas = [m.group(1) for m in map(AREA_RE.match, log.splitlines()) if m]
    lines = [line for line in log.splitlines() if line.startswith("Design area")]
    if not lines:
        raise MeasureError("the final report has no design area")
    if len(areas) != len(lines):
        raise MeasureError(f"garbled design area line: {lines[-1]!r}")
    return number(areas[-1], "the design area")


def cell_count(log: str) -> int:
    """Instances of the final report_cell_usage, fill and tap cells excluded."""
    block = log.split("Cell type report:")
    if len(block) < 2:
        raise MeasureError("the final report has no cell usage")
    total = fill = tap = None
    for line in block[-1].splitlines():
        words = line.split()
        if not words:
            if total is not None:
                break
            continue
        if words[:2] == ["Fill", "cell"]:
            fill = number(words[2], "the fill cells")
        elif words[:2] == ["Tap", "cell"]:
            tap = number(words[2], "the tap cells")
        elif words[0] == "Total":
            if not CELLS_RE.match(line):
                raise MeasureError(f"garbled cell total: {line.strip()!r}")
            total = number(words[1], "the cell total")
    if total is None:
        raise MeasureError("the cell usage has no total")
    return int(total - (fill or 0) - (tap or 0))


def corner_power_w(report: str) -> dict[str, float]:
    """Total power at each corner from the final report_power tables, in W."""
    sections = report.split("finish report_power")
    if len(sections) < 2:
        raise MeasureError("the final report has no power section")
    power: dict[str, float] = {}
    corner = None
    for line in sections[-1].splitlines():
        if m := CORNER_RE.match(line):
            corner = m.group(1)
        elif line.startswith("Total") and corner is not None:
            if not POWER_TOTAL_RE.match(line.strip()):
                raise MeasureError(f"garbled power total at {corner}: {line.strip()!r}")
            power[corner] = number(line.split()[4], f"the total power at {corner}")
            corner = None
    missing = [c for c in CORNERS if c not in power]
    if missing:
        raise MeasureError(f"the final report has no power at {', '.join(missing)}")
    return power


# ---- RUN

def run_flow(run: Path, log: Path) -> None:
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        raise MeasureError(f"missing tool: {', '.join(missing)}")
    if not os.environ.get("FLOW_HOME"):
        raise MeasureError("FLOW_HOME is not set")
    with open(log, "w") as fh:
        proc = subprocess.run(["bash", str(SCRIPT), str(run)], cwd=ROOT, stdout=fh,
                              stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-15:]
        raise MeasureError(f"the flow exited {proc.returncode}:\n" + "\n".join(tail))


def main() -> int:
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    run = work / "flow"
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    cpu0 = os.times()
    run_flow(run, work / "flow.log")

    logs, reports, results = (run / kind / STAGE for kind in ("logs", "reports", "results"))
    violations = route_violations(read(logs / "5_2_route.log"))
    setup, hold = worst_slacks(read(reports / "6_corners.rpt"))
    derate = derate_pct(read(results / "6_final.sdc"))
    final = read(logs / "6_report.log")
    area = design_area(final)
    cells = cell_count(final)
    power = corner_power_w(read(reports / "6_finish.rpt"))

    cpu1 = os.times()
    children = (cpu1.children_user + cpu1.children_system) - (cpu0.children_user + cpu0.children_system)
    print(spice.figure("route_violations", violations))
    print(spice.figure("setup_slack_ns", setup))
    print(spice.figure("hold_slack_ns", hold))
    print(spice.figure("derate_pct", derate))
    print(spice.figure("area_um2", area))
    print(spice.figure("cells", cells))
    for corner in CORNERS:
        print(spice.figure(f"power_{corner}_mw", power[corner] * 1e3))
    print(spice.figure("cpu_core_min", children / 60))
    print(spice.figure("wall_min", (time.time() - t0) / 60))
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "flow")
