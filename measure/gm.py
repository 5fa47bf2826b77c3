"""gm of the loop's unit NMOS M1, found by its nets so that schematic and extracted core read alike."""

import re
from dataclasses import dataclass
from pathlib import Path

from measure.netlist import Netlist, mos_devices, normal

M1_CELL = "sky130_fd_pr__nfet_01v8"
CORE = "xdut.xcore"
# An injector that is off leaks at most this share of M1's drain current.
LEAK = 1e-3

FALLBACK = re.compile(r"transient op", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"warning from checkvalid|no such vector|is not available", re.I | re.M)


class GmError(RuntimeError):
    pass


@dataclass
class Probe:
    fingers: list
    injectors: list

    @property
    def columns(self):
        """The device parameters a point needs, in the order that read() takes them."""
        return ([f"@{device.vector}[gm]" for device in self.fingers]
                + [f"@{device.vector}[id]" for device in self.fingers]
                + [f"@{device.vector}[id]" for device in self.injectors])

    @property
    def gm_columns(self):
        return self.columns[:len(self.fingers)]

    def read(self, row, where="a point"):
        """gm of M1 from one row of parameter values, once every start-up injector is off."""
        count = len(self.fingers)
        if len(row) != len(self.columns):
            raise GmError(f"{where}: {len(row)} values where {len(self.columns)} were expected")
        gm = sum(row[:count])
        current = sum(abs(value) for value in row[count:2 * count])
        for device, value in zip(self.injectors, row[2 * count:]):
            if abs(value) > LEAK * current:
                raise GmError(f"{where}: start-up injector {device.instance} carries {abs(value):.3g} A, "
                              f"more than {LEAK:.1%} of the {current:.3g} A in M1")
        return gm


def locate(netlist, core=CORE):
    """M1's fingers (gate nb, source vss, drain xloop.d1 of the core) and the start-up injectors (gate kick or
    kick_vcp). Each kick net must drive an injector, so that none goes unchecked."""
    if not isinstance(netlist, Netlist):
        netlist = Netlist(*netlist)
    # nb and vss are ports of the core; inside the extracted macro, where the core is no instance, they
    # carry the macro's own names
    outer = core if core in netlist.instances or "." not in core else core.rpartition(".")[0]
    gate = normal(netlist.net(outer, "nb"))
    source = normal(netlist.net(outer, "vss"))
    # The start-up's sense device also has gate nb and source vss: the drain decides.
    drain = normal(netlist.net(f"{core}.xloop", "d1"))
    # kick_vcp is a port of the core, for the self-trim's reset; kick stays inside the start-up
    kicks = {normal(netlist.net(f"{core}.xstartup", "kick")): [], normal(netlist.net(outer, "kick_vcp")): []}

    fingers = []
    for mos in mos_devices(netlist):
        if mos.device.cell == M1_CELL and mos.gate == gate and mos.channel == {drain, source}:
            fingers.append(mos.device)
        if mos.gate in kicks:
            kicks[mos.gate].append(mos.device)

    if not fingers:
        raise GmError(f"no {M1_CELL} with gate {gate}, source {source} and drain {drain}: M1 not found")
    for kick, devices in kicks.items():
        if not devices:
            raise GmError(f"no MOS with its gate on {kick}: the start-up injectors can't be checked")
    return Probe(fingers, [device for devices in kicks.values() for device in devices])


def check_log(text, where="ngspice", ignore=None):
    """Fail on an operating point that fell back to a transient one, or on an ngspice error. Lines that
    match ignore are left out, for a caller that checks them itself."""
    if ignore is not None:
        text = ignore.sub("", text)
    if match := FALLBACK.search(text):
        raise GmError(f"{where}: an operating point fell back to a transient one ({line_of(text, match)})")
    if match := FAILURE.search(text):
        raise GmError(f"{where}: {line_of(text, match)}")


def check_log_file(path, where=None, ignore=None):
    """check_log on a log file, which must exist."""
    path = Path(path)
    if not path.is_file():
        raise GmError(f"{where or path}: no log at {path}")
    check_log(path.read_text(errors="replace"), where or str(path), ignore)


def line_of(text, match):
    return text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
