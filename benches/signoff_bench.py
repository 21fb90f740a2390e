# Lane bench
import argparse
import importlib
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import clock_path, lane, measure, ring, shared, spice
from benches import blocks
from model import card, eye, pulse

# Keep free-running steps of two codes, because the ring bench settles each code for only two periods and
# steps of eight codes then read up to 1.3 MHz low at tt.
FREE_STRIDE = 2
CURVE_STRIDE = 2
# The ring sweeps are split into a fixed number of runs, so the job count never reaches the card.
RING_PARTS = 2
ANCHOR_X = (-0.4, 0.4)


def progress(message):
    print(message, flush=True)


def anchor_codes(usable, x, targets=ANCHOR_X):
    """The usable codes whose x lies nearest each target, one on either side of the lock centre."""
    if len(usable) < 2:
        raise lane.LaneError(f"only {len(usable)} usable codes, two anchors needed")
    picks = [min(usable, key=lambda code: (abs(x[code] - target), code)) for target in targets]
    if picks[0] == picks[1]:
        raise lane.LaneError(f"both anchors fall on code {picks[0]}")
    return sorted(picks)


RING_PERIOD_PS = ring.PERIOD_UI * ring.UI * 1e12
CENTRE_STEPS = 400


def small_deck_phase(curve, codes):
    """Mean locked phase of the eight taps at each code, in ps, with whole ring periods removed along the codes."""
    taps = np.array([curve[code] for code in codes], dtype=float)
    turns = np.unwrap(taps * 2 * np.pi / RING_PERIOD_PS, axis=0) * RING_PERIOD_PS / (2 * np.pi)
    return np.mean(turns - turns[0], axis=1)


def small_deck_centre(curve, codes, f_free, visible, edge):
    """Frequency on the free-running curve of the small deck's own lock centre, when only one lock edge is
    seen. The locked phase follows asin(x), so the centre is the one whose x fits the phase best, with x = +1
    or -1 at the visible edge and every locked code inside the range."""
    if len(codes) < 4:
        raise ring.MeasurementError(f"only {len(codes)} locked codes on the small deck to place a hidden edge")
    frequencies = np.interp(codes, np.arange(ring.CODES), f_free)
    phase = small_deck_phase(curve, codes)
    f_edge = float(np.interp(edge, np.arange(ring.CODES), f_free))
    f_far = frequencies[0] if visible == "high" else frequencies[-1]
    span = abs(f_edge - f_far)

    # from the hidden edge just beyond the last code out to a lock range four times the codes' span
    nearest = (f_edge + f_far) / 2
    farthest = f_edge - 4 * span if visible == "high" else f_edge + 4 * span
    best, best_residual = None, np.inf
    for f_centre in np.linspace(nearest, farthest, CENTRE_STEPS):
        half = abs(f_edge - f_centre)
        x = np.clip((f_centre - frequencies) / half, -1.0, 1.0)
        design = np.column_stack([np.ones_like(x), np.arcsin(x)])
        coefficients, *_ = np.linalg.lstsq(design, phase, rcond=None)
        residual = float(np.sum((design @ coefficients - phase) ** 2))
        if residual < best_residual:
            best, best_residual = float(f_centre), residual
    return best


def code_of(f_free, frequency):
    """Fractional code of a frequency on the rising free-running curve, carried on linearly past either end."""
    f_free = np.asarray(f_free, dtype=float)
    if frequency < f_free[0]:
        return float((frequency - f_free[0]) / (f_free[1] - f_free[0]))
    if frequency > f_free[-1]:
        return float(f_free.size - 1 + (frequency - f_free[-1]) / (f_free[-1] - f_free[-2]))
    return float(np.interp(frequency, f_free, np.arange(f_free.size)))


def placed_codes(curve, f_free):
    """Lock edges, x and the usable codes of a strided curve under clk_rx's injection. The edges are the
    small deck's own, and a hidden one is mirrored about the small deck's own centre. f_free is the ring
    bench's free-running curve, and only its shape between codes is used."""
    measured = sorted(curve)
    locked = np.zeros(ring.CODES, dtype=bool)
    for code in range(ring.CODES):
        if code in curve:
            locked[code] = curve[code] is not None
            continue
        lower = max((other for other in measured if other < code), default=None)
        upper = min((other for other in measured if other > code), default=None)
        locked[code] = (lower is not None and upper is not None and curve[lower] is not None
                        and curve[upper] is not None)
    found = [code for code in measured if curve[code] is not None]
    if not found:
        raise ring.MeasurementError("no code locks on the small deck")

    # walk out from the middle locked code, over one unlocked code as the ring bench does
    start = found[len(found) // 2]
    low = high = start
    while low > 0 and (locked[low - 1] or (low > 1 and locked[low - 2])):
        low -= 1
    while high < ring.CODES - 1 and (locked[high + 1] or (high < ring.CODES - 2 and locked[high + 2])):
        high += 1
    low_hidden = not any(code < low for code in measured)
    high_hidden = not any(code > high for code in measured)
    if low_hidden and high_hidden:
        raise ring.MeasurementError("both lock edges lie beyond the codes of the small deck")
    f_low, f_high = float(f_free[low]), float(f_free[high])
    low_code, high_code = float(low), float(high)
    inside = [code for code in found if low <= code <= high]
    if low_hidden:
        f_centre = small_deck_centre(curve, inside, f_free, "high", high)
        f_low = 2 * f_centre - f_high
    elif high_hidden:
        f_centre = small_deck_centre(curve, inside, f_free, "low", low)
        f_high = 2 * f_centre - f_low
    else:
        f_centre = (f_low + f_high) / 2
    centre = code_of(f_free, f_centre)
    if low_hidden:
        low_code = 2 * centre - high
    if high_hidden:
        high_code = 2 * centre - low
    edges = dict(low_code=low_code, high_code=high_code, f_low=f_low, f_high=f_high, centre_code=centre,
                 f_centre=f_centre, low_hidden=low_hidden, high_hidden=high_hidden,
                 mirrored=low_hidden or high_hidden, upsets=[code for code in range(low + 1, high) if not locked[code]])
    x = ring.detune(f_free, f_low, f_high)
    usable = [code for code in inside if abs(x[code]) < ring.X_LIMIT]
    return edges, x, usable


def stand_in(instants, target=0.5):
    """Rot and code whose worst sampler decides nearest the eye centre, target UI after a bit boundary.
    instants are decision instants in ps after the clock pad crossing."""
    best, best_error = None, np.inf
    for (rot, code), values in sorted(instants.items()):
        errors = [measure.phase_error(value * 1e-12, target * lane.UI, lane.UI) for value in values]
        worst = abs(measure.worst_magnitude(errors))
        if worst < best_error:
            best, best_error = (rot, code), worst
    if best is None:
        raise lane.LaneError("no code to choose from")
    return best, best_error


def buffer_delays(curve, cut_found):
    """Each sampler clock of the cut less the small deck's tap that drives it, in ps, at every anchor code:
    {code: {rot: [4 ps]}}. It is the part of d_ck that only the cut supplies."""
    found = {}
    for code, entry in cut_found.items():
        if curve.get(code) is None:
            raise clock_path.ClockPathError(f"anchor code {code} did not lock on the small deck")
        found[code] = {rot: [clock_path.wrap_ps(entry["clocks"][rot][index] - curve[code][2 * index + rot])
                             for index in range(4)] for rot in (0, 1)}
    return found


def small_deck_instants(curve, aperture_ps):
    """Decision instants in ps from the small deck's taps alone: each sampler k at tap 2k + rot plus the
    sampler's clock-to-aperture delay, so clk_buf's own delay is left out."""
    return {(rot, code): [taps[2 * index + rot] + aperture_ps for index in range(4)]
            for code, taps in curve.items() if taps is not None for rot in (0, 1)}


def clock_measurement(corner, folder, jobs, pool, log=progress, aperture=None, cut=True):
    """Band, lock edges, usable codes and every sampler's decision instant at them, from the ring's free-running
    codes, the ring curve under clk_rx's own injection and the lane cut at two anchor codes. aperture is a
    run whose result() is the sampler's clock-to-aperture delay in ps, started here when not given. With cut
    False the lane deck is not cut, and the instants come from the small deck's taps alone."""
    folder = Path(folder)
    temp = float(spice.corner(corner)["temp"])
    aperture_run = aperture or pool.submit(clock_path.clock_to_aperture_ps, corner, folder / "sampler")
    pads_run = pool.submit(clock_path.pad_waveform, corner, folder / "clock_path" / "pads")
    # take the ring bench's deck, load and time step, under the same pad waveform as the small deck
    runner = ring.Runner(corner, temp, folder / "ring", pool, RING_PARTS, waveforms={temp: pads_run})
    f_bands, band, f_free, centre = ring.chosen(runner, temp, FREE_STRIDE)
    start = ring.MID_CODE + CURVE_STRIDE * int(round((centre - ring.MID_CODE) / CURVE_STRIDE))
    codes = list(range(start % CURVE_STRIDE, ring.CODES, CURVE_STRIDE))
    log(f"{corner}: band {band}, {ring.F_INJ / 1e6:g} MHz free-runs at code {centre:.1f} on the ring bench")
    curve = clock_path.ring_curve(corner, band, codes, folder / "clock_path", jobs, None, start, pool,
                                  pads_run.result())
    edges, x, usable = placed_codes(curve, f_free)
    log(f"{corner}: the small deck's lock centre lies at code {edges['centre_code']:.1f}, "
        f"{edges['centre_code'] - centre:+.1f} codes from the ring bench's {ring.F_INJ / 1e6:g} MHz code")
    found = dict(band=band, f_bands=f_bands, f_free=f_free, edges=edges, usable=usable)
    if not cut:
        log(f"{corner}: lock edges at codes {edges['low_code']:.1f} and {edges['high_code']:.1f} under "
            f"clk_rx, {len(usable)} usable codes, no cut of the lane deck")
        aperture_ps = aperture_run.result()
        instants = small_deck_instants({code: curve[code] for code in usable}, aperture_ps)
        return dict(found, anchors=[], aperture_ps=aperture_ps, check={}, instants=instants, buffer_ps={})

    anchors = anchor_codes(usable, x)
    log(f"{corner}: lock edges at codes {edges['low_code']:.1f} and {edges['high_code']:.1f} under "
        f"clk_rx, {len(usable)} usable codes, cut of the lane deck at anchor codes {anchors[0]} and {anchors[1]}")
    cut_found = clock_path.cut(corner, band, anchors, folder / "clock_path", jobs, None, pool)
    aperture_ps = aperture_run.result()
    clock_path.report_check(corner, curve, cut_found)
    check = clock_path.curve_check(curve, cut_found)
    buffer_ps = buffer_delays(curve, cut_found)
    for code, delays in sorted(buffer_ps.items()):
        text = ", ".join(f"rot {rot} " + " ".join(f"{value:.1f}" for value in delays[rot]) for rot in (0, 1))
        log(f"{corner}: cut's sampler clocks less the small deck's taps at code {code} (ps): {text}")
    instants = clock_path.combine({code: curve[code] for code in usable}, cut_found, aperture_ps)
    return dict(found, anchors=anchors, aperture_ps=aperture_ps, check=check, instants=instants,
                buffer_ps=buffer_ps)


def trim_pins(code):
    """Pins t0..t4 of a 5-bit sign-magnitude trim code, t4 the sign."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 32:
        raise lane.LaneError(f"trim code {code!r} is not a 5-bit code")
    return tuple((code >> bit) & 1 for bit in range(5))


def logic_codes(trained):
    """Lane 0's codes as the logic left them on the model, and its entry of the training."""
    lanes = trained.get("lanes") or []
    first = next((entry for entry in lanes if entry.get("lane") == 0), None)
    if first is None:
        raise lane.LaneError("the training returned no lane 0")
    missing = [name for name in ("band", "detune", "rot", "trims", "centre_error_ui") if first.get(name) is None]
    if missing or None in first["trims"] or len(first["trims"]) != 4:
        raise lane.LaneError(f"the logic left lane 0 without {', '.join(missing) or 'four trims'}: {first}")
    codes = lane.Codes(band=first["band"], detune=first["detune"], rot=first["rot"],
                       trim=tuple(trim_pins(code) for code in first["trims"]), source="logic on the model")
    return codes, first


def inside_lock(codes, band, edges):
    """Stop before the lane transient when the logic left lane 0 outside the ring's measured lock range."""
    low, high = edges["low_code"], edges["high_code"]
    if codes.band != band or not low <= codes.detune <= high:
        raise lane.LaneError(f"the logic left lane 0 at band {codes.band}, detune {codes.detune}, outside the lock "
                             f"edges measured under clk_rx on band {band} (codes {low:.1f} to {high:.1f}), so the "
                             f"lane transient is not run")


def expected_error(instants, rot, code, centre_ps):
    """Worst sampler's distance in UI from centre_ps on the measured decision instants, linear between the
    measured codes next to code, or None when code is not bracketed by measured codes of that rot."""
    measured = sorted(other for other_rot, other in instants if other_rot == rot)
    lower = max((other for other in measured if other <= code), default=None)
    upper = min((other for other in measured if other >= code), default=None)
    if lower is None or upper is None:
        return None
    share = 0.0 if upper == lower else (code - lower) / (upper - lower)
    errors = []
    for low, high in zip(instants[(rot, lower)], instants[(rot, upper)]):
        step = measure.phase_error(high * 1e-12, low * 1e-12, lane.UI) * lane.UI
        errors.append(measure.phase_error(low * 1e-12 + share * step, centre_ps * 1e-12, lane.UI))
    return abs(measure.worst_magnitude(errors))


def lane_bench(corner, folder, jobs, store=None):
    """The transistor lane on the codes that the logic trained to on the model. With store, the part shared
    with the model bench is computed once there and read by the other bench."""
    folder = Path(folder)
    started = time.time()
    progress(f"lane {corner}: sampler aperture, ring band and free-running codes, the model's block benches")

    # measure the blocks and the clock side, and make the card and training exactly as the model bench does
    part = shared_part(corner, folder, jobs, "lane", store)
    found = part["found"]
    if found.clock_found is None:
        raise lane.LaneError(f"the clock side failed: {found.clock_error}")
    clock = found.clock_found
    band, edges, anchors, check = clock["band"], clock["edges"], clock["anchors"], clock["check"]
    instants, aperture_ps = clock["instants"], clock["aperture_ps"]
    model_figures, card_figures, trained = part["figures"], part["card_figures"], part["trained"]
    codes, first = logic_codes(trained)
    inside_lock(codes, band, edges)
    centre_ps = model_figures["centre_ps"]
    expected = expected_error(instants, codes.rot, codes.detune, centre_ps)
    trims = ", ".join(f"{code:#04x}" for code in first["trims"])
    progress(f"lane {corner}: the logic trained in {trained['training_word_clocks']:.0f} word clocks and left lane 0 "
             f"at band {codes.band}, detune {codes.detune}, rot {codes.rot}, trims {trims}")
    if expected is None:
        progress(f"lane {corner}: detune {codes.detune} lies outside the measured codes, so no expected error")
    else:
        progress(f"lane {corner}: on the measured decision instants its worst sampler is {expected:.3f} UI from "
                 f"the model's centre at {centre_ps:.0f} ps")
    (stand_rot, stand_code), stand_error = stand_in(instants)
    progress(f"lane {corner}: for comparison only, the stand-in would pick rot {stand_rot}, code {stand_code}, "
             f"{stand_error:.3f} UI from 0.5 UI after the pad crossing")

    figures = lane.run(corner, folder / "lane", codes, clock_path.injection_load(), aperture_ps * 1e-12,
                       progress=progress)

    # compare the model's noiseless PRBS7 eye with the transistor eye
    delay = blocks.aggressor_delay(found, figures["victim_first_bit_ns"] * 1e-9,
                                   figures["aggressor_first_bit_ns"] * 1e-9)
    figures.update(blocks.comparison(found, figures, delay))
    progress(f"lane {corner}: model eye {figures['model_height_mv']:.0f} mV and {figures['model_width_ui']:.3f} UI "
             f"against {figures['eye_height_mv']:.0f} mV and {figures['eye_width_ui']:.3f} UI on transistors")
    figures.update(card_figures)
    figures.update(band=codes.band, detune_code=codes.detune, rot=codes.rot,
                   **{f"trim_s{index}": code for index, code in enumerate(first["trims"])},
                   training_word_clocks=trained["training_word_clocks"], centre_error_ui=trained["centre_error_ui"],
                   model_lane0_error_ui=first["centre_error_ui"],
                   expected_sampling_error_ui=float("nan") if expected is None else expected,
                   stand_in_rot=stand_rot, stand_in_code=stand_code, stand_in_error_ui=stand_error,
                   clock_to_aperture_ps=aperture_ps, anchor_low=anchors[0], anchor_high=anchors[1],
                   curve_error_ps=max(abs(value) for values in check.values() for value in values),
                   lock_low_code=edges["low_code"], lock_high_code=edges["high_code"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = time.time() - started
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="swaplane benches on transistors")
    parser.add_argument("bench", choices=["lane"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/lane/CORNER)")
    parser.add_argument("--jobs", type=int, default=6, help="parallel ngspice runs, one thread each")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "lane" / args.corner)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.time()
    try:
        figures = lane_bench(args.corner, folder, args.jobs, shared.STORE)
    except (spice.SimulationError, lane.LaneError, measure.MeasurementError, ring.MeasurementError,
            clock_path.ClockPathError, blocks.BlockError, pulse.PulseError, eye.EyeError, card.CardError,
            shared.SharedError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.record_time("lane", f"{args.corner} (failed)", usage.ru_utime + usage.ru_stime, time.time() - started)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spice.record_time("lane", args.corner, figures["cpu_s"], figures["wall_s"])
    return 0


# --- model bench

def training(card_path, folder):
    """Training figures and every lane's codes from the cocotb training of both dies on the lane card."""
    logic = importlib.import_module("benches.logic")
    try:
        found = logic.train(card_path, folder)
    except (logic.BenchError, card.CardError) as error:
        raise blocks.BlockError(f"the training on {card_path} failed: {error}") from None
    missing = [name for name in ("training_word_clocks", "centre_error_ui") if found.get(name) is None]
    if missing:
        raise blocks.BlockError(f"the training gave no {', '.join(missing)}, so a die never reached mission "
                                f"or a lane never locked (see {folder})")
    return found


def card_and_training(found, figures, folder, label="model"):
    """Write the lane card of the block and clock runs and train both dies on it."""
    corner = found.corner
    progress(f"{label} {corner}: lane card")
    lane_card, spread = blocks.lane_card(found, figures)
    card_path = card.write(lane_card, Path(folder) / f"card_{corner}.json")
    progress(f"{label} {corner}: wrote {card_path}")
    card_figures = dict(tap_spread_ui=spread / lane.UI, window_ui=lane_card["data"]["window_ui"],
                        curve_band=lane_card["ring"]["curve_band"],
                        lock_mhz=lane_card["ring"]["lock_mhz"][str(lane_card["ring"]["curve_band"])],
                        curve_codes=len(lane_card["ring"]["curve_codes"]),
                        offset_sigma_mv=lane_card["sampler"]["offset_sigma_mv"])

    progress(f"{label} {corner}: training both dies on the card in Icarus")
    started = time.time()
    trained = training(card_path, Path(folder) / "training")
    progress(f"{label} {corner}: trained in {trained['training_word_clocks']:.0f} word clocks, worst lane "
             f"{trained['centre_error_ui']:.3f} UI from its window centre ({time.time() - started:.0f} s)")
    return card_path, card_figures, trained


PART = ("found", "figures", "bathtub", "card", "card_figures", "trained", "label", "log", "cpu_s", "wall_s")


def corner_part(corner, folder, jobs, label):
    """Blocks with the clock side and lane cuts, the model's figures, and the card and training on it, which the
    lane and model benches both need at a corner. A clock side that fails leaves no card."""
    folder = Path(folder)
    found = blocks.measure(corner, folder / "blocks", jobs, label=label)
    report = progress if label == "model" else lambda message: progress(f"{label} {message}")
    figures, bathtub = blocks.evaluate(found, report)
    part = dict(found=found, figures=figures, bathtub=bathtub, card=None, card_figures=None, trained=None)
    if found.clock_found is None:
        return part
    card_path, card_figures, trained = card_and_training(found, figures, folder, label)
    return dict(part, card=card_path, card_figures=card_figures, trained=trained)


def shared_part(corner, folder, jobs, label, store=None):
    """corner_part in the bench's own folder, or with store computed once for both benches under a key of all
    it depends on, and read by the bench that comes second."""
    if store is None:
        return corner_part(corner, folder, jobs, label)
    key = shared.key(corner)
    place = shared.place(store, corner, key)

    def compute():
        started, before = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
        with shared.recorded() as lines:
            part = corner_part(corner, place, jobs, label)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        card_text = Path(part["card"]).read_text() if part["card"] else None
        return dict(part, card=card_text, label=label, log=lines, wall_s=time.time() - started,
                    cpu_s=after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)

    progress(f"{label} {corner}: shared part (blocks, clock side, model eyes, card and training) in {place}")
    part, how = shared.obtain(place, key, compute, lambda message: progress(f"{label} {corner}: {message}"), PART)
    if how == "computed":
        progress(f"{label} {corner}: computed the shared part in {part['cpu_s']:.0f} CPU s and stored it in {place}")
    else:
        progress(f"{label} {corner}: read the shared part from {place}, which the {part['label']} bench computed in "
                 f"{part['cpu_s']:.0f} CPU s and {part['wall_s']:.0f} s. Its log follows.")
        for line in part["log"]:
            print(line)
        progress(f"{label} {corner}: end of the shared part's log")

    # keep a copy of the card beside the bench's own results
    if part["card"] is not None:
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"card_{corner}.json").write_text(part["card"])
    return part


def model_bench(corner, folder, jobs, with_card=False, cut=True, store=None):
    folder = Path(folder)
    started = time.time()
    parts = "block benches" if not with_card else "block benches, ring and small deck" if not cut else \
        "block benches, ring, small deck and lane cuts"
    progress(f"model {corner}: {parts}, {jobs} ngspice jobs")
    part = None
    if with_card and cut:
        part = shared_part(corner, folder, jobs, "model", store)
        found, figures, bathtub = part["found"], dict(part["figures"]), part["bathtub"]
    else:
        found = blocks.measure(corner, folder / "blocks", jobs, clock=with_card, cut=cut)
    for name, seconds in found.seconds.items():
        progress(f"model {corner}: {name} took {seconds:.0f} s")
    if part is None:
        figures, bathtub = blocks.evaluate(found)
    Path(folder).mkdir(parents=True, exist_ok=True)
    np.savez_compressed(folder / "bathtub.npz", corner=corner, jitter_ps=figures["jitter_ps"],
                        noise_mv=figures["noise_mv"], **bathtub)
    figures.update(aperture_ps=found.sampler["aperture_ps"], clk_to_aperture_ps=found.sampler["clk_to_aperture_ps"],
                   trim_lsb_mv=found.sampler["trim_lsb_mv"], lane0_offset_mv=found.sampler["offset_code0_mv"])
    if not with_card:
        progress(f"model {corner}: no lane card asked for, so no training figures")
        return figures, None
    if found.clock is None:
        return figures, f"no lane card: {found.clock_error}"

    if part is None:
        _, card_figures, trained = card_and_training(found, figures, folder)
    else:
        card_figures, trained = part["card_figures"], part["trained"]
    figures.update(card_figures)
    lane0 = next(entry for entry in trained["lanes"] if entry["lane"] == 0)
    figures.update(training_word_clocks=trained["training_word_clocks"], centre_error_ui=trained["centre_error_ui"],
                   lane0_band=lane0["band"], lane0_detune=lane0["detune"], lane0_rot=lane0["rot"],
                   **{f"lane0_trim_s{index}": code for index, code in enumerate(lane0["trims"])})
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = time.time() - started
    return figures, None


def model_main(argv=None):
    parser = argparse.ArgumentParser(description="swaplane statistical link model from same-corner block benches")
    parser.add_argument("bench", choices=["model"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/model/CORNER)")
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs, one thread each")
    parser.add_argument("--card", action="store_true",
                        help="also measure the clock path, write the lane card and train the logic on it")
    parser.add_argument("--no-cut", action="store_true",
                        help="with --card, take d_ck from the small deck's taps and the sampler's clock-to-aperture "
                             "delay, without the lane cuts, so clk_buf's delay is left out of the card")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "model" / args.corner)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.time()
    try:
        # share only the card with its lane cuts, which is what the lane bench makes
        sharing = dict(store=shared.STORE) if args.card and not args.no_cut else {}
        figures, failure = model_bench(args.corner, folder, args.jobs, args.card, not args.no_cut, **sharing)
    except (spice.SimulationError, blocks.BlockError, card.CardError, pulse.PulseError, eye.EyeError,
            ring.MeasurementError, lane.LaneError, clock_path.ClockPathError, shared.SharedError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.record_time("model", f"{args.corner} (failed)", usage.ru_utime + usage.ru_stime, time.time() - started)
        return 1
    print(f"# Error rates are estimates with {figures['jitter_ps']:g} ps rms clock jitter and {figures['noise_mv']:g} mV "
          f"rms noise at the sampler. horizontal_margin_ui is the bathtub's opening at an estimated 1e-12 with "
          f"{figures['margin_offset_mv']:.2f} mV of offset left after trim, of the worse sign.")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.record_time("model", args.corner, usage.ru_utime + usage.ru_stime, time.time() - started)
    if failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(model_main() if sys.argv[1:2] == ["model"] else main())
