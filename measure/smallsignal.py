"""Output noise, supply rejection and matching of the outputs, from the spectra and currents that the noise,
psrr and match benches write."""

import math

import numpy as np

from measure import wrdata


# ngspice's log sweep ends a few parts in 1e15 short of its stop frequency
EDGE = 1e-9


class SmallSignalError(ValueError):
    pass


def _inside(frequency, at):
    """at, moved onto the sweep's end if it lies within EDGE of it; outside the sweep fails."""
    if not frequency[0] * (1 - EDGE) <= at <= frequency[-1] * (1 + EDGE):
        raise SmallSignalError(f"{at:g} Hz is outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return min(max(at, frequency[0]), frequency[-1])


def _check_scale(path, frequency):
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SmallSignalError(f"{path}: the frequency does not rise from a positive start")


def read_spectrum(path):
    """Frequency and noise density (per root hertz) of a file that holds onoise_spectrum alone."""
    (frequency, density), = wrdata.vectors(path, count=1)
    _check_scale(path, frequency)
    if np.any(density <= 0):
        raise SmallSignalError(f"{path}: a noise density that is not positive")
    return frequency, density


def read_total(path):
    """The one value of a file that holds onoise_total of a noise run."""
    (_, values), = wrdata.vectors(path, count=1)
    if len(values) != 1 or values[0] <= 0:
        raise SmallSignalError(f"{path}: {list(values)} where one positive total was expected")
    return float(values[0])


def read_response(path):
    """Frequency and complex response of a file that holds one complex vector of an ac run."""
    (frequency, response), = wrdata.vectors(path, complex_values=True, count=1)
    _check_scale(path, frequency)
    return frequency, response


def read_currents(path, count=4):
    """The outputs' currents of one operating point, a vector each."""
    values = wrdata.values(path, count)
    if values.shape[0] != 1:
        raise SmallSignalError(f"{path}: {values.shape[0]} rows where an operating point has one")
    return values[0]


def spot(frequency, values, at):
    """values at one frequency inside the sweep, interpolated on log scales (|values| must be positive)."""
    at = _inside(frequency, at)
    magnitude = np.abs(values)
    if np.any(magnitude <= 0):
        raise SmallSignalError("a value of zero on a log scale")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(magnitude))))


def integrated(frequency, density, low, high):
    """rms of a noise density over low to high, taken as a power law between neighbouring points,
    which is exact for white and 1/f stretches."""
    if not low < high:
        raise SmallSignalError(f"the band {low:g} to {high:g} Hz is empty")
    low, high = _inside(frequency, low), _inside(frequency, high)
    if np.any(density <= 0):
        raise SmallSignalError("a noise density that is not positive")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([spot(frequency, density, at) ** 2 for at in points])

    total = 0.0
    for start, end, first, last in zip(points[:-1], points[1:], power[:-1], power[1:]):
        # power goes as f to the slope on this stretch
        slope = math.log(last / first) / math.log(end / start)
        if abs(slope + 1) < 1e-9:
            total += first * start * math.log(end / start)
        else:
            total += first * start / (slope + 1) * ((end / start) ** (slope + 1) - 1)
    return math.sqrt(total)


def deviations_pct(currents):
    """Each output's deviation from the outputs' mean, in percent."""
    currents = np.asarray(currents, dtype=float)
    if len(currents) < 2 or not np.all(np.isfinite(currents)):
        raise SmallSignalError(f"currents {list(currents)}")
    mean = currents.mean()
    if mean <= 0:
        raise SmallSignalError(f"mean output current {mean:g} A is not positive")
    return list((currents / mean - 1) * 100)
