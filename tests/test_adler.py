# Extended Adler fit of the ring's locked phase
import numpy as np
import pytest

from benches import clock_measure
from model import adler

KNOWN = dict(offsets_ps=[1200.0 + 312.5 * tap + (40.0 if tap == 4 else 0.0) for tap in range(8)], gain_ps=210.0,
             asymmetry_ps=-25.0, tap_term_ps=300.0)


def curve_of(parameters, codes, x, u):
    return adler.phases(parameters, x[codes], u[codes]) % adler.PERIOD_PS


def ramp():
    """64 codes of a rising free-running curve, its u and x for lock edges at codes 8 and 48."""
    f_free = 380e6 + 1e6 * np.arange(64)
    f_low, f_high = f_free[8], f_free[48]
    x = ((f_low + f_high) / 2 - f_free) / ((f_high - f_low) / 2)
    return f_free, adler.detune_ratio(f_free), x


def test_fit_recovers_known_parameters():
    print("a curve made from known offsets, gain, asymmetry and tap term is recovered from three codes")
    _, u, x = ramp()
    codes = [16, 28, 40]
    found = adler.fit(x[codes], u[codes], curve_of(KNOWN, codes, x, u))
    assert found["gain_ps"] == pytest.approx(210.0, abs=1e-6)
    assert found["asymmetry_ps"] == pytest.approx(-25.0, abs=1e-6)
    assert found["tap_term_ps"] == pytest.approx(300.0, abs=1e-4)
    shifts = np.array(found["offsets_ps"]) - KNOWN["offsets_ps"] - found["offsets_ps"][0] + KNOWN["offsets_ps"][0]
    assert (shifts + 1.0) % adler.PERIOD_PS == pytest.approx([1.0] * 8, abs=1e-6)
    others = [20, 24, 32, 36]
    good, worst = adler.agrees(found, x[others], u[others], curve_of(KNOWN, others, x, u))
    assert good and worst < 1e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_tells_gain_from_asymmetry_in_either_sign(sign):
    print(f"gain {sign * 210} ps and asymmetry {-sign * 25} ps come back with their own signs")
    _, u, x = ramp()
    known = dict(KNOWN, gain_ps=sign * 210.0, asymmetry_ps=-sign * 25.0)
    codes = [14, 28, 42]
    found = adler.fit(x[codes], u[codes], curve_of(known, codes, x, u))
    assert found["gain_ps"] == pytest.approx(sign * 210.0, abs=1e-6)
    assert found["asymmetry_ps"] == pytest.approx(-sign * 25.0, abs=1e-6)


def test_curve_off_the_form_misses_the_check():
    print("a ring whose phase steps 15 ps at a carry does not follow the form, so the check fails")
    _, u, x = ramp()
    codes = [16, 28, 40]
    found = adler.fit(x[codes], u[codes], curve_of(KNOWN, codes, x, u))
    others = [20, 36]
    stepped = curve_of(KNOWN, others, x, u)
    stepped[1] += 15.0
    good, worst = adler.agrees(found, x[others], u[others], stepped)
    assert not good and worst == pytest.approx(15.0 / 625, abs=1e-6)


def test_fit_refuses_bad_input():
    print("fewer than three codes, a code outside the lock range or a missing phase are refused")
    _, u, x = ramp()
    phases = curve_of(KNOWN, [16, 28, 40], x, u)
    with pytest.raises(adler.AdlerError, match="three"):
        adler.fit(x[[16, 28]], u[[16, 28]], phases[:2])
    with pytest.raises(adler.AdlerError, match="inside the lock range"):
        adler.fit(x[[4, 28, 40]], u[[4, 28, 40]], phases)
    broken = phases.copy()
    broken[1, 3] = np.nan
    with pytest.raises(adler.AdlerError, match="finite"):
        adler.fit(x[[16, 28, 40]], u[[16, 28, 40]], broken)
    with pytest.raises(adler.AdlerError, match="repeated"):
        adler.fit(x[[28, 28, 28]], u[[28, 28, 28]], curve_of(KNOWN, [28, 28, 28], x, u))
    with pytest.raises(adler.AdlerError, match="positive"):
        adler.detune_ratio([400e6, 0.0])


def small_deck(parameters, f_free, x, u, step=4, edges=(8, 48)):
    """Tap phases every step codes, locked from edge to edge, with the edge codes just inside x = 1."""
    x = np.clip(x, -0.999, 0.999)
    return {code: (list(curve_of(parameters, [code], x, u)[0]) if edges[0] <= code <= edges[1] else None)
            for code in range(0, 64, step)}


def test_fitted_curve_stands_in_for_the_sweep():
    print("clock side: a small deck that follows the form gives every second usable code from the fit")
    f_free, u, x = ramp()
    measured = small_deck(KNOWN, f_free, x, u)
    edges, placed_x, usable = clock_measure.placed_codes(measured, f_free)
    curve, fit, reason = clock_measure.fitted_curve(measured, f_free, edges, placed_x, usable, print, "tt")
    assert reason is None and fit["check_ui"] < 1e-6
    assert fit["fit_codes"] == [16, 28, 40]
    assert sorted(curve) == list(range(14, 43, 2))
    assert np.array(curve[30]) == pytest.approx(curve_of(KNOWN, [30], placed_x, u)[0], abs=1e-6)


def test_fitted_curve_falls_back_off_the_form():
    print("clock side: a small deck with a 15 ps step at one checked code asks for the full sweep")
    f_free, u, x = ramp()
    measured = small_deck(KNOWN, f_free, x, u)
    measured[36] = [value + 15.0 for value in measured[36]]
    edges, placed_x, usable = clock_measure.placed_codes(measured, f_free)
    curve, fit, reason = clock_measure.fitted_curve(measured, f_free, edges, placed_x, usable, print, "tt")
    assert curve is None and "misses" in reason
    assert fit["check_ui"] == pytest.approx(15.0 / 625, abs=1e-3)


def test_fitted_curve_needs_five_codes():
    print("clock side: a lock range of four measured codes is too short for the fit and its check")
    f_free, u, x = ramp()
    measured = small_deck(KNOWN, f_free, x, u, edges=(20, 32))
    edges, placed_x, usable = clock_measure.placed_codes(measured, f_free)
    curve, fit, reason = clock_measure.fitted_curve(measured, f_free, edges, placed_x, usable, print, "tt")
    assert curve is None and fit is None and "five" in reason


def test_fit_figures_say_when_a_corner_fell_back():
    print("bench figures: a corner without a fit prints full_lock_sweep = 1 and no fit figures")
    from benches import signoff_bench
    fell = signoff_bench.fit_figures(dict(fit=None, fell_back=True))
    assert fell["full_lock_sweep"] == 1 and np.isnan(fell["adler_gain_ps"]) and np.isnan(fell["adler_check_ui"])
    held = signoff_bench.fit_figures(dict(fit=dict(KNOWN, check_ui=0.004), fell_back=False))
    assert held["full_lock_sweep"] == 0 and held["adler_gain_ps"] == 210.0 and held["adler_check_ui"] == 0.004


def test_interleaved_sweeps_merge_and_refuse_a_shared_code():
    print("clock side: sweeps on codes 0, 4, 8 and 2, 6 make one curve, and a code in both is refused")
    first = {0: None, 4: [1.0] * 8, 8: [2.0] * 8}
    second = {2: [1.5] * 8, 6: None}
    assert clock_measure.merged(first, second) == {0: None, 2: [1.5] * 8, 4: [1.0] * 8, 6: None, 8: [2.0] * 8}
    assert list(clock_measure.merged(second, first)) == [0, 2, 4, 6, 8]
    with pytest.raises(clock_measure.clock_path.ClockPathError, match="interleave"):
        clock_measure.merged(first, {4: [1.0] * 8})


def stub_clock_side(monkeypatch, step_ps):
    """The clock side with every simulation stubbed on the ramp: a small deck on the Adler form, with
    step_ps added to every tap from code 32 up. Returns the codes of each small deck run."""
    import concurrent.futures
    from benches import clock_path
    f_free, u, x = ramp()
    runs = []

    def curve(corner, band, codes, folder, jobs=2, temp=None, centre=None, pool=None, waveform=None):
        runs.append((list(codes), centre))
        deck = small_deck(KNOWN, f_free, x, u, step=1)
        return {code: (None if deck[code] is None else [value + (step_ps if code >= 32 else 0.0)
                                                        for value in deck[code]]) for code in codes}

    def cut(corner, band, anchors, folder, waveform, jobs=2, temp=None, pool=None):
        return {code: dict(taps=[0.0] * 8, clocks={rot: [300.0] * 4 for rot in (0, 1)}) for code in anchors}

    monkeypatch.setattr(clock_measure, "chosen_band", lambda runner, temp:
                        ({band: 400e6 for band in range(8)}, 2, f_free, 28.0))
    monkeypatch.setattr(clock_path, "pad_waveform", lambda corner, folder, temp=None: "pads")
    monkeypatch.setattr(clock_path, "ring_curve", curve)
    monkeypatch.setattr(clock_path, "cut", cut)
    aperture = concurrent.futures.Future()
    aperture.set_result(35.0)
    return runs, aperture


@pytest.mark.parametrize("step_ps, sweeps, check_ui", [(0.0, 1, (0.0, 1e-6)), (15.0, 2, (0.01, 15.0 / 625))],
                         ids=["on the form", "15 ps step"])
def test_clock_side_sweeps_every_second_code_only_off_the_form(monkeypatch, tmp_path, step_ps, sweeps, check_ui):
    print(f"clock side: a {step_ps:g} ps step at code 32 gives {sweeps} small deck sweeps, every fourth code first")
    import concurrent.futures
    runs, aperture = stub_clock_side(monkeypatch, step_ps)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = clock_measure.clock_measurement("tt", tmp_path, 2, pool, print, aperture)
    assert len(runs) == sweeps and runs[0][1] == 28 and all(code % 4 == 0 for code in runs[0][0])
    if sweeps == 2:
        assert runs[1][1] == 30 and all(code % 4 == 2 for code in runs[1][0])
    assert found["fell_back"] == (sweeps == 2)
    # the fit code 40 takes part of the step, so the miss lies between the 0.01 UI limit and the step
    assert check_ui[0] <= found["fit"]["check_ui"] <= check_ui[1]
    assert found["usable"] == list(range(14, 43, 2))
