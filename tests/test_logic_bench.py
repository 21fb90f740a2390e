# Logic bench checks
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import logic

sys.path.insert(0, str(Path(__file__).parent / "logic"))
import swaplane_cocotb  # noqa: E402


def lane_entry(index, error):
    return dict(lane=index, locked=error is not None, centre_error_ui=error, band=3, detune=28, rot=0,
                trims=[16] * 4, residual_mv=[0.0] * 4)


def result(mission_a, mission_b, release_ps=3_000, errors_a=None, errors_b=None):
    def die(mission, errors):
        errors = errors or [0.01] * 16
        times = {} if mission is None else {"mission": mission}
        return dict(times_ps=times, train_error=0, trained=1, released_ps=release_ps,
                    lanes=[lane_entry(index, error) for index, error in enumerate(errors)], registers={})
    return dict(case="reset", later_release_ps=release_ps, words_run=20_000,
                dies={"a": die(mission_a, errors_a), "b": die(mission_b, errors_b)})


def test_training_words_from_the_later_release():
    print("mission at 1.0 and 2.0 us, later release at 0.5 us")
    assert logic.training_words(result(1_000_000, 2_000_000, 500_000)) == pytest.approx(150.0)
    assert logic.training_words(result(2_000_000, 1_000_000, 500_000)) == pytest.approx(150.0)
    assert logic.training_words(result(None, 1_000_000)) is None


def test_training_limit_is_counted_in_word_clocks():
    print("19,999 and 20,001 word clocks")
    passing = logic.check_training(result(3_000 + 19_999 * 10_000, 1_000_000), "reset")
    failing = logic.check_training(result(3_000 + 20_001 * 10_000, 1_000_000), "reset")
    assert passing[0]["ok"] and not failing[0]["ok"]


def test_worst_centre_in_both_orders():
    print("worst lane first and last")
    errors = [0.01] * 15 + [0.07]
    assert logic.worst_centre([lane_entry(index, error) for index, error in enumerate(errors)]) == 0.07
    errors.reverse()
    assert logic.worst_centre([lane_entry(index, error) for index, error in enumerate(errors)]) == 0.07
    assert logic.worst_centre([lane_entry(0, 0.01), lane_entry(1, None)]) is None
    checks = logic.check_training(result(1_000_000, 1_000_000, errors_b=[0.01] * 15 + [0.051]), "reset")
    assert [entry["ok"] for entry in checks] == [True, True, True, False, True]


def test_compare_words_finds_latency_and_wrong_lanes():
    print("sixteen lanes delayed by 3 words, one lane by 4")
    rng = np.random.default_rng(3)
    sent = [[int(word) for word in rng.integers(0, 1 << 16, 16)] for _ in range(80)]
    received = [None] * 3 + [list(words) for words in sent[:-3]]
    outcome = swaplane_cocotb.compare_words(sent, received, skip=10)
    assert outcome["latency"] == 3 and outcome["lanes_right"] == 16

    for index in range(4, len(received)):
        received[index][5] = sent[index - 4][5]
    outcome = swaplane_cocotb.compare_words(sent, received, skip=10)
    assert outcome["latency"] == 3 and outcome["wrong_lanes"] == [5]

    # a swapped pair of lanes is not a match
    swapped = [None] * 3 + [[words[1], words[0]] + words[2:] for words in sent[:-3]]
    assert swaplane_cocotb.compare_words(sent, swapped, skip=10)["lanes_right"] == 0


def test_compare_words_needs_words():
    print("too few words received")
    with pytest.raises(ValueError, match="fewer than"):
        swaplane_cocotb.compare_words([[0] * 16] * 5, [None] * 5, skip=10)


def test_field_of_a_packed_bus():
    print("lane fields of a packed bus, X inside one")
    bits = "101" + "011" + "x10"
    assert swaplane_cocotb.field(bits, 0, 3) is None
    assert swaplane_cocotb.field(bits, 1, 3) == 3
    assert swaplane_cocotb.field(bits, 2, 3) == 5


def test_eye_runs_cover_every_step_once():
    print("eye centres at 0.05 UI over three windows")
    runs = logic.eye_simulations(0.05)
    settings = [tuple(entry) for run in runs for entry in run["eye"]]
    assert len(settings) == 60 == len(set(settings))
    assert all(len(run["eye"]) <= 15 for run in runs)
    assert sorted({window for window, _ in settings}) == [0.45, 0.6, 0.7]


def test_lock_offset_lanes_sit_off_mid_code():
    print("lock centres 8 to 16 codes from mid-code with one edge outside")
    card = logic.lane_model.load_card(logic.HAND_CARD)
    overrides, expected = logic.lock_offset_overrides(card)
    for lane_key, settings in overrides.items():
        lane = logic.lane_model.Lane(card, int(lane_key), 0.0, [0.0] * 4, **settings)
        band = expected[lane_key]["band"]
        distance = abs(expected[lane_key]["centre_code"] - 32)
        assert 8 - 0.1 <= distance <= 16 + 0.1
        locked = [code for code in range(64) if lane.locked(band, code)]
        assert locked[0] == 0 or locked[-1] == 63
        assert not (locked[0] == 0 and locked[-1] == 63)


def test_check_eye_reads_each_window():
    print("eye check picks its own window's lanes")
    run = dict(case="eye_00", eye=[[0.45, 0.0], [0.6, 0.5]],
               dies={"a": dict(lanes=[lane_entry(0, 0.0), lane_entry(1, 0.02), lane_entry(2, 0.08)])})
    assert [entry["ok"] for entry in logic.check_eye([run], 0.45)] == [True]
    assert [entry["ok"] for entry in logic.check_eye([run], 0.6)] == [False]


def test_failed_simulation_counts_as_failure():
    print("a run that wrote no result")
    cases = logic.evaluate([dict(name="reset", error="simulation wrote no result", seconds=1.0)])
    assert not cases["training from reset"][0]["ok"]
    assert not cases["rot changed at 16 instants across 4 UI (R7)"][0]["ok"]


def test_case_without_checks_fails():
    print("an eye window whose lanes were not simulated")
    run = dict(case="eye_00", eye=[[0.45, 0.0]], dies={"a": dict(lanes=[lane_entry(0, 0.0), lane_entry(1, 0.01)])})
    cases = logic.evaluate([run])
    assert cases["eye centre stepped at W = 0.45 UI"][0]["ok"]
    assert not cases["eye centre stepped at W = 0.6 UI"][0]["ok"]


def test_bit_offset_names_a_slipped_lane():
    print("lane 2 late by 21 bits, lane 3 inverted")
    rng = np.random.default_rng(4)
    sent = [[int(word) for word in rng.integers(0, 1 << 16, 16)] for _ in range(80)]
    stream = [(sent[index][2] >> position) & 1 for index in range(80) for position in range(16)]
    received = [list(words) for words in sent]
    for index in range(80):
        start = index * 16 - 21
        received[index][2] = sum(stream[start + position] << position for position in range(16)) if start >= 0 else 0
        received[index][3] = sent[index][3] ^ 0xFFFF
    outcome = swaplane_cocotb.compare_words(sent, received, skip=10)
    assert outcome["latency"] == 0 and outcome["wrong_lanes"] == [2, 3]
    assert outcome["bit_offsets"][2] == [21, False]
    assert outcome["bit_offsets"][3] == [0, True]
    assert outcome["bit_offsets"][0] == [0, False]


def test_training_summary():
    print("summary of a reset run with mission at 1.3 and 1.2 us")
    run = result(1_303_000, 1_203_000, errors_a=[0.01] * 15 + [0.03], errors_b=[0.04] + [0.01] * 15)
    run["dies"]["a"]["times_ps"]["trained"] = 1_003_000
    run["dies"]["b"]["times_ps"]["trained"] = 1_103_000
    run["dies"]["a"]["registers"] = {"range_limit": 0b100, "lane_failed": 0}
    summary = logic.summarize_training(run, "folder")
    assert summary["training_word_clocks"] == pytest.approx(130.0)
    assert summary["deskew_word_clocks"] == pytest.approx(110.0)
    assert summary["centre_error_ui"] == pytest.approx(0.04)
    assert summary["lanes"][2]["flags"] == {"range_limit": True, "lane_failed": False}
    assert summary["lanes"][15]["centre_error_ui"] == pytest.approx(0.03)


def test_training_runs_in_an_absolute_folder(monkeypatch, tmp_path):
    print("a relative run folder is resolved, because the simulator writes its result from its own folder")
    seen = {}

    def run(spec, folder, build_dirs, simulator):
        seen["folder"] = folder
        return result(2_000_000, 2_000_000)

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(logic, "build", lambda folder, dies, rtl, simulator: folder / "build")
    monkeypatch.setattr(logic, "run_simulation", run)
    found = logic.train(logic.HAND_CARD, "relative/train")
    assert seen["folder"].is_absolute()
    assert seen["folder"] == tmp_path / "relative" / "train"
    assert found["training_word_clocks"] == pytest.approx((2_000_000 - 3_000) / logic.WORD_PS)


def test_training_builds_only_the_reset_case(monkeypatch):
    print("a card with no room for the lock-offset case still trains from reset")

    def no_room(card):
        raise logic.BenchError("lock-offset lane 5: band 7 lies nearer mid-code than band 6")

    monkeypatch.setattr(logic, "lock_offset_overrides", no_room)
    runs = logic.simulations(logic.HAND_CARD, select=["reset"])
    assert [run["name"] for run in runs] == ["reset"]
    with pytest.raises(logic.BenchError, match="lock-offset"):
        logic.simulations(logic.HAND_CARD)
    with pytest.raises(logic.BenchError, match="lock-offset"):
        logic.simulations(logic.HAND_CARD, select=["lock_offset"])


def edge_run(edges, status=0x08, train_error=0):
    registers = {"status": status}
    if edges is not None:
        registers["edges"] = edges
    return dict(case="edge_recount", dies={"a": dict(times_ps={}, released_ps=3_000, registers=registers,
                                                     train_error=train_error)})


def test_edge_recount_reads_both_edges_from_lane_edges():
    print("edge case: LANE_EDGES holds the low edge in 6:0 and the high edge in 14:8")
    checks = logic.evaluate([edge_run((37 << 8) | 20)])["lock edges recounted (W1)"]
    assert [entry["ok"] for entry in checks] == [True, True, True]
    assert "state 8" in checks[2]["detail"]


@pytest.mark.parametrize("edges", [(41 << 8) | 20, (37 << 8) | 13, (20 << 8) | 37, None])
def test_edge_recount_fails_on_a_wrong_swapped_or_missing_edge(edges):
    print(f"edge case: LANE_EDGES {edges} is not codes 20 and 37")
    checks = logic.evaluate([edge_run(edges)])["lock edges recounted (W1)"]
    assert not checks[0]["ok"]


def test_edge_recount_fails_on_a_late_recount_an_unfinished_search_or_an_error():
    print("edge case: STATUS bit 7 set, the die still in EDGE_HI, or train_error, fails")
    checks = logic.evaluate([edge_run((37 << 8) | 20, status=0x88)])["lock edges recounted (W1)"]
    assert not checks[1]["ok"] and checks[0]["ok"]
    checks = logic.evaluate([edge_run((37 << 8) | 20, status=0x06)])["lock edges recounted (W1)"]
    assert not checks[2]["ok"]
    checks = logic.evaluate([edge_run((37 << 8) | 20, train_error=1)])["lock edges recounted (W1)"]
    assert not checks[2]["ok"]
    checks = logic.evaluate([edge_run((37 << 8) | 20, status=None)])["lock edges recounted (W1)"]
    assert not any(entry["ok"] for entry in checks[1:])


def test_edge_recount_runs_on_its_own_card():
    print("edge case: the run takes the edge card, every other run the bench's card")
    runs = logic.simulations(logic.HAND_CARD, select=["edge_recount", "never_locks"])
    cards = {run["name"]: run["card"] for run in runs}
    assert cards["edge_recount"] == str(logic.EDGE_CARD)
    assert cards["never_locks"] == str(logic.HAND_CARD.resolve())
