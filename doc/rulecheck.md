# Rule check: LU.b and wide-line spaces

`thalcml.rulecheck` measures two of the kit's layout rules on a GDS with klayout.db, in the
words of "SG13G2 Layout Rules" rather than in the approximations of the kit's KLayout deck.
It reads the layer numbers from the kit's layer properties through `thalcml.gds` and flattens
the one top cell of each file.

    make rulecheck                                   # every GDS in build/gds
    build/venv/bin/python -m thalcml.rulecheck GDS...

For each file it prints the worst LU.b distance and, for each metal drawn, the least space
beside a wide line, then each fault with its place. It exits with 0 only when all files are
clean. A fault makes the exit status 1, and so does a file that cannot be judged: a missing
file, an empty file, a file that is not GDS or cannot be read, a file without exactly one top
cell, a cell with no shapes on the layers the check reads, or a layer that the kit's layer
properties do not hold. Without arguments it prints its usage and exits with 2.

## Rules measured

| rule | section | what is measured | limit |
|---|---|---|---|
| LU.b | 7.2.2 | distance from every point of N+ Activ outside NWell to the nearest substrate tie | at most 20 µm |
| M1.e | 5.16 | space beside a Metal1 line wider than 0.3 µm over a parallel run above 1 µm | at least 0.22 µm |
| M1.f | 5.16 | space beside a Metal1 line wider than 10 µm over a parallel run above 10 µm | at least 0.6 µm |
| Mn.e | 5.17 | space beside a Metal2 to Metal5 line wider than 0.39 µm over a run above 1 µm | at least 0.24 µm |
| Mn.f | 5.17 | space beside a Metal2 to Metal5 line wider than 10 µm over a run above 10 µm | at least 0.6 µm |
| TM2.bR | 5.25 | space beside a TopMetal2 line wider than 5 µm over a run above 50 µm | at least 5 µm |

N+ Activ is Activ not under pSD. A substrate tie is Activ under pSD. Both are taken outside
NWell only, so N+ Activ inside NWell (an ntap) is not counted and a pSD tie inside NWell is no
substrate tie.

## LU.b

The rule limits the distance of any portion of the N+ Activ, so the figure is the distance
from the farthest point of the N+ Activ to the nearest tie, not the distance of its nearest
edge. Because the ties are split into boxes, the check can decide without rounding whether
all points lie within a radius r. Each tie box is widened by r and heightened by r, and what
is left of the N+ Activ can only be within r of a tie corner. Its farthest point from the
corners is one of its vertices, a crossing of one of its edges with the bisector of two
corners, or a Voronoi vertex of the corners (from a Delaunay triangulation by scipy). A
bisection over whole database units (1 nm) then finds the worst distance, rounded up to the
next nanometre, and the limit itself is decided at 20 µm without rounding. A fault names each
N+ Activ polygon that reaches past 20 µm, its own worst distance and a point near its
farthest point.

The tests draw N+ Activ 19.995 µm and 20.005 µm long in line with a tie, a 39.99 µm and a
40.01 µm strip between two ties (its farthest points lie in the middle, while all its
vertices touch a tie), a square with ties on its four corners only (the farthest point is the
centre), and a corner 12 µm by 16 µm from a tie corner, 20 µm away, which passes.

## Wide-line spaces

A wide line is the part of the metal that survives an opening by half the width, that is, a
line strictly wider than the rule's width. In front of each edge of a wide line the check
takes a strip as deep as the limit. Every connected piece of metal in that strip is a run,
whose length is its span along the edge and whose space is its least distance from the edge.
A run longer than the rule's run is a fault, reported once with its layer, space, width of the
wide line, run and place. A neighbour that steps closer within one connected piece is one run,
and two separate short lines are two short runs. The least space printed for the cell is the
least depth at which a piece of metal runs beside a wide line for more than the rule's run,
so the cell is clean when that space is not below the limit.

## Results on the primitive test cells

The test cells were laid out at commit 45f1596 with `python -m thalcml primitives` and
`python -m thalcml layout` in a separate run folder, and match `build/gds` shape for shape.
They were measured by the check as it is committed with this page, which exited with 0 on all
16 of them. A dash means the cell has nothing to measure, that is, no N+ Activ outside NWell
for LU.b or no Metal2 line wider than 0.39 µm for Mn.e. No cell draws a Metal1 line wider
than 0.3 µm, a line wider than 10 µm, Metal3 to Metal5 or TopMetal2.

| cell | LU.b worst distance (µm) | Mn.e least space on Metal2 (µm) |
|---|---|---|
| pair_id_n_w1_l013_nf2 | 2.550 | – |
| pair_id_n_w1_l013_nf4 | 2.930 | – |
| pair_cc_n_w1_l013_nf4 | 2.930 | – |
| pair_cc2_n_w05_l013_nf4 | 3.035 | – |
| pair_id_n_w05_l02_nf2_d2 | 2.680 | – |
| pair_id_p_w1_l013_nf2 | – | – |
| pair_cc_p_w1_l013_nf4 | – | – |
| pair_cc2_p_w05_l013_nf4 | – | – |
| mirror_n_w1_l05_u2_r1_1_2 | 2.855 | 0.270 |
| mirror_n_w1_l1_u1_r1_4_d2 | 2.855 | 0.270 |
| mirror_p_w1_l1_u2_r1_2 | – | 0.270 |
| load_w1_l8_s1 | – | – |
| load_w1_l4_s2 | – | – |
| load_w05_l7_s1 | – | – |
| load_w1_l8_p2 | – | – |
| load_pair_w1_l8_s1 | – | – |

The LU.b figures of the seven NMOS cells were also found by sampling the N+ Activ on the 5 nm
grid, with the same values. The Metal2 figure of the mirrors is the space between the
1.2 µm wide Metal2 bus and the next track, over a run of 16.14 µm in
mirror_n_w1_l05_u2_r1_1_2 and 19.62 µm in the other two.

## Comparison with the kit's deck

The kit's KLayout deck was run in its full mode, without `--precheck_drc` (its log reads
"PreCheck DRC enabled: false") and without `--disable_extra_rules`, so that its main tables,
the density deck and its maximal rule set all ran. It was run on six small cells, one at a
time, at commit 45f1596:

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=CASE.gds --run_dir=run_CASE

The cells were drawn with the helpers of `tests/test_rulecheck.py` (`beside`, `tie`) and
written under /tmp, since no GDS is committed. Their pSD covers no more than the tie Activ,
which the deck reports as pSD.c1. Every run also reported the density and filler rules of a
nearly empty cell (AFil.g or AFil.g1, GFil.g, M1.j to M5.j, TM1.c, TM2.c), left out below.

| case | drawn | rulecheck | deck |
|---|---|---|---|
| m1e_fail | Metal1 line 0.16 µm wide, 0.215 µm beside a 0.31 µm line over a 1.005 µm run | M1.e fault, space 0.215 µm | M1.e |
| m1e_pass | the same at 0.22 µm | clean, least space 0.220 µm | no M1.e |
| lub_fail | tie 1 µm square, N+ Activ in line with it to 20.005 µm away | LU.b fault, 20.005 µm | no LU.b |
| lub_pass | the same to 19.995 µm | clean, 19.995 µm | no LU.b |
| lub_island_fail | tie 1 µm square, separate N+ Activ from 20.005 µm to 21.005 µm | LU.b fault, 21.005 µm | LU.b |
| lub_island_near | the same from 19.995 µm to 20.995 µm | LU.b fault, 20.995 µm | no LU.b |

The deck reports M1.e where the check does. It does not report LU.b on lub_fail, and it
passes lub_island_near, because it grows the ties in forty 0.5 µm octagon steps and flags only
N+ Activ that no grown tie reaches at all. It therefore judges the nearest part of each N+
Activ polygon, where the rule judges every part of it. The deck reports LU.b on
lub_island_fail, whose nearest part is already past 20 µm.

## Limits of the check

The check does not read nSD:block, PWell:block or PWell:drawing, so N+ Activ and the
substrate are taken as defined above and not by the derived layers of section 4.2. It does
not exempt IND regions from TM2.bR (Note 1 of section 5.25), so it is stricter there. Metal
pins, fillers and text layers are not read. A tie or a metal layer with a wide line must be
Manhattan, otherwise the file fails with an error. Voronoi vertices and bisector crossings
are computed in floating point, and a point less than 10⁻⁶ of a database unit past the
radius counts as within it. The time and memory of the LU.b bisection grow with the number of tie
corners and N+ Activ edges, and it has only been run on cells of the size of the test cells.
