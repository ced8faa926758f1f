"""Tap ring check"""

import argparse
import os
import sys
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Tap implant per ring
RING_IMPLANTS = {"P-tap": "psdm", "N-tap": "nsdm"}

# Ring each device needs
DEVICE_RINGS = {"NMOS gate": "P-tap", "PMOS gate": "N-tap", "MiM capacitor": "P-tap"}

# Summary line labels
SUMMARY_LABELS = {"NMOS gate": "NMOS", "PMOS gate": "PMOS", "MiM capacitor": "MiM",
                  "gate": "across N-well"}

# Every binary GDS opens with a HEADER record of six bytes. Check it before
# KLayout reads the file, because KLayout also accepts text formats and could
# read a stray text file as an empty layout.
GDS_HEADER = b"\x00\x06\x00\x02"


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    polygon: db.Polygon


@dataclass
class Report:
    path: str
    devices: list
    rings: dict
    failures: list

    def summary(self):
        counts = Counter(device.kind for device in self.devices)
        kinds = ", ".join(f"{label} {counts[kind]}" for kind, label in SUMMARY_LABELS.items()
                          if counts[kind] or kind != "gate")
        rings = ", ".join(f"{kind} {self.rings[kind]}" for kind in RING_IMPLANTS)
        verdict = f"FAILED ({len(self.failures)} failing)" if self.failures else "pass"
        count = len(self.devices)
        noun = "device" if count == 1 else "devices"
        return (f"{os.path.basename(self.path)}: {count} {noun} ({kinds}), "
                f"closed rings ({rings}): {verdict}")


def read_top(path):
    """Read a GDS file and return its layout and its only top cell."""
    if not os.path.isfile(path):
        raise RingError(f"{path}: GDS file not found")
    with open(path, "rb") as handle:
        head = handle.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise RingError(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RingError(f"{path}: cannot read the GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RingError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def flat(layout, top, name):
    """All shapes of one layer below the top cell, flattened."""
    layer = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if layer is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(layer))


def pieces(region):
    """The merged polygons of a region.

    Merge with minimum coherence so that two shapes which meet only at a corner
    stay apart. A ring whose sides touch only at points is open.
    """
    return list(region.merged(True, 0).each())


def holes(region):
    """The holes of every merged polygon of a region, each as a polygon."""
    found = []
    for polygon in pieces(region):
        for index in range(polygon.holes()):
            found.append(db.Polygon(list(polygon.each_point_hole(index))))
    return found


def enclosed(polygon, openings):
    """Whether a polygon lies wholly inside one of the openings."""
    region = db.Region(polygon)
    box = polygon.bbox()
    return any(box.inside(opening.bbox()) and (region - db.Region(opening)).is_empty()
               for opening in openings)


def place(polygon, dbu):
    """The centre of a polygon in um, as text."""
    centre = polygon.bbox().center()
    numbers = []
    for value in (centre.x * dbu, centre.y * dbu):
        text = f"{value:.3f}".rstrip("0").rstrip(".")
        numbers.append("0" if text == "-0" else text)
    return f"({numbers[0]}, {numbers[1]})"


def devices(layout, top):
    """Every gate and MiM capacitor of the layout, gates told apart by the N-well."""
    nwell = flat(layout, top, "nwell")
    found = []
    for gate in pieces(flat(layout, top, "poly") & flat(layout, top, "diff")):
        region = db.Region(gate)
        if (region - nwell).is_empty():
            found.append(Device("PMOS gate", gate))
        elif (region & nwell).is_empty():
            found.append(Device("NMOS gate", gate))
        else:
            found.append(Device("gate", gate))
    for plate in pieces(flat(layout, top, "capm")):
        found.append(Device("MiM capacitor", plate))
    return found


def check(path):
    """Check that every device of a GDS file lies inside a closed ring of its kind."""
    layout, top = read_top(path)
    found = devices(layout, top)
    if not found:
        raise RingError(f"{path}: no transistor and no MiM capacitor to check")

    # Find the ring openings; an N-tap ties the well only where it lies in the N-well
    tap = flat(layout, top, "tap")
    nwell = flat(layout, top, "nwell")
    openings = {}
    for kind, implant in RING_IMPLANTS.items():
        taps = tap & flat(layout, top, implant)
        openings[kind] = holes(taps & nwell if kind == "N-tap" else taps)

    # Check every device
    failures = []
    for device in found:
        where = place(device.polygon, layout.dbu)
        if device.kind == "gate":
            failures.append(f"{path}: gate at {where} lies partly in N-well")
            continue
        ring = DEVICE_RINGS[device.kind]
        if not enclosed(device.polygon, openings[ring]):
            failures.append(f"{path}: {device.kind} at {where} is not inside a closed "
                            f"{ring} ring")
    rings = {kind: len(holes_found) for kind, holes_found in openings.items()}
    return Report(path, found, rings, failures)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check that every transistor and MiM capacitor lies inside a closed tap ring.")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)
    failures = []
    for path in args.gds:
        try:
            report = check(path)
        except RingError as error:
            print(f"{os.path.basename(path)}: not checked: FAILED")
            failures.append(str(error))
            continue
        print(report.summary())
        failures += report.failures
    for failure in failures:
        print(f"ringcheck: FAILED {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
