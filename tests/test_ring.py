# Ring bench measurements
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from benches import ring
from benches.ring import MeasurementError, Segment

PERIOD = 2.5e-9
VDD = 1.2


def clock(frequency, delay=0.0, stop=40e-9, step=5e-12):
    time_axis = np.arange(0, stop, step)
    wave = VDD / 2 * (1 + np.sin(2 * np.pi * frequency * (time_axis - delay)))
    return time_axis, wave


def taps_waves(spacing_error=0.0, stop=40e-9):
    """injp and eight taps at 400 MHz, p_k lagging p0 by k x 0.5 UI, p0 lagging injp by 0.3 ns."""
    time_axis, injp = clock(400e6, stop=stop)
    waves = {"time": time_axis, "v(injp)": injp}
    for k in range(ring.TAPS):
        delay = 0.3e-9 + k * ring.UI / 2 + (spacing_error if k == 2 else 0.0)
        waves[f"v(p{k})"] = clock(400e6, delay, stop=stop)[1]
    return waves


def test_crossings_finds_rising_edges_only():
    time_axis, wave = clock(400e6, delay=0.1e-9, stop=10e-9)
    edges = ring.crossings(time_axis, wave, VDD / 2)
    assert np.allclose(edges, 0.1e-9 + PERIOD * np.arange(4), atol=0.2e-12)


def test_crossings_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        ring.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        ring.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasurementError):
        ring.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_frequency_of_known_clocks():
    for expected in (400e6, 200e6):
        time_axis, wave = clock(expected)
        edges = ring.crossings(time_axis, wave, VDD / 2)
        assert ring.frequency(edges, 10e-9, 40e-9) == pytest.approx(expected, rel=1e-5)


def test_frequency_needs_edges():
    with pytest.raises(MeasurementError):
        ring.frequency([1e-9, 2e-9], 0, 5e-9)


def test_phase_sign_and_size():
    time_axis, reference = clock(400e6)
    reference_edges = ring.crossings(time_axis, reference, VDD / 2)
    lagging = ring.crossings(time_axis, clock(400e6, 0.3e-9)[1], VDD / 2)
    leading = ring.crossings(time_axis, clock(400e6, -0.3e-9)[1], VDD / 2)
    centre, spread = ring.mean_phase(ring.phase_samples(reference_edges, lagging, 10e-9, 40e-9))
    assert centre == pytest.approx(0.48, abs=1e-3)
    assert spread < 1e-3
    centre, _ = ring.mean_phase(ring.phase_samples(reference_edges, leading, 10e-9, 40e-9))
    assert centre == pytest.approx(4 - 0.48, abs=1e-3)


def test_mean_phase_across_the_wrap():
    centre, spread = ring.mean_phase([3.98, 0.02, 3.99, 0.01])
    assert min(centre, 4 - centre) < 1e-9
    assert spread == pytest.approx(0.02, abs=1e-9)
    with pytest.raises(MeasurementError):
        ring.mean_phase([])


def test_lock_flag():
    assert ring.is_locked(400e6, 0.01)
    assert ring.is_locked(399.8e6, 0.01)
    assert not ring.is_locked(400.6e6, 0.01)
    assert not ring.is_locked(399.4e6, 0.01)
    assert not ring.is_locked(400e6, 0.08)


def test_code_at_frequency():
    f_free = 380e6 + 1e6 * np.arange(64)
    assert ring.code_at_frequency(f_free) == pytest.approx(20.0)
    with pytest.raises(MeasurementError):
        ring.code_at_frequency(f_free[::-1])
    with pytest.raises(MeasurementError):
        ring.code_at_frequency(f_free + 100e6)


def test_lock_edges_both_visible():
    f_free = 380e6 + 1e6 * np.arange(64)
    locked = (np.arange(64) >= 8) & (np.arange(64) <= 33)
    edges = ring.lock_edges(locked, f_free)
    assert (edges["low_code"], edges["high_code"]) == (8, 33)
    assert edges["f_low"] == pytest.approx(388e6)
    assert edges["f_high"] == pytest.approx(413e6)
    assert not edges["mirrored"]


def test_lock_edges_step_over_one_upset_code():
    f_free = 380e6 + 1e6 * np.arange(64)
    locked = (np.arange(64) >= 8) & (np.arange(64) <= 33)
    locked[30] = False
    locked[10] = False
    edges = ring.lock_edges(locked, f_free)
    assert (edges["low_code"], edges["high_code"]) == (8, 33)
    locked[31] = False
    assert ring.lock_edges(locked, f_free)["high_code"] == 29


def test_lock_edges_mirror_a_hidden_edge():
    f_free = 380e6 + 1e6 * np.arange(64)
    low_hidden = np.arange(64) <= 30
    edges = ring.lock_edges(low_hidden, f_free)
    assert edges["mirrored"]
    assert edges["low_code"] == pytest.approx(10.0)
    assert edges["f_low"] == pytest.approx(390e6)
    high_hidden = np.arange(64) >= 12
    edges = ring.lock_edges(high_hidden, f_free)
    assert edges["high_code"] == pytest.approx(28.0)
    assert edges["f_high"] == pytest.approx(408e6)


def test_codes_between_stop_at_the_codes():
    edges = ring.lock_edges(np.arange(64) >= 40, 345e6 + 1e6 * np.arange(64))
    assert edges["high_code"] == pytest.approx(70.0)
    assert ring.codes_between(edges) == range(40, 64)
    edges = ring.lock_edges(np.arange(64) <= 25, 392e6 + 1e6 * np.arange(64))
    assert edges["low_code"] == pytest.approx(-9.0)
    assert ring.codes_between(edges) == range(0, 26)
    edges = ring.lock_edges((np.arange(64) >= 8) & (np.arange(64) <= 33), 380e6 + 1e6 * np.arange(64))
    assert ring.codes_between(edges) == range(8, 34)


def test_lock_edges_reject_missing_lock():
    f_free = 380e6 + 1e6 * np.arange(64)
    with pytest.raises(MeasurementError):
        ring.lock_edges(np.zeros(64, dtype=bool), f_free)
    with pytest.raises(MeasurementError):
        ring.lock_edges(np.ones(64, dtype=bool), f_free)
    with pytest.raises(MeasurementError):
        ring.lock_edges(np.ones(10, dtype=bool), f_free)


def test_detune_sign_and_scale():
    x = ring.detune([390e6, 400e6, 414e6], 386e6, 414e6)
    assert np.allclose(x, [10 / 14, 0, -1])
    x = ring.detune([384e6, 398e6, 405e6], 384e6, 412e6)
    assert np.allclose(x, [1, 0, -0.5])
    with pytest.raises(MeasurementError):
        ring.detune([400e6], 414e6, 386e6)


def test_deskew_range_and_step():
    codes = np.arange(40)
    x = (20 - codes) / 20
    phase = 0.02 * codes
    phase[25] += 0.01
    span, step = ring.deskew(phase, x)
    used = np.abs(x) < 0.8
    assert span == pytest.approx(phase[used].max() - phase[used].min())
    assert step == pytest.approx(0.03)
    span_reversed, step_reversed = ring.deskew(phase[::-1], x[::-1])
    assert (span_reversed, step_reversed) == pytest.approx((span, step))


def test_deskew_unwraps_the_period():
    x = np.linspace(0.5, -0.5, 11)
    phase = (3.9 + 0.05 * np.arange(11)) % 4
    span, step = ring.deskew(phase, x)
    assert span == pytest.approx(0.5)
    assert step == pytest.approx(0.05)


def test_deskew_needs_codes():
    with pytest.raises(MeasurementError):
        ring.deskew([0.1, 0.2, 0.3], [0.9, 0.85, -0.9])
    with pytest.raises(MeasurementError):
        ring.deskew([0.1, 0.2], [0.1])
    with pytest.raises(MeasurementError):
        ring.deskew([0.1, np.nan, 0.3], [0.1, 0.0, -0.1])


def test_spacing_errors_pick_the_worst_in_either_order():
    ideal = 0.3 + 0.5 * np.arange(8)
    assert ring.spacing_errors(ideal) == pytest.approx((0.0, 0.0), abs=1e-12)
    even_off = ideal.copy()
    even_off[2] += 0.02
    odd_off = ideal.copy()
    odd_off[5] -= 0.03
    for order in ([even_off, odd_off], [odd_off, even_off]):
        even, odd = ring.spacing_errors(np.array(order))
        assert even == pytest.approx(0.02)
        assert odd == pytest.approx(0.03)


def test_spacing_errors_reject_garbled_phases():
    with pytest.raises(MeasurementError):
        ring.spacing_errors(np.zeros((2, 7)))
    with pytest.raises(MeasurementError):
        ring.spacing_errors(np.full(8, np.nan))


def test_locked_phases_of_synthetic_taps():
    waves = taps_waves(spacing_error=20e-12)
    segments = [Segment(3, 31, 8), Segment(3, 32, 8, 4)]
    entry, = ring.locked_phases(waves, segments, VDD)
    assert entry["locked"]
    assert entry["code"] == 32
    assert entry["phases"][0] == pytest.approx(0.48, abs=1e-3)
    assert entry["phases"][1] - entry["phases"][0] == pytest.approx(0.5, abs=1e-3)
    even, odd = ring.spacing_errors(entry["phases"])
    assert even == pytest.approx(0.032, abs=1e-3)


def test_free_running_window_per_segment():
    time_axis, wave = clock(350e6, stop=60e-9)
    segments = [Segment(0, 0, 12, 0), Segment(0, 1, 12, 8)]
    (segment, f_ring), = ring.free_running({"time": time_axis, "v(p0)": wave}, segments, VDD)
    assert segment.code == 1
    assert f_ring == pytest.approx(350e6, rel=1e-4)


def pulled_ring(frequencies, cycles, pull=1.5e6, step=5e-12):
    """p0 of a ring stepped through frequencies, one segment of cycles each, its frequency swinging by pull
    at the beat with 400 MHz as the running clock drags it."""
    time_axis = np.arange(0, len(frequencies) * cycles * PERIOD, step)
    segment = np.minimum((time_axis // (cycles * PERIOD)).astype(int), len(frequencies) - 1)
    base = np.asarray(frequencies)[segment]
    instant = base + pull * np.sin(2 * np.pi * (base - 400e6) * time_axis)
    phase = np.concatenate(([0.0], np.cumsum(instant[1:] * step)))
    return time_axis, VDD / 2 * (1 + np.sin(2 * np.pi * phase))


@pytest.mark.parametrize("frequencies", [[373.0e6, 373.55e6, 374.1e6, 374.65e6],
                                         [428.1e6, 429.2e6, 430.3e6, 431.4e6]])
def test_free_count_resolves_one_fine_step_on_a_pulled_ring(frequencies):
    cycles = ring.FREE_SETTLE + ring.FREE_MEASURE
    time_axis, wave = pulled_ring(frequencies, cycles)
    segments = [Segment(0, code, cycles, ring.FREE_MEASURE) for code in range(len(frequencies))]
    found = [f for _, f in ring.free_running({"time": time_axis, "v(p0)": wave}, segments, VDD)]
    assert np.all(np.diff(found) > 0)
    assert np.abs(np.array(found) - frequencies).max() < 0.3e6

    # the old count of 4 periods misreads the same ring by more than a step
    short = [Segment(0, code, cycles, 4) for code in range(len(frequencies))]
    misread = [f for _, f in ring.free_running({"time": time_axis, "v(p0)": wave}, short, VDD)]
    assert np.abs(np.array(misread) - frequencies).max() > 0.6e6


def test_oscillation_check():
    waves = taps_waves()
    segments = [Segment(0, 0, 16, 4)]
    assert ring.oscillates(waves, segments, VDD)
    waves["v(p5)"] = np.full_like(waves["time"], VDD)
    assert not ring.oscillates(waves, segments, VDD)


def test_choose_band_from_either_side():
    below = {band: 292e6 + 25e6 * band for band in range(8)}
    assert ring.choose_band(below) == 4
    above = {band: 283e6 + 25e6 * band for band in range(8)}
    assert ring.choose_band(above) == 5
    with pytest.raises(MeasurementError):
        ring.choose_band({0: 400e6})


def test_bit_sources_follow_the_codes():
    segments = [Segment(5, 37, 4), Segment(2, 38, 4)]
    lines = {line.split()[0]: line for line in ring.bit_sources(segments)}
    assert lines["vb0"].startswith("vb0 b0 0 pwl(0 {vdd*1} 1e-08 {vdd*1} 1.005e-08 {vdd*0}")
    assert "pwl(0 {vdd*0} 1e-08 {vdd*0} 1.005e-08 {vdd*1}" in lines["vb1"]
    assert "pwl(0 {vdd*1} 2.01e-08 {vdd*1})" in lines["vd5"]
    assert "1.005e-08 {vdd*0}" in lines["vd0"]


def test_deck_text_needs_code_sources():
    deck = ring.deck_text([Segment(1, 2, 4)], {"p0": 0}, "title\n* hold band and detune codes\nvb0 b0 0 0\n.ic v(p0)=1\n")
    assert "vd5 d5 0 pwl(" in deck and ".ic v(p0)=0" in deck
    with pytest.raises(MeasurementError):
        ring.deck_text([Segment(1, 2, 4)], None, "title\n.ic v(p0)=1\n")


def write_raw(path, names, table, truncate=0):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    data = table.astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[: len(data) - truncate])


def test_read_raw_round_trip(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0), -np.arange(5.0)])
    write_raw(tmp_path / "ok.raw", ["time", "v(injp)", "v(p0)"], table)
    waves = ring.read_raw(tmp_path / "ok.raw")
    assert np.array_equal(waves["v(p0)"], -np.arange(5.0))


def test_read_raw_rejects_bad_files(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0)])
    write_raw(tmp_path / "short.raw", ["time", "v(p0)"], table, truncate=8)
    with pytest.raises(MeasurementError):
        ring.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: nothing\n")
    with pytest.raises(MeasurementError):
        ring.read_raw(tmp_path / "text.raw")
    with pytest.raises(MeasurementError):
        ring.read_raw(tmp_path / "missing.raw")


def test_strided_codes_keep_both_ends():
    assert ring.strided(0, 63, 2)[:3] == [0, 2, 4] and ring.strided(0, 63, 2)[-2:] == [62, 63]
    assert ring.strided(41, 0, -2)[:2] == [41, 39] and ring.strided(41, 0, -2)[-2:] == [1, 0]
    assert ring.strided(0, 63, 1) == list(range(64))


def test_fill_between_interpolates_phases_the_short_way_round():
    print("filled codes: phases between 3.9 and 0.1 UI pass through 0, not through 2")
    entries = {code: dict(code=code, band=2, f_ring=4e8, locked=True, phases=[3.9 if code == 10 else 0.1] * 8)
               for code in (10, 12)}
    entries[14] = dict(code=14, band=2, f_ring=4.1e8, locked=False, phases=[0.5] * 8)
    full = ring.fill_between(entries)
    assert len(full) == ring.CODES
    assert full[11]["measured"] is False and full[10]["measured"] is True
    assert ring.wrap(full[11]["phases"][0]) == pytest.approx(0.0, abs=1e-9)
    assert full[11]["locked"] and not full[13]["locked"]
    assert full[0]["code"] == 0 and full[0]["phases"] == entries[10]["phases"]
    assert full[63]["locked"] is False


# fixed split of the sweeps

class Recorder:
    """Runner whose transients only note their codes, answering from a lock map and a frequency table. A
    settle sweep ends LOCK_PAST codes past the lock, as the settle script ends it."""

    def __init__(self, jobs, locked=None, f_bands=None):
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.runner = ring.Runner("tt", 27.0, "unused", self.pool, jobs)
        self.runner.log = lambda message: print("  ", message)
        self.runs = []
        locked = locked if locked is not None else np.ones(ring.CODES, dtype=bool)
        f_bands = f_bands or {band: 350e6 + 20e6 * band for band in range(ring.BANDS)}

        def band_task(temp, bands):
            self.runs.append(("bands", tuple(bands)))
            return lambda: {band: f_bands[band] for band in bands}

        def free_task(temp, band, codes, probe_code=None):
            self.runs.append(("free", tuple(codes), probe_code in codes))
            delays = [(20e-12, 21e-12)] * 4 if probe_code in codes else None
            return lambda: ({code: 380e6 + 1e6 * code for code in codes}, delays)

        def settle_task(temp, band, codes, tag):
            taken, misses = [], 0
            for code in codes:
                taken.append(code)
                misses = 0 if locked[code] else misses + 1
                if misses >= ring.LOCK_PAST:
                    break
            self.runs.append((tag, tuple(taken)))
            return lambda: [dict(code=code, band=band, f_ring=4e8, locked=bool(locked[code]), measured=True,
                                 periods=ring.SETTLE_HOLD, phases=[0.01 * code] * ring.TAPS) for code in taken]

        self.runner.band_task = band_task
        self.runner.free_task = free_task
        self.runner.settle_task = settle_task


def test_sweeps_split_alike_for_any_job_count():
    print("sweep split: the same transients for 1, 2 and 6 jobs")
    seen = []
    codes = np.arange(ring.CODES)
    for jobs in (1, 2, 6):
        recorder = Recorder(jobs, (codes >= 10) & (codes <= 35))
        with recorder.pool:
            ring.band_scan(recorder.runner, 27.0)
            ring.free_points(recorder.runner, 27.0, 3)
            ring.settle_sweep(recorder.runner, 27.0, 3, 20)
        seen.append(sorted(recorder.runs))
    assert seen[0] == seen[1] == seen[2]
    assert sum(1 for run in seen[0] if run[0] == "free") == ring.FREE_PARTS
    assert sorted(run[0] for run in seen[0] if run[0] in ("up", "down")) == ["down", "up"]


def test_bench_counts_the_free_codes_and_locks_every_code():
    print("bench sweep: free-running counts at the ends and carries, lock steps on every code")
    codes = np.arange(ring.CODES)
    recorder = Recorder(2, (codes >= 10) & (codes <= 45))
    with recorder.pool:
        found = ring.settle_curve(recorder.runner)
    counted = sorted(code for run in recorder.runs if run[0] == "free" for code in run[1])
    assert counted == list(ring.FREE_CODES)
    assert [run[1] for run in recorder.runs if run[0] == "free" and run[2]] == [(32, 47)]
    up, = [run[1] for run in recorder.runs if run[0] == "up"]
    down, = [run[1] for run in recorder.runs if run[0] == "down"]
    assert up == tuple(range(20, 49)) and down == tuple(range(20, 6, -1))
    assert found["centre"] == pytest.approx(20.0) and found["swept"] == (7, 48)
    assert found["f_free"][31] == pytest.approx(380e6 + 31e6)
    assert (found["edges"]["low_code"], found["edges"]["high_code"]) == (10, 45)
    assert found["delays"] == [(20e-12, 21e-12)] * 4


def test_band_choice_known_answer_from_either_side():
    print("band choice: the band nearest 400 MHz at mid-code, its curve linear between the counted codes")
    for f_bands, best in (({band: 355e6 + 20e6 * band for band in range(ring.BANDS)}, 2),
                          ({band: 445e6 - 20e6 * band for band in range(ring.BANDS)}, 2),
                          ({band: 345e6 + 20e6 * band for band in range(ring.BANDS)}, 3)):
        recorder = Recorder(2, f_bands=f_bands)
        heard = []
        with recorder.pool:
            choice = ring.chosen(recorder.runner, 27.0, on_band=heard.append)
        assert choice["band"] == best and heard == [best]
        assert choice["centre"] == pytest.approx(20.0)
        assert np.allclose(choice["f_free"], 380e6 + 1e6 * np.arange(ring.CODES))
        assert choice["delays"] == [(20e-12, 21e-12)] * 4


def test_lane_card_counts_the_same_runs_as_before():
    print("lane card: the band choice counts codes 0 to 31 and 32 to 63 in two runs, without the probe")
    from benches import clock_measure
    recorder = Recorder(2, f_bands={band: 355e6 + 20e6 * band for band in range(ring.BANDS)})
    with recorder.pool:
        f_bands, band, f_free, centre = clock_measure.chosen_band(recorder.runner, 27.0)
    free = [run for run in recorder.runs if run[0] == "free"]
    assert sorted(free) == [("free", (0, 15, 16, 31), False), ("free", (32, 47, 48, 63), False)]
    assert band == 2 and f_bands[band] == pytest.approx(395e6) and centre == pytest.approx(20.0)
    assert f_free[40] == pytest.approx(420e6)


def test_band_choice_fails_on_a_missing_count():
    print("band choice: a free-running run that counts no frequency at one of its codes fails")
    recorder = Recorder(2)
    counted = recorder.runner.free_task

    def free_task(temp, band, codes, probe_code=None):
        whole = counted(temp, band, codes, probe_code)

        def task():
            found, delays = whole()
            found.pop(47, None)
            return found, delays
        return task
    recorder.runner.free_task = free_task
    with recorder.pool, pytest.raises(MeasurementError, match="47"):
        ring.chosen(recorder.runner, 27.0)
    recorder = Recorder(2)
    recorder.runner.free_task = lambda temp, band, codes, probe_code=None: (lambda: ({code: 4e8 for code in codes}, None))
    with recorder.pool, pytest.raises(MeasurementError, match="stage delays"):
        ring.chosen(recorder.runner, 27.0)


def test_strided_settle_sweep_fills_between_the_run_codes():
    print("strided settle sweep: every fourth code from the start, filled between, edges on run codes")
    codes = np.arange(ring.CODES)
    recorder = Recorder(2, (codes >= 10) & (codes <= 44))
    with recorder.pool:
        sweep, first, last = ring.settle_sweep(recorder.runner, 27.0, 3, 20, stride=4)
    runs = dict(recorder.runs)
    assert runs["up"] == tuple(range(20, 57, 4)) and runs["down"] == (20, 16, 12, 8, 4, 0)
    assert (first, last) == (0, 56)
    assert [code for code in range(ring.CODES) if sweep[code]["measured"]] == list(range(0, 57, 4))
    assert sweep[14]["locked"] and not sweep[14]["measured"]
    assert not sweep[10]["locked"] and not sweep[46]["locked"] and not sweep[60]["locked"]
    edges = ring.lock_edges(np.array([entry["locked"] for entry in sweep]), 380e6 + 1e6 * codes)
    assert (edges["low_code"], edges["high_code"]) == (12, 44)


def install(monkeypatch, recorder):
    """Make every runner of the module answer from the recorder, for the checks that build their own."""
    for name in ("band_task", "free_task", "settle_task"):
        monkeypatch.setattr(ring.Runner, name, lambda self, *arguments, name=name: getattr(recorder.runner, name)(*arguments))


def test_step_check_takes_its_anchors_from_the_settle_sweep(monkeypatch, tmp_path):
    print("step check: band, 400 MHz code and anchors from the bench's settle sweep, then both steps")
    codes = np.arange(ring.CODES)
    recorder = Recorder(2, (codes >= 10) & (codes <= 44), {band: 355e6 + 20e6 * band for band in range(ring.BANDS)})
    install(monkeypatch, recorder)
    points = []

    def operating_point(runner, temp, band, code):
        points.append((runner.tstep, band, code))
        return dict(phases=[0.5 + (0.004 if runner.tstep == "15p" else 0.0)] * ring.TAPS, locked=True)
    monkeypatch.setattr(ring, "operating_point", operating_point)
    with recorder.pool:
        result = ring.step_check("tt", "15p", 2, tmp_path)
    assert {run[0] for run in recorder.runs} >= {"up", "down"}
    # lock edges 10 and 44 centre the lock on 407 MHz, so x = -0.4 and +0.4 fall nearest codes 34 and 20
    assert (result["band"], result["code"], result["anchors"]) == (2, 20, [20, 34])
    assert result["x"] == pytest.approx([7 / 17, -7 / 17])
    assert sorted(points) == [("15p", 2, 20), ("15p", 2, 34), ("7.5p", 2, 20), ("7.5p", 2, 34)]
    assert [run[1:] for run in recorder.runs if run[0] == "free" and run[1] == (20,)] == [((20,), False)] * 2
    assert result["agree"] and result["phase_errors"] == {20: pytest.approx(0.004), 34: pytest.approx(0.004)}


def test_lock_edges_flag_a_hidden_edge_at_either_end():
    f_free = 380e6 + 1e6 * np.arange(64)
    to_the_top = np.arange(64) >= 12
    edges = ring.lock_edges(to_the_top, f_free)
    assert edges["high_hidden"] and not edges["low_hidden"] and edges["low_code"] == 12
    from_the_bottom = np.arange(64) <= 30
    edges = ring.lock_edges(from_the_bottom, f_free)
    assert edges["low_hidden"] and not edges["high_hidden"] and edges["high_code"] == 30
    with pytest.raises(MeasurementError, match="both lock edges"):
        ring.lock_edges(np.ones(64, dtype=bool), f_free)


def test_lock_edges_list_carry_upsets():
    f_free = 380e6 + 1e6 * np.arange(64)
    locked = (np.arange(64) >= 8) & (np.arange(64) <= 33)
    locked[[12, 25]] = False
    assert ring.lock_edges(locked, f_free)["upsets"] == [12, 25]


def test_phase_gain_slope_in_either_direction():
    x = np.linspace(-0.7, 0.7, 15)
    assert ring.phase_gain(1.0 + 0.4 * x, x) == pytest.approx(0.4)
    assert ring.phase_gain(1.0 - 0.4 * x, x) == pytest.approx(0.4)
    assert ring.phase_gain(ring.wrap(3.9 + 0.4 * x) % ring.PERIOD_UI, x) == pytest.approx(0.4)
    with pytest.raises(MeasurementError):
        ring.phase_gain([1.0], [0.1])
    with pytest.raises(MeasurementError):
        ring.phase_gain([1.0, np.nan], [0.1, 0.2])
    with pytest.raises(MeasurementError):
        ring.phase_gain([1.0, 1.1], [0.2, 0.2])


@pytest.mark.parametrize("band_here, best", [(6, 2), (0, 2), (2, 2), (7, 7)])
def test_reference_band_scan_widens_to_the_best_band(band_here, best):
    print(f"27 C band scan: from band {band_here} to the band nearest 400 MHz ({best})")
    f_bands = {band: 360e6 + 19e6 * band for band in range(ring.BANDS)}
    if best == 7:
        f_bands = {band: 300e6 + 10e6 * band for band in range(ring.BANDS)}
    recorder = Recorder(2, f_bands=f_bands)
    with recorder.pool:
        band, code = ring.reference_code(recorder.runner, band_here)
    assert (band, code) == (best, 20)
    scanned = sorted(band for run in recorder.runs if run[0] == "bands" for band in run[1])
    assert len(scanned) == len(set(scanned)) and best in scanned
    assert [run for run in recorder.runs if run[0] == "free"] == [("free", (0, 16, 32, 48, ring.CODES - 1), False)]


def test_runner_takes_the_corner_step_from_one_table():
    print("a runner takes its corner's step from the table unless given another, crossed corners the finest")
    for corner in ("tt", "ss", "ff"):
        assert ring.Runner(corner, 27.0, "unused", None, 1).tstep == ring.TSTEPS[corner]
    assert ring.Runner("tt", 27.0, "unused", None, 1, "15p").tstep == "15p"
    finest = min(ring.spice_seconds(value) for value in ring.TSTEPS.values())
    assert ring.spice_seconds(ring.step("sf")) == pytest.approx(finest)


def test_spice_seconds_and_half_step():
    print("time steps: 25p is 25 ps, half of it 12.5 ps, and a garbled step fails")
    assert ring.spice_seconds("25p") == pytest.approx(25e-12)
    assert ring.spice_seconds("1.5n") == pytest.approx(1.5e-9)
    assert ring.halved("25p") == "12.5p"
    with pytest.raises(MeasurementError):
        ring.spice_seconds("fast")


def test_step_agreement_in_both_directions():
    print("step check: 0.05% and 0.005 UI agree, 0.2% or 0.02 UI either way do not")
    fine = dict(f_free=400e6, phases={10: [0.5] * 8, 20: [1.0] * 8})
    close = dict(f_free=400.2e6, phases={10: [0.505] * 8, 20: [0.995] * 8})
    assert ring.step_agreement(close, fine)[2] and ring.step_agreement(fine, close)[2]
    fast = dict(close, f_free=400.8e6)
    assert not ring.step_agreement(fast, fine)[2] and not ring.step_agreement(fine, fast)[2]
    error, phases, _ = ring.step_agreement(fast, fine)
    assert error == pytest.approx(0.002)
    shifted = dict(close, phases={10: [0.5] * 7 + [0.52], 20: [1.0] * 8})
    error, phases, agree = ring.step_agreement(shifted, fine)
    assert not agree and phases[10] == pytest.approx(0.02) and phases[20] == pytest.approx(0.0)
    wrapped = dict(close, phases={10: [3.999] * 8, 20: [1.0] * 8})
    assert ring.step_agreement(wrapped, dict(fine, phases={10: [0.004] * 8, 20: [1.0] * 8}))[2]


def test_anchors_nearest_either_x():
    print("step check: the anchors are the locked codes nearest x = -0.4 and +0.4")
    x = np.linspace(1.2, -1.2, 25)
    locked = np.abs(x) < 1
    assert ring.anchors_at(x, locked) == [8, 16]
    with pytest.raises(MeasurementError):
        ring.anchors_at(x, np.zeros(25, dtype=bool))


def test_ring_deck_carries_clk_rx_the_spine_and_the_tap_loads():
    print("ring deck: clk_rx from the pads, the spine after it, ien as a source, no 3 fF tap capacitors")
    from benches import clock_path
    grid = np.arange(0, 2.5e-9, 5e-12)
    ckp = np.where(grid < 1.25e-9, 0.45, 0.0)
    pads = clock_path.pad_sources((grid, ckp, 0.45 - ckp), breakpoints=False)
    deck = ring.deck_text([Segment(3, 32, 4)], pads=pads, spine=clock_path.injection_load())
    lines = deck.splitlines()
    assert not any(line.startswith(("xload", "vinjp", "vinjn")) for line in lines)
    assert not any(line.startswith(("vckp ", "vckn ")) for line in lines)
    assert sum(line.startswith(("bckp ", "bckn ")) for line in lines) == 2
    clkrx = next(index for index, line in enumerate(lines) if line.startswith("xclkrx "))
    assert lines[clkrx + 1:clkrx + 1 + len(clock_path.injection_load())] == clock_path.injection_load()
    ring_line = next(line for line in lines if line.startswith("xring "))
    assert ring_line.split()[3] == "ien" and "vien ien 0 {vdd*ien}" in lines
    assert sum(line.startswith("xtap") and line.endswith("clk_buf_tap") for line in lines) == ring.TAPS
    for tap in range(ring.TAPS):
        assert any(line.split()[2:3] == [f"pb{tap}"] or f" pb{tap} " in line for line in lines if line.startswith("xg"))
    with pytest.raises(MeasurementError):
        ring.deck_text([Segment(3, 32, 4)])


def test_tap_loads_match_clk_buf_gate_widths():
    print("ring deck: each pb carries the gate width it drives in clk_buf with rot low")
    widths = {}
    for line in ring.DECK.read_text().splitlines():
        if line.startswith("xg"):
            fields = line.split()
            kind = "p" if "pmos" in fields[5] else "n"
            width = float(fields[6].split("=")[1].rstrip("u"))
            widths[(fields[2], kind)] = widths.get((fields[2], kind), 0) + width
    # sync, hold and select clock gates plus the inverter behind the on pass gates, or the pad dummy
    expected = {("pb0", "p"): 3.0, ("pb0", "n"): 1.4, ("pb2", "p"): 3.0, ("pb2", "n"): 1.1,
                ("pb4", "p"): 2.9, ("pb4", "n"): 1.4, ("pb6", "p"): 2.6, ("pb6", "n"): 1.4,
                ("pb1", "p"): 1.5, ("pb3", "p"): 1.2, ("pb5", "n"): 1.1, ("pb7", "n"): 0.9}
    assert widths == pytest.approx(expected)


def test_ring_deck_quits_after_its_write():
    print("the ring deck quits after writing its waveforms, so batch mode does not run the transient twice")
    text = ring.DECK.read_text().lower()
    control = text[text.index(".control"):text.index(".endc")].split("\n")
    commands = [line.strip() for line in control if line.strip()]
    assert commands[-2].startswith("write ring.raw") and commands[-1] == "quit"


TEMPLATE = """ring bench
vring vdd_ring 0 {vdd}
xring injp injn vdd_ring b0 b1 b2 d0 d1 d2 d3 d4 d5 en p0 p1 p2 p3 p4 p5 p6 p7 vdd_ring 0 ilro
.ic v(p0)=0 v(p4)={vdd}
"""


def test_instance_edit_puts_ien_on_its_own_source():
    deck = ring.instance_edit(TEMPLATE, ien="pwl(0 0 1n {vdd})")
    line = next(line for line in deck.splitlines() if line.startswith("xring"))
    assert line.split()[1:4] == ["injp", "injn", "ien_ring"]
    assert line.split()[-3:] == ["vdd_ring", "0", "ilro"]
    assert "vtoggle ien_ring 0 pwl(0 0 1n {vdd})" in deck


def test_instance_edit_moves_the_ring_supply_only():
    deck = ring.instance_edit(TEMPLATE, supply_shift=-0.01)
    line = next(line for line in deck.splitlines() if line.startswith("xring"))
    assert line.split()[3] == "vdd_ring"
    assert line.split()[-3] == "vdd_moved"
    assert "vmove vdd_moved vdd_ring -0.01" in deck
    assert "vring vdd_ring 0 {vdd}" in deck


def test_instance_edit_rejects_a_garbled_template():
    with pytest.raises(MeasurementError):
        ring.instance_edit("title\nvring vdd_ring 0 1.2\n", ien="0")
    with pytest.raises(MeasurementError):
        ring.instance_edit(TEMPLATE.replace(" p7 ", " "), ien="0")
    with pytest.raises(MeasurementError):
        ring.instance_edit(TEMPLATE + TEMPLATE.splitlines()[2].replace("xring", "xother") + "\n", ien="0")


def test_initial_state_reaches_the_ring_nodes():
    state = ring.initial_state([1.2, 0, 1.2, 0, 1.2, 0, 1.2, 0], TEMPLATE)
    assert state["p0"] == 1.2 and state["p1"] == 0
    assert state["xring.r0"] == 1.2 and state["xring.r7"] == 0
    with pytest.raises(MeasurementError):
        ring.initial_state([0] * 7, TEMPLATE)


def test_carry_settling_known_answer():
    before = [0.50, 0.501, 0.499, 0.50]
    after = [0.52, 0.56, 0.545, 0.535, 0.531, 0.53, 0.53, 0.53, 0.53]
    settle = ring.carry_settling(before, after)
    assert settle["step"] == pytest.approx(0.03, abs=1e-3)
    assert settle["excursion"] == pytest.approx(0.03, abs=1e-3)
    assert settle["recovery"] == 3
    assert settle["settled"]


def test_carry_settling_either_direction_and_across_the_wrap():
    down = ring.carry_settling([0.53] * 4, [0.51, 0.47, 0.492, 0.495, 0.5, 0.5, 0.5, 0.5])
    assert down["step"] == pytest.approx(0.03, abs=1e-3)
    assert down["excursion"] == pytest.approx(0.03, abs=1e-3)
    assert down["recovery"] == 2
    wrapped = ring.carry_settling([3.99] * 4, [0.05, 0.03, 0.02, 0.02, 0.02, 0.02])
    assert wrapped["step"] == pytest.approx(0.03, abs=1e-3)
    assert wrapped["excursion"] == pytest.approx(0.03, abs=1e-3)
    assert wrapped["recovery"] == 1


def test_carry_settling_flags_a_phase_that_never_settles():
    settle = ring.carry_settling([0.5] * 4, [0.5, 0.6, 0.5, 0.6, 0.5, 0.6, 0.5, 0.6])
    assert not settle["settled"]
    assert settle["excursion"] > 0.04


def test_carry_settling_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        ring.carry_settling([], [0.5] * 8)
    with pytest.raises(MeasurementError):
        ring.carry_settling([0.5] * 4, [0.5] * 3)
    with pytest.raises(MeasurementError):
        ring.carry_settling([0.5] * 4, [0.5, np.nan, 0.5, 0.5, 0.5, 0.5])


def test_worst_carry_in_either_order():
    small = dict(excursion=0.01, recovery=6, settled=True, held=True)
    large = dict(excursion=0.04, recovery=2, settled=True, held=False)
    for settles in ([small, large], [large, small]):
        worst = ring.worst_carry(settles)
        assert worst == dict(excursion=0.04, recovery=6, unlocks=1)
    assert ring.worst_carry([]) == dict(excursion=0.0, recovery=0, unlocks=0)
    with pytest.raises(MeasurementError):
        ring.worst_carry([dict(excursion=0.01)])


def test_carry_codes_inside_the_lock():
    locked = np.zeros(64, dtype=bool)
    locked[10:32] = True
    locked[40:50] = True
    inside, outside = ring.carry_codes(locked)
    assert inside == [15, 47]
    assert outside == [31]


def test_supply_sensitivity_known_answer_in_either_order():
    # 0.012 UI of 625 ps over 20 mV is 0.375 ps per mV
    assert ring.supply_sensitivity(0.512, 0.500) == pytest.approx(0.375, rel=1e-6)
    assert ring.supply_sensitivity(0.500, 0.512) == pytest.approx(0.375, rel=1e-6)
    assert ring.supply_sensitivity(3.995, 0.007) == pytest.approx(0.375, rel=1e-6)


def test_supply_sensitivity_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        ring.supply_sensitivity(np.nan, 0.5)
    with pytest.raises(MeasurementError):
        ring.supply_sensitivity(0.5, 0.5, step=0)


def test_step_record_replaces_its_own_row(tmp_path):
    print("step record: a second check of the same corner and step replaces its row, another corner adds one")
    found = {"25p": dict(f_free=400.1e6, phases={10: [0.5] * 8, 20: [1.0] * 8}),
             "12.5p": dict(f_free=400.0e6, phases={10: [0.5] * 8, 20: [1.0] * 8})}
    result = dict(corner="tt", temp=27.0, tstep="25p", half="12.5p", band=3, code=30, anchors=[10, 20], x=[0.4, -0.4],
                  free_clock="running", found=found, frequency_error=0.00025, phase_errors={10: 0.0, 20: 0.0}, agree=True)
    path = tmp_path / "ring_step.md"
    ring.record_step(path, result, "make ring-step CORNER=tt", 100)
    ring.record_step(path, dict(result, agree=False), "make ring-step CORNER=tt", 120)
    ring.record_step(path, dict(result, corner="ss", temp=125.0), "make ring-step CORNER=ss", 90)
    rows = [line for line in path.read_text().splitlines() if line.startswith(("| tt", "| ss"))]
    assert len(rows) == 2
    assert [row for row in rows if row.startswith("| tt")][0].count("| no |") == 1
    assert "400.100 MHz" in rows[0] and "+0.025%" in rows[0]


def test_free_clock_is_running_unless_held():
    print("free-running runs keep the clock running by default, hold it only when asked, and refuse anything else")
    assert ring.Runner("tt", 27.0, "unused", None, 1).free_clock == "running"
    assert ring.Runner("tt", 27.0, "unused", None, 1, free_clock="held").free_clock == "held"
    with pytest.raises(MeasurementError):
        ring.Runner("tt", 27.0, "unused", None, 1, free_clock="static")


# carries read from the lock sweep

def stepped_clock(delays, cycles, step=5e-12):
    """injp at 400 MHz and p0 lagging it by a delay in UI that follows delays(period index)."""
    time_axis = np.arange(0, cycles * PERIOD, step)
    index = time_axis // PERIOD
    lag = np.array([delays(int(k)) for k in range(cycles + 1)])[index.astype(int)] * ring.UI
    injp = VDD / 2 * (1 + np.sin(2 * np.pi * 400e6 * time_axis))
    p0 = VDD / 2 * (1 + np.sin(2 * np.pi * 400e6 * (time_axis - lag)))
    return {"time": time_axis, "v(injp)": injp, "v(p0)": p0}


def carry_profile(first, boundary, old, new, excursion):
    """Delay of old before the boundary period, then new plus an excursion that halves every period."""
    return lambda k: old if k < boundary else new + excursion * 0.5 ** (k - boundary)


@pytest.mark.parametrize("direction", ["up", "down"])
def test_carry_steps_read_the_step_across_a_carry(direction):
    print(f"carry steps: a sweep stepping {direction} across 15/16 gives the phases either side of the step")
    codes = (15, 16, 17) if direction == "up" else (17, 16, 15)
    cycles = ring.LOCK_SETTLE + ring.LOCK_MEASURE
    segments = [Segment(3, codes[0], ring.LOCK_START, 0)] + [Segment(3, code, cycles, ring.LOCK_MEASURE) for code in codes]
    # the step across the carry starts at period LOCK_START + cycles in the up sweep, one segment later down
    boundary = ring.LOCK_START + cycles * (1 if direction == "up" else 2)
    waves = stepped_clock(carry_profile(0, boundary, 0.50, 0.53, 0.04), ring.LOCK_START + 3 * cycles)
    found = ring.carry_steps(waves, segments, VDD)
    stepped_to = 16 if direction == "up" else 15
    assert list(found) == [stepped_to]
    step = found[stepped_to]
    assert step["carry"] == 15 and step["direction"] == direction
    assert len(step["before"]) == ring.LOCK_MEASURE
    assert np.allclose(step["before"], 0.50, atol=2e-3)
    assert len(step["after"]) in (cycles, cycles + 1)
    assert step["after"][0] == pytest.approx(0.57, abs=2e-3)
    assert step["after"][-1] == pytest.approx(0.53, abs=2e-3)
    settle = ring.carry_settling(step["before"], step["after"])
    assert settle["step"] == pytest.approx(0.03, abs=2e-3)
    assert settle["excursion"] == pytest.approx(0.04, abs=2e-3)
    assert settle["recovery"] == 2


def test_carry_steps_skip_a_walk_and_a_band_change():
    cycles = ring.LOCK_SETTLE + ring.LOCK_MEASURE
    walked = [Segment(3, 14, ring.LOCK_START, 0), Segment(3, 15, ring.WALK_CYCLES, 0), Segment(3, 16, cycles, 4)]
    waves = stepped_clock(lambda k: 0.5, ring.LOCK_START + ring.WALK_CYCLES + cycles)
    assert ring.carry_steps(waves, walked, VDD) == {}
    banded = [Segment(2, 31, ring.LOCK_START, 0), Segment(3, 32, cycles, 4)]
    waves = stepped_clock(lambda k: 0.5, ring.LOCK_START + cycles)
    assert ring.carry_steps(waves, banded, VDD) == {}


def sweep_entry(code, locked=True, carry=None, measured=True):
    entry = dict(code=code, band=3, locked=locked, measured=measured, phases=[0.5] * ring.TAPS)
    if carry is not None:
        entry["carry"] = dict(carry=carry, direction="up", before=[0.5] * 4, after=[0.5] * 14)
    return entry


def test_sweep_carries_take_each_carry_once_with_its_lock():
    sweep = [sweep_entry(code) for code in range(64)]
    sweep[15] = sweep_entry(15, carry=15)
    sweep[32] = sweep_entry(32, locked=False, carry=31)
    found = ring.sweep_carries(sweep, [15, 31])
    assert [(step["carry"], step["held"]) for step in found] == [(15, True), (31, False)]
    assert ring.sweep_carries(sweep, []) == []


def test_sweep_carries_refuse_a_missing_or_repeated_step():
    sweep = [sweep_entry(code) for code in range(64)]
    with pytest.raises(MeasurementError, match="0 times"):
        ring.sweep_carries(sweep, [47])
    sweep[48] = sweep_entry(48, carry=47)
    sweep[47] = sweep_entry(47, carry=47)
    with pytest.raises(MeasurementError, match="2 times"):
        ring.sweep_carries(sweep, [47])
    sweep[47] = sweep_entry(47, carry=47, measured=False)
    assert len(ring.sweep_carries(sweep, [47])) == 1


# supply steps after the operating point

def test_supply_steps_hold_each_move():
    source = ring.supply_steps((0.01, -0.01), 95e-9, settle=24, measure=4)
    assert source == "pwl(0 0 9.5e-08 0 9.505e-08 0.01 1.65e-07 0.01 1.6505e-07 -0.01 2.35e-07 -0.01)"
    assert ring.supply_steps((), 10e-9) == "pwl(0 0 1e-08 0)"


def test_instance_edit_takes_a_supply_source():
    deck = ring.instance_edit(TEMPLATE, supply_shift="pwl(0 0 1n 0.01)")
    assert "vmove vdd_moved vdd_ring pwl(0 0 1n 0.01)" in deck


def test_injection_charge_before_a_time():
    print("injection charge: the last injp edge before the given time, not the last of the run")
    time_axis, injp = clock(400e6, stop=20e-9, step=1e-12)
    # a current pulse of 2 fC on every rising edge, and 4 fC on those after 10 ns
    current = np.zeros_like(time_axis)
    for edge in np.arange(0, 20e-9, PERIOD):
        inside = (time_axis >= edge) & (time_axis < edge + 100e-12)
        current[inside] = (4e-15 if edge >= 10e-9 else 2e-15) / 100e-12
    waves = {"time": time_axis, "v(injp)": injp, "i(vinjsense)": current}
    assert ring.injection_charge_ff(waves, VDD) == pytest.approx(4 / VDD, rel=0.02)
    assert ring.injection_charge_ff(waves, VDD, before=10e-9) == pytest.approx(2 / VDD, rel=0.02)
    with pytest.raises(MeasurementError):
        ring.injection_charge_ff(waves, VDD, before=0.5e-9)


class PointRunner:
    """Runner whose one transient is a locked ring at 0.5 UI that moves to 0.52 and 0.47 UI with the supply,
    its taps swinging to the moved supply."""

    def __init__(self):
        self.vdd = VDD
        self.runs = []

    def parallel(self, tasks):
        return [task() for task in tasks]

    def simulate(self, temp, segments, ien, name, **options):
        self.runs.append((segments, options))
        bounds = np.cumsum([segment.cycles for segment in segments])
        time_axis = np.arange(0, bounds[-1] * PERIOD, 2e-12)
        window = np.searchsorted(bounds, time_axis // PERIOD, side="right")
        delay = np.array([0.5, 0.5, 0.52, 0.47])[window] * ring.UI
        top = VDD + np.array([0.0, 0.0, 0.01, -0.01])[window]
        # a slow edge, so a crossing taken at vdd/2 on the moved supply would read late or early
        shape = lambda t: np.clip(0.5 + 2 * np.sin(2 * np.pi * 400e6 * t), 0, 1)
        waves = {"time": time_axis, "v(injp)": VDD * shape(time_axis), "i(vinjsense)": np.full_like(time_axis, 1e-6)}
        for k in range(ring.TAPS):
            waves[f"v(p{k})"] = top * shape(time_axis - delay - k * ring.UI / 2)
        waves["log"] = "i_ring_ua = 300\n"
        return waves


def test_operating_point_reads_the_supply_steps_after_the_point():
    print("operating point: the point, then +10 mV and -10 mV, each phase crossed at its own supply")
    runner = PointRunner()
    entry = ring.operating_point(runner, -40.0, 3, 28, (0.01, -0.01), TEMPLATE)
    (segments, options), = runner.runs
    assert [segment.measure for segment in segments] == [0, ring.LOCK_MEASURE, ring.LOCK_MEASURE, ring.LOCK_MEASURE]
    assert options["tmeasure"] == pytest.approx((ring.LOCK_START + ring.LOCK_SETTLE + ring.LOCK_MEASURE) * PERIOD)
    assert "vmove vdd_moved vdd_ring pwl(" in options["template"]
    assert entry["locked"] and entry["phases"][0] == pytest.approx(0.5, abs=1e-3)
    assert entry["i_ring_ua"] == 300
    (high, high_locked), (low, low_locked) = entry["supply"]
    assert high == pytest.approx(0.52, abs=1e-3) and low == pytest.approx(0.47, abs=1e-3)
    assert high_locked and low_locked
    assert ring.supply_sensitivity(high, low) == pytest.approx(0.05 * 625 / 20, rel=0.01)


def test_operating_point_without_supply_steps_keeps_the_deck():
    runner = PointRunner()
    entry = ring.operating_point(runner, 27.0, 3, 28)
    (segments, options), = runner.runs
    assert len(segments) == 2 and "template" not in options and entry["supply"] == []


def test_deck_text_replaces_the_run_line_only_in_control():
    template = "title\nvb0 b0 0 0\n* run settings\n.meas tran f avg v(p0)\n.control\nrun\nwrite ring.raw v(p0)\nquit\n.endc\n"
    deck = ring.deck_text([Segment(1, 2, 4)], template=template, run_lines=["stop when time > 1n", "run", "resume"])
    assert "* run settings" in deck and ".meas" not in deck
    assert ".control\nstop when time > 1n\nrun\nresume\nwrite ring.raw v(p0)" in deck
    whole = ring.deck_text([Segment(1, 2, 4)], template=template)
    assert whole.count("\nrun\n") == 1 and ".meas tran f" in whole
    with pytest.raises(MeasurementError):
        ring.deck_text([Segment(1, 2, 4)], template="title\nvb0 b0 0 0\n.control\nquit\n.endc\n", run_lines=["run"])
