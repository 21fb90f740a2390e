# Receive clock path benches
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import lane, ring, ring_deck, spice
# the pad and spine names stay reachable here for the lane and model benches
from benches.ring_deck import (PAD_CELLS, PAD_DELAY, PAD_RUN, PAD_STEP, PAD_TOLERANCE, SPINE_FARADS, SPINE_RINGS,
                               ClockPathError, completed_netlist, injection_load, pad_deck, pad_sources, pad_waveform,
                               simplified)
from model import ring_phase

SMALL_CELLS = ["pad_esd", "rx_term", "clk_rx", "ilro", "clk_buf"]
CUT_CELLS = ["ser8to4", "mux4to1", "sst_driver", "pad_esd", "rx_term", "vref_div", "cal_mux", "sampler",
             "des4to8", "clk_rx", "ilro", "clk_buf"]
CLOCKS = lane.CLOCKS
TAPS = ring_phase.TAPS
PERIOD = 1 / ring_phase.F_INJ
ROT_SETTLE, ROT_MEASURE = 3, 4
TAP_VECTORS = [f"v(p{tap})" for tap in range(TAPS)]
VREF_SHARE = 0.192
DATA_ABOVE_VREF = 0.03


def log(message):
    print(message, flush=True)


# --- small deck: clk_rx and the ring

def small_deck(corner, band, code, tstop, waveform, temp=None):
    """clk_rx with its 16 injection loads, one ring and its clk_buf, the clock pads driven with the lane's
    waveform, run to tstop by the run line of its control section."""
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
        f"xring injp injn vdd_ring b0 b1 b2 d0 d1 d2 d3 d4 d5 vdd_ring "
        + " ".join(f"p{tap}" for tap in range(TAPS)) + " vdd_ring 0 ilro",
        "",
        "* The taps carry clk_buf itself, because 3 fF stand-ins let the ring run fast enough to move",
        "* its locked phase by 0.3 UI at ff. Each output carries about 8 fF, one sampler's clock inverter gate.",
        "xbuf " + " ".join(f"p{tap}" for tap in range(TAPS)) + " 0 ck0 ck90 ck180 ck270 vdd_ring 0 clk_buf",
        *[f"xsamplerclock{index} {clock} 0 cparasitic c=8f" for index, clock in enumerate(CLOCKS)],
        "",
        ".ic v(p0)=0 v(p4)={vdd}",
        ".option method=gear",
        f".save v(ckp_rx) v(ckn_rx) {' '.join(TAP_VECTORS)}",
        f".tran 10p {tstop:.6g} 0 {lane.MAX_STEP:g}",
        "",
        "* Quit after the write, because batch mode otherwise runs the .tran line again.",
        ".control",
        "run",
        "set filetype=binary",
        f"write clock_path.raw v(ckp_rx) v(ckn_rx) {' '.join(TAP_VECTORS)}",
        "quit",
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
    """Settle at centre and walk to the first code, which the settle script then holds. A run whose first
    code is centre has no approach, and its first code acquires the lock under the settle rule."""
    if codes[0] == centre:
        return []
    segments = [ring_deck.Segment(band, centre, ring.LOCK_START, 0)]
    step = 1 if codes[0] > centre else -1
    for code in range(centre + step, codes[0], step):
        segments.append(ring_deck.Segment(band, code, ring_deck.WALK_CYCLES, 0))
    return segments


def taken_codes(text, codes, to_edge=True):
    """Codes, periods and verdicts (1 settled, 2 not held) that the settle script of one run echoed. With
    to_edge the script ends at its first miss, and without it the run takes every code."""
    taken = ring.settle_log(text, codes)
    misses = [code for code, _, verdict in taken if verdict == 2]
    if to_edge and misses and misses[0] != taken[-1][0]:
        raise ClockPathError(f"the settle script went on past code {misses[0]}, which it did not hold")
    if len(taken) < len(codes) and not (to_edge and misses):
        raise ClockPathError(f"the settle script ended at code {taken[-1][0]}, before code {codes[len(taken)]}, "
                             "without a miss")
    return taken


def curve_deck(corner, band, centre, segments, waveform, temp, run_lines=None):
    """The small deck with its codes stepped through the segments, its own clock pad sources and, if
    given, the lines that run it in place of its run line."""
    tstop = sum(segment.cycles for segment in segments) * PERIOD
    template = small_deck(corner, band, centre, tstop, waveform, temp)
    # Give the pad waveform as a function of time, as the ring bench and the cut do, because the corners of
    # a PWL source set breakpoints that cost three times the CPU of every run
    pads = pad_sources(waveform, breakpoints=False)
    return ring_deck.deck_text(segments, template=template, pads=pads, run_lines=run_lines)


def curve_run(corner, band, centre, codes, folder, waveform, temp, to_edge=True):
    """Tap phases after the pad crossing, in ps, of each code of one run, or None where it did not hold the
    lock, each code held until p0's phase has settled. With to_edge the run ends at the first code that does
    not settle, and codes beyond it are not run. The codes that were run carry the same history as in a
    whole sweep, so the lock edge is the same."""
    approach = curve_segments(band, centre, codes)
    approach_cycles = sum(segment.cycles for segment in approach)
    holds, caps = ring.settle_holds(codes, approach)
    vdd = float(spice.corner(corner)["vdd"])
    script = ring.settle_script(codes, holds, caps, vdd, past=1 if to_edge else len(codes) + 1)

    # hold the first code to the end in the sources; the script steps the codes from there
    first = ring_deck.Segment(band, codes[0], sum(caps) + 2 - approach_cycles, 0)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(spice.netlist(SMALL_CELLS))
    deck = curve_deck(corner, band, centre, approach + [first], waveform, temp, script)
    text, cpu_s = spice.run_timed(deck, folder, "clock_path", may_fail=("p0_delay",))
    waves = ring_deck.read_raw(folder / "clock_path.raw")

    # split the first code's count into the approach and its own periods
    taken = taken_codes(text, codes, to_edge)
    if taken[0][1] - approach_cycles < ring.SETTLE_HOLD:
        raise ClockPathError(f"code {taken[0][0]} was taken after {taken[0][1]} periods, within its "
                             f"{approach_cycles}-period approach")
    counts = [periods - (approach_cycles if index == 0 else 0) for index, (_, periods, _) in enumerate(taken)]
    segments = approach + [ring_deck.Segment(band, code, count, min(ring_phase.LOCK_MEASURE, count))
                       for (code, _, _), count in zip(taken, counts)]
    pads = lane.pad_crossings(waves["time"], waves["v(ckp_rx)"] - waves["v(ckn_rx)"])
    entries = ring.settled_entries(waves, segments, [verdict for _, _, verdict in taken], pads, vdd)
    found = {entry["code"]: [phase * lane.UI * 1e12 for phase in entry["phases"]] if entry["locked"] else None
             for entry in entries}
    last = list(found)[-1]
    log(f"clock path {corner}: run from code {centre} measured {len(found)} of {len(codes)} codes in "
        f"{approach_cycles + sum(counts)} periods, {cpu_s:.0f} s CPU"
        + (f", stopped past the lock edge at code {last}" if len(found) < len(codes) else ""))
    return found


def ring_curve(corner, band, codes, folder, jobs=2, temp=None, centre=None, pool=None, waveform=None, to_edge=True):
    """Locked phase of all eight taps under clk_rx's own injection, in ps after the clock pad crossing:
    {code: [p0..p7]}, with None for a code that does not lock. The runs start at centre (default the
    middle of the codes) and sweep outwards, because a ring walked in from an unlocked code can stay
    unlocked. With to_edge each run stops at the first code that does not settle, and the codes beyond it
    are left out. waveform is the lane's clock pad waveform from pad_waveform, measured here if
    not given. jobs sizes an own pool only and never the split."""
    codes = sorted(set(int(code) for code in codes))
    if not codes:
        raise ClockPathError("no codes to run")
    if any(not 0 <= code < ring_phase.CODES for code in codes):
        raise ClockPathError(f"detune codes must lie in 0..{ring_phase.CODES - 1}: {codes}")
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

def cut_deck(corner, band, code, waveform, temp=None):
    """The receive side of the lane deck under the lane's clock pad waveform: pads, clk_rx with its 16
    loads, this lane's ring, clk_buf, the samplers and des4to8, with rot from a bench source and the data
    pad held 30 mV above the reference."""
    codes = lane.Codes(band=band, detune=code, rot=0)
    vdd = float(spice.corner(corner)["vdd"])
    # twice the pad level, because the 50 ohm source meets the 50 ohm termination
    level = 2 * (VREF_SHARE * vdd + DATA_ABOVE_VREF)
    lines = [
        f"swaplane clock path cut at {corner}",
        spice.header(corner, temp),
        ".include cells.spice",
        "",
        *lane.supplies(("rx", "ring", "clock")),
        "",
        *lane.reset_source("rstb_rx", lane.RECEIVE_RELEASE),
        "vsrc_rot src_rot 0 pwl(0 0 1 0)",
        "rsrc_rot src_rot rot 100",
        "",
        "* Drive the clock pads with the transmitters' own waveform, as the small deck does, because the",
        "* transmitters and the package cost half of every period and their start-up 17 ns of the run.",
        *pad_sources(waveform, breakpoints=False),
        *[line for line in lane.clock_lane([]) if line.startswith(("xckp", "xckn", "xclkrx"))],
        *injection_load(),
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
        edges = ring_phase.crossings(t, columns[vector], vdd / 2)
        centre, spread = ring_phase.mean_phase(ring_phase.phase_samples(pads, edges, start, stop))
        if spread > ring_phase.LOCK_SPREAD_UI:
            raise ClockPathError(f"{vector} moved by {spread:.3f} UI between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        found.append(centre * lane.UI * 1e12)
    return found


def cut_run(corner, band, code, folder, waveform, temp=None, plan=None):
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
    transient = lane.Transient(cut_deck(corner, band, code, waveform, temp), folder, "cut")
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


def cut(corner, band, anchors, folder, waveform, jobs=2, temp=None, pool=None):
    """The cut of the lane deck at each anchor code under the lane's clock pad waveform:
    {code: dict(taps, clocks={rot: [ck0..ck270]})} in ps."""
    folder = Path(folder)
    own = pool is None
    pool = pool or ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {code: pool.submit(cut_run, corner, band, code, folder / f"cut_{code}", waveform, temp)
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
        waveform = pool.submit(pad_waveform, corner, folder / "pads", temp).result()
        cut_future = side.submit(cut, corner, band, anchors, folder, waveform, jobs, temp, pool) if anchors else None
        curve = ring_curve(corner, band, codes, folder, jobs, temp, centre, pool, waveform)
        if anchors is None:
            anchors = choose_anchors([code for code, taps in curve.items() if taps is not None])
            cut_future = side.submit(cut, corner, band, anchors, folder, waveform, jobs, temp, pool)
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
    except (spice.SimulationError, ring_phase.MeasurementError, lane.LaneError, ClockPathError) as error:
        print(f"clock path: {error}", file=sys.stderr)
        return 1
    for (rot, code), instants in sorted(table.items()):
        text = "  ".join(f"s{index} {value:7.1f} ps" for index, value in enumerate(instants))
        print(f"rot {rot} code {code:2d}  {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
