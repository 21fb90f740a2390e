# Lane bench choices and read-out
import concurrent.futures
import re
import types

import numpy as np
import pytest

from benches import clock_measure, lane, signoff_bench
from model.prbs import prbs7

UI = lane.UI
UI_PS = lane.UI * 1e12


CENTRED = [0.5 * UI_PS] * 4                                   # every decision at the eye centre
SKEWED = [0.7 * UI_PS, *CENTRED[1:]]                            # one sampler 0.2 UI late
EVEN = [0.6 * UI_PS] * 4                                        # all 0.1 UI late, worst 0.1
UNEVEN = [0.8 * UI_PS] + [0.5 * UI_PS] * 3                      # mean 0.075 but worst 0.3


@pytest.mark.parametrize("loser, winner, error", [(SKEWED, CENTRED, 0.0), (UNEVEN, EVEN, 0.1)],
                         ids=["centred", "worst not mean"])
@pytest.mark.parametrize("loser_key, winner_key", [((0, 10), (1, 20)), ((1, 20), (0, 10))],
                         ids=["winner last", "winner first"])
def test_stand_in_picks_the_smallest_worst_error(loser, winner, error, loser_key, winner_key):
    print(f"stand-in: {winner_key} beats {loser_key} on its worst sampler")
    best, found = signoff_bench.stand_in({loser_key: loser, winner_key: winner})
    assert best == winner_key
    assert found == pytest.approx(error, abs=1e-9)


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
    assert clock_measure.anchor_codes(usable, x) == [22, 38]
    assert clock_measure.anchor_codes(list(reversed(usable)), x) == [22, 38]


def test_anchor_codes_need_two_codes():
    with pytest.raises(lane.LaneError):
        clock_measure.anchor_codes([30], {30: 0.0})
    with pytest.raises(lane.LaneError):
        clock_measure.anchor_codes([], {})


def test_placed_codes_keep_the_locked_codes_inside_x_limit():
    print("placing: lock edges from a strided curve, usable codes only where |x| < 0.8")
    f_free = 370e6 + 1e6 * np.arange(64)
    curve = {code: ([0.0] * 8 if 12 <= code <= 48 else None) for code in range(0, 64, 2)}
    edges, x, usable = clock_measure.placed_codes(curve, f_free)
    assert edges["low_code"] == pytest.approx(12) and edges["high_code"] == pytest.approx(48)
    assert x[12] == pytest.approx(1.0) and x[48] == pytest.approx(-1.0)
    assert usable == [code for code in range(16, 46, 2)]


def small_deck_curve(centre, half, locked_codes, gain_ps=200.0, offset_ps=2400.0):
    """Taps of a ring whose locked phase follows asin(x), x = (centre - code) / half, wrapping at the ring
    period, and None at the measured codes that do not lock."""
    curve = {}
    for code in range(0, 64, 2):
        if code in locked_codes:
            phase = offset_ps + gain_ps * np.arcsin((centre - code) / half)
            curve[code] = [(phase + 312.5 * tap) % 2500.0 for tap in range(8)]
        else:
            curve[code] = None
    return curve


def test_placed_codes_take_both_edges_from_the_small_deck():
    print("placing: both edges seen on the small deck stay there, wherever the ring bench free-runs at 400 MHz")
    f_free = 390e6 + 1e6 * np.arange(64)      # the ring bench's 400 MHz code is 10
    curve = {code: ([0.0] * 8 if 30 <= code <= 50 else None) for code in range(0, 64, 2)}
    edges, x, usable = clock_measure.placed_codes(curve, f_free)
    assert (edges["low_code"], edges["high_code"]) == (30.0, 50.0)
    assert edges["centre_code"] == pytest.approx(40.0) and not edges["mirrored"]
    assert x[30] == pytest.approx(1.0) and x[40] == pytest.approx(0.0) and x[50] == pytest.approx(-1.0)
    assert usable == list(range(34, 48, 2))


# Code 26 of the second curve sits at |x| = 0.8 and is kept, because the placed centre lies a little below 50.
@pytest.mark.parametrize("hidden, f_start, centre, half, locked, usable_codes", [
    ("low", 380e6, 10.0, 34.0, range(0, 45), range(0, 38, 2)),
    ("high", 370e6, 50.0, 30.0, range(20, 64), range(26, 64, 2)),
])
def test_placed_codes_mirror_a_hidden_edge_about_the_small_deck_centre(hidden, f_start, centre, half, locked,
                                                                       usable_codes):
    print(f"placing: {hidden} edge beyond the codes, mirrored about the small deck's centre at code {centre:g}, "
          f"not the 400 MHz code {400 - f_start / 1e6:g}")
    f_free = f_start + 1e6 * np.arange(64)
    edges, x, usable = clock_measure.placed_codes(small_deck_curve(centre, half, locked), f_free)
    seen = "high" if hidden == "low" else "low"
    assert edges[f"{hidden}_hidden"] and not edges[f"{seen}_hidden"]
    assert edges["centre_code"] == pytest.approx(centre, abs=0.3)
    assert edges["low_code"] == pytest.approx(centre - half, abs=0 if seen == "low" else 0.6)
    assert edges["high_code"] == pytest.approx(centre + half, abs=0 if seen == "high" else 0.6)
    assert edges["f_high"] - edges["f_low"] == pytest.approx(2 * half * 1e6, abs=1.2e6)
    assert x[int(centre)] == pytest.approx(0.0, abs=0.01)
    assert x[int(edges[f"{seen}_code"])] == pytest.approx(1.0 if seen == "low" else -1.0)
    assert usable == list(usable_codes)


def test_placed_codes_refuse_a_curve_without_edges():
    print("placing: no locked code, or both edges beyond the codes, is an error")
    f_free = 370e6 + 1e6 * np.arange(64)
    with pytest.raises(signoff_bench.ring.MeasurementError):
        clock_measure.placed_codes({code: None for code in range(0, 64, 2)}, f_free)
    with pytest.raises(signoff_bench.ring.MeasurementError):
        clock_measure.placed_codes({code: [0.0] * 8 for code in range(0, 64, 2)}, f_free)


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


@pytest.mark.parametrize("name", ["v(rxd3)", "v(rxck200)"])
def test_received_bits_fail_without_a_saved_node(name):
    print(f"a lane run that saved no {name} is refused by name")
    columns = words_waveform([[0] * 8] * 3)
    del columns[name]
    with pytest.raises(lane.LaneError, match=re.escape(name)):
        lane.received_bits(columns, 0.0, 0.6)


def test_read_columns_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text("time v(din)\n0 0.1\n1e-12 0.2 0.3\n")
    with pytest.raises(lane.LaneError):
        lane.read_columns(path)
    with pytest.raises(lane.LaneError):
        lane.read_columns(tmp_path / "missing.txt")


def test_read_columns_keeps_the_last_of_equal_printed_times(tmp_path):
    print("waveform file: a time printed three times keeps its last sample, a falling time fails")
    times = np.arange(120) * 1e-12
    values = np.arange(120, dtype=float)
    rows = [(t, v) for t, v in zip(times, values)]
    rows[50:50] = [(times[50], -1.0), (times[50], -2.0)]
    path = tmp_path / "curve.txt"
    path.write_text("time v(p0)\n" + "".join(f"{t:.7e} {v:.7e}\n" for t, v in rows))
    found = lane.read_columns(path)
    assert found["time"].size == 120 and np.all(np.diff(found["time"]) > 0)
    assert found["v(p0)"][49] == 49.0 and found["v(p0)"][50] == 50.0
    rows[60], rows[61] = rows[61], rows[60]
    path.write_text("time v(p0)\n" + "".join(f"{t:.7e} {v:.7e}\n" for t, v in rows))
    with pytest.raises(lane.LaneError):
        lane.read_columns(path)


def test_match_latency_finds_a_known_latency():
    print("bit match: 128 bits taken 37 bits into 448 of PRBS7 are found there, with the runner-up near half wrong")
    sent = prbs7(448)
    received = sent[37:37 + 128]
    offsets = lane.latency_offsets(50.25, sent.size, received.size)
    assert offsets[0] == 0 and offsets[-1] == 50
    offset, errors, runner_up = lane.match_latency(sent, received, offsets)
    assert (offset, errors) == (37, 0)
    assert 50.25 - offset == pytest.approx(13.25)
    assert 48 <= runner_up <= 80


def test_latency_offsets_hold_one_prbs7_period():
    print("bit match: candidates have latencies above zero and up to 127 bits, never beyond the sent bits")
    offsets = lane.latency_offsets(300.0, 448, 128)
    assert (offsets[0], offsets[-1], offsets.size) == (173, 299, 127)
    assert lane.latency_offsets(400.5, 448, 128)[-1] == 320
    assert lane.latency_offsets(0.5, 448, 128).size == 1


@pytest.mark.parametrize("launched", [float("nan"), float("inf")])
def test_latency_offsets_refuse_an_unknown_launch(launched):
    print(f"bit match: a read-out {launched} bit periods after the first bit gives no candidates")
    with pytest.raises(lane.LaneError, match="no candidates"):
        lane.latency_offsets(launched, 448, 128)


def test_match_latency_fails_when_another_latency_also_matches():
    print("bit match: constant, period-2 and twice-matching PRBS7 streams are refused")
    received = np.zeros(128, dtype=int)
    with pytest.raises(lane.LaneError, match="not unique"):
        lane.match_latency(np.zeros(300, dtype=int), received, np.arange(0, 100))
    alternating = np.arange(300) % 2
    with pytest.raises(lane.LaneError, match="not unique"):
        lane.match_latency(alternating, alternating[4:132], np.arange(0, 100))
    sent = prbs7(448)
    with pytest.raises(lane.LaneError, match="not unique"):
        lane.match_latency(sent, sent[10:138], np.arange(0, 300))


def test_match_latency_fails_on_a_wrong_bit():
    sent = prbs7(448)
    received = sent[37:37 + 128].copy()
    received[60] ^= 1
    with pytest.raises(lane.LaneError, match="1 of 128 bits wrong"):
        lane.match_latency(sent, received, np.arange(0, 51))


@pytest.mark.parametrize("damage", ["short", "garbled", "empty", "no runner-up", "past the end"])
def test_match_latency_fails_on_missing_or_garbled_bits(damage):
    sent = prbs7(448)
    received = sent[37:37 + 128].copy()
    offsets = np.arange(0, 51)
    if damage == "short":
        received = received[:100]
    elif damage == "garbled":
        received[5] = 2
    elif damage == "empty":
        received = np.array([], dtype=int)
    elif damage == "no runner-up":
        offsets = np.array([37])
    else:
        offsets = np.arange(300, 330)
    with pytest.raises(lane.LaneError):
        lane.match_latency(sent, received, offsets)


def energy_columns(flip=False):
    """Constant supply currents and four phase sources of 0 and 1.2 V square waves into 1 kohm."""
    t = np.arange(0, 10e-9 + 0.5e-12, 1e-12)
    columns = {"time": t}
    for name, current in (("tx", 5e-3), ("rx", 1e-3), ("ring", 1e-3), ("clock", 16e-3)):
        columns[f"i(v{name})"] = np.full_like(t, -current)
    for index, name in enumerate(lane.PHASES):
        voltage = 1.2 * (((t + index * 0.625e-9) // 1.25e-9) % 2 == 0)
        columns[f"v(src_{name})"] = voltage
        columns[f"i(vsrc_{name})"] = (voltage if flip else -voltage) / 1000
    return columns


def test_energy_counts_the_phase_sources_as_a_group():
    print("energy: 7.2 mW of supplies with 1/16 of 19.2 mW and four 0.72 mW phase sources give 7.8 pJ/bit")
    figures = lane.energy_groups(energy_columns(), 0.0, 10e-9, 1.2)
    assert figures["energy_tx_pj_per_bit"] == pytest.approx(3.75, rel=1e-3)
    assert figures["energy_clock_pj_per_bit"] == pytest.approx(0.75, rel=1e-3)
    assert figures["energy_phases_pj_per_bit"] == pytest.approx(1.8, rel=1e-3)
    assert figures["energy_pj_per_bit"] == pytest.approx(7.8, rel=1e-3)


def test_energy_of_a_sinking_source_is_negative():
    print("energy: a phase source whose current flows the other way returns power")
    figures = lane.energy_groups(energy_columns(flip=True), 0.0, 10e-9, 1.2)
    assert figures["energy_phases_pj_per_bit"] == pytest.approx(-1.8, rel=1e-3)
    assert figures["energy_pj_per_bit"] == pytest.approx(6.0 - 1.8, rel=1e-3)


def test_source_power_is_minus_v_times_i():
    t = np.linspace(0, 1e-9, 101)
    assert lane.source_power(t, np.full_like(t, 1.2), np.full_like(t, -2e-3), 0, 1e-9) == pytest.approx(2.4e-3)
    with pytest.raises(lane.LaneError):
        lane.source_power(t, np.full_like(t, 1.2), np.full(50, -2e-3), 0, 1e-9)


def test_energy_fails_without_a_saved_source():
    columns = energy_columns()
    del columns["i(vsrc_ph180)"]
    with pytest.raises(lane.LaneError, match="ph180"):
        lane.energy_groups(columns, 0.0, 10e-9, 1.2)


def stub_lane_bench(monkeypatch, tmp_path, lane0):
    """The lane bench with every simulation stubbed: the small deck locks codes 10 to 50 of band 2, and the
    training leaves lane 0 as given. Returns what reached the lane run and the blocks' record."""
    f_free = 370e6 + 1e6 * np.arange(64)
    ring = signoff_bench.ring
    clock_path = signoff_bench.clock_path
    monkeypatch.setattr(clock_measure, "chosen_band", lambda runner, temp:
                        ({band: 400e6 for band in range(8)}, 2, f_free, 30.0))
    monkeypatch.setattr(clock_path, "pad_waveform", lambda corner, folder, temp=None: "pads")
    monkeypatch.setattr(clock_path, "clock_to_aperture_ps",
                        lambda corner, folder, temp=None: pytest.fail("the sampler bench ran a second time"))

    # taps move 10 ps a code, so code 34 puts sampler 0 at 0.5 UI + 5 UI with rot 0
    def taps(code):
        return [10.0 * code + 0.5 * UI_PS * tap for tap in range(8)]

    def curve(corner, band, codes, folder, jobs=2, temp=None, centre=None, pool=None, waveform=None):
        assert waveform == "pads"
        return {code: (taps(code) if 10 <= code <= 50 else None) for code in codes}

    def cut(corner, band, anchors, folder, waveform, jobs=2, temp=None, pool=None):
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
    found = types.SimpleNamespace(corner="tt", sampler=dict(clk_to_aperture_ps=35.0), clock=None)
    sampler_run = concurrent.futures.Future()
    sampler_run.set_result(found.sampler)
    monkeypatch.setattr(blocks, "submit_benches", lambda pool, corner, folder, seconds: {"sampler": sampler_run})
    monkeypatch.setattr(blocks, "sampler_offsets", lambda corner, folder, jobs, seeds: None)

    def collect(corner, runs, seconds, offsets, clock_found, clock_error):
        assert clock_error is None
        found.clock_found, found.clock = clock_found, blocks.clock_card(clock_found)
        return found

    monkeypatch.setattr(blocks, "collect", collect)
    monkeypatch.setattr(blocks, "evaluate", lambda found, progress=print: (dict(centre_ps=0.5 * UI_PS), {}))
    monkeypatch.setattr(signoff_bench, "card_and_training", lambda found, figures, folder, label:
                        (tmp_path / "card.json", {}, trained(**lane0)))
    monkeypatch.setattr(blocks, "aggressor_delay", lambda found, victim, aggressor: 0.0)
    monkeypatch.setattr(blocks, "comparison", lambda found, transistor, delay:
                        dict(model_height_mv=400.0, model_width_ui=0.9))
    return ran, found


def test_lane_bench_runs_the_logic_codes(monkeypatch, tmp_path):
    print("lane bench: with the simulations stubbed, lane 0's codes from the training reach the lane run")
    ran, found = stub_lane_bench(monkeypatch, tmp_path, dict(band=2, detune=33, rot=0))
    figures = signoff_bench.lane_bench("tt", tmp_path, 2)
    assert (ran["codes"].band, ran["codes"].detune, ran["codes"].rot) == (2, 33, 0)
    assert ran["codes"].trim[3] == (1, 1, 1, 1, 1) and ran["codes"].source == "logic on the model"
    assert ran["aperture"] == pytest.approx(35e-12)
    assert found.clock["band"] == 2
    assert figures["expected_sampling_error_ui"] == pytest.approx(10.0 / UI_PS)
    assert (figures["stand_in_code"], figures["stand_in_rot"]) == (34, 0)
    assert figures["stand_in_error_ui"] == pytest.approx(0.0, abs=1e-9)
    assert figures["trim_s1"] == 0x13 and figures["training_word_clocks"] == 13000


@pytest.mark.parametrize("lane0, shown", [(dict(band=2, detune=52, rot=0), "detune 52"),
                                          (dict(band=2, detune=8, rot=1), "detune 8"),
                                          (dict(band=3, detune=30, rot=0), "band 3")])
def test_lane_bench_stops_when_lane_0_lies_outside_the_lock_edges(monkeypatch, tmp_path, lane0, shown):
    print(f"lane bench: lane 0 at {lane0} lies outside the measured lock edges 10 to 50 of band 2, so no transient")
    ran, found = stub_lane_bench(monkeypatch, tmp_path, lane0)
    with pytest.raises(lane.LaneError, match="outside the lock edges") as error:
        signoff_bench.lane_bench("tt", tmp_path, 2)
    assert shown in str(error.value) and "codes 10.0 to 50.0" in str(error.value) and "band 2" in str(error.value)
    assert ran == {}


def test_lane_bench_takes_the_lock_edges_themselves():
    print("lane bench guard: codes on either edge pass, one code beyond either fails")
    codes = lane.Codes(band=2, detune=10, rot=0)
    edges = dict(low_code=10.0, high_code=50.0)
    signoff_bench.inside_lock(codes, 2, edges)
    signoff_bench.inside_lock(lane.Codes(band=2, detune=50, rot=1), 2, edges)
    for detune in (9, 51):
        with pytest.raises(lane.LaneError):
            signoff_bench.inside_lock(lane.Codes(band=2, detune=detune, rot=0), 2, edges)


def trained(**lane0):
    entry = dict(lane=0, band=7, detune=33, rot=1, trims=[0x10, 0x13, 0x05, 0x1F], centre_error_ui=0.01)
    entry.update(lane0)
    return dict(lanes=[dict(entry, lane=1, detune=20), entry], training_word_clocks=13000, centre_error_ui=0.03)


def test_trim_pins_are_t0_first_with_t4_the_sign():
    print("trim codes: 0x10 is mid-scale, 0x13 is +3, 0x05 is -5, 0x1f is the top rail")
    assert signoff_bench.trim_pins(0x10) == (0, 0, 0, 0, 1)
    assert signoff_bench.trim_pins(0x13) == (1, 1, 0, 0, 1)
    assert signoff_bench.trim_pins(0x05) == (1, 0, 1, 0, 0)
    assert signoff_bench.trim_pins(0x1F) == (1, 1, 1, 1, 1)
    for bad in (32, -1, None, 3.0, True):
        with pytest.raises(lane.LaneError):
            signoff_bench.trim_pins(bad)


def test_logic_codes_take_lane_0_not_the_first_entry():
    print("lane 0's codes are used whatever order the lanes come in")
    codes, entry = signoff_bench.logic_codes(trained())
    assert (codes.band, codes.detune, codes.rot) == (7, 33, 1)
    assert codes.trim[1] == (1, 1, 0, 0, 1) and codes.trim[2] == (1, 0, 1, 0, 0)
    assert codes.source == "logic on the model" and entry["lane"] == 0
    assert lane.sampler_trims(codes)[3] == " ".join(["vdd_rx"] * 5)


@pytest.mark.parametrize("damage", [dict(detune=None), dict(rot=None), dict(trims=[0x10, None, 0x10, 0x10]),
                                    dict(trims=[0x10] * 3), dict(centre_error_ui=None)])
def test_logic_codes_refuse_an_untrained_lane_0(damage):
    print(f"lane 0 with {damage} is refused")
    with pytest.raises(lane.LaneError, match="lane 0"):
        signoff_bench.logic_codes(trained(**damage))
    with pytest.raises(lane.LaneError, match="no lane 0"):
        signoff_bench.logic_codes(dict(lanes=[]))


def test_one_trim_tuple_still_serves_all_samplers():
    codes = lane.Codes(band=7, detune=30, rot=0)
    assert lane.sampler_trims(codes) == ["0 0 0 0 vdd_rx"] * 4
    with pytest.raises(lane.LaneError):
        lane.sampler_trims(lane.Codes(band=7, detune=30, rot=0, trim=((0, 0, 0, 0, 1),) * 3))


def test_expected_error_interpolates_between_measured_codes():
    print("expected error: code 31 lies halfway between codes 30 and 32, 20 ps apart")
    centre = 300.0
    instants = {(0, 30): [centre - 10.0, centre + UI_PS, centre + 2 * UI_PS, centre + 3 * UI_PS],
                (0, 32): [centre + 10.0, centre + UI_PS + 20.0, centre + 2 * UI_PS, centre + 3 * UI_PS],
                (1, 31): [centre + 200.0] * 4}
    assert signoff_bench.expected_error(instants, 0, 31, centre) == pytest.approx(10.0 / UI_PS)
    assert signoff_bench.expected_error(instants, 0, 30, centre) == pytest.approx(10.0 / UI_PS)
    assert signoff_bench.expected_error(instants, 1, 31, centre) == pytest.approx(200.0 / UI_PS)
    assert signoff_bench.expected_error(instants, 0, 33, centre) is None
    assert signoff_bench.expected_error(instants, 1, 30, centre) is None


def test_expected_error_crosses_the_ui_boundary():
    print("expected error: instants either side of a UI boundary interpolate the short way")
    instants = {(0, 10): [UI_PS - 10.0] * 4, (0, 12): [UI_PS + 30.0] * 4}
    assert signoff_bench.expected_error(instants, 0, 11, UI_PS + 10.0) == pytest.approx(0.0, abs=1e-9)


def test_buffer_delays_take_each_clock_from_its_own_tap():
    print("buffer delays: ck90 with rot 1 is taken from tap 3, and a delay past a clock period wraps")
    taps = [100.0 + 312.5 * tap for tap in range(8)]
    cut_found = {30: dict(clocks={0: [taps[0] + 40.0, taps[2] + 41.0, taps[4] + 42.0, taps[6] + 43.0],
                                  1: [taps[1] + 50.0, taps[3] + 51.0, taps[5] + 52.0, taps[7] + 53.0 - 2500.0]})}
    found = clock_measure.buffer_delays({30: taps}, cut_found)
    assert found[30][0] == pytest.approx([40.0, 41.0, 42.0, 43.0])
    assert found[30][1] == pytest.approx([50.0, 51.0, 52.0, 53.0])
    with pytest.raises(signoff_bench.clock_path.ClockPathError):
        clock_measure.buffer_delays({30: None}, cut_found)


def test_small_deck_instants_take_tap_2k_plus_rot():
    print("small deck alone: sampler 2 with rot 1 decides at tap 5 plus the aperture delay, unlocked codes drop out")
    taps = [100.0 + 312.5 * tap for tap in range(8)]
    found = clock_measure.small_deck_instants({30: taps, 32: None}, 35.0)
    assert sorted(found) == [(0, 30), (1, 30)]
    assert found[(1, 30)][2] == pytest.approx(taps[5] + 35.0)
    assert found[(0, 30)] == pytest.approx([taps[0] + 35.0, taps[2] + 35.0, taps[4] + 35.0, taps[6] + 35.0])


def test_clock_measurement_is_the_same_at_any_job_count(monkeypatch, tmp_path):
    print("clock side: 1 and 5 jobs split the ring sweeps alike and give the same instants")
    f_free = 370e6 + 1e6 * np.arange(64)
    ring = signoff_bench.ring
    clock_path = signoff_bench.clock_path
    seen = []

    def chosen(runner, temp):
        seen.append(runner.jobs)
        return {band: 400e6 for band in range(8)}, 2, f_free, 30.0

    def taps(code):
        return [10.0 * code + 0.5 * UI_PS * tap for tap in range(8)]

    def cut(corner, band, anchors, folder, waveform, jobs=2, temp=None, pool=None):
        return {code: dict(taps=taps(code), clocks={rot: [taps(code)[2 * index + rot] + 320.0 + rot
                                                        for index in range(4)] for rot in (0, 1)})
                for code in anchors}

    monkeypatch.setattr(clock_measure, "chosen_band", chosen)
    monkeypatch.setattr(clock_path, "pad_waveform", lambda corner, folder, temp=None: "pads")
    monkeypatch.setattr(clock_path, "ring_curve", lambda corner, band, codes, folder, jobs, temp, centre, pool,
                        waveform: {code: (taps(code) if 10 <= code <= 50 else None) for code in codes})
    monkeypatch.setattr(clock_path, "cut", cut)
    results = []
    for jobs in (1, 5):
        aperture = concurrent.futures.Future()
        aperture.set_result(35.0)
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            results.append(clock_measure.clock_measurement("tt", tmp_path, jobs, pool, print, aperture))
    assert seen[0] == seen[1] == clock_measure.RING_PARTS
    assert results[0]["instants"] == results[1]["instants"]
    assert results[0]["instants"][(1, 30)][2] == pytest.approx(taps(30)[5] + 321.0 + 35.0)
