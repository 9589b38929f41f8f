# Primitive test cells

The pair test cells below are the ones `signoff/primitives.toml` signs off. Each pair is two
devices A and B with a common source S and end dummies tied to S, inside a guard ring: a ptap
ring on VSS for NMOS, an ntap ring on VDD with its NWell for PMOS. Below the row, an S track
lies on either side of the DA and DB tracks, the straps and gate lines of A and B run to the
same depth, and S risers stand at both ends of the strip, so that the two drain nets see the
same wiring. A two-row pair (cc2) takes the track order of row 2 the other way round.

All figures come from one run at commit 0fab5c0 on 8 cores: `make layout netlists klvs
ringcheck`, then `signoff run signoff/primitives.toml` (SIGNOFF OPEN, with only the mirror and
rppd rows open).

## Area and checks

Areas are in µm²: the generator's own report (`build/area.tsv`), the hand number of
`tests/test_primitives.py` (width × height in µm), and signoff's `CELL.area_um2`. drc, lvs and
pex are signoff's checks. The kit's KLayout LVS deck (`make klvs`, deep mode) and the guard-ring
check (`make ringcheck`) passed on each cell as well.

| cell | style | w × nf, l (µm) | generator | hand | signoff | drc | lvs | pex |
|---|---|---|---|---|---|---|---|---|
| pair_id_n_w1_l013_nf2 | AABB, 1 dummy a side | 1 × 2, 0.13 | 37.5552 | 5.760 × 6.520 | 37.555 | pass | pass | pass |
| pair_id_n_w1_l013_nf4 | AABBAABB | 1 × 4, 0.13 | 50.8560 | 7.800 × 6.520 | 50.856 | pass | pass | pass |
| pair_cc_n_w1_l013_nf4 | AABBBBAA | 1 × 4, 0.13 | 50.8560 | 7.800 × 6.520 | 50.856 | pass | pass | pass |
| pair_cc2_n_w05_l013_nf4 | AABB over BBAA | 0.5 × 4, 0.13 | 77.8953 | 7.570 × 10.290 | 77.895 | pass | pass | pass |
| pair_id_n_w05_l02_nf2_d2 | AABB, 2 dummies a side | 0.5 × 2, 0.2 | 44.1868 | 7.340 × 6.020 | 44.187 | pass | pass | pass |
| pair_id_p_w1_l013_nf2 | AABB | 1 × 2, 0.13 | 42.8892 | 6.180 × 6.940 | 42.889 | pass | pass | pass |
| pair_cc_p_w1_l013_nf4 | AABBBBAA | 1 × 4, 0.13 | 57.0468 | 8.220 × 6.940 | 57.047 | pass | pass | pass |
| pair_cc2_p_w05_l013_nf4 | AABB over BBAA | 0.5 × 4, 0.13 | 85.5729 | 7.990 × 10.710 | 85.573 | pass | pass | pass |

An ntap ring adds 940 nm a side (400 nm margin, 300 nm ring, 240 nm of NWell for NW.e) where a
ptap ring adds 730 nm (its pSD reaches 30 nm past the ring). The kit's Magic output draws
nBuLay under every NWell that holds an ntap, so NBL.d and NBL.e, not NW.d, set how close NMOS
devices may come to a PMOS pair in a larger cell.

## Drain-capacitance mismatch

The bench `benches/pairs.sp` biases each NMOS pair as the coupling pair of a latch (100 µA of
tail current from S, gates and drains at vdd − 0.16 V) and each PMOS pair as its mirror image
(100 µA into S from the supply, gates and drains at 0.16 V). It drives the A drains, then the B
drains, with 1 V of AC at 100 MHz and reads each drain's capacitance from the imaginary part of
its source current. The row pair_cap_mismatch allows at most 2%.

| cell | C_A tt (fF) | C_B tt (fF) | mismatch tt (%) | ss (%) | ff (%) |
|---|---|---|---|---|---|
| pair_id_n_w1_l013_nf2 | 2.714 | 2.716 | 0.085 | 0.085 | 0.086 |
| pair_id_n_w1_l013_nf4 | 5.028 | 5.031 | 0.063 | 0.062 | 0.064 |
| pair_cc_n_w1_l013_nf4 | 5.007 | 4.980 | 0.540 | 0.536 | 0.543 |
| pair_cc2_n_w05_l013_nf4 | 5.267 | 5.269 | 0.048 | 0.042 | 0.050 |
| pair_id_n_w05_l02_nf2_d2 | 2.385 | 2.388 | 0.118 | 0.116 | 0.120 |
| pair_id_p_w1_l013_nf2 | 2.383 | 2.385 | 0.081 | 0.079 | 0.082 |
| pair_cc_p_w1_l013_nf4 | 4.333 | 4.305 | 0.648 | 0.647 | 0.646 |
| pair_cc2_p_w05_l013_nf4 | 4.937 | 4.939 | 0.033 | 0.030 | 0.036 |

The one-row common-centroid cells (cc) keep a residue of about 0.5% to 0.65% that the other
styles do not show. Its cause was not traced. The method reads stand-in capacitors of 10 fF
and 10.3 fF within 1% (`tests/test_pairs_bench.py`), and the planted fault
`pair_drain_finger`, which widens each DA drain region by one inner region, read 3.3% to 10.5% (all 24 values over 2%)
in the same signoff run.

## Planted faults

| fault | what it does | must fail | result |
|---|---|---|---|
| pair_drain_finger | patch `tests/faults/pair_drain_finger.patch`, rebuilt with `make layout netlists` | spec:pair_cap_mismatch | caught |
| ring_segment | `tests/faults/delete_ring_segment.py` cuts the left side of the ring from the built GDS of pair_id_n_w1_l013_nf2 | the guard-ring check | caught ("open on the left side") |
