# des4to8_start deck tests on known-answer stand-ins
import pytest

from benches import spice

import stand_ins


def run_on(stand_in, folder):
    return stand_ins.run_on("des4to8_start", stand_in, folder)


def test_start_states_that_hold_pass(tmp_path):
    figures = run_on("des4to8_start_held.spice", tmp_path)
    assert figures["start_state_error_mv"] < 1
    assert figures["start_ck200_mhz_min"] == pytest.approx(200, rel=0.01)


def test_start_state_that_did_not_hold_voids_the_run(tmp_path):
    # the pinned nodes start at 0 V where the deck sets 1.2 V and 0.6 V
    with pytest.raises(spice.SimulationError):
        run_on("des4to8_start_pinned.spice", tmp_path)
    log = (tmp_path / "des4to8_start.log").read_text()
    assert "Error: xfree01.half_lag started at 0 V, not at its .ic state of 1.2 V" in log
    assert "Error: xfree_mid.half started at 0 V, not at its .ic state of 0.6 V" in log
    assert "xfree00.half started" not in log
