# mux4to1 crossing analysis tests
import numpy as np
import pytest

from benches import mux
from benches.measure import MeasurementError
from benches.mux import analyse, read_waves
from model.prbs import prbs7
from waves import levels, nrz

UI = 625e-12
T0 = 1e-9
VDD = 1.2
BITS = 136


def synthetic(delay=lambda n, bits: 100e-12, bits=None, out_bits=None, order=(0, 1, 2, 3), phases=(0, 1, 2, 3)):
    """Bench-like waves with out switching at window n plus delay(n, bits)."""
    bits = prbs7(BITS) if bits is None else bits
    out_bits = bits if out_bits is None else out_bits
    time = np.arange(0, T0 + (BITS + 1) * UI, 1e-12)
    waves = {"time": time, "vdd": np.full_like(time, VDD)}

    # Build the phases, ph180 and ph270 high at the start
    for slot, number in enumerate(phases):
        rise = T0 + number * UI
        changes = []
        for cycle in range(-1, BITS // 4 + 2):
            changes += [(rise + cycle * 4 * UI, 1), (rise + cycle * 4 * UI + 2 * UI, 0)]
        edges, values = zip(*[(when, value) for when, value in changes if when > 0])
        waves[mux.PHASES[slot]] = levels(time, edges, values, int(number >= 2), VDD, 50e-12)

    # Launch each q one or two UI ahead of its window
    for q in range(4):
        lag = 1 if q in (0, 2) else 2
        edges = [T0 + (n - lag) * UI + 350e-12 for n in range(q + 4, BITS, 4)]
        waves[mux.DATA[order[q]]] = levels(time, edges, bits[q + 4::4], bits[q], VDD, 60e-12)

    # Switch out on every change of the bits it carries
    waves["out"] = nrz(time, out_bits, T0, VDD, [delay(n, out_bits) for n in range(BITS)])
    return waves


def write(path, waves, names=None):
    names = names or ["time", "vdd", *mux.PHASES, *mux.DATA, "out"]
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(path, table, header=header, comments="")


def test_rise_and_fall_delays_give_known_jitter():
    bits = prbs7(BITS)
    result = analyse(synthetic(lambda n, b: 100e-12 if b[n] else 130e-12))
    print(f"ddj_pp_ui = {result['ddj_pp_ui']:.4f}")
    analysed = [n for n in range(mux.FIRST_WINDOW, BITS) if bits[n] != bits[n - 1]]
    mean = np.mean([100.0 if bits[n] else 130.0 for n in analysed])
    assert result["ddj_pp_ui"] == pytest.approx(30 / 625, abs=0.001)
    assert result["delay_ps"] == pytest.approx(mean, abs=0.5)
    assert result["pulse_error_ui"] == pytest.approx(30 / 625, abs=0.001)
    assert result["path_skew_ps"] == pytest.approx(0, abs=0.5)
    assert result["mux_errors"] == 0
    assert result["bits_compared"] == 132


def test_late_path_shows_as_skew_and_jitter():
    result = analyse(synthetic(lambda n, b: 120e-12 if n % 4 == 2 else 100e-12))
    print(f"path_skew_ps = {result['path_skew_ps']:.2f}")
    assert result["path_skew_ps"] == pytest.approx(20, abs=0.5)
    assert result["ddj_pp_ui"] == pytest.approx(20 / 625, abs=0.001)


@pytest.mark.parametrize("one, zero", [(40e-12, 10e-12), (10e-12, 40e-12)])
def test_worst_isolated_pulse_is_taken(one, zero):
    def delay(n, b):
        if b[n - 2] == 0 and b[n - 1] == 1 and b[n] == 0:
            return 100e-12 + one
        if b[n - 2] == 1 and b[n - 1] == 0 and b[n] == 1:
            return 100e-12 + zero
        return 100e-12

    result = analyse(synthetic(delay))
    print(f"pulse_error_ui = {result['pulse_error_ui']:.4f}")
    assert result["pulse_error_ui"] == pytest.approx(40 / 625, abs=0.001)


def test_wrong_bit_is_counted():
    bits = prbs7(BITS)
    wrong = bits.copy()
    wrong[60] ^= 1
    result = analyse(synthetic(bits=bits, out_bits=wrong))
    assert result["mux_errors"] == 2


def test_glitch_is_counted():
    waves = synthetic()
    bits = prbs7(BITS)
    n = next(n for n in range(20, BITS) if bits[n] == bits[n - 1] == 0)
    glitch = (waves["time"] > T0 + n * UI + 150e-12) & (waves["time"] < T0 + n * UI + 200e-12)
    waves["out"] = np.where(glitch, VDD, waves["out"])
    assert analyse(waves)["mux_errors"] == 1


def test_crossings_follow_the_lane_rule_on_the_level():
    print("a wave that rests on vdd/2 rises where it reaches the level, as measure.crossings has it")
    time = np.arange(7.0)
    wave = np.array([0.0, 0.6, 0.6, 1.2, 1.2, 0.6, 0.0])
    times, directions = mux.crossings(time, wave, 0.6)
    assert times.tolist() == [1.0, 5.0] and directions.tolist() == [1, -1]


def test_crossings_come_in_time_order():
    print("a triangle through 0.6 V gives falling, rising, falling at 0.5, 1.5 and 3.5")
    time = np.arange(6.0)
    times, directions = mux.crossings(time, np.array([1.2, 0.0, 1.2, 1.2, 0.0, 0.0]), 0.6)
    assert times.tolist() == [0.5, 1.5, 3.5] and directions.tolist() == [-1, 1, -1]


def test_non_finite_out_fails_in_the_analysis():
    print("a nan on out handed straight to the analysis is refused")
    waves = synthetic()
    waves["out"] = waves["out"].copy()
    waves["out"][1000] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        analyse(waves)


def test_stream_order_must_be_prbs7():
    with pytest.raises(MeasurementError, match="PRBS7"):
        analyse(synthetic(order=(0, 3, 2, 1)))


def test_phase_order_is_checked():
    with pytest.raises(MeasurementError, match="order"):
        analyse(synthetic(phases=(0, 3, 2, 1)))


def test_flat_out_fails():
    waves = synthetic()
    waves["out"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError, match="never crosses"):
        analyse(waves)


def test_short_run_fails():
    waves = synthetic()
    keep = waves["time"] < T0 + 100 * UI
    with pytest.raises(MeasurementError, match="phase edges"):
        analyse({name: wave[keep] for name, wave in waves.items()})


def test_file_round_trip(tmp_path):
    waves = synthetic(lambda n, b: 100e-12 if b[n] else 110e-12)
    write(tmp_path / "waves.txt", waves)
    result = analyse(read_waves(tmp_path / "waves.txt"))
    assert result["ddj_pp_ui"] == pytest.approx(10 / 625, abs=0.001)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no waveform file"):
        read_waves(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    names = ["time", "vdd", *mux.PHASES, "q0", "q1", "q2", "out"]
    write(tmp_path / "waves.txt", synthetic(), names)
    with pytest.raises(MeasurementError, match="missing columns q3"):
        read_waves(tmp_path / "waves.txt")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write(path, synthetic())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="unreadable value"):
        read_waves(path)


def test_truncated_row_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write(path, synthetic())
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="line 501 has 10 values"):
        read_waves(path)


def test_non_finite_sample_fails(tmp_path):
    waves = synthetic()
    waves["out"] = waves["out"].copy()
    waves["out"][1000] = np.nan
    write(tmp_path / "waves.txt", waves)
    with pytest.raises(MeasurementError, match="non-finite"):
        read_waves(tmp_path / "waves.txt")
