# Channel model checks
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import channel
from model.channel import ChannelError
from benches.spice import run, values

ROOT = Path(__file__).resolve().parents[1]
LENGTH = 20
START = 100e-12
STOP = 5e-9
PULSE = f"pulse(0 1 {START:g} {channel.EDGE:g} {channel.EDGE:g} {channel.UI - channel.EDGE:g} 1)"


def db(value):
    return 20 * np.log10(abs(value))


def bench(title, body, control):
    return "\n".join([title, channel.ladder(LENGTH), *body, ".option noinit", ".control", *control,
                      ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def nyquist():
    return channel.coupled_network(LENGTH, frequencies=[channel.NYQUIST])


@pytest.fixture(scope="module")
def spice_pulses(tmp_path_factory):
    """Three ladders in ngspice: data victim driven, data aggressor a driven, clock p driven."""
    folder = tmp_path_factory.mktemp("channel_pulse")
    body = [
        f"vthru thru 0 {PULSE}",
        "rthru thru t_v_in 50",
        "rt_a t_a_in 0 50",
        "rt_b t_b_in 0 50",
        "xthru t_a_in t_v_in t_b_in t_a_out t_v_out t_b_out 0 channel_data",
        "rt_ao t_a_out 0 50",
        "rt_vo t_v_out 0 50",
        "rt_bo t_b_out 0 50",
        f"vagg agg 0 {PULSE}",
        "ragg agg x_a_in 50",
        "rx_v x_v_in 0 50",
        "rx_b x_b_in 0 50",
        "xagg x_a_in x_v_in x_b_in x_a_out x_v_out x_b_out 0 channel_data",
        "rx_ao x_a_out 0 50",
        "rx_vo x_v_out 0 50",
        "rx_bo x_b_out 0 50",
        f"vclk clk 0 {PULSE}",
        "rclk clk c_p_in 50",
        "rc_n c_n_in 0 50",
        "xclk c_p_in c_n_in c_p_out c_n_out 0 channel_clock",
        "rc_po c_p_out 0 50",
        "rc_no c_n_out 0 50",
    ]
    control = [f"tran 0.5p {STOP:g} 0 2p", "wrdata pulses.txt v(t_v_out) v(x_v_out) v(c_p_out)"]
    print(f"running the {channel.sections(LENGTH)}-section ladder in ngspice in {folder}")
    run(bench("channel pulse check", body, control), folder, "channel_pulse")
    table = np.loadtxt(folder / "pulses.txt")
    if table.ndim != 2 or table.shape[1] != 6 or table[-1, 0] < STOP * 0.999:
        raise AssertionError(f"ngspice wrote no whole waveform to {folder / 'pulses.txt'}")
    return {"thru": table[:, 0:2], "fext": table[:, 2:4], "clock": table[:, 4:6]}


def test_s21_at_nyquist(nyquist):
    s21 = db(channel.transfer(nyquist, "v_in", "v_out")[0])
    print(f"victim S21 at 800 MHz over {LENGTH} mm: {s21:.3f} dB (want -4.0 +- 0.1)")
    assert abs(s21 - channel.S21_DB) <= 0.1


@pytest.mark.parametrize("aggressor", ["a_in", "b_in"])
def test_fext_each_aggressor(nyquist, aggressor):
    fext = db(channel.transfer(nyquist, aggressor, "v_out")[0])
    next_ = db(channel.transfer(nyquist, aggressor, "v_in")[0])
    print(f"FEXT from {aggressor} at 800 MHz: {fext:.2f} dB (want -25 +- 2), NEXT {next_:.2f} dB")
    assert abs(fext - channel.FEXT_DB) <= 2


def test_dc_resistance_and_delay(tmp_path):
    network = channel.coupled_network(LENGTH, frequencies=[0.0])
    s21 = channel.transfer(network, "v_in", "v_out")[0].real
    model_ohms = 2 * channel.Z0 / s21 - 2 * channel.Z0
    delay = channel.group_delay(channel.fitted(), channel.NYQUIST, LENGTH) / LENGTH
    print(f"model: DC resistance {model_ohms:.2f} ohm, group delay {delay * 1e12:.3f} ps/mm at 800 MHz")
    assert abs(model_ohms - 30) <= 0.03 * 30
    assert abs(delay - 6.7e-12) <= 0.03 * 6.7e-12

    # Measure the ladder's own DC resistance in ngspice
    body = ["vdc src 0 1", "rsrc src v_in 50", "ra a_in 0 50", "rb b_in 0 50",
            "xch a_in v_in b_in a_out v_out b_out 0 channel_data",
            "rao a_out 0 50", "rvo v_out 0 50", "rbo b_out 0 50"]
    control = ["op", "let ladder_ohms = (v(v_in) - v(v_out)) / (v(v_out) / 50)", "print ladder_ohms"]
    text = run(bench("channel dc check", body, control), tmp_path, "channel_dc")
    ladder_ohms = values(text)["ladder_ohms"]
    print(f"ladder: DC resistance {ladder_ohms:.2f} ohm")
    assert abs(ladder_ohms - 30) <= 0.03 * 30


def crossings(time, voltage, level):
    """Interpolated times where the voltage passes level, upward then downward."""
    above = voltage >= level
    found = []
    for edge in (np.flatnonzero(~above[:-1] & above[1:]), np.flatnonzero(above[:-1] & ~above[1:])):
        if edge.size != 1:
            raise AssertionError(f"expected one crossing of {level} V each way, found {edge.size}")
        i = edge[0]
        found.append(time[i] + (level - voltage[i]) / (voltage[i + 1] - voltage[i]) * (time[i + 1] - time[i]))
    return found


def test_pulse_response_of_a_pure_delay():
    # Check a flat 300 ps delay, which must return the source trapezoid at half height
    frequencies = channel.pulse_grid()
    delay = 300e-12
    time, voltage = channel.pulse_response(frequencies, np.exp(-2j * np.pi * frequencies * delay),
                                           amplitude=2.0, start=START)
    rising, falling = crossings(time, voltage, 0.5)
    expected = START + delay + channel.EDGE / 2
    print(f"pure delay: peak {voltage.max():.4f} V, 50% at {rising * 1e12:.1f} and {falling * 1e12:.1f} ps "
          f"(want 1 V, {expected * 1e12:.1f} and {(expected + channel.UI) * 1e12:.1f} ps)")
    assert abs(voltage.max() - 1.0) <= 0.01
    assert abs(rising - expected) <= 1e-12
    assert abs(falling - (expected + channel.UI)) <= 1e-12


def test_uncoupled_line_matches_closed_form():
    # Compare the modal solution with the scalar chain matrix of one line when coupling is removed
    line = channel.Line(**{**channel.fitted().__dict__, "k_l": 0.0, "k_c": 0.0})
    frequencies = np.array([1e8, channel.NYQUIST, 3e9])
    network = channel.coupled_network(LENGTH, frequencies=frequencies, line=line)
    series, shunt = channel.rlgc(line, frequencies, 1)
    gamma = np.sqrt(series[:, 0, 0] * shunt[:, 0, 0]) * LENGTH
    impedance = np.sqrt(series[:, 0, 0] / shunt[:, 0, 0])
    z0 = channel.Z0
    expected = 2 / (2 * np.cosh(gamma) + np.sinh(gamma) * (impedance / z0 + z0 / impedance))
    found = channel.transfer(network, "v_in", "v_out")
    crosstalk = np.abs(channel.transfer(network, "a_in", "v_out")).max()
    print(f"uncoupled line: largest S21 difference {np.abs(found - expected).max():.2e}, crosstalk {crosstalk:.1e}")
    assert np.allclose(found, expected, rtol=1e-9, atol=1e-12)
    assert crosstalk < 1e-12


def test_ladder_pulse_matches_fft(spice_pulses):
    # The FFT pulse starts at the same source delay as the deck, so the two share one time axis
    frequencies = channel.pulse_grid()
    data = channel.coupled_network(LENGTH, channel.DATA_LINES, frequencies)
    clock = channel.coupled_network(LENGTH, channel.CLOCK_LINES, frequencies)
    cases = {
        "thru": channel.transfer(data, "v_in", "v_out"),
        "fext": channel.transfer(data, "a_in", "v_out"),
        "clock": channel.transfer(clock, "p_in", "p_out"),
    }
    errors = {}
    peaks = {}
    for name, s21 in cases.items():
        time, voltage = channel.pulse_response(frequencies, s21, start=START)
        kept = time <= STOP
        wave = spice_pulses[name]
        simulated = np.interp(time[kept], wave[:, 0], wave[:, 1])
        peaks[name] = np.abs(voltage[kept]).max()
        errors[name] = np.abs(simulated - voltage[kept]).max()
    reference = peaks["thru"]
    for name in cases:
        print(f"{name}: FFT peak {peaks[name] * 1e3:.1f} mV, ladder error {errors[name] * 1e3:.2f} mV "
              f"({errors[name] / peaks[name]:.2%} of its own peak, {errors[name] / reference:.2%} of the thru peak)")
    assert reference > 0.3
    assert errors["thru"] <= 0.03 * peaks["thru"]
    assert errors["clock"] <= 0.03 * peaks["clock"]
    assert errors["fext"] <= 0.03 * reference


def test_generated_ladder_is_current():
    path = ROOT / "benches" / "channel_20mm.sp"
    print(f"comparing {path.relative_to(ROOT)} with the generator's output")
    assert path.exists(), f"{path} is missing; run python3 -m model.channel --spice benches/channel_20mm.sp --length-mm 20"
    text = channel.ladder(20, "benches/channel_20mm.sp")
    assert path.read_text() == text
    assert text.count("* section ") == 2 * channel.sections(20) >= 2 * 20
    elements = [line for line in text.splitlines() if line and line[0] not in "*."]
    assert elements and all(line[0] in "rlck" for line in elements)


@pytest.mark.parametrize("argv", [
    ["--spice", "unused.sp"],
    ["--length-mm"],
    ["--length-mm", "twenty"],
    ["--length-mm", "-5"],
    ["--length-mm", "0"],
    ["--length-mm", "nan"],
    ["--length-mm", "20", "--width-um", "8"],
])
def test_bad_arguments_raise(argv):
    print(f"expecting a refusal of {argv}")
    with pytest.raises(ChannelError):
        channel.main(argv)


def test_bad_calls_raise():
    print("expecting refusals of bad lengths, ports and grids")
    with pytest.raises(ChannelError):
        channel.ladder("20mm")
    with pytest.raises(ChannelError):
        channel.coupled_network(-1)
    with pytest.raises(ChannelError):
        channel.coupled_network(None)
    network = channel.coupled_network(LENGTH, frequencies=[channel.NYQUIST])
    with pytest.raises(ChannelError):
        channel.transfer(network, "c_in", "v_out")
    frequencies = channel.pulse_grid()
    with pytest.raises(ChannelError):
        channel.pulse_response(frequencies[1:], np.ones(frequencies.size - 1))
    with pytest.raises(ChannelError):
        channel.pulse_response(frequencies, np.ones(frequencies.size - 1))
    s21 = np.ones(frequencies.size, dtype=complex)
    s21[7] = np.nan
    with pytest.raises(ChannelError, match="finite"):
        channel.pulse_response(frequencies, s21)


def test_command_line_reports_a_bad_length():
    print("running python3 -m model.channel --length-mm -3")
    done = subprocess.run([sys.executable, "-m", "model.channel", "--length-mm", "-3"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode == 2
    assert "positive number of mm" in done.stderr


def test_command_run_turns_the_module_error_into_status_2(capsys):
    print("a module's own error ends its command with status 2 and one line, any other error is left alone")
    from model import command

    def failing():
        raise ChannelError("no length")

    assert command.run(failing, ChannelError, "model.channel") == 2
    assert capsys.readouterr().err == "model.channel: no length\n"
    assert command.run(lambda: 0, ChannelError, "model.channel") == 0
    with pytest.raises(ZeroDivisionError):
        command.run(lambda: 1 / 0, ChannelError, "model.channel")
