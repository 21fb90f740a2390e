# Transmitter bench
import argparse
import sys
import time
from pathlib import Path

import numpy as np

from benches import lane, measure, spice
from model.prbs import prbs7

CELLS = ["ser8to4", "mux4to1", "sst_driver", "pad_esd", "rx_term"]
HALFWORDS = 20
PHASES = ("ph0", "ph90", "ph180", "ph270")
NODES = ["time", "v(tout)", "v(rx_pad)", *[f"v(tq{index})" for index in range(4)], *[f"v({phase})" for phase in PHASES]]


def deck(corner, bits, ck200_edges, stop):
    lines = [
        f"swaplane transmitter at {corner}",
        spice.header(corner),
        ".include cells.spice",
        f".include {lane.CHANNEL}",
        "vtx vdd_tx 0 {vdd}",
        *lane.phase_sources(),
        f"vsrc_rstb_tx src_rstb_tx 0 pwl(0 0 {lane.TX_RESET_RELEASE:.6g} 0 "
        f"{lane.TX_RESET_RELEASE + lane.DATA_EDGE:.6g} {{vdd}})",
        "rsrc_rstb_tx src_rstb_tx rstb_tx 100",
        *lane.halfword_sources(bits, ck200_edges),
        *lane.transmitter("t", [f"txd{pin}" for pin in range(8)], "vdd_tx", "tx_pad"),
        "* quiet neighbours, terminated at both ends",
        "xaggapad agga_pad vdd_tx 0 pad_esd",
        "xaggaterm agga_pad 0 rx_term",
        "xaggbpad aggb_pad vdd_tx 0 pad_esd",
        "xaggbterm aggb_pad 0 rx_term",
        "xchannel agga_pad tx_pad aggb_pad agga_rx rx_pad aggb_rx 0 channel_data",
        "xaggarxpad agga_rx vdd_tx 0 pad_esd",
        "xaggarxterm agga_rx 0 rx_term",
        "xaggbrxpad aggb_rx vdd_tx 0 pad_esd",
        "xaggbrxterm aggb_rx 0 rx_term",
        "xrxpad rx_pad vdd_tx 0 pad_esd",
        "xrxterm rx_pad 0 rx_term",
        ".option method=gear klu",
        ".control",
        f"tran 10p {stop:.6g} 0 20p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata tx.txt v(tout) v(rx_pad) v(tx_pad) " + " ".join(f"v(tq{index})" for index in range(4)) + " "
        + " ".join(f"v({phase})" for phase in PHASES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse(columns, bits, first_bit, vdd):
    lane.saved(columns, NODES, "the transmitter run")
    t = columns["time"]
    half = vdd / 2
    figures = {}
    settle = first_bit + 2 * lane.PERIOD

    # q margins to the mux windows
    rises = [measure.crossings(t, columns[f"v({phase})"], half) for phase in PHASES]
    worst_setup, worst_hold = np.inf, np.inf
    for index in range(4):
        starts = rises[index][rises[index] > settle]
        following = rises[(index + 1) % 4]
        ends = np.array([following[following > start][0] for start in starts if np.any(following > start)])
        starts = starts[: ends.size]
        node = columns[f"v(tq{index})"]
        transitions = np.sort(np.concatenate([measure.crossings(t, node, half, True),
                                              measure.crossings(t, node, half, False)]))
        setup, hold = measure.window_margins(transitions[transitions > settle - lane.PERIOD], starts, ends)
        figures[f"q{index}_setup_ui"] = setup / lane.UI
        figures[f"q{index}_hold_ui"] = hold / lane.UI
        worst_setup, worst_hold = min(worst_setup, setup), min(worst_hold, hold)
    figures["q_setup_ui"] = worst_setup / lane.UI
    figures["q_hold_ui"] = worst_hold / lane.UI

    # jitter at the mux output
    out = columns["v(tout)"]
    edges = np.concatenate([measure.crossings(t, out, half, True), measure.crossings(t, out, half, False)])
    edges = np.sort(edges[edges > settle])
    figures["out_jitter_pp_ui"] = measure.jitter_pp(edges, lane.UI)
    figures["out_edges"] = edges.size

    # bits and eye at the far pad
    start = measure.locate(t, out, bits[:64], lane.UI, first_bit - lane.PERIOD, first_bit + 3 * lane.PERIOD)
    first, last = measure.bit_range(start, settle, t[-1] - 3e-9, lane.UI)
    if last > len(bits):
        raise lane.LaneError(f"the run holds {last} bits at the mux output but only {len(bits)} were sent")
    sampled = np.interp(start + (np.arange(first, last) + 0.5) * lane.UI, t, out) > half
    figures["out_bit_errors"] = int(np.count_nonzero(sampled != bits[first:last]))
    figures["out_bits"] = last - first
    far_start = measure.locate(t, columns["v(rx_pad)"], bits[:64], lane.UI, start, start + 2e-9)
    level = float(np.mean(columns["v(rx_pad)"][t > settle]))
    opening = measure.eye(t, columns["v(rx_pad)"], bits[first:last], lane.UI, far_start + first * lane.UI, level)
    figures["pad_eye_height_mv"] = opening["height"] * 1e3
    figures["pad_eye_width_ui"] = opening["width"] / lane.UI
    figures["channel_delay_ps"] = (far_start - start) * 1e12
    return figures


def bench(corner, folder, progress=print):
    folder = Path(folder)
    started = time.time()
    progress(f"tx {corner}: ser8to4 clock")
    ck200_first = lane.transmitter_clock(corner, folder / "ck200")
    count = HALFWORDS + 4
    edges = ck200_first + np.arange(count) * 2 * lane.PERIOD
    bits = prbs7(8 * count)
    stop = edges[-1] + 2 * lane.PERIOD
    (folder / "cells.spice").write_text(spice.netlist(CELLS))
    progress(f"tx {corner}: {stop * 1e9:.0f} ns transient, {HALFWORDS} half-words of PRBS7")
    spice.run(deck(corner, bits, edges, stop), folder, "tx")
    columns = lane.read_columns(folder / "tx.txt")
    figures = analyse(columns, bits, ck200_first + 2 * lane.PERIOD, float(spice.corner(corner)["vdd"]))
    figures["tx_wall_s"] = time.time() - started
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="transmitter bench: ser8to4, mux4to1 and sst_driver into the channel")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / "tx" / args.corner)
    try:
        figures = bench(args.corner, folder)
    except (spice.SimulationError, lane.LaneError, measure.MeasurementError) as error:
        print(f"tx bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
