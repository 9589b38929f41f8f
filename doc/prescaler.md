# Prescaler on the schematic

The prescaler (`xschem/prescaler.sch`) is the MS-DFF of two SCL latches, the bias that sets
their tail currents from Vcnt, and the clock level shift that couples the CML clock onto the
clock pairs. It holds no ideal element. It is signed off with `signoff/prescaler.toml`, on its
schematic until the layout exists.

| port | direction | use |
|---|---|---|
| CLK, CLKB | in | differential clock about vdd − 0.2 V, AC-coupled inside; 200 mVpp differential at the pins, from a low-impedance source (an ideal voltage source in the benches); a source of 1 kΩ a pin fails to lock at 3 GHz at ss |
| VCNT | in | tuning voltage, 0 to vdd |
| I, IB | out | master outputs, 20 fF each in the benches |
| Q, QB | out | slave outputs, 20 fF each in the benches |
| VDD, VSS | supply | 1.2 V nominal |

Every lock, swing and I/Q figure below comes from an ideal voltage source on each clock pin. With
1 kΩ in series with each source of the lock bench's deck, 3 GHz at ss with setting 3 (0.600 V)
does not lock (an output period 27% off 2/fin), while 0.5 GHz locks at tt, ss and ff (runs on the
netlist of 4c28010, not kept as a record).

VB1, VB2, VGREF and VCK are named nets of the top. VB1 and VB2 are the tail gate nets, VGREF is
the gate net of the reference device MN1, and VCK is the clock bias of the level shift. The
startup bench probes the first three, and the layout will label all four.

## Bias

The current reference is a constant-gm (β-multiplier) reference. MN2 (43.2 µm × 0.6 µm, four
times MN1) sits on R1 (rppd, 0.5 µm × 57.5 µm) and R3 (rsil, 0.5 µm × 200 µm) in series, and MN1
(10.8 µm × 0.6 µm) on R2 (rhigh, 1 µm × 8 µm). The current is set by R1 + R3 − R2, about 20.1 kΩ
at tt (`doc/resistor_mismatch.toml`). A reference on rppd alone goes as 1/(µ·R²) and rises about
1.7 times from −40 °C to 125 °C, which leaves too little latch current cold and too much hot. R2
falls with temperature and R3 rises, so the difference rises with temperature and holds the
latch current within 127 to 171 µA at tt over the supply and temperature ranges. R3's low-value
skew also lifts the current at the corners with fast devices and low-value resistors, where the
top of the steering needs the most. MN2 runs under a cascode MNC, whose gate sits on two NMOS
diodes (MV1, MV2) fed one unit by MPV, and MS2 is wide enough that MS3 passes under 1% of the
reference's current once it runs, so the latch current moves by 5 to 6% over the supply range. A
start-up branch (MS1 to MS3) pulls the PMOS gate down while VGREF is low.

The reference runs at a unit of 1/120 of a latch. The tails are set by replicas MD1 and MD2,
each a twelfth of a tail device, under replicas MC1 and MC2 of the clock branch. The gates of
MC1 to MC3 are on VCK, so the replicas run at the tail node's own voltage, also at ss where the
tails are in triode.

An NMOS steering pair (MA on VCNT, MB on VREF) moves up to five units into VB1, against a
floor of one unit on VB1 and nine on VB2, so x = Ib1/Ib2 runs from 1/9 to 6/4 and Ib1 + Ib2
stays at ten units. MPF, MPD and each finger of MPT are 1 µm wide, because the floor of VB2 at
Vcnt = vdd is the difference of two currents and half-width devices moved it (`doc/sizing.md`,
Redesign for mismatch and current). The current of MA is mirrored into VB1 by MPA and MPB, and
MPC takes that of MB from VDD, so the supply current moves by MB's current over Vcnt, under 3%
of it. The pair tail MNT and its diode MND are cascoded from VREF, which holds both drains at
0.08 to 0.19 V, so that MNT keeps its ratio at ff, where its drain would otherwise follow the
pair's common source up to about 0.84 V at Vcnt = vdd.

VREF is the source of MZ (3 µm × 1.8 µm), a PMOS diode to VSS with its NWell on its source,
fed with two units of the reference by MPZ. It has no path to VDD, so a Vcnt setting steers
the latches to about the same x at every supply of its process. V_SG of MZ falls with
temperature faster than the reference's current raises it, so VREF is highest cold. The table
gives VREF at each corner and crossing of supply and temperature, at Vcnt = 0 V (`python -m
thalcml prescaler spread --record` at 761d43f).

| process | corner (V) | crossings of supply and temperature (V) | least to greatest (V) | spread (mV) |
|---|---|---|---|---|
| tt | 0.5193 | tt_hot_lv 0.4952, tt_hot_hv 0.4991, tt_cold_lv 0.5217, tt_cold_hv 0.5257 | 0.4952 to 0.5257 | 30.5 |
| ss | 0.5356 | ss_cold 0.5662, ss_hot_hv 0.5399, ss_cold_hv 0.5708 | 0.5356 to 0.5708 | 35.2 |
| ff | 0.4790 | ff_hot_lv 0.4532, ff_cold_lv 0.4733, ff_hot_hv 0.4569 | 0.4532 to 0.4790 | 25.8 |

The crossings of passives against transistors put VREF at 0.5491 V (ss_rbcs) and 0.4793 V
(ff_rwcs). The settings of a die calibrated at 1.2 V and 27 °C serve it over the supply and
temperature ranges because the band rule's guard holds the lock edges that each crossing
moves, taken at the worst Vcnt within 30 mV of each setting, so that it also holds for a die
whose mismatch moves its steering along Vcnt (Bands and lock, Dice with mismatch).

The bias and the clock level shift draw 43.6 µA at tt at most over Vcnt (`python -m thalcml
prescaler spread --record` at 761d43f).

## Clock level shift

Each clock input drives a 22 µm × 22 µm MIM capacitor (cap_cmim, bottom plate on the input)
onto its clock gate net, which a 0.5 µm × 14.5 µm rppd resistor (7.5 kΩ) ties to the clock
bias CB. CB is made by M1 (the clock pairs' length, at about the current density of a switched
clock pair) on M2 (the tails' length), with M3 closing a loop that holds CB at low impedance.
R3 and R4 are rhigh resistors from VDD. The clock bias levels at each corner are in
`doc/sizing.md` (Headroom with the clock level shift). The coupling time constant is
about 6 ns by hand (7.5 kΩ on about 0.8 pF).

The capacitor follows the clock pairs. With the 2 µm clock unit, 16 µm a side (512 µm² of MIM
for both) gave at least 0.919 of the input swing at the gates (b531ef2), and sides of 15, 14,
12 and 10 µm gave 0.893, 0.897, 0.859 and 0.800. With the 4 µm clock unit of the redesign, the
small-signal gate amplitude of the whole prescaler (`prescaler.clock_gains`, Vcnt at 0 and
vdd, 0.5 and 3 GHz, tt, ss and ff) is 0.848 at 16 µm, 0.914 at 22 µm and 0.927 at 24 µm, the
least each time at ff, Vcnt = 0 and 0.5 GHz (ced15bc). The 22 µm side is kept, at 968 µm² of
MIM for both. The gate-swing test of the suite (`tests/test_clock_shift.py`) holds at least
0.90 at tt, ss, ff and ss at −40 °C, and `tests/test_clock_gain.py` the same on the whole
prescaler.

The level shift has no layout yet. Its drawn parts come to 968 µm² of MIM, 14.5 µm² of rppd
body and 57.5 µm² of rhigh body, with three small MOS devices. With the MIM enclosures and the
resistor heads it is estimated at about 1150 µm², most of it the two capacitors.

## Free-run and supply current

The free-run bench (`benches/prescaler_freerun.sp` with `prescaler_freerun_post.py`) ramps
VDD from 0 V in 10 ns at each of 13 Vcnt points from 0 to vdd, with the clock inputs at rest,
kicks the outputs at 150 ns and runs 60 cycles. Each point runs with a step of at most a 48th
of its own period, taken from the point before it and checked on the run. The figures below
are the run of `signoff run signoff/prescaler.toml` at 26d049b.

| corner | points oscillating | fmin (GHz) | fmax (GHz) | span | supply current, most (µA) | over Vcnt | clock gate drift (mV) |
|---|---|---|---|---|---|---|---|
| tt | 13 | 0.464 | 1.681 | 3.62 | 333.9 | 1.92% | 1.4 |
| ss | 13 | 0.470 | 1.542 | 3.28 | 340.3 | 2.45% | 1.3 |
| ff | 13 | 0.508 | 1.780 | 3.50 | 327.9 | 2.24% | 1.1 |

The supply current is at least 14% under its limit of 400 µA at every corner, and the span is
at least 3 at every corner, with 9% to spare at ss.

The latch current, I·R_L and gm·R_L that the bias gives at every corner and crossing are in
`doc/sizing.md` (Bias on the whole prescaler at every corner). The sizing takes the current
of the reference at each corner from a characterisation of the reference as drawn, with its
cascode and start-up branch (`python -m thalcml.devchar`), so the latch current lies within
2.2% of the sizing's at tt, ss and ff and within 3.9% at the crossings. gm·R_L lies between
1.37 and 1.53 at the locked corners. The reference gives the most current of the locked
corners at ss, and at the crossings the latch current runs from 122.0 µA at ss, 1.08 V and
−40 °C to 189.2 µA at ff, 1.32 V and 125 °C (`python -m thalcml prescaler spread --record` at
761d43f).

### Supply current at the hot crossings

The top of the steering needs more latch current hot than cold. On the whole prescaler x_max
stops at 143.6 µA a latch and oscillates from 152.6 µA at tt_hot_lv, and from 160.2 µA at
tt_hot_hv, while at ff, 1.32 V and −40 °C it oscillates from 134.6 µA and at ff_hot_lv from
181.1 µA (runs of the free-run deck's top point on copies of the netlist with earlier variants
of this bias, the cascode and R2 without R3, and R1 scaled, not kept as a record). The bias
therefore gives each latch 163.4 µA at tt_hot_lv and 170.8 µA at tt_hot_hv, where the block
draws at most 374.6 and 394.1 µA free-running and dividing, and 140.9 µA at ff (`python -m
thalcml crossings prescaler` at be0519a, `python -m thalcml prescaler spread --record` at
761d43f).

At ff and 125 °C the block draws 415.9 µA at 1.08 V and 438.2 µA at 1.32 V free-running. With
these latch sizes the two latches alone need about 355 µA there, so the block with its bias
draws about 410 µA, and the row is out of reach (attempts 12 to 15 of `doc/redesign.toml`, also
in `doc/sizing.md`). `tests/test_crossing_current.py` keeps ff_hot_hv as a listed miss, and
ff_hot_lv stands on its crossing row of `signoff/pending`. The lever left is more gm a
microampere in the latch.

## Bands and lock

Each die is calibrated once at 1.2 V and 27 °C. The band rule turns that die's own free-run
frequencies at the 13 Vcnt points (a point at which it does not oscillate is left out) into its
three fixed settings and two handovers. `design/bands.toml` (generated by `python -m
thalcml.bands` at 0f9226e) holds this calibration for a die of each process without mismatch,
with its own resistor and capacitor skews. It does not give the settings of another die: a die
with mismatch takes its own, as the ss dice of seeds 1 to 40 take setting 1 anywhere from 0.429
to 0.502 V where the ss row gives 0.45 V (Dice with mismatch, below). The x of a real die
cannot be measured, so the rule takes it at each Vcnt from the DC steering sweep of the
schematic at the die's process, as the table's points hold it. The lock range around 2·f_free comes from the tt
lock characterisation (`design/lockchar.toml`, `python -m thalcml.lockchar` on the netlist of
05cf6a4), as ratios against x, found by bisection on the lock bench's run. At x up to 0.15 the
range reaches past both ends of the search (0.35 and 1.6 times 2·f_free), and from x = 1.15 up
it narrows to 0.56 to 1.29 times 2·f_free and then to 0.66 to 1.21. The table names the digests of
`design/sizes.toml` and of the prescaler netlist it was made from, and a test fails when they
differ from the built files.

A setting chosen at 1.2 V and 27 °C must still lock its band at every supply and temperature
of its process, so each predicted edge is scaled by a guard taken from `design/edgemove.toml`
(`python -m thalcml.edgemove` at 6b45893). That characterisation finds, by bisection on the lock
bench's run, the lock edges at ten Vcnt from 0 to 0.8 V at the calibration point, at the
process's corner and at its crossings, and the guard factor of an edge is how far it moves from
the calibration point. The rule takes the greatest movement over the process's corner and its
crossings of supply and temperature, linear in Vcnt between the points. Mismatch moves a die's
steering along Vcnt by some tens of millivolts from the schematic's (Dice with mismatch), so
each factor on 2·f_free, the lock ratio at x and the guard, is taken at the worst Vcnt within
30 mV of the setting: the greatest for the lower edge, the least for the upper. The rule keeps
5% beyond each handover on the edges so guarded. It never sees a lock run of the band table it
sets, only the characterisation, which is made once and committed.

| Vcnt (V) | 0.4 | 0.45 | 0.5 | 0.55 | 0.6 | 0.65 | 0.7 | 0.8 |
|---|---|---|---|---|---|---|---|---|
| tt: lower edge up, upper edge down | 1.00, 1.00 | 1.44, 1.00 | 1.80, 0.97 | 1.41, 0.99 | 1.21, 0.96 | 1.16, 0.95 | 1.35, 0.95 | 1.36, 0.95 |
| ss: lower edge up, upper edge down | 1.00, 1.00 | 1.00, 1.00 | 1.44, 1.00 | 1.67, 0.99 | 1.61, 0.96 | 1.27, 0.93 | 1.24, 0.93 | 1.25, 0.93 |
| ff: lower edge up, upper edge down | 1.63, 1.00 | 1.77, 0.96 | 1.31, 1.00 | 1.12, 0.97 | 1.24, 0.96 | 1.15, 0.94 | 1.19, 0.94 | 1.19, 0.95 |

At 0 V the factors are 1.00, because there the search reached its far ends at both the
calibration point and the conditions (at 0.35 V also for tt and ss, and ff's lower edge moves up
by 1.04). VREF is lowest at 125 °C, so there a setting steers to a higher x, and the lower edge
moves up most near VREF, where x is steepest, by up to 1.8 times. The upper edge comes down by
at most 7%.

| process | settings (V) | handovers (GHz) | guarded ranges (GHz) | least guarded margin |
|---|---|---|---|---|
| tt | 0.385, 0.502, 0.592 | 1.4, 2.3 | 0.41–1.65, 1.18–2.66, 1.96–3.45 | 14.7% |
| ss | 0.45, 0.562, 0.68 | 1.5, 2.4 | 0.45–1.63, 1.36–2.62, 2.19–3.27 | 8.6% |
| ff | 0.306, 0.436, 0.529 | 1.5, 2.3 | 0.41–1.79, 1.21–2.75, 1.84–3.58 | 18.9% |

The crossings of passives against transistors hold resistors and capacitors of the other skew
than their process's, so they are other dice, and they are not in the guard. They move the lower
edge of ss up by as much as 2.55 times (ss_rbcs), and are judged by their own lock runs with the
settings of their process in `doc/crossings.md`.

The lock bench (`benches/prescaler_lock.py` on `benches/prescaler_lock.sp`) runs each of the 26
grid points of the lock row at the corner's own supply and temperature with the band's setting,
and both settings at a handover, from the operating point with the time-zero check of the iq
bench. The figures below come from `signoff run signoff/prescaler.toml` at be0519a. Each of
the 78 runs gives a value, and every grid point locks at tt, ss and ff.

| corner | setting 1 | setting 2 | setting 3 | grid points locked | most supply current while dividing (µA) |
|---|---|---|---|---|---|
| tt | 0.385 V: 0.5 to 1.4 GHz, all 10 locked | 0.502 V: 1.4 to 2.3 GHz, all 10 locked | 0.592 V: 2.3 to 3 GHz, all 8 locked | 26 of 26 | 333.4 (2.3 GHz) |
| ss | 0.45 V: 0.5 to 1.5 GHz, all 11 locked | 0.562 V: 1.5 to 2.4 GHz, all 10 locked | 0.68 V: 2.4 to 3 GHz, all 7 locked | 26 of 26 | 340.6 (2.4 GHz) |
| ff | 0.306 V: 0.5 to 1.5 GHz, all 11 locked | 0.436 V: 1.5 to 2.3 GHz, all 9 locked | 0.529 V: 2.3 to 3 GHz, all 8 locked | 26 of 26 | 327.5 (2.3 GHz) |

A handover point is run by both settings and counts once in the grid points locked. The supply
current stays under the row's 400 µA at every point, with 14% to spare at ss. At each crossing
of supply and temperature every grid point locks with the settings of its process, both
settings at a handover (the lock bench's deck and judge through `thalcml.edgemove.locks` on
the tree of 13871d1, 280 runs at the ten crossings of supply and temperature, not kept as a
record);
`doc/crossings.md` keeps four points of each crossing.

### Dice with mismatch

A die with mismatch is calibrated from what a real die gives of itself (`thalcml.bands.die`):
its free-run frequencies at the 13 points of the free-run deck at 1.2 V and 27 °C, run with the
kit's mismatch sections and the sample's seed. A point at which the die does not oscillate is
left out. The deck runs a point that gives no rising crossings in its window once more, for
300 ns after the kick, so that a die that free-runs at 0.13 to 0.17 GHz near x_min is counted.
The rule reads x at each Vcnt from the points of the die without mismatch of the same process
in `design/bands.toml`, the reference. Below the die's lowest point that oscillates, where the
die holds its state as a static latch, f_free is the reference's, scaled to the die's own at
that point. The DC steering sweeps of 33 ss dice (seeds 1 to 9 and 17 to 40, at b6add4a, not
kept as a record) cross x = 0.3 within 24 mV and x = 0.6 within 45 mV of the Vcnt where the
reference does (standard deviations 9 and 17 mV), and the rule takes each factor at the worst
Vcnt within 30 mV of the setting (Bands and lock). It keeps every setting under 1.08 V, the
least supply, because Vcnt runs from 0 to vdd.

`python -m thalcml.dice PROCESS FIRST LAST` calibrates each die so and runs it at the process's
corner and at each of the process's crossings of supply and temperature: setting 1 at 0.5 GHz,
both settings at each handover and setting 3 at 3 GHz, on the lock bench's deck and judge.

Each ss die of seeds 1 to 40 and each tt and ff die of seeds 1 to 10 gets three settings and
two handovers, and each divides in every one of those runs: 960 runs at ss, ss_cold, ss_hot_hv
and ss_cold_hv, 300 at tt and its four crossings, 240 at ff, ff_hot_lv, ff_cold_lv and
ff_hot_hv, 1500 in all with none missed (`python -m thalcml.dice ss 1 40 --jobs 7` at b4a7936,
2497 s on the machine of 8 cores, and `tt 1 10` and `ff 1 10` with the same module and band
table, 1138 s and 747 s).

| process | dice | setting 1 (V) | setting 2 (V) | setting 3 (V) | handovers (GHz) | least guarded margin |
|---|---|---|---|---|---|---|
| ss | 1 to 40 | 0.429 to 0.502 | 0.539 to 0.587 | 0.630 to 0.944 | 1.3 to 1.6, 2.2 to 2.5 | 2.2% to 12.9% |
| tt | 1 to 10 | 0.357 to 0.425 | 0.478 to 0.541 | 0.567 to 0.651 | 1.3 to 1.5, 2.2 to 2.4 | 5.3% to 18.5% |
| ff | 1 to 10 | 0 to 0.346 | 0.415 to 0.472 | 0.470 to 0.573 | 1.3 to 1.6, 2.1 to 2.4 | 8.7% to 19.4% |

ss samples 9 and 38 stop from 0 to 0.3 V and free-run at 0.15 and 0.13 GHz at 0.4 V. ss sample
22 holds its state from 0 to 0.4 V and oscillates from 0.5 V, at 0.527 GHz; its setting 1,
0.467 V, lies between those points. tt sample 2 and ff sample 8 stop from 0.7 V up, so all their
settings lie under 0.6 V. Five ss dice get a least guarded margin under the 5% that the rule
keeps for a die without mismatch: samples 9 (2.2%), 38 (3.6%), 5 and 33 (4.3%) and 35 (4.7%).
Each locks in all its runs, but the handover margins of the dice are not measured
(`thalcml:find:dice_margin`).

### Margin at the handovers

Each handover must be locked by both adjacent settings with at least 5% of frequency to spare on
each side, at tt, ss and ff. `python -m thalcml.handover` runs each setting next to each
handover at the corner's own supply and temperature without mismatch, with the deck, the
time-zero check and the lock judge of the lock bench. From the handover, the setting below it is
run upward and the setting above it downward in steps of 0.05 GHz until it loses lock, for at
most 16 steps (0.8 GHz). The margin is the distance of the last locked frequency beyond the
handover, as a fraction of the handover frequency. The edge itself lies before the next point
run, so the true margin is up to one step (2% to 4%) above the figure given, and a margin marked
≥ was still locked at the 16th step. The figures below come from `python -m thalcml.handover` at
13871d1 (recorded in `doc/handover_margin.toml`).

| corner | handover (GHz) | lower setting (V) | its far edge (GHz) | margin | upper setting (V) | its far edge (GHz) | margin | 5% on both sides |
|---|---|---|---|---|---|---|---|---|
| tt | 1.4 | 1: 0.385 | 2.10 | +50.0% | 2: 0.502 | 0.60 | ≥ +57.1% | met |
| tt | 2.3 | 2: 0.502 | 2.85 | +23.9% | 3: 0.592 | 1.60 | +30.4% | met |
| ss | 1.5 | 1: 0.45 | 2.15 | +43.3% | 2: 0.562 | 1.15 | +23.3% | met |
| ss | 2.4 | 2: 0.562 | 2.90 | +20.8% | 3: 0.68 | 1.90 | +20.8% | met |
| ff | 1.5 | 1: 0.306 | 2.20 | +46.7% | 2: 0.436 | 0.70 | ≥ +53.3% | met |
| ff | 2.3 | 2: 0.436 | 2.70 | +17.4% | 3: 0.529 | 1.60 | +30.4% | met |

Runs at 0.01 GHz steps over the scan's last interval for setting 1 at tt, 2.10 to 2.15 GHz,
with the same deck and judge, lock at 2.10 and 2.11 GHz and not from 2.12 GHz up (runs on the
tree of be0519a, not kept as a record), so the last locked frequency lies inside the scan's
interval, 0.01 GHz above its locked end.

## I/Q error

The iq bench (`benches/prescaler_lock.sp`, run by `benches/prescaler_iq.py`) drives CLK and CLKB
at 2 GHz, 400 mVpp for 16 input cycles and then 200 mVpp for 32 cycles of settling and a window
of 96 input cycles, with a step of at most a 48th of the input period, at the band's setting of
`design/bands.toml`. The run starts from the operating point with the time-zero check below,
and the divider must hold lock in the window, or the run fails. The error pairs each crossing
of I with the next crossing of Q in the same direction over the last 16 output cycles, and the
worse of the rising and falling edges is reported. The supply current is the mean over the
window. The figures below come from `signoff run signoff/prescaler.toml` at be0519a, for the
corners and the 30 samples at tt.

| corner | Vcnt (V) | error (°) | supply current (µA) |
|---|---|---|---|
| tt | 0.502 | 0.000 | 330.4 |
| ss | 0.562 | 0.000 | 337.6 |
| ff | 0.436 | 0.000 | 323.3 |

Without mismatch the outputs lie in quadrature to better than 0.001° at every corner. Over the
30 mismatch samples at tt every sample gives a value, and the design does not meet the I/Q row
yet. The mean of each figure over the samples is given beside its spread. The kit draws each
resistor's mismatch with a mean of one standard deviation (`thalcml:find:resistor_mismatch_mean`),
which lowers R1 + R3 − R2 by about 0.9% on the mean through R2 and raises the mean latch current
by up to 1.7%.

| figure over 30 samples at tt | value | row |
|---|---|---|
| samples above 4° | 6 (samples 1, 4, 18, 22, 25, 27) | iq_error, at most 4° |
| error | worst 6.76° (sample 4), mean 2.82°, σ 1.68° | |
| supply current in the window | mean 339.9 µA, σ 6.8%, least 285.8 µA, most 389.5 µA (sample 9) | supply_current_mismatch, at most 400 µA |
| supply current at time zero | mean 337.8 µA (3.4% over `thalcml.startup`), least 284.3 µA, most 386.4 µA | |
| reference gate at time zero | mean 0.2603 V, σ 5.7 mV, least 0.2476 V, most 0.2711 V | |
| samples failing the time-zero check | none | |

Two fresh sets of 30 samples (`signoff sim signoff/prescaler.toml iq --schematic --corner tt
--samples 30` with `--seed 1001` and `--seed 2001` at be0519a, seeds 10010001 to 10010030 and
20010001 to 20010030) read the same way. Every sample of the three sets draws less than 400 µA,
so the row supply_current_mismatch is met on the schematic, but the most, 389.5 µA, lies only
2.7% under the limit, where the plan keeps 5% at the corners. The I/Q row misses on each set.

| set of 30 at tt | samples above 4° | worst error (°) | mean and σ of the error (°) | supply current, mean and most (µA) |
|---|---|---|---|---|
| fixed seeds | 6 | 6.76 | 2.82, 1.68 | 339.9, 389.5 |
| `--seed 1001` | 9 | 6.83 | 3.29, 1.92 | 333.4, 375.6 |
| `--seed 2001` | 9 | 7.09 | 2.92, 1.69 | 329.4, 369.8 |

## Time-zero check

A lock-type run starts from the ngspice operating point, which can sit in the β-multiplier's
zero-current state, because the operating point needs no start-up path to reach the running
one. The iq and lock benches therefore compare the supply current and VGREF at time zero with
the values of `thalcml.startup` at the corner (`thalcml.lockrun`). A run in which either lies
more than 50% off fails as not running. The bound was set between the two states below.

The running state was read from every run of the iq and lock benches above, from two fresh
sets of 30 samples at tt (`signoff sim signoff/prescaler.toml iq --schematic --corner tt
--samples 30 --seed 1001`, and `--seed 2001`, at 26d049b) and from the iq bench at the
crossings (`python -m thalcml crossings prescaler` at 26d049b).

| running state | runs | supply current at time zero (µA) | off (%) | VGREF at time zero (V) | off (%) |
|---|---|---|---|---|---|
| tt, 30 mismatch samples | iq | 284.2 to 386.3, mean 337.7 | 0.2 to 18.2, mean 5.7 | 0.2476 to 0.2711, mean 0.2603 | 0.0 to 4.6, mean 1.8 |
| tt, two fresh sets of 30 (`--seed 1001`, `--seed 2001`) | iq | 287.9 to 372.1, means 331.2 and 327.3 | 0.2 to 13.9, means 5.0 and 5.1 | 0.2485 to 0.2727, means 0.2589 and 0.2579 | 0.0 to 5.2, means 1.4 and 1.9 |
| tt, ss, ff | iq | 328.4, 335.1, 321.0 | 0.5, 0.4, 0.8 | 0.2577, 0.2230, 0.2599 | 0.6, 0.7, 0.3 |
| tt, ss, ff, 78 grid points | lock | 320.2 to 338.5 | at most 1.8 | 0.2230 to 0.2599 | at most 0.7 |
| the twelve crossings (doc/crossings.md) | iq | 276.5 to 424.6 | at most 2.2 | 0.1326 to 0.3626 | at most 1.0 |

With a working start-up leg the zero-current state is no DC solution, so it was forced on a copy
of the schematic with the start-up leg's fault patch (`tests/faults/bias_startup_open.patch`,
MS3 cut from pref), at Vcnt = 0.65 V (`pytest tests/test_time_zero.py -s` at 350b54c). A
`.nodeset` of VGREF at 0 V on that copy still converged to the running bias at tt, ss and ff
(332.9, 337.7 and 319.1 µA), because ngspice's gmin stepping finds the running state. The state
was therefore forced by an `.ic` of VGREF at 0 V, which holds the node during the operating
point and releases it at time zero. The reference (MP1) then carries 9 nA at tt against 2.38 µA
running. At ss, 125 °C, MN2 leaks 0.12 µA with its gate at 0 V, which the mirrors copy into the
tails, and once released VGREF stays under 25 mV and the supply current at 25.4 µA over 20 ns.
The rest of the dead state's current is drawn by the clock level shift and the start-up source.

| dead state | supply current at time zero (µA) | off (%) | VGREF at time zero (V) | off (%) |
|---|---|---|---|---|
| tt | 9.6 | 97.1 | 0 | 100 |
| ss | 25.7 | 92.4 | 0 | 100 |
| ff | 10.9 | 96.6 | 0 | 100 |

The running states lie at most 18.2% off (a sample of the fixed seeds at tt), and the dead state
at least 92.4% off, so the bound of 50% leaves 32 points to the running spread and 42 to the
dead state. The
startup rows keep their own 10% against `thalcml.startup`. The dead state at tt and ss is run by
`tests/test_time_zero.py` on its own patched copy, and must fail the check. In the running
state MS3 passes at most 17 nA (at ff, 0.7% of the reference current), and the patched copy at
ff draws 319.1 µA against the 327.6 µA of the design.

The share of each group of devices in the spread was found by rerunning the 30 samples with the
mismatch of one group only (`python -m thalcml.mismatch_share`, the other devices at
mm_ok = 0). Each group's run draws its own 30 samples, so its σ is uncertain by about 13%.

| group | σ of the I/Q error (°) | σ of the supply current (%) | design and run |
|---|---|---|---|
| all | 1.86 | 7.74 | as drawn before the redesign, d3601f2 |
| clock pairs M3 to M6 | 1.33 | 0.24 | d3601f2 |
| coupling pairs M7 to M10 | 1.28 | 0.01 | d3601f2 |
| tails M1, M2 | 0.28 | 0.65 | d3601f2 |
| loads RL1, RL2 | 0.44 | 0.00 | d3601f2 |
| bias | 0.00 | 10.16 | d3601f2 |
| level shift | 0.00 | 0.23 | d3601f2 |
| reference MN1, MN2, MP1, MP2, R1 | 0.00 | 5.41 | attempt 3, 7df06c5 |
| replicas MD1 to MD3, MC1 to MC3 | 0.00 | 3.82 | attempt 3, 7df06c5 |
| mirrors and steering | 0.00 | 0.71 | attempt 3, 7df06c5 |

The clock and coupling pairs carry the I/Q error between them, about half each. The clock unit
was doubled in the redesign, which took σ from 1.86° to 1.58°. To keep all 30 samples within
4° with 20% to spare, the latch's devices need about six times their area, the coupling pairs
included. The coupling pairs load Q and QB, whose capacitance sets the free-run frequency, so
that lever needs more latch current at a lower R_L and is not taken here. The supply-current
spread comes from the bias alone, shared between the reference and the replicas.

## Second redesign for the I/Q error

The second redesign set the worst of the 30 fixed samples at most 3.5° at tt and the worst of
two further sets of 30 (seeds 1001 to 1030 and 2001 to 2030, `python -m thalcml.draws`) at most
4°, with the free-running supply current at most 380 µA at tt, ss and ff, a span of at least
3.3, lock and 300 mVpp at 3 GHz at ss with 10 fF added on each output
(`python -m thalcml.allowance`), and the block within 4500 µm² at 1.6 times the device area
(`python -m thalcml.areaplan`). Attempts 9 to 11 of `doc/redesign.toml`, also in `doc/sizing.md`,
were not kept, so the sizes stay those of attempt 5. The figures of attempt 5 below were taken
with the divider reference of VREF. With the present bias the same latch and level-shift
sizes plan at 4909 µm² at 1.6 times the devices with the MIM over the circuit, over the 4500 µm²
of the redesign and under the limit of 5000 µm² (`python -m thalcml.areaplan` at 05cf6a4), and
their I/Q figures are those of the section above.

| figure | attempt 5 (kept) | 9 | 10 | 11 | target |
|---|---|---|---|---|---|
| worst of the 30 fixed samples (°) | 6.50 | 3.84 | 3.48 | 3.41 | at most 3.5 |
| worst of seeds 1001 to 1030, 2001 to 2030 (°) | 6.33, 5.79 | 5.56, 4.43 | 5.18, 4.27 | 5.17, 4.15 | at most 4 |
| σ of the error over the fixed samples (°) | 1.58 | 0.95 | 0.88 | 0.87 | |
| free-running supply current at ss (µA) | 337.4 | 337.0 | 356.9 | 367.7 | at most 380 |
| span at ss | 3.26 | 3.19 | 3.94 | 3.76 | at least 3.3 |
| swing at 3 GHz at ss, 10 fF added (mVpp) | 308.8 | 284.1 | not locked | not locked | at least 300 |
| supply current at ff_hot_lv (µA) | 479.7 | 481.3 | not run | 523.2 | at most 400 |
| block at 1.6 times the devices, MIM over the circuit (µm²) | 4464 | 4716 | 4757 | 4749 | at most 4500 |

The run of each figure is named with its attempt in `doc/redesign.toml`. On the sizes of attempt
5 the clock devices and the coupling and regeneration pairs carry the I/Q error about equally
(σ 1.10° and 1.07° with the mismatch of one group only, `python -m thalcml.mismatch_share` run at
b6708dd). Four times the clock devices' area, with W and L doubled and the clock replicas and
the level shift's replica at the same length, halves the clock devices' share (0.55°, at
f97ba0b), so the pairs then carry most of the error (0.97°). The pairs load Q and QB, whose
capacitance with R_L sets the free-run frequency. Twice their area in attempt 10 took fmax at ss
from 1.56 to 1.31 GHz, and 6% more latch current in attempt 11, up to the free-running limit of
380 µA, brought it back to 1.37 GHz only. At that frequency 3 GHz at ss locks with the bench's 20
fF but not with 10 fF more, and the current at the crossings with low-value resistors rises with
the latch current. Either pair alone at four times its area (runs outside the record) did not
help, because the coupling pair then read 4.36° worst and the regeneration pair stopped the
oscillation at high x.

Each attempt that brings the fixed samples within 3.5° leaves a further set above 4° (seed 1006
reads 5.2° to 5.6° on every attempt), and the pair area that the error needs costs output
capacitance that the current allowed cannot drive at 3 GHz at ss. The I/Q rows therefore stay
open with their best figures on `signoff/pending`, and the levers left are outside the latch's
sizes: a reference that does not draw as 1/R², which would free current at the crossings for the
latches, and a lower load capacitance than the bench's 20 fF where the prescaler drives its
next stage.

The startup bench and the crossings are given in `doc/crossings.md`, equation (4) on the whole
prescaler in `doc/eq4.md`, and the compute cost in `doc/budget.md`.
