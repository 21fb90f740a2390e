# Ring phase arithmetic tests
import re

import numpy as np
import pytest

from benches import ring, ring_deck
from model import ring_phase


def exponential(final, step, ratio, count=24):
    return final + step * ratio ** np.arange(count)


def adler(offset, pull, count=400, start=0.0):
    """Per-period phases of an injected ring, in UI, stepped with Adler's equation."""
    phases = [start]
    for _ in range(count - 1):
        phases.append(phases[-1] + offset - pull * np.sin(2 * np.pi * phases[-1] / ring_phase.PERIOD_UI))
    return np.array(phases)


# settle

@pytest.mark.parametrize("final, step, ratio", [(1.3, 0.4, 0.7), (0.2, -0.3, 0.85), (3.9, 0.05, 0.95)])
def test_exponential_settle_gives_its_final_phase(final, step, ratio):
    phases = exponential(final, step, ratio)
    count, value = ring_phase.first_settled(phases, hold=5, cap=20)
    assert value == pytest.approx(final, abs=1e-9)
    assert abs(phases[count - 1] - final) < ring_phase.SETTLE_REACH_UI
    assert count == max(5, int(np.ceil(np.log(ring_phase.SETTLE_REACH_UI / abs(step)) / np.log(ratio))) + 1)


def test_settle_is_not_the_last_phase():
    phases = exponential(1.0, 0.06, 0.9)
    value = ring_phase.settled_phase(phases[:4])
    assert abs(phases[3] - 1.0) > 0.04
    assert value == pytest.approx(1.0, abs=1e-9)


def test_settle_far_from_the_last_phase_is_not_taken():
    assert ring_phase.settled_phase(exponential(1.0, 0.2, 0.9)[:4]) is None


def test_locked_adler_settle_reaches_its_lock_point():
    offset, pull = 0.02, 0.03
    phases = adler(offset, pull)
    lock = np.arcsin(offset / pull) / (2 * np.pi) * ring_phase.PERIOD_UI
    count, value = ring_phase.first_settled(phases, hold=5, cap=len(phases))
    assert value == pytest.approx(lock, abs=ring_phase.SETTLE_AGREE_UI)


@pytest.mark.parametrize("offset", [0.031, 0.035, 0.05, -0.04])
@pytest.mark.parametrize("start", [0.0, 0.5, 1.0, 2.0, 3.0, 3.5])
def test_beating_phase_is_not_taken(offset, start):
    phases = adler(offset, 0.03, count=1000, start=start)
    assert np.ptp(phases) > ring_phase.PERIOD_UI
    assert ring_phase.first_settled(phases, hold=5, cap=len(phases)) is None


def test_drifting_and_ringing_phases_are_not_taken():
    drift = 0.5 + 0.01 * np.arange(30)
    ringing = 1.0 + 0.1 * (-0.8) ** np.arange(30)
    assert ring_phase.first_settled(drift, hold=5, cap=30) is None
    assert ring_phase.first_settled(ringing, hold=5, cap=30) is None


def test_changes_below_the_floor_are_settled():
    phases = 2.0 + np.array([0.0, 5e-5, -3e-5, 4e-5, 0.0])
    assert ring_phase.settled_phase(phases) == pytest.approx(0.0 + 2.0, abs=1e-4)


def test_settle_not_reached_by_the_cap_is_none():
    phases = exponential(1.0, 0.4, 0.7)
    phases[:12] += 0.3 * (-1) ** np.arange(12)
    assert ring_phase.first_settled(phases, hold=5, cap=10) is None


@pytest.mark.parametrize("phases", [[1.0, 1.1, 1.15], [], [1.0, np.nan, 1.2, 1.25], [[1.0, 1.1], [1.2, 1.3]]])
def test_short_or_garbled_settle_input_fails(phases):
    with pytest.raises(ring_phase.MeasurementError):
        ring_phase.settled_phase(phases)


def test_settle_run_shorter_than_its_cap_fails():
    with pytest.raises(ring_phase.MeasurementError):
        ring_phase.first_settled(0.1 * np.arange(8), hold=5, cap=20)
    with pytest.raises(ring_phase.MeasurementError):
        ring_phase.first_settled(exponential(1.0, 0.1, 0.5), hold=3, cap=20)


def test_unwrap_periods_removes_whole_periods():
    samples = np.array([3.9, 3.95, 0.02, 0.1])
    assert np.allclose(ring_phase.unwrap_periods(samples), [3.9, 3.95, 4.02, 4.1])
    with pytest.raises(ring_phase.MeasurementError):
        ring_phase.unwrap_periods([1.0, np.inf])


# stage delays

def square(times, edges, vdd, rising_first):
    """A wave that steps between the rails at each edge time, first up when rising_first."""
    level = np.zeros_like(times) if rising_first else np.full_like(times, vdd)
    for index, edge in enumerate(edges):
        up = (index % 2 == 0) == rising_first
        level = np.where(times >= edge, vdd if up else 0.0, level)
    return level


def stage_waves(rise, fall, vdd=1.2, period=2.5e-9, count=8):
    times = np.arange(0, count * period, 1e-12)
    falls_in = np.arange(count) * period + 0.3e-9
    rises_in = falls_in + period / 2
    input_edges = np.sort(np.concatenate([falls_in, rises_in]))
    output_edges = np.sort(np.concatenate([falls_in + rise, rises_in + fall]))
    waves = {"a": square(times, input_edges, vdd, False), "b": square(times, input_edges, vdd, False),
             "c": square(times, output_edges, vdd, True), "d": square(times, output_edges, vdd, True)}
    return times, waves


@pytest.mark.parametrize("rise, fall", [(30e-12, 55e-12), (55e-12, 30e-12)])
def test_stage_delays_tell_rise_from_fall(rise, fall):
    times, waves = stage_waves(rise, fall)
    (found_rise, found_fall), = ring_phase.stage_delays(times, waves, 1.2, 2.5e-9, 17e-9, stages=(("a", "b", "c", "d"),))
    assert found_rise == pytest.approx(rise, abs=1.5e-12)
    assert found_fall == pytest.approx(fall, abs=1.5e-12)


def test_stage_delays_need_every_node_and_edge():
    times, waves = stage_waves(30e-12, 40e-12)
    del waves["d"]
    with pytest.raises(ring_phase.MeasurementError):
        ring_phase.stage_delays(times, waves, 1.2, 2.5e-9, 17e-9, stages=(("a", "b", "c", "d"),))
    times, waves = stage_waves(30e-12, 40e-12)
    with pytest.raises(ring_phase.MeasurementError):
        ring_phase.stage_delays(times, waves, 1.2, 30e-9, 40e-9, stages=(("a", "b", "c", "d"),))


def test_stage_nodes_follow_the_ring_netlist():
    text = (ring.spice.ROOT / "circuits" / "ilro.sp").read_text().lower().splitlines()
    stages = [line.split() for line in text if line.startswith("xs") and line.split()[-1] == "ilro_stage"]
    assert [tuple(fields[1:5]) for fields in stages] == [tuple(nodes) for nodes in ring_phase.STAGE_NODES]


# tap spacing

EVEN = [0.0, 1.05, 2.0, 3.0]
ODD = [0.5, 1.5, 2.6, 3.5]


def taps(even, odd):
    phases = np.empty(8)
    phases[0::2], phases[1::2] = even, odd
    return phases


def test_tap_gaps_of_both_sets():
    even, odd = ring_phase.tap_gaps(taps(EVEN, ODD))
    assert np.allclose(even, [[1.05, 0.95, 1.0, 1.0]])
    assert np.allclose(odd, [[1.0, 1.1, 0.9, 1.0]])


def test_gap_errors_keep_each_set_apart_in_both_orders():
    assert ring_phase.gap_errors(taps(EVEN, ODD)) == pytest.approx((0.05, 0.1))
    assert ring_phase.gap_errors(taps(ODD, EVEN)) == pytest.approx((0.1, 0.05))
    small, large = taps([0.0, 1.01, 2.0, 3.0], ODD), taps(EVEN, [0.5, 1.5, 2.5, 3.8])
    assert ring_phase.gap_errors([small, large]) == pytest.approx((0.05, 0.3))
    assert ring_phase.gap_errors([large, small]) == pytest.approx((0.05, 0.3))


def test_gap_errors_wrap_around_the_period():
    shifted = (taps(EVEN, ODD) + 3.5) % ring_phase.PERIOD_UI
    assert ring_phase.gap_errors(shifted) == pytest.approx((0.05, 0.1))


def test_offset_error_against_half_the_frequency_ratio():
    phases = taps([0.0, 1.0, 2.0, 3.0], [0.55, 1.55, 2.55, 3.55])
    assert ring_phase.offset_errors(phases, 380e6) == pytest.approx(0.55 - 0.5 * 400 / 380)
    later = taps([0.0, 1.0, 2.0, 3.0], [0.45, 1.5, 2.5, 3.5])
    assert ring_phase.offset_errors([phases, later], [380e6, 420e6]) == pytest.approx(0.5 * 400 / 420 - 0.45)
    assert ring_phase.offset_errors([later, phases], [420e6, 380e6]) == pytest.approx(0.5 * 400 / 420 - 0.45)


@pytest.mark.parametrize("phases, f_free", [(np.zeros(7), 400e6), (np.zeros(8), 0.0), (np.full(8, np.nan), 400e6),
                                            (np.zeros((2, 8)), [400e6])])
def test_garbled_spacing_input_fails(phases, f_free):
    with pytest.raises(ring_phase.MeasurementError):
        ring_phase.offset_errors(phases, f_free)
    if np.asarray(phases).shape[-1] != 8 or not np.all(np.isfinite(phases)):
        with pytest.raises(ring_phase.MeasurementError):
            ring_phase.gap_errors(phases)


def test_nearest_centre_code():
    assert ring_phase.nearest_centre([10, 11, 12], [0.1, -0.05, -0.2]) == 11
    assert ring_phase.nearest_centre([12, 11, 10], [-0.2, -0.05, 0.1]) == 11
    assert ring_phase.nearest_centre([4, 5], [0.1, -0.1]) == 4
    with pytest.raises(ring_phase.MeasurementError):
        ring_phase.nearest_centre([], [])


# settle sweep control and reading

def test_settle_script_steps_every_detune_bit_and_echoes_each_code():
    lines = ring.settle_script([31, 32, 33], [8, 14, 5], [44, 20, 20], 1.2)
    text = "\n".join(lines)
    assert "compose sweep_codes values 31 32 33" in text
    assert "compose sweep_holds values 8 14 5" in text
    assert all(f"alter vd{k} pwl" in text for k in range(6))
    assert "settle code $&code periods $&periods verdict $&verdict" in text
    assert f"abs(late - early) < {ring_phase.SETTLE_AGREE_UI:g}" in text
    assert lines.count("run") == 1 and text.count("resume") == 1
    assert sum(line.strip() in ("while index < sweep_count", "if index < sweep_count") for line in lines) == 3
    assert sum(line.strip().startswith(("while", "if")) for line in lines) == sum(line.strip() == "end" for line in lines)


@pytest.mark.parametrize("codes, holds, caps", [([], [], []), ([1, 2], [5], [20, 20]), ([1], [4], [20]), ([1], [8], [6])])
def test_settle_script_refuses_bad_holds(codes, holds, caps):
    with pytest.raises(ring_phase.MeasurementError):
        ring.settle_script(codes, holds, caps, 1.2)


def test_settle_log_reads_the_codes_in_order():
    text = "noise\nsettle code 30 periods 16 verdict 1\nsettle code 31 periods 5 verdict 1\nsettle code 32 periods 20 verdict 2\n"
    assert ring.settle_log(text, [30, 31, 32, 33]) == [(30, 16, 1), (31, 5, 1), (32, 20, 2)]


@pytest.mark.parametrize("text", ["", "settle code 31 periods 5 verdict 1\n", "settle code 30 periods 5 verdict 3\n",
                                  "settle code 30 periods 0 verdict 1\n", "settle code 30 periods x verdict 1\n"])
def test_settle_log_refuses_missing_or_garbled_lines(text):
    with pytest.raises(ring_phase.MeasurementError):
        ring.settle_log(text, [30, 31])


@pytest.mark.parametrize("last", ["settle code 31 periods 5", "settle code 31 periods 5 verdict",
                                  "settle code 31 periods 5 verdict 1 2", "settle code 31 periods 5e verdict 1",
                                  "settle code 3l periods 5 verdict 1"])
def test_settle_log_refuses_a_cut_or_garbled_line_after_a_good_one(last):
    print(f"settle log: {last!r} after a good line fails, even though the codes read so far are in order")
    with pytest.raises(ring_phase.MeasurementError, match="settle line"):
        ring.settle_log(f"settle code 30 periods 16 verdict 1\n{last}\n", [30, 31])


def test_settle_holds_known_answers():
    print("settle holds: the start hold and cap, the carry hold on a one-code step across 31/32 or 15/16, "
          "a stride through a carry, the plain hold elsewhere")
    assert ring.settle_holds([30, 31, 32, 33]) == ([8, 5, 14, 5], [44, 20, 20, 20])
    assert ring.settle_holds([17, 16, 15, 14]) == ([8, 5, 14, 5], [44, 20, 20, 20])

    # hold a strided jump through a carry as a carry step
    assert ring.settle_holds([28, 32, 36]) == ([8, 14, 5], [44, 20, 20])

    # an approach of 30 periods is counted in the first code's hold and cap
    walk = [ring.Segment(3, 28, 24, 0), ring.Segment(3, 27, 2, 0), ring.Segment(3, 26, 2, 0), ring.Segment(3, 25, 2, 0)]
    assert ring.settle_holds([24, 20, 16, 12], walk) == ([35, 5, 5, 14], [50, 20, 20, 20])
    walk = [ring.Segment(3, 34, 24, 0), ring.Segment(3, 33, 2, 0), ring.Segment(3, 32, 2, 0), ring.Segment(3, 31, 2, 0)]
    assert ring.settle_holds([30, 26], walk) == ([44, 5], [50, 20])


def test_carry_tests_in_either_direction():
    print("carry tests: one code across 15/16, 31/32 or 47/48 in either direction, or any jump through them")
    assert ring.carry_step(31, 32) and ring.carry_step(16, 15) and ring.carry_step(47, 48)
    assert not ring.carry_step(30, 32) and not ring.carry_step(32, 33) and not ring.carry_step(14, 15)
    assert ring.passes_carry(44, 48) and ring.passes_carry(48, 44) and ring.passes_carry(15, 16)
    assert not ring.passes_carry(32, 36) and not ring.passes_carry(16, 20) and not ring.passes_carry(12, 15)


def test_settle_task_holds_by_the_one_rule(monkeypatch):
    print("settle task: the bench's sweep from 28 in steps of four holds 8, 14, 5 periods, capped at 44, 20, 20")
    seen = []
    monkeypatch.setattr(ring, "settle_script", lambda codes, holds, caps, vdd: seen.append((holds, caps)) or [])
    ring.Runner("tt", 27.0, "unused", None, 1).settle_task(27.0, 3, [28, 32, 36], "up")
    assert seen == [([8, 14, 5], [44, 20, 20])]


def ramps(times, rises, period, vdd, edge=20e-12):
    """A wave that ramps up at each rise and down half a period later, crossing vdd/2 exactly there."""
    points, levels = [0.0], [0.0]
    for rise in rises:
        for at, low_first in ((rise, True), (rise + period / 2, False)):
            points += [at - edge / 2, at + edge / 2]
            levels += [0.0, vdd] if low_first else [vdd, 0.0]
    return np.interp(times, points, levels)


def sweep_waves(paths, vdd=1.2, period=2.5e-9, step=5e-12, extra=None):
    """Taps whose p0 phase follows paths (UI per period, one list per code), tap k 0.5 k UI after p0 plus
    extra[k] (one phase per period) where given, and injp rising at every period start."""
    phases = np.concatenate(paths)
    count = phases.size
    times = np.arange(0, (count + 0.5) * period, step)
    waves = {"time": times, "v(injp)": ramps(times, np.arange(1, count + 1) * period, period, vdd)}
    for tap in range(8):
        tap_phases = phases + 0.5 * tap + np.asarray((extra or {}).get(tap, 0.0))
        offset = tap_phases % ring_phase.PERIOD_UI / ring_phase.PERIOD_UI * period
        waves[f"v(p{tap})"] = ramps(times, np.arange(count) * period + offset, period, vdd)
    return waves


def entries_of(waves, segments, verdicts, vdd=1.2):
    reference = ring_phase.crossings(waves["time"], waves["v(injp)"], vdd / 2)
    return ring.settled_entries(waves, segments, verdicts, reference, vdd)


def off_by(phases, p0):
    """Largest distance of the eight tap phases from p0 with taps 0.5 UI apart, across the period wrap."""
    return float(np.max(np.abs(ring_phase.wrap(np.array(phases) - p0 - 0.5 * np.arange(8)))))


def alternating(size, amount):
    return amount * (-1.0) ** np.arange(size)


SETTLING = list(1.0 + 0.04 * 0.6 ** np.arange(1, 7))
BEATING = list(1.0 + 0.03 * np.arange(1, 9))


def test_settled_entries_extrapolate_an_exponential_settle():
    print("settled entries: p0 settling to 1.0 UI at a ratio of 0.6 reads 1.0, though its last period is 0.0019 UI off")
    waves = sweep_waves([[1.2] * 8, SETTLING])
    segments = [ring.Segment(3, 30, 8, 4), ring.Segment(3, 31, 6, 4)]
    entries = entries_of(waves, segments, [1, 1])
    assert [entry["locked"] for entry in entries] == [True, True]
    assert off_by(entries[0]["phases"], 1.2) < 1e-4
    assert off_by(entries[1]["phases"], 1.0) < 3e-4
    assert entries[1]["settle_ui"] == pytest.approx(-(SETTLING[-1] - 1.0), rel=0.05)
    assert SETTLING[-1] - 1.0 > 0.0015


def test_settled_entries_carry_a_settling_tap_distance_at_p0s_rate():
    print("settled entries: p4's distance from p0 settling from 2.1 to 2.0 UI at p0's rate reads 2.0 UI, p0's "
          "shift alone would leave it 0.0047 UI late")
    excess = np.concatenate([np.zeros(8), 0.1 * 0.6 ** np.arange(1, 7)])
    waves = sweep_waves([[1.2] * 8, SETTLING], extra={4: excess})
    segments = [ring.Segment(3, 30, 8, 4), ring.Segment(3, 31, 6, 4)]
    entry = entries_of(waves, segments, [1, 1])[1]
    assert entry["locked"]
    assert entry["phases"][4] == pytest.approx(3.0, abs=3e-4)
    assert entry["phases"][3] == pytest.approx(2.5, abs=3e-4) and entry["phases"][5] == pytest.approx(3.5, abs=3e-4)
    assert 0.1 * 0.6 ** 6 > 0.004


def test_settled_entries_take_the_sweeps_verdict_on_a_beating_code():
    print("settled entries: a beating code not held is unlocked and keeps its last phase, a miss before it changes nothing")
    waves = sweep_waves([[1.2] * 8, SETTLING, BEATING])
    segments = [ring.Segment(3, 30, 8, 4), ring.Segment(3, 31, 6, 4), ring.Segment(3, 32, 8, 4)]
    entries = entries_of(waves, segments, [1, 1, 2])
    assert [entry["locked"] for entry in entries] == [True, True, False]
    assert entries[2]["settle_ui"] == 0.0 and entries[2]["phases"][0] == pytest.approx(BEATING[-1], abs=1e-4)
    entries = entries_of(waves, segments, [1, 2, 1])
    assert [entry["locked"] for entry in entries] == [True, False, True]
    assert entries[1]["settle_ui"] == 0.0 and entries[1]["phases"][0] == pytest.approx(SETTLING[-1], abs=1e-4)


def test_settled_entries_skip_segments_that_do_not_measure():
    print("settled entries: an approach segment takes no verdict, and the code after it is read from its own start")
    waves = sweep_waves([[0.6] * 6, [1.2] * 8, SETTLING])
    segments = [ring.Segment(3, 28, 6, 0), ring.Segment(3, 30, 8, 4), ring.Segment(3, 31, 6, 4)]
    entries = entries_of(waves, segments, [1, 1])
    assert [entry["code"] for entry in entries] == [30, 31]
    assert entries[1]["phases"][0] == pytest.approx(1.0, abs=3e-4)


@pytest.mark.parametrize("amount, locked", [(0.049, True), (0.051, False)])
@pytest.mark.parametrize("tap", [1, 7])
def test_settled_entries_hold_the_tap_spread_limit(tap, amount, locked):
    print(f"settled entries: p{tap} swinging {amount} UI about its place is {'in' if locked else 'out of'} lock")
    assert ring_phase.LOCK_SPREAD_UI == 0.05
    waves = sweep_waves([[1.2] * 8], extra={tap: alternating(8, amount)})
    entry, = entries_of(waves, [ring.Segment(3, 30, 8, 4)], [1])
    assert entry["locked"] is locked
    assert entry["spread_ui"] == pytest.approx(amount, abs=2e-4)


@pytest.mark.parametrize("worst", [1, 7])
def test_settled_entries_report_the_worst_tap_spread_in_either_order(worst):
    print(f"settled entries: p1 and p7 swinging 0.03 and 0.051 UI, the larger on p{worst}, read 0.051 UI")
    extra = {1: alternating(8, 0.051 if worst == 1 else 0.03), 7: alternating(8, 0.051 if worst == 7 else 0.03)}
    entry, = entries_of(sweep_waves([[1.2] * 8], extra=extra), [ring.Segment(3, 30, 8, 4)], [1])
    assert entry["spread_ui"] == pytest.approx(0.051, abs=2e-4) and not entry["locked"]


def test_settled_entries_refuse_missing_or_garbled_input():
    print("settled entries: a verdict missing or unknown, a tap missing or not finite, or waveforms ending early, fail")
    waves = sweep_waves([[1.2] * 8, SETTLING])
    segments = [ring.Segment(3, 30, 8, 4), ring.Segment(3, 31, 6, 4)]
    for verdicts in ([1], [1, 1, 1], [1, 3], [0, 1]):
        with pytest.raises(ring_phase.MeasurementError):
            entries_of(waves, segments, verdicts)
    with pytest.raises(ring_phase.MeasurementError):
        entries_of(waves, segments + [ring.Segment(3, 32, 6, 4)], [1, 1, 1])
    with pytest.raises(ring_phase.MeasurementError):
        entries_of(sweep_waves([[1.2] * 8, SETTLING[:3]]), [segments[0], ring.Segment(3, 31, 3, 4)], [1, 1])
    without = {name: wave for name, wave in waves.items() if name != "v(p5)"}
    with pytest.raises(ring_phase.MeasurementError):
        entries_of(without, segments, [1, 1])
    garbled = dict(waves, **{"v(p2)": np.where(waves["time"] > 10e-9, np.nan, waves["v(p2)"])})
    with pytest.raises(ring_phase.MeasurementError):
        entries_of(garbled, segments, [1, 1])
    with pytest.raises(ring_phase.MeasurementError):
        ring.settled_entries(waves, segments, [1, 1], np.array([1e-9]), 1.2)


def test_ring_bench_lists_every_block_its_decks_instantiate():
    import tomllib
    config = tomllib.loads((ring.spice.ROOT / "signoff" / "swaplane.toml").read_text())
    bench, = [bench for bench in config["bench"] if bench["name"] == "ring"]
    included = re.findall(r"(?im)^\.include\s+circuits/(\w+)\.sp", ring.DECK.read_text())
    assert set(included) == set(ring.CELLS)
    assert set(ring.CELLS) | set(ring_deck.PAD_CELLS) <= set(bench["cell"])


def test_extrapolated_phase_of_a_settled_code():
    assert ring_phase.extrapolated(exponential(1.0, 0.04, 0.6)[:6]) == pytest.approx(1.0, abs=1e-9)
    ringing = [1.0, 1.02, 0.99]
    assert ring_phase.extrapolated(ringing) == 0.99
    assert ring_phase.extrapolated(exponential(1.0, 0.5, 0.95)[:3]) == pytest.approx(exponential(1.0, 0.5, 0.95)[2])
    with pytest.raises(ring_phase.MeasurementError):
        ring_phase.extrapolated([1.0, 1.1])
    with pytest.raises(ring_phase.MeasurementError):
        ring_phase.extrapolated([1.0, np.nan, 1.1])
