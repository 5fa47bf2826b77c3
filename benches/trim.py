#!/usr/bin/env python3
"""Trim bench: the tester's 27 C trim in both ranges, then gm of M1 at the corner's supply."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.bench import KEYS, READ, TRIM_TEMP, TRIM_VDD, BenchError, Deck, main  # noqa: E402
from measure.trim import MID_CODE, TARGETS, error_pct  # noqa: E402

NAMES = {0: "gm_error_low_pct", 1: "gm_error_high_pct"}
VALUES = {0: "gm_low_us", 1: "gm_high_us"}
REPLICA = {0: "replica_error_low_pct", 1: "replica_error_high_pct"}
OUTPUT = {0: "iout_trim_low_ua", 1: "iout_trim_high_ua"}
OUTPUTS = 4


def measure(setup):
    deck = Deck(setup)
    for rng in (0, 1):
        deck.search(rng)
    for rng in (0, 1):
        deck.read(rng, setup.vdd, setup.temp)

    # one output's current at the trimmed code, 27 C and 1.8 V, for the datasheet
    for rng in (0, 1):
        deck.read(rng, TRIM_VDD, TRIM_TEMP)
    deck.run()

    rows = deck.rows()
    errors, codes, mids, values, replicas, outputs = [], [], [], [], [], []
    for rng in (0, 1):
        trim = deck.trim(rows, rng)
        reads = deck.reads(rows, rng)
        if len(reads) != 2:
            raise BenchError(f"range {rng}: {len(reads)} reads at the chosen code where there are two")
        (_, _, gm), _ = reads
        errors.append((NAMES[rng], error_pct(gm, TARGETS[rng])))
        values.append((VALUES[rng], gm * 1e6))
        codes.append(("trim_code", trim.code))
        mids.append(("gm_mid_error_pct", error_pct(trim.m1[MID_CODE], TARGETS[rng])))

        # the tester's gm against M1's at the chosen code
        replicas.append((REPLICA[rng], error_pct(trim.tester[trim.code], trim.m1[trim.code])))

        # the loads' supply carries the four outputs
        read = rows[(rows[:, 0] == READ) & (rows[:, 1] == rng)][1]
        outputs.append((OUTPUT[rng], read[KEYS.index("row_load")] / OUTPUTS * 1e6))
    return errors + codes + mids + values + replicas + outputs


if __name__ == "__main__":
    sys.exit(main("trim", measure))
