"""The command benches' deck, trim search and run, shared by trim, drift and supply."""

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import cli, wrdata
from measure.gm import check_log_file, locate
from measure.netlist import Netlist
from measure.trim import MID_CODE, TARGETS, pick

TOP = "spice/atigm.spice"
PINS = ["trim0", "trim1", "trim2", "trim3", "trim4"]
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
# Codes are tried nearest 16 first, so a strict "<" leaves a tie with the code nearer 16.
ORDER = sorted(range(32), key=lambda code: (abs(code - MID_CODE), code))
LOAD = "sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58"
# Row of the points file ahead of the device parameters
KEYS = ["row_phase", "row_range", "row_code", "row_vdd", "row_temp"]
SEARCH, READ = 0, 1


class BenchError(RuntimeError):
    pass


@dataclass
class Setup:
    name: str
    folder: Path
    header: Path
    netlist: Path
    top: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls, name):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
        setup = cls(name, Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                    Path(os.environ["SIGNOFF_NETLIST"]).resolve(), Path(TOP).resolve(),
                    float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        for path in (setup.header, setup.netlist, setup.top):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        return setup


class Deck:
    """An ngspice deck around xdut, whose control section is written step by step."""

    def __init__(self, setup):
        self.setup = setup
        self.points = setup.folder / f"{setup.name}_points.txt"
        self.circuit = setup.folder / f"{setup.name}_circuit.spice"
        self.circuit.write_text("\n".join(self._circuit()) + "\n")
        self.probe = locate(Netlist(self.circuit))
        self.control = ["set num_threads=1", "set appendwrite", "save " + " ".join(self.probe.columns),
                        "setplot new", "set search = $curplot"]

    def _circuit(self):
        setup = self.setup
        lines = [f"* Atigm {setup.name} bench",
                 f'.include "{setup.header}"', f'.include "{setup.netlist}"', f'.include "{setup.top}"',
                 "xdut vdd 0 rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 atigm",
                 "vdd vdd 0 {vdd}", "vload vload 0 {vdd}"]

        # pins through 1 kOhm
        for pin in ["rng", *PINS]:
            lines += [f"v{pin} {pin}_drive 0 0", f"r{pin} {pin}_drive {pin} 1k"]

        # test access at vss, as in use
        lines += [f"r{pin} {pin} 0 1k" for pin in ("tst", "tg", "td")]

        # each output into a diode-connected PMOS on its own supply
        lines += [f"xload{index} iout{index} iout{index} vload vload {LOAD}" for index in range(4)]
        return lines

    def conditions(self, vdd, temp):
        self.control += [f"option temp={temp:g}", f"alter vdd dc={vdd:g}", f"alter vload dc={vdd:g}"]

    def pins(self, rng, code, vdd):
        """Pins to a code given as a number or as the name of a vector in the search plot."""
        self.control.append(f"alter vrng dc={vdd * rng:g}")
        for bit, pin in enumerate(PINS):
            if isinstance(code, int):
                self.control.append(f"alter v{pin} dc={vdd * (code >> bit & 1):g}")
            else:
                self.control.append(f"alter v{pin} dc = {vdd:g} * (floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)}))")

    def _row(self, phase, rng, code, vdd, temp):
        """Operating point, then one row of the points file written from the search plot."""
        self.control += ["op", "setplot $search",
                         f"let row_phase = {phase}", f"let row_range = {rng}", f"let row_code = {code}",
                         f"let row_vdd = {vdd:g}", f"let row_temp = {temp:g}"]
        names = []
        for index, column in enumerate(self.probe.columns):
            self.control.append(f"let p{index} = {column}")
            names.append(f"p{index}")
        self.control.append(f"wrdata {self.points} {' '.join(KEYS + names)}")

    def search(self, rng):
        """Every code at 27 C and 1.8 V. ngspice keeps the nearest in vector chosen_RNG of the search plot."""
        self.conditions(TRIM_VDD, TRIM_TEMP)
        self.control += ["setplot $search", "let best_error = 1e30", f"let chosen_{rng} = -1"]
        for code in ORDER:
            self.control.append("setplot $search")
            self.pins(rng, code, TRIM_VDD)
            self._row(SEARCH, rng, code, TRIM_VDD, TRIM_TEMP)
            gm = " + ".join(f"p{index}" for index in range(len(self.probe.gm_columns)))
            self.control += [f"let search_error = abs({gm} - {TARGETS[rng]:g})",
                             "if search_error < best_error",
                             "let best_error = search_error", f"let chosen_{rng} = {code}", "end"]

    def read(self, rng, vdd, temp):
        """gm at the chosen code of the range, at other conditions."""
        self.conditions(vdd, temp)
        self.control.append("setplot $search")
        self.pins(rng, f"chosen_{rng}", vdd)
        self._row(READ, rng, f"chosen_{rng}", vdd, temp)

    def sweep(self, rng, vdd, path):
        """gm from -40 to 85 C in one temperature sweep at the chosen code."""
        self.control += [f"alter vdd dc={vdd:g}", f"alter vload dc={vdd:g}", "setplot $search"]
        self.pins(rng, f"chosen_{rng}", vdd)
        self.control += ["dc temp -40 85 5", f"wrdata {path} {' '.join(self.probe.columns)}"]

    def run(self):
        """ngspice once, in batch mode. Its log is checked before any figure is read."""
        deck = self.setup.folder / f"{self.setup.name}.spice"
        log = self.setup.folder / f"{self.setup.name}.log"
        deck.write_text("\n".join([f"* Atigm {self.setup.name} bench", f'.include "{self.circuit}"', ".control",
                                   *self.control, ".endc", ".end"]) + "\n")
        self.points.unlink(missing_ok=True)
        with open(self.setup.folder / f"{self.setup.name}.out", "w") as output:
            done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=self.setup.folder,
                                  stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
        check_log_file(log)

    def rows(self):
        data = wrdata.table(self.points)
        width = 2 * (len(KEYS) + len(self.probe.columns))
        if data.shape[1] != width:
            raise BenchError(f"{self.points}: {data.shape[1]} columns where {width} were expected")
        return data[:, 1::2]

    def trim(self, rows, rng):
        """Python's own pick from the searched codes, which ngspice's must equal."""
        keys = len(KEYS)
        searched = rows[(rows[:, 0] == SEARCH) & (rows[:, 1] == rng)]
        codes = sorted(int(code) for code in searched[:, 2])
        if codes != list(range(32)):
            raise BenchError(f"range {rng}: the search holds codes {codes}, not 0 to 31 once each")
        points = [(int(row[2]), self.probe.read(row[keys:], f"range {rng} code {int(row[2])}")) for row in searched]
        chosen = pick(points, TARGETS[rng])
        for row in rows[(rows[:, 0] == READ) & (rows[:, 1] == rng)]:
            if int(row[2]) != chosen:
                raise BenchError(f"range {rng}: ngspice kept code {int(row[2])}, the gm search code {chosen}")
        return chosen, dict(points)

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
