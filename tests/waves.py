# Synthetic waveforms for the analysis tests
import numpy as np

UI = 625e-12
EDGE = 40e-12


def levels(t, edges, values, start=0.0, high=1.2, edge=EDGE):
    """Piecewise linear wave from start, moving to values[k] across edges[k] with a ramp centred on it."""
    points_t, points_v = [t[0]], [start * high]
    previous = start
    for when, value in zip(edges, values):
        points_t += [when - edge / 2, when + edge / 2]
        points_v += [previous * high, value * high]
        previous = value
    points_t.append(t[-1])
    points_v.append(previous * high)
    return np.interp(t, points_t, points_v)


def toggling(t, edges, high=1.2, start=0):
    """A wave that changes level at every edge, from start."""
    return levels(t, edges, (np.arange(1, len(edges) + 1) + start) % 2, start, high)


def nrz(t, bits, start, high, jitter=None, delay=0.0):
    """NRZ of bits from start, each edge at a whole UI plus jitter[k]."""
    changes = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    edges = [start + delay + k * UI + (0.0 if jitter is None else jitter[k]) for k in changes]
    return levels(t, edges, [bits[k] for k in changes], bits[0], high)
