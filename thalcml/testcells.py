"""The primitive test cells that signoff/primitives.toml lists, with their parameters."""
from __future__ import annotations

from .primitives import load, mirror, pair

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


# mirror_n_w1_l05_u2_r1_1_2 is the size of a tail mirror (50 uA into the reference gives 50 and
# 100 uA tails); the others are bias mirrors of a few uA to tens of uA
MIRRORS = [
    dict(mos_type="n", w_um=1.0, l_um=0.5, ratios=[1, 2], units=2),
    dict(mos_type="p", w_um=1.0, l_um=1.0, ratios=[2], units=2),
    dict(mos_type="n", w_um=1.0, l_um=1.0, ratios=[4], units=1, dummies=2),
]


# load_w1_l8_s1 is the study's load (2.13 kOhm tt); load_w05_l7_s1 the narrowest strip,
# whose heads weigh most; a pair of the study's loads shares its VDD end
LOADS = [
    dict(w_um=1.0, l_um=8.0),
    dict(w_um=0.5, l_um=7.0),
    dict(w_um=1.0, l_um=4.0, segments=2),
    dict(w_um=1.0, l_um=8.0, segments=2, connection="parallel"),
    dict(w_um=1.0, l_um=8.0, matched_pair=True),
]


def cells() -> list:
    return ([pair(**p) for p in PAIRS] + [mirror(**m) for m in MIRRORS]
            + [load(**p) for p in LOADS])
