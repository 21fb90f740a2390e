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
LOCK_MEASURE = 4
CARRIES = (15, 31, 47)
SETTLED_UI = 0.01
SUPPLY_STEP = 0.01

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


# --- lock range and deskew

def code_at_frequency(f_free, f_target=F_INJ, codes=None):
    """Fractional code whose free-running frequency is f_target, interpolated on the rising curve."""
    f_free = np.asarray(f_free, dtype=float)
    codes = np.arange(f_free.size) if codes is None else np.asarray(codes, dtype=float)
    if f_free.size < 2 or not np.all(np.isfinite(f_free)):
        raise MeasurementError("free-running curve is missing or not finite")
    if np.any(np.diff(f_free) <= 0):
        raise MeasurementError("free-running frequency does not rise with the code")
    if not f_free[0] <= f_target <= f_free[-1]:
        raise MeasurementError(f"{f_target / 1e6:g} MHz is outside {f_free[0] / 1e6:.1f} to {f_free[-1] / 1e6:.1f} MHz")
    return float(np.interp(f_target, f_free, codes))


def lock_edges(locked, f_free, f_inj=F_INJ):
    """Lock edges as codes and frequencies, the hidden edge mirrored about the code free-running at f_inj."""
    locked = np.asarray(locked, dtype=bool)
    f_free = np.asarray(f_free, dtype=float)
    if locked.shape != f_free.shape or locked.size < 2:
        raise MeasurementError("lock flags and frequencies must cover the same codes")
    centre = code_at_frequency(f_free, f_inj)
    start = int(round(centre))
    if not locked[start]:
        nearby = np.nonzero(locked)[0]
        if nearby.size == 0:
            raise MeasurementError("no code locks")
        start = int(nearby[np.argmin(np.abs(nearby - centre))])
    # step over one unlocked code when the next one out locks again, because a carry in the
    # detune DAC can upset a code near the edge for longer than its settle
    low = start
    while low > 0 and (locked[low - 1] or (low > 1 and locked[low - 2])):
        low -= 1
    high = start
    last = locked.size - 1
    while high < last and (locked[high + 1] or (high < last - 1 and locked[high + 2])):
        high += 1
    low_hidden = low == 0
    high_hidden = high == locked.size - 1
    if low_hidden and high_hidden:
        raise MeasurementError("both lock edges lie beyond the codes")
    f_low, f_high = f_free[low], f_free[high]
    low_code, high_code = float(low), float(high)
    if low_hidden:
        low_code = 2 * centre - high
        f_low = 2 * f_inj - f_high
    if high_hidden:
        high_code = 2 * centre - low
        f_high = 2 * f_inj - f_low
    upsets = [code for code in range(low + 1, high) if not locked[code]]
    return dict(low_code=low_code, high_code=high_code, f_low=f_low, f_high=f_high, centre_code=centre,
                low_hidden=low_hidden, high_hidden=high_hidden, mirrored=low_hidden or high_hidden, upsets=upsets)


def codes_between(edges, count=CODES):
    """Codes from the low lock edge to the high one. A mirrored edge can lie beyond the codes, so the
    range stops at the first and last code."""
    return range(max(0, math.ceil(edges["low_code"])), min(count - 1, math.floor(edges["high_code"])) + 1)


def detune(f_free, f_low, f_high):
    """Position between the lock edges, +1 at the low edge and -1 at the high edge."""
    half = (f_high - f_low) / 2
    if not half > 0:
        raise MeasurementError("lock range is empty")
    # The lock range seen with ien high is not centred on the free-running frequency measured with ien
    # low, so the centre of the edges stands in for f_inj.
    return ((f_high + f_low) / 2 - np.asarray(f_free, dtype=float)) / half


def unwrap_codes(phase, period=PERIOD_UI):
    """Phase along adjacent codes with whole periods removed."""
    phase = np.asarray(phase, dtype=float)
    return phase[0] + np.concatenate([[0], np.cumsum(wrap(np.diff(phase), period))])


def deskew(phase_p0, x, limit=X_LIMIT):
    """Phase span and largest step of p0 over the adjacent codes with |x| below the limit."""
    phase_p0 = np.asarray(phase_p0, dtype=float)
    x = np.asarray(x, dtype=float)
    if phase_p0.shape != x.shape:
        raise MeasurementError("phases and x must cover the same codes")
    used = np.abs(x) < limit
    if used.sum() < 2:
        raise MeasurementError(f"fewer than two codes with |x| < {limit}")
    index = np.nonzero(used)[0]
    if np.any(np.diff(index) != 1):
        raise MeasurementError("the codes with small |x| are not adjacent")
    if not np.all(np.isfinite(phase_p0[index])):
        raise MeasurementError("a used code has no phase")
    path = unwrap_codes(phase_p0[index])
    return float(path.max() - path.min()), float(np.max(np.abs(np.diff(path))))


def phase_gain(phase_p0, x):
    """Least-squares slope of the unwrapped p0 phase against x, in UI per unit of x, as a magnitude."""
    phase_p0 = np.asarray(phase_p0, dtype=float)
    x = np.asarray(x, dtype=float)
    if phase_p0.shape != x.shape or x.size < 2:
        raise MeasurementError("phases and x must cover the same two or more codes")
    if not np.all(np.isfinite(phase_p0)) or not np.all(np.isfinite(x)):
        raise MeasurementError("a phase or x is not finite")
    if np.ptp(x) <= 0:
        raise MeasurementError("x does not vary over the codes")
    return float(abs(np.polyfit(x, unwrap_codes(phase_p0), 1)[0]))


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


def extrapolated(phases, reach=SETTLE_REACH_UI):
    """Final phase of a code already found settled: the Aitken estimate from the last three periods when
    their changes shrink with one sign and it lies within reach, else the last phase."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 3 or not np.all(np.isfinite(phases)):
        raise MeasurementError("an extrapolation needs three or more finite per-period phases")
    last = phases[-3:]
    first_change, second_change = np.diff(last)
    if first_change * second_change > 0 and abs(second_change) < abs(first_change):
        final = aitken(*last)
        if abs(final - last[-1]) < reach:
            return float(final)
    return float(last[-1])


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

def spacing_errors(phases):
    """Worst even-tap error from 1 UI spacing and odd-tap error from its even tap plus 0.5 UI."""
    phases = np.atleast_2d(np.asarray(phases, dtype=float))
    if phases.shape[-1] != TAPS or phases.shape[0] == 0 or not np.all(np.isfinite(phases)):
        raise MeasurementError(f"need {TAPS} finite tap phases per code")
    even = phases[:, 0::2]
    odd = phases[:, 1::2]
    even_gap = (np.roll(even, -1, axis=1) - even) % PERIOD_UI
    odd_gap = (odd - even) % PERIOD_UI
    return float(np.max(np.abs(even_gap - 1.0))), float(np.max(np.abs(odd_gap - 0.5)))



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


# --- carries and supply

def carry_settling(before, after, settled=SETTLED_UI, tail=LOCK_MEASURE):
    """Step, excursion and recovery of the p0 phase across one code change.

    before holds the per-period phases settled at the old code, after those from the step on. The new
    phase is the circular mean of the last tail periods. The excursion is the largest distance of any
    period after the step from the new phase, and the recovery is the count of periods after the step
    until every later period lies within settled of it."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.size < 1 or after.size < tail + 1:
        raise MeasurementError(f"need settled periods before the step and at least {tail + 1} after it")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise MeasurementError("a carry phase is not finite")
    old, _ = mean_phase(before)
    new, spread = mean_phase(after[-tail:])
    distance = np.abs(wrap(after - new))
    outside = np.nonzero(distance > settled)[0]
    recovery = int(outside[-1] + 1) if outside.size else 0
    return dict(step=float(abs(wrap(new - old))), excursion=float(distance.max()), recovery=recovery,
                settled=bool(spread <= settled and recovery < after.size - tail + 1))


def worst_carry(settles):
    """Largest excursion and recovery over the carry steps, and the count of steps that lost the lock."""
    for settle in settles:
        if not {"excursion", "recovery", "settled", "held"} <= set(settle):
            raise MeasurementError("a carry step lacks its figures")
    return dict(excursion=max((settle["excursion"] for settle in settles), default=0.0),
                recovery=max((settle["recovery"] for settle in settles), default=0),
                unlocks=sum(not (settle["held"] and settle["settled"]) for settle in settles))


def supply_sensitivity(phase_high, phase_low, step=SUPPLY_STEP, ui=UI):
    """Magnitude of the locked phase's change in ps per mV between supplies step above and below nominal."""
    for phase in (phase_high, phase_low):
        if not np.isfinite(phase):
            raise MeasurementError("a supply run has no phase")
    if not step > 0:
        raise MeasurementError("the supply step must be positive")
    return float(abs(wrap(phase_high - phase_low)) * ui * 1e12 / (2 * step * 1e3))


def carry_codes(locked, carries=CARRIES):
    """Carries whose two codes both lock in the sweep, and those that lie outside the lock."""
    locked = np.asarray(locked, dtype=bool)
    inside = [code for code in carries if 0 <= code and code + 1 < locked.size and locked[code] and locked[code + 1]]
    return inside, [code for code in carries if code not in inside]
