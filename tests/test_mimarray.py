"""MiM capacitor array"""

import os
import re

import pytest

from gallerycells import KitError, MimArray, SizeError
from gallerycells.build import TABLES, instances
from gallerycells.magic import read_mag
from gallerycells.wiring import simulated_capacitance

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GOOD = {"w": 10.0, "l": 10.0, "units": 3}
SMALL = MimArray(w=2.0, l=2.0, units=2)


def array(**change):
    return MimArray(**{**GOOD, **change})


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def hold_capacitor():
    tables = tuple(os.path.join(ROOT, table) for table in TABLES)
    found = dict(instances(tables))
    return found["gc_hold_cap"]


@pytest.mark.parametrize("name, legal, illegal, says", [
    ("w", 2.0, 1.99, "wmin"),
    ("l", 2.0, 1.99, "wmin, lmin"),
    ("w", 30.0, 30.01, "wmax"),
    ("l", 30.0, 30.01, "wmax, lmax"),
    ("spacing", 1.2, 1.19, "capm.2b"),
])
def test_limit(limit, name, legal, illegal, says):
    limit(array, name, legal, illegal, says)


@pytest.mark.parametrize("name, value", [("w", 10.005), ("l", 2.001), ("spacing", 1.205)])
def test_off_grid_size(name, value):
    with pytest.raises(SizeError, match=rf"{name} = {value} .*x\.1b"):
        array(**{name: value})


@pytest.mark.parametrize("units", [0, -1, 2.0, "3", True])
def test_units_must_be_a_count(units):
    with pytest.raises(SizeError, match="units"):
        array(units=units)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        array(kit="nokit")


def test_ports_and_top_plate_first():
    text = array().netlist("cell", "test")
    assert ".subckt cell TOP BOT VSS" in text
    for words in devices(text):
        print(" ".join(words))
        name, top, bottom, model = words[:4]
        expected = ("TOP", "BOT") if re.fullmatch(r"XC\d+", name) else ("VSS", "BOT")
        assert (top, bottom) == expected
        assert model == "sky130_fd_pr__cap_mim_m3_1"
        assert words[4:] == ["W=10", "L=10"]


@pytest.mark.parametrize("units, active, dummies", [(1, 1, 8), (3, 9, 16), (4, 16, 20)])
def test_count_of_active_and_dummy_lines(units, active, dummies):
    names = [words[0] for words in devices(array(units=units).netlist("cell", "test"))]
    print(f"units {units}: {len(names)} lines")
    assert len([name for name in names if re.fullmatch(r"XC\d+", name)]) == active
    assert len([name for name in names if re.fullmatch(r"XCD\d+", name)]) == dummies
    assert len(set(names)) == len(names)


def test_hold_capacitor_by_formula_and_in_ngspice(tmp_path):
    """Simulate the hold capacitor's subcircuit with the kit models and compare with the formula."""
    hold = hold_capacitor()
    formula = hold.capacitance
    netlist = tmp_path / "gc_hold_cap.spice"
    netlist.write_text(hold.netlist("gc_hold_cap", "test"))
    print("running ngspice on gc_hold_cap")
    simulated = simulated_capacitance(str(netlist), "TOP", {"TOP": 0.0, "BOT": 0.0, "VSS": 0.0},
                                      str(tmp_path / "ngspice"))
    print(f"gc_hold_cap: {formula:.1f} fF by formula, {simulated:.1f} fF in ngspice")
    assert formula == pytest.approx(2000.0, rel=0.02)
    assert simulated == pytest.approx(formula, rel=0.02)


@pytest.fixture(scope="module")
def built(build_cell):
    return build_cell("test_mim", SMALL)


def test_views_are_written(built):
    for kind, suffix in (("gds", "gds"), ("spice", "spice"), ("xschem", "sym"), ("tcl", "tcl")):
        assert os.path.getsize(built / kind / f"test_mim.{suffix}") > 0, kind


def test_units_are_generated_by_the_kit(built):
    _, uses = read_mag(built / "run/test_mim/layout/test_mim.mag")
    print(f"{len(uses)} units placed")
    assert len(uses) == SMALL.side ** 2
    assert all(use["cell"].startswith("sky130_fd_pr__cap_mim_m3_1") for use in uses)


def test_probe_reads_the_unit(built):
    unit = SMALL.read_probe(built / "run/test_mim/probe", "probe0")
    assert unit.cap.width == 2000 and unit.cap.height == 2000
    assert unit.plate.x0 < unit.cap.x0 < unit.top.x0 < unit.top.x1 < unit.cap.x1 < unit.contact.x0


def test_ports_are_labelled_in_order_on_their_layers(built):
    text = (built / "run/test_mim/layout/test_mim.mag").read_text()
    labels = re.findall(r"^rlabel (\S+) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)\nport (\d+)", text, re.M)
    ordered = sorted(labels, key=lambda label: int(label[2]))
    print(ordered)
    assert [(layer, name) for layer, name, _ in ordered] == [
        ("metal4", "TOP"), ("metal3", "BOT"), ("metal1", "VSS")]
