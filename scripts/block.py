#!/usr/bin/env python3
"""Run a block deck from benches/block at one corner, with the kit's models in corner.spice, once or once for
each of N mismatch seeds."""

import argparse
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMBINED = "{pdk}/sky130A/libs.tech/combined"

# process, temperature, supply, resistor and capacitor corners
CORNERS = {
    "tt": ("tt", 27, 1.8, "typical", "typical"),
    "ss": ("ss", -40, 1.62, "high", "high"),
    "ff": ("ff", 85, 1.98, "low", "low"),
    "ss_rlow": ("ss", -40, 1.62, "low", "high"),
    "ff_hot_low": ("ff", 85, 1.62, "low", "low"),
    "ff_rhigh_cold": ("ff", -40, 1.98, "high", "high"),
}


def header(corner, seed=None):
    process, temp, vdd, res, cap = CORNERS[corner]
    base = COMBINED.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"))
    res_name = {"typical": "nom"}.get(res, res)
    cap_name = {"typical": "nom"}.get(cap, cap)
    lines = [f"* {corner}: {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
             f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {base}/continuous/parameters_fet_{process}.spice",
             f".include {base}/continuous/parameters_res_{res_name}.spice",
             f".include {base}/continuous/parameters_cap_{cap_name}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{part}.spice")
    lines += [f".include {base}/corners/{process}.spice",
              f".include {base}/corners/{process}/specialized_cells.spice",
              f".include {base}/rescap/res_{res}__cap_{cap}.spice",
              f".include {base}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# a line "mismatch NAME VALUE" of a seeded run, summed up over the seeds
MISMATCH = re.compile(r"^mismatch (\S+) (\S+)$", re.M)


def run_deck(deck, folder, corner, seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header(corner, seed))
    # the kit's models need HSPICE compatibility (scale and parameter names)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stderr[-3000:])
        raise SystemExit(f"ngspice exited with {result.returncode} in {folder}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--seeds", type=int, help="mismatch on, seeds 1 to N, and the sigma of each mismatch line")
    args = parser.parse_args()

    deck = args.deck.resolve()
    run = ROOT / "build" / "block" / f"{deck.stem}_{args.corner}"
    if args.seeds is None:
        sys.stdout.write(run_deck(deck, run, args.corner))
        return 0

    values = {}
    for seed in range(1, args.seeds + 1):
        found = MISMATCH.findall(run_deck(deck, run / f"seed_{seed}", args.corner, seed))
        if not found:
            raise SystemExit(f"seed {seed}: the deck printed no mismatch line")
        for name, value in found:
            values.setdefault(name, []).append(float(value))
    for name, column in values.items():
        if len(column) != args.seeds:
            raise SystemExit(f"{name}: {len(column)} values over {args.seeds} seeds")
        print(f"{name}: sigma {statistics.stdev(column):.4g}, mean {statistics.mean(column):.4g} over {args.seeds} seeds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
