# Receive clock path benches
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import lane, ring, spice

SMALL_CELLS = ["pad_esd", "rx_term", "clk_rx", "ilro", "clk_buf"]
PAD_CELLS = ["ser8to4", "mux4to1", "sst_driver", "pad_esd", "rx_term", "clk_rx"]
CUT_CELLS = ["ser8to4", "mux4to1", "sst_driver", "pad_esd", "rx_term", "vref_div", "cal_mux", "sampler",
             "des4to8", "clk_rx", "ilro", "clk_buf"]
CLOCKS = lane.CLOCKS
TAPS = ring.TAPS
PERIOD = 1 / ring.F_INJ
START_CYCLES, SETTLE_CYCLES, MEASURE_CYCLES = 24, 10, 4
ROT_SETTLE, ROT_MEASURE = 3, 4
TAP_VECTORS = [f"v(p{tap})" for tap in range(TAPS)]
PAD_RUN = 25e-9
PAD_STEP = 5e-12
PAD_DELAY = 0.5e-9
PAD_TOLERANCE = 2e-3
VREF_SHARE = 0.192
DATA_ABOVE_VREF = 0.03
SPINE_FARADS = 100e-15
SPINE_RINGS = (4, 4, 4, 3)


class ClockPathError(RuntimeError):
    pass


def injection_load():
    """clk_rx's spine on its four outputs (I on injp and injn, Q on injqp and injqn), in segments with the
    other 15 rings' injection inputs between them, for this lane's ring at the far end. Each input is the
    gates of one of the ring's shaper pairs (xpshia and xnshia, for instance)."""
    lines = ["* Split the 1 mm spine into segments with the other rings between them, this lane's ring at the",
             "* far end. The wire's series resistance (about 100 ohm, some 10 ps of RC) is left out, because the",
             "* kit has no metal resistor, so every segment sits on the one node."]
    for side in ("p", "n", "qp", "qn"):
        for index, count in enumerate(SPINE_RINGS):
            lines += [
                f"xspine{side}{index} inj{side} 0 cparasitic c={SPINE_FARADS / len(SPINE_RINGS) * 1e15:g}f",
                f"xother{side}{index}p vdd_clock inj{side} vdd_clock vdd_clock sg13_lv_pmos w=0.6u l=0.13u ng=1 "
                f"m={count} as=0.204p ad=0.204p ps=1.88u pd=1.88u",
                f"xother{side}{index}n 0 inj{side} 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m={count} as=0.102p "
                f"ad=0.102p ps=1.28u pd=1.28u",
            ]
    return lines


def completed_netlist(cells):
    """The netlist of the named blocks, with the schematic of any block that signoff's own netlist lacks."""
    text = spice.netlist(cells)
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    missing = [cell for cell in cells if cell.lower() not in defined]
    if missing and os.environ.get("SIGNOFF_NETLIST"):
        text += "\n" + "\n".join((spice.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in missing)
    return text


def log(message):
    print(message, flush=True)


# --- small deck: clk_rx and the ring

def pad_deck(corner, temp=None):
    """The clock lane of the lane deck alone: transmitters, package, pads, clk_rx and its 16 loads."""
    lines = [
        f"swaplane clock pads at {corner}",
        spice.header(corner, temp),
        ".include cells.spice",
        f".include {lane.CHANNEL}",
        "",
        *lane.supplies(("clock",)),
        "",
        *lane.phase_sources(),
        *lane.reset_source("rstb_tx", lane.TX_RESET_RELEASE),
        "",
        *lane.clock_lane(injection_load()),
        "",
        *lane.SETTINGS,
        ".control",
        f"tran 5p {PAD_RUN:.6g} 0 {lane.MAX_STEP:g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata pads.txt v(ckp_rx) v(ckn_rx)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pad_waveform(corner, folder, temp=None):
    """One period of the lane's clock pad voltages, starting at a rising crossing of their difference:
    (time, ckp, ckn), sampled every PAD_STEP."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(completed_netlist(PAD_CELLS))
    spice.run(pad_deck(corner, temp), folder, "pads")
    columns = lane.read_columns(folder / "pads.txt")
    t = columns["time"]
    pads = lane.pad_crossings(t, columns["v(ckp_rx)"] - columns["v(ckn_rx)"])
    pads = pads[pads < t[-1] - PERIOD - PAD_STEP]
    if pads.size < 3:
        raise ClockPathError(f"the clock pads crossed only {pads.size} times in {PAD_RUN * 1e9:g} ns")
    periods = np.diff(pads[-3:])
    if np.any(np.abs(periods - PERIOD) > 2e-12):
        raise ClockPathError(f"the clock pads run at periods of {periods * 1e12} ps, not {PERIOD * 1e12:g} ps")
    grid = np.arange(0, PERIOD, PAD_STEP)
    start = pads[-1] - PERIOD
    return grid, np.interp(start + grid, t, columns["v(ckp_rx)"]), np.interp(start + grid, t, columns["v(ckn_rx)"])


def simplified(times, values, tolerance=PAD_TOLERANCE):
    """Indices of the points that keep a piecewise-linear wave within tolerance (Ramer-Douglas-Peucker),
    so that a PWL source sets few breakpoints on the flat parts."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape:
        raise ClockPathError("a wave to simplify needs two or more points and as many values as times")
    keep = {0, times.size - 1}
    stack = [(0, times.size - 1)]
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = values[first] + (values[last] - values[first]) * (times[inner] - times[first]) / (times[last] - times[first])
        errors = np.abs(values[inner] - line)
        worst = int(np.argmax(errors))
        if errors[worst] > tolerance:
            split = int(inner[worst])
            keep.add(split)
            stack += [(first, split), (split, last)]
    return np.array(sorted(keep))


def pad_sources(waveform, delay=PAD_DELAY, breakpoints=True):
    """Sources that repeat the lane's clock pad waveform at twice its level through 50 ohm, so that the
    pads' own 50 ohm termination brings it back to the lane's levels. Without breakpoints the same
    piecewise-linear wave is a function of time in a behavioural source."""
    grid, ckp, ckn = waveform
    lines = ["* the lane's clock pad waveform through 50 ohm, repeated every period"]
    for name, wave in (("ckp", ckp), ("ckn", ckn)):
        times = np.append(grid, PERIOD)
        levels = np.append(wave, wave[0])
        kept = simplified(times, levels)
        if breakpoints:
            points = [f"0 {2 * levels[0]:.5g}"] + [f"{delay + times[index]:.6g} {2 * levels[index]:.5g}" for index in kept]
            lines.append(f"v{name} {name}_src 0 pwl({' '.join(points)}) r={delay:.6g}")
        else:
            points = ", ".join(f"{times[index]:.6g}, {2 * levels[index]:.5g}" for index in kept)
            phase = f"time - {delay:.6g} - {PERIOD:.6g}*floor((time - {delay:.6g})/{PERIOD:.6g})"
            lines.append(f"b{name} {name}_src 0 v = time < {delay:.6g} ? {2 * levels[0]:.5g} : pwl({phase}, {points})")
        lines.append(f"r{name} {name}_src {name}_rx 50")
    return lines


def small_deck(corner, band, code, tstop, waveform, temp=None, control=True):
    """clk_rx with its 16 injection loads, one ring and its clk_buf, the clock pads driven with the lane's
    waveform."""
    lines = [
        f"swaplane ring under clk_rx at {corner}",
        spice.header(corner, temp),
        ".include cells.spice",
        ".func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}",
        "",
        "vclock vdd_clock 0 {vdd}",
        "vring vdd_ring 0 {vdd}",
        "",
        *pad_sources(waveform),
        *[line for line in lane.clock_lane([]) if line.startswith(("xckp", "xckn", "xclkrx"))],
        *injection_load(),
        "",
        "* band and detune codes",
        *[f"vb{bit} b{bit} 0 {{vdd*bit({band},{bit})}}" for bit in range(3)],
        *[f"vd{bit} d{bit} 0 {{vdd*bit({code},{bit})}}" for bit in range(6)],
        f"xring injp injn injqp injqn vdd_ring b0 b1 b2 d0 d1 d2 d3 d4 d5 vdd_ring "
        + " ".join(f"p{tap}" for tap in range(TAPS)) + " vdd_ring 0 ilro",
        "",
        "* The taps carry clk_buf itself, because 3 fF stand-ins let the ring run fast enough to move",
        "* its locked phase by 0.3 UI at ff. Each output carries about 8 fF, one sampler's clock inverter gate.",
        "xbuf " + " ".join(f"p{tap}" for tap in range(TAPS)) + " 0 ck0 ck90 ck180 ck270 vdd_ring 0 clk_buf",
        *[f"xsamplerclock{index} {clock} 0 cparasitic c=8f" for index, clock in enumerate(CLOCKS)],
        "",
        ".ic v(p0)=0 v(p4)={vdd}",
        ".option method=gear",
    ]
    if control:
        lines += [
            ".control",
            f"tran 10p {tstop:.6g} 0 {lane.MAX_STEP:g}",
            "set filetype=binary",
            "write clock_path.raw v(ckp_rx) v(ckn_rx) v(injp) " + " ".join(TAP_VECTORS),
            ".endc",
        ]
    return "\n".join(lines + [".end"]) + "\n"


def outward(codes, centre):
    """Codes at or above centre going up and those below going down, each swept away from centre."""
    codes = sorted(set(int(code) for code in codes))
    return [code for code in codes if code >= centre], [code for code in reversed(codes) if code < centre]


def curve_parts(codes, centre):
    """Runs of the small deck, one for each way out of centre. The split is fixed by the codes alone, so
    that the number of jobs never changes a ring's history and with it the card."""
    return [part for part in outward(codes, centre) if part]


def curve_segments(band, centre, codes):
    """Settle at centre, walk to the first code, then settle and measure each code in turn."""
    segments = [ring.Segment(band, centre, START_CYCLES, 0)]
    step = 1 if codes[0] >= centre else -1
    for code in range(centre + step, codes[0], step):
        segments.append(ring.Segment(band, code, ring.WALK_CYCLES, 0))
    segments += [ring.Segment(band, code, SETTLE_CYCLES + MEASURE_CYCLES, MEASURE_CYCLES) for code in codes]
    return segments


def window_phases(waves, start, stop, vdd):
    """Tap phases after the pad crossing in ps inside one window, or None when the ring is not locked."""
    pads = lane.pad_crossings(waves["time"], waves["v(ckp_rx)"] - waves["v(ckn_rx)"])
    phases, spreads = [], []
    taps = [ring.crossings(waves["time"], waves[vector], vdd / 2) for vector in TAP_VECTORS]
    f_ring = ring.frequency(taps[0], start - PERIOD, stop)
    for edges in taps:
        centre_ui, spread = ring.mean_phase(ring.phase_samples(pads, edges, start, stop))
        phases.append(centre_ui * lane.UI * 1e12)
        spreads.append(spread)
    return phases if ring.is_locked(f_ring, max(spreads)) else None


def curve_phases(waves, segments, vdd):
    """Tap phases after the pad crossing, in ps, of each measuring segment, or None where it is not locked."""
    return {segment.code: window_phases(waves, start, stop, vdd) for segment, start, stop in ring.windows(segments)}


def until_edge(windows, measure, to_edge=True):
    """Measure each window in turn, {code: phases or None}. With to_edge the sweep ends at the first code
    that does not lock after one that did."""
    found, seen_lock = {}, False
    for index, (segment, start, stop) in enumerate(windows):
        found[segment.code] = measure(index, start, stop)
        seen_lock = seen_lock or found[segment.code] is not None
        if to_edge and seen_lock and found[segment.code] is None:
            break
    return found


def curve_deck(corner, band, centre, segments, waveform, temp):
    """The small deck with its codes stepped through the segments and its own clock pad sources."""
    tstop = sum(segment.cycles for segment in segments) * PERIOD
    template = small_deck(corner, band, centre, tstop, waveform, temp, control=False)
    return ring.deck_text(segments, template=template, pads=pad_sources(waveform))


def curve_run(corner, band, centre, codes, folder, waveform, temp, to_edge=True):
    """Tap phases after the pad crossing, in ps, and a lock flag for each code of one run. With to_edge the
    run stops at the first code that fails to lock after one that locked, and codes beyond it are not run.
    The codes that were run carry the same history as in a whole sweep, so the lock edge is the same."""
    segments = curve_segments(band, centre, codes)
    tstop = sum(segment.cycles for segment in segments) * PERIOD
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(spice.netlist(SMALL_CELLS))
    deck = curve_deck(corner, band, centre, segments, waveform, temp)
    vdd = float(spice.corner(corner)["vdd"])
    vectors = ["v(ckp_rx)", "v(ckn_rx)", *TAP_VECTORS]
    transient = lane.Transient(deck, folder, "clock_path")
    try:
        transient.command(f"save {' '.join(vectors)}")
        transient.command("option numdgt=7")
        transient.command("set wr_singlescale")
        transient.command("set wr_vecnames")

        def measure(index, start, stop):
            transient.pause_at(stop)
            transient.command(f"tran 10p {tstop:.6g} 0 {lane.MAX_STEP:g}" if index == 0 else "resume")
            return window_phases(transient.write("curve.txt", vectors), start, stop, vdd)

        found = until_edge(ring.windows(segments), measure, to_edge)
    finally:
        transient.close()
    last = list(found)[-1]
    log(f"clock path {corner}: run from code {centre} measured {len(found)} of {len(codes)} codes"
        + (f", stopped past the lock edge at code {last}" if len(found) < len(codes) else ""))
    return found


def ring_curve(corner, band, codes, folder, jobs=2, temp=None, centre=None, pool=None, waveform=None, to_edge=True):
    """Locked phase of all eight taps under clk_rx's own injection, in ps after the clock pad crossing:
    {code: [p0..p7]}, with None for a code that does not lock. The runs start at centre (default the
    middle of the codes) and sweep outwards, because a ring walked in from an unlocked code can stay
    unlocked. With to_edge each run stops at the first unlocked code past the lock range, and the codes
    beyond it are left out. waveform is the lane's clock pad waveform from pad_waveform, measured here if
    not given. jobs sizes an own pool only and never the split."""
    codes = sorted(set(int(code) for code in codes))
    if not codes:
        raise ClockPathError("no codes to run")
    if any(not 0 <= code < ring.CODES for code in codes):
        raise ClockPathError(f"detune codes must lie in 0..{ring.CODES - 1}: {codes}")
    centre = codes[len(codes) // 2] if centre is None else int(round(centre))
    folder = Path(folder)
    parts = curve_parts(codes, centre)
    log(f"clock path {corner}: ring curve of band {band} under clk_rx, up to {len(codes)} codes in {len(parts)} runs")
    own = pool is None
    pool = pool or ThreadPoolExecutor(max_workers=jobs)
    try:
        if waveform is None:
            waveform = pool.submit(pad_waveform, corner, folder / "pads", temp).result()
        futures = [pool.submit(curve_run, corner, band, centre, part, folder / f"curve_{index}", waveform, temp,
                               to_edge)
                   for index, part in enumerate(parts)]
        found = {}
        for future in futures:
            found.update(future.result())
    finally:
        if own:
            pool.shutdown()
    return {code: found[code] for code in codes if code in found}


# --- cut of the lane deck

def cut_deck(corner, band, code, temp=None):
    """Clock transmitters, package, pads, clk_rx, this lane's ring, clk_buf and the receive side of the
    lane deck, with rot from a bench source and the data pad held 30 mV above the reference."""
    codes = lane.Codes(band=band, detune=code, rot=0)
    vdd = float(spice.corner(corner)["vdd"])
    # twice the pad level, because the 50 ohm source meets the 50 ohm termination
    level = 2 * (VREF_SHARE * vdd + DATA_ABOVE_VREF)
    lines = [
        f"swaplane clock path cut at {corner}",
        spice.header(corner, temp),
        ".include cells.spice",
        f".include {lane.CHANNEL}",
        "",
        *lane.supplies(("rx", "ring", "clock")),
        "",
        *lane.phase_sources(),
        *lane.reset_source("rstb_tx", lane.TX_RESET_RELEASE),
        *lane.reset_source("rstb_rx", lane.RECEIVE_RELEASE),
        "vsrc_rot src_rot 0 pwl(0 0 1 0)",
        "rsrc_rot src_rot rot 100",
        "",
        *lane.clock_lane(injection_load()),
        "",
        *lane.ring_and_buffers(codes, rot="rot"),
        "",
        "* data pad held 30 mV above the reference",
        f"vsrc_rx src_rx 0 {level:.4g}",
        "rsrc_rx src_rx rx_pad 50",
        *lane.receiver(codes),
        "",
        *lane.SETTINGS,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delays(columns, vectors, start, stop, vdd):
    """Mean delay of each vector's rising edges after the clock pad crossing, in ps, inside a window."""
    t = columns["time"]
    pads = lane.pad_crossings(t, columns["v(ckp_rx)"] - columns["v(ckn_rx)"])
    found = []
    for vector in vectors:
        edges = ring.crossings(t, columns[vector], vdd / 2)
        centre, spread = ring.mean_phase(ring.phase_samples(pads, edges, start, stop))
        if spread > ring.LOCK_SPREAD_UI:
            raise ClockPathError(f"{vector} moved by {spread:.3f} UI between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        found.append(centre * lane.UI * 1e12)
    return found


def cut_run(corner, band, code, folder, temp=None, plan=None):
    """Ring taps and sampler clocks of the cut at one code, in ps after the clock pad crossing, for both
    rot settings: the run waits for lock, measures rot 0, then raises rot and measures again."""
    plan = plan or lane.Plan()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(spice.netlist(CUT_CELLS))
    vdd = float(spice.corner(corner)["vdd"])
    label = f"clock path cut {corner} band {band} code {code}"
    vectors = lane.LOCK_VECTORS + TAP_VECTORS + ["v(rot)"]
    tmax = plan.latest_lock() + (lane.CHECK_PERIODS + 2 * ROT_MEASURE + ROT_SETTLE + 2) * PERIOD
    transient = lane.Transient(cut_deck(corner, band, code, temp), folder, "cut")
    try:
        transient.command(f"save {' '.join(vectors)}")
        transient.command("option numdgt=7")
        transient.command("set wr_singlescale")
        transient.command("set wr_vecnames")
        lock, periods = lane.run_to_lock(transient, vdd, plan, lambda lock: lock + ROT_MEASURE * PERIOD, tmax,
                                         log, label)

        # raise rot after the rot 0 window, rewriting its source while the run is paused
        now = float(transient.write("now.txt", ["v(rot)"])["time"][-1])
        rise = max(lock + ROT_MEASURE * PERIOD, now) + 0.1e-9
        transient.command(f"alter @vsrc_rot[pwl] = [ 0 0 {rise:.6g} 0 {rise + lane.DATA_EDGE:.6g} {vdd:g} ]")
        end = rise + (ROT_SETTLE + ROT_MEASURE) * PERIOD
        transient.pause_at(end)
        transient.command("resume")
        columns = transient.write("cut.txt", vectors)
    finally:
        transient.close()
    if not columns["v(rot)"][-1] > vdd / 2:
        raise ClockPathError(f"{label}: rot did not rise when its source was rewritten")
    clocks = [f"v({clock})" for clock in CLOCKS]
    rot0 = delays(columns, clocks, lock, rise, vdd)
    rot1 = delays(columns, clocks, rise + ROT_SETTLE * PERIOD, end, vdd)
    taps = delays(columns, TAP_VECTORS, lock, end, vdd)
    log(f"{label}: locked after {periods} periods, ck0 {rot0[0]:.1f} ps after the pad crossing with rot 0, "
        f"{rot1[0]:.1f} ps with rot 1")
    return dict(taps=taps, clocks={0: rot0, 1: rot1}, lock_periods=periods)


def cut(corner, band, anchors, folder, jobs=2, temp=None, pool=None):
    """The cut of the lane deck at each anchor code: {code: dict(taps, clocks={rot: [ck0..ck270]})} in ps."""
    folder = Path(folder)
    own = pool is None
    pool = pool or ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {code: pool.submit(cut_run, corner, band, code, folder / f"cut_{code}", temp)
                   for code in anchors}
        return {code: future.result() for code, future in futures.items()}
    finally:
        if own:
            pool.shutdown()


# --- d_ck

def wrap_ps(delay):
    """A delay in ps folded into half a forwarded clock period either way."""
    period_ps = PERIOD * 1e12
    return float((delay + period_ps / 2) % period_ps - period_ps / 2)


def carried(anchors, code, index):
    """Value index of the anchors' lists at code, linear between the anchors and flat beyond them."""
    points = sorted(anchors)
    return float(np.interp(code, points, [anchors[point][index] for point in points]))


def combine(curve, cut_found, aperture_ps):
    """Pad crossing to each sampler's decision instant, in ps, for both rot settings at every locked code
    of the curve. Each sampler k takes tap 2k + rot. The cut's delay at the anchors is carried to other
    codes along the small deck's tap phases, with its difference from the small deck interpolated
    between the anchors."""
    if len(cut_found) < 1:
        raise ClockPathError("no anchor code was cut")
    for code in cut_found:
        if curve.get(code) is None:
            raise ClockPathError(f"anchor code {code} did not lock on the small deck")
    offsets = {}
    for rot in (0, 1):
        offsets[rot] = {}
        for code, found in cut_found.items():
            offsets[rot][code] = []
            for index in range(4):
                tap = 2 * index + rot
                offsets[rot][code].append(wrap_ps(found["clocks"][rot][index] - curve[code][tap]))
    instants = {}
    for code, taps in curve.items():
        if taps is None:
            continue
        for rot in (0, 1):
            values = []
            for index in range(4):
                tap = 2 * index + rot
                offset = carried(offsets[rot], code, index)
                values.append(taps[tap] + offset + aperture_ps)
            instants[(rot, code)] = values
    return instants


def curve_check(curve, cut_found):
    """Small deck's tap phase less the cut's at each anchor, in ps, wrapped into one period."""
    found = {}
    for code, entry in cut_found.items():
        if curve.get(code) is None:
            raise ClockPathError(f"anchor code {code} did not lock on the small deck")
        found[code] = [wrap_ps(small - cut_tap) for small, cut_tap in zip(curve[code], entry["taps"])]
    return found


def choose_anchors(codes, count=2):
    """Two locked codes a quarter and three quarters of the way along the locked codes."""
    codes = sorted(codes)
    if len(codes) < count:
        raise ClockPathError(f"only {len(codes)} locked codes, {count} anchors needed")
    picks = sorted({codes[int(round(share * (len(codes) - 1)))] for share in (0.25, 0.75)})
    if len(picks) < count:
        picks = [codes[0], codes[-1]]
    return picks


def d_ck(corner, band, codes, folder, jobs=2, temp=None, anchors=None, aperture_ps=None, centre=None):
    """Pad crossing to each sampler's decision instant, {(rot, code): [4 ps]}, from the ring curve under
    clk_rx's injection and the lane cut at two anchor codes, with the sampler's clock-to-aperture delay
    from the sampler bench at this corner. Codes that do not lock are left out."""
    folder = Path(folder)
    codes = sorted(set(int(code) for code in codes) | set(anchors or []))
    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=3) as side:
        aperture_run = None
        if aperture_ps is None:
            aperture_run = pool.submit(clock_to_aperture_ps, corner, folder / "sampler", temp)
        cut_future = side.submit(cut, corner, band, anchors, folder, jobs, temp, pool) if anchors else None
        curve = ring_curve(corner, band, codes, folder, jobs, temp, centre, pool)
        if anchors is None:
            anchors = choose_anchors([code for code, taps in curve.items() if taps is not None])
            cut_future = side.submit(cut, corner, band, anchors, folder, jobs, temp, pool)
        cut_found = cut_future.result()
        if aperture_run is not None:
            aperture_ps = aperture_run.result()
    report_check(corner, curve, cut_found)
    return combine(curve, cut_found, aperture_ps)


def report_check(corner, curve, cut_found):
    for code, differences in curve_check(curve, cut_found).items():
        text = " ".join(f"{value:+.1f}" for value in differences)
        worst = max(abs(value) for value in differences)
        log(f"clock path {corner}: small deck less cut at code {code}, p0..p7 (ps): {text}, worst {worst:.1f} ps")


def clock_to_aperture_ps(corner, folder, temp=None):
    """The sampler's aperture centre after its clock's rising crossing, from the sampler bench, in ps."""
    text = spice.run_deck(spice.ROOT / "benches" / "sampler.sp", corner, folder, temp, cells=["sampler"])
    found = spice.values(text)
    if "clk_to_aperture_ps" not in found:
        raise ClockPathError("the sampler bench printed no clk_to_aperture_ps")
    return found["clk_to_aperture_ps"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="receive clock path: ring curve under clk_rx and the lane cut")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--codes", required=True, help="comma-separated detune codes")
    parser.add_argument("--anchors", help="two comma-separated anchor codes (default: picked from the locked codes)")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        codes = [int(code) for code in args.codes.split(",")]
        anchors = [int(code) for code in args.anchors.split(",")] if args.anchors else None
    except ValueError:
        parser.error("codes and anchors must be comma-separated integers")
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / "clock_path" / args.corner)
    print(f"clock path at {args.corner}, band {args.band}, codes {codes}", flush=True)
    try:
        table = d_ck(args.corner, args.band, codes, folder, args.jobs, args.temp, anchors)
    except (spice.SimulationError, ring.MeasurementError, lane.LaneError, ClockPathError) as error:
        print(f"clock path: {error}", file=sys.stderr)
        return 1
    for (rot, code), instants in sorted(table.items()):
        text = "  ".join(f"s{index} {value:7.1f} ps" for index, value in enumerate(instants))
        print(f"rot {rot} code {code:2d}  {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
