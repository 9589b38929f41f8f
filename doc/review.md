# Review table

One row for each finding of the design review of the architecture (R1–R12), and one for each
case of the second review of the plan (S1, S2): what shows it now, or what it waits for.
"Open: not built yet" names the part it waits for; such items stand on `signoff/pending`.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | tuning span ≥ 3 unreachable with k = 3; steering unbounded | sizing test (oscillation at x_min, x_max at tt/ss/ff); freerun osc_points = 13 at every corner | open: not built yet; waits for `thalcml.sizing`, the latch and the freerun bench |
| R2 | freerun reads decaying ringing as a frequency, or a run without a kick is void | measure tests on a synthetic decaying and a sustained sine; M7 fault prints span < 3 | open: not built yet; waits for `thalcml.measure.freerun` |
| R3 | lock test passes near-lock beating | measure test on a synthetic slipping waveform; lock bench prints phase_pp_deg | open: not built yet; waits for `thalcml.measure.lock` (see also S2) |
| R4 | holes at band handovers fall between grid points | lock bench at the two handover points, both settings | open: not built yet; waits for the lock bench and `design/bands.toml` |
| R5 | I/Q judged at tt only; iq and swing never confirm lock | iq_error_corners at tt/ss/ff; bench test with an unlocked case | open: not built yet; waits for the iq and swing benches |
| R6 | I/Q measured on rising edges only, unwrapped | measure tests: +1.34/−0.63 in both orders, a 359° wrap, a missing edge | open: not built yet; waits for the iq measure |
| R7 | release 0.2 signed off on C-only extraction | `parasitics = "rc"` on the cells; the pex netlist holds resistors | part: `signoff/primitives.toml` sets rc and the pair cells' pex netlists (build/signoff/primitives/netlists/) hold Rw resistors, run `make signoff` of 2026-12-24; the prescaler cell's part waits for its layout |
| R8 | rppd rows fail at ss with a sheet-only prediction | pytest: prediction vs ngspice on one strip at tt/ss/ff within 0.1% | open: not built yet; waits for the rppd load strips |
| R9 | faults cannot be held open; unbuilt patches change nothing | faults check: each of the five fails its named check | open: not built yet; waits for the prescaler layout and the five faults |
| R10 | CI time overruns on extracted netlists | each issue's closing note: transients added, CI minutes, cores | open: no transient runs in CI yet; `.ci/run` prints its time and core count |
| R11 | clock pair in triode at the stated input level | operating-point table at ss (V_DS − V_DSAT of M1–M6); current constant across Vcnt within 5% | open: not built yet; waits for the sizing report and the level shift |
| R12 | 400 µA at ff unreachable with a resistor-defined reference | supply_current rows at ff with margin; sizing report | open: not built yet; waits for the constant-gm bias |
| S1 | no bench powers the block up, so a bias reference that never starts passes every row | freerun transients that start with VDD at 0 V and ramp it, fast and slow, before the kick | open: not built yet; rule below; `thalcml:bench:power_up` |
| S2 | the 96-input-cycle lock window fits between slips 147 input cycles apart | a lock-measure case that must fail: the 1.6235 GHz run with its window placed between slips | open: not built yet; rule below; `thalcml:measure:lock_drift` |

## The second review's cases, in brief

**S1 (power-up).** A β-multiplier reference has two stable states, its design current and
almost none. Every bench of the plan starts from ngspice's operating point with VDD already at
its final value, and the solver may settle on the running state without any start-up path, so
a start-up device that is too weak or wrongly connected would pass current, span, lock, I/Q
and swing at every corner; on silicon the supply rises from 0 V with every node discharged and
the reference may stay off. The case holds for the plan as written (read; nothing simulated
yet: the bias is not built). Rule for the freerun bench when it is built: each transient starts
from the operating point with the VDD source at 0 V, so every node starts discharged, ramps VDD to the
corner's supply, once fast and once slow, and only then applies the kick and measures, so that
`tuning_span` fails when the bias does not start.

**S2 (slips between windows).** By Adler's equation near the edge of lock, a divider that slips
every 147 input cycles spends most of that time near the bottleneck phase. With the lock range of
about ±29% that three settings need, the phase moves by about ±4.4° over a 96-input-cycle window
centred between slips (saddle-node passage time; a hand calculation, not a simulation), under
the ±10° limit, and the last 16 periods sum to within about 0.03% of 32/fin, under 0.1%. The
case holds for the plan as written. Rule for `thalcml.measure.lock` when it is built: besides
the three stated tests, a window whose output phase against the input drifts steadily (the slope
of a straight-line fit over the window) by more than the measured numerical error of a locked
run fails; the 1.6235 GHz run, with its window placed between slips, is kept as a test case
that must fail.
