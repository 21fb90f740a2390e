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
