# din_kickback deck tests on known-answer stand-ins
import pytest

import stand_ins


def run_on(stand_in, folder):
    return stand_ins.run_on("din_kickback", stand_in, folder)


def test_settling_reference_is_not_read_as_kickback(tmp_path):
    # vref moves about 50 mV with a 2.2 ns time constant, still 3 mV between 7.5 and 15 ns
    figures = run_on("din_kickback_drift.spice", tmp_path)
    assert figures["vref_kick_pp_mv"] < 0.1
    assert figures["din_kick_pp_mv"] < 0.1
    assert figures["pad_kick_pp_mv"] < 0.1
