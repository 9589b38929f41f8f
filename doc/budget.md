# Compute budget

CI must end within 60 minutes on two cores. Nearly all of that time is spent in transients, and
signoff runs one transient a core, so the budget is counted in CPU time, as the steps of each
transient times the seconds a step. This document gives the seconds a step of a lock-type
transient on the whole prescaler, with the device fingers as drawn and split as an extraction
gives them, the factor that extracted wiring adds, and the budget table recomputed from them.

The figures below were measured on a machine with 8 cores (AMD EPYC, one thread a core). Each
run was pinned to core 0 (`taskset -c 0`) and ran alone among the runs of this document, while
other jobs ran on the machine at a load of 3 to 4. Under that load the same
run varied by up to 17% in CPU time, so each figure is the median of three runs, with the least
and greatest beside it.

## Seconds a step of the prescaler

The testbench `benches/budget_lock.sp` drives the prescaler top (`xdut clk clkb vcnt i ib q qb
vdd 0 prescaler`) as the lock bench drives the MS-DFF. VDD ramps from 0 V in 10 ns, Vcnt is at
vdd/2 and each of I, IB, Q and QB carries 20 fF. The input is a differential sine at 2 GHz about
vdd − 0.2 V on the level shift's pins, 400 mVpp for 16 input cycles of pull-in and 200 mVpp for
the 32 settling cycles and the 96-cycle window. It starts at 70 ns, because VB1, VB2 and the
supply current are within 1% of their final values 67 ns after time zero at tt. The step is held
to T_in/48 (10.42 ps) from time zero. The runs are at tt, one thread each, with the settings of
`thalcml.spice`.

The split netlist replaces each device of ng = N > 1 by N devices of ng = 1 and w/N
(`thalcml.budget.split_fingers`). Both netlists hold the same 11 resistors and 2 MIM capacitors.

| netlist | MOS devices | equations | steps | ms a step | least | greatest |
|---|---|---|---|---|---|---|
| as drawn | 51 | 253 | 13643 | 0.776 | 0.746 | 0.876 |
| fingers split | 165 | 595 | 13643 | 2.483 | 2.255 | 2.506 |
| fingers split, `.option klu` | 165 | 595 | 13643 | 2.380 | 2.294 | 2.426 |
| fingers split, with the RC factor | | | | 3.52 | | 3.75 |

The seconds a step are the CPU time of the ngspice process, its set-up included, over the
accepted time points. ngspice prints its analysis times as elapsed time, not CPU time. Two
copies of the split pair run below, started together on one core, each reported 25.5 s of
transient analysis for 12.9 s of CPU.
Every run locked, with an output period of 1000.000 ps.

With KLU the split netlist took between 0.92 and 1.08 times the time of the default solver, and
its output crossings in the window lay within about 1e-7 of the output period of those of the
default solver. KLU is not adopted, because it brings no gain on this circuit and the other kinds of
bench have not been compared.

The figures come from `taskset -c 0 build/venv/bin/python -m thalcml.budget lock`, run three
times at commit b059960.

## RC factor

The pair test cell pair_cc_n_w1_l013_nf4 is run as drawn, with its fingers split, and as
extracted by signoff with parasitics = "rc" (10 devices, 56 resistors and 54 capacitors). The
testbench `benches/budget_pair.sp` steers a 100 µA tail between two 2 kΩ loads with 20 fF each,
the gates driven 400 mVpp differential at 2 GHz, for 1440 cycles at T/48.

| netlist | MOS devices | equations | steps | ms a step | least | greatest |
|---|---|---|---|---|---|---|
| as drawn | 3 | 19 | 69128 | 0.053 | 0.052 | 0.054 |
| fingers split | 10 | 40 | 69128 | 0.156 | 0.154 | 0.163 |
| extracted, rc | 10 | 79 | 69128 | 0.221 | 0.209 | 0.231 |

The RC factor is taken against the split netlist, because the extraction splits the fingers too
and the split is already in the prescaler's figure. It is 1.42 a step (1.28, 1.42 and 1.50 in
the three runs) and 1.000 in steps. Note that the cell holds no wiring between blocks, so the
factor stands for the extracted prescaler only until that is measured in release 0.2.

The extraction was made by `signoff run signoff/primitives.toml --only pex -j 2`, and the
figures come from `taskset -c 0 build/venv/bin/python -m thalcml.budget pair`, run three times
at commit b059960. `make budget` makes the extraction and both kinds of run once.

## Steps a run

A lock-type run takes 13.6k steps at 2 GHz, not the 6.9k of 144 input cycles alone, because the
70 ns of settling before the first input cycle are stepped at T_in/48 too. The settling costs
48 · fin · 70 ns steps, from 1.7k at 0.5 GHz to 10.1k at 3 GHz and 16.8k at 5 GHz. The free-run
bench gives each point 60 cycles at 1.4 times the predicted period with a step of
1/(1.4 · 48) of it. That is 5.6k steps a point besides the settling, and 118k for a sweep of 13
points with the settling, where 37k were planned. The free-running frequencies are taken evenly in
log(f) over 0.44 to 1.13 GHz, the span of the tt sweep in `doc/freerun_results.toml`. Jitter
and startup have no bench yet and keep the 8.7k steps a run that the plan gave them.

The free-run bench of the whole prescaler (`benches/prescaler_freerun.sp`) differs from that
estimate. It steps each point at a 62nd of the period of the point before it from time zero,
kicks at 150 ns and runs 60 cycles, and a point whose own period is shorter is run once more.
In the run of `signoff run signoff/prescaler.toml` at b531ef2 the 13 points took 182 s of
elapsed time at tt (10 to 26 s a point), with the three corners side by side on a machine of 8
cores, so the bench costs about 3 CPU-minutes a corner on the schematic, or 9 for the three
corners where the table plans 4.6.

## Budget table

The table counts the runs of the plan at three corners, each lock-type run at its own input
frequency (the two handover points at 1.75 GHz). The schematic column uses 0.776 ms a step, the
prescaler as drawn today, and the extracted column 3.52 ms a step, the split netlist with the RC
factor. The rest of CI is taken as 5 minutes.

| runs | a corner | all | steps (k) | CPU-minutes, schematic | CPU-minutes, extracted |
|---|---|---|---|---|---|
| lock 26 + 2 handover, iq 1, swing 1, lockwide 7, sens 24 | 61 | 183 | 2413 | 31.2 | 141.6 |
| iq mismatch samples at tt | — | 30 | 409 | 5.3 | 24.0 |
| freerun, 13 points of 60 output cycles | 1 | 3 | 355 | 4.6 | 20.8 |
| M7 fault (freerun again) | 1 | 3 | 355 | 4.6 | 20.8 |
| jitter, startup | 2 | 6 | 52 | 0.7 | 3.1 |
| total | | 225 | 3585 | 46 | 210 |
| minutes on 2 cores, with 5 for the rest of CI | | | | 28 | 110 |

The schematic closes within 60 minutes. The extracted prescaler does not, by a factor of about
two, and at the greatest figures of the runs (3.75 ms a step) it needs 224 CPU-minutes, or 117
minutes on two cores.

The table is printed by `build/venv/bin/python -m thalcml.budget table 0.776 3.52` at commit
842a53d, with the two tables of the levers below.

## Runs from the operating point

The lock-type runs start from the DC operating point, as the iq bench does, so the 70 ns of
bias settling leave every lock-type run. One run of the iq bench's deck at tt (2 GHz, 144
input cycles at T_in/48, Vcnt from `design/interim_vcnt.toml`) accepted 6920 steps with no
step rejected, in 20756 iterations over 242 equations.

| run | steps | CPU of the process (s) | ms a step |
|---|---|---|---|
| median of three | 6920 | 7.65 | 1.106 |
| least | 6920 | 6.94 | 1.002 |
| greatest | 6920 | 8.17 | 1.181 |

These come from `taskset -c 0 build/venv/bin/python -m thalcml.budget iq`, run three times at
commit 9cae063 on an otherwise idle machine. A step costs more than in the lock testbench above
(0.776 ms), because the operating point and the set-up are spread over half the steps. The
same command gave 0.81 to 1.19 ms a step in six earlier runs of the same deck, so the spread
between runs on this machine is about 20% either way.

The lock bench runs the same deck at each grid point, 144 input cycles at a step of T_in/48, so
each of its runs also takes about 6920 steps at every input frequency. Run again at a0366d5
with the band's setting (`taskset -c 0 build/venv/bin/python -m thalcml.budget iq`, three
times, with other runs on the machine's other cores), the deck accepted 6920 steps with none
rejected in 20754 iterations over 239 equations, in 4.11 to 4.28 s CPU of the process (0.595 to
0.619 ms a step). The machine was faster than at 9cae063, which shows that the ms a step of the
table below holds for one machine only. The lock bench at tt, ss and ff makes 78 such runs (26
grid points and a second setting at the two handovers of each corner), about 5.5 CPU-minutes
on the schematic.

With the lock-type runs from the operating point and the free-run bench as it stands, the table
becomes the one below (`build/venv/bin/python -m thalcml.budget table 1.106 3.52` at 9cae063,
the schematic column at the iq run's median).

| runs | a corner | all | steps (k) | CPU-minutes, schematic | CPU-minutes, extracted |
|---|---|---|---|---|---|
| lock 26 + 2 handover, iq 1, swing 1, lockwide 7, sens 24 | 61 | 183 | 1265 | 23.3 | 74.2 |
| iq mismatch samples at tt | — | 30 | 207 | 3.8 | 12.2 |
| freerun, 13 points of 60 output cycles | 1 | 3 | 355 | 6.5 | 20.8 |
| M7 fault (freerun again) | 1 | 3 | 355 | 6.5 | 20.8 |
| jitter, startup | 2 | 6 | 52 | 1.0 | 3.1 |
| total | | 225 | 2235 | 41 | 131 |
| minutes on 2 cores, with 5 for the rest of CI | | | | 26 | 71 |

The extracted prescaler still does not close (71 minutes on two cores against 60). With the
stretch benches shortened as well, it needs 114 CPU-minutes, 62 minutes on two cores. The free-run
bench from the operating point, which kicks at once, is the next lever.

## Levers

The stretch benches are shortened first, because they gate nothing. With lockwide and sens on a
24-output-cycle window and sens in 3 bisection steps, the extracted total falls to 187
CPU-minutes (98 minutes on two cores), which does not close.

The next lever is the step during the settling of the bias. Those 70 ns hold 45% of all steps
and nothing is judged in them, so a coarse step there leaves the steps a cycle of every judged
window at T_in/48. With both levers the extracted total is 98 CPU-minutes, 54 minutes on two
cores, which closes with 6 minutes to spare.

| lever | CPU-minutes, extracted | minutes on 2 cores |
|---|---|---|
| none | 210 | 110 |
| stretch benches on 24 output cycles, sens in 3 steps | 187 | 98 |
| and the settling not stepped at T_in/48 | 98 | 54 |

ngspice holds one maximum step for the whole of a transient, so the coarse settling needs the
run in two parts, the bias settled at a coarse step and the lock run continued from that state.
That form must first give the output crossings of the single run within 0.1% for each kind of
bench. If it cannot, the steps a cycle in the window come down next (T_in/32 where the crossing
check against a T/256 run allows it). Rows, corners and grid points stay as they are.

## Kept crossing and die tests

`tests/test_crossing_lock.py` runs the lock bench by `signoff sim` at the 47 grid points of the
eight crossings of supply and temperature that the band settings once missed, two at a time,
each a lock-type run of 6920 steps as in the lock bench. At the 4.1 to 4.3 s of CPU a run
measured at a0366d5 that is about 3.3 CPU-minutes, and about 2 minutes of CI on two cores with
the set-up of each signoff sim. On the machine of 8 cores it took 212 s in pytest at 4c28010,
while the crossing runs of the prescaler loaded the other cores.

`tests/test_crossing_current.py` runs the free-run bench by `signoff sim` at three hot
crossings, two at a time, each the 13 points of the bench. It took 341 s in pytest at f27b0d2
on the machine of 8 cores while a CI run loaded the other cores, about 9 CPU-minutes.

`tests/test_die_calibration.py` calibrates four ss dice and one tt die with mismatch as a die
is calibrated, two at a time, each the 13 free-run points of the free-run bench at 1.2 V and
27 °C, a point that gives no crossings run once more for 300 ns, and runs three lock-type runs.
It took 810 s in pytest at be0519a on the machine of 8 cores while signoff, crossing and
handover runs loaded the other cores; with three dice it took 220 s at cc93922 with other runs
loading the machine. It is not timed on an idle machine yet.

## Two-core CI run

One whole `.ci/run` was timed on a clean clone at 7d5ccb3, limited to two cores, with an empty
HOME (`CI=true taskset -c 0,1 bash .ci/run`). It holds the transients of the free-run and
startup benches of the prescaler at tt, ss and ff (signoff), the free-run bench of the MS-DFF
at three corners, and the pytest suite with its short transients.

| run | cores | time |
|---|---|---|
| `taskset -c 0,1 bash .ci/run` at 7d5ccb3 | 2 | 616 s |
| `taskset -c 0,1 bash .ci/run` at 0d84974, with the iq bench | 2 | 764 s |
| `taskset -c 0,1 bash .ci/run` at f0ad39d, with the iq and lock benches | 2 | 1052 s |
| `taskset -c 0,1 bash .ci/run` at d5d3ac1, with the iq and lock benches from the operating point and the time-zero bound | 2 | 684 s |
| `taskset -c 0,1 bash .ci/run` at 67a2dc3, with the crossing lock, crossing current and die calibration tests | 2 | 1578 s |

The run at 67a2dc3 had the machine to itself; pytest took 824 s of it, and signoff 557 s on the
rows of the prescaler.
The run at d5d3ac1 shared the machine with free-run and iq runs on five of its other cores,
and a lock-type run took 4.1 to 4.3 s of CPU on this machine (`thalcml.budget iq` at a0366d5)
against 6.9 to 8.2 s at 9cae063, so the drop from 1052 s comes mostly from the machine. Of the first run's
time signoff spent 290 s on the rows of the prescaler, most of it in the free-run
bench. The iq bench was built after it, with 33 runs of 6920 steps (section Runs from the
operating point). The lock, swing, lockwide, sens and jitter benches
are not built yet, so the table above, not this run, is the plan for the full configuration.
