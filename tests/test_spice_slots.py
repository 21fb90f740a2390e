# Simulation slots shared by benches
import threading
import time

import pytest

from benches import spice


@pytest.fixture
def slots(tmp_path, monkeypatch):
    monkeypatch.setenv("SWAPLANE_SLOT_DIR", str(tmp_path))

    def use(count):
        monkeypatch.setenv("SWAPLANE_SLOTS", str(count))
    return use


def test_no_limit_when_unset(monkeypatch):
    monkeypatch.delenv("SWAPLANE_SLOTS", raising=False)
    with spice.slot() as number:
        assert number is None


@pytest.mark.parametrize("text", ["eight", "2.5", "0", "-1"])
def test_garbled_count_fails(slots, text):
    slots(text)
    with pytest.raises(spice.SimulationError, match="SWAPLANE_SLOTS"):
        with spice.slot():
            pass


def test_two_slots_are_distinct(slots):
    slots(2)
    with spice.slot() as first, spice.slot() as second:
        assert {first, second} == {0, 1}


def test_second_run_waits_for_the_only_slot(slots):
    slots(1)
    order = []
    holding = threading.Event()

    def later():
        holding.wait()
        with spice.slot(poll=0.01):
            order.append("second")

    thread = threading.Thread(target=later)
    thread.start()
    with spice.slot():
        order.append("first")
        holding.set()
        time.sleep(0.3)
        order.append("first done")
    thread.join(timeout=10)
    assert order == ["first", "first done", "second"]


def test_slot_is_free_again_after_an_error(slots):
    slots(1)
    with pytest.raises(RuntimeError):
        with spice.slot():
            raise RuntimeError("simulation failed")
    with spice.slot() as number:
        assert number == 0


@pytest.mark.parametrize("first_rank", [0, 1])
def test_lower_rank_takes_the_freed_slot(slots, first_rank):
    print(f"slots: with ranks 0 and 1 waiting, rank {first_rank} queued first, rank 0 runs next")
    slots(1)
    order = []
    queued = []

    def waiter(rank):
        queued.append(rank)
        with spice.slot(poll=0.01, rank=rank):
            order.append(rank)
            time.sleep(0.05)

    with spice.slot(rank=0):
        threads = []
        for rank in (first_rank, 1 - first_rank):
            thread = threading.Thread(target=waiter, args=(rank,))
            thread.start()
            threads.append(thread)
            time.sleep(0.2)
        assert sorted(queued) == [0, 1]
    for thread in threads:
        thread.join(timeout=10)
    assert order == [0, 1]


def test_stale_queue_file_does_not_hold_a_slot(slots, tmp_path):
    print("slots: the queue file of a process that died does not keep a higher rank waiting")
    slots(1)
    (tmp_path / "wait-0-999999-1").write_text("")
    with spice.slot(poll=0.01, rank=3) as number:
        assert number == 0
    assert [path.name for path in tmp_path.glob("wait-*")] == ["wait-0-999999-1"]


@pytest.mark.parametrize("text", ["first", "1.5", "-2"])
def test_garbled_rank_fails(slots, monkeypatch, text):
    slots(1)
    monkeypatch.setenv("SWAPLANE_SLOT_RANK", text)
    with pytest.raises(spice.SimulationError, match="SWAPLANE_SLOT_RANK"):
        with spice.slot():
            pass
