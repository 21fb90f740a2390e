# PRBS generator and checker in Icarus
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^prbs (\w+) errors (\d+) bad_words (\d+) inverted_words (\d+)$")


def run(tmp_path):
    image = tmp_path / "prbs.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "logic_prbs_tb", "-o", str(image), str(ROOT / "rtl" / "prbs_gen.sv"),
                    str(ROOT / "rtl" / "prbs_check.sv"), str(ROOT / "rtl" / "clock_gate.sv"),
                    str(ROOT / "benches" / "logic_prbs_tb.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    assert "prbs done" in output, output
    results = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if match:
            results[match.group(1)] = tuple(int(value) for value in match.groups()[1:])
    return results


def test_checker_counts_each_bit_error_three_times(tmp_path):
    print("PRBS7 and PRBS31 words from a lane-1 generator, clean and with one flipped bit")
    results = run(tmp_path)
    assert results["prbs7_clean"][:2] == (0, 0)
    assert results["prbs31_clean"][0] == 0

    # one flipped bit shows at itself and at both taps of the polynomial
    assert results["prbs7_one_error"][0] == 3
    assert results["prbs31_one_error"][0] == 3
    assert 1 <= results["prbs7_one_error"][1] <= 2


def test_inverted_prbs7_passes_as_inverted(tmp_path):
    print("inverted PRBS7: no errors, every word seen as inverted")
    errors, bad_words, inverted_words = run(tmp_path)["inverted7_clean"]
    assert (errors, bad_words) == (0, 0)
    assert inverted_words >= 64
