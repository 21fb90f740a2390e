# Sampler offset bench
import numpy as np
import pytest

from benches import sampler_offset, spice
from benches.sampler_offset import OffsetError, Sample

PRINTED = """supply 1.2 V, vref 0.230786 V
decisions = 58
trim_sign = 1
trim_magnitude = 9
trim_code = 9
at_range_limit = 0
trimmed_signed_offset_mv = -1.75
untrimmed_offset_mv = -41.5
trimmed_offset_mv = 1.75
"""


def composed(corner="tt"):
    return spice.compose("Title line\nvdd vdd 0 {vdd}\n.end\n", corner)


def test_mismatch_header_turns_on_every_mismatch_section():
    deck = sampler_offset.mismatch_header(composed("ss"), 7)
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"):
        assert section in deck
    assert deck.count("mos_ss_mismatch") == 2
    assert "dio_ss\n" in deck and "dio_ss_mismatch" not in deck
    assert ".option seed=7\n" in deck and ".option seed=1\n" not in deck
    assert deck.startswith("Title line\n")


def test_mismatch_header_is_idempotent_and_keeps_the_seed_given():
    once = sampler_offset.mismatch_header(composed(), 3)
    assert sampler_offset.mismatch_header(once, 3) == once
    assert ".option seed=12\n" in sampler_offset.mismatch_header(once, 12)


def test_mismatch_header_adds_a_seed_after_the_title():
    deck = composed().replace(".option seed=1\n", "")
    assert sampler_offset.mismatch_header(deck, 5).split("\n")[1] == ".option seed=5"


def test_mismatch_header_needs_the_mos_models():
    deck = "\n".join(line for line in composed().split("\n") if "cornerMOSlv" not in line)
    with pytest.raises(OffsetError, match="cornerMOSlv"):
        sampler_offset.mismatch_header(deck, 1)


@pytest.mark.parametrize("seed", [0, -3, 1.5, True, "2", None])
def test_bad_seeds_fail(seed):
    with pytest.raises(OffsetError, match="positive integer"):
        sampler_offset.mismatch_header(composed(), seed)


def test_parse_sample_keeps_signs():
    sample = sampler_offset.parse_sample(PRINTED, 4)
    assert sample == Sample(4, -41.5, -1.75, 9, False)
    flipped = PRINTED.replace("= -1.75", "= 1.75").replace("= -41.5", "= 41.5").replace("code = 9", "code = -9")
    assert sampler_offset.parse_sample(flipped, 4) == Sample(4, 41.5, 1.75, -9, False)


@pytest.mark.parametrize("broken, message", [
    (PRINTED.replace("untrimmed_offset_mv = -41.5\n", ""), "untrimmed_offset_mv"),
    (PRINTED.replace("trimmed_offset_mv = 1.75", "trimmed_offset_mv = 1.7.5"), "garbled"),
    (PRINTED.replace("trimmed_offset_mv = 1.75", "trimmed_offset_mv = about 2"), "trimmed_offset_mv"),
    (PRINTED.replace("trimmed_offset_mv = 1.75", "trimmed_offset_mv = 3.5"), "magnitude"),
    (PRINTED.replace("untrimmed_offset_mv = -41.5", "untrimmed_offset_mv = nan"), "not a number"),
    (PRINTED.replace("trim_code = 9", "trim_code = 16"), "trim_code"),
    (PRINTED.replace("trim_code = 9", "trim_code = 2.5"), "trim_code"),
    (PRINTED.replace("at_range_limit = 0", "at_range_limit = 0.5"), "at_range_limit"),
    ("", "printed no"),
])
def test_parse_sample_rejects_missing_or_garbled_figures(broken, message):
    with pytest.raises(OffsetError, match=message):
        sampler_offset.parse_sample(broken, 1)


def test_summary_sigma_mean_and_flags():
    samples = [Sample(1, -41.5, 2.0, 15, True), Sample(2, -38.5, -0.5, 12, False), Sample(3, -44.5, 1.0, 15, True)]
    figures = sampler_offset.summary(samples)
    assert figures["untrimmed_sigma_mv"] == pytest.approx(3.0)
    assert figures["untrimmed_mean_mv"] == pytest.approx(-41.5)
    assert figures["at_range_limit"] == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_picks_the_largest_trimmed_magnitude_in_either_order(order):
    pair = [Sample(1, -2.0, 3.0, 1, False), Sample(2, 2.0, -7.5, -2, False)]
    figures = sampler_offset.summary([pair[index] for index in order])
    assert figures["worst_trimmed_mv"] == 7.5
    assert figures["worst_seed"] == 2


def test_summary_needs_two_samples():
    with pytest.raises(OffsetError, match="two samples"):
        sampler_offset.summary([Sample(1, 1.0, 1.0, 0, False)])


def test_parse_seeds():
    assert sampler_offset.parse_seeds("1-3,7") == [1, 2, 3, 7]
    for text in ("3-1", "a", "0", "1-"):
        with pytest.raises(OffsetError):
            sampler_offset.parse_seeds(text)


def test_measure_rejects_repeated_or_missing_seeds(tmp_path):
    with pytest.raises(OffsetError, match="twice"):
        sampler_offset.measure("tt", [1, 1], tmp_path)
    with pytest.raises(OffsetError, match="no seeds"):
        sampler_offset.measure("tt", [], tmp_path)


def test_command_line_reports_bad_seeds(capsys):
    assert sampler_offset.main(["--seeds", "4-2"]) == 1
    assert "runs backwards" in capsys.readouterr().err


@pytest.mark.parametrize("seeds, expected", [
    ("3", ["untrimmed_offset_mv = -41.5", "trimmed_offset_mv = 1.75"]),
    ("3-4", ["untrimmed_sigma_mv = 2.12132", "worst_trimmed_mv = 3", "at_range_limit = 1"]),
])
def test_command_line_prints_figures(monkeypatch, capsys, seeds, expected):
    made = {3: Sample(3, -41.5, -1.75, 9, False), 4: Sample(4, -38.5, 3.0, 15, True)}
    monkeypatch.setattr(sampler_offset, "measure", lambda corner, seeds, folder, jobs: [made[seed] for seed in seeds])
    assert sampler_offset.main(["--seeds", seeds]) == 0
    printed = capsys.readouterr().out
    for line in expected:
        assert line in printed


def test_one_sample_at_tt(tmp_path):
    """Slow: one mismatch sample of the deck, about half a minute of ngspice."""
    sample = sampler_offset.run_sample("tt", 1, tmp_path)
    deck = (tmp_path / "seed_1" / "sampler_offset.sp").read_text()
    assert "mos_tt_mismatch" in deck and ".option seed=1\n" in deck
    assert abs(sample.untrimmed_mv) < 128
    assert sample.at_range_limit == (abs(sample.trim_code) == 15)
    log = (tmp_path / "seed_1" / "sampler_offset.log").read_text()
    assert log.count("calibration step") == 5
