"""The primitive test cells that signoff/primitives.toml signs off, with their parameters."""
from __future__ import annotations

from .primitives import pair

# Pairs: interdigitated with 2 and 4 fingers a device, common centroid in one row (ABBA) and
# in two rows (cross-coupled quad), and a longer-channel pair with two dummies a side.
# pair_id_n_w1_l013_nf2 is the size the prescaler's coupling pair is likely to use:
# 2 um per device (two 1 um fingers), l 0.13 um.
PAIRS = [
    dict(mos_type="n", w_um=1.0, l_um=0.13, nf=2, style="id"),
    dict(mos_type="n", w_um=1.0, l_um=0.13, nf=4, style="id"),
    dict(mos_type="n", w_um=1.0, l_um=0.13, nf=4, style="cc"),
    dict(mos_type="n", w_um=0.5, l_um=0.13, nf=4, style="cc2"),
    dict(mos_type="n", w_um=0.5, l_um=0.2, nf=2, style="id", dummies=2),
]


def cells() -> list:
    return [pair(**p) for p in PAIRS]
