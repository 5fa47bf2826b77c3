"""The power-down command benches' circuit: supplies and pins that ramp from 0, en on a waveform of its
own, and every output through a probe into its load. M1, the injectors and kick are found by their nets."""

from dataclasses import dataclass
from pathlib import Path

from measure import gm
from measure.bench import LOAD, PIN_OHMS, PINS, simulate
from measure.netlist import Netlist

OUTPUTS = 4
RAMP = 10e-6
EDGE = 10e-9
# en's edge in the wake and sleep benches, 20 us after the supply ramp
EDGE_AT = 30e-6


@dataclass
class Circuit:
    path: Path
    probe: gm.Probe
    kick: str

    @property
    def m1(self):
        """ngspice expression of M1's drain current, all fingers."""
        return " + ".join(f"abs(@{device.vector}[id])" for device in self.probe.fingers)

    @property
    def injectors(self):
        return " + ".join(f"abs(@{device.vector}[id])" for device in self.probe.injectors)

    @property
    def saved(self):
        return [f"@{device.vector}[id]" for device in self.probe.fingers + self.probe.injectors]


def write(setup, en, ramp=True):
    """The circuit file of a bench, with en's source as given (a pwl or dc text that ends the line). With
    ramp false the supplies and pins stand at their values from time zero, so a transient starts from the
    en = 1 operating point."""
    def source(value):
        return f"dc {value} pwl(0 0 {{tramp}} {value})" if ramp else f"dc {value}"

    lines = [f"* Atigm {setup.name} bench", *setup.includes,
             "xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 atigm",
             f".param rng=0 code=16 tramp={RAMP:g}",
             ".param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}",
             ".param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}",

             # the IP's supply through 1 ohm, the loads on a source of their own
             f"vdd vdd_source 0 {source('{vdd}')}", "rvdd vdd_source vdd 1",
             f"vload vload 0 {source('{vdd}')}",
             f"ven en_drive 0 {en}", f"ren en_drive en {PIN_OHMS:g}",
             f"vrng rng_drive 0 {source('{rng*vdd}')}", f"rrng rng_drive rng {PIN_OHMS:g}"]

    # trim pins with the supply
    for bit, pin in enumerate(PINS):
        lines += [f"v{pin} {pin}_drive 0 {source(f'{{b{bit}*vdd}}')}",
                  f"r{pin} {pin}_drive {pin} {PIN_OHMS:g}"]

    # test access at vss, as in use
    lines += [f"r{pin} {pin} 0 {PIN_OHMS:g}" for pin in ("tst", "tg", "td")]

    # each output through a 0 V probe into a diode-connected PMOS
    for index in range(OUTPUTS):
        lines += [f"vout{index} iout{index} l{index} 0", f"xload{index} l{index} l{index} vload vload {LOAD}"]

    # At the default reltol of 1e-3 the wake's iout0 ended 1 % under its operating point at ss (100 uS
    # range, code 16), so these benches take the startup deck's 1e-5.
    lines.append(".option reltol=1e-5")

    path = setup.folder / f"{setup.name}_circuit.spice"
    path.write_text("\n".join(lines) + "\n")
    netlist = Netlist(path)
    return Circuit(path, gm.locate(netlist), netlist.spelled(f"{gm.CORE}.xstartup", "kick"))


def case_lines(rng, code, saved):
    """Pins to a range and code. reset drops the saved device parameters, so the save follows it."""
    return [f"alterparam rng={rng}", f"alterparam code={code}", "reset", "save " + " ".join(saved)]


def outputs():
    """ngspice lines that turn the probes' currents into the outputs' currents, positive into the pins."""
    return [f"let i{index} = -i(vout{index})" for index in range(OUTPUTS)]


def run(setup, circuit, control):
    for stale in setup.folder.glob(f"{setup.name}_r*_c*.txt"):
        stale.unlink()
    simulate(setup, circuit.path, ["set num_threads=1", *control])
