# Coupled package channel
import argparse
import math
import sys
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import root

from model import command

ROOT = Path(__file__).resolve().parents[1]

Z0 = 50.0
UI = 625e-12
EDGE = 60e-12
NYQUIST = 800e6
LENGTH_MM = 20.0

# Fit targets at NYQUIST over LENGTH_MM
S21_DB = -4.0
FEXT_DB = -25.0
DELAY_PER_MM = 6.7e-12

# Fixed line values
R_DC_PER_MM = 30.0 / LENGTH_MM
TAN_DELTA = 0.01

# The delay target is the victim's group delay at 800 MHz. The fitted flight time sqrt(LC) is shorter,
# because the series resistance is close to the line's own reactance at that frequency.

# Capacitive and inductive coupling are taken equal, as for a microstrip buried under the next build-up
# layer, where the dielectric is nearly homogeneous. The far-end crosstalk then comes from the series
# resistance, which parts the even and odd modes at 800 MHz.
COUPLING_RATIO = 1.0

# Debye band of the dielectric, also spanned by the ladder's skin and dielectric branches one a decade
BAND_HZ = (1e6, 1e12)
SECTION_MM = 1.0
MIN_SECTIONS = 20

DATA_LINES = ("a", "v", "b")
CLOCK_LINES = ("p", "n")


class ChannelError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    """Per-mm RLGC of one line and its coupling to each neighbour."""
    r_dc: float        # ohm/mm
    r_skin: float      # ohm/mm/sqrt(Hz)
    l: float           # H/mm, outside the conductor
    c: float           # F/mm, to ground and neighbours together, at NYQUIST
    k_l: float         # mutual inductance over self inductance
    k_c: float         # coupling capacitance over c
    tan_delta: float   # at NYQUIST

    @property
    def l_mutual(self):
        return self.k_l * self.l

    @property
    def c_mutual(self):
        return self.k_c * self.c

    @property
    def flight_time(self):
        return math.sqrt(self.l * self.c)


def length(value):
    """A channel length in mm, refused unless it is a positive finite number."""
    if value is None:
        raise ChannelError("the channel length is missing (give --length-mm)")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ChannelError(f"the channel length {value!r} is not a number of mm") from None
    if not math.isfinite(number) or number <= 0:
        raise ChannelError(f"the channel length must be a positive number of mm, not {value!r}")
    return number


def skin_impedance(line, f):
    """R_s (1 + j) sqrt(f): skin resistance and the internal reactance that goes with it."""
    return line.r_skin * (1 + 1j) * np.sqrt(f)


def debye_spread(f):
    """Wideband Debye shape, 1 at DC falling to 0 above the band, with a nearly flat loss angle."""
    low, high = BAND_HZ
    return np.log((high + 1j * f) / (low + 1j * f)) / np.log(high / low)


@cache
def debye_weights(tan_delta):
    """Optical and dispersive parts of the capacitance, scaled to 1 and tan_delta at NYQUIST."""
    spread = debye_spread(NYQUIST)
    dispersive = tan_delta / -spread.imag
    return 1 - dispersive * spread.real, dispersive


def permittivity(line, f):
    """Complex capacitance over its value at NYQUIST."""
    optical, dispersive = debye_weights(line.tan_delta)
    return optical + dispersive * debye_spread(f)


def neighbours(count):
    return [(i, i + 1) for i in range(count - 1)]


def rlgc(line, f, count):
    """Series impedance and shunt admittance matrices per mm, one per frequency."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    omega = 2 * np.pi * f
    inductance = np.eye(count) * line.l
    capacitance = np.eye(count) * line.c
    for i, j in neighbours(count):
        inductance[i, j] = inductance[j, i] = line.l_mutual
        capacitance[i, j] = capacitance[j, i] = -line.c_mutual
    series = (line.r_dc + skin_impedance(line, f))[:, None, None] * np.eye(count)
    series = series + 1j * omega[:, None, None] * inductance
    shunt = (1j * omega * permittivity(line, f))[:, None, None] * capacitance
    return series, shunt


def admittance(series, shunt, length_mm):
    """Port admittance matrix (inputs, then outputs) of a uniform coupled line, by its modes."""
    count = series.shape[-1]
    values, vectors = np.linalg.eig(series @ shunt)
    gamma = np.sqrt(values)
    inverse = np.linalg.inv(vectors)

    # Build cosh(G l) and sinh(G l)/G of the matrix G = sqrt(Z Y)
    cosh = vectors @ (np.cosh(gamma * length_mm)[..., None] * inverse)
    sinh = vectors @ ((np.sinh(gamma * length_mm) / gamma)[..., None] * inverse)

    # Chain matrix from the far end to the near end, then the admittance form
    a, b = cosh, -sinh @ series
    c, d = -np.swapaxes(sinh, -1, -2) @ shunt, np.swapaxes(cosh, -1, -2)
    b_inv = np.linalg.inv(b)
    y = np.empty(series.shape[:-2] + (2 * count, 2 * count), dtype=complex)
    y[..., :count, :count] = -b_inv @ a
    y[..., :count, count:] = b_inv
    y[..., count:, :count] = -c + d @ b_inv @ a
    y[..., count:, count:] = -d @ b_inv
    return y


def port_names(lines):
    return [f"{name}_in" for name in lines] + [f"{name}_out" for name in lines]


def coupled_network(length_mm, lines=DATA_LINES, frequencies=None, line=None):
    """S-parameters of the coupled lines in 50 ohm; a DC point is taken at 1 kHz."""
    length_mm = length(length_mm)
    line = line or fitted()
    if frequencies is None:
        frequencies = np.linspace(0, 4e9, 401)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or np.any(frequencies < 0):
        raise ChannelError("frequencies must be a non-empty list of values of 0 Hz or more")
    series, shunt = rlgc(line, np.maximum(frequencies, 1e3), len(lines))
    y = admittance(series, shunt, length_mm)
    unit = np.eye(y.shape[-1])
    s = np.linalg.solve(unit + Z0 * y, unit - Z0 * y)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=Z0,
                           name=f"channel_{length_mm:g}mm")
    network.port_names = port_names(lines)
    return network


def transfer(network, drive, sense):
    names = network.port_names
    for port in (drive, sense):
        if port not in names:
            raise ChannelError(f"no port {port!r}; the ports are {', '.join(names)}")
    return network.s[:, names.index(sense), names.index(drive)]


def group_delay(line, f, length_mm, lines=DATA_LINES, drive="v_in", sense="v_out"):
    step = 1e6
    network = coupled_network(length_mm, lines, [f - step, f + step], line)
    phase = np.unwrap(np.angle(transfer(network, drive, sense)))
    return -(phase[1] - phase[0]) / (2 * np.pi * 2 * step)


def figures(line, length_mm=LENGTH_MM):
    """Victim S21 and FEXT from aggressor a in dB, and victim group delay per mm, at NYQUIST."""
    network = coupled_network(length_mm, DATA_LINES, [NYQUIST], line)
    s21 = transfer(network, "v_in", "v_out")[0]
    fext = transfer(network, "a_in", "v_out")[0]
    delay = group_delay(line, NYQUIST, length_mm) / length_mm
    return 20 * np.log10(abs(s21)), 20 * np.log10(abs(fext)), delay


def make_line(r_skin, flight_time, k_l):
    return Line(r_dc=R_DC_PER_MM, r_skin=r_skin, l=Z0 * flight_time, c=flight_time / Z0,
                k_l=k_l, k_c=COUPLING_RATIO * k_l, tan_delta=TAN_DELTA)


@cache
def fitted():
    """Skin coefficient, flight time and coupling that meet the S21, delay and FEXT targets."""
    scale = np.array([5e-5, 6e-12, 0.3])

    def error(x):
        s21, fext, delay = figures(make_line(*(x * scale)))
        return [s21 - S21_DB, fext - FEXT_DB, (delay - DELAY_PER_MM) * 1e12]

    found = root(error, [1.0, 1.0, 1.0], method="hybr", options={"xtol": 1e-12})
    if not found.success or max(abs(e) for e in error(found.x)) > 1e-6:
        raise ChannelError(f"the channel fit did not converge: {found.message}")
    return make_line(*(found.x * scale))


def pulse_grid(duration=20e-9, step=2.5e-12):
    """Frequencies from DC for an FFT of the given window and time step."""
    count = int(round(duration / step)) // 2
    return np.arange(count + 1) / duration


def pulse_response(frequencies, s21, ui=UI, edge=EDGE, amplitude=1.0, start=0.0):
    """Voltage into 50 ohm for a trapezoid of 50% width ui from a 50 ohm source, by inverse FFT of S21."""
    frequencies = np.asarray(frequencies, dtype=float)
    s21 = np.asarray(s21)
    if frequencies.ndim != 1 or frequencies.size < 3 or s21.shape != frequencies.shape:
        raise ChannelError("pulse_response needs S21 on a grid of at least 3 frequencies")
    if not np.all(np.isfinite(s21)):
        raise ChannelError("pulse_response needs a finite S21 at every frequency")
    df = frequencies[1] - frequencies[0]
    if frequencies[0] != 0 or df <= 0 or not np.allclose(np.diff(frequencies), df, rtol=1e-9, atol=0):
        raise ChannelError("pulse_response needs a uniform frequency grid that starts at 0 Hz")
    if ui <= edge or edge < 0:
        raise ChannelError(f"the pulse needs an edge ({edge}) shorter than its width ({ui})")

    # Spectrum of the source: a rectangle of width ui smoothed by the edge
    centre = start + (ui + edge) / 2
    source = amplitude * ui * np.sinc(frequencies * ui) * np.sinc(frequencies * edge)
    source = source * np.exp(-2j * np.pi * frequencies * centre)

    # Incident wave is half the source voltage in a matched 50 ohm system
    spectrum = s21 * source / 2
    count = 2 * (frequencies.size - 1)
    step = 1 / (count * df)
    voltage = np.fft.irfft(spectrum, n=count) / step
    return np.arange(count) * step, voltage


def sections(length_mm):
    return max(MIN_SECTIONS, math.ceil(length(length_mm) / SECTION_MM - 1e-9))


def band_poles():
    """Poles in rad/s at the log midpoints of BAND_HZ, one a decade, and their log spacing."""
    low, high = (2 * math.pi * f for f in BAND_HZ)
    count = round(math.log10(high / low))
    spacing = math.log(high / low) / count
    return low * np.exp(spacing * (np.arange(count) + 0.5)), spacing


def skin_branches(line):
    """Series parallel-R-L pairs per mm, and the inductance left over above the band."""
    poles, spacing = band_poles()
    scale = line.r_skin / math.sqrt(math.pi)

    # Sample sqrt(s) = (1/pi) * integral of sqrt(x) s/(s + x) d(ln x) at the poles. The part of the
    # integral above the band acts as a plain inductance below it, so it is added to the line's own.
    resistance = scale * spacing / math.pi * np.sqrt(poles)
    tail = scale * 2 / math.pi / math.sqrt(2 * math.pi * BAND_HZ[1])
    return list(zip(resistance, resistance / poles)), tail


def dielectric_branches(line):
    """Series R-C pairs per farad of capacitance, and the optical part of that farad."""
    optical, dispersive = debye_weights(line.tan_delta)
    poles, _ = band_poles()
    capacitance = dispersive / poles.size
    return [(1 / (pole * capacitance), capacitance) for pole in poles], optical


def number(value):
    return f"{value:.6g}"


def ladder_subcircuit(name, lines, length_mm, line):
    count = sections(length_mm)
    step = length_mm / count
    skin, tail = skin_branches(line)
    dielectric, optical = dielectric_branches(line)
    inductance = line.l + tail
    coupling = line.l_mutual / inductance
    pairs = neighbours(len(lines))

    def node(wire, j):
        if j == 0:
            return f"{wire}_in"
        if j == count:
            return f"{wire}_out"
        return f"{wire}{j}"

    def capacitor(label, plus, minus, farads):
        text = [f"c{label} {plus} {minus} {number(farads * optical)}"]
        for k, (ohms, part) in enumerate(dielectric):
            inner = f"{label}d{k}"
            text.append(f"cd{label}_{k} {plus} {inner} {number(farads * part)}")
            text.append(f"rd{label}_{k} {inner} {minus} {number(ohms / farads)}")
        return text

    ports = " ".join(port_names(lines))
    out = [f".subckt {name} {ports} ref"]
    for j in range(count + 1):
        out.append(f"* node {j}")
        weight = step / 2 if j in (0, count) else step

        # Shunt capacitance of each line and between neighbours
        for i, wire in enumerate(lines):
            others = sum(1 for pair in pairs if i in pair)
            ground = line.c - others * line.c_mutual
            out += capacitor(f"{wire}{j}", node(wire, j), "ref", ground * weight)
        for i, k in pairs:
            out += capacitor(f"{lines[i]}{lines[k]}{j}", node(lines[i], j), node(lines[k], j),
                             line.c_mutual * weight)
        if j == count:
            break

        # Series resistance, inductance and skin pairs towards the next node
        out.append(f"* section {j + 1}")
        for wire in lines:
            start, end = node(wire, j), node(wire, j + 1)
            out.append(f"r{wire}{j} {start} {wire}{j}r {number(line.r_dc * step)}")
            out.append(f"l{wire}{j} {wire}{j}r {wire}{j}s0 {number(inductance * step)}")
            for k, (ohms, henries) in enumerate(skin):
                last = end if k == len(skin) - 1 else f"{wire}{j}s{k + 1}"
                out.append(f"rs{wire}{j}_{k} {wire}{j}s{k} {last} {number(ohms * step)}")
                out.append(f"ls{wire}{j}_{k} {wire}{j}s{k} {last} {number(henries * step)}")
        for i, k in pairs:
            out.append(f"k{lines[i]}{lines[k]}{j} l{lines[i]}{j} l{lines[k]}{j} {number(coupling)}")
    out.append(f".ends {name}")
    return out


def ladder(length_mm, target=None):
    """Text of the ngspice ladder file for both subcircuits."""
    length_mm = length(length_mm)
    target = target or f"benches/channel_{length_mm:g}mm.sp"
    line = fitted()
    count = sections(length_mm)
    out = [
        f"* swaplane channel ladder, {length_mm:g} mm in {count} sections",
        "* Generated by model/channel.py, do not edit. Rebuild with",
        f"* python3 -m model.channel --spice {target} --length-mm {length_mm:g}",
        f"* per mm: r_dc {number(line.r_dc)} ohm, r_skin {number(line.r_skin)} ohm/sqrt(Hz), "
        f"l {number(line.l)} H, c {number(line.c)} F, k_l {number(line.k_l)}, k_c {number(line.k_c)}, "
        f"tan_delta {number(line.tan_delta)}",
        "",
    ]
    out += ladder_subcircuit("channel_data", DATA_LINES, length_mm, line)
    out.append("")
    out += ladder_subcircuit("channel_clock", CLOCK_LINES, length_mm, line)
    return "\n".join(out) + "\n"


def relative(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def plot(path, length_mm, made_by="python3 -m model.channel"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from model import plots

    frequencies = np.linspace(10e6, 4e9, 400)
    data = coupled_network(length_mm, DATA_LINES, frequencies)
    clock = coupled_network(length_mm, CLOCK_LINES, frequencies)
    gigahertz = frequencies / 1e9

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(gigahertz, 20 * np.log10(abs(transfer(data, "v_in", "v_out"))), label="S21 data victim")
    axis.plot(gigahertz, 20 * np.log10(abs(transfer(clock, "p_in", "p_out"))), "--", label="S21 clock line")
    axis.plot(gigahertz, 20 * np.log10(abs(transfer(data, "a_in", "v_out"))), label="FEXT per aggressor")
    axis.axvline(NYQUIST / 1e9, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("magnitude (dB)")
    axis.set_title(f"swaplane channel, {length_mm:g} mm")
    axis.set_xlim(0, 4)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    plots.save(figure, made_by, path)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ChannelError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m model.channel", description="swaplane package channel model")
    parser.add_argument("--length-mm", help="trace length in mm")
    parser.add_argument("--spice", help="write the ngspice ladder to this file")
    parser.add_argument("--plot", help="draw S21 and FEXT to this PNG")
    parser.add_argument("--made-by", default="python3 -m model.channel", help="command named in the plot's footer")
    args = parser.parse_args(argv)
    length_mm = length(args.length_mm)

    # Fit the line
    print("fitting per-mm RLGC to S21, FEXT and delay at 800 MHz", flush=True)
    line = fitted()
    print(f"r_dc = {line.r_dc:.6g} ohm/mm, r_skin = {line.r_skin:.6g} ohm/mm/sqrt(Hz)")
    print(f"l = {line.l * 1e9:.6g} nH/mm, c = {line.c * 1e12:.6g} pF/mm, flight {line.flight_time * 1e12:.4g} ps/mm")
    print(f"k_l = {line.k_l:.4f}, k_c = {line.k_c:.4f}, tan_delta = {line.tan_delta:g}")

    # Report the figures at this length
    s21, fext, delay = figures(line, length_mm)
    print(f"{length_mm:g} mm at 800 MHz: S21 = {s21:.3f} dB, FEXT = {fext:.2f} dB, "
          f"group delay = {delay * 1e12:.3f} ps/mm", flush=True)

    if args.spice:
        count = sections(length_mm)
        print(f"writing {args.spice} ({count} sections)", flush=True)
        Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
        Path(args.spice).write_text(ladder(length_mm, relative(args.spice)))
    if args.plot:
        print(f"drawing {args.plot}", flush=True)
        plot(args.plot, length_mm, args.made_by)
    print("done")
    return 0


if __name__ == "__main__":
    sys.exit(command.run(main, ChannelError, "model.channel"))
