# mux4to1 crossing analysis
import argparse
import sys
from pathlib import Path

import numpy as np

from benches import measure, spice

UI = 625e-12
PHASES = ("ph0", "ph90", "ph180", "ph270")
DATA = ("q0", "q1", "q2", "q3")
DECK = spice.ROOT / "benches" / "mux4to1.sp"
WAVES = "mux4to1_wave.txt"

# The deck sends 136 bits and the first 4 windows are start-up
FIRST_WINDOW = 4
WINDOWS = 132


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by node name."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasurementError(f"no waveform file at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise measure.MeasurementError(f"{path} holds no waveform")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0].split()]
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise measure.MeasurementError(f"{path}: line {number} has {len(row)} values for {len(names)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise measure.MeasurementError(f"{path}: unreadable value ({error})") from None
    if not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: non-finite sample")
    waves = dict(zip(names, table.T))
    missing = [name for name in ("time", "vdd", *PHASES, *DATA, "out") if name not in waves]
    if missing:
        raise measure.MeasurementError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(waves["time"]) <= 0):
        raise measure.MeasurementError(f"{path}: time does not increase")
    return waves


def crossings(time, wave, level):
    """Times where wave crosses level in time order, with +1 for rising and -1 for falling."""
    rising = measure.crossings(time, wave, level, True)
    falling = measure.crossings(time, wave, level, False)
    times = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size, dtype=int), -np.ones(falling.size, dtype=int)])
    order = np.argsort(times, kind="stable")
    return times[order], directions[order]


def window_starts(waves, level, ui):
    """Rising edges of all four phases in time order, with the phase number of each."""
    starts, owners = [], []
    for number, name in enumerate(PHASES):
        times, directions = crossings(waves["time"], waves[name], level)
        rising = times[directions > 0]
        starts.extend(rising)
        owners.extend([number] * len(rising))
    order = np.argsort(starts)
    starts, owners = np.array(starts)[order], np.array(owners)[order]
    if len(starts) < 8:
        raise measure.MeasurementError("fewer than two clock cycles of phase edges")
    if owners[0] != 0 or np.any(np.diff(owners) % 4 != 1):
        raise measure.MeasurementError("phases do not rise in the order ph0, ph90, ph180, ph270")
    if np.any(np.abs(np.diff(starts) - ui) > 0.1 * ui):
        raise measure.MeasurementError("phase edges are not one UI apart")
    return starts, owners


def is_prbs7(bits):
    """True when bits follow x^7 + x^6 + 1 and are not all zero."""
    bits = np.asarray(bits, dtype=int)
    return bool(bits.any()) and bool(np.all(bits[7:] == bits[1:-6] ^ bits[:-7]))


def analyse(waves, ui=UI, first=FIRST_WINDOW, count=WINDOWS):
    """Jitter, delay, pulse error and bit check of out against the bits the q inputs sent."""
    time, out = waves["time"], waves["out"]
    level = float(np.median(waves["vdd"])) / 2
    starts, owners = window_starts(waves, level, ui)
    if first < 1 or first + count + 1 > len(starts):
        raise measure.MeasurementError(f"need {first + count + 1} phase edges, found {len(starts)}")

    # Read the sent bits from each q in the middle of its window
    span = np.arange(first - 1, first + count + 1)
    sent = np.array([np.interp(starts[n] + ui / 2, time, waves[DATA[owners[n]]]) > level for n in span], dtype=int)
    analysed = sent[1:-1]
    if len(analysed) < 127 or not is_prbs7(analysed):
        raise measure.MeasurementError("the q inputs do not carry PRBS7 in the order q0, q1, q2, q3")

    # Find the typical delay from the out crossings
    times, directions = crossings(time, out, level)
    inside = (times > starts[first]) & (times < starts[first + count])
    if not inside.any():
        raise measure.MeasurementError("out never crosses vdd/2")
    previous = np.searchsorted(starts, times[inside]) - 1
    typical = float(np.median(times[inside] - starts[previous]))

    # Check every window against the sent bit and its expected edge
    errors = 0
    edge = {}
    for position, n in enumerate(span[1:-1], start=1):
        centre = starts[n] + typical
        found = (times >= centre - ui / 2) & (times < centre + ui / 2)
        expected = 0 if sent[position] == sent[position - 1] else (1 if sent[position] else -1)
        level_ok = (np.interp(centre + ui / 2, time, out) > level) == bool(sent[position])
        if expected == 0:
            edge_ok = not found.any()
        else:
            edge_ok = found.sum() == 1 and directions[found][0] == expected
            if edge_ok:
                edge[n] = float(times[found][0])
        if not (level_ok and edge_ok):
            errors += 1
    if not edge:
        raise measure.MeasurementError("no out edge matches a sent transition")

    # Compare the edges with the ideal grid and the phase edges
    numbers = np.array(sorted(edge))
    edge_times = np.array([edge[n] for n in numbers])
    grid = edge_times - (starts[0] + numbers * ui)
    delays = edge_times - starts[numbers]
    rising = np.array([sent[n - first + 1] for n in numbers], dtype=bool)
    skews = []
    for direction in (rising, ~rising):
        means = [delays[direction & (owners[numbers] == phase)].mean()
                 for phase in range(4) if np.any(direction & (owners[numbers] == phase))]
        if len(means) > 1:
            skews.append(max(means) - min(means))
    if not skews:
        raise measure.MeasurementError("too few matched edges to compare the four paths")

    # Measure isolated ones and zeros
    pulse = {1: [], 0: []}
    for position, n in enumerate(span[1:-1], start=1):
        isolated = sent[position - 1] != sent[position] != sent[position + 1]
        if isolated and n in edge and n + 1 in edge:
            pulse[int(sent[position])].append((edge[n + 1] - edge[n]) / ui - 1)
    if not pulse[1] or not pulse[0]:
        raise measure.MeasurementError("no measured isolated one or zero")
    worst = max(np.max(np.abs(pulse[1])), np.max(np.abs(pulse[0])))

    return {
        "ddj_pp_ui": float((grid.max() - grid.min()) / ui),
        "delay_ps": float(delays.mean() * 1e12),
        "path_skew_ps": float(max(skews) * 1e12),
        "pulse_error_ui": float(worst),
        "mux_errors": errors,
        "bits_compared": count,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="run benches/mux4to1.sp at one corner and measure out")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the deck's own")
    parser.add_argument("--folder", help="run folder (default build/runs/mux4to1/CORNER)")
    args = parser.parse_args(argv)
    params = spice.parse_params(parser, args.param)
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / "mux4to1" / args.corner)

    print(f"running {DECK.relative_to(spice.ROOT)} at {args.corner} in {folder}", flush=True)
    try:
        text = spice.run_deck(DECK, args.corner, folder, args.temp, params, cells=["mux4to1"])
        figures = spice.values(text)
        print(f"analysing {WAVES}", flush=True)
        figures.update(analyse(read_waves(folder / WAVES)))
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"mux bench: {error}", file=sys.stderr)
        return 1
    for key, number in figures.items():
        print(f"{key} = {number:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
