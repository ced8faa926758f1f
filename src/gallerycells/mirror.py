"""Cascode current mirror"""

from dataclasses import dataclass
import itertools

from gallerycells import rows
from gallerycells.geometry import Rect, bound, um
from gallerycells.kit import SizeError
from gallerycells.views import Mos, Script, subcircuit, symbol

VARIANTS = ("standard", "wide", "boosted", "simple")

# Pitch of the vertical metal1 straps beyond the right-hand dummies
STRAP = 260
STRAP_PITCH = 400
STRAP_GAP = 200


def interleave(counts):
    """Order the fingers of several branches in one row around a common centre.

    The left half spreads half of each branch evenly and the right half
    mirrors it. A branch with an odd count puts its last finger in the middle.
    """
    items = []
    for branch, count in enumerate(counts):
        half = count // 2
        items += [((k + 0.5) / half, branch) for k in range(half)]
    left = [branch for _, branch in sorted(items)]
    middle = [branch for branch, count in enumerate(counts) if count % 2]
    return left + middle + left[::-1]


@dataclass(frozen=True)
class CascodeMirror(rows.Transistors):
    """A mirror row with a cascode row stacked on it, a dummy at each end of each row.

    branches gives the fingers of each branch in the mirror row, the input
    first, and cascode_fingers those of the cascode row (the same by default).
    The variant sets the gates. A "standard" mirror ties the mirror gates to
    the input's middle node and the cascode gates to IN. A "wide" mirror ties
    the mirror gates to IN and takes the cascode gates from the pin VC. A
    "boosted" mirror has two branches and a cascode gate pin for each (VC and
    the drain name, as in VCIN and VCOUT), for gain boosters. A "simple"
    mirror is the mirror row alone, with the branch drains on its fingers.

    A bank takes the mirror gates from the pin VB and has no input branch, so
    every branch is an output. With taps, the middle nodes are ports as well,
    which a boosted mirror always has.
    """

    kind: str
    w: float
    l: float
    branches: tuple
    cascode_l: float | None = None
    cascode_fingers: tuple = ()
    variant: str = "standard"
    bank: bool = False
    taps: bool = False
    spacing: float = 0.5
    clearance: float = 0.5
    kit: str = "sky130"

    def __post_init__(self):
        for name in ("branches", "cascode_fingers"):
            value = getattr(self, name)
            if isinstance(value, list):
                object.__setattr__(self, name, tuple(value))
        if self.variant not in VARIANTS:
            raise SizeError(f"CascodeMirror: variant {self.variant!r} is not one of {', '.join(VARIANTS)}")
        for name in ("bank", "taps"):
            if not isinstance(getattr(self, name), bool):
                raise SizeError(f"CascodeMirror: {name} = {getattr(self, name)!r} must be true or false")

        # check the options that the variant allows
        if self.simple:
            if self.cascode_l is not None or self.cascode_fingers:
                raise SizeError("CascodeMirror: a simple mirror has no cascode row, so "
                                "cascode_l and cascode_fingers must not be given")
            if self.taps:
                raise SizeError("CascodeMirror: a simple mirror cannot have taps, because "
                                "its drains are already ports")
        elif self.cascode_l is None:
            raise SizeError(f"CascodeMirror: a {self.variant} mirror needs cascode_l, the gate "
                            f"length of its cascode row")
        if self.bank and self.variant == "standard":
            raise SizeError("CascodeMirror: a standard mirror cannot be a bank, because its "
                            "cascode gates sit on IN")

        # check the finger counts
        if not self.simple and not self.cascode_fingers:
            object.__setattr__(self, "cascode_fingers", self.branches)
        # A simple mirror of one branch is a diode, and a bank of one branch a current source
        least = 1 if self.bank or self.simple else 2
        for name in ("branches",) if self.simple else ("branches", "cascode_fingers"):
            counts = getattr(self, name)
            if (not isinstance(counts, tuple) or len(counts) < least
                    or any(isinstance(c, bool) or not isinstance(c, int) or c < 1 for c in counts)):
                branches = "one branch" if least == 1 else "two branches"
                raise SizeError(f"CascodeMirror: {name} = {counts!r} must list at least "
                                f"{branches} of at least one finger each")
        if len(self.cascode_fingers) != len(self.branches) and not self.simple:
            raise SizeError(f"CascodeMirror: cascode_fingers {self.cascode_fingers} must have one "
                            f"count for each of the {len(self.branches)} branches")
        if self.variant == "boosted" and len(self.branches) != 2:
            raise SizeError("CascodeMirror: a boosted mirror has exactly two branches, one "
                            "cascode gate strip above its row and one below")
        self.check_sizes(["l"] if self.simple else ["l", "cascode_l"])

    @property
    def simple(self):
        return self.variant == "simple"

    @property
    def track_count(self):
        """Tracks of the taller row: a cascode row holds a source and a drain for each branch."""
        if self.simple:
            return len(self.branches) + 1
        return 2 * len(self.branches)

    @property
    def outputs(self):
        count = len(self.branches) - (0 if self.bank else 1)
        return ["OUT"] if count == 1 else [f"OUT{k}" for k in range(1, count + 1)]

    @property
    def drains(self):
        """Drain net of each branch at the top of its cascode, or of its mirror finger if simple."""
        return self.outputs if self.bank else ["IN"] + self.outputs

    @property
    def middles(self):
        """Net between mirror and cascode of each branch."""
        return [] if self.simple else ["X" + name for name in self.drains]

    @property
    def mirror_drains(self):
        return self.drains if self.simple else self.middles

    @property
    def mirror_gate(self):
        if self.bank:
            return "VB"
        return self.middles[0] if self.variant == "standard" else "IN"

    @property
    def gates(self):
        """Cascode gate pins."""
        if self.variant == "boosted":
            return ["VC" + name for name in self.drains]
        return ["VC"] if self.variant == "wide" else []

    @property
    def tap_ports(self):
        """Middle nodes that are ports: a booster senses each cascode's source."""
        return self.middles if self.taps or self.variant == "boosted" else []

    @property
    def ports(self):
        bias = ["VB"] if self.bank else []
        return self.drains + self.tap_ports + self.gates + bias + ["S", self.body]

    @property
    def inputs(self):
        # A lone diode has no input side: its IN may be the node that it drives
        if self.variant == "simple" and not self.bank and len(self.branches) == 1:
            return []
        return (["VB"] if self.bank else ["IN"]) + self.gates

    def row(self, counts, length, gates_on_top):
        """Units of one row in placement order, each one finger: (branch or None, parameters)."""
        top, bottom = (1, 0) if gates_on_top else (0, 1)
        parameters = {"w": f"{self.w:g}", "l": f"{length:g}", "m": 1, "guard": 0,
                      "nf": 1, "topc": top, "botc": bottom}
        units = [(None, parameters)]
        units += [(branch, parameters) for branch in interleave(counts)]
        units.append((None, parameters))
        return units

    def mirror_row(self):
        return self.row(self.branches, self.l, gates_on_top=False)

    def cascode_row(self):
        """The cascode row; a boosted mirror has its output's gates at the bottom."""
        if self.simple:
            return []
        units = self.row(self.cascode_fingers, self.cascode_l, gates_on_top=True)
        if self.variant != "boosted":
            return units
        bottom = dict(units[0][1], topc=0, botc=1)
        return [(branch, bottom if branch == 1 else parameters) for branch, parameters in units]

    def unit_rows(self):
        """The rows of units that the unit check expects: (label, [(name, w, l, fingers)]).

        Written from the mirror's sizes, not from the generator's parameters:
        every unit is one finger, the dummies at each end as wide as the rest.
        """
        found = [("mirror", [(f"M{index}", self.w, self.l, 1)
                             for index in range(sum(self.branches) + 2)])]
        if not self.simple:
            found.append(("cascode", [(f"C{index}", self.w, self.cascode_l, 1)
                                      for index in range(sum(self.cascode_fingers) + 2)]))
        return found

    def probes(self):
        units = self.mirror_row() + self.cascode_row()
        return [(self.model, parameters) for parameters in rows.distinct(units)]

    def draw(self, cell, devices):
        """Return the Magic script of the mirror; devices maps probe index to Device."""
        script = Script(cell)
        gap = um(self.spacing)
        probes = rows.distinct(self.mirror_row() + self.cascode_row())

        def place(units, base, prefix):
            names = [f"{prefix}{index}" for index in range(len(units))]
            return rows.place(script, self.model, units, devices, gap, base, names, probes)

        # place the mirror row and stack the cascode row on it
        script.comment("mirror row")
        mirror = place(self.mirror_row(), 0, "M")
        cascode = []
        if not self.simple:
            script.comment("cascode row")
            below = max(device.diff.y0 - device.bbox.y0 for device in
                        (devices[probes.index(parameters)] for _, parameters in self.cascode_row()))
            base = max(unit.bbox.y1 for _, unit in mirror) + gap + below
            cascode = place(self.cascode_row(), base, "C")
        top_row = "cascode" if cascode else "mirror"

        # land the stripes on their tracks
        script.comment("tracks")
        tracks = rows.Tracks(self.kit)
        count = len(self.branches)
        low = tracks.heights(mirror[0][1].stripes[0], count + 1)
        heights = {"mirror": dict(zip(["S"] + self.mirror_drains, low))}
        vias = {"mirror": {}}
        if cascode:
            heights["cascode"] = dict(zip(self.middles + self.drains,
                                          tracks.heights(cascode[0][1].stripes[0], 2 * count)))
            vias["cascode"] = {}
        for row, placed in (("mirror", mirror), ("cascode", cascode)):
            for branch, unit in placed:
                for index, bar in enumerate(unit.stripes):
                    if row == "mirror":
                        net = "S" if branch is None or index % 2 == 0 else self.mirror_drains[branch]
                    elif branch is None:
                        net = self.middles[0]
                    else:
                        net = self.middles[branch] if index % 2 == 0 else self.drains[branch]
                    y = heights[row][net]
                    vias[row].setdefault(net, []).append(tracks.land_on(script, bar, y))

        # find the strap columns beyond the right-hand dummies
        right = max(unit.bbox.x1 for _, unit in mirror + cascode)
        columns = itertools.count(right + STRAP_GAP, STRAP_PITCH)
        straps = []

        def strap(column, y0, y1):
            box = Rect(column, min(y0, y1), column + STRAP, max(y0, y1))
            straps.append(box)
            script.paint("metal1", box)

        def via_at(column, y):
            via = tracks.via(column + STRAP // 2, y)
            script.paint("via1", via)
            return via

        # join each middle node of the mirror row to its cascode sources
        script.comment("straps from the mirror row to the cascode row")
        for net in self.middles:
            column = next(columns)
            y0, y1 = heights["mirror"][net], heights["cascode"][net]
            strap(column, y0 - tracks.land // 2 - tracks.end, y1 + tracks.land // 2 + tracks.end)
            for row, y in (("mirror", y0), ("cascode", y1)):
                vias[row][net].append(via_at(column, y))

        # join the gate pads of each row
        script.comment("gate strips")
        labels = {}
        active = {row: [(branch, unit) for branch, unit in placed if branch is not None]
                  for row, placed in (("mirror", mirror), ("cascode", cascode))}
        mirror_pads = [pad for _, unit in active["mirror"] for pad in unit.bottom_pads]
        mirror_strip = rows.strip(script, mirror_pads)
        cascode_strips = {}
        if self.variant == "boosted":
            above, under = self.gates
            cascode_strips = {
                above: rows.strip(script, [pad for branch, unit in active["cascode"]
                                           if branch == 0 for pad in unit.top_pads]),
                under: rows.strip(script, [pad for branch, unit in active["cascode"]
                                           if branch == 1 for pad in unit.bottom_pads])}
        elif cascode:
            cascode_pads = [pad for _, unit in active["cascode"] for pad in unit.top_pads]
            cascode_strips = {"VC": rows.strip(script, cascode_pads)}
        for net in self.gates:
            labels[net] = ("metal1", cascode_strips[net])
        if self.bank:
            labels["VB"] = ("metal1", mirror_strip)

        # Reach each gate strip's strap over the dummy pads on metal2, from a via on its last pad
        def jumper(strip_box, target_row, net, pads):
            column = next(columns)
            pad = max(pads, key=lambda box: box.x1)
            y = strip_box.cy
            start = tracks.lift(script, pad, y)
            script.paint("metal2", Rect(start.x0 - tracks.end, start.y0,
                                        column + STRAP // 2 + tracks.land // 2 + tracks.end,
                                        start.y1))
            via_at(column, y)
            target = heights[target_row][net]
            reach = (1 if target > y else -1) * (tracks.land // 2 + tracks.end)
            strap(column, y - reach, target + reach)
            vias[target_row].setdefault(net, []).append(via_at(column, target))

        if not self.bank:
            script.comment("gate straps")
            if self.variant == "standard":
                jumper(mirror_strip, "mirror", self.middles[0], mirror_pads)
                jumper(cascode_strips["VC"], "cascode", "IN", cascode_pads)
            else:
                jumper(mirror_strip, top_row, "IN", mirror_pads)

        # paint the tracks
        for row in vias:
            for net, row_vias in vias[row].items():
                box = tracks.paint(script, row_vias)
                if (row == "mirror" and net in ["S"] + self.tap_ports
                        or row == top_row and net in self.drains):
                    labels[net] = ("metal2", box)

        # enclose the rows and the straps in one ring
        units = [unit.bbox for _, unit in mirror + cascode]
        inner = bound(units + straps).grown(um(self.clearance))
        ring = rows.ring_around(script, self.kind, inner, self.kit)
        labels[self.body] = ("metal1", ring.metal()[2])

        # Tie the dummies' gates to the ring: the mirror row's down, the cascode row's up
        script.comment("dummy gates tied to the ring")
        rows.tie_to_side(script, [pad for branch, unit in mirror if branch is None
                                  for pad in unit.bottom_pads], ring.metal()[0])
        rows.tie_to_side(script, [pad for branch, unit in cascode if branch is None
                                  for pad in unit.top_pads], ring.metal()[1])

        script.label_ports(self.ports, labels)
        return script

    def netlist(self, cell, generator):
        devices = []
        for branch, parameters in self.mirror_row():
            if branch is None:
                terminals = ("S", self.body, "S")
                name = f"MMD{sum(device.name.startswith('MMD') for device in devices) + 1}"
            else:
                terminals = (self.mirror_drains[branch], self.mirror_gate, "S")
                name = f"MM{len(devices) + 1}"
            devices.append(Mos(name, *terminals, self.body, self.model, self.w, self.l))
        for branch, parameters in self.cascode_row():
            if branch is None:
                terminals = (self.middles[0], self.body, self.middles[0])
                name = f"MCD{sum(device.name.startswith('MCD') for device in devices) + 1}"
            else:
                if self.variant == "boosted":
                    gate = self.gates[branch]
                else:
                    gate = "IN" if self.variant == "standard" else "VC"
                terminals = (self.drains[branch], gate, self.middles[branch])
                name = f"MC{len(devices) + 1}"
            devices.append(Mos(name, *terminals, self.body, self.model, self.w, self.cascode_l))
        ratio = ":".join(str(count) for count in self.branches)
        form = " bank" if self.bank else ""
        shape = "mirror" if self.simple else "cascode mirror"
        return subcircuit(cell, self.ports, devices,
                          f"{cell} {self.variant}{form} {self.kind}-type {shape} {ratio}", generator)

    def symbol(self, generator):
        return symbol(self.ports, self.inputs, generator)
