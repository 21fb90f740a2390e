# Sampler offset over mismatch samples
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import spice

DECK = spice.ROOT / "benches" / "sampler_offset.sp"
CELLS = ["pad_esd", "rx_term", "vref_div", "cal_mux", "sampler", "des4to8"]
MISMATCH_LIBS = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")
LIB_LINE = re.compile(r"(?im)^(\.lib\s+\S*?(" + "|".join(MISMATCH_LIBS) + r")\.lib\s+)(\w+?)(_mismatch)?\s*$")
SEED_LINE = re.compile(r"(?im)^\.option\s+seed\s*=\s*\S+\s*$")
PASSES_LINE = "\nlet passes = 2\n"


class OffsetError(RuntimeError):
    pass


SAMPLERS = 4


@dataclass
class Sample:
    """One mismatch sample's four samplers, sampler 0 first. A run that stops after the untrimmed search
    leaves the trimmed fields None."""
    seed: int
    untrimmed_mv: tuple
    trimmed_mv: tuple = None
    trim_code: tuple = None
    at_range_limit: tuple = None

    @property
    def worst_sampler(self):
        return max(range(len(self.trimmed_mv)), key=lambda index: abs(self.trimmed_mv[index]))

    @property
    def worst_trimmed_mv(self):
        return self.trimmed_mv[self.worst_sampler]


def check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 1:
        raise OffsetError(f"seed {seed!r}: a seed must be a positive integer")
    return int(seed)


def mismatch_header(deck, seed):
    """A composed deck with the kit's mismatch sections and a fixed seed, as signoff runs a sample."""
    seed = check_seed(seed)
    libraries = {match.group(2).lower() for match in LIB_LINE.finditer(deck)}
    if "cornermoslv" not in libraries:
        raise OffsetError("the deck's header loads no cornerMOSlv.lib section, so mismatch cannot be turned on")
    deck = LIB_LINE.sub(lambda match: f"{match.group(1)}{match.group(3)}_mismatch", deck)

    # Replace the corner's seed, or add one after the title
    if SEED_LINE.search(deck):
        return SEED_LINE.sub(f".option seed={seed}", deck, count=1)
    title, _, rest = deck.partition("\n")
    return f"{title}\n.option seed={seed}\n{rest}"


def untrimmed_only(deck):
    """The deck set to end after the untrimmed search, whose figures are those of the whole run."""
    if deck.count(PASSES_LINE) != 1:
        raise OffsetError("the deck does not set its pass count once, so it cannot stop after the untrimmed search")
    return deck.replace(PASSES_LINE, "\nlet passes = 1\n")


def printed_figures(text, names, seed):
    """The named figures that one run of the deck printed, refused when any is garbled, missing or not finite."""
    return spice.figures(text, names, OffsetError, f"seed {seed}: the deck")


def parse_untrimmed(text, seed):
    """Every sampler's untrimmed offset from a run that ended after the untrimmed search."""
    names = ["untrimmed_offset_mv"] + [f"sampler{index}_untrimmed_mv" for index in range(SAMPLERS)]
    found = printed_figures(text, names, seed)
    untrimmed = tuple(found[f"sampler{index}_untrimmed_mv"] for index in range(SAMPLERS))
    if abs(found["untrimmed_offset_mv"] - untrimmed[0]) > 1e-6:
        raise OffsetError(f"seed {seed}: untrimmed_offset_mv is not sampler 0's untrimmed offset")
    return Sample(seed, untrimmed)


def parse_sample(text, seed):
    """Every sampler's offsets, code and flag that one run of the deck printed, checked against its figures."""
    fields = ["untrimmed_mv", "trimmed_mv", "trim_code", "at_range_limit"]
    names = ["untrimmed_offset_mv", "trimmed_offset_mv", "trimmed_signed_offset_mv"]
    names += [f"sampler{index}_{field}" for index in range(SAMPLERS) for field in fields]
    values = printed_figures(text, names, seed)

    # Check each sampler's code and flag
    per_sampler = {field: [values[f"sampler{index}_{field}"] for index in range(SAMPLERS)] for field in fields}
    for index, (code, limit) in enumerate(zip(per_sampler["trim_code"], per_sampler["at_range_limit"])):
        if code != round(code) or abs(code) > 15:
            raise OffsetError(f"seed {seed}: sampler {index}'s trim_code {code:g} is not a code from -15 to 15")
        if limit not in (0, 1):
            raise OffsetError(f"seed {seed}: sampler {index}'s at_range_limit {limit:g} is neither 0 nor 1")
        if bool(limit) != (abs(code) == 15):
            raise OffsetError(f"seed {seed}: sampler {index}'s at_range_limit {limit:g} disagrees with code {code:g}")
    sample = Sample(seed, tuple(per_sampler["untrimmed_mv"]), tuple(per_sampler["trimmed_mv"]),
                    tuple(int(code) for code in per_sampler["trim_code"]),
                    tuple(bool(limit) for limit in per_sampler["at_range_limit"]))

    # Check the judged figures against the samplers'
    if abs(values["trimmed_signed_offset_mv"] - sample.worst_trimmed_mv) > 1e-6:
        raise OffsetError(f"seed {seed}: trimmed_signed_offset_mv is not the worst sampler's trimmed offset")
    if abs(values["trimmed_offset_mv"] - abs(values["trimmed_signed_offset_mv"])) > 1e-6:
        raise OffsetError(f"seed {seed}: trimmed_offset_mv is not the magnitude of trimmed_signed_offset_mv")
    if abs(values["untrimmed_offset_mv"] - sample.untrimmed_mv[0]) > 1e-6:
        raise OffsetError(f"seed {seed}: untrimmed_offset_mv is not sampler 0's untrimmed offset")
    return sample


def run_sample(corner, seed, folder, trimmed=True):
    seed = check_seed(seed)
    folder = Path(folder) / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(spice.netlist(CELLS))
    deck = mismatch_header(spice.compose(DECK.read_text(), corner), seed)
    if not trimmed:
        deck = untrimmed_only(deck)
    text = spice.run(deck, folder, DECK.stem)
    return parse_sample(text, seed) if trimmed else parse_untrimmed(text, seed)


def describe(sample):
    if sample.trimmed_mv is None:
        return "untrimmed " + ", ".join(f"{value:+.2f}" for value in sample.untrimmed_mv) + " mV"
    parts = [f"{untrimmed:+.2f} to {trimmed:+.2f} mV at code {code:+d}{' (range limit)' if limit else ''}"
             for untrimmed, trimmed, code, limit in zip(sample.untrimmed_mv, sample.trimmed_mv, sample.trim_code,
                                                        sample.at_range_limit)]
    return f"{'; '.join(parts)}, worst sampler {sample.worst_sampler}"


def measure(corner, seeds, folder, jobs=1, trimmed=True):
    """Every seed's sample at one corner, in the order of the seeds. With trimmed False each run ends after
    the untrimmed search."""
    seeds = [check_seed(seed) for seed in seeds]
    if not seeds:
        raise OffsetError("no seeds to run")
    if len(set(seeds)) != len(seeds):
        raise OffsetError("a seed is given twice")
    spice.corner(corner)

    def one(seed):
        started = time.time()
        sample = run_sample(corner, seed, folder, trimmed)
        print(f"sampler_offset {corner} seed {seed}: {describe(sample)} ({time.time() - started:.0f} s)", flush=True)
        return sample

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, seeds))


def offsets(corner, seeds, folder, jobs=1):
    """Signed untrimmed offsets in mV of every sampler of every seed, from runs that end after the untrimmed
    search."""
    return [value for sample in measure(corner, seeds, folder, jobs, trimmed=False) for value in sample.untrimmed_mv]


def trimmed_offsets(corner, seeds, folder, jobs=1):
    """Signed offsets in mV left at the codes that the calibration found, every sampler of every seed."""
    return [value for sample in measure(corner, seeds, folder, jobs) for value in sample.trimmed_mv]


def summary(samples):
    """Sigma and mean of the untrimmed offsets, of sampler 0 and of all four, the worst trimmed offset and the
    samplers left at the range limit."""
    if len(samples) < 2:
        raise OffsetError("a sigma needs at least two samples")
    first = np.array([sample.untrimmed_mv[0] for sample in samples])
    every = np.array([value for sample in samples for value in sample.untrimmed_mv])
    worst = max(samples, key=lambda sample: abs(sample.worst_trimmed_mv))
    return {
        "untrimmed_sigma_mv": float(np.std(first, ddof=1)),
        "untrimmed_mean_mv": float(np.mean(first)),
        "untrimmed_sigma_all_mv": float(np.std(every, ddof=1)),
        "worst_trimmed_mv": abs(worst.worst_trimmed_mv),
        "worst_seed": worst.seed,
        "worst_sampler": worst.worst_sampler,
        "at_range_limit": sum(sum(sample.at_range_limit) for sample in samples),
    }


def parse_seeds(text):
    """Seeds as 1-30 or 1,4,9."""
    seeds = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not match:
            raise OffsetError(f"seeds {text!r}: expected numbers and ranges such as 1-30 or 1,4,9")
        first, last = int(match.group(1)), int(match.group(2) or match.group(1))
        if last < first:
            raise OffsetError(f"seeds {text!r}: range {first}-{last} runs backwards")
        seeds.extend(range(first, last + 1))
    return [check_seed(seed) for seed in seeds]


def main(argv=None):
    parser = argparse.ArgumentParser(description="sampler offsets before and after trim over mismatch samples")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", default="1-30", help="for example 1-30 or 1,4,9")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--folder", help="run folder (default build/sampler_offset/CORNER)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "sampler_offset" / args.corner)
    try:
        seeds = parse_seeds(args.seeds)
        print(f"sampler_offset {args.corner}: {len(seeds)} samples in {folder}", flush=True)
        samples = measure(args.corner, seeds, folder, args.jobs)
        if len(samples) == 1:
            figures = {"untrimmed_offset_mv": samples[0].untrimmed_mv[0],
                       "trimmed_offset_mv": abs(samples[0].worst_trimmed_mv)}
        else:
            figures = summary(samples)
    except (OffsetError, spice.SimulationError) as error:
        print(f"sampler_offset: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
