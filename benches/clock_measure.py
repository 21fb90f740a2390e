# Clock side of the lane card
from pathlib import Path

import numpy as np

from benches import clock_path, lane, ring, spice
from model import adler

# Count the free-running curve at the ring bench's own codes and interpolate between them
FREE_CODES = ring.FREE_CODES
CURVE_STRIDE = 2
# Find the lock edges on the small deck every fourth code, and fit the locked phase at three of those codes.
# A corner whose other usable codes miss the fit sweeps every second code instead.
EDGE_STRIDE = 4
FIT_X = (-0.6, 0.0, 0.6)
# The ring sweeps are split into a fixed number of runs, so the job count never reaches the card.
RING_PARTS = 2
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


RING_PERIOD_PS = ring.PERIOD_UI * ring.UI * 1e12
CENTRE_STEPS = 400


def small_deck_phase(curve, codes):
    """Mean locked phase of the eight taps at each code, in ps, with whole ring periods removed along the codes."""
    taps = np.array([curve[code] for code in codes], dtype=float)
    turns = np.unwrap(taps * 2 * np.pi / RING_PERIOD_PS, axis=0) * RING_PERIOD_PS / (2 * np.pi)
    return np.mean(turns - turns[0], axis=1)


def small_deck_centre(curve, codes, f_free, visible, edge):
    """Frequency on the free-running curve of the small deck's own lock centre, when only one lock edge is
    seen. The locked phase follows asin(x), so the centre is the one whose x fits the phase best, with x = +1
    or -1 at the visible edge and every locked code inside the range."""
    if len(codes) < 4:
        raise ring.MeasurementError(f"only {len(codes)} locked codes on the small deck to place a hidden edge")
    frequencies = np.interp(codes, np.arange(ring.CODES), f_free)
    phase = small_deck_phase(curve, codes)
    f_edge = float(np.interp(edge, np.arange(ring.CODES), f_free))
    f_far = frequencies[0] if visible == "high" else frequencies[-1]
    span = abs(f_edge - f_far)

    # from the hidden edge just beyond the last code out to a lock range four times the codes' span
    nearest = (f_edge + f_far) / 2
    farthest = f_edge - 4 * span if visible == "high" else f_edge + 4 * span
    best, best_residual = None, np.inf
    for f_centre in np.linspace(nearest, farthest, CENTRE_STEPS):
        half = abs(f_edge - f_centre)
        x = np.clip((f_centre - frequencies) / half, -1.0, 1.0)
        design = np.column_stack([np.ones_like(x), np.arcsin(x)])
        coefficients, *_ = np.linalg.lstsq(design, phase, rcond=None)
        residual = float(np.sum((design @ coefficients - phase) ** 2))
        if residual < best_residual:
            best, best_residual = float(f_centre), residual
    return best


def code_of(f_free, frequency):
    """Fractional code of a frequency on the rising free-running curve, carried on linearly past either end."""
    f_free = np.asarray(f_free, dtype=float)
    if frequency < f_free[0]:
        return float((frequency - f_free[0]) / (f_free[1] - f_free[0]))
    if frequency > f_free[-1]:
        return float(f_free.size - 1 + (frequency - f_free[-1]) / (f_free[-1] - f_free[-2]))
    return float(np.interp(frequency, f_free, np.arange(f_free.size)))


def placed_codes(curve, f_free):
    """Lock edges, x and the usable codes of a strided curve under clk_rx's injection. The edges are the
    small deck's own, and a hidden one is mirrored about the small deck's own centre. f_free is the ring
    bench's free-running curve, and only its shape between codes is used."""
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
    found = [code for code in measured if curve[code] is not None]
    if not found:
        raise ring.MeasurementError("no code locks on the small deck")

    # walk out from the middle locked code, over one unlocked code as the ring bench does
    start = found[len(found) // 2]
    low = high = start
    while low > 0 and (locked[low - 1] or (low > 1 and locked[low - 2])):
        low -= 1
    while high < ring.CODES - 1 and (locked[high + 1] or (high < ring.CODES - 2 and locked[high + 2])):
        high += 1
    low_hidden = not any(code < low for code in measured)
    high_hidden = not any(code > high for code in measured)
    if low_hidden and high_hidden:
        raise ring.MeasurementError("both lock edges lie beyond the codes of the small deck")
    f_low, f_high = float(f_free[low]), float(f_free[high])
    low_code, high_code = float(low), float(high)
    inside = [code for code in found if low <= code <= high]
    if low_hidden:
        f_centre = small_deck_centre(curve, inside, f_free, "high", high)
        f_low = 2 * f_centre - f_high
    elif high_hidden:
        f_centre = small_deck_centre(curve, inside, f_free, "low", low)
        f_high = 2 * f_centre - f_low
    else:
        f_centre = (f_low + f_high) / 2
    centre = code_of(f_free, f_centre)
    if low_hidden:
        low_code = 2 * centre - high
    if high_hidden:
        high_code = 2 * centre - low
    edges = dict(low_code=low_code, high_code=high_code, f_low=f_low, f_high=f_high, centre_code=centre,
                 f_centre=f_centre, low_hidden=low_hidden, high_hidden=high_hidden,
                 mirrored=low_hidden or high_hidden, upsets=[code for code in range(low + 1, high) if not locked[code]])
    x = ring.detune(f_free, f_low, f_high)
    usable = [code for code in inside if abs(x[code]) < ring.X_LIMIT]
    return edges, x, usable


def buffer_delays(curve, cut_found):
    """Each sampler clock of the cut less the small deck's tap that drives it, in ps, at every anchor code:
    {code: {rot: [4 ps]}}. It is the part of d_ck that only the cut supplies."""
    found = {}
    for code, entry in cut_found.items():
        if curve.get(code) is None:
            raise clock_path.ClockPathError(f"anchor code {code} did not lock on the small deck")
        found[code] = {rot: [clock_path.wrap_ps(entry["clocks"][rot][index] - curve[code][2 * index + rot])
                             for index in range(4)] for rot in (0, 1)}
    return found


def small_deck_instants(curve, aperture_ps):
    """Decision instants in ps from the small deck's taps alone: each sampler k at tap 2k + rot plus the
    sampler's clock-to-aperture delay, so clk_buf's own delay is left out."""
    return {(rot, code): [taps[2 * index + rot] + aperture_ps for index in range(4)]
            for code, taps in curve.items() if taps is not None for rot in (0, 1)}


def chosen_band(runner, temp):
    """Band nearest f_inj at mid-code, its free-running curve and the code that free-runs at f_inj, chosen
    as the ring bench chooses them but counted in RING_PARTS runs without the stage-delay probe."""
    choice = ring.chosen(runner, temp, FREE_CODES, RING_PARTS, probe_code=None)
    return choice["f_bands"], choice["band"], choice["f_free"], choice["centre"]


def stride_codes(start, stride):
    return list(range(start % stride, ring.CODES, stride))


def fit_codes(usable, x, targets=FIT_X):
    """The usable codes nearest each target x, and the others to check the fit with."""
    picks = sorted({min(usable, key=lambda code: (abs(x[code] - target), code)) for target in targets})
    return picks, [code for code in sorted(usable) if code not in picks]


def fitted_curve(curve, f_free, edges, x, usable, log=progress, label=""):
    """Tap phases at every second code inside abs(x) < 0.8 from the extended Adler fit of three measured
    codes, with the fit and its worst distance from the other measured codes, or None and the reason when
    the fit cannot stand in for the sweep."""
    picks, checks = fit_codes(usable, x)
    if len(picks) < 3 or len(checks) < 2:
        return None, None, f"only {len(usable)} usable codes on the small deck, five needed for the fit"
    u = adler.detune_ratio(f_free)
    try:
        parameters = adler.fit(x[picks], u[picks], [curve[code] for code in picks])
    except adler.AdlerError as error:
        return None, None, f"the fit failed: {error}"
    good, worst = adler.agrees(parameters, x[checks], u[checks], [curve[code] for code in checks])
    log(f"{label}: Adler fit on codes {', '.join(map(str, picks))}: gain {parameters['gain_ps']:.1f} ps, "
        f"asymmetry {parameters['asymmetry_ps']:.1f} ps, codes {', '.join(map(str, checks))} within "
        f"{worst:.4f} UI of it")
    fit = dict(parameters, fit_codes=picks, check_codes=checks, check_ui=worst)
    if not good:
        return None, fit, f"the fit misses a checked code by {worst:.4f} UI, more than {adler.AGREEMENT_UI} UI"
    low, high = int(np.ceil(edges["low_code"])), int(np.floor(edges["high_code"]))
    grid = [code for code in range(low, high + 1) if abs(x[code]) < ring.X_LIMIT
            and (code - usable[0]) % CURVE_STRIDE == 0]
    phases = adler.phases(parameters, x[grid], u[grid]) % adler.PERIOD_PS
    return {code: [float(value) for value in row] for code, row in zip(grid, phases)}, fit, None


def merged(first, second):
    """Two sweeps of interleaved codes as one curve."""
    shared = set(first) & set(second)
    if shared:
        raise clock_path.ClockPathError(f"the two sweeps both ran codes {sorted(shared)}, so they do not interleave")
    return {code: (first[code] if code in first else second[code]) for code in sorted(set(first) | set(second))}


def clock_measurement(corner, folder, jobs, pool, log=progress, aperture=None, cut=True):
    """Band, lock edges, usable codes and every sampler's decision instant at them, from the ring's free-running
    codes, the ring curve under clk_rx's own injection and the lane cut at two anchor codes. aperture is a
    run whose result() is the sampler's clock-to-aperture delay in ps, started here when not given. With cut
    False the lane deck is not cut, and the instants come from the small deck's taps alone."""
    folder = Path(folder)
    temp = float(spice.corner(corner)["temp"])
    aperture_run = aperture or pool.submit(clock_path.clock_to_aperture_ps, corner, folder / "sampler")
    pads_run = pool.submit(clock_path.pad_waveform, corner, folder / "clock_path" / "pads")
    # take the ring bench's deck, load and time step, under the same pad waveform as the small deck
    runner = ring.Runner(corner, temp, folder / "ring", pool, RING_PARTS, waveforms={temp: pads_run})
    f_bands, band, f_free, centre = chosen_band(runner, temp)
    start = ring.MID_CODE + EDGE_STRIDE * int(round((centre - ring.MID_CODE) / EDGE_STRIDE))
    log(f"{corner}: band {band}, {ring.F_INJ / 1e6:g} MHz free-runs at code {centre:.1f} on the ring bench")
    measured = clock_path.ring_curve(corner, band, stride_codes(start, EDGE_STRIDE), folder / "clock_path", jobs,
                                     None, start, pool, pads_run.result())
    edges, x, usable = placed_codes(measured, f_free)
    curve, fit, reason = fitted_curve(measured, f_free, edges, x, usable, log, corner)
    if curve is None:
        log(f"{corner}: {reason}, so this corner falls back to the full lock sweep on every second code")
        shifted = clock_path.ring_curve(corner, band, stride_codes(start + CURVE_STRIDE, EDGE_STRIDE),
                                        folder / "clock_path_full", jobs, None, start + CURVE_STRIDE, pool,
                                        pads_run.result())
        curve = merged(measured, shifted)
        edges, x, usable = placed_codes(curve, f_free)
    else:
        usable = sorted(curve)
    log(f"{corner}: the small deck's lock centre lies at code {edges['centre_code']:.1f}, "
        f"{edges['centre_code'] - centre:+.1f} codes from the ring bench's {ring.F_INJ / 1e6:g} MHz code")
    found = dict(band=band, f_bands=f_bands, f_free=f_free, edges=edges, usable=usable, fit=fit,
                 fell_back=reason is not None)
    if not cut:
        log(f"{corner}: lock edges at codes {edges['low_code']:.1f} and {edges['high_code']:.1f} under "
            f"clk_rx, {len(usable)} usable codes, no cut of the lane deck")
        aperture_ps = aperture_run.result()
        instants = small_deck_instants({code: curve[code] for code in usable}, aperture_ps)
        return dict(found, anchors=[], aperture_ps=aperture_ps, check={}, instants=instants, buffer_ps={})

    anchors = anchor_codes(usable, x)
    log(f"{corner}: lock edges at codes {edges['low_code']:.1f} and {edges['high_code']:.1f} under "
        f"clk_rx, {len(usable)} usable codes, cut of the lane deck at anchor codes {anchors[0]} and {anchors[1]}")
    cut_found = clock_path.cut(corner, band, anchors, folder / "clock_path", pads_run.result(), jobs, None, pool)
    aperture_ps = aperture_run.result()
    clock_path.report_check(corner, curve, cut_found)
    check = clock_path.curve_check(curve, cut_found)
    buffer_ps = buffer_delays(curve, cut_found)
    for code, delays in sorted(buffer_ps.items()):
        text = ", ".join(f"rot {rot} " + " ".join(f"{value:.1f}" for value in delays[rot]) for rot in (0, 1))
        log(f"{corner}: cut's sampler clocks less the small deck's taps at code {code} (ps): {text}")
    instants = clock_path.combine({code: curve[code] for code in usable}, cut_found, aperture_ps)
    return dict(found, anchors=anchors, aperture_ps=aperture_ps, check=check, instants=instants,
                buffer_ps=buffer_ps)
