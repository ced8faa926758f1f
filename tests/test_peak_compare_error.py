"""Compare error of gc_peak_compare: the reference at which CMP flips at the latch, against the DC offset"""

from pathlib import Path

import pytest

from conftest import primitive_cell_files, start_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "peak_compare_error.spice"

# Review row D3: OUT is preset just below the buffer's trip at the PHI edge, so that the
# reference at the latch lies within 0.2 mV of the OTA's DC offset
TARGET_MV = 0.2


def figures(output):
    found = dict(line.split(" = ") for line in output.splitlines() if "_mv = " in line)
    if set(found) != {"x_dc_mv", "x_tran_mv", "compare_error_mv"}:
        pytest.fail(f"the compare-error deck printed {sorted(found)}:\n{output[-3000:]}")
    return {name: float(value) for name, value in found.items()}


def test_compare_error_at_the_vth2_trough_by_dc_and_transient(tmp_path):
    """tt, 27 C, 5 V at the VTH2 trough: the transient search against the DC sweep."""
    cells = primitive_cell_files(ROOT, BENCH) + [ROOT / "build" / "spice" / "gc_peak_compare.spice"]
    process = start_bench(tmp_path, BENCH, ("tt", 27, 5.0), cells)
    output = process.communicate(timeout=600)[0]
    (tmp_path / "ngspice.log").write_text(output)
    found = figures(output)
    print(found)
    # the DC offset of gc_ota is a few mV at most; a deck that read no crossing prints nothing
    assert abs(found["x_dc_mv"]) < 10
    assert abs(found["compare_error_mv"]) < TARGET_MV


def test_garbled_output_fails():
    with pytest.raises(pytest.fail.Exception):
        figures("x_dc_mv = -1.7\nno other figure\n")
