"""The primitive families: pairs, mirror arrays, rppd load strips, guard rings."""
from .load import load
from .mirror import mirror
from .pair import pair
from .ring import ring

__all__ = ["load", "mirror", "pair", "ring"]
