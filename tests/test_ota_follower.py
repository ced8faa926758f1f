"""gc_ota in a follower step at tt"""

import re
import subprocess
from pathlib import Path

import pytest

from gallerycells.sizing.tables import library

from conftest import ota_cell_files

ROOT = Path(__file__).resolve().parents[1]
HEADER = '* run at tt, 5 V, 27 C\n.lib "{lib}" tt\n.temp 27\n.param vdd=5.0\n'


def run_ngspice(folder, deck):
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    return done.stdout + done.stderr


def test_follower_step_settles_without_ringing(tmp_path):
    """The case that doc/gc_ota.rst records at the slow and fast points, run here at tt."""
    files = ota_cell_files(ROOT)
    includes = "".join(f".include {path}\n" for path in files)
    deck = (HEADER.format(lib=library()) + includes + ".param base=2.04 size=0.01\n"
            + f".include {ROOT / 'tests' / 'cases' / 'ota_follower_step.spice'}\n.end\n")
    (tmp_path / "step.sp").write_text(deck)
    output = run_ngspice(tmp_path, "step.sp")
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+) = (\S+)$", output, re.M) if name.endswith(("_mv", "_pct", "_ns"))}
    print(found)
    assert found["step_mv"] == pytest.approx(10, rel=0.01)
    assert 0 <= found["overshoot_pct"] < 10
    assert 0 < found["settle_ns"] < 200
