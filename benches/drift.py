#!/usr/bin/env python3
"""Drift bench: the 27 C trim, then gm from -40 to 85 C against gm at 27 C, at the corner's supply."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.bench import TRIM_TEMP, Deck, main  # noqa: E402
from measure.drift import drift_pct  # noqa: E402
from measure.tables import write_drift  # noqa: E402

NAMES = {0: "gm_drift_low_pct", 1: "gm_drift_high_pct"}


def measure(setup):
    deck = Deck(setup)
    sweeps = {rng: setup.folder / f"drift_sweep_{rng}.txt" for rng in (0, 1)}
    trimmed = setup.folder / "drift_trimmed_gm.txt"
    trimmed.unlink(missing_ok=True)
    for rng in (0, 1):
        deck.search(rng)
    for rng in (0, 1):
        deck.read(rng, setup.vdd, TRIM_TEMP)
        deck.sweep(rng, setup.vdd, sweeps[rng])
    for path in sweeps.values():
        path.unlink(missing_ok=True)
    deck.run()

    rows = deck.rows()
    figures, swept = [], {}
    for rng in (0, 1):
        trim = deck.trim(rows, rng)
        (_, _, reference), = deck.reads(rows, rng)
        points = deck.swept(sweeps[rng], rng)
        temps = [temp for temp, _ in points]
        if len(temps) != 26 or min(temps) != -40 or max(temps) != 85:
            raise ValueError(f"range {rng}: the sweep covers {len(temps)} temperatures from {min(temps):g} to {max(temps):g} C")
        figures.append((NAMES[rng], drift_pct(reference, [gm for _, gm in points])))
        swept[rng] = (trim.code, points)

    # trim code and swept gm for the datasheet's plot
    write_drift(trimmed, swept)
    return figures


if __name__ == "__main__":
    sys.exit(main("drift", measure))
