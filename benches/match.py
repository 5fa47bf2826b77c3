#!/usr/bin/env python3
"""Matching bench: the 27 C trim, then each output's current, all four held at 0.9 V, against their mean.
signoff runs it once for each mismatch sample; python3 -m measure.matching pools the samples."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import smallsignal  # noqa: E402
from measure.bench import Deck, main  # noqa: E402

HELD = 0.9
RANGES = {0: "low", 1: "high"}


def measure(setup):
    deck = Deck(setup, held=HELD)
    currents = {rng: setup.folder / f"match_currents_{rng}.txt" for rng in RANGES}
    for path in currents.values():
        path.unlink(missing_ok=True)

    for rng in RANGES:
        deck.search(rng)
    for rng in RANGES:
        deck.read(rng, setup.vdd, setup.temp)
        deck.control += ["op", f"wrdata {currents[rng]} v(sense0) v(sense1) v(sense2) v(sense3)", "setplot $search"]
    deck.run()

    rows = deck.rows()
    figures = []
    for rng, name in RANGES.items():
        trim = deck.trim(rows, rng)
        values = smallsignal.read_currents(currents[rng])
        figures += [(f"code_{name}", trim.code), (f"iout_{name}_ua", float(values.mean()) * 1e6)]
        figures += [(f"match_{name}_out{index}_pct", deviation)
                    for index, deviation in enumerate(smallsignal.deviations_pct(values))]
    return figures


if __name__ == "__main__":
    sys.exit(main("match", measure))
