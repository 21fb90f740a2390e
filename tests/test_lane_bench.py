# Tests of the lane bench's own measurements: the stand-in's code choice, the carried clock delays and
# the deserialiser read-out
import numpy as np
import pytest

from benches import lane, signoff_bench

UI = lane.UI


def test_stand_in_picks_the_smallest_worst_error():
    print("stand-in: the code whose worst sampler lies nearest the centre wins, in either order")
    aperture = 50e-12
    centred = [0.5 * UI - aperture] * 4                        # every aperture at the eye centre
    skewed = [0.5 * UI - aperture + 0.2 * UI, *centred[1:]]    # one sampler 0.2 UI late
    for table in ({(0, 10): skewed, (1, 20): centred}, {(1, 20): centred, (0, 10): skewed}):
        best, error = signoff_bench.stand_in(table, aperture)
        assert best == (1, 20)
        assert error == pytest.approx(0.0, abs=1e-9)


def test_stand_in_judges_the_worst_sampler_not_the_mean():
    print("stand-in: a code with a small mean but one far sampler loses to an even one")
    aperture = 0.0
    even = [0.5 * UI + 0.1 * UI] * 4                           # all 0.1 UI late, worst 0.1
    uneven = [0.5 * UI + 0.3 * UI] + [0.5 * UI] * 3            # mean 0.075 but worst 0.3
    for table in ({(0, 1): uneven, (0, 2): even}, {(0, 2): even, (0, 1): uneven}):
        best, error = signoff_bench.stand_in(table, aperture)
        assert best == (0, 2)
        assert error == pytest.approx(0.1, abs=1e-9)


def test_stand_in_adds_the_aperture_with_its_sign():
    print("stand-in: the aperture delay moves the sampling instant later, not earlier")
    aperture = 0.2 * UI
    late = [0.5 * UI + 0.2 * UI] * 4       # with the aperture added, 0.4 UI late
    early = [0.5 * UI - 0.2 * UI] * 4      # with the aperture added, exactly centred
    best, error = signoff_bench.stand_in({(0, 1): late, (0, 2): early}, aperture)
    assert best == (0, 2)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_stand_in_needs_codes():
    with pytest.raises(lane.LaneError):
        signoff_bench.stand_in({}, 0.0)


def test_clock_delays_follow_the_ring_taps():
    print("carried delays: a code whose taps lie 0.1 UI later gets 0.1 UI more delay on the taps it uses")
    base = [0.5 * tap for tap in range(8)]
    later = [phase + 0.1 for phase in base]
    curve = dict(usable=[dict(code=31, phases_ui=later)], locked={30: base, 31: later})
    measured = {rot: {30: [100e-12 * (k + 1) + rot * 1e-12 for k in range(4)]} for rot in (0, 1)}
    delays = signoff_bench.clock_delays(curve, measured)
    assert (0, 30) not in delays
    assert delays[(0, 31)] == pytest.approx([delay + 0.1 * UI for delay in measured[0][30]])
    assert delays[(1, 31)] == pytest.approx([delay + 0.1 * UI for delay in measured[1][30]])


def test_clock_delays_use_the_nearest_measured_code():
    print("carried delays: each code starts from the measured code nearest to it")
    taps = {code: [0.5 * tap + 0.01 * code for tap in range(8)] for code in (10, 11, 19, 20)}
    curve = dict(usable=[dict(code=code, phases_ui=taps[code]) for code in taps], locked=taps)
    measured = {rot: {10: [1e-10] * 4, 20: [2e-10] * 4} for rot in (0, 1)}
    delays = signoff_bench.clock_delays(curve, measured)
    assert delays[(0, 11)][0] == pytest.approx(1e-10 + 0.01 * UI)
    assert delays[(0, 19)][0] == pytest.approx(2e-10 - 0.01 * UI)


def words_waveform(words, level=1.2, period=5e-9, step=10e-12):
    """rxck200 rising at period/2 + k period, rxd pins changing half a period before each edge."""
    t = np.arange(0, (len(words) + 1) * period, step)
    columns = {"time": t, "v(rxck200)": level * (((t // (period / 2)) % 2) == 1)}
    for pin in range(8):
        index = np.clip((t // period).astype(int), 0, len(words) - 1)
        columns[f"v(rxd{pin})"] = level * np.array([words[k][pin] for k in index], dtype=float)
    return columns


def test_received_bits_read_each_word_at_the_rising_edge():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1], [1, 1, 1, 1, 0, 0, 0, 0]]
    bits = lane.received_bits(words_waveform(words), 0.0, 0.6)
    assert list(bits[:24]) == [bit for word in words for bit in word]


def test_received_bits_fail_without_a_clock():
    columns = words_waveform([[0] * 8] * 3)
    columns["v(rxck200)"] = np.zeros_like(columns["time"])
    with pytest.raises(lane.LaneError):
        lane.received_bits(columns, 0.0, 0.6)


def test_read_columns_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text("time v(din)\n0 0.1\n1e-12 0.2 0.3\n")
    with pytest.raises(lane.LaneError):
        lane.read_columns(path)
    with pytest.raises(lane.LaneError):
        lane.read_columns(tmp_path / "missing.txt")


def test_clock_delays_need_a_usable_measured_code():
    curve = dict(usable=[dict(code=30, phases_ui=[0.5 * tap for tap in range(8)])],
                 locked={30: [0.5 * tap for tap in range(8)]})
    with pytest.raises(lane.LaneError):
        signoff_bench.clock_delays(curve, {rot: {50: [1e-10] * 4} for rot in (0, 1)})
