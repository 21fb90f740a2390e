# rx_front deck tests on known-answer stand-ins
import math

import pytest

from benches import spice

import stand_ins


def run_on(stand_in, folder):
    return stand_ins.run_on("rx_front", stand_in, folder)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run_on("rx_front_standin.spice", tmp_path_factory.mktemp("rx_front"))


def test_termination_reads_its_resistance(figures):
    assert figures["term_ohm"] == pytest.approx(45, rel=0.002)


def test_divider_ratio_and_current(figures):
    assert figures["vref_ratio"] == pytest.approx(0.2, rel=0.005)
    assert figures["vref_mv"] == pytest.approx(240, rel=0.005)
    assert figures["vref_div_current_ua"] == pytest.approx(80, rel=0.005)
    assert figures["vref_div_running_ua"] == pytest.approx(80, rel=0.01)


def test_switch_error_follows_the_leak(figures):
    pad = 0.9 * 45 / 95
    expected = (pad - 0.24) * 400 / 1.0004e6 * 1000
    assert figures["cal_mux_error_high_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["cal_mux_error_low_mv"] == pytest.approx(0.24 * 400 / 1.0004e6 * 1000, rel=0.02)


def test_pole_of_a_known_rc(figures):
    expected = 1 / (2 * math.pi * 400 * 50e-15) / 1e9
    assert figures["cal_mux_pole_ghz"] == pytest.approx(expected, rel=0.02)
    assert figures["cal_mux_pole_mid_ghz"] == pytest.approx(expected, rel=0.02)
    assert figures["cal_mux_pole_all_eval_ghz"] == pytest.approx(expected, rel=0.02)


def test_quiet_reference_shows_no_ripple(figures):
    assert figures["vref_ripple_mv"] < 0.2
    pad = 0.9 * 45 / 95
    assert figures["vref_kick_shift_mv"] == pytest.approx(-1000 * pad / 2 * 2400 / 1.0028e6, rel=0.05)


def test_ripple_and_shift_of_a_known_divider(tmp_path):
    figures = run_on("rx_front_kick.spice", tmp_path)
    pad = 0.9 * 45 / 95
    share = 2400 / (400 + 24000 + 2400)
    assert figures["vref_ripple_mv"] == pytest.approx(1000 * pad * share, rel=0.03)
    assert figures["vref_kick_shift_mv"] == pytest.approx(-1000 * pad / 2 * share, rel=0.05)


def test_open_switch_fails_the_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        run_on("rx_front_open.spice", tmp_path)
