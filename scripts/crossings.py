#!/usr/bin/env python3
"""Run the short benches through signoff sim at the crossings, or down a supply sweep, and tabulate what signoff printed."""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = "crossings/atigm_crossings.toml"
SIGNOFF = "signoff/atigm.toml"
BENCHES = ["trim", "sink", "loopgain", "startup", "off", "wake", "sleep", "rewake", "leak"]
SWEEP_BENCHES = ["startup", "trim", "sink"]
SWEEP_CORNERS = ["ss", "tt"]
SWEEP_SUPPLIES = [1.62, 1.58, 1.54, 1.50, 1.46, 1.42, 1.38, 1.34, 1.30]
# what decides, at each supply, that a bench still holds
SWEEP_ROWS = {"startup": ["startup"], "trim": ["trim_reach"], "sink": ["iout_swing"]}

ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b(.*)$")


def simulate(config, bench, corner, extra):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "2", *extra]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    lines = (done.stdout + done.stderr).splitlines()
    rows = {}
    for line in lines:
        match = ROW.match(line)
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3).strip(" :"))
    # one line for the corner itself and one for each point of a row's "at" (the trim's 27 C)
    figures = " | ".join(line for line in lines if line.startswith(f"{bench} {corner}") and ": " in line)
    return {"command": " ".join(command), "code": done.returncode, "rows": rows, "figures": figures,
            "seconds": seconds, "output": "\n".join(lines)}


def failure(result):
    """A bench run that judged no row, missed one, or exited with an error."""
    return not result["rows"] or any(verdict != "met" for verdict, _ in result["rows"].values()) or result["code"] != 0


def within_trim_limit(bench, figures):
    """Below the supply range no row judges trimmed gm with one sample, so the sweep holds it to the specification's 4 %."""
    if bench != "trim":
        return True
    at_27 = [line for line in figures.split(" | ") if " temp=27" in line.split(":")[0]]
    if len(at_27) != 1:
        return False
    errors = [float(value) for _, value in re.findall(r"(gm_error_\w+_pct)=([-\d.e+]+)", at_27[0])]
    return len(errors) == 2 and all(abs(error) <= 4.0 for error in errors)


def crossing_corners():
    with open(ROOT / CROSSINGS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def chosen(corners, only, where):
    """The corners in their own order, or those of them named in only; a name that is not one of them fails."""
    unknown = sorted(set(only or []) - set(corners))
    if unknown:
        raise SystemExit(f"no corner {', '.join(unknown)} in {where}")
    return [corner for corner in corners if not only or corner in only]


def run_crossings(out, only=None):
    report, log, failed = [], [], 0
    for corner in chosen(crossing_corners(), only, CROSSINGS):
        for bench in BENCHES:
            result = simulate(CROSSINGS, bench, corner, [])
            log.append(f"$ {result['command']}\n{result['output']}\n")
            verdicts = "; ".join(f"{row} {verdict}" for row, (verdict, _) in sorted(result["rows"].items()))
            if failure(result):
                failed += 1
            verdicts = verdicts or "no row judged"
            if result["code"]:
                verdicts += f" (signoff exited with {result['code']})"
            report.append(f"{corner}\t{bench}\t{result['seconds']:.0f} s\t{verdicts}\t{result['figures']}")
            print(report[-1], flush=True)
    write(out / "crossings.log", "\n".join(log))
    write(out / "crossings.tsv", "\n".join(report) + "\n")
    return failed


def run_sweep(out, only=None):
    report, log = [], []
    lowest = {}
    corners = chosen(SWEEP_CORNERS, only, "the supply sweep")
    for corner in corners:
        for bench in SWEEP_BENCHES:
            holding = True
            for supply in SWEEP_SUPPLIES:
                result = simulate(SIGNOFF, bench, corner, ["--at", f"vdd={supply}"])
                log.append(f"$ {result['command']}\n{result['output']}\n")
                verdicts = [result["rows"].get(row, ("not judged", ""))[0] for row in SWEEP_ROWS[bench]]
                holds = all(verdict == "met" for verdict in verdicts) and within_trim_limit(bench, result["figures"])
                if holds and holding:
                    lowest[(corner, bench)] = supply
                holding = holding and holds
                report.append(f"{corner}\t{bench}\t{supply}\t{'holds' if holds else 'fails'}\t"
                              f"{', '.join(f'{row} {verdict}' for row, verdict in zip(SWEEP_ROWS[bench], verdicts))}\t"
                              f"{result['figures']}")
                print(report[-1], flush=True)
    summary = [f"{corner}\t{bench}\tlowest supply that holds: {lowest.get((corner, bench), 'none')}"
               for corner in corners for bench in SWEEP_BENCHES]
    print("\n".join(summary))
    write(out / "supply.log", "\n".join(log))
    write(out / "supply.tsv", "\n".join(report + summary) + "\n")
    return 0 if all((corner, bench) in lowest for corner in corners for bench in SWEEP_BENCHES) else 1


def figure(figures, name, label=""):
    """The value, or low..high range, of one figure in the line whose label ends in label."""
    for line in figures.split(" | "):
        head, _, values = line.partition(": ")
        if head.endswith(label):
            found = re.search(rf"\b{name}=([-\d.e+]+(?:\.\.[-\d.e+]+)?)", values)
            if found:
                return found.group(1)
    raise SystemExit(f"no {name} in {figures[:80]!r}")


def span(value, digits=2):
    low, _, high = value.partition("..")
    low = f"{float(low):.{digits}f}"
    high = f"{float(high):.{digits}f}" if high else low
    return low if low == high else f"{low} to {high}"


def most(value):
    """The larger end of a value or low..high range, in two significant figures, for figures that span decades."""
    return f"{max(float(end) for end in value.split('..')):.1e}"


def rst(rows):
    """A list-table of rows of cells, header first."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(row)]
    return "\n".join(lines) + "\n"


def crossings_table(tsv):
    runs = {}
    for line in tsv.read_text().splitlines():
        corner, bench, _, _, figures = line.split("\t")
        runs[corner, bench] = figures
    rows = [["Crossing", "Trim code", "gm error at 27 C, 100 / 200 uS (%)",
             "gm at the crossing's own temperature, 100 / 200 uS (%)", "Output change 0.4 to 1.4 V (%)",
             "Loop-gain peak", "wp2/wz1", "Start-up (us)", "Supply current, en = 0 (nA)", "Output current, en = 0 (nA)",
             "Wake (us)", "Wake overshoot (%)", "Sleep (us)", "Re-wake (us)", "Re-wake overshoot (%)",
             "Start-up leak, largest (%)"]]
    for corner in crossing_corners():
        trim, at_27 = runs[corner, "trim"], f"{corner} temp=27"
        rows.append([corner, span(figure(trim, "trim_code", at_27), 0),
                     f"{span(figure(trim, 'gm_error_low_pct', at_27))} / {span(figure(trim, 'gm_error_high_pct', at_27))}",
                     f"{span(figure(trim, 'gm_error_low_pct', corner))} / {span(figure(trim, 'gm_error_high_pct', corner))}",
                     span(figure(runs[corner, "sink"], "iout_change_pct")),
                     span(figure(runs[corner, "loopgain"], "loop_gain_peak"), 3),
                     span(figure(runs[corner, "loopgain"], "wp2_over_wz1"), 3),
                     span(figure(runs[corner, "startup"], "settle_us")),
                     span(figure(runs[corner, "off"], "iq_off_na"), 3), span(figure(runs[corner, "off"], "iout_off_na"), 3),
                     span(figure(runs[corner, "wake"], "wake_us")), span(figure(runs[corner, "wake"], "wake_overshoot_pct")),
                     span(figure(runs[corner, "sleep"], "sleep_us"), 3),
                     span(figure(runs[corner, "rewake"], "rewake_us")),
                     span(figure(runs[corner, "rewake"], "rewake_overshoot_pct")), most(figure(runs[corner, "leak"], "startup_leak_pct"))])
    return rst(rows)


def supply_table(tsv):
    runs = {}
    for line in tsv.read_text().splitlines():
        fields = line.split("\t")
        if len(fields) == 6:
            corner, bench, supply, verdict, _, figures = fields
            runs[corner, bench, supply] = (verdict, figures)
    rows = [["Supply (V)", "ss start-up (us)", "ss gm error after trim, 27 C (%)",
             "ss gm at -40 C against 27 C target (%)", "ss output change (%)", "tt start-up (us)",
             "tt gm error after trim (%)", "tt output change (%)"]]
    for supply in map(str, SWEEP_SUPPLIES):
        row = [f"{float(supply):.2f}"]
        for corner in SWEEP_CORNERS:
            verdict, startup = runs[corner, "startup", supply]
            row.append(span(figure(startup, "settle_us")) + ("" if verdict == "holds" else " (fails)"))
            _, trim = runs[corner, "trim", supply]
            at_27, own = f"{corner} temp=27 vdd={supply}", f"{corner} vdd={supply}"
            row.append(f"{span(figure(trim, 'gm_error_low_pct', at_27))} / {span(figure(trim, 'gm_error_high_pct', at_27))}")
            if corner == "ss":
                row.append(f"{span(figure(trim, 'gm_error_low_pct', own))} / "
                           f"{span(figure(trim, 'gm_error_high_pct', own))}")
            verdict, sink = runs[corner, "sink", supply]
            row.append(span(figure(sink, "iout_change_pct")) + ("" if verdict == "holds" else " (fails)"))
        rows.append(row)
    return rst(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["crossings", "supply", "tables"])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--corner", action="append", help="only this crossing, or this corner of the supply sweep "
                        "(may be repeated)")
    args = parser.parse_args()
    if args.what == "crossings":
        failed = run_crossings(args.out, args.corner)
        print(f"{failed} bench runs with a row not met or not judged; tables in {args.out}")
        return 1 if failed else 0
    if args.what == "tables":
        # the tables of doc/crossings.rst, from the last runs' tab-separated reports
        print(crossings_table(args.out / "crossings.tsv"))
        print(supply_table(args.out / "supply.tsv"))
        return 0
    return run_sweep(args.out, args.corner)


if __name__ == "__main__":
    sys.exit(main())
