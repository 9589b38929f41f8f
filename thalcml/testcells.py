"""The primitive test cells that signoff/primitives.toml lists, with their parameters."""
from __future__ import annotations

from .primitives import pair

# pair_id_n_w1_l013_nf2 is the likely size of the prescaler's coupling pair (2 um a device);
# the PMOS pairs, one of each style, are at sizes a PMOS load pair or a bias mirror pair
# would use
PAIRS = [
    dict(mos_type="n", w_um=1.0, l_um=0.13, nf=2, style="id"),
    dict(mos_type="n", w_um=1.0, l_um=0.13, nf=4, style="id"),
    dict(mos_type="n", w_um=1.0, l_um=0.13, nf=4, style="cc"),
    dict(mos_type="n", w_um=0.5, l_um=0.13, nf=4, style="cc2"),
    dict(mos_type="n", w_um=0.5, l_um=0.2, nf=2, style="id", dummies=2),
    dict(mos_type="p", w_um=1.0, l_um=0.13, nf=2, style="id"),
    dict(mos_type="p", w_um=1.0, l_um=0.13, nf=4, style="cc"),
    dict(mos_type="p", w_um=0.5, l_um=0.13, nf=4, style="cc2"),
]


def cells() -> list:
    return [pair(**p) for p in PAIRS]
