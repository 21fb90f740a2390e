# Block decks run on known-answer stand-ins
import shutil

import pytest

from benches import spice

CASES = spice.ROOT / "tests" / "cases"


def run_on(deck, stand_in, folder):
    """Figures of benches/DECK.sp at tt with the cells of tests/cases/STAND_IN in place of the blocks."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / stand_in, folder / "cells.spice")
    text = spice.compose((spice.ROOT / "benches" / f"{deck}.sp").read_text(), "tt")
    return spice.values(spice.run(text, folder, deck))
