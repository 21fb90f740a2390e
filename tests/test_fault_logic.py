# Logic fault patch
import subprocess
import sys
from pathlib import Path

import pytest

from benches import logic

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "fault_logic.patch"


def test_patch_says_it_is_a_test_bug():
    print("reading the first line of the fault patch")
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()


def test_patch_applies_to_a_copy_only(tmp_path):
    print("applying the fault patch to a copy of rtl/")
    before = (ROOT / "rtl" / "lane_train.sv").read_text()
    copy = logic.patched_copy(PATCH, tmp_path / "copy")
    assert (copy / "lane_train.sv").read_text() != before
    assert (ROOT / "rtl" / "lane_train.sv").read_text() == before


def test_patch_without_header_is_refused(tmp_path):
    print("a patch that does not say it is a test bug")
    plain = tmp_path / "plain.patch"
    plain.write_text("\n".join(PATCH.read_text().splitlines()[3:]) + "\n")
    with pytest.raises(logic.BenchError, match="deliberate test bug"):
        logic.patched_copy(plain, tmp_path / "copy")


def test_missing_patch_is_refused(tmp_path):
    print("a patch file that does not exist")
    with pytest.raises(logic.BenchError, match="does not exist"):
        logic.patched_copy(tmp_path / "none.patch", tmp_path / "copy")


def test_calibration_case_catches_the_fault(tmp_path):
    print("running the calibration case on the patched logic (about a minute)")
    completed = subprocess.run(
        [sys.executable, "-m", "benches.logic", "--fault", str(PATCH), "--only", "calibration", "--no-reset-test",
         "--folder", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(completed.stdout[-2000:])
    assert completed.returncode == 0, completed.stderr[-2000:]
    assert ": caught (" in completed.stdout


def test_calibration_case_passes_on_the_clean_logic(tmp_path):
    print("running the calibration case on rtl/ as it is (about half a minute)")
    completed = subprocess.run(
        [sys.executable, "-m", "benches.logic", "--only", "calibration", "--no-reset-test", "--strict",
         "--folder", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(completed.stdout[-2000:])
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]
    assert "failures = 0" in completed.stdout.splitlines()
