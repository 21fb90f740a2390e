# Lane bench choices and read-out
import numpy as np
import pytest

from benches import lane, signoff_bench

UI = lane.UI
UI_PS = lane.UI * 1e12


def test_stand_in_picks_the_smallest_worst_error():
    print("stand-in: the code whose worst sampler lies nearest the centre wins, in either order")
    centred = [0.5 * UI_PS] * 4                                 # every decision at the eye centre
    skewed = [0.5 * UI_PS + 0.2 * UI_PS, *centred[1:]]          # one sampler 0.2 UI late
    for table in ({(0, 10): skewed, (1, 20): centred}, {(1, 20): centred, (0, 10): skewed}):
        best, error = signoff_bench.stand_in(table)
        assert best == (1, 20)
        assert error == pytest.approx(0.0, abs=1e-9)


def test_stand_in_judges_the_worst_sampler_not_the_mean():
    print("stand-in: a code with a small mean but one far sampler loses to an even one")
    even = [0.5 * UI_PS + 0.1 * UI_PS] * 4                      # all 0.1 UI late, worst 0.1
    uneven = [0.5 * UI_PS + 0.3 * UI_PS] + [0.5 * UI_PS] * 3    # mean 0.075 but worst 0.3
    for table in ({(0, 1): uneven, (0, 2): even}, {(0, 2): even, (0, 1): uneven}):
        best, error = signoff_bench.stand_in(table)
        assert best == (0, 2)
        assert error == pytest.approx(0.1, abs=1e-9)


def test_stand_in_takes_instants_modulo_one_ui():
    print("stand-in: a decision one whole UI later is as good, and 0.5 UI off is as bad as it gets")
    best, error = signoff_bench.stand_in({(0, 1): [1.5 * UI_PS] * 4, (0, 2): [1.0 * UI_PS] * 4})
    assert best == (0, 1)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert signoff_bench.stand_in({(0, 2): [1.0 * UI_PS] * 4})[1] == pytest.approx(0.5)


def test_stand_in_needs_codes():
    with pytest.raises(lane.LaneError):
        signoff_bench.stand_in({})


def test_anchor_codes_sit_either_side_of_the_centre():
    print("anchors: the usable codes nearest x = -0.4 and +0.4, in either order of the list")
    x = {code: (30 - code) / 20 for code in range(10, 51)}
    usable = list(range(16, 46, 2))
    assert signoff_bench.anchor_codes(usable, x) == [22, 38]
    assert signoff_bench.anchor_codes(list(reversed(usable)), x) == [22, 38]


def test_anchor_codes_need_two_codes():
    with pytest.raises(lane.LaneError):
        signoff_bench.anchor_codes([30], {30: 0.0})
    with pytest.raises(lane.LaneError):
        signoff_bench.anchor_codes([], {})


def test_placed_codes_keep_the_locked_codes_inside_x_limit():
    print("placing: lock edges from a strided curve, usable codes only where |x| < 0.8")
    f_free = 370e6 + 1e6 * np.arange(64)
    curve = {code: ([0.0] * 8 if 12 <= code <= 48 else None) for code in range(0, 64, 2)}
    edges, x, usable = signoff_bench.placed_codes(curve, f_free)
    assert edges["low_code"] == pytest.approx(12) and edges["high_code"] == pytest.approx(48)
    assert x[12] == pytest.approx(1.0) and x[48] == pytest.approx(-1.0)
    assert usable == [code for code in range(16, 46, 2)]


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




def test_lane_bench_runs_the_code_nearest_the_centre(monkeypatch, tmp_path):
    print("lane bench: with the simulations stubbed, the stand-in's rot and code reach the lane run")
    f_free = 370e6 + 1e6 * np.arange(64)
    ring = signoff_bench.ring
    clock_path = signoff_bench.clock_path
    monkeypatch.setattr(ring, "chosen", lambda runner, temp, stride=1, on_band=None:
                        ({band: 400e6 for band in range(8)}, 2, f_free, 30.0))
    monkeypatch.setattr(clock_path, "pad_waveform", lambda corner, folder, temp=None: "pads")
    monkeypatch.setattr(clock_path, "clock_to_aperture_ps", lambda corner, folder, temp=None: 35.0)

    # taps move 10 ps a code, so code 34 puts sampler 0 at 0.5 UI + 5 UI with rot 0
    def taps(code):
        return [10.0 * code + 0.5 * UI_PS * tap for tap in range(8)]

    def curve(corner, band, codes, folder, jobs=2, temp=None, centre=None, pool=None, waveform=None):
        assert waveform == "pads"
        return {code: (taps(code) if 10 <= code <= 50 else None) for code in codes}

    def cut(corner, band, anchors, folder, jobs=2, temp=None, pool=None):
        return {code: dict(taps=taps(code), clocks={rot: [taps(code)[2 * index + rot] + 2812.5 - 35.0 - 340.0
                                                        for index in range(4)] for rot in (0, 1)})
                for code in anchors}

    ran = {}

    def run(corner, folder, codes, load, aperture, plan=None, progress=print):
        ran.update(codes=codes, aperture=aperture)
        return dict(bit_errors=0, eye_height_mv=380.0, eye_width_ui=0.95, victim_first_bit_ns=5.0,
                    aggressor_first_bit_ns=5.0)

    monkeypatch.setattr(clock_path, "ring_curve", curve)
    monkeypatch.setattr(clock_path, "cut", cut)
    monkeypatch.setattr(signoff_bench.lane, "run", run)
    blocks = signoff_bench.blocks
    monkeypatch.setattr(blocks, "measure", lambda corner, folder, jobs, clock=True, offset_seeds=8: "eye blocks")
    monkeypatch.setattr(blocks, "aggressor_delay", lambda found, victim, aggressor: 0.0)
    monkeypatch.setattr(blocks, "comparison", lambda found, transistor, delay:
                        dict(model_height_mv=400.0, model_width_ui=0.9))
    figures = signoff_bench.lane_bench("tt", tmp_path, 2)
    assert (ran["codes"].band, ran["codes"].detune, ran["codes"].rot) == (2, 34, 0)
    assert ran["aperture"] == pytest.approx(35e-12)
    assert figures["expected_sampling_error_ui"] == pytest.approx(0.0, abs=1e-9)
