"""Device tables"""

from pathlib import Path

import numpy as np
import pytest

from gallerycells.kit import KitError
from gallerycells.sizing import tables as t
from gallerycells.sizing.design import TABLES
from gallerycells.sizing.tables import Condition, DeviceTable, TableError

CASE = Path(__file__).parent / "cases" / "device_ac_point.spice"


@pytest.fixture(scope="module")
def nfet():
    return DeviceTable(TABLES / "nfet_g5v0d10v5.csv")


def test_committed_tables_hold_every_condition():
    for device in t.DEVICES:
        table = DeviceTable(TABLES / f"{device}_g5v0d10v5.csv")
        expected = {(c.process, c.temp, c.vdd) for c in t.conditions(device) if c.vsb == 0}
        assert set(table.conditions()) == expected
        assert ("ss", 125, 3.0) in expected and ("tt", 27, 5.0) in expected


def test_pfet_table_holds_the_body_effect_at_3v0():
    table = DeviceTable(TABLES / "pfet_g5v0d10v5.csv")
    plain = table.lookup("ss", -40, 3.0, 1.0, 1.0)
    body = table.lookup("ss", -40, 3.0, 1.0, 1.0, vsb=0.6)
    assert body["vgs"] > plain["vgs"] + 0.1


def test_gm_by_hand(nfet):
    """Square law in strong inversion: gm = 2 Id / (VGS - VTH), within 10 %."""
    point = nfet.lookup("tt", 27, 5.0, 4.0, 5.0)
    hand = 2 / (point["vgs"] - point["vth"])
    print(f"gm/Id table {point['gm_id']:.3f}, hand {hand:.3f}")
    assert point["gm_id"] == pytest.approx(hand, rel=0.10)


def test_gm_and_gate_capacitance_by_a_second_simulation(nfet, spice_figures):
    """An AC run of one device at the table's bias point gives the same gm and Cgg."""
    point = nfet.lookup("tt", 27, 5.0, 1.0, 1.0)
    found = spice_figures(f"* AC point of the nfet table\n.lib \"{t.library()}\" tt\n"
                          f".param vgs={point['vgs']:.6f}\n.include {CASE}\n.end\n",
                          ("id", "gm", "cgg"), timeout=120)
    current, gm, cgg = (abs(found[name]) for name in ("id", "gm", "cgg"))
    print(f"id {current * 1e6:.3f} uA, gm {gm * 1e6:.2f} uS, cgg {cgg * 1e15:.2f} fF")
    assert current == pytest.approx(5e-6, rel=0.01)
    assert gm == pytest.approx(point["gm_id"] * current, rel=0.02)
    assert cgg == pytest.approx(point["cgg_w"] * 5 * 1e-15, rel=0.03)


def test_lookup_outside_the_table_fails(nfet):
    with pytest.raises(TableError, match="outside"):
        nfet.lookup("tt", 27, 5.0, 1.0, 20.0)
    with pytest.raises(TableError, match="no sweep"):
        nfet.lookup("tt", 27, 5.0, 1.5, 1.0)
    with pytest.raises(TableError, match="no sweep"):
        nfet.lookup("nokit", 27, 5.0, 1.0, 1.0)


def test_lookup_interpolates_between_rows(nfet):
    low, high = nfet.lookup("tt", 27, 5.0, 1.0, 1.0), nfet.lookup("tt", 27, 5.0, 1.0, 2.0)
    middle = nfet.lookup("tt", 27, 5.0, 1.0, 2 ** 0.5)
    assert middle["vgs"] == pytest.approx((low["vgs"] + high["vgs"]) / 2)


def copy_table(tmp_path, change):
    lines = (TABLES / "nfet_g5v0d10v5.csv").read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, says", [
    (lambda lines: lines[1:], "generator"),
    (lambda lines: [lines[0], lines[1].replace("cgg_w", "cgg")] + lines[2:], "columns"),
    (lambda lines: lines[:3] + [lines[3].replace(",0.", ",x.", 1)] + lines[4:], "unreadable"),
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0] + ",nan"] + lines[4:], "not finite"),
    (lambda lines: lines[:2], "no rows"),
])
def test_garbled_table_fails(tmp_path, change, says):
    with pytest.raises(TableError, match=says):
        DeviceTable(copy_table(tmp_path, change))


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        DeviceTable(tmp_path / "nfet_g5v0d10v5.csv")


def sweep_data(currents):
    """A synthetic wrdata block: gate voltage, then per length the current and the parts."""
    vg = np.linspace(0, 3, len(currents))
    columns = [vg]
    for _ in t.LENGTHS:
        columns.append(np.asarray(currents))
        columns += [np.full(len(vg), 1e-6) for _ in t.PARTS]
    values = np.column_stack(columns)
    data = np.empty((len(vg), 2 * values.shape[1]))
    data[:, 0::2], data[:, 1::2] = vg[:, None], values
    return data


def test_sweep_that_falls_fails():
    currents = np.logspace(-12, -4, 50)
    currents[30] = currents[28]
    with pytest.raises(TableError, match="monotonically"):
        t.reduce_sweep(sweep_data(currents), "nfet", Condition("tt", 27, 5.0, 0.0))


def test_sweep_that_stays_low_fails():
    with pytest.raises(TableError, match="monotonically"):
        t.reduce_sweep(sweep_data(np.logspace(-12, -7, 50)), "nfet", Condition("tt", 27, 5.0, 0.0))


def test_sweep_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TableError, match="ngspice is not on PATH"):
        t.sweep("nfet", "tt", str(tmp_path / "run"))


def test_missing_model_library_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(KitError, match="model library .* not found"):
        t.library()


def test_deck_runs_one_thread():
    text = t.deck("pfet", "ss", "models.spice")
    assert text.splitlines()[0].startswith("* pfet table sweeps, ss")
    assert "set num_threads=1" in text
    assert text.count("\ndc vg ") == len([c for c in t.conditions("pfet") if c.process == "ss"])
