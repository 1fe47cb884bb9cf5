import os
import threading
import time

import pytest

from benches.herz import decks, spice
from benches.herz.measure import MeasureError


def _setup(monkeypatch, tmp_path, cores):
    monkeypatch.setattr(spice, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(spice.os, "cpu_count", lambda: cores)


def test_core_slots_hold_runs_to_the_core_count(monkeypatch, tmp_path):
    """With two cores, a third run waits until one of the first two ends; a critical run does
    not wait."""
    _setup(monkeypatch, tmp_path, 2)
    inside, most = [0], [0]
    lock = threading.Lock()

    def job():
        with spice.core_slot():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.4)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(4)]
    for t in threads:
        t.start()
    time.sleep(0.2)
    with spice.core_slot(skip=True):          # critical: in at once, with both slots held
        assert inside[0] == 2
    for t in threads:
        t.join()
    assert most[0] == 2
    assert os.listdir(tmp_path / "slots" / "queue") == []      # no ticket left behind


def test_core_slots_take_priority_then_arrival(monkeypatch, tmp_path):
    """One core held; runs of priority 2 queue first, then a run of priority FIRST: it gets the
    core first, and the others follow in their order of arrival."""
    _setup(monkeypatch, tmp_path, 1)
    order = []
    release = threading.Event()

    def holder():
        with spice.core_slot():
            release.wait(5)

    def job(name, prio):
        with spice.core_slot(prio=prio):
            order.append(name)
            time.sleep(0.05)

    first = threading.Thread(target=holder)
    first.start()
    time.sleep(0.3)
    threads = []
    for name, prio in (("bulk1", 2), ("bulk2", 2), ("urgent", spice.FIRST)):
        threads.append(threading.Thread(target=job, args=(name, prio)))
        threads[-1].start()
        time.sleep(0.15)
    release.set()
    for t in [first] + threads:
        t.join()
    assert order == ["urgent", "bulk1", "bulk2"]


def test_a_dead_process_ticket_does_not_block(monkeypatch, tmp_path):
    _setup(monkeypatch, tmp_path, 1)
    queue = tmp_path / "slots" / "queue"
    queue.mkdir(parents=True)
    dead = 2 ** 22 + 12345                    # above pid_max's default: no such process
    (queue / f"0.{0:020d}.{dead}.1").touch()  # ahead of everything, and dead
    with spice.core_slot():
        pass
    assert os.listdir(queue) == []


def _fake_ngspice(monkeypatch, tmp_path, log: str, code: int = 0, writes: str = ""):
    """An `ngspice` on PATH that prints `log`, leaves `writes` (a file name) and exits `code`."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    script = bin_dir / "ngspice"
    script.write_text("#!/bin/sh\n"
                      f"cat <<'END'\n{log}\nEND\n" +
                      (f"echo 'time v' > {writes}\n" if writes else "") +
                      f"exit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "SLOTS", tmp_path / "slots")


CLEAN = "Circuit: test\nTotal analysis time (seconds) = 1.5\nngspice-45 done"


def test_run_returns_the_log_of_a_clean_run(monkeypatch, tmp_path):
    _fake_ngspice(monkeypatch, tmp_path, CLEAN, writes="wave.txt")
    log = spice.run("* deck\n.end\n", tmp_path / "run", ["wave.txt"], critical=True)
    assert spice.cpu_seconds(log) == 1.5
    assert (tmp_path / "run" / "run.sp").read_text() == "* deck\n.end\n"


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1 vco",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "Warning : IC on non-existent node - xh.nosuch, ignored"])
def test_run_fails_on_an_error_line(monkeypatch, tmp_path, line):
    _fake_ngspice(monkeypatch, tmp_path, f"Circuit: test\n{line}\nngspice-45 done",
                  writes="wave.txt")
    with pytest.raises(spice.SpiceError, match=line.split()[0].rstrip(":")):
        spice.run("* deck\n.end\n", tmp_path / "run", ["wave.txt"], critical=True)


def test_run_fails_on_a_non_zero_exit(monkeypatch, tmp_path):
    _fake_ngspice(monkeypatch, tmp_path, CLEAN, code=1, writes="wave.txt")
    with pytest.raises(spice.SpiceError, match="exited 1"):
        spice.run("* deck\n.end\n", tmp_path / "run", ["wave.txt"], critical=True)


def test_run_fails_on_a_missing_output(monkeypatch, tmp_path):
    """An output left by an earlier run in the same folder does not count."""
    _fake_ngspice(monkeypatch, tmp_path, CLEAN)
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "wave.txt").write_text("time v\n0 1\n")
    with pytest.raises(spice.SpiceError, match="left no wave.txt"):
        spice.run("* deck\n.end\n", tmp_path / "run", ["wave.txt"], critical=True)


ENV = {"corner": "tt", "vdd": 1.2, "header": "h.spice", "netlist": "n.spice"}


def test_refbuf_low_is_the_bias_less_the_coupled_half_swing(monkeypatch, tmp_path):
    _fake_ngspice(monkeypatch, tmp_path, "Circuit: refbuf\nv(xref.a) = 6.10000e-01\n")
    low = decks.refbuf_low(ENV, tmp_path / "refbuf")
    assert low == pytest.approx(0.610 - 0.97 * 0.4, abs=1e-9)
    assert ".ic v(xh.xcore.xref.a)=0.22200" in decks.refbuf_start("xh.xcore.xref", low)


@pytest.mark.parametrize("log", ["Circuit: refbuf\n", "Circuit: refbuf\nv(xref.a) = n/a\n",
                                 "Circuit: refbuf\nv(xref.b) = 6.1e-01\n"])
def test_refbuf_low_fails_without_its_level(monkeypatch, tmp_path, log):
    _fake_ngspice(monkeypatch, tmp_path, log)
    with pytest.raises(MeasureError, match="no refbuf input level"):
        decks.refbuf_low(ENV, tmp_path / "refbuf")
