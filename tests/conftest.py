import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# numpy's BLAS threads would otherwise spin up in every command run
QUIET_THREADS = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}

# what signoff would read as a figure: a name, "=", then anything
FIGURE = re.compile(r"[\w.()\[\]@-]+\s*=\s*\S")


def figure_lines(text):
    return [line for line in text.splitlines() if FIGURE.search(line)]


@pytest.fixture
def entry():
    """Run python3 -m measure.NAME ARGS from the project's root, as signoff's post commands do."""
    def run(name, *args):
        return subprocess.run([sys.executable, "-m", f"measure.{name}", *map(str, args)], cwd=ROOT, env=QUIET_THREADS,
                              capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    return run


@pytest.fixture
def fails_quietly():
    """Check that a finished entry failed, said why and printed nothing that reads as a figure."""
    def check(done):
        assert done.returncode != 0
        assert done.stderr.strip()
        assert figure_lines(done.stdout + done.stderr) == []
    return check


@pytest.fixture
def wrdata_file(tmp_path):
    """Write columns as ngspice's wrdata does (scale, then value, for each vector) into the test's folder."""
    def write(name, *columns):
        path = tmp_path / name
        rows = zip(*columns)
        path.write_text("".join(" " + " ".join(f"{value: .8e}" for value in row) + " \n" for row in rows))
        return path
    return write


def run_deck(folder, deck):
    """Run an ngspice deck in batch in folder, as a test's fixture of known answers; fails if ngspice is missing."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    subprocess.run(["ngspice", "-b", "-o", "run.log", str(deck)], cwd=folder, check=True,
                   stdin=subprocess.DEVNULL, capture_output=True, timeout=60)
    return folder
