"""Precharge disturbance of VCM"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

DECK = Path(__file__).parent / "cases" / "precharge_vcm_dip.spice"


def crossings(a, b):
    sign = np.sign(a - b)
    sign = sign[sign != 0]
    return int(np.count_nonzero(np.diff(sign)))


def test_vcm_dips_only_when_it_precharges_hold(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    print("running the precharge deck in ngspice")
    subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "precharge_vcm_dip.txt")
    vin, shared, separate, vpre = data[:, 1], data[:, 3], data[:, 5], data[:, 7]

    # compare the dip with charge sharing, 1.35 V x 2 pF / 12 pF
    expected = (1.5 - 0.15) * 2 / 12
    dip = 1.5 - shared.min()
    print(f"shared VCM dip {dip * 1000:.1f} mV, hand calculation {expected * 1000:.1f} mV")
    assert abs(dip - expected) < 0.05 * expected

    # show the clock comparator's extra crossings
    assert crossings(vin, shared) == 3
    assert crossings(vin, separate) == 1
    assert 1.5 - separate.min() < 1e-3
    assert abs((1.5 - vpre.min()) - expected) < 0.05 * expected
