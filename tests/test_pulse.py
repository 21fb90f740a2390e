# Pulse response checks
import numpy as np
import pytest

from model import channel, pulse
from model.pulse import PulseError

UI = pulse.UI
STEP, FREQUENCIES = pulse.grid()


def series_resistor(ohms, count):
    """Admittance of a two-port series resistor at every frequency, standing in for the channel."""
    y = np.array([[1, -1], [-1, 1]]) / ohms
    return np.broadcast_to(y, (count, 2, 2))


def test_single_pole_transfer_matches_its_closed_form():
    print("driver, series resistor, pad capacitor and termination against their single pole")
    source, series, termination, capacitance = 50.0, 30.0, 50.0, 1e-12
    jw = 2j * np.pi * FREQUENCIES
    solved = pulse.terminal_voltages(series_resistor(series, FREQUENCIES.size),
                                     [(0, 1 / source, 1 / source)], [(1, 1 / termination + jw * capacitance)])
    far = solved[:, 1, 0]
    gain = termination / (source + series + termination)
    tau = capacitance * termination * (source + series) / (source + series + termination)
    assert np.allclose(far, gain * pulse.single_pole(FREQUENCIES, tau), rtol=1e-9, atol=1e-12)


def test_single_pole_pulse_matches_its_closed_form():
    print("one UI pulse through a single pole against 1 - exp(-t/tau) and its decay")
    tau = 100e-12
    wave = pulse.waveform(FREQUENCIES, pulse.single_pole(FREQUENCIES, tau) * pulse.pulse_spectrum(FREQUENCIES, 0.0), STEP)
    t = np.arange(wave.size) * STEP
    rise = 1 - np.exp(-t / tau)
    fall = (1 - np.exp(-UI / tau)) * np.exp(-(t - UI) / tau)
    expected = np.where(t < UI, rise, fall)
    inside = (t > 3 * STEP) & (np.abs(t - UI) > 3 * STEP) & (t < 20 * UI)
    assert np.max(np.abs(wave[inside] - expected[inside])) < 0.01


def test_pulse_area_and_ramp_timing():
    print("a ramped pulse through a flat channel keeps its area and its 50% points")
    ramp = 100e-12
    wave = pulse.waveform(FREQUENCIES, pulse.pulse_spectrum(FREQUENCIES, ramp), STEP)
    assert wave.sum() * STEP == pytest.approx(UI, rel=1e-6)
    t = np.arange(wave.size) * STEP
    above = t[wave > 0.5]
    assert above[0] == pytest.approx(ramp / 2, abs=2 * STEP)
    assert above[-1] == pytest.approx(UI + ramp / 2, abs=2 * STEP)


def test_driver_from_bench_levels_and_edge():
    print("Thevenin driver from the sst_driver bench figures")
    found = pulse.driver_from_bench(high_v=0.75, load_ohm=80, pullup_ohm=50, pulldown_ohm=50, edge_20_80_s=30e-12,
                                    pad_cap_f=0.0)
    assert found.high_v == pytest.approx(0.75 * 130 / 80)
    assert found.resistance_ohm == pytest.approx(50)
    assert found.ramp_s == pytest.approx(50e-12)

    # 250 fF against 50 ohm of driver and 50 ohm of line is a 6.25 ps pole, taken out of the edge in quadrature
    loaded = pulse.driver_from_bench(0.75, 80, 50, 50, 30e-12, 250e-15)
    own = np.sqrt(30e-12 ** 2 - (np.log(4) * 6.25e-12) ** 2)
    assert loaded.ramp_s == pytest.approx(own / 0.6, rel=1e-6)


def test_link_reaches_its_dc_level_and_crosstalk_is_small():
    print("victim DC level over the line's 30 ohm, and crosstalk with no DC")
    link = pulse.Link(driver=pulse.Source(1.2, 50, 50e-12), aggressor=pulse.Source(1.2, 50, 60e-12), pad_cap_f=250e-15)
    _, victim, crosstalk = pulse.responses(link)
    level = victim.sum() / pulse.SAMPLES_PER_UI
    assert level == pytest.approx(1.2 * 50 / (50 + channel.R_DC_PER_MM * 20 + 50), rel=0.01)
    assert abs(crosstalk[0].sum()) / pulse.SAMPLES_PER_UI < 1e-3
    assert 0.01 < np.abs(crosstalk[0]).max() < 0.2 * victim.max()


def test_planted_delay_moves_the_clock_crossing_later():
    print("over 1 mm of line a slower ramp moves the clock crossing later by half the added ramp")
    aggressor = pulse.Source(1.2, 50, 60e-12)
    fast = pulse.Link(pulse.Source(1.2, 50, 40e-12), aggressor, 0.0, length_mm=1)
    slow = pulse.Link(pulse.Source(1.2, 50, 120e-12), aggressor, 0.0, length_mm=1)
    assert pulse.clock_crossing(fast) == pytest.approx(20e-12 + channel.DELAY_PER_MM, abs=3e-12)
    moved = pulse.clock_crossing(slow) - pulse.clock_crossing(fast)
    assert moved == pytest.approx(40e-12, abs=3e-12)


def test_clock_crossing_follows_the_line_delay():
    print("the clock crossing sits one line delay after the source ramp's middle")
    link = pulse.Link(pulse.Source(1.2, 50, 50e-12), pulse.Source(1.2, 50, 60e-12), 0.0)
    expected = 25e-12 + channel.DELAY_PER_MM * 20
    assert pulse.clock_crossing(link) == pytest.approx(expected, abs=25e-12)


@pytest.mark.parametrize("values", [dict(high_v=-1, resistance_ohm=50, ramp_s=1e-11),
                                    dict(high_v=1, resistance_ohm=0, ramp_s=1e-11),
                                    dict(high_v=1, resistance_ohm=50, ramp_s=float("nan")),
                                    dict(high_v=1, resistance_ohm=50, ramp_s=1e-9)])
def test_bad_source_is_refused(values):
    print(f"source {values} is refused")
    with pytest.raises(PulseError):
        pulse.Source(**values)


def test_bad_link_is_refused():
    print("negative pad capacitance and zero length are refused")
    source = pulse.Source(1.2, 50, 50e-12)
    with pytest.raises(PulseError):
        pulse.Link(source, source, -1e-15)
    with pytest.raises(channel.ChannelError):
        pulse.Link(source, source, 0.0, length_mm=0)


def test_aperture_window_averages_over_its_width():
    print("an 8-sample aperture spreads a unit sample over 8 samples of 1/8, about where it stood, and wraps")
    step = UI / pulse.SAMPLES_PER_UI
    spike = np.zeros(512)
    spike[100] = 1.0
    seen = pulse.aperture_window(spike, 8 * step, step)
    assert seen.sum() == pytest.approx(1.0)
    assert np.count_nonzero(seen > 1e-12) == 8 and seen.max() == pytest.approx(1 / 8)
    assert np.average(np.arange(512), weights=seen) == pytest.approx(100.0, abs=0.5)
    edge = np.zeros(512)
    edge[0] = 1.0
    wrapped = pulse.aperture_window(edge, 8 * step, step)
    assert wrapped[-3:].sum() + wrapped[:5].sum() == pytest.approx(1.0)
    assert np.array_equal(pulse.aperture_window(spike, 0.4 * step, step), spike)


@pytest.mark.parametrize("aperture", [float("nan"), -10e-12])
def test_aperture_window_refuses_a_garbled_aperture(aperture):
    with pytest.raises(PulseError):
        pulse.aperture_window(np.zeros(64), aperture, UI / pulse.SAMPLES_PER_UI)


def test_fold_sums_whole_periods_and_refuses_a_part():
    print("a pulse of three periods folds to the sum of its periods")
    assert pulse.fold(np.arange(12.0), 4) == pytest.approx([12.0, 15.0, 18.0, 21.0])
    with pytest.raises(PulseError):
        pulse.fold(np.arange(10.0), 4)


def test_clock_crossing_needs_whole_clock_periods():
    link = pulse.Link(pulse.Source(1.2, 50, 50e-12), pulse.Source(1.2, 50, 60e-12), 0.0)
    with pytest.raises(PulseError, match="whole clock periods"):
        pulse.clock_crossing(link, window_ui=62)
