# Transmitter bench analysis
import numpy as np
import pytest

from benches import lane, tx
from model.prbs import prbs7
from waves import UI, nrz, toggling

VDD = 1.2
FIRST_BIT = 10e-9


def transmitter_columns(setups_ui, jitter_ui=0.0, flipped=(), delay=312.5e-12, pad_v=0.4, lead_ui=2.3):
    """Phases 1 UI apart, each tq changing setups_ui[k] UI before its window opens, tout carrying PRBS7
    from FIRST_BIT + lead_ui UI with edges alternately jitter_ui early and late, and rx_pad the unflipped
    bits delay later at pad_v."""
    t = np.arange(0, FIRST_BIT + 200 * UI, 10e-12)
    columns = {"time": t}
    for index, phase in enumerate(tx.PHASES):
        toggles = lane.PHASE_START + index * UI + np.arange(0, int(t[-1] / (2 * UI)) - 2) * 2 * UI
        columns[f"v({phase})"] = toggling(t, toggles)
        rises = toggles[::2]
        changes = rises - setups_ui[index] * UI
        columns[f"v(tq{index})"] = toggling(t, changes)
    bits = prbs7(220)
    start = FIRST_BIT + lead_ui * UI
    jitter = jitter_ui * UI * np.where(np.arange(bits.size) % 2, 1.0, -1.0)
    sent = bits.copy()
    sent[list(flipped)] ^= 1
    columns["v(tout)"] = nrz(t, sent, start, VDD, jitter)
    columns["v(rx_pad)"] = nrz(t, bits, start, pad_v, delay=delay)
    return columns, bits


@pytest.mark.parametrize("setups_ui", [(0.3, 0.2, 0.4, 0.35), (0.4, 0.35, 0.3, 0.2)], ids=["q1 worst", "q3 worst"])
def test_margins_take_the_worst_q_in_either_order(setups_ui):
    print(f"tq changing {setups_ui} UI before its window: worst setup 0.2 UI, worst hold 3 - 0.4 UI")
    columns, bits = transmitter_columns(setups_ui)
    figures = tx.analyse(columns, bits, FIRST_BIT, VDD)
    for index, setup in enumerate(setups_ui):
        assert figures[f"q{index}_setup_ui"] == pytest.approx(setup, abs=1e-3)
        assert figures[f"q{index}_hold_ui"] == pytest.approx(3 - setup, abs=1e-3)
    assert figures["q_setup_ui"] == pytest.approx(0.2, abs=1e-3)
    assert figures["q_hold_ui"] == pytest.approx(2.6, abs=1e-3)


def test_known_jitter_errors_delay_and_pad_eye():
    print("tout edges 0.02 UI early and late with two flipped bits, rx_pad 312.5 ps later at 400 mV")
    columns, bits = transmitter_columns((0.3, 0.3, 0.3, 0.3), jitter_ui=0.02, flipped=(40, 90))
    figures = tx.analyse(columns, bits, FIRST_BIT, VDD)
    assert figures["out_jitter_pp_ui"] == pytest.approx(0.04, abs=1e-3)
    assert figures["out_bit_errors"] == 2
    assert figures["out_bits"] == 192 - 6

    # locate finds each start on its own grid of UI / 64, so the delay holds one step of either
    assert figures["channel_delay_ps"] == pytest.approx(312.5, abs=UI / 64 * 1e12 + 0.1)
    assert figures["pad_eye_height_mv"] == pytest.approx(400.0, abs=1.0)
    assert figures["pad_eye_width_ui"] == pytest.approx(1.0, abs=0.03)


def test_whole_ui_start_keeps_its_first_bit():
    print("tout starting exactly at the first bit: the bits from 8 UI on, 195 - 8 of them, are all compared")
    columns, bits = transmitter_columns((0.3, 0.3, 0.3, 0.3), lead_ui=0.0)
    figures = tx.analyse(columns, bits, FIRST_BIT, VDD)
    assert figures["out_bits"] == 195 - 8
    assert figures["out_bit_errors"] == 0


def test_a_missing_node_fails():
    columns, bits = transmitter_columns((0.3, 0.3, 0.3, 0.3))
    del columns["v(tq2)"]
    with pytest.raises(lane.LaneError, match="tq2"):
        tx.analyse(columns, bits, FIRST_BIT, VDD)
