# Sixteen-lane bit model
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import lanes
from model.lanes import CardError

CARD_PATH = Path(__file__).parent / "cases" / "lane_card_hand.json"


@pytest.fixture
def raw():
    return json.loads(CARD_PATH.read_text())


@pytest.fixture
def card(raw):
    return lanes.parse_card(raw)


def lane(card, **settings):
    settings.setdefault("skew_ui", 0.0)
    settings.setdefault("offsets_mv", [0.0, 0.0, 0.0, 0.0])
    return lanes.Lane(card, 1, **settings)


def test_hand_card_loads_and_says_what_it_is():
    print("loading the hand-written card")
    assert "hand-written" in json.loads(CARD_PATH.read_text())["note"]
    card = lanes.load_card(CARD_PATH)
    assert card.lanes == 16 and card.curve_band == 3


def test_missing_key_is_named(raw):
    print("dropping data.window_ui")
    del raw["data"]["window_ui"]
    with pytest.raises(CardError, match="window_ui"):
        lanes.parse_card(raw)


def test_garbled_values_fail(raw):
    print("garbling a frequency, a tap row and a band")
    broken = copy.deepcopy(raw)
    broken["ring"]["free_running"]["2"]["f_mhz"][1] = "fast"
    with pytest.raises(CardError, match="free_running.2"):
        lanes.parse_card(broken)
    broken = copy.deepcopy(raw)
    broken["ring"]["d_ck_ps"][0] = broken["ring"]["d_ck_ps"][0][:7]
    with pytest.raises(CardError, match="d_ck_ps"):
        lanes.parse_card(broken)
    broken = copy.deepcopy(raw)
    del broken["ring"]["free_running"]["7"]
    with pytest.raises(CardError, match="'7'"):
        lanes.parse_card(broken)


def test_free_running_interpolates_and_shifts(card):
    print("free-running frequency between measured codes")
    test_lane = lane(card)
    low, high = card.free_mhz[3][1], card.free_mhz[3][2]
    assert test_lane.free_running_mhz(3, 24) == pytest.approx((low + high) / 2)
    shifted = lane(card, f_shift_mhz=-10.0)
    assert shifted.free_running_mhz(3, 24) == pytest.approx((low + high) / 2 - 10.0)


def test_unlocked_code_beats_and_free_runs_without_injection(card):
    print("an injected code outside lock beats towards f_inj, ien low or no clock gives f_free")
    test_lane = lane(card)
    assert not test_lane.locked(3, 63)
    free = test_lane.free_running_mhz(3, 63)
    detune = 400.0 - free
    beat = math.sqrt(detune ** 2 - 36.0 ** 2)
    assert test_lane.ring_mhz(3, 63) == pytest.approx(400.0 + beat)
    assert free - 400.0 > test_lane.ring_mhz(3, 63) - 400.0 > 0
    assert test_lane.ring_mhz(3, 28, ien=False) == pytest.approx(test_lane.free_running_mhz(3, 28))
    assert test_lane.ring_mhz(3, 28) == 400.0
    low_free = test_lane.free_running_mhz(0, 28)
    low_lock = test_lane.lock_mhz(0)
    assert test_lane.ring_mhz(0, 28) == pytest.approx(400.0 - math.sqrt((400.0 - low_free) ** 2 - low_lock ** 2))
    dead = lane(card, lock_mhz=0.0)
    assert not dead.locked(3, 28)
    assert dead.ring_mhz(3, 28) == pytest.approx(dead.free_running_mhz(3, 28))
    silent = lane(card, clock=False)
    assert silent.ring_mhz(3, 28) == pytest.approx(silent.free_running_mhz(3, 28))


def test_beat_known_answers():
    print("beat = sqrt(detune^2 - lock^2), zero inside lock, either sign of detune")
    assert lanes.beat_mhz(5.0, 4.0) == pytest.approx(3.0)
    assert lanes.beat_mhz(-5.0, 4.0) == pytest.approx(3.0)
    assert lanes.beat_mhz(3.9, 4.0) == 0.0
    assert lanes.beat_mhz(-3.9, 4.0) == 0.0
    assert lanes.beat_mhz(13.0, 5.0) == pytest.approx(12.0)
    assert lanes.beat_mhz(7.0, 0.0) == pytest.approx(7.0)
    with pytest.raises(ValueError):
        lanes.beat_mhz(5.0, -1.0)


def test_ring_beats_on_the_near_side_of_f_inj(card):
    print("a ring below f_inj beats up from below, one above beats down from above")
    test_lane = lane(card, lock_mhz=4.0)
    for code in range(64):
        free = test_lane.free_running_mhz(3, code)
        ring = test_lane.ring_mhz(3, code)
        if abs(400.0 - free) >= 4.0:
            assert ring == pytest.approx(400.0 - math.copysign(math.sqrt((400.0 - free) ** 2 - 16.0), 400.0 - free))
            assert min(free, 400.0) <= ring <= max(free, 400.0)
        else:
            assert ring == 400.0


def test_lock_follows_the_one_sided_range(card):
    print("lock edge at |f_inj - f_free| = lock_mhz")
    test_lane = lane(card)
    frequency = test_lane.free_running_mhz(3, 60)
    assert abs(400.0 - frequency) < 36.0 and test_lane.locked(3, 60)
    assert abs(400.0 - test_lane.free_running_mhz(3, 61)) > 36.0 and not test_lane.locked(3, 61)


def test_tap_delay_on_and_off_the_curve(card):
    print("d_ck at a simulated code, between codes, and from the asin fit")
    test_lane = lane(card)
    assert test_lane.tap_delay_ps(3, 16, 2) == pytest.approx(card.d_ck_ps[card.curve_codes.index(16), 2])
    middle = (card.d_ck_ps[card.curve_codes.index(16), 0] + card.d_ck_ps[card.curve_codes.index(20), 0]) / 2
    assert test_lane.tap_delay_ps(3, 18, 0) == pytest.approx(middle)

    # The hand card follows d_ck = 905 + 312.5 tap + spacing + 260 asin(x), so the fit must find it.
    shifted = lane(card, f_shift_mhz=-5.0)
    expected = 905.0 + 312.5 * 3 + 7 + 0.416 * 625 * math.asin(shifted.x(3, 30))
    assert shifted.tap_delay_ps(3, 30, 3) == pytest.approx(expected, abs=2.0)
    with pytest.raises(ValueError, match="does not lock"):
        test_lane.tap_delay_ps(3, 63, 0)


def test_lower_code_samples_later(card):
    print("phase moves later as the code falls")
    test_lane = lane(card)
    assert test_lane.tap_delay_ps(3, 10, 0) > test_lane.tap_delay_ps(3, 40, 0) + 100


def test_planted_skew_moves_the_sampling_point_with_its_sign(card):
    print("skew of +0.1 and -0.15 UI")
    straight = lane(card)
    late = lane(card, skew_ui=0.1)
    early = lane(card, skew_ui=-0.15)
    reference = straight.sampling_ui(3, 30, 0, 0)
    assert late.sampling_ui(3, 30, 0, 0) == pytest.approx(reference - 0.1)
    assert early.sampling_ui(3, 30, 0, 0) == pytest.approx(reference + 0.15)


def test_sampling_point_and_bit(card):
    print("sampler 0 at code 28, the bit it takes and its distance from the window centre")
    test_lane = lane(card)
    delay = card.d_ck_ps[card.curve_codes.index(28), 0]
    position = (delay - card.centre_ps) / card.ui_ps
    bit, phase = test_lane.bit_and_phase(3, 28, 0, 0)
    assert bit == round(position) and phase == pytest.approx(position - round(position))
    bits = [test_lane.bit_and_phase(3, 28, 0, sampler)[0] for sampler in range(4)]
    assert bits == [bit, bit + 1, bit + 2, bit + 3]

    # rot 1 moves every sampler 0.5 UI later
    later = test_lane.sampling_ui(3, 28, 1, 2) - test_lane.sampling_ui(3, 28, 0, 2)
    assert later == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("worst", [0, 3])
def test_centre_error_takes_the_worst_sampler(raw, worst):
    print(f"samplers 0.05, 0.1 and 0.15 UI off their centres and sampler {worst} 0.3 UI early, rot 0 at code 28")
    row = raw["ring"]["curve_codes"].index(28)
    errors = [0.05, -0.1, 0.15, 0.1]
    errors[worst] = -0.3
    centre, ui = raw["data"]["centre_ps"], raw["ui_ps"]
    for sampler, error in enumerate(errors):
        raw["ring"]["d_ck_ps"][row][2 * sampler] = centre + (3 + sampler + error) * ui
    test_lane = lane(lanes.parse_card(raw))
    assert test_lane.centre_error_ui(3, 28, 0) == pytest.approx(0.3)
    assert test_lane.bit_and_phase(3, 28, 0, worst) == (3 + worst, pytest.approx(-0.3))


def test_errors_inside_and_outside_the_window(card):
    print("error chance inside the window, outside it and unlocked")
    test_lane = lane(card)
    codes = [code for code in range(61)
             if abs(test_lane.bit_and_phase(3, code, 0, 0)[1]) < 0.2]
    inside = codes[0]
    assert test_lane.error_probability(3, inside, 0, 0, lanes.MID_SCALE) < 1e-9
    outside = [code for code in range(61) if abs(test_lane.bit_and_phase(3, code, 0, 0)[1]) > 0.31][0]
    assert test_lane.error_probability(3, outside, 0, 0, lanes.MID_SCALE) == 0.5
    assert test_lane.error_probability(3, 63, 0, 0, lanes.MID_SCALE) == 0.5
    narrow = lane(card, window_ui=0.2)
    wide_only = [code for code in range(61) if 0.1 < abs(narrow.bit_and_phase(3, code, 0, 0)[1]) < 0.3]
    assert narrow.error_probability(3, wide_only[0], 0, 0, lanes.MID_SCALE) == 0.5


def test_trim_shift_sign_lsb_and_range(card):
    print("trim code convention")
    assert lanes.trim_shift_mv(lanes.MID_SCALE, card) == 0.0
    assert lanes.trim_shift_mv(0, card) == 0.0
    assert lanes.trim_shift_mv(0x11, card) == pytest.approx(4.7, abs=0.05)
    assert lanes.trim_shift_mv(0x01, card) == pytest.approx(-4.7, abs=0.1)
    assert lanes.trim_shift_mv(0x1F, card) == pytest.approx(64.0)
    assert lanes.trim_shift_mv(0x0F, card) == pytest.approx(-56.0)
    steps = np.diff([lanes.trim_shift_mv(0x10 | magnitude, card) for magnitude in range(16)])
    assert np.all(steps > 0)
    with pytest.raises(ValueError):
        lanes.trim_shift_mv(32, card)


def test_negative_offset_decides_one(card):
    print("cal decisions of a sampler with -20 and +20 mV of offset")
    test_lane = lane(card, offsets_mv=[-20.0, 20.0, 0.0, 0.0])
    rng = np.random.default_rng(7)
    assert test_lane.cal_decisions(0, lanes.MID_SCALE, 64, rng).sum() > 60
    assert test_lane.cal_decisions(1, lanes.MID_SCALE, 64, rng).sum() < 4


@pytest.mark.parametrize("offset, sign", [(-30.0, 1), (21.0, 0)])
def test_known_offset_trims_to_the_expected_code(card, offset, sign):
    print(f"calibrating a noiseless sampler with {offset} mV")
    test_lane = lane(card, offsets_mv=[offset, 0.0, 0.0, 0.0], noise_mv=0.0)
    trim, at_limit = lanes.calibrate(lambda code: test_lane.one_probability(0, code))
    assert not at_limit and (trim >> 4) == sign
    shifts = {code: lanes.trim_shift_mv(code, card) for code in range(32)}
    same_sign = [code for code in range(32) if (code >> 4) == sign]
    best = min(same_sign, key=lambda code: abs(offset + shifts[code]) if (offset + shifts[code]) * offset >= 0 else 1e9)
    assert trim == best
    assert abs(test_lane.residual_mv(0, trim)) < card.trim_lsb_mv


def test_calibration_at_and_beyond_the_range(card):
    print("R9 offsets: range less 1 LSB, plus 1, 10 and 40 mV")
    def run(offset):
        test_lane = lane(card, offsets_mv=[offset, 0, 0, 0], noise_mv=0.0)
        return lanes.calibrate(lambda code: test_lane.one_probability(0, code))

    assert run(-(64.0 - 4.7)) == (0x1D, False)
    assert run(-(64.0 + 1.0)) == (0x1F, True)
    assert run(-(64.0 + 40.0)) == (0x1F, True)
    assert run(56.0 + 10.0) == (0x0F, True)
    assert run(56.0 - 4.7)[1] is False


def test_lanes_from_the_seed(card):
    print("sixteen lanes from the card's seed")
    first = lanes.build_lanes(card)
    again = lanes.build_lanes(card)
    assert first[0].skew_ui == 0.0 and first[0].offsets_mv == card.lane0_offsets_mv
    skews = [entry.skew_ui for entry in first[1:]]
    assert max(abs(value) for value in skews) <= 0.2 and len(set(skews)) == 15
    assert [entry.skew_ui for entry in again] == [entry.skew_ui for entry in first]
    changed = lanes.build_lanes(card, {3: {"window_ui": 0.45}})
    assert changed[3].window_ui == 0.45 and changed[3].skew_ui == first[3].skew_ui
    with pytest.raises(ValueError, match="unknown"):
        lanes.build_lanes(card, {2: {"skew": 0.1}})


def test_band_scale_and_code_at(card):
    print("wider band spacing and the 400 MHz code")
    plain = lane(card)
    wide = lane(card, band_scale=1.6)
    assert wide.free_running_mhz(3, 20) == pytest.approx(plain.free_running_mhz(3, 20))
    spacing = plain.free_running_mhz(4, 32) - plain.free_running_mhz(3, 32)
    assert wide.free_running_mhz(4, 32) - wide.free_running_mhz(3, 32) == pytest.approx(1.6 * spacing)
    code = plain.code_at(3, 400.0)
    assert code == pytest.approx(28.0, abs=0.2)
    assert plain.code_at(3, 900.0) is None


def test_lock_centre_moves_the_lock_and_the_beat(raw):
    print("a lock centre 5 MHz below f_inj moves the locked codes down and beats about it, the curve stays put")
    raw["ring"]["lock_centre_mhz"] = 400.0
    plain = lane(lanes.parse_card(raw))
    raw["ring"]["lock_centre_mhz"] = 395.0
    moved = lane(lanes.parse_card(raw))
    assert plain.lock_centre_mhz() == 400.0 and moved.lock_centre_mhz() == 395.0
    for code in (0, 28, 63):
        assert moved.free_running_mhz(3, code) == plain.free_running_mhz(3, code)
        assert moved.x(3, code) == pytest.approx(plain.x(3, code) - 5.0 / 36.0)
    free = moved.free_running_mhz(3, 63)
    assert moved.ring_mhz(3, 63) == pytest.approx(400.0 + math.sqrt((free - 395.0) ** 2 - 36.0 ** 2))
    assert moved.ring_mhz(3, 63, ien=False) == pytest.approx(free)
    locked = [code for code in range(64) if moved.locked(3, code)]
    assert locked and locked == [code for code in range(64) if abs(395.0 - moved.free_running_mhz(3, code)) < 36.0]
    raw["ring"]["lock_centre_mhz"] = float("nan")
    with pytest.raises(CardError, match="lock_centre_mhz"):
        lanes.parse_card(raw)
    del raw["ring"]["lock_centre_mhz"]
    with pytest.raises(CardError, match="lock_centre_mhz"):
        lanes.parse_card(raw)


@pytest.mark.parametrize("detune, lock", [(math.nan, 4.0), (5.0, math.nan), (math.inf, 4.0)])
def test_beat_refuses_a_nan_detune_or_lock(detune, lock):
    with pytest.raises(ValueError, match="finite"):
        lanes.beat_mhz(detune, lock)
