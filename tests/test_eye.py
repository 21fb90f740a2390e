# Eye checks
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfc, ndtr

from model import eye
from model.eye import EyeError, Receiver

S = 32


def stepped(cursors, main=4, length=12):
    """A pulse response that holds each cursor for one whole UI, the first cursor main UIs before the last."""
    wave = np.zeros(length)
    wave[main - (len(cursors) - 1) // 2:main - (len(cursors) - 1) // 2 + len(cursors)] = cursors
    return np.repeat(wave, S)


def quiet():
    return [np.zeros(12 * S)]


def test_peak_distortion_of_a_known_isi_pattern():
    print("pre-cursor -0.1 and post-cursor 0.3 close a 1 V pulse to 0.6 V")
    found = eye.peak_distortion(stepped([-0.1, 1.0, 0.3]), quiet(), Receiver(0.5), S)
    assert found["height_v"] == pytest.approx(0.6)
    assert found["lowest_one"].min() == pytest.approx(0.9)
    assert found["highest_zero"].max() == pytest.approx(0.3)
    assert found["width_ui"] == pytest.approx(1.0)


def test_peak_distortion_counts_crosstalk_on_both_sides():
    print("a crosstalk cursor of 0.05 V takes 0.05 V off each side")
    crosstalk = [stepped([0.05, -0.05, 0.0])]
    found = eye.peak_distortion(stepped([0.0, 1.0, 0.0]), crosstalk, Receiver(0.5), S)
    assert found["height_v"] == pytest.approx(0.9)


def test_peak_distortion_threshold_outside_the_eye_gives_no_width():
    print("a threshold above the lowest one leaves no width")
    found = eye.peak_distortion(stepped([-0.1, 1.0, 0.3]), quiet(), Receiver(0.95), S)
    assert found["width_ui"] == 0
    assert found["height_v"] == pytest.approx(0.6)


def test_noise_only_error_rate_is_its_q_function():
    print("1 V pulse, 0.5 V threshold, 0.1 V rms noise: Q(5)")
    victim = stepped([1.0])
    rates = eye.error_rates(victim, quiet(), Receiver(0.5, noise_v=0.1), [4 * S + S // 2], S)
    assert rates[0] == pytest.approx(ndtr(-5), rel=1e-3)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_offset_shifts_the_threshold_with_its_sign(offset):
    print(f"offset {offset * 1e3:+.0f} mV against ones at 1.0 and 1.3 V and zeros at 0 and 0.3 V")
    victim = stepped([1.0, 0.3])
    sigma = 0.05
    rate = eye.error_rates(victim, quiet(), Receiver(0.5, offset_v=offset, noise_v=sigma), [4 * S + S // 2], S)[0]
    decision = 0.5 + offset
    ones = 0.5 * (ndtr((decision - 1.0) / sigma) + ndtr((decision - 1.3) / sigma))
    zeros = 0.5 * (ndtr((0.0 - decision) / sigma) + ndtr((0.3 - decision) / sigma))
    assert rate == pytest.approx((ones + zeros) / 2, rel=1e-6)


def test_positive_offset_is_better_than_negative_above_a_post_cursor():
    print("with a post-cursor the zeros sit nearer the threshold, so a raised threshold helps")
    victim = stepped([1.0, 0.3])
    index = [4 * S + S // 2]
    up = eye.error_rates(victim, quiet(), Receiver(0.5, offset_v=0.1, noise_v=0.05), index, S)[0]
    down = eye.error_rates(victim, quiet(), Receiver(0.5, offset_v=-0.1, noise_v=0.05), index, S)[0]
    assert down > 100 * up


def test_jitter_bathtub_matches_its_erfc():
    print("a 0.5 rate outside a window, blurred by Gaussian jitter, against 0.25 erfc on each side")
    sigma = 3.0
    count = 400
    first, last = 150, 250
    rates = np.full(count, 0.5)
    rates[first:last + 1] = 0.0
    blurred = eye.add_jitter(rates, sigma)
    _, reach = eye.gaussian_weights(sigma)
    index = np.arange(reach, count - reach)
    left = 0.25 * erfc((index - (first - 0.5)) / (sigma * np.sqrt(2)))
    right = 0.25 * erfc(((last + 0.5) - index) / (sigma * np.sqrt(2)))
    # the weights stop at 8 sigma, so compare down to 1e-13
    inside = (index > first + 5) & (index < last - 5) & (left + right > 1e-13)
    assert inside.sum() > 30
    assert np.allclose(blurred[inside], (left + right)[inside], rtol=5e-3, atol=1e-300)
    assert np.allclose(blurred, left + right, atol=2e-3)


def test_opening_at_target_is_width_less_both_tails():
    print("opening at 1e-12 of a jittered window is its width less 2 x 6.93 sigma")
    sigma = 4.0
    count = 600
    rates = np.full(count, 0.5)
    rates[200:400] = 0.0
    blurred = eye.add_jitter(rates, sigma)
    width, centre = eye.opening(blurred, 1e-12, 100)
    tail = -eye.ndtri(2e-12) * sigma
    assert width == pytest.approx((200 - 2 * tail) / 100, abs=0.01)
    _, reach = eye.gaussian_weights(sigma)
    assert centre + reach == pytest.approx(299.5, abs=0.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_opening_takes_the_longer_run_in_either_order(order):
    print(f"two open runs of 10 and 30 phases, order {order}")
    rates = np.full(100, 0.5)
    runs = [(10, 20), (50, 80)]
    for index in order:
        start, stop = runs[index]
        rates[start:stop] = 0.0
    rates[runs[order[0]][0]:runs[order[0]][1]] = 0.0
    width, centre = eye.opening(rates, 1e-12, 100)
    assert width == pytest.approx(0.31, abs=0.01)
    assert centre == pytest.approx(64.5, abs=0.6)


def test_statistical_eye_without_blur_matches_peak_distortion():
    print("with no noise, jitter or aperture the statistical eye opens where peak distortion does")
    victim = stepped([-0.1, 1.0, 0.3])
    found = eye.statistical(victim, quiet(), Receiver(0.5), samples_per_ui=S)
    assert found["width_ui"] == pytest.approx(1.0, abs=1 / S)
    assert found["height_v"] == pytest.approx(0.6, abs=2 * eye.VOLTAGE_STEP)


def test_isi_distribution_keeps_probability_and_mean():
    print("ISI of cursors 0.3 and -0.1 has four equally likely values")
    volts, pmf = eye.isi_distribution([0.3, -0.1])
    assert pmf.sum() == pytest.approx(1.0)
    assert volts @ pmf == pytest.approx(0.1, abs=1e-9)
    for level in (-0.1, 0.0, 0.2, 0.3):
        assert pmf[np.argmin(np.abs(volts - level))] == pytest.approx(0.25, abs=1e-9)


def test_pattern_eye_of_a_known_pattern():
    print("cursors 1.0 and 0.3 over 0011 0101: lowest one 1.0, highest zero 0.3")
    bits = np.array([0, 0, 1, 1, 0, 1, 0, 1])
    found = eye.pattern_eye(stepped([1.0, 0.3]), quiet(), bits, [np.zeros(8)], 0.5, samples_per_ui=S)
    assert found["height_v"] == pytest.approx(0.7)
    assert found["width_ui"] == pytest.approx(1.0)


def test_pattern_eye_aggressor_sign_and_delay():
    print("an aggressor pulse of +0.1 V one UI late lowers the eye only where it lands on a zero")
    bits = np.array([0, 0, 1, 1, 0, 1, 0, 1])
    aggressor = np.array([0, 0, 0, 1, 0, 0, 0, 0])
    crosstalk = [stepped([0.1])]
    found = eye.pattern_eye(stepped([1.0]), crosstalk, bits, [aggressor], 0.5, samples_per_ui=S)
    assert found["height_v"] == pytest.approx(1.0)
    late = eye.pattern_eye(stepped([1.0]), crosstalk, bits, [aggressor], 0.5, aggressor_delay_s=eye.pulse.UI,
                           samples_per_ui=S)
    assert late["height_v"] == pytest.approx(0.9)


def test_planted_skew_moves_the_centre_with_its_sign():
    print("a pulse 8 samples later puts every eye's centre 8 samples later")
    base = np.convolve(stepped([1.0]), np.ones(8) / 8)[:12 * S]
    late = np.roll(base, 8)
    for name, finder in [("peak", lambda wave: eye.peak_distortion(wave, quiet(), Receiver(0.5), S)),
                         ("statistical", lambda wave: eye.statistical(wave, quiet(), Receiver(0.5, noise_v=0.02), samples_per_ui=S)),
                         ("pattern", lambda wave: eye.pattern_eye(wave, quiet(), [0, 1, 1, 0], [[0, 0, 0, 0]], 0.5, samples_per_ui=S))]:
        moved = finder(late)["centre_index"] - finder(base)["centre_index"]
        assert moved == pytest.approx(8, abs=0.5), name


@pytest.mark.parametrize("case", ["nan", "short", "crosstalk length", "flat"])
def test_garbled_pulses_are_refused(case):
    print(f"garbled pulse response: {case}")
    victim, crosstalk = stepped([1.0]), quiet()
    if case == "nan":
        victim[5] = np.nan
    elif case == "short":
        victim = victim[:S + 3]
    elif case == "crosstalk length":
        crosstalk = [np.zeros(5)]
    elif case == "flat":
        victim = np.zeros_like(victim)
    with pytest.raises(EyeError):
        eye.peak_distortion(victim, crosstalk, Receiver(0.5), S)


@pytest.mark.parametrize("bits", [[0, 2, 1], [], [1, 1, 1]])
def test_bad_patterns_are_refused(bits):
    print(f"pattern {bits} is refused")
    with pytest.raises(EyeError):
        eye.pattern_eye(stepped([1.0]), quiet(), bits, [[0] * len(bits)], 0.5, samples_per_ui=S)


@pytest.mark.parametrize("values", [dict(threshold_v=float("nan")), dict(threshold_v=0.2, noise_v=-1e-3),
                                    dict(threshold_v="0.2")])
def test_bad_receiver_is_refused(values):
    print(f"receiver {values} is refused")
    with pytest.raises(EyeError):
        Receiver(**values)


def test_command_line_reports_a_missing_bathtub(tmp_path):
    print("python3 -m model.eye on a missing bathtub file stops with status 2 and says which file")
    done = subprocess.run([sys.executable, "-m", "model.eye", str(tmp_path / "none.npz"), str(tmp_path / "tub.png")],
                          cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr == f"model.eye: no bathtub file at {tmp_path / 'none.npz'}\n"


@pytest.mark.parametrize("rates, target", [([1e-15, np.nan, 1e-15], 1e-12), ([1e-15, -1e-3], 1e-12), ([], 1e-12),
                                           ([1e-15, 1e-15], 0.0), ([1e-15, 1e-15], np.nan)])
def test_opening_refuses_garbled_rates_or_target(rates, target):
    with pytest.raises(EyeError):
        eye.opening(rates, target, S)


def test_isi_distribution_refuses_a_nan_cursor():
    with pytest.raises(EyeError, match="nan"):
        eye.isi_distribution([0.1, np.nan, -0.05])
