"""The primitive families: pairs, guard rings (mirror arrays and rppd load strips come next)."""
from .pair import pair
from .ring import ring

__all__ = ["pair", "ring"]
