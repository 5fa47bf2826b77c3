#!/usr/bin/env python3
"""Supply rejection bench: the 27 C trim, then iout0's current per volt on vdd, 10 Hz to 100 MHz, with iout0
held at 0.9 V and the loads' supply quiet."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import smallsignal  # noqa: E402
from measure.bench import Deck, main  # noqa: E402

HELD = 0.9
RANGES = {0: "low", 1: "high"}
SPOTS = {"10khz": 1e4, "1mhz": 1e6, "100mhz": 1e8}
# a 10 mV step on vdd, whose current change the ac run's 10 Hz point must match
STEP = 0.01
AGREE = 0.05


def measure(setup):
    deck = Deck(setup, held=HELD)
    currents = {rng: setup.folder / f"psrr_currents_{rng}.txt" for rng in RANGES}
    stepped = {rng: setup.folder / f"psrr_stepped_{rng}.txt" for rng in RANGES}
    responses = {rng: setup.folder / f"psrr_response_{rng}.txt" for rng in RANGES}
    for path in (*currents.values(), *stepped.values(), *responses.values()):
        path.unlink(missing_ok=True)

    for rng in RANGES:
        deck.search(rng)
    for rng in RANGES:
        deck.read(rng, setup.vdd, setup.temp)

        # vdd alone carries the ac source, so sense0 reads in A/V
        deck.control += ["op", f"wrdata {currents[rng]} v(sense0) v(sense1) v(sense2) v(sense3)",
                         "ac dec 20 10 100e6", f"wrdata {responses[rng]} v(sense0)",
                         f"alter vdd dc={setup.vdd + STEP:g}", "op", f"wrdata {stepped[rng]} v(sense0)",
                         f"alter vdd dc={setup.vdd:g}", "setplot $search"]
    deck.run()

    rows = deck.rows()
    figures = []
    for rng, name in RANGES.items():
        trim = deck.trim(rows, rng)
        current = smallsignal.read_currents(currents[rng])[0]
        frequency, response = smallsignal.read_response(responses[rng])
        step = (smallsignal.read_currents(stepped[rng], count=1)[0] - current) / STEP
        if abs(abs(response[0]) - abs(step)) > AGREE * abs(step):
            raise ValueError(f"range {rng}: {abs(response[0]):.4g} A/V at {frequency[0]:g} Hz, where a {STEP * 1e3:g} mV "
                             f"step on vdd gives {step:.4g} A/V")
        figures += [(f"code_{name}", trim.code), (f"iout_{name}_ua", current * 1e6), (f"psrr_dc_{name}_ua_per_v", step * 1e6)]
        for spot, at in SPOTS.items():
            change = smallsignal.spot(frequency, response, at)
            figures += [(f"psrr_{spot}_{name}_ua_per_v", change * 1e6), (f"psrr_{spot}_{name}_pct_per_v", change / current * 100)]
    return figures


if __name__ == "__main__":
    sys.exit(main("psrr", measure))
