# Peak-distortion and statistical eyes
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import ndtr, ndtri

from model import command, pulse
from model.prbs import prbs7

TARGET_BER = 1e-12
VOLTAGE_STEP = 0.2e-3
SMALL_CURSOR = 10e-6
JITTER_SPAN = 8.0


class EyeError(ValueError):
    pass


@dataclass(frozen=True)
class Receiver:
    """Decision threshold at the sampler input and what blurs it."""
    threshold_v: float
    offset_v: float = 0.0
    noise_v: float = 0.0
    jitter_s: float = 0.0
    aperture_s: float = 0.0

    def __post_init__(self):
        for name in ("threshold_v", "offset_v", "noise_v", "jitter_s", "aperture_s"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise EyeError(f"receiver {name} must be a finite number, not {value!r}")
        for name in ("noise_v", "jitter_s", "aperture_s"):
            if getattr(self, name) < 0:
                raise EyeError(f"receiver {name} must not be negative")

    @property
    def decision_v(self):
        return self.threshold_v + self.offset_v


def check_pulses(victim, crosstalk, samples_per_ui):
    victim = np.asarray(victim, dtype=float)
    crosstalk = [np.asarray(wave, dtype=float) for wave in crosstalk]
    if victim.ndim != 1 or victim.size < 4 * samples_per_ui or victim.size % samples_per_ui:
        raise EyeError(f"the pulse response must hold whole UIs of {samples_per_ui} samples, at least 4")
    for wave in crosstalk:
        if wave.shape != victim.shape:
            raise EyeError("every crosstalk pulse must have the victim's length")
    if not all(np.all(np.isfinite(wave)) for wave in [victim, *crosstalk]):
        raise EyeError("a pulse response holds nan or inf")
    if victim.max() <= 0:
        raise EyeError("the victim's pulse response never rises above zero")
    return victim, crosstalk


def attribution(victim, samples_per_ui):
    """First sample of the UI that the bit is decided in: the UI that holds the most of its pulse.

    The peak itself is a poor anchor, because skin loss keeps the top of the pulse rising until its falling edge."""
    area = np.convolve(victim, np.ones(samples_per_ui), mode="valid")
    return int(np.argmax(area))


def cursor_sets(victim, crosstalk, index, samples_per_ui):
    """Main cursor, the victim's other cursors and every crosstalk cursor for a decision at one sample."""
    index = int(index)
    phase = index % samples_per_ui
    own = victim[phase::samples_per_ui]
    main = victim[index]
    others = np.delete(own, index // samples_per_ui)
    crossing = np.concatenate([wave[phase::samples_per_ui] for wave in crosstalk]) if crosstalk else np.zeros(0)
    return main, np.concatenate([others, crossing])


def open_run(open_, samples_per_ui):
    """Longest circular run of open phases, and the phase of its middle."""
    steps = len(open_)
    run, best, best_end = 0, 0, -1
    for index in range(2 * steps):
        run = run + 1 if open_[index % steps] else 0
        run = min(run, steps)
        if run > best:
            best, best_end = run, index
    centre = ((best_end - (best - 1) / 2) % steps) if best else float("nan")
    return best / samples_per_ui, centre


def peak_distortion(victim, crosstalk, receiver, samples_per_ui=pulse.SAMPLES_PER_UI):
    """Worst-case eye of 0/1 bits: every other cursor and every aggressor cursor at its worst sign.

    Returns the inner height (V), the width at the decision level (UI), the centre of the open window as a
    sample index, and the worst one and worst zero at every phase of the attributed UI."""
    victim, crosstalk = check_pulses(victim, crosstalk, samples_per_ui)
    step = pulse.UI / samples_per_ui
    victim = pulse.aperture_window(victim, receiver.aperture_s, step)
    crosstalk = [pulse.aperture_window(wave, receiver.aperture_s, step) for wave in crosstalk]
    start = attribution(victim, samples_per_ui)
    lowest_one, highest_zero = np.empty(samples_per_ui), np.empty(samples_per_ui)
    for k in range(samples_per_ui):
        main, others = cursor_sets(victim, crosstalk, (start + k) % victim.size, samples_per_ui)
        lowest_one[k] = main + others[others < 0].sum()
        highest_zero[k] = others[others > 0].sum()
    height = lowest_one - highest_zero
    width, centre = open_run((highest_zero < receiver.decision_v) & (receiver.decision_v < lowest_one), samples_per_ui)
    return dict(height_v=float(max(height.max(), 0.0)), width_ui=float(width), centre_index=start + centre,
                lowest_one=lowest_one, highest_zero=highest_zero, start=start)


def isi_distribution(cursors, step=VOLTAGE_STEP):
    """Probability of each voltage on a grid for the sum of independent 0/1 bits, each weighting one cursor.

    Each cursor's weight is split between the two grid points around it, which keeps the mean exact."""
    cursors = np.asarray(cursors, dtype=float)
    if not np.all(np.isfinite(cursors)):
        raise EyeError("a cursor is nan or inf")
    cursors = cursors[np.abs(cursors) > SMALL_CURSOR]
    low = cursors[cursors < 0].sum()
    high = cursors[cursors > 0].sum()
    margin = cursors.size + 2
    offset = int(np.floor(low / step)) - margin
    size = int(np.ceil(high / step)) - offset + margin
    pmf = np.zeros(size)
    pmf[-offset] = 1.0
    for cursor in cursors:
        shift = cursor / step
        whole = int(np.floor(shift))
        part = shift - whole
        moved = (1 - part) * np.roll(pmf, whole) + part * np.roll(pmf, whole + 1)
        pmf = 0.5 * pmf + 0.5 * moved
    return (np.arange(size) + offset) * step, pmf


def error_rates(victim, crosstalk, receiver, indices, samples_per_ui):
    """Bit error rate of a decision at each sample index, with the receiver's noise and offset, no jitter."""
    rates = np.empty(len(indices))
    sigma = receiver.noise_v
    for n, index in enumerate(indices):
        main, others = cursor_sets(victim, crosstalk, index % victim.size, samples_per_ui)
        volts, pmf = isi_distribution(others)
        ones, zeros = main + volts, volts
        if sigma > 0:
            miss_one = ndtr((receiver.decision_v - ones) / sigma)
            miss_zero = ndtr((zeros - receiver.decision_v) / sigma)
        else:
            miss_one = (ones < receiver.decision_v).astype(float)
            miss_zero = (zeros > receiver.decision_v).astype(float)
        rates[n] = 0.5 * (pmf @ miss_one + pmf @ miss_zero)
    return rates


def gaussian_weights(sigma_samples):
    """Normalised Gaussian weights over the whole samples within JITTER_SPAN sigmas."""
    if sigma_samples <= 0:
        return np.ones(1), 0
    reach = int(np.ceil(JITTER_SPAN * sigma_samples))
    edges = (np.arange(-reach, reach + 2) - 0.5) / sigma_samples
    weights = np.diff(ndtr(edges))
    return weights / weights.sum(), reach


def add_jitter(rates, sigma_samples):
    """Error rate against phase with Gaussian jitter of the sampling instant: the rate averaged over the jitter.

    rates holds reach extra samples at each end, and the result is reach samples shorter at each end."""
    weights, reach = gaussian_weights(sigma_samples)
    if reach == 0:
        return np.asarray(rates, dtype=float)
    if len(rates) <= 2 * reach:
        raise EyeError("too few phases for the jitter's reach")
    return np.convolve(rates, weights[::-1], mode="valid")


def opening(rates, target, samples_per_ui):
    """Width of the phases where the error rate stays below target, in UI, edges placed on log(rate).

    Returns the width and the centre of the opening as a fractional phase index."""
    rates = np.asarray(rates, dtype=float)
    if rates.ndim != 1 or rates.size == 0 or not np.all(np.isfinite(rates)) or np.any(rates < 0):
        raise EyeError("error rates must be a non-empty list of finite values of 0 or more")
    if not 0 < target < 1:
        raise EyeError(f"the target error rate must lie between 0 and 1, not {target!r}")
    rates = np.maximum(rates, 1e-300)
    below = rates < target
    if not below.any():
        return 0.0, float("nan")
    runs, start = [], None
    for index, flag in enumerate(below):
        if flag and start is None:
            start = index
        if not flag and start is not None:
            runs.append((start, index - 1))
            start = None
    if start is not None:
        runs.append((start, len(below) - 1))
    first, last = max(runs, key=lambda run: run[1] - run[0])
    level = np.log10(target)
    logs = np.log10(rates)

    # Place each edge between the last open phase and the closed one beside it
    left, right = float(first), float(last)
    if first > 0:
        left = first - (level - logs[first]) / (logs[first - 1] - logs[first])
    if last < len(rates) - 1:
        right = last + (level - logs[last]) / (logs[last + 1] - logs[last])
    return (right - left) / samples_per_ui, (left + right) / 2


def statistical(victim, crosstalk, receiver, target=TARGET_BER, samples_per_ui=pulse.SAMPLES_PER_UI):
    """Statistical eye: ISI and crosstalk as independent random bits, Gaussian noise, offset, aperture
    window and Gaussian jitter of the sampling instant.

    Returns the bathtub over the attributed UI (phase in UI, error rate), the opening at target in UI,
    its centre as a sample index, and the vertical opening at target there."""
    victim, crosstalk = check_pulses(victim, crosstalk, samples_per_ui)
    step = pulse.UI / samples_per_ui
    victim = pulse.aperture_window(victim, receiver.aperture_s, step)
    crosstalk = [pulse.aperture_window(wave, receiver.aperture_s, step) for wave in crosstalk]
    start = attribution(victim, samples_per_ui)
    _, reach = gaussian_weights(receiver.jitter_s / step)
    indices = np.arange(start - reach, start + samples_per_ui + reach)
    rates = add_jitter(error_rates(victim, crosstalk, receiver, indices, samples_per_ui), receiver.jitter_s / step)
    width, centre = opening(rates, target, samples_per_ui)
    height = float("nan")
    if np.isfinite(centre):
        height = vertical_opening(victim, crosstalk, receiver, start + int(round(centre)), target, samples_per_ui)
    return dict(phase_ui=np.arange(samples_per_ui) / samples_per_ui, rates=rates, width_ui=width,
                centre_index=start + centre, height_v=height, start=start)


def vertical_opening(victim, crosstalk, receiver, index, target, samples_per_ui):
    """Distance between the lowest one and the highest zero that each occur with probability target."""
    main, others = cursor_sets(victim, crosstalk, index % victim.size, samples_per_ui)
    volts, pmf = isi_distribution(others)
    sigma = receiver.noise_v
    reach = ndtri(1 - target) * sigma if sigma > 0 else 0.0
    levels = np.arange(volts[0] - reach - VOLTAGE_STEP, volts[-1] + main + reach + VOLTAGE_STEP, VOLTAGE_STEP / 2)
    if sigma > 0:
        below_one = np.array([pmf @ ndtr((level - main - volts) / sigma) for level in levels])
        above_zero = np.array([pmf @ ndtr((volts - level) / sigma) for level in levels])
    else:
        below_one = np.array([pmf[main + volts < level].sum() for level in levels])
        above_zero = np.array([pmf[volts > level].sum() for level in levels])
    lowest_one = levels[below_one <= target].max(initial=-np.inf)
    highest_zero = levels[above_zero <= target].min(initial=np.inf)
    return float(max(lowest_one - highest_zero, 0.0))


def bits_or_error(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError(f"{name} must be a non-empty sequence of 0 and 1")
    return bits.astype(float)


def periodic_wave(pulse_response, bits, samples_per_ui, delay_samples=0):
    """Steady-state waveform of a bit pattern repeated forever, one pattern period long."""
    bits = bits_or_error(bits, "the pattern")
    length = bits.size * samples_per_ui
    impulses = np.zeros(length)
    impulses[::samples_per_ui] = bits
    response = np.zeros(length)
    folded = np.asarray(pulse_response, dtype=float)
    for part in range(0, folded.size, length):
        piece = folded[part:part + length]
        response[:piece.size] += piece
    wave = np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(response), n=length)
    return np.roll(wave, int(delay_samples))


def pattern_eye(victim, crosstalk, bits, aggressor_bits, threshold_v, aggressor_delay_s=0.0,
                samples_per_ui=pulse.SAMPLES_PER_UI):
    """Eye of a repeated pattern with both aggressors' own patterns, no noise and no jitter.

    Inner height is the largest gap between the lowest one and the highest zero over the phases, and the
    width is the longest run of phases where that gap holds threshold_v, as the transistor eye is measured."""
    victim, crosstalk = check_pulses(victim, crosstalk, samples_per_ui)
    bits = bits_or_error(bits, "the victim's bits")
    if len(aggressor_bits) != len(crosstalk):
        raise EyeError(f"{len(crosstalk)} crosstalk pulses need as many aggressor patterns, not {len(aggressor_bits)}")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise EyeError("an eye needs both ones and zeros")
    step = pulse.UI / samples_per_ui
    delay = int(round(aggressor_delay_s / step))
    wave = periodic_wave(victim, bits, samples_per_ui)
    for response, pattern in zip(crosstalk, aggressor_bits):
        pattern = bits_or_error(pattern, "an aggressor's bits")
        if pattern.size != bits.size:
            raise EyeError("each aggressor pattern must be as long as the victim's")
        wave = wave + periodic_wave(response, pattern, samples_per_ui, delay)

    # Sample every bit at each phase of the UI that holds its pulse's peak
    start = attribution(victim, samples_per_ui)
    ones, zeros = bits == 1, bits == 0
    lowest_one, highest_zero = np.empty(samples_per_ui), np.empty(samples_per_ui)
    for k in range(samples_per_ui):
        samples = wave[(np.arange(bits.size) * samples_per_ui + start + k) % wave.size]
        lowest_one[k] = samples[ones].min()
        highest_zero[k] = samples[zeros].max()
    width, centre = open_run((highest_zero < threshold_v) & (threshold_v < lowest_one), samples_per_ui)
    return dict(height_v=float(max((lowest_one - highest_zero).max(), 0.0)), width_ui=float(width),
                centre_index=start + centre, lowest_one=lowest_one, highest_zero=highest_zero, start=start,
                wave=wave)


def prbs7_patterns(offsets):
    """One period of the victim's PRBS7 and of each aggressor's at its own offset."""
    return prbs7(127), [prbs7(127, offset) for offset in offsets]


def plot_bathtub(source, target, made_by="python3 -m model.eye"):
    """Draw the bathtub that the model bench saved."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from model import plots

    source = Path(source)
    if not source.exists():
        raise EyeError(f"no bathtub file at {source}")
    saved = np.load(source)
    for key in ("corner", "phase_ui", "rates", "trimmed", "jitter_ps", "noise_mv"):
        if key not in saved:
            raise EyeError(f"the bathtub file {source} holds no {key}")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    floor = 1e-18
    axis.semilogy(saved["phase_ui"], np.maximum(saved["rates"], floor), label="offset trimmed to zero")
    axis.semilogy(saved["phase_ui"], np.maximum(saved["trimmed"], floor), "--", label="half an LSB of offset left")
    axis.axhline(TARGET_BER, color="grey", linewidth=0.8)
    axis.set_ylim(floor, 1)
    axis.set_xlabel("sampling phase in the bit (UI)")
    axis.set_ylabel("estimated bit error rate")
    axis.set_title(f"model bathtub at {saved['corner']}, {float(saved['jitter_ps']):g} ps rms jitter, "
                   f"{float(saved['noise_mv']):g} mV rms noise", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    plots.save(figure, made_by, target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.eye", description="draw the model's bathtub")
    parser.add_argument("bathtub", help="bathtub.npz written by the model bench")
    parser.add_argument("png")
    parser.add_argument("--made-by", default="python3 -m model.eye", help="command named in the footer")
    args = parser.parse_args(argv)
    print(f"drawing {args.png} from {args.bathtub}", flush=True)
    plot_bathtub(args.bathtub, args.png, args.made_by)
    return 0


if __name__ == "__main__":
    sys.exit(command.run(main, EyeError, "model.eye"))
