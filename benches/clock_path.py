# Clock-path bench driver
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import ring, spice

DECK = spice.ROOT / "benches" / "clock_path.sp"
CELLS = ["pad_esd", "rx_term", "clk_rx", "ilro", "clk_buf", "vref_div", "sampler", "des4to8"]
CLOCKS = ("ck0", "ck90", "ck180", "ck270")
START_CYCLES, SETTLE_CYCLES, MEASURE_CYCLES = 16, 6, 3


def sweep(corner, band, codes, rot, folder, temp=None):
    """Delay from the clock pads' differential crossing to each sampler clock's rising edge, per code, in s."""
    segments = [ring.Segment(band, codes[0], START_CYCLES, 0)]
    segments += [ring.Segment(band, code, SETTLE_CYCLES + MEASURE_CYCLES, MEASURE_CYCLES) for code in codes]
    tstop = sum(segment.cycles for segment in segments) / ring.F_INJ
    params = dict(band=band, code=codes[0], rot=rot, tstop=f"{tstop:.6g}", finj=f"{ring.F_INJ:g}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(spice.netlist(CELLS))
    deck = spice.compose(ring.deck_text(segments, template=DECK.read_text()), corner, temp, params)
    spice.run(deck, folder, "clock_path")
    waves = ring.read_raw(folder / "clock_path.raw")
    vdd = float(spice.corner(corner)["vdd"])
    time_axis = waves["time"]
    pads = ring.crossings(time_axis, waves["v(ckp_rx)"] - waves["v(ckn_rx)"], 0.0)
    clocks = [ring.crossings(time_axis, waves[f"v({clock})"], vdd / 2) for clock in CLOCKS]
    found = {}
    for segment, start, stop in ring.windows(segments):
        delays, locked = [], True
        for edges in clocks:
            samples = ring.phase_samples(pads, edges, start, stop)
            centre, spread = ring.mean_phase(samples)
            locked = locked and spread < ring.LOCK_SPREAD_UI
            delays.append(centre * ring.UI)
        found[segment.code] = dict(delays=delays, locked=locked)
    return found


def delays(corner, band, codes, folder, temp=None, jobs=2):
    """d_ck of every sampler clock for both rot settings at the given codes: {rot: {code: [s, s, s, s]}}."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {rot: pool.submit(sweep, corner, band, list(codes), rot, folder / f"rot{rot}", temp)
                   for rot in (0, 1)}
        found = {rot: future.result() for rot, future in futures.items()}
    for rot, table in found.items():
        unlocked = [code for code, entry in table.items() if not entry["locked"]]
        if unlocked:
            raise ring.MeasurementError(f"the clock path did not lock at codes {unlocked} with rot {rot}")
    return {rot: {code: entry["delays"] for code, entry in table.items()} for rot, table in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock-path bench: pad crossing to each sampler clock")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--codes", required=True, help="comma-separated detune codes, swept in this order")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    codes = [int(code) for code in args.codes.split(",")]
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / "clock_path" / args.corner)
    print(f"clock path at {args.corner}, band {args.band}, codes {codes}", flush=True)
    try:
        table = delays(args.corner, args.band, codes, folder, args.temp)
    except (spice.SimulationError, ring.MeasurementError) as error:
        print(f"clock path: {error}", file=sys.stderr)
        return 1
    for rot in (0, 1):
        for code in codes:
            text = "  ".join(f"{clock} {delay * 1e12:7.1f} ps" for clock, delay in zip(CLOCKS, table[rot][code]))
            print(f"rot {rot} code {code:2d}  {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
