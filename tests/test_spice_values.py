# Printed figures of a run
import pytest

from benches import spice

LOG = """Circuit: bench
aperture_ps = 34.5
  offset_mv = -2.25e+00
note: not a figure = 3
edge_ps = inf
"""


class BenchError(Exception):
    pass


def test_values_read_name_equals_number_lines_with_their_sign():
    print("two figures, one negative in exponent form, and an infinite one")
    found = spice.values(LOG)
    assert found == {"aperture_ps": 34.5, "offset_mv": -2.25, "edge_ps": float("inf")}


def test_values_refuse_a_garbled_number():
    with pytest.raises(spice.SimulationError, match="garbled figure: offset_mv = 1.2.3"):
        spice.values("offset_mv = 1.2.3\n")


def test_figures_keep_only_the_named_ones():
    assert spice.figures(LOG, ["offset_mv"]) == {"offset_mv": -2.25}


@pytest.mark.parametrize("text, names, message", [
    (LOG, ["aperture_ps", "delay_ps"], "the sampler bench printed no delay_ps"),
    (LOG, ["edge_ps"], "the sampler bench printed edge_ps as nan or inf"),
    ("delay_ps = nan\n", ["delay_ps"], "delay_ps as nan"),
    ("delay_ps = 3e\n", ["delay_ps"], "the sampler bench: the run printed a garbled figure"),
    ("", ["delay_ps"], "printed no delay_ps"),
])
def test_figures_refuse_missing_or_garbled_figures_with_the_callers_error(text, names, message):
    print(f"{names} from {text.splitlines()[:1]} is refused")
    with pytest.raises(BenchError, match=message):
        spice.figures(text, names, BenchError, "the sampler bench")
