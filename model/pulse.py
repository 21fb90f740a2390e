# Pulse responses at the sampler input
from dataclasses import dataclass

import numpy as np

from model import channel

UI = channel.UI
SAMPLES_PER_UI = 128
WINDOW_UI = 64
RAMP_SHARE = 0.6          # a linear ramp spends 60% of its time between 20% and 80%
RC_20_80 = np.log(4.0)    # 20-80% time of a single pole, in time constants


class PulseError(ValueError):
    pass


@dataclass(frozen=True)
class Source:
    """A Thevenin source stepping between 0 and high_v through resistance_ohm, with linear ramps of ramp_s."""
    high_v: float
    resistance_ohm: float
    ramp_s: float

    def __post_init__(self):
        for name in ("high_v", "resistance_ohm"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise PulseError(f"source {name} must be a positive number, not {value!r}")
        if not np.isfinite(self.ramp_s) or not 0 <= self.ramp_s < UI:
            raise PulseError(f"source ramp of {self.ramp_s!r} s must lie in 0 to 1 UI")


@dataclass(frozen=True)
class Link:
    """The victim's driver, both aggressors' sources, pads at both ends, the package and the termination."""
    driver: Source
    aggressor: Source
    pad_cap_f: float
    termination_ohm: float = 50.0
    length_mm: float = channel.LENGTH_MM

    def __post_init__(self):
        if not np.isfinite(self.pad_cap_f) or self.pad_cap_f < 0:
            raise PulseError(f"pad capacitance must be zero or positive, not {self.pad_cap_f!r}")
        if not np.isfinite(self.termination_ohm) or self.termination_ohm <= 0:
            raise PulseError(f"termination must be a positive resistance, not {self.termination_ohm!r}")
        channel.length(self.length_mm)


def driver_from_bench(high_v, load_ohm, pullup_ohm, pulldown_ohm, edge_20_80_s, pad_cap_f):
    """Thevenin driver from the sst_driver bench: pad level into a known load, both resistances and the pad edge.

    The bench's pad edge already holds the pad capacitance against the driver and the line in parallel,
    so that single pole is taken out of the edge in quadrature before the ramp is formed."""
    resistance = (pullup_ohm + pulldown_ohm) / 2
    open_circuit = high_v * (pullup_ohm + load_ohm) / load_ohm
    tau = pad_cap_f * resistance * channel.Z0 / (resistance + channel.Z0)
    own = np.sqrt(max(edge_20_80_s ** 2 - (RC_20_80 * tau) ** 2, 0.0))
    return Source(high_v=open_circuit, resistance_ohm=resistance, ramp_s=own / RAMP_SHARE)


def grid(samples_per_ui=SAMPLES_PER_UI, window_ui=WINDOW_UI):
    """Time step and the FFT frequencies of a window of whole UIs."""
    step = UI / samples_per_ui
    count = samples_per_ui * window_ui
    return step, np.arange(count // 2 + 1) / (count * step)


def pulse_spectrum(frequencies, ramp_s, width=UI):
    """Spectrum of a 1 V pulse of one UI with linear ramps, its rising ramp starting at t = 0.

    The rectangle of width UI convolved with a ramp of ramp_s gives sinc(f UI) sinc(f ramp), centred at (UI + ramp)/2."""
    f = np.asarray(frequencies, dtype=float)
    centre = (width + ramp_s) / 2
    return width * np.sinc(f * width) * np.sinc(f * ramp_s) * np.exp(-2j * np.pi * f * centre)


def waveform(frequencies, spectrum, step):
    """Time samples of a spectrum given on the FFT grid of this step."""
    count = 2 * (len(frequencies) - 1)
    return np.fft.irfft(spectrum, n=count) / step


def single_pole(frequencies, tau):
    return 1 / (1 + 2j * np.pi * np.asarray(frequencies) * tau)


def terminal_voltages(y_channel, sources, loads):
    """Port voltages of a multiport with Norton sources at some ports and shunt loads at others.

    Solves (Y_channel + Y_terminations) V = I at every frequency, one column of V for each source.
    sources is a list of (port, admittance, current) and loads a list of (port, admittance)."""
    y = np.array(y_channel, dtype=complex)
    count, ports = y.shape[0], y.shape[-1]
    current = np.zeros((count, ports, len(sources)), dtype=complex)
    for column, (port, admittance, drive) in enumerate(sources):
        y[:, port, port] += admittance
        current[:, port, column] = drive
    for port, admittance in loads:
        y[:, port, port] += admittance
    return np.linalg.solve(y, current)


def solve_lines(link, lines, drivers, frequencies):
    """Port voltages per 1 V of each line's source: {line: {port name: transfer}}."""
    f = np.asarray(frequencies, dtype=float)
    network = channel.coupled_network(link.length_mm, lines, f)
    names = network.port_names
    pad = 2j * np.pi * f * link.pad_cap_f

    # Thevenin source and pad at each near end, termination and pad at each far end
    sources = [(names.index(f"{line}_in"), 1 / source.resistance_ohm + pad, 1 / source.resistance_ohm)
               for line, source in zip(lines, drivers)]
    loads = [(names.index(f"{line}_out"), 1 / link.termination_ohm + pad) for line in lines]
    voltages = terminal_voltages(network.y, sources, loads)
    return {line: {name: voltages[:, port, column] for port, name in enumerate(names)}
            for column, line in enumerate(lines)}


def transfers(link, frequencies):
    """Victim receive pad per 1 V of each source: the victim's own and aggressors a and b."""
    drivers = [link.aggressor, link.driver, link.aggressor]
    solved = solve_lines(link, channel.DATA_LINES, drivers, frequencies)
    return {line: solved[line]["v_out"] for line in channel.DATA_LINES}


def responses(link, samples_per_ui=SAMPLES_PER_UI, window_ui=WINDOW_UI):
    """Pulse responses at the sampler input to one bit of each source at its own high level.

    Returns time, the victim's pulse and the two aggressors' crosstalk pulses, with t = 0 at the start of
    each source's rising ramp."""
    step, f = grid(samples_per_ui, window_ui)
    h = transfers(link, f)
    victim = waveform(f, link.driver.high_v * h["v"] * pulse_spectrum(f, link.driver.ramp_s), step)
    crosstalk = [waveform(f, link.aggressor.high_v * h[line] * pulse_spectrum(f, link.aggressor.ramp_s), step)
                 for line in ("a", "b")]
    return np.arange(victim.size) * step, victim, crosstalk


def fold(pulse, period):
    """A pulse response repeated every period samples, summed over one period."""
    pulse = np.asarray(pulse)
    if period < 1 or pulse.ndim != 1 or pulse.size % period:
        raise PulseError(f"a pulse of {pulse.size} samples does not fold into whole periods of {period}")
    return pulse.reshape(-1, period).sum(axis=0)


def clock_crossing(link, samples_per_ui=SAMPLES_PER_UI, window_ui=WINDOW_UI):
    """Time from the start of a source ramp to the forwarded clock's rising differential crossing at the
    receive pads, modulo one clock period.

    The clock lane sends 1100 on p and 0011 on n through the same driver, pads and termination over a
    coupled pair of the same line, so its crossing marks the bit boundary that the data lane sees."""
    if window_ui % 4:
        raise PulseError("the clock crossing needs a window of whole clock periods")
    step, f = grid(samples_per_ui, window_ui)
    solved = solve_lines(link, channel.CLOCK_LINES, [link.driver, link.driver], f)
    bit = link.driver.high_v * pulse_spectrum(f, link.driver.ramp_s)
    period = 4 * samples_per_ui
    response = {line: fold(waveform(f, (solved[line]["p_out"] - solved[line]["n_out"]) * bit, step), period)
                for line in channel.CLOCK_LINES}

    # Add bits 0 and 1 of p and bits 2 and 3 of n
    wave = sum(np.roll(response["p"], k * samples_per_ui) for k in (0, 1))
    wave = wave + sum(np.roll(response["n"], k * samples_per_ui) for k in (2, 3))
    wave = wave - wave.mean()
    rising = np.nonzero((wave < 0) & (np.roll(wave, -1) >= 0))[0]
    if rising.size != 1:
        raise PulseError(f"the clock waveform crossed upwards {rising.size} times in one period, not once")
    index = rising[0]
    after = wave[(index + 1) % period]
    return float((index - wave[index] / (after - wave[index])) * step)


def aperture_window(pulse, aperture_s, step):
    """The pulse as a sampler with a rectangular aperture of aperture_s sees it, centred on each instant."""
    if not (np.isfinite(aperture_s) and aperture_s >= 0 and np.isfinite(step) and step > 0):
        raise PulseError(f"an aperture of {aperture_s!r} s on a step of {step!r} s is not a window")
    width = int(round(aperture_s / step))
    if width <= 1:
        return np.asarray(pulse, dtype=float)
    kernel = np.ones(width) / width
    padded = np.concatenate([pulse[-width:], pulse, pulse[:width]])
    return np.convolve(padded, kernel, mode="same")[width:-width]
