#!/usr/bin/env python3
"""Sequencer bench: atigm_seq's Icarus testbench and reset test, with no circuit."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/atigm_seq.sv", "rtl/atigm_seq_cosim.sv"]
MISSES = ROOT / "benches/seq/misses.txt"
BENCHES = {
    "seq": ["benches/seq/atigm_seq_model.sv", "benches/seq/tb_atigm_seq.sv"],
    "reset": ["benches/seq/tb_reset.sv"],
}

DECLARED = re.compile(r"declared (\w+) (\d+)")
CASE = re.compile(r"(PASS|FAIL) (\w+): (.+)")
LISTED = "(listed miss:"
TOTAL = re.compile(r"total (\w+) cases (\d+) failures (\d+) (misses|unknowns) (\d+)")
BAD = re.compile(r"(\d+) bad of 16 outputs")
# what Icarus prints on a run-time fault, and a line that signoff would read as a figure
FAULT = re.compile(r"\b(error|sorry|fatal)\b", re.I)
FIGURE = re.compile(r"=")


class BenchError(RuntimeError):
    pass


def parse(text, bench):
    """The cases of one testbench's log, checked against its own declared count and totals.

    Returns the number of failures that are not listed misses (seq) or the number of outputs that are
    unknown or wrong after reset (reset).
    """
    declared, totals, cases = [], [], {}
    for line in text.splitlines():
        if FAULT.search(line):
            raise BenchError(f"{bench}: {line.strip()}")
        if match := DECLARED.fullmatch(line.strip()):
            declared.append((match[1], int(match[2])))
        elif match := TOTAL.fullmatch(line.strip()):
            totals.append((match[1], int(match[2]), int(match[3]), match[4], int(match[5])))
        elif match := CASE.fullmatch(line.strip()):
            if match[2] in cases:
                raise BenchError(f"{bench}: case {match[2]} twice")
            listed = match[1] == "FAIL" and LISTED in match[3]
            cases[match[2]] = ("MISS" if listed else match[1], match[3])
        elif line.startswith(("PASS", "FAIL", "declared", "total")):
            raise BenchError(f"{bench}: unparsed line {line.strip()!r}")

    if len(declared) != 1 or declared[0][0] != bench:
        raise BenchError(f"{bench}: no single declared count of its own")
    if len(totals) != 1 or totals[0][0] != bench:
        raise BenchError(f"{bench}: no single total line of its own")
    count = declared[0][1]
    _, total_cases, total_failures, kind, total_other = totals[0]
    if kind != ("misses" if bench == "seq" else "unknowns"):
        raise BenchError(f"{bench}: total gives {kind}")
    if len(cases) != count or total_cases != count:
        raise BenchError(f"{bench}: {len(cases)} cases printed, {total_cases} counted, {count} declared")
    verdicts = [verdict for verdict, _ in cases.values()]
    failures = verdicts.count("FAIL")
    if failures != total_failures:
        raise BenchError(f"{bench}: {failures} FAIL lines against a total of {total_failures}")

    if bench == "seq":
        if verdicts.count("MISS") != total_other:
            raise BenchError(f"seq: {verdicts.count('MISS')} MISS lines against a total of {total_other}")
        return failures

    if "MISS" in verdicts:
        raise BenchError("reset: a listed miss in the reset test, which has none")
    bad = 0
    for name, (verdict, detail) in cases.items():
        match = BAD.match(detail)
        if not match:
            raise BenchError(f"reset: case {name} gives no count of bad outputs")
        if (int(match[1]) > 0) != (verdict == "FAIL"):
            raise BenchError(f"reset: case {name} is {verdict} with {match[1]} bad outputs")
        bad += int(match[1])
    if bad != total_other:
        raise BenchError(f"reset: {bad} bad outputs in the cases against a total of {total_other}")
    return bad


def run(folder, bench):
    compiled = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-o", str(compiled), *RTL, *BENCHES[bench]]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"{bench}: iverilog failed\n{result.stdout}{result.stderr}")

    arguments = [f"+misses={MISSES}"] if bench == "seq" else []
    result = subprocess.run(["vvp", "-n", str(compiled), *arguments], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / f"{bench}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"{bench}: vvp exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    try:
        if not MISSES.is_file():
            raise BenchError(f"{MISSES}: no such file")
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            figures = measure(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="seq_") as name:
                figures = measure(Path(name))
    except (BenchError, OSError) as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


def measure(folder):
    folder.mkdir(parents=True, exist_ok=True)
    figures = []
    for bench, name in (("seq", "logic_failures"), ("reset", "reset_unknowns")):
        text = run(folder, bench)
        value = parse(text, bench)
        # the cases for the log, with nothing that reads as a figure
        for line in text.splitlines():
            if CASE.fullmatch(line.strip()):
                print(FIGURE.sub(":", line))
        figures.append((name, value))
    return figures


if __name__ == "__main__":
    sys.exit(main())
