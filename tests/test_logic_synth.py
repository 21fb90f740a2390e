# Synthesis report parsing
import pytest

from benches.logic_synth import SynthError, parse_stat, script

REPORT = """
=== swaplane_logic ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
    46812        - wires
       24        - ports
    {cells} 1.07E+06 cells
     1629 2.07E+04   sg13g2_a21o_1
     {flops}    6E+05   sg13g2_dfrbpq_1
       {set_flops}  2.3E+03   sg13g2_dfrbp_2
     3496  1.9E+04   sg13g2_inv_1

   Chip area for module '\\swaplane_logic': 1073205.768600
"""


def test_cells_flops_and_area():
    print("a report of 5,200 cells with 1,200 and 34 flip-flops")
    figures = parse_stat(REPORT.format(cells=5200, flops=1200, set_flops=34))
    assert figures == {"cells": 5200, "flops": 1234, "area_um2": pytest.approx(1073205.7686)}


def test_last_report_counts():
    print("two stat reports, the later one counts")
    text = REPORT.format(cells=9000, flops=10, set_flops=0) + REPORT.format(cells=4000, flops=20, set_flops=1)
    assert parse_stat(text)["cells"] == 4000


def test_missing_report_fails():
    with pytest.raises(SynthError, match="no stat report"):
        parse_stat("yosys log without a stat\n")


def test_garbled_count_fails():
    text = REPORT.format(cells="many", flops=1200, set_flops=34)
    with pytest.raises(SynthError, match="no cell count"):
        parse_stat(text)


def test_no_flops_fails():
    text = REPORT.format(cells=5200, flops=0, set_flops=0)
    with pytest.raises(SynthError, match="no flip-flop"):
        parse_stat(text)


def test_empty_rtl_folder_fails(tmp_path):
    with pytest.raises(SynthError, match="no SystemVerilog"):
        script(tmp_path, "slow.lib")
