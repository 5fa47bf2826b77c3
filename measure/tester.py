"""The tester's gm at the test access (tst, tg, td), from what its instruments read at the pins.

With tst at 1 a voltmeter reads nb at tg and an ammeter reads the replica's current at td. With tst
at 0 a source forces tg, and gm is the change of the td current over a 10 mV step. The matched
procedure first moves the source until the td current equals the one read with tst at 1, so the
voltmeter's offset against the source drops out.
"""

import math
from dataclasses import dataclass

HALF_STEP = 5e-3
STEP = 2 * HALF_STEP
TD_VOLTS = 1.0
PROCEDURES = ("plain", "matched")
CODES = range(32)

# The tester's gm that each range is trimmed to. MR's cascode lets MR's drain fall as its current
# rises, so the tester reads gm low by gds of MR over gm of its cascode: 1.7 % in the 100 uS range and
# 0.9 % in the 200 uS range at 27 C, the same within 0.1 % at ss and ff.
TARGETS = {0: 98.3e-6, 1: 198.2e-6}

# Steps of one code, in the order the tester takes them
READ = 0
CENTRE = 1
PROBE_MINUS = 2
PROBE_PLUS = 3
MINUS = 4
PLUS = 5
STEPS = {"plain": (READ, MINUS, PLUS), "matched": (READ, PROBE_MINUS, PROBE_PLUS, CENTRE, MINUS, PLUS)}

# A recorded source setting may differ from ours by ngspice's printed digits only.
SETTING_TOLERANCE = 1e-9


@dataclass(frozen=True)
class Instruments:
    volt_resolution: float
    volt_offset: float
    source_resolution: float
    current_resolution: float
    voltmeter_ohms: float = 1e9

    def __post_init__(self):
        for name in ("volt_resolution", "source_resolution", "current_resolution"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{name} {value}")
        if not math.isfinite(self.volt_offset):
            raise ValueError(f"volt_offset {self.volt_offset}")
        if not math.isfinite(self.voltmeter_ohms) or self.voltmeter_ohms <= 0:
            raise ValueError(f"voltmeter_ohms {self.voltmeter_ohms}")

    def volts(self, raw):
        return quantize(raw + self.volt_offset, self.volt_resolution)

    def amps(self, raw):
        return quantize(raw, self.current_resolution)

    def setting(self, wanted):
        return quantize(wanted, self.source_resolution)


# A parametric unit as the datasheet asks for it. The 1 mV offset between its voltmeter and its
# source is kept in, because the matched procedure must not depend on it.
TESTER = Instruments(volt_resolution=100e-6, volt_offset=1e-3, source_resolution=50e-6, current_resolution=1e-9)
IDEAL = Instruments(volt_resolution=0.0, volt_offset=0.0, source_resolution=0.0, current_resolution=0.0)


def quantize(value, resolution):
    """value to the nearest multiple of resolution, as ngspice's floor(x / r + 0.5) * r does; 0 keeps it."""
    if not math.isfinite(value) or not math.isfinite(resolution) or resolution < 0:
        raise ValueError(f"{value} to a resolution of {resolution}")
    if resolution == 0:
        return value
    return math.floor(value / resolution + 0.5) * resolution


def difference_gm(minus, plus):
    """gm from the td currents read at the lower and the upper forced voltage."""
    for value in (minus, plus):
        if not math.isfinite(value):
            raise ValueError(f"td current {value}")
    return (plus - minus) / STEP


def code_gm(steps, instruments, procedure):
    """The tester's gm at one code from {step: (source setting, raw tg volts, raw td amps)}.

    Every source setting is checked against the one the procedure makes from the readings before it.
    """
    if procedure not in PROCEDURES:
        raise ValueError(f"procedure {procedure}, not one of {', '.join(PROCEDURES)}")
    if sorted(steps) != sorted(STEPS[procedure]):
        raise ValueError(f"steps {sorted(steps)} where the {procedure} procedure takes {sorted(STEPS[procedure])}")
    for step, values in steps.items():
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise ValueError(f"step {step}: {values}")

    def amps(step, wanted):
        setting, _, raw = steps[step]
        if abs(setting - wanted) > SETTING_TOLERANCE:
            raise ValueError(f"step {step}: tg was forced at {setting:.9g} V where the procedure sets {wanted:.9g} V")
        return instruments.amps(raw)

    _, read_volts, read_amps = steps[READ]
    volts = instruments.volts(read_volts)
    if procedure == "plain":
        centre = volts
    else:
        current = instruments.amps(read_amps)
        minus = amps(PROBE_MINUS, instruments.setting(volts - HALF_STEP))
        plus = amps(PROBE_PLUS, instruments.setting(volts + HALF_STEP))
        slope = difference_gm(minus, plus)
        if slope <= 0:
            raise ValueError(f"the td current does not rise with tg ({slope:.3g} S)")
        start = instruments.setting(volts)
        centre = start + (current - amps(CENTRE, start)) / slope
    return difference_gm(amps(MINUS, instruments.setting(centre - HALF_STEP)),
                         amps(PLUS, instruments.setting(centre + HALF_STEP)))


def binary_codes(gm_of, target):
    """Codes that a binary search visits, in order, and the one or two codes around the target it keeps.

    gm rises with the code. The search keeps the last code below the target and the first at or above it.
    """
    if not math.isfinite(target) or target <= 0:
        raise ValueError(f"target {target}")
    low, high = CODES[0] - 1, CODES[-1] + 1
    visited = []
    while high - low > 1:
        middle = (low + high + 1) // 2
        visited.append(middle)
        if gm_of(middle) < target:
            low = middle
        else:
            high = middle
    return visited, [code for code in (low, high) if code in CODES]
