"""Start-up injectors' current into the running loop over M1's drain current, from a settled transient."""

import argparse
import sys

from measure import cli, wrdata
from measure.gm import check_log_file
from measure.off import settled_mean

WINDOW = 10e-6


def leak_pct(m1, injectors):
    """Injector current over M1's, in %; a loop whose M1 carries nothing has no figure."""
    if not m1 > 0:
        raise ValueError(f"M1 carries {m1:.3g} A, so the loop is not running")
    if not injectors >= 0:
        raise ValueError(f"injector current {injectors:.3g} A, where the bench sums their magnitudes")
    return injectors / m1 * 100


def measure(path, after, window=WINDOW):
    """leak_pct of the last window of a run whose file holds M1's current, the injectors' current and kick,
    once both currents have settled."""
    columns = wrdata.vectors(path, count=3)
    (time, m1), (_, injectors) = columns[:2]
    return leak_pct(settled_mean(time, m1, window, after, f"{path}: M1"),
                    settled_mean(time, injectors, window, after, f"{path}: injectors"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.leak", description="Print startup_leak_pct for each run.")
    parser.add_argument("--log", help="ngspice log of the same run, checked for failures")
    parser.add_argument("--after", type=float, required=True, help="end of the supply ramp, in s")
    parser.add_argument("--window", type=float, default=WINDOW, help="length of each averaging window, in s")
    parser.add_argument("files", nargs="+", metavar="WAVEFILE")
    args = parser.parse_args(argv)
    if args.log:
        check_log_file(args.log)
    figures = [measure(path, args.after, args.window) for path in args.files]
    for figure in figures:
        print(f"startup_leak_pct = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("leak", main))
