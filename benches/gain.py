#!/usr/bin/env python3
"""Gain bench: a common-source stage biased from iout0 with a res_high_po load of 1/gm, from -40 to 85 C,
after the 27 C trim and at code 16, at the corner's supply."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import gain, wrdata  # noqa: E402
from measure.bench import KEYS, LOAD, TRIM_TEMP, BenchError, Deck, main, supply_lines  # noqa: E402

NAMES = {0: "low", 1: "high"}
USE_NAMES = {gain.TRIMMED: "trim", gain.MID: "code16"}
START, STOP, CENTRE = 1e3, 1e5, 1e4
COPY_OF_M1 = "sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58"

# Load lengths from the kit's res_high_po at w = 5.73 (R_B's unit width): a 58.8 ohm head and
# 325 ohm/sq over l + 0.247 um, so 10 kOhm for the 100 uS range and 5 kOhm for the 200 uS range.
LOAD_LENGTHS = {0: 175.0, 1: 86.86}
LOAD_WIDTH = 5.73
# M1 read at code 16 beside the trimmed read, a phase of its own so the trim check leaves it alone
MID_READ = 2


def stage(rng):
    """A stage as a user builds it: iout0's PMOS diode (the deck's xload0) mirrored 1:1 into a copy of
    M1, whose gate drives a second copy loaded by R_L. The ac source sits in series with that gate."""
    name = NAMES[rng]
    return [f"xmirror_{name} diode_{name} iout0 vload vload {LOAD}",
            f"xdiode_{name} diode_{name} diode_{name} 0 0 {COPY_OF_M1}",
            f"vin_{name} gate_{name} diode_{name} dc 0 ac 1",
            f"xamp_{name} out_{name} gate_{name} 0 0 {COPY_OF_M1}",
            f"vrl_{name} vload top_{name} 0",
            f"xrl_{name} top_{name} out_{name} 0 sky130_fd_pr__res_high_po w={LOAD_WIDTH} l={LOAD_LENGTHS[rng]}"]


class StageDeck(Deck):
    def _circuit(self):
        return super()._circuit() + [line for rng in NAMES for line in stage(rng)]


def measure(setup):
    deck = StageDeck(setup)
    temps = gain.TEMPS
    deck.control.append("save " + " ".join(f"v(out_{name}) i(vrl_{name})" for name in NAMES.values()))
    runs = {(rng, use): setup.folder / f"gain_ac_{NAMES[rng]}_{USE_NAMES[use]}.txt" for rng in NAMES for use in gain.USES}
    loads = {rng: setup.folder / f"gain_load_{NAMES[rng]}.txt" for rng in NAMES}
    table = setup.folder / "gain_table.txt"
    for path in [*runs.values(), *loads.values(), table]:
        path.unlink(missing_ok=True)

    for rng in NAMES:
        deck.search(rng)
    for rng, name in NAMES.items():
        deck.read(rng, setup.vdd, TRIM_TEMP)

        # R_L at 27 C as its current sees it
        deck.control += ["op", f"wrdata {loads[rng]} v(out_{name}) i(vrl_{name})"]
        deck.point(MID_READ, rng, gain.MID_CODE, setup.vdd, TRIM_TEMP)

        for use, code in ((gain.TRIMMED, f"chosen_{rng}"), (gain.MID, gain.MID_CODE)):
            deck.in_use()
            deck.control += [*supply_lines(setup.vdd), "setplot $search"]
            deck.pins(rng, code, setup.vdd)
            for temp in temps:
                deck.control += [f"option temp={temp:g}", f"ac dec 1 {START!r} {STOP!r}",
                                 f"wrdata {runs[rng, use]} v(out_{name})",
                                 "set last = $curplot", "setplot $search", "destroy $last"]
    deck.run()

    rows = deck.rows()
    figures, table_rows = [], []
    flatness = []
    for rng, name in NAMES.items():
        trim = deck.trim(rows, rng)
        figures.append(("trim_code", trim.code))
        (_, _, m1), = deck.reads(rows, rng)
        mid, = rows[(rows[:, 0] == MID_READ) & (rows[:, 1] == rng)]
        m1_mid = deck.probe.read(mid[len(KEYS):], f"range {rng} at code 16")

        (_, out), (_, current) = wrdata.vectors(loads[rng], count=2)
        if len(out) != 1:
            raise BenchError(f"{loads[rng]}: {len(out)} rows where an operating point has one")
        ohms = (setup.vdd - out[0]) / current[0]
        figures.append((f"rl_{name}_kohm", ohms * 1e-3))

        for use, label in USE_NAMES.items():
            code = trim.code if use == gain.TRIMMED else gain.MID_CODE
            data = wrdata.table(runs[rng, use])
            points = len(temps) * 3
            if data.shape != (points, 3):
                raise BenchError(f"{runs[rng, use]}: {data.shape[0]} rows of {data.shape[1]} columns, where "
                                 f"{len(temps)} runs of three frequencies were made")
            gains = []
            for index, temp in enumerate(temps):
                block = data[3 * index:3 * index + 3]
                where = f"range {rng}, {gain.USES[use]}, {temp:g} C"
                try:
                    gains.append(gain.stage_gain(block[:, 0], block[:, 1] + 1j * block[:, 2], CENTRE))
                    flatness.append(gain.flatness_pct(block[:, 0], block[:, 1] + 1j * block[:, 2], CENTRE))
                except gain.GainError as error:
                    raise BenchError(f"{where}: {error}") from None
                table_rows.append((rng, use, code, temp, gains[-1]))
            reference = gains[temps.index(TRIM_TEMP)]
            figures += [(f"gain_{label}_{name}", reference),
                        (f"gain_{label}_{name}_temp_pct", gain.temperature_pct(temps, gains))]
            # M1's own gm times R_L, and the stage's copy against M1, all at 27 C
            gm = m1 if use == gain.TRIMMED else m1_mid
            figures += [(f"gm_rl_{label}_{name}", gm * ohms), (f"gm_copy_{label}_{name}_pct", 100 * (reference / ohms / gm - 1))]

    figures.append(("gain_flat_pct", max(flatness, key=abs)))
    gain.write_table(table, table_rows)
    return figures


if __name__ == "__main__":
    sys.exit(main("gain", measure))
