# Synthesis report parsing
from pathlib import Path

import pytest

from benches.logic_synth import SynthError, parse_modules, parse_stat, script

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


MODULE = """
=== {name} ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
       40        - wires
    {cells} 5.0E+03 cells
       {flops}  1.2E+03   sg13g2_dfrbpq_1
       12  1.1E+02   sg13g2_nand2_1
"""

HIERARCHY = """
=== design hierarchy ===

     9999 1.0E+06 swaplane_logic
"""


def hierarchical(*modules):
    return "7. Printing statistics.\n" + "".join(MODULE.format(name=name, cells=cells, flops=flops)
                                                 for name, cells, flops in modules) + HIERARCHY


def test_modules_summed_over_instances():
    print("two lanes of 300 and 310 cells, and the top")
    text = hierarchical(("swaplane_logic", 900, 20), ("rx_lane$swaplane_logic.lane[0].receiver", 300, 40),
                        ("rx_lane$swaplane_logic.lane[1].receiver", 310, 41))
    modules = parse_modules(text)
    assert modules["rx_lane"] == {"instances": 2, "cells": 610, "flops": 81}
    assert modules["swaplane_logic"] == {"instances": 1, "cells": 900, "flops": 20}


def test_modules_report_without_top_fails():
    print("a hierarchical report that lacks the top")
    with pytest.raises(SynthError, match="no stat report for swaplane_logic"):
        parse_modules(hierarchical(("rx_lane$swaplane_logic.lane[0].receiver", 300, 40)))


def test_modules_garbled_count_fails():
    print("a module whose cell count is not a number")
    with pytest.raises(SynthError, match="no cell count for module rx_lane"):
        parse_modules(hierarchical(("swaplane_logic", 900, 20), ("rx_lane$x", "lots", 40)))


def test_modules_missing_report_fails():
    print("a log without any stat report")
    with pytest.raises(SynthError, match="no stat report in the log"):
        parse_modules("yosys ran but printed nothing\n")


def test_relative_rtl_folder_is_made_absolute(tmp_path, monkeypatch):
    print("an RTL folder given relative to the working folder, as yosys runs in the run folder")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "top.sv").write_text("module top; endmodule\n")
    monkeypatch.chdir(tmp_path)
    text = script(Path("rtl"), "slow.lib")
    assert str(tmp_path / "rtl" / "top.sv") in text


def test_modules_script_keeps_the_hierarchy(tmp_path):
    print("the breakdown run keeps the hierarchy and does not flatten")
    (tmp_path / "top.sv").write_text("module top; endmodule\n")
    text = script(tmp_path, "slow.lib", modules=True)
    assert "--keep-hierarchy" in text and "-flatten" not in text
