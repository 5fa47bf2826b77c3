#!/usr/bin/env python3
"""Noise bench: the 27 C trim, then the current noise of iout0 held at 0.9 V, 10 Hz to 100 MHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import smallsignal  # noqa: E402
from measure.bench import Deck, main  # noqa: E402

HELD = 0.9
RANGES = {0: "low", 1: "high"}
SPOTS = {"1khz": 1e3, "100khz": 1e5, "1mhz": 1e6}
BAND = (1e3, 10e6)
# ngspice's own total over the band, which the integral of the spectrum must match
AGREE = 0.02


def measure(setup):
    deck = Deck(setup, held=HELD)
    currents = {rng: setup.folder / f"noise_currents_{rng}.txt" for rng in RANGES}
    spectra = {rng: setup.folder / f"noise_spectrum_{rng}.txt" for rng in RANGES}
    totals = {rng: setup.folder / f"noise_total_{rng}.txt" for rng in RANGES}
    for path in (*currents.values(), *spectra.values(), *totals.values()):
        path.unlink(missing_ok=True)

    for rng in RANGES:
        deck.search(rng)
    for rng in RANGES:
        deck.read(rng, setup.vdd, setup.temp)

        # sense0 is iout0's current across 1 Ohm, so its noise voltage reads as A/rtHz
        deck.control += ["op", f"wrdata {currents[rng]} v(sense0) v(sense1) v(sense2) v(sense3)",
                         "noise v(sense0) vdd dec 20 10 100e6", "setplot previous",
                         f"wrdata {spectra[rng]} onoise_spectrum",
                         f"noise v(sense0) vdd dec 20 {BAND[0]:g} {BAND[1]:g}", f"wrdata {totals[rng]} onoise_total",
                         "setplot $search"]
    deck.run()

    rows = deck.rows()
    figures = []
    for rng, name in RANGES.items():
        trim = deck.trim(rows, rng)
        current = smallsignal.read_currents(currents[rng])[0]
        frequency, density = smallsignal.read_spectrum(spectra[rng])
        total = smallsignal.integrated(frequency, density, *BAND)
        own = smallsignal.read_total(totals[rng])
        if abs(total - own) > AGREE * own:
            raise ValueError(f"range {rng}: {total:.4g} A rms from the spectrum, where ngspice's own total is {own:.4g} A")
        figures += [(f"code_{name}", trim.code), (f"iout_{name}_ua", current * 1e6)]
        figures += [(f"noise_{spot}_{name}_pa", smallsignal.spot(frequency, density, at) * 1e12)
                    for spot, at in SPOTS.items()]
        figures += [(f"noise_1k_10m_{name}_na", total * 1e9), (f"noise_1k_10m_{name}_ppm", total / current * 1e6)]
    return figures


if __name__ == "__main__":
    sys.exit(main("noise", measure))
