"""Gain of a common-source stage biased from Atigm, from its .ac points, and its spread over
temperature and process."""

import cmath
import math
from pathlib import Path

import numpy as np

from measure import tables
from measure.drift import drift_pct

TRIMMED, MID = 0, 1
USES = {TRIMMED: "trimmed", MID: "code 16"}
MID_CODE = 16
COLUMNS = ["range", "use", "code", "temp_c", "gain"]
REFERENCE_TEMP = 27.0
REFERENCE_CORNER = "tt"
# the drift sweep's 5 C steps, and 27 C for the reference
TEMPS = tuple(sorted(tables.SWEEP_TEMPS + (REFERENCE_TEMP,)))

# The stage is DC-coupled and its output pole lies in the tens of MHz, so a decade either side of the
# measured frequency must agree this closely, and the output must sit in antiphase with the input.
FLAT_PCT = 0.1
PHASE_DEG = 1.0


class GainError(ValueError):
    pass


def stage_gain(frequencies, responses, centre):
    """Gain at the centre frequency of an inverting stage driven with a unit ac source, as a positive
    number, once every point of the run agrees with it in magnitude and sits in antiphase."""
    frequencies = np.asarray(frequencies, dtype=float)
    responses = np.asarray(responses, dtype=complex)
    if len(frequencies) < 3 or len(frequencies) != len(responses):
        raise GainError(f"{len(frequencies)} frequencies and {len(responses)} responses, where three or more pairs were expected")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(responses))):
        raise GainError("a frequency or response is not finite")
    at = np.nonzero(np.isclose(frequencies, centre, rtol=1e-6))[0]
    if len(at) != 1:
        raise GainError(f"{centre:g} Hz is not one of the run's frequencies")
    index = at[0]
    if index in (0, len(frequencies) - 1):
        raise GainError(f"{centre:g} Hz has no frequency on both sides of it")
    gain = abs(responses[index])
    if gain == 0:
        raise GainError(f"no response at {centre:g} Hz")
    for frequency, response in zip(frequencies, responses):
        off = 100 * (abs(response) / gain - 1)
        if abs(off) > FLAT_PCT:
            raise GainError(f"the gain at {frequency:g} Hz is {off:+.3g} % off that at {centre:g} Hz: not flat")
        phase = math.degrees(cmath.phase(-response))
        if abs(phase) > PHASE_DEG:
            raise GainError(f"the output at {frequency:g} Hz is {phase:+.3g} degrees from antiphase with the input")
    return float(gain)


def flatness_pct(frequencies, responses, centre):
    """The deviation of largest magnitude of the run's other points from the gain at the centre, in percent."""
    gain = stage_gain(frequencies, responses, centre)
    return drift_pct(gain, [abs(response) for response in responses])


def temperature_pct(temps, gains):
    """The deviation of largest magnitude from the gain at 27 C, in percent, over a sweep that holds 27 C."""
    temps = np.asarray(temps, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(temps) != len(gains):
        raise GainError(f"{len(temps)} temperatures and {len(gains)} gains")
    at = np.nonzero(temps == REFERENCE_TEMP)[0]
    if len(at) != 1:
        raise GainError(f"the sweep holds {len(at)} points at {REFERENCE_TEMP:g} C, where it needs one")
    return drift_pct(gains[at[0]], gains)


def process_pct(gains):
    """{corner: change in percent} of each corner's gain against that at tt, from {corner: gain}."""
    if REFERENCE_CORNER not in gains:
        raise GainError(f"no gain at {REFERENCE_CORNER} among {', '.join(sorted(gains)) or 'no corners'}")
    return {corner: drift_pct(gains[REFERENCE_CORNER], [gain]) for corner, gain in gains.items()}


def write_table(path, rows):
    """The bench's table from (range, use, code, temp, gain) rows."""
    tables.write(path, COLUMNS, [(rng, use, code, round(temp, 6), gain) for rng, use, code, temp, gain in rows])


def read_table(path, temps=TEMPS):
    """{(range, use): (code, temps, gains)} from the bench's table, checked to hold both uses of both ranges
    over the whole sweep at one code each, with code 16 for the untrimmed use."""
    table = tables.read(path, COLUMNS)
    if np.any(table["code"] != np.round(table["code"])):
        raise GainError(f"{Path(path)}: a code that is not a whole number")
    result = {}
    for rng in tables.RANGES:
        for use in USES:
            rows = (table["range"] == rng) & (table["use"] == use)
            codes = {int(code) for code in table["code"][rows]}
            where = f"{Path(path)}: range {rng}, {USES[use]}"
            if len(codes) != 1:
                raise GainError(f"{where}: codes {sorted(codes)}, where one was expected")
            code = codes.pop()
            if code not in tables.CODES or use == MID and code != MID_CODE:
                raise GainError(f"{where}: code {code}")
            order = np.argsort(table["temp_c"][rows])
            found = table["temp_c"][rows][order]
            if list(found) != list(temps):
                raise GainError(f"{where}: {len(found)} temperatures that are not the sweep's {len(temps)}")
            gains = table["gain"][rows][order]
            if np.any(gains <= 0):
                raise GainError(f"{where}: a gain that is not positive")
            result[rng, use] = (code, found, gains)
    if len(table["range"]) != sum(len(found) for _, found, _ in result.values()):
        raise GainError(f"{Path(path)}: rows outside both ranges' two uses")
    return result
