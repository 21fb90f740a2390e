# Lane bench
import argparse
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import clock_path, lane, measure, ring, spice

RING_STRIDE = 2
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


def placed_codes(curve, f_free, stride=RING_STRIDE):
    """Lock edges, x and the usable codes of a strided curve under clk_rx's injection."""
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
    edges = ring.lock_edges(locked, f_free)
    x = ring.detune(f_free, edges["f_low"], edges["f_high"])
    inside = range(math.ceil(edges["low_code"]), math.floor(edges["high_code"]) + 1)
    usable = [code for code in inside if code in curve and curve[code] is not None and abs(x[code]) < ring.X_LIMIT]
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


def lane_bench(corner, folder, jobs):
    folder = Path(folder)
    started = time.time()
    temp = float(spice.corner(corner)["temp"])
    progress(f"lane {corner}: sampler aperture, ring band and free-running codes")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        aperture_run = pool.submit(clock_path.clock_to_aperture_ps, corner, folder / "sampler")
        pads_run = pool.submit(clock_path.pad_waveform, corner, folder / "clock_path" / "pads")
        runner = ring.Runner(corner, temp, folder / "ring", pool, jobs)
        f_bands, band, f_free, centre = ring.chosen(runner, temp, RING_STRIDE)
        start = ring.MID_CODE + RING_STRIDE * int(round((centre - ring.MID_CODE) / RING_STRIDE))
        codes = list(range(start % RING_STRIDE, ring.CODES, RING_STRIDE))
        progress(f"lane {corner}: band {band}, {ring.F_INJ / 1e6:g} MHz free-runs at code {centre:.1f} on the ring bench")
        curve = clock_path.ring_curve(corner, band, codes, folder / "clock_path", jobs, None, start, pool,
                                      pads_run.result())
        edges, x, usable = placed_codes(curve, f_free)
        anchors = anchor_codes(usable, x)
        progress(f"lane {corner}: lock edges at codes {edges['low_code']:.1f} and {edges['high_code']:.1f} under "
                 f"clk_rx, {len(usable)} usable codes, cut of the lane deck at anchor codes {anchors[0]} and {anchors[1]}")
        cut_found = clock_path.cut(corner, band, anchors, folder / "clock_path", jobs, None, pool)
        aperture_ps = aperture_run.result()
    clock_path.report_check(corner, curve, cut_found)
    check = clock_path.curve_check(curve, cut_found)
    instants = clock_path.combine({code: curve[code] for code in usable}, cut_found, aperture_ps)
    (rot, code), expected = stand_in(instants)
    progress(f"lane {corner}: stand-in picks rot {rot}, code {code}, expected within {expected:.3f} UI of the eye centre")
    codes = lane.Codes(band=band, detune=code, rot=rot)
    figures = lane.run(corner, folder / "lane", codes, clock_path.injection_load(), aperture_ps * 1e-12,
                       progress=progress)
    figures.update(band=band, detune_code=code, rot=rot, expected_sampling_error_ui=expected,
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
        figures = lane_bench(args.corner, folder, args.jobs)
    except (spice.SimulationError, lane.LaneError, measure.MeasurementError, ring.MeasurementError,
            clock_path.ClockPathError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.record_time("lane", f"{args.corner} (failed)", usage.ru_utime + usage.ru_stime, time.time() - started)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spice.record_time("lane", args.corner, figures["cpu_s"], figures["wall_s"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
