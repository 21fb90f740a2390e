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
