# Primitive test cells

Made by `make signoff` (`python -m thalcml primitives layout netlists`, then
`signoff run signoff/primitives.toml`) at commit 900ddb0, 2026-12-24, 8 cores. Areas in µm²:
the generator's own report (`build/area.tsv`), the hand number of
`tests/test_primitives.py` (HAND_AREAS), and signoff's `CELL.area_um2` (its figures line,
three decimals). drc, lvs and pex are signoff's checks of that run. The kit's KLayout LVS deck
(`make klvs`, deep mode) was run on each cell at commit 1bbb1f2 and matched each one.

| cell | style | w × nf, l (µm) | generator | hand | signoff | drc | lvs | pex |
|---|---|---|---|---|---|---|---|---|
| pair_id_n_w1_l013_nf2 | AABB, 1 dummy a side | 1 × 2, 0.13 | 32.0045 | 5.290 × 6.050 = 32.0045 | 32.005 | pass | pass | pass |
| pair_id_n_w1_l013_nf4 | AABBAABB | 1 × 4, 0.13 | 44.3465 | 7.330 × 6.050 = 44.3465 | 44.346 | pass | pass | pass |
| pair_cc_n_w1_l013_nf4 | AABBBBAA | 1 × 4, 0.13 | 44.3465 | 7.330 × 6.050 = 44.3465 | 44.346 | pass | pass | pass |
| pair_cc2_n_w05_l013_nf4 | AABB over BBAA | 0.5 × 4, 0.13 | 70.7795 | 7.570 × 9.350 = 70.7795 | 70.779 | pass | pass | pass |
| pair_id_n_w05_l02_nf2_d2 | AABB, 2 dummies a side | 0.5 × 2, 0.2 | 38.1285 | 6.870 × 5.550 = 38.1285 | 38.129 | pass | pass | pass |

pair_id_n_w1_l013_nf2 is the size the prescaler's coupling pair is likely to use (2 µm a
device). The drain-capacitance mismatch of each pair
(the row pair_cap_mismatch) is not measured yet.
