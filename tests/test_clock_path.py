# Clock-path combination and checks
import pytest

from benches import clock_path, ring_deck

UI_PS = 625.0


def taps_at(code, base=300.0, slope=10.0):
    """Eight taps 0.5 UI apart, all moving slope ps a code."""
    return [base + slope * code + 0.5 * UI_PS * tap for tap in range(8)]


def cut_at(code, buffer_ps, small_error=0.0, rot_extra=0.0):
    """What the cut would measure: the taps (off the small deck by small_error) and each sampler clock
    buffer_ps after the tap that feeds it, tap 2k + rot."""
    taps = [value - small_error for value in taps_at(code)]
    clocks = {rot: [taps[2 * index + rot] + buffer_ps + rot * rot_extra for index in range(4)] for rot in (0, 1)}
    return dict(taps=taps, clocks=clocks)


def test_combine_adds_buffer_and_aperture_on_the_right_taps():
    print("d_ck: sampler k on rot 1 follows tap 2k + 1, plus the buffer and the aperture, each counted once")
    curve = {code: taps_at(code) for code in (10, 20, 30)}
    cut = {10: cut_at(10, 250.0, rot_extra=4.0), 30: cut_at(30, 250.0, rot_extra=4.0)}
    found = clock_path.combine(curve, cut, aperture_ps=40.0)
    for code in (10, 20, 30):
        for index in range(4):
            assert found[(0, code)][index] == pytest.approx(curve[code][2 * index] + 250.0 + 40.0)
            assert found[(1, code)][index] == pytest.approx(curve[code][2 * index + 1] + 254.0 + 40.0)


def test_combine_interpolates_the_correction_between_anchors():
    print("d_ck: a small-deck error of 0 ps at code 10 and 20 ps at code 30 is 10 ps at code 20, 20 ps beyond")
    curve = {code: taps_at(code) for code in (10, 20, 30, 40)}
    cut = {10: cut_at(10, 250.0, small_error=0.0), 30: cut_at(30, 250.0, small_error=20.0)}
    found = clock_path.combine(curve, cut, aperture_ps=0.0)
    assert found[(0, 20)][0] == pytest.approx(curve[20][0] + 250.0 - 10.0)
    assert found[(0, 40)][0] == pytest.approx(curve[40][0] + 250.0 - 20.0)
    for order in ({30: cut[30], 10: cut[10]}, cut):
        assert clock_path.combine(curve, order, 0.0)[(0, 20)][0] == pytest.approx(found[(0, 20)][0])


def test_combine_skips_unlocked_codes_and_refuses_an_unlocked_anchor():
    curve = {10: taps_at(10), 12: None, 30: taps_at(30)}
    cut = {10: cut_at(10, 250.0), 30: cut_at(30, 250.0)}
    found = clock_path.combine(curve, cut, 0.0)
    assert (0, 12) not in found and (1, 12) not in found
    with pytest.raises(clock_path.ClockPathError):
        clock_path.combine({10: taps_at(10), 30: None}, cut, 0.0)
    with pytest.raises(clock_path.ClockPathError):
        clock_path.combine(curve, {}, 0.0)


def test_curve_check_signs_and_wraps_the_difference():
    print("check: small deck 6 ps later than the cut reads +6 ps, also across the period wrap")
    curve = {10: [2497.0] + taps_at(10)[1:]}
    cut_taps = [1.0] + [value - 6.0 for value in taps_at(10)[1:]]
    found = clock_path.curve_check(curve, {10: dict(taps=cut_taps)})
    assert found[10][0] == pytest.approx(-4.0)
    assert found[10][1:] == pytest.approx([6.0] * 7)


def test_choose_anchors_quarter_and_three_quarters():
    assert clock_path.choose_anchors(list(range(10, 51, 2))) == [20, 40]
    assert clock_path.choose_anchors([30, 32]) == [30, 32]
    with pytest.raises(clock_path.ClockPathError):
        clock_path.choose_anchors([30])


def test_curve_parts_sweep_away_from_the_centre():
    print("small deck: one run up from the centre and one down, whatever the job count")
    parts = clock_path.curve_parts([20, 22, 24, 26, 28, 30, 32], 26)
    assert parts == [[26, 28, 30, 32], [24, 22, 20]]
    assert clock_path.curve_parts([26, 28], 26) == [[26, 28]]


def test_ring_curve_splits_the_same_at_any_job_count(monkeypatch, tmp_path):
    print("small deck: 1 and 5 jobs hand the same codes to the same runs")
    seen = {}

    def run(corner, band, centre, codes, folder, waveform, temp, to_edge):
        seen.setdefault(folder.name, []).append(list(codes))
        return {code: [0.0] * 8 for code in codes}

    monkeypatch.setattr(clock_path, "curve_run", run)
    for jobs in (1, 5):
        clock_path.ring_curve("tt", 2, range(20, 50, 2), tmp_path, jobs, centre=34, waveform="pads")
    assert seen and all(parts[0] == parts[1] for parts in seen.values())
    assert sorted(seen) == ["curve_0", "curve_1"]


def test_ring_curve_refuses_codes_outside_the_dac(tmp_path):
    with pytest.raises(clock_path.ClockPathError):
        clock_path.ring_curve("tt", 3, [10, 64], tmp_path)
    with pytest.raises(clock_path.ClockPathError):
        clock_path.ring_curve("tt", 3, [], tmp_path)


def test_simplified_keeps_the_corners_only():
    print("pad sources: a triangle keeps its three corners, a straight line its two ends")
    import numpy as np
    times = np.linspace(0, 2e-9, 401)
    triangle = np.interp(times, [0, 0.7e-9, 2e-9], [0.0, 0.45, 0.0])
    assert list(times[clock_path.simplified(times, triangle)]) == pytest.approx([0, 0.7e-9, 2e-9])
    assert len(clock_path.simplified(times, 0.2 + 0.1 * times / 2e-9)) == 2
    with pytest.raises(clock_path.ClockPathError):
        clock_path.simplified(times, triangle[:10])


def test_pad_sources_double_the_pad_levels_through_50_ohm():
    print("pad sources: a 0.45 V pad level needs a 0.9 V source behind 50 ohm, the other pad the opposite")
    import numpy as np
    grid = np.arange(0, 2.5e-9, 5e-12)
    ckp = np.where(grid < 1.25e-9, 0.45, 0.0)
    lines = clock_path.pad_sources((grid, ckp, 0.45 - ckp))
    source_p = [line for line in lines if line.startswith("vckp")][0]
    values = [float(value) for value in source_p.split("pwl(")[1].split(")")[0].split()[1::2]]
    assert max(values) == pytest.approx(0.9) and min(values) == pytest.approx(0.0)
    assert values[1] == pytest.approx(0.9)
    source_n = [line for line in lines if line.startswith("vckn")][0]
    assert float(source_n.split("pwl(")[1].split()[1]) == pytest.approx(0.0)
    assert "rckp ckp_src ckp_rx 50" in lines and "rckn ckn_src ckn_rx 50" in lines


def test_pad_sources_without_breakpoints_hold_the_same_wave():
    print("pad sources: the behavioural source holds the PWL source's points, repeated each period after the delay")
    import numpy as np
    grid = np.arange(0, 2.5e-9, 5e-12)
    ckp = np.where(grid < 1.25e-9, 0.45, 0.0)
    pwl = clock_path.pad_sources((grid, ckp, 0.45 - ckp))
    behavioural = clock_path.pad_sources((grid, ckp, 0.45 - ckp), breakpoints=False)
    source = [line for line in behavioural if line.startswith("bckp")][0]
    assert "floor((time - 5e-10)/2.5e-09)" in source and source.split("?")[1].split(":")[0].strip() == "0.9"
    points = [float(value) for value in source.split("pwl(")[1].rstrip(")").split(",")[1:]]
    levels = points[1::2]
    reference = [line for line in pwl if line.startswith("vckp")][0]
    assert levels == [float(value) for value in reference.split("pwl(")[1].split(")")[0].split()[3::2]]
    assert [line for line in behavioural if line.startswith("r")] == [line for line in pwl if line.startswith("r")]


def test_injection_load_is_the_spine_with_fifteen_shaper_inputs():
    print("spine: 100 fF a side in four segments, with 15 rings' shaper gates between them, no MIM stand-in")
    lines = clock_path.injection_load()
    for side in ("p", "n"):
        spine = [line for line in lines if line.startswith(f"xspine{side}")]
        assert len(spine) >= 4
        assert sum(float(line.split("c=")[1].rstrip("f")) for line in spine) == pytest.approx(100)
        for kind, width in (("pmos", "0.6u"), ("nmos", "0.3u")):
            gates = [line for line in lines if line.startswith(f"xother{side}") and kind in line]
            assert all(line.split()[2] == f"inj{side}" and f"w={width}" in line for line in gates)
            assert sum(int(line.split("m=")[1].split()[0]) for line in gates) == 15
    assert not any("cap_cmim" in line for line in lines)


def test_every_deck_loads_clk_rx_alike():
    print("spine: the pad, small and cut decks carry the same injection load")
    import numpy as np
    grid = np.arange(0, 2.5e-9, 5e-12)
    ckp = np.where(grid < 1.25e-9, 0.45, 0.0)
    load = [line for line in clock_path.injection_load() if not line.startswith("*")]
    for deck in (clock_path.pad_deck("tt"), clock_path.small_deck("tt", 3, 32, 10e-9, (grid, ckp, 0.45 - ckp)),
                 clock_path.cut_deck("tt", 3, 32, (grid, ckp, 0.45 - ckp))):
        lines = deck.splitlines()
        assert [line for line in lines if line.startswith(("xspine", "xother"))] == load


def test_stepped_small_deck_keeps_its_clock_pads():
    print("small deck: stepping the codes keeps one set of pad sources, with the waveform's levels")
    import numpy as np
    grid = np.arange(0, 2.5e-9, 5e-12)
    ckp = np.where(grid < 1.25e-9, 0.45, 0.0)
    segments = clock_path.curve_segments(3, 32, [29]) + [ring_deck.Segment(3, 29, 10, 0)]
    lines = clock_path.curve_deck("tt", 3, 32, segments, (grid, ckp, 0.45 - ckp), None, ["echo swept"]).splitlines()
    for name in ("bckp", "rckp", "bckn", "rckn"):
        assert len([line for line in lines if line.split()[:1] == [name]]) == 1
    assert not any(line.split()[:1] in (["vckp"], ["vckn"]) for line in lines)
    assert "0.9" in next(line for line in lines if line.startswith("bckp"))
    assert any(line.startswith("vd0 d0 0 pwl(") for line in lines)
    assert "echo swept" in lines and "run" not in lines


# --- settled curve runs

PERIOD = clock_path.PERIOD
PAD_AT = 0.16e-9
VDD = 1.2


def ramps(times, rises, level=VDD, edge=20e-12):
    """A wave that ramps up at each rise and down half a period later, crossing level/2 exactly there."""
    import numpy as np
    points, levels = [0.0], [0.0]
    for rise in rises:
        points += [rise - edge / 2, rise + edge / 2, rise + PERIOD / 2 - edge / 2, rise + PERIOD / 2 + edge / 2]
        levels += [0.0, level, level, 0.0]
    return np.interp(times, points, levels)


def small_deck_waves(paths, jitter_tap=None):
    """Clock pads crossing PAD_AT into every period, p0 at the phases of paths (UI after the pad crossing,
    one list per segment, one phase per period) and tap k 0.5 k UI after p0. A jittering tap moves
    0.06 UI either way on alternate periods."""
    import numpy as np
    phases = np.concatenate([np.asarray(path, dtype=float) for path in paths])
    count = phases.size
    times = np.arange(0, (count + 0.5) * PERIOD, 5e-12)
    starts = PAD_AT + np.arange(count) * PERIOD
    ckp = 0.45 + 0.45 * (ramps(times, starts, 2.0) - 1.0)
    waves = {"time": times, "v(ckp_rx)": ckp, "v(ckn_rx)": 0.9 - ckp}
    for tap in range(8):
        offset = phases + 0.5 * tap
        if tap == jitter_tap:
            offset = offset + 0.06 * (-1.0) ** np.arange(count)
        waves[f"v(p{tap})"] = ramps(times, starts + offset / 4 * PERIOD)
    return waves


def settling(start, final, count, ratio=0.6):
    return [final + (start - final) * ratio ** period for period in range(1, count + 1)]


def expected_ps(p0_ui):
    return [(p0_ui + 0.5 * tap) % 4 * UI_PS for tap in range(8)]


def test_curve_segments_approach_only_a_run_off_the_centre():
    print("curve segments: the down run settles at 28 and walks 27, 26, 25; the up run starts at its first code")
    from benches import ring
    approach = clock_path.curve_segments(3, 28, [24, 20])
    assert [(segment.code, segment.cycles, segment.measure) for segment in approach] == \
        [(28, ring.LOCK_START, 0), (27, 2, 0), (26, 2, 0), (25, 2, 0)]
    assert clock_path.curve_segments(3, 28, [28, 32]) == []


SETTLED_LOG = ("settle code 24 periods 37 verdict 1\nsettle code 20 periods 6 verdict 1\n"
               "settle code 16 periods 20 verdict 2\n")


def test_taken_codes_read_a_run_that_ends_at_its_first_miss():
    print("taken codes: 24 and 20 settled, 16 not held after 20 periods ends the run")
    assert clock_path.taken_codes("noise\n" + SETTLED_LOG, [24, 20, 16, 12]) == [(24, 37, 1), (20, 6, 1), (16, 20, 2)]
    assert clock_path.taken_codes(SETTLED_LOG, [24, 20, 16], to_edge=False)[-1] == (16, 20, 2)


@pytest.mark.parametrize("text", [
    "",
    SETTLED_LOG.replace("periods 6 ", "periods "),
    SETTLED_LOG.replace("periods 6 ", "periods six "),
    SETTLED_LOG.replace("code 20", "code 12"),
    "settle code 20 periods 6 verdict 1\nsettle code 24 periods 37 verdict 1\n",
    SETTLED_LOG.replace("periods 6 verdict 1", "periods 6 verdict 2"),
    "settle code 24 periods 37 verdict 1\nsettle code 20 periods 6 verdict 1\n",
    SETTLED_LOG.replace("verdict 2", "verdict"),
])
def test_taken_codes_refuse_garbled_reordered_or_cut_logs(text):
    print("taken codes: a garbled, reordered or cut settle log, or a run going on past a miss, fails")
    from benches import ring
    with pytest.raises((clock_path.ClockPathError, ring.MeasurementError)):
        clock_path.taken_codes(text, [24, 20, 16, 12])


def test_curve_run_splits_the_approach_from_the_first_code(monkeypatch, tmp_path):
    print("curve run: the down run from 28 takes 24 and 20 settled and ends at 16, each code at its own phase")
    import numpy as np
    from benches import ring
    paths = [[0.2] * 30, settling(0.2, 0.15, 7), settling(0.15, 0.05, 6), list(0.05 + 0.03 * np.arange(1, 21))]
    waves = small_deck_waves(paths)
    decks = []

    def run_timed(deck, folder, name, may_fail=()):
        decks.append(deck)
        return SETTLED_LOG, 12.0

    monkeypatch.setattr(clock_path.spice, "run_timed", run_timed)
    monkeypatch.setattr(clock_path.ring_deck, "read_raw", lambda path: dict(waves))
    grid = np.arange(0, 2.5e-9, 5e-12)
    ckp = np.where(grid < 1.25e-9, 0.45, 0.0)
    found = clock_path.curve_run("tt", 3, 28, [24, 20, 16, 12], tmp_path, (grid, ckp, 0.45 - ckp), None)
    assert list(found) == [24, 20, 16] and found[16] is None
    assert found[24] == pytest.approx(expected_ps(0.15), abs=0.1)
    assert found[20] == pytest.approx(expected_ps(0.05), abs=0.1)
    lines = decks[0].splitlines()
    assert "compose sweep_codes values 24 20 16 12" in lines and "compose sweep_holds values 35 5 5 14" in lines
    assert "compose sweep_caps values 50 20 20 20" in lines
    assert "run" in lines and lines.count("quit") == 1
    monkeypatch.setattr(clock_path.spice, "run_timed", lambda *args, **options: (SETTLED_LOG.replace("37", "33"), 12.0))
    with pytest.raises(clock_path.ClockPathError):
        clock_path.curve_run("tt", 3, 28, [24, 20, 16, 12], tmp_path, (grid, ckp, 0.45 - ckp), None)


def test_curve_run_keeps_every_code_the_script_took(monkeypatch, tmp_path):
    print("curve run: with p3 swinging 0.06 UI about its place every code is unlocked, and the curve still ends "
          "where the settle script ended")
    import numpy as np
    paths = [[0.2] * 30, settling(0.2, 0.15, 7), settling(0.15, 0.05, 6), list(0.05 + 0.03 * np.arange(1, 21))]
    waves = small_deck_waves(paths, jitter_tap=3)
    monkeypatch.setattr(clock_path.spice, "run_timed", lambda *args, **options: (SETTLED_LOG, 12.0))
    monkeypatch.setattr(clock_path.ring_deck, "read_raw", lambda path: dict(waves))
    grid = np.arange(0, 2.5e-9, 5e-12)
    ckp = np.where(grid < 1.25e-9, 0.45, 0.0)
    found = clock_path.curve_run("tt", 3, 28, [24, 20, 16, 12], tmp_path, (grid, ckp, 0.45 - ckp), None)
    assert found == {24: None, 20: None, 16: None}
