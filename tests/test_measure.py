# Lane measurement tests
import numpy as np
import pytest

from benches import measure
from model.prbs import prbs7

UI = 625e-12


def nrz(bits, ui=UI, high=0.45, edge=60e-12, shifts=None, start=1e-9, step=2e-12):
    """NRZ waveform whose edges cross mid-level at start + k ui + shifts[k]."""
    t = np.arange(0, start + (len(bits) + 2) * ui, step)
    v = np.full(t.shape, high * bits[0], dtype=float)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        middle = start + k * ui + (0 if shifts is None else shifts[k])
        ramp = np.clip((t - middle) / edge + 0.5, 0, 1)
        v = v + (int(bits[k]) - int(bits[k - 1])) * high * ramp
    return t, v


def test_crossings_sine():
    print("crossings of a 400 MHz sine")
    t = np.linspace(0, 10e-9, 20001)
    v = np.sin(2 * np.pi * 400e6 * t)
    up = measure.crossings(t, v, 0.0, rising=True)
    down = measure.crossings(t, v, 0.0, rising=False)
    assert np.allclose(up[:3], [2.5e-9, 5e-9, 7.5e-9], atol=1e-13)
    assert np.allclose(down[:3], [1.25e-9, 3.75e-9, 6.25e-9], atol=1e-13)


def test_crossings_garbled():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([], [], 0.5)


def test_average_window():
    print("average of a ramp and its window check")
    t = np.linspace(0, 1, 101)
    assert measure.average(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(measure.MeasurementError):
        measure.average(t, t, 0.5, 1.5)


def test_compare_bits_finds_latency_and_errors():
    print("three planted errors at a latency of 5 bits")
    sent = prbs7(300)
    received = sent[5:5 + 200].copy()
    received[[10, 50, 120]] ^= 1
    assert measure.compare_bits(sent, received) == (3, 200, 5)


def test_compare_bits_rejects_bad_input():
    sent = prbs7(300)
    with pytest.raises(measure.MeasurementError):
        measure.compare_bits(sent, sent[:100])
    with pytest.raises(measure.MeasurementError):
        measure.compare_bits(sent, np.full(200, 2))
    with pytest.raises(measure.MeasurementError):
        measure.compare_bits(sent[:150], sent[:200])


def test_eye_known_width_and_height():
    print("eye of NRZ with edges shifted by 0.1 UI either way")
    bits = prbs7(127)
    shifts = np.where(np.arange(127) % 2 == 0, 0.1 * UI, -0.1 * UI)
    t, v = nrz(bits, shifts=shifts)
    found = measure.eye(t, v, bits, UI, 1e-9, 0.225, steps=200)
    assert found["width"] / UI == pytest.approx(0.8, abs=0.02)
    assert found["height"] == pytest.approx(0.45, abs=0.005)
    assert found["centre"] / UI == pytest.approx(0.5, abs=0.02)


def test_eye_threshold_off_centre_narrows():
    bits = prbs7(127)
    t, v = nrz(bits, edge=200e-12)
    middle = measure.eye(t, v, bits, UI, 1e-9, 0.225, steps=200)["width"]
    low = measure.eye(t, v, bits, UI, 1e-9, 0.045, steps=200)["width"]
    assert middle / UI == pytest.approx(1.0, abs=0.01)
    assert low / UI == pytest.approx(1 - 0.8 * 0.32, abs=0.02)


def test_eye_closed_and_garbled():
    bits = prbs7(127)
    t, v = nrz(bits)
    found = measure.eye(t, v, 1 - bits, UI, 1e-9, 0.225)
    assert found["width"] == 0 and found["height"] == 0
    with pytest.raises(measure.MeasurementError):
        measure.eye(t, v, np.ones(127), UI, 1e-9, 0.225)
    with pytest.raises(measure.MeasurementError):
        measure.eye(t, v, bits, UI, t[-1], 0.225)


def test_locate_finds_delay():
    print("bit start found 2.3 UI late")
    bits = prbs7(127)
    t, v = nrz(bits, start=1e-9 + 2.3 * UI)
    start = measure.locate(t, v, bits, UI, 0.5e-9, 1e-9 + 4 * UI)
    assert start == pytest.approx(1e-9 + 2.3 * UI, abs=UI / 32)


def test_phase_error_wraps_both_ways():
    assert measure.phase_error(0.7 * UI, 0.5 * UI, UI) == pytest.approx(0.2)
    assert measure.phase_error(0.3 * UI, 0.5 * UI, UI) == pytest.approx(-0.2)
    assert measure.phase_error(1.45 * UI, 0.5 * UI, UI) == pytest.approx(-0.05)
    assert measure.phase_error(0.1 * UI, 0.9 * UI, UI) == pytest.approx(0.2)


def test_worst_magnitude_both_orders():
    assert measure.worst_magnitude([0.1, -0.3]) == -0.3
    assert measure.worst_magnitude([-0.3, 0.1]) == -0.3
    assert measure.worst_magnitude([0.05, 0.2, -0.1]) == 0.2
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude([])


def test_bit_range_whole_and_partial_spans():
    print("bits from 5 ns: begin 16 UI on and end 20 UI on give 16 to 20, shorter spans lose a bit at each end")
    start = 5e-9
    begin, end = start + 16 * UI, start + 20 * UI
    assert (begin - start) / UI > 16 and (end - start) / UI < 20
    assert measure.bit_range(start, begin, end, UI) == (16, 20)
    assert measure.bit_range(start, begin + 0.3 * UI, end - 0.3 * UI, UI) == (17, 19)
    assert measure.bit_range(start, begin - 0.3 * UI, end + 0.3 * UI, UI) == (16, 20)
    assert measure.bit_range(start, begin, end, 2 * UI) == (8, 10)


def test_energy_per_bit():
    assert measure.energy_per_bit(10e-3, 1.6e9) == pytest.approx(6.25)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(1e-3, 0)


def test_jitter_pp_known_spread():
    print("edges at +-0.02 UI about a grid")
    grid = 3e-9 + np.arange(20) * UI
    times = grid + np.where(np.arange(20) % 3 == 0, 0.02 * UI, -0.02 * UI)
    assert measure.jitter_pp(times, UI) == pytest.approx(0.04, abs=1e-6)
    assert measure.jitter_pp(grid + 0.49 * UI, UI) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.jitter_pp([1e-9], UI)


def test_window_margins_setup_and_hold():
    print("transitions 0.3 UI before and 2 UI after a 1 UI window")
    starts = np.array([10e-9, 12.5e-9])
    ends = starts + UI
    transitions = np.array([10e-9 - 0.3 * UI, 10e-9 + 3 * UI, 12.5e-9 + 3 * UI])
    setup, hold = measure.window_margins(transitions, starts, ends)
    assert setup / UI == pytest.approx(0.3)
    assert hold / UI == pytest.approx(2.0)


def test_window_margins_change_inside_window_is_negative():
    starts = np.array([10e-9])
    setup, hold = measure.window_margins([10e-9 + 0.4 * UI], starts, starts + UI)
    assert setup / UI == pytest.approx(-0.4)
    assert hold / UI == pytest.approx(-0.6)
    with pytest.raises(measure.MeasurementError):
        measure.window_margins([], starts, starts + UI)
    with pytest.raises(measure.MeasurementError):
        measure.window_margins([1e-9], starts, starts - UI)


def test_window_margins_worst_in_either_order():
    starts = np.array([10e-9, 12.5e-9])
    ends = starts + UI
    early = [10e-9 - 0.3 * UI, 12.5e-9 - 0.5 * UI]
    late = [10e-9 - 0.5 * UI, 12.5e-9 - 0.3 * UI]
    assert measure.window_margins(early, starts, ends)[0] / UI == pytest.approx(0.3)
    assert measure.window_margins(late, starts, ends)[0] / UI == pytest.approx(0.3)


@pytest.mark.parametrize("corrupted, best", [(132 + 50, 5), (5 + 50, 132)], ids=["first best", "second best"])
def test_compare_bits_takes_the_better_of_two_latencies_in_either_order(corrupted, best):
    print(f"one planted error at latencies 5 and 132, a second one at bit {corrupted} of the sent stream")
    sent = np.tile(prbs7(127), 3)
    received = sent[5:5 + 127].copy()
    received[10] ^= 1
    sent[corrupted] ^= 1
    assert measure.compare_bits(sent, received) == (1, 127, best)


@pytest.mark.parametrize("position", ["first", "last"])
def test_eye_height_takes_the_lowest_one_wherever_it_sits(position):
    print(f"a one held 0.1 V low for a whole bit, the {position} one of the run")
    bits = prbs7(127)
    ones = np.nonzero(bits[1:-1] == 1)[0] + 1
    low = ones[0] if position == "first" else ones[-1]
    t, v = nrz(bits)
    inside = (t >= 1e-9 + low * UI) & (t < 1e-9 + (low + 1) * UI)
    v[inside] -= 0.1
    found = measure.eye(t, v, bits, UI, 1e-9, 0.225, steps=200)
    assert found["height"] == pytest.approx(0.35, abs=0.005)


BITS = prbs7(127)
WAVE = nrz(BITS)
GARBLED = {
    "crossing level nan": lambda: measure.crossings(*WAVE, np.nan),
    "locate window backwards": lambda: measure.locate(*WAVE, BITS, UI, 1e-9, 0.5e-9),
    "locate zero ui": lambda: measure.locate(*WAVE, BITS, 0.0, 0.5e-9, 1e-9),
    "locate window nan": lambda: measure.locate(*WAVE, BITS, UI, np.nan, 1e-9),
    "eye threshold nan": lambda: measure.eye(*WAVE, BITS, UI, 1e-9, np.nan),
    "eye negative ui": lambda: measure.eye(*WAVE, BITS, -UI, 1e-9, 0.225),
    "phase error nan instant": lambda: measure.phase_error(np.nan, 0.5 * UI, UI),
    "phase error zero ui": lambda: measure.phase_error(0.7 * UI, 0.5 * UI, 0.0),
    "energy nan bit rate": lambda: measure.energy_per_bit(1e-3, np.nan),
    "energy infinite power": lambda: measure.energy_per_bit(np.inf, 1.6e9),
    "jitter zero ui": lambda: measure.jitter_pp([1e-9, 2e-9], 0.0),
    "jitter nan edge": lambda: measure.jitter_pp([1e-9, np.nan], UI),
    "bit range nan end": lambda: measure.bit_range(1e-9, 2e-9, np.nan, UI),
    "bit range zero ui": lambda: measure.bit_range(1e-9, 2e-9, 9e-9, 0.0),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_arguments_fail(case):
    print(f"refused: {case}")
    with pytest.raises(measure.MeasurementError):
        GARBLED[case]()


def test_window_margins_refuse_garbled_or_one_sided_transitions():
    print("a nan transition, a nan window, and a signal that changed only before every window are refused")
    starts = np.array([10e-9, 12.5e-9])
    ends = starts + UI
    with pytest.raises(measure.MeasurementError, match="nan"):
        measure.window_margins([9e-9, np.nan], starts, ends)
    with pytest.raises(measure.MeasurementError, match="windows"):
        measure.window_margins([9e-9], [10e-9, np.nan], [11e-9, 13e-9])
    with pytest.raises(measure.MeasurementError, match="one side"):
        measure.window_margins([9e-9, 9.5e-9], starts, ends)
    with pytest.raises(measure.MeasurementError, match="one side"):
        measure.window_margins([20e-9], starts, ends)
