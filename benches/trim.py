#!/usr/bin/env python3
"""Trim bench: the tester's 27 C trim in both ranges, then gm of M1 at the corner's supply."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.bench import BenchError, Deck, main  # noqa: E402
from measure.trim import MID_CODE, TARGETS, error_pct  # noqa: E402

NAMES = {0: "gm_error_low_pct", 1: "gm_error_high_pct"}
VALUES = {0: "gm_low_us", 1: "gm_high_us"}
REPLICA = {0: "replica_error_low_pct", 1: "replica_error_high_pct"}


def measure(setup):
    deck = Deck(setup)
    for rng in (0, 1):
        deck.search(rng)
    for rng in (0, 1):
        deck.read(rng, setup.vdd, setup.temp)
    deck.run()

    rows = deck.rows()
    errors, codes, mids, values, replicas = [], [], [], [], []
    for rng in (0, 1):
        trim = deck.trim(rows, rng)
        reads = deck.reads(rows, rng)
        if len(reads) != 1:
            raise BenchError(f"range {rng}: {len(reads)} reads at the chosen code where there is one")
        (_, _, gm), = reads
        errors.append((NAMES[rng], error_pct(gm, TARGETS[rng])))
        values.append((VALUES[rng], gm * 1e6))
        codes.append(("trim_code", trim.code))
        mids.append(("gm_mid_error_pct", error_pct(trim.m1[MID_CODE], TARGETS[rng])))

        # the tester's gm against M1's at the chosen code
        replicas.append((REPLICA[rng], error_pct(trim.tester[trim.code], trim.m1[trim.code])))
    return errors + codes + mids + values + replicas


if __name__ == "__main__":
    sys.exit(main("trim", measure))
