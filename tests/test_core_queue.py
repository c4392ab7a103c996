"""The pool of cores that the benches' transients share: the longest chain starts first."""

import fcntl
import os
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import harness


@pytest.fixture
def pool(tmp_path, monkeypatch):
    """A pool in a temporary tree with every core held, so that runs queue."""
    monkeypatch.setattr(harness, "ROOT", tmp_path)
    cores = tmp_path / "build" / "cores"
    cores.mkdir(parents=True)
    held = []
    for k in range(len(os.sched_getaffinity(0))):
        handle = open(cores / f"core{k}", "w")
        fcntl.flock(handle, fcntl.LOCK_EX)
        held.append(handle)
    yield cores, held
    for handle in held:
        handle.close()


def waiter(priority, order):
    def wait():
        with harness.core(priority):
            order.append(priority)
            time.sleep(0.3)
    thread = threading.Thread(target=wait)
    thread.start()
    return thread


def tickets(cores):
    queue = cores / "queue"
    return sorted(queue.iterdir()) if queue.exists() else []


def test_longest_chain_takes_the_first_free_core(pool):
    cores, held = pool
    order = []
    short = waiter(1e-6, order)
    while len(tickets(cores)) < 1:
        time.sleep(0.05)
    long = waiter(5e-6, order)
    while len(tickets(cores)) < 2:
        time.sleep(0.05)
    # one core comes free: the later but longer chain takes it
    held.pop().close()
    short.join(10)
    long.join(10)
    assert order == [5e-6, 1e-6]
    assert tickets(cores) == []


def test_ticket_of_a_dead_run_is_passed_over(pool):
    cores, held = pool
    queue = cores / "queue"
    queue.mkdir()
    # a ticket of a higher priority that nobody holds locked
    stale = queue / f"{9e-6:.9e}_1_1_1"
    stale.write_text("")
    order = []
    run = waiter(1e-6, order)
    held.pop().close()
    run.join(10)
    assert order == [1e-6]
    assert not stale.exists()


def test_foreign_file_in_the_queue_fails(pool):
    cores, held = pool
    queue = cores / "queue"
    queue.mkdir()
    (queue / "notes.txt").write_text("")
    with pytest.raises(harness.BenchError, match="not a ticket"):
        with harness.core(1e-6):
            pass
