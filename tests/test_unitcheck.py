"""Unit size check of MiM arrays and transistor rows"""

from pathlib import Path

import klayout.db as db
import pytest

from gallerycells.build import TABLES
from gallerycells.diffpair import DiffPair
from gallerycells.inverter import Inverter
from gallerycells.mimarray import MimArray
from gallerycells.mirror import CascodeMirror
from gallerycells.switch import Switch
from gallerycells.unitcheck import (INSTANCE_NAME, UnitError, arrays, check, check_rows, main,
                                    row_cells)

ROOT = Path(__file__).resolve().parents[1]

ARRAY = MimArray(w=2.0, l=3.0, units=1)
CAPM = (89, 44)

# Transistor rows. The mirror's two rows have unequal gate lengths, so that a
# unit drawn at the other row's length is a failure in either row.
MIRROR = CascodeMirror(kind="n", w=2.0, l=0.6, cascode_l=0.5, branches=(2, 2), variant="wide")
PAIR = DiffPair(kind="p", w=2.0, l=0.5, fingers=4)
ROWS = {
    "test_units_mirror": MIRROR,
    "test_units_pair": PAIR,
    "test_units_switch": Switch(kind="tg", w=2.0, l=0.5, p_w=3.0),
    "test_units_inverter": Inverter(w_n=1.0, w_p=2.0, fingers_p=2),
}
DIFF = (65, 20)
POLY = (66, 20)


@pytest.fixture(scope="module")
def built(build_cell):
    return build_cell("test_mim_units", ARRAY) / "gds" / "test_mim_units.gds"


def mutate(source, target, change):
    """Write a flat copy of a GDS whose capm boxes pass through change(index, box)."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    layer = layout.find_layer(db.LayerInfo(*CAPM))
    boxes = [shape.box for shape in top.shapes(layer).each()]
    top.shapes(layer).clear()
    for index, box in enumerate(boxes):
        new = change(index, box)
        if new is not None:
            top.shapes(layer).insert(new)
    layout.write(str(target))
    return target


def test_built_array_passes(built):
    count, failures = check(built, ARRAY)
    print(f"{count} units, {failures}")
    assert count == 9 and failures == []


def test_dummy_one_grid_step_narrower_fails(built, tmp_path):
    # 0.01 um less width on the first unit, which sits in the dummy ring
    narrow = mutate(built, tmp_path / "narrow.gds",
                    lambda index, box: box.enlarged(-5, 0).moved(-5, 0) if index == 0 else box)
    _, failures = check(narrow, ARRAY)
    print(failures)
    assert len(failures) == 1 and "1.990 x 3.000 um" in failures[0]


def test_longer_unit_fails(built, tmp_path):
    longer = mutate(built, tmp_path / "longer.gds",
                    lambda index, box: box.enlarged(0, 5).moved(0, 5) if index == 4 else box)
    _, failures = check(longer, ARRAY)
    assert len(failures) == 1 and "2.000 x 3.010 um" in failures[0]


def test_missing_unit_fails(built, tmp_path):
    fewer = mutate(built, tmp_path / "fewer.gds", lambda index, box: None if index == 8 else box)
    _, failures = check(fewer, ARRAY)
    assert failures and "8 MiM units, expected 9" in failures[0]


# each check with the cell that it is given
CHECKS = {"mim": (check, ARRAY), "rows": (check_rows, MIRROR)}


@pytest.mark.parametrize("kind", sorted(CHECKS))
def test_missing_gds_fails(tmp_path, kind):
    checker, primitive = CHECKS[kind]
    with pytest.raises(UnitError, match="not found"):
        checker(tmp_path / "none.gds", primitive)


@pytest.mark.parametrize("kind", sorted(CHECKS))
def test_garbled_gds_fails(tmp_path, kind):
    checker, primitive = CHECKS[kind]
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03garbled")
    with pytest.raises(UnitError):
        checker(path, primitive)


def test_every_built_array_of_the_tables_is_listed():
    cells = [cell for cell, _ in arrays(tuple(str(ROOT / table) for table in TABLES))]
    assert "gc_hold_cap" in cells and len(cells) == 4


def test_missing_build_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["--gds", str(tmp_path)]) == 1
    assert "gc_hold_cap.gds: not checked: FAILED" in capsys.readouterr().out




@pytest.fixture(scope="module")
def rows_built(build_cell):
    return {cell: build_cell(cell, primitive) / "gds" / f"{cell}.gds"
            for cell, primitive in ROWS.items()}


def edit_unit(source, target, name, layer, change):
    """Write a copy of a GDS in which the unit of one instance name has its layer changed.

    The unit gets a flat cell of its own, so that the other units that share
    its device cell stay as drawn. change maps the unit cell's Region of the
    layer to the new one, in the cell's own coordinates (dbu).
    """
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    found = [inst for inst in top.each_inst() if inst.property(INSTANCE_NAME) == name]
    assert len(found) == 1, f"{name} is not one instance of {source}"
    instance = found[0]
    copy = layout.create_cell(f"{instance.cell.name}_{name}")
    copy.copy_tree(instance.cell)
    copy.flatten(True)
    index = layout.find_layer(db.LayerInfo(*layer))
    region = db.Region(copy.shapes(index))
    copy.shapes(index).clear()
    copy.shapes(index).insert(change(region))
    instance.cell_index = copy.cell_index()
    return write_pruned(layout, top, target)


def write_pruned(layout, top, target):
    """Write a layout without the cells that no longer have an instance."""
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            cell.prune_cell()
    layout.write(str(target))
    return target


def narrower(nm):
    """Cut the diffusion's top edge down by nm, which narrows each gate of the unit."""
    return lambda region: region & region.moved(0, -nm)


def longer(nm):
    """Widen every poly shape to the right by nm, which lengthens each gate of the unit."""
    return lambda region: (region + region.moved(nm, 0)).merged()


def shorter(nm):
    return lambda region: region & region.moved(-nm, 0)


def failures_of(cell, path):
    _, failures = check_rows(path, ROWS[cell])
    print(failures)
    return failures


@pytest.mark.parametrize("cell", sorted(ROWS))
def test_built_rows_pass(rows_built, cell):
    count, failures = check_rows(rows_built[cell], ROWS[cell])
    print(f"{cell}: {count} units, {failures}")
    expected = sum(len(units) for _, units in ROWS[cell].unit_rows())
    assert count == expected and failures == []


def test_unit_rows_of_the_mirror_are_written_from_its_sizes():
    rows = dict(MIRROR.unit_rows())
    assert [unit[0] for unit in rows["mirror"]] == [f"M{k}" for k in range(6)]
    assert {unit[1:] for unit in rows["mirror"]} == {(2.0, 0.6, 1)}
    assert {unit[1:] for unit in rows["cascode"]} == {(2.0, 0.5, 1)}
    assert [unit[3] for unit in dict(PAIR.unit_rows())["pair"]] == [1, 2, 2, 2, 2, 1]


# (unit, layer, change, the failure's words or None for a pass)
EDITS = {
    # 2 nm narrower or longer is inside the 2.5 nm tolerance, 3 nm past it
    "width_2nm_inside": ("M3", DIFF, narrower(2), None),
    "width_3nm_past": ("M3", DIFF, narrower(3), ("unit M3 of the mirror row", "W 1.997 L 0.600 um")),
    "length_2nm_inside": ("C2", POLY, longer(2), None),
    "length_3nm_past": ("C2", POLY, longer(3), ("unit C2 of the cascode row", "W 2.000 L 0.503 um")),
    # a 0.6 um unit of the mirror row drawn at the cascode row's 0.5 um, and the other order
    "mirror_at_cascode_length": ("M2", POLY, shorter(100),
                                 ("unit M2 of the mirror row", "L 0.500 um")),
    "cascode_at_mirror_length": ("C4", POLY, longer(100),
                                 ("unit C4 of the cascode row", "L 0.600 um")),
}


@pytest.mark.parametrize("case", sorted(EDITS))
def test_one_mirror_unit_edited(rows_built, tmp_path, case):
    unit, layer, change, says = EDITS[case]
    path = edit_unit(rows_built["test_units_mirror"], tmp_path / f"{case}.gds", unit, layer,
                     change)
    failures = failures_of("test_units_mirror", path)
    if says is None:
        assert failures == []
    else:
        assert len(failures) == 1 and all(words in failures[0] for words in says)


def test_unit_with_a_finger_fewer_fails(rows_built, tmp_path):
    # unit A1 of the pair has two fingers; keep only the poly left of the unit's middle
    def left_half(region):
        box = region.bbox()
        return region & db.Region(db.Box(box.left, box.bottom, box.center().x, box.top))

    path = edit_unit(rows_built["test_units_pair"], tmp_path / "f.gds", "A1", POLY, left_half)
    failures = failures_of("test_units_pair", path)
    assert len(failures) == 1
    assert "unit A1 of the pair row" in failures[0] and "1 finger, drawn" in failures[0]


def test_unequal_gates_in_one_unit_fail(rows_built, tmp_path):
    # widen only the right-hand finger of the two of unit B2, 10 nm
    def right_finger_longer(region):
        box = region.bbox()
        right = region & db.Region(db.Box(box.center().x, box.bottom, box.right, box.top))
        return (region + right.moved(10, 0)).merged()

    path = edit_unit(rows_built["test_units_pair"], tmp_path / "g.gds", "B2", POLY,
                     right_finger_longer)
    failures = failures_of("test_units_pair", path)
    assert any("unit B2 at" in failure and "unequal gates" in failure for failure in failures)


def test_missing_unit_fails(rows_built, tmp_path):
    layout = db.Layout()
    layout.read(str(rows_built["test_units_switch"]))
    top = layout.top_cell()
    for instance in list(top.each_inst()):
        if instance.property(INSTANCE_NAME) == "PS1":
            instance.delete()
    path = write_pruned(layout, top, tmp_path / "missing.gds")
    failures = failures_of("test_units_switch", path)
    assert failures == ["missing.gds: unit PS1 of the p-type row is missing"]


def test_every_cell_of_rows_in_the_tables_is_listed():
    cells = [cell for cell, _ in row_cells(tuple(str(ROOT / table) for table in TABLES))]
    assert {"gc_ota_fold", "gc_ota_load", "gc_ota_tail", "gc_ota_pair", "gc_pc_buffer",
            "gc_offset_switch"} <= set(cells)
    assert "gc_hold_cap" not in cells
