import threading
import time

from benches.herz import spice


def test_core_slots_hold_runs_to_the_core_count(monkeypatch, tmp_path):
    """With two cores, a third run waits until one of the first two ends; a critical run does
    not wait."""
    monkeypatch.setattr(spice, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 2)
    inside, most = [0], [0]
    lock = threading.Lock()

    def job():
        with spice.core_slot():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.3)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(4)]
    for t in threads:
        t.start()
    time.sleep(0.1)
    with spice.core_slot(skip=True):          # critical: in at once, with both slots held
        assert inside[0] == 2
    for t in threads:
        t.join()
    assert most[0] == 2
