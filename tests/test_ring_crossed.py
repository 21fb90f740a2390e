# Ring check at a crossed corner
import numpy as np
import pytest

from benches import ring, ring_crossed


def strided_found(gain=0.5, codes=range(8, 41, 4)):
    f_free = np.linspace(368e6, 432e6, ring.CODES)
    edges = dict(low_code=8.0, high_code=40.0, centre_code=24.0, f_low=f_free[8], f_high=f_free[40])
    x = ring.detune(f_free, edges["f_low"], edges["f_high"])
    used = [dict(code=code, x=float(x[code]), phases_ui=[1.0 - gain * float(x[code])] + [0.0] * 7)
            for code in codes if abs(x[code]) < ring.X_LIMIT]
    return dict(band=3, edges=edges, f_free=f_free, usable=used, f_bands={3: 400e6})


def test_deskew_range_and_gain_of_a_straight_phase_line():
    print("phase falls 0.5 UI per unit of x over the run codes")
    figures = ring_crossed.reduce(strided_found(0.5))
    x = [entry["x"] for entry in strided_found(0.5)["usable"]]
    assert figures["phase_gain_ui"] == pytest.approx(0.5, rel=1e-6)
    assert figures["deskew_range_ui"] == pytest.approx(0.5 * (max(x) - min(x)), rel=1e-6)
    assert figures["fine_to_lock"] == pytest.approx(63 / 32, rel=1e-6)
    assert figures["lock_range_pct"] == pytest.approx(32 * 64 / 63 / 400 * 100, rel=1e-6)


def test_gain_doubles_with_the_slope():
    assert ring_crossed.reduce(strided_found(0.8))["phase_gain_ui"] == pytest.approx(
        2 * ring_crossed.reduce(strided_found(0.4))["phase_gain_ui"], rel=1e-6)


def test_one_usable_code_fails():
    with pytest.raises(ring.MeasurementError):
        ring_crossed.reduce(strided_found(0.5, codes=[24]))


def test_unknown_corner_fails(capsys):
    assert ring_crossed.main(["--corner", "nokit_cold"]) == 1
    assert "unknown corner" in capsys.readouterr().err


def test_check_sweeps_every_fourth_code_with_the_settle_sweep(monkeypatch, tmp_path):
    print("crossed check: the bench's band choice, then the settle sweep on every fourth code")
    from tests.test_ring import Recorder, install
    codes = np.arange(ring.CODES)
    recorder = Recorder(2, (codes >= 10) & (codes <= 44), {band: 355e6 + 20e6 * band for band in range(ring.BANDS)})
    install(monkeypatch, recorder)
    starts = []
    monkeypatch.setattr(ring.Runner, "startup_task", lambda self, temp, band, code, state, template:
                        starts.append((band, code, state)) or (lambda: ("enable", True, None)))
    with recorder.pool:
        figures = ring_crossed.check("tt", 2, tmp_path)
    runs = dict((run[0], run[1]) for run in recorder.runs if run[0] in ("up", "down"))
    assert runs["up"] == tuple(range(20, 57, 4)) and runs["down"] == (20, 16, 12, 8, 4, 0)
    assert figures["band"] == 2 and (figures["lock_low_code"], figures["lock_high_code"]) == (12, 44)
    # codes 16 to 40 lie inside abs(x) < 0.8 of edges 12 and 44
    assert figures["run_codes_used"] == 7 and figures["startup_ok"] == 1
    assert figures["phase_gain_ui"] == pytest.approx(0.16, rel=1e-6)
    assert starts == [(2, 20, "enable")]
