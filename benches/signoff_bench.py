# Lane bench
import argparse
import importlib
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import clock_path, lane, measure, ring, spice
from benches import blocks
from model import card, eye, pulse

RING_STRIDE = 2


def progress(message):
    print(message, flush=True)


def clock_to_aperture(corner, folder):
    """The sampler's aperture centre after its clock's rising crossing, from the sampler bench at this corner."""
    text = spice.run_deck(spice.ROOT / "benches" / "sampler.sp", corner, folder, cells=["sampler"])
    found = spice.values(text)
    if "clk_to_aperture_ps" not in found:
        raise lane.LaneError("the sampler bench printed no clk_to_aperture_ps")
    return found["clk_to_aperture_ps"] * 1e-12


def clock_delays(curve, table):
    """d_ck of every usable code and rot, carried from the nearest clock-path code along the ring's own tap phases."""
    phases = {code: np.array(taps) * lane.UI for code, taps in curve["locked"].items()}
    measured = sorted(code for code in table[0] if code in phases)
    if not measured:
        raise lane.LaneError("no clock-path code is among the codes that the ring sweep ran and locked")
    delays = {}
    for code in (entry["code"] for entry in curve["usable"]):
        nearest = min(measured, key=lambda other: abs(other - code))
        for rot in (0, 1):
            taps = [2 * index + rot for index in range(4)]
            moved = [phases[code][tap] - phases[nearest][tap] for tap in taps]
            moved = [float(ring.wrap(shift / lane.UI) * lane.UI) for shift in moved]
            delays[(rot, code)] = [table[rot][nearest][index] + moved[index] for index in range(4)]
    return delays


def stand_in(delays, aperture, target=0.5):
    """Rot and code that put every sampler's aperture nearest the eye centre, target UI after a bit boundary."""
    best, best_error = None, np.inf
    for (rot, code), clocks in sorted(delays.items()):
        errors = [measure.phase_error(delay + aperture, target * lane.UI, lane.UI) for delay in clocks]
        worst = abs(measure.worst_magnitude(errors))
        if worst < best_error:
            best, best_error = (rot, code), worst
    if best is None:
        raise lane.LaneError("no code to choose from")
    return best, best_error


def injection_load():
    """The injection inputs of the other 15 rings on clk_rx's outputs."""
    return ["xotherp injp 0 cap_cmim w=7u l=7u", "xothern injn 0 cap_cmim w=7u l=7u"]


def lane_bench(corner, folder, jobs):
    folder = Path(folder)
    started = time.time()
    progress(f"lane {corner}: ring band and codes, sampler aperture")
    with ThreadPoolExecutor(max_workers=3) as side, ThreadPoolExecutor(max_workers=jobs) as pool:
        aperture_run = side.submit(clock_to_aperture, corner, folder / "sampler")
        temp = float(spice.corner(corner)["temp"])
        runner = ring.Runner(corner, temp, folder / "ring", pool, jobs)
        # measure the clock path at mid-code of the chosen band while the ring's sweeps run
        clock_run = []

        def measure_clock_path(band):
            progress(f"lane {corner}: clock path at band {band}, code {ring.MID_CODE}")
            clock_run.append(side.submit(clock_path.delays, corner, band, [ring.MID_CODE], folder / "clock_path", None, 2))

        choice = ring.chosen(runner, temp, RING_STRIDE, on_band=measure_clock_path)
        curve = ring.summary(ring.sweep_curve(runner, RING_STRIDE, choice))
        aperture = aperture_run.result()
        table = clock_run[0].result()
    progress(f"lane {corner}: band {curve['band']}, lock edges at codes {curve['lock_low_code']:.1f} and "
             f"{curve['lock_high_code']:.1f}, {len(curve['usable'])} usable codes")
    delays = clock_delays(curve, table)
    (rot, code), expected = stand_in(delays, aperture)
    progress(f"lane {corner}: stand-in picks rot {rot}, code {code}, "
             f"expected within {expected:.3f} UI of the eye centre")
    codes = lane.Codes(band=curve["band"], detune=code, rot=rot)
    figures = lane.run(corner, folder / "lane", codes, injection_load(), aperture, progress=progress)
    figures.update(band=curve["band"], detune_code=code, rot=rot, expected_sampling_error_ui=expected,
                   clock_to_aperture_ps=aperture * 1e12)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = time.time() - started
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="swaplane benches on transistors")
    parser.add_argument("bench", choices=["lane"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/lane/CORNER)")
    parser.add_argument("--jobs", type=int, default=6, help="parallel ngspice runs of the ring sweep, beside two of the clock path")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "lane" / args.corner)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.time()
    try:
        figures = lane_bench(args.corner, folder, args.jobs)
    except (spice.SimulationError, lane.LaneError, measure.MeasurementError, ring.MeasurementError) as error:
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
    """Training figures from the cocotb training on the lane card, or None while benches.logic does not exist."""
    try:
        logic = importlib.import_module("benches.logic")
    except ModuleNotFoundError as error:
        if error.name != "benches.logic":
            raise
        return None
    found = logic.train(card_path, folder)
    missing = [name for name in ("training_word_clocks", "centre_error_ui") if name not in found]
    if missing:
        raise blocks.BlockError(f"the training printed no {', '.join(missing)}")
    return {name: found[name] for name in ("training_word_clocks", "centre_error_ui")}


def model_bench(corner, folder, jobs):
    folder = Path(folder)
    started = time.time()
    progress(f"model {corner}: block benches, ring and clock path, {jobs} ngspice jobs")
    found = blocks.measure(corner, folder / "blocks", jobs)
    for name, seconds in found.seconds.items():
        progress(f"model {corner}: {name} took {seconds:.0f} s")
    if found.offsets is None:
        progress(f"model {corner}: no mismatch bench yet, so the card's offset sigma is the sampler's "
                 f"{blocks.OFFSET_SIGMA_BUDGET_MV:g} mV budget and lane 0's offsets are the sampler bench's own")
    figures, bathtub = blocks.evaluate(found)
    np.savez_compressed(folder / "bathtub.npz", corner=corner, jitter_ps=figures["jitter_ps"],
                        noise_mv=figures["noise_mv"], **bathtub)
    figures.update(aperture_ps=found.sampler["aperture_ps"], clk_to_aperture_ps=found.sampler["clk_to_aperture_ps"],
                   trim_lsb_mv=found.sampler["trim_lsb_mv"], lane0_offset_mv=found.sampler["offset_code0_mv"])
    if found.clock is None:
        return figures, f"no lane card: {found.clock_error}"

    progress(f"model {corner}: lane card")
    lane_card, spread = blocks.lane_card(found, figures)
    card_path = card.write(lane_card, folder / f"card_{corner}.json")
    progress(f"model {corner}: wrote {card_path}")
    figures.update(tap_spread_ui=spread / lane.UI, window_ui=lane_card["data"]["window_ui"],
                   curve_band=lane_card["ring"]["curve_band"],
                   lock_mhz=lane_card["ring"]["lock_mhz"][str(lane_card["ring"]["curve_band"])],
                   curve_codes=len(lane_card["ring"]["curve_codes"]),
                   offset_sigma_mv=lane_card["sampler"]["offset_sigma_mv"])

    trained = training(card_path, folder / "training")
    if trained is None:
        progress(f"model {corner}: no training bench yet, so training_word_clocks and centre_error_ui are not printed")
    else:
        figures.update(trained)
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
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "model" / args.corner)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.time()
    try:
        figures, failure = model_bench(args.corner, folder, args.jobs)
    except (spice.SimulationError, blocks.BlockError, card.CardError, pulse.PulseError, eye.EyeError,
            ring.MeasurementError, lane.LaneError, OSError) as error:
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
