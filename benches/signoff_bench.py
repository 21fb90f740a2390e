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

from benches import blocks, clock_path, lane, measure, ring, spice
from model import card, eye, pulse

def progress(message):
    print(message, flush=True)


BENCH_ERRORS = (spice.SimulationError, lane.LaneError, measure.MeasurementError, ring.MeasurementError,
                clock_path.ClockPathError, blocks.BlockError, pulse.PulseError, eye.EyeError, card.CardError, OSError)


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_parser(bench, description, jobs):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", choices=[bench])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help=f"run folder (default: $SIGNOFF_DIR, else build/{bench}/CORNER)")
    parser.add_argument("--jobs", type=int, default=jobs, help="parallel ngspice runs, one thread each")
    return parser


def bench_arguments(parser, argv):
    """Parsed arguments with the run folder filled in, and this process queued at the bench's rank."""
    args = parser.parse_args(argv)
    args.folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / args.bench / args.corner)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    spice.rank_as(args.bench)
    return args


def bench_failed(bench, corner, started, error):
    print(f"{bench} bench failed: {error}", file=sys.stderr)
    spice.record_time(bench, f"{corner} (failed)", children_cpu_s(), time.time() - started)
    return 1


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


def lane_bench(corner, folder, jobs):
    """The transistor lane on the codes that the logic trained to on the model."""
    folder = Path(folder)
    started = time.time()
    progress(f"lane {corner}: sampler aperture, ring band and free-running codes, the model's block benches")

    # measure the blocks and the clock side, and make the card and training exactly as the model bench does
    part = corner_part(corner, folder, jobs, "lane")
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
    figures["cpu_s"] = children_cpu_s()
    figures["wall_s"] = time.time() - started
    return figures


def main(argv=None):
    args = bench_arguments(bench_parser("lane", "swaplane benches on transistors", 6), argv)
    started = time.time()
    try:
        figures = lane_bench(args.corner, args.folder, args.jobs)
    except BENCH_ERRORS as error:
        return bench_failed("lane", args.corner, started, error)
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


def fit_figures(clock):
    """The extended Adler fit of the small deck, and 1 in full_lock_sweep where the corner fell back."""
    fit = clock.get("fit") or {}
    return dict(full_lock_sweep=1 if clock.get("fell_back") else 0,
                adler_gain_ps=fit.get("gain_ps", float("nan")), adler_asymmetry_ps=fit.get("asymmetry_ps", float("nan")),
                adler_tap_term_ps=fit.get("tap_term_ps", float("nan")), adler_check_ui=fit.get("check_ui", float("nan")))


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
    card_figures.update(fit_figures(found.clock_found))

    progress(f"{label} {corner}: training both dies on the card on Verilator")
    started = time.time()
    trained = training(card_path, Path(folder) / "training")
    progress(f"{label} {corner}: trained in {trained['training_word_clocks']:.0f} word clocks, worst lane "
             f"{trained['centre_error_ui']:.3f} UI from its window centre ({time.time() - started:.0f} s)")
    return card_path, card_figures, trained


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


def model_bench(corner, folder, jobs, with_card=False, cut=True):
    folder = Path(folder)
    started = time.time()
    parts = "block benches" if not with_card else "block benches, ring and small deck" if not cut else \
        "block benches, ring, small deck and lane cuts"
    progress(f"model {corner}: {parts}, {jobs} ngspice jobs")
    found = blocks.measure(corner, folder / "blocks", jobs, clock=with_card, cut=cut)
    for name, seconds in found.seconds.items():
        progress(f"model {corner}: {name} took {seconds:.0f} s")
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

    _, card_figures, trained = card_and_training(found, figures, folder)
    figures.update(card_figures)
    _, lane0 = logic_codes(trained)
    figures.update(training_word_clocks=trained["training_word_clocks"], centre_error_ui=trained["centre_error_ui"],
                   lane0_band=lane0["band"], lane0_detune=lane0["detune"], lane0_rot=lane0["rot"],
                   **{f"lane0_trim_s{index}": code for index, code in enumerate(lane0["trims"])})
    figures["cpu_s"] = children_cpu_s()
    figures["wall_s"] = time.time() - started
    return figures, None


def model_main(argv=None):
    parser = bench_parser("model", "swaplane statistical link model from same-corner block benches", 4)
    parser.add_argument("--card", action="store_true",
                        help="also measure the clock path, write the lane card and train the logic on it")
    parser.add_argument("--no-cut", action="store_true",
                        help="with --card, take d_ck from the small deck's taps and the sampler's clock-to-aperture "
                             "delay, without the lane cuts, so clk_buf's delay is left out of the card")
    args = bench_arguments(parser, argv)
    started = time.time()
    try:
        figures, failure = model_bench(args.corner, args.folder, args.jobs, args.card, not args.no_cut)
    except BENCH_ERRORS as error:
        return bench_failed("model", args.corner, started, error)
    print(f"# Error rates are estimates with {figures['jitter_ps']:g} ps rms clock jitter and {figures['noise_mv']:g} mV "
          f"rms noise at the sampler. horizontal_margin_ui is the bathtub's opening at an estimated 1e-12 with "
          f"{figures['margin_offset_mv']:.2f} mV of offset left after trim, of the worse sign.")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spice.record_time("model", args.corner, children_cpu_s(), time.time() - started)
    if failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(model_main() if sys.argv[1:2] == ["model"] else main())
