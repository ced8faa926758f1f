"""Inverter, or common-source stage with a current-source load"""

from dataclasses import dataclass

from gallerycells import rows
from gallerycells.geometry import um
from gallerycells.kit import SizeError
from gallerycells.views import Mos, Script, subcircuit, symbol

LOADS = ("inverter", "bias")

@dataclass(frozen=True)
class Row(rows.Row):
    """One transistor kind of the stage: its fingers with a full-size dummy at each end.

    Its tracks are the row's source net and OUT.
    """

    def __post_init__(self):
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise SizeError(f"Inverter: {self.kind}-type fingers = {self.fingers!r} must be a "
                            f"count of at least 1")
        self.check_sizes(["l"])

    @property
    def source(self):
        return "SN" if self.kind == "n" else "SP"

    def units(self):
        """Dummy, fingers, dummy; the fingers take their gates on top, the dummies below."""
        common = {"w": f"{self.w:g}", "l": f"{self.l:g}", "m": 1, "guard": 0, "nf": 1}
        finger = dict(common, topc=1, botc=0)
        dummy = dict(common, topc=0, botc=1)
        return [("D", dummy)] + [("F", finger)] * self.fingers + [("D", dummy)]


@dataclass(frozen=True)
class Inverter:
    """A CMOS inverter from IN to OUT, or with load "bias" a common-source stage.

    The NMOS row has its sources on SN and the PMOS row on SP, so that a
    block ties them to VSS and VDD or degenerates them. A "bias" stage takes
    the PMOS gates from the pin VB, which makes the PMOS row a current-source
    load: its NMOS row then trips where it sinks the load current, a level
    that does not follow VDD. Each row has a dummy of full size at each end,
    with source and drain on the row's source net and its gate on the body
    rail, so that it stays off and LVS compares its size.
    """

    w_n: float
    w_p: float
    l_n: float = 0.5
    l_p: float = 0.5
    fingers_n: int = 1
    fingers_p: int = 1
    load: str = "inverter"
    spacing: float = 0.5
    clearance: float = 0.5
    kit: str = "sky130"

    def __post_init__(self):
        if self.load not in LOADS:
            raise SizeError(f"Inverter: load {self.load!r} is not one of {', '.join(LOADS)}")
        self.rows()

    def rows(self):
        """The NMOS and PMOS rows in placement order, left to right."""
        return [Row("n", self.w_n, self.l_n, self.fingers_n, self.spacing, self.clearance,
                    self.kit),
                Row("p", self.w_p, self.l_p, self.fingers_p, self.spacing, self.clearance,
                    self.kit)]

    @property
    def p_gate(self):
        return "VB" if self.load == "bias" else "IN"

    @property
    def inputs(self):
        return ["IN"] + (["VB"] if self.load == "bias" else [])

    @property
    def ports(self):
        return self.inputs + ["OUT", "SN", "SP", "VDD", "VSS"]

    def read_probe(self, folder, probe):
        return self.rows()[0].read_probe(folder, probe)

    def unit_rows(self):
        """The rows of units that the unit check expects: (label, [(name, w, l, fingers)]).

        Written from the stage's sizes, not from the generator's parameters:
        a dummy of full size at each end of each row.
        """
        return [rows.unit_row(row.kind, "DFD", row.w, row.l, row.fingers, row.w)
                for row in self.rows()]

    def probes(self):
        found = []
        for row in self.rows():
            for _, parameters in row.units():
                if (row.model, parameters) not in found:
                    found.append((row.model, parameters))
        return found

    def draw(self, cell, devices):
        """Return the Magic script of the stage; devices maps probe index to Device."""
        script = Script(cell)
        sides = [(row.kind, row.model, row.units(), False, 0) for row in self.rows()]
        placed, rings = rows.place_sides(script, sides, devices, self.probes(), um(self.spacing),
                                         um(self.clearance), self.kit)
        tracks = rows.Tracks(self.kit)

        # land the sources and OUT on two tracks; OUT runs across both rings
        script.comment("tracks")
        stripes = [bar for row in placed.values() for _, unit in row for bar in unit.stripes]
        low, high = tracks.heights(min(stripes, key=lambda bar: bar.height), 2)
        heights = {"SN": low, "SP": low, "OUT": high}
        sources = {row.kind: row.source for row in self.rows()}
        boxes = rows.land_tracks(script, tracks, placed, heights,
                                 lambda kind, role, index: "OUT" if role == "F" and index % 2
                                 else sources[kind])
        labels = {net: ("metal2", box) for net, box in boxes.items()}

        # join the finger gates of each row along its top edge
        script.comment("gate strips")
        strips = {}
        for kind, row in placed.items():
            pads = [pad for role, unit in row if role == "F" for pad in unit.top_pads]
            strips[kind] = (pads, rows.strip(script, pads))
        labels["IN"] = ("metal1", strips["n"][1])
        if self.load == "bias":
            labels["VB"] = ("metal1", strips["p"][1])
        else:
            script.comment("IN across the two rings")
            rows.join_across(script, tracks, strips["n"], strips["p"])

        # tie the dummies' gates down onto the bottom side of their ring
        script.comment("dummy gates tied to the ring")
        for kind, row in placed.items():
            rows.tie_to_side(script, [pad for role, unit in row if role == "D"
                                      for pad in unit.bottom_pads], rings[kind].metal()[0])
        for row in self.rows():
            labels[row.body] = ("metal1", rings[row.kind].metal()[2])

        script.label_ports(self.ports, labels)
        return script

    def netlist(self, cell, generator):
        devices = []
        for row in self.rows():
            letter = row.kind.upper()
            gate = "IN" if row.kind == "n" else self.p_gate
            for index in range(row.fingers):
                devices.append(Mos(f"M{letter}{index + 1}", "OUT", gate, row.source, row.body,
                                   row.model, row.w, row.l))
            for index in (1, 2):
                devices.append(Mos(f"M{letter}D{index}", row.source, row.body, row.source,
                                   row.body, row.model, row.w, row.l))
        title = "inverter" if self.load == "inverter" else "common-source stage, current-source load"
        return subcircuit(cell, self.ports, devices, f"{cell} {title}", generator)

    def symbol(self, generator):
        return symbol(self.ports, self.inputs, generator)
