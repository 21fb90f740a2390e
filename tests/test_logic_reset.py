# Reset test report and planted bug
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic_reset
from benches.logic_reset import ResetTestError, parse

CASES = Path(__file__).parent / "cases"


def report(counts, done=True):
    lines = [f"unknown {name} {unknown} of {width}" for name, (unknown, width) in counts.items()]
    return "\n".join(["reset: released", *lines, *(["reset: done"] if done else [])])


def clean():
    return {name: (0, 16) for name in logic_reset.OUTPUTS}


def test_counts_each_output():
    print("three outputs with 2, 5 and 1 unknown bits")
    counts = clean()
    counts["rot"] = (2, 16)
    counts["trim"] = (5, 320)
    counts["reg_rdata"] = (1, 16)
    parsed = parse(report(counts))
    assert parsed["rot"] == 2 and parsed["trim"] == 5 and parsed["reg_rdata"] == 1
    assert sum(parsed.values()) == 8


def test_missing_output_fails():
    counts = clean()
    del counts["detune"]
    with pytest.raises(ResetTestError, match="detune"):
        parse(report(counts))


def test_garbled_line_fails():
    text = report(clean()).replace("unknown band 0 of 16", "unknown band zero of 16")
    with pytest.raises(ResetTestError, match="unreadable"):
        parse(text)


def test_unfinished_run_fails():
    with pytest.raises(ResetTestError, match="did not finish"):
        parse(report(clean(), done=False))


def test_more_unknown_than_bits_fails():
    counts = clean()
    counts["ien"] = (17, 16)
    with pytest.raises(ResetTestError, match="ien"):
        parse(report(counts))


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(ResetTestError, match="no SystemVerilog"):
        logic_reset.sources(tmp_path)


def test_design_resets_every_output(tmp_path):
    print("reset test on rtl/")
    counts = logic_reset.run(folder=tmp_path / "run")
    assert sum(counts.values()) == 0, counts


def test_relative_run_folder(tmp_path, monkeypatch):
    print("reset test with the run folder given relative to the working folder")
    monkeypatch.chdir(tmp_path)
    counts = logic_reset.run(folder=Path("build") / "reset")
    assert sum(counts.values()) == 0, counts
    assert (tmp_path / "build" / "reset" / "logic_reset.log").exists()


def test_planted_register_without_reset_is_caught(tmp_path):
    print("reset test on a copy of rtl/ with the phase-gain register's reset removed")
    copy = tmp_path / "rtl"
    shutil.copytree(logic_reset.ROOT / "rtl", copy, ignore=shutil.ignore_patterns("*.md"))
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(CASES / "logic_reset_bug.patch")],
                   check=True, capture_output=True)
    counts = logic_reset.run(copy, tmp_path / "run")
    assert counts["reg_rdata"] == 8
    assert sum(counts.values()) == 8
