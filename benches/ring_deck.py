# Ring deck and clock pad waveform
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import lane, spice
from model.ring_phase import F_INJ, MeasurementError

DECK = spice.ROOT / "benches" / "ring.sp"
EDGE = 50e-12
WALK_CYCLES = 2
PERIOD = 1 / F_INJ
PAD_CELLS = ["ser8to4", "mux4to1", "sst_driver", "pad_esd", "rx_term", "clk_rx"]
PAD_RUN = 25e-9
PAD_STEP = 5e-12
PAD_DELAY = 0.5e-9
PAD_TOLERANCE = 2e-3
SPINE_FARADS = 100e-15
SPINE_RINGS = (4, 4, 4, 3)


class ClockPathError(RuntimeError):
    pass


@dataclass
class Segment:
    band: int
    code: int
    cycles: int
    measure: int = 0


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no waveform file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1")
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    flags = re.search(r"Flags:\s*(.*)", header)
    if not variables or not points or (flags and "complex" in flags.group(1)):
        raise MeasurementError(f"{path} has no real-valued header")
    count, length = int(variables.group(1)), int(points.group(1))
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1])
    if len(names) != count:
        raise MeasurementError(f"{path} lists {len(names)} of {count} variables")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if values.size < count * length:
        raise MeasurementError(f"{path} is truncated")
    table = values[: count * length].reshape(length, count)
    return {name.lower(): table[:, k].copy() for k, name in enumerate(names)}


def bit_sources(segments, period=1 / F_INJ):
    """PWL sources for the band and detune bits that step at every segment boundary."""
    lines = []
    for name, width, field in [("b", 3, "band"), ("d", 6, "code")]:
        for k in range(width):
            level = [(getattr(segment, field) >> k) & 1 for segment in segments]
            pwl = [f"0 {{vdd*{level[0]}}}"]
            boundary = 0.0
            for index in range(1, len(segments)):
                boundary += segments[index - 1].cycles * period
                if level[index] != level[index - 1]:
                    pwl.append(f"{boundary:.6g} {{vdd*{level[index - 1]}}}")
                    pwl.append(f"{boundary + EDGE:.6g} {{vdd*{level[index]}}}")
            boundary += segments[-1].cycles * period
            pwl.append(f"{boundary + 2 * EDGE:.6g} {{vdd*{level[-1]}}}")
            lines.append(f"v{name}{k} {name}{k} 0 pwl({' '.join(pwl)})")
    return lines


def deck_text(segments, initial=None, template=None, pads=None, spine=None, run_lines=None, probes=()):
    """The bench template with stepped codes and, if given, its own initial state, the clock pad sources,
    the spine's lines after clk_rx, the lines that run the transient in its control section, which
    take the deck's measures out, and further vectors to save and write."""
    text = template if template is not None else DECK.read_text()
    body, placed, padded, ran = [], False, False, False
    control = False
    for line in text.splitlines():
        if probes and re.match(r"(?i)^(\.save|write)\s", line):
            line = line + " " + " ".join(probes)
        if re.match(r"(?i)^\.control\b", line):
            control = True
        elif re.match(r"(?i)^\.endc\b", line):
            control = False
        if control and run_lines is not None and line.strip().lower() == "run":
            body.extend(run_lines)
            ran = True
            continue
        # ngspice evaluates the deck's measures at every stop, where they fail before their window
        if run_lines is not None and re.match(r"(?i)^\.meas\s", line):
            continue
        if re.match(r"(?i)^v[bd]\d\s", line):
            if not placed:
                body.extend(bit_sources(segments))
                placed = True
            continue
        if re.match(r"(?i)^[vr]ck[pn]\s", line):
            if pads is None:
                raise MeasurementError("the ring template drives the clock pads, but no pad sources were given")
            if not padded:
                body.extend(pads)
                padded = True
            continue
        if re.match(r"(?i)^\.ic\s", line) and initial is not None:
            line = ".ic " + " ".join(f"v({node})={value}" for node, value in initial.items())
        body.append(line)
        if re.match(r"(?i)^xclkrx\s", line) and spine is not None:
            body.extend(spine)
    if not placed:
        raise MeasurementError("the ring template holds no code sources")
    if run_lines is not None and not ran:
        raise MeasurementError("the ring template's control section has no run line to replace")
    return "\n".join(body) + "\n"


def windows(segments, period=1 / F_INJ):
    """Measurement window of every segment that measures."""
    found = []
    start = 0.0
    for segment in segments:
        stop = start + segment.cycles * period
        if segment.measure:
            found.append((segment, stop - segment.measure * period, stop))
        start = stop
    return found


# --- clock pads and spine

def injection_load():
    """clk_rx's spine on both outputs, in segments with the other 15 rings' injection inputs between them,
    for this lane's ring at the far end. Each input is the gates of the ring's shaper pair (xpsha and
    xnsha, or xpshb and xnshb)."""
    lines = ["* Split the 1 mm spine into segments with the other rings between them, this lane's ring at the",
             "* far end. The wire's series resistance (about 100 ohm, some 10 ps of RC) is left out, because the",
             "* kit has no metal resistor, so every segment sits on the one node."]
    for side in ("p", "n"):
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
