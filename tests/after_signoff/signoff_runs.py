"""Run folders of the last sign-off"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "build" / "signoff" / "gc_qmeter" / "spec"
TIMEOUT_S = 900


def run_folder(bench, point, files=("run.sp", "cells.spice", "run.log")):
    """The folder in which signoff ran a bench at one of its points."""
    folder = SPEC / bench / point
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        pytest.fail(f"{folder}: no {', '.join(missing)}; run signoff run signoff/gc_qmeter.toml "
                    "first")
    return folder


def figures(text):
    """Every "name = number" line of a log."""
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def header(folder):
    """The lines of signoff's deck up to its cells: models, temperature and supply."""
    lines = (folder / "run.sp").read_text().splitlines(keepends=True)
    for count, line in enumerate(lines):
        if line.strip() == ".include cells.spice":
            return "".join(lines[:count + 1])
    pytest.fail(f"{folder / 'run.sp'} does not include cells.spice")


def start(folder, out, deck):
    """Write a deck beside a copy of the run's cells and start ngspice on it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "cells.spice", out / "cells.spice")
    (out / "run.sp").write_text(deck)
    print(f"running {deck.splitlines()[0][2:]} in {out}")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=out, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(out, process):
    """Wait for a run, keep its log and give its figures and its output."""
    output, _ = process.communicate(timeout=TIMEOUT_S)
    (out / "ngspice.log").write_text(output)
    return {"output": output, "figures": figures(output)}
