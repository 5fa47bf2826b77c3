#!/usr/bin/env python3
"""Trim of signoff's sample folders by the bench's procedure and by its variants, side by side.

Each folder is one sample of a trim run (build/signoff/atigm.sim.trim/spec/trim/CORNER_..._sample_N),
whose header.spice and cells.spice are reused here, so the mismatch draw is the same.
"""

import argparse
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import tester  # noqa: E402
from measure.bench import PROCEDURE, TOP, Deck, Setup  # noqa: E402
from measure.trim import TARGETS, error_pct  # noqa: E402

VARIANTS = {
    "bench": dict(instruments=tester.TESTER, procedure=PROCEDURE),
    "ideal": dict(instruments=tester.IDEAL, procedure=PROCEDURE),
    "plain": dict(instruments=tester.TESTER, procedure="plain"),
    "plain_no_offset": dict(instruments=replace(tester.TESTER, volt_offset=0.0), procedure="plain"),
    "full": dict(instruments=tester.TESTER, procedure=PROCEDURE, full=True),
}


def trim_sample(job):
    folder, variant, output = job
    output.mkdir(parents=True, exist_ok=True)
    # signoff's own start-up settings, which ngspice reads from the run's folder
    (output / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    setup = Setup("trim", output, folder / "header.spice", folder / "cells.spice", Path(TOP).resolve(), 1.8, 27.0)
    deck = Deck(setup, **VARIANTS[variant])
    for rng in (0, 1):
        deck.search(rng)
    deck.run()
    rows = deck.rows()
    result = {}
    for rng in (0, 1):
        trim = deck.trim(rows, rng)
        result[rng] = (trim.code, error_pct(trim.m1[trim.code], TARGETS[rng]),
                       error_pct(trim.tester[trim.code], trim.m1[trim.code]))
    return folder.name, variant, result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--output", default="build/trim_check")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("folders", nargs="+", type=Path)
    arguments = parser.parse_args()
    variants = arguments.variants.split(",")
    for variant in variants:
        if variant not in VARIANTS:
            parser.error(f"variant {variant}, not one of {', '.join(VARIANTS)}")

    jobs = [(folder.resolve(), variant, Path(arguments.output).resolve() / folder.name / variant)
            for folder in arguments.folders for variant in variants]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(trim_sample, jobs))

    # per sample: code, M1's gm error and the replica's error in each range
    table = {}
    for name, variant, result in results:
        table.setdefault(name, {})[variant] = result
    print("sample variant code_low m1_low_pct replica_low_pct code_high m1_high_pct replica_high_pct")
    for name in sorted(table):
        for variant in variants:
            low, high = table[name][variant][0], table[name][variant][1]
            print(f"{name} {variant} {low[0]} {low[1]:.3f} {low[2]:.3f} {high[0]} {high[1]:.3f} {high[2]:.3f}")

    print("variant range mean_replica_pct sigma_replica_pct mean_m1_pct sigma_m1_pct codes_unlike_bench")
    for variant in variants:
        for rng in (0, 1):
            replica = [table[name][variant][rng][2] for name in table]
            m1 = [table[name][variant][rng][1] for name in table]
            unlike = sum(table[name][variant][rng][0] != table[name][variants[0]][rng][0] for name in table)
            sigma = statistics.stdev(replica) if len(replica) > 1 else 0.0
            m1_sigma = statistics.stdev(m1) if len(m1) > 1 else 0.0
            print(f"{variant} {rng} {statistics.mean(replica):.3f} {sigma:.3f} {statistics.mean(m1):.3f} {m1_sigma:.3f} {unlike}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
