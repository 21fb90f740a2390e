# Rot-to-rot offset and the centring checks
import re
import subprocess
from pathlib import Path

import pytest

from benches import logic

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^phase num (-?\d+) rot (\d) span (\d+) phase (\d+) extra (-?\d+)$")

TESTBENCH = """
module phase_unit_tb;
    logic clk = 0, rst_n = 0, in_valid = 0, in_rot = 0;
    logic signed [8:0] in_num = 0;
    logic [11:0] in_recip = 12'd128;
    logic [6:0] in_span = 0;
    logic out_valid, out_rot, out_flag;
    logic [3:0] out_lane;
    logic [5:0] out_k;
    logic [7:0] out_phase, out_swing;
    logic [2:0] out_tag;
    logic signed [7:0] out_asin;
    logic signed [6:0] out_extra;

    phase_unit unit (.clk(clk), .rst_n(rst_n), .gain(8'd108), .in_valid(in_valid), .in_lane(4'd0),
                     .in_rot(in_rot), .in_k(6'd0), .in_num(in_num), .in_recip(in_recip), .in_span(in_span),
                     .in_flag(1'b1), .in_tag(3'd0), .out_valid(out_valid), .out_lane(out_lane),
                     .out_rot(out_rot), .out_k(out_k), .out_phase(out_phase), .out_flag(out_flag),
                     .out_tag(out_tag), .out_asin(out_asin), .out_swing(out_swing), .out_extra(out_extra));

    always #5 clk = ~clk;

    task automatic probe(input int num, input bit rot, input int span);
        @(negedge clk);
        in_num = num; in_rot = rot; in_span = span; in_valid = 1;
        @(negedge clk);
        in_valid = 0;
        @(negedge clk);
        $display("phase num %0d rot %0d span %0d phase %0d extra %0d", num, rot, span, out_phase, out_extra);
    endtask

    initial begin
        #12 rst_n = 1;
        probe(16, 1, 26);
        probe(-16, 1, 26);
        probe(16, 0, 26);
        probe(-16, 0, 26);
        probe(16, 1, 0);
        probe(32, 1, 13);
        $display("phase done");
        $finish;
    end
endmodule
"""


def run_phase_unit(tmp_path):
    bench = tmp_path / "phase_unit_tb.sv"
    bench.write_text(TESTBENCH)
    image = tmp_path / "phase.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "phase_unit_tb", "-o", str(image), str(ROOT / "rtl" / "phase_unit.sv"),
                    str(bench)], check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    assert "phase done" in output, output
    found = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if match:
            num, rot, span, phase, extra = (int(value) for value in match.groups())
            found[(num, rot, span)] = (phase, extra)
    return found


def test_rot_one_lies_half_a_ui_plus_the_counted_offset(tmp_path):
    # x = 0.5 (num 16 over a reciprocal of 128) is asin 34/64 rad and 57/256 UI at a gain of 108/256.
    # A span of 26 counts gives 32 * 26 / 128, so 6/256 UI beyond half a UI, with the sign of the side.
    print("phase unit at x = +-0.5, span 26 and 0, and x = 1 with span 13")
    found = run_phase_unit(tmp_path)
    assert found[(16, 1, 26)] == (57 + 128 + 6, 6)
    assert found[(-16, 1, 26)] == ((-57 + 128 - 6) % 256, -6)
    assert found[(16, 0, 26)] == (57, 6)
    assert found[(-16, 0, 26)] == ((-57) % 256, -6)
    assert found[(16, 1, 0)] == (57 + 128, 0)
    assert found[(32, 1, 13)][1] == 6


def lane(index, error, phases, step):
    return dict(lane=index, locked=error is not None, centre_error_ui=error, phases_ui=phases, step_ui=step,
                skew_ui=0.0, detune=30, rot=0)


def test_spread_bound_is_half_the_spread_and_half_a_step():
    print("phases -0.02 to +0.03 UI and a 0.02 UI step give 0.035 UI")
    assert logic.spread_bound(lane(1, 0.03, [-0.02, 0.01, 0.03, -0.01], 0.02)) == pytest.approx(0.035)
    assert logic.spread_bound(lane(1, 0.03, [0.03, -0.01, -0.02, 0.01], 0.04)) == pytest.approx(0.045)


def spread_run(entries, trained=1):
    return dict(case="stage0", dies={"a": dict(lanes=entries, trained=trained, registers={})})


@pytest.mark.parametrize("order", [1, -1])
def test_spread_check_finds_the_one_lane_beyond_its_bound(order):
    print(f"lane beyond its bound {'last' if order > 0 else 'first'}")
    entries = [lane(0, None, None, None)] + [lane(index, 0.02, [-0.02, 0.02, 0.0, 0.0], 0.02)
                                              for index in range(1, 16)]
    entries[15 if order > 0 else 1] = lane(15 if order > 0 else 1, 0.031, [-0.02, 0.02, 0.0, 0.0], 0.02)
    checks = logic.check_spread(spread_run(entries), "stage 0")
    failed = [entry for entry in checks if not entry["ok"]]
    assert len(checks) == 16 and len(failed) == 1
    assert f"lane {15 if order > 0 else 1} " in failed[0]["check"]


def test_spread_check_fails_an_unlocked_lane_and_an_untrained_die():
    print("unlocked lane 3 and a die that never trained")
    entries = [lane(index, 0.01, [0.0, 0.01, 0.0, 0.0], 0.02) for index in range(16)]
    entries[3] = lane(3, None, None, None)
    checks = logic.check_spread(spread_run(entries, trained=0), "stage 0")
    assert [entry["ok"] for entry in checks].count(False) == 2


def no_window_run(no_window, lane_failed):
    registers = {"no_window": no_window, "lane_failed": lane_failed}
    return dict(case="stage0", dies={"a": dict(lanes=[], trained=1, registers=registers)})


def test_no_window_flag_of_the_dead_lane_only():
    print("NO_WINDOW 0x0001 passes, 0x0000, 0x0003 and no register fail")
    assert all(entry["ok"] for entry in logic.check_no_window(no_window_run(0x0001, 0x0001)))
    assert not all(entry["ok"] for entry in logic.check_no_window(no_window_run(0x0000, 0x0001)))
    assert not all(entry["ok"] for entry in logic.check_no_window(no_window_run(0x0003, 0x0003)))
    assert not all(entry["ok"] for entry in logic.check_no_window(no_window_run(None, None)))


def test_step_line_in_training_order():
    print("word clocks per step, and a die without them")
    die = {"step_words": {"sweep": 7000, "calibration": 554, "band scan": 2590, "edge search": 1162,
                          "recount": 865, "link": 900}}
    assert logic.step_line(die) == ("calibration 554, band scan 2,590, edge search 1,162, recount 865, "
                                    "sweep 7,000, link 900")
    assert logic.step_line({}) == "no step times recorded"


def test_listed_misses_are_counted_apart():
    print("one failed check in a listed case and two in an unlisted one")
    listed = next(iter(logic.KNOWN_MISSES))
    cases = {listed: [dict(check="a", ok=False, detail=""), dict(check="b", ok=True, detail="")],
             "training from reset": [dict(check="c", ok=False, detail=""), dict(check="d", ok=False, detail="")]}
    failures, misses, lines = logic.tally(cases)
    assert (failures, misses) == (2, 1)
    assert "listed miss" in lines[0] and "listed miss" not in lines[1]


def test_centre_check_takes_its_bound_and_fails_an_unlocked_lane():
    print("0.040 UI against 0.05 UI passes, 0.051 UI and an unlocked lane fail")
    checks = []
    logic.check_centre(checks, "lane 1", lane(1, 0.040, None, None), 0.05, " from the window centre")
    logic.check_centre(checks, "lane 2", lane(2, 0.051, None, None), 0.05)
    logic.check_centre(checks, "lane 3", lane(3, None, None, None), 0.05)
    logic.check_centre(checks, "lane 4", lane(4, 0.01, None, None), None)
    assert [entry["ok"] for entry in checks] == [True, False, False, False]
    assert checks[0]["detail"] == "0.040 UI from the window centre"
    assert checks[1]["detail"] == "0.051 UI"
    assert checks[2]["detail"] == checks[3]["detail"] == "lane not locked"


def test_lock_offset_check_fails_a_lane_off_its_centre():
    print("lock offset lanes 3 and 9, one 0.06 UI off its centre, in both orders")
    for off in (3, 9):
        entries = [dict(lane(index, 0.06 if index == off else 0.02, None, None), band=2) for index in range(16)]
        result = dict(expected={"3": dict(band=2, centre_code=40), "9": dict(band=2, centre_code=24)},
                      dies={"a": dict(lanes=entries, trained=1)})
        failed = [entry for entry in logic.check_lock_offset(result) if not entry["ok"]]
        assert len(failed) == 1 and f"lane {off} within" in failed[0]["check"]
