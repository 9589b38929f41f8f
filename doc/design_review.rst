Review table
============

The review table holds each finding against the design of the prescaler and its primitives,
one row a finding. A row gives the case that fails, what that case would break, the fix taken
or the reason for none, and the test or run that covers it. Where that test or run needs a part
that is not built yet, the row names the part and its row on ``signoff/pending``, which stays
open until the part is built and passes.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 18 22 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A tuning span of 3 cannot be reached with k = 3, and the top of the Vcnt sweep does not
       oscillate with an unbounded steering pair.
     - At tt with k = 3 and 120 µA a latch, the latch runs at 0.64 GHz near x = 0 and at
       1.63 GHz at x = 2, and stops oscillating from x = 3 up, a span of about 2.5. A plain
       steering pair drives x towards infinity at Vcnt = vdd.
     - The binding row tuning_span (at least 3) fails. A point of the sweep that does not
       oscillate sets the span to 0.
     - k is chosen from the span needed at the worst corner (5 to 6 or more). The steering is
       bounded so that x stays within [x_min, x_max], and both ends oscillate at tt, ss and ff.
     - Part built. ``thalcml.sizing`` gives k = 4 and x from 0.10 to 1.75, and
       ``tests/test_freerun.py`` runs x_min and x_max at tt, ss and ff on the schematic with
       bench-held tails. All 13 points oscillate at tt (span 3.76) and ff (4.09). At ss the two
       highest points do not (x = 1.38 and 1.75), so the span there is 0. That case is a listed
       miss until the sizing closure. Pending:
       ``thalcml:miss:test_x_min_and_x_max_oscillate[ss]``, ``prescaler:spec:tuning_span``.
   * - R2
     - The free-run measure can read decaying ringing as a frequency, and a run without a kick
       has nothing to measure.
     - At x = 1000 with a kick, the swing decays from 173 mV to 5 pV while the crossings still
       come every 0.518 ns, which reads as 1.93 GHz and a false span of 3.0. Without a kick the
       output stays at 1.5e-14 V and the measure fails, which voids the run at each corner.
     - A measurement that passes a failing design: tuning_span passes a latch that does not
       sustain oscillation. A void run cannot show the M7 fault as a span below 3.
     - A differential current kick starts each point. A point counts only if its last 10 cycles
       swing at least 100 mVpp, within 5% of the 10 cycles before, with periods that agree
       within 1%. The swing of 10 cycles is the least peak-to-peak of one of them, the level
       comes from the judged cycles, and the last rising crossing must lie within the longest
       judged period of the end of the run. The span is 0 when any point fails.
     - Part built. ``thalcml.measure.freerun`` has tests on a sustained sine, a decaying sine,
       the review's x = 1000 case (173 mV down to 5 pV, crossings 0.518 ns apart), a swing just
       under 100 mVpp, periods 1.1% apart, an oscillation that stops before the end of the run
       and a swing that collapses in its last 3 cycles, none of which counts. The M7 fault
       waits for the layout. Pending: ``prescaler:spec:tuning_span``,
       ``thalcml:fault:m7_quarter_width``.
   * - R3
     - The stated 16-period lock test passes a divider that beats near the edge of lock.
     - At fin = 1.6235 GHz the last 16 periods are each within 1% and their sum is off by 5.6e-5,
       yet an 800-cycle run slips about once every 147 input cycles.
     - A measurement that passes a failing design: lock_range reads locked where the divider
       slips.
     - The window is 48 output cycles after 48 input cycles of settling. The output phase against
       the input must stay within ±10° of its window mean, in addition to the stated 16-period
       test. S2 adds a drift test.
     - Part built. ``thalcml.measure.lock`` fails a synthetic waveform with one slip inside the
       window, and the review's 147-cycle slip both across a slip and between two slips
       (``tests/test_measure_lock.py``). The lock bench of the whole prescaler, which prints
       phase_pp_deg, is not built yet. Pending: ``prescaler:spec:lock_range``.
   * - R4
     - A hole at the handover between two bands can fall between the grid points of the lock
       test.
     - A gap narrower than 100 MHz between the upper edge of setting 1 and the lower edge of
       setting 2 passes at each grid point.
     - lock_range passes a design that does not lock over the whole of 0.5 to 3 GHz.
     - The two handover frequencies are grid points in ``design/bands.toml``, and both adjacent
       settings must lock there. Each lock range is one interval.
     - Fixed on the schematic. ``design/bands.toml`` holds the handovers of each process, and
       the lock bench prints locked = 0 at a handover unless both settings lock
       (``tests/test_lock_bench.py``, both orders). With the guard of each corner in the band
       rule every grid point locks at tt, ss and ff (``signoff sim signoff/prescaler.toml lock
       --schematic`` at 90d5244), and every handover keeps at least 13% on both sides
       (``python -m thalcml.handover`` at 90d5244). Pending: ``prescaler:spec:lock_range``
       (extracted).
   * - R5
     - The I/Q error was judged at tt only, and the iq and swing benches did not confirm lock.
     - signoff runs a row that has mismatch samples at the typical corner only. A free-running
       MS-DFF is in quadrature by itself, so an unlocked divider shows a small I/Q error and a
       full swing.
     - iq_error passes a design whose quadrature fails at ss or ff, and iq_error and swing pass a
       divider that is not locked.
     - The row iq_error_corners (no samples, judged at each corner) was added to the locked
       specification. The iq and swing benches apply the lock test first and print a failing
       value when the divider is not locked.
     - The specification holds iq_error_corners at tt, ss and ff. The benches are not built yet.
       They wait for the iq and swing benches, with a bench test on an unlocked case. Pending:
       ``prescaler:spec:iq_error_corners``, ``prescaler:spec:swing``.
   * - R6
     - The I/Q error was taken from rising edges only, and the phase was not wrapped.
     - With the master's M7 at 2.3 µm against 2 µm, the rising edges give −0.63° and the falling
       edges +1.34°. Pairing the Nth crossing of I with the Nth crossing of Q printed 359.4°.
     - A measurement that passes a failing design: the rising edges alone show less than half of
       the error. The unwrapped pairing fails a divider that is in quadrature.
     - Each I edge is paired with the next Q edge of the same direction, the phase is wrapped to
       (−180°, 180°], and the worse of the rising and the falling error is taken.
     - Not built yet. Waits for the iq measure, with tests on +1.34° and −0.63° in both orders, a
       phase that wraps at 359°, and a missing edge. Pending: ``prescaler:spec:iq_error``,
       ``prescaler:spec:iq_error_corners``.
   * - R7
     - Release 0.2 would have been signed off on an extraction with capacitance only.
     - signoff extracts capacitance only ("c") unless a configuration asks for more, and the
       brief asks for RC extraction.
     - Each binding row of the prescaler, such as swing and lock_range, would be judged without
       wire resistance, which can pass a design that fails with it.
     - ``parasitics = "rc"`` is set in each configuration, and the benches probe the extracted
       net pieces (``NET__*``) without uic.
     - The primitives part is done. ``signoff/primitives.toml`` sets ``parasitics = "rc"``, the
       extracted pair netlists hold wire resistors, and the pair capacitance bench
       (``benches/pairs.sp``) simulates them at tt, ss and ff. The prescaler part is not built
       yet and waits for its layout. Pending: ``thalcml:layout:prescaler``.
   * - R8
     - An rppd strip predicted from the sheet resistance alone misses rppd_r_err at ss.
     - A strip of w 0.5 µm and l 7 µm is 4117 Ω in the model at wcs and 125 °C, against 4004 Ω
       from rsh·l/w (−2.7%).
     - The binding row rppd_r_err (at most 2%) fails at ss on a strip that is drawn correctly.
     - The prediction uses the model's full expression: w + 0.012 µm, two heads of 35 Ω·µm / w,
       a body temperature coefficient of 170 ppm/K and 0.4 ppm/K², and a head coefficient of
       −950 ppm/K.
     - ``tests/test_load_prediction.py`` compares the prediction of ``thalcml.primitives.load``
       with ngspice on the kit's model for w 1 × l 8 µm and w 0.5 × l 7 µm at tt, ss and ff
       (within 0.0001%, limit 0.1%) and shows the sheet-only figure 2.75% low at ss. The rppd
       bench then met rppd_r_err at each corner on the extracted strips (worst 0.33%, run of
       commit 951fa63).
   * - R9
     - The planted faults could not be held open under the locked pending list, and a patch to
       a part that is not rebuilt changes nothing.
     - A fault whose target still fails needs a row ``prescaler:faults:NAME``, which the first
       locked list did not hold. A patch to ``layout/*.tcl`` leaves the GDS in ``build/`` as it
       was.
     - The release 0.2 faults could not be carried as open items, and a fault check would pass
       on a copy that was never rebuilt, so it would test nothing.
     - Five fault rows were added to the locked list. Each ``[[fault]]`` carries
       ``build = "make ..."``. A fault is added once its target passes clean.
     - The primitives part is done: ``signoff/primitives.toml`` plants a widened DA drain
       (a patch, rebuilt by ``make layout netlists``), which pair_cap_mismatch must catch, and a
       deleted ring side (a script on the built GDS), which the guard-ring check must catch.
       The prescaler part waits for its layout and the five faults, each of which must fail
       its named check in the faults log. Pending: ``thalcml:layout:prescaler``,
       ``thalcml:fault:m7_quarter_width``, ``thalcml:fault:q_qb_short``,
       ``thalcml:fault:tail_open``, ``thalcml:fault:pair_spacing``,
       ``thalcml:fault:ring_segment`` and the ``prescaler:faults`` rows of the same names.
   * - R10
     - CI time overruns once the netlists are extracted.
     - A 10k-step lock transient of 37 devices took 8.8 s on the schematic, 21.7 s with the
       fingers split and 61.8 s with RC (34.5 s with klu). About 300 transients take 88 to
       157 minutes on 2 cores.
     - The CI budget: CI must end within 60 minutes on 2 cores.
     - The number of runs of each bench is fixed, the maximum step is T_in/64 after an accuracy
       check, sens uses 5 bisection steps, klu is adopted once it agrees within 0.1%, and each
       bench states its minutes. The budget figures were replaced by T2, U2 and V4.
     - ``.ci/run`` prints its time and core count on each run. No transient runs in CI yet, so
       the transient part waits for the first bench (freerun). Pending:
       ``prescaler:spec:tuning_span``.
   * - R11
     - The clock pair is in triode at the stated input level.
     - At tt V_DS of M3 and M4 is 0.090 V against a V_DSAT of 0.201 V. At ss the tail has
       0.238 V against 0.262 V, and the supply current moves from 185 to 231 µA across Vcnt.
     - The tail current follows Vcnt at ss, so the sizing from equation (4) no longer holds
       there, and supply_current and swing at ss rest on a current that was not sized.
     - An on-chip level shift (MIM coupling onto a device-made clock bias near 0.55 to 0.6 V, or
       source followers, which P2 rules out). V_DS − V_DSAT of M1 to M6 is printed at ss.
     - Part built. The closure prints the least V_DS − V_DSAT over M1 to M6 of both latches in
       one clock phase at every corner (``doc/sizing.md``, Closure): −135 mV at ss and −187 mV
       at ff_hot_lv with the clock bias at 0.73 V, so clock-pair and tail devices sit in triode
       there while the latch still locks and swings. The clock level shift now makes the clock
       bias from devices (0.698 V at ss, 0.720 V at ss and −40 °C), and the tail replicas sit
       under cascodes on it, so the supply current moves 2.5% over Vcnt at ss
       (``doc/prescaler.md``, run of ``signoff run signoff/prescaler.toml`` at b531ef2). At ss
       M2 still has −126 mV at rest (``doc/sizing.md``, headroom at b531ef2). Pending:
       ``thalcml:find:clock_pair_triode``, ``prescaler:spec:supply_current``.
   * - R12
     - 400 µA at ff cannot be met with a reference set by a resistor.
     - The totals are 296 to 349 µA at tt, 440 to 499 µA at ff and 185 to 231 µA at ss (ff/tt
       about 1.45).
     - The binding row supply_current (at most 400 µA) fails at ff.
     - A constant-gm (β-multiplier) reference with a start-up device. U1 later moved the sizing
       corners for this reference.
     - Part built. The bias holds the free-running supply current at 361.1, 353.9 and
       392.1 µA at tt, ss and ff on the whole schematic (``doc/prescaler.md``, run at b531ef2),
       2% under the limit at ff. Two crossings with low-value resistors reach 527.0 and
       437.3 µA. Pending: ``thalcml:find:supply_margin_ff``,
       ``thalcml:crossing:prescaler:ff_hot_lv``, ``thalcml:crossing:prescaler:ss_rbcs``,
       ``prescaler:spec:supply_current``, ``prescaler:spec:supply_current_locked``.
   * - S1
     - No bench powers the block up, so a bias reference that does not start passes each row.
     - A β-multiplier whose start-up device does not conduct. Each bench starts from the
       operating point with VDD at its final value, the solver finds the running state, and each
       row passes at each corner.
     - A measurement that passes a failing design: supply_current, tuning_span, lock_range,
       iq_error and swing all pass a block whose bias can stay off when the supply rises on
       silicon.
     - Each freerun transient starts with the VDD source at 0 V and ramps it to the corner's
       supply in 10 ns before the kick. A ``startup`` bench ramps VDD over 1 µs with a coarse
       step and checks the reference and the tails.
     - Built. The free-run bench of the whole prescaler ramps VDD from 0 V at each point and
       prints the clock gate level at the kick and in the window. The startup bench ramps VDD
       over 1 µs and holds the supply current, VB1, VB2 and VGREF to the values of
       ``thalcml.startup``. Without its start-up device the reference still starts from leakage
       at tt, ss and ff, so the patch ``bias_startup_open`` is caught at ss and −40 °C by
       ``tests/test_startup.py``, which signoff runs as the fault's command.
   * - S2
     - The lock window can fit between two slips.
     - At 1.6235 GHz the divider slips every 147 input cycles. A 96-input-cycle window centred
       between slips moves about ±4.4° (limit ±10°), and its 16 periods sum to within about 0.03%
       of 32/fin (limit 0.1%), so the window reads locked.
     - A measurement that passes a failing design: lock_range reads locked where the divider
       slips.
     - A window also fails when its phase drifts by more than 0.01° an output cycle, read
       between the mean phases of the first and last thirds of the window, so that a DC ramp or
       a 16-cycle ripple does not read as drift.
     - Part built. ``thalcml.measure.lock`` fails the synthetic 147-cycle slip with its window
       between slips, and a drift just past the limit. A slip every 700 input cycles reads
       0.0053° a cycle and passes (row Q5, listed miss). The case on the whole prescaler is
       the lock bench's deck at ss, Vcnt 0.679 V and 1.51152 GHz, just above the lower lock
       edge of setting 2, kept as the zero crossings of its outputs
       (``tests/cases/slipping_ss.toml``, ``python -m thalcml.slipping`` at e88aa03). The
       divider slips six times between 48 and 400 input cycles, and the windows that start 202
       to 211 input cycles into the run, between the slips at 200 and 319, read −0.0069 to
       −0.0087° a cycle and pass (listed miss). Pending: ``thalcml:measure:lock_drift``,
       ``thalcml:miss:test_slipping_every_700_input_cycles_between_slips``,
       ``thalcml:miss:test_window_between_slips_of_the_whole_prescaler``.
   * - T1
     - The README's test command failed on a fresh machine.
     - On a fresh clone with Python 3.11 and nothing installed, ``make test`` stopped at "No
       module named pytest". Only ``.ci/run`` made the venv.
     - A fresh machine's set-up: the README's two commands did not work as written.
     - The Makefile makes ``build/venv`` itself the first time a target needs Python.
     - ``.ci/run`` calls ``make test`` with nothing installed before it, so each CI run repeats
       the fresh-machine case.
   * - T2
     - The budget was planned against 120 minutes of CI, where the specification allows 60.
     - 273 extracted transients at 35 s are 160 CPU-minutes, or 80 minutes on 2 cores.
     - The CI budget: CI runs past its 60 minutes.
     - About 100 CPU-minutes for transients, about 20 s a transient (T_in/64, about 9k steps,
       klu once it agrees). The long forms run outside CI.
     - The README's CI paragraph states the budget (about 100 CPU-minutes of transients, CI
       within 60 minutes on 2 cores), and ``.ci/run`` prints its time and core count. No
       transient runs in CI yet, so the transient part waits for the first bench (freerun).
       Pending: ``prescaler:spec:tuning_span``.
   * - T3
     - The kit's deck does not measure LU.b and the wide-metal spacings as the project needs.
     - The deck grows substrate taps in 0.5 µm octagon steps for LU.b, and it skips LU.b and
       M1.e in precheck mode.
     - A measurement that passes a failing design: N+ Activ more than 20 µm from a substrate tie
       (LU.b), or a too-narrow space beside a wide Metal1 line (M1.e), can pass the deck in
       precheck mode, and the octagon steps misjudge distances near the LU.b limit.
     - ``thalcml.rulecheck`` measures both rules as "SG13G2 Layout Rules" words them, with cases
       just past each limit.
     - ``thalcml.rulecheck`` measures LU.b and the wide-line spaces as the rules word them, on
       every built GDS (``make rulecheck``, in the test command), with tests just past each
       limit. The kit's deck in full mode reports M1.e on the failing Metal1 case but not LU.b
       on two failing LU.b cases (``doc/rulecheck.md``), which confirms the finding; that gap of
       signoff's drc stands as ``thalcml:tool:drc_lu_b``, with the own check in its place.
   * - T4
     - The corners close without the crossings that the supply and temperature ranges allow.
     - ss at −40 °C, or ff at 1.08 V and 125 °C, is not run, so a block that fails there is
       signed off.
     - A block that misses a binding row (tuning_span or swing, for example) inside the
       specified ranges is signed off.
     - The shortest bench of each block runs at the four crossings, outside CI
       (``make crossings``). A miss is mended and kept as a test (U3), or listed as a pending row.
     - ``make crossings`` runs the pair, mirror and rppd benches on the extracted test cells at
       the four crossings (``signoff/crossings.toml``), and every row is met there (worst
       0.65%, 0.084% and 0.40% against 2%, 1% and 2%). The prescaler's closure runs at the
       crossings too, and three of them still miss a row and are listed. Both tables are in
       ``doc/crossings.md`` with their runs. Pending: ``thalcml:crossing:prescaler:ss_cold``,
       ``thalcml:crossing:prescaler:ff_hot_lv``, ``thalcml:crossing:prescaler:ss_rbcs``.
   * - U1
     - The current and the swing were sized at the wrong corners for a constant-gm reference.
     - Its current goes as 1/(µ·R²), about 1.2 to 1.4 times the ff value at ss and 125 °C, and
       about 1.8 times tt with low-value resistors at that temperature. A design sized to 380 µA
       at ff draws 460 to 530 µA at ss, and a swing sized at ss gives 225 to 265 mVpp at ff.
     - supply_current (at most 400 µA) fails at ss, and swing (at least 300 mVpp) fails at ff.
     - The reference is chosen by its spread. The current is sized at its worst corner and
       crossing and the swing at its least, and the sizing report prints current, swing and
       gm·R_L at each corner and crossing.
     - Part built. The closure table gives current, swing and gm·R_L behaviour at every
       corner and crossing for three references (``doc/sizing.md``, ``doc/crossings.md``, runs
       at 77e8254). Constant-gm is kept: its worst current among the locked corners is at ff
       (396 µA with the bias's 100 µA reserved), and it exceeds 400 µA at two crossings, which
       are listed. Pending: ``prescaler:spec:supply_current``,
       ``thalcml:crossing:prescaler:ff_hot_lv``, ``thalcml:crossing:prescaler:ss_rbcs``.
   * - U2
     - The CI budget did not close against its own measurement.
     - A 144-input-cycle lock run at T_in/64 is 9.2k steps, 32 s at 3.45 ms a step, so 231
       lock-type runs take 122 CPU-minutes, 61 minutes on 2 cores before freerun and the M7
       fault are counted.
     - The CI budget: CI runs past its 60 minutes.
     - T_in/48 where the T/256 check allows it, sens in 4 steps over 0 to 200 mVpp, and a budget
       table that counts each run with the faults (about 101 CPU-minutes). The seconds a step are
       measured on the first extracted run, and one CI run is timed on two cores.
     - ``.ci/run`` prints its time and core count, and one run on two cores took 616 s at
       7d5ccb3 on the schematic (``doc/budget.md``). The run on the extracted prescaler waits
       for its layout, and the budget table does not close for it yet. Pending:
       ``thalcml:layout:prescaler``, ``thalcml:budget:extracted_prescaler``.
   * - U3
     - A mended crossing kept as a corner of the block would break the budget.
     - A crossing corner in the prescaler configuration runs each row there, 81 more transients
       and 13 for the M7 fault, about 73 minutes in all.
     - The CI budget: CI runs past its 60 minutes.
     - A mended crossing is kept as a test of the one bench that missed, run at that crossing.
     - Not built yet. Waits for the crossing runs, and then for the crossing test in CI.
       Pending: ``thalcml:crossing:primitives``, ``thalcml:crossing:prescaler``.
   * - U4
     - Equation (4) checked at the ends of the sweep fails a design that works.
     - At k = 3, f_sim/(Ic/Icc) was 1.92, 1.37 and 1.16 GHz at x near 0, 1 and 2 (f follows
       (Ic/Icc)^0.65). Over a 6:1 range a single C_load misses the factor of 1.4 at one end.
     - The equation (4) check fails a working design, so the sizing part cannot close.
     - The three check points are the tt band settings, and the residual over the whole sweep is
       reported. The window stays [1/1.4, 1.4], with factor-2 tests in both directions.
     - Part built. The three check points are the study's x = 0.1, 0.3 and 0.7 at tt until the
       band rule gives them, and ``doc/eq4.md`` shows them with the residual over the whole tt
       sweep (f_sim/f_pred 1.06 to 1.26 on the schematic). ``tests/test_sizing.py`` holds the
       cases just inside and outside 1.4 and 1/1.4 and a factor of 2 both ways, and
       ``tests/test_freerun.py`` runs the three points. The check at Vcnt values waits for the
       bias. Pending: ``thalcml:design:eq4_sizing``.
   * - U5
     - The startup bench probed what extraction renumbers.
     - After layout the device currents have no names and the block holds no zero-volt source,
       so the run is void.
     - The startup row cannot run on the extracted netlist, so a bias that does not start is
       caught on the schematic only.
     - startup judges the current of the VDD source and the labelled bias nets against the
       values of the sizing code for that corner.
     - Not built yet. Waits for the startup bench, run at each corner on the schematic and on the
       extracted netlist. Pending: ``thalcml:bench:startup``.
   * - U6
     - The rule that a multiplied kit device uses its ng is wrong for this kit.
     - In sg13_lv_nmos, w is the total width and ng only splits it. ``w=2u ng=4`` drawn as 8 µm
       fails LVS.
     - lvs fails on each cell with fingers, and a device drawn to the wrong rule is four times
       too wide.
     - w is the total width, ng splits it and m multiplies. Subcircuits of the project are
       repeated and never given ``m=``.
     - The pair and mirror schematics give w as the total width with ng fingers
       (pair_id_n_w1_l013_nf4 has w = 4 µm and ng = 4, and the 2× output of
       mirror_n_w1_l05_u2_r1_1_2 has w = 8 µm and ng = 8), and signoff's lvs and the kit's
       KLayout LVS deck pass on every pair and mirror test cell.
   * - P1
     - One table of Vcnt settings cannot serve each corner.
     - The free-run frequency at fixed x moves 1.6 times across the crossings (study runs
       r10_free_v3 and r12_free_v3_cross). At ss the tt table x = {0.1, 0.3, 0.7} stops at
       2.69 GHz (r11_lock_v3).
     - lock_range fails at ss above 2.69 GHz.
     - Bands calibrated per corner by one rule in code from that corner's free-run data, at most
       three settings a corner, with the table generated. V3 replaced this with one calibration
       a die.
     - Not built yet. Waits for the band rule (``thalcml.bands``) and the lock bench, with the
       lock row at each corner. Pending: ``prescaler:spec:lock_range``, ``thalcml:design:bands``.
   * - P2
     - Source followers cannot shift the clock to the level the clock pairs need.
     - At ss they put the clock at 0.32 to 0.44 V at 125 °C and 0.24 to 0.34 V at −40 °C,
       against the 0.70 to 0.78 V that the clock pairs need (study run r13_sf_level).
     - The clock pairs fall into triode at ss and at the cold crossing (as in R11), which puts
       swing and lock_range there at risk.
     - MIM coupling onto a device-made clock bias that tracks process and temperature.
     - Built. MIM coupling (16 µm × 16 µm) onto a clock bias made by M1 to M3, 0.665 to
       0.720 V over tt, ss, ff and ss at −40 °C, with the gate swing at least 91.9% of the
       input (``doc/prescaler.md``, ``tests/test_clock_shift.py``). The operating-point table
       is in ``doc/sizing.md`` (headroom at b531ef2). Pending:
       ``thalcml:find:clock_pair_triode``.
   * - P3
     - The swing at 3 GHz input misses at ss with the sizing of the feasibility study.
     - 277 mVpp (270 mVpp with MIM coupling) against 300 mVpp, at x = 0.85 (study run
       r16_mim_ss).
     - The binding row swing (at least 300 mVpp) fails at ss.
     - More I·R_L with the headroom to carry it, or one device less in the stack.
     - Part built. The closure's lock bench at 3 GHz input, 200 mVpp, at x_max reads
       395, 360 and 424 mVpp at tt, ss and ff with the constant-gm reference, against 0 at ss
       with the replica, which does not lock there (``doc/sizing.md``, Closure, run at
       77e8254). The signed-off swing row waits for the extracted prescaler. Pending:
       ``prescaler:spec:swing``.
   * - P4
     - The tuning span fails at the crossings.
     - x = 0.7 stops oscillating with fast devices at 1.08 V and 125 °C and with slow devices
       against low-value resistors. x = 0.1 stays latched at ss and −40 °C and with fast devices
       against high-value resistors (study run r12_free_v3_cross).
     - tuning_span fails at those crossings, because a point that does not oscillate sets the
       span to 0.
     - The steering bounds are chosen at the crossings, or a bias or load holds gm·R_L.
     - Part built. With the constant-gm reference x_min and x_max oscillate at all four
       crossings on the schematic (``doc/crossings.md``, run at 77e8254), and
       ``tests/test_freerun.py`` runs the free-run bench there on every CI run. Three crossings
       still miss other rows and are listed: ``thalcml:crossing:prescaler:ss_cold``,
       ``thalcml:crossing:prescaler:ff_hot_lv``, ``thalcml:crossing:prescaler:ss_rbcs``.
   * - P5
     - Near the edge of its range the divider settles slowly, so a fixed settling count fails a
       point that locks.
     - At x = 0.7 the period was correct from 1.84 to 2.22 GHz, but the phase settled only
       after about 100 to 240 input cycles (study runs r11_lock_v3 and r15_lock_v3_long).
     - lock_range fails a divider that locks. Settling each run for 240 input cycles would
       break the CI budget.
     - Pull-in at 400 mVpp for 16 input cycles, then 200 mVpp for the settling and the window,
       since the row asks that lock holds at 200 mVpp. The long form from rest runs outside CI
       for the datasheet.
     - Not built yet. Waits for the lock bench in both forms. Pending:
       ``prescaler:spec:lock_range``, ``thalcml:view:datasheet``.
   * - V1
     - No reference in the plan closes the current row and the swing row together with the
       devices of the feasibility study.
     - Constant-gm leaves about 220 µA at tt where the latches alone drew 300 µA for 304 mVpp,
       and puts about 480 mV across R_L at ss when ff is sized to 300 mV. A vdd-referred replica
       gives 288 mV at ss and needs about 206 µA a latch at 2.13 kΩ to reach 395 mV, which is
       515 µA at ff.
     - supply_current (at most 400 µA) and swing (at least 300 mVpp) cannot both be met.
     - The sizing code closes both rows together at each corner and crossing and rejects an
       option that misses either (a supply-independent replica reference, a higher R_L, or one
       device less in the stack). If none closes, the row is listed as unmet with its best
       figure.
     - Part built. Three references were run as attempts on the schematic
       (``doc/sizing.md``, Closure, runs at 77e8254): the replica misses ss (x_max stops, no
       lock at 3 GHz), PTAT misses tt (x_max stops) and ff (no lock at 3 GHz), and constant-gm
       closes current and swing together at tt, ss and ff (369, 359 and 396 µA; 395, 360 and
       424 mVpp) and is kept. The bias is built and gives 361.1, 353.9 and 392.1 µA at tt, ss
       and ff on the whole schematic (run at b531ef2). At ss and −40 °C it gives 20% less than
       the sizing's model of the reference, and 4 of 13 free-run points stop. The swing on the
       whole prescaler waits for the swing bench. Pending:
       ``thalcml:crossing:prescaler:ss_cold``, ``prescaler:spec:supply_current``,
       ``prescaler:spec:swing``.
   * - V2
     - x_max is a mirror ratio, the same at each corner, and it sat below what ss needs for
       3 GHz.
     - ff stopped oscillating at x = 1.0 and two crossings at x = 0.7 (study runs r10_free_v3
       and r12_free_v3_cross), while ss locked 2.69 to 3 GHz only at x = 0.85 (r14_lock_v3_hi).
       With x_max at 0.7 or less, 2.7 to 3.0 GHz fail at ss.
     - lock_range fails at ss from 2.7 to 3.0 GHz, or tuning_span fails at ff where x_max does
       not oscillate.
     - The sizing shows, before layout, that x_max oscillates at ff and that ss locks 3 GHz at
       an x no higher than x_max.
     - Part built. The closure runs the lock bench at x_max over inputs of 2.6 to 4.0 GHz at
       every corner: with the constant-gm reference ss locks 3.0 GHz at x_max = 1.75 and up
       to 3.4 GHz (``doc/sizing.md``, Closure, run at 77e8254). The lock row with the band
       rule waits for the bias. Pending: ``prescaler:spec:lock_range``.
   * - V3
     - Calibrating the bands per corner used what a die cannot know.
     - A table picked from each corner's free run at its own supply and temperature comes to
       as many as nine settings that depend on conditions. An ss die calibrated at 125 °C that
       runs at −40 °C moves 6 to 14% and loses 2.9 and 3.0 GHz.
     - A measurement that passes a failing design: lock_range passes with settings that no die
       could hold, while a real die fails at 2.9 and 3.0 GHz.
     - One calibration a die, at 1.2 V and 27 °C from free-run data only, with the lock-range
       fractions of the tt characterisation. Lock is judged at each corner's supply and
       temperature, and at the crossings with the settings of the same process.
     - Not built yet. Waits for the band rule (``thalcml.bands``), the lock bench and the
       crossing runs of its shortest form. Pending: ``prescaler:spec:lock_range``, ``thalcml:design:bands``,
       ``thalcml:crossing:prescaler``.
   * - V4
     - The CI budget rested on the step cost of an older netlist, with under 10% margin.
     - The bias, the level shift and the finger counts add about 15 devices. At 1.4 times the
       step cost the transients take about 141 CPU-minutes, 71 minutes on 2 cores.
     - The CI budget: CI runs past its 60 minutes.
     - The seconds a step are measured on the whole schematic with the fingers split as soon as
       it exists, and one CI run is timed on two cores before layout. The windows of the
       stretch benches are shortened first.
     - Part built. ``doc/budget.md`` gives 0.776 ms a step on the whole schematic, 2.483 ms
       with the fingers split and an RC factor of 1.42 from a pair cell's extraction. The
       budget closes on the schematic (28 minutes on two cores) and not on the extracted
       prescaler (110 minutes), unless the bias settling is also stepped coarsely, which is not
       built. One ``.ci/run`` on two cores took 616 s at 7d5ccb3. Pending:
       ``thalcml:budget:extracted_prescaler``.
   * - V5
     - The freerun kick came before the AC-coupled clock bias had settled.
     - 21 kΩ on about 0.65 pF is 13 ns. At the 10 ns kick the gates sit near 0.2 V and the kick
       dies, and the two comparison windows differ by more than 5% as the bias settles, so the
       point and the span read void.
     - tuning_span reads 0 on a design that may work, and the bench cannot tell a slow bias from
       a dead latch.
     - The bias resistor bounds the coupling time constant to a few ns, the kick comes after
       8 time constants, and the clock gate DC level is printed at the kick and in the window.
     - Part built. The freerun bench (``benches/freerun.sp``) models the clock network with
       5 kΩ on 0.6 pF and kicks at 36 ns, after the 10 ns ramp and 8 time constants
       (``tests/test_bench.py`` checks the count against the time constant by hand). It prints
       the clock gate DC at the kick and in the window, and a kick more than 1% off the bias
       fails the run. In the run of ``doc/freerun_results.toml`` both read 0.729 to 0.731 V
       against 0.73 V. On the whole prescaler the level shift's time constant is about 3 ns,
       the kick comes at 150 ns, after the bias has settled, and the clock gates move by
       1.6 mV at most between the kick and the window (run at b531ef2). Pending:
       ``prescaler:spec:tuning_span``.
   * - F1
     - The pair generator routed the drains of one pair unequally. Found by reading the
       generator, then measured.
     - In the first pair cells, each DB strap crossed the DA track, the DB track ran beside
       the S track while the DA track did not, and the S riser stood at the left end only. The
       pair capacitance bench read 8.4% to 13.2% at tt on the five NMOS cells (run of
       ``signoff sim signoff/primitives.toml pairs`` on the layout of commit 0bcc3a6).
     - The binding row pair_cap_mismatch (at most 2%) fails at each corner. In a latch the
       unequal drain loads would skew the crossings of Q and QB.
     - An S track lies on either side of the DA and DB tracks, the straps and gate lines of A
       and B run to the same depth and cross the same tracks, the S risers stand at both ends,
       and row 2 of a two-row pair takes its gate tracks in the other order. The cells grow by
       3 to 6 µm². The bench then read 0.04% to 0.54% at tt, ss and ff.
     - The pair capacitance bench at each corner in ``signoff/primitives.toml``, and its planted
       fault ``pair_drain_finger``, which must read above 2%.
   * - F2
     - The supply current followed Vcnt on the whole prescaler.
     - On the first drawing of the bias the free-run supply current moved 7.8%, 10.1% and 5.5%
       over Vcnt at tt, ss and ff, with spans of 3.62, 3.32 and 3.84 (``signoff sim
       signoff/prescaler.toml freerun --schematic`` on the bias of da53b0c). MPB added the
       steering current to the supply only when MA conducted, and the steering tail was
       squeezed at Vcnt = 0. The replica cascodes sat on a generator of their own at 0.74 V
       (MPK, a 400 µm rppd, MK and RK) while the clock gates sat at 0.665 to 0.720 V, so at ss
       the replicas ran 40 mV off the tail nodes. Without a cascode the steering tail MNT
       carried 12% more than its ratio at ff, where its drain reaches 0.87 V at Vcnt = vdd, and
       x passed x_max there.
     - The supply current at most 400 µA must hold at every Vcnt, and a current that follows
       Vcnt moves the gain of the latch across the band. The constancy within 5% that the
       prescaler is held to failed.
     - MPC and MPE mirror MB's current into VSS, the steering tail MNT and its diode MND are
       cascoded from VREF with wider pair devices, and the replica cascodes take VCK from the
       level shift, which removed the generator. The spread became 0.34%, 2.52% and 1.08%
       (run at b531ef2).
     - ``tests/test_bias.py`` (supply current within 5% over Vcnt at tt, ss and ff, DC), and the
       own row ``supply_current_flat`` of ``signoff/prescaler.toml`` on the schematic at each
       corner. Its extracted item waits for the layout. Pending:
       ``prescaler:spec:supply_current_flat``.
   * - F3
     - The one-phase case of the headroom benches holds each clock gate 100 mV off its level.
     - ``benches/headroom.sp`` and ``benches/prescaler_headroom.sp`` hold the gates ±100 mV,
       while the rows' 200 mVpp differential input is ±50 mV on each pin.
     - A measurement that fails a passing design: the one-phase columns of ``doc/sizing.md``
       read deeper triode than the input of the rows gives.
     - None yet. The at-rest columns bound the figures from the other side.
     - Listed: ``thalcml:find:headroom_phase_swing``.
   * - F4
     - Rows of the project's own configuration could not stay open for a missing layout.
     - signoff fails an own row of ``signoff/prescaler.toml`` because the prescaler has no
       layout, and the locked pending list held no ``prescaler:spec`` row for it.
     - The startup rows and the supply constancy row would have turned SIGNOFF OPEN into SIGNOFF
       FAIL, so they were stretch rows that gated nothing in signoff.
     - The locked pending list now holds the extracted items of the own rows startup_idd,
       startup_vb1, startup_vb2, startup_vgref, supply_current_flat and
       supply_current_mismatch. The startup rows and supply_current_flat gate in
       ``signoff/prescaler.toml`` (no ``stretch``), and their ``/schematic`` items must pass at
       tt, ss and ff. ``tests/test_startup.py`` still runs the startup bench at tt, ss, ff and
       ss at −40 °C.
     - ``signoff run signoff/prescaler.toml`` in CI. Pending: ``prescaler:spec:startup_idd``,
       ``prescaler:spec:startup_vb1``, ``prescaler:spec:startup_vb2``,
       ``prescaler:spec:startup_vgref``, ``prescaler:spec:supply_current_flat`` (the layout)
       and ``thalcml:row:supply_current_mismatch`` (the row waits for the iq bench).

   * - Q1
     - Both waveform judges stopped looking at their last crossing.
     - A locked 400 mVpp output at 1.2 GHz input that stops toggling after 17 rising crossings of the window, or for its last 20 cycles, read locked; a free-run point that stops at 30 or 40 ns of a 60 ns run read oscillating.
     - A measurement that passes a failing design: lock_range, iq, swing and tuning_span.
     - The last rising crossing must lie within one period of the end of the window or run.
     - ``tests/test_measure.py`` and ``tests/test_measure_lock.py``.
   * - Q2
     - The lock judge took the swing as the max − min of the window.
     - A swing falling to 99 or 20 mVpp for the last 16 output cycles, or a 40 mVpp output with one 100 mV spike, read locked.
     - A measurement that passes a failing design: criterion (iv) of lock_range.
     - The swing is the least single-cycle peak-to-peak, also in the printed figures of the free-run judge and the lock bench.
     - ``tests/test_measure.py`` and ``tests/test_measure_lock.py``.
   * - Q3
     - The free-run judge took its level from the whole waveform.
     - A run stuck at +0.25 V for 30 ns and then a clean 200 mVpp sine for 30 cycles read not oscillating.
     - A measurement that fails a passing design: tuning_span.
     - The level comes from the judged cycles.
     - ``tests/test_measure.py`` and ``tests/test_measure_lock.py``.
   * - Q4
     - The drift test read a DC ramp and a phase ripple as drift.
     - A locked sine with a 2 mV DC ramp across the window, and a ±1° ripple with a 16-cycle period, got a verdict that depended on the ramp and on the ripple's alignment with the window start.
     - A measurement that fails a passing design: lock_range.
     - The level is a line fitted to the means of whole cycles, and the drift is read between the mean phases of the first and last thirds of the window.
     - ``tests/test_measure.py`` and ``tests/test_measure_lock.py``.
   * - Q5
     - A divider that slips slowly reads locked between slips.
     - The S2 divider slipping once every 700 input cycles reads 0.0053° a cycle between slips, under the 0.01 limit, while runs of the lock bench still settling near the edge of a range read up to 0.029.
     - A measurement that passes a failing design: lock_range near the edge of a range.
     - None yet. No limit on a 48-cycle window tells the two apart.
     - Listed: ``thalcml:miss:test_slipping_every_700_input_cycles_between_slips``, ``thalcml:miss:test_window_between_slips_of_the_whole_prescaler``, ``thalcml:measure:lock_drift``.
   * - Q6
     - The free-run judge refused a numpy integer as its cycle count.
     - ``freerun(..., cycles=numpy.int64(10))`` raised an error.
     - A runner that computes the count with numpy fails.
     - Any integral number is accepted; a bool, a float or a count under 1 still fails.
     - ``tests/test_measure.py``.
   * - W1
     - The redesign for mismatch came after the band table and the lock runs that it moves.
     - The levers of the margins for mismatch and layout (larger clock devices, a lower R_L with
       more current, a flatter steering curve) move the free-run curve, so bands and lock runs
       made before them must be made again.
     - Work done twice. A band table generated before the redesign no longer fits the design
       that it is judged on.
     - The I/Q bench and the redesign for mismatch, current and the bias's share come before
       the lock bench and its bands. The locked pending list holds ``/schematic`` rows that
       carry a miss with its figure while a step closes it.
     - The order of work (I/Q bench, then the redesign, then the lock bench and bands, then the
       swing with the layout allowance). Pending: ``thalcml:design:bands``,
       ``prescaler:spec:iq_error``, ``prescaler:spec:lock_range``.
   * - W2
     - The time-zero check of a lock-type run failed correct runs, and its comparison with a run
       from power-up could fail on the output phase.
     - VB1 moves about 10% over the steering range, so one expected value a corner uses the
       whole 10% window at one end. A divider that settles in its other output phase puts every
       crossing one input period (500 ps at 2 GHz) away.
     - A measurement that fails a passing design: lock-type runs at one end of the Vcnt range,
       and the comparison of a run from the operating point with one from power-up.
     - VGREF and the supply current are checked at time zero, VB1 and VB2 against the value for
       the run's Vcnt. The output phase is compared folded into one input period.
     - Part built. The iq bench starts from the operating point and checks VGREF and the
       supply current at time zero. ``tests/test_iq_bench.py`` compares the output phase at tt,
       folded into one input period, with a run from a 10 ns supply ramp and 70 ns of settling,
       and the two lie 0.36 ps apart (limit 1 ps). The check of VB1 and VB2 against the run's
       Vcnt waits for the lock bench. Row I1 gives the time-zero check under mismatch.
   * - W3
     - The swing measure kept the max − min fault that was removed from the lock measure.
     - A swing still falling from 330 to 280 mVpp through the last 16 cycles, with the phase
       already flat, reads 330 mVpp.
     - A measurement that passes a failing design: the binding row swing (at least 300 mVpp).
     - The swing is the least single-cycle peak-to-peak of each pair over the last 16 cycles,
       and those cycles must agree within 5%.
     - Fixed on the schematic. The swing bench (``benches/prescaler_swing.py``) reads the least
       single-cycle peak-to-peak of each pair over the last 16 output cycles and fails a run
       whose cycles differ by more than 5%. ``tests/test_swing_bench.py`` holds the swing
       falling from 330 to 280 mVpp, which reads under 300 mVpp and fails as not settled, and
       compares the swing with ngspice's own measure of the peak-to-peak at tt (within 1%).
       The schematic reads 457.1, 496.1 and 478.7 mVpp at tt, ss and ff (``signoff sim
       signoff/prescaler.toml swing --schematic`` at 3c15684). Pending:
       ``prescaler:spec:swing`` (extracted), ``thalcml:bench:layout_allowance``.
   * - W4
     - The budget left out the free-run ramp and wait and the kept crossing tests.
     - The 10 ns ramp and the wait before the kick add about 15k steps a corner, about 5
       CPU-minutes with the M7 fault, and each kept crossing test about 3 CPU-minutes, about
       118 CPU-minutes in all.
     - CI overruns its 60 minutes on 2 cores once the extracted benches run.
     - The free-run bench starts from the operating point with the time-zero check and kicks at
       once. Every kept crossing test is counted, and ``.ci/run`` is timed on two cores again
       after step 8c.
     - Not built yet. ``doc/budget.md`` holds the present table. Pending:
       ``thalcml:budget:extracted_prescaler``.
   * - W5
     - The clock-device lever for mismatch costs MIM area that the area plan did not count.
     - Four times the clock-device area raises the gate load from about 32 fF to 120 fF a side,
       which leaves about 165 mVpp at the gates through the same capacitor. 190 mVpp then needs
       about 2.3 pF a side, about 3000 µm² of MIM.
     - The area row (at most 5000 µm²) and the gate amplitude that lock and sensitivity stand
       on.
     - Each lever is costed in MIM area and in gate amplitude in the sizing report. The area
       plan counts the MIM and the clock bias resistors, and MIM is placed over the active
       circuit only where "SG13G2 Layout Rules" (section 6.11) allows it.
     - Part built. The clock unit was doubled in the redesign, and the MIM grew from 16 to
       22 µm a side (968 µm² for both) to keep 0.914 of the input at the gates. The other
       levers are not costed, and the area plan is not made. Pending:
       ``thalcml:design:lever_costs``, ``prescaler:spec:area``.
   * - D1
     - The I/Q error misses with mismatch.
     - A design review of the drawn schematic (lumped capacitances, 30 mismatch samples, outside
       the project's benches) locked every sample at 2 GHz and tt, but 5 of 30 were above 4°,
       the worst 6.7°, σ about 2.8°. The clock devices are 2 µm × 0.13 µm, with σVt about
       7.6 mV against about 92 mV of gate drive.
     - The binding row iq_error (every one of 30 samples within 4°) fails.
     - Larger clock devices (four times the area halves σ), costed in MIM area and gate
       amplitude (W5).
     - Open after the redesign. At tt 6 of 30 samples lay above 4°, the worst 7.77° and σ
       1.86° (``signoff sim signoff/prescaler.toml iq --schematic`` at fd25a94). The clock unit doubled (attempts 4 and 5) left 6
       samples above 4°, the worst 6.50° and σ 1.58° (at 8d055e1). The mismatch share
       (``python -m thalcml.mismatch_share`` at d3601f2) puts about half of the spread in the
       coupling pairs, which load Q and QB. Pending: ``prescaler:spec:iq_error/schematic``,
       ``prescaler:spec:iq_error``.
   * - D2
     - The supply current spreads too far with mismatch.
     - In the same review the supply current at tt had a σ of 7.7% over 30 samples (306 to
       411 µA), from the reference devices of about 0.4 µm².
     - The supply current at most 400 µA fails in some samples.
     - Reference devices of 5 to 10 times the area. The own row supply_current_mismatch (every
       one of 30 samples at tt within 400 µA) takes its figure from the iq bench.
     - Part met. Over 30 samples at tt the supply current ran from 286.4 to 399.9 µA, σ 7.7%
       (``signoff sim signoff/prescaler.toml iq --schematic`` at fd25a94). With the reference devices at four times their area
       and the bias at about half its own current it runs from 268.9 to 350.8 µA, σ 6.4%
       (at 8d055e1), but 3 samples still fail the time-zero check (row I1). Pending:
       ``prescaler:spec:supply_current_mismatch/schematic``,
       ``prescaler:spec:supply_current_mismatch``.
   * - D3
     - The supply current at ff leaves no room for mismatch and layout.
     - The free-run bench of the whole prescaler reads 392.1 µA at ff against the 400 µA limit
       (``signoff run signoff/prescaler.toml`` at b531ef2).
     - The row supply_current would fail once extraction or mismatch adds a few percent.
     - The design must hold at least 5% under the limit at tt, ss and ff. The bias's own
       current (D6) and the replica ratio are the levers.
     - Fixed by the redesign. The free-run bench reads at most 319.1, 337.4 and 342.7 µA at tt,
       ss and ff (the sweeps of ``python -m thalcml.interim_vcnt`` at 5c65595), at least 10%
       under the limit. Covered by the rows supply_current and supply_current_flat.
   * - D4
     - The outputs have too little room for the capacitance that the layout adds.
     - In the design review, 3 GHz at ss still locked with 7 fF added on each of I, IB, Q and QB
       (317 mVpp), failed the swing row at 8 fF and lost lock at 9 fF, while the sizing's own
       wiring allowance was 5 fF.
     - The rows swing and lock_range fail after extraction.
     - Swing and lock at 3 GHz at ss must hold with 10 fF added on each output beyond the
       sizing's wiring allowance, by more latch current with a lower R_L, a shorter stack or
       smaller output devices.
     - Not built yet. The swing bench with its capacitance parameter and the margin test at ss
       (step 8c). Pending: ``thalcml:bench:layout_allowance``, ``prescaler:spec:swing``.
   * - D5
     - The band handovers have no frequency to spare.
     - In the design review the Vcnt = 0 band ended at the 1.5 GHz handover itself at tt and ss,
       and the top band started at 2.4 GHz at ff. x moves about 5 a volt near VREF.
     - The row lock_range fails at a handover once the design or the die moves a little.
     - Each handover must be locked by both settings with at least 5% of frequency to spare on
       each side, at tt, ss and ff.
     - Fixed on the schematic. The band rule keeps 5% beyond each handover on edges scaled by
       the guard of the process's corner, and ``python -m thalcml.handover`` at 90d5244 reads
       at least 13% beyond every handover at tt, ss and ff (``doc/prescaler.md``). Before the
       guard (at aa3c20a) the upper setting at 1.4 GHz at ss first locked at 1.55 GHz (-10.7%)
       and the lower setting at 2.3 GHz at ff lost lock at 2.4 GHz (+2.2%). Pending:
       ``prescaler:spec:lock_range`` (extracted), ``thalcml:bands:guard_band`` (the crossings).
   * - D6
     - The bias takes too large a share of the supply current.
     - The bias draws about 71 µA of its own at tt (replicas at a sixth of a tail, a dump mirror
       for MB, a start-up leg that never turns off), against about 40 µA that the latches could
       use as current or keep as margin.
     - No row fails by itself, but the share leaves the supply current at ff 2% under its limit
       (D3).
     - Replicas at 1/12 of a tail, a start-up leg that switches itself off, and the dump mirror
       dropped if the current stays flat over Vcnt.
     - Fixed by the redesign. The replicas at 1/12 of a tail, the reference at a unit of 1/120
       of a latch and the dump mirror dropped bring the bias's own current at tt to 33.6 µA
       (``python -m thalcml.prescaler spread`` at 5c65595). The start-up leg was not changed.
       Covered by the startup rows, whose expected supply current counts the units.
   * - I1
     - The time-zero check of the iq bench fails mismatch samples whose bias runs.
     - At tt 8 of 30 samples drew 10.7% to 17.9% more or less than thalcml.startup expects at
       time zero, with VGREF within 5.3%. Each of them divided, and drew 286 to 400 µA in the
       window (``signoff sim signoff/prescaler.toml iq --schematic`` at fd25a94). After the
       redesign 3 samples still failed (11.3% to 14.2%), as did the ss lock runs at 2.5 to
       3.0 GHz (10.7%) and the crossings ss_cold, ff_hot_lv and ff_rwcs (13.5% to 21%).
     - Rows iq_error, supply_current_mismatch, lock_range and supply_current_locked had no
       value for those runs, so they failed for the check rather than for their own figures.
     - The check's job is to tell the running bias from the reference's zero-current state,
       so its bound is set between the two states as measured. Running states lie at most
       17.2% off (a sample of a fresh set at tt), the dead state, forced on a patched copy, at
       least 95.7% off, and the bound is 50% (``doc/prescaler.md``, Time-zero check). The startup rows
       keep their 10%. The sizing's model of the reference, 7% off at ss, was corrected from
       a characterisation of the reference as drawn (row X9). Every sample and every lock
       run now gives a value (``signoff sim signoff/prescaler.toml iq --schematic`` and
       ``lock --schematic`` at 9558a3d).
     - ``tests/test_time_zero.py`` (the dead state at tt, ss and ff fails, the running bias
       passes, a case 15% off passes, figures just past the bound on each side, an undecided
       figure fails, a missing ``i(vdd)`` or ``v(xdut.vgref)`` fails),
       ``tests/test_iq_bench.py``, ``tests/test_lock_bench.py``.
   * - I2
     - The package's commands form an import circle.
     - ``thalcml.commands`` imports ``sizing``, ``bench``, ``prescaler`` and ``crossings``, and
       each of those ended in a ``__main__`` block that imported ``thalcml.commands``. The
       circle held only because the block runs after the module has loaded, and a move of
       that import to module level breaks every command.
     - A command that does not start, and a layering that no test held.
     - The four commands run as ``python -m thalcml sizing|bench|prescaler|crossings`` from
       the package's one entry, and the library modules lost their ``__main__`` blocks. Only
       ``thalcml.__main__`` imports ``thalcml.commands``.
     - ``tests/test_layers.py``, which builds the import graph of every module from its source
       (imports inside functions and ``__main__`` blocks included) and fails on a circle or an
       import of a higher layer, with checker tests on made-up packages (a two- and a
       three-module circle, an acyclic set, a garbled module).
   * - I3
     - The sizing closure counts the bias at the sizing's allowance of 100 µA, not at what the
       drawn bias draws.
     - The closure's ff row read 408.3 µA over its 400 µA, while the redesigned bias and the
       clock level shift draw 45.9 µA at ff on the whole prescaler at rest
       (``python -m thalcml.bench closure --record`` at 8d055e1).
     - A closure that fails a row the drawn design meets, so that a lever is spent on it.
     - Each row of the constant-gm closure adds the measured current of the bias and the
       level shift at its corner, the supply current of the whole prescaler at rest less both
       latches, the most over Vcnt (39.5 µA at tt, 39.2 µA at ss, 45.9 µA at ff). A corner
       missing from that record fails by name. The ff row now reads 348.0 µA.
     - ``tests/test_bench.py`` (the greatest over Vcnt in either order, a missing corner, a
       garbled record, tt by hand), ``doc/sizing.md``, Closure.
   * - X1
     - Three times the gate area does not bring the I/Q error within the row, because the 30
       fixed samples are one draw and the extracted netlist meets them as a fresh one.
     - With the error scaling as 1/√area, the worst samples seen (6.50°, 7.34° and 7.87° over
       three seed sets) become 3.75°, 4.24° and 4.54° at three times the area. Extraction
       renumbers the devices, so the same seeds land on other devices.
     - The binding row iq_error fails on the extracted prescaler even where the schematic
       passes on its fixed samples.
     - The second redesign: the worst of the 30 fixed samples within 3.5° and of two further
       sets of 30 (seeds 1001 to 1030 and 2001 to 2030) within 4°, with about five times the
       gate area, W and L scaled together, and the MIM over the circuit.
     - Open after three recorded attempts of the second redesign (9 to 11 in
       ``doc/redesign.toml``, none kept). The best reads 3.41° worst of the 30 fixed samples
       and 5.17° and 4.15° on seeds 1001 to 1030 and 2001 to 2030, and loses lock at 3 GHz at
       ss with 10 fF added (``doc/prescaler.md``, Second redesign for the I/Q error). The
       further sets are run by ``python -m thalcml.draws``. Pending:
       ``prescaler:spec:iq_error/schematic``, ``thalcml:redesign:iq_fresh_draws``.
   * - X2
     - The supply current misses at the crossings with low-value resistors.
     - The constant-gm reference draws as 1/R², and rppd falls from 286 to 234 Ω/sq, so ss
       with low-value resistors reaches 404 to 503 µA by scaling. The freerun bench read
       414.8 µA at ss, 1.08 V, 125 °C and 479.8 µA at ff, 1.08 V, 125 °C.
     - The supply current row at those crossings, and the second redesign's target of at most
       400 µA there.
     - A target of the second redesign, with three recorded attempts before a listing.
     - Not built yet (the second redesign). Pending: ``thalcml:crossing:prescaler:ss_rbcs``,
       ``thalcml:crossing:prescaler:ff_hot_lv``.
   * - X3
     - The CI budget does not close at the drawn device count.
     - 61 devices against the 37 of the plan's timing scale 101 CPU-minutes to about 167 (83
       minutes on 2 cores). The project's estimate for the extracted netlist is 131
       CPU-minutes (71 minutes on 2 cores).
     - CI on two cores runs past its hour once the extracted prescaler is signed off.
     - The free-run bench from the operating point, a step of T/32 only where a bench kind
       agrees with T/256, fewer and wider fingers where the layout allows, and the stretch
       rows in their short forms. No row, corner or grid point is dropped.
     - Not built yet. ``doc/budget.md``. Pending: ``thalcml:budget:extracted_prescaler``.
   * - X4
     - The band table was made before the changes that move it, with a margin of about 9 mV
       of Vcnt.
     - At ss the lower lock edge moved 10.7% between 0.66 and 0.679 V. The second redesign
       and the 10 fF closure both move the free-run curve after the table exists.
     - The lock row fails at a handover on a table made from other sizes.
     - The redesign first, then the table. The table and its characterisation are generated
       after every change of sizes in the same landing, and a stale table fails a test.
     - Part built. ``design/bands.toml`` names the digests of ``design/sizes.toml`` and of the
       prescaler netlist, and ``tests/test_bands.py`` fails when they differ from the built
       files (a changed size and a changed device width, each on a copy). The records the rule
       reads carry no digest yet. Pending: ``thalcml:bands:stale_characterisation``.
   * - X5
     - A dead state forced with a ``.nodeset`` cannot fail the time-zero check.
     - With a working start-up leg the zero-current state is no DC solution, so ngspice
       releases the nodeset and converges to the running bias, about 320 µA at tt.
     - The check's test would pass a check that cannot tell the two states apart.
     - The start-up leg's fault patch on a copy, with the reference's gate held at 0 V. A
       ``.nodeset`` of VGREF at 0 V still converged to the running bias with the patch at tt,
       ss and ff (314.6, 333.1 and 314.8 µA at time zero), because ngspice's gmin stepping finds the running state, so the
       state is forced with an ``.ic`` of VGREF at 0 V. The forced run is shown dead first
       (9.2, 14.2 and 12.2 µA at tt, ss and ff, the reference at 3 nA at tt, ``pytest tests/test_time_zero.py -s`` at 142e54e), and stays dead over 20 ns.
     - ``tests/test_time_zero.py`` (the dead state at tt and ss fails, the running bias at tt
       and ss passes, figures just past the bound on each side). ``doc/prescaler.md``,
       Time-zero check.
   * - X6
     - A Metal4 VSS sheet under the MIM adds about 90 fF to a bottom plate, which the kit's
       MIM model lacks (minor).
     - With the bottom plate on the gate side the gates get 0.873 of the input, not 0.914.
     - The clock gain of the extracted prescaler falls under the 0.9 of the second redesign.
     - The bottom plate on the input pin and the top plate on the gates. The input's 0.24 pF a
       pin is counted in the VCO's joint bench.
     - Not built yet (the prescaler's layout). Pending: ``thalcml:layout:prescaler``,
       ``thalcml:vco:joint_bench``.
   * - X7
     - An active clock buffer costs more current than the row allows (minor).
     - Its tail needs at least 93 µA for 69 fF of gate load at 3 GHz, and 223 µA at four
       times the gate area, so 412 to 542 µA at tt.
     - The supply current row.
     - Dropped as a lever.
     - None needed.
   * - X8
     - The kit's resistor mismatch draws have a mean of one standard deviation (minor).
     - Over 40 draws rhigh read +1.0% mean against a σ of 0.94%, so the sample spread is not
       centred on tt.
     - The mismatch figures carry an offset that is not mismatch.
     - The kit's model files were read, and 200 fixed-seed draws at tt were run
       (``python -m thalcml.resistor_mismatch`` at 439ec66). The kit draws each resistor's
       number of standard deviations with a mean of one while it centres the MOS draws, so
       R3 reads +0.65% (σ 1.04%), R1 +0.06% (σ 0.40%) and R_L +0.27% (σ 0.56%). With the
       reference in strong inversion that moves the mean latch current by 0.11%, well under
       the 6.4% σ of the supply current. The sample mean is given beside each mismatch
       figure in ``doc/prescaler.md``.
     - ``tests/test_resistor_mismatch.py``, ``doc/resistor_mismatch.toml``. Pending:
       ``thalcml:find:resistor_mismatch_mean``.
   * - X9
     - The startup rows' 10% stands against a model of the reference that is 7 to 11% off at
       ss (minor).
     - The 0.6 µm reference gives 147 µA a latch at ss against the 137 µA of the sizing's
       model.
     - The startup rows at ss and the time-zero figures at ss read the model's error, not
       the design's.
     - The reference is characterised as drawn, with its start-up leg, at every corner and crossing
       (``python -m thalcml.devchar``), and the sizing takes its current from that
       characterisation. The predicted latch current at ss is now 150.0 µA against 146.9 to 148.8
       µA on the whole prescaler, and the startup bench reads 2.0% off at ss and 1.2% at ss_cold
       (``signoff sim signoff/prescaler.toml startup --schematic`` at 61012af). The bound of the
       startup rows stays at 10%.
     - ``tests/test_sizing.py`` (the characterised reference is the drawn one, the latch current against
       the spread record within 5%, the reference against the whole prescaler at ss), the startup
       rows.
   * - X10
     - A band rule that reads lock ranges at the corner makes the lock row pass by
       construction (minor).
     - The corner's own lock sweep chooses the settings that the lock bench of that corner
       then judges.
     - The lock row passes without showing that the bands hold.
     - The rule calibrates at 1.2 V and 27 °C from free-run data and never sees a lock sweep
       of the table it sets (``thalcml.bands``). Each predicted edge is scaled by the guard of
       the process's corner and its crossings of supply and temperature from
       ``design/edgemove.toml``, a characterisation of how far the edges move, made once by
       ``python -m thalcml.edgemove``. The crossings of passives against transistors are other
       dice and are not in the guard.
     - ``tests/test_bands.py`` and ``tests/test_edgemove.py`` for the guard, the lock bench at
       tt, ss and ff (26 of 26 each at be0519a), the dice with mismatch
       (``python -m thalcml.dice``). Pending: ``thalcml:bands:guard_band``, and the
       lock points missed at the four crossings in ``thalcml:crossing:prescaler:ss_cold``,
       ``ff_hot_lv``, ``ss_rbcs`` and ``ff_rwcs``.

   * - C1
     - VREF followed the supply and temperature.
     - Fixed band settings lost lock at crossings of supply and temperature.
     - Binding row 3 fails.
     - VREF from a PMOS diode at the reference's current; guard over those crossings.
     - ``tests/test_crossing_lock.py``.
   * - C2
     - Dice with mismatch lost lock with their own settings.
     - ss sample 1 at ss, tt sample 1 at 1.08 V, 125 °C; four ss dice had none.
     - Binding row 3 fails.
     - Guard taken within 30 mV; slow free-run points run longer.
     - ``tests/test_die_calibration.py``.
   * - C3
     - Reference current high hot, low cold.
     - tt, 125 °C: 404 to 460 µA; ss dice at −40 °C missed 3 GHz.
     - Binding rows 1 and 3 fail.
     - Cascode, R2 and R3 flatten the law; ff at 125 °C out of reach.
     - ``tests/test_crossing_current.py``, ``tests/test_die_calibration.py``.

The run names in the P and V rows are runs of the prescaler feasibility study, which used ideal
tail currents and an ideal clock bias voltage. The other figures are quoted as each finding gave
them, without the name of a run.

Power-up and slips between windows
----------------------------------

S1 and S2 were found by reading the plan. Nothing was simulated for either, because the bias and
the lock measure are not built yet.

A β-multiplier reference has two stable states, its design current and almost no current. A
bench that starts from the ngspice operating point with VDD already at its final value lets the
solver settle on the running state without any start-up path. A start-up device that is too
weak or wrongly connected then passes current, span, lock, I/Q and swing at each corner, while
on silicon the supply rises from 0 V with each node discharged and the reference can stay off.
Starting each freerun transient with the VDD source at 0 V makes tuning_span fail when the bias
does not start.

Near the edge of lock, Adler's equation puts a divider that slips once every 147 input cycles
near its bottleneck phase for most of that time. For the lock range of about ±29% that three
settings need, the saddle-node passage time gives a phase excursion of about ±4.4° over a
96-input-cycle window centred between two slips, which is inside the ±10° limit. The last 16
periods of that window sum to within about 0.03% of 32/fin, inside 0.1%. These figures are a
hand calculation. The drift test of S2 closes the gap, and the 1.6235 GHz run with its window
between slips stays as a case that must fail.

The whole prescaler behaves differently near its lock edges. At ss with setting 2 (0.679 V)
the lock bench's deck, run for 2000 to 3000 input cycles without mismatch, locks from
1.51153 GHz up after a few slips during pull-in. At 1.5115 and 1.511505 GHz it slips until the
end of the run, irregularly and about 45 to 89 input cycles apart, so each 96-input-cycle
window holds a slip and reads not locked. From 1.511506 to 1.51152 GHz the divider slips for
300 to 1400 input cycles and then locks. At 1.51152 GHz two of its slips lie 119 input cycles
apart, and a window that starts just after the first of them reads locked with a drift of
−0.0069° a cycle. That run is the case on the whole prescaler. With the step halved to
T_in/96, 1.5115 GHz locks, so the edge is placed only to within the numerical error of the run.
The other edges tried show no longer gaps: just below the lower edge of setting 2 at tt
(0.801 GHz) the divider slips 7 to 69 input cycles apart, and just above the upper edges of
settings 1 and 3 at tt (2.10 and 3.8848 GHz) every 9 to 79 and 9 to 11 input cycles. These
runs were made through ``thalcml.spice`` at a0366d5 and are not kept as a table.
