# Prescaler on the schematic

The prescaler (`xschem/prescaler.sch`) is the MS-DFF of two SCL latches, the bias that sets
their tail currents from Vcnt, and the clock level shift that couples the CML clock onto the
clock pairs. It holds no ideal element. It is signed off with `signoff/prescaler.toml`, on its
schematic until the layout exists.

| port | direction | use |
|---|---|---|
| CLK, CLKB | in | differential clock about vdd − 0.2 V, AC-coupled inside |
| VCNT | in | tuning voltage, 0 to vdd |
| I, IB | out | master outputs, 20 fF each in the benches |
| Q, QB | out | slave outputs, 20 fF each in the benches |
| VDD, VSS | supply | 1.2 V nominal |

VB1, VB2, VGREF and VCK are named nets of the top. VB1 and VB2 are the tail gate nets, VGREF is
the gate net of the reference device MN1, and VCK is the clock bias of the level shift. The
startup bench probes the first three, and the layout will label all four.

## Bias

The current reference is a constant-gm (β-multiplier) reference on an rppd resistor R1. It
holds gm·R_L of the latch pair devices, because R1 and the latch loads are both rppd, and the
sizing closure kept it against a replica and a PTAT reference (`doc/sizing.md`, Closure). A
start-up branch (MS1 to MS3) pulls the PMOS gate down while VGREF is low.

The tails are set by replicas MD1 and MD2, each a twelfth of a tail device, under replicas
MC1 and MC2 of the clock branch. The gates of MC1 to MC3 are on VCK, so the replicas run at
the tail node's own voltage, also at ss where the tails are in triode.

An NMOS steering pair (MA on VCNT, MB on VREF from the MR1, MR2 divider) moves up to 2.5
units into VB1, against a floor of half a unit on VB1 and 4.5 on VB2, so x = Ib1/Ib2 runs from
1/9 to 6/4 and Ib1 + Ib2 stays at five units. The current of MA is mirrored into VB1 by MPA
and MPB, and MPC takes that of MB from VDD, so the supply current moves by MB's current over
Vcnt, under 2% of it. The pair tail MNT and its diode MND are cascoded from VREF, which holds
both drains near 0.15 V, so that MNT keeps its ratio at ff, where its drain would otherwise
reach 0.87 V at Vcnt = vdd.

## Clock level shift

Each clock input drives a 16 µm × 16 µm MIM capacitor (cap_cmim, bottom plate on the input)
onto its clock gate net, which a 0.5 µm × 14.5 µm rppd resistor (7.5 kΩ) ties to the clock
bias CB. CB is made by M1 (the clock pairs' length, at about the current density of a switched
clock pair) on M2 (the tails' length), with M3 closing a loop that holds CB at low impedance.
R3 and R4 are rhigh resistors from VDD. CB reads 0.681 V at tt, 0.698 V at ss, 0.665 V at ff
and 0.720 V at ss and −40 °C (`doc/sizing.md`, Headroom with the clock level shift). The
coupling time constant is about 3 ns, and the clock gates move by 1.6 mV at most between the
kick and the window of the free-run bench.

The capacitor was sized down until the gate swing fell below 90% of the input swing at some
corner, steering end or frequency (0.5 and 3 GHz, x_min and x_max, tt, ss, ff and ss at
−40 °C, 200 mVpp in). The least ratio of each size follows. Each comes from the gate-swing
function of `tests/test_clock_shift.py` on a copy of the netlist with the capacitor changed,
at b531ef2.

| side (µm) | MIM area, both (µm²) | least gate over input swing | where |
|---|---|---|---|
| 16 | 512 | 0.919 | tt, 0.5 GHz, x_min |
| 15 | 450 | 0.893 | ff, 0.5 GHz, x_min |
| 14 | 392 | 0.897 | tt, 0.5 GHz, x_min |
| 12 | 288 | 0.859 | tt, 0.5 GHz, x_min |
| 10 | 200 | 0.800 | tt, 0.5 GHz, x_min |

The 16 µm side is kept. The 15 µm run at ff is the gate-swing test of the suite, and the 14,
12 and 10 µm runs covered tt, ss and ss at −40 °C only. The feasibility study used 0.6 pF a
side (about 800 µm² of MIM).

The level shift has no layout yet. Its drawn parts come to 512 µm² of MIM, 14.5 µm² of rppd
body and 57.5 µm² of rhigh body, with three small MOS devices. With the MIM enclosures and the
resistor heads it is estimated at about 700 µm², most of it the two capacitors.

## Free-run and supply current

The free-run bench (`benches/prescaler_freerun.sp` with `prescaler_freerun_post.py`) ramps
VDD from 0 V in 10 ns at each of 13 Vcnt points from 0 to vdd, with the clock inputs at rest,
kicks the outputs at 150 ns and runs 60 cycles. Each point runs with a step of at most a 48th
of its own period, taken from the point before it and checked on the run. The figures below
are the run of `signoff run signoff/prescaler.toml` at dc15109.

| corner | points oscillating | fmin (GHz) | fmax (GHz) | span | supply current, most (µA) | over Vcnt | clock gate drift (mV) |
|---|---|---|---|---|---|---|---|
| tt | 13 | 0.401 | 1.640 | 4.09 | 361.1 | 0.34% | 1.1 |
| ss | 13 | 0.411 | 1.471 | 3.58 | 353.9 | 2.52% | 1.2 |
| ff | 13 | 0.409 | 1.774 | 4.33 | 392.1 | 1.08% | 1.6 |

The supply current is within its limit of 400 µA at every corner, with 2% to spare at ff, and
the span is at least 3 at every corner.

The latch current, I·R_L and gm·R_L that the bias gives at every corner and crossing are in
`doc/sizing.md` (Bias on the whole prescaler at every corner). At tt, ss and ff the latch
current lies 0.4% to 4.0% over the sizing's, and gm·R_L between 1.45 and 1.49. At the
crossings the reference moves further than the sizing's model of it, from 0.80 of the
sizing's current at ss and −40 °C to 1.13 at ff, 1.08 V and 125 °C.

## I/Q error

The iq bench (`benches/prescaler_iq.sp`, run by `benches/prescaler_iq.py`) drives CLK and CLKB
at 2 GHz, 400 mVpp for 16 input cycles and then 200 mVpp for 32 cycles of settling and a window
of 96 input cycles, with a step of at most a 48th of the input period. Vcnt is the corner's
value in `design/interim_vcnt.toml`, where the corner's free-run sweep gives 1 GHz. The run
starts from the operating point. At time zero the supply current and the reference's gate must
lie within 10% of the values of `thalcml.startup`, and the divider must hold lock in the window,
or the run fails. The error pairs each crossing of I with the next crossing of Q in the same
direction over the last 16 output cycles, and the worse of the rising and falling edges is
reported. The supply current is the mean over the window. The figures below come from
`signoff sim signoff/prescaler.toml iq --schematic` at fd25a94.

| corner | Vcnt (V) | error (°) | supply current (µA) | supply current at time zero, off `thalcml.startup` |
|---|---|---|---|---|
| tt | 0.660 | 0.000 | 361.1 | 3.3% |
| ss | 0.638 | 0.000 | 353.0 | 3.1% |
| ff | 0.718 | 0.000 | 389.5 | 2.5% |

Without mismatch the outputs lie in quadrature to better than 0.001° at every corner. Over the
30 mismatch samples at tt the design does not meet the rows yet.

| figure over 30 samples at tt | value | row |
|---|---|---|
| samples above 4° | 6 (samples 1, 4, 18, 22, 25, 27) | iq_error, at most 4° |
| worst error | 7.77° (sample 4) | |
| mean and σ of the error | 3.17°, 1.86° | |
| supply current in the window | mean 361.6 µA, σ 7.7%, least 286.4 µA, most 399.9 µA | supply_current_mismatch, at most 400 µA |
| samples failing the time-zero check | 8, with the supply current 10.7% to 17.9% off at time zero | |

The supply current spreads with the mismatch of the reference, and the samples that fail the
time-zero check still divide. The rows give no value for them, so both rows fail on those
samples too. The I/Q error spreads with the mismatch of the clock devices. Note that the phase
of the fundamentals of I and Q reads 84.8° to 93.6° over the samples, which differs from the
edge phases wherever the mismatch also changes the shape of one pair's edges. The edge phases
are what the row judges. At tt without mismatch, both readings agree within 0.001°, and within
0.01° when Q is moved by ±5° of the output period (`tests/test_iq_bench.py`).

The startup bench and the crossings are given in `doc/crossings.md`, equation (4) on the whole
prescaler in `doc/eq4.md`, and the compute cost in `doc/budget.md`.
