# Block parameters for the link model
import importlib
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import clock_path, lane, ring, spice
from benches import clock_measure
from model import card, pulse
from model import eye as eye_model

BENCHES = spice.ROOT / "benches"
UI = pulse.UI

# The sst_driver deck loads its pad with 30 ohm of line resistance and the 50 ohm termination.
DRIVER_BENCH_LOAD_OHM = 80.0

# The lane deck's aggressors are bench sources through 50 ohm with 60 ps linear edges.
AGGRESSOR_OHM = 50.0
AGGRESSOR_RAMP_S = 60e-12
AGGRESSOR_OFFSETS = (997, 2 * 997)


# Take the model's offset spread from two mismatch seeds, eight samplers, because the spread only sets the
# other lanes' offsets. Each seed runs the sampler_offset deck only up to the end of its untrimmed search
# (under half the cost of the whole deck), which gives the same untrimmed offsets.
OFFSET_SEEDS = 2


class BlockError(RuntimeError):
    pass


def progress(message):
    print(message, flush=True)


def figures_of(text, needed, bench):
    """The named figures of one bench run, refused when any is missing or not finite."""
    return spice.figures(text, needed, BlockError, f"the {bench} bench")


def deck_figures(deck, cell, needed, corner, folder):
    text = spice.run_deck(BENCHES / deck, corner, folder, cells=[cell])
    return figures_of(text, needed, Path(deck).stem)


# --- block benches

def driver(corner, folder):
    progress(f"blocks {corner}: sst_driver bench")
    return deck_figures("sst_driver.sp", "sst_driver",
                        ["pad_high_v", "r_pullup_ohm", "r_pulldown_ohm", "edge_rise_ui", "edge_fall_ui", "delay_ps"],
                        corner, folder)


def pad(corner, folder):
    progress(f"blocks {corner}: pad_esd bench")
    return deck_figures("pad_esd.sp", "pad_esd", ["pad_cap_ff"], corner, folder)


def sampler(corner, folder):
    progress(f"blocks {corner}: sampler bench")
    return deck_figures("sampler.sp", "sampler",
                        ["clk_to_aperture_ps", "aperture_ps", "trim_lsb_mv", "trim_up_mv", "trim_down_mv",
                         "offset_code0_mv", "din_cap_eval_ff"], corner, folder)


VREF_DECK = """vref_div level
vdd vdd 0 {vdd}
xdut vref vdd 0 vref_div
.control
op
let level = v(vref)
let ratio = v(vref)/v(vdd)
echo "vref_v = $&level"
echo "vref_ratio = $&ratio"
.endc
.end
"""


def vref(corner, folder):
    progress(f"blocks {corner}: vref_div operating point")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(spice.netlist(["vref_div"]))
    text = spice.run(spice.compose(VREF_DECK, corner), folder, "vref_div")
    return figures_of(text, ["vref_v", "vref_ratio"], "vref_div")


def sampler_offsets(corner, folder, jobs, seeds=OFFSET_SEEDS):
    """Untrimmed offsets of every sampler of the mismatch bench's first seeds."""
    try:
        module = importlib.import_module("benches.sampler_offset")
    except ModuleNotFoundError as error:
        if error.name != "benches.sampler_offset":
            raise
        raise BlockError("the sampler_offset mismatch bench is missing, so there is no offset sigma") from None
    try:
        found = module.offsets(corner, list(range(1, seeds + 1)), folder, jobs)
    except module.OffsetError as error:
        raise BlockError(f"the mismatch bench failed: {error}") from None
    return checked_offsets(found)


def checked_offsets(found):
    """The untrimmed offsets behind the model's sigma, refused when there are too few to give one."""
    if found is None:
        raise BlockError("the mismatch bench did not run, so there is no offset sigma")
    found = [float(value) for value in found]
    if len(found) < 2:
        raise BlockError(f"an offset sigma needs at least two offsets, the mismatch bench gave {len(found)}")
    if not all(np.isfinite(found)):
        raise BlockError(f"the mismatch bench gave an offset that is not a number: {found}")
    return found


# --- clock side

def clock_side(corner, folder, jobs, aperture=None, pool=None, cut=True, label="model"):
    """The lane bench's clock measurement: chosen band, its free-running codes and lock range, and every
    sampler's decision instant at the usable codes."""
    def report(message):
        progress(f"{label} {message}")

    if pool is not None:
        return clock_measure.clock_measurement(corner, folder, jobs, pool, report, aperture, cut)
    with ThreadPoolExecutor(max_workers=jobs) as own:
        return clock_measure.clock_measurement(corner, folder, jobs, own, report, aperture, cut)


def clock_card(found):
    """The ring and d_ck part of the card from a clock measurement of clock_measure.clock_measurement."""
    band, edges = found["band"], found["edges"]

    # Shift the chosen band's curve to each other band's measured mid-code frequency, because the bands are
    # counted at mid-code alone and the band scan reads no other code of them.
    codes = list(range(ring.CODES))
    curve = np.asarray(found["f_free"], dtype=float)
    mid = float(np.interp(ring.MID_CODE, codes, curve))
    free = {other: (codes, [float(f) for f in curve + (f_mid - mid)]) for other, f_mid in found["f_bands"].items()}
    free[band] = (codes, [float(f) for f in curve])
    aperture = found["aperture_ps"] * 1e-12
    delays = {key: [value * 1e-12 - aperture for value in values] for key, values in found["instants"].items()}

    # The small deck's edges set the lock range and its centre on the ring bench's curve. The curves stay where
    # the ring bench measured them, because the band scan must choose the band that was measured.
    return dict(band=band, free_running=free, lock_hz=(edges["f_high"] - edges["f_low"]) / 2,
                lock_centre_hz=(edges["f_high"] + edges["f_low"]) / 2,
                lock_edges=(edges["low_code"], edges["high_code"]), codes=sorted({code for _, code in delays}),
                delays=delays)


# --- everything at one corner

@dataclass
class Blocks:
    corner: str
    vdd: float
    driver: dict
    pad: dict
    sampler: dict
    vref: dict
    offsets: list = None
    clock: dict = None
    clock_error: str = None
    clock_found: dict = None
    seconds: dict = field(default_factory=dict)

    def link(self):
        pad_cap = self.pad["pad_cap_ff"] * 1e-15
        edge = (self.driver["edge_rise_ui"] + self.driver["edge_fall_ui"]) / 2 * UI
        source = pulse.driver_from_bench(self.driver["pad_high_v"], DRIVER_BENCH_LOAD_OHM,
                                         self.driver["r_pullup_ohm"], self.driver["r_pulldown_ohm"], edge, pad_cap)
        aggressor = pulse.Source(high_v=self.vdd, resistance_ohm=AGGRESSOR_OHM, ramp_s=AGGRESSOR_RAMP_S)
        return pulse.Link(driver=source, aggressor=aggressor, pad_cap_f=pad_cap)


class Figure:
    """One figure of a bench run still under way, read when it is needed. names lead from the run's result
    to the figure, through attributes or keys."""

    def __init__(self, run, *names):
        self.run = run
        self.names = names

    def result(self):
        value = self.run.result()
        for name in self.names:
            value = value[name] if isinstance(value, dict) else getattr(value, name)
        return value


def timed(name, seconds, function, *args):
    started = time.time()
    result = function(*args)
    seconds[name] = time.time() - started
    return result


def submit_benches(pool, corner, folder, seconds):
    """Start the four block benches on pool, each timed into seconds."""
    folder = Path(folder)
    return {
        "driver": pool.submit(timed, "driver", seconds, driver, corner, folder / "sst_driver"),
        "sampler": pool.submit(timed, "sampler", seconds, sampler, corner, folder / "sampler"),
        "pad": pool.submit(timed, "pad", seconds, pad, corner, folder / "pad_esd"),
        "vref": pool.submit(timed, "vref", seconds, vref, corner, folder / "vref_div"),
    }


def collect(corner, runs, seconds, offsets=None, clock_found=None, clock_error=None):
    found = {name: run.result() for name, run in runs.items()}
    clock = clock_card(clock_found) if clock_found is not None else None
    return Blocks(corner=corner, vdd=float(spice.corner(corner)["vdd"]), offsets=offsets, clock=clock,
                  clock_error=clock_error, clock_found=clock_found, seconds=seconds, **found)


def measure(corner, folder, jobs, clock=True, offset_seeds=OFFSET_SEEDS, cut=True, label="model"):
    """Every block parameter of the model at one corner, from benches run now in parallel ngspice processes.
    The block benches and the clock side share one pool of jobs runs. The clock side's own measurement is
    kept as clock_found, and a clock side that fails leaves its reason in clock_error."""
    folder = Path(folder)
    seconds = {}
    clock_found, clock_error = None, None
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = submit_benches(pool, corner, folder, seconds)

        # take clk_to_aperture_ps from this sampler run, so that the clock side does not run the bench again
        if clock:
            aperture = Figure(runs["sampler"], "clk_to_aperture_ps")

            # keep the eye's blocks when the ring cannot be placed, so the eye figures still print
            try:
                clock_found = timed("clock", seconds, clock_side, corner, folder / "clock", jobs, aperture, pool,
                                    cut, label)
            except (ring.MeasurementError, clock_path.ClockPathError, lane.LaneError) as error:
                clock_error = str(error)
        for run in runs.values():
            run.result()
    if offset_seeds:
        offsets = timed("mismatch", seconds, sampler_offsets, corner, folder / "sampler_offset", jobs, offset_seeds)
    else:
        offsets = None
    return collect(corner, runs, seconds, offsets, clock_found, clock_error)


# --- the model at one corner

NOISE_V = 5e-3
JITTER_S = 8e-12
SEED = 1


def receiver(blocks, noise=True, offset_v=0.0):
    aperture = blocks.sampler["aperture_ps"] * 1e-12
    if not noise:
        return eye_model.Receiver(threshold_v=blocks.vref["vref_v"], aperture_s=aperture, offset_v=offset_v)
    return eye_model.Receiver(threshold_v=blocks.vref["vref_v"], offset_v=offset_v, noise_v=NOISE_V,
                              jitter_s=JITTER_S, aperture_s=aperture)


def prbs7_eye(blocks, aggressor_delay_s=0.0, responses=None):
    """The model's eye at the sampler input as the lane bench measures the transistor one: PRBS7 with both
    aggressors at their own offsets, vref_div's level, no noise, no jitter and no aperture.

    aggressor_delay_s is the aggressors' source edges less the victim driver's. Returns the height in mV,
    the width in UI, and the eye centre after the clock pad crossing, modulo one UI, in ps."""
    link = blocks.link()
    _, victim, crosstalk = responses or pulse.responses(link)
    bits, aggressors = eye_model.prbs7_patterns(AGGRESSOR_OFFSETS)
    found = eye_model.pattern_eye(victim, crosstalk, bits, aggressors, blocks.vref["vref_v"], aggressor_delay_s)
    step = UI / pulse.SAMPLES_PER_UI
    centre = (found["centre_index"] * step - pulse.clock_crossing(link)) % UI
    return dict(height_mv=found["height_v"] * 1e3, width_ui=found["width_ui"], centre_ps=centre * 1e12)


def tap_spread(delays):
    """Largest spread of the four samplers' decision instants about their ideal 1 UI spacing, over every
    code and rot, in s."""
    if not delays:
        raise BlockError("the clock measurement gave no code, so there is no tap spread")
    worst = 0.0
    for clocks in delays.values():
        errors = np.array([clocks[index] - clocks[0] - index * UI for index in range(len(clocks))])
        errors = (errors + UI / 2) % UI - UI / 2
        worst = max(worst, float(errors.max() - errors.min()))
    return worst


def tap_rows(delays, codes, clock_to_aperture):
    """d_ck of all eight taps at each code: rot 0 gives taps 0, 2, 4, 6 and rot 1 taps 1, 3, 5, 7.

    The clock path reports each delay modulo the 4 UI clock period, so every tap is placed within 2 UI of
    tap 0 plus its nominal k x 0.5 UI, which keeps each row rising."""
    period = 4 * UI
    rows = []
    for code in codes:
        raw = [0.0] * 8
        for rot in (0, 1):
            for index, delay in enumerate(delays[(rot, code)]):
                raw[2 * index + rot] = delay + clock_to_aperture
        row = []
        for tap, delay in enumerate(raw):
            nominal = raw[0] + tap * UI / 2
            row.append((nominal + (delay - nominal + period / 2) % period - period / 2) * 1e12)
        rows.append(row)
    return rows


def evaluate(blocks, progress=progress):
    """Pulse responses, the three eyes, the bathtub and the margin at 1e-12 of one corner's blocks."""
    link = blocks.link()
    progress(f"model {blocks.corner}: pulse responses (driver {link.driver.resistance_ohm:.1f} ohm, "
             f"{link.driver.ramp_s * 1e12:.1f} ps ramp, pads {link.pad_cap_f * 1e15:.0f} fF)")
    found = pulse.responses(link)
    _, victim, crosstalk = found
    crossing = pulse.clock_crossing(link)
    step = UI / pulse.SAMPLES_PER_UI
    figures = dict(driver_ohm=link.driver.resistance_ohm, driver_high_v=link.driver.high_v,
                   driver_ramp_ps=link.driver.ramp_s * 1e12, pad_cap_ff=link.pad_cap_f * 1e15,
                   vref_mv=blocks.vref["vref_v"] * 1e3, pulse_peak_mv=victim.max() * 1e3,
                   crosstalk_peak_mv=max(np.abs(wave).max() for wave in crosstalk) * 1e3,
                   clock_crossing_ps=crossing * 1e12)

    progress(f"model {blocks.corner}: peak-distortion eye")
    peak = eye_model.peak_distortion(victim, crosstalk, eye_model.Receiver(blocks.vref["vref_v"]))
    figures.update(pd_height_mv=peak["height_v"] * 1e3, pd_width_ui=peak["width_ui"])

    progress(f"model {blocks.corner}: PRBS7 eye with both aggressors, no noise and no jitter")
    pattern = prbs7_eye(blocks, responses=found)
    figures.update(prbs7_height_mv=pattern["height_mv"], prbs7_width_ui=pattern["width_ui"],
                   prbs7_centre_ps=pattern["centre_ps"])

    # the margin takes the worse sign of the offset left after trim, half an LSB
    progress(f"model {blocks.corner}: statistical eye, {NOISE_V * 1e3:g} mV rms noise, {JITTER_S * 1e12:g} ps rms "
             f"jitter, {blocks.sampler['aperture_ps']:.0f} ps aperture")
    centred = eye_model.statistical(victim, crosstalk, receiver(blocks))
    residual = blocks.sampler["trim_lsb_mv"] / 2 * 1e-3
    trimmed = [eye_model.statistical(victim, crosstalk, receiver(blocks, offset_v=sign * residual)) for sign in (1, -1)]
    worst = min(trimmed, key=lambda entry: entry["width_ui"])
    centre = (centred["centre_index"] * step - crossing) % UI
    figures.update(stat_height_mv=centred["height_v"] * 1e3, stat_width_ui=centred["width_ui"],
                   centre_ps=centre * 1e12, horizontal_margin_ui=worst["width_ui"],
                   margin_offset_mv=residual * 1e3, noise_mv=NOISE_V * 1e3, jitter_ps=JITTER_S * 1e12)
    bathtub = dict(phase_ui=centred["phase_ui"], rates=centred["rates"], trimmed=worst["rates"])
    return figures, bathtub


def lane_card(blocks, figures):
    """The lane card of one corner for the 16-lane bit model."""
    clock = blocks.clock
    if clock is None:
        raise BlockError(f"the lane card needs the ring and clock-path runs: {blocks.clock_error or 'not run'}")
    clock_to_aperture = blocks.sampler["clk_to_aperture_ps"] * 1e-12
    spread = tap_spread(clock["delays"])
    sigma = float(np.std(checked_offsets(blocks.offsets)))
    lane0 = [blocks.sampler["offset_code0_mv"]] * card.SAMPLERS
    return {
        "corner": blocks.corner,
        "ui_ps": UI * 1e12,
        "f_inj_mhz": ring.F_INJ / 1e6,
        "seed": SEED,
        "lanes": card.LANES,
        "skew_limit_ui": card.SKEW_LIMIT_UI,
        "ring": {
            "free_running": {str(band): {"codes": list(codes), "f_mhz": [f / 1e6 for f in curve]}
                             for band, (codes, curve) in clock["free_running"].items()},
            "lock_mhz": {str(clock["band"]): clock["lock_hz"] / 1e6},
            "lock_centre_mhz": clock["lock_centre_hz"] / 1e6,
            "curve_band": clock["band"],
            "curve_codes": clock["codes"],
            "d_ck_ps": tap_rows(clock["delays"], clock["codes"], clock_to_aperture),
        },
        "data": {
            "centre_ps": figures["centre_ps"],
            "window_ui": figures["stat_width_ui"],
            "height_mv": figures["stat_height_mv"],
            "noise_mv": NOISE_V * 1e3,
            "jitter_ps": JITTER_S * 1e12,
        },
        "sampler": {
            "offset_sigma_mv": sigma,
            "lane0_offsets_mv": lane0,
            "trim_lsb_mv": blocks.sampler["trim_lsb_mv"],
            "trim_up_mv": blocks.sampler["trim_up_mv"],
            "trim_down_mv": blocks.sampler["trim_down_mv"],
        },
    }, spread


# --- comparison with the transistor lane

def aggressor_delay(blocks, victim_first_bit, aggressor_first_bit):
    """The aggressors' source ramps less the victim driver's, for prbs7_eye.

    victim_first_bit is where the lane finds the first bit at the mux output and aggressor_first_bit where
    the aggressor sources start their first ramp. The driver's own ramp starts its input-to-pad delay,
    less half the ramp, after the mux output crosses."""
    ramp = blocks.link().driver.ramp_s
    return aggressor_first_bit - (victim_first_bit + blocks.driver["delay_ps"] * 1e-12 - ramp / 2)


def error_pct(model, transistor, name):
    """Magnitude of the model's disagreement with the transistors, in % of the transistor figure."""
    for value in (model, transistor):
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise BlockError(f"{name} needs finite model and transistor figures, not {value!r}")
    if transistor <= 0:
        raise BlockError(f"the transistor {name} must be positive to compare with, not {transistor!r}")
    return abs(model - transistor) / transistor * 100


def comparison(blocks, transistor, aggressor_delay_s=0.0):
    """Model rows against the transistor lane's eye_height_mv and eye_width_ui."""
    missing = [name for name in ("eye_height_mv", "eye_width_ui") if name not in transistor]
    if missing:
        raise BlockError(f"the transistor lane printed no {', '.join(missing)}")
    model = prbs7_eye(blocks, aggressor_delay_s)
    return dict(model_height_mv=model["height_mv"], model_width_ui=model["width_ui"],
                model_centre_ps=model["centre_ps"],
                model_height_error_pct=error_pct(model["height_mv"], transistor["eye_height_mv"], "eye height"),
                model_width_error_pct=error_pct(model["width_ui"], transistor["eye_width_ui"], "eye width"))
