"""The peak_offset testbench of the last sign-off, with an offset planted and against the sizing"""

import pytest

from gallerycells.sizing import design as d
from gallerycells.sizing.peak import PeakCompare
from signoff_runs import figures, finish, run_folder, start

ROW_MV = 2.0
PLANTED_V = 0.1
# the same run with 100 mV planted may move the residual by less than this
MOVED_MV = 0.5


def residual(found, key, where):
    name = f"residual_{key}_mv"
    assert name in found, f"{where} printed no {name}"
    return found[name]


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    """signoff's run at tt, and the same deck with +100 mV between HOLD and OTAP at VTH1 alone."""
    folder = run_folder("peak_offset", "tt")
    plain = figures((folder / "run.log").read_text())
    deck = (folder / "run.sp").read_text()
    for old, new in ((".param voff=0\n", f".param voff={PLANTED_V}\n"),
                     ("foreach fraction 0.05 0.408\n", "foreach fraction 0.05\n")):
        assert old in deck, f"signoff's deck has no line {old!r}"
        deck = deck.replace(old, new)
    out = tmp_path_factory.mktemp("offset_planted")
    planted = finish(out, start(folder, out, deck))
    return {"plain": plain, "planted": planted}


def test_a_planted_100_mv_offset_is_cancelled(offsets):
    """+100 mV between HOLD and OTAP moves the VTH1 residual by far less than the row."""
    plain = residual(offsets["plain"], "v1", "signoff's run at tt")
    planted = residual(offsets["planted"]["figures"], "v1", "the planted run")
    print(f"VTH1 residual at tt: {plain:.3f} mV, {planted:.3f} mV with 100 mV planted")
    assert abs(planted) <= ROW_MV
    assert abs(planted - plain) < MOVED_MV


# Listed miss (doc/gc_peak_compare.rst, peak_offset): at tt the residual is -0.95 mV and
# -1.76 mV, mostly the fall of HOLD after the trough (review row B1), which the sizing's
# charge estimate (R4, 0.22 mV at most) does not count.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the sizing's charge estimate "
                   "leaves out the fall of HOLD after the trough (B1)")
def test_residual_against_the_sizing_charge_estimate(offsets):
    estimate = PeakCompare(d.Design()).design.hold_charge_check().figure
    print(f"sizing's charge on HOLD {estimate:.3f} mV")
    for key in ("v1", "v2"):
        value = residual(offsets["plain"], key, "signoff's run at tt")
        print(f"residual at {key}: {value:.3f} mV")
        assert estimate / 2 <= abs(value) <= estimate * 2
