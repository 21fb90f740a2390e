# Ring bench driver
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import spice

DECK = spice.ROOT / "benches" / "ring.sp"
CELLS = ["ilro", "clk_buf", "clk_rx", "pad_esd", "rx_term"]
F_INJ = 400e6
UI = 625e-12
PERIOD_UI = 4.0
BANDS = 8
CODES = 64
MID_CODE = 32
TAPS = 8
X_LIMIT = 0.8
EDGE = 50e-12
# Largest time step of every ring run, for the ring bench and the lane card alike. make ring-step checks a
# step against half of it and records the result in doc/ring_step.md.
TSTEPS = {"tt": "15p", "ss": "15p", "ff": "15p"}
REFERENCE_TEMP = 27.0

BAND_SETTLE, BAND_MEASURE = 4, 6
# Count each free-running code over 16 periods. With ien low the running clock still pulls the ring at the
# beat between the two, about 1.5 MHz peak over 14 to 16 periods near the band ends, so a count over 4
# periods read up to 1.3 MHz off, more than one fine step. The detune node settles within one period.
FREE_SETTLE, FREE_MEASURE = 1, 16
LOCK_START, LOCK_SETTLE, LOCK_MEASURE = 24, 10, 4
WALK_CYCLES = 2
# The ring runs at its own frequency from the first period, since the deck starts it from a differential
# state, so a free-running run counts after 4 periods.
START_CYCLES = 4

# Count every second code and interpolate between, since the lock sweep steps every code anyway. The
# odd codes of attempt 1's whole-bench runs at ss and ff at -40 C moved no figure but the phase gain (1%).
FREE_STRIDE = 2

# Split every sweep into a fixed number of transients, whatever the number of jobs. Each transient
# starts from its own first code, so a split that followed --jobs would move the figures with it.
BAND_PARTS, FREE_PARTS = 2, 4

# The band scan and free-running codes run with ien low and the forwarded clock running, as the logic
# counts them. With the clock held at the pads clk_rx stands still, which only a diagnosis may ask for.
FREE_CLOCKS = ("running", "held")

# Lock-sweep the codes that free-run within 7% of f_inj and 2 codes beyond, the widest half lock range
# being near 5%. A side where the lock reaches the cut is swept on to the end of the codes.
LOCK_WINDOW, WINDOW_MARGIN = 0.07, 2

# End a side's transient once LOCK_PAST codes in a row run clearly off f_inj. ngspice stops after each
# code's measure window and counts 3 p0 periods there, and a code counts as off when that count is
# LOCK_STOP_TOLERANCE or more from f_inj, twice the lock rule's, so no code it passes over would lock.
LOCK_PAST, LOCK_STOP_TOLERANCE = 3, 2e-3

LOCK_FREQUENCY_TOLERANCE = 1e-3
LOCK_SPREAD_UI = 0.05

STARTUP_BANDS = (0, BANDS - 1)
STARTUP_STATES = ("high", "low", "latched", "enable")
IEN_OFF_CYCLES, IEN_ON_CYCLES = 12, 32
CARRIES = (15, 31, 47)
SETTLED_UI = 0.01
SUPPLY_STEP = 0.01
# The supply steps follow the operating point in its own transient, each settling as long as a fresh
# start does, because the step from +10 mV to -10 mV moves the phase by up to 0.3 UI at ss.
SUPPLY_SETTLE = LOCK_START


class MeasurementError(RuntimeError):
    pass


@dataclass
class Segment:
    band: int
    code: int
    cycles: int
    measure: int = 0


# --- waveforms

def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no waveform file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1")
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    flags = re.search(r"Flags:\s*(.*)", header)
    if not variables or not points or (flags and "complex" in flags.group(1)):
        raise MeasurementError(f"{path} has no real-valued header")
    count, length = int(variables.group(1)), int(points.group(1))
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1])
    if len(names) != count:
        raise MeasurementError(f"{path} lists {len(names)} of {count} variables")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if values.size < count * length:
        raise MeasurementError(f"{path} is truncated")
    table = values[: count * length].reshape(length, count)
    return {name.lower(): table[:, k].copy() for k, name in enumerate(names)}


def crossings(times, wave, level):
    """Rising crossings of level, linearly interpolated."""
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.ndim != 1 or times.shape != wave.shape or times.size < 2:
        raise MeasurementError("time and wave must be equal 1-d arrays")
    if not np.all(np.isfinite(wave)) or np.any(np.diff(times) <= 0):
        raise MeasurementError("waveform is not finite or time is not increasing")
    below = wave[:-1] < level
    above = wave[1:] >= level
    index = np.nonzero(below & above)[0]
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


# --- decks

def bit_sources(segments, period=1 / F_INJ):
    """PWL sources for the band and detune bits that step at every segment boundary."""
    lines = []
    for name, width, field in [("b", 3, "band"), ("d", 6, "code")]:
        for k in range(width):
            level = [(getattr(segment, field) >> k) & 1 for segment in segments]
            pwl = [f"0 {{vdd*{level[0]}}}"]
            boundary = 0.0
            for index in range(1, len(segments)):
                boundary += segments[index - 1].cycles * period
                if level[index] != level[index - 1]:
                    pwl.append(f"{boundary:.6g} {{vdd*{level[index - 1]}}}")
                    pwl.append(f"{boundary + EDGE:.6g} {{vdd*{level[index]}}}")
            boundary += segments[-1].cycles * period
            pwl.append(f"{boundary + 2 * EDGE:.6g} {{vdd*{level[-1]}}}")
            lines.append(f"v{name}{k} {name}{k} 0 pwl({' '.join(pwl)})")
    return lines


def stop_script(windows, vdd, past=LOCK_PAST, tolerance=LOCK_STOP_TOLERANCE, f_inj=F_INJ):
    """Control lines that run the transient to the end of each measure window in turn and end it once
    past windows in a row count p0 clearly off f_inj. A stop stays set once met, so each is deleted
    before the next is set."""
    if not windows:
        raise MeasurementError("a stopped sweep needs its measure windows")
    starts = " ".join(f"{start - 1 / f_inj:.6g}" for start, stop in windows)
    ends = " ".join(f"{stop:.6g}" for start, stop in windows)
    return [
        f"compose window_start values {starts}",
        f"compose window_end values {ends}",
        "let windows = length(window_end)",
        "let index = 0",
        "let misses = 0",
        f"set stop_text = \"{windows[0][1]:.6g}\"",
        "stop when time > $stop_text",
        "run",
        "while index < windows",
        "  let here = window_start[index]",
        "  set start_text = \"$&here\"",
        f"  meas tran cycles trig v(p0) val={vdd / 2:g} rise=1 td=$start_text targ v(p0) val={vdd / 2:g} rise=4 td=$start_text",
        f"  let off = abs(3/cycles/{f_inj:g} - 1)",
        f"  if off > {tolerance:g}",
        "    let misses = misses + 1",
        "  else",
        "    let misses = 0",
        "  end",
        "  let index = index + 1",
        f"  if misses >= {past}",
        "    echo \"sweep stopped after window $&index\"",
        "    break",
        "  end",
        "  if index < windows",
        "    let here = window_end[index]",
        "    set stop_text = \"$&here\"",
        "    delete all",
        "    stop when time > $stop_text",
        "    resume",
        "  end",
        "end",
    ]


def deck_text(segments, initial=None, template=None, pads=None, spine=None, run_lines=None):
    """The bench template with stepped codes and, if given, its own initial state, the clock pad sources,
    the spine's lines after clk_rx and the lines that run the transient in its control section, which
    take the deck's measures out."""
    text = template if template is not None else DECK.read_text()
    body, placed, padded, ran = [], False, False, False
    control = False
    for line in text.splitlines():
        if re.match(r"(?i)^\.control\b", line):
            control = True
        elif re.match(r"(?i)^\.endc\b", line):
            control = False
        if control and run_lines is not None and line.strip().lower() == "run":
            body.extend(run_lines)
            ran = True
            continue
        # ngspice evaluates the deck's measures at every stop, where they fail before their window
        if run_lines is not None and re.match(r"(?i)^\.meas\s", line):
            continue
        if re.match(r"(?i)^v[bd]\d\s", line):
            if not placed:
                body.extend(bit_sources(segments))
                placed = True
            continue
        if re.match(r"(?i)^[vr]ck[pn]\s", line):
            if pads is None:
                raise MeasurementError("the ring template drives the clock pads, but no pad sources were given")
            if not padded:
                body.extend(pads)
                padded = True
            continue
        if re.match(r"(?i)^\.ic\s", line) and initial is not None:
            line = ".ic " + " ".join(f"v({node})={value}" for node, value in initial.items())
        body.append(line)
        if re.match(r"(?i)^xclkrx\s", line) and spine is not None:
            body.extend(spine)
    if not placed:
        raise MeasurementError("the ring template holds no code sources")
    if run_lines is not None and not ran:
        raise MeasurementError("the ring template's control section has no run line to replace")
    return "\n".join(body) + "\n"


def simulate(corner, temp, segments, ien, folder, name, waveform, initial=None, en_start=1, may_fail=(),
             ten=10e-9, tstep=None, template=None, tmeasure=None, run_lines=None):
    """One transient of the ring bench under clk_rx, driven with the lane's clock pad waveform; the
    waveforms of injp, the taps and the current into the ring's injp. The deck's measures end at tmeasure,
    or at the end of the run."""
    # clock_path builds on this module, so it is imported here
    from benches import clock_path
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tstop = sum(segment.cycles for segment in segments) / F_INJ
    params = dict(ien=ien, tstop=f"{tstop:.6g}", tstep=tstep or step(corner), finj=f"{F_INJ:g}", en_start=en_start,
                  ten=f"{ten:.6g}", band=segments[0].band, code=segments[0].code,
                  tmeasure=f"{tmeasure if tmeasure is not None else tstop:.6g}")
    (folder / "cells.spice").write_text(clock_path.completed_netlist(CELLS))
    # Give the pad waveform as a function of time. As a PWL source its corners set breakpoints that
    # doubled the cost of every run.
    pads = clock_path.pad_sources(waveform, breakpoints=False)
    text = deck_text(segments, initial, template, pads=pads, spine=clock_path.injection_load(), run_lines=run_lines)
    deck = spice.compose(text, corner, temp, params)
    text = spice.run(deck, folder, name, may_fail)
    waves = read_raw(folder / "ring.raw")
    waves["log"] = text
    return waves


def windows(segments, period=1 / F_INJ):
    """Measurement window of every segment that measures."""
    found = []
    start = 0.0
    for segment in segments:
        stop = start + segment.cycles * period
        if segment.measure:
            found.append((segment, stop - segment.measure * period, stop))
        start = stop
    return found


def vdd_of(corner):
    return float(spice.corner(corner)["vdd"])


def step(corner):
    """Largest time step of the ring runs at a corner; a corner off the table takes the finest step."""
    process = spice.corner(corner)["process"]
    if process in TSTEPS:
        return TSTEPS[process]
    return min(TSTEPS.values(), key=spice_seconds)


def spice_seconds(text):
    """A SPICE time such as 25p in seconds."""
    found = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([fpnum]?)s?\s*", str(text))
    if not found:
        raise MeasurementError(f"{text!r} is not a SPICE time")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[found.group(2)]
    return float(found.group(1)) * scale


def injection_charge_ff(waves, vdd, period=1 / F_INJ, before=None):
    """Charge into the ring's injp over the last rising edge of injp before a time, from a quarter period
    before its crossing to a quarter after, as a capacitance in fF."""
    time_axis = waves["time"]
    end = time_axis[-1] if before is None else min(before, time_axis[-1])
    edges = crossings(time_axis, waves["v(injp)"], vdd / 2)
    edges = edges[(edges > time_axis[0] + period / 4) & (edges < end - period / 4)]
    if edges.size == 0:
        raise MeasurementError("injp has no rising edge to measure its charge on")
    inside = (time_axis >= edges[-1] - period / 4) & (time_axis <= edges[-1] + period / 4)
    if inside.sum() < 3:
        raise MeasurementError("too few points around the last injp edge")
    charge = np.trapezoid(waves["i(vinjsense)"][inside], time_axis[inside])
    return float(charge / vdd * 1e15)


def free_running(waves, segments, vdd):
    """Free-running frequency of p0 in every measuring segment."""
    edges = crossings(waves["time"], waves["v(p0)"], vdd / 2)
    return [(segment, frequency(edges, start, stop)) for segment, start, stop in windows(segments)]


def locked_phases(waves, segments, vdd):
    """Frequency, lock flag and the eight tap phases of every measuring segment."""
    time_axis = waves["time"]
    reference = crossings(time_axis, waves["v(injp)"], vdd / 2)
    taps = [crossings(time_axis, waves[f"v(p{k})"], vdd / 2) for k in range(TAPS)]
    found = []
    for segment, start, stop in windows(segments):
        f_ring = frequency(taps[0], start - 1 / F_INJ, stop)
        phases, spreads = [], []
        for edges in taps:
            centre, spread = mean_phase(phase_samples(reference, edges, start, stop))
            phases.append(centre)
            spreads.append(spread)
        found.append(dict(code=segment.code, band=segment.band, f_ring=f_ring,
                          locked=is_locked(f_ring, max(spreads)), phases=phases))
    return found


# --- runs

class Runner:
    def __init__(self, corner, temp, folder, pool, jobs, tstep=None, waveforms=None, free_clock="running"):
        self.corner = corner
        self.temp = temp
        self.folder = Path(folder)
        self.pool = pool
        self.jobs = jobs
        self.vdd = vdd_of(corner)
        self.tstep = tstep or step(corner)
        self.waveforms = dict(waveforms or {})
        self.waveform_lock = threading.Lock()
        if free_clock not in FREE_CLOCKS:
            raise MeasurementError(f"the clock of a free-running run is one of {', '.join(FREE_CLOCKS)}, not {free_clock!r}")
        self.free_clock = free_clock

    def waveform(self, temp):
        """The lane's clock pad waveform at a temperature, run once and shared by every ring run there. A
        value given to the runner may be a future."""
        with self.waveform_lock:
            found = self.waveforms.get(temp)
            if found is None:
                from benches import clock_path
                found = clock_path.pad_waveform(self.corner, self.folder / f"pads_{temp:g}C", temp)
            elif hasattr(found, "result"):
                found = found.result()
            self.waveforms[temp] = found
            return found

    def simulate(self, temp, segments, ien, name, held=False, **options):
        waveform = self.waveform(temp)
        if held:
            grid, ckp, ckn = waveform
            waveform = (grid, np.full_like(ckp, ckp[0]), np.full_like(ckn, ckn[0]))
        return simulate(self.corner, temp, segments, ien, self.folder / name, "ring", waveform,
                        tstep=self.tstep, **options)

    def log(self, message):
        print(f"ring {self.corner} {self.temp:g} C: {message}", flush=True)

    def parallel(self, tasks):
        futures = [self.pool.submit(task) for task in tasks]
        return [future.result() for future in futures]

    def band_task(self, temp, bands):
        segments = []
        for index, band in enumerate(bands):
            settle = BAND_SETTLE + (START_CYCLES if index == 0 else 0)
            segments.append(Segment(band, MID_CODE, settle + BAND_MEASURE, BAND_MEASURE))
        name = f"bands_{temp:g}C_{bands[0]}"

        def task():
            waves = self.simulate(temp, segments, 0, name, held=self.free_clock == "held")
            return {segment.band: f for segment, f in free_running(waves, segments, self.vdd)}
        return task

    def code_task(self, temp, band, codes):
        segments = [Segment(band, codes[0], START_CYCLES, 0)]
        segments += [Segment(band, code, FREE_SETTLE + FREE_MEASURE, FREE_MEASURE) for code in codes]
        name = f"free_{temp:g}C_b{band}_{codes[0]}"

        def task():
            waves = self.simulate(temp, segments, 0, name, held=self.free_clock == "held")
            return {segment.code: f for segment, f in free_running(waves, segments, self.vdd)}
        return task

    def lock_task(self, temp, band, start, codes, tag):
        """Settle at start, walk quickly to the first code, then measure each code in turn."""
        segments = [Segment(band, start, LOCK_START, 0)]
        step = 1 if codes[0] >= start else -1
        for code in range(start + step, codes[0], step):
            segments.append(Segment(band, code, WALK_CYCLES, 0))
        segments += [Segment(band, code, LOCK_SETTLE + LOCK_MEASURE, LOCK_MEASURE) for code in codes]
        name = f"lock_{temp:g}C_b{band}_{tag}"
        script = stop_script([(start_time, stop) for _, start_time, stop in windows(segments)], self.vdd)

        def task():
            waves = self.simulate(temp, segments, 1, name, run_lines=script, may_fail=STOP_MEASURES)
            run_segments = segments_run(waves, segments)
            entries = locked_phases(waves, run_segments, self.vdd)
            if len(run_segments) < len(segments):
                if stopped_at(entries):
                    self.log(f"the {tag} sweep ended at code {entries[-1]['code']}, {LOCK_PAST} codes off the lock")
                else:
                    # run the whole side when a code the transient ended on locks after all
                    self.log(f"the {tag} sweep ended at code {entries[-1]['code']} on a locked code, running it whole")
                    waves = self.simulate(temp, segments, 1, f"{name}_whole")
                    run_segments = segments
                    entries = locked_phases(waves, run_segments, self.vdd)
            steps = carry_steps(waves, run_segments, self.vdd)
            for entry in entries:
                if entry["code"] in steps:
                    entry["carry"] = steps[entry["code"]]
            return entries
        return task

    def startup_task(self, temp, band, code, state, template):
        """Start from one awkward state with ien low, or from en rising out of the parked ring."""
        vdd = self.vdd
        cycles, measure = 24, 8
        initial, en_start = None, 1
        pattern = {"high": [vdd] * TAPS, "low": [0.0] * TAPS,
                   "latched": [vdd, 0, vdd, 0, vdd, 0, vdd, 0]}.get(state)
        if pattern is not None:
            initial = initial_state(pattern, template)
        elif state == "enable":
            en_start = 0
        # hold en low for the first 8 cycles of the enable case
        ten = 8 / F_INJ
        segments = [Segment(band, code, cycles + (8 if state == "enable" else 0), measure)]
        name = f"start_{temp:g}C_b{band}_{state}"

        def task():
            waves = self.simulate(temp, segments, 0, name, initial=initial, en_start=en_start,
                                  may_fail=OPTIONAL_MEASURES, ten=ten, template=template)
            off = spice.values(waves["log"]).get("i_before_ua") if state == "enable" else None
            return f"band {band} from {state}", oscillates(waves, segments, vdd), off
        return task

    def ien_toggle_task(self, temp, band, code, template):
        """Run free with ien low, raise ien and check that the ring locks again."""
        segments = [Segment(band, code, IEN_OFF_CYCLES, 0), Segment(band, code, IEN_ON_CYCLES, LOCK_MEASURE)]
        rise = IEN_OFF_CYCLES / F_INJ
        deck = instance_edit(template, ien=f"pwl(0 0 {rise:.6g} 0 {rise + EDGE:.6g} {{vdd}})")
        name = f"ien_{temp:g}C_b{band}_{code}"

        def task():
            waves = self.simulate(temp, segments, 1, name, may_fail=OPTIONAL_MEASURES, template=deck)
            entry, = locked_phases(waves, segments, self.vdd)
            return f"band {band} code {code}, ien low then high", bool(entry["locked"]), None
        return task


def segments_run(waves, segments, period=1 / F_INJ):
    """The segments up to the last whose measure window the transient reached."""
    end = waves["time"][-1] + period / 1000
    kept, boundary = [], 0.0
    for index, segment in enumerate(segments):
        boundary += segment.cycles * period
        if boundary <= end:
            kept = segments[:index + 1]
    while kept and not kept[-1].measure:
        kept = kept[:-1]
    if not any(segment.measure for segment in kept):
        raise MeasurementError("the sweep ended before its first measure window")
    return kept


def stopped_at(entries, past=LOCK_PAST):
    """True when the codes a sweep ended on are the given count of unlocked codes in a row."""
    last = entries[-past:]
    return len(last) == past and not any(entry["locked"] for entry in last)


STOP_MEASURES = ("cycles", "p0_period", "f_p0_mhz", "i_ring", "i_ring_ua", "i_before", "i_before_ua")
OPTIONAL_MEASURES = ("p0_period", "f_p0_mhz", "i_ring", "i_ring_ua", "q_injp", "c_injp_ff", "i_before", "i_before_ua")
ILRO_PINS = 25
IEN_PIN, SUPPLY_PIN = 4, 23
RING_NODE = "r{k}"


def ilro_instance(template):
    """Line number and fields of the one ilro instance in a bench template."""
    lines = template.splitlines()
    found = [(index, line.split()) for index, line in enumerate(lines)
             if re.match(r"(?i)^x\S+\s", line) and line.split()[-1].lower() == "ilro"]
    if len(found) != 1:
        raise MeasurementError(f"expected one ilro instance in the ring template, found {len(found)}")
    index, fields = found[0]
    if len(fields) != ILRO_PINS + 2:
        raise MeasurementError(f"the ilro instance has {len(fields) - 2} pins, not {ILRO_PINS}")
    return index, fields


def instance_edit(template, ien=None, supply_shift=None):
    """The template with the ring's ien pin on its own source and its supply moved by supply_shift, in volts
    or as a source of the move."""
    template = template if template is not None else DECK.read_text()
    lines = template.splitlines()
    index, fields = ilro_instance(template)
    added = []
    if ien is not None:
        fields[1 + IEN_PIN] = "ien_ring"
        added.append(f"vtoggle ien_ring 0 {ien}")
    if supply_shift is not None:
        supply = fields[1 + SUPPLY_PIN]
        fields[1 + SUPPLY_PIN] = "vdd_moved"
        move = supply_shift if isinstance(supply_shift, str) else f"{supply_shift:.6g}"
        added.append(f"vmove vdd_moved {supply} {move}")
    lines[index] = " ".join(fields)
    lines[index + 1:index + 1] = added
    return "\n".join(lines) + "\n"


def initial_state(levels, template=None):
    """Initial voltages of the eight taps and of the ring nodes behind their buffers."""
    name = ilro_instance(template if template is not None else DECK.read_text())[1][0]
    if len(levels) != TAPS:
        raise MeasurementError(f"need {TAPS} tap levels")
    state = {f"p{k}": level for k, level in enumerate(levels)}
    state.update({f"{name}.{RING_NODE.format(k=k)}": level for k, level in enumerate(levels)})
    return state


def carry_steps(waves, segments, vdd, carries=CARRIES, tail=LOCK_MEASURE, period=1 / F_INJ):
    """Per-period p0 phases around every step of a sweep transient across a carry, by the code stepped to.

    A step counts when the code before it was held for at least LOCK_SETTLE + tail periods. before holds
    the phases of the last tail periods at the old code, after those of every period at the new code."""
    reference = crossings(waves["time"], waves["v(injp)"], vdd / 2)
    edges = crossings(waves["time"], waves["v(p0)"], vdd / 2)
    found = {}
    boundary = 0.0
    for previous, segment in zip(segments, segments[1:]):
        boundary += previous.cycles * period
        low, high = sorted((previous.code, segment.code))
        if high != low + 1 or low not in carries or previous.band != segment.band:
            continue
        if previous.cycles < LOCK_SETTLE + tail:
            continue
        found[segment.code] = dict(carry=low, direction="up" if segment.code > previous.code else "down",
                                   before=phase_samples(reference, edges, boundary - tail * period, boundary),
                                   after=phase_samples(reference, edges, boundary, boundary + segment.cycles * period))
    return found


def sweep_carries(sweep, carries):
    """The step across each carry of a lock sweep, with its direction and whether the code stepped to held
    its lock."""
    found = []
    for code in carries:
        steps = [entry for entry in sweep if entry.get("measured") and entry.get("carry", {}).get("carry") == code]
        if len(steps) != 1:
            raise MeasurementError(f"the lock sweep stepped across carry {code} to {code + 1} {len(steps)} times, not once")
        entry = steps[0]
        found.append(dict(entry["carry"], held=bool(entry["locked"])))
    return found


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


def oscillates(waves, segments, vdd):
    """True when every tap swings rail to rail at a plausible rate with p4 opposite p0."""
    (segment, start, stop), = windows(segments)
    time_axis = waves["time"]
    inside = (time_axis >= start) & (time_axis <= stop)
    for k in range(TAPS):
        wave = waves[f"v(p{k})"][inside]
        if wave.max() - wave.min() < 0.8 * vdd:
            return False
    try:
        edges = crossings(time_axis, waves["v(p0)"], vdd / 2)
        f_ring = frequency(edges, start, stop)
        opposite = phase_samples(edges, crossings(time_axis, waves["v(p4)"], vdd / 2), start, stop, 1 / f_ring)
    except MeasurementError:
        return False
    centre, spread = mean_phase(opposite)
    return 150e6 < f_ring < 900e6 and abs(centre - PERIOD_UI / 2) < 0.4


def choose_band(f_bands, f_inj=F_INJ, complete=True):
    """Band whose mid-code frequency is nearest f_inj, which with a common fine slope is the band
    whose lock centre is nearest mid-code."""
    if not f_bands or (complete and len(f_bands) != BANDS):
        raise MeasurementError(f"expected {BANDS} band frequencies, got {len(f_bands)}")
    return min(f_bands, key=lambda band: abs(f_bands[band] - f_inj))


def split(codes, parts):
    size = math.ceil(len(codes) / parts)
    return [codes[k:k + size] for k in range(0, len(codes), size)]


def strided(first, last, stride):
    """Codes from first to last in steps of stride, last included."""
    codes = list(range(first, last, stride))
    if not codes or codes[-1] != last:
        codes.append(last)
    return codes


def free_curve(runner, temp, band, stride=1):
    """Free-running frequency of every code, measured every stride codes and interpolated between."""
    codes = strided(0, CODES - 1, stride)
    tasks = [runner.code_task(temp, band, part) for part in split(codes, FREE_PARTS)]
    found = {}
    for part in runner.parallel(tasks):
        found.update(part)
    return np.interp(np.arange(CODES), codes, [found[code] for code in codes])


def shares(lengths, parts):
    """Split parts among lists of the given lengths, in proportion and at least one each."""
    count = [1 if length else 0 for length in lengths]
    while sum(count) < parts:
        loads = [length / number if number else 0 for length, number in zip(lengths, count)]
        count[int(np.argmax(loads))] += 1
    return count


def fill_between(entries):
    """Entries for the codes between measured ones, locked only where both neighbours are, phases
    interpolated along the shorter way round."""
    measured = sorted(entries)
    full = {}
    for code in range(CODES):
        if code in entries:
            full[code] = dict(entries[code], measured=True)
            continue
        lower = max((other for other in measured if other < code), default=None)
        upper = min((other for other in measured if other > code), default=None)
        if lower is None or upper is None:
            near = entries[upper if lower is None else lower]
            full[code] = dict(near, code=code, measured=False)
            continue
        share = (code - lower) / (upper - lower)
        low, high = np.array(entries[lower]["phases"]), np.array(entries[upper]["phases"])
        phases = low + wrap(high - low) * share
        full[code] = dict(code=code, band=entries[lower]["band"], measured=False,
                          f_ring=entries[lower]["f_ring"] + (entries[upper]["f_ring"] - entries[lower]["f_ring"]) * share,
                          locked=entries[lower]["locked"] and entries[upper]["locked"],
                          phases=[float(phase) for phase in phases])
    return [full[code] for code in range(CODES)]


def lock_window(f_free, start, stride=1, window=LOCK_WINDOW, margin=WINDOW_MARGIN, f_inj=F_INJ):
    """First and last code to lock-sweep, on the stride through start: margin codes beyond those that
    free-run within window of f_inj, and never short of the start code."""
    f_free = np.asarray(f_free, dtype=float)
    inside = np.nonzero(np.abs(f_free / f_inj - 1) <= window)[0]
    if inside.size == 0:
        raise MeasurementError(f"no code free-runs within {window:.0%} of {f_inj / 1e6:g} MHz")
    below = max(0, start - (int(inside[0]) - margin))
    above = max(0, int(inside[-1]) + margin - start)
    first = max(0, start - stride * math.ceil(below / stride))
    last = min(f_free.size - 1, start + stride * math.ceil(above / stride))
    return first, last


def lock_parts(start, first=0, last=CODES - 1, stride=1):
    """Tags and codes of the lock transients, one up from start and one down from below it.

    Each side runs in one transient, stepped a code at a time from the centre. A transient that walked
    quickly to its first code arrived with the phase trailing, and near a lock edge the ring then read
    as unlocked for codes that lock when stepped to."""
    if not first <= start <= last:
        raise MeasurementError(f"start code {start} is outside the swept codes {first} to {last}")
    found = [("up", strided(start, last, stride))]
    if start - stride >= first:
        found.append(("down", strided(start - stride, first, -stride)))
    return found


def reaches_cut(found, side, first, last):
    """Outermost run code on a side that was cut short when either of its two outermost run codes locks,
    else None."""
    codes = sorted(found)
    if side == "low":
        ends, cut = codes[:2], first > 0
    else:
        ends, cut = codes[-2:][::-1], last < CODES - 1
    if cut and any(found[code]["locked"] for code in ends):
        return ends[0]
    return None


def crop(sweep, first, last):
    """The filled sweep with the codes outside first to last marked as not run and not locked."""
    cropped = []
    for entry in sweep:
        if first <= entry["code"] <= last:
            cropped.append(entry)
        else:
            cropped.append(dict(code=entry["code"], band=entry["band"], measured=False, locked=False,
                                f_ring=float("nan"), phases=[float("nan")] * TAPS))
    return cropped


def lock_sweep(runner, temp, band, start, stride=1, first=0, last=CODES - 1):
    """Locked phases of the codes from first to last, swept outwards from start, and on to the end of the
    codes on a side where the lock reaches the cut; the sweep and the codes it covers."""
    tasks = [runner.lock_task(temp, band, start, codes, tag) for tag, codes in lock_parts(start, first, last, stride)]
    found = {}
    for part in runner.parallel(tasks):
        for entry in part:
            found[entry["code"]] = entry

    # sweep a side again to the end of the codes when its lock reaches the cut
    extra = []
    if reaches_cut(found, "low", first, last) is not None:
        runner.log(f"the lock reaches code {min(found)} at the low cut, sweeping down again to code 0")
        first = 0
        extra += [runner.lock_task(temp, band, start, codes, f"{tag}_wide")
                  for tag, codes in lock_parts(start, first, last, stride) if tag == "down"]
    if reaches_cut(found, "high", first, last) is not None:
        runner.log(f"the lock reaches code {max(found)} at the high cut, sweeping up again to code {CODES - 1}")
        last = CODES - 1
        extra += [runner.lock_task(temp, band, start, codes, f"{tag}_wide")
                  for tag, codes in lock_parts(start, first, last, stride) if tag == "up"]
    for part in runner.parallel(extra):
        for entry in part:
            found[entry["code"]] = entry

    # a side that ended past its lock edge was run only as far
    first, last = max(first, min(found)), min(last, max(found))
    return crop(fill_between(found), first, last), first, last


def band_scan(runner, temp, bands=tuple(range(BANDS)), parts=BAND_PARTS):
    """Mid-code frequency of the given bands, in a fixed number of transients."""
    f_bands = {}
    for part in runner.parallel([runner.band_task(temp, group) for group in split(list(bands), parts)]):
        f_bands.update(part)
    return f_bands


def chosen(runner, temp, stride=1, on_band=None):
    """Band, free-running curve and the code that free-runs at f_inj; on_band hears the band once it is chosen."""
    runner.log(f"bands at mid code, {temp:g} C")
    f_bands = band_scan(runner, temp)
    band = choose_band(f_bands)
    if on_band:
        on_band(band)
    runner.log(f"band {band} ({f_bands[band] / 1e6:.1f} MHz at mid code), free-running codes at {temp:g} C")
    f_free = free_curve(runner, temp, band, stride)
    return f_bands, band, f_free, code_at_frequency(f_free)


def sweep_curve(runner, stride=1, choice=None, on_band=None):
    """Lock sweep of the chosen band, from a band choice already made or made here."""
    temp = runner.temp
    f_bands, band, f_free, centre = choice or chosen(runner, temp, max(stride, FREE_STRIDE), on_band)
    # keep mid-code on the stride, since the lane bench measures its clock path there
    start = int(round(centre)) if stride == 1 else MID_CODE + stride * int(round((centre - MID_CODE) / stride))
    first, last = lock_window(f_free, start, stride)
    runner.log(f"{F_INJ / 1e6:g} MHz free-runs at code {centre:.1f}, locking "
               + ("every code" if stride == 1 else f"every {stride} codes")
               + f" from code {first} to {last} outwards from code {start}")
    sweep, first, last = lock_sweep(runner, temp, band, start, stride, first, last)
    locked = np.array([entry["locked"] for entry in sweep])
    edges = lock_edges(locked, f_free)
    x = detune(f_free, edges["f_low"], edges["f_high"])
    inside = codes_between(edges, len(sweep))
    usable = [dict(code=code, x=float(x[code]), phases_ui=[float(p) for p in sweep[code]["phases"]])
              for code in inside if abs(x[code]) < X_LIMIT and sweep[code]["measured"]]
    return dict(corner=runner.corner, temp=temp, band=band, f_bands=f_bands, f_free=f_free, sweep=sweep,
                locked=locked, edges=edges, x=x, usable=usable, swept=(first, last))


def summary(found):
    """Band, lock edges, usable codes, and the tap phases of every code that was run and locked."""
    locked = {entry["code"]: [float(phase) for phase in entry["phases"]]
              for entry in found["sweep"] if entry["measured"] and entry["locked"]}
    return dict(band=found["band"], lock_low_code=found["edges"]["low_code"],
                lock_high_code=found["edges"]["high_code"], usable=found["usable"], locked=locked)


def curve(corner, temp=None, jobs=4, folder=None, log=True, stride=1):
    """Chosen band, lock edges and the usable codes with their x and tap phases at one corner and temperature.
    With a stride above 1 only every stride-th code is run, and the usable codes are those run."""
    temp = float(spice.corner(corner)["temp"] if temp is None else temp)
    folder = Path(folder or spice.ROOT / "build" / "runs" / "ring" / f"{corner}_{temp:g}C")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runner = Runner(corner, temp, folder, pool, jobs)
        if not log:
            runner.log = lambda message: None
        found = sweep_curve(runner, stride)
    return summary(found)


def supply_steps(shifts, start, settle=SUPPLY_SETTLE, measure=LOCK_MEASURE, period=1 / F_INJ):
    """PWL source of the supply moves, each held settle + measure periods, the first from start seconds."""
    points = ["0 0", f"{start:.6g} 0"]
    level, time_here = 0.0, start
    for shift in shifts:
        points.append(f"{time_here + EDGE:.6g} {shift:.6g}")
        level, time_here = shift, time_here + (settle + measure) * period
        points.append(f"{time_here:.6g} {level:.6g}")
    return f"pwl({' '.join(points)})"


def operating_point(runner, temp, band, code, shifts=(), template=None):
    """Locked tap phases, supply current and injection charge at one code after a long settle, then the
    locked p0 phase and lock flag with the ring's supply moved by each shift in turn."""
    segments = [Segment(band, code, LOCK_START, 0), Segment(band, code, LOCK_SETTLE + LOCK_MEASURE, LOCK_MEASURE)]
    point_end = sum(segment.cycles for segment in segments) / F_INJ
    segments += [Segment(band, code, SUPPLY_SETTLE + LOCK_MEASURE, LOCK_MEASURE) for _ in shifts]
    options = dict(tmeasure=point_end)
    if shifts:
        options.update(template=instance_edit(template if template is not None else DECK.read_text(),
                                              supply_shift=supply_steps(shifts, point_end)),
                       may_fail=OPTIONAL_MEASURES)
    name = f"point_{temp:g}C_b{band}_{code}"

    def task():
        waves = runner.simulate(temp, segments, 1, name, **options)
        found = windows(segments)
        entry, = locked_phases(waves, segments[:2], runner.vdd)
        entry.update(spice.values(waves["log"]))
        entry["c_injp_ff"] = injection_charge_ff(waves, runner.vdd, before=point_end)
        reference = crossings(waves["time"], waves["v(injp)"], runner.vdd / 2)
        entry["supply"] = []
        for shift, (segment, start, stop) in zip(shifts, found[1:]):
            # the taps swing to the moved supply, so cross them at its middle
            edges = crossings(waves["time"], waves["v(p0)"], (runner.vdd + shift) / 2)
            f_ring = frequency(edges, start - 1 / F_INJ, stop)
            phase, spread = mean_phase(phase_samples(reference, edges, start, stop))
            entry["supply"].append((phase, is_locked(f_ring, spread)))
        return entry
    return runner.parallel([task])[0]


def reference_code(runner, band_here):
    """Band and centre code chosen at the reference temperature, from five codes of that band. The bands
    are scanned from the one chosen here and its neighbours outwards while the best lies at the edge."""
    temp = REFERENCE_TEMP
    band_here = band_here.result() if hasattr(band_here, "result") else band_here
    bands = sorted({max(band_here - 1, 0), band_here, min(band_here + 1, BANDS - 1)})
    runner.log(f"bands {', '.join(map(str, bands))} at mid code, {temp:g} C")
    f_bands = band_scan(runner, temp, bands, 1)

    # widen the scan while the best band lies at its edge, the frequency rising with the band
    while True:
        band = choose_band(f_bands, complete=False)
        wider = [other for other in (band - 1, band + 1) if 0 <= other < BANDS and other not in f_bands]
        if not wider:
            break
        runner.log(f"band {band} is best so far at {temp:g} C, adding band {', '.join(map(str, wider))}")
        f_bands.update(band_scan(runner, temp, wider, 1))
    codes = [0, 16, 32, 48, CODES - 1]
    found = runner.parallel([runner.code_task(temp, band, codes)])[0]
    centre = code_at_frequency([found[code] for code in codes], F_INJ, codes)
    runner.log(f"{temp:g} C chooses band {band}, {F_INJ / 1e6:g} MHz free-runs at code {centre:.1f}")
    return band, int(round(centre))


def bench(corner, temp, jobs, folder, free_clock="running"):
    started = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=3) as coordinators:
        runner = Runner(corner, temp, folder, pool, jobs, free_clock=free_clock)

        # sweep this temperature and, away from 27 C, find the code chosen there
        band_here = Future()
        sweep = coordinators.submit(sweep_curve, runner, 1, None, band_here.set_result)
        reference = None
        if temp != REFERENCE_TEMP:
            reference = coordinators.submit(reference_code, runner, band_here)

        # check start-up with ien low at the slowest and fastest codes while the sweeps run
        template = DECK.read_text()
        starts = [pool.submit(runner.startup_task(temp, band, 0 if band == 0 else CODES - 1, state, template))
                  for band in STARTUP_BANDS for state in STARTUP_STATES]

        # drop the queued runs when the sweep fails, so the error is not held up behind them
        try:
            found = sweep.result()
            if reference is not None:
                band_ref, code_ref = reference.result()
            else:
                band_ref, code_ref = found["band"], int(round(found["edges"]["centre_code"]))
        except BaseException:
            band_here.cancel()
            pool.shutdown(wait=False, cancel_futures=True)
            raise

        # take the steps across the major carries inside the lock from the sweep
        carries, outside = carry_codes(found["locked"])
        runner.log(f"carries {', '.join(f'{code} to {code + 1}' for code in carries) or 'none'} inside the lock of band "
                   f"{found['band']}" + (f", {', '.join(map(str, outside))} not applicable" if outside else ""))
        carry_steps_found = sweep_carries(found["sweep"], carries)

        # raise ien on a free-running ring at the chosen code
        starts.append(pool.submit(runner.ien_toggle_task(temp, band_ref, code_ref, template)))

        # settle at that code here, then move the supply, and settle at 27 C
        runner.log(f"operating point at band {band_ref} code {code_ref}, then the supply {SUPPLY_STEP * 1e3:+g} and "
                   f"{-SUPPLY_STEP * 1e3:+g} mV")
        points = [coordinators.submit(operating_point, runner, temp, band_ref, code_ref, (SUPPLY_STEP, -SUPPLY_STEP),
                                      template)]
        if temp != REFERENCE_TEMP:
            points.append(coordinators.submit(operating_point, runner, REFERENCE_TEMP, band_ref, code_ref))
        points = [point.result() for point in points]

        # collect the start-up checks
        started_ok, disabled = [], None
        for future in starts:
            case, ok, off = future.result()
            disabled = off if off is not None else disabled
            runner.log(f"start-up, {case}: {'ok' if ok else 'FAILED'}")
            started_ok.append(ok)

        # reduce the carries, each in the direction the sweep crossed it
        settles = []
        for step_found in carry_steps_found:
            code = step_found["carry"]
            settle = dict(carry_settling(step_found["before"], step_found["after"]), held=step_found["held"])
            runner.log(f"carry {code} to {code + 1} {step_found['direction']}: step {settle['step']:.4f} UI, excursion "
                       f"{settle['excursion']:.4f} UI, {settle['recovery']} periods to {SETTLED_UI} UI, "
                       + ("lock held" if settle["held"] and settle["settled"] else "LOCK LOST"))
            settles.append(settle)
        carry = dict(worst_carry(settles), checked=len(carries), outside=len(outside))

        # supply sensitivity
        (phase_high, locked_high), (phase_low, locked_low) = points[0]["supply"]
        if not (locked_high and locked_low):
            raise MeasurementError(f"band {band_ref} code {code_ref} loses lock with the supply moved by {SUPPLY_STEP * 1e3:g} mV")
        sensitivity = supply_sensitivity(phase_high, phase_low)

    for point in points:
        if not point["locked"]:
            raise MeasurementError(f"band {band_ref} code {code_ref} does not lock at {corner}")
    drift = 0.0 if len(points) == 1 else float(wrap(points[0]["phases"][0] - points[1]["phases"][0]))

    # reduce the usable codes to figures
    used = found["usable"]
    codes = [entry["code"] for entry in used]
    unlocked = [code for code in codes if not found["sweep"][code]["locked"]]
    if unlocked:
        raise MeasurementError(f"codes {unlocked} have |x| < {X_LIMIT} but do not lock")
    x = found["x"][codes]
    phases = np.array([entry["phases_ui"] for entry in used]) if used else np.zeros((0, TAPS))
    deskew_range, max_step = deskew(phases[:, 0] if used else [], x)
    even, odd = spacing_errors(phases)
    edges = found["edges"]
    figures = {f"f_free_mhz_b{band}": found["f_bands"][band] / 1e6 for band in range(BANDS)}
    figures.update(
        band=found["band"], lock_low_code=edges["low_code"], lock_high_code=edges["high_code"],
        lock_centre_code=edges["centre_code"], lock_mirrored=int(edges["mirrored"]),
        lock_range_pct=(edges["f_high"] - edges["f_low"]) / F_INJ * 100,
        fine_range_mhz=(found["f_free"][-1] - found["f_free"][0]) / 1e6,
        lock_low_visible=int(not edges["low_hidden"]), lock_high_visible=int(not edges["high_hidden"]),
        fine_to_lock=(found["f_free"][-1] - found["f_free"][0]) / (edges["f_high"] - edges["f_low"]),
        carry_upsets=len(edges["upsets"]), lock_first_swept=found["swept"][0], lock_last_swept=found["swept"][1],
        usable_codes=len(used), usable_first=min(codes), usable_last=max(codes),
        phase_gain_ui=phase_gain(phases[:, 0], x), deskew_range_ui=deskew_range, max_step_ui=max_step,
        even_spacing_error_ui=even, odd_spacing_error_ui=odd, startup_ok=int(all(started_ok)),
        drift_ui=drift, i_ring_ua=points[0]["i_ring_ua"], c_injp_ff=points[0]["c_injp_ff"],
        carries_checked=carry["checked"], carries_not_applicable=carry["outside"],
        carry_excursion_ui=carry["excursion"], carry_recovery_periods=carry["recovery"],
        carry_unlocks=carry["unlocks"], supply_sensitivity_ps_per_mv=sensitivity,
    )
    if disabled is None:
        raise MeasurementError("the enable run printed no disabled current")
    figures["i_disabled_ua"] = disabled
    # count the CPU time of every ngspice run
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = time.time() - started
    return figures, found


# --- time step check

STEP_FREQUENCY_TOLERANCE = 1e-3
STEP_PHASE_TOLERANCE_UI = 0.01
STEP_ANCHOR_X = (-0.4, 0.4)
STEP_STRIDE = 2


def halved(tstep):
    """Half of a SPICE time, in ps."""
    return f"{spice_seconds(tstep) / 2 * 1e12:g}p"


def anchors_at(x, locked, targets=STEP_ANCHOR_X):
    """Locked codes whose x lies nearest each target."""
    codes = [code for code in range(len(x)) if locked[code] and np.isfinite(x[code])]
    if len(codes) < 2:
        raise MeasurementError(f"only {len(codes)} locked codes, two anchors needed")
    picks = [min(codes, key=lambda code: (abs(x[code] - target), code)) for target in targets]
    if picks[0] == picks[1]:
        raise MeasurementError(f"both anchors fall on code {picks[0]}")
    return sorted(picks)


def step_agreement(coarse, fine):
    """Relative free-running difference and the worst tap phase difference of each anchor between two steps,
    and whether both hold their tolerance."""
    frequency_error = coarse["f_free"] / fine["f_free"] - 1
    phase_errors = {code: float(np.max(np.abs(wrap(np.array(coarse["phases"][code]) - np.array(fine["phases"][code])))))
                    for code in coarse["phases"]}
    agree = abs(frequency_error) < STEP_FREQUENCY_TOLERANCE and all(
        error < STEP_PHASE_TOLERANCE_UI for error in phase_errors.values())
    return frequency_error, phase_errors, agree


def step_check(corner, tstep, jobs, folder, free_clock="running", given=None):
    """Free-running frequency at the 400 MHz code and the locked tap phases at two anchor codes, run at a
    time step and at half of it. The band, the code and the anchors come from sweeps at the given step,
    or are given as (band, code, anchors) from such sweeps."""
    temp = float(spice.corner(corner)["temp"])
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=4) as coordinators:
        runner = Runner(corner, temp, folder / "sweep", pool, jobs, tstep, free_clock=free_clock)

        # find the band, the 400 MHz code and the anchors
        if given:
            band, code, anchors = given
            x = np.full(CODES, np.nan)
        else:
            f_bands, band, f_free, centre = chosen(runner, temp, STEP_STRIDE)
            code = int(round(centre))
            first, last = lock_window(f_free, code, STEP_STRIDE)
            sweep, first, last = lock_sweep(runner, temp, band, code, STEP_STRIDE, first, last)
            locked = np.array([entry["locked"] for entry in sweep])
            edges = lock_edges(locked, f_free)
            x = detune(f_free, edges["f_low"], edges["f_high"])
            measured = np.array([entry["measured"] and entry["locked"] for entry in sweep])
            anchors = anchors_at(x, measured)
            runner.log(f"band {band}, {F_INJ / 1e6:g} MHz free-runs at code {centre:.1f}, anchors {anchors[0]} "
                       f"(x {x[anchors[0]]:+.2f}) and {anchors[1]} (x {x[anchors[1]]:+.2f})")

        # run the code and the anchors at both steps at once, each point waiting on the job pool from its own thread
        runs = {}
        for step_here in (tstep, halved(tstep)):
            other = Runner(corner, temp, folder / f"step_{step_here}", pool, jobs, step_here, runner.waveforms, free_clock)
            runs[step_here] = (pool.submit(other.code_task(temp, band, [code])),
                               {anchor: coordinators.submit(operating_point, other, temp, band, anchor) for anchor in anchors})
        found = {}
        for step_here, (free, points) in runs.items():
            found[step_here] = dict(f_free=free.result()[code],
                                    phases={anchor: point.result()["phases"] for anchor, point in points.items()},
                                    locked={anchor: point.result()["locked"] for anchor, point in points.items()})
    for step_here, entry in found.items():
        unlocked = [anchor for anchor, flag in entry["locked"].items() if not flag]
        if unlocked:
            raise MeasurementError(f"anchor codes {unlocked} do not lock at a {step_here} step")
    frequency_error, phase_errors, agree = step_agreement(found[tstep], found[halved(tstep)])
    return dict(corner=corner, temp=temp, tstep=tstep, half=halved(tstep), band=band, code=code, anchors=anchors,
                free_clock=free_clock,
                x=[float(x[anchor]) for anchor in anchors], found=found, frequency_error=frequency_error,
                phase_errors=phase_errors, agree=agree)


def commit():
    """The worktree's commit, marked when it has changes."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise MeasurementError("git gave no commit for the record")
    return done.stdout.strip()


def record_step(path, result, command, cpu_s):
    """Write the step check's row into the record, replacing an earlier row of the same corner and step."""
    path = Path(path)
    head = ["# Ring time step", "",
            "Every ring run, on the ring bench and in the lane card's ring sweeps, caps its time step at the value",
            "that benches/ring.py's TSTEPS gives for the corner. A step is kept when it and half of it agree on",
            f"the free-running frequency at the {F_INJ / 1e6:g} MHz code within {STEP_FREQUENCY_TOLERANCE:.1%} and on "
            f"every tap's locked phase at two anchor codes (x near {STEP_ANCHOR_X[0]:+g} and {STEP_ANCHOR_X[1]:+g}) within "
            f"{STEP_PHASE_TOLERANCE_UI:g} UI. The figures come from the schematic.", "",
            "| corner | temperature | step | clock while free-running | band | code | f_free at step | f_free at half | "
            "difference | anchors | phase difference | agree | CPU | command | commit |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    rows = []
    if path.exists():
        rows = [line for line in path.read_text().splitlines() if line.startswith("| ") and not line.startswith(("| corner", "|---"))]
    key = f"| {result['corner']} | {result['temp']:g} C | {result['tstep']} | {result['free_clock']} |"
    rows = [row for row in rows if not row.startswith(key)]
    coarse, fine = result["found"][result["tstep"]], result["found"][result["half"]]
    phases = ", ".join(f"{result['phase_errors'][anchor]:.4f} UI" for anchor in result["anchors"])
    anchors = ", ".join(f"{anchor} (x {value:+.2f})" if np.isfinite(value) else f"{anchor}"
                        for anchor, value in zip(result["anchors"], result["x"]))
    rows.append(f"{key} {result['band']} | {result['code']} | {coarse['f_free'] / 1e6:.3f} MHz | "
                f"{fine['f_free'] / 1e6:.3f} MHz | {result['frequency_error']:+.3%} | {anchors} | {phases} | "
                f"{'yes' if result['agree'] else 'no'} | {cpu_s:.0f} s | `{command}` | {commit()} |")
    rows.sort()
    path.write_text("\n".join(head + rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="injection-locked ring bench at one corner and temperature")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, default=float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None,
                        help="temperature in C (default: the corner's own)")
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs, one thread each")
    parser.add_argument("--folder", help="run folder (default build/runs/ring/CORNER_TEMPC)")
    parser.add_argument("--free-clock", choices=FREE_CLOCKS, default="running",
                        help="forwarded clock during the band scan and free-running codes (default running)")
    parser.add_argument("--step-check", metavar="STEP", help="check a time step (or 'table', the corner's own) "
                        "against half of it instead of running the bench")
    parser.add_argument("--record", help="with --step-check, the record to write the result into")
    parser.add_argument("--step-at", metavar="BAND,CODE,ANCHOR,ANCHOR",
                        help="with --step-check, the band, 400 MHz code and anchors of an earlier check's sweep")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        parser.error("--jobs must be 1 to 4")
    if args.step_check:
        return main_step(args)
    try:
        temp = float(spice.corner(args.corner)["temp"] if args.temp is None else args.temp)
        folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "runs" / "ring" / f"{args.corner}_{temp:g}C")
        print(f"ring bench at {args.corner}, {temp:g} C, {args.jobs} jobs, in {folder}", flush=True)
        if args.free_clock != "running":
            print(f"the free-running codes run with the clock {args.free_clock} at the pads, which the logic never sees",
                  flush=True)
        figures, found = bench(args.corner, temp, args.jobs, folder, args.free_clock)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    first, last = found["swept"]
    for entry, f_free, x in zip(found["sweep"], found["f_free"], found["x"]):
        state = "locked" if entry["locked"] else "free  "
        phase = f"p0 {entry['phases'][0]:.3f} UI" if first <= entry["code"] <= last else "not swept"
        print(f"  code {entry['code']:2d}  f_free {f_free / 1e6:7.2f} MHz  x {x:+6.3f}  {state}  {phase}")
    if temp == REFERENCE_TEMP:
        print("# drift_ui is zero by definition at the reference temperature")
    else:
        print(f"# drift_ui is the p0 phase here less its phase at {REFERENCE_TEMP:g} C, both at the code chosen at {REFERENCE_TEMP:g} C")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    spice.record_time("ring", f"{args.corner} {temp:g}C", figures["cpu_s"], figures["wall_s"])
    return 0


def main_step(args):
    try:
        tstep = step(args.corner) if args.step_check == "table" else args.step_check
        spice_seconds(tstep)
        folder = Path(args.folder or spice.ROOT / "build" / "runs" / "ring_step" / f"{args.corner}_{tstep}")
        print(f"ring time step {tstep} against {halved(tstep)} at {args.corner}, in {folder}", flush=True)
        given = None
        if args.step_at:
            band, code, *anchors = [int(value) for value in args.step_at.split(",")]
            if len(anchors) != 2:
                raise MeasurementError("--step-at takes a band, the 400 MHz code and two anchor codes")
            given = (band, code, sorted(anchors))
        result = step_check(args.corner, tstep, args.jobs, folder, args.free_clock, given)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = usage.ru_utime + usage.ru_stime
    for step_here in (result["tstep"], result["half"]):
        entry = result["found"][step_here]
        text = "  ".join(f"code {anchor} p0 {entry['phases'][anchor][0]:.4f} UI" for anchor in result["anchors"])
        print(f"step {step_here:>6}: f_free {entry['f_free'] / 1e6:.3f} MHz at code {result['code']}  {text}")
    print(f"free-running difference {result['frequency_error']:+.4%} (within {STEP_FREQUENCY_TOLERANCE:.1%}), worst tap "
          f"phase difference " + ", ".join(f"{error:.4f} UI at code {anchor}" for anchor, error in result["phase_errors"].items())
          + f" (within {STEP_PHASE_TOLERANCE_UI:g} UI)")
    print(f"step {result['tstep']} {'agrees' if result['agree'] else 'does NOT agree'} with {result['half']} at {args.corner}")
    print(f"cpu_s = {cpu_s:.6g}")
    if args.record:
        command = f"make ring-step CORNER={args.corner} STEP={result['tstep']}" + (
            f" FREE_CLOCK={args.free_clock}" if args.free_clock != "running" else "") + (
            f" STEP_AT={args.step_at}" if args.step_at else "")
        record_step(args.record, result, command, cpu_s)
        print(f"recorded in {args.record}")
    return 0 if result["agree"] else 2


if __name__ == "__main__":
    sys.exit(main())
