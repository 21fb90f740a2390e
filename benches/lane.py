# Transistor lane
import contextlib
import dataclasses
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from benches import measure, spice
from model.prbs import prbs7

UI = 625e-12
PERIOD = 4 * UI
BIT_RATE = 1 / UI
CLOCK_EDGE = 50e-12
DATA_EDGE = 60e-12
PHASE_START = 1e-9
TX_RESET_RELEASE = 3.3e-9
LOGIC_LAUNCH = 0.45e-9
AGGRESSOR_OFFSETS = (997, 2 * 997)
CHANNEL = "benches/channel_20mm.sp"
SUPPLIES = ("tx", "rx", "ring", "clock")
LANES = 16
SUPPLY_RAMP = 1e-9
MAX_STEP = 20e-12
CLOCKS = ("ck0", "ck90", "ck180", "ck270")
PHASES = ("ph0", "ph90", "ph180", "ph270")
PHASE_VECTORS = [vector for name in PHASES for vector in (f"v(src_{name})", f"i(vsrc_{name})")]
LOCK_VECTORS = ["v(ckp_rx)", "v(ckn_rx)", *[f"v({clock})" for clock in CLOCKS]]
SAVED = ["v(din)", "v(vref)", "v(rx_pad)", *LOCK_VECTORS, *[f"v(rxd{pin})" for pin in range(8)], "v(rxck200)",
         "v(tout)", *[f"i(v{name})" for name in SUPPLIES], *PHASE_VECTORS]
RECEIVE_RELEASE = 26e-9
LOCK_TOLERANCE_UI = 0.01
LOCK_PERIODS = 8
FIRST_CHECK = 20e-9
# The clock lane's pads start toggling about 17 ns in, once ser8to4 has passed its first words.
CLOCK_START = 30e-9
CHECK_PERIODS = 4
PAD_MARGIN = 0.05
PAD_SPAN = 150e-12
MATCH_MARGIN = 0.25
PRBS7_PERIOD = 127


class LaneError(RuntimeError):
    pass


@dataclasses.dataclass
class Codes:
    band: int
    detune: int
    rot: int
    trim: tuple = (0, 0, 0, 0, 1)
    source: str = "stand-in"


@dataclasses.dataclass
class Plan:
    """Lock wait and comparison of one lane run. The wait is counted in forwarded clock periods from
    the first clock pad crossing, and the comparison runs for halfwords half-words after lock."""
    limit_periods: int = 64
    halfwords: int = 16

    def latest_lock(self):
        return CLOCK_START + self.limit_periods * PERIOD

    def stop(self, lock):
        return lock + self.halfwords * 2 * PERIOD + 2e-9

    def longest(self):
        return self.stop(self.latest_lock())


def bits_of(level):
    return [int(code) for code in f"{level:b}"]


def code_pins(value, count, high, low="0"):
    """Tie levels of a binary code, LSB first."""
    return [high if (value >> index) & 1 else low for index in range(count)]


def phase_sources():
    lines = ["* quarter-rate TX phases through 100 ohm"]
    for index, name in enumerate(PHASES):
        delay = PHASE_START + index * UI
        lines.append(f"vsrc_{name} src_{name} 0 pulse(0 {{vdd}} {delay:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
                     f"{PERIOD / 2 - CLOCK_EDGE:.6g} {PERIOD:.6g})")
        lines.append(f"rsrc_{name} src_{name} {name} 100")
    return lines


def pwl(name, node, times, levels, edge, high="vdd", resistance=100):
    """A bench source that holds each level from its time on, with linear edges, through a resistor."""
    points = [f"0 {levels[0] * 1.0:g}"]
    for when, level, previous in zip(times[1:], levels[1:], levels[:-1]):
        if level != previous:
            points.append(f"{when:.6g} {previous:g}")
            points.append(f"{when + edge:.6g} {level:g}")
    scaled = " ".join(f"{point.split()[0]} {{{point.split()[1]}*{high}}}" for point in points)
    return [f"vsrc_{name} src_{name} 0 pwl({scaled})", f"rsrc_{name} src_{name} {node} {resistance}"]


def halfword_sources(bits, ck200_edges):
    """d0..d7 as the logic launches them after each rising edge of the transmitter's ck200."""
    count = len(ck200_edges)
    if len(bits) < 8 * count:
        raise LaneError(f"{len(bits)} bits cannot fill {count} half-words")
    lines = ["* logic half-words, launched after ck200 rises"]
    times = [0.0] + [edge + LOGIC_LAUNCH for edge in ck200_edges]
    for pin in range(8):
        levels = [0] + [int(bits[8 * word + pin]) for word in range(count)]
        lines += pwl(f"d{pin}", f"txd{pin}", times, levels, DATA_EDGE)
    return lines


def serial_sources(name, node, bits, first_edge, resistance=50):
    times = first_edge + np.arange(len(bits)) * UI
    return pwl(name, node, [0.0, *times], [0, *[int(bit) for bit in bits]], DATA_EDGE, resistance=resistance)


def transmitter(prefix, data, supply, pad):
    """ser8to4, mux4to1 and sst_driver of one lane, all segments enabled."""
    return [
        f"x{prefix}ser {' '.join(data)} ph0 ph90 ph270 rstb_tx {prefix}q0 {prefix}q1 {prefix}q2 {prefix}q3 "
        f"{prefix}ck200 {supply} 0 ser8to4",
        f"x{prefix}mux {prefix}q0 {prefix}q1 {prefix}q2 {prefix}q3 ph0 ph90 ph180 ph270 {prefix}out {supply} 0 mux4to1",
        f"x{prefix}sst {prefix}out {supply} {supply} {supply} {supply} {pad} {supply} 0 sst_driver",
        f"x{prefix}pad {pad} {supply} 0 pad_esd",
        f"x{prefix}ck200load {prefix}ck200 0 cparasitic c=10f",
    ]


def supplies(names=SUPPLIES):
    return ["* supplies, one for each group, ramped up from an all-zero start",
            *[f"v{name} vdd_{name} 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})" for name in names]]


def reset_source(name, release):
    return [f"vsrc_{name} src_{name} 0 pwl(0 0 {release:.6g} 0 {release + DATA_EDGE:.6g} {{vdd}})",
            f"rsrc_{name} src_{name} {name} 100"]


def clock_lane(injection_load):
    """Forwarded clock from its two transmitters through the package to clk_rx and its 16 loads."""
    return [
        "* forwarded clock transmitters, 1100 and 0011",
        *transmitter("cp", ["vdd_clock", "vdd_clock", "0", "0"] * 2, "vdd_clock", "ckp_tx_pad"),
        *transmitter("cn", ["0", "0", "vdd_clock", "vdd_clock"] * 2, "vdd_clock", "ckn_tx_pad"),
        "xclockchannel ckp_tx_pad ckn_tx_pad ckp_rx ckn_rx 0 channel_clock",
        "",
        "* forwarded clock receiver, shared by 16 lanes",
        "xckppad ckp_rx vdd_clock 0 pad_esd",
        "xckpterm ckp_rx 0 rx_term",
        "xcknpad ckn_rx vdd_clock 0 pad_esd",
        "xcknterm ckn_rx 0 rx_term",
        "xclkrx ckp_rx ckn_rx injp injn vdd_clock 0 clk_rx",
        *injection_load,
    ]


def ring_and_buffers(codes, rot=None):
    """This lane's ring and clock buffers; rot is a node name when a source drives it."""
    band = code_pins(codes.band, 3, "vdd_ring")
    detune = code_pins(codes.detune, 6, "vdd_ring")
    rot = rot or ("vdd_ring" if codes.rot else "0")
    return [
        "* this lane's ring and clock buffers",
        f"xring injp injn vdd_ring {' '.join(band)} {' '.join(detune)} vdd_ring "
        + " ".join(f"p{tap}" for tap in range(8)) + " vdd_ring 0 ilro",
        "xbuf " + " ".join(f"p{tap}" for tap in range(8)) + f" {rot} ck0 ck90 ck180 ck270 vdd_ring 0 clk_buf",
    ]


def sampler_trims(codes):
    """Trim pins t0..t4 of each sampler: codes.trim is one pin tuple for all four or one tuple per sampler."""
    trims = list(codes.trim) if isinstance(codes.trim[0], (tuple, list)) else [codes.trim] * len(CLOCKS)
    if len(trims) != len(CLOCKS) or any(len(trim) != 5 for trim in trims):
        raise LaneError(f"trim must be five pins, or five pins for each of the {len(CLOCKS)} samplers: {codes.trim}")
    return [" ".join("vdd_rx" if level else "0" for level in trim) for trim in trims]


def receiver(codes):
    """Pad, termination, reference, samplers and des4to8 of the data lane."""
    trims = sampler_trims(codes)
    return [
        "* receive data path",
        "xrxpad rx_pad vdd_rx 0 pad_esd",
        "xrxterm rx_pad 0 rx_term",
        "xvref vref vdd_rx 0 vref_div",
        "xcal rx_pad vref 0 din vdd_rx 0 cal_mux",
        *[f"xsampler{index} din vref {clock} {trims[index]} s{index} vdd_rx 0 sampler"
          for index, clock in enumerate(CLOCKS)],
        "xdes s0 s1 s2 s3 ck0 rstb_rx " + " ".join(f"rxd{pin}" for pin in range(8)) + " rxck200 vdd_rx 0 des4to8",
        *[f"xrxd{pin}load rxd{pin} 0 cparasitic c=3f" for pin in range(8)],
        "xrxck200load rxck200 0 cparasitic c=10f",
    ]


SETTINGS = [
    "* trtol of 14 runs the lane 20% faster than the default of 7, and moved the tt eye by 0.4 mV and",
    "* the sampling point by 1.4 ps in a side-by-side run",
    ".option method=gear klu trtol=14",
]


def deck(corner, codes, bits, ck200_edges, injection_load):
    """The whole lane at one corner: data and clock transmitters, channels, receiver and clock path."""
    aggressor_bits = [prbs7(len(bits), offset) for offset in AGGRESSOR_OFFSETS]
    tx_first_bit = ck200_edges[0] + 2 * PERIOD
    lines = [
        f"swaplane lane at {corner}",
        spice.header(corner),
        ".include cells.spice",
        f".include {CHANNEL}",
        "",
        *supplies(),
        "",
        *phase_sources(),
        *reset_source("rstb_tx", TX_RESET_RELEASE),
        *reset_source("rstb_rx", RECEIVE_RELEASE),
        "",
        *halfword_sources(bits, ck200_edges),
        "",
        "* data lane transmitter",
        *transmitter("t", [f"txd{pin}" for pin in range(8)], "vdd_tx", "tx_pad"),
        "",
        "* neighbouring lanes, PRBS7 at their own offsets through 50 ohm",
        *serial_sources("agga", "agga_pad", aggressor_bits[0], tx_first_bit),
        *serial_sources("aggb", "aggb_pad", aggressor_bits[1], tx_first_bit),
        "xaggapad agga_pad vdd_tx 0 pad_esd",
        "xaggbpad aggb_pad vdd_tx 0 pad_esd",
        "",
        "* package",
        "xchannel agga_pad tx_pad aggb_pad agga_rx rx_pad aggb_rx 0 channel_data",
        "xaggarxpad agga_rx vdd_rx 0 pad_esd",
        "xaggaterm agga_rx 0 rx_term",
        "xaggbrxpad aggb_rx vdd_rx 0 pad_esd",
        "xaggbterm aggb_rx 0 rx_term",
        "",
        *receiver(codes),
        "",
        *clock_lane(injection_load),
        "",
        *ring_and_buffers(codes),
        "",
        *SETTINGS,
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Transient:
    """One ngspice process in pipe mode, so that a transient can pause, be looked at and go on."""

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.log = (self.folder / f"{name}.log").open("w")
        self.count = 0

        # hold a simulation slot for the life of the process
        self.held = contextlib.ExitStack()
        self.slot = self.held.enter_context(spice.slot())
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder,
                                        env=spice.environment(self.folder), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command("echo loaded")

    def command(self, line):
        """Send one command and return what ngspice printed for it; any error voids the run."""
        self.count += 1
        marker = f"@@done {self.count}"
        try:
            self.process.stdin.write(f"{line}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.close()
            raise spice.SimulationError(f"ngspice exited before {line!r} in {self.folder}") from None
        printed = []
        for text in self.process.stdout:
            if text.strip() == marker:
                break
            printed.append(text)
        else:
            self.log.write("".join(printed))
            self.close()
            raise spice.SimulationError(f"ngspice exited during {line!r}; see {self.folder / (self.name + '.log')}")
        text = "".join(printed)
        self.log.write(text)
        self.log.flush()
        found = spice.ERROR.search(text)
        if found:
            self.close()
            raise spice.SimulationError(f"ngspice failed in {self.folder}: {found.group(0).strip()}; "
                                        f"see {self.folder / (self.name + '.log')}")
        return text

    def pause_at(self, when):
        """Replace the pause condition, leaving the save list alone."""
        for number in re.findall(r"(?m)^\s*(\d+)\s+stop\b", self.command("status")):
            self.command(f"delete {number}")
        self.command(f"stop when time > {when:.6g}")

    def write(self, name, vectors):
        """The vectors so far as columns; ngspice writes them to a file in the run folder."""
        self.command(f"wrdata {name} {' '.join(vectors)}")
        return read_columns(self.folder / name)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
        self.held.close()


def clock_phases(pad_edges, edges):
    """Each clock edge after the first pad crossing, with its delay after the latest pad crossing in UI."""
    pad_edges = np.asarray(pad_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if pad_edges.size < 2:
        raise LaneError("the clock pads have fewer than two crossings")
    edges = edges[edges > pad_edges[0]]
    latest = pad_edges[np.searchsorted(pad_edges, edges, side="right") - 1]
    return edges, (edges - latest) / UI


def unwrapped(phases):
    """Phases in UI with whole forwarded clock periods taken out between neighbours."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0:
        return phases
    steps = np.diff(phases)
    steps = steps - 4 * np.round(steps / 4)
    return phases[0] + np.concatenate([[0.0], np.cumsum(steps)])


def checked_clocks(clocks):
    if len(clocks) == 0:
        raise LaneError("no sampler clock edges were given")
    return clocks


def lock_instant(pad_edges, clocks, tolerance=LOCK_TOLERANCE_UI, periods=LOCK_PERIODS):
    """First clock edge by which every clock's phase has stayed within tolerance for the last
    periods periods, or None while that has not happened."""
    steady = []
    for edges in checked_clocks(clocks):
        times, phases = clock_phases(pad_edges, edges)
        path = unwrapped(phases)
        flags = np.zeros(times.size, dtype=bool)
        for index in range(periods, times.size):
            window = path[index - periods:index + 1]
            flags[index] = window.max() - window.min() <= tolerance
        steady.append((times, flags))
    candidates = np.unique(np.concatenate([times for times, _ in steady]))
    for instant in candidates:
        settled = True
        for times, flags in steady:
            latest = np.searchsorted(times, instant, side="right") - 1
            if latest < 0 or not flags[latest]:
                settled = False
                break
        if settled:
            return float(instant)
    return None


def phase_drift(pad_edges, clocks, start, stop):
    """Largest movement of any clock's phase between start and stop, in UI."""
    drift = 0.0
    for edges in checked_clocks(clocks):
        times, phases = clock_phases(pad_edges, edges)
        inside = (times >= start) & (times <= stop)
        if inside.sum() < 2:
            raise LaneError("fewer than two clock edges over the compared bits")
        path = unwrapped(phases[inside])
        drift = max(drift, float(path.max() - path.min()))
    return drift


def pad_crossings(t, difference, margin=PAD_MARGIN, span=PAD_SPAN):
    """Rising zero crossings of the clock pads' difference that swing from below -margin to above
    +margin within span either side, so that the idle pads before the clock starts give none."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(difference, dtype=float)
    edges = measure.crossings(t, difference, 0.0)
    before = np.interp(edges - span, t, difference)
    after = np.interp(edges + span, t, difference)
    return edges[(before < -margin) & (after > margin) & (edges - span >= t[0]) & (edges + span <= t[-1])]


def edges_of(columns, vdd):
    """Rising crossings of the clock pads' difference and of each sampler clock."""
    saved(columns, ["time", *LOCK_VECTORS])
    t = columns["time"]
    pads = pad_crossings(t, columns["v(ckp_rx)"] - columns["v(ckn_rx)"])
    clocks = [measure.crossings(t, columns[f"v({clock})"], vdd / 2) for clock in CLOCKS]
    return pads, clocks


def run_to_lock(transient, vdd, plan, stop_after, tmax, progress=print, label="lane"):
    """Run a paused transient until its clocks show lock, then on to stop_after(lock). Returns the
    lock instant and the periods waited from the first clock pad crossing."""
    check = FIRST_CHECK
    transient.pause_at(check)
    transient.command(f"tran 10p {tmax:.6g} 0 {MAX_STEP:g} uic")
    while True:
        columns = transient.write("lock.txt", LOCK_VECTORS)
        pads, clocks = edges_of(columns, vdd)
        lock = lock_instant(pads, clocks) if pads.size >= 2 else None
        if lock is not None:
            break
        waited = (check - pads[0]) / PERIOD if pads.size else 0.0
        if waited >= plan.limit_periods or check >= plan.latest_lock():
            raise LaneError(f"{label}: the sampler clocks showed no lock within {plan.limit_periods} periods "
                            f"({waited:.0f} periods after the first clock pad crossing)")
        progress(f"{label}: no lock yet at {check * 1e9:.0f} ns")
        check += CHECK_PERIODS * PERIOD
        transient.pause_at(check)
        transient.command("resume")
    periods = int(np.count_nonzero((pads > pads[0]) & (pads <= lock)))
    if periods > plan.limit_periods:
        raise LaneError(f"{label}: lock came after {periods} periods, beyond the limit of {plan.limit_periods}")
    progress(f"{label}: sampler clocks locked at {lock * 1e9:.1f} ns, {periods} periods after the first "
             f"clock pad crossing")
    stop = stop_after(lock)
    if stop > tmax:
        raise LaneError(f"{label}: the run would need {stop * 1e9:.0f} ns, past its {tmax * 1e9:.0f} ns")
    if stop > check:
        transient.pause_at(stop)
        transient.command("resume")
    return lock, periods


def saved(columns, names, run="the lane run"):
    missing = [name for name in names if name not in columns]
    if missing:
        raise LaneError(f"{run} saved no {', '.join(missing)}")


def read_columns(path):
    path = Path(path)
    if not path.exists():
        raise LaneError(f"the lane run wrote no waveforms at {path}")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise LaneError(f"waveform file {path} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 100:
        raise LaneError(f"waveform file {path} is garbled: {data.shape} against {len(names)} names")
    columns = list(data.T)
    if names[0] == "time":
        columns = distinct_times(columns, path)
    return dict(zip(names, columns))


def distinct_times(columns, path="the waveforms"):
    """Columns with each run of equal printed times cut to its last sample.

    Steps shorter than the printed digits, as next to a breakpoint, print the same time more than once.
    A time that falls is a garbled file."""
    time = columns[0]
    step = np.diff(time)
    if np.any(step < 0) or not np.all(np.isfinite(time)):
        raise LaneError(f"waveform file {path} is garbled: its time falls or is not finite")
    keep = np.append(step > 0, True)
    return [column[keep] for column in columns]


def transmitter_clock(corner, folder):
    """Rising edges of the data transmitter's ck200 after reset, from ser8to4 alone at this corner."""
    text = "\n".join([
        f"ser8to4 half-word clock at {corner}",
        spice.header(corner),
        ".include cells.spice",
        "vdd vdd 0 {vdd}",
        *phase_sources(),
        f"vsrc_rstb src_rstb 0 pwl(0 0 {TX_RESET_RELEASE:.6g} 0 {TX_RESET_RELEASE + DATA_EDGE:.6g} {{vdd}})",
        "rsrc_rstb src_rstb rstb_tx 100",
        "xser 0 0 0 0 0 0 0 0 ph0 ph90 ph270 rstb_tx q0 q1 q2 q3 ck200 vdd 0 ser8to4",
        "xck200load ck200 0 cparasitic c=10f",
        ".option klu",
        ".control",
        "tran 5p 30n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ck200.txt v(ck200)",
        ".endc",
        ".end",
    ]) + "\n"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(spice.netlist(["ser8to4"]))
    spice.run(text, folder, "ck200")
    columns = read_columns(folder / "ck200.txt")
    level = float(columns["v(ck200)"].max() / 2)
    edges = measure.crossings(columns["time"], columns["v(ck200)"], level)
    edges = edges[edges > TX_RESET_RELEASE]
    if len(edges) < 2:
        raise LaneError("ser8to4's ck200 did not start after reset")
    period = float(np.diff(edges).mean())
    if abs(period - 2 * PERIOD) > 5e-12:
        raise LaneError(f"ser8to4's ck200 period is {period * 1e9:.3f} ns, not 5 ns")
    return float(edges[0])


def readout_edges(columns, start, level):
    """Rising edges of des4to8's ck200 after start, each with its half-word settled."""
    saved(columns, ["time", "v(rxck200)"])
    t = columns["time"]
    edges = measure.crossings(t, columns["v(rxck200)"], level)
    edges = edges[(edges > start) & (edges < t[-1] - 1e-10)]
    if len(edges) < 2:
        raise LaneError("the receiver's ck200 never ran after its reset")
    return edges


def received_bits(columns, start, level):
    """Half-words of des4to8, read at each rising edge of its ck200 after start, d0 first."""
    saved(columns, [f"v(rxd{pin})" for pin in range(8)])
    t = columns["time"]
    edges = readout_edges(columns, start, level)
    words = []
    for edge in edges:
        words.append([int(np.interp(edge, t, columns[f"v(rxd{pin})"]) > level) for pin in range(8)])
    return np.array(words, dtype=np.uint8).reshape(-1)


def match_latency(sent, received, offsets, margin=MATCH_MARGIN):
    """Offset into the sent bits at which the received bits match with no error, among the candidate
    offsets, and the error count at the next best offset, which must reach margin of the received bits."""
    sent = np.asarray(sent)
    received = np.asarray(received)
    offsets = np.asarray(offsets, dtype=int)
    for name, stream in (("sent", sent), ("received", received)):
        if stream.ndim != 1 or not np.all((stream == 0) | (stream == 1)):
            raise LaneError(f"the {name} bits are not a list of 0 and 1")
    if received.size < PRBS7_PERIOD:
        raise LaneError(f"only {received.size} bits received, fewer than one PRBS7 period")
    if offsets.ndim != 1 or offsets.size < 2:
        raise LaneError(f"{offsets.size} candidate offsets leave no runner-up")
    if offsets.min() < 0 or offsets.max() > sent.size - received.size:
        raise LaneError(f"offsets {offsets.min()} to {offsets.max()} run past the {sent.size} sent bits")

    # score every candidate
    windows = np.lib.stride_tricks.sliding_window_view(sent, received.size)[offsets]
    errors = np.count_nonzero(windows != received, axis=1)
    order = np.argsort(errors, kind="stable")
    best, second = order[0], order[1]
    if errors[best]:
        raise LaneError(f"{errors[best]} of {received.size} bits wrong at the best offset, {offsets[best]}")
    if errors[second] < margin * received.size:
        raise LaneError(f"the match at offset {offsets[best]} is not unique: offset {offsets[second]} has only "
                        f"{errors[second]} of {received.size} bits wrong, against at least "
                        f"{margin * received.size:.0f}")
    return int(offsets[best]), int(errors[best]), int(errors[second])


def latency_offsets(launched, sent, received):
    """Candidate offsets for bits read out after launched bit periods of sending, at latencies above zero and
    up to one PRBS7 period, since PRBS7 repeats after that and a longer span would match twice."""
    if not np.isfinite(launched):
        raise LaneError(f"the first read-out lies {launched!r} bit periods after the first bit, so the latency "
                        f"has no candidates")
    last = min(int(np.ceil(launched)) - 1, sent - received)
    first = max(0, int(np.ceil(launched - PRBS7_PERIOD)))
    return np.arange(first, last + 1)


def source_power(t, voltage, current, start, stop):
    """Average power a source delivers, positive while it sources. ngspice's current through a source
    flows from its + node into it, so a sourcing supply shows a negative current."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape:
        raise LaneError(f"source voltage and current differ in length: {voltage.shape} and {current.shape}")
    return -measure.average(t, voltage * current, start, stop)


def energy_groups(columns, start, stop, vdd):
    """Energy per bit of each group and of the lane's share, over start to stop."""
    saved(columns, ["time", *(f"i(v{group})" for group in SUPPLIES), *PHASE_VECTORS])
    t = columns["time"]

    # supplies at their own level
    power = {}
    for name in SUPPLIES:
        power[name] = source_power(t, np.full_like(t, vdd), columns[f"i(v{name})"], start, stop)
    power["clock"] /= LANES

    # The transmit phase sources also clock the clock lane's two transmitters, so the whole of their
    # power is counted here, which overstates the lane's share by what those pins draw.
    power["phases"] = sum(source_power(t, columns[f"v(src_{name})"], columns[f"i(vsrc_{name})"], start, stop)
                          for name in PHASES)

    figures = {f"energy_{name}_pj_per_bit": measure.energy_per_bit(value, BIT_RATE) for name, value in power.items()}
    figures["energy_pj_per_bit"] = measure.energy_per_bit(sum(power.values()), BIT_RATE)
    return figures


def analyse(columns, bits, ck200_first, lock, vdd, clock_to_aperture):
    """Bit errors, eye at the sampler input, sampling error and supply energy of one lane run after lock."""
    saved(columns, ["time", "v(tout)", "v(din)", "v(vref)"])
    t = columns["time"]
    stop = t[-1]
    figures = {}

    # find the bits at the mux output, then at the sampler input
    first_bit = ck200_first + 2 * PERIOD
    tx_start = measure.locate(t, columns["v(tout)"], bits[:64], UI, first_bit - 2 * PERIOD, first_bit + 6 * PERIOD)
    rx_start = measure.locate(t, columns["v(din)"], bits[:64], UI, tx_start, tx_start + 2e-9)

    # compare the bits at every latency up to one PRBS7 period
    received = received_bits(columns, lock, vdd / 2)
    launched = (readout_edges(columns, lock, vdd / 2)[0] - tx_start) / UI
    offsets = latency_offsets(launched, len(bits), received.size)
    offset, errors, runner_up = match_latency(bits, received, offsets)
    figures["bit_errors"] = errors
    figures["bits_compared"] = received.size
    figures["latency_bits"] = launched - offset
    figures["runner_up_errors"] = runner_up

    # measure the eye after lock
    first, last = measure.bit_range(rx_start, lock, stop - 2 * UI, UI)
    if last - first < 127:
        raise LaneError(f"only {last - first} bits at the sampler input after lock")
    threshold = measure.average(t, columns["v(vref)"], lock, stop)
    opening = measure.eye(t, columns["v(din)"], bits[first:last], UI, rx_start + first * UI, threshold)
    figures["eye_height_mv"] = opening["height"] * 1e3
    figures["eye_width_ui"] = opening["width"] / UI
    figures["eye_bits"] = last - first
    figures["vref_mv"] = threshold * 1e3
    figures["victim_first_bit_ns"] = tx_start * 1e9
    figures["aggressor_first_bit_ns"] = first_bit * 1e9
    centre = rx_start + opening["centre"]

    # place each sampler's decisions against the eye centre
    pads, clocks = edges_of(columns, vdd)
    errors_ui = []
    for index, edges in enumerate(clocks):
        edges = edges[edges > lock]
        if len(edges) < 8:
            raise LaneError(f"{CLOCKS[index]} stopped after lock")
        phases = [measure.phase_error(edge + clock_to_aperture, centre, UI) for edge in edges]
        figures[f"sampling_error_ui_s{index}"] = float(np.mean(phases))
        errors_ui.append(float(np.mean(phases)))
    figures["sampling_error_ui"] = abs(measure.worst_magnitude(errors_ui))
    figures["phase_drift_ui"] = phase_drift(pads, clocks, lock, stop)

    figures.update(energy_groups(columns, lock, stop, vdd))
    return figures, opening, rx_start


def run(corner, folder, codes, injection_load, clock_to_aperture, plan=None, progress=print):
    """The lane from reset: wait until its own sampler clocks lock, then compare plan.halfwords half-words."""
    plan = plan or Plan()
    folder = Path(folder)
    started = time.time()
    progress(f"lane {corner}: finding the transmitter's ck200")
    ck200_first = transmitter_clock(corner, folder / "ck200")
    longest = plan.longest()
    count = int(np.ceil((longest - ck200_first) / (2 * PERIOD))) + 2
    edges = ck200_first + np.arange(count) * 2 * PERIOD
    bits = prbs7(8 * count)
    text = deck(corner, codes, bits, edges, injection_load)
    (folder / "cells.spice").write_text(spice.netlist())
    vdd = float(spice.corner(corner)["vdd"])
    progress(f"lane {corner}: band {codes.band}, detune {codes.detune}, rot {codes.rot} ({codes.source}), "
             f"lock awaited for up to {plan.limit_periods} periods, then {8 * plan.halfwords} bits")
    transient = Transient(text, folder, "lane")
    try:
        transient.command(f"save {' '.join(SAVED)}")
        transient.command("option numdgt=7")
        transient.command("set wr_singlescale")
        transient.command("set wr_vecnames")
        lock, periods = run_to_lock(transient, vdd, plan, plan.stop, longest, progress, f"lane {corner}")
        progress(f"lane {corner}: writing the waveforms")
        columns = transient.write("lane.txt", SAVED)
    finally:
        transient.close()
    figures, opening, rx_start = analyse(columns, bits, ck200_first, lock, vdd, clock_to_aperture)
    progress(f"lane {corner}: {figures['bit_errors']} errors in {figures['bits_compared']} bits at a latency of "
             f"{figures['latency_bits']:.2f} bits, the next best latency {figures['runner_up_errors']} wrong")
    groups = ", ".join(f"{name} {figures[f'energy_{name}_pj_per_bit']:.2f}" for name in (*SUPPLIES, "phases"))
    progress(f"lane {corner}: {figures['energy_pj_per_bit']:.2f} pJ/bit ({groups})")
    figures["lock_wait_periods"] = periods
    figures["lock_ns"] = lock * 1e9
    figures["lane_ns"] = columns["time"][-1] * 1e9
    figures["lane_wall_s"] = time.time() - started
    np.savez_compressed(folder / "eye.npz", time=columns["time"], din=columns["v(din)"], start=rx_start,
                        bits=bits, lock=lock, vref=figures["vref_mv"] / 1e3)
    return figures
