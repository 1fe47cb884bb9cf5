from __future__ import annotations

import fcntl
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
SLOTS = ROOT / "build/slots"   # one lock file a core: the machine's ngspice runs, shared by benches


class SpiceError(MeasureError):
    """An ngspice run failed (non-zero exit, an error line, a time-out or a missing output)."""


def spiceinit() -> str:
    """.spiceinit of every run, which loads the kit's compiled device models and sets one thread.
    Raises SpiceError when the models are missing."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = sorted(Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError(f"no compiled device models under {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {p}" for p in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def environment() -> dict:
    """The corner from signoff's SIGNOFF_* variables (HEADER holds models, temperature and
    supplies, NETLIST the cells). Raises SpiceError outside signoff."""
    env = {}
    for key in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "VCC", "TEMP"):
        val = os.environ.get(f"SIGNOFF_{key}")
        if not val:
            raise SpiceError(f"SIGNOFF_{key} is not set: run this bench through signoff")
        env[key.lower()] = val
    env["vdd"] = float(env["vdd"])
    env["vcc"] = float(env["vcc"])
    env["temp"] = float(env["temp"])
    return env


ERROR_RE = re.compile(r"^\s*(error|Error|ERROR)\b|fatal|could not find|Unknown subckt|"
                      r"singular matrix.*(abort)|timestep too small|simulation\(s\) aborted|"
                      # an .ic on a node that is not there is ignored, and the run starts
                      # from another state
                      r"IC on non-existent node",
                      re.IGNORECASE)


FIRST = 0     # priority of the oscillator bench's runs: its seven long jobs hold signoff's job
              # slots, and the loop bench's jobs start only when they end
NICE_REST = 5  # niceness of every run off the loop bench's critical chain


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _waiting(queue: Path) -> list[str]:
    """The queue's tickets in order (priority, then arrival); a dead process's are removed."""
    names = []
    for name in sorted(os.listdir(queue)):
        try:
            pid = int(name.split(".")[2])
        except (IndexError, ValueError):
            continue
        if _alive(pid):
            names.append(name)
        else:
            (queue / name).unlink(missing_ok=True)
    return names


@contextmanager
def core_slot(skip: bool = False, prio: int = 1):
    """Holds one of os.cpu_count() core slots (lock files under build/slots) for a run.

    prio is 1 for most runs and FIRST for the oscillator bench's. skip is for the loop bench's
    critical chain, which takes a core of its own without waiting."""
    # signoff runs up to eight benches side by side, each with its own pool of runs. One queue
    # of tickets named by priority and arrival keeps them from sharing the cores four and five
    # to one, and the first cpu_count() waiters in it try the slots.
    if skip:
        yield
        return
    queue = SLOTS / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    n = os.cpu_count() or 2
    ticket = queue / f"{prio}.{time.time_ns():020d}.{os.getpid()}.{threading.get_ident()}"
    ticket.touch()
    held = None
    try:
        while held is None:
            waiting = _waiting(queue)
            if ticket.name in waiting[:n]:
                for k in range(n):
                    fh = open(SLOTS / f"core{k}", "w")
                    try:
                        fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        fh.close()
                        continue
                    held = fh
                    break
            if held is None:
                time.sleep(0.1)
        ticket.unlink(missing_ok=True)
        yield
    finally:
        ticket.unlink(missing_ok=True)
        if held is not None:
            held.close()


def run(deck_text: str, folder: Path, outputs: list[str], timeout_s: float = 3600,
        nice: int = 0, critical: bool = False, prio: int = 1) -> str:
    """Run deck_text as folder/run.sp in a core slot and return the log.

    outputs are the files the deck must leave, nice > 0 lowers the priority and critical runs
    without waiting. Raises SpiceError on a non-zero exit, an error line, a time-out or a
    missing output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck_text)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    try:
        # every run but the critical chain's a little niced, so that the chain keeps its core
        # when signoff's deck benches and other tools crowd the machine
        nice = nice or (0 if critical else NICE_REST)
        cmd = (["nice", "-n", str(nice)] if nice > 0 else []) + ["ngspice", "-b", "run.sp"]
        with core_slot(critical, prio):
            proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True,
                                  timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran past {timeout_s:.0f} s") from None
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited {proc.returncode}; see run.log")
    bad = [line for line in log.splitlines() if ERROR_RE.search(line)]
    if bad:
        raise SpiceError(f"{folder}: {bad[0].strip()}")
    for name in outputs:
        if not (folder / name).is_file():
            raise SpiceError(f"{folder}: ngspice left no {name}; see run.log")
    return log


def cpu_seconds(log: str) -> float:
    """ngspice's own count of CPU time (from `rusage` lines), or NaN when it printed none."""
    m = re.findall(r"Total analysis time\s*\(seconds\)\s*=\s*([0-9.]+)", log)
    return float(m[-1]) if m else float("nan")


def run_many(jobs: list, workers: int | None = None) -> list:
    """Run callables in parallel (each starts its own ngspice process); first failure raises."""
    workers = workers or int(os.environ.get("HERZ_WORKERS", os.cpu_count() or 2))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [f.result() for f in futures]


def header_lines(env: dict) -> str:
    """The corner's header and cells, as .include lines for a deck of our own."""
    return f".include {env['header']}\n.include {env['netlist']}\n"


def figure(name: str, value: float, unit_digits: int = 6) -> str:
    """One figure line as signoff reads it."""
    return f"{name} = {value:.{unit_digits}g}"


def print_cost(t0: float, cpu0) -> None:
    """The bench's CPU in core-minutes (its ngspice runs and other children) and wall minutes,
    from time.time() and os.times() taken at its start."""
    cpu1 = os.times()
    print(figure("cpu_core_min", (cpu1.children_user + cpu1.children_system
                                  - cpu0.children_user - cpu0.children_system) / 60))
    print(figure("wall_min", (time.time() - t0) / 60))


def bench_main(main, name: str) -> None:
    """Run a command bench's main and exit with its code; a run or a measurement that fails
    ends the bench with exit 1 and its message, and no figure."""
    try:
        code = main()
    except MeasureError as err:
        print(f"{name} bench failed: {err}", file=sys.stderr)
        code = 1
    sys.exit(code)
