"""The primitive families: pairs, mirror arrays, guard rings (rppd load strips come next)."""
from .mirror import mirror
from .pair import pair
from .ring import ring

__all__ = ["mirror", "pair", "ring"]
