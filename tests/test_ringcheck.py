"""Tap rings around every device"""

import klayout.db as db
import pytest

from gallerycells.ringcheck import LAYERS, RingError, check, main

# Inner edge of every test ring, um
INNER = (0.0, 0.0, 6.0, 4.0)
WIDTH = 0.41
IMPLANT_OVER_TAP = 0.125
WELL_OVER_TAP = 0.18
IMPLANTS = {"p": "psdm", "n": "nsdm"}


def grown(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def ring(kind, gap=None, corners_only=False):
    """A ring of four tap rectangles with its implant around INNER.

    gap splits the right side into two pieces that far apart (0 makes them
    abut). corners_only draws four sides that meet only at their corners.
    """
    x0, y0, x1, y1 = INNER
    w = WIDTH
    if corners_only:
        sides = [(x0, y0 - w, x1, y0), (x0, y1, x1, y1 + w),
                 (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    else:
        sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
                 (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    shapes = [("tap", side) for side in sides[:3]]
    if gap is None:
        shapes.append(("tap", sides[3]))
    else:
        middle = (y0 + y1) / 2
        shapes += [("tap", (x1, y0, x1 + w, middle)), ("tap", (x1, middle + gap, x1 + w, y1))]
    shapes += [(IMPLANTS[kind], grown(side, IMPLANT_OVER_TAP)) for side in sides]
    return shapes


def well(margin=WIDTH + WELL_OVER_TAP):
    """An N-well over INNER grown by margin, by default over the ring and everything inside it."""
    return [("nwell", grown(INNER, margin))]


def gate(kind, x, y):
    """One transistor whose gate is 0.5 um by 1 um, centred on (x, y)."""
    implant = "psdm" if kind == "p" else "nsdm"
    diff = (x - 1.0, y - 0.5, x + 1.0, y + 0.5)
    return [("diff", diff), ("poly", (x - 0.25, y - 1.0, x + 0.25, y + 1.0)),
            (implant, grown(diff, IMPLANT_OVER_TAP))]


def capacitor(x, y):
    """A MiM top plate of 4 um by 2 um, centred on (x, y)."""
    return [("capm", (x - 2.0, y - 1.0, x + 2.0, y + 1.0))]


def write(tmp_path, *cells, name="cell"):
    """Write a GDS file with one top cell for each list of (layer, box) in cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    for index, shapes in enumerate(cells):
        cell = layout.create_cell(name if index == 0 else f"{name}_{index}")
        for layer, box in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def passes(path):
    return main([path]) == 0 and not check(path).failures


def failures(path):
    assert main([path]) == 1
    return check(path).failures


@pytest.mark.parametrize("name, shapes", [
    ("NMOS in a P-tap ring", ring("p") + gate("n", 3.0, 2.0)),
    ("PMOS in an N-tap ring", well() + ring("n") + gate("p", 3.0, 2.0)),
    ("MiM in a P-tap ring", ring("p") + capacitor(3.0, 2.0)),
])
def test_device_in_a_closed_ring_passes(tmp_path, name, shapes):
    print(f"checking {name}")
    assert passes(write(tmp_path, shapes))


@pytest.mark.parametrize("name, shapes", [
    ("NMOS", ring("p", gap=0.0) + gate("n", 3.0, 2.0)),
    ("PMOS", well() + ring("n", gap=0.0) + gate("p", 3.0, 2.0)),
    ("MiM", ring("p", gap=0.0) + capacitor(3.0, 2.0)),
])
def test_ring_of_abutting_pieces_passes(tmp_path, name, shapes):
    print(f"checking {name} in a ring whose right side is two abutting pieces")
    assert passes(write(tmp_path, shapes))


@pytest.mark.parametrize("name, shapes, says", [
    ("NMOS", ring("p", gap=0.005) + gate("n", 3.0, 2.0),
     "NMOS gate at (3, 2) is not inside a closed P-tap ring"),
    ("PMOS", well() + ring("n", gap=0.005) + gate("p", 3.0, 2.0),
     "PMOS gate at (3, 2) is not inside a closed N-tap ring"),
    ("MiM", ring("p", gap=0.005) + capacitor(3.0, 2.0),
     "MiM capacitor at (3, 2) is not inside a closed P-tap ring"),
])
def test_ring_with_a_gap_of_one_grid_step_fails(tmp_path, name, shapes, says):
    print(f"checking {name} in a ring with a 0.005 um gap")
    path = write(tmp_path, shapes)
    assert failures(path) == [f"{path}: {says}"]
    assert check(path).rings == {"P-tap": 0, "N-tap": 0}


def test_ring_whose_sides_meet_only_at_corners_fails(tmp_path):
    print("checking NMOS in a ring whose sides touch only at their corners")
    path = write(tmp_path, ring("p", corners_only=True) + gate("n", 3.0, 2.0))
    assert len(failures(path)) == 1


@pytest.mark.parametrize("name, shapes, says", [
    ("NMOS in an N-tap ring", ring("n") + gate("n", 3.0, 2.0), "closed P-tap ring"),
    ("PMOS in a P-tap ring", well() + ring("p") + gate("p", 3.0, 2.0), "closed N-tap ring"),
    ("MiM in an N-tap ring", well() + ring("n") + capacitor(3.0, 2.0), "closed P-tap ring"),
])
def test_ring_of_the_wrong_kind_fails(tmp_path, name, shapes, says):
    print(f"checking {name}")
    found = failures(write(tmp_path, shapes))
    assert len(found) == 1 and found[0].endswith(says)


def test_gate_that_touches_the_inner_edge_passes(tmp_path):
    print("checking a gate whose edge lies on the inner edge of the ring")
    assert passes(write(tmp_path, ring("p") + gate("n", 5.75, 2.0)))


@pytest.mark.parametrize("name, shapes, where", [
    ("gate outside the ring", ring("p") + gate("n", 10.0, 2.0), "(10, 2)"),
    ("gate across the inner edge", ring("p") + gate("n", 6.0, 2.0), "(6, 2)"),
    ("gate across the top side", ring("p") + gate("n", 3.0, 4.2), "(3, 4.2)"),
    ("MiM across the left side", ring("p") + capacitor(1.0, 2.0), "(1, 2)"),
])
def test_device_not_wholly_inside_the_ring_fails(tmp_path, name, shapes, where):
    print(f"checking {name}")
    found = failures(write(tmp_path, shapes))
    assert len(found) == 1 and f"at {where} is not inside" in found[0]


@pytest.mark.parametrize("order", ["enclosed first", "enclosed last"])
def test_one_enclosed_and_one_stray_device_fail(tmp_path, order):
    print(f"checking two NMOS gates, {order}")
    inside, outside = gate("n", 3.0, 2.0), gate("n", 10.0, 2.0)
    devices = inside + outside if order == "enclosed first" else outside + inside
    path = write(tmp_path, ring("p") + devices)
    assert len(check(path).devices) == 2
    assert failures(path) == [f"{path}: NMOS gate at (10, 2) is not inside a closed P-tap ring"]


def test_gate_across_the_well_edge_fails(tmp_path):
    print("checking a gate that lies partly in N-well")
    shapes = ring("p") + gate("n", 3.0, 2.0) + [("nwell", (3.0, 0.5, 5.0, 3.5))]
    found = failures(write(tmp_path, shapes))
    assert found and found[0].endswith("gate at (3, 2) lies partly in N-well")


@pytest.mark.parametrize("margin", [WIDTH, 0.005])
def test_ntap_ring_with_a_closed_loop_in_the_well_passes(tmp_path, margin):
    print(f"checking an N-well that reaches {margin} um over the ring's inner edge")
    assert passes(write(tmp_path, well(margin) + ring("n") + gate("p", 3.0, 2.0)))


def test_ntap_ring_outside_the_well_fails(tmp_path):
    print("checking an N-well that ends on the ring's inner edge")
    path = write(tmp_path, well(0.0) + ring("n") + gate("p", 3.0, 2.0))
    assert failures(path) == [f"{path}: PMOS gate at (3, 2) is not inside a closed N-tap ring"]


def test_missing_file_fails(tmp_path):
    print("checking a GDS file that does not exist")
    path = str(tmp_path / "none.gds")
    with pytest.raises(RingError, match="none.gds: GDS file not found"):
        check(path)
    assert main([path]) == 1


def half_of_a_gds(tmp_path):
    with open(write(tmp_path, ring("p") + gate("n", 3.0, 2.0)), "rb") as handle:
        return handle.read()[:200]


@pytest.mark.parametrize("name, content, says", [
    ("a few bytes of text", lambda tmp_path: b"gds\n", "not a GDS file"),
    ("an empty file", lambda tmp_path: b"", "not a GDS file"),
    ("a GDS cut short", half_of_a_gds, "cannot read the GDS"),
])
def test_garbled_file_fails(tmp_path, name, content, says):
    print(f"checking {name}")
    path = tmp_path / "garbled.gds"
    path.write_bytes(content(tmp_path))
    with pytest.raises(RingError, match=says):
        check(str(path))
    assert main([str(path)]) == 1


def test_layout_in_another_format_fails(tmp_path):
    print("checking an OASIS file named .gds")
    layout = db.Layout()
    cell = layout.create_cell("cell")
    for layer, box in ring("p") + gate("n", 3.0, 2.0):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(tmp_path / "cell.oas"))
    path = tmp_path / "cell.gds"
    path.write_bytes((tmp_path / "cell.oas").read_bytes())
    with pytest.raises(RingError, match="not a GDS file"):
        check(str(path))


def test_layout_without_devices_fails(tmp_path):
    print("checking a ring with nothing inside")
    path = write(tmp_path, ring("p"))
    with pytest.raises(RingError, match="no transistor and no MiM capacitor"):
        check(path)
    assert main([path]) == 1


@pytest.mark.parametrize("count", [0, 2])
def test_layout_without_one_top_cell_fails(tmp_path, count):
    print(f"checking a GDS with {count} top cells")
    cells = [ring("p") + gate("n", 3.0, 2.0)] * count
    path = write(tmp_path, *cells)
    with pytest.raises(RingError, match=f"{count} top cells"):
        check(path)
    assert main([path]) == 1


def test_command_fails_when_one_file_fails(tmp_path, capsys):
    print("checking one good and one bad file on the command line")
    good = write(tmp_path, ring("p") + gate("n", 3.0, 2.0), name="good")
    bad = write(tmp_path, ring("p", gap=0.005) + gate("n", 3.0, 2.0), name="bad")
    assert main([good, bad]) == 1
    printed = capsys.readouterr()
    assert printed.out.splitlines()[-2:] == [
        "good.gds: 1 device (NMOS 1, PMOS 0, MiM 0), closed rings (P-tap 1, N-tap 0): pass",
        "bad.gds: 1 device (NMOS 1, PMOS 0, MiM 0), closed rings (P-tap 0, N-tap 0): "
        "FAILED (1 failing)",
    ]
    assert "bad.gds: NMOS gate at (3, 2)" in printed.err
    assert main([good]) == 0
