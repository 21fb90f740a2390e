# Lane card and block parameter checks
import copy
import json

import numpy as np
import pytest

from benches import blocks
from benches.blocks import BlockError
from model import card
from model.card import CardError

UI = blocks.UI


def fake_blocks(clock=True):
    delays = {(rot, code): [300e-12 + rot * UI / 2 + index * UI + code * 1e-12 for index in range(4)]
              for rot in (0, 1) for code in (20, 22, 24)}
    found = blocks.Blocks(
        corner="tt", vdd=1.2,
        driver=dict(pad_high_v=0.7435, r_pullup_ohm=49.3, r_pulldown_ohm=49.0, edge_rise_ui=0.051,
                    edge_fall_ui=0.065, delay_ps=246.0),
        pad=dict(pad_cap_ff=260.0),
        sampler=dict(clk_to_aperture_ps=350.0, aperture_ps=34.0, trim_lsb_mv=4.7, trim_up_mv=64.0,
                     trim_down_mv=56.0, offset_code0_mv=-1.5, din_cap_eval_ff=6.0),
        vref=dict(vref_v=0.2304, vref_ratio=0.192), offsets=[-6.0, 2.0, 4.0, 0.0])
    if clock:
        codes = [0, 16, 32, 48, 63]
        found.clock = dict(band=3, free_running={band: (codes, [300e6 + 10e6 * band + code * 1e6 for code in codes])
                                                 for band in range(8)},
                           lock_hz=37.5e6, lock_centre_hz=340e6, lock_edges=(10.0, 40.0), mirrored=False,
                           codes=[20, 22, 24], delays=delays)
    return found


def test_missing_figure_is_a_clear_error():
    print("a bench that printed no aperture_ps is refused")
    with pytest.raises(BlockError, match="aperture_ps"):
        blocks.figures_of("clk_to_aperture_ps = 350\n", ["clk_to_aperture_ps", "aperture_ps"], "sampler")
    with pytest.raises(BlockError, match="nan"):
        blocks.figures_of("aperture_ps = nan\n", ["aperture_ps"], "sampler")
    assert blocks.figures_of("aperture_ps = 34\n", ["aperture_ps"], "sampler") == {"aperture_ps": 34.0}


@pytest.mark.parametrize("order", [1, -1])
def test_tap_spread_finds_the_worst_code_in_either_order(order):
    print(f"tap spread of 5 ps and 12 ps codes, order {order}")
    small = [0.0, UI + 5e-12, 2 * UI, 3 * UI]
    large = [0.0, UI, 2 * UI - 4e-12, 3 * UI + 8e-12]
    entries = [((0, 1), small), ((0, 2), large)][::order]
    assert blocks.tap_spread(dict(entries)) == pytest.approx(12e-12)


def test_tap_spread_of_no_codes_is_refused():
    print("a clock measurement with no codes has no tap spread, which is an error and not 0")
    with pytest.raises(BlockError, match="no code"):
        blocks.tap_spread({})


def test_tap_rows_put_rot_one_on_odd_taps():
    print("rot 0 gives taps 0, 2, 4, 6 and rot 1 taps 1, 3, 5, 7, each with the clock-to-aperture added")
    delays = {(0, 5): [(500 + 625 * index + index) * 1e-12 for index in range(4)],
              (1, 5): [(812.5 + 625 * index - 2 * index) * 1e-12 for index in range(4)]}
    row, = blocks.tap_rows(delays, [5], 100e-12)
    assert row == pytest.approx([600, 912.5, 1226, 1535.5, 1852, 2158.5, 2478, 2781.5])


def test_tap_rows_unwrap_the_clock_period():
    print("a tap reported one clock period early is placed after the taps before it")
    period = 4 * UI
    delays = {(0, 5): [1000e-12 + index * UI for index in range(4)],
              (1, 5): [1000e-12 + UI / 2 + index * UI - (period if index == 3 else 0) for index in range(4)]}
    row, = blocks.tap_rows(delays, [5], 0.0)
    assert row == pytest.approx([1000 + tap * UI / 2 * 1e12 for tap in range(8)])


def test_lane_card_keeps_to_the_contract(tmp_path):
    print("the card from fake blocks passes its own check and reads back")
    found = fake_blocks()
    figures = dict(centre_ps=303.0, stat_width_ui=0.74, stat_height_mv=310.0)
    lane_card, spread = blocks.lane_card(found, figures)
    assert spread == pytest.approx(0.0, abs=1e-15)
    path = card.write(lane_card, tmp_path / "card.json")
    back = card.read(path)
    assert back["ring"]["d_ck_ps"][0][1] - back["ring"]["d_ck_ps"][0][0] == pytest.approx(UI / 2 * 1e12)
    assert back["ring"]["lock_mhz"] == {"3": pytest.approx(37.5)}
    assert back["ring"]["lock_centre_mhz"] == pytest.approx(340.0)
    assert back["sampler"]["lane0_offsets_mv"] == [-1.5] * 4
    assert back["sampler"]["offset_sigma_mv"] == pytest.approx(np.sqrt(14.0))
    assert back["data"]["window_ui"] == pytest.approx(0.74)


def test_lane_card_window_is_the_statistical_opening():
    print("a sampler 20 ps off its 1 UI spacing moves its own tap, and the window stays the statistical opening")
    found = fake_blocks()
    for code in (20, 22, 24):
        found.clock["delays"][(0, code)][2] += 20e-12
    lane_card, spread = blocks.lane_card(found, dict(centre_ps=303.0, stat_width_ui=0.74, stat_height_mv=310.0))
    assert spread == pytest.approx(20e-12)
    assert lane_card["data"]["window_ui"] == pytest.approx(0.74)
    row = lane_card["ring"]["d_ck_ps"][0]
    assert row[4] - row[0] == pytest.approx(2 * UI * 1e12 + 20.0)


def test_lane_card_needs_the_clock_side():
    print("a card without the ring runs is refused")
    with pytest.raises(BlockError):
        blocks.lane_card(fake_blocks(clock=False), dict(centre_ps=1, stat_width_ui=0.5, stat_height_mv=1))


@pytest.mark.parametrize("offsets", [None, [3.0], [1.0, float("nan")]])
def test_lane_card_needs_the_mismatch_offsets(offsets):
    print(f"a card whose mismatch offsets are {offsets} is refused, not given a budgeted sigma")
    found = fake_blocks()
    found.offsets = offsets
    with pytest.raises(BlockError, match="mismatch bench|at least two"):
        blocks.lane_card(found, dict(centre_ps=303.0, stat_width_ui=0.74, stat_height_mv=310.0))


@pytest.mark.parametrize("damage", ["drop seed", "drop band", "short taps", "nan window", "text sigma",
                                    "lock of unknown band", "three offsets", "text lock centre"])
def test_malformed_card_is_refused(damage, tmp_path):
    print(f"malformed card: {damage}")
    lane_card, _ = blocks.lane_card(fake_blocks(), dict(centre_ps=303.0, stat_width_ui=0.74, stat_height_mv=310.0))
    broken = copy.deepcopy(lane_card)
    if damage == "drop seed":
        del broken["seed"]
    elif damage == "drop band":
        del broken["ring"]["free_running"]["7"]
    elif damage == "short taps":
        broken["ring"]["d_ck_ps"][1] = broken["ring"]["d_ck_ps"][1][:7]
    elif damage == "nan window":
        broken["data"]["window_ui"] = float("nan")
    elif damage == "text sigma":
        broken["sampler"]["offset_sigma_mv"] = "6"
    elif damage == "lock of unknown band":
        broken["ring"]["lock_mhz"] = {"9": 30.0}
    elif damage == "three offsets":
        broken["sampler"]["lane0_offsets_mv"] = [1.0, 2.0, 3.0]
    elif damage == "text lock centre":
        broken["ring"]["lock_centre_mhz"] = "400"
    with pytest.raises(CardError):
        card.check(broken)
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(CardError):
        card.read(path)


def test_unreadable_card_is_refused(tmp_path):
    print("a missing file and a file that is not JSON are refused")
    with pytest.raises(CardError, match="does not exist"):
        card.read(tmp_path / "none.json")
    path = tmp_path / "garbled.json"
    path.write_text("{corner: tt")
    with pytest.raises(CardError, match="not valid JSON"):
        card.read(path)


def test_prbs7_eye_of_fake_blocks_is_near_the_transistor_eye():
    print("the noiseless PRBS7 eye of tt-like blocks opens about 0.4 V and nearly a whole UI, centred near 0.5 UI")
    found = blocks.prbs7_eye(fake_blocks())
    assert 300 < found["height_mv"] < 450
    assert found["width_ui"] > 0.85
    assert 0.35 * UI * 1e12 < found["centre_ps"] < 0.65 * UI * 1e12


def test_aggressor_delay_moves_the_prbs7_eye():
    print("the aggressors' timing changes the PRBS7 eye height")
    heights = [blocks.prbs7_eye(fake_blocks(), delay)["height_mv"] for delay in np.arange(4) * UI / 4]
    assert max(heights) - min(heights) > 2


@pytest.mark.parametrize("model, transistor, expected", [(400, 320, 25.0), (320, 400, 20.0), (0.96, 0.96, 0.0)])
def test_error_pct_is_a_magnitude_of_the_transistor_figure(model, transistor, expected):
    print(f"model {model} against transistors {transistor}")
    assert blocks.error_pct(model, transistor, "eye height") == pytest.approx(expected)


@pytest.mark.parametrize("model, transistor", [(float("nan"), 1.0), (1.0, 0.0), (None, 1.0)])
def test_error_pct_refuses_bad_figures(model, transistor):
    print(f"model {model} against transistors {transistor} is refused")
    with pytest.raises(BlockError):
        blocks.error_pct(model, transistor, "eye height")


def test_comparison_against_the_last_tt_lane(monkeypatch):
    print("a model eye of 390 mV and 0.906 UI against the lane's 364 mV and 0.96 UI: 7.143% and 5.625%")
    monkeypatch.setattr(blocks, "prbs7_eye", lambda found, delay=0.0: dict(height_mv=390.0, width_ui=0.906,
                                                                            centre_ps=312.5))
    found = blocks.comparison(fake_blocks(), dict(eye_height_mv=364.0, eye_width_ui=0.96))
    assert found["model_height_error_pct"] == pytest.approx(7.142857, abs=1e-5)
    assert found["model_width_error_pct"] == pytest.approx(5.625, abs=1e-6)
    with pytest.raises(BlockError, match="eye_width_ui"):
        blocks.comparison(fake_blocks(), dict(eye_height_mv=364.0))


def test_aggressor_delay_takes_the_driver_delay_off():
    print("aggressors starting with the mux output lead the victim's driver ramp by its delay less half its ramp")
    found = fake_blocks()
    delay = blocks.aggressor_delay(found, 10e-9, 10e-9)
    assert delay == pytest.approx(-(246e-12 - found.link().driver.ramp_s / 2))


def test_clock_side_takes_the_lane_bench_measurement(monkeypatch, tmp_path):
    print("clock side: other bands are the chosen band's curve moved to their own mid-code frequency")
    from benches import clock_measure
    f_free = 380e6 + 0.5e6 * np.arange(64)
    instants = {(rot, code): [300.0 + 10 * code + rot * 312.5 + 625.0 * index for index in range(4)]
                for rot in (0, 1) for code in (30, 32)}
    found = dict(band=2, f_bands={band: 350e6 + 20e6 * band for band in range(8)}, f_free=f_free,
                 edges=dict(low_code=10.0, high_code=50.0, f_low=385e6, f_high=405e6), instants=instants,
                 aperture_ps=40.0)
    monkeypatch.setattr(clock_measure, "clock_measurement", lambda *arguments: found)
    assert blocks.clock_side("tt", tmp_path, 1) is found
    clock = blocks.clock_card(found)
    codes, curve = clock["free_running"][5]
    assert curve[32] == pytest.approx(450e6)
    assert curve[33] - curve[32] == pytest.approx(0.5e6)
    assert clock["lock_hz"] == pytest.approx(10e6)
    assert clock["codes"] == [30, 32]
    assert clock["delays"][(1, 32)][0] == pytest.approx((300.0 + 320 + 312.5 - 40.0) * 1e-12)


@pytest.mark.parametrize("low, high", [(10, 50), (26, 50)])
def test_card_keeps_the_measured_curves_and_locks_at_the_small_deck_edges(low, high):
    print(f"small-deck edges at codes {low} and {high}: every band keeps its measured curve, the model locks "
          f"between the edges and the band scan still sees band 2 nearest 400 MHz")
    from model import lanes
    f_free = 380e6 + 0.5e6 * np.arange(64)
    f_bands = {band: 356e6 + 20e6 * band for band in range(8)}
    edges = dict(low_code=float(low), high_code=float(high), f_low=float(f_free[low]), f_high=float(f_free[high]))
    instants = {(rot, code): [334.0 + code + rot * 312.5 + 625.0 * index for index in range(4)]
                for rot in (0, 1) for code in (20, 22, 24)}
    found = fake_blocks()
    found.clock = blocks.clock_card(dict(band=2, f_bands=f_bands, f_free=f_free, edges=edges, instants=instants,
                                         aperture_ps=34.0))
    lane_card, _ = blocks.lane_card(found, dict(centre_ps=303.0, stat_width_ui=0.74, stat_height_mv=310.0))
    loaded = card.parse(lane_card)

    # curves exactly as measured
    assert loaded.free_mhz[2] == pytest.approx(list(380.0 + 0.5 * np.arange(64)))
    assert loaded.free_mhz[2][32] == pytest.approx(396.0)
    assert loaded.free_mhz[6][32] == pytest.approx(476.0)
    assert loaded.free_mhz[0][0] == pytest.approx(340.0)
    centre = (low + high) / 2
    assert loaded.lock_mhz[2] == pytest.approx(0.25 * (high - low))
    assert loaded.lock_centre_mhz == pytest.approx(380.0 + 0.5 * centre)

    # lock between the small deck's edges, and the band nearest 400 MHz at mid-code unchanged
    ring = lanes.Lane(loaded, 0, 0.0, [0.0] * 4)
    locked = [code for code in range(64) if ring.locked(2, code)]
    assert set(range(low + 1, high)) <= set(locked) <= set(range(low, high + 1))
    assert ring.x(2, centre) == pytest.approx(0.0)
    assert ring.x(2, low) == pytest.approx(1.0) and ring.x(2, high) == pytest.approx(-1.0)
    assert ring.ring_mhz(2, centre) == 400.0
    assert ring.ring_mhz(2, low - 2) == pytest.approx(400.0 - np.sqrt(1.0 + 0.5 * (high - low)))
    assert ring.ring_mhz(2, high + 2) == pytest.approx(400.0 + np.sqrt(1.0 + 0.5 * (high - low)))
    assert min(range(8), key=lambda band: abs(ring.ring_mhz(band, 32, ien=False) - 400.0)) == 2


def test_measure_hands_the_sampler_run_to_the_clock_side(monkeypatch, tmp_path):
    print("one sampler run serves the model and the clock side, and a clock failure keeps the eye's blocks")
    calls = []
    monkeypatch.setattr(blocks, "driver", lambda corner, folder: calls.append("driver") or {"delay_ps": 1.0})
    monkeypatch.setattr(blocks, "sampler", lambda corner, folder: calls.append("sampler") or {"clk_to_aperture_ps": 42.0})
    monkeypatch.setattr(blocks, "pad", lambda corner, folder: {"pad_cap_ff": 150.0})
    monkeypatch.setattr(blocks, "vref", lambda corner, folder: {"vref_v": 0.23})
    seen = {}

    def clock_side(corner, folder, jobs, aperture, pool, cut, label):
        seen.update(aperture=aperture.result(), cut=cut)
        return {"band": 3}

    monkeypatch.setattr(blocks, "clock_side", clock_side)
    monkeypatch.setattr(blocks, "clock_card", lambda found: {"card of band": found["band"]})
    found = blocks.measure("tt", tmp_path, 2, offset_seeds=0)
    assert seen == dict(aperture=42.0, cut=True) and calls.count("sampler") == 1
    assert found.clock == {"card of band": 3} and found.clock_found == {"band": 3}

    def broken(corner, folder, jobs, aperture, pool, cut, label):
        raise blocks.ring.MeasurementError("no lock edge")

    monkeypatch.setattr(blocks, "clock_side", broken)
    found = blocks.measure("tt", tmp_path, 1, offset_seeds=0)
    assert found.clock is None and "no lock edge" in found.clock_error and found.pad == {"pad_cap_ff": 150.0}
