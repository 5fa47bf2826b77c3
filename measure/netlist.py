"""A SPICE netlist flattened into its leaf devices, each net under one full name."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


GROUND = {"0", "gnd"}
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
# The kit's model files define its devices; they are leaves here and are never read.
KIT = re.compile(r"/libs\.tech/|/sky130_fd_pr/|sky130\.lib\.spice$")


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    path: str      # instance path of the subckt that holds it ("" at the top)
    name: str      # its own instance name, such as xm1a
    cell: str      # the kit subckt it instantiates
    nets: tuple    # full net names, in the order of its ports

    @property
    def instance(self):
        return f"{self.path}.{self.name}" if self.path else self.name

    @property
    def vector(self):
        """Prefix of its parameters in ngspice, as in @PREFIX[gm]."""
        return f"m.{self.instance}.m{self.cell}"


@dataclass
class Mos:
    """A MOS of the kit with its nets in normal() form."""
    device: Device
    drain: str
    gate: str
    source: str
    body: str

    @property
    def channel(self):
        return {self.drain, self.source}


def normal(net):
    """Extraction flattens xloop.d1 into xloop_d1, so both separators compare equal."""
    return re.sub(r"[._/]", ".", net.lower())


def logical_lines(path, seen=()):
    """The lines of a file and of the files it includes, joined and stripped of comments, in lower case."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines, control = [], False
    for raw in path.read_text(errors="replace").splitlines():
        line = re.sub(r"\s+(\$(\s|$)|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((path, line))

    result = []
    for where, line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".end":
            break
        elif word in (".include", ".inc"):
            target = include(where, line)
            if target is not None and target not in seen:
                result += logical_lines(target, (*seen, path.resolve()))
        elif word != ".lib":
            result.append(line.lower())
    return result


def include(where, line):
    name = os.path.expandvars(line.split(None, 1)[1].strip().strip("'\""))
    if KIT.search(name) or os.environ.get("PDK_ROOT") and name.startswith(os.environ["PDK_ROOT"]):
        return None
    for base in (where.parent, Path.cwd()):
        candidate = (base / name).resolve()
        if candidate.is_file():
            return candidate
    raise NetlistError(f"{where}: included file {name} not found")


def split_instance(line):
    """Nodes and subckt name of an X line, less its parameters."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    head = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        head.append(word)
    if len(head) < 2:
        raise NetlistError(f"instance with no nodes or subckt: {line[:80]}")
    return words[0], head[:-1], head[-1]


class Netlist:
    def __init__(self, *paths):
        self.subckts, top, self.globals, current = {}, [], set(GROUND), None
        for path in paths:
            for line in logical_lines(path):
                words = line.split()
                if words[0] == ".subckt":
                    if current is not None:
                        raise NetlistError(f"nested .subckt {words[1]} inside {current.name}")
                    ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                    current = Subckt(words[1], ports)
                elif words[0] == ".ends":
                    if current is None:
                        raise NetlistError(".ends with no .subckt")
                    # ngspice keeps the first definition of a subckt
                    self.subckts.setdefault(current.name, current)
                    current = None
                elif words[0] == ".global":
                    self.globals.update(words[1:])
                elif current is not None:
                    current.lines.append(line)
                else:
                    top.append(line)
        if current is not None:
            raise NetlistError(f".subckt {current.name} has no .ends")

        self.instances = {}   # path -> (subckt, {port: full net})
        self.devices = []
        self._expand("", top, {})

    def _net(self, path, ports, net):
        if net in self.globals:
            return "0" if net in GROUND else net
        if net in ports:
            return ports[net]
        return f"{path}.{net}" if path else net

    def _expand(self, path, lines, ports):
        for line in lines:
            if not line.startswith("x"):
                continue
            name, nodes, cell = split_instance(line)
            nets = tuple(self._net(path, ports, node) for node in nodes)
            child = f"{path}.{name}" if path else name
            if cell not in self.subckts:
                self.devices.append(Device(path, name, cell, nets))
                continue
            definition = self.subckts[cell]
            if len(nets) != len(definition.ports):
                raise NetlistError(f"{child}: {len(nets)} nodes for the {len(definition.ports)} ports of {cell}")
            self.instances[child] = (cell, dict(zip(definition.ports, nets)))
            self._expand(child, definition.lines, dict(zip(definition.ports, nets)))

    def net(self, path, name):
        """Full name of net NAME seen from inside instance PATH. Below a flat (extracted) cell the
        path no longer exists, so the rest of it becomes part of the net's name."""
        name = name.lower()
        parts = path.lower().split(".") if path else []
        while parts and ".".join(parts) not in self.instances:
            name = f"{parts.pop()}.{name}"
        path = ".".join(parts)
        if not path:
            return self._net("", {}, name)
        return self._net(path, self.instances[path][1], name)

    def spelled(self, path, name):
        """net(), spelled as the devices on it have it, for v() in a deck: an extracted cell names
        the start-up's kick xstartup_kick where the schematic has xstartup.kick."""
        wanted = normal(self.net(path, name))
        spellings = {net for device in self.devices for net in device.nets if normal(net) == wanted}
        if len(spellings) != 1:
            raise NetlistError(f"net {wanted}: {len(spellings)} spellings on the devices, where one was expected")
        return spellings.pop()


def mos_devices(netlist):
    """Every MOS of the kit in the netlist with its drain, gate, source and body. A MOS with other
    than four nets is an error, wherever it sits, so that no reader skips one another reader finds."""
    found = []
    for device in netlist.devices:
        if not MOS.match(device.cell):
            continue
        if len(device.nets) != 4:
            raise NetlistError(f"{device.instance}: {device.cell} with {len(device.nets)} nets, "
                               "where a MOS has four (drain, gate, source, body)")
        found.append(Mos(device, *(normal(net) for net in device.nets)))
    return found
