# Model bench checks
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from benches import blocks, sampler_offset, signoff_bench
from model import pulse

ROOT = Path(__file__).resolve().parents[1]


def fake_logic(monkeypatch, train):
    logic = types.ModuleType("benches.logic")
    logic.BenchError = type("BenchError", (Exception,), {})
    logic.train = train
    monkeypatch.setitem(sys.modules, "benches.logic", logic)
    return logic


def test_training_figures_come_from_the_logic(monkeypatch, tmp_path):
    print("a training that returns both figures is passed through, one that misses one is refused")
    logic = fake_logic(monkeypatch, lambda card_path, folder: dict(training_word_clocks=12600, centre_error_ui=0.02,
                                                                   lanes=[]))
    assert signoff_bench.training(tmp_path / "card.json", tmp_path)["training_word_clocks"] == 12600
    logic.train = lambda card_path, folder: dict(training_word_clocks=12600)
    with pytest.raises(blocks.BlockError, match="centre_error_ui"):
        signoff_bench.training(tmp_path / "card.json", tmp_path)


def test_training_without_mission_is_refused(monkeypatch, tmp_path):
    print("a die that never reached mission gives no word count, which is an error and not a zero")
    fake_logic(monkeypatch, lambda card_path, folder: dict(training_word_clocks=None, centre_error_ui=0.02))
    with pytest.raises(blocks.BlockError, match="training_word_clocks"):
        signoff_bench.training(tmp_path / "card.json", tmp_path)


def test_failed_training_run_is_a_block_error(monkeypatch, tmp_path):
    print("a simulation failure of the training comes back as a clear bench error")
    logic = fake_logic(monkeypatch, None)

    def broken(card_path, folder):
        raise logic.BenchError("simulation wrote no result")

    logic.train = broken
    with pytest.raises(blocks.BlockError, match="simulation wrote no result"):
        signoff_bench.training(tmp_path / "card.json", tmp_path)


def test_model_bench_fails_without_ngspice(tmp_path):
    print("the model bench exits non-zero with a clear message when ngspice cannot be started")
    env = {"PATH": str(tmp_path), "HOME": str(tmp_path), "PDK_ROOT": "/nonexistent"}
    done = subprocess.run([sys.executable, "-m", "benches.signoff_bench", "model", "--corner", "tt", "--jobs", "1",
                           "--folder", str(tmp_path / "run")], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode != 0
    assert "model bench failed" in done.stderr
    assert "Traceback" not in done.stderr


def test_model_bench_refuses_an_unknown_corner(tmp_path):
    print("corner nokit is refused")
    done = subprocess.run([sys.executable, "-m", "benches.signoff_bench", "model", "--corner", "nokit", "--jobs", "1",
                           "--folder", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "unknown corner" in done.stderr


def test_no_cut_reaches_the_model_bench(monkeypatch, tmp_path, capsys):
    print("--card --no-cut asks for the card without the lane cuts, and the figures are printed")
    monkeypatch.setenv("SWAPLANE_SLOT_RANK", "")
    seen = {}

    def bench(corner, folder, jobs, with_card, cut):
        seen.update(with_card=with_card, cut=cut)
        return dict(jitter_ps=8.0, noise_mv=5.0, margin_offset_mv=2.35, training_word_clocks=13000), None

    monkeypatch.setattr(signoff_bench, "model_bench", bench)
    assert signoff_bench.model_main(["model", "--card", "--no-cut", "--folder", str(tmp_path)]) == 0
    assert seen == dict(with_card=True, cut=False)
    assert "training_word_clocks = 13000" in capsys.readouterr().out


def test_garbled_mismatch_run_fails_the_model_bench(monkeypatch, tmp_path, capsys):
    print("a mismatch run that the offset parser refuses ends the model bench with its message, not a traceback")
    monkeypatch.setenv("SWAPLANE_SLOT_RANK", "")
    monkeypatch.delenv("SWAPLANE_TIMES", raising=False)
    def garbled(corner, seeds, folder, jobs):
        raise sampler_offset.OffsetError("seed 1: untrimmed_offset_mv is not sampler 0's untrimmed offset")

    monkeypatch.setattr(blocks, "submit_benches", lambda pool, corner, folder, seconds: {})
    monkeypatch.setattr(sampler_offset, "offsets", garbled)
    assert signoff_bench.model_main(["model", "--jobs", "1", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().err == ("model bench failed: the mismatch bench failed: seed 1: untrimmed_offset_mv "
                                       "is not sampler 0's untrimmed offset\n")


def test_lane_bench_failure_is_reported_and_timed(monkeypatch, tmp_path, capsys):
    print("lane bench: a lane error prints one line, returns 1 and records the failed corner's time")
    times = tmp_path / "times.txt"
    monkeypatch.setenv("SWAPLANE_TIMES", str(times))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SWAPLANE_SLOT_RANK", "")
    seen = {}

    def failing(corner, folder, jobs):
        seen.update(corner=corner, folder=folder, jobs=jobs)
        raise signoff_bench.lane.LaneError("no lock")

    monkeypatch.setattr(signoff_bench, "lane_bench", failing)
    assert signoff_bench.main(["lane", "--corner", "ff", "--jobs", "3"]) == 1
    assert seen == dict(corner="ff", folder=signoff_bench.spice.ROOT / "build" / "lane" / "ff", jobs=3)
    assert capsys.readouterr().err == "lane bench failed: no lock\n"
    assert times.read_text().startswith("lane ff (failed) cpu ")


@pytest.mark.parametrize("bench", ["lane", "model"])
def test_benches_refuse_no_jobs_and_take_the_signoff_folder(monkeypatch, tmp_path, bench):
    print(f"{bench} bench: --jobs 0 is a usage error, and $SIGNOFF_DIR is the default run folder")
    monkeypatch.setenv("SWAPLANE_SLOT_RANK", "")
    entry = signoff_bench.main if bench == "lane" else signoff_bench.model_main
    with pytest.raises(SystemExit) as stopped:
        entry([bench, "--jobs", "0"])
    assert stopped.value.code == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    parser = signoff_bench.bench_parser(bench, "test", 4)
    args = signoff_bench.bench_arguments(parser, [bench])
    assert (args.folder, args.jobs) == (tmp_path, 4)
    assert signoff_bench.spice.slot_rank() == signoff_bench.spice.SLOT_RANKS[bench]


@pytest.mark.parametrize("widths", [(0.42, 0.37), (0.37, 0.42)], ids=["lower offset worse", "higher offset worse"])
def test_margin_takes_the_worse_sign_of_the_residual_offset(monkeypatch, widths):
    print(f"statistical eyes {widths[0]} UI with +0.6 mV and {widths[1]} UI with -0.6 mV of offset: the margin is 0.37")
    source = pulse.Source(1.2, 50, 50e-12)
    found = types.SimpleNamespace(corner="tt", vref=dict(vref_v=0.24), link=lambda: pulse.Link(source, source, 0.0),
                                  sampler=dict(aperture_ps=20.0, trim_lsb_mv=1.2))
    victim = np.zeros(64)
    victim[10] = 0.4
    monkeypatch.setattr(blocks.pulse, "responses", lambda link: (np.arange(64), victim, [victim / 10, victim / 10]))
    monkeypatch.setattr(blocks.pulse, "clock_crossing", lambda link: 0.0)
    monkeypatch.setattr(blocks.eye_model, "peak_distortion", lambda *args: dict(height_v=0.3, width_ui=0.6))
    monkeypatch.setattr(blocks, "prbs7_eye", lambda found, responses: dict(height_mv=350.0, width_ui=0.9, centre_ps=300.0))
    offsets = []

    def statistical(victim, crosstalk, receiver):
        offsets.append(receiver.offset_v)
        width = {0.0: 0.5, 0.6e-3: widths[0], -0.6e-3: widths[1]}[round(receiver.offset_v, 6)]
        return dict(width_ui=width, height_v=0.2, centre_index=0.0, phase_ui=np.zeros(2), rates=np.full(2, width))

    monkeypatch.setattr(blocks.eye_model, "statistical", statistical)
    figures, bathtub = blocks.evaluate(found, progress=print)
    assert offsets == pytest.approx([0.0, 0.6e-3, -0.6e-3])
    assert figures["horizontal_margin_ui"] == 0.37 and figures["stat_width_ui"] == 0.5
    assert figures["margin_offset_mv"] == pytest.approx(0.6)
    assert bathtub["trimmed"] == pytest.approx([0.37, 0.37]) and bathtub["rates"] == pytest.approx([0.5, 0.5])
