Design review table
===================

Each finding against the plan is listed here with the case that fails, its
severity, what was done about it and the test or run that covers it. A finding
whose part is not built yet names its row in ``signoff/pending``. The rows S1
to S9 and M1 to M16 come from the first review of the plan. The rows from R2.1
on come from a second reading of the plan and specification, the rows from
P1 on were found while building Release 1, and the rows from D1 on come from a
review of the changes P1 to P4 and R2.1 by a reviewer who had no part in them.
The rows from C1 on come from a review of the conditional arcs and pruning by
another reviewer who had no part in them, the rows from V1 on from a review of
the input capacitance change by a third, the rows from W1 on from a review of
the power, linear-fit, histogram and fault changes by a fourth, and the rows
from X1 on from a review of the SPEF reader, test nets, solver and solver bench
by a fifth, and the rows from Y1 on from a review of the solver's step control
by a sixth. Release 2's wire side added the rows from B1 on (found while
building the wire benches), Q2 to Q7 (the plan's third review, as they came to
be built), Z1 on (a review of the moments, Ceff and stage timing), O1 on
(OpenSTA's side of the stage bench) and V2-1 on (a review of the stage and
path benches), the rows from K1 on were found when new cells were
characterised, the rows from K5-1 on come from a review of the side-state
merge, the compact sweep deck and the marked time step by a reviewer who had
no part in them, and the rows from K6-1 on from a review of the changes that
cut the cost of a transient, by another. Row T1 comes from the plan's review
of Release 3 before any of it was built, and the rows from R3-1 on from a
review of the fast and slow corners by a reviewer who had no part in them.

Serious findings of the first review
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Unbuilt benches could be neither listed as pending nor left off the list,
       because an accuracy check may never be pending and signoff rejects a row
       with nothing failing under it.
     - serious
     - Parts not built are listed under our own ``plan:`` keys. ``make check``
       runs ``pecan pending-check``, which fails on any row naming ``arcs``,
       ``reference``, ``rebuilt`` or a configured ``[[spec]]`` row.
     - ``Pending.AccuracyChecksAreRefused`` (each forbidden form),
       ``Pending.PartsNotBuiltAreAllowed``, ``Pending.GarbledInputFails``,
       and the ``pending`` step of ``make check``.
   * - S2
     - The solver's step was zero for a step input and at the driver pin.
     - serious
     - Step from the net's slowest time constant with a floor, settling stop,
       backward-Euler starts.
     - ``Transient.*``: closed forms for a single RC under a step, a ramp and a
       Thevenin source, a two-segment ladder, a 100-segment line, the step
       rule on a 20.7 Ohm stub beside a 2 kOhm branch, a step source, the
       half-step check and the step limit. The solver bench in ``signoff
       run``. The driver pin is left out of the Elmore-bound bench
       (``elmore_bound`` spec row), which ``elmore_upstream.patch`` fails on
       its value. The step is now set by the truncation error (rows X7, X8,
       Y1 to Y7).
   * - S3
     - One 300 fF load axis for every cell would rate sg13g2_buf_8 at an
       eighth of its load.
     - serious
     - The template's load axis times the drive strength, checked against the
       kit's axis for every cell the kit ships. See P1 for the first breakpoint.
     - ``Grid.Buf8LoadAxisReachesKitAxis`` (2.4 pF), ``Grid.DriveOneLoadAxisMatchesKit``,
       ``Grid.LoadAxisCheckLimits``, and signoff ``reference`` in ``make check``.
   * - S4
     - The CI budget left out a refinement round and costed every cell as the
       6-transistor nand3_1.
     - serious
     - One dense session per cell, cost per transient measured for every cell.
       The ``make lib`` run that wrote the committed
       ``reports/characterisation.md``, from a ``make check`` run on 2 cores,
       measured 14,097 transients of the eight cells in 586 core-seconds, a
       mean of 0.042 core-seconds per transient, below the 0.1 s target.
     - ``reports/characterisation.md`` and the step times printed by
       ``.ci/step`` in the CI log.
   * - S5
     - The cache key missed nested model includes, the ``.spiceinit``, the OSDI
       files and the ngspice version.
     - serious
     - The deck header holds the ngspice version and a SHA-256 of every file
       the run reads, following ``.include`` and ``.lib`` into the files they
       name, plus the ``.spiceinit`` and its OSDI files.
     - ``SpiceInputs.HeaderChangesWithNestedLibrary``,
       ``HeaderChangesWithSpiceinit``, ``HeaderChangesWithOsdiFile``,
       ``HeaderChangesWithVersion``, ``MissingIncludeThrowsNamingFileAndIncluder``,
       ``UnreadableIncludeThrowsNamingFileAndIncluder``,
       ``SpiceCache.NoHitWhenStoredDeckDiffersUnderSameKey``.
   * - S6
     - The XOR's default slew table jumped where the slowest state changes.
     - serious
     - Point-wise worst delay and separately worst slew, extra load points, a
       signoff run on xor2_1 and mux2_1. In the committed library, sg13g2_xor2_1
       A to X at 1.263 ns has its two delay states cross between 12.2 and
       23.4 fF (the !B state is slower below, the B state above). The default
       ``rise_transition`` is the B state's slew over the whole row (171 ps at
       1 fF, 375 ps at 23.4 fF), where the slew of the slowest-delay state
       would have stepped from the !B state's to the B state's at the
       crossing.
     - ``PinArcs.DefaultSlewIsTheWorstSlewNotTheSlowestStatesSlew``,
       ``PinArcs.CrossingInsideAnIntervalKeepsTheBreakpointItNeeds``,
       ``PinArcs.DefaultIsTheWorstInBothOrders``, and signoff ``arcs`` in
       ``make check``. The signoff run on the library of the commit that added
       the multi-state cells passed all 290 arcs items. Its 40 items on the
       default arcs of xor2_1 and mux2_1 each lie within 2.7% or 1.8 ps of the
       slowest state's ngspice value (the closest is mux2_1 A0 to X
       rise_transition at 951.9 ps and 2.4 fF, 63.4 ps against 65.1 ps), and
       signoff reported no bend item. The kit's one-state convention was not
       needed, so ``[models] differs`` has no ``side_states``.
   * - S7
     - A planted fault rebuilt the original sources, because a copied CMake
       tree holds absolute paths.
     - serious
     - A fault configures a fresh tree inside the copy by a relative path
       (``cmake -S . -B build/fault``, since Release 3's corners ``make build
       BUILD=build-fault``, compiled through ccache, row T1), and every test
       and bench runs the binary named by the Makefile's ``PECAN``, set
       through ``BUILD``.
     - ``tests/cases/fault_tree/run`` in ``make check``: it changes the version
       string in a copy, builds ``build-fault`` there, and checks that
       ``make print-pecan BUILD=build-fault`` names a binary that prints the
       copy's string, so ccache did not serve the original's object. The
       four faults were not built when this row was written (``plan:fault:*``).
   * - S8
     - Taking the slew slope as Rd made the driver 1.39 times too slow.
     - serious
     - Divide the slope by ln((1 - lower)/(1 - upper)) and multiply by the
       derate.
     - ``TheveninDriver.RampIntoAKnownRcComesBack`` (tables made from a
       20 ps ramp behind 2.87 kOhm give Rd within 1% at 110 fF; behind
       500 Ohm with a 40 ps ramp at 100 fF the slope rule gives 464 Ohm,
       because the slope then carries the ramp's share of the slew).
   * - S9
     - A 1% solver bound per sink had no usable reference on a short stub.
     - serious
     - Normalise by the net's largest delay at the same threshold.
     - ``CrossingErrorShare.*`` (the normaliser picked in both orders
       of the sinks, 0.99% and 1.01%, bad input), and the ``solver_error``
       spec row. After the fix of X1 the bench's own run gave a worst error
       of 0.0004% of the net's largest delay, and 0.034% after the step
       change of X7 (``reports/solver_bench.md``).

Minor findings of the first review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - Nominal PVT was read from the typical header for every corner.
     - minor
     - ``kit_corner`` names the kit Liberty of the same corner, and the supply
       and temperature of the decks come from that header.
     - ``KitHeader.ReadsEveryFieldOfTheKit``, ``KitHeader.OtherValuesAreReadBack``.
       The fast and slow corners are not built (``pecan:liberty:ff/present``,
       ``pecan:liberty:ss/present``).
   * - M2
     - A run folder handed to a scheduler had no ``PDK``.
     - minor
     - Each run folder holds the deck, the ``.spiceinit`` and a ``run`` script
       that sets ``PDK``, ``PDK_ROOT`` and ``OMP_NUM_THREADS``.
     - ``SpiceRunner.RunDeckReturnsTaggedValue``. ``pecan char --plan`` and
       ``--collect`` are not built (``plan:char:plan_collect``).
   * - M3
     - On the a21oi_2 A1 arc rise and fall come within 2 ps.
     - minor
     - Plant the swap on the B1 arc with A1 and A2 low.
     - ``tests/faults/a21oi_rise_fall_swap.patch`` under ``[[fault]]``, built
       by ``make relib BUILD=build-fault`` in the copy. The signoff run on the
       library with power caught it on
       ``arcs:sg13g2_a21oi_2/tt/delay/B1-Y@!A1&!A2/fall``: 1348 ps in the
       table against 747.9 ps in ngspice at 174 ps and 600 fF.
   * - M4
     - A ``[[fault]]`` names one check and the pi playback has no bound.
     - minor
     - ``pi_swap.patch`` runs the hand calculation with ``says``.
     - The ``pi_swap`` fault in ``signoff/pecan.toml``: its command
       ``make pi-hand-check`` runs ``PiModel.FineUniformLineGivesTheDistributedValues``,
       which prints "uniform line pi model off the distributed values" when
       C1 and C2 are exchanged. The pi playback bench reports its
       differences with no bound.
   * - M5
     - An exactly single-pole node gives 0/0 in the Padé fit.
     - minor
     - Test for finite coefficients first.
     - ``TwoPole.SingleRcFallsBackToItsOnePole`` (m2 = m1² is taken as 0/0
       before the poles are looked at), ``TwoPole.ComplexOrPositivePolesFallBack``,
       and the fallback table of ``reports/rc_models.md``.
   * - M6
     - The kit comparison needs signoff's csv, which ``make lib`` never has.
     - minor
     - ``pecan histogram`` after ``signoff run`` in ``make check``.
     - ``Histogram.*`` (one bin against a hand count written out in the test, on ``tests/cases/histogram/small.csv``,
       the edge rule, and a missing or garbled csv or column), and the
       ``kit comparison histograms`` step of ``make check``
       (``reports/kit_comparison.md``).
   * - M7
     - A stage timed on a default arc can be 43% slow (mux2_1 S).
     - minor
     - Time the conditional arc of the tied state.
     - PECAN: ``Stage.TiedStateTakesItsConditionalArc`` (branch_far's xor2_1
       with B tied low takes the arc when !B, positive unate) and
       ``LibertyTiming.ArcOfTheTiedStateIsTheConditionalOne``. OpenSTA's side
       is not built: ``plan:bench:stage``.
   * - M8
     - line_long exceeded the driver's load axis.
     - minor
     - Nets sized inside the driver's own axis.
     - ``tests/cases/nets/make_nets`` checks every net's wire plus pin
       capacitance against its driver's ``max_capacitance`` before it writes
       anything. The largest, line_buf8, has 235 fF against 2.4 pF.
   * - M9
     - The uniform-line pi values hold only for a distributed line.
     - minor
     - A ladder of thousands of segments or the discrete formulas.
     - ``PiModel.FineUniformLineGivesTheDistributedValues`` (4000 segments,
       C/6, 5C/6 and 12R/25 within 0.1%) and
       ``PiModel.TenSegmentLadderGivesTheDiscreteValues`` (0.1708 C,
       0.4836 R, 0.8292 C).
   * - M10
     - Thresholds in percent would make an 18.6 ps index a 0.31 ps ramp.
     - minor
     - Fractions everywhere inside PECAN.
     - ``Decks.FullRampFromThresholds`` (18.6 ps gives a 31 ps ramp, and
       30/70 thresholds 46.5 ps), ``KitHeader.ReadsEveryFieldOfTheKit``.
   * - M11
     - Two ngspice threads were credited with 1.3 times the speed.
     - minor
     - One thread per session: ``.option num_threads=1`` in both templates and
       ``OMP_NUM_THREADS=1`` in the run script.
     - ``SpiceRunner.RunDeckReturnsTaggedValue`` reads ``OMP_NUM_THREADS=1``
       in the run script. No test counts the threads of a running session.
   * - M12
     - Wire benches would run twice.
     - minor
     - They run only as signoff benches.
     - The solver bench is the ``[[bench]]`` of ``signoff/pecan.toml`` and
       ``make check`` never calls ``make solver-bench``. The other benches are
       not built (``plan:bench:*``).
   * - M13
     - Session memory was never measured, and ngspice keeps every plot.
     - minor
     - Each point ends with ``destroy all``. Peak memory per session is in the
       cost report (55 MB for nand3_1 with 1,566 transients in the committed
       report, from a ``make check`` run on 2 cores).
     - ``reports/characterisation.md`` from ``make lib``.
   * - M14
     - The first point of a sweep has no neighbour for its stop time.
     - minor
     - Ramp plus ten times the load times 10 kOhm.
     - ``Sweep.RetriedPointPassesOnItsThirdRetry`` and
       ``Sweep.PointFailingFourTimesStopsTheCell`` for the retry rule,
       ``Sweep.BrokenPointStopsWithoutARetry`` for a failure that no longer
       run cures, and the retried-points column of
       ``reports/characterisation.md``.
   * - M15
     - No ``internal_power`` although signoff compares energy.
     - minor
     - Supply charge in the same transients: the charge drawn from VDD
       from the start of the input edge to just before the stop time, less
       the charge the load took where the supply charged it, times VDD, less
       the supply's static power over the window. The load's charge is
       taken from the output's own change over the window, so an output not
       yet settled at the stop time leaves the energy as it is.
     - ``InternalEnergy.*`` (hand calculations), ``PinPower.*``, and
       ``PowerChecks.Inv1RiseEnergyAgainstASecondSimulation``, which
       simulates sg13g2_inv_1 A falling at 174 ps into 23.4 fF again over a
       5 ns window at a 0.5 ps step and holds the written rise_power within
       5% of it. Signoff ``arcs`` compares the rise plus fall energy of each
       cell.
   * - M16
     - Tables can exceed 13 breakpoints per axis.
     - minor
     - Pruning keeps only the needed breakpoints.
     - ``Prune.PlaneKeepsOnlyBaseBreakpoints``, ``Prune.BentRowKeepsOnlyThatRow``,
       ``Prune.BentColumnKeepsOnlyThatColumn``, the limit cases
       ``Prune.RelativeLimitJustInsideDrops``, ``RelativeLimitJustOutsideKeeps``,
       ``AbsoluteLimitJustInsideDrops``, ``AbsoluteLimitJustOutsideKeeps``. The
       committed library's tables hold 7 to 11 transitions and 8 to 12 loads.

Findings on the input capacitance
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - Pin capacitance counted the Miller charge that flows after the delay
       threshold. The first library wrote 3.75 fF for sg13g2_inv_1 A (charge
       over swing), and an sg13g2_inv_1 driver with a 50 ps ramp was 11.5%
       (falling input) and 12.6% (rising input) slower into a capacitor of
       that value than into the real pin. sg13g2_nand3_1 B was 10.5% and
       11.8% slower.
     - serious
     - The charge from the start of the input's edge to its delay threshold,
       over the voltage change to it, per edge and side state, at the
       template's seven transitions with the output at the smallest and the
       middle load. ``capacitance`` is the mean of all runs, and
       ``rise_capacitance`` and ``fall_capacitance`` the means per edge.
       ``[models] differs`` names ``capacitance`` with this definition. In
       the ``make check`` run on the rebuilt library the falling inputs pass
       the 3% delay equivalence (+2.80% for sg13g2_inv_1 A, +2.68% for
       sg13g2_nand3_1 B), and the rising inputs miss it (+3.55% and +3.90%, +3.59% and +3.97% since the charge tolerance of row K5-2, and +3.58% and +3.96% since the shorter capacitance runs of the K6 rows).
       The written rise value is a mean over the whole transition axis, and
       the slow edges draw more charge before the threshold (sg13g2_inv_1 A
       rises from 2.50 fF at the fastest to 3.18 fF at the slowest edge,
       both with the smallest load).
     - ``CapacitanceMeasure.PlainCapacitorEqualsChargeOverSwing``,
       ``CapacitanceMeasure.MillerChargeAfterTheThresholdIsLeftOut``,
       ``CapacitanceMeasure.RangesInBothOrders``,
       ``CapacitanceMeasure.MissingChargeNamesCellPinAndEdge``,
       ``Decks.CapacitanceLinesMustBePresent``, the ``Equivalence.*`` tests,
       and ``pecan delay-equivalence`` in ``make check``
       (``reports/delay_equivalence.md``). The two rising-input misses stand
       as ``plan:char:delay_equivalence:sg13g2_inv_1/A/rise`` and
       ``plan:char:delay_equivalence:sg13g2_nand3_1/B/rise``.
   * - L2
     - Ramp tables and single pin capacitances cannot show receiver and
       waveform effects. sg13g2_buf_8 driven by an inverter with three
       receivers timed 19.5% fast in a six-stage chain.
     - serious
     - Measured by the five-stage path bench with transistor receivers.
       Driver waveform shaping and CCS receiver capacitances come in
       Release 3.
     - The receiver share of every stage error is measured by the stage
       bench, which runs each stage a second time with the receivers as
       their written pin capacitance (``reports/stage_bench.md``); in the
       ``make check`` run it lay between -1.63 ps (line_long, rise at
       2507.4 ps) and +0.32 ps. The five-stage path bench, where each stage
       is driven by a real edge and loads real pins, runs every stage past
       the stage bound again alone under a ramp, into its real receiver and
       into its pin capacitance, and splits the miss into its waveform,
       receiver and model shares (``reports/path.md``). In its runs PECAN's
       path error was 0.575 of the 10% bound, and the a21oi_2 stage to the
       mux2_1 was 10.7 to 11.0% fast for rising inputs (4.9% for falling
       ones), nearly all of it the waveform share (-19.8 ps of -19.1 ps).
       Driver waveforms and CCS receivers are not built:
       ``plan:r3:driver_waveform``, ``plan:r3:ccs_receivers``.
   * - L3
     - The documents stated only ramp-fed stages. Fed by sg13g2_inv_1,
       sg13g2_buf_8 timed 15.8% fast on line_short at ss.
     - serious
     - Stated in ``plan:r3:driver_waveform`` and the README.
     - A single rerun of the stage decks, not committed.

Second reading of the plan
--------------------------

These cases were found by reading the plan and the specification, with no
simulation. Each held for the plan as read.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2.1
     - Rd taken from the load slope of a bilinear slew table jumps at every
       load breakpoint. With a breakpoint at 100 fF, slopes of 2.0 and
       2.6 ps/fF either side give Rd of 1.44 or 1.88 kOhm, and on a pi of
       C1 = 44.5 fF, R = 1 kOhm, C2 = 80 fF the equal-charge update sends Ceff
       to the other side of the breakpoint each round, so round 20 ends in an
       error on a valid net.
     - serious
     - Rd continuous in load (slopes interpolated between interval centres),
       Ceff solved by bracketing, and a test whose Ceff lies across a load
       breakpoint.
     - ``TheveninDriver.RdIsContinuousAcrossALoadBreakpoint`` and
       ``EffectiveCapacitance.OnALoadBreakpointItMatchesAnIndependentRun``
       (the pi of this row under tables with those slopes converges in 6
       steps to 101.82 fF, inside the 75 to 125 fF span where Rd blends the
       two slopes, against 101.81 fF from an independent run with its own
       slopes and 0.01 ps Runge-Kutta steps).
   * - R2.2
     - Leakage, internal power, pin capacitance and the two-pole response had
       no one-point value check, so each could ship at twice its value with
       every row passing.
     - serious
     - Pin capacitance of sg13g2_inv_1 A is compared with the thin-oxide area
       it drives (4.03 fF in the hand calculation written out in the test,
       2.80 fF in the committed library) and with the delay-equivalence check
       (L1). The leakage of sg13g2_inv_1 in both states is compared with a DC
       run of its two transistors as separate devices, and one internal
       energy with a second simulation of the same point. The two-pole
       crossing gets its comparison when it is built.
     - ``PinCapacitance.Inv1AgainstGateArea`` (bounds 0.45 and 1.2 of the
       hand value), ``PowerChecks.Inv1LeakageAgainstItsTransistorsAlone``
       and ``PowerChecks.Inv1RiseEnergyAgainstASecondSimulation`` (each
       within 5%). Not built: ``plan:rc:two_pole``.

Found while building Release 1
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The kit keeps the smallest load of every drive strength at 1 fF
       (sg13g2_buf_8 runs 0.001, 0.1872, ... 2.4 pF), so the template axis
       times 8 starts at 8 fF and the axis check stopped the first
       characterisation of buf_8.
     - serious
     - The first breakpoint stays the template's, the others are scaled.
     - ``Grid.Buf8LoadAxisReachesKitAxis`` and the axis check on every
       ``make lib``.
   * - P2
     - ngspice 45 resolves a relative ``.include`` in the folder it runs in,
       then on the ``.spiceinit`` source path, and only then beside the
       including file, so a walk that looks beside the including file first
       can hash a different copy than the one simulated.
     - minor
     - The walk follows ngspice's order.
     - ``SpiceInputs.RunFolderComesBeforeSourcePath``,
       ``SourcePathComesBeforeIncludingFolder``, ``IncludingFolderIsTheLastResort``.
   * - P3
     - A failed ``.measure`` prints an empty value, so a whitespace split of
       ``PT`` lines shifted the next field into its place and a failed delay
       would have read the stop time.
     - serious
     - Every printed field carries its name (``delay=``, ``first=``).
     - ``Decks.ReadPointsRejectsMissingAndGarbledFields``,
       ``Decks.CapacitanceLinesMustBePresent``, ``Levels.MissingLevelFails``.
   * - P4
     - A stop time scaled by the load ratio of neighbouring points gave
       sg13g2_buf_8, whose first load interval is 1 to 94 fF, 0.40
       core-seconds per transient.
     - minor
     - Linear extrapolation of the last two end times and slews in load, with
       an assumed 10 kOhm for the second load. buf_8 then cost 0.036 s in a
       ``pecan char`` run on this machine, and 0.033 s on the 19-load grid of
       D1 in the ``make lib`` run of the committed report.
     - ``reports/characterisation.md`` from ``make lib``.
   * - P5
     - Yosys's ``synth`` and ``abc`` run ABC's ``scorr``, which warns that a
       design without registers is combinational, so the adder test could not
       pass the no-warning rule.
     - minor
     - ``synth -noabc`` and ABC's default Liberty script without ``scorr``.
     - ``tests/cases/adder4/run`` in ``make check``.
   * - P6
     - The signoff run of the four cells on 13 x 13 tables picked a
       between-grid point of sg13g2_nand3_1 A to Y fall at 2196 ps and
       6.6 fF, where the table was 4.0% (delay) and 4.1% (slew) below ngspice,
       inside the 5% bound but the closest of the 63 arc items. It lies in the
       last transition interval and the first load interval.
     - minor
     - The quarter-spaced loads of D1. In the signoff run on the 19-load
       tables the nearest between-grid point of that arc (2196 ps, 5.2 fF)
       is 0.5% (delay) and 1.0% (slew) below ngspice.
     - ``signoff run`` in ``make check`` (arcs items of
       ``sg13g2_nand3_1/tt/*/A-Y/fall/between``).
   * - P7
     - After pruning, the closest arcs item of the signoff run on the
       eight-cell library is sg13g2_a21oi_2 B1 to Y rise with A1 and A2 low, at
       951.9 ps and 3.862 fF: the table gives 120.7 ps against 125.1 ps in
       ngspice, 3.5% or 0.70 of the bound. The point lies midway between the
       first two simulated loads (1 and 6.725 fF), which both stay in the
       table, so pruning does not widen that interval.
     - minor
     - None. The margin of 2.5% holds only at simulated points.
     - ``signoff run`` in ``make check`` (arcs items of
       ``sg13g2_a21oi_2/tt/*/B1-Y@!A1&!A2/rise/between``).
   * - P9
     - Leakage taken as the supply current times the supply left out the
       gate current of inputs held high, which is dissipated in the cell
       too. On sg13g2_a21oi_2 with every input high the supply alone gave
       44.4 pW against 194.5 pW from every source in signoff's run, and
       sg13g2_inv_1 with A high 54.1 pW against 79.5 pW.
     - minor
     - ``leakage_power`` is the static power that the supply and the inputs
       held high deliver. The internal energy still takes off only the
       supply's part, because only the supply's charge is counted in it.
     - ``Leakage.InputsHeldHighCountInTheStaticPower``,
       ``PowerChecks.Inv1LeakageAgainstItsTransistorsAlone`` (both states).
   * - P10
     - The first sweep with the supply measures failed on 190 points of
       sg13g2_nand2_1 alone: ``find`` at the stop time was out of interval
       wherever the last time point fell short of it.
     - minor
     - The supply window ends a hundredth of a step before the stop time, and
       the point prints that end. That end was still printed to six digits,
       so on sg13g2_or4_1 it came out as the stop time itself and ``find``
       failed again (row K1).
     - ``Decks.ReadPointsRejectsMissingAndGarbledFields``, and ``make lib``
       with 3 retried points; row K1 for the window that replaced it.
   * - P11
     - The fall energy of single-stage cells is negative at small loads
       (sg13g2_inv_1 A at 18.6 ps and 1 fF: -1.25 fJ), because the rising
       input pushes charge through the PMOS gate overlap into VDD. The kit
       writes both edges positive and about equal (1.5 fJ each). At that
       point our rise plus fall (3.03 fJ) equals the kit's sum and signoff's
       3.02 fJ, but over the 7 x 7 grid ours divided by the kit's runs from
       0.99 to 1.44 for sg13g2_inv_1, 1.06 to 1.61 for sg13g2_nand2_1 A and
       0.82 to 1.01 for sg13g2_buf_8, in the reviewer's comparison (row W2).
     - none
     - None. The definition counts the supply's charge per edge, as signoff
       does for the sum.
     - Signoff ``arcs`` energy items in ``make check``.
   * - P12
     - The plan takes the wire values from the flow platform's
       ``set_wire_rc`` figures (2.07 Ohm and 0.173 fF per um), and the issue
       from the kit's own files for a named layer.
     - none
     - ``make_nets`` reads Metal2 from the kit's technology LEF at its
       default width: 0.515 Ohm and 0.0930 fF per um. It prints the file,
       the layer and the values, and every generated file names the
       generator.
     - The generator's output, and ``tests/cases/nets/sta_read`` in ``make
       check``.
   * - P13
     - With the kit's Metal2 the ratio of wire to driver resistance cannot
       span 0.05 to 2 with the plan's nets. The first pairing gave 0.021
       (line_short on sg13g2_inv_1), and line_buf8, 2.5 mm on sg13g2_buf_8
       as the plan fixes it, gives 3.65.
     - minor
     - line_short is driven by sg13g2_buf_8 and branch_near by
       sg13g2_a21oi_2, which brings the smallest ratio to 0.058
       (branch_far). line_buf8 stays at 3.65.
     - The sizing table printed by ``make_nets``.
   * - P14
     - The first solver bench set the ngspice step from the net's time
       scale, so line_short under the 2507 ps ramp took 80 s of ngspice for
       a net whose wire delay is below a picosecond.
     - minor
     - The reference's largest step is a thousandth of the ramp, and
       ngspice's own error control refines it at the ramp's corners. The
       signoff run of the bench then took 24 to 681 ms of ngspice per net
       and source (line_buf8 under the 96.6 ps ramp the longest).
     - ``reports/solver_bench.md``.
   * - P15
     - Signoff runs a command bench once per corner of the specification at
       the same time, although the solver bench simulates no corner. The
       three runs shared one work folder and one of them failed reading
       another's ngspice output.
     - minor
     - The bench works and writes its report in its own ``SIGNOFF_DIR``.
     - Signoff ``spec`` in ``make check``.
   * - P16
     - Once the configuration held a ``[[spec]]`` row, signoff stopped
       failing ``ff/present`` and ``ss/present`` for the corners without a
       library and asked for their pending rows to go.
     - minor
     - The two corners stand under our own keys, ``plan:r3:corner_ff`` and
       ``plan:r3:corner_ss``, as ``tool:`` rows, because the run then ends
       ``SIGNOFF PASS`` with two corners of the specification unbuilt.
       ``pecan pending-check`` in ``make check`` stands in: it fails when a
       corner of the specification has neither a lib nor such a row.
     - ``PendingCorners.*``, and the ``pending`` step of ``make check``.
   * - P8
     - With two workers the sessions were started in cell order, so the
       longest one (sg13g2_mux2_1, 250 core-seconds) started last. ``make lib``
       with ``JOBS=2`` took 353 s from an empty cache.
     - minor
     - The pool starts jobs in order of falling point count.
     - ``SpiceRunner.LargestJobStartsFirst``.

Review of the Release 1 changes
-------------------------------

The reviewer was given the requirements and the changes P1 (first load
breakpoint), P4 (stop time and step in the session), P2 (include search
order) and R2.1 (the rule for Ceff), and worked cases with ngspice runs on the
kit cells, strace of a trimmed deck and a small simulation of the driver.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With the first load interval of sg13g2_buf_8 split once (1, 94.1 and
       187.2 fF), cell_fall at 18.6 ps and 24.3 fF interpolates 3.21 ps
       (5.03%) below ngspice, 1.01 times the 5% or 2 ps bound. A 33-load
       ngspice sweep of that interval (a scratch deck, not committed) gave 0.59
       of the bound with the interval split in four and 0.28 split in eight.
       The same sweep on sg13g2_nand3_1 A fall at 2196 ps (P6) gave 0.85,
       0.36 and 0.13.
     - serious
     - Every arc gets quarter spacing in the first two dense load intervals,
       so the first kit interval is split in eight and a table has 19 loads.
       The plan had these points for multi-state arcs only.
     - ``Grid.DenseLoadAxisQuartersFirstTwoIntervals``, and signoff ``arcs``
       in ``make check``.
   * - D2
     - A point whose crossings were not found left the chain's end time at
       its old value, so every later load of that row stopped at the ramp's
       end and failed its three retries. ``pecan char`` stopped on
       sg13g2_dlygate4sd3_1. mux2_1 with S rising reaches its second slew
       threshold 160 ps after the ramp starts, beyond the 131 ps that the
       first point's rule allows.
     - serious
     - The crossings are set to -1 before each measure, the reader refuses
       anything not after the ramp's start, and a failed point hands its own
       stop time to the next, so the chain keeps growing and the retry
       doubles it.
     - ``Decks.FailedPointMovesTheChainOn``,
       ``Decks.ReadPointsRejectsMissingAndGarbledFields``. A ``pecan char``
       run on sg13g2_dlygate4sd3_1 completed with 4 retried points.
   * - D3
     - A chain whose first point failed took the previous chain's last end
       time, so one point of sg13g2_dlygate4sd1_1 ran to 8.16 ns at 1.55 ps
       steps for an output that settled by 202 ps.
     - minor
     - The fix of D2.
     - ``Decks.FailedPointMovesTheChainOn``.
   * - D4
     - No measure was found to pass on a wrong crossing and no step too
       coarse. buf_8 at 2507 ps and 1 fF with the session's 3.3 ps step gave
       332.061 ps against 332.037 ps at 0.2 ps.
     - none
     - None needed.
     - The reviewer's ngspice runs.
   * - D5
     - ngspice looks for a relative include in the folder it runs in first. A
       stray copy of sg13g2_moslv_parm.lib in a worker folder was simulated
       while the walk hashed the kit's file, so a stale cache entry could be
       reused.
     - serious
     - ``run_deck`` empties its folder before it writes the deck, so nothing
       can be found there, and the walk is given that worker folder.
     - ``SpiceRunner.RunDeckEmptiesRunFolderFirst``,
       ``SpiceRunner.StaleIncludeInRunFolderIsNotFound``,
       ``SpiceRunner.RunFolderHoldingCurrentFolderIsRefused``.
   * - D6
     - Every run also reads ngspice's own spinit and the code models it
       loads, and ngspice's scripts folder comes first on the source path,
       while the walk hashed none of them and hard-coded two of the five
       source folders of the kit's ``.spiceinit``.
     - minor
     - The walk hashes spinit and its code models, and builds the source path
       from ngspice's scripts folder and the ``sourcepath`` lines of spinit
       and the ``.spiceinit``. The run script sets ``SPICE_SCRIPTS`` to the
       folder of the hashed spinit.
     - ``SpiceInputs.HeaderChangesWithCodeModel``, ``HeaderChangesWithSpinit``,
       ``MissingCodeModelThrowsNamingItAndSpinitLine``,
       ``SourcePathFollowsSetcsLinesInEitherOrder``,
       ``RealKitSourcePathStartsWithScriptsFolder``,
       ``SpiceRunner.RealKitSourcePathMatchesNgspiceList``.
   * - D7
     - The R2.1 example holds only if each model's charge is counted to its
       own 50% crossing (101.7 and 98.4 fF); counted to the pi's 50% time
       both values lie below 100 fF. With slopes interpolated between interval
       centres the iteration converges to 100.63 fF.
     - minor
     - The plan then changed the rule to equal 50% crossings at the driver
       pin (Q2), so the 100.63 fF of the charge rule is no longer the
       figure. The test's tables (slews of 70 ps plus 2.0 ps/fF up to 100 fF,
       and 2.6 ps/fF after) give 101.82 fF.
     - ``EffectiveCapacitance.OnALoadBreakpointItMatchesAnIndependentRun``.
   * - D8
     - The bracket [C1, C1 + C2] always changes sign, so bracketing fails only
       where the driver cannot be fitted: a table slew below the step response
       of Rd into C, which holds at 766 points of the kit's ebufn, einvn and
       dllr cells and at none of our eight cells. A Ceff below 1 fF needs a C1
       below 1 fF.
     - minor
     - A named error at such a bracket end, and extrapolation with a flag
       below the table, written into the pending row.
     - Not built: ``plan:dcalc:ceff``.
   * - D9
     - Found while fixing D6. ngspice 45 also appends the folder of every file
       it has read to the source path. A deck that included ``/h/h.inc`` and
       then ``/g/top.inc``, whose ``y.inc`` exists in both folders, read
       ``/h/y.inc`` while the walk would hash ``/g/y.inc``.
     - minor
     - None yet. Every include of the kit resolves through the source path
       before such folders are reached, so the cell decks are not affected.
     - Open: ``plan:spice:read_folders``.

Review of the conditional arcs and pruning
------------------------------------------

The reviewer was given the requirements for conditional and default arcs and
for pruning, and the change that built them. It dumped the 136 dense 13 x 19
tables of the eight cells from the cache (108 side states and 28 merged
defaults), ran the pruning and the merge on them and on 300 random tables,
and read the committed library with OpenSTA. It did not run signoff, Yosys or
an SDF round trip. The library of that change held every dense point within
the limit (worst miss ratio 0.999), kept every kit breakpoint, and pruned a
table in at most 2 ms. The senses, the writer's templates and the merge of
ties and negative values held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The plan drops an added breakpoint when interpolation from its
       neighbours reproduces every point on it. Taken one breakpoint at a
       time, that rule missed on 132 of the 136 tables by up to 4.82 times the
       limit, because neighbouring breakpoints were dropped together. A 50 ps
       bow over the first load interval of a 1 ns plane kept 3 loads and
       missed by 1.90 times the limit.
     - none
     - The code's criterion stands: every simulated point lies within the
       limit of the written table.
     - ``Prune.BowOverTheFirstLoadIntervalMeetsTheLimitEverywhere``.
   * - C2
     - The pruned table depended on which axis is the row. On sg13g2_a21oi_2
       A2 fall_transition (A1 high, B1 low) an exact tie kept a row, giving
       10 x 10 where the transposed table kept 8 x 10. 13 of the 136 tables
       differed when transposed. The header comment claimed the result did not
       depend on the axis order.
     - minor
     - The claim is gone, and the comment in ``src/nldm/prune.h`` states that
       an exact tie puts back the row. The removal pass of C3 takes out what a
       tie added without need.
     - ``Prune.EveryAddedBreakpointIsNeeded``.
   * - C3
     - 15 added breakpoints in 11 tables could each be removed with every
       point still within the limit (sg13g2_buf_8 A cell_rise at 47.55 fF,
       sg13g2_a21oi_2 A1 cell_rise at 951.9 ps).
     - minor
     - After the breakpoints are put back, a pass takes out, one at a time,
       any added breakpoint whose removal keeps every point within the limit.
     - ``Prune.EveryAddedBreakpointIsNeeded``.
   * - C4
     - The written default arc lay below a written conditional arc between
       breakpoints: sg13g2_mux2_1 A0 cell_fall by 5.71 ps (1.17%) at 1885 ps
       and 23.4 fF, sg13g2_xor2_1 B cell_rise by 2.74 ps. At shared
       breakpoints it was never lower.
     - minor
     - The default table keeps every breakpoint of its conditional arcs, and
       its value at each breakpoint is the greatest of their interpolated
       values, so that between breakpoints it is never below any of them.
       Breakpoints are added to it where it misses the simulated worst case.
     - ``PinArcs.DefaultNeverLiesBelowAConditionalArc``.
   * - C5
     - ``sdf_cond`` was written without the parentheses of the kit's form
       (``(A1 == 1'b0 && A2 == 1'b0)``). OpenSTA's SDF reader ignores only
       blanks when it matches a condition, so an SDF written to the kit's
       convention would not annotate our arcs.
     - minor
     - ``sdf_cond`` is written in the kit's form.
     - ``CellArcs.SdfCondInTheKitsForm``.
   * - C6
     - Repeated base breakpoints gave the misleading error that an axis has
       one point, and the test just outside the 1 ps limit asserted only that
       something was kept.
     - minor
     - Base breakpoints must increase, with their own error, and the test
       names the row and column kept.
     - ``Prune.BaseBreakpointOffTheDenseAxisFails``,
       ``Prune.AbsoluteLimitJustOutsideKeeps``.

Review of the input capacitance change
--------------------------------------

The reviewer was given the requirements for the input capacitance and the
delay-equivalence check, and the change that built them. It ran the unit tests,
``pecan delay-equivalence`` on the committed library and on the library before
the change, ``pecan char`` on sg13g2_inv_1, scratch ngspice decks of the
capacitance runs and of the check, and three mutations of the code. It did not
run ``make check`` or other corners. The integration window matched the
measured threshold crossing for both edges at 18.6, 96.6 and 2507 ps, a step
ten times finer moved a charge by at most 0.48%, failed measures reached the
readers as failures, the ports were wired in the subcircuit's order, and every
figure in ``signoff/pending`` and row L1 was reproduced.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A pending row per pin let any miss of either edge pass. With the
       library from before the change and the rows as committed, all four
       edges missed by 10.5 to 12.6% and the check still exited 0.
     - serious
     - Rows are per edge (``CELL/PIN/rise``), each reason starts with the
       measured error, and a listed edge whose error has moved more than 0.2
       points from that figure fails, as does a listed edge that passes. The
       library from before the change now fails on all four edges.
     - ``Equivalence.FailuresHonourThePendingList``,
       ``Equivalence.ListedMissesNeedTheirFigure``.
   * - V2
     - The rising misses are genuine. A capacitor of 2.50 fF zeroes the
       rising error on sg13g2_inv_1 A, which is the run at 18.6 ps and 1 fF,
       and the driver's output slew in the check is 20.3 ps. The written mean
       spans 2.50 to 3.18 fF over transitions and is 2.75 fF at 18.6 ps with
       the middle load, because the receiver's lightly loaded output moves
       during the edge.
     - minor
     - The pending reasons name the spread over transitions and loads.
     - ``plan:char:delay_equivalence:sg13g2_inv_1/A/rise``,
       ``plan:char:delay_equivalence:sg13g2_nand3_1/B/rise``.
   * - V3
     - The receiver's load decides the verdict. With the receiver at the
       middle load (64.8 fF) the reviewer's run of the check gave +1.11% and
       +0.93% (sg13g2_inv_1 A, falling and rising input) and +1.42% and
       +2.91% (sg13g2_nand3_1 B), all passing.
     - minor
     - The smallest load stays, as the harder case. The report and the
       ``[models] differs`` reason state it.
     - ``reports/delay_equivalence.md`` header, ``signoff/pecan.toml``.
   * - V4
     - Read as a 50 ps 20 to 80% slew (83 ps rail to rail) the check gave
       +2.48% and +2.89% on sg13g2_inv_1 A and +2.40% and +3.56% on
       sg13g2_nand3_1 B.
     - minor
     - The report and the reason say 50 ps from rail to rail.
     - ``reports/delay_equivalence.md`` header, ``signoff/pecan.toml``.
   * - V5
     - A pending row for an edge the check does not run (a misspelt pin) was
       ignored.
     - minor
     - Such a row fails the check.
     - ``Equivalence.FailuresHonourThePendingList``.
   * - V6
     - Mutants that used the rising threshold for both edges, or the output
       thresholds as the trigger, passed every test, because the fixtures had
       50% everywhere.
     - minor
     - The tests use unequal thresholds.
     - ``Decks.CapacitanceIntegratesToTheThreshold`` (40% falling threshold),
       ``Equivalence.DeckWiresDriverAndReceiverInPortOrder`` (45, 55, 40 and
       60%).
   * - V7
     - The charge's magnitude was taken, so a rising run that printed a
       positive charge would have been accepted.
     - minor
     - A rising input must draw a negative charge from its source and a
       falling one a positive charge, or the run fails naming cell, pin and
       edge.
     - ``Decks.CapacitanceLinesMustBePresent``.
   * - V8
     - ngspice clips an integration window that ends after the stop time
       without failing.
     - none
     - The threshold crossing always lies inside the ramp, and a threshold
       that leaves no window stops the deck's generation.
     - None needed.

Review of the power, linear fit, histograms and fault
-----------------------------------------------------

The reviewer was given the requirements for the linear fit, the monotonicity
report, the playback, the histograms, leakage, internal power and the
sg13g2_a21oi_2 fault, and the changes that built them. It ran the unit tests,
``pecan char`` on sg13g2_inv_1, its own ngspice decks for energy, leakage and
one playback point, OpenSTA ``read_liberty`` and ``report_power``, and
independent fits and bin counts in Python. It did not run ``make check``,
signoff or the fault build. Every fit comment matched an independent least
squares fit, the histogram matched an exact count of the 10,375 rows, the
playback point matched its own run (141.53 ps against 141.524 ps), and a DC
run of sg13g2_a21oi_2 reproduced the leakage of two states. It found the
deviation of P9 (leakage from every source) right, and the supply's part alone
in the energy consistent with the supply's charge.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The default ``internal_power`` of a multi-state pin took rise and fall
       point by point from different states. On sg13g2_xor2_1 A at 18.6 ps
       and 1 fF its rise plus fall was 23.62 fJ against 9.82 fJ and 14.47 fJ
       for the two states, and OpenSTA's ``report_power`` of one toggling
       xor2_1 read 24% high (79.84 nW against 64.60 nW with one state whole).
     - serious
     - The default is one state whole, the one whose rise and fall energies
       sum highest over the grid, as the kit writes it.
     - ``PinPower.StatesGetWhenAndTheDefaultIsOneStateWholeInBothOrders``.
   * - W2
     - Row P11 claimed from one point that our rise plus fall matches the
       kit's sum. Over the grid the ratio runs from 0.82 to 1.61.
     - minor
     - P11 states the spread.
     - Row P11.
   * - W3
     - The energy check covered only the rising edge, and its comment gave
       the internal part as about 2 fJ where the written value is 4.4 fJ.
     - minor
     - A second check on the falling edge (written -1.1 fJ), and the comment
       corrected.
     - ``PowerChecks.Inv1FallEnergyAgainstASecondSimulation``.
   * - W4
     - The README listed reports that were not committed.
     - minor
     - The reports of a ``make check`` run are committed.
     - ``reports/``.
   * - W5
     - ``make check PECAN=...`` would have reached the fault's build through
       MAKEFLAGS, rewriting the faulted library with the unpatched binary.
     - minor
     - ``make relib`` names ``$(BUILD)/pecan`` directly.
     - Signoff ``faults`` in ``make check``.
   * - W6
     - ngspice clips an integral past the last time point without failing,
       so only the ``find`` at the window's end catches a short window.
     - none
     - A comment in the deck code says so.
     - ``Decks.ReadPointsRejectsMissingAndGarbledFields``.
   * - W7
     - Row M13 quoted an older report (43 MB, 1,488 transients).
     - minor
     - Updated from the committed report.
     - Row M13.

Review of the SPEF reader, test nets, solver and solver bench
-------------------------------------------------------------

The reviewer was given the requirements for the test nets, the SPEF reader,
the transient solver, the solver bench and the fF-as-pF fault, and the changes
that built them. It ran the unit tests, its own probe of the library against
ngspice at tight tolerances, ``make_nets`` into a scratch folder (all 30
files came out byte for byte), ``sta_read``, twelve SPEF files of its own and
``pecan solver-bench`` twice. It did not run ``make check``, signoff or the
fault build. The solver agreed with its ngspice runs within 0.002% of the
largest delay on all ten nets under a rising and a falling ramp and behind a
1 MOhm source, and with every capacitance a thousand times larger a pair took
at most 650,000 steps and 8.2 s, so the fault is caught on a value.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - The reference crossings were printed by ``echo`` as absolute times to
       six digits. On line_short under the 2507 ps ramp the 80% crossing
       3.353440 ns came out as 3.35344 ns, so the reported 0.1973% was the
       reference's rounding of a 0.24 ps wire delay. Moving the source's
       start from 10 to 10.005 ps, with the solver unchanged, gave a worst
       error of 1.926% and failed the bench.
     - serious
     - ngspice measures each sink's delay from the source's own crossing of
       the same threshold, which keeps six digits of the delay itself. The
       worst error became 0.0004%.
     - ``SolverBench.ReadsEveryDelayToItsOwnDigits``,
       ``SolverBench.DeckDrivesTheTwinDirectlyOrBehindItsResistance``, and
       the ``solver_error`` spec row.
   * - X2
     - Rows S9 and P14 quoted figures that the files did not give, and the
       bench report was not committed.
     - minor
     - The rows quote the bench's own run, and the report is committed.
     - Rows S9 and P14, ``reports/solver_bench.md``.
   * - X3
     - The normalisation by the net's largest delay lets a short stub's own
       error reach many times its delay (branch_unbalanced: a 2.4 fs stub
       beside a 30.7 ps branch may be off by 307 fs), and behind the 1 kOhm
       source line_short's 0.24 ps of wire in a 9.54 ps delay could be 40%
       wrong and pass.
     - minor
     - None. This is the specification's normalisation (S9), chosen so that
       a stub does not demand femtosecond agreement. The far sink is judged
       in full.
     - Named in the closing note of the issue.
   * - X4
     - A node named only in ``*RES`` (``n:99``, in no ``*CONN`` or ``*CAP``
       line) was accepted.
     - minor
     - Refused with file, line and net.
     - ``Spef.NodeOnlyInResFails``.
   * - X5
     - A zero-ohm resistor was accepted by the reader and refused only by the
       solver, without file or line.
     - minor
     - Refused by the reader with file, line and net.
     - ``Spef.ZeroOhmResistorFails``.
   * - X6
     - OpenRCX's ``*N`` coordinate lines in ``*CONN`` were refused as an
       unexpected keyword.
     - minor
     - They are skipped.
     - ``Spef.CoordinateLinesAreSkipped``.
   * - X7
     - The solver took 45 s against ngspice's 5.2 s over the 40 pairs, and
       fanout3_balanced under the 2507 ps ramp 6.3 s against 46 ms, because
       the plan's step rule holds the step to a two-thousandth of the net's
       time scale for the whole ramp.
     - minor
     - The plan was changed. The step is now set by the trapezoidal rule's
       local truncation error, held to 10⁻⁵ of the swing at every node, and
       taken from powers of two of a base step of a millionth of the run, so
       that each size is factored once (sparse LDLT). In the signoff run of
       ``make check`` on 2 cores at this change, the bench's three runs (one
       per corner of the specification, at the same time) gave medians of
       45.9, 40.9 and 40.2 times ngspice's speed, and signoff took 40.2. The
       slowest pair was 4.1 times (line_mid behind 1 kOhm, 13 ms of wall time
       for 168 steps while the three runs shared two cores). Each pair took
       66 to 209 steps and at most 36 factorisations over both runs. The
       worst error rose from 0.0004% to 0.034% of the net's largest delay.
     - ``TruncationError.*`` (the estimate on a cubic, a step just under the
       tolerance kept and one just over retaken, three quiet steps doubling
       the size), ``Transient.SlowRampOnAHundredSegmentLineTakesAFewHundredSteps``
       (132 steps), ``Transient.EachStepSizeIsFactoredOnce``, and the
       ``solver_speedup`` spec row at 10 or more in the signoff run of
       ``make check``, with ``reports/solver_bench.md`` from that run.
   * - X8
     - A 10 um sink beside a 2 mm branch that ends at no sink failed the
       half-step check at 6.2% under a step source, and ramps took 24 to
       38 s.
     - minor
     - The step follows each node as it moves, so a fast stub is integrated
       finely only while it moves. The half-step check also judged every
       node against the sinks' largest delay, so a branch that ends at no
       sink was held to the stub sink's femtosecond delay. Each node is now
       judged against the larger of that delay and its own.
     - ``Transient.StubBesideALongBranchMatchesItsEigenmodes`` (a step and
       the seven template ramps against the net's exact modal response,
       every node within 0.1%), ``Transient.LopsidedStepMatchesBothSingleRcs``
       (1 Ohm to 1 pF beside 1 kOhm to 1 fF), and
       ``Transient.HalfStepDisagreementNamesTheNet`` (the check still fails
       at a tolerance of 0.1). The replay checks the step sequence that was
       taken, not the step control itself (Y3), and rows Y1 and Y2 found two
       more cases that the first version of this change missed.
   * - X9
     - line_buf8's wire-to-driver ratio is 3.65, above about 2.
     - minor
     - Recorded in P13.
     - Row P13.
   * - X10
     - ``sta_read`` compares only the wire capacitance OpenSTA annotates, so
       a resistance-unit error in a SPEF would pass it.
     - minor
     - ``sta_read`` compares the Elmore delay that OpenSTA's
       ``dmp_ceff_elmore`` calculator keeps for each sink
       (``sta::find_elmore``, which ``help`` does not list) with
       ``pecan elmore``. PECAN's figure must lie between the mean of
       OpenSTA's rise and fall figures at min and at max, within 0.1%,
       because OpenSTA loads each sink with the bounds of the pin
       capacitance ranges and PECAN with the mean of the written values. The
       widest bracket is 1.23 to 1, and one wider than 2 to 1 fails, so a
       factor of 10 is caught. Both readers follow ``*R_UNIT``, so
       ``pecan elmore`` also refuses a SPEF whose total resistance differs
       from its SPICE twin's, which is written in plain ohms.
     - ``tests/cases/nets/resistance_unit_fault`` in ``make nets-sta``
       (``*R_UNIT 1 OHM`` planted in a copy of line_long, and Elmore delays
       times 10 and 0.1 on every net), ``StaRead.MissingLibraryFails``,
       ``StaRead.MissingStaFails`` and ``BenchNets.ElmoreCommand*``.

Review of the solver's step control
-----------------------------------

The reviewer was given the requirements for the step set by the local
truncation error and the change that built it. It compared the solver with an
exact modal solution of its own (nodes without capacitance eliminated, a
Thevenin source as a resistor) on hand-made nets and 3000 random RC trees,
swept the truncation tolerance and ran ``make solver-bench``. It did not run
``make check``, signoff or the fault builds. The judging of each node against
the larger of the sinks' largest delay and its own was found sound, since only
nodes that no sink figure reads are judged more loosely.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - A node between the driver and a 1 pF load on 0.5 Ohm segments, beside
       1 kOhm to a 1 fF sink, failed the half-step check under a step (0.61%)
       and was 1.1 to 1.5% off the exact response. The run length follows
       the 1 kOhm path times the whole 1 pF, so the base step was 6.9 fs, and
       the node crossed 20% inside the first backward-Euler step.
     - serious
     - The base step is also held to 10⁻⁴ of the largest Elmore delay to a
       sink (with the source resistance), and the top step level reaches the
       run length from there.
     - ``Transient.HeavyLoadBehindTwoSegmentsMatchesItsEigenmodes`` (middle
       node of 0.1, 1 and 10 fF, every node within 0.1% of the exact
       response). It fails with the base step of the run length alone.
   * - Y2
     - Crossings taken on the chord between steps sized for the truncation
       error erred by up to 0.12% of the delay (0.506 Ohm to 292 fF, then
       1.24 Ohm to a 0.099 fF sink, under a step), and three of 3000 random
       trees failed the half-step check.
     - serious
     - Crossings are taken on the parabola through the last three points of
       the same smooth stretch of the source, and on the chord where the
       parabola leaves the interval or the stretch has just begun. The plan
       says linear interpolation.
     - ``Transient.CrossingsBetweenStepsFollowTheCurve`` (within 0.05%; it
       fails on the chord).
   * - Y3
     - With the step control switched off (tolerance 0.99) a 100-segment line
       under a step was 1.30% off, and the replay read 0.149%. The replay
       reads a coarse run low, by a margin of 1.4 to 1.5 times at 1% true
       error.
     - minor
     - Stated in row X8. The replay guards the step sequence that was taken.
     - ``Transient.UncontrolledStepsFailTheHalfStepCheck``.
   * - Y4
     - The run computed its error estimate inline while the tests called
       ``trapezoidal_error``, and the history after the ramp's end began at
       time 0 instead of the ramp's end (no result changed in 24 probes).
     - minor
     - The run calls ``trapezoidal_error`` for every node, and each stretch
       begins at its own corner.
     - ``TruncationError.StepJustUnderTheToleranceIsKeptAndJustOverIsRetaken``
       now covers the function the run uses.
   * - Y5
     - A 1 Ohm, 1 fF sink beside a 100 kOhm, 1 pF branch that ends at no sink
       took 95,409 steps, because the run length and the top step level came
       from the sinks alone.
     - minor
     - The time scale takes the largest path resistance to any node, and the
       top level reaches the run length. The net now takes 263 steps.
     - ``Transient.SlowBranchWithoutASinkTakesFewSteps`` (at most 400 steps,
       every node against the exact response).
   * - Y6
     - The replay factored again the matrices of the first run (36 per pair
       where about 19 would do), and the test counted map entries, so it
       could not see a repeated factorisation.
     - minor
     - Both runs share one set of factors, and each run counts its own
       factorisations. A ``make solver-bench`` run on 2 workers gave 16 to 23
       per pair over both runs, a worst error of 0.026% and a median of 59.7
       times ngspice's speed. In the signoff run of ``make check`` on 2 cores
       after rows Y1 to Y7 the three runs gave medians of 54.0, 51.3 and
       50.6 times (signoff took 50.6) and a worst error of 0.026%. In the
       ``make check`` run with every wire bench, where the solver bench shares
       two cores with the others, they gave 52.5, 50.7 and 47.7 (signoff took
       47.7), the slowest pair 6.0 times (``reports/solver_bench.md``).
     - ``Transient.EachStepSizeIsFactoredOnce`` (both runs at most the top
       level plus two, for a ramp and a step).
   * - Y7
     - The committed solver report predated the change, the Makefile comment
       named one printed figure, two comments in the solver's header still
       named the old normaliser, and the plan still names sparse LU.
     - minor
     - The report is copied from the ``make check`` run, and the comments
       are updated. The plan is not ours to edit, and its "Transient solver"
       section should say LDLT.
     - ``reports/solver_bench.md``.

Third review of the plan
------------------------

These rows of the plan's third review apply to parts built since.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q2
     - Ceff from equal charge up to each model's own 50% crossing leaves the
       driver pin early: on line_long under sg13g2_a21oi_2 (pi 19.1 fF,
       305 Ohm, 95.7 fF, Rd 2.87 kOhm, 20 ps ramp) it gives 106.2 fF and a
       pin crossing 8.3 ps before the pi model's.
     - serious
     - Ceff is the root, by Brent's method on [C1, C1 + C2] to 0.01 fF, of
       the difference between the fitted driver's pin crossings into Ceff and
       into the pi model, and each sink's delay comes from that driver into
       the full tree.
     - ``EffectiveCapacitance.LineLongPinCrossingMatchesThePi`` (tables made
       from 2.87 kOhm behind a 20 ps ramp give 110.36 fF in 3 steps, where the
       plan gives 110.4 fF, and a pin crossing within 0.5 ps of the pi
       model's), ``Stage.SinkDelayIsTheSolversOwnCrossing``, and
       ``reports/stage_delay.md`` (PECAN's pin delay beside ngspice's
       transistor driver into the same tree, within 2.61% on every net and
       edge in the ``make check`` run).
   * - Q4
     - The ten test nets chain through at most four distinct nets, and
       sg13g2_inv_1 drives none of them.
     - serious
     - The path has five nets of its own, written by
       ``tests/cases/path/make_path`` from the test nets' wire and naming:
       sg13g2_inv_1, sg13g2_nand3_1 with B and C tied high, sg13g2_buf_8 on
       1.5 mm, sg13g2_a21oi_2 and sg13g2_mux2_1, to an sg13g2_inv_1 receiver
       with 5 fF on its output.
     - ``PathTiming.EachStageTakesTheSlewBeforeIt`` and the ``path_error``
       spec row (``reports/path.md``).
   * - Q5
     - The sink slew was passed on without the library's slew derate.
     - minor
     - A stage gives each sink's 20 to 80% time over the derate, as Liberty
       gives a slew, and the path passes that on as the next input
       transition; the kit's derate is 1, so no figure changes.
     - ``PathTiming.EachStageTakesTheSlewBeforeIt`` (the path against its
       stages timed one by one).
   * - Q7
     - No test net takes the lumped branch of the pi model, and the
       10-segment figure assumed end-loaded segments.
     - minor
     - The lumped branch is taken when the net's R·C is below 1% of the
       driver slew, because the wire then shields nothing. The 10-segment
       check uses half capacitors at the segment ends.
     - ``PiModel.NetOfAFewMicronsIsLumped`` (5 um of Metal2 to a 2 fF pin
       under a 20 ps slew, and a 10 ps R·C at slews just either side of
       1 ns), ``PiModel.TenSegmentLadderGivesTheDiscreteValues``.

Found while building the wire benches
-------------------------------------

These cases were found while building the Elmore-bound and pi playback
benches, from their own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - Signoff 1.6c skips a ``[[bench]]`` that no ``[[spec]]`` row uses, so
       the pi playback, which the plan gives no bound, would not run.
     - minor
     - Two ``stretch = true`` rows with no limit, ``pi_playback_delay`` and
       ``pi_playback_slew``, whose ``about`` says the plan sets no bound.
     - The signoff run of ``make check`` prints both as measured with no
       limit.
   * - B2
     - Signoff 1.6c runs a ``no_corners`` command once per corner of the
       specification, so the solver and Elmore benches run three times in
       every signoff run, and the solver's speed figure is the worst of
       three runs that share the cores.
     - minor
     - None. The figure is the harder one to meet, and the extra runs take
       seconds. The pi playback, which simulates mos_tt, runs once with
       ``corners = ["tt"]`` on its rows.
     - The signoff log of ``make check`` (three command folders per bench).
   * - B3
     - On line_buf8 (sg13g2_buf_8 on 2.5 mm, pi R 625 Ohm) the transistor
       driver's pin slew into the pi model is 2.6% (rise) and 5.3% (fall)
       faster than into the full tree, while the delays agree within
       0.12%.
     - minor
     - None in the pi model, which the plan fixes. Ceff is solved on the pi
       model, so pin slews on strongly resistive nets with strong drivers
       can be that much optimistic; the stage bench measures what reaches
       the sinks.
     - ``reports/pi_playback.md``.
   * - B4
     - The pi playback decides lumped or pi from the pin slew measured into
       the tree, and the stage timing from the table's slew into the whole
       load, so near the 1% limit the two could decide differently
       (line_short: R·C 0.6 ps against a limit of 0.29 ps).
     - minor
     - None. At 329.4 ps no test net lies within a factor of two of the
       limit; at slower inputs line_short comes within it (row Z2).
     - ``reports/rc_models.md`` (R·C per net).
   * - B5
     - A playback run needs a positive delay, so a fast driver under a slow
       input that crossed 50% before its input would stop the bench rather
       than be reported; its stop time assumes no driver weaker than
       5 kOhm, and a run cut short fails its measurement.
     - minor
     - None. Both stop the bench with the net and edge named, never with a
       number.
     - ``PiPlayback.*`` reader tests.

Review of the moments, Ceff and stage timing
--------------------------------------------

The reviewer was given the requirements for the moments, Elmore, two-pole and
pi model, the Elmore-bound bench, the Thevenin driver, Ceff and the stage
timing, and the changes that built them. It compared the moments of all ten
nets with a long-double dense expansion of (G + sC)⁻¹ (within 3e-15), linked
the Elmore fault into a program of its own (largest ratio 6.418), fitted the
driver at every arc, edge and input transition of the committed Liberty from
1 to 300 fF (32,100 fits), swept ``time_stage`` over the ten nets at ten input
transitions, and compared PECAN's sink delays with ngspice's transistor
driver and capacitor receivers at four transitions. It did not run
``make check``, signoff, the fault builds, OpenSTA or transistor receivers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - ``tests/cases/stage/tiny.spef`` was not committed, because
       ``.gitignore`` hides SPEF, so three stage tests failed on a fresh
       checkout (and the ``make check`` run on a fresh clone at e84145a
       stopped there).
     - serious
     - Added with ``git add -f``, as is ``tests/cases/path/path.spef``.
     - The ``.ci/run`` on a fresh clone.
   * - Z2
     - ``pecan stage`` on line_short under sg13g2_buf_8 stopped at 951.9 and
       1263 ps with no sign change on [C1, C1 + C2]: the difference at the
       total was a few femtoseconds, the Ceff side analytic and the pi side
       from the solver.
     - serious
     - The pi crossing is in closed form too (the ramp response of
       (1 + a1·s) / (1 + b1·s + b2·s²)), and a difference within 0.1 fs at
       the total gives Ceff the total. Row B4's claim holds only at 329.4 ps
       and is corrected here.
     - ``Stage.ShortNetUnderASlowInputTakesItsTotal`` (951.9, 1263 and
       2507.4 ps, both edges).
   * - Z3
     - A falling output with unequal thresholds took its slew shares as
       the rising ones; with fall thresholds of 70% and 10% an ideal
       2.87 kOhm driver came back as 5083 Ohm.
     - minor
     - A fall's shares of its own swing are 1 - upper and 1 - lower, and its
       delay threshold 1 - the fall threshold; the committed 20/80 library
       is not affected.
     - ``TheveninDriver.FallWithUnequalThresholdsUsesItsOwnShares``.
   * - Z4
     - The stage's lumped rule took the table's slew times the derate and
       the pi playback the measured slew over the derate, and the stage
       used 50% where the library gives its own thresholds.
     - minor
     - Both take the slew as measured (the table's times the derate), and
       the stage reads the library's output thresholds.
     - No figure changes at the kit's derate of 1 and 50% thresholds.
   * - Z5
     - The Verilog reader merged two statements on one line, refused
       multi-line instances, and did not check the driver's output pin
       against the net.
     - minor
     - Statements are split at semicolons with comments removed, a pin
       connected twice is refused, and a driver pin off the net is refused
       naming both files.
     - ``Stage.VerilogStatementsNotLines``,
       ``Stage.DriverOutputMustBeOnTheNet``.
   * - Z6
     - At an 18.6 ps input PECAN's line_buf8 fall delay was 0.98 of the
       bound against capacitor receivers.
     - minor
     - The stage bench runs the template's first, middle and last
       transitions (18.6, 329.4 and 2507.4 ps). In its run while building
       it PECAN's worst was 0.966 there (224.64 ps against 214.29 ps), of
       which the receivers' share was -0.10 ps and the model's +10.45 ps:
       line_buf8's wire is 3.65 times its driver's resistance (row P13),
       where a single Thevenin ramp fitted at Ceff gives the pin a slew 12%
       slower than the transistor driver's.
     - The ``stage_error`` spec row; ``reports/stage_bench.md``.
   * - Z7
     - README and row Q2 cited reports that were not committed, Q2's 2.6%
       was 2.61%, the Ceff playback decks were titled as pi playback, and
       two texts said R·C takes the path resistance to a sink.
     - minor
     - The reports are copied from the ``make check`` run, the figures
       restated from it, the decks titled by their bench, and the texts say
       any node.
     - ``reports/ceff_playback.md``, ``reports/stage_delay.md``.

Found while building OpenSTA's side of the stage bench
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - This OpenSTA (3.1.0) treats an arc without ``when`` as a default arc
       whenever another arc into the same output has one, so with
       ``sta_cond_default_arcs_enabled`` off sg13g2_a21oi_2 A1 to Y, whose
       one arc has no ``when``, is switched off and line_long and
       branch_near lose their path.
     - minor
     - ``sta/stage.tcl`` turns default arcs back on only where the driver's
       one remaining arc is unconditional, and records it on its arc line.
       The five-stage path meets the same case.
     - ``BenchOpenSta.LineLongRunsWithBothCalculators``.
   * - O2
     - On the mux2_1 and xor2_1 drivers the constants already disable the
       default arc, and default arcs on or off left every delay unchanged.
     - minor
     - None needed.
     - The helper's runs while building it.
   * - O3
     - ``dmp_ceff_two_pole`` puts delay on the wire in this OpenSTA (36.6 ps
       on line_long, 120 ps on line_buf8), against the plan's statement, and
       its sink slew equals the driver pin's.
     - minor
     - The plan's statement is not ours to edit. The stage bench checks,
       before using a column, that each calculator puts at least half of
       PECAN's Elmore delay on line_long's wire.
     - ``BenchOpenSta.LineLongRunsWithBothCalculators`` and the stage bench's own check.
   * - O4
     - OpenSTA's max analysis loads each receiver pin with the upper end of
       its capacitance range (nand2_1 A fall 3.18 fF against 2.75 fF
       written), PECAN with the written value.
     - minor
     - Stated in the stage bench report beside OpenSTA's columns.
     - ``reports/stage_bench.md``.

Review of the stage and path benches
------------------------------------

The reviewer was given the requirements for the stage bench, the five-stage
path, its SDF and OpenSTA's side, and the changes that built them. It ran both
benches and the SDF check, hand-edited SDF files, probed OpenSTA's arcs on the
path, ran single path stages in ngspice under ideal ramps and under the
waveforms recorded from the full path, and ran the benches with ``sta`` or
``ngspice`` off the path. It did not run ``make check``, signoff or the fault
builds.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V2-1
     - The path report put every stage past the bound down to the receiver
       and waveform limits without measuring them. The reviewer's own runs
       showed the waveform share dominant in five of the six misses and the
       model's share -4.7 ps in the sixth.
     - serious
     - The path bench runs each such stage alone under a ramp at PECAN's
       input transition, into the real receiver and into its pin
       capacitance, and reports the waveform, receiver and model shares,
       which add up to the miss.
     - ``PathBench.SharesAddUpToTheDifference`` and ``reports/path.md``
       (the u3/A stage at 2507.4 ps: waveform +21.0 ps, receiver +0.2 ps,
       model -5.0 ps).
   * - V2-2
     - Row L2 said the receiver share stayed within 0.3 ps and that the
       a21oi_2 stage was 10.7% fast at every transition.
     - minor
     - Restated from the run: -1.63 to +0.32 ps, and rising inputs only.
     - Row L2.
   * - V2-3
     - Four reports cited by README and the review rows were not yet
       committed.
     - minor
     - Committed from the ``make check`` run.
     - ``reports/``.
   * - V2-4
     - The SDF check compared only the last sink within 0.01 ps, so rise
       and fall exchanged on the first INTERCONNECT passed (0.006 ps).
     - minor
     - Every sink is compared for both edges, edge included, within
       0.0005 ps for each value summed up to it.
     - ``PathSdf.SwappedWireEdgesAreCaught``.
   * - V2-5
     - ``sta/path.tcl`` turned the default arcs on for the whole design
       without checking what that let through, the report said otherwise,
       and no one compared OpenSTA's edge at a sink with PECAN's.
     - minor
     - The script checks that every cell on the path keeps exactly one live
       arc, the report says when the default arcs went back on, and the
       bench refuses an edge that differs from PECAN's.
     - ``PathSdf.FreeSelectLeavesMoreThanOneArc`` (a mux2_1 with a free
       select is refused).
   * - V2-6
     - ``sta`` failed on a work folder holding a space, a bracket or a
       dollar, and ``sta/path.tcl`` was found only from the project's root.
     - minor
     - sta starts in the prelude's folder with the bare file name, and the
       scripts are found from the working folder or else the source tree.
     - ``pecan sdf-check`` run from /tmp into a folder named with a space, a
       bracket and a dollar.
   * - V2-7
     - Two benches run at once into one folder shared their run folders, and
       one removed the other's cache.
     - minor
     - Each bench works in a folder of its own below the one it is given.
     - The benches' own folders under ``SIGNOFF_DIR``.
   * - V2-8
     - The path deck's stop time came from PECAN's own path delay, so a model
       four times too fast would cut ngspice short and stop the bench instead
       of failing on a value.
     - minor
     - The stop time is four time constants of every net behind a 10 kOhm
       driver, with no figure of the model under test.
     - ``reports/path.md`` (ngspice's time per run).

Found when new cells were characterised
---------------------------------------

These cases were found by running ``pecan char`` and signoff on cells the
project had never run, as a new user would.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - ``pecan char --cells sg13g2_or4_1`` stopped after three retries at
       twice the stop time: ``meas tran vend find v(x) at=$&tend`` was out of
       interval because ``$&`` prints six digits and ``tend`` (81.112 ns) came
       out as the stop time itself. A longer run cannot cure that, so the
       retries only spent time.
     - serious
     - The end of the window and the output there are taken from the run's
       last time point by index, and the reader checks that the run reached
       its stop time within one step. Only a crossing not reached by the stop
       time is retried; any other failure stops at once naming the cell, arc,
       side inputs, transition, load and what failed. sg13g2_or4_1 then
       finished in 126 s with four points retried once. Against the committed
       library only the power tables moved, by at most 0.34% (a fall_power
       near zero).
     - ``SweepWindow.SettleAtTheStopTimeIsMeasured`` (the or4_1 point in
       ngspice: out of interval on the old deck, measured on the new),
       ``Sweep.BrokenPointStopsWithoutARetry``,
       ``Sweep.RetryThatComesBackBrokenStopsAtOnce``.
   * - K2
     - Two ``pecan char`` runs given the same build folder shared its run
       folders, and the second emptied ``w0`` while the first's session was
       still writing there.
     - minor
     - ``pecan char`` and ``pecan delay-equivalence``, which uses the same run
       folders, hold a lock on the build folder for the whole run and refuse
       a second one, naming the folder and the holder.
     - ``BuildLock.*`` (a second lock refused, a released one taken again, a
       file in place of the folder, both commands refusing a held folder).
   * - K3
     - sg13g2_inv_16 A to Y rise missed signoff's between-point item: 89.3 ps
       from the table at 1574 ps and 24.34 fF against 95.07 ps in ngspice
       (-6.1%, allowed 4.75 ps). The pruning judged the table only at the
       dense points, and delay bends with input slew between two of them.
     - serious
     - Once a table is pruned, the centre of every cell of its written grid
       is simulated (a centre on the dense grid takes the sweep's value) and
       judged with the pruning's limit, a default arc against its slowest
       state there. Misses are taken worst first, each adding its centre's
       transition as a row and its load as a column of the pin's dense grid,
       simulated in full for every side state, and the tables are pruned
       again; at most four rounds, after which a table that still misses
       stops the cell naming the arc, table, centre and both values. On
       sg13g2_inv_16 two rounds added 306 centre points, 69 row and column
       points and 13 breakpoints, and signoff ``arcs`` passed 12 of 12 (the
       finding's point now reads 94.53 ps against 95.07 ps). The eight cells
       took 18,064 transients instead of 14,097, and 49 timing tables gained
       69 breakpoints. The plan's "Grid and pruning" says a table that misses
       is left out of the library; with this rule the cell stops instead, and
       the characterisation budget row should read about 18,100 transients.
     - ``CentreRounds.*`` (a miss at a centre gets a breakpoint, a centre
       just inside the limit none, unequal misses in both orders, a table
       still missing after the last round, a garbled centre), signoff
       ``arcs`` on the eight cells in ``make check``, and the grid columns of
       ``reports/characterisation.md``.
   * - K4
     - No command tried every cell of the kit, so a new user's first cells
       were the project's first sight of them.
     - minor
     - ``make kit-sweep`` characterises every single-output combinational
       cell of the kit at tt in a folder of its own and runs signoff's
       ``arcs`` on all that were built. Its last run (the cells built in
       23.5 minutes with four at a time, the rest then resumed) built 50 of
       59 cells, and all 1,736 arcs items passed, sg13g2_inv_16 and
       sg13g2_or4_1 among them. The six three-state cells, sg13g2_nor2_2
       (whose kit load axis is that of drive strength 1) and the two tie
       cells cannot be built and stand in ``signoff/pending`` by name with
       the reason. sg13g2_mux4_1 was left out until its side states merged
       (rows K5-1 on); the run with the merge built 51 of 60 cells in 16.0
       minutes with six at a time, sg13g2_mux4_1 among them (117 of 117
       items), and all 1,845 arcs items passed.
     - ``reports/kit_sweep.md``; a score that CI does not run.

Side-state merge, compact deck and marked time step
---------------------------------------------------

sg13g2_mux4_1 has 64 side states, and one session swept each of them on the
dense grid: 33,408 transients, a control block of 1.58 million lines, and 68
CPU minutes without finishing. Side states that agree at the corners and
centre of the grid are now merged into one conditional arc with the tables
of the slowest, the control block loops over compact tables of arcs, axes
and points, and a transient steps finely only where the input or the output
moves (``reports/characterisation.md``, "Time step"). The first version of
that step forced the fine step at a corner every four fine steps over the
expected output edge and three corners over the ramp. The reviewer worked
it against fine fixed-step runs; the rows below are the findings and what
was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K5-1
     - 16 unit tests failed on the first version: the reader wanted the new
       ``runs=`` field that the fixtures lacked, one test looked for the old
       chain text, and a listed point without an edge estimate differed from
       the marked grid run by 0.10% in delay and 0.18% in slew.
     - serious
     - Fixtures and chain text brought up to date. The listed-point test now
       compares the two loops within the marked rule's own error (0.5%), as
       the two runs are no longer step for step the same.
     - ``ctest`` (484 tests pass), ``CompactDeck.GridAndListedPointsAgreeInNgspice``.
   * - K5-2
     - The first marked rule erred several times more than the fixed step:
       sg13g2_mux2_1 A0 rise at 2.507 ns and 12.2 fF 439.50 ps against
       442.02 ps (-0.57%), slew +0.73%; sg13g2_buf_8 rise -0.50%; against a
       fixed step of a two-hundredth, where the old rule stayed within
       0.11%. The coarse steps over a slow ramp moved the internal stage's
       switching.
     - serious
     - Three changes, each measured against fine runs: a charge tolerance of
       1e-18 C so that ngspice's step control sees femtofarad nodes (the
       default 1e-14 C leaves them unchecked), corners a fine step of the
       ramp apart over the middle half of the ramp, and edge corners every
       three fine steps. A transient shorter than 200 fine steps keeps the
       fine step throughout. At the four points of each library cell where
       the new library differs most from the one before (24 points,
       ``tests/cases/review_k5/fine_check.py`` against a 0.4 ps fixed step),
       the worst error is now +0.47% (sg13g2_xor2_1 A fall slew at 18.6 ps
       and 3.8 fF, 30.34 ps against 30.20 ps). The fixed step's worst at the
       same points was +0.57% (sg13g2_mux2_1 S rise delay at 0.641 ns and
       300 fF), which the charge tolerance brings to +0.02%. Edge marks
       from half a slew either side of the crossings were tried and dropped,
       because the foot of a fast edge then read +1.34% (sg13g2_mux2_1 S
       rise slew at 1.263 ns and 1 fF). The plan's step row ("a fixed
       fraction of the shorter of the input ramp and the expected output
       slew") should read as the report's "Time step" section.
     - ``CompactDeck.MarkedEdgeAgreesWithAFineRun`` (sg13g2_mux2_1 S, 12
       points against a quarter of the fine step throughout, 0.5% bound:
       worst 0.17% delay, 0.29% slew); the fine-run comparison of the
       library run in the closing note.
   * - K5-3
     - A sweep's first point failed on its short stop time and left the
       slew of the sweep before's last point (about 905 ps at 300 fF) as the
       next row's estimate: sg13g2_mux4_1 A0 rise at 57.6 ps and 1 fF marked
       its edge 19 ps apart for a 27 ps edge and read 28.62 ps against
       26.98 ps (+6.1%) with the edge counted inside.
     - serious
     - A point that does not finish hands on no slew. The edge counts as
       resolved only when its step was at most 1.25 times a twentieth of
       the measured slew, besides lying inside the marked edge, and a point
       that misses runs again from its own crossings, the third run at the
       fine step throughout. A sweep's first point takes the first point of
       the sweep before of the same output edge, or runs at least 1 ns after
       the ramp, so that it finishes.
     - ``CompactDeck.MarkedEdgeAgreesWithAFineRun`` (its first points run
       after an unfinished one in the first version), ``Decks.FailedPointMovesTheChainOn``.
   * - K5-4
     - Supply charge with coarse steps: sg13g2_xor2_1 A fall at 2.507 ns and
       31.2 fF 1.2472e-15 against 1.1850e-15 C (5.25%) on the first version.
     - minor
     - With the changes of K5-2 the worst charge error over 18 points of
       that arc is 1.2% (1.1985e-15 against 1.2127e-15 C at 18.6 ps and
       300 fF); the fixed step gives 0.62% there. Signoff compares energy
       only roughly.
     - ``tests/cases/review_k5/step_variants.py`` and ``compare_steps.py``
       on the xor2_1 deck of the library run.
   * - K5-5
     - A merged arc carries its leader's power: sg13g2_mux4_1 S0 with S1=1,
       A2=1 draws 1.2595e-14 C at output fall, 329.4 ps and 1 fF against its
       leader's 1.0840e-14 C (+16.2%), and one group differs by -32.4%.
     - minor
     - Not fixed: the probe compares delay and slew only, as the
       specification of the merge asks, and sweeping a state for its power
       alone would undo the merge. Listed in ``signoff/pending`` as
       ``plan:char:merged_power`` with these figures.
     - ``tests/cases/review_k5/merge_check.py``; the pending row.
   * - K5-6
     - A state merged into a leader could be slower than it by up to the
       full pruning limit at a probe point (2.4% in a unit case), and with
       the pruning's own limit reach about twice the limit, which is
       signoff's bound.
     - minor
     - A state joins only if it lies above its leader by half the pruning
       limit at most (1.25% or 0.5 ps) at every probe point, so the two
       stack to 1.5 times the limit. On sg13g2_mux4_1 this sweeps 12 of 64
       states, as the first version did; a tenth of the limit would sweep
       19.
     - ``ReviewK5.MergedStateIsNeverSlowerThanTheSweptTables``,
       ``StateMerge.StateJustAboveTheLeaderMerges``,
       ``StateMerge.StateJustPastHalfTheLimitAboveTheLeaderStaysApart``.
   * - K5-7
     - Equal probe sums made the leader whichever state came first.
     - minor
     - Ties fall back to the side levels.
     - ``ReviewK5.TiedProbeSumsSweepTheSameStateInBothOrders``.
   * - K5-8
     - The pi playback split a merged when such as ``(!A1&!S)|(A1&!S)`` on
       ``&`` only and found no arc.
     - minor
     - It reads the when with ``when_holds`` and asks that it names exactly
       the tied pins.
     - ``ReviewK5.PiPlaybackFindsTheArcOfAMergedWhen``,
       ``PiPlayback.SenseFromTheArcOfTheTies``.
   * - K5-9
     - sg13g2_mux4_1 took 660 core-seconds on the first version, over the
       10 minutes asked, with 535 of the 1,152 probe points run again and
       104 retried, because a 3 x 3 probe chain cannot estimate its edges.
     - serious
     - The probe runs the four corners of the grid chained and the centre
       as a listed point interpolated from them (the corners and centre that
       the merge asks for). Along a row a point takes the load step of the
       row before, and a sweep's first row and column those of the sweep
       before, so that few points run twice (62 of 8,926 transients). The
       run of sg13g2_mux4_1 on one core still took 685 core-seconds (11.4
       minutes) with 12 of 64 states swept and 48 MB, so the 10 minutes
       are not met; it stands in ``signoff/pending`` as
       ``plan:char:mux4_cost`` with its breakdown.
     - ``ProbeCentre.StopTimeAndEdgeFromTheCorners``,
       ``StateMerge.ProbeGridIsTheCornersAndCentre``; the sg13g2_mux4_1 run.
   * - K5-10
     - Compact deck edge cases: 216 listed points (two compose pieces), one
       listed point (vectors padded to two values), a listed point without
       an edge estimate.
     - none
     - Nothing to fix.
     - ``ReviewK5.ListedPointsPastTheComposeLimitRunInNgspice``,
       ``ReviewK5.OneListedPointRunsInNgspice``,
       ``ReviewK5.ListedPointWithoutSettleAgreesWithTheMarkedRun``.

Cost of a transient
-------------------

sg13g2_mux4_1 took 685 core-seconds in the run of the K5 rows, against the 10
minutes asked. Run again on this machine before the change below, the same
code took 1010 core-seconds: the machine is slower than the one that gave
685, and the same deck run twice here took 117 and 134 core-seconds, so one
core-second figure moves by about 15% with the machine's load. Newton
iterations do not move, and are counted here beside the time.

Four fifths of a session's time is the PSP model's own evaluation (``perf``
on a mux4_1 sweep: ``eval_0`` of ``psp103.osdi`` and its ``pow``, ``log``
and ``exp``), so the change cuts iterations:

* each side input is held by a source whose one corner lies at 1 s, so no
  corner restarts ngspice's step before the input edge (16 time points
  before the edge became 8);
* every deck presets the cell's internal nodes to half the supply for the
  operating point (43 Newton iterations became 24 on mux4_1);
* a capacitance run stops two of its steps past the input's delay
  threshold, where its charge integral ends, instead of at the end of the
  ramp;
* the marked output edge ends a quarter of a slew and the margin past the
  expected second crossing, instead of a full slew, since nothing is
  measured later (a probe centre keeps a full slew, row K6-3);
* where the input ramp is shorter than the expected output slew, the ramp
  marks lie an eighth of the ramp apart instead of a twentieth.

On the first five swept arcs of mux4_1 (2,470 points) these cut the Newton
iterations of the main session by 13.2%. Against runs at a quarter of the
fine step throughout, at 80 random points of those arcs the mean error
stayed at 0.07% and the worst at 0.34%, and at about 300 points chosen where
the variants moved most the worst stayed at 0.70% (the old rule's worst, a
slew at 2.507 ns and 1 fF). The eight cells' timing tables moved by 0.13% at most.
Variants that cost accuracy were measured and dropped: ramp marks three
twentieths apart on every ramp (0.84% worst), edge marks every four fine
steps (0.74%), and ngspice's own step over the ramp with ``trtol`` 3 (0.76%);
so was a stop time of 1.5 instead of 2 settle times, which cut the internal
energy's window short at large loads. A dense load axis without the
midpoints of the last four template intervals was built and withdrawn (row
K6-2). The reviewer had no part in the change and worked failing cases
against it; its rows follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K6-1
     - Internal energy at large loads: sg13g2_and2_1 A to X with B high,
       rising output, 640.8 ps and 300 fF read 4.611 fJ against 5.176 fJ
       from a run at a quarter of the fine step (-10.9%); the code before
       the change read +0.35% there but +4.4% at 180 fF. In the eight-cell
       library power values at 108 fF and up moved by up to 7%. At 300 fF
       the load's charge is some 70 times the internal charge, so a small
       error in the integral of the supply current over coarse steps
       becomes a large share of the internal energy.
     - minor
     - The load capacitor's current is integrated over the same window and
       steps as the supply's (``qload`` on the PT line), and a rising
       output's internal energy is the supply charge less that integral,
       instead of less C times the output's swing. The step's error on the
       load's charge then cancels. The same six points now lie within
       0.12% of the fine runs.
     - ``ReviewK6.RisingInternalEnergyAgreesWithAFineRun`` (six points of
       and2_1 within 2%; it failed on the change and on the code before
       it), ``InternalEnergy.*``, ``Decks.ReadPointsRejectsMissingAndGarbledFields``
       (a missing, empty, garbled or preset load charge fails).
   * - K6-2
     - With the later load midpoints dropped from the dense grid,
       sg13g2_inv_16 needed all four centre rounds (two before): round 4
       put back the dropped midpoint 1.3824 pF for cell_rise at 1.885 ns
       (1.046 times the limit), so one more miss would have stopped the
       cell. On mux4_1 the dropped points came back as 1,080 centre points
       instead of 504, and the sparser axis saved 1.4% of its
       core-seconds (7.7% of its iterations).
     - minor
     - The sparser axis is withdrawn; the dense grid is again the
       template's breakpoints, the midpoint of every interval and quarter
       points in the first two load intervals.
     - ``Grid.DenseLoadAxisQuartersFirstTwoIntervals``,
       ``ReviewK6.GridReportNamesTheLoadsTheSweepHolds``.
   * - K6-3
     - The probe centre takes its expected edge from the template's far
       corners, and on mux4_1 its second crossing came 0.35 to 0.39 slews
       after the estimate, past the quarter slew of tail: 46 of 128 points
       ran twice, 29.3 core-seconds against 23.4 with a full slew.
     - minor
     - A listed point carries its own tail; the probe centre's is a full
       slew, every other point's a quarter.
     - ``ProbeCentre.StopTimeAndEdgeFromTheCorners``,
       ``Decks.MarkedEdgeTailPerPoint``; the mux4_1 run (reruns below).
   * - K6-4
     - The short-ramp marks, three twentieths apart, stopped at 0.70 of the
       ramp, while the code and the report said they cover the middle half.
       No accuracy was lost: 64 such points of buf_8, xor2_1, mux2_1 and
       a21oi_2 were within 0.19% of fine runs.
     - none
     - Five marks an eighth of the ramp apart, from a quarter to three
       quarters of it.
     - ``ReviewK6.ShortRampMarksCoverTheMiddleHalfOfTheRamp``.
   * - K6-5
     - sg13g2_mux4_1 still takes far more than 10 minutes of one core on
       this machine: 880.8 core-seconds with the sparser axis of K6-2 in
       the reviewer's run, and 41 MB of session memory.
     - serious
     - Not met; see the run below. It stands in ``signoff/pending`` as
       ``plan:char:mux4_cost``.
     - The mux4_1 run.
   * - K6-6
     - The report's Grid text still named a midpoint in every load interval
       while the sparser axis was built.
     - none
     - Corrected, and then true again when the axis was withdrawn.
     - ``ReviewK6.GridReportNamesTheLoadsTheSweepHolds``.

The reviewer also checked, and found no fault in: the internal-node names in
ngspice for every kit cell it tried (a wrong name draws only a warning, and
operating points moved by 1.1 mV at most over every input vector of nine
cells); pin capacitances (0.087% at most) and the capacitance run's stop,
which cannot fall before the crossing; the side sources' single corner; and
the resolved check, which reruns any point whose second crossing falls past
the marks (reruns of the eight cells rose from 78 to 99, none needing a
third run). It did not run signoff on the changed library, nor check other
corners than tt.

The run of the finished change, ``pecan char --cells sg13g2_mux4_1 --jobs
1`` on this machine with nothing beside it but a short build of the unit
tests, took 924.9 core-seconds (15.4 minutes of one
core) and 49 MB of session memory, with 12 of 64 states swept, 8,945
transients and 81 edge reruns; the code before the change took 1010.1
core-seconds two hours earlier on the same machine. Counted by ngspice
(``rusage`` appended to each of the run's decks), its sessions took
4,307,752 Newton iterations against 5,127,071 before, 16.0% fewer, of which
the main session 3,559,276 against 4,278,053. The 10 minutes are not met on
this machine.

``.ci/run`` on a fresh clone of the library commit, pinned to two cores with
an empty HOME, passed in 27.4 minutes (make check 1,647 s, characterisation
437 s, signoff 881 s with SIGNOFF PASS and arcs 308 of 308), while the kit
sweep ran on the other six cores. That kit sweep of the finished change, six
cells at a time, built 51 of 60 cells in 21.1 minutes, and all 1,845 arcs
items passed; sg13g2_mux4_1 took 886.0 core-seconds there beside five other
cells.


Release 3: the fast and slow corners
------------------------------------

``pecan char --corner tt,ff,ss`` reads every corner's kit header before it
simulates anything and then characterises the corners one after another,
each with its own models, supply, temperature, thresholds and template, into
its own library. The three kit headers agree on every threshold, the derate,
the units and the template's breakpoints, and differ only in nominal voltage
and temperature, which ``reports/characterisation.md`` states for each
corner. The device benches take their corner from ``SIGNOFF_CORNER``, and the
delay-equivalence check, the Yosys mapping, the SDF read-back and OpenSTA's
read of every test net run with each corner's library.

In the 2-core runs below all eight cells passed ``liberty``, ``logic``,
``arcs`` (921 of 921 items) and ``reference`` at the three corners, and the
benches gave the following figures, where the first two are gates with a
limit of 1.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ff
     - ss
   * - ``stage_error``
     - 0.962
     - 0.867
     - 0.810
   * - ``path_error``
     - 0.574
     - 0.543
     - 0.593
   * - ``stage_error_dmp`` (stretch)
     - 0.971
     - 0.996
     - 0.851
   * - ``stage_error_arnoldi`` (stretch)
     - 1.256
     - 1.019
     - 1.022
   * - ``path_error_opensta`` (stretch)
     - 0.660
     - 0.580
     - 0.662
   * - kit median error of delays and slews
     - 3.38%
     - 3.37%
     - 2.90%

The delay-equivalence check missed at ff on all four edges (+3.49% to
+5.04%) and at ss on three (+3.04% to +3.75%), against two at tt. The misses
stand in ``signoff/pending`` by corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - Two planted faults of the Release 3 plan, the corners' models and the
       input edge, change every deck's text, so the copy's result cache would
       miss and its build would characterise again, at 12.7 minutes of 2-core
       time for ff and ss.
     - serious
     - Those faults are not planted. The corners are guarded by signoff's
       ``arcs``, which simulates each corner with its own models, and by a
       unit test on the deck text of one point at each corner. The one
       fault that rebuilds the library (``a21oi_rise_fall_swap.patch``)
       plants an error in the writer, which ``make relib`` rewrites at the
       three corners from the cache (6 s in the run below). Every build now
       goes through ccache, and a fault builds in ``build-fault``, at the
       depth of ``build``, so the sources a fault leaves alone are not
       compiled again.
     - ``Corners.DeckOfOnePointAtEachCorner``, and two 2-core runs of
       ``.ci/run`` on a fresh clone, pinned to cores 0 and 1 with an empty
       HOME. The run of the commit that added the corners, whose fault
       builds compiled each copy from scratch (88 to 191 s a build), took
       48.3 minutes: ``make check`` 2,899 s, characterisation 1,129 s (tt
       365 s, ff 376 s, ss 388 s, with 18,253, 18,856 and 18,108
       transients), signoff 1,397 s with SIGNOFF PASS, its faults 783 s. The
       run of commit 52a334c, with ccache and ``build-fault``, took 40.1
       minutes: ``make check`` 2,405 s, characterisation 1,197 s (tt 390 s,
       ff 402 s, ss 404 s), signoff 873 s with SIGNOFF PASS, its faults
       254 s (fault builds 13 to 31 s), and the fault-build test 24 s
       against 83 s. The a21oi fault failed ``arcs`` on 8 items at each
       corner. The committed ``reports/`` come from that run.
   * - R3-1
     - The result cache is keyed on the deck text alone. A fault planted in
       the code that writes a run folder's script (``exit 3`` in place of
       ngspice) and built with ``make relib`` took every result from the
       cache and wrote the three clean libraries.
     - minor
     - Not changed: a key that held the run script would hold the run
       folder's path, and the copy's cache would then miss everywhere,
       which is the cost that T1 avoids. The planted faults lie in the
       writer and the wire code, after the cache lookup.
     - ``plan:spice:cache_key`` in ``signoff/pending``.
   * - R3-2
     - ``make check CORNERS=tt`` failed in the delay-equivalence check on the
       rows of ff and ss, and signoff would still judge whatever ff and ss
       libraries were left in ``build/lib``.
     - minor
     - ``make check`` refuses any ``CORNERS`` but ``tt ff ss`` before it
       builds, and ``make lib CORNERS=...`` stays for work on one corner.
     - The ``all-corners`` step of ``make check``.
   * - R3-3
     - ``scripts/join_reports`` turned ``# a comment`` inside a fenced block,
       and ``#3 worst sink`` in text, into headings.
     - minor
     - Only a heading line (``#`` and a space) outside a fenced block moves
       one level down.
     - ``Corners.BenchReportsJoinedPerCorner``.
   * - R3-4
     - A ``build-fault`` tree configured for another folder and carried into
       the copy stopped the fault's build with CMake's cache mismatch.
     - minor
     - A tree other than ``build`` is configured with ``cmake --fresh``.
     - ``tests/cases/fault_tree/run``, which now plants such a tree in its
       copy.
   * - R3-5
     - ``make elmore-bench`` wrote out ``build/lib`` and the typical file's name,
       not ``$(BUILD)``.
     - minor
     - ``$(BUILD)/lib/$(LIB_tt)``. The bench has no device model and takes
       the typical pin capacitances at every corner that signoff runs it at.
     - The ``elmore_bound`` row, equal at the three corners (0.778).
   * - R3-6
     - The committed ``reports/`` were still those of a run at tt alone.
     - minor
     - The reports of the run above are committed, with a section per
       corner.
     - ``reports/``.
   * - R3-7
     - The README and this table named a row before it existed and said that
       only the changed sources of a fault compile again, when every source
       that holds the project's path does too.
     - minor
     - Reworded.
     - This section.
   * - R3-8
     - ``--corner tt,`` and ``--corner tt,,ff`` were taken without a word.
     - minor
     - A list with an empty item is refused before anything runs.
     - ``Corners.CharRefusesAnUnknownCornerAndAHeaderWithoutAnAttribute``.

The reviewer also checked, and found no fault in: a header-only patch and a
patch of ``opensta.cc`` through ccache (both compiled again), the result
cache across corners (the decks carry the section, ``.temp`` and the kit's
hashes), ``SIGNOFF_VDD`` written as ``1.320`` or ``1.32e0`` (taken) and as
``nan`` or another corner's supply (refused), a slow-corner header without
``slew_derate_from_library`` (refused before any simulation, naming corner,
attribute and file), and the written ff and ss headers against the kit's.
It did not run signoff whole or its faults, nor characterise ff or ss from
scratch.


Found by the project's CI on the three-corner commits, after the review:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-9
     - CI's run of commit e46ae86 failed ``solver_speedup`` at tt with a
       median of 9.95 (19.3 at the slowest corner's run), where the same
       bench on an idle machine gave 45.8. Signoff runs the solver bench
       once per corner, and the three runs share the two cores with each
       other; the bench divided ngspice's processor time, which waiting for
       a core does not stretch, by the solver's wall time, which it does. On
       line_mid the wall time of one pair rose from 1.1 ms to 6.7 ms while
       its steps and factorisations stayed the same.
     - serious
     - The solver's time is now the processor time of its own thread over
       its two runs (``CLOCK_THREAD_CPUTIME_ID``), the same kind of time as
       ngspice's user and system time; the bound stays at 10. The report
       keeps the wall time in its own column, which gates nothing.
     - ``SolverBench.ThreadProcessorTimeCountsWorkAndNotWaiting`` (a 50 ms
       wait adds under 10 ms, work adds more than none), the
       ``MedianSpeedup*`` tests, and three solver benches run at once on
       two cores, each with two workers, which gave medians of 58.9, 62.7
       and 59.0, with one pair's wall time at 3.5 ms against 0.93 ms of
       processor time. In signoff's three runs of the 2-core ``.ci/run`` of
       commit f875473 the medians were 63.9, 58.7 and 63.7.


Release 3: nets extracted with Magic
------------------------------------

Four nets of the plan's table (magic_tap4, magic_htree, magic_layers and
magic_near_heavy) are described by one line each in
``tests/cases/magic_nets/make_magic_nets``, which writes their Magic layout
and Verilog. ``magic/extract_net.tcl`` draws a layout over the kit's LEF
abstracts and extracts it at one style, and ``pecan magic-spef`` turns
Magic's files into the net's SPEF and SPICE twin. ``make magic-nets``
extracts all four at the three corners (tt with ``ngspice()``, ff with
``ngspice(lrlc)``, ss with ``ngspice(hrhc)``), and signoff's ``rebuilt``
check holds the committed copies equal to what CI has just extracted.

Magic's resistor file names no layer, and it merges a run of wire through
bends and vias into one resistor. The generator therefore puts a plain label
at the end of every leg, so that each resistor runs straight on one layer,
and ``pecan magic-spef`` also reads the layout Magic saved, taking each
resistor's layer and width from the paint under its midpoint. Magic also
walks into the abstracts' Metal1 pin shapes and repeats the pin's name at
several places, so all places of one cell pin are read as that pin, which is
one node in the cell's netlist. These two readings go beyond the plan's,
which had the reader take ``.ext`` and ``.res.ext`` alone.

The stage bench times the Magic nets at its corner beside the ten nets.
magic_tap4 was drawn 9 mm long so that its wire (3996 ohm at tt) is 11.3
times its driver's output resistance (353 ohm, sg13g2_buf_8, as
``make_nets`` takes it), and with the Thevenin driver it misses the stage
bound at every corner, as the plan expected. In signoff's stage bench runs
of the 2-core ``.ci/run`` of commit f875473 on a fresh clone the worst
errors were as below. The committed ``reports/stage_bench.md`` and
``reports/magic_nets.md`` come from the later 8-core ``.ci/run`` of the
commit that reworded their text, which gave the same errors and differs
from the first only in the extraction times.

.. list-table::
   :header-rows: 1

   * - net
     - tt
     - ff
     - ss
   * - magic_tap4 (listed in ``signoff/pending``, not gated)
     - 2.881
     - 2.267
     - 3.391
   * - magic_htree
     - 0.107
     - 0.155
     - 0.127
   * - magic_layers
     - 0.508
     - 0.570
     - 0.440
   * - magic_near_heavy
     - 0.134
     - 0.172
     - 0.099

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T2
     - magic_near_heavy named sg13g2_buf_16 as its heavy receiver, which
       has no pin capacitance of ours.
     - serious
     - The stub ends at two sg13g2_buf_8, as the plan's table now says.
     - ``make_magic_nets``'s line for magic_near_heavy, and the stage bench
       rows of that net at each corner (worst 0.134, 0.172 and 0.099 of the
       bound in the runs above).
   * - T6
     - The plan said the load axis is the template's times the drive
       strength, where the kit's sg13g2_buf_8 axis keeps 1 fF as its first
       point.
     - minor (text)
     - The plan's text was corrected; the library already kept the first
       point.
     - ``Grid.Buf8LoadAxisReachesKitAxis`` (first load 1 fF, second
       8 times 23.4 fF, last 2.4 pF, checked against the kit's axis).
   * - M1
     - The first magic_tap4, a 3 mm line as in the plan's prototype, had
       1356 ohm of wire against sg13g2_buf_8's 353 ohm, 3.8 times and not
       the 10 times the plan's table asks.
     - serious
     - The line is 9 mm, tapped at 1.5, 3, 6 and 9 mm.
       ``scripts/magic_report`` fails when the typical ratio is under ten.
     - ``reports/magic_nets.md`` (11.32 at tt, 14.54 at ff, 8.45 at ss).
   * - M2
     - A resistor of ``.res.ext`` that runs through a bend or a via has no
       one layer, and its midpoint can lie off the wire.
     - serious
     - A label at every leg's end breaks the wire there. A resistor whose
       midpoint lies on no paint or on two layers is refused with its line.
     - ``Magic.MidpointOffThePaintOrALoopOrAGarbledLineFails``.
   * - M3
     - Magic saved the layout in lambda, half the internal units of the
       ``.ext`` files, so every rnode of the first reading lay off the
       paint.
     - serious
     - ``extract_net.tcl`` records ``tech lambda`` in the run's ``.done``
       file, and the reader scales the layout by it and by any
       ``magscale``. Every rnode on a wire must lie on paint.
     - ``Magic.MagscaleOrLambdaGiveTheSameNet``.
   * - M4
     - magic_near_heavy's ``.res.ext`` carries 0.0055 aF and less on some
       rnodes, where the plan says Magic leaves all capacitance on one node.
     - minor
     - The rnodes' capacitance is summed and reported, neither spread nor
       added, and more than 0.1% of the net's total is refused.
     - ``Magic.RnodeCapacitanceJustPastTheLimitIsRefused`` (10.1 aF taken,
       10.2 aF refused on a 10150 aF net).
   * - M5
     - The ``.ext`` total of a net placed over LEF abstracts leaves out the
       pins' own shapes, which Magic writes in each cell's ``.ext``, and
       their coupling to the cells' other pins.
     - minor
     - Magic's total adds the pin nodes of each used cell, the merge
       corrections and every coupling to another net, grounded at full
       value and reported (1.2 to 2.8 fF a net in ``reports/magic_nets.md``).
     - ``Magic.TwoSegmentWireSpreadsByLengthTimesTheLayersFigure`` (10000
       aF of net, 150 aF of pins, -30 aF of merge, 20 aF of coupling and
       10 aF to the substrate).

The change then went to a reviewer who had no part in it, with the issue's
requirements and the plan's section, who worked failing cases against the
built code of commit 80d8dff (inputs edited from the generated files and
small layouts of its own, each run through ``pecan magic-spef``). Its
findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M6
     - The reviewed commit had none of the required tests, and nothing read
       the written SPEF back against Magic's figures.
     - serious
     - The tests below, and ``pecan magic-spef`` reads its SPEF back and
       holds every sink's path resistance and the total to Magic's within
       a millionth before it writes.
     - ``Magic.*`` (17 tests), ``Magic.WrittenSpefKeepsMagicsPathResistanceAndTotal``
       (a resistor 0.1% off and every capacitor 0.001% off are refused).
   * - M7
     - ``.gitignore`` hides ``*.spef``, so the Magic SPEFs were not
       committed and ``make nets-sta`` failed on a fresh clone.
     - serious
     - The twelve SPEFs are added by name.
     - The 2-core ``.ci/run`` of commit f875473 on a fresh clone, whose
       ``rebuilt`` check passed 39 of 39 items and whose OpenSTA read of
       the Magic nets passed at the three corners.
   * - M8
     - A long straight resistor across an unlabelled via was taken for a
       via (200 um of Metal3 and Metal4 got no capacitance), and with the
       via off its midpoint 50 um of Metal3 was booked as Metal2.
     - serious
     - A resistor over a contact longer than twice the contact's size is
       refused, and a wire resistor's two ends must lie on its midpoint's
       layer or on a contact.
     - ``Magic.LongResistorOverAViaOrABendOrTwoLayersIsRefused``.
   * - M9
     - An unlabelled jog passed the bend check, because the midpoint fell
       on the jog's own tile, and the tile's height was read as a 50 um
       width.
     - serious
     - The width is the tile's narrow side, and a resistor whose ends are
       offset across its run by more than that width is refused.
     - ``Magic.LongResistorOverAViaOrABendOrTwoLayersIsRefused``.
   * - M10
     - With the net's own ``node`` line deleted the SPEF held 0.87 fF where
       Magic had 136.3 fF, and the run passed.
     - serious
     - Magic's total must lie within 0.9 to 1.1 times the wire's
       capacitance by the rules' figures (0.988 to 1.013 on the four nets).
     - ``Magic.SpreadFactorJustPastEitherBoundIsRefused`` (0.901 and 1.099
       taken, 0.899 and 1.101 refused), ``Magic.MissingNodeOrMergeLineIsRefused``.
   * - M11
     - A second drawn net beside the wire, or one crossing it with 35 aF of
       coupling, stops the run, because extresist then leaves the coupling
       on the rnodes and the 0.1% limit refuses it.
     - serious
     - Not fixed: no net of this issue has a drawn neighbour, and the
       coupled pair is the next part of the plan. The refusal names the
       cause, and the ``plan:r3:magic_coupled`` row in ``signoff/pending``
       says so.
     - Open, listed.
   * - M12
     - The rnode limit was checked on a signed sum, so -5 fF and +5 fF
       passed.
     - minor
     - The magnitudes are summed.
     - ``Magic.RnodeCapacitanceOfEitherSignCounts``.
   * - M13
     - A deleted ``merge`` line silently dropped a cell pin from the net's
       capacitance while the resistor tree still reached it.
     - minor
     - Every cell pin on the tree must be on the ``.ext`` net.
     - ``Magic.MissingNodeOrMergeLineIsRefused``.
   * - M14
     - ``rscale`` and ``cscale`` could differ between ``.ext`` and
       ``.res.ext``, and only the top cell's style was checked.
     - minor
     - The two files' scale lines must agree, and every used cell's
       ``.ext`` must be of the asked style. A ``port`` line's layer is
       still not checked against the rules.
     - ``Magic.ScaleLinesThatDisagreeAreRefused``,
       ``Magic.MissingNodeOrMergeLineIsRefused``.
   * - M15
     - When Magic stops (two ports crash extresist), the reader said only
       that it could not read ``NET.done``.
     - minor
     - The message says that ``extract_net.tcl`` did not finish and points
       at its log; ``magic/extract_nets`` names the log too.
     - Read in the code, not tested.

The reviewer found no fault in the capacitance split (Metal2 and Metal3 of
equal length in the ratio 1.12487 of the hand calculation, and the ff and ss
ratios), in Magic's total for magic_layers against a separate sum of its
parts, in the resistances (88 mohm a square and 9 ohm a via), in the
refusals of garbled scale lines, unknown layers, a missing or second port,
a repeated name, a loop, no sink, a wrong ``tech_lambda`` and an L bend, or
in OpenSTA's read of the twelve SPEFs. It did not check a receiver with two
pins on the net, cells where extresist names rnodes inside the pin metal,
or whether the abstracts' pin shapes are counted twice against the
library's pin capacitance.
