"""One self-trim decision read from its transient: the two states' steps at nb and rxi, the latched bit,
and whether that bit is the one that M1's own gm calls for."""

from dataclasses import dataclass

import numpy as np

from measure import wrdata
from measure.netlist import Netlist, mos_devices, normal

# The sequencer's clock at 4 MHz: settle, state A zeroed (1 us), hold, state B (1 us), strobe.
CLOSED_END = 1.0e-6
ZERO_END = 2.0e-6
STEER_START = 2.25e-6
STROBE_START = 3.25e-6
STROBE_END = 3.5e-6
STOP = 4.0e-6
EDGE = 2e-9

# Each state's level is read 10 ns before the edge that ends it, and the latch 400 ns after the strobe.
A_READ = ZERO_END - 10e-9
B_READ = STROBE_START - 10e-9
HELD_READ = STROBE_END + 400e-9

# the vectors of a decision's file, in order
VECTORS = ["v(nb)", "v(rxi)", "v(cmp)"]
# cmp reads as a bit within this share of vdd from a rail; between the two it is undecided
LOGIC = 0.2
# R_ext must lie at least this far from the threshold for the right answer to be known
MARGIN = 0.01
# the search's threshold sits half a code step under the target, so that it ends at the nearest code
HALF_STEP = 0.008


class DecisionError(ValueError):
    pass


@dataclass
class Decision:
    dv_nb: float      # nb's rise from state A to state B, V
    dv_r: float       # rxi's fall from state A to state B, V
    bit: int | None   # the latched cmp, None if undecided


def wanted(gm, ohms, rng):
    """The bit that M1's gm calls for: 1 when gm is at or above the search's threshold, half a code step
    under the target (1 + rng) / R_ext."""
    if gm <= 0 or ohms <= 0:
        raise DecisionError(f"gm {gm:g} S and R_ext {ohms:g} Ohm must both be positive")
    ratio = gm * ohms / ((1 + rng) * (1 - HALF_STEP))
    if abs(ratio - 1) < MARGIN:
        raise DecisionError(f"R_ext {ohms:g} Ohm is within {MARGIN:.0%} of the threshold: no known answer")
    return int(ratio >= 1)


def level(time, values, at, where):
    if at < time[0] or at > time[-1]:
        raise DecisionError(f"{where}: the run covers {time[0]:g} to {time[-1]:g} s, not {at:g} s")
    return float(np.interp(at, time, values))


def bit(volts, vdd):
    if volts >= (1 - LOGIC) * vdd:
        return 1
    if volts <= LOGIC * vdd:
        return 0
    return None


def read(path, vdd):
    """A Decision from a wrdata file of v(nb), v(rxi) and v(cmp) over one decision's transient."""
    columns = wrdata.vectors(path, count=len(VECTORS))
    time = columns[0][0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise DecisionError(f"{path}: time does not rise from row to row")
    for scale, _ in columns[1:]:
        if not np.array_equal(scale, time):
            raise DecisionError(f"{path}: the vectors have different time points")
    nb, rxi, cmp = (values for _, values in columns)
    where = str(path)
    dv_nb = level(time, nb, B_READ, where) - level(time, nb, A_READ, where)
    dv_r = level(time, rxi, A_READ, where) - level(time, rxi, B_READ, where)
    return Decision(dv_nb, dv_r, bit(level(time, cmp, HELD_READ, where), vdd))


# MP1, the mirror's copy on pg that feeds nb
MIRROR_CELL = "sky130_fd_pr__pfet_01v8_lvt"


def mirror(netlist, outer="xdut", core="xdut.xcore"):
    """MP1's fingers, found by their nets: gate pg, source vdd and drain xloop.p1 of the core."""
    if not isinstance(netlist, Netlist):
        netlist = Netlist(*netlist)
    gate = normal(netlist.net(outer, "pg"))
    channel = {normal(netlist.net(outer, "vdd")), normal(netlist.net(f"{core}.xloop", "p1"))}
    fingers = [mos.device for mos in mos_devices(netlist)
               if mos.device.cell == MIRROR_CELL and mos.gate == gate and mos.channel == channel]
    if not fingers:
        raise DecisionError(f"no {MIRROR_CELL} with gate {gate} between {' and '.join(sorted(channel))}: MP1 not found")
    return fingers


def cds_noise(frequency, density, gap, corner=None):
    """rms of x(t + gap) - x(t) for a noise of spectral density density (V/sqrt(Hz)) at rising frequencies,
    through a one-pole filter at corner (Hz) where one is given: the integral of
    density^2 * 4 sin^2(pi f gap) / (1 + (f / corner)^2), by the trapezoid rule."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise DecisionError("a noise spectrum needs two equal vectors of at least two points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise DecisionError("noise frequencies must rise from a positive start")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise DecisionError("a noise density must be finite and not negative")
    if gap <= 0 or corner is not None and corner <= 0:
        raise DecisionError(f"a gap of {gap:g} s or a corner of {corner} Hz")
    weighted = density ** 2 * 4 * np.sin(np.pi * frequency * gap) ** 2
    if corner is not None:
        weighted = weighted / (1 + (frequency / corner) ** 2)
    return float(np.sqrt(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(frequency))))
