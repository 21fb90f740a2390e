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
from pathlib import Path

import numpy as np

from benches import spice
# the deck and phase names stay reachable here for the lane, model and crossed-corner benches
from benches.ring_deck import (DECK, EDGE, WALK_CYCLES, Segment, bit_sources, completed_netlist, deck_text,
                               injection_load, pad_sources, pad_waveform, read_raw, windows)
from model import ring_phase
from model.ring_phase import (CARRIES, CODES, F_INJ, LOCK_FREQUENCY_TOLERANCE, LOCK_MEASURE, LOCK_SPREAD_UI,
                              PERIOD_UI, SETTLED_UI, SUPPLY_STEP, TAPS, UI, X_LIMIT, MeasurementError,
                              carry_codes, carry_settling, code_at_frequency, codes_between, crossings, deskew,
                              detune, frequency, is_locked, lock_edges, mean_phase, phase_gain, phase_samples,
                              spacing_errors, supply_sensitivity, unwrap_codes, worst_carry, wrap)

CELLS = ["ilro", "clk_buf", "clk_rx", "pad_esd", "rx_term"]
BANDS = 8
MID_CODE = 32
# Largest time step of every ring run, for the ring bench and the lane card alike. make ring-step checks a
# step against half of it and records the result in doc/ring_step.md.
TSTEPS = {"tt": "15p", "ss": "15p", "ff": "15p"}
REFERENCE_TEMP = 27.0

BAND_SETTLE, BAND_MEASURE = 4, 6
# Count each free-running code over 16 periods. With ien low the running clock still pulls the ring at the
# beat between the two, about 1.5 MHz peak over 14 to 16 periods near the band ends, so a count over 4
# periods read up to 1.3 MHz off, more than one fine step. The detune node settles within one period.
FREE_SETTLE, FREE_MEASURE = 1, 16
LOCK_START, LOCK_SETTLE = 24, 10
# The ring runs at its own frequency from the first period, since the deck starts it from a differential
# state, so a free-running run counts after 4 periods.
START_CYCLES = 4

# Split every sweep into a fixed number of transients, whatever the number of jobs. Each transient
# starts from its own first code, so a split that followed --jobs would move the figures with it.
BAND_PARTS, FREE_PARTS = 2, 4

# The band scan and free-running codes run with ien low and the forwarded clock running, as the logic
# counts them. With the clock held at the pads clk_rx stands still, which only a diagnosis may ask for.
FREE_CLOCKS = ("running", "held")

# End a side's transient once LOCK_PAST codes in a row have not held the lock.
LOCK_PAST = 3

# The bench's lock sweep holds each code until its phase has settled (ring_phase.settled_phase), at least
# SETTLE_HOLD periods and at most SETTLE_CAP. A code not settled by the cap, or whose phase travels more
# than SETTLE_SLIP_UI after the step, has not held the lock. The first code of a transient acquires the lock
# from the deck's start and gets LOCK_START periods more. The code stepped to across a major carry is held
# LOCK_SETTLE + LOCK_MEASURE periods whether or not it settles sooner, so that its whole excursion and
# recovery are read.
SETTLE_HOLD, START_HOLD, SETTLE_CAP = 5, 8, 20
SETTLE_SLIP_UI = 1.0
CARRY_HOLD = LOCK_SETTLE + LOCK_MEASURE

# Count the free-running curve at the ends of the fine range and on both sides of each major carry, and
# interpolate between, because the detune DAC is linear between its major carries.
FREE_CODES = (0, 15, 16, 31, 32, 47, 48, 63)
STAGE_CODE = MID_CODE

STARTUP_BANDS = (0, BANDS - 1)
STARTUP_STATES = ("high", "low", "latched", "enable")
IEN_OFF_CYCLES, IEN_ON_CYCLES = 12, 32
# The supply steps follow the operating point in its own transient, each settling as long as a fresh
# start does, because the step from +10 mV to -10 mV moves the phase by up to 0.3 UI at ss.
SUPPLY_SETTLE = LOCK_START



# --- decks

def carry_step(first, second, carries=CARRIES):
    """True when a step of one code crosses a major carry, the step that carry_steps reads."""
    low, high = sorted((first, second))
    return high == low + 1 and low in carries


def passes_carry(first, second, carries=CARRIES):
    """True when a step between two codes, of one code or several, passes a major carry."""
    low, high = sorted((first, second))
    return any(low <= carry < high for carry in carries)


def settle_holds(codes, approach=()):
    """Least and most periods a settle sweep holds each code. A step that passes a major carry, of one code
    or of a stride, gets the carry hold. The first code acquires the lock from the deck's start, unless the
    approach segments walked the ring to it from the code they settled at. The script counts the first code
    from the deck's start, so its hold and cap take in the approach periods."""
    periods = sum(segment.cycles for segment in approach)
    previous = approach[0].code if approach else None
    holds, caps = [], []
    for index, code in enumerate(codes):
        if index == 0 and not approach:
            hold, cap = START_HOLD, LOCK_START + SETTLE_CAP
        else:
            hold = CARRY_HOLD if passes_carry(previous, code) else SETTLE_HOLD
            cap = max(SETTLE_CAP, hold)
            if index == 0:
                hold, cap = hold + periods, cap + periods
        holds.append(hold)
        caps.append(cap)
        previous = code
    return holds, caps


def settle_script(codes, holds, caps, vdd, past=LOCK_PAST, slip=SETTLE_SLIP_UI, period=1 / F_INJ):
    """Control lines that hold each code in turn until p0's phase has settled as ring_phase.settled_phase
    decides, then step the detune sources to the next code. A code not settled by its cap, or whose phase
    has slipped, counts as a miss, and the transient ends after past misses in a row. Each code taken is
    echoed with its count of periods and its verdict (1 settled, 2 not held).

    p0's last edge is measured from a whole period two periods back, because a measure keeps 7 digits,
    and 7 digits of an absolute time late in the sweep shake the extrapolation by 0.002 UI."""
    if not codes or len(holds) != len(codes) or len(caps) != len(codes):
        raise MeasurementError("a settle sweep needs a hold and a cap for every code")
    if min(holds) < ring_phase.SETTLE_SAMPLES + 1 or any(cap < hold for hold, cap in zip(holds, caps)):
        raise MeasurementError(f"every hold must be over {ring_phase.SETTLE_SAMPLES} periods and within its cap")
    bits = range(6)
    lines = [
        f"compose sweep_codes values {' '.join(str(code) for code in codes)}",
        f"compose sweep_holds values {' '.join(str(hold) for hold in holds)}",
        f"compose sweep_caps values {' '.join(str(cap) for cap in caps)}",
        "let sweep_count = length(sweep_codes)",
        "let index = 0",
        "let misses = 0",
        "let periods = 0",
        "let travel = 0",
        "let last_raw = 0",
        "let x0 = 0",
        "let x1 = 0",
        "let x2 = 0",
        "let x3 = 0",
        *[f"let old{k} = {vdd * ((codes[0] >> k) & 1):g}" for k in bits],
        f"let boundary = {period:.6g}",
        "set stop_text = \"$&boundary\"",
        "stop when time > $stop_text",
        "run",
        "while index < sweep_count",
        "  let periods = periods + 1",
        f"  let window = boundary - {2 * period:.6g}",
        "  if window < 0",
        "    let window = 0",
        "  end",
        "  set window_text = \"$&window\"",
        f"  meas tran p0_delay trig at=$window_text targ v(p0) val={vdd / 2:g} rise=last",
        f"  let raw = {PERIOD_UI:g}*(p0_delay/{period:.6g} - floor(p0_delay/{period:.6g}))",
        "  let change = raw - last_raw",
        f"  let change = change - {PERIOD_UI:g}*floor((change + {PERIOD_UI / 2:g})/{PERIOD_UI:g})",
        "  let last_raw = raw",
        "  let x0 = x1",
        "  let x1 = x2",
        "  let x2 = x3",
        "  let x3 = x3 + change",
        "  if periods > 1",
        "    let travel = travel + change",
        "  end",
        "  let verdict = 0",
        "  if periods >= sweep_holds[index]",
        "    let d1 = x1 - x0",
        "    let d2 = x2 - x1",
        "    let d3 = x3 - x2",
        "    if d1*d2 > 0 and d2*d3 > 0 and abs(d2) < abs(d1) and abs(d3) < abs(d2)",
        "      let early = x2 - d2*d2/(d2 - d1)",
        "      let late = x3 - d3*d3/(d3 - d2)",
        f"      if abs(late - early) < {ring_phase.SETTLE_AGREE_UI:g} and abs(late - x3) < {ring_phase.SETTLE_REACH_UI:g}",
        "        let verdict = 1",
        "      end",
        "    end",
        f"    if verdict = 0 and abs(d1) < {ring_phase.SETTLE_FLOOR_UI:g} and abs(d2) < {ring_phase.SETTLE_FLOOR_UI:g} "
        f"and abs(d3) < {ring_phase.SETTLE_FLOOR_UI:g}",
        "      let verdict = 1",
        "    end",
        "  end",
        "  let over = 0",
        "  if periods >= sweep_caps[index]",
        "    let over = 1",
        "  end",
        f"  if index > 0 and abs(travel) > {slip:g}",
        "    let over = 1",
        "  end",
        "  if verdict = 0 and over = 1",
        "    let verdict = 2",
        "  end",
        "  if verdict > 0",
        "    let code = sweep_codes[index]",
        "    echo \"settle code $&code periods $&periods verdict $&verdict\"",
        "    if verdict = 2",
        "      let misses = misses + 1",
        "    else",
        "      let misses = 0",
        "    end",
        "    let index = index + 1",
        f"    if misses >= {past}",
        "      break",
        "    end",
        "    if index < sweep_count",
        "      let code = sweep_codes[index]",
        f"      let alter_at = time[length(time)-1] + {EDGE / 10:.6g}",
        f"      let alter_end = alter_at + {EDGE:.6g}",
    ]
    for k in bits:
        lines += [f"      let new{k} = {vdd:g}*(floor(code/{2 ** k}) - 2*floor(code/{2 ** (k + 1)}))",
                  f"      alter vd{k} pwl = [ 0 $&old{k} $&alter_at $&old{k} $&alter_end $&new{k} ]",
                  f"      let old{k} = new{k}"]
    lines += [
        "      let periods = 0",
        "      let travel = 0",
        "    end",
        "  end",
        f"  let boundary = boundary + {period:.6g}",
        "  if index < sweep_count",
        "    set stop_text = \"$&boundary\"",
        "    delete all",
        "    stop when time > $stop_text",
        "    resume",
        "  end",
        "end",
    ]
    return lines


SETTLE_LINE = re.compile(r"settle code\s+(\S+)\s+periods\s+(\S+)\s+verdict\s+(\S+)\s*")


def settle_log(text, codes):
    """Codes, periods and verdicts that a settle sweep echoed, checked against the codes it was given."""
    found = []
    for line in text.splitlines():
        if not line.startswith("settle code"):
            continue
        parsed = SETTLE_LINE.fullmatch(line)
        if not parsed:
            raise MeasurementError(f"cut or garbled settle line: {line!r}")
        code, periods, verdict = parsed.groups()
        try:
            found.append((int(float(code)), int(float(periods)), int(float(verdict))))
        except ValueError:
            raise MeasurementError(f"unreadable settle line: code {code} periods {periods} verdict {verdict}") from None
    if not found:
        raise MeasurementError("the settle sweep took no code")
    if [code for code, _, _ in found] != list(codes[:len(found)]):
        raise MeasurementError(f"the settle sweep took codes {[code for code, _, _ in found]}, not in the order given")
    if any(verdict not in (1, 2) or periods < 1 for _, periods, verdict in found):
        raise MeasurementError("a settle line has no valid verdict or count of periods")
    return found


def settled_entries(waves, segments, verdicts, reference, vdd, period=1 / F_INJ):
    """Lock flag and the eight tap phases of every measuring segment of a settle sweep, in UI after the
    reference crossings (v(injp) on the ring bench, the clock pads' difference on the small deck), from the
    sweep's own verdict on each (1 settled, 2 not held). A code holds the lock when p0's phase settled and
    every tap kept its distance from p0 within LOCK_SPREAD_UI over the code's last periods. Neither the
    frequency nor the taps' own spread is checked, because a phase still settling by a few mUI a period
    moves both by more than their tolerances over so short a window.

    Each tap's last phase is carried on by its own last change times the ratio of p0's remaining settle to
    p0's last change. The ring settles at one rate and each tap's distance from p0 settles with it, so
    this lands a tap whose distance is still moving on its final phase, where p0's shift alone left it a
    few ps short, and moves a tap whose distance has settled by p0's shift.

    Whether p0 settled is the verdict of the sweep itself. The same rule on the crossings read here can
    fall on the other side of SETTLE_AGREE_UI, because the reference is not exactly periodic while the
    ring pulls on it, so a second verdict here would unlock codes at random."""
    missing = [name for name in ["time"] + [f"v(p{k})" for k in range(TAPS)] if name not in waves]
    if missing:
        raise MeasurementError(f"the settle sweep wrote no {', '.join(missing)}")
    time_axis = waves["time"]
    taps = [crossings(time_axis, waves[f"v(p{k})"], vdd / 2) for k in range(TAPS)]
    measured = windows(segments, period)
    if len(verdicts) != len(measured):
        raise MeasurementError(f"{len(verdicts)} verdicts for {len(measured)} measured codes")
    if measured and time_axis[-1] < measured[-1][2] - period / 1000:
        raise MeasurementError(f"the waveforms end at {time_axis[-1] * 1e9:.2f} ns, before code "
                               f"{measured[-1][0].code} ends at {measured[-1][2] * 1e9:.2f} ns")
    entries = []
    for (segment, window, boundary), verdict in zip(measured, verdicts):
        if verdict not in (1, 2):
            raise MeasurementError(f"code {segment.code} has verdict {verdict}, not 1 or 2")
        start = boundary - segment.cycles * period
        shapes = [phase_samples(reference, edges, start, boundary) for edges in taps]
        shortest = min(shape.size for shape in shapes)
        if verdict == 1 and shortest < max(segment.measure, 2):
            raise MeasurementError(f"code {segment.code} settled with fewer than {max(segment.measure, 2)} "
                                   "edges on a tap")
        last = [shape[-min(shortest, segment.measure):] for shape in shapes]
        spread = max(mean_phase(shape - last[0])[1] for shape in last[1:])

        # carry every tap on at p0's settling ratio
        shift = gain = 0.0
        if verdict == 1:
            samples = ring_phase.unwrap_periods(phase_samples(reference, taps[0], start + period, boundary))
            shift = ring_phase.extrapolated(samples) - samples[-1]
            gain = shift / (samples[-1] - samples[-2]) if shift else 0.0
        paths = [ring_phase.unwrap_periods(shape[-2:]) for shape in shapes]
        phases = [float((path[-1] + gain * (path[-1] - path[0])) % PERIOD_UI) for path in paths]
        entries.append(dict(code=segment.code, band=segment.band, f_ring=frequency(taps[0], window - period, boundary),
                            phases=phases, settle_ui=float(shift), periods=segment.cycles, spread_ui=float(spread),
                            measured=True, locked=bool(verdict == 1 and spread < LOCK_SPREAD_UI)))
    return entries


def simulate(corner, temp, segments, ien, folder, name, waveform, initial=None, en_start=1, may_fail=(),
             ten=10e-9, tstep=None, template=None, tmeasure=None, run_lines=None, probes=(), tstop=None):
    """One transient of the ring bench under clk_rx, driven with the lane's clock pad waveform; the
    waveforms of injp, the taps and the current into the ring's injp. The deck's measures end at tmeasure,
    or at the end of the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tstop = tstop or sum(segment.cycles for segment in segments) / F_INJ
    params = dict(ien=ien, tstop=f"{tstop:.6g}", tstep=tstep or step(corner), finj=f"{F_INJ:g}", en_start=en_start,
                  ten=f"{ten:.6g}", band=segments[0].band, code=segments[0].code,
                  tmeasure=f"{tmeasure if tmeasure is not None else tstop:.6g}")
    (folder / "cells.spice").write_text(completed_netlist(CELLS))
    # Give the pad waveform as a function of time. As a PWL source its corners set breakpoints that
    # doubled the cost of every run.
    pads = pad_sources(waveform, breakpoints=False)
    text = deck_text(segments, initial, template, pads=pads, spine=injection_load(), run_lines=run_lines,
                     probes=probes)
    deck = spice.compose(text, corner, temp, params)
    text, cpu_s = spice.run_timed(deck, folder, name, may_fail)
    waves = read_raw(folder / "ring.raw")
    waves["log"] = text
    waves["cpu_s"] = cpu_s
    return waves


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
        self.cpu = {}
        self.cpu_lock = threading.Lock()

    def waveform(self, temp):
        """The lane's clock pad waveform at a temperature, run once and shared by every ring run there. A
        value given to the runner may be a future."""
        with self.waveform_lock:
            found = self.waveforms.get(temp)
            if found is None:
                found = pad_waveform(self.corner, self.folder / f"pads_{temp:g}C", temp)
            elif hasattr(found, "result"):
                found = found.result()
            self.waveforms[temp] = found
            return found

    def simulate(self, temp, segments, ien, name, held=False, **options):
        waveform = self.waveform(temp)
        if held:
            grid, ckp, ckn = waveform
            waveform = (grid, np.full_like(ckp, ckp[0]), np.full_like(ckn, ckn[0]))
        waves = simulate(self.corner, temp, segments, ien, self.folder / name, "ring", waveform,
                         tstep=self.tstep, **options)
        part = name.split("_")[0]
        with self.cpu_lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + waves["cpu_s"]
        return waves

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

    def settle_task(self, temp, band, codes, tag):
        """Hold the first code until the lock settles, then each further code in turn until its phase has
        settled or its cap runs out."""
        holds, caps = settle_holds(codes)
        script = settle_script(codes, holds, caps, self.vdd)
        cycles = sum(caps) + 2
        name = f"lock_{temp:g}C_b{band}_{tag}"

        def task():
            waves = self.simulate(temp, [Segment(band, codes[0], cycles, 0)], 1, name, run_lines=script,
                                  may_fail=STOP_MEASURES + ("p0_delay",))
            taken = settle_log(waves["log"], codes)
            segments = [Segment(band, code, periods, min(LOCK_MEASURE, periods)) for code, periods, _ in taken]
            reference = crossings(waves["time"], waves["v(injp)"], self.vdd / 2)
            entries = settled_entries(waves, segments, [verdict for _, _, verdict in taken], reference, self.vdd)
            steps = carry_steps(waves, segments, self.vdd)
            for entry in entries:
                if entry["code"] in steps:
                    entry["carry"] = steps[entry["code"]]
            misses = len(taken) >= LOCK_PAST and all(verdict == 2 for _, _, verdict in taken[-LOCK_PAST:])
            self.log(f"the {tag} sweep took codes {taken[0][0]} to {taken[-1][0]} in "
                     f"{sum(periods for _, periods, _ in taken)} periods"
                     + (f", ending {LOCK_PAST} codes past the lock" if misses else ""))
            return entries
        return task

    def free_task(self, temp, band, codes, probe_code=None):
        """Free-running frequency of each code, and the stage delays at probe_code when it is among them."""
        segments = [Segment(band, codes[0], START_CYCLES, 0)]
        segments += [Segment(band, code, FREE_SETTLE + FREE_MEASURE, FREE_MEASURE) for code in codes]
        name = f"free_{temp:g}C_b{band}_{codes[0]}"
        instance = ilro_instance(DECK.read_text())[1][0].lower()
        nodes = sorted({node for stage in ring_phase.STAGE_NODES for node in stage})
        probes = [f"v({instance}.{node})" for node in nodes] if probe_code in codes else []

        def task():
            waves = self.simulate(temp, segments, 0, name, held=self.free_clock == "held", probes=probes)
            found = {segment.code: f for segment, f in free_running(waves, segments, self.vdd)}
            delays = None
            if probes:
                (_, start, stop), = [window for window in windows(segments) if window[0].code == probe_code]
                ring_waves = {node: waves[f"v({instance}.{node})"] for node in nodes}
                delays = ring_phase.stage_delays(waves["time"], ring_waves, self.vdd, start, stop)
            return found, delays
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


STOP_MEASURES = ("p0_period", "f_p0_mhz", "i_ring", "i_ring_ua", "i_before", "i_before_ua")
OPTIONAL_MEASURES = ("p0_period", "f_p0_mhz", "i_ring", "i_ring_ua", "q_injp", "c_injp_ff", "i_before", "i_before_ua")
ILRO_PINS = 23
IEN_PIN, SUPPLY_PIN = 2, 21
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

    A step counts when the code before it was held for at least tail periods. before holds
    the phases of the last tail periods at the old code, after those of every period at the new code."""
    reference = crossings(waves["time"], waves["v(injp)"], vdd / 2)
    edges = crossings(waves["time"], waves["v(p0)"], vdd / 2)
    found = {}
    boundary = 0.0
    for previous, segment in zip(segments, segments[1:]):
        boundary += previous.cycles * period
        if not carry_step(previous.code, segment.code, carries) or previous.band != segment.band:
            continue
        if previous.cycles < tail:
            continue
        direction = "up" if segment.code > previous.code else "down"
        found[segment.code] = dict(carry=min(previous.code, segment.code), direction=direction,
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


def band_scan(runner, temp, bands=tuple(range(BANDS)), parts=BAND_PARTS):
    """Mid-code frequency of the given bands, in a fixed number of transients."""
    f_bands = {}
    for part in runner.parallel([runner.band_task(temp, group) for group in split(list(bands), parts)]):
        f_bands.update(part)
    return f_bands


def free_points(runner, temp, band, codes=FREE_CODES, probe_code=STAGE_CODE, parts=FREE_PARTS):
    """Free-running frequency of the given codes in a fixed number of transients, and the stage delays at
    probe_code unless it is None."""
    found, delays = {}, None
    for part, part_delays in runner.parallel([runner.free_task(temp, band, group, probe_code)
                                              for group in split(list(codes), parts)]):
        found.update(part)
        delays = part_delays if part_delays is not None else delays
    missing = [code for code in codes if code not in found]
    if missing:
        raise MeasurementError(f"the free-running runs counted no frequency at codes {missing}")
    if delays is None and probe_code is not None:
        raise MeasurementError(f"no free-running run measured the stage delays at code {probe_code}")
    return found, delays


def chosen(runner, temp, codes=FREE_CODES, parts=FREE_PARTS, probe_code=STAGE_CODE, on_band=None):
    """Band nearest f_inj at mid-code, its free-running curve counted at the given codes and linear between
    them, the code that free-runs at f_inj and the stage delays at probe_code. on_band hears the band as
    soon as it is chosen."""
    runner.log(f"bands at mid code, {temp:g} C")
    f_bands = band_scan(runner, temp)
    band = choose_band(f_bands)
    if on_band:
        on_band(band)

    # count the chosen band
    codes = sorted(codes)
    runner.log(f"band {band} ({f_bands[band] / 1e6:.1f} MHz at mid code), free-running codes "
               f"{', '.join(map(str, codes))} at {temp:g} C")
    counted, delays = free_points(runner, temp, band, codes, probe_code, parts)
    f_free = np.interp(np.arange(CODES), codes, [counted[code] for code in codes])
    return dict(f_bands=f_bands, band=band, f_free=f_free, centre=code_at_frequency(f_free), delays=delays)


def settle_sweep(runner, temp, band, start, stride=1):
    """Locked phases swept up and down from start on every stride-th code, each side to LOCK_PAST swept
    codes past its lock edge or to the end of the codes, and filled in between; the sweep and the first and
    last code run."""
    tasks = [runner.settle_task(temp, band, strided(start, CODES - 1, stride), "up"),
             runner.settle_task(temp, band, strided(start, 0, -stride), "down")]
    up, down = runner.parallel(tasks)

    # the down side's first code only acquires the lock, the up side measures it
    found = {entry["code"]: entry for entry in down[1:]}
    found.update({entry["code"]: entry for entry in up})
    first, last = min(found), max(found)
    return crop(fill_between(found), first, last), first, last


def settle_curve(runner, on_band=None, stride=1):
    """Band, free-running curve from the codes at the ends and carries, and the lock sweep of every
    stride-th code outwards from the one nearest f_inj, each held until it settles. With a stride above 1
    the usable codes are those run."""
    temp = runner.temp
    choice = chosen(runner, temp, on_band=on_band)
    band, f_free, centre = choice["band"], choice["f_free"], choice["centre"]
    start = int(round(centre))
    runner.log(f"{F_INJ / 1e6:g} MHz free-runs at code {centre:.1f}, locking "
               + ("every code" if stride == 1 else f"every {stride} codes") + f" outwards from code {start}")
    sweep, first, last = settle_sweep(runner, temp, band, start, stride)

    # place the lock edges and the usable codes
    locked = np.array([entry["locked"] for entry in sweep])
    edges = lock_edges(locked, f_free)
    x = detune(f_free, edges["f_low"], edges["f_high"])
    inside = codes_between(edges, len(sweep))
    usable = [dict(code=code, x=float(x[code]), phases_ui=[float(p) for p in sweep[code]["phases"]])
              for code in inside if abs(x[code]) < X_LIMIT and sweep[code]["measured"]]
    return dict(corner=runner.corner, temp=temp, band=band, f_bands=choice["f_bands"], f_free=f_free,
                centre=centre, sweep=sweep, locked=locked, edges=edges, x=x, usable=usable, swept=(first, last),
                delays=choice["delays"])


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
        found = settle_curve(runner, stride=stride)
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
    found, _ = runner.parallel([runner.free_task(temp, band, codes)])[0]
    centre = code_at_frequency([found[code] for code in codes], F_INJ, codes)
    runner.log(f"{temp:g} C chooses band {band}, {F_INJ / 1e6:g} MHz free-runs at code {centre:.1f}")
    return band, int(round(centre))


def bench(corner, temp, jobs, folder, free_clock="running", drift=False):
    started = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=3) as coordinators:
        runner = Runner(corner, temp, folder, pool, jobs, free_clock=free_clock)

        # sweep this temperature and, for the drift away from 27 C, find the code chosen there
        band_here = Future()
        sweep = coordinators.submit(settle_curve, runner, band_here.set_result)
        reference = None
        if drift and temp != REFERENCE_TEMP:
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

        # settle at that code here, then move the supply, and for the drift settle at 27 C
        runner.log(f"operating point at band {band_ref} code {code_ref}, then the supply {SUPPLY_STEP * 1e3:+g} and "
                   f"{-SUPPLY_STEP * 1e3:+g} mV")
        points = [coordinators.submit(operating_point, runner, temp, band_ref, code_ref, (SUPPLY_STEP, -SUPPLY_STEP),
                                      template)]
        if reference is not None:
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
    drift_found = float(wrap(points[0]["phases"][0] - points[1]["phases"][0])) if len(points) > 1 else 0.0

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
    gap_even, gap_odd = ring_phase.gap_errors(phases)
    offset = ring_phase.offset_errors(phases, found["f_free"][codes])
    centre_code = ring_phase.nearest_centre(codes, x)
    gaps = ring_phase.tap_gaps(phases[codes.index(centre_code)])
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
        i_ring_ua=points[0]["i_ring_ua"], c_injp_ff=points[0]["c_injp_ff"],
        carries_checked=carry["checked"], carries_not_applicable=carry["outside"],
        carry_excursion_ui=carry["excursion"], carry_recovery_periods=carry["recovery"],
        carry_unlocks=carry["unlocks"], supply_sensitivity_ps_per_mv=sensitivity,
    )
    if drift:
        figures["drift_ui"] = drift_found
    if disabled is None:
        raise MeasurementError("the enable run printed no disabled current")
    figures["i_disabled_ua"] = disabled

    # stage delays with ien low, and the tap spacing of both sets
    for stage, (rise, fall) in enumerate(found["delays"]):
        figures[f"stage{stage}_rise_ps"] = rise * 1e12
        figures[f"stage{stage}_fall_ps"] = fall * 1e12
    figures["gap_code"] = centre_code
    for index in range(TAPS // 2):
        figures[f"gap_even{index}_ui"] = float(gaps[0][0, index])
    for index in range(TAPS // 2):
        figures[f"gap_odd{index}_ui"] = float(gaps[1][0, index])
    figures.update(gap_error_even_ui=gap_even, gap_error_odd_ui=gap_odd, odd_offset_error_ui=offset)

    # count the CPU time of each part of the bench, the clock pad runs among the rest
    for part in sorted(runner.cpu):
        figures[f"cpu_s_{part}"] = runner.cpu[part]
    # count the CPU time of every ngspice run
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["cpu_s_rest"] = figures["cpu_s"] - sum(runner.cpu.values())
    figures["wall_s"] = time.time() - started
    return figures, found


# --- time step check

STEP_FREQUENCY_TOLERANCE = 1e-3
STEP_PHASE_TOLERANCE_UI = 0.01
STEP_ANCHOR_X = (-0.4, 0.4)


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
    time step and at half of it. The band, the code and the anchors come from the ring bench's band choice
    and settle sweep at the given step, or are given as (band, code, anchors) from such a sweep."""
    temp = float(spice.corner(corner)["temp"])
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=4) as coordinators:
        runner = Runner(corner, temp, folder / "sweep", pool, jobs, tstep, free_clock=free_clock)

        # find the band, the 400 MHz code and the anchors
        if given:
            band, code, anchors = given
            x = np.full(CODES, np.nan)
        else:
            swept = settle_curve(runner)
            band, centre, x = swept["band"], swept["centre"], swept["x"]
            code = int(round(centre))
            anchors = anchors_at(x, [entry["measured"] and entry["locked"] for entry in swept["sweep"]])
            runner.log(f"band {band}, {F_INJ / 1e6:g} MHz free-runs at code {centre:.1f}, anchors {anchors[0]} "
                       f"(x {x[anchors[0]]:+.2f}) and {anchors[1]} (x {x[anchors[1]]:+.2f})")

        # run the code and the anchors at both steps at once, each point waiting on the job pool from its own thread
        runs = {}
        for step_here in (tstep, halved(tstep)):
            other = Runner(corner, temp, folder / f"step_{step_here}", pool, jobs, step_here, runner.waveforms, free_clock)
            runs[step_here] = (pool.submit(other.free_task(temp, band, [code])),
                               {anchor: coordinators.submit(operating_point, other, temp, band, anchor) for anchor in anchors})
        found = {}
        for step_here, (free, points) in runs.items():
            found[step_here] = dict(f_free=free.result()[0][code],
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
    parser.add_argument("--drift", action="store_true",
                        help="also find the code chosen at 27 C and print the locked phase's drift from there "
                             "(drift_ui), which no row judges")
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
    spice.rank_as("ring")
    try:
        temp = float(spice.corner(args.corner)["temp"] if args.temp is None else args.temp)
        folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "runs" / "ring" / f"{args.corner}_{temp:g}C")
        print(f"ring bench at {args.corner}, {temp:g} C, {args.jobs} jobs, in {folder}", flush=True)
        if args.free_clock != "running":
            print(f"the free-running codes run with the clock {args.free_clock} at the pads, which the logic never sees",
                  flush=True)
        figures, found = bench(args.corner, temp, args.jobs, folder, args.free_clock, args.drift)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    first, last = found["swept"]
    for entry, f_free, x in zip(found["sweep"], found["f_free"], found["x"]):
        state = "locked" if entry["locked"] else "free  "
        phase = (f"p0 {entry['phases'][0]:.3f} UI after {entry.get('periods', 0):2d} periods"
                 if first <= entry["code"] <= last else "not swept")
        counted = "counted" if entry["code"] in FREE_CODES else "       "
        print(f"  code {entry['code']:2d}  f_free {f_free / 1e6:7.2f} MHz {counted}  x {x:+6.3f}  {state}  {phase}")
    if not args.drift:
        print(f"# the operating point and supply figures are taken at the lock centre code here, and the drift "
              f"from {REFERENCE_TEMP:g} C is not run (--drift runs it)")
    elif temp == REFERENCE_TEMP:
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
        where = f"CORNER={args.corner}" if args.step_at else f"STEP_CORNERS={args.corner}"
        command = f"make ring-step {where} STEP={result['tstep']}" + (
            f" FREE_CLOCK={args.free_clock}" if args.free_clock != "running" else "") + (
            f" STEP_AT={args.step_at}" if args.step_at else "")
        record_step(args.record, result, command, cpu_s)
        print(f"recorded in {args.record}")
    return 0 if result["agree"] else 2


if __name__ == "__main__":
    sys.exit(main())
