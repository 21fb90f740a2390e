# Lane run analysis
import numpy as np
import pytest

from benches import lane
from model.prbs import prbs7
from waves import UI, levels, nrz, toggling

PERIOD = lane.PERIOD
VDD = 1.2
CK200_FIRST = 5e-9
LOCK = 30e-9
STOP = 120e-9
TX_START = CK200_FIRST + 2 * PERIOD + 2 * UI
RX_DELAY = 2 * UI
APERTURE = 35e-12
WORD_OFFSET = 12
SUPPLY_MA = dict(tx=5.0, rx=1.0, ring=1.0, clock=16.0)


def lane_columns(errors_ui):
    """A locked lane: PRBS7 at tout from TX_START and at din 2 UI later at 400 mV about a 200 mV vref,
    des4to8 words WORD_OFFSET bits into the sent stream, and clock k deciding errors_ui[k] UI from the
    centre of its bit, with constant supply currents and 1.2 V phase sources into 1 kohm."""
    t = np.arange(0, STOP, 10e-12)
    bits = prbs7(256)
    rx_start = TX_START + RX_DELAY
    columns = {"time": t, "v(tout)": nrz(t, bits, TX_START, VDD), "v(din)": nrz(t, bits, rx_start, 0.4),
               "v(vref)": np.full_like(t, 0.2)}

    # des4to8 words, each settled half a word clock before the rising edge that reads it
    edges = LOCK + 1e-9 + np.arange(18) * 2 * PERIOD
    columns["v(rxck200)"] = toggling(t, np.sort(np.concatenate([edges, edges + PERIOD])))
    for pin in range(8):
        words = [bits[WORD_OFFSET + 8 * word + pin] for word in range(edges.size)]
        columns[f"v(rxd{pin})"] = levels(t, edges - PERIOD, words)

    # forwarded clock pads and the four sampler clocks, one forwarded period apart
    pads = 2e-9 + np.arange(int(STOP / PERIOD) - 1) * PERIOD
    difference = toggling(t, np.sort(np.concatenate([pads, pads + PERIOD / 2])), high=0.3) - 0.15
    columns["v(ckp_rx)"], columns["v(ckn_rx)"] = 0.6 + difference, 0.6 - difference
    for index, clock in enumerate(lane.CLOCKS):
        rises = rx_start + (0.5 + index + errors_ui[index]) * UI - APERTURE + np.arange(int(STOP / PERIOD) - 4) * PERIOD
        columns[f"v({clock})"] = toggling(t, np.sort(np.concatenate([rises, rises + PERIOD / 2])))

    # supplies and phase sources
    for name, current in SUPPLY_MA.items():
        columns[f"i(v{name})"] = np.full_like(t, -current * 1e-3)
    for name in lane.PHASES:
        columns[f"v(src_{name})"] = np.full_like(t, VDD)
        columns[f"i(vsrc_{name})"] = np.full_like(t, -VDD / 1000)
    return columns, bits


@pytest.mark.parametrize("errors_ui", [(0.05, -0.12, 0.02, 0.08), (0.08, 0.02, -0.12, 0.05)],
                         ids=["ck90 worst", "ck180 worst"])
def test_analyse_a_locked_lane(errors_ui):
    print(f"locked lane with sampler errors {errors_ui} UI: no bit errors, a 400 mV eye and a worst error of 0.12 UI")
    columns, bits = lane_columns(errors_ui)
    figures, opening, rx_start = lane.analyse(columns, bits, CK200_FIRST, LOCK, VDD, APERTURE)
    assert rx_start == pytest.approx(TX_START + RX_DELAY, abs=1e-15)
    assert (figures["bit_errors"], figures["bits_compared"]) == (0, 144)
    assert figures["latency_bits"] == pytest.approx((LOCK + 1e-9 - TX_START) / UI - WORD_OFFSET)
    assert figures["runner_up_errors"] >= 0.25 * 144
    assert figures["eye_height_mv"] == pytest.approx(400.0, abs=0.5)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.02)
    assert figures["vref_mv"] == pytest.approx(200.0)
    assert figures["victim_first_bit_ns"] == pytest.approx(TX_START * 1e9)
    assert figures["aggressor_first_bit_ns"] == pytest.approx((CK200_FIRST + 2 * PERIOD) * 1e9)
    for index, error in enumerate(errors_ui):
        assert figures[f"sampling_error_ui_s{index}"] == pytest.approx(error, abs=1e-3)
    assert figures["sampling_error_ui"] == pytest.approx(0.12, abs=1e-3)
    assert figures["phase_drift_ui"] == pytest.approx(0.0, abs=1e-6)
    assert figures["energy_tx_pj_per_bit"] == pytest.approx(1.2 * 5e-3 * UI * 1e12)
    assert figures["energy_clock_pj_per_bit"] == pytest.approx(1.2 * 1e-3 * UI * 1e12)
    assert figures["energy_phases_pj_per_bit"] == pytest.approx(4 * 1.44e-3 * UI * 1e12)
    assert figures["energy_pj_per_bit"] == pytest.approx((1.2 * (7e-3 + 16e-3 / 16) + 5.76e-3) * UI * 1e12)


def test_analyse_fails_on_a_wrong_word_or_a_stopped_clock():
    print("a flipped bit in one received word, and a clock that stops at lock, each fail the run")
    columns, bits = lane_columns((0.0, 0.0, 0.0, 0.0))
    flipped = dict(columns)
    edge = LOCK + 1e-9 + 5 * 2 * PERIOD
    window = (columns["time"] > edge - PERIOD) & (columns["time"] < edge + PERIOD / 2)
    flipped["v(rxd3)"] = np.where(window, VDD - columns["v(rxd3)"], columns["v(rxd3)"])
    with pytest.raises(lane.LaneError, match="1 of 144 bits wrong"):
        lane.analyse(flipped, bits, CK200_FIRST, LOCK, VDD, APERTURE)
    stopped = dict(columns)
    stopped["v(ck180)"] = np.where(columns["time"] < LOCK, columns["v(ck180)"], 0.0)
    with pytest.raises(lane.LaneError, match="ck180 stopped"):
        lane.analyse(stopped, bits, CK200_FIRST, LOCK, VDD, APERTURE)
