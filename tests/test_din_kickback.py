# din_kickback deck tests on known-answer stand-ins
import shutil

import pytest

from benches import spice

DECK = spice.ROOT / "benches" / "din_kickback.sp"
CASES = spice.ROOT / "tests" / "cases"


def run_on(stand_in, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / stand_in, folder / "cells.spice")
    deck = spice.compose(DECK.read_text(), "tt")
    return spice.values(spice.run(deck, folder, "din_kickback"))


def test_settling_reference_is_not_read_as_kickback(tmp_path):
    # vref moves about 50 mV with a 2.2 ns time constant, still 3 mV between 7.5 and 15 ns
    figures = run_on("din_kickback_drift.spice", tmp_path)
    assert figures["vref_kick_pp_mv"] < 0.1
    assert figures["din_kick_pp_mv"] < 0.1
    assert figures["pad_kick_pp_mv"] < 0.1
