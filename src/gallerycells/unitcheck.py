"""Unit size check of MiM arrays and transistor rows"""

import argparse
import os
import sys

import klayout.db as db

from gallerycells.build import TABLES, TableError, instances
from gallerycells.mimarray import MimArray
from gallerycells.ringcheck import LAYERS, RingError, flat, pieces, place, read_top

# Half of Magic's 0.005 um output grid
TOLERANCE_UM = 0.0025

# GDS property that holds Magic's instance name
INSTANCE_NAME = 61


class UnitError(ValueError):
    pass


def sizes(path):
    """Width and length in um of each capm shape of a GDS file, with its centre."""
    try:
        layout, top = read_top(path)
    except RingError as error:
        raise UnitError(str(error)) from None
    found = []
    for plate in pieces(flat(layout, top, "capm")):
        box = plate.bbox()
        where = place(plate, layout.dbu)
        if not plate.is_box():
            raise UnitError(f"{path}: MiM unit at {where} is not a rectangle")
        found.append((box.width() * layout.dbu, box.height() * layout.dbu, where))
    return found


def check(path, array):
    """Failures of one built MimArray: every unit must be drawn at the array's W and L."""
    units = sizes(path)
    name = os.path.basename(path)
    failures = []
    for width, length, where in units:
        if abs(width - array.w) > TOLERANCE_UM or abs(length - array.l) > TOLERANCE_UM:
            failures.append(f"{name}: MiM unit at {where} is {width:.3f} x {length:.3f} um, "
                            f"drawn for {array.w:g} x {array.l:g} um")
    expected = array.side ** 2
    if len(units) != expected:
        failures.append(f"{name}: {len(units)} MiM units, expected {expected}")
    return len(units), failures


def gate_size(gate, diff, poly):
    """W and L in dbu of one gate box: L runs between the diffusion on its two sides."""
    box = gate.bbox()
    sides = diff - poly

    def touches(x0, y0, x1, y1):
        """Whether diffusion outside the poly fills a strip one dbu wide along an edge."""
        return not sides.overlapping(db.Region(db.Box(x0, y0, x1, y1))).is_empty()

    across_x = (touches(box.left - 1, box.bottom, box.left, box.top)
                and touches(box.right, box.bottom, box.right + 1, box.top))
    across_y = (touches(box.left, box.bottom - 1, box.right, box.bottom)
                and touches(box.left, box.top, box.right, box.top + 1))
    if across_x == across_y:
        return None
    return (box.height(), box.width()) if across_x else (box.width(), box.height())


def transistor_units(path):
    """The units of a GDS file, measured from its layout.

    Returns {instance name: (w, l, fingers, place)} in um over every cell
    instance of the top cell that holds diffusion, and the failures found
    while measuring: a gate that is not a rectangle, that has no source and
    drain on opposite sides, that lies in no unit, or unequal gates in one unit.
    """
    try:
        layout, top = read_top(path)
    except RingError as error:
        raise UnitError(str(error)) from None
    name = os.path.basename(path)
    dbu = layout.dbu
    diff, poly = flat(layout, top, "diff"), flat(layout, top, "poly")
    diff_layer = layout.find_layer(db.LayerInfo(*LAYERS["diff"]))
    failures = []

    # the diffusion of each placed kit device; a file without diffusion has none
    units = []
    for instance in top.each_inst() if diff_layer is not None else ():
        region = db.Region(instance.cell.begin_shapes_rec(diff_layer)).transformed(
            instance.cplx_trans)
        if region.is_empty():
            continue
        label = instance.property(INSTANCE_NAME)
        units.append([str(label) if label is not None else None, region.bbox(), []])

    # measure every gate and give it to the unit whose diffusion holds it
    for gate in pieces(poly & diff):
        where = place(gate, dbu)
        if not gate.is_box():
            failures.append(f"{name}: gate at {where} is not a rectangle")
            continue
        size = gate_size(gate, diff, poly)
        if size is None:
            failures.append(f"{name}: gate at {where} has no source and drain on two "
                            f"opposite sides")
            continue
        owners = [unit for unit in units if gate.bbox().inside(unit[1])]
        if len(owners) != 1:
            failures.append(f"{name}: gate at {where} lies in {len(owners)} units, not one")
            continue
        owners[0][2].append(size)

    found = {}
    for label, box, sizes in units:
        where = place(db.Polygon(box), dbu)
        if label is None:
            failures.append(f"{name}: unit at {where} has no instance name")
            continue
        if label in found:
            failures.append(f"{name}: instance name {label} is used twice")
            continue
        if not sizes:
            found[label] = (0.0, 0.0, 0, where)
            continue
        width, length = sizes[0]
        if any(abs(w - width) * dbu > TOLERANCE_UM or abs(l - length) * dbu > TOLERANCE_UM
               for w, l in sizes):
            drawn = ", ".join(f"{w * dbu:.3f} / {l * dbu:.3f}" for w, l in sizes)
            failures.append(f"{name}: unit {label} at {where} has unequal gates, W / L "
                            f"{drawn} um")
        found[label] = (width * dbu, length * dbu, len(sizes), where)
    return found, failures


def fingers_text(count):
    return f"{count} finger" if count == 1 else f"{count} fingers"


def check_rows(path, primitive):
    """Failures of one built cell of transistor rows: each unit has its row's W, L and fingers.

    The expected sizes come from the primitive's unit_rows(), which is
    written from the instance table's sizes; the drawn ones from the layout.
    Returns the count of units found and the failures.
    """
    found, failures = transistor_units(path)
    name = os.path.basename(path)
    expected = {}
    for row, units in primitive.unit_rows():
        for label, width, length, fingers in units:
            expected[label] = (row, width, length, fingers)
    for label, (row, width, length, fingers) in expected.items():
        if label not in found:
            failures.append(f"{name}: unit {label} of the {row} row is missing")
            continue
        w, l, count, where = found[label]
        if (abs(w - width) > TOLERANCE_UM or abs(l - length) > TOLERANCE_UM
                or count != fingers):
            failures.append(f"{name}: unit {label} of the {row} row at {where} is W {w:.3f} "
                            f"L {l:.3f} um, {fingers_text(count)}, drawn for W {width:g} "
                            f"L {length:g} um, {fingers_text(fingers)}")
    for label in sorted(set(found) - set(expected)):
        failures.append(f"{name}: unit {label} at {found[label][3]} is in no row of the cell")
    return len(found), failures


def arrays(patterns=TABLES):
    """Every MimArray cell of the instance tables."""
    return [(cell, primitive) for cell, primitive in instances(patterns)
            if isinstance(primitive, MimArray)]


def row_cells(patterns=TABLES):
    """Every cell of transistor rows in the instance tables."""
    return [(cell, primitive) for cell, primitive in instances(patterns)
            if hasattr(primitive, "unit_rows")]


def summary(primitive):
    rows = primitive.unit_rows()
    return ", ".join(f"{row} {len(units)}" for row, units in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check that every unit of each built MiM array and transistor row has the "
                    "size of its array or row.")
    parser.add_argument("--gds", default="build/gds", help="folder of the built GDS files")
    args = parser.parse_args(argv)
    try:
        found = arrays()
        rows = row_cells()
    except TableError as error:
        print(f"unitcheck: FAILED {error}", file=sys.stderr)
        return 1
    if not found:
        print("unitcheck: FAILED no MimArray cell in the instance tables", file=sys.stderr)
        return 1
    if not rows:
        print("unitcheck: FAILED no cell of transistor rows in the instance tables",
              file=sys.stderr)
        return 1

    # check each array and each cell of rows, and count a file that cannot be read as failed
    jobs = [(cell, array, check,
             f"MiM units of {array.w:g} x {array.l:g} um") for cell, array in found]
    jobs += [(cell, primitive, check_rows,
              f"transistor units (rows: {summary(primitive)})") for cell, primitive in rows]
    failures = []
    for cell, primitive, checker, what in jobs:
        try:
            count, failed = checker(os.path.join(args.gds, f"{cell}.gds"), primitive)
        except UnitError as error:
            print(f"{cell}.gds: not checked: FAILED")
            failures.append(str(error))
            continue
        verdict = f"FAILED ({len(failed)} failing)" if failed else "pass"
        print(f"{cell}.gds: {count} {what}: {verdict}")
        failures += failed
    for failure in failures:
        print(f"unitcheck: FAILED {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
