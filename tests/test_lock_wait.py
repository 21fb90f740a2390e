# Lock detection of the lane bench
import numpy as np
import pytest

from benches import lane

UI = lane.UI
PERIOD = lane.PERIOD


def settling_clocks(delays_ui, settle=(10e-9,), count=60, start=2e-9):
    """Pad crossings every period and four clocks whose delay after them decays from 0.5 UI late to
    delays_ui with a time constant per clock."""
    pads = start + np.arange(count) * PERIOD
    clocks = []
    for index, delay in enumerate(delays_ui):
        tau = settle[index % len(settle)]
        excess = 0.5 * np.exp(-(pads - pads[0]) / tau)
        clocks.append(pads + (delay + excess) * UI)
    return pads, clocks


def test_lock_waits_for_the_phase_to_settle():
    print("lock: an exponential settle with a 10 ns time constant locks once 8 periods move under 0.01 UI")
    pads, clocks = settling_clocks([1.0, 2.0, 3.0, 0.3])
    instant = lane.lock_instant(pads, clocks)
    # the 8 periods (20 ns) before t move 0.5 exp(-(t - 20 ns)/tau)(1 - exp(-2)) UI, which is 0.01 UI at
    # t = 57.7 ns after the first crossing, and the clock 3 UI late locks last
    expected = pads[0] + 57.7e-9 + 3.0 * UI
    assert instant is not None
    assert expected - 1e-12 <= instant <= expected + PERIOD + 1e-12


def test_lock_follows_the_slowest_clock_in_either_order():
    print("lock: one clock settling slower sets the lock instant, wherever it sits in the list")
    pads, fast = settling_clocks([1.0, 2.0, 3.0, 0.3], settle=(5e-9,))
    _, slow = settling_clocks([1.0, 2.0, 3.0, 0.3], settle=(15e-9,))
    assert lane.lock_instant(pads, fast) == pytest.approx(pads[0] + 39.47e-9 + 3.0 * UI, abs=PERIOD)

    # a 15 ns time constant moves 0.01 UI over the last 8 periods at 74.09 ns after the first crossing
    for index in (0, 3):
        clocks = list(fast)
        clocks[index] = slow[index]
        expected = pads[0] + 74.09e-9 + [1.0, 2.0, 3.0, 0.3][index] * UI
        instant = lane.lock_instant(pads, clocks)
        assert instant is not None
        assert expected - 1e-12 <= instant <= expected + PERIOD + 1e-12


def test_no_lock_while_the_ring_runs_free():
    print("lock: a clock 0.5% off the forwarded clock never locks")
    pads = 2e-9 + np.arange(60) * PERIOD
    free = 2.1e-9 + np.arange(60) * PERIOD * 1.005
    assert lane.lock_instant(pads, [free, free, free, free]) is None


def test_lock_sees_across_the_period_wrap():
    print("lock: a steady clock sitting on the pad crossing, where its phase wraps, still locks")
    pads = 2e-9 + np.arange(30) * PERIOD
    jitter = 0.002 * UI * np.where(np.arange(30) % 2, 1, -1)
    clock = pads + jitter

    # the first clock edge lies before the first pad crossing, so the ninth edge after it is the first with 8
    # periods behind it
    assert lane.lock_instant(pads, [clock] * 4) == pytest.approx(pads[9] + 0.002 * UI, abs=1e-15)


def test_lock_needs_the_clock_pads():
    with pytest.raises(lane.LaneError):
        lane.lock_instant(np.array([1e-9]), [np.arange(10) * PERIOD] * 4)


def test_lock_and_drift_need_the_sampler_clocks():
    print("lock and drift with no sampler clocks are refused, never None or a drift of 0")
    pads = np.arange(40) * PERIOD
    with pytest.raises(lane.LaneError, match="no sampler clock"):
        lane.lock_instant(pads, [])
    with pytest.raises(lane.LaneError, match="no sampler clock"):
        lane.phase_drift(pads, [], 0.0, pads[-1])


def test_phase_drift_measures_the_movement():
    print("drift: a phase moving 0.03 UI over the window reads 0.03 UI, not twice or half of it")
    pads = np.arange(40) * PERIOD
    moving = pads + 0.2 * UI + np.linspace(0, 0.03, 40) * UI
    steady = pads + 0.7 * UI
    for clocks in ([moving, steady, steady, steady], [steady, steady, steady, moving]):
        assert lane.phase_drift(pads, clocks, 0.0, pads[-1] + UI) == pytest.approx(0.03, abs=1e-6)


def test_phase_drift_needs_edges_in_the_window():
    pads = np.arange(40) * PERIOD
    with pytest.raises(lane.LaneError):
        lane.phase_drift(pads, [pads + 0.1 * UI] * 4, 200e-9, 300e-9)


def test_plan_compares_at_least_127_bits_after_the_latest_lock():
    plan = lane.Plan()
    assert 8 * plan.halfwords >= 127
    assert plan.stop(50e-9) - 50e-9 >= plan.halfwords * 2 * PERIOD
    assert plan.longest() == pytest.approx(plan.stop(plan.latest_lock()))


def test_transient_reports_a_broken_deck(tmp_path):
    print("pipe-mode transient: a deck with an unknown device fails with a clear error")
    deck = "broken deck\nv1 a 0 1\nx1 a 0 nosuchcell\n.end\n"
    with pytest.raises(lane.spice.SimulationError):
        transient = lane.Transient(deck, tmp_path, "broken")
        try:
            transient.command("tran 1p 10p")
        finally:
            transient.close()


def test_pad_crossings_ignore_idle_pads():
    print("pad crossings: idle pads with a millivolt of noise give none, a 0.45 V clock gives one a period")
    t = np.arange(0, 20e-9, 5e-12)
    noise = 1e-3 * np.sin(2 * np.pi * 3.3e9 * t)
    clock = np.where(t > 5e-9, 0.45 * np.sin(2 * np.pi * 400e6 * (t - 5e-9)), 0.0) + noise
    edges = lane.pad_crossings(t, clock)
    assert len(edges) == 5
    assert edges[0] == pytest.approx(7.5e-9, abs=2e-12)
    assert len(lane.pad_crossings(t, -clock)) == 6
    assert lane.pad_crossings(t, -clock)[0] == pytest.approx(6.25e-9, abs=2e-12)
    assert len(lane.pad_crossings(t, noise)) == 0
