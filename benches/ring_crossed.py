# Ring check at a crossed corner
import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import ring, spice

# Lock every fourth code, which is enough to see where the lock edges fall and whether the deskew range
# is there. The largest step between adjacent codes needs the full bench.
STRIDE = 4


def reduce(found):
    """Figures of a strided sweep: band, edges, lock range, fine range against it, and the deskew range and
    phase gain over the run codes with |x| below the logic's limit."""
    edges, f_free = found["edges"], found["f_free"]
    used = found["usable"]
    if len(used) < 2:
        raise ring.MeasurementError(f"only {len(used)} run codes lie inside |x| < {ring.X_LIMIT}")
    phases = np.array([entry["phases_ui"][0] for entry in used])
    x = np.array([entry["x"] for entry in used])
    path = ring.unwrap_codes(phases)
    return dict(
        band=found["band"], lock_low_code=edges["low_code"], lock_high_code=edges["high_code"],
        lock_range_pct=(edges["f_high"] - edges["f_low"]) / ring.F_INJ * 100,
        fine_to_lock=(f_free[-1] - f_free[0]) / (edges["f_high"] - edges["f_low"]),
        run_codes_used=len(used), deskew_range_ui=float(path.max() - path.min()),
        phase_gain_ui=ring.phase_gain(phases, x),
    )


def check(corner, jobs, folder):
    started = time.time()
    temp = float(spice.corner(corner)["temp"])
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runner = ring.Runner(corner, temp, folder, pool, jobs)
        found = ring.settle_curve(runner, stride=STRIDE)
        figures = reduce(found)

        # start from en rising at the code nearest the lock centre
        code = int(round(found["edges"]["centre_code"]))
        code = min(max(code, 0), ring.CODES - 1)
        runner.log(f"start-up from enable at band {found['band']} code {code}")
        task = runner.startup_task(temp, found["band"], code, "enable", ring.DECK.read_text())
        case, ok, _ = runner.parallel([task])[0]
        runner.log(f"start-up, {case}: {'ok' if ok else 'FAILED'}")
    figures.update({f"f_free_mhz_b{band}": value / 1e6 for band, value in sorted(found["f_bands"].items())})
    figures["startup_ok"] = int(ok)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = time.time() - started
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="short ring check at a crossed or signed-off corner")
    parser.add_argument("--corner", required=True, help="a corner of benches/spice.py, crossed ones included")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, one thread each")
    parser.add_argument("--folder", help="run folder (default build/runs/ring_crossed/CORNER)")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        parser.error("--jobs must be 1 to 4")
    try:
        spice.corner(args.corner)
        folder = Path(args.folder or spice.ROOT / "build" / "runs" / "ring_crossed" / args.corner)
        print(f"ring check at {args.corner}, every {STRIDE} codes, {args.jobs} jobs, in {folder}", flush=True)
        figures = check(args.corner, args.jobs, folder)
    except (spice.SimulationError, ring.MeasurementError) as error:
        print(f"ring check: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
