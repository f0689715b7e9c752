.. ==================================================================
.. design_review.rst  Design review findings and their tests
.. ==================================================================

=============
Design review
=============

The mixer plan (the PANGEM architecture) was reviewed before any design work by reviewers who had
only the requirements and the plan. Each finding below is a failing case that they showed on
schematic probes built to the plan's own budget with the kit's models. The plan was fixed for
every finding, and no limit of the specification was eased.

Today the project holds the nfet_01v8 unit, guard ring, matched-array, res_high_po, cap_mim_m3_1
and pnp_05v5 primitives, twenty-one cells that pass signoff's DRC, LVS, extraction and LEF checks,
the layout checker, and the mixer as a schematic and as a layout drawn from the cells, with its
conversion, balanced, two-tone, static, isolation and compression benches and the studies under
``runs/``. CI judges every row on the drawn mixer's extraction, and ``signoff run
signoff/mixer.toml`` ends ``SIGNOFF PASS`` (case DR9). The noise-figure bench, the planted faults of
the mixer and the views listed on the pending list are later steps (Section 15 of the
architecture), and the tests marked "no" below do not exist yet.


1. Findings of the first review
===============================

The table below gives each finding with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 28 22 6

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Exists yet
   * - DR1
     - Single-ended drive hides a swapped quad. At tt with RF on rf_p only, the gain read
       8.50 dB clean and 8.12 dB with the cross-connection undone (8.26 and 8.06 dB on a second
       probe), so the gain fault could not fail.
     - high
     - The conversion bench also drives rf_p and rf_n in antiphase and reports the lower gain.
       With balanced drive the swapped quad read -59 to -63 dB (Section 2 of the architecture).
     - Clean balanced gain within 0.002 dB of the single-ended gain at every CI corner in run
       mixer_schematic. ``[[fault]] quad_swapped_gain`` in ``signoff/implementation.toml``, to be
       caught by ``signoff run``, is not built.
     - partly
   * - DR2
     - The noise budget left out the 1/f noise of M1 and M2 at 45 MHz and the gate bias
       resistors. The static .noise bench read 3.89 to 4.61 nV/rtHz on the schematic at
       ff_hot_low_rclow against the 4 nV/rtHz limit, and 3.0 to 4.7 nV/rtHz at tt with
       L = 0.15 um devices.
     - high
     - Five-term budget at 125 C, L about 0.3 um with at least 60 um2 of gate per device, Cc of
       4 to 8 pF, Rb from its noise share, and a target of 3.5 nV/rtHz on the schematic
       (Section 4.2 of the architecture).
     - Static bench on the schematic at the eight CI corners (the seven locked ones and the
       project's own ss_hot_low_rchigh), at most 3.214 nV/rtHz in run mixer_schematic, with the
       contribution of each device printed in the run log
     - yes
   * - DR3
     - The gain budget was set at tt, while the worst corner loses 3 to 3.8 dB. At
       ff_hot_low_rclow the schematic gave 7.70 dB (7.53 dB with wiring) and a smaller probe
       4.48 dB, against the 8 dB limit.
     - high
     - Budget set at ff_hot_low_rclow with at least 8.6 dB on the schematic, RL about 570 ohm
       and 0.6 dB allowed for extraction (Section 4.2 of the architecture).
     - Conversion bench on the schematic at the eight CI corners before layout, at least
       10.11 dB in run mixer_schematic
     - yes
   * - DR4
     - LO-to-IF isolation had no mismatch budget and no defined LO reference. Of 30 mismatch
       samples at tt the worst read 29.6 to 34.7 dB against the 0.4 V differential LO, with 7 to
       19 samples below 35 dB.
     - high
     - The differential LO is the reference. Gate area is sized for sigma(dI)/I, an optional
       differential IF capacitor is set together with the bandwidth, and both RF inputs are
       terminated alike (Sections 2 and 4.2 of the architecture).
     - Isolation bench on the schematic with 30 samples, worst 40.53 dB at tt (sample 9) in run
       mixer_schematic, against the schematic target of 38 dB. ``make mc`` with 200 samples is
       not built.
     - partly
   * - DR5
     - Settling of the bias network corrupted the two-tone windows. At ff_cold_high with Rb of
       100 kohm, Cc of 2 pF and 40 ns of settling, the IM3 slope read 1.1 dB/dB and IIP3 read
       16 dB low.
     - high
     - Two consecutive windows that must agree within 0.05 dB on the fundamentals and 0.5 dB on
       IM3 (Section 9 of the architecture). The revised plan sets the bias time constant
       (Rb + 2 Zref)(Cc + Cgg) at most 150 ns at every corner and settles for 3 of them (case R3-4
       below).
     - Every transient bench settles for 3 bias time constants at its own corner and judges its
       two windows on their phasors. The two-tone bench at ff_cold_high and fs_cold_high read IM3
       slopes of 2.994 to 2.995 dB/dB and IIP3 within 0.001 dB of a run with 30 time constants
       (10 times the settling) in run bias_settling, on the earlier sizes at commit
       6e4c7c1.
     - yes
   * - DR6
     - The analytic gain check left out the coupling divider and its window was too narrow. At
       tt the analytic gain was 13.65 dB against 8.50 dB from the FFT, a gap of 5.15 dB in a
       4 dB window. At the hot ff corners the switching loss alone exceeds 4 dB.
     - medium
     - Analytic gain multiplied by the measured divider and compared at tt on the schematic
       only, within -5 to +0.5 dB (Section 4.3 of the architecture).
     - Analytic gain study at tt, gap -3.11 dB in run analytic_gain. ``tests/test_study.py``
       feeds it the FFT gain halved and doubled, and both fail.
     - yes
   * - DR7
     - The sign of the IF offset cannot be read from one phasor. With equal source phases the
       normal run read -103.3 degrees and the swapped run -90.4 degrees. With RF at +90 degrees
       a swapped run and an inverted LO read 13 degrees apart.
     - medium
     - Two runs with the RF phase stepped by 90 degrees, in which the IF phase moves by +90 or
       -90 degrees (Section 9 of the architecture).
     - Swap study reading +1 for the normal run, -1 for the swapped run and +1 for the inverted
       LO in run rf_lo_swap. ``tests/test_study.py`` covers the three cases, a missing phase and
       an undecided step.
     - yes
   * - DR8
     - The supply margin was spent by the mirror error, the corners and the mismatch of the
       reference. The budget mirror gave 1.14 mA a side at tt (reference drain at 0.8 V, M1
       drain at 0.3 to 0.4 V). Trimmed to 3.06 mA at tt, the block drew 3.37 mA at sf_hot_low
       and 3.999 mA in one mismatch sample.
     - medium
     - Reference drain held near the drain of M1, reference built of unit fingers in the
       common-centroid row, and the supply budget set at sf_hot_low with mismatch (Section 4.2
       of the architecture).
     - Conversion bench at sf_hot_low with 30 samples, run as a study that prints supply_ma,
       every sample at most 3.8 mA
     - no
   * - DR9
     - The plan had no time budget, and CI could pass 60 minutes on two cores. One CI sign-off
       was estimated at 36 to 77 minutes serial, of which compression at 16 levels and 7 corners
       took 9 to 21 minutes.
     - medium
     - Run-count table in Section 13 of the architecture, at most 6 compression levels, one
       noise record of at most 2 us, and the full-corner noise figure at nominal supply only.
     - First whole ``signoff run`` timed on two cores, with the time of each check taken from
       ``report.json``, under 45 minutes. ``.ci/run`` on a clean clone of commit 013fc48, held to
       two cores by taskset with an empty HOME and nothing else running on the machine, judged
       every row on the drawn mixer's extraction and took 1330 s (22.2 minutes), ending
       ``SIGNOFF PASS``. Its ``report.json`` gives spec 1158 s, faults 58 s, pex 34 s, lvs 20 s,
       drc 14 s, lef 2.7 s and lock 0.1 s, and pytest took 50 s. Runs of commits f515559,
       0f4b2f1 and 1635330 beside other work took 28.5, 24.3 and 20.3 minutes.
     - yes


2. Cases from the second review
===============================

A second review read the plan and the specification again and simulated nothing. The table below
gives the three cases it found, each with the rule that the part
concerned must follow when it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 28 22 6

   * - ID
     - Failing case
     - Severity
     - Rule for the part
     - Test or run
     - Exists yet
   * - R2-1
     - LO-to-IF isolation is checked at tt only. The locked row runs its 30 mismatch samples at
       the typical corner, and the full-corner configuration has no 'at' list for that row.
       The leak dI = (gm/ID)/(1 + gm Rs) x dVth grows when cold, because gm at a fixed current
       is about 20 to 25% higher at -40 C than at 27 C (about 1.6 dB). A worst tt sample of
       35.5 dB can therefore sit near 34 dB at ff_cold_high.
     - high
     - The same 30 seeds are run at the cold CI corners (ff_cold_high, fs_cold_high and
       ss_cold_low_rchigh) by the project's own row lo_if_isolation_cold, and every sample must
       reach 35 dB. signoff runs a row's samples at the corners that the row lists, so the row
       stands in signoff/mixer.toml, and in signoff/mixer_pvt.toml at -40 C on ff, fs and ss
       with high passives, at 1.62 and 1.98 V (PANGEM architecture, Section 8).
     - ``signoff run signoff/mixer.toml`` judges the row in CI, on the schematic until the mixer
       has a layout, and its pending row mixer:spec:lo_if_isolation_cold says so. ``make mc-cold``
       stays as the study that prints the 95% table. In run isolation_cold (on the earlier sizes
       at commit 6e4c7c1) every sample reached 35 dB, the worst 39.14 dB at ff_cold_high,
       39.77 dB at ss_cold_low_rchigh and 39.31 dB at fs_cold_high against 40.50 dB at tt.
     - yes
   * - R2-2
     - RL sized near RLmax at sf_hot_low exceeds RLmax at ss with high passives, 125 C and
       1.62 V, a point of the full-corner set that no CI corner and no listed crossing covers.
       There RL of 570 ohm becomes about 650 ohm and drops 0.97 V at 1.5 mA, which leaves the IF
       outputs near 0.65 V. The case would surface only at step 6, after layout, where cutting
       RL by 12% costs about 1.1 dB at ff_hot_low_rclow against the 0.6 dB allowance.
     - medium
     - In step 4 the schematic is run at every point of the full-corner set, and RL, the LO
       common mode and gm are settled with RL below RLmax at ss_rchigh, 125 C and 1.62 V before
       layout. That point is added to the crossings (Sections 4.3, 9 and 15 of the
       architecture).
     - Analytic study, which runs the analytic bench at the 63 distinct points of the full-corner
       set and requires RL below RLmax at each. The load was shortened (load_length 1.5 to
       1.3 um), and
       the least margin is 4.0% at ss with high passives, 125 C and 1.62 V in run analytic_gain.
       That point is kept as the project's own CI corner ss_hot_low_rchigh, where every row
       runs (run mixer_schematic).
     - yes
   * - R2-3
     - The IF bandwidth had no stated reference gain, and the .ac sweep starts at 1 MHz, below
       the input high-pass corner. Rb (Cc + Cgg) = 100 ns puts that corner at 1.6 MHz, where
       1 MHz sits 5.5 dB below midband. With the first point as reference the measurement
       finds the frequency 8.5 dB below midband, about 2.5 times the real pole. A 60 MHz IF
       pole at ss_cold_low_rchigh would read about 147 MHz and pass the 100 MHz row.
     - high
     - bw_mhz is the upper frequency where the differential IF gain falls 3 dB below the
       passband of a fitted first-order high-pass and pole, with the high-pass taken out. A
       sweep that never falls 3 dB below the passband fails (Sections 3 and 9 of the
       architecture).
     - ``tests/test_analysis.py`` feeds the bandwidth measurement a 60 MHz pole behind a
       1.6 MHz high-pass and reads 59.86 MHz, so it fails the 100 MHz row. Against the first
       point of the sweep it would read about 148 MHz, and against the peak 63 MHz. A 17.5 MHz
       pole behind a 2.5 MHz high-pass reads 17.46 MHz, where the peak read 21.9 MHz.
     - yes


3. Findings of the review of the revised plan
=============================================

Probes at the second review showed that the R+C extraction of the transconductor and quad costs
1.5 dB of gain and simulates 119 to 132 times slower than the schematic, and the plan was revised.
One reviewer then worked concrete cases through the revised plan on schematic probes. The table
below gives each finding with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 28 22 6

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Exists yet
   * - R3-1
     - The cost budget could not close. About 55 extracted runs of 210 s would take 97 minutes on
       two cores.
     - high
     - Wider quad fingers, windows of one IF period where every tone lies on the 45 MHz grid, and
       a budget of measured minutes of ``.ci/run`` on two cores (Section 13 of the architecture).
     - The conversion, isolation, compression and swap benches read windows of one IF period
       (22.2 ns). The transconductor and quad were redrawn with fewer, wider fingers (36 of 8.5 um
       a side, limited by the gate resistance, and 8 of 10 um a switch), the spice options carry
       ``klu``, the conversion bench drives one copy, and each bench steps and settles at the
       cheapest setting that run time_step (``runs/time_step.md``) accepts on the hybrid: 1/16 of
       the 905 MHz period for conversion, balanced and isolation, 1/32 for twotone and compression,
       2 time constants for all. Run ci_cost (``make cost``, ``runs/ci_cost.md``, commit 6c05298
       with this change) measured every bench in one batch beside the schematic and projects 33.6
       minutes of ``.ci/run`` on two cores with every lever, against 54.7 without them. With the
       drawn mixer's parts closed in n-well rings (the primitives datasheet, Section 2), the whole
       ``.ci/run`` of commit 013fc48 on an otherwise idle machine's two cores took 22.2 minutes
       with every row on the extraction (case DR9), within the 45-minute budget and 0.2 minutes
       over the 22-minute target, and a run of 1635330 beside other work took 20.3 minutes. The
       row stands on the pending list with those figures.
     - partly
   * - R3-2
     - A swapped-quad gain fault was caught by a crash. With the drains of M5 and M6 swapped the
       balanced IF was about -89 dB, and its dB ratio between two windows differed by 3.4 dB, so
       the run stopped as unsettled.
     - high
     - Window agreement judged on the complex difference of the two windows' phasors against
       the larger tone of the run.
     - ``tests/test_analysis.py`` feeds the balanced bench's analysis a settled swapped-quad run
       (``tests/cases/bench/swapped_quad``) and reads a gain of -88.70 dB, not an error, while a
       drifting tone still fails. The fault entry ``quad_swapped_gain`` comes with the layout.
     - partly
   * - R3-3
     - Linear resampling lowered the 900 MHz reference by sinc^2(f h), which moved the gain by
       0.021 dB between two time steps.
     - medium
     - Resample band-limited, or have ngspice write on the FFT grid.
     - Every window is resampled on a natural cubic spline, whose error falls with the fourth
       power of the step. A 900 MHz sine on an irregular grid of steps up to 34.5 ps reads back
       within 0.002 dB, where linear interpolation misses by 0.015 dB (``tests/test_analysis.py``).
       The pin amplitude at tt moved from 3.133 to 3.135 mV (run mixer_schematic), as the
       sinc^2 loss of 0.007 dB predicts.
     - yes
   * - R3-4
     - The bias time constant missed a factor of 2 on Zref, 85.5 ns from (Rb + Zref)(Cc + Cgg)
       against 100.6 ns simulated at tt.
     - low
     - (Rb + 2 Zref)(Cc + Cgg), evaluated at each corner.
     - Each transient deck reads Zref at the ibias port and Rb and Cc from replicas of the kit's
       devices at its own corner, temperature and sample. In run bias_settling the formula lies
       0.39% to 0.94% above the drift fitted at the ibias port at all eight CI corners (100.4
       against 99.5 ns at tt, 115.4 against 114.6 ns at ss_cold_low_rchigh).
     - yes


4. Findings of the review of the cost revision
==============================================

The third review measured the hybrid mixer's conversion run at 27.9 times the schematic's and
found that the LU fill-in of the resistor mesh sets the cost. The plan was revised, and one reviewer
who had the requirements, the plan and the drafted work read it through. The table below gives
each finding with the test or run that covers it, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 28 22 6

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Exists yet
   * - R4-1
     - An extraction of the project's own that shorts resistors by their DC drop hides the noise
       and LO parasitics, because the gates and LO lines carry no DC.
     - high
     - No extraction of the project's own replaces Magic's. The substrate-tap network is made
       small in the drawing instead.
     - Every extracted figure comes from the netlist of ``signoff extract``. Run substrate_network
       (``make fill``) finds the bulk net's mesh carrying most of the fill-in, and the ring drawings
       tried against it are in the primitives datasheet, Section 2; none was kept. Run ci_cost
       measures each lever on Magic's netlist on every bench.
     - yes
   * - R4-2
     - A given netlist would make the swapped-quad fault impossible to catch.
     - high
     - Withdrawn with R4-1. Magic's netlist, written even where LVS fails, stays the one
       simulated.
     - The balanced bench reads a quad whose cross-connection is undone as a gain near -89 dB
       (R3-2). The fault entry ``quad_swapped_gain`` on the row balanced_gain is not built yet,
       because it needs the mixer layout.
     - partly
   * - R4-3
     - The CI count undercounted, and the ratio target mixed bench forms.
     - high
     - Count from measured seconds, target 22 projected minutes for the hybrid, and take the ratio
       in one bench form.
     - Run ci_cost (``make cost``, commit 6c05298 with this change) times every bench with each
       lever alone and all together, three runs each beside the schematic in the same form, and
       counts the 90 runs of the cold-corner row, the balanced bench and both faults. It projects
       33.6 minutes with every lever, over the 22-minute target. A start at the settled bias was
       probed on the conversion deck at tt (a coarse settling run, then the node voltages as
       initial conditions): the run took no less time and left 0.5% of supply current unsettled
       after one IF period, so it was not kept.
     - partly
   * - R4-4
     - The two-window rule did not bound the drift left after the windows. With one IF period
       and tau of 100 to 150 ns the residual is 4 to 6 times the window difference.
     - high
     - Hold the residual ``|X2 - X1| / (exp(W/tau) - 1)`` to each tone's tolerance, each tone judged
       against its own group with a floor at its amplitude at the row's limit.
     - ``tests/test_analysis.py`` drifts a synthetic IF tone and a synthetic leak with residuals
       at 0.99 and 1.01 of their tolerance, and only the latter fail. The settled swapped-quad
       case reads as a gain. Every transient bench prints drift_ratio.
     - yes
   * - R4-5
     - The two new project rows could not stand as pending, because signoff accepts a project
       pending row only where the locked list names it.
     - medium
     - Both rows and their full-corner rows added to the locked pending list.
     - ``signoff lock`` passes in CI with mixer:spec:lo_if_isolation_cold,
       mixer:spec:balanced_gain and their mixer_pvt rows on signoff/pending.
     - yes
