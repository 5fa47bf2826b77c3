#!/usr/bin/env python3
"""Makes every plot of the datasheet: doc/datasheet_gm_code.png, doc/datasheet_gm_temp.png,
doc/datasheet_loop_gain.png, doc/datasheet_startup.png, doc/datasheet_wake.png, doc/datasheet_sink.png,
doc/datasheet_gain.png, doc/datasheet_noise.png, doc/datasheet_psrr.png, and each drawn cell's
doc/CELL_layout.png through layout/plot.py.

The run step runs each bench the plots need with signoff sim, one at a time, and copies its run
folder into build/datasheet/BENCH/CORNER/ before the next run empties it. The match bench's mismatch samples are
copied alike and pooled into one sigma by measure.matching. The plot step draws from build/datasheet/ alone.
With no step named, both run.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import datasheet, gain, powerdown, smallsignal, tables, wake  # noqa: E402

CONFIG = "signoff/atigm.toml"
DATA = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss", "ff")
CELLS = ("atigm_core", "atigm_casbias", "atigm_c1", "atigm_sink", "atigm")
RUNS = ([("drift", corner) for corner in CORNERS] + [("model", corner) for corner in CORNERS]
        + [("loopgain", corner) for corner in CORNERS] + [("startup", corner) for corner in CORNERS]
        + [("wake", corner) for corner in CORNERS] + [("sink", "tt"), ("sink", "ss")]
        + [("gain", corner) for corner in CORNERS]
        + [("noise", "tt")] + [("psrr", corner) for corner in CORNERS] + [("match", "tt")])
# benches run over mismatch samples, and how many
SAMPLES = {"match": 30}
RANGE_NAMES = {0: "100 µS range", 1: "200 µS range"}
COLOURS = {"tt": "#2060b0", "ss": "#c03030", "ff": "#30903a"}
# the end of the startup bench's supply ramp
RAMP_END = 10e-6
LOOP_GAIN_LIMIT = 0.9
SINK_MIDDLE = 0.9
MODEL_LIMIT = 2.0
SOFTWARE = {"Software": "scripts/datasheet.py"}
# the output's voltage in the noise and psrr benches, and the noise bench's band
HELD = 0.9
NOISE_BAND = (1e3, 10e6)

ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b")


# run step

def simulate(bench, corner):
    """One signoff sim run, its folder copied to build/datasheet/BENCH/CORNER/ (a folder for each sample of a
    mismatch run). A missed row keeps the run and is reported; a run that judged nothing or failed otherwise
    is an error."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1"]
    if bench in SAMPLES:
        command += ["--samples", str(SAMPLES[bench])]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    verdicts = [match.groups() for match in map(ROW.match, output.splitlines()) if match]
    for line in output.splitlines():
        if line.startswith(f"{bench} {corner}") or ROW.match(line):
            print("  " + line)

    target = DATA / bench / corner
    shutil.rmtree(target, ignore_errors=True)
    judged = verdicts and all(verdict in ("met", "missed") for _, verdict in verdicts)
    if not (done.returncode == 0 or done.returncode == 1 and judged):
        print("\n".join("  " + line for line in output.splitlines()[-15:]))
        raise RuntimeError(f"signoff sim {bench} --corner {corner} exited with {done.returncode}")
    missed = [row for row, verdict in verdicts if verdict == "missed"]
    if missed:
        print(f"  note: {', '.join(missed)} missed at {corner}; the run is kept for the plots")

    source = ROOT / "build" / "signoff" / f"atigm.sim.{bench}" / "spec" / bench
    if bench in SAMPLES:
        for number in range(1, SAMPLES[bench] + 1):
            folder = source / f"{corner}_sample_{number}"
            if not folder.is_dir():
                raise RuntimeError(f"{folder}: no run folder")
            shutil.copytree(folder, target / folder.name)
    else:
        if not (source / corner).is_dir():
            raise RuntimeError(f"{source / corner}: no run folder")
        shutil.copytree(source / corner, target)
    (target / "signoff.out").write_text("$ " + " ".join(command) + "\n" + output)
    if bench == "match":
        pool(target, corner)


def pool(folder, corner):
    """The match run's samples pooled into one sigma a range, printed and kept in matching.out."""
    command = [sys.executable, "-m", "measure.matching", str(folder), "--corner", corner,
               "--samples", str(SAMPLES["match"])]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise RuntimeError(f"measure.matching exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    (folder / "matching.out").write_text("$ python3 " + " ".join(command[1:]) + "\n" + done.stdout)
    print("\n".join("  " + line for line in done.stdout.splitlines()))


def run_step(only):
    failed = []
    for bench, corner in RUNS:
        if only and bench not in only:
            continue
        try:
            simulate(bench, corner)
        except (RuntimeError, OSError) as error:
            print(f"  failed: {error}", flush=True)
            failed.append(f"{bench} {corner}")
    return failed


# plot step

def figure(rows, columns, height):
    plot, axes = plt.subplots(rows, columns, figsize=(6.4, height), dpi=100, squeeze=False)
    for each in axes.flat:
        each.tick_params(labelsize=7)
        each.grid(True, linewidth=0.4, alpha=0.5)
    return plot, axes


def save(plot, name):
    plot.tight_layout()
    path = DOC / name
    plot.savefig(path, metadata=SOFTWARE)
    plt.close(plot)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_gm_code():
    compare = tables.read_compare(DATA / "model" / "tt" / "model_compare.txt")
    plot, axes = figure(2, 2, 4.6)
    for rng in tables.RANGES:
        top, bottom = axes[0, rng], axes[1, rng]
        codes, transistor = tables.select(compare, "gm_transistor_s", rng, temp=tables.TRIM_TEMP)
        _, model = tables.select(compare, "gm_model_s", rng, temp=tables.TRIM_TEMP)
        top.plot(codes, transistor * 1e6, "o", markersize=3, color="#2060b0", label="transistors")
        top.plot(codes, model * 1e6, "-", linewidth=1, color="#c03030", label="model")
        top.set_title(f"{RANGE_NAMES[rng]}, tt, 27 C", fontsize=8)
        top.set_ylabel("gm (µS)", fontsize=8)
        top.legend(fontsize=7)

        # every point of the comparison, 27 C and the other temperatures
        rows = compare["range"] == rng
        others = rows & (compare["temp_c"] != tables.TRIM_TEMP)
        at_trim = rows & (compare["temp_c"] == tables.TRIM_TEMP)
        bottom.plot(compare["code"][at_trim], compare["error_pct"][at_trim], "o", markersize=3, color="#2060b0",
                    label="27 C")
        bottom.plot(compare["code"][others], compare["error_pct"][others], ".", markersize=3, color="#808080",
                    label="-40 to 85 C")
        for limit in (-MODEL_LIMIT, MODEL_LIMIT):
            bottom.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        bottom.set_xlabel("trim code", fontsize=8)
        bottom.set_ylabel("model error (%)", fontsize=8)
        bottom.legend(fontsize=7)
    save(plot, "datasheet_gm_code.png")


def plot_gm_temp():
    drifts = {corner: tables.read_drift(DATA / "drift" / corner / "drift_trimmed_gm.txt") for corner in CORNERS}
    curves = {corner: tables.read_curves(DATA / "model" / corner / "model_curves.txt") for corner in CORNERS}
    plot, axes = figure(1, 2, 3.2)
    for rng in tables.RANGES:
        each = axes[0, rng]
        handles = []
        for corner in CORNERS:
            code, temps, gm = drifts[corner][rng]
            each.plot(temps, gm * 1e6, "o", markersize=2.5, color=COLOURS[corner])
            model_temps, model = tables.select(curves[corner], "gm_model_s", rng, code=code)
            each.plot(model_temps, model * 1e6, "-", linewidth=1, color=COLOURS[corner])
            handles.append(Line2D([], [], color=COLOURS[corner], linewidth=1, label=f"{corner}, code {code}"))
        handles += [Line2D([], [], color="grey", marker="o", markersize=2.5, linestyle="none", label="transistors"),
                    Line2D([], [], color="grey", linewidth=1, label="model")]
        each.set_title(f"{RANGE_NAMES[rng]}, trimmed at 27 C", fontsize=8)
        each.set_xlabel("temperature (C)", fontsize=8)
        each.set_ylabel("gm (µS)", fontsize=8)
        each.legend(handles=handles, fontsize=7)
    save(plot, "datasheet_gm_temp.png")


def plot_loop_gain():
    curves = {corner: datasheet.loop_gains(DATA / "loopgain" / corner) for corner in CORNERS}
    peaks = {(corner, rng, code): float(gain.max())
             for corner, cases in curves.items() for (rng, code), (_, gain) in cases.items()}
    corner, rng, code = datasheet.worst(peaks)
    frequency, gain = curves[corner][rng, code]
    print(f"loop gain: highest peak {peaks[corner, rng, code]:.3f} at {corner}, range {rng}, code {code}")

    plot, axes = figure(1, 1, 2.8)
    each = axes[0, 0]
    each.semilogx(frequency, gain, color="#2060b0", linewidth=1.2)
    each.axhline(LOOP_GAIN_LIMIT, color="black", linestyle="--", linewidth=0.8, label="limit 0.9")
    each.set_ylim(0, 1)
    each.set_title(f"Loop gain with 3 pF across R_B, {corner}, {RANGE_NAMES[rng]}, code {code}: "
                   f"peak {peaks[corner, rng, code]:.3f}", fontsize=8)
    each.set_xlabel("frequency (Hz)", fontsize=8)
    each.set_ylabel("|T|", fontsize=8)
    each.legend(fontsize=7)
    save(plot, "datasheet_loop_gain.png")


def plot_startup():
    plot, axes = figure(1, 2, 3.0)
    for rng, name in ((0, "low"), (1, "high")):
        each = axes[0, rng]
        for corner in CORNERS:
            folder = DATA / "startup" / corner
            time, current = datasheet.transient(folder / f"startup_{name}_tran.txt")
            final = datasheet.op_current(folder / f"startup_{name}_op.txt")
            each.plot(time * 1e6, current * 1e6, color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, {final * 1e6:.2f} µA")
        each.axvline(RAMP_END * 1e6, color="black", linestyle="--", linewidth=0.8)
        each.set_xlim(0, 20)
        each.set_title(f"{RANGE_NAMES[rng]}, code 16, 10 µs supply ramp", fontsize=8)
        each.set_xlabel("time (µs)", fontsize=8)
        each.set_ylabel("iout0 (µA)", fontsize=8)
        each.legend(fontsize=7, loc="upper left")
    save(plot, "datasheet_startup.png")


def plot_wake():
    plot, axes = figure(1, 2, 3.0)
    for rng in (0, 1):
        each = axes[0, rng]
        for corner in CORNERS:
            stem = DATA / "wake" / corner / f"wake_r{rng}_c16"
            time, current = datasheet.transient(f"{stem}_tran.txt")
            final = wake.Point.read(f"{stem}_op.txt").iout
            settle, _ = wake.wake(final, time, current, powerdown.EDGE_AT)
            each.plot((time - powerdown.EDGE_AT) * 1e6, current * 1e6, color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, {final * 1e6:.2f} µA, {settle * 1e6:.2f} µs")
        each.axvline(0, color="black", linestyle="--", linewidth=0.8)
        each.set_xlim(-1, 6)
        each.set_title(f"{RANGE_NAMES[rng]}, code 16, en from 0 to 1 at 0", fontsize=8)
        each.set_xlabel("time from the en edge (µs)", fontsize=8)
        each.set_ylabel("iout0 (µA)", fontsize=8)
        each.legend(fontsize=7, loc="lower right")
    save(plot, "datasheet_wake.png")


def plot_sink():
    plot, axes = figure(2, 2, 4.6)
    for rng, name in ((0, "low"), (1, "high")):
        top, bottom = axes[0, rng], axes[1, rng]
        for corner, style in (("tt", "-"), ("ss", "--")):
            for code in (16, 31):
                voltage, current = datasheet.sink_sweep(DATA / "sink" / corner / f"sink_{name}_{code}.txt")
                colour = "#2060b0" if code == 16 else "#c03030"
                top.plot(voltage, current * 1e6, style, linewidth=1, color=colour, label=f"{corner}, code {code}")
                middle = np.interp(SINK_MIDDLE, voltage, current)
                bottom.plot(voltage, 100 * (current / middle - 1), style, linewidth=1, color=colour)
        top.set_title(RANGE_NAMES[rng], fontsize=8)
        top.set_ylabel("iout0 (µA)", fontsize=8)
        top.set_ylim(bottom=0)
        top.legend(fontsize=7, loc="lower right")
        bottom.set_xlabel("iout0 voltage (V)", fontsize=8)
        bottom.set_ylabel(f"change from {SINK_MIDDLE} V (%)", fontsize=8)
    save(plot, "datasheet_sink.png")


def plot_gain():
    runs = {corner: gain.read_table(DATA / "gain" / corner / "gain_table.txt") for corner in CORNERS}
    plot, axes = figure(1, 2, 4.0)
    for rng in tables.RANGES:
        each = axes[0, rng]
        for use, style in ((gain.TRIMMED, "-"), (gain.MID, "--")):
            at_27 = {}
            for corner in CORNERS:
                code, temps, gains = runs[corner][rng, use]
                at_27[corner] = float(gains[list(temps).index(gain.REFERENCE_TEMP)])
                label = f"{corner}, trimmed (code {code})" if use == gain.TRIMMED else f"{corner}, code 16"
                each.plot(temps, gains, style, linewidth=1, color=COLOURS[corner], label=label)
            spread = gain.process_pct(at_27)
            print(f"gain, {RANGE_NAMES[rng]}, {gain.USES[use]}: at 27 C "
                  + ", ".join(f"{corner} {at_27[corner]:.4f} ({spread[corner]:+.2f} % against tt)" for corner in CORNERS))
        each.set_title(f"{RANGE_NAMES[rng]}, R_L = {10 if rng == 0 else 5} kΩ res_high_po", fontsize=8)
        each.set_xlabel("temperature (C)", fontsize=8)
        each.set_ylabel("stage gain (V/V)", fontsize=8)
        each.legend(fontsize=6, ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.18))
    save(plot, "datasheet_gain.png")


def plot_noise():
    folder = DATA / "noise" / "tt"
    plot, axes = figure(1, 2, 3.0)
    for rng in tables.RANGES:
        each = axes[0, rng]
        current = smallsignal.read_currents(folder / f"noise_currents_{rng}.txt")[0]
        frequency, density = smallsignal.read_spectrum(folder / f"noise_spectrum_{rng}.txt")
        total = smallsignal.integrated(frequency, density, *NOISE_BAND)
        each.loglog(frequency, density * 1e12, color="#2060b0", linewidth=1.2,
                    label=f"{total * 1e9:.1f} nA rms from 1 kHz to 10 MHz")
        each.set_title(f"{RANGE_NAMES[rng]}, tt, iout0 {current * 1e6:.2f} µA at {HELD} V", fontsize=8)
        each.set_xlabel("frequency (Hz)", fontsize=8)
        each.set_ylabel("iout0 noise (pA/√Hz)", fontsize=8)
        each.legend(fontsize=7)
    save(plot, "datasheet_noise.png")


def plot_psrr():
    plot, axes = figure(1, 2, 3.0)
    for rng in tables.RANGES:
        each = axes[0, rng]
        for corner in CORNERS:
            folder = DATA / "psrr" / corner
            current = smallsignal.read_currents(folder / f"psrr_currents_{rng}.txt")[0]
            frequency, response = smallsignal.read_response(folder / f"psrr_response_{rng}.txt")
            each.loglog(frequency, np.abs(response) * 1e6, color=COLOURS[corner], linewidth=1,
                        label=f"{corner}, {current * 1e6:.2f} µA")
        each.set_title(f"{RANGE_NAMES[rng]}, trimmed, iout0 at {HELD} V", fontsize=8)
        each.set_xlabel("frequency of the ripple on vdd (Hz)", fontsize=8)
        each.set_ylabel("iout0 change per volt (µA/V)", fontsize=8)
        each.legend(fontsize=7, loc="upper left")
    save(plot, "datasheet_psrr.png")


def plot_layout():
    for cell in CELLS:
        done = subprocess.run([sys.executable, str(ROOT / "layout" / "plot.py"), cell],
                              cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            raise RuntimeError(f"layout/plot.py {cell} exited with {done.returncode}: {done.stderr.strip()[-300:]}")
        print(done.stdout.strip())


PLOTS = {"gm_code": plot_gm_code, "gm_temp": plot_gm_temp, "loop_gain": plot_loop_gain, "startup": plot_startup,
         "wake": plot_wake, "sink": plot_sink, "gain": plot_gain, "noise": plot_noise, "psrr": plot_psrr,
         "layout": plot_layout}


def plot_step(only):
    failed = []
    for name, draw in PLOTS.items():
        if only and name not in only:
            continue
        try:
            draw()
        except (ValueError, RuntimeError, OSError) as error:
            print(f"{name}: not drawn: {error}", flush=True)
            failed.append(name)
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("step", nargs="?", choices=["run", "plot"], help="one step alone")
    parser.add_argument("--bench", action="append", choices=sorted({bench for bench, _ in RUNS}),
                        help="run only this bench (repeatable)")
    parser.add_argument("--plot", action="append", choices=list(PLOTS), help="draw only this plot (repeatable)")
    args = parser.parse_args()

    failed = []
    if args.step in (None, "run"):
        failed += [f"run {name}" for name in run_step(args.bench)]
    if args.step in (None, "plot"):
        failed += [f"plot {name}" for name in plot_step(args.plot)]
    if failed:
        print(f"datasheet: {len(failed)} failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
