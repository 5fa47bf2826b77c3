"""The command benches' deck, trim search and run, shared by trim, drift and supply."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import cli, tester, wrdata
from measure.gm import check_log_file, locate
from measure.netlist import Netlist
from measure.trim import MID_CODE, pick

TOP = "spice/atigm.spice"
# a netlist that signoff gives with the drawn macro in it already defines atigm
DEFINES_TOP = re.compile(r"^\s*\.subckt\s+atigm\s", re.I | re.M)
PINS = ["trim0", "trim1", "trim2", "trim3", "trim4"]
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
# Codes of the full search go nearest 16 first, so a strict "<" leaves a tie with the code nearer 16.
ORDER = sorted(range(32), key=lambda code: (abs(code - MID_CODE), code))
LOAD = "sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58"
# Row of the points file ahead of the device parameters
KEYS = ["row_phase", "row_range", "row_code", "row_vdd", "row_temp", "row_step", "row_source", "row_volts", "row_amps",
        "row_load"]
SEARCH, READ = 0, 1
PROCEDURE = "matched"
PIN_OHMS = 1e3
SOURCE_OHMS = 1.0
# a noise run with a save list runs only if both its outputs are named in it
NOISE_OUTPUTS = ["onoise_spectrum", "onoise_total"]
# A binary search over 33 intervals ends within six codes.
BINARY_STEPS = 6


class BenchError(RuntimeError):
    pass


def pin_lines(rng, code, vdd):
    """ngspice lines that set rng and the trim pins' sources to a range and a numbered code."""
    return [f"alter vrng dc={vdd * rng:g}"] + [f"alter v{pin} dc={vdd * (code >> bit & 1):g}" for bit, pin in enumerate(PINS)]


def supply_lines(vdd):
    """ngspice lines that set the IP's supply, the loads' supply and en, which follows the supply as in use."""
    return [f"alter vdd dc={vdd:g}", f"alter vload dc={vdd:g}", f"alter ven dc={vdd:g}"]


@dataclass
class Setup:
    name: str
    folder: Path
    header: Path
    netlist: Path
    top: Path | None
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls, name):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        if not netlist.is_file():
            raise BenchError(f"{netlist}: no such file")
        top = None if DEFINES_TOP.search(netlist.read_text(errors="replace")) else Path(TOP).resolve()
        setup = cls(name, Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                    netlist, top, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        for path in (setup.header, setup.top):
            if path is not None and not path.is_file():
                raise BenchError(f"{path}: no such file")
        return setup

    @property
    def includes(self):
        """The .include lines of a deck: header, cells, and the top netlist where the cells lack it."""
        paths = [self.header, self.netlist] + ([self.top] if self.top is not None else [])
        return [f'.include "{path}"' for path in paths]


@dataclass
class Trim:
    """A range's trim: the chosen code, and M1's gm and the tester's gm at each code the search visited."""
    code: int
    m1: dict
    tester: dict


class Deck:
    """An ngspice deck around xdut, whose control section is written step by step.

    The trim search sees only the tester's readings at tst, tg and td. M1's gm is saved beside them
    to judge the result, never to choose a code. With held set, every output sits at that voltage in
    place of its load, its current reads as v(senseN), and vdd carries the ac input.
    """

    def __init__(self, setup, instruments=tester.TESTER, procedure=PROCEDURE, full=False, held=None):
        if procedure not in tester.PROCEDURES:
            raise BenchError(f"procedure {procedure}, not one of {', '.join(tester.PROCEDURES)}")
        self.setup = setup
        self.instruments = instruments
        self.procedure = procedure
        self.full = full
        self.held = held
        self.points = setup.folder / f"{setup.name}_points.txt"
        self.circuit = setup.folder / f"{setup.name}_circuit.spice"
        self.circuit.write_text("\n".join(self._circuit()) + "\n")
        self.probe = locate(Netlist(self.circuit))
        saved = ["v(tg)", "i(vtd)", "i(vload)", *self.probe.columns]
        if held is not None:
            saved += [f"v(sense{index})" for index in range(4)] + NOISE_OUTPUTS
        self.control = ["set num_threads=1", "set appendwrite", "set numdgt=15", "save " + " ".join(saved),
                        "setplot new", "set search = $curplot"]
        # KLU, and gmin stepping from the start, take a trim run from 14 s to 9 s at the same points. KLU
        # gives wrong noise, so a deck with held outputs, which the noise bench runs, keeps the default.
        if held is None:
            self.control.insert(1, "option klu noopiter")

    def _circuit(self):
        setup = self.setup
        lines = [f"* Atigm {setup.name} bench", *setup.includes,
                 "xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 atigm",
                 "vdd vdd 0 {vdd}" if self.held is None else "vdd vdd 0 {vdd} ac 1", "vload vload 0 {vdd}"]

        # pins through 1 kOhm
        for pin in ["rng", *PINS, "tst"]:
            lines += [f"v{pin} {pin}_drive 0 0", f"r{pin} {pin}_drive {pin} {PIN_OHMS:g}"]
        lines += ["ven en_drive 0 {vdd}", f"ren en_drive en {PIN_OHMS:g}"]

        # tg and td: the tester's instruments, which sit at vss through 1 kOhm in use
        for pin in ("tg", "td"):
            lines += [f"v{pin} {pin}_drive 0 0", f"r{pin} {pin}_drive {pin} {PIN_OHMS:g}"]

        if self.held is None:
            # each output into a diode-connected PMOS on its own supply
            lines += [f"xload{index} iout{index} iout{index} vload vload {LOAD}" for index in range(4)]
            return lines

        # each output held at one voltage; sense0 to sense3 carry the sink currents as volts across 1 Ohm
        for index in range(4):
            lines += [f"vhold{index} hold{index} 0 {self.held:g}", f"vsense{index} hold{index} iout{index} 0",
                      f"hsense{index} sense{index} 0 vsense{index} 1"]
        return lines

    def conditions(self, vdd, temp):
        self.control += [f"option temp={temp:g}", *supply_lines(vdd)]

    def pins(self, rng, code, vdd):
        """Pins to the code held in the named vector of the search plot."""
        self.control.append(f"alter vrng dc={vdd * rng:g}")
        for bit, pin in enumerate(PINS):
            self.control.append(f"alter v{pin} dc = {vdd:g} * (floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)}))")

    def in_use(self):
        """tst, tg and td at vss through 1 kOhm."""
        self.control += ["alter vtst dc=0", "alter vtg dc=0", "alter vtd dc=0",
                         f"alter rtg resistance={PIN_OHMS:g}", f"alter rtd resistance={PIN_OHMS:g}"]

    def _quantize(self, expression, resolution):
        """ngspice's form of tester.quantize."""
        if resolution == 0:
            return f"({expression})"
        return f"(floor(({expression}) / {resolution!r} + 0.5) * {resolution!r})"

    def _record(self, phase, rng, code, vdd, temp, step, source):
        """The operating point just run as one row of the points file, written from the search plot."""
        self.control += ["set last = $curplot", "setplot $search",
                         f"let row_phase = {phase}", f"let row_range = {rng}", f"let row_code = {code}",
                         f"let row_vdd = {vdd:g}", f"let row_temp = {temp:g}",
                         f"let row_step = {step}", f"let row_source = {source}",
                         "let row_volts = {$last}.v(tg)", "let row_amps = -{$last}.i(vtd)",
                         "let row_load = -{$last}.i(vload)"]
        names = []
        for index, column in enumerate(self.probe.columns):
            self.control.append(f"let p{index} = {column}")
            names.append(f"p{index}")
        self.control += [f"wrdata {self.points} {' '.join(KEYS + names)}", "destroy $last"]

    def _force(self, rng, step, wanted):
        """tg forced at the source's setting nearest the wanted voltage; td's current read into amps_STEP."""
        instruments = self.instruments
        self.control += ["setplot $search", f"let source = {self._quantize(wanted, instruments.source_resolution)}",
                         "alter vtg dc = source", "op"]
        self._record(SEARCH, rng, "code", TRIM_VDD, TRIM_TEMP, step, "source")
        self.control.append(f"let amps_{step} = {self._quantize('row_amps', instruments.current_resolution)}")

    def _measure(self, rng):
        """The tester's gm at the code in vector code, into vector tester_gm, as the procedure takes it."""
        instruments = self.instruments
        half = repr(tester.HALF_STEP)

        # tst = 1: voltmeter on tg, nb's voltage and the replica's current read
        self.control.append("setplot $search")
        self.pins(rng, "code", TRIM_VDD)
        self.control += [f"alter vtst dc={TRIM_VDD:g}", "alter vtg dc=0", f"alter rtg resistance={instruments.voltmeter_ohms:g}",
                         f"alter vtd dc={tester.TD_VOLTS:g}", f"alter rtd resistance={SOURCE_OHMS:g}", "op"]
        self._record(SEARCH, rng, "code", TRIM_VDD, TRIM_TEMP, tester.READ, 0)
        self.control += [f"let read_volts = {self._quantize(f'row_volts + {instruments.volt_offset!r}', instruments.volt_resolution)}",
                         f"let read_amps = {self._quantize('row_amps', instruments.current_resolution)}",
                         "alter vtst dc=0", f"alter rtg resistance={SOURCE_OHMS:g}"]

        # tst = 0: tg forced, td's current read
        if self.procedure == "plain":
            self.control.append("let centre = read_volts")
        else:
            self._force(rng, tester.PROBE_MINUS, f"read_volts - {half}")
            self._force(rng, tester.PROBE_PLUS, f"read_volts + {half}")
            self._force(rng, tester.CENTRE, "read_volts")
            self.control += [f"let slope = (amps_{tester.PROBE_PLUS} - amps_{tester.PROBE_MINUS}) / {tester.STEP!r}",
                             f"let centre = source + (read_amps - amps_{tester.CENTRE}) / slope"]
        self._force(rng, tester.MINUS, f"centre - {half}")
        self._force(rng, tester.PLUS, f"centre + {half}")
        self.control.append(f"let tester_gm = (amps_{tester.PLUS} - amps_{tester.MINUS}) / {tester.STEP!r}")

    def search(self, rng):
        """The 27 C trim from the tester's readings alone; ngspice keeps the code in vector chosen_RNG."""
        target = repr(tester.TARGETS[rng])
        self.conditions(TRIM_VDD, TRIM_TEMP)
        if self.full:
            self.control += ["setplot $search", "let best_error = 1e30", f"let chosen_{rng} = -1"]
            for code in ORDER:
                self.control += ["setplot $search", f"let code = {code}"]
                self._measure(rng)
                self.control += [f"let search_error = abs(tester_gm - {target})", "if search_error < best_error",
                                 "let best_error = search_error", f"let chosen_{rng} = {code}", "end"]
        else:
            # gm rises with the code: keep the last code below the target and the first at or above it
            self.control += ["setplot $search", f"let low = {tester.CODES[0] - 1}", f"let high = {tester.CODES[-1] + 1}",
                             "let gm_low = 0", "let gm_high = 0", f"repeat {BINARY_STEPS}", "if high - low > 1",
                             "let code = floor((low + high + 1) / 2)"]
            self._measure(rng)
            self.control += [f"if tester_gm < {target}", "let low = code", "let gm_low = tester_gm",
                             "else", "let high = code", "let gm_high = tester_gm", "end", "end", "end"]

            # the nearer of the two; a tie goes to the code nearer 16, then the lower, as pick() does
            self.control += ["if low < 0", f"let chosen_{rng} = high", "else", f"if high > {tester.CODES[-1]}",
                             f"let chosen_{rng} = low", "else",
                             f"let below = abs(gm_low - {target})", f"let above = abs(gm_high - {target})",
                             f"let chosen_{rng} = low", "if above < below", f"let chosen_{rng} = high", "end",
                             "if above eq below", f"if abs(high - {MID_CODE}) < abs(low - {MID_CODE})",
                             f"let chosen_{rng} = high", "end", "end", "end", "end"]
        self.in_use()

    def read(self, rng, vdd, temp):
        """gm at the chosen code of the range, at other conditions, with the test pins as in use."""
        self.point(READ, rng, f"chosen_{rng}", vdd, temp)

    def point(self, phase, rng, code, vdd, temp):
        """One operating point at a code, numbered or held in a vector, with the test pins as in use."""
        self.in_use()
        self.conditions(vdd, temp)
        self.control.append("setplot $search")
        self.pins(rng, code, vdd)
        self.control.append("op")
        self._record(phase, rng, code, vdd, temp, -1, 0)

    def sweep(self, rng, vdd, path):
        """gm from -40 to 85 C in one temperature sweep at the chosen code."""
        self.in_use()
        self.control += [*supply_lines(vdd), "setplot $search"]
        self.pins(rng, f"chosen_{rng}", vdd)
        self.control += ["dc temp -40 85 5", f"wrdata {path} {' '.join(self.probe.columns)}"]

    def run(self):
        self.points.unlink(missing_ok=True)
        simulate(self.setup, self.circuit, self.control)

    def rows(self):
        return wrdata.values(self.points, len(KEYS) + len(self.probe.columns))

    def trim(self, rows, rng):
        """Python's own search over the tester's readings, whose code ngspice's must equal."""
        keys = len(KEYS)
        target = tester.TARGETS[rng]
        steps, m1, order = {}, {}, []
        for row in rows[(rows[:, 0] == SEARCH) & (rows[:, 1] == rng)]:
            code, step = int(row[2]), int(row[5])
            where = f"range {rng} code {code} step {step}"
            if code not in steps:
                steps[code] = {}
                order.append(code)
            elif order[-1] != code:
                raise BenchError(f"range {rng}: code {code} was measured twice")
            if step in steps[code]:
                raise BenchError(f"{where}: read twice")
            steps[code][step] = (row[6], row[7], row[8])
            gm = self.probe.read(row[keys:], where)
            if step == tester.MINUS:
                m1[code] = gm
        try:
            gms = {code: tester.code_gm(found, self.instruments, self.procedure) for code, found in steps.items()}
        except ValueError as error:
            raise BenchError(f"range {rng}: {error}") from None

        if self.full:
            if sorted(order) != list(tester.CODES):
                raise BenchError(f"range {rng}: the search holds codes {sorted(order)}, not 0 to 31 once each")
            kept = order
        else:
            def gm_of(code):
                if code not in gms:
                    raise BenchError(f"range {rng}: the search never measured code {code}")
                return gms[code]
            visited, kept = tester.binary_codes(gm_of, target)
            if visited != order:
                raise BenchError(f"range {rng}: ngspice visited codes {order} where the search visits {visited}")
        chosen = pick([(code, gms[code]) for code in kept], target)

        for row in rows[(rows[:, 0] == READ) & (rows[:, 1] == rng)]:
            if int(row[2]) != chosen:
                raise BenchError(f"range {rng}: ngspice kept code {int(row[2])}, the tester's search code {chosen}")
        return Trim(chosen, m1, gms)

    def reads(self, rows, rng):
        """(vdd, temp, gm) of each read at the chosen code of the range."""
        keys = len(KEYS)
        found = rows[(rows[:, 0] == READ) & (rows[:, 1] == rng)]
        return [(row[3], row[4], self.probe.read(row[keys:], f"range {rng} at {row[3]:g} V, {row[4]:g} C")) for row in found]

    def swept(self, path, rng):
        """(temp, gm) of each point of a temperature sweep."""
        columns = wrdata.vectors(path, count=len(self.probe.columns))
        temps = columns[0][0]
        values = np.array([value for _, value in columns]).T
        return [(temp, self.probe.read(row, f"range {rng} at {temp:g} C")) for temp, row in zip(temps, values)]


def simulate(setup, circuit, control, ignore=None):
    """ngspice once, in batch mode, on the circuit file and control lines. Its log is checked before
    any figure is read, leaving out lines that match ignore, which the caller checks."""
    deck = setup.folder / f"{setup.name}.spice"
    log = setup.folder / f"{setup.name}.log"
    deck.write_text("\n".join([f"* Atigm {setup.name} bench", f'.include "{circuit}"', ".control",
                               *control, ".endc", ".end"]) + "\n")
    with open(setup.folder / f"{setup.name}.out", "w") as output:
        done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=setup.folder,
                              stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    check_log_file(log, ignore=ignore)


def main(name, measure):
    """Run a bench: figures on stdout, or a reason on stderr and in the folder, and exit 1."""
    def body(_):
        try:
            figures = measure(Setup.from_environment(name))
        except (RuntimeError, ValueError, OSError) as error:
            folder = os.environ.get("SIGNOFF_DIR")
            if folder and Path(folder).is_dir():
                (Path(folder) / f"{name}.failed").write_text(f"{error}\n")
            raise
        for figure, value in figures:
            print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
        return 0

    return cli.run(name, body)
