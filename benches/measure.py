# Lane measurements
import numpy as np

from model.eye import open_run


class MeasurementError(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the waveform holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time does not increase")
    return t, v


def _finite(name, *values):
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError(f"{name} must be a finite number, not {', '.join(repr(value) for value in values)}")


def _unit_interval(ui):
    if not np.isfinite(ui) or ui <= 0:
        raise MeasurementError(f"the unit interval must be a positive time, not {ui!r}")


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upward (or downward), by linear interpolation."""
    t, v = _waveform(t, v)
    _finite("the crossing level", level)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def average(t, y, start, stop):
    """Mean of y over [start, stop] by the trapezoid rule."""
    t, y = _waveform(t, y)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    grid = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
    values = np.interp(grid, t, y)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


# Take a bit span within a millionth of a UI of whole as whole. Spans from locate's grid are often whole
# UI, and their rounding error alone would otherwise gain or lose a bit.
WHOLE_UI_TOLERANCE = 1e-6


def bit_range(start, begin, end, ui):
    """Indices first and last of the bits on a grid of ui from start that lie wholly between begin and end,
    last excluded."""
    _unit_interval(ui)
    _finite("a bit range", start, begin, end)
    first = int(np.ceil((begin - start) / ui - WHOLE_UI_TOLERANCE))
    last = int(np.floor((end - start) / ui + WHOLE_UI_TOLERANCE))
    return first, last


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasurementError("no bits given")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("bits must be 0 or 1")
    return bits.astype(np.uint8)


def compare_bits(sent, received, minimum=127):
    """Errors of the received stream at the latency where it best matches the sent one."""
    sent, received = _bits(sent), _bits(received)
    if received.size < minimum:
        raise MeasurementError(f"only {received.size} bits received, fewer than {minimum}")
    if sent.size < received.size:
        raise MeasurementError("more bits received than sent")
    windows = np.lib.stride_tricks.sliding_window_view(sent, received.size)
    errors = np.count_nonzero(windows != received, axis=1)
    offset = int(np.argmin(errors))
    return int(errors[offset]), int(received.size), offset


def _samples(t, v, start, count, ui, phase):
    times = start + np.arange(count) * ui + phase
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasurementError("the bits run past the ends of the waveform")
    return np.interp(times, t, v)


def locate(t, v, bits, ui, earliest, latest, steps=64):
    """Start time of the first bit at this node: the shift at which the waveform best follows the bits."""
    t, v = _waveform(t, v)
    bits = _bits(bits)
    _unit_interval(ui)
    _finite("the search window", earliest, latest)
    if latest < earliest:
        raise MeasurementError("latest start lies before the earliest")
    signs = 2.0 * bits - 1.0
    shifts = np.arange(earliest, latest + ui / steps / 2, ui / steps)
    phases = (np.arange(16) + 0.5) * ui / 16
    mean = np.mean(v)

    # Correlate over the whole bit, so that the score peaks at one shift and is not flat over the eye.
    def score(shift):
        return sum(np.dot(signs, _samples(t, v, shift, bits.size, ui, phase) - mean) for phase in phases)

    return float(shifts[int(np.argmax([score(shift) for shift in shifts]))])


def eye(t, v, bits, ui, start, threshold, steps=128):
    """Inner eye height, eye width at the threshold, and the centre of the open window as a phase after start."""
    t, v = _waveform(t, v)
    bits = _bits(bits)
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasurementError("an eye needs both ones and zeros")
    _unit_interval(ui)
    _finite("the eye threshold", threshold)
    phases = np.arange(steps) * ui / steps
    heights = np.empty(steps)
    open_ = np.empty(steps, dtype=bool)
    for index, phase in enumerate(phases):
        samples = _samples(t, v, start, bits.size, ui, phase)
        low, high = samples[bits == 0].max(), samples[bits == 1].min()
        heights[index] = high - low
        open_[index] = low < threshold < high
    share, centre = open_run(open_, steps)
    return {"height": float(max(heights.max(), 0.0)), "width": float(share * ui), "centre": float(centre * ui / steps)}


def phase_error(instant, centre, ui):
    """Signed distance of a sampling instant from the eye centre, wrapped into half a UI either way, in UI."""
    _unit_interval(ui)
    _finite("a sampling instant and its centre", instant, centre)
    error = (instant - centre) / ui
    return float(error - np.floor(error + 0.5))


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick the worst from")
    return float(values[int(np.argmax(np.abs(values)))])


def energy_per_bit(power, bit_rate):
    """Energy per bit in pJ from an average power in W."""
    if not (np.isfinite(bit_rate) and bit_rate > 0 and np.isfinite(power)):
        raise MeasurementError("energy needs a finite power and a positive bit rate")
    return float(power / bit_rate * 1e12)


def jitter_pp(times, ui):
    """Peak-to-peak spread of edge times about a grid of one UI, in UI."""
    times = np.asarray(times, dtype=float)
    if times.size < 2 or not np.all(np.isfinite(times)):
        raise MeasurementError("jitter needs at least two finite edges")
    _unit_interval(ui)
    residual = times / ui
    residual = residual - np.floor(residual)
    reference = residual[0]
    residual = residual - reference
    residual = residual - np.floor(residual + 0.5)
    return float(residual.max() - residual.min())


def window_margins(transitions, starts, ends):
    """Smallest setup and hold of a signal's transitions to the windows in which it must be stable."""
    transitions = np.sort(np.asarray(transitions, dtype=float))
    starts, ends = np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)
    if starts.size == 0 or starts.shape != ends.shape or not np.all(ends > starts):
        raise MeasurementError("windows need matching starts and later ends")
    if transitions.size == 0:
        raise MeasurementError("the signal never changed, so its margins are unknown")
    if not np.all(np.isfinite(transitions)):
        raise MeasurementError("a transition time is nan or inf")
    setup, hold = np.inf, np.inf
    for start, end in zip(starts, ends):
        before = transitions[transitions <= end]
        after = transitions[transitions >= start]
        if before.size:
            setup = min(setup, start - before[-1])
        if after.size:
            hold = min(hold, after[0] - end)
    if not (np.isfinite(setup) and np.isfinite(hold)):
        raise MeasurementError("the signal changed only on one side of every window, so a margin is unknown")
    return float(setup), float(hold)
