"""SKY130 thick-oxide layout primitives."""

from gallerycells.kit import KitError, SizeError, kit
from gallerycells.diffpair import DiffPair
from gallerycells.guardring import GuardRing
from gallerycells.mimarray import MimArray

__all__ = ["DiffPair", "GuardRing", "KitError", "MimArray", "SizeError", "kit"]
