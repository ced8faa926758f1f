"""SKY130 thick-oxide layout primitives."""

from gallerycells.kit import KitError, SizeError, kit
from gallerycells.diffpair import DiffPair
from gallerycells.guardring import GuardRing

__all__ = ["DiffPair", "GuardRing", "KitError", "SizeError", "kit"]
