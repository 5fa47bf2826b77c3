"""Pools the match bench's mismatch samples into one sigma of the outputs' matching for each range.

Each sample gives four deviations from its own mean, which hold three degrees of freedom, so the pooled sigma
is sqrt(sum of squares / (3 * samples)). That is one output's own sigma; two outputs differ by sqrt(2) times it.
"""

import argparse
import math
import re
from pathlib import Path

from measure import cli, smallsignal

RANGES = {0: "low", 1: "high"}
OUTPUTS = 4
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


class MatchingError(ValueError):
    pass


def samples(folder, corner="tt"):
    """{number: folder} of a corner's sample folders, numbered 1 to N with none missing."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MatchingError(f"{folder}: no such folder")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE.match(path.name)
        if path.is_dir() and match and match.group(1) == corner:
            found[int(match.group(2))] = path
    if sorted(found) != list(range(1, len(found) + 1)):
        raise MatchingError(f"{folder}: samples {sorted(found)} of {corner}, not 1 to N")
    return found


def sample_deviations(path, rng):
    """The four outputs' deviations from their mean in one sample's folder, in percent."""
    path = Path(path)
    failed = sorted(path.glob("*.failed"))
    if failed:
        raise MatchingError(f"{path}: the bench failed ({failed[0].name})")
    return smallsignal.deviations_pct(smallsignal.read_currents(path / f"match_currents_{rng}.txt", OUTPUTS))


def pooled_sigma(deviations):
    """One output's sigma, in percent, from the deviations of every sample (a list of OUTPUTS each)."""
    if len(deviations) < 2:
        raise MatchingError(f"{len(deviations)} samples; pooling needs two or more")
    squares = 0.0
    for values in deviations:
        if len(values) != OUTPUTS:
            raise MatchingError(f"a sample of {len(values)} outputs, not {OUTPUTS}")
        if abs(sum(values)) > 1e-6 * max(map(abs, values), default=0) + 1e-9:
            raise MatchingError(f"deviations {values} do not sum to zero about their mean")
        squares += sum(value * value for value in values)
    sigma = math.sqrt(squares / ((OUTPUTS - 1) * len(deviations)))
    if sigma == 0:
        raise MatchingError("every output equals its mean in every sample: the samples carry no mismatch")
    return sigma


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.matching", description=__doc__)
    parser.add_argument("folder", help="the match bench's run folder, holding CORNER_sample_N folders")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True, help="how many samples the run must hold")
    args = parser.parse_args(argv)

    found = samples(args.folder, args.corner)
    if len(found) != args.samples:
        raise MatchingError(f"{args.folder}: {len(found)} samples of {args.corner}, where {args.samples} were run")
    figures = []
    for rng, name in RANGES.items():
        deviations = [sample_deviations(found[number], rng) for number in sorted(found)]
        worst = max(abs(value) for values in deviations for value in values)
        figures += [(f"match_sigma_{name}_pct", pooled_sigma(deviations)), (f"match_worst_{name}_pct", worst)]

    # printed once both ranges are read, so that a failure prints no figure
    for figure, value in figures:
        print(f"{figure} = {value:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run("matching", main))
