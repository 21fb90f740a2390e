# Ring phase arithmetic
import math

import numpy as np

F_INJ = 400e6
UI = 625e-12
PERIOD_UI = 4.0
CODES = 64
TAPS = 8
X_LIMIT = 0.8
LOCK_FREQUENCY_TOLERANCE = 1e-3
LOCK_SPREAD_UI = 0.05

# A code's phase is taken once two extrapolations agree within SETTLE_AGREE_UI. A beating ring's phase
# slows down as it nears the point where it would lock, and there two extrapolations can agree a whole
# UI ahead of it, so the final phase must also lie within SETTLE_REACH_UI of the last. Changes below
# SETTLE_FLOOR_UI a period are numerical noise at the ring's time step, so they need not shrink.
SETTLE_AGREE_UI = 0.002
SETTLE_REACH_UI = 0.05
SETTLE_FLOOR_UI = 2e-4
SETTLE_SAMPLES = 4

# Stage k drives (oa, ob) from (ina, ib), as circuits/ilro.sp instantiates xs0 to xs3
STAGE_NODES = (("r3", "r7", "r0", "r4"), ("r0", "r4", "r5", "r1"), ("r5", "r1", "r2", "r6"), ("r2", "r6", "r7", "r3"))


class MeasurementError(RuntimeError):
    pass


# --- waveforms

def crossings(times, wave, level, falling=False):
    """Rising (or falling) crossings of level, linearly interpolated."""
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.ndim != 1 or times.shape != wave.shape or times.size < 2:
        raise MeasurementError("time and wave must be equal 1-d arrays")
    if not np.all(np.isfinite(wave)) or np.any(np.diff(times) <= 0):
        raise MeasurementError("waveform is not finite or time is not increasing")
    if falling:
        index = np.nonzero((wave[:-1] > level) & (wave[1:] <= level))[0]
    else:
        index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def frequency(edges, start, stop):
    """Average frequency from the rising edges inside a window."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasurementError(f"only {inside.size} edges between {start:.4g} and {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def wrap(phase, period=PERIOD_UI):
    """Phase folded into [-period/2, period/2)."""
    return (np.asarray(phase, dtype=float) + period / 2) % period - period / 2


def phase_samples(reference, edges, start, stop, period=1 / F_INJ):
    """Delay of each edge after the latest reference edge, in UI, for edges inside a window."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.size < 2:
        raise MeasurementError("too few reference edges to measure a phase")
    inside = edges[(edges >= start) & (edges <= stop) & (edges > reference[0])]
    if inside.size < 2:
        raise MeasurementError("too few edges to measure a phase")
    latest = reference[np.searchsorted(reference, inside, side="right") - 1]
    return ((inside - latest) % period) / period * PERIOD_UI


def mean_phase(samples, period=PERIOD_UI):
    """Circular mean and spread (largest distance from the mean) of phase samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise MeasurementError("no phase samples")
    angle = 2 * np.pi * samples / period
    centre = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi) * period % period
    spread = float(np.max(np.abs(wrap(samples - centre, period))))
    return centre, spread


def is_locked(f_ring, spread, f_inj=F_INJ):
    return abs(f_ring / f_inj - 1) < LOCK_FREQUENCY_TOLERANCE and spread < LOCK_SPREAD_UI


# --- settle

def unwrap_periods(samples, period=PERIOD_UI):
    """Per-period phases with whole periods removed between neighbours."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise MeasurementError("per-period phases must be a finite 1-d sequence")
    return samples[0] + np.concatenate([[0.0], np.cumsum(wrap(np.diff(samples), period))])


def aitken(first, second, third):
    """Limit of a geometric sequence through three successive values (Aitken's delta-squared)."""
    early, late = second - first, third - second
    if late == early:
        raise MeasurementError("two equal changes have no geometric limit")
    return third - late * late / (late - early)


def settled_phase(phases, agree=SETTLE_AGREE_UI, reach=SETTLE_REACH_UI, floor=SETTLE_FLOOR_UI):
    """Final phase extrapolated from the last four unwrapped per-period phases, or None while not settled.

    Two Aitken estimates, from periods 1 to 3 and 2 to 4, must agree within agree, the later within reach
    of the last phase, and the three changes must shrink with one sign. Changes all below floor count as
    settled at the last phase."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < SETTLE_SAMPLES:
        raise MeasurementError(f"a settle needs {SETTLE_SAMPLES} or more per-period phases")
    if not np.all(np.isfinite(phases)):
        raise MeasurementError("a per-period phase is not finite")
    last = phases[-SETTLE_SAMPLES:]
    first_change, second_change, third_change = np.diff(last)
    shrinking = (first_change * second_change > 0 and second_change * third_change > 0
                 and abs(second_change) < abs(first_change) and abs(third_change) < abs(second_change))
    if shrinking:
        early, late = aitken(*last[:3]), aitken(*last[1:])
        if abs(late - early) < agree and abs(late - last[-1]) < reach:
            return float(late)
    if max(abs(first_change), abs(second_change), abs(third_change)) < floor:
        return float(last[-1])
    return None


def first_settled(phases, hold, cap):
    """Period count and final phase at the first period from hold on where the phase has settled, or None
    when it has not by cap periods. phases[k] is the phase at the end of period k + 1."""
    phases = np.asarray(phases, dtype=float)
    if hold < SETTLE_SAMPLES or cap < hold:
        raise MeasurementError(f"hold must be at least {SETTLE_SAMPLES} periods and cap at least hold")
    for count in range(hold, min(cap, phases.size) + 1):
        final = settled_phase(phases[:count])
        if final is not None:
            return count, final
    if phases.size < cap:
        raise MeasurementError(f"only {phases.size} periods to settle, cap {cap}")
    return None


# --- stage delays and tap spacing

def stage_delays(times, waves, vdd, start, stop, stages=STAGE_NODES):
    """Mean rise and fall delay of every stage in a window, in s. A stage's rise delay runs from an input's
    falling crossing of vdd/2 to its output's rising crossing, over both halves of the stage."""
    found = []
    for stage, nodes in enumerate(stages):
        for node in nodes:
            if node not in waves:
                raise MeasurementError(f"no waveform of ring node {node}")
        ina, inb, oa, ob = (waves[node] for node in nodes)
        rises, falls = [], []
        for source, target in ((ina, oa), (inb, ob)):
            for falling_in, delays in ((True, rises), (False, falls)):
                inputs = crossings(times, source, vdd / 2, falling=falling_in)
                outputs = crossings(times, target, vdd / 2, falling=not falling_in)
                if inputs.size == 0:
                    raise MeasurementError(f"stage {stage} has no input edge")
                outputs = outputs[(outputs >= start) & (outputs <= stop) & (outputs > inputs[0])]
                if outputs.size == 0:
                    raise MeasurementError(f"stage {stage} has no output edge between {start:.4g} and {stop:.4g} s")
                before = inputs[np.searchsorted(inputs, outputs, side="right") - 1]
                delays.extend(outputs - before)
        found.append((float(np.mean(rises)), float(np.mean(falls))))
    return found


def tap_gaps(phases):
    """Gaps between successive taps of the even set (p0, p2, p4, p6) and of the odd set, in UI, per code."""
    phases = np.atleast_2d(np.asarray(phases, dtype=float))
    if phases.shape[-1] != TAPS or phases.shape[0] == 0 or not np.all(np.isfinite(phases)):
        raise MeasurementError(f"need {TAPS} finite tap phases per code")
    even, odd = phases[:, 0::2], phases[:, 1::2]
    return (np.roll(even, -1, axis=1) - even) % PERIOD_UI, (np.roll(odd, -1, axis=1) - odd) % PERIOD_UI


def gap_errors(phases):
    """Worst distance of a gap from 1 UI, in the even set and in the odd set, over the codes given."""
    even, odd = tap_gaps(phases)
    return float(np.max(np.abs(even - 1.0))), float(np.max(np.abs(odd - 1.0)))


def offset_errors(phases, f_free, f_inj=F_INJ):
    """Worst distance of each odd tap's delay after its even tap (p1 - p0 and so on) from 0.5 f_inj/f_free UI,
    over the codes given with their free-running frequencies."""
    phases = np.atleast_2d(np.asarray(phases, dtype=float))
    f_free = np.atleast_1d(np.asarray(f_free, dtype=float))
    if phases.shape[-1] != TAPS or phases.shape[0] != f_free.size or f_free.size == 0:
        raise MeasurementError(f"need {TAPS} tap phases and a free-running frequency per code")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(f_free)) and np.all(f_free > 0)):
        raise MeasurementError("a phase or free-running frequency is not finite and positive")
    offset = (phases[:, 1::2] - phases[:, 0::2]) % PERIOD_UI
    expected = 0.5 * f_inj / f_free
    return float(np.max(np.abs(offset - expected[:, None])))


def nearest_centre(codes, x):
    """The code whose x lies nearest 0, the lower on a tie."""
    codes, x = list(codes), np.asarray(x, dtype=float)
    if not codes or len(codes) != x.size or not np.all(np.isfinite(x)):
        raise MeasurementError("codes and their x must be given alike and finite")
    return min(zip(codes, x), key=lambda pair: (abs(pair[1]), pair[0]))[0]
