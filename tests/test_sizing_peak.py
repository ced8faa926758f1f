"""Switch and buffer sizing of gc_peak_compare"""

import math
import shutil
from pathlib import Path

import pytest

from gallerycells.sizing import budgets as b
from gallerycells.sizing import design as d
from gallerycells.sizing import tables as t
from gallerycells.sizing.peak import PeakCompare, switch_widths
from gallerycells.sizing.tables import SwitchTable, TableError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "switch_point.spice"
CELLS = ("gc_offset_switch", "gc_pc_bias_p", "gc_pc_buffer")


@pytest.fixture(scope="module")
def peak():
    return PeakCompare(d.Design())


def test_switch_resistance_and_buffer_trip_by_a_second_simulation(peak, spice_figures):
    """ngspice on the built cells at tt, 27 C, 5 V gives the table's R_on and trip."""
    spice = ROOT / "build" / "spice"
    missing = [cell for cell in CELLS if not (spice / f"{cell}.spice").is_file()]
    assert not missing, f"run make netlists first: {missing}"
    condition, level = ("tt", 27, 5.0), 0.408 * 5.0
    includes = "\n".join(f".include {spice / cell}.spice" for cell in CELLS)
    found = spice_figures(f"* switch and buffer point\n.lib \"{t.library()}\" tt\n"
                          f".param vdd=5.0 level={level}\n{includes}\n.include {CASE}\n.end\n",
                          ("ron", "trip"), timeout=120)
    ron = peak.resistance("offset_switch", condition, level)
    trip = peak.design.buffer_trip(condition)
    print(f"R_on {found['ron']:.0f} ohm simulated, {ron:.0f} ohm from the table; trip "
          f"{found['trip']:.4f} V simulated, {trip:.4f} V from the table")
    assert found["ron"] == pytest.approx(ron, rel=0.05)
    assert found["trip"] == pytest.approx(trip, abs=0.02)


def test_precharge_time_constant_by_hand(peak):
    verdict = peak.precharge_check()
    condition = ("ss", 125, 3.0)
    tau = peak.resistance("precharge", condition, 1.5) * 2e-12 * 10e-12 / 12e-12
    print(verdict.line(), f"hand tau {tau * 1e9:.3f} ns")
    assert verdict.ok
    assert f"tau {tau * 1e9:.3g} ns" in verdict.about or verdict.figure <= 250e-9 / tau


def test_every_switch_check_is_met(peak):
    for verdict in peak.checks():
        print(verdict.line())
        assert verdict.ok, verdict.line()


def test_no_check_of_the_switches_is_left_open(peak):
    """B1's turn-off and D2's ceiling are met with the level shift; nothing stays open."""
    assert peak.open_checks() == {}


def test_out_level_by_hand(peak):
    """OUT is XIN plus the shift's VSG, XIN the lower of the mirror input and VC less the cascode."""
    condition, current = ("ss", 125, 3.0), 0.6e-6
    design = peak.design
    mirror = design.point("mirror_in", condition, current)["vgs"]
    middle = min(mirror, design.point("cascode_bias", condition)["vgs"]
                 - design.point("cascode_in", condition, current)["vgs"])
    shift = design.point("shift", condition, current + d.SHIFT_CURRENT)["vgs"]
    print(f"mirror input {mirror:.3f} V, XIN {middle:.3f} V, shift {shift:.3f} V")
    assert peak.out_level(condition, current) == pytest.approx(max(middle + shift, mirror))
    # the bench's operating point there (decks outside the project) put OUT at 1.31 V
    assert 1.0 < peak.out_level(condition, current) < 1.6


def test_turn_off_by_hand(peak):
    """At a hundredth of the least current the VGS fall by ln(100) over gm/Id."""
    verdict = peak.turn_off_check()
    condition = ("ff", 125, 5.5)
    design = peak.design
    current = d.I_RECT_LEAST / d.K_RECT
    mirror = design.point("mirror_in", condition, current)
    cascode = design.point("cascode_in", condition, current)
    middle = min(mirror["vgs"] - math.log(100) / mirror["gm_id"],
                 design.point("cascode_bias", condition)["vgs"]
                 - (cascode["vgs"] - math.log(100) / cascode["gm_id"]))
    level = middle + design.point("shift", condition, d.SHIFT_CURRENT)["vgs"]
    floor = design.refn(condition) + design.point("cascode_n", condition)["vdsat"]
    print(verdict.line())
    assert "ff', 125, 5.5" in verdict.about
    assert verdict.figure == pytest.approx(level - floor)


@pytest.mark.parametrize("check", ["turn_off_check", "out_ceiling_check"])
def test_shift_checks_pick_the_least_in_both_orders(peak, check):
    forward = getattr(peak, check)()
    design = d.Design(peak.design.tables)
    design.conditions = list(reversed(design.conditions))
    backward = getattr(PeakCompare(design, peak.switches), check)()
    assert (forward.figure, forward.about) == (backward.figure, backward.about)


@pytest.mark.parametrize("step, ok", [(-1e-6, True), (1e-6, False)])
def test_out_ceiling_just_past_the_headroom(peak, monkeypatch, step, ok):
    import gallerycells.sizing.peak as p
    verdict = peak.out_ceiling_check()
    room = p.OUT_HEADROOM + verdict.figure
    monkeypatch.setattr(p, "OUT_HEADROOM", room + step)
    assert peak.out_ceiling_check().ok is ok


class Conductances:
    """A switch table that gives each condition its own conductance."""

    def __init__(self, by_condition):
        self.by_condition = by_condition

    def conductance(self, device, process, temp, vdd, level):
        return self.by_condition[(process, temp, vdd)] * 1e-6


@pytest.mark.parametrize("order", [(1.0, 4.0), (4.0, 1.0)])
def test_track_switch_picks_the_least_ratio_in_both_orders(order):
    design = d.Design()
    conditions = [("tt", 27, 5.0), ("ss", 125, 3.0)]
    design.__dict__["conditions"] = conditions
    peak = PeakCompare(design, Conductances(dict(zip(conditions, order))))
    verdict = peak.track_switch_check()
    slow = conditions[order.index(1.0)]
    print(verdict.line())
    assert str(slow) in verdict.about
    figures = []
    for condition in conditions:
        design.__dict__["conditions"] = [condition]
        figures.append(peak.track_switch_check().figure)
    assert verdict.figure == pytest.approx(min(figures))


def test_switch_without_conductance_fails():
    design = d.Design()
    design.__dict__["conditions"] = [("tt", 27, 5.0)]
    with pytest.raises(b.BudgetError, match="does not conduct"):
        PeakCompare(design, Conductances({("tt", 27, 5.0): 0.0})).track_switch_check()


def test_unknown_switch_part_fails():
    with pytest.raises(b.BudgetError, match="nokit"):
        switch_widths(d.Design(), "nokit")


def copy_switch_table(tmp_path, change):
    text = (d.TABLES / "switch_g5v0d10v5.csv").read_text().splitlines()
    text = change(text)
    path = tmp_path / "switch_g5v0d10v5.csv"
    path.write_text("\n".join(text) + "\n")
    return path


@pytest.mark.parametrize("change, says", [
    (lambda lines: lines[1:], "generator"),
    (lambda lines: [lines[0], lines[1].replace("g_w", "g")] + lines[2:], "columns"),
    (lambda lines: lines[:2] + [lines[2].replace(",551.1", ",many")] + lines[3:], "unreadable"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0] + ",-1"] + lines[3:], "conductance"),
    (lambda lines: lines[:2], "no rows"),
])
def test_garbled_switch_table_fails(tmp_path, change, says):
    with pytest.raises(TableError, match=says):
        SwitchTable(copy_switch_table(tmp_path, change))


def test_missing_switch_table_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        SwitchTable(tmp_path / "switch_g5v0d10v5.csv")


def test_switch_lookup_outside_the_sweep_fails():
    table = SwitchTable(d.TABLES / "switch_g5v0d10v5.csv")
    with pytest.raises(TableError, match="outside"):
        table.conductance("nfet", "tt", 27, 5.0, 5.2)
    with pytest.raises(TableError, match="no nfet sweep"):
        table.conductance("nfet", "tt", 27, 4.0, 1.0)


def test_switch_table_interpolates_between_levels():
    table = SwitchTable(d.TABLES / "switch_g5v0d10v5.csv")
    low, high = (table.conductance("nfet", "tt", 27, 5.0, level) for level in (1.0, 1.25))
    assert low > table.conductance("nfet", "tt", 27, 5.0, 1.125) > high


def test_switch_sweep_rejects_a_short_sweep():
    import numpy as np
    data = np.array([[0.0, 1e-6], [1.0, 1e-6]])
    with pytest.raises(TableError, match="levels"):
        t.reduce_switch(data, "nfet", "tt", 27, 5.0)


def test_switch_deck_runs_one_thread():
    deck = t.switch_deck("pfet", "ss", "lib.spice")
    assert "set num_threads=1" in deck and deck.count("dc vs 0") == 6
    assert shutil.which("ngspice") is not None
