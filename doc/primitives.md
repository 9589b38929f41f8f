# Primitive test cells

The pair, mirror and load test cells below are the ones `signoff/primitives.toml` signs
off. Each pair is two devices A and B with a common source S and end dummies tied to S, inside a guard ring: a ptap
ring on VSS for NMOS, an ntap ring on VDD with its NWell for PMOS. Below the row, an S track
lies on either side of the DA and DB tracks, the straps and gate lines of A and B run to the
same depth, and S risers stand at both ends of the strip, so that the two drain nets see the
same wiring. A two-row pair (cc2) takes the track order of row 2 the other way round.

Every figure of this page comes from one run at commit 951fa63 on 8 cores: `make layout
netlists klvs ringcheck`, then `signoff run signoff/primitives.toml`, which ended SIGNOFF PASS,
then `make areas`, which found each generator area equal to signoff's. The kit's KLayout LVS
deck (`make klvs`, deep mode) matched every cell, and the guard-ring check found every device
of every cell inside a closed ring of its kind.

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

## Mirror arrays

A mirror is a diode-connected reference R, whose drain is the gate net G, and outputs D1, D2
and so on of whole ratios 1:N1:N2. Every branch is built from equal units of two fingers around
one drain region, all in one row with end dummies tied to S. Each finger therefore carries the
same current, and every source region between two units carries the same current. Each branch
puts half its units in the left half of the row, spread evenly, and the right half mirrors the
left, so that the centroid of every branch lies on the centre of the row (B R A B B A R B for
1:1:2 with two reference units). A branch with an odd unit count takes the centre, so only one
branch may have one, and a 1:1 or 1:3 mirror needs an even count of reference units. An NMOS
mirror sits in a ptap ring on VSS, a PMOS mirror in an ntap ring on VDD.

Below the row lie the drain tracks (G nearest, then each output) and, farthest out, the S
track. The source current of every branch runs along S, so 1 µm of Metal2 under the track widens
it into a bus about 1.2 µm wide. The riser that joins the gate track to the reference drain
stands at the left end only, so that the gate track carries no current and every gate sees one
voltage. S is a port of its own and not the net of the ring, because the 260 nm Metal1 of the
ring would otherwise carry the source current.

| port | net |
|---|---|
| D1, D2, ... | drain of each output |
| G | gates and the reference drain |
| S | common source |
| VSS or VDD | the guard ring and the body (NMOS or PMOS) |

The name gives the device type, the width of a finger, l, the units of the reference, the ratio
and, if not one a side, the dummies: `mirror_n_w1_l05_u2_r1_1_2` is an NMOS mirror of 1 µm
fingers, l 0.5 µm, two units (four fingers) in the reference, and outputs of one and two times
its current. In the schematic the reference and each output are one kit device with w the total
width and ng its fingers, and the dummies one device with every terminal on S.

The test cells cover a tail mirror (50 µA into the reference gives tails of 50 µA and 100 µA)
and two bias mirrors.

| cell | ratio | units × fingers × w, l (µm) | generator | hand | signoff | drc | lvs | pex |
|---|---|---|---|---|---|---|---|---|
| mirror_n_w1_l05_u2_r1_1_2 | 1:1:2 | 2 × 2 × 1, 0.5 | 129.8026 | 18.530 × 7.005 | 129.803 | pass | pass | pass |
| mirror_p_w1_l1_u2_r1_2 | 1:2 | 2 × 2 × 1, 1 | 156.0007 | 22.430 × 6.955 | 156.001 | pass | pass | pass |
| mirror_n_w1_l1_u1_r1_4_d2 | 1:4, 2 dummies a side | 1 × 2 × 1, 1 | 143.8354 | 22.010 × 6.535 | 143.835 | pass | pass | pass |

## Mirror ratio error

The bench `benches/mirrors.sp` drives a current from the supply into G of each NMOS mirror and
draws one from G of each PMOS mirror (50 µA, 10 µA and 5 µA for the three cells), with S and
the body on the rail. A unity VCVS holds every output at V(G), and a zero-volt source in series
reads its current. The figure is 100 · |I_out / (N · I_ref) − 1| for each output. The row
mirror_ratio_err allows at most 1%.

| cell | output | I_out tt (µA) | error tt (%) | ss (%) | ff (%) |
|---|---|---|---|---|---|
| mirror_n_w1_l05_u2_r1_1_2 | D1 (1×) | 50.004 | 0.0073 | 0.0057 | 0.0086 |
| mirror_n_w1_l05_u2_r1_1_2 | D2 (2×) | 100.071 | 0.0708 | 0.0550 | 0.0843 |
| mirror_p_w1_l1_u2_r1_2 | D1 (2×) | 20.002 | 0.0118 | 0.0100 | 0.0135 |
| mirror_n_w1_l1_u1_r1_4_d2 | D1 (4×) | 20.004 | 0.0210 | 0.0160 | 0.0256 |

The larger error of D2 in the 1:1:2 cell comes mostly from the ends of the row. The source
region between a dummy and the first unit carries one finger's current instead of two, so the
outermost fingers, which are D2's, see less source resistance. The order therefore gives the
ends to the branch with the most units: a probe run of the same bench with the reference at
the ends (R B A B B A B R) read both outputs about 0.12% low at tt. The method reads stand-in
outputs of known gain within 1% (`tests/test_mirrors_bench.py`). The figure is systematic
only, because signoff did not simulate mismatch.

## rppd load strips

A load strip is one or more straight rppd bodies of width w and length l, each between two
contacted poly heads, joined in series or in parallel. In series the strip snakes, its joints
alternating between the two ends. The bodies stand upright, 400 nm apart (Sal.c + Sal.d). Each
head reaches 430 nm past its body: the square contacts lie 200 nm from the SalBlock edge, which
is the end of the body (Rppd.c), with 70 nm of poly beyond them (Cnt.d). A 1 µm head holds
three contacts and a 0.5 µm head one. Metal1 as wide as the head covers its contacts, and the
neighbouring heads of one net are joined by one Metal1 bar, so that no via adds to the
resistance of a strip. The kit's Magic output draws the pSD (Rppd.b) and the SalBlock of each
body. The EXTBlock (Rppd.d) that it leaves out is added to the GDS by the layout step
(`thalcml.extblock`), because without it the kit's KLayout LVS deck does not recognise the
resistor. Every strip sits in a ptap ring on VSS, which is also the body of its devices, so
that the substrate under the bodies is held at VSS and is collected before noise from
neighbouring stages reaches them.

A matched pair of CML loads is two strips from a common VDD end to Q and to QB, mirrored about
the centre of the pair so that their wiring matches. The two strips lie side by side and are not
interleaved, so a gradient across the pair is not cancelled.

| port | net |
|---|---|
| P, M | the two ends of a strip |
| VDD, Q, QB | the common end and the two outputs of a pair |
| VSS | the guard ring and the body |

The name gives w, l and the segments with their connection: `load_w1_l4_s2` is two segments
of 1 µm × 4 µm in series, `load_w1_l8_p2` two of 1 µm × 8 µm in parallel, and
`load_pair_w1_l8_s1` a pair of one-segment strips. In the schematic each segment is one kit
rppd with b = 0 and its body on VSS. The kit's LVS deck and signoff's LVS also accept a
series or parallel strip written as one device, but one device a segment keeps the joints
(J1, J2, ...) of the layout.

Hand numbers: the bodies and the 400 nm gaps across, l
and two 430 nm heads up, and 730 nm a side of ring.

| cell | segments | w × l (µm) | generator | hand | signoff | drc | lvs | pex |
|---|---|---|---|---|---|---|---|---|
| load_w1_l8_s1 | 1 | 1 × 8 | 25.3872 | 2.460 × 10.320 | 25.387 | pass | pass | pass |
| load_w05_l7_s1 | 1 | 0.5 × 7 | 18.2672 | 1.960 × 9.320 | 18.267 | pass | pass | pass |
| load_w1_l4_s2 | 2 in series | 1 × 4 | 24.3952 | 3.860 × 6.320 | 24.395 | pass | pass | pass |
| load_w1_l8_p2 | 2 in parallel | 1 × 8 | 39.8352 | 3.860 × 10.320 | 39.835 | pass | pass | pass |
| load_pair_w1_l8_s1 | 1 a load | 1 × 8 | 39.8352 | 3.860 × 10.320 | 39.835 | pass | pass | pass |

## Load resistance

The generator predicts each strip from the full expression of the kit's rppd model, at the
sheet resistance of the resistor corner (260 Ω typ, 286 Ω wcs, 234 Ω bcs) and the
temperature T of the run:

R = R_sheet · l / (w + 0.012 µm) · (1 + 170 ppm/K · ΔT + 0.4 ppm/K² · ΔT²) + 2 · 35 Ω·µm / w · (1 − 950 ppm/K · ΔT), with ΔT = T − 27 °C,

times the segments in series or divided by them in parallel. The model widens the body by
12 nm (6 nm in the device and 6 nm in its r3_cmc card), where "SG13G2 Process Specification",
section 2.8, gives a line width delta of 6 nm; the prediction follows the model. Alone in
ngspice the kit's model agrees with the prediction within 0.001% at tt, ss and ff on the
1 µm × 8 µm and 0.5 µm × 7 µm strips, while the sheet resistance alone misses the
0.5 µm × 7 µm strip at ss by 2.7% (4004 Ω against 4117 Ω), `tests/test_load_prediction.py`.

The bench `benches/loads.sp` puts a quarter of vdd across each strip, about the drop across a
CML load at full swing, with the ring at ground, and reads the current at the low end
(r_ohm). Its post step `benches/loads_post.py` prints r_err_pct = 100 · |R_sim / R_pred − 1|
against the prediction for the corner of the run (SIGNOFF_RES and SIGNOFF_TEMP). The row
rppd_r_err allows at most 2%.

| strip | R_pred tt (Ω) | R_sim tt (Ω) | error tt (%) | R_pred ss (Ω) | R_sim ss (Ω) | error ss (%) | R_pred ff (Ω) | R_sim ff (Ω) | error ff (%) |
|---|---|---|---|---|---|---|---|---|---|
| load_w1_l8_s1 | 2125.34 | 2126.41 | 0.050 | 2370.70 | 2372.61 | 0.081 | 1906.51 | 1907.01 | 0.026 |
| load_w05_l7_s1 | 3694.69 | 3706.70 | 0.325 | 4117.29 | 4130.97 | 0.332 | 3317.44 | 3328.30 | 0.328 |
| load_w1_l4_s2 | 2195.34 | 2197.87 | 0.116 | 2434.19 | 2438.40 | 0.173 | 1980.97 | 1982.36 | 0.070 |
| load_w1_l8_p2 | 1062.67 | 1063.40 | 0.069 | 1185.35 | 1186.51 | 0.097 | 953.26 | 953.70 | 0.047 |
| load_pair_w1_l8_s1, Q and QB | 2125.34 | 2126.61 | 0.060 | 2370.70 | 2372.81 | 0.089 | 1906.51 | 1907.21 | 0.037 |

The extracted netlist carries each body in the model's post-layout form, which leaves the
contact part of the head resistance (4.5 Ω·µm / w an end) to the extraction, and the
extraction gives 15 Ω a contact: 5 Ω an end for the three contacts of a 1 µm head against
4.5 Ω in the model, but 15 Ω for the one contact of a 0.5 µm head against 9 Ω. That is most
of the 0.33% of the narrow strip. An earlier drawing, with one via on every head and Metal2
tracks, read 1.7% to 1.9% on the series strip at the three corners in a bench run, which is
why the heads are now joined in Metal1. The method reads stand-in resistors 1.99% and 2.01%
off their prediction on the right side of the limit (`tests/test_loads_bench.py`).

## Planted faults

| fault | what it does | must fail | result |
|---|---|---|---|
| pair_drain_finger | patch `tests/faults/pair_drain_finger.patch`, rebuilt with `make layout netlists` | spec:pair_cap_mismatch | caught |
| ring_segment | `tests/faults/delete_ring_segment.py` cuts the left side of the ring from the built GDS of pair_id_n_w1_l013_nf2 | the guard-ring check | caught ("open on the left side") |
