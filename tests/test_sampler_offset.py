# Sampler offset bench
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import blocks, sampler_offset, spice
from benches.sampler_offset import OffsetError, Sample

PRINTED = (Path(__file__).parent / "cases" / "sampler_offset_printed.txt").read_text()
UNTRIMMED = "\n".join(line for line in PRINTED.splitlines()
                      if re.match(r"(supply|pass 0|sampler\d_untrimmed_mv|untrimmed_offset_mv|stops)", line)) + "\n"
SEED_ONE = Sample(1, (-12.5, -6.75, -1.75, -20.75), (-8.0, -6.75, -2.75, -6.0), (1, 0, 0, 3), (False,) * 4)


def flip_signs(text):
    """The same run with every offset and code of opposite sign."""
    return re.sub(r"(?m)^((?:sampler\d_(?:un)?trimmed_mv|sampler\d_trim_code|trimmed_signed_offset_mv|untrimmed_offset_mv)"
                  r" = )(-?)", lambda match: match.group(1) + ("" if match.group(2) else "-"), text)


def replace_figure(text, name, value):
    changed, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", text)
    assert count == 1, name
    return changed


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


def test_parse_sample_reads_every_sampler():
    print("one tt run: four samplers, sampler 0 the worst after trim at -8 mV")
    sample = sampler_offset.parse_sample(PRINTED, 1)
    assert sample == SEED_ONE
    assert sample.worst_sampler == 0 and sample.worst_trimmed_mv == -8.0


def test_parse_sample_keeps_signs():
    print("the same run with every sign flipped")
    sample = sampler_offset.parse_sample(flip_signs(PRINTED), 1)
    assert sample.untrimmed_mv == (12.5, 6.75, 1.75, 20.75)
    assert sample.trimmed_mv == (8.0, 6.75, 2.75, 6.0) and sample.trim_code == (-1, 0, 0, -3)


@pytest.mark.parametrize("worst", [0, 3])
def test_parse_sample_finds_the_worst_sampler_wherever_it_sits(worst):
    print(f"a trimmed offset of +9.5 mV on sampler {worst}, the others smaller")
    text = replace_figure(PRINTED, f"sampler{worst}_trimmed_mv", 9.5)
    text = replace_figure(text, "trimmed_signed_offset_mv", 9.5)
    text = replace_figure(text, "trimmed_offset_mv", 9.5)
    sample = sampler_offset.parse_sample(text, 1)
    assert sample.worst_sampler == worst and sample.worst_trimmed_mv == 9.5


def damaged(text, name, value):
    """The printed run with one figure left out (value None) or replaced."""
    if value is None:
        return re.sub(rf"(?m)^{name} = .*\n", "", text)
    return replace_figure(text, name, value)


FULL_DAMAGE = [
    ("sampler3_trim_code", None, "sampler3_trim_code"),
    ("untrimmed_offset_mv", None, "untrimmed_offset_mv"),
    ("trimmed_offset_mv", "8.0.1", "garbled"),
    ("trimmed_offset_mv", "about 8", "trimmed_offset_mv"),
    ("trimmed_offset_mv", 16, "magnitude"),
    ("trimmed_signed_offset_mv", -6.75, "worst sampler"),
    ("untrimmed_offset_mv", -20.75, "sampler 0"),
    ("sampler1_untrimmed_mv", "nan", "nan or inf"),
    ("sampler2_trim_code", 16, "trim_code"),
    ("sampler2_trim_code", 2.5, "trim_code"),
    ("sampler0_at_range_limit", 0.5, "at_range_limit"),
    ("sampler0_at_range_limit", 1, "disagrees"),
    ("sampler3_trim_code", 15, "disagrees"),
]
UNTRIMMED_DAMAGE = [
    ("sampler2_untrimmed_mv", None, "sampler2_untrimmed_mv"),
    ("untrimmed_offset_mv", None, "untrimmed_offset_mv"),
    ("sampler0_untrimmed_mv", "-12.5.1", "garbled"),
    ("sampler3_untrimmed_mv", "nan", "nan or inf"),
    ("untrimmed_offset_mv", -6.75, "sampler 0"),
]
PARSERS = {"full": (sampler_offset.parse_sample, PRINTED), "untrimmed": (sampler_offset.parse_untrimmed, UNTRIMMED)}


@pytest.mark.parametrize("run, name, value, message",
                         [("full", *case) for case in FULL_DAMAGE] + [("untrimmed", *case) for case in UNTRIMMED_DAMAGE])
def test_parsers_reject_missing_or_garbled_figures(run, name, value, message):
    print(f"{run} run with {name} {'left out' if value is None else f'set to {value}'}")
    parse, text = PARSERS[run]
    with pytest.raises(OffsetError, match=message):
        parse(damaged(text, name, value), 1)


@pytest.mark.parametrize("run", sorted(PARSERS))
def test_parsers_reject_an_empty_log(run):
    with pytest.raises(OffsetError, match="printed no"):
        PARSERS[run][0]("", 1)


def sample(seed, untrimmed, trimmed, limits=(False,) * 4):
    codes = tuple(15 if limit else 0 for limit in limits)
    return Sample(seed, tuple(untrimmed), tuple(trimmed), codes, tuple(limits))


def test_summary_sigma_mean_and_flags():
    print("sigma of sampler 0 over three seeds and of all twelve samplers")
    samples = [sample(1, (-41.5, 1, -1, 0), (2.0, 0, 0, 0), (True, False, False, True)),
               sample(2, (-38.5, 1, -1, 0), (-0.5, 0, 0, 0)),
               sample(3, (-44.5, 1, -1, 0), (1.0, 0, 0, 0), (True, False, False, False))]
    figures = sampler_offset.summary(samples)
    assert figures["untrimmed_sigma_mv"] == pytest.approx(3.0)
    assert figures["untrimmed_mean_mv"] == pytest.approx(-41.5)
    every = [-41.5, 1, -1, 0, -38.5, 1, -1, 0, -44.5, 1, -1, 0]
    assert figures["untrimmed_sigma_all_mv"] == pytest.approx(np.std(every, ddof=1))
    assert figures["at_range_limit"] == 3


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_picks_the_largest_trimmed_magnitude_in_either_order(order):
    print(f"worst of +3 mV on seed 1 and -7.5 mV on seed 2's sampler 2, order {order}")
    pair = [sample(1, (-2.0, 0, 0, 0), (3.0, 1, -2, 0)), sample(2, (2.0, 0, 0, 0), (1.0, 0, -7.5, 4))]
    figures = sampler_offset.summary([pair[index] for index in order])
    assert figures["worst_trimmed_mv"] == 7.5
    assert (figures["worst_seed"], figures["worst_sampler"]) == (2, 2)


def test_summary_needs_two_samples():
    with pytest.raises(OffsetError, match="two samples"):
        sampler_offset.summary([sample(1, (1, 0, 0, 0), (1, 0, 0, 0))])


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
    ("3", ["untrimmed_offset_mv = -41.5", "trimmed_offset_mv = 5"]),
    ("3-4", ["untrimmed_sigma_mv = 2.12132", "worst_trimmed_mv = 5", "worst_seed = 3", "worst_sampler = 2",
             "at_range_limit = 1"]),
])
def test_command_line_prints_figures(monkeypatch, capsys, seeds, expected):
    made = {3: sample(3, (-41.5, 2, 3, 4), (-1.75, 1, -5.0, 2)),
            4: sample(4, (-38.5, 2, 3, 4), (3.0, 1, 1, 1), (True, False, False, False))}
    monkeypatch.setattr(sampler_offset, "measure", lambda corner, seeds, folder, jobs: [made[seed] for seed in seeds])
    assert sampler_offset.main(["--seeds", seeds]) == 0
    printed = capsys.readouterr().out
    for line in expected:
        assert line in printed


def test_offsets_hand_every_sampler_to_the_model(monkeypatch, tmp_path):
    print("two seeds give the model eight untrimmed offsets, seed by seed, from runs without the trim")
    asked = []

    def measure(corner, seeds, folder, jobs, trimmed=True):
        asked.append(trimmed)
        if trimmed:
            return [sample(1, (-4, 1, 2, 3), (0, 0, 0, 0)), sample(2, (5, 6, 7, -8), (1, 1, 1, 1))]
        return [Sample(1, (-4, 1, 2, 3)), Sample(2, (5, 6, 7, -8))]

    monkeypatch.setattr(sampler_offset, "measure", measure)
    assert sampler_offset.offsets("tt", [1, 2], tmp_path) == [-4, 1, 2, 3, 5, 6, 7, -8]
    assert sampler_offset.trimmed_offsets("tt", [1, 2], tmp_path) == [0, 0, 0, 0, 1, 1, 1, 1]
    assert asked == [False, True]


# --- runs that end after the untrimmed search


def test_untrimmed_only_sets_one_pass():
    print("the deck's pass count goes from 2 to 1, and a deck without it fails")
    deck = sampler_offset.DECK.read_text()
    assert deck.count(sampler_offset.PASSES_LINE) == 1
    short = sampler_offset.untrimmed_only(deck)
    assert "\nlet passes = 1\n" in short and sampler_offset.PASSES_LINE not in short
    assert short.replace("\nlet passes = 1\n", sampler_offset.PASSES_LINE) == deck
    for broken in (deck.replace(sampler_offset.PASSES_LINE, "\n"), deck + sampler_offset.PASSES_LINE):
        with pytest.raises(OffsetError, match="pass count"):
            sampler_offset.untrimmed_only(broken)


def test_parse_untrimmed_reads_every_sampler_in_order():
    print("an untrimmed run of seed 1 gives sampler 0 to 3 in order, and the same with signs flipped")
    assert sampler_offset.parse_untrimmed(UNTRIMMED, 1) == Sample(1, (-12.5, -6.75, -1.75, -20.75))
    assert sampler_offset.parse_untrimmed(flip_signs(UNTRIMMED), 1).untrimmed_mv == (12.5, 6.75, 1.75, 20.75)


def test_an_untrimmed_run_fails_the_full_parse():
    print("a run that ended after the untrimmed search never passes for a whole sample")
    with pytest.raises(OffsetError, match="trimmed"):
        sampler_offset.parse_sample(UNTRIMMED, 1)


# --- deck text

def deck_lines():
    return [line.split() for line in sampler_offset.DECK.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def test_deck_has_four_samplers_on_one_din_and_vref():
    print("four samplers, each with its own clock, trim lines and q, all on din and vref")
    samplers = {line[0]: line[1:] for line in deck_lines() if re.fullmatch(r"xsampler\d", line[0])}
    assert sorted(samplers) == ["xsampler0", "xsampler1", "xsampler2", "xsampler3"]
    for index, (name, clock) in enumerate(zip(sorted(samplers), ["ck0", "ck90", "ck180", "ck270"])):
        nodes = samplers[name]
        assert nodes[:3] == ["din", "vref", clock] and nodes[-3:] == ["vdd", "vss", "sampler"]
        assert nodes[3:8] == [f"t{index}_{bit}" for bit in range(5)] and nodes[8] == f"q{index}"


def test_deck_clocks_are_a_quarter_period_apart_through_a_resistor():
    print("ck0 to ck270 rise 0.625 ns apart from pulse sources through 100 ohm")
    lines = {line[0]: line for line in deck_lines()}
    delays = []
    for clock in ["ck0", "ck90", "ck180", "ck270"]:
        source = lines[f"v{clock}"]
        assert source[1] == f"{clock}_source"
        pulse = " ".join(source[3:])
        match = re.fullmatch(r"pulse\(0 \{vdd\} ([\d.]+)n 50p 50p 1\.2n 2\.5n\)", pulse)
        assert match, pulse
        delays.append(float(match.group(1)))
        assert lines[f"r{clock}"][1:] == [f"{clock}_source", clock, "100"]
    assert np.diff(delays) == pytest.approx([0.625] * 3)


def test_deck_loads_the_four_q_with_des4to8():
    print("q0 to q3 on des4to8's s0 to s3, clocked by ck0, its reset from a source through 100 ohm")
    lines = {line[0]: line for line in deck_lines()}
    assert lines["xdes"][1:7] == ["q0", "q1", "q2", "q3", "ck0", "rstb"] and lines["xdes"][-1] == "des4to8"
    assert lines["rrstb"][1:] == ["rstb_source", "rstb", "100"]
    assert not [line for line in deck_lines() if "des4to8_latch" in line or "des4to8_inv" in line]


def test_deck_stops_before_each_sampler_edge():
    print("the first stop comes 0.25 ns before ck0's second edge, and stops are a quarter period apart")
    text = sampler_offset.DECK.read_text()
    assert "stop when time > 2.45e-9\n" in text
    assert "let first_stop = 2.45e-9\n" in text and "let quarter = 0.625e-9\n" in text
    for name in ["trimmed_offset_mv", "untrimmed_offset_mv", "trimmed_signed_offset_mv"]:
        assert f'echo "{name} = ' in text
    sources = re.findall(r"(?m)^(vt\d\d) (t\d_\d) 0 ", text)
    assert sources == [(f"vt{s}{b}", f"t{s}_{b}") for s in range(4) for b in range(5)]


def test_deck_saves_every_node_it_reads():
    print("the control section reads only saved nodes, under KLU and the 60 ps step that the figures were taken at")
    text = sampler_offset.DECK.read_text()
    saves = re.findall(r"(?m)^\.save (.+)$", text)
    assert len(saves) == 1
    control = text.split("\n.control\n")[1]
    read = set(re.findall(r"\bv\((\w+)\)", control))
    assert {"q0", "q1", "q2", "q3", "vdd", "vref", "pad", "far_end"} <= read <= set(saves[0].split())
    assert "\n.option klu\n" in text
    assert "\ntran 1p 400n 0 60p\n" in text


def search_settings():
    text = sampler_offset.DECK.read_text()
    found = {}
    for name in ["search_width", "search_steps"]:
        for index in range(2):
            values = re.findall(rf"(?m)^let {name}\[{index}\] = ([\d.]+)$", text)
            assert len(values) == 1, f"{name}[{index}]"
            found[name, index] = float(values[0])
    return found


def test_search_resolution_and_range():
    print("untrimmed search 2 mV over +-128 mV, trimmed search 1 mV over +-32 mV")
    found = search_settings()
    resolution = [2 * found["search_width", index] / 2 ** found["search_steps", index] for index in range(2)]
    assert resolution == pytest.approx([2e-3, 1e-3], rel=1e-9)
    assert found["search_width", 0] == pytest.approx(0.128) and found["search_width", 1] == pytest.approx(0.032)

    # Keep the trimmed search wide enough to print a trimmed offset of twice the limit
    with spice.LIMITS.open("rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    limit = rows["offset_trimmed"]["max"] * 1e-3
    assert found["search_width", 1] - resolution[1] > 2 * limit


def test_deck_composes_with_the_cells_it_needs():
    deck = sampler_offset.mismatch_header(spice.compose(sampler_offset.DECK.read_text(), "tt"), 2)
    assert ".option seed=2\n" in deck and "mos_tt_mismatch" in deck and "circuits/" not in deck
    assert "des4to8" in sampler_offset.CELLS


# --- the model's offset sigma

def test_model_takes_every_sampler_of_the_first_seeds(monkeypatch, tmp_path):
    print("blocks asks the mismatch bench for seeds 1 and 2 and keeps all eight offsets")
    asked = {}

    def offsets(corner, seeds, folder, jobs):
        asked.update(corner=corner, seeds=seeds, jobs=jobs)
        return [-4, 1, 2, 3, 5, 6, 7, -8]

    monkeypatch.setattr(sampler_offset, "offsets", offsets)
    assert blocks.sampler_offsets("ss", tmp_path, 2, 2) == [-4, 1, 2, 3, 5, 6, 7, -8]
    assert asked == dict(corner="ss", seeds=[1, 2], jobs=2)


def test_model_fails_without_the_mismatch_bench(monkeypatch, tmp_path):
    print("a missing mismatch bench stops the model instead of handing it a budgeted sigma")
    real = blocks.importlib.import_module

    def missing(name):
        if name == "benches.sampler_offset":
            raise ModuleNotFoundError(f"No module named {name!r}", name=name)
        return real(name)

    monkeypatch.setattr(blocks.importlib, "import_module", missing)
    with pytest.raises(blocks.BlockError, match="mismatch bench is missing"):
        blocks.sampler_offsets("tt", tmp_path, 1, 2)


@pytest.mark.parametrize("found, message", [(None, "did not run"), ([], "at least two"), ([2.5], "at least two"),
                                            ([1.0, float("inf")], "not a number")])
def test_model_refuses_too_few_or_broken_offsets(monkeypatch, tmp_path, found, message):
    monkeypatch.setattr(sampler_offset, "offsets", lambda corner, seeds, folder, jobs: found)
    with pytest.raises(blocks.BlockError, match=message):
        blocks.sampler_offsets("tt", tmp_path, 1, 2)


def test_a_failed_mismatch_run_stops_the_model(monkeypatch, tmp_path):
    def failed(corner, seeds, folder, jobs):
        raise spice.SimulationError("ngspice failed")

    monkeypatch.setattr(sampler_offset, "offsets", failed)
    with pytest.raises(spice.SimulationError):
        blocks.sampler_offsets("tt", tmp_path, 1, 2)
