"""Process kit rules"""

from dataclasses import dataclass, field
import os


class KitError(ValueError):
    pass


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    about: str


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    nfet: str
    pfet: str
    rules: dict = field(default_factory=dict)

    def rule(self, key):
        return self.rules[key]

    def tech_file(self, what, *parts):
        """Path of a file under the kit's libs.tech, refused when it is missing."""
        root = os.environ.get("PDK_ROOT", "")
        path = os.path.join(root, self.pdk, "libs.tech", *parts)
        if not root or not os.path.isfile(path):
            raise KitError(f"kit {self.name}: {what} {path!r} not found (is PDK_ROOT set?)")
        return path

    def magicrc(self):
        return self.tech_file("Magic set-up", "magic", f"{self.pdk}.magicrc")

    def models(self):
        return self.tech_file("model library", "combined", "sky130.lib.spice")


def check_size(owner, name, value, rules):
    """Refuse a size that is not a number of um on the 0.01 um grid.

    Generated devices and ring contacts are centred, so their half-sizes must
    still land on the 0.005 um manufacturing grid.
    """
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizeError(f"{owner}: {name} = {value!r} is not a number of um")
    nm = value * 1000
    if abs(round(nm) - nm) > 1e-6 or round(nm) % 10:
        grid = rules.rule("grid")
        raise SizeError(f"{owner}: {name} = {value} um is not on the 0.01 um grid that keeps "
                        f"centred edges on the {grid.value} um manufacturing grid "
                        f"(kit rule {grid.name}, {grid.about})")


def _rules(*rows):
    return {key: Rule(name, value, about) for key, name, value, about in rows}


# Thick-oxide rules in um, from the kit's rule deck
SKY130 = Kit(
    name="sky130",
    pdk="sky130A",
    nfet="sky130_fd_pr__nfet_g5v0d10v5",
    pfet="sky130_fd_pr__pfet_g5v0d10v5",
    rules=_rules(
        ("grid", "x.1b", 0.005, "manufacturing grid"),
        ("gate_length", "poly.13", 0.50, "least gate length of a 5 V transistor"),
        ("gate_width", "diff/tap.2", 0.42, "least transistor width"),
        ("diff_space", "diff/tap.15a", 0.30, "least spacing of thick-oxide diffusions"),
        ("diff_tap_space", "diff/tap.15b", 0.37, "least spacing of thick-oxide diffusion to a tap"),
        ("tap_width", "diff/tap.1", 0.15, "least tap width"),
        ("well_over_pdiff", "diff/tap.17", 0.33, "N-well enclosure of thick-oxide P diffusion"),
        ("well_over_ntap", "diff/tap.19", 0.33, "N-well enclosure of a thick-oxide N tap"),
        ("ndiff_to_well", "diff/tap.9", 0.34, "least spacing of N diffusion to N-well"),
        ("ptap_to_well", "diff/tap.11", 0.13, "least spacing of a P tap to N-well"),
        ("met1_width", "m1.1", 0.14, "least metal1 width"),
        ("met1_space", "m1.2", 0.14, "least metal1 spacing"),
        ("met2_width", "m2.1", 0.14, "least metal2 width"),
        ("met2_space", "m2.2", 0.14, "least metal2 spacing"),
        ("via1_land", "via.1a, via.4a", 0.26, "via1 cut with its metal1 and metal2 enclosure"),
        ("via1_end", "via.5a", 0.085, "metal1 end enclosure of via1"),
    ),
)

KITS = {SKY130.name: SKY130}


def kit(name):
    """Return the kit called name, or refuse a kit that is not on this machine."""
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"kit {name!r} is not supported; known kits: {known}") from None
