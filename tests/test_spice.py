import os
import threading
import time

from benches.herz import spice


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
