# Locked phase of the ring from the extended Adler equation
import numpy as np

TAPS = 8
PERIOD_PS = 2500.0
UI_PS = 625.0
AGREEMENT_UI = 0.01


class AdlerError(ValueError):
    pass


def detune_ratio(f_free, f_inj=400e6):
    """u = T_free/T_inj - 1 of a free-running frequency."""
    f_free = np.asarray(f_free, dtype=float)
    if np.any(f_free <= 0) or not np.all(np.isfinite(f_free)):
        raise AdlerError("free-running frequencies must be positive and finite")
    return f_inj / f_free - 1


def design(x, u):
    """Columns of the fit for every (code, tap): one offset a tap, then asin(x), x^2 and k u."""
    x = np.asarray(x, dtype=float)
    u = np.asarray(u, dtype=float)
    if x.shape != u.shape or x.ndim != 1:
        raise AdlerError("x and u must be lists of one value a code")
    if np.any(np.abs(x) >= 1) or not np.all(np.isfinite(x)):
        raise AdlerError(f"every code must lie inside the lock range, abs(x) < 1: {x}")
    rows = []
    for xc, uc in zip(x, u):
        for tap in range(TAPS):
            offsets = [1.0 if other == tap else 0.0 for other in range(TAPS)]
            rows.append(offsets + [np.arcsin(xc), xc ** 2, tap * uc])
    return np.array(rows)


def unwrapped(phases, period=PERIOD_PS):
    """Tap phases of the codes, code by tap, with whole periods removed along the codes."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 2 or phases.shape[1] != TAPS or not np.all(np.isfinite(phases)):
        raise AdlerError(f"need {TAPS} finite tap phases a code")
    return np.unwrap(phases * 2 * np.pi / period, axis=0) * period / (2 * np.pi)


def fit(x, u, phases):
    """Offset of every tap, gain, asymmetry and tap term of

        phase_k = offset_k + gain * asin(x) + asymmetry * x^2 + tap_term * k * u

    from every tap's locked phase (ps) at three or more codes. Tap k trails tap 0 by k stages of T_free/8,
    which the tap term carries as it moves with u = T_free/T_inj - 1."""
    x = np.asarray(x, dtype=float)
    if x.size < 3:
        raise AdlerError(f"the fit needs three codes, got {x.size}")
    matrix = design(x, u)
    values = unwrapped(phases).reshape(-1)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise AdlerError("the codes do not determine the fit (repeated x)")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return dict(offsets_ps=[float(value) for value in solution[:TAPS]], gain_ps=float(solution[TAPS]),
                asymmetry_ps=float(solution[TAPS + 1]), tap_term_ps=float(solution[TAPS + 2]))


def phases(parameters, x, u):
    """Every tap's locked phase in ps at each code from a fit."""
    vector = np.array(list(parameters["offsets_ps"]) + [parameters["gain_ps"], parameters["asymmetry_ps"],
                                                        parameters["tap_term_ps"]])
    return (design(np.atleast_1d(x), np.atleast_1d(u)) @ vector).reshape(-1, TAPS)


def misfit_ui(parameters, x, u, measured, period=PERIOD_PS):
    """Largest distance of measured tap phases from the fit at each code, in UI, modulo the period."""
    measured = np.asarray(measured, dtype=float)
    predicted = phases(parameters, x, u)
    if measured.shape != predicted.shape or not np.all(np.isfinite(measured)):
        raise AdlerError(f"need {TAPS} finite tap phases at each checked code")
    difference = (measured - predicted + period / 2) % period - period / 2
    return np.max(np.abs(difference), axis=1) / UI_PS


def agrees(parameters, x, u, measured, limit=AGREEMENT_UI):
    """Whether every checked code lies within limit of the fit, and the worst distance in UI."""
    worst = float(np.max(misfit_ui(parameters, x, u, measured)))
    return worst <= limit, worst
